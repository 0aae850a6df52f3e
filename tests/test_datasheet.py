import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "datasheet.py"
CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("tt", "slow", "fast")
SAMPLES = {"tt": [-3.0, -1.0, 0.5, 1.5], "slow": [1.0, 3.0, 4.5, 6.5], "fast": [-7.0, -5.0, -3.5, -2.5]}
TRIM = {"tt": (2.5, 17.5, 17.0), "slow": (1.8, 12.5, 12.5), "fast": (3.6, 25.5, 25.0)}
VBE = {"tt": (0.5615, 0.6165), "slow": (0.6761, 0.7184), "fast": (0.3876, 0.4620)}


# CASE TREE

def write_figures(folder, **values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.7g}\n" for name, value in values.items()))


def copy(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)


def loop_files(folder, dc):
    frequency = np.logspace(1, 8, 57)
    for suffix, pole in (("", 1e3), ("_1p", 2e3)):
        loop = dc / (1 + 1j * frequency / pole)
        zero = np.zeros_like(loop)
        write_wrdata(folder / f"loop_v{suffix}.dat", [("frequency", frequency),
                                                       ("vx", loop / (1 + loop)), ("ix", zero)])
        write_wrdata(folder / f"loop_i{suffix}.dat", [("frequency", frequency),
                                                       ("vx", zero), ("ix", zero)])


@pytest.fixture
def tree(tmp_path):
    build = tmp_path / "build"
    signoff = tmp_path / "signoff"
    doc = tmp_path / "doc"
    for name in ("brukaz.toml", "brukaz_core.toml", "brukaz_cascode.toml"):
        copy(CASE / name, signoff / name)
    copy(CASE / "brukaz_core.png", doc / "brukaz_core.png")

    top = build / "signoff" / "brukaz"
    spec = top / "spec"
    copy(CASE / "values.csv", spec / "values.csv")
    copy(CASE / "table.md", spec / "table.md")
    copy(CASE / "report.json", top / "report.json")
    for block in ("brukaz_core", "brukaz_cascode"):
        copy(CASE / f"{block}_values.csv", build / "signoff" / block / "spec" / "values.csv")
        copy(CASE / f"{block}_table.md", build / "signoff" / block / "spec" / "table.md")
        (build / "signoff" / block / "report.json").write_text(
            json.dumps({"verdict": "PASS", "inputs": {f"build/gds/{block}.gds": "0"}}))
    copy(CASE / "model.json", spec / "model" / "tt" / "model.json")
    copy(CASE / "noise.dat", spec / "model" / "tt" / "noise.dat")

    time = np.linspace(0, 240e-6, 481)
    for corner in CORNERS:
        copy(CASE / "tc.dat", spec / "tc" / corner / "tc.dat")
        copy(CASE / "psrr_ac.dat", spec / "psrr" / corner / "psrr_ac.dat")
        lsb, up, down = TRIM[corner]
        for temp, scale in (("-40", 1.0), ("125", 1.7)):
            trim = spec / "trim" / f"{corner}_temp_{temp}_vdd_3.0"
            copy(CASE / "trim.dat", trim / "trim.dat")
            write_figures(trim, trim_lsb_mv=scale * lsb, trim_range_mv=scale * (up + down),
                          trim_up_mv=scale * up, trim_down_mv=scale * down)

        iptat = spec / "iptat" / f"{corner}_vdd_3.0"
        pin = np.linspace(-0.1, 3.0, 32)
        write_wrdata(iptat / "iptat.dat", [("time", np.linspace(30e-6, 130e-6, 32)), ("pin", pin),
                                           ("iptat", 5e-6 * (1 - 0.002 * pin)),
                                           ("vbg", np.full(32, 1.2)), ("idd", np.full(32, 38e-6))])
        write_figures(iptat, iptat_0v_ua=5.0, iptat_1v_ua=4.99, iptat_compliance_v=2.75)

        disabled = spec / "disabled" / corner
        write_wrdata(disabled / "disabled.dat", [("time", time), ("vbg", np.full(481, 0.0)),
                                                 ("idd", np.where(time < 40e-6, 38e-6, 2e-9)),
                                                 ("en", np.where(time < 40e-6, 3.3, 0.0)),
                                                 ("supply", np.full(481, 3.3))])
        write_figures(disabled, idd_disabled_ua=0.002)

        loop = spec / "loop" / f"{corner}_cload_1e-11"
        loop_files(loop, 300.0)
        write_figures(loop, gain_db=49.5, ugf_hz=3e5, pm_deg=84.5, pm_1p_deg=88.5)

        write_figures(spec / "op" / corner, vbg_error_mv=0.5, vbe_min_v=VBE[corner][0],
                      vbe_max_v=VBE[corner][1])
        for seed, value in enumerate(SAMPLES[corner], start=1):
            write_figures(spec / "op" / f"{corner}_temp_-40_vdd_3.0_sample_{seed}", vbg_error_mv=value)

    for load in ("1e-11", "1e-12"):
        start = spec / "startup" / f"tt_cload_{load}_vdd_3.0"
        write_wrdata(start / "startup.dat", [("time", time), ("vbg", 1.2 * np.clip(time / 10e-6, 0, 1)),
                                             ("idd", 38e-6 * np.clip(time / 10e-6, 0, 1)),
                                             ("vce1", np.full(481, 1.0)), ("vce2", np.full(481, 1.0))])

    gdstk = pytest.importorskip("gdstk")
    library = gdstk.Library()
    cell = library.new_cell("brukaz_core")
    cell.add(gdstk.rectangle((-14.5, -32.0), (225.5, 170.0)))
    (build / "gds").mkdir(parents=True)
    library.write_gds(str(build / "gds" / "brukaz_core.gds"))
    return tmp_path


def generate(tree):
    command = [sys.executable, str(TOOL), "--build", str(tree / "build"),
               "--signoff", str(tree / "signoff"), "--doc", str(tree / "doc")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def assert_fails(tree, *words):
    process = generate(tree)
    assert process.returncode != 0
    assert process.stderr.startswith("datasheet.py: ")
    for word in words:
        assert word in process.stderr
    assert not (tree / "doc" / "datasheet.md").exists()
    assert not list((tree / "doc").glob("datasheet_*.png"))


# WHOLE DATASHEET

def test_datasheet(tree):
    process = generate(tree)
    assert process.returncode == 0, process.stderr
    text = (tree / "doc" / "datasheet.md").read_text()
    first = text.splitlines()[0]
    assert "Generated" in first and "make datasheet" in first and "tools/datasheet.py" in first

    for line in (CASE / "table.md").read_text().splitlines()[2:]:
        about = line.split("|")[1].strip().rsplit(" (", 1)[0]
        assert about in text
    assert "output voltage at which the collector currents balance, core alone" in text
    assert "highest collector voltage under the cascodes" in text
    assert "| ±20 mV | -5.6 mV | fast | -5.6 to 3.4 mV | X |" in text
    assert "| ≥ 14.1 mV | 12.5 mV | slow |" in text
    assert "| ≤ 2 mV | 0.75 mV | tt | 0.75 mV | M |" in text
    assert "missed on the schematic (pending)" in text

    assert "Package stress is not simulated" in text
    assert ".noise estimates" in text
    assert "0.39 to 0.72 V of VBE" in text and "0.65 to 0.96 V" in text
    assert "240 x 202 um" in text
    assert "0 to 2.75 V at VDD = 3.0 V" in text

    # slow reaches 12.5 mV down against +13.5 mV of spread
    trim = {line.split("|")[1].strip(): line for line in text.splitlines()
            if line.split("|")[1:2] and line.split("|")[1].strip() in CORNERS and "+" in line}
    assert trim["slow"].rstrip().endswith("| no |")
    assert trim["tt"].rstrip().endswith("| yes |")
    # coverage from the run at -40 C, the larger step from the one at 125 C
    assert "| tt | 2.50 mV | 4.25 mV | +17.5 mV | -17.0 mV |" in trim["tt"]

    pictures = sorted((tree / "doc").glob("datasheet_*.png"))
    assert len(pictures) == 10
    for picture in pictures:
        assert picture.name in text
        assert 0 < picture.stat().st_size < 60_000
    assert "brukaz_core.png" in text
    assert "signoff run signoff/brukaz.toml, model bench, tt, error model (M)" in text
    assert "tc bench, tt, slow, fast, core and cascodes extracted (X)." in text


def test_mismatch_from_signoff_samples(tree):
    text = generate(tree) and (tree / "doc" / "datasheet.md").read_text()
    assert "signoff run signoff/brukaz.toml, 4 samples, tt/slow/fast, 3.0 V, -40 C" in text


def test_mismatch_from_mc(tree):
    mc = tree / "build" / "mc" / "spec"
    mc.mkdir(parents=True)
    (mc / "values.csv").write_text("row,where,value,unit,netlist\n"
                                   'accuracy,"fast temp=-40.0 vdd=3.0, 3sigma of 3 samples",-9.0,mV,schematic\n'
                                   'accuracy,"fast temp=-40.0 vdd=3.0, 3sigma of 3 samples",1.0,mV,schematic\n')
    for seed, value in enumerate([-5.0, -4.0, -3.0], start=1):
        write_figures(mc / "op" / f"fast_temp_-40.0_vdd_3.0_sample_{seed}", vbg_error_mv=value)
    write_figures(mc / "op" / "fast_temp_-40.0_vdd_3.0", vbg_error_mv=-4.0)
    process = generate(tree)
    assert process.returncode == 0, process.stderr
    text = (tree / "doc" / "datasheet.md").read_text()
    assert "make mc, 3 samples, fast corner, 3.0 V, -40 C" in text
    assert "The mismatch run of 3 samples at fast gives -7.0 to -1.0 mV, which the trim at fast covers." in text

    (mc / "op" / "fast_temp_-40.0_vdd_3.0_sample_2" / "post.log").unlink()
    (tree / "doc" / "datasheet.md").unlink()
    for picture in (tree / "doc").glob("datasheet_*.png"):
        picture.unlink()
    assert_fails(tree, "sample_2")


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("path", [
    "build/signoff/brukaz/spec/values.csv",
    "build/signoff/brukaz/spec/table.md",
    "build/signoff/brukaz/report.json",
    "build/signoff/brukaz/spec/model/tt/model.json",
    "build/signoff/brukaz/spec/model/tt/noise.dat",
    "build/signoff/brukaz/spec/tc/slow/tc.dat",
    "build/signoff/brukaz/spec/psrr/fast/psrr_ac.dat",
    "build/signoff/brukaz/spec/loop/tt_cload_1e-11/loop_i_1p.dat",
    "build/signoff/brukaz/spec/iptat/fast_vdd_3.0/post.log",
    "build/signoff/brukaz/spec/disabled/slow/disabled.dat",
    "build/signoff/brukaz/spec/startup/tt_cload_1e-12_vdd_3.0/startup.dat",
    "build/signoff/brukaz/spec/op/tt_temp_-40_vdd_3.0_sample_3/post.log",
    "build/signoff/brukaz_core/spec/values.csv",
    "build/gds/brukaz_core.gds",
    "doc/brukaz_core.png",
])
def test_missing_input(tree, path):
    (tree / path).unlink()
    assert_fails(tree, Path(path).parent.name)


def test_missing_trim_run(tree):
    shutil.rmtree(tree / "build/signoff/brukaz/spec/trim")
    assert_fails(tree, "trim")


def test_missing_hot_trim_run(tree):
    shutil.rmtree(tree / "build/signoff/brukaz/spec/trim/fast_temp_125_vdd_3.0")
    assert_fails(tree, "fast temp=125")


def test_op_without_vbe(tree):
    write_figures(tree / "build/signoff/brukaz/spec/op/slow", vbg_error_mv=3.0)
    assert_fails(tree, "vbe_min_v", "vbe_max_v")


@pytest.mark.parametrize("old, new, word", [
    ("trim_up,slow,12.5,mV", "trim_up,slow,12.5.1,mV", "not a number"),
    ("psrr_100k,tt,44.5,dB,schematic", "psrr_100k,tt,44.5,dB", "missing"),
    ("psrr_100k,tt,44.5,dB", "psrr_10k,tt,44.5,dB", "psrr_10k"),
    ("model_agreement,tt,0.75,mV,schematic\n", "", "model_agreement"),
    ("vbg_corners,fast,-5.6", "vbg_corners,fast,-5.1", "worst"),
    ("row,where,value", "row,corner,value", "header"),
    ("idd_disabled,fast,0.0028", "idd_disabled,fast,nan", "finite"),
])
def test_garbled_values(tree, old, new, word):
    path = tree / "build/signoff/brukaz/spec/values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert_fails(tree, "values.csv" if word != "worst" else "table.md", word)


@pytest.mark.parametrize("damage", ["five errors", "no noise", "short curve", "not json"])
def test_garbled_model(tree, damage):
    path = tree / "build/signoff/brukaz/spec/model/tt/model.json"
    model = json.loads(path.read_text())
    if damage == "five errors":
        model["errors"] = model["errors"][:5]
    elif damage == "no noise":
        del model["noise"]
    elif damage == "short curve":
        model["vbg"]["model_v"] = model["vbg"]["model_v"][:-1]
    text = json.dumps(model) if damage != "not json" else path.read_text()[:-20]
    path.write_text(text)
    assert_fails(tree, "model.json")
