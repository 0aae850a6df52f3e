from pathlib import Path

import numpy as np
import pytest

import figure_run
from figure_run import run_tool
from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "load.py"
CASES = ROOT / "tests" / "cases" / "load"
NOMINAL = CASES / "nominal.spice"
KEYS = ["dvbg_source_1u_mv", "dvbg_sink_1u_mv", "dvbg_source_10u_mv", "dvbg_sink_10u_mv",
        "rout_ohm"]

# the known case, against the mean of its two no-load rows
KNOWN = {"dvbg_source_1u_mv": -0.020, "dvbg_sink_1u_mv": 0.030, "dvbg_source_10u_mv": -0.150,
         "dvbg_sink_10u_mv": 0.400, "rout_ohm": 25.0}


# HELPERS

class Run(figure_run.Run):
    def failed(self, *words):
        assert self.code == 1, (self.code, self.stderr)
        assert not self.values
        assert self.stderr.startswith("load.py: ")
        for word in words:
            assert word in self.stderr
        return True


def run(folder=None, nominal=NOMINAL, env=None):
    return run_tool(TOOL, folder=folder, nominal=nominal, env=env, result=Run)


def known_rows():
    data = np.loadtxt(CASES / "known" / "load.dat", skiprows=1)
    return {name: data[:, column] for column, name in
            enumerate(("step", "iload", "vbg", "vbg_pp", "idd"))}


def write_table(folder, rows, order=None):
    names = ("step", "iload", "vbg", "vbg_pp", "idd")
    if order is not None:
        rows = {name: np.asarray(rows[name])[order] for name in names}
    write_wrdata(Path(folder) / "load.dat", [(name, rows[name]) for name in names if name in rows])
    return folder


# KNOWN ANSWER

def test_known():
    result = run(CASES / "known")
    assert result.code == 0, result.stderr
    assert list(result.values) == KEYS
    for name, value in KNOWN.items():
        assert result.values[name] == pytest.approx(value, rel=1e-5), name


def test_source_lowers_vbg():
    values = run(CASES / "known").values
    assert values["dvbg_source_1u_mv"] < 0 < values["dvbg_sink_1u_mv"]
    assert values["dvbg_source_10u_mv"] < 0 < values["dvbg_sink_10u_mv"]
    assert values["rout_ohm"] > 0


@pytest.mark.parametrize("order", [[5, 4, 3, 2, 1, 0], [3, 0, 4, 2, 5, 1], [1, 2, 3, 4, 5, 0]])
def test_row_order(tmp_path, order):
    result = run(write_table(tmp_path, known_rows(), order))
    assert result.code == 0, result.stderr
    for name, value in KNOWN.items():
        assert result.values[name] == pytest.approx(value, rel=1e-5), name


def test_single_unloaded_row(tmp_path):
    rows = {name: values[:5] for name, values in known_rows().items()}
    result = run(write_table(tmp_path, rows))
    assert result.code == 0, result.stderr

    # against the first no-load row alone, 2 nV lower than the mean
    assert result.values["dvbg_source_1u_mv"] == pytest.approx(-0.020 + 2e-6, rel=1e-5)
    assert result.values["rout_ohm"] == pytest.approx(25.0, rel=1e-5)


def test_environment_folder():
    result = run(env={"SIGNOFF_DIR": str(CASES / "known")})
    assert result.code == 0, result.stderr
    assert result.values["rout_ohm"] == pytest.approx(25.0, rel=1e-5)


# BROKEN INPUT

def test_missing_file(tmp_path):
    assert run(tmp_path).failed("load.dat", "not found")


def test_missing_column():
    assert run(CASES / "missing_column").failed("idd")


def test_garbled():
    assert run(CASES / "garbled").failed("line 4", "not numeric")


def test_truncated(tmp_path):
    text = (CASES / "known" / "load.dat").read_text()
    (tmp_path / "load.dat").write_text(text.rstrip("\n")[:-6])
    assert run(tmp_path).failed("truncated")


def test_empty(tmp_path):
    (tmp_path / "load.dat").write_text("")
    assert run(tmp_path).failed("empty")


def test_not_finite(tmp_path):
    rows = known_rows()
    rows["vbg"][2] = np.nan
    assert run(write_table(tmp_path, rows)).failed("NaN")


def test_too_few_rows(tmp_path):
    rows = {name: values[:4] for name, values in known_rows().items()}
    assert run(write_table(tmp_path, rows)).failed("4 rows")


@pytest.mark.parametrize("row, step", [(1, "source_1u"), (2, "sink_1u"), (3, "source_10u"),
                                       (4, "sink_10u")])
def test_step_missing(tmp_path, row, step):
    rows = known_rows()
    rows["iload"][row] = 1.2e-9
    rows["vbg"][row] = 1.2005
    assert run(write_table(tmp_path, rows)).failed(f"no row for {step}")


def test_step_twice(tmp_path):
    rows = known_rows()
    rows["iload"][0] = -9.9988e-6
    assert run(write_table(tmp_path, rows)).failed("sink_10u appears twice")


@pytest.mark.parametrize("current", [5e-6, 2e-6, -0.5e-6, 1.1e-6, 1e-3])
def test_unknown_step(tmp_path, current):
    rows = known_rows()
    rows["iload"][5] = current
    assert run(write_table(tmp_path, rows)).failed("line 7", "no step")


def test_negative_spread(tmp_path):
    rows = known_rows()
    rows["vbg_pp"][3] = -1e-9
    assert run(write_table(tmp_path, rows)).failed("negative")


def test_nominal_missing(tmp_path):
    assert run(CASES / "known", nominal=tmp_path / "nominal.spice").failed("nominal")


def test_no_folder(tmp_path):
    result = run()
    assert result.code == 2 and not result.values
    assert "SIGNOFF_DIR" in result.stderr
    result = run(tmp_path / "absent")
    assert result.code == 2 and not result.values
    assert "not found" in result.stderr


# REFUSED RUNS

@pytest.mark.parametrize("row", [0, 5])
@pytest.mark.parametrize("column, value", [("vbg", 0.3), ("vbg", 1.29), ("idd", 1e-9),
                                           ("idd", 80e-6)])
def test_dead_reference(tmp_path, row, column, value):
    rows = known_rows()
    rows[column][row] = value
    assert run(write_table(tmp_path, rows)).no_value()


@pytest.mark.parametrize("row", range(6))
def test_unsettled_window(tmp_path, row):
    # the limit is 1 % of the smallest change, 200 nV here
    rows = known_rows()
    rows["vbg_pp"][row] = 190e-9
    assert run(write_table(tmp_path, rows)).code == 0
    rows["vbg_pp"][row] = 210e-9
    assert run(write_table(tmp_path, rows)).no_value()


def test_no_return(tmp_path):
    rows = known_rows()
    rows["vbg"][5] = rows["vbg"][0] + 210e-9
    assert run(write_table(tmp_path, rows)).no_value()
    rows["vbg"][5] = rows["vbg"][0] - 190e-9
    assert run(write_table(tmp_path, rows)).code == 0

