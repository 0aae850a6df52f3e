import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from figure_run import run_tool

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "amp.py"
CASES = ROOT / "tests" / "cases" / "amp"
SWEEPS = 9


# The case files hold a transfer of gain 500, linear about the target, with
# these offsets in mV (corner 3.3 V, 27 C):
#   27 C: 3.3 V 0.43, 3.0 V 0.17, 3.6 V 0.97
#   3.3 V: -40 C 0.31, 125 C 0.66
#   -40 C: 3.0 V 0.05, 3.6 V 0.65
#   125 C: 3.0 V 0.21, 3.6 V 1.23
KNOWN = {
    "gain_db": 20 * math.log10(500),
    "offset_mv": 0.43,
    "offset_supply_mv": 0.80,
    "offset_temp_mv": 0.35,
    "offset_supply_cold_mv": 0.60,
    "offset_supply_hot_mv": 1.02,
}


# HELPERS

def run(folder=None, env=None):
    return run_tool(TOOL, folder=folder, env=env)


def assert_values(result, expected):
    assert result.code == 0, result.stderr
    for name, value in expected.items():
        assert result.values[name] == pytest.approx(value, abs=1e-5), name


def assert_fails(result, words):
    assert result.code != 0
    assert not result.values
    assert words in result.stderr


def copy_known(folder, order=range(SWEEPS)):
    """The known run, with amp_K.dat taken from case file order[K]."""
    folder.mkdir(exist_ok=True)
    for index, source in enumerate(order):
        shutil.copy(CASES / f"amp_{source}.dat", folder / f"amp_{index}.dat")
    return folder


def read(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    return names, data


def write(path, names, data):
    header = " " + "".join(f"{name:<18}" for name in names)
    rows = [" " + "".join(f"{value: .10e} " for value in row) for row in data]
    path.write_text("\n".join([header] + rows) + "\n")


# KNOWN ANSWER

def test_known_answer():
    result = run(CASES)
    assert result.code == 0, result.stderr
    assert result.values.keys() == KNOWN.keys()
    assert_values(result, KNOWN)


def test_files_in_any_order(tmp_path):
    # amp_0.dat stays the corner's own; the rest trade places, so that
    # 3.0 and 3.6 V and -40 and 125 C come in reverse order
    folder = copy_known(tmp_path / "run", order=[0, 2, 1, 4, 3, 8, 7, 6, 5])
    result = run(folder)
    assert_values(result, KNOWN)


def test_corner_at_high_supply(tmp_path):
    # a 3.6 V corner repeats its own sweeps, as the deck does
    folder = copy_known(tmp_path / "run", order=[2, 1, 2, 6, 8, 5, 6, 7, 8])
    result = run(folder)
    assert_values(result, dict(KNOWN, offset_mv=0.97, offset_temp_mv=0.58))


def test_signoff_corner_matches():
    result = run(CASES, env={"SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"})
    assert result.code == 0, result.stderr
    assert result.values["offset_mv"] == pytest.approx(0.43, abs=1e-5)


def test_signoff_corner_differs():
    assert_fails(run(CASES, env={"SIGNOFF_VDD": "3.6", "SIGNOFF_TEMP": "27"}),
                 "SIGNOFF_VDD")


# CIRCUIT AND BENCH FAULTS

def test_swapped_inputs_fail(tmp_path):
    # OUT mirrored about the target falls as INP - INN rises
    folder = copy_known(tmp_path / "run")
    names, data = read(folder / "amp_0.dat")
    out, target = names.index("out"), names.index("target")
    data[:, out] = 2 * data[:, target] - data[:, out]
    write(folder / "amp_0.dat", names, data)
    assert_fails(run(folder), "swapped")


def test_out_never_reaches_target(tmp_path):
    folder = copy_known(tmp_path / "run")
    names, data = read(folder / "amp_2.dat")
    data[:, names.index("out")] = 1.0
    write(folder / "amp_2.dat", names, data)
    result = run(folder)
    assert result.code == 0
    assert not result.values
    assert any("no value" in note and "below the target" in note for note in result.notes)


def test_void_target(tmp_path):
    folder = copy_known(tmp_path / "run")
    names, data = read(folder / "amp_5.dat")
    data[:, names.index("mo_current")] = 5e-6
    write(folder / "amp_5.dat", names, data)
    assert_fails(run(folder), "target is void")


def test_stray_point(tmp_path):
    folder = copy_known(tmp_path / "run")
    names, data = read(folder / "amp_7.dat")
    data[:, names.index("temp")] = 85
    write(folder / "amp_7.dat", names, data)
    assert_fails(run(folder), "not one of the bench's points")


def test_point_missing(tmp_path):
    # two copies of the 3.0 V, 125 C sweep leave 3.6 V, 125 C without one
    folder = copy_known(tmp_path / "run", order=[0, 1, 2, 3, 4, 5, 6, 7, 7])
    assert_fails(run(folder), "no sweep at 3.6 V and 125 C")


# BROKEN INPUT

def test_missing_file(tmp_path):
    folder = copy_known(tmp_path / "run")
    (folder / "amp_4.dat").unlink()
    assert_fails(run(folder), "amp_4.dat: file not found")


@pytest.mark.parametrize("case, words", [
    ("amp_garbled.dat", "line 22 is not numeric"),
    ("amp_no_current.dat", "vector mo_current missing"),
    ("amp_short.dat", "12 rows, at least 21 needed"),
])
def test_broken_file(tmp_path, case, words):
    folder = copy_known(tmp_path / "run")
    shutil.copy(CASES / case, folder / "amp_3.dat")
    assert_fails(run(folder), words)


def test_truncated_file(tmp_path):
    folder = copy_known(tmp_path / "run")
    text = (folder / "amp_6.dat").read_text()
    (folder / "amp_6.dat").write_text(text[:-40])
    assert_fails(run(folder), "truncated")


def test_sweep_not_rising(tmp_path):
    folder = copy_known(tmp_path / "run")
    names, data = read(folder / "amp_1.dat")
    write(folder / "amp_1.dat", names, data[::-1])
    assert_fails(run(folder), "must rise")


def test_no_run_folder():
    result = run()
    assert result.code != 0
    assert not result.values
    assert "no run folder" in result.stderr


def test_run_folder_not_found(tmp_path):
    result = run(tmp_path / "absent")
    assert result.code != 0
    assert "not found" in result.stderr
