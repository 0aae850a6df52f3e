import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "noise.py"
CASES = ROOT / "tests" / "cases" / "noise"
KEYS = {"density_10hz_nv", "density_10khz_nv", "rms_0p1_10hz_uv", "rms_10hz_100khz_uv"}
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (\S+)")

spec = importlib.util.spec_from_file_location("noise", TOOL)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)


# HELPERS

def grid(points_per_decade=20, start=0.1, stop=10e6):
    decades = math.log10(stop / start)
    count = round(decades * points_per_decade) + 1
    return start * 10 ** (np.arange(count) / points_per_decade)


def write_spectrum(path, frequency, density):
    """Write as wrdata does with wr_singlescale and wr_vecnames."""
    header = f" {'frequency':<17} {'density':<17}"
    rows = [f" {f: .10e}  {d: .10e} " for f, d in zip(frequency, density)]
    Path(path).write_text("\n".join([header] + rows) + "\n")
    return path


def run(folder=None, *extra, env=None):
    command = [sys.executable, str(TOOL), *extra]
    if folder is not None:
        command.insert(2, str(folder))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def printed(process):
    values = {}
    for line in process.stdout.splitlines():
        if line.startswith("note:"):
            continue
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"stray line on stdout: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


# KNOWN ANSWERS

@pytest.mark.parametrize("points_per_decade", [3, 7, 20])
def test_white(tmp_path, points_per_decade):
    frequency = grid(points_per_decade)
    path = write_spectrum(tmp_path / "noise.dat", frequency, np.full(frequency.size, 100e-9))
    figures = noise.noise_figures(path)
    assert set(figures) == KEYS
    assert figures["density_10hz_nv"] == pytest.approx(100, rel=1e-9)
    assert figures["density_10khz_nv"] == pytest.approx(100, rel=1e-9)
    assert figures["rms_0p1_10hz_uv"] == pytest.approx(1e6 * 100e-9 * math.sqrt(9.9), rel=1e-9)
    assert figures["rms_10hz_100khz_uv"] == pytest.approx(1e6 * 100e-9 * math.sqrt(99990),
                                                          rel=1e-9)


@pytest.mark.parametrize("points_per_decade", [3, 7, 20])
def test_flicker(tmp_path, points_per_decade):
    # power density K / f, with 1 uV/sqrt(Hz) at 1 Hz
    constant = 1e-12
    frequency = grid(points_per_decade)
    path = write_spectrum(tmp_path / "noise.dat", frequency, np.sqrt(constant / frequency))
    figures = noise.noise_figures(path)
    assert figures["density_10hz_nv"] == pytest.approx(1e9 * math.sqrt(constant / 10), rel=1e-9)
    assert figures["density_10khz_nv"] == pytest.approx(1e9 * math.sqrt(constant / 1e4), rel=1e-9)
    assert figures["rms_0p1_10hz_uv"] == pytest.approx(1e6 * math.sqrt(constant * math.log(100)),
                                                       rel=1e-9)
    assert figures["rms_10hz_100khz_uv"] == pytest.approx(
        1e6 * math.sqrt(constant * math.log(1e4)), rel=1e-9)


def test_flicker_and_white(tmp_path):
    white = (50e-9) ** 2
    constant = (400e-9) ** 2            # corner at 64 Hz
    frequency = grid(20)
    path = write_spectrum(tmp_path / "noise.dat", frequency, np.sqrt(white + constant / frequency))
    figures = noise.noise_figures(path)
    low = white * 9.9 + constant * math.log(100)
    high = white * (100e3 - 10) + constant * math.log(1e4)
    assert figures["rms_0p1_10hz_uv"] == pytest.approx(1e6 * math.sqrt(low), rel=1e-4)
    assert figures["rms_10hz_100khz_uv"] == pytest.approx(1e6 * math.sqrt(high), rel=1e-4)


def test_band_edges_between_points(tmp_path):
    # No grid point at 10 Hz or 100 kHz. A band that stops at a neighbouring
    # point instead is off by 5 % or more here.
    frequency = np.array([0.1, 0.35, 1.3, 8.0, 12.5, 400.0, 9e4, 1.2e5, 1e6])
    path = write_spectrum(tmp_path / "noise.dat", frequency, np.full(frequency.size, 20e-9))
    figures = noise.noise_figures(path)
    assert figures["rms_0p1_10hz_uv"] == pytest.approx(0.02 * math.sqrt(9.9), rel=1e-9)
    assert figures["rms_10hz_100khz_uv"] == pytest.approx(0.02 * math.sqrt(99990), rel=1e-9)


def test_density_log_log_between_points(tmp_path):
    # 10 Hz is the geometric middle of 5 and 20 Hz, so log-log gives the
    # geometric mean of the two densities (linear would give 166.7 nV).
    frequency = np.array([0.1, 5.0, 20.0, 1e4, 1e5])
    density = np.array([400e-9, 200e-9, 100e-9, 30e-9, 30e-9])
    path = write_spectrum(tmp_path / "noise.dat", frequency, density)
    figures = noise.noise_figures(path)
    assert figures["density_10hz_nv"] == pytest.approx(math.sqrt(200 * 100), rel=1e-9)
    assert figures["density_10khz_nv"] == pytest.approx(30, rel=1e-9)


def test_density_power_law_off_grid(tmp_path):
    frequency = np.array([0.1, 8.0, 12.5, 9e3, 1.1e4, 1e5])
    density = 1e-6 * frequency ** -0.5
    path = write_spectrum(tmp_path / "noise.dat", frequency, density)
    figures = noise.noise_figures(path)
    assert figures["density_10hz_nv"] == pytest.approx(1e3 * 10 ** -0.5, rel=1e-9)
    assert figures["density_10khz_nv"] == pytest.approx(1e3 * 1e4 ** -0.5, rel=1e-9)


def test_edges_as_ngspice_writes_them(tmp_path):
    frequency = grid(20, 0.1, 100e3)
    frequency[0] = 9.9999999999e-02
    frequency[-1] = 9.9999999999e+04
    path = write_spectrum(tmp_path / "noise.dat", frequency, np.full(frequency.size, 1e-7))
    figures = noise.noise_figures(path)
    assert figures["rms_0p1_10hz_uv"] == pytest.approx(0.1 * math.sqrt(9.9), rel=1e-6)


def test_case_file():
    figures = noise.noise_figures(CASES / "noise.dat")
    assert figures["density_10hz_nv"] == pytest.approx(100, rel=1e-9)
    assert figures["rms_0p1_10hz_uv"] == pytest.approx(0.1 * math.sqrt(9.9), rel=1e-9)


# COMMAND LINE

def test_command_line(tmp_path):
    frequency = grid(20)
    write_spectrum(tmp_path / "noise.dat", frequency, np.full(frequency.size, 100e-9))
    process = run(tmp_path)
    assert process.returncode == 0, process.stderr
    values = printed(process)
    assert set(values) == KEYS
    assert values["rms_0p1_10hz_uv"] == pytest.approx(0.1 * math.sqrt(9.9), rel=1e-6)


def test_command_line_signoff_dir(tmp_path):
    frequency = grid(20)
    write_spectrum(tmp_path / "noise.dat", frequency, np.full(frequency.size, 100e-9))
    process = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert process.returncode == 0, process.stderr
    assert set(printed(process)) == KEYS


def test_command_line_no_folder(tmp_path):
    assert run().returncode != 0
    assert run(tmp_path / "absent").returncode != 0


# GARBLED INPUT

def good_lines():
    frequency = grid(5)
    header = f" {'frequency':<17} {'density':<17}"
    return [header] + [f" {f: .10e}  {1e-7: .10e} " for f in frequency]


def garble(kind):
    lines = good_lines()
    if kind == "missing column":
        return "\n".join(line.split("density")[0] if i == 0 else line.rsplit(None, 1)[0]
                         for i, line in enumerate(lines)) + "\n"
    if kind == "renamed column":
        return "\n".join([lines[0].replace("density", "onoise")] + lines[1:]) + "\n"
    if kind == "text in a number":
        lines[4] = lines[4].replace("1.0000000000e-07", "1.0000000000e-O7")
    if kind == "nan":
        lines[4] = lines[4].replace("1.0000000000e-07", "nan")
    if kind == "negative":
        lines[4] = lines[4].replace("1.0000000000e-07", "-1.0000000000e-07")
    if kind == "zero":
        lines[4] = lines[4].replace("1.0000000000e-07", "0.0000000000e+00")
    if kind == "backwards":
        lines[4], lines[5] = lines[5], lines[4]
    if kind == "repeated":
        lines[5] = lines[4]
    if kind == "too short":
        lines = lines[:3]
    if kind == "narrow low":
        lines = [lines[0]] + lines[6:]          # starts at 1 Hz
    if kind == "narrow high":
        lines = lines[:-11]                      # stops at 63 kHz
    if kind == "short row":
        lines[4] = lines[4].rsplit(None, 1)[0]
    if kind == "no header":
        lines = lines[1:]
    if kind == "empty":
        return ""
    text = "\n".join(lines) + "\n"
    if kind == "truncated":
        text = text.rstrip("\n")[:-3]
    return text


GARBLED = ["missing column", "renamed column", "text in a number", "nan", "negative", "zero",
           "backwards", "repeated", "too short", "narrow low", "narrow high", "short row",
           "no header", "empty", "truncated"]


def test_garble_baseline(tmp_path):
    (tmp_path / "noise.dat").write_text("\n".join(good_lines()) + "\n")
    assert noise.noise_figures(tmp_path / "noise.dat")["density_10hz_nv"] == pytest.approx(100)


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_raises(tmp_path, kind):
    path = tmp_path / "noise.dat"
    path.write_text(garble(kind))
    with pytest.raises(noise.NoiseError):
        noise.noise_figures(path)


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_fails_command_line(tmp_path, kind):
    (tmp_path / "noise.dat").write_text(garble(kind))
    process = run(tmp_path)
    assert process.returncode != 0
    assert not printed(process)
    assert process.stderr.startswith("noise.py: ")


def test_missing_file(tmp_path):
    with pytest.raises(noise.NoiseError, match="not found"):
        noise.noise_figures(tmp_path / "noise.dat")
    process = run(tmp_path)
    assert process.returncode == 1
    assert "not found" in process.stderr


@pytest.mark.parametrize("low, high", [(0.05, 10), (10, 2e7), (10, 10)])
def test_band_outside(tmp_path, low, high):
    frequency = grid(20)
    write_spectrum(tmp_path / "noise.dat", frequency, np.full(frequency.size, 1e-7))
    spectrum = noise.read_spectrum(tmp_path / "noise.dat")
    with pytest.raises(noise.NoiseError):
        noise.band_rms(*spectrum, low, high)


# CONTRIBUTIONS

def parts_text(total=2e-6):
    # an OSDI device's own total line is wrong in ngspice, so it is made wrong here too
    return "\n".join([
        "inoise_total = 1.0e-03",
        f"onoise_total = {total:.10e}",
        "onoise_total_n.xdut.xptat.xmp1.nsg13_hv_pmos = 9.0e-05",
        "onoise_total_n.xdut.xptat.xmp1.nsg13_hv_pmos_flicker = 0.0e+00",
        "onoise_total_n.xdut.xptat.xmp1.nsg13_hv_pmos_flicker = 1.2e-06",
        "onoise_total_n.xdut.xptat.xmp1.nsg13_hv_pmos_idid = 1.6e-06",
        "onoise_total_n.xdut.xcore.x0.nr1 = 5.0e-05",
        "onoise_total_n.xdut.xcore.x0.nr1_body 1/f noise = 0.0e+00",
        "onoise_total_n.xdut.xcore.x0.nr1_body thermal noise = 0.0e+00",
        "onoise_total_ren = 0.0e+00",
        "onoise_total_ren_thermal = 0.0e+00",
        "onoise_total_ren_1overf = 0.0e+00",
    ]) + "\n"


def test_parts(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(parts_text())
    total, share = noise.read_parts(path)
    assert total == pytest.approx(2e-6)
    assert share[0] == (pytest.approx(0.64), ("xptat", "sg13_hv_pmos", "white"))
    assert share[1] == (pytest.approx(0.36), ("xptat", "sg13_hv_pmos", "flicker"))


def test_parts_must_add_up(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(parts_text(total=3e-6))
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.read_parts(path)
