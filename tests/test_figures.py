import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from figure_run import run_tool
from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "figures.py"
CASES = ROOT / "tests" / "cases"
NOMINAL = CASES / "figures_nominal.spice"
VBG_NOMINAL = 1.2034
IDD_NOMINAL = 32e-6

spec = importlib.util.spec_from_file_location("figures", TOOL)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


# HELPERS

def run(*args, folder=None, nominal=NOMINAL, env=None):
    return run_tool(TOOL, *args, folder=folder, nominal=nominal, env=env)


def assert_fails(result):
    assert result.code != 0
    assert not result.values
    assert result.stderr.strip()
    assert not result.stderr.lstrip().lower().startswith("error")


# OP

def op_trace(vbg=1.2071, idd=31e-6, swap=False):
    time = np.linspace(0, 100e-6, 2001)
    ramp = np.clip(time / 10e-6, 0, 1)

    # settled values with a linear drift whose mean over 95u:100u is the nominal value
    drift = np.where(time > 50e-6, (time - 97.5e-6) / 2.5e-6, 0)
    vbg_trace = vbg * ramp + 2e-3 * drift
    idd_trace = idd * ramp + 1e-6 * drift
    iptat = 5.5e-6 * ramp

    # peaks during the ramp, well outside the settling window
    spike = np.exp(-((time - 4e-6) / 0.5e-6) ** 2)
    vce_high = 1.1 * ramp + 1.41 * spike
    vce_low = 1.1 * ramp + 0.2 * spike
    vcb_high = 0.3 * ramp + 0.6 * np.exp(-((time - 6e-6) / 0.5e-6) ** 2)
    vcb_low = 0.4 * ramp
    vc_high = 0.81 * ramp
    vc_low = 0.74 * ramp
    vbe_high = 0.62 * ramp
    vbe_low = 0.57 * ramp
    if swap:
        vce_high, vce_low = vce_low, vce_high
        vcb_high, vcb_low = vcb_low, vcb_high
        vc_high, vc_low = vc_low, vc_high
        vbe_high, vbe_low = vbe_low, vbe_high
    return [("time", time), ("vbg", vbg_trace), ("idd", idd_trace), ("iptat", iptat),
            ("vce1", vce_high), ("vce2", vce_low), ("vcb1", vcb_high), ("vcb2", vcb_low),
            ("vc1", vc_high), ("vc2", vc_low), ("vbe1", vbe_high), ("vbe2", vbe_low)]


@pytest.mark.parametrize("swap", [False, True])
def test_op_figures(tmp_path, swap):
    columns = op_trace(swap=swap)
    write_wrdata(tmp_path / "op.dat", columns)
    result = run("op", "--final", "95u:100u", folder=tmp_path)
    assert result.code == 0, result.stderr
    peak_vce = max(np.max(columns[4][1]), np.max(columns[5][1]))
    peak_vcb = max(np.max(columns[6][1]), np.max(columns[7][1]))
    assert peak_vce == pytest.approx(1.85, abs=1e-3)
    assert result.values == pytest.approx({
        "vbg_v": 1.2071, "vbg_error_mv": 3.7, "idd_ua": 31.0, "iptat_ua": 5.5,
        "vce_max_v": peak_vce, "vcb_max_v": peak_vcb, "vc_min_v": 0.74,
        "vbe_min_v": 0.57, "vbe_max_v": 0.62}, rel=1e-6)
    assert not result.notes


def test_op_error_sign(tmp_path):
    write_wrdata(tmp_path / "op.dat", op_trace(vbg=1.1990))
    result = run("op", "--final", "95u:100u", folder=tmp_path)
    assert result.values["vbg_error_mv"] == pytest.approx(-4.4, rel=1e-6)


def test_op_signoff_dir(tmp_path):
    write_wrdata(tmp_path / "op.dat", op_trace())
    result = run("op", "--final", "95u:100u", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.values["vbg_v"] == pytest.approx(1.2071, rel=1e-6)


@pytest.mark.parametrize("vbg, idd", [(VBG_NOMINAL - 0.060, 31e-6), (1.2034, 0.4 * IDD_NOMINAL),
                                      (1.2034, 1.6 * IDD_NOMINAL)])
def test_op_dead(tmp_path, vbg, idd):
    write_wrdata(tmp_path / "op.dat", op_trace(vbg=vbg, idd=idd))
    assert run("op", "--final", "95u:100u", folder=tmp_path).no_value()


def test_op_window_outside_data(tmp_path):
    write_wrdata(tmp_path / "op.dat", op_trace())
    assert_fails(run("op", "--final", "95u:110u", folder=tmp_path))


def test_op_window_without_points(tmp_path):
    write_wrdata(tmp_path / "op.dat", op_trace())
    assert_fails(run("op", "--final", "95.001u:95.002u", folder=tmp_path))


def test_op_needs_final(tmp_path):
    write_wrdata(tmp_path / "op.dat", op_trace())
    assert_fails(run("op", folder=tmp_path))


# INPUT FAULTS

def damage(text, fault):
    lines = text.split("\n")
    if fault == "truncated":
        return text[:text.index("\n", len(text) // 2) - 5]
    if fault == "garbled":
        lines[40] = lines[40].replace("e-", "x-", 1)
        return "\n".join(lines)
    if fault == "short row":
        lines[40] = " ".join(lines[40].split()[:-1])
        return "\n".join(lines)
    if fault == "nan":
        fields = lines[40].split()
        fields[1] = "nan"
        lines[40] = " ".join(fields)
        return "\n".join(lines)
    if fault == "no header":
        return "\n".join(lines[1:])
    if fault == "empty":
        return ""
    if fault == "too few points":
        return "\n".join(lines[:3]) + "\n"
    if fault == "blank line":
        lines.insert(40, "")
        return "\n".join(lines)
    raise ValueError(fault)


@pytest.mark.parametrize("fault", ["truncated", "garbled", "short row", "nan", "no header",
                                   "empty", "too few points", "blank line"])
def test_op_damaged_file(tmp_path, fault):
    write_wrdata(tmp_path / "op.dat", op_trace())
    path = tmp_path / "op.dat"
    path.write_text(damage(path.read_text(), fault))
    assert_fails(run("op", "--final", "20u:30u", folder=tmp_path))


def test_op_missing_file(tmp_path):
    assert_fails(run("op", "--final", "95u:100u", folder=tmp_path))


@pytest.mark.parametrize("name", ["vcb2", "vbe1"])
def test_op_missing_column(tmp_path, name):
    write_wrdata(tmp_path / "op.dat", [column for column in op_trace() if column[0] != name])
    assert_fails(run("op", "--final", "95u:100u", folder=tmp_path))


# COMMAND LINE AND NOMINALS

def test_no_run_folder():
    result = run("op", "--final", "95u:100u")
    assert_fails(result)


def test_unknown_bench(tmp_path):
    assert_fails(run("ldo", folder=tmp_path))


def test_spice_numbers():
    assert figures.spice_number("32u") == pytest.approx(32e-6)
    assert figures.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert figures.spice_number("2M") == pytest.approx(2e-3)
    assert figures.spice_number("10f") == pytest.approx(10e-15)
    assert figures.spice_number("3p") == pytest.approx(3e-12)
    assert figures.spice_number("4n") == pytest.approx(4e-9)
    assert figures.spice_number("2.2k") == pytest.approx(2.2e3)
    assert figures.spice_number("95us") == pytest.approx(95e-6)
    assert figures.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(figures.FigureError):
        figures.spice_number("thirty")


def test_nominal_with_continuation(tmp_path):
    write_wrdata(tmp_path / "op.dat", op_trace())
    plain = run("op", "--final", "95u:100u", folder=tmp_path)
    split = run("op", "--final", "95u:100u", folder=tmp_path,
                nominal=CASES / "figures_nominal_split.spice")
    assert split.code == 0, split.stderr
    assert split.values == pytest.approx(plain.values, rel=1e-9)


@pytest.mark.parametrize("name", ["figures_nominal_missing.spice", "figures_nominal_garbled.spice",
                                  "figures_no_such_file.spice"])
def test_bad_nominal(tmp_path, name):
    write_wrdata(tmp_path / "op.dat", op_trace())
    assert_fails(run("op", "--final", "95u:100u", folder=tmp_path, nominal=CASES / name))


# STARTUP

VBG_FINAL = 1.2041
IDD_FINAL = 30e-6


def startup_trace(starts, swap_vce=False, glitch=0.0):
    """Each start settles exponentially from its own initial value after its time."""
    time = np.linspace(0, 120e-6, 6001)
    vbg = np.zeros_like(time)
    idd = np.zeros_like(time)
    first = starts[0]["time"]
    ramp = time < first
    vbg[ramp] = starts[0]["vbg_from"] * time[ramp] / first
    idd[ramp] = starts[0]["idd_from"] * time[ramp] / first
    for index, start in enumerate(starts):
        end = starts[index + 1]["time"] if index + 1 < len(starts) else np.inf
        active = (time >= start["time"]) & (time < end)
        elapsed = time[active] - start["time"]
        vbg_final = start.get("vbg_final", VBG_FINAL)
        idd_final = start.get("idd_final", IDD_FINAL)
        vbg[active] = vbg_final + (start["vbg_from"] - vbg_final) * np.exp(-elapsed / start["vbg_tau"])
        idd[active] = idd_final + (start["idd_from"] - idd_final) * np.exp(-elapsed / start["idd_tau"])

    vbg += glitch * np.exp(-((time - 117e-6) / 0.3e-6) ** 2)

    vce_high = 1.3 + 0.9 * np.exp(-((time - 6e-6) / 0.5e-6) ** 2)
    vce_low = 1.3 + 0.3 * np.exp(-((time - 72e-6) / 0.5e-6) ** 2)
    if swap_vce:
        vce_high, vce_low = vce_low, vce_high
    return [("time", time), ("vbg", vbg), ("idd", idd), ("vce1", vce_high), ("vce2", vce_low)]


def settle_expected(start):
    vbg_final = start.get("vbg_final", VBG_FINAL)
    idd_final = start.get("idd_final", IDD_FINAL)
    vbg = start["vbg_tau"] * math.log(abs(vbg_final - start["vbg_from"]) / (0.01 * vbg_final))
    idd = start["idd_tau"] * math.log(abs(idd_final - start["idd_from"]) / (0.20 * idd_final))
    return max(vbg, 0), max(idd, 0)


POWER_UP = {"time": 10e-6, "vbg_from": 0.45, "vbg_tau": 3e-6, "idd_from": 2e-6, "idd_tau": 2e-6}
ENABLE = {"time": 70e-6, "vbg_from": 0.0, "vbg_tau": 1e-6, "idd_from": 0.0, "idd_tau": 0.5e-6}
WINDOWS = ["--start", "10u:45u:50u", "--start", "70u:115u:120u"]


def swap_pace(first, second):
    """Exchange the time constants of two starts, keeping their times."""
    first, second = dict(first), dict(second)
    for key in ("vbg_tau", "idd_tau"):
        first[key], second[key] = second[key], first[key]
    return first, second


@pytest.mark.parametrize("slow_first", [True, False])
def test_startup_worst_start(tmp_path, slow_first):
    starts = [POWER_UP, ENABLE] if slow_first else list(swap_pace(POWER_UP, ENABLE))
    write_wrdata(tmp_path / "startup.dat", startup_trace(starts))
    result = run("startup", *WINDOWS, folder=tmp_path)
    assert result.code == 0, result.stderr

    times = [settle_expected(start) for start in starts]
    assert result.values["vbg_settle_us"] == pytest.approx(1e6 * max(t[0] for t in times), rel=1e-3)
    assert result.values["idd_settle_us"] == pytest.approx(1e6 * max(t[1] for t in times), rel=1e-3)
    assert result.values["en_settle_us"] == pytest.approx(1e6 * times[1][0], rel=1e-3)
    assert result.values["vce_peak_v"] == pytest.approx(2.2, rel=1e-4)


def test_startup_known_times(tmp_path):
    write_wrdata(tmp_path / "startup.dat", startup_trace([POWER_UP, ENABLE]))
    result = run("startup", *WINDOWS, folder=tmp_path)

    # power-up is the slow one: 3 us * ln(100 * 0.7541 / 1.2041), 2 us * ln(5 * 28 / 30)
    assert result.values["vbg_settle_us"] == pytest.approx(3 * math.log(100 * 0.7541 / 1.2041), rel=1e-3)
    assert result.values["idd_settle_us"] == pytest.approx(2 * math.log(5 * 28 / 30), rel=1e-3)
    assert result.values["en_settle_us"] == pytest.approx(1 * math.log(100), rel=1e-3)


def test_startup_windows_in_any_order(tmp_path):
    write_wrdata(tmp_path / "startup.dat", startup_trace([POWER_UP, ENABLE]))
    forward = run("startup", *WINDOWS, folder=tmp_path)
    backward = run("startup", *WINDOWS[2:], *WINDOWS[:2], folder=tmp_path)
    assert backward.values == forward.values


@pytest.mark.parametrize("swap", [False, True])
def test_startup_vce_peak(tmp_path, swap):
    write_wrdata(tmp_path / "startup.dat", startup_trace([POWER_UP, ENABLE], swap_vce=swap))
    result = run("startup", *WINDOWS, folder=tmp_path)
    assert result.values["vce_peak_v"] == pytest.approx(2.2, rel=1e-4)


def mark_vbg(columns, marks):
    """Overwrite VBG at the samples nearest the given times."""
    time, vbg = columns[0][1], columns[1][1]
    for moment, value in marks:
        vbg[np.argmin(np.abs(time - moment))] = value
    return columns


@pytest.mark.parametrize("low_first", [True, False])
def test_startup_vbg_excursions(tmp_path, low_first):
    # one mark during the ramp and one between the starts, outside every settling window
    marks = [-0.0312, 1.2712] if low_first else [1.2712, -0.0312]
    columns = mark_vbg(startup_trace([POWER_UP, ENABLE]), zip([4e-6, 60e-6], marks))
    write_wrdata(tmp_path / "startup.dat", columns)
    result = run("startup", *WINDOWS, folder=tmp_path)
    assert result.code == 0, result.stderr
    assert result.values["vbg_min_v"] == pytest.approx(-0.0312, abs=1e-6)
    assert result.values["vbg_max_v"] == pytest.approx(1.2712, abs=1e-6)

    plain = tmp_path / "plain"
    plain.mkdir()
    write_wrdata(plain / "startup.dat", startup_trace([POWER_UP, ENABLE]))
    unmarked = run("startup", *WINDOWS, folder=plain).values
    for name in ("vbg_settle_us", "idd_settle_us", "en_settle_us"):
        assert result.values[name] == unmarked[name]


def test_startup_vbg_range_inside_window(tmp_path):
    # a 5 mV bump at 117 us stays inside the 1% band; the lowest is 0 V at the ramp and at EN
    write_wrdata(tmp_path / "startup.dat", startup_trace([POWER_UP, ENABLE], glitch=0.005))
    result = run("startup", *WINDOWS, folder=tmp_path)
    assert result.code == 0, result.stderr
    assert result.values["vbg_min_v"] == pytest.approx(0.0, abs=1e-9)
    assert result.values["vbg_max_v"] == pytest.approx(VBG_FINAL + 0.005, abs=1e-6)


@pytest.mark.parametrize("fault", ["garbled", "nan", "short row", "no header"])
def test_startup_damaged_file(tmp_path, fault):
    path = tmp_path / "startup.dat"
    write_wrdata(path, startup_trace([POWER_UP, ENABLE]))
    path.write_text(damage(path.read_text(), fault))
    assert_fails(run("startup", *WINDOWS, folder=tmp_path))


def test_startup_missing_vbg(tmp_path):
    columns = [column for column in startup_trace([POWER_UP, ENABLE]) if column[0] != "vbg"]
    write_wrdata(tmp_path / "startup.dat", columns)
    assert_fails(run("startup", *WINDOWS, folder=tmp_path))


def test_startup_missing_file(tmp_path):
    assert_fails(run("startup", *WINDOWS, folder=tmp_path))


@pytest.mark.parametrize("dead", [{"vbg_final": VBG_NOMINAL - 0.060},
                                  {"idd_final": 0.4 * IDD_NOMINAL}])
@pytest.mark.parametrize("which", [0, 1])
def test_startup_dead_start(tmp_path, dead, which):
    starts = [dict(POWER_UP), dict(ENABLE)]
    starts[which].update(dead)
    write_wrdata(tmp_path / "startup.dat", startup_trace(starts))
    assert run("startup", *WINDOWS, folder=tmp_path).no_value()


def test_startup_not_settled(tmp_path):
    write_wrdata(tmp_path / "startup.dat", startup_trace([POWER_UP, ENABLE], glitch=0.05))
    assert run("startup", *WINDOWS, folder=tmp_path).no_value()


def test_startup_needs_two_starts(tmp_path):
    write_wrdata(tmp_path / "startup.dat", startup_trace([POWER_UP, ENABLE]))
    assert_fails(run("startup", *WINDOWS[:2], folder=tmp_path))


def test_startup_window_outside_data(tmp_path):
    write_wrdata(tmp_path / "startup.dat", startup_trace([POWER_UP, ENABLE]))
    assert_fails(run("startup", "--start", "10u:45u:50u", "--start", "70u:115u:130u",
                     folder=tmp_path))


def test_startup_truncated(tmp_path):
    path = tmp_path / "startup.dat"
    write_wrdata(path, startup_trace([POWER_UP, ENABLE]))
    path.write_text(path.read_text()[:-30])
    assert_fails(run("startup", *WINDOWS, folder=tmp_path))


# TEMPERATURE COEFFICIENT

def parabola(temp, peak=1.2050, vertex=40.0, curvature=2e-6):
    return peak - curvature * (np.asarray(temp, dtype=float) - vertex) ** 2


def test_tc_box(tmp_path):
    temp = np.arange(-40, 126, 5.0)
    write_wrdata(tmp_path / "tc.dat", [("temp", temp), ("vbg", parabola(temp)),
                                       ("idd", np.full_like(temp, 31e-6))])
    result = run("tc", folder=tmp_path)
    assert result.code == 0, result.stderr

    # maximum at the vertex, minimum at 125 C, reference at 25 C
    low = 1.2050 - 2e-6 * 85 ** 2
    room = 1.2050 - 2e-6 * 15 ** 2
    assert result.values == pytest.approx({
        "tc_ppm": (1.2050 - low) / (165 * room) * 1e6,
        "vbg_min_v": low, "vbg_max_v": 1.2050}, rel=1e-6)
    assert result.values["tc_ppm"] == pytest.approx(72.70, abs=0.01)


def test_tc_interpolated_room(tmp_path):
    temp = np.array([125.0, 100.0, 65.0, 30.0, -5.0, -40.0])
    vbg = parabola(temp)
    write_wrdata(tmp_path / "tc.dat", [("temp", temp), ("vbg", vbg), ("idd", np.full(6, 31e-6))])
    result = run("tc", folder=tmp_path)

    room = vbg[4] + (25 - -5) / (30 - -5) * (vbg[3] - vbg[4])
    expected = (vbg[3] - vbg[0]) / (165 * room) * 1e6
    assert result.values["tc_ppm"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("row, column, value", [(3, "vbg", VBG_NOMINAL - 0.060),
                                                (0, "idd", 0.4 * IDD_NOMINAL)])
def test_tc_dead_row(tmp_path, row, column, value):
    temp = np.arange(-40, 126, 5.0)
    columns = {"temp": temp, "vbg": parabola(temp), "idd": np.full_like(temp, 31e-6)}
    columns[column][row] = value
    write_wrdata(tmp_path / "tc.dat", list(columns.items()))
    assert run("tc", folder=tmp_path).no_value()


@pytest.mark.parametrize("temp", [[0.0, 50.0], [30.0, 60.0, 90.0], [-40.0, 0.0, 20.0]])
def test_tc_bad_range(tmp_path, temp):
    temp = np.array(temp)
    write_wrdata(tmp_path / "tc.dat", [("temp", temp), ("vbg", parabola(temp)),
                                       ("idd", np.full_like(temp, 31e-6))])
    assert_fails(run("tc", folder=tmp_path))


# PSRR

def psrr_files(folder, vbg=(1.2034, 1.2040), idd=(32e-6, 32.5e-6), frequency=None):
    write_wrdata(folder / "psrr_dc.dat", [("vdd", np.array([3.0, 3.6])), ("vbg", np.array(vbg)),
                                          ("idd", np.array(idd))])

    # +20 dB per decade through -60 dB at 100 kHz, never sampled there
    if frequency is None:
        frequency = np.array([1e3, 1e4, 5e4, 2e5, 1e6])
    response = 1e-3 * (frequency / 1e5) * np.exp(1j * np.radians(80))
    write_wrdata(folder / "psrr_ac.dat", [("frequency", frequency), ("vbg", response)])


def test_psrr(tmp_path):
    psrr_files(tmp_path)
    result = run("psrr", folder=tmp_path)
    assert result.code == 0, result.stderr
    assert result.values == pytest.approx({"psrr_dc_db": 60.0, "psrr_100k_db": 60.0}, abs=1e-6)


def test_psrr_falling_vbg(tmp_path):
    psrr_files(tmp_path, vbg=(1.2034, 1.2022))
    result = run("psrr", folder=tmp_path)
    assert result.values["psrr_dc_db"] == pytest.approx(20 * math.log10(0.6 / 1.2e-3), abs=1e-6)


def test_psrr_on_grid(tmp_path):
    psrr_files(tmp_path, frequency=np.array([1e3, 1e5, 1e7]))
    assert run("psrr", folder=tmp_path).values["psrr_100k_db"] == pytest.approx(60.0, abs=1e-6)


def test_psrr_flat_vbg(tmp_path):
    psrr_files(tmp_path, vbg=(1.2034, 1.2034))
    assert_fails(run("psrr", folder=tmp_path))


def test_psrr_100k_outside_data(tmp_path):
    psrr_files(tmp_path, frequency=np.array([1e2, 1e3, 5e4]))
    assert_fails(run("psrr", folder=tmp_path))


@pytest.mark.parametrize("vbg, idd", [((1.2034, VBG_NOMINAL - 0.060), (32e-6, 32e-6)),
                                      ((1.2034, 1.2040), (0.4 * IDD_NOMINAL, 32e-6))])
def test_psrr_dead(tmp_path, vbg, idd):
    psrr_files(tmp_path, vbg=vbg, idd=idd)
    assert run("psrr", folder=tmp_path).no_value()


def test_psrr_real_ac(tmp_path):
    psrr_files(tmp_path)
    frequency = np.array([1e3, 1e5, 1e7])
    write_wrdata(tmp_path / "psrr_ac.dat", [("frequency", frequency), ("vbg", 1e-3 * frequency / 1e5)])
    assert_fails(run("psrr", folder=tmp_path))


def test_psrr_missing_ac(tmp_path):
    psrr_files(tmp_path)
    (tmp_path / "psrr_ac.dat").unlink()
    assert_fails(run("psrr", folder=tmp_path))


# LOOP

def deck_values():
    text = (CASES / "loop_known.sp").read_text()
    values = {name: figures.spice_number(value)
              for name, value in figures.read_params(CASES / "loop_known.sp").items()}
    loaded = re.search(r"alterparam\s+cload\s*=\s*(\S+)", text).group(1)
    values["cload_1p"] = figures.spice_number(loaded)
    return values


def two_pole(values, cload):
    """DC gain, UGF and phase margin of the deck's loop, solved by hand."""
    load = values["r2"] * values["rin"] / (values["r2"] + values["rin"])
    gain = values["g1"] * values["r1"] * values["g2"] * load
    first = 1 / (values["r1"] * values["c1"])
    second = 1 / (load * (values["c2"] + values["cin"] + cload))

    # |T| = 1 is a quadratic in w^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))
    return gain, omega / (2 * math.pi), margin


@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not on PATH")
    folder = tmp_path_factory.mktemp("loop")
    process = subprocess.run(["ngspice", "-b", str(CASES / "loop_known.sp")], cwd=folder,
                             capture_output=True, text=True, timeout=120)
    assert process.returncode == 0, process.stdout + process.stderr
    shutil.copy(CASES / "loop_op.dat", folder / "op_loop.dat")
    return folder


def test_loop_known(loop_run):
    values = deck_values()
    gain, ugf, margin = two_pole(values, 0.0)
    assert gain == pytest.approx(1000)
    assert 30 < margin < 80

    result = run("loop", folder=loop_run)
    assert result.code == 0, result.stderr
    assert result.values["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert result.values["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert result.values["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_loop_known_loaded(loop_run):
    values = deck_values()
    _, _, margin = two_pole(values, values["cload_1p"])
    _, _, unloaded = two_pole(values, 0.0)
    assert unloaded - margin > 10
    result = run("loop", folder=loop_run)
    assert result.values["pm_1p_deg"] == pytest.approx(margin, abs=1.0)


def test_loop_probe_is_loaded(loop_run):
    # a voltage-only ratio must be far off here, or the deck proves nothing
    table = figures.Table(loop_run / "loop_v.dat")
    driving = table.complex("vx")[0]
    naive = abs(driving / (driving - 1))
    gain, _, _ = two_pole(deck_values(), 0.0)
    assert naive > 1.5 * gain


def test_loop_explicit_op(loop_run, tmp_path):
    for name in ("loop_v.dat", "loop_i.dat"):
        shutil.copy(loop_run / name, tmp_path / name)
    shutil.copy(CASES / "loop_op.dat", tmp_path / "operating.dat")
    result = run("loop", "--op", "operating.dat", folder=tmp_path)
    assert result.code == 0, result.stderr
    assert "pm_1p_deg" not in result.values
    assert result.values["pm_deg"] == pytest.approx(run("loop", folder=loop_run).values["pm_deg"])


def write_loop(folder, gain, suffix=""):
    """Probe files whose Tian loop gain is exactly the given one."""
    frequency = np.logspace(1, 8, 141)
    loop = gain(frequency)
    zero = np.zeros_like(loop)
    write_wrdata(folder / f"loop_v{suffix}.dat", [("frequency", frequency),
                                                   ("vx", loop / (1 + loop)), ("ix", zero)])
    write_wrdata(folder / f"loop_i{suffix}.dat", [("frequency", frequency),
                                                   ("vx", zero), ("ix", zero)])


def one_pole(dc, pole):
    return lambda frequency: dc / (1 + 1j * frequency / pole)


def test_loop_one_pole(tmp_path):
    shutil.copy(CASES / "loop_op.dat", tmp_path / "op_loop.dat")
    write_loop(tmp_path, one_pole(100.0, 1e3))
    result = run("loop", folder=tmp_path)
    ugf = 1e3 * math.sqrt(100.0 ** 2 - 1)
    assert result.values["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert result.values["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert result.values["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(ugf / 1e3)), abs=0.5)


def test_loop_phase_past_180(tmp_path):
    # a delay adds 110 degrees at the crossing, so the margin is negative
    shutil.copy(CASES / "loop_op.dat", tmp_path / "op_loop.dat")
    ugf = 1e3 * math.sqrt(100.0 ** 2 - 1)
    delay = 110 / (360 * ugf)
    write_loop(tmp_path, lambda frequency: one_pole(100.0, 1e3)(frequency)
               * np.exp(-2j * np.pi * frequency * delay))
    result = run("loop", folder=tmp_path)
    expected = 180 - math.degrees(math.atan(ugf / 1e3)) - 110
    assert result.values["pm_deg"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("gain", [one_pole(0.5, 1e3), one_pole(1e9, 1.0)])
def test_loop_no_crossing(tmp_path, gain):
    shutil.copy(CASES / "loop_op.dat", tmp_path / "op_loop.dat")
    write_loop(tmp_path, gain)
    assert run("loop", folder=tmp_path).no_value()


def test_loop_loaded_pair_without_crossing(tmp_path):
    shutil.copy(CASES / "loop_op.dat", tmp_path / "op_loop.dat")
    write_loop(tmp_path, one_pole(100.0, 1e3))
    write_loop(tmp_path, one_pole(0.5, 1e3), suffix="_1p")
    result = run("loop", folder=tmp_path)
    assert result.code == 0
    assert "pm_deg" in result.values and "pm_1p_deg" not in result.values
    assert any("pm_1p_deg" in note for note in result.notes)


@pytest.mark.parametrize("vbg, idd", [(VBG_NOMINAL - 0.060, 31.5e-6), (1.2041, 0.4 * IDD_NOMINAL)])
def test_loop_dead(loop_run, tmp_path, vbg, idd):
    for name in ("loop_v.dat", "loop_i.dat"):
        shutil.copy(loop_run / name, tmp_path / name)
    write_wrdata(tmp_path / "op_loop.dat", [("index", np.zeros(1)), ("vbg", np.array([vbg])),
                                            ("idd", np.array([idd]))])
    assert run("loop", folder=tmp_path).no_value()


@pytest.mark.parametrize("missing", ["loop_i.dat", "op_loop.dat", "loop_i_1p.dat"])
def test_loop_missing_file(loop_run, tmp_path, missing):
    for path in loop_run.iterdir():
        if path.name != missing and path.suffix == ".dat":
            shutil.copy(path, tmp_path / path.name)
    if missing != "op_loop.dat":
        shutil.copy(CASES / "loop_op.dat", tmp_path / "op_loop.dat")
    assert_fails(run("loop", folder=tmp_path))


def test_loop_frequency_mismatch(tmp_path):
    shutil.copy(CASES / "loop_op.dat", tmp_path / "op_loop.dat")
    write_loop(tmp_path, one_pole(100.0, 1e3))
    frequency = np.logspace(1, 8, 71)
    zero = np.zeros(71, dtype=complex)
    write_wrdata(tmp_path / "loop_i.dat", [("frequency", frequency), ("vx", zero), ("ix", zero)])
    assert_fails(run("loop", folder=tmp_path))


def test_loop_garbled(loop_run, tmp_path):
    shutil.copy(CASES / "loop_op.dat", tmp_path / "op_loop.dat")
    shutil.copy(loop_run / "loop_i.dat", tmp_path / "loop_i.dat")
    text = (loop_run / "loop_v.dat").read_text()
    (tmp_path / "loop_v.dat").write_text(damage(text, "garbled"))
    assert_fails(run("loop", folder=tmp_path))


# TRIM

SEQUENCE = figures.trim_sweep.sequence()
FULL = figures.trim_sweep.FULL_SCALE


def signed(sign, magnitude):
    return -magnitude if sign else magnitude


def trim_files(folder, code0=1.2034, up=1.0e-3, down=0.9e-3, ends=(0.7e-3, 1.2e-3),
               iptat=5e-6, iptat_step=0.01, change=None):
    """A trim run whose steps are `up` a code above 0 and `down` below,
    and whose full-scale step at -40 and 125 C is `ends`."""
    vbg = []
    current = []
    for sign, magnitude in SEQUENCE:
        code = signed(sign, magnitude)
        vbg.append(code0 + (up * code if code > 0 else down * code))
        current.append(iptat * (1 + iptat_step * code / FULL))
    vbg = np.array(vbg)
    if change:
        for slot, delta in change.items():
            vbg[slot] += delta
    write_wrdata(folder / "trim.dat", [("slot", np.arange(len(SEQUENCE), dtype=float)),
                                       ("vbg", vbg), ("iptat", np.array(current))])
    zero = np.array([code0, code0])
    step = np.array(ends)
    write_wrdata(folder / "trim_ends.dat", [("temp", np.array([-40.0, 125.0])),
                                            ("vbg_zero", zero), ("vbg_up", zero + FULL * step),
                                            ("vbg_down", zero - FULL * step)])
    return vbg


def test_trim_sequence():
    codes = [signed(*slot) for slot in SEQUENCE]
    assert codes[:3] == [0, FULL, -FULL]
    assert codes[3:] == list(range(-FULL, 1)) + list(range(0, FULL + 1))
    assert SEQUENCE[3 + FULL] == (1, 0) and SEQUENCE[4 + FULL] == (0, 0)


def test_trim_pin_levels():
    levels = figures.trim_sweep.pin_levels([(1, 22), (0, 5)])
    assert levels == [[1, 1, 0, 1, 1, 0], [0, 0, 0, 1, 0, 1]]
    with pytest.raises(ValueError):
        figures.trim_sweep.pin_levels([(0, FULL + 1)])


def test_trim_sweep_file_is_current():
    assert figures.trim_sweep.main(["--check"]) == 0


@pytest.mark.parametrize("up, down", [(1.0e-3, 0.9e-3), (0.85e-3, 1.1e-3)])
def test_trim(tmp_path, up, down):
    trim_files(tmp_path, up=up, down=down)
    result = run("trim", folder=tmp_path)
    assert result.code == 0, result.stderr
    values = result.values
    assert values["step_max_mv"] == pytest.approx(1000 * max(up, down), rel=1e-6)
    assert values["step_min_mv"] == pytest.approx(1000 * min(up, down), rel=1e-6)
    assert values["step_up_mv"] == pytest.approx(1000 * up, rel=1e-6)
    assert values["step_down_mv"] == pytest.approx(1000 * down, rel=1e-6)
    assert values["reach_up_mv"] == pytest.approx(1000 * FULL * up, rel=1e-6)
    assert values["reach_down_mv"] == pytest.approx(-1000 * FULL * down, rel=1e-6)
    assert values["sign_zero_mv"] == pytest.approx(0, abs=1e-9)


def test_trim_iptat_and_ends(tmp_path):
    trim_files(tmp_path, iptat=5e-6, iptat_step=0.08, ends=(0.7e-3, 1.4e-3))
    values = run("trim", folder=tmp_path).values
    assert values["iptat_code0_ua"] == pytest.approx(5.0, rel=1e-6)
    assert values["iptat_up_ua"] == pytest.approx(5.4, rel=1e-6)
    assert values["iptat_down_ua"] == pytest.approx(4.6, rel=1e-6)
    assert values["step_cold_mv"] == pytest.approx(0.7, rel=1e-6)
    assert values["step_hot_mv"] == pytest.approx(1.4, rel=1e-6)
    assert values["step_ratio"] == pytest.approx(2.0, rel=1e-6)
    assert values["step_ratio_ptat"] == pytest.approx(398.15 / 233.15, rel=1e-6)


@pytest.mark.parametrize("magnitude, sign", [(16, 0), (16, 1), (1, 0), (8, 1)])
def test_trim_finds_one_wide_step(tmp_path, magnitude, sign):
    """A bit worth one unit too many widens the step where it switches on and
    narrows it where it switches off, which the top bit never does within the
    range; the same fault below zero must be found too."""
    slots = {index: 0.0 for index in range(len(SEQUENCE))}
    for index, (slot_sign, slot_magnitude) in enumerate(SEQUENCE):
        if slot_sign == sign and slot_magnitude & magnitude:
            slots[index] = (-1 if sign else 1) * 1.0e-3
    trim_files(tmp_path, up=1.0e-3, down=1.0e-3, change=slots)
    values = run("trim", folder=tmp_path).values
    assert values["step_max_mv"] == pytest.approx(2.0, rel=1e-6)
    narrowest = 1.0 if magnitude == 16 else 0.0
    assert values["step_min_mv"] == pytest.approx(narrowest, abs=1e-6)


def test_trim_reports_a_step_backwards(tmp_path):
    slot = SEQUENCE.index((0, 16), 3)
    trim_files(tmp_path, up=1.0e-3, down=1.0e-3, change={slot: -1.5e-3})
    values = run("trim", folder=tmp_path).values
    assert values["step_min_mv"] == pytest.approx(-0.5, rel=1e-6)
    assert values["step_max_mv"] == pytest.approx(2.5, rel=1e-6)


def test_trim_two_zeros(tmp_path):
    minus_zero = SEQUENCE.index((1, 0))
    trim_files(tmp_path, up=1.0e-3, down=1.0e-3, change={minus_zero: -0.2e-3})
    values = run("trim", folder=tmp_path).values
    assert values["sign_zero_mv"] == pytest.approx(0.2, rel=1e-6)
    assert values["step_min_mv"] == pytest.approx(0.8, rel=1e-6)


def test_trim_unsettled_full_scale(tmp_path):
    trim_files(tmp_path, change={2: 0.05e-3})
    assert run("trim", folder=tmp_path).no_value()


def test_trim_dead_code0(tmp_path):
    trim_files(tmp_path, code0=VBG_NOMINAL - 0.060)
    assert run("trim", folder=tmp_path).no_value()


def test_trim_gates_code0_only(tmp_path):
    trim_files(tmp_path, up=3e-3, down=3e-3)
    result = run("trim", folder=tmp_path)
    assert result.values["reach_up_mv"] == pytest.approx(93.0, rel=1e-6)


def test_trim_missing_slot(tmp_path):
    trim_files(tmp_path)
    lines = (tmp_path / "trim.dat").read_text().splitlines(keepends=True)
    (tmp_path / "trim.dat").write_text("".join(lines[:-1]))
    assert_fails(run("trim", folder=tmp_path))


def test_trim_wrong_end_temperature(tmp_path):
    trim_files(tmp_path)
    text = (tmp_path / "trim_ends.dat").read_text().replace("1.2500000000e+02", "1.0000000000e+02")
    (tmp_path / "trim_ends.dat").write_text(text)
    assert_fails(run("trim", folder=tmp_path))


def test_trim_missing_ends(tmp_path):
    trim_files(tmp_path)
    (tmp_path / "trim_ends.dat").unlink()
    assert_fails(run("trim", folder=tmp_path))


def test_trim_garbled(tmp_path):
    trim_files(tmp_path)
    text = (tmp_path / "trim.dat").read_text()
    (tmp_path / "trim.dat").write_text(damage(text, "garbled"))
    assert_fails(run("trim", folder=tmp_path))


# TRIM PROCEDURE

class Part:
    """VBG of a part against code, temperature and supply, linear on each side of code 0."""

    def __init__(self, error=5.3e-3, up=1.0e-3, down=0.9e-3, cold=-1.0e-3, warm=0.2e-3, hot=0.5e-3,
                 supply=2.5e-3, bend=None, drift=None):
        self.error, self.up, self.down = error, up, down
        self.drift = {27.0: 0.0, -40.0: cold, 100.0: warm, 125.0: hot}
        self.drift.update(drift or {})
        self.supply = supply
        self.bend = bend or {}

    def vbg(self, code, temp=27.0, vdd=3.3):
        shift = self.up * code if code > 0 else self.down * code
        return (VBG_NOMINAL + self.error + shift + self.drift[temp] + self.supply * (vdd - 3.3)
                + self.bend.get(code, 0.0))


def procedure_readings(part, limit=12, cheat=0, after=(-40.0, 100.0, 125.0)):
    """The readings that bench/trimproc.sp takes of `part`; `cheat` moves the
    deck's first code away from the procedure's."""
    rows = []
    full = FULL

    def read(run, temp, slots):
        for code, vdd in slots:
            code = int(np.clip(code, -full, full))
            rows.append((run, temp, vdd, code, part.vbg(code, temp, vdd)))
        return [part.vbg(int(np.clip(code, -full, full)), temp, vdd) for code, vdd in slots]

    zero, top, bottom = read(0, 27.0, [(0, 3.3), (full, 3.3), (-full, 3.3)])
    error = zero - VBG_NOMINAL
    step = (zero - bottom) / full if error > 0 else (top - zero) / full
    code = int(np.clip(np.rint(-error / step), -full, full)) + cheat
    run = 1
    while run < limit:
        values = read(run, 27.0, [(code, 3.3), (code + 1, 3.3), (code - 1, 3.3), (code, 3.0), (code, 3.6)])
        run += 1
        errors = [abs(value - VBG_NOMINAL) for value in values[:3]]
        best = code
        if errors[1] < errors[0]:
            best = min(code + 1, full)
        if errors[2] < min(errors[0], errors[1]):
            best = max(code - 1, -full)
        if best == code:
            break
        code = best
    for temp in after:
        read(run, temp, [(code, 3.0), (code, 3.6)])
        run += 1
    return rows


def write_procedure(folder, rows):
    data = np.array(rows, dtype=float)
    write_wrdata(folder / "trimproc.dat", [("reading", np.arange(len(rows), dtype=float)),
                                           ("run", data[:, 0]), ("temp", data[:, 1]),
                                           ("vdd", data[:, 2]), ("code", data[:, 3]),
                                           ("vbg", data[:, 4])])


def test_trimproc_known_part(tmp_path):
    part = Part(error=5.3e-3, down=0.9e-3)
    write_procedure(tmp_path, procedure_readings(part))
    result = run("trimproc", folder=tmp_path)
    assert result.code == 0, result.stderr
    values = result.values
    assert values["trim_code"] == -6
    assert values["untrimmed_mv"] == pytest.approx(5.3, rel=1e-6)
    assert values["residual_mv"] == pytest.approx(5.3 - 5.4, abs=1e-6)
    assert values["step_used_mv"] == pytest.approx(0.9, rel=1e-6)

    # -40 C at 3.0 V is the lowest point, 125 C at 3.6 V the highest
    assert values["error_min_mv"] == pytest.approx(-0.1 - 1.0 - 0.75, abs=1e-6)
    assert values["error_max_mv"] == pytest.approx(-0.1 + 0.5 + 0.75, abs=1e-6)
    assert values["moves"] == 0 and values["saturated"] == 0


def test_trimproc_worst_in_both_orders(tmp_path):
    part = Part(error=5.3e-3, down=0.9e-3, cold=0.8e-3, hot=-1.2e-3, supply=-1.0e-3)
    write_procedure(tmp_path, procedure_readings(part))
    values = run("trimproc", folder=tmp_path).values
    assert values["error_min_mv"] == pytest.approx(-0.1 - 1.2 - 0.3, abs=1e-6)
    assert values["error_max_mv"] == pytest.approx(-0.1 + 0.8 + 0.3, abs=1e-6)


def test_trimproc_worst_between_the_ends(tmp_path):
    # the part bows down at 100 C below both ends, as the uncorrected curve did
    part = Part(error=5.3e-3, down=0.9e-3, cold=0.3e-3, warm=-1.45e-3, hot=0.2e-3, supply=1.0e-3)
    write_procedure(tmp_path, procedure_readings(part))
    values = run("trimproc", folder=tmp_path).values
    assert values["error_min_mv"] == pytest.approx(-0.1 - 1.45 - 0.3, abs=1e-6)
    assert values["error_max_mv"] == pytest.approx(-0.1 + 0.3 + 0.3, abs=1e-6)


def test_trimproc_27_c_readings_count(tmp_path):
    # every other temperature reads above nominal, so 27 C at 3.0 V is the lowest
    part = Part(error=5.3e-3, down=0.9e-3, cold=0.6e-3, warm=0.5e-3, hot=0.4e-3, supply=1.0e-3)
    write_procedure(tmp_path, procedure_readings(part))
    values = run("trimproc", folder=tmp_path).values
    assert values["error_min_mv"] == pytest.approx(-0.1 - 0.3, abs=1e-6)


def test_trimproc_any_set_of_temperatures(tmp_path):
    part = Part(error=5.3e-3, down=0.9e-3, drift={0.0: -0.4e-3, 75.0: -1.6e-3})
    write_procedure(tmp_path, procedure_readings(part, after=(125.0, 75.0, -40.0, 0.0, 100.0)))
    values = run("trimproc", folder=tmp_path).values
    assert values["error_min_mv"] == pytest.approx(-0.1 - 1.6 - 0.75, abs=1e-6)
    assert values["error_max_mv"] == pytest.approx(-0.1 + 0.5 + 0.75, abs=1e-6)


def test_trimproc_low_part_uses_the_upper_step(tmp_path):
    # with the lower step the code would be +9
    part = Part(error=-7.0e-3, up=1.0e-3, down=0.78e-3)
    write_procedure(tmp_path, procedure_readings(part))
    values = run("trimproc", folder=tmp_path).values
    assert values["trim_code"] == 7
    assert values["residual_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["step_used_mv"] == pytest.approx(1.0, rel=1e-6)


def test_trimproc_moves_to_a_better_neighbour(tmp_path):
    # -6 reads +2.9 mV, -7 +1.0 mV and -8 -0.4 mV, so the walk takes two moves
    bend = {-5: 1.5e-3, -6: 3.0e-3, -7: 2.0e-3, -8: 1.5e-3}
    part = Part(error=5.3e-3, down=0.9e-3, bend=bend)
    write_procedure(tmp_path, procedure_readings(part))
    values = run("trimproc", folder=tmp_path).values
    assert values["trim_code"] == -8
    assert values["moves"] == 2
    assert values["residual_mv"] == pytest.approx(-0.4, abs=1e-6)


def test_trimproc_saturates(tmp_path):
    part = Part(error=40e-3, down=0.9e-3)
    write_procedure(tmp_path, procedure_readings(part))
    values = run("trimproc", folder=tmp_path).values
    assert values["trim_code"] == -31
    assert values["residual_mv"] == pytest.approx(40 - 27.9, rel=1e-6)
    assert values["saturated"] == 1


def test_trimproc_refuses_a_wrong_code(tmp_path):
    write_procedure(tmp_path, procedure_readings(Part(), cheat=2))
    assert_fails(run("trimproc", folder=tmp_path))


def test_trimproc_refuses_an_unfinished_walk(tmp_path):
    part = Part(error=5.3e-3, down=0.9e-3, bend={-6: 1.5e-3})
    rows = procedure_readings(part)
    # drop the run at 27 C where the code settled
    settled = max(row[0] for row in rows if row[1] == 27.0)
    rows = [row if row[0] < settled else (row[0] - 1, *row[1:])
            for row in rows if row[0] != settled]
    write_procedure(tmp_path, rows)
    assert_fails(run("trimproc", folder=tmp_path))


def test_trimproc_dead_reference(tmp_path):
    write_procedure(tmp_path, procedure_readings(Part(error=-0.07)))
    assert run("trimproc", folder=tmp_path).no_value()


def test_trimproc_too_few_runs(tmp_path):
    rows = [row for row in procedure_readings(Part()) if row[1] == 27.0]
    write_procedure(tmp_path, rows)
    assert_fails(run("trimproc", folder=tmp_path))


@pytest.mark.parametrize("after", [(-40.0, 100.0), (100.0, 125.0), (-40.0, 100.0, 100.0, 125.0),
                                   (-40.0, 27.0, 125.0)])
def test_trimproc_refuses_the_temperatures_after_trim(tmp_path, after):
    write_procedure(tmp_path, procedure_readings(Part(), after=after))
    assert_fails(run("trimproc", folder=tmp_path))


def test_trimproc_refuses_a_run_at_two_temperatures(tmp_path):
    rows = procedure_readings(Part())
    last = rows[-1]
    rows[-1] = (last[0], 100.0, *last[2:])
    write_procedure(tmp_path, rows)
    assert_fails(run("trimproc", folder=tmp_path))


def test_trimproc_missing_and_garbled(tmp_path):
    assert_fails(run("trimproc", folder=tmp_path))
    write_procedure(tmp_path, procedure_readings(Part()))
    lines = (tmp_path / "trimproc.dat").read_text().split("\n")
    lines[5] = lines[5].replace("e+00", "x+00", 1)
    (tmp_path / "trimproc.dat").write_text("\n".join(lines))
    assert_fails(run("trimproc", folder=tmp_path))


# TRIMMED TC

def test_trimproc_tc_known(tmp_path):
    # tests/cases/trimproc_tc.dat: a part already at code +2, whose 3.0 and
    # 3.6 V readings average to 1.2030, 1.2034, 1.2036 and 1.2032 V at -40,
    # 27, 100 and 125 C, so 0.6 mV over 165 K at 1.2034 V
    shutil.copy(CASES / "trimproc_tc.dat", tmp_path / "trimproc.dat")
    result = run("trimproc", folder=tmp_path)
    assert result.code == 0, result.stderr
    assert result.values["trim_code"] == 2
    assert result.values["tc_ppm"] == pytest.approx(0.6e-3 / (165 * 1.2034) * 1e6, rel=1e-6)
    assert result.values["error_min_mv"] == pytest.approx(-0.4 - 0.5, abs=1e-6)
    assert result.values["error_max_mv"] == pytest.approx(0.2 + 0.5, abs=1e-6)


def test_trimproc_tc_of_the_mean(tmp_path):
    # the supply term cancels in the mean of 3.0 and 3.6 V, whatever its size
    part = Part(error=5.3e-3, down=0.9e-3, cold=-1.0e-3, warm=0.2e-3, hot=0.5e-3, supply=20e-3)
    write_procedure(tmp_path, procedure_readings(part))
    values = run("trimproc", folder=tmp_path).values
    room = VBG_NOMINAL - 0.1e-3
    assert values["tc_ppm"] == pytest.approx(1.5e-3 / (165 * room) * 1e6, rel=1e-6)


def test_trimproc_tc_doubles_with_the_drift(tmp_path):
    values = []
    for scale in (1, 2):
        part = Part(error=5.3e-3, down=0.9e-3, cold=-1.0e-3 * scale, warm=0.2e-3 * scale,
                    hot=0.5e-3 * scale)
        write_procedure(tmp_path, procedure_readings(part))
        values.append(run("trimproc", folder=tmp_path).values["tc_ppm"])
    assert values[1] == pytest.approx(2 * values[0], rel=1e-6)
    assert values[0] == pytest.approx(7.5549, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("after", [(-40.0, 100.0, 125.0), (125.0, 100.0, -40.0)])
def test_trimproc_tc_sign_and_order(tmp_path, sign, after):
    part = Part(error=5.3e-3, down=0.9e-3, cold=-1.0e-3 * sign, warm=0.2e-3 * sign, hot=0.5e-3 * sign)
    write_procedure(tmp_path, procedure_readings(part, after=after))
    values = run("trimproc", folder=tmp_path).values
    assert values["tc_ppm"] == pytest.approx(1.5e-3 / (165 * (VBG_NOMINAL - 0.1e-3)) * 1e6, rel=1e-6)


@pytest.mark.parametrize("cold, warm, hot, spread", [
    (-0.3e-3, -1.45e-3, 0.2e-3, 1.65e-3),   # lowest at 100 C, highest at 125 C
    (0.3e-3, 1.45e-3, -0.2e-3, 1.65e-3),    # highest at 100 C, lowest at 125 C
    (0.9e-3, 0.1e-3, -0.4e-3, 1.3e-3),      # highest at -40 C
    (-0.9e-3, -0.1e-3, 0.4e-3, 1.3e-3),     # lowest at -40 C
])
def test_trimproc_tc_picks_the_worst(tmp_path, cold, warm, hot, spread):
    part = Part(error=5.3e-3, down=0.9e-3, cold=cold, warm=warm, hot=hot)
    write_procedure(tmp_path, procedure_readings(part))
    values = run("trimproc", folder=tmp_path).values
    assert values["tc_ppm"] == pytest.approx(spread / (165 * (VBG_NOMINAL - 0.1e-3)) * 1e6, rel=1e-6)


def test_trimproc_tc_missing_and_garbled(tmp_path):
    text = (CASES / "trimproc_tc.dat").read_text()
    lines = text.split("\n")

    # no 3.6 V reading at 100 C
    kept = [line for line in lines if not (" 1.0000000000e+02" in line and " 3.6000000000e+00" in line)]
    assert len(kept) == len(lines) - 1
    (tmp_path / "trimproc.dat").write_text("\n".join(kept))
    assert_fails(run("trimproc", folder=tmp_path))

    # a garbled reading at 125 C
    garbled = [line.replace("e+00 ", "e+0O ", 1) if " 1.2500000000e+02" in line else line
               for line in lines]
    (tmp_path / "trimproc.dat").write_text("\n".join(garbled))
    assert_fails(run("trimproc", folder=tmp_path))


# IPTAT COMPLIANCE

IPTAT_ZERO = 5.07e-6


def iptat_trace(current=IPTAT_ZERO, knee=2.0, droop=0.5e-6, rising=False, vbg=1.2034,
                start=-0.1, stop=3.3):
    """Pin ramp from 30 us; the current falls 0.2%/V, then by droop A/V past the knee."""
    time = np.linspace(0, 130e-6, 2601)
    pin = np.where(time < 30e-6, start, start + (stop - start) * (time - 30e-6) / 100e-6)
    iptat = current * (1 - 0.002 * pin)
    past = np.clip(pin - knee, 0, None)
    iptat = iptat + droop * past if rising else iptat - droop * past
    ramp = np.clip(time / 10e-6, 0, 1)
    return [("time", time), ("pin", pin), ("iptat", iptat), ("vbg", vbg * ramp),
            ("idd", 31e-6 * ramp)]


def iptat_compliance(current=IPTAT_ZERO, knee=2.0, droop=0.5e-6):
    # the band is left where 0.2%/V down to the knee and the droop past it add to 1%
    return knee + (0.01 - 0.002 * knee) * current / (droop + 0.002 * current)


@pytest.mark.parametrize("rising", [False, True])
def test_iptat(tmp_path, rising):
    write_wrdata(tmp_path / "iptat.dat", iptat_trace(rising=rising))
    result = run("iptat", "--final", "25u:30u", folder=tmp_path)
    assert result.code == 0, result.stderr
    assert result.values["iptat_0v_ua"] == pytest.approx(5.07, rel=1e-6)
    assert result.values["iptat_1v_ua"] == pytest.approx(5.07 * 0.998, rel=1e-6)
    if rising:
        # past the knee the current climbs back through the band and leaves it 1% high
        expected = (0.01 * IPTAT_ZERO + 2.0 * 0.5e-6) / (0.5e-6 - 0.002 * IPTAT_ZERO)
        assert result.values["iptat_compliance_v"] == pytest.approx(expected, abs=1e-6)
    else:
        assert result.values["iptat_compliance_v"] == pytest.approx(iptat_compliance(), abs=1e-6)


@pytest.mark.parametrize("droop", [0.25e-6, 1e-6])
def test_iptat_droop(tmp_path, droop):
    write_wrdata(tmp_path / "iptat.dat", iptat_trace(droop=droop))
    result = run("iptat", "--final", "25u:30u", folder=tmp_path)
    assert result.values["iptat_compliance_v"] == pytest.approx(iptat_compliance(droop=droop),
                                                                abs=1e-6)


def test_iptat_reversed_current(tmp_path):
    columns = iptat_trace()
    columns[2] = ("iptat", -columns[2][1])
    write_wrdata(tmp_path / "iptat.dat", columns)
    assert run("iptat", "--final", "25u:30u", folder=tmp_path).no_value()


def test_iptat_dead(tmp_path):
    write_wrdata(tmp_path / "iptat.dat", iptat_trace(vbg=VBG_NOMINAL - 0.060))
    assert run("iptat", "--final", "25u:30u", folder=tmp_path).no_value()


def test_iptat_never_leaves_band(tmp_path):
    write_wrdata(tmp_path / "iptat.dat", iptat_trace(droop=0.0, stop=2.0))
    assert run("iptat", "--final", "25u:30u", folder=tmp_path).no_value()


@pytest.mark.parametrize("start, stop", [(0.05, 3.3), (-0.1, 0.9)])
def test_iptat_sweep_short(tmp_path, start, stop):
    write_wrdata(tmp_path / "iptat.dat", iptat_trace(start=start, stop=stop))
    assert_fails(run("iptat", "--final", "25u:30u", folder=tmp_path))


@pytest.mark.parametrize("fault", ["garbled", "nan", "short row", "no header", "truncated"])
def test_iptat_damaged_file(tmp_path, fault):
    path = tmp_path / "iptat.dat"
    write_wrdata(path, iptat_trace())
    path.write_text(damage(path.read_text(), fault))
    assert_fails(run("iptat", "--final", "25u:30u", folder=tmp_path))


def test_iptat_missing(tmp_path):
    assert_fails(run("iptat", "--final", "25u:30u", folder=tmp_path))
    write_wrdata(tmp_path / "iptat.dat", [column for column in iptat_trace() if column[0] != "pin"])
    assert_fails(run("iptat", "--final", "25u:30u", folder=tmp_path))
    write_wrdata(tmp_path / "iptat.dat", iptat_trace())
    assert_fails(run("iptat", folder=tmp_path))


# DISABLED SUPPLY CURRENT

DISABLED_WINDOWS = ["--final", "35u:40u", "--window", "140u:240u"]


def disabled_trace(leakage=20e-9, tau=2e-6, tilt=0.0, rising=False, vbg=1.2034):
    """EN falls at 40 us; the current decays to the leakage, with a tilt in A across the window."""
    time = np.linspace(0, 240e-6, 4801)
    supply = 3.3 * np.clip(time / 10e-6, 0, 1)
    low = np.clip((time - 40e-6) / 0.1e-6, 0, 1)
    enable = supply * (low if rising else 1 - low)
    after = np.clip(time - 40e-6, 0, None)
    idd = np.where(time < 40e-6, 31e-6 * np.clip(time / 10e-6, 0, 1),
                   leakage + 5e-6 * np.exp(-after / tau) + tilt * (time - 190e-6) / 100e-6)
    vbg_trace = np.where(time < 40e-6, vbg * np.clip(time / 10e-6, 0, 1),
                         vbg * np.exp(-after / 1e-6))
    return [("time", time), ("vbg", vbg_trace), ("idd", idd), ("en", enable), ("supply", supply)]


@pytest.mark.parametrize("leakage", [20e-9, 45e-9])
def test_disabled(tmp_path, leakage):
    write_wrdata(tmp_path / "disabled.dat", disabled_trace(leakage=leakage, tilt=1e-9))
    result = run("disabled", *DISABLED_WINDOWS, folder=tmp_path)
    assert result.code == 0, result.stderr
    assert result.values == pytest.approx({"idd_disabled_ua": 1e6 * leakage}, rel=1e-4)


def test_disabled_still_settling(tmp_path):
    write_wrdata(tmp_path / "disabled.dat", disabled_trace(tau=40e-6))
    assert run("disabled", *DISABLED_WINDOWS, folder=tmp_path).no_value()


def test_disabled_rising_edge(tmp_path):
    write_wrdata(tmp_path / "disabled.dat", disabled_trace(rising=True))
    assert_fails(run("disabled", *DISABLED_WINDOWS, folder=tmp_path))


def test_disabled_window_before_edge(tmp_path):
    write_wrdata(tmp_path / "disabled.dat", disabled_trace())
    assert_fails(run("disabled", "--final", "35u:40u", "--window", "20u:39u", folder=tmp_path))


def test_disabled_dead(tmp_path):
    write_wrdata(tmp_path / "disabled.dat", disabled_trace(vbg=VBG_NOMINAL - 0.060))
    assert run("disabled", *DISABLED_WINDOWS, folder=tmp_path).no_value()


@pytest.mark.parametrize("fault", ["garbled", "nan", "short row", "no header", "truncated"])
def test_disabled_damaged_file(tmp_path, fault):
    path = tmp_path / "disabled.dat"
    write_wrdata(path, disabled_trace())
    path.write_text(damage(path.read_text(), fault))
    assert_fails(run("disabled", *DISABLED_WINDOWS, folder=tmp_path))


def test_disabled_missing(tmp_path):
    assert_fails(run("disabled", *DISABLED_WINDOWS, folder=tmp_path))
    write_wrdata(tmp_path / "disabled.dat",
                 [column for column in disabled_trace() if column[0] != "supply"])
    assert_fails(run("disabled", *DISABLED_WINDOWS, folder=tmp_path))
    write_wrdata(tmp_path / "disabled.dat", disabled_trace())
    assert_fails(run("disabled", "--final", "35u:40u", folder=tmp_path))
