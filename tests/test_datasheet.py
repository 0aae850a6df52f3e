import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
import figures  # noqa: E402

TOOL = ROOT / "tools" / "datasheet.py"
CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("tt", "slow", "fast")
SAMPLES = {"tt": [-3.0, -1.0, 0.5, 1.5], "slow": [1.0, 3.0, 4.5, 6.5], "fast": [-7.0, -5.0, -3.5, -2.5]}
VBE = {"tt": (0.5615, 0.6165), "slow": (0.6761, 0.7184), "fast": (0.3876, 0.4620)}
NOMINAL = figures.Nominal(figures.NOMINAL).vbg
SEQUENCE = figures.trim_sweep.sequence()
FULL = figures.trim_sweep.FULL_SCALE

# trim at 27 C: step of each side in mV and the extra height of the + side's 15 to 16 step
TRIM = {"tt": (0.95, 0.92, 0.3), "slow": (1.0, 0.64, 0.0), "fast": (0.64, 1.0, 0.0)}
TRIM_SCALE = {"-40": 0.8, "27": 1.0, "125": 1.36}    # of the steps in the runs at each temperature
IPTAT = (4.85e-6, 5.0e-6, 5.45e-6)                   # A at codes -31, 0 and +31

# trimproc: untrimmed error of each sample, and the sigma of the trimmed errors
UNTRIMMED = {"tt": (-3.8, 0.2, 4.2), "slow": (5.2, 9.2, 13.2), "fast": (-13.2, -9.2, -5.2)}
SIGMA = {"tt": 0.5, "slow": 0.4, "fast": 0.6}
PATTERN = np.array([[-1.5, -0.5], [-0.3, 0.4], [-0.9, 0.1], [0.2, 1.0]])   # mV at -40, 27, 100, 125 C
AFTER_TRIM = (-40, 100, 125)                                                   # and 3.0, 3.6 V


# CASE TREE

def write_figures(folder, **values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.7g}\n" for name, value in values.items()))


def case_figures_of(path):
    pairs = (line.split(" = ") for line in Path(path).read_text().splitlines())
    return {key: float(value) for key, value in pairs}


def case_figures(name):
    return case_figures_of(CASE / name)


def copy(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)


def trim_curve(code, up, down, jump):
    """VBG - VBG at code 0 in mV."""
    if code >= 0:
        return up * code + (jump if code >= 16 else 0.0)
    return down * code


def trim_run(folder, up, down, jump, **figures_override):
    zero = NOMINAL + 0.3e-3
    codes = [figures.trim_sweep.code(sign, magnitude) for sign, magnitude in SEQUENCE]
    vbg = np.array([zero + 1e-3 * trim_curve(code, up, down, jump) for code in codes])
    iptat = np.interp(codes, (-FULL, 0, FULL), IPTAT)
    write_wrdata(folder / "trim.dat", [("slot", np.arange(len(SEQUENCE), dtype=float)),
                                       ("vbg", vbg), ("iptat", iptat)])
    steps = [trim_curve(code + 1, up, down, jump) - trim_curve(code, up, down, jump)
             for code in range(-FULL, FULL)]
    reach_up, reach_down = trim_curve(FULL, up, down, jump), trim_curve(-FULL, up, down, jump)
    values = dict(step_max_mv=max(steps), step_min_mv=min(steps), step_up_mv=reach_up / FULL,
                  step_down_mv=-reach_down / FULL, reach_up_mv=reach_up, reach_down_mv=reach_down,
                  sign_zero_mv=0.0, iptat_code0_ua=1e6 * IPTAT[1], iptat_up_ua=1e6 * IPTAT[2],
                  iptat_down_ua=1e6 * IPTAT[0], step_cold_mv=0.732, step_hot_mv=1.25,
                  step_ratio=1.25 / 0.732, step_ratio_ptat=398.15 / 233.15)
    values.update(figures_override)
    write_figures(folder, **values)


def trimproc_run(folder, untrimmed, offset, moves=0):
    """One sample, trimmed with a step of 1 mV, whose errors after trim are PATTERN + offset."""
    code = int(np.clip(-round(untrimmed), -FULL, FULL))
    residual = untrimmed + code
    errors = PATTERN + offset
    rows = [(0, 27, 3.3, 0, untrimmed), (0, 27, 3.3, FULL, untrimmed + FULL),
            (0, 27, 3.3, -FULL, untrimmed - FULL),
            (1, 27, 3.3, code, residual), (1, 27, 3.3, code + 1, residual + 1),
            (1, 27, 3.3, code - 1, residual - 1),
            (1, 27, 3.0, code, errors[1, 0]), (1, 27, 3.6, code, errors[1, 1])]
    for run, temp in enumerate(AFTER_TRIM, start=2):
        row = sorted(AFTER_TRIM + (27,)).index(temp)
        rows += [(run, temp, 3.0, code, errors[row, 0]), (run, temp, 3.6, code, errors[row, 1])]
    table = np.array(rows, dtype=float)
    write_wrdata(folder / "trimproc.dat", [("reading", np.arange(len(rows), dtype=float)),
                                           ("run", table[:, 0]), ("temp", table[:, 1]),
                                           ("vdd", table[:, 2]), ("code", table[:, 3]),
                                           ("vbg", NOMINAL + 1e-3 * table[:, 4])])
    curve = NOMINAL + 1e-3 * errors.mean(axis=1)
    tc = (curve.max() - curve.min()) / (165 * curve[1]) * 1e6
    write_figures(folder, trim_code=code, untrimmed_mv=untrimmed, residual_mv=residual,
                  error_min_mv=errors.min(), error_max_mv=errors.max(), step_used_mv=1.0,
                  moves=moves, saturated=0, tc_ppm=tc)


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
    for name in ("brukaz.toml", "brukaz_core.toml", "brukaz_cascode.toml", "brukaz_macro.toml"):
        copy(CASE / name, signoff / name)
    for picture in ("brukaz_core.png", "brukaz_cascode.png", "brukaz.png"):
        copy(CASE / "brukaz_core.png", doc / picture)
    copy(CASE / "tc_uncorrected.csv", doc / "tc_uncorrected.csv")
    copy(CASE / "trimproc6.txt", doc / "trimproc6.txt")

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

    macro = build / "signoff" / "brukaz_macro"
    copy(CASE / "brukaz_macro_values.csv", macro / "spec" / "values.csv")
    copy(CASE / "brukaz_macro_table.md", macro / "spec" / "table.md")
    copy(CASE / "brukaz.lef", build / "lef" / "brukaz.lef")
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / "brukaz.trimmed.spice").write_text("* stand-in for the macro's netlist\n")
    (macro / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {
        "build/extracted/brukaz.trimmed.spice": "0",
        "build/lef/brukaz.lef": hashlib.sha256((CASE / "brukaz.lef").read_bytes()).hexdigest()}}))

    copy(CASE / "model.json", spec / "model" / "tt" / "model.json")
    copy(CASE / "noise.dat", spec / "model" / "tt" / "noise.dat")

    time = np.linspace(0, 240e-6, 481)
    for corner in CORNERS:
        copy(CASE / "tc.dat", spec / "tc" / corner / "tc.dat")
        copy(CASE / "psrr_ac.dat", spec / "psrr" / corner / "psrr_ac.dat")
        up, down, jump = TRIM[corner]
        for temp, vdd in (("-40", "3.0"), ("125", "3.0"), ("27", "3.3")):
            scale = TRIM_SCALE[temp]
            trim_run(spec / "trim" / f"{corner}_temp_{temp}_vdd_{vdd}",
                     scale * up, scale * down, scale * jump)
        for seed, untrimmed in enumerate(UNTRIMMED[corner], start=1):
            trimproc_run(spec / "trimproc" / f"{corner}_sample_{seed}", untrimmed,
                         (seed - 2) * SIGMA[corner], moves=int(corner == "tt" and seed == 2))
        copy(CASE / "load.log", spec / "load" / corner / "post.log")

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
    library = gdstk.Library()
    library.new_cell("brukaz_cascode").add(gdstk.rectangle((0, 0), (29.0, 19.0)))
    library.write_gds(str(build / "gds" / "brukaz_cascode.gds"))
    library = gdstk.Library()
    library.new_cell("brukaz").add(gdstk.rectangle((0, 0), (100.0, 80.0)))
    library.write_gds(str(build / "gds" / "brukaz.gds"))
    return tmp_path


def generate(tree):
    command = [sys.executable, str(TOOL), "--build", str(tree / "build"),
               "--signoff", str(tree / "signoff"), "--doc", str(tree / "doc")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def generated(tree):
    """The datasheet that a run of the generator on `tree` writes."""
    process = generate(tree)
    assert process.returncode == 0, process.stderr
    return (tree / "doc" / "datasheet.md").read_text()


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
    text = generated(tree)
    first = text.splitlines()[0]
    assert "Generated" in first and "make datasheet" in first and "tools/datasheet.py" in first

    for line in (CASE / "table.md").read_text().splitlines()[2:]:
        about = line.split("|")[1].strip().rsplit(" (", 1)[0]
        assert about in text
    assert "output voltage at which the collector currents balance, core alone" in text
    assert "highest collector voltage under the cascodes" in text
    assert "| ±20 mV | -5.6 mV | fast | -5.6 to 3.4 mV | X |" in text
    assert "| ≥ 25 mV | 19.84 mV | fast temp=27 vdd=3.3 |" in text
    assert "| ≤ 2 mV | 0.75 mV | tt | 0.75 mV | M |" in text
    assert "missed on the schematic (pending)" in text

    # two rows with the same words, each with its own line of table.md
    assert ("| largest VBG step between neighbouring trim codes, -31 to +31, 3.0 V, -40 and 125 C | "
            "≤ 4 mV | 1.7 mV | tt temp=125 vdd=3.0 |") in text
    assert ("| largest VBG step between neighbouring trim codes, -31 to +31, 3.3 V, 27 C | "
            "≤ 1.2 mV | 1.25 mV | tt temp=27 vdd=3.3 |") in text

    assert "Package stress is not simulated" in text
    assert ".noise estimates" in text
    assert "0.39 to 0.72 V of VBE" in text and "0.65 to 0.96 V" in text
    assert "| brukaz_core | 240.0 x 202.0 um | 0.0485 mm2 |" in text
    assert "| brukaz_cascode | 29.0 x 19.0 um |" in text
    assert "0 to 2.75 V at VDD = 3.0 V" in text
    assert "TRIM5..0" in text and "| TRIM5 | input |" in text and "| TRIM4..0 | input |" in text
    assert "TRIM3" not in text and "+7" not in text

    pictures = sorted((tree / "doc").glob("datasheet_*.png"))
    assert len(pictures) == 12
    for picture in pictures:
        assert picture.name in text
        assert 0 < picture.stat().st_size < 60_000
    assert "brukaz_core.png" in text
    assert "signoff run signoff/brukaz.toml, model bench, tt, error model (M)" in text
    assert ("a .noise estimate of the whole reference in the model bench. Run: signoff run "
            "signoff/brukaz.toml, model bench, tt, drawn leaves extracted (X).") in text
    assert "noise figures are .noise estimates of the whole reference (X)" in text
    assert "tc bench, tt, slow, fast, drawn leaves extracted (X)." in text


def lines_of(text, corner):
    return [line for line in text.splitlines() if line.startswith(f"| {corner} |")]


def test_trim_tables(tree):
    text = generated(tree)
    assert f"error e0 from the typical nominal, {NOMINAL:.5f} V" in text
    assert "trim bench, tt, slow, fast, 27 C, 3.3 V, drawn leaves extracted (X)." in text
    tt = lines_of(text, "tt")

    # each side's step and reach, + side above the - side
    assert ("| tt | 1.250 mV | 0.920 mV | 0.960 mV | 0.920 mV | +29.75 mV | -28.52 mV | +0.00 uV |"
            in tt)
    assert "| fast | 1.000 mV | 0.640 mV | 0.640 mV | 1.000 mV | +19.84 mV | -31.00 mV |" in text

    # mean steps at 3.3 V from the 27 C run, largest steps from the runs at 3.0 V
    assert "| tt | 0.732 mV | 1.250 mV | 1.708 | 1.708 | 1.000 mV | 1.700 mV |" in tt
    assert "398/233 = 1.71" in text

    assert "| tt | 4.850 uA | 5.000 uA | 5.450 uA | -3.0 % | +9.0 % |" in tt


def test_trim_coverage(tree):
    text = generated(tree)

    # slow lacks reach below, fast above
    assert "| tt | -11.8 to +12.2 mV | +29.8 and -28.5 mV | yes |" in text
    assert "| slow | -2.8 to +21.2 mV | +31.0 and -19.8 mV | no |" in text
    assert "| fast | -21.2 to +2.8 mV | +19.8 and -31.0 mV | no |" in text
    assert ("The reach does not cover the spread at slow, where the mean +3 sigma calls for "
            "-21.2 mV and code -31 gives -19.8 mV.") in text
    assert ("The reach does not cover the spread at fast, where the mean -3 sigma calls for "
            "+21.2 mV and code +31 gives +19.8 mV.") in text
    assert "at tt, where" not in text


def test_trimmed_band(tree):
    text = generated(tree)
    assert "trimproc bench, tt, slow, fast, 3 samples each, drawn leaves extracted (X)." in text
    assert "| tt | -4 to +4 | 1 of 3 | 0 | 0.200 mV | -3.000 mV | +2.500 mV |" in text
    assert "| slow | -13 to -5 | 0 of 3 | 0 | 0.200 mV | -2.700 mV | +2.200 mV |" in text
    assert "| fast | +5 to +13 | 0 of 3 | 0 | 0.200 mV | -3.300 mV | +2.800 mV |" in text
    assert "(≥ -5 mV and ≤ 5 mV, stretch goal ≤ 2 mV)" in text



def test_trimmed_tc(tree):
    # the 3.3 V curve of every sample spans 1.6 mV, -40 C lowest and 125 C highest
    text = generated(tree)
    low, high = (1.6e-3 / (165 * (NOMINAL + 1e-3 * (0.05 + offset))) * 1e6 for offset in (0.5, -0.5))
    assert f"| tt | -4 to +4 | 1 of 3 | 0 | 0.200 mV | -3.000 mV | +2.500 mV | {(low + high) / 2:.2f} ppm/C | " \
           f"{high:.2f} ppm/C |" in text
    assert "reads every sample at -40, 27, 100 and 125 C" in text
    assert "of the 8 readings" in text


# TRIM PROCEDURE AT SIX TEMPERATURES

def test_trimproc6_record(tree):
    text = generated(tree)
    assert "recorded with `make trimproc6` (doc/trimproc6.txt, drawn leaves extracted, X)" in text
    assert "- row trimmed_low, met: -2.9 mV (at least -5) at fast" in text


def test_missing_trimproc6(tree):
    (tree / "doc/trimproc6.txt").unlink()
    assert_fails(tree, "trimproc6.txt", "make trimproc6")


@pytest.mark.parametrize("old, new, word", [
    ("# make trimproc6: trimproc bench", "# trimproc bench", "first line"),
    ("row trimmed_low, met", "trimmed_low met", "row lines"),
])
def test_garbled_trimproc6(tree, old, new, word):
    path = tree / "doc/trimproc6.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert_fails(tree, "trimproc6.txt", word)


def test_trimproc6_without_rows(tree):
    path = tree / "doc/trimproc6.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert_fails(tree, "trimproc6.txt", "row lines")


# VBG WITHOUT THE CORRECTION LEAF

def test_uncorrected_curve(tree):
    text = generated(tree)
    assert ("with the curvature correction leaf (solid) and without it (dashed)") in text
    assert "Run: signoff run signoff/brukaz.toml, tc bench, tt, slow, fast, drawn leaves extracted (X)." in text
    assert "Run: make uncorrected, tc bench, tt, slow, fast, drawn leaves extracted (X)." in text


@pytest.mark.parametrize("old, new, word", [
    ("# make uncorrected: tc bench", "# tc bench", "first line"),
    ("drawn leaves extracted (X)", "drawn leaves extracted", "first line"),
    ("temp_c,vbg_tt_v,vbg_slow_v,vbg_fast_v", "temp_c,vbg_tt_v,vbg_fast_v,vbg_slow_v", "columns"),
    ("100,1.1976440,", "100,1.19764.40,", "could not convert"),
    ("100,1.1976440,", "100,1.1976440,1.2,", "numbers expected"),
    ("-20,1.1991100", "-60,1.1991100", "temperatures must rise"),
    ("100,1.1976440,", "100,nan,", "finite"),
    ("100,1.1976440,", "100,11.976440,", "from nominal"),
])
def test_garbled_uncorrected(tree, old, new, word):
    path = tree / "doc/tc_uncorrected.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert_fails(tree, "tc_uncorrected.csv", word)


def test_empty_uncorrected(tree):
    (tree / "doc/tc_uncorrected.csv").write_text("")
    assert_fails(tree, "tc_uncorrected.csv", "first line")


def uncorrected_runs(folder, extracted=True):
    temps = np.array([-40.0, 25.0, 125.0])
    for index, corner in enumerate(CORNERS):
        run = folder / corner
        write_wrdata(run / "tc.dat", [("temp", temps), ("vbg", 1.2 + 1e-3 * (index + temps / 100)),
                                      ("idd", np.full(3, 30e-6))])
        (run / "cells.spice").write_text("* brukaz_core, extracted by Magic\n" if extracted else "* cells\n")


@pytest.mark.parametrize("extracted, source", [(True, "X"), (False, "S")])
def test_uncorrected_written_and_read(tmp_path, extracted, source):
    uncorrected_runs(tmp_path / "tc", extracted)
    process = subprocess.run([sys.executable, str(TOOL), "--signoff", str(CASE), "--doc", str(tmp_path / "doc"),
                              "--uncorrected", str(tmp_path / "tc")], capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    path = tmp_path / "doc" / "tc_uncorrected.csv"
    assert path.read_text().splitlines()[0].startswith("# make uncorrected: tc bench")
    temps, curves, found = datasheet.read_uncorrected(path, CORNERS, SimpleNamespace(vbg=1.2))
    assert list(temps) == [-40.0, 25.0, 125.0]
    assert curves["slow"] == pytest.approx([1.2006, 1.20125, 1.20225], abs=1e-9)
    assert found == source


def test_uncorrected_runs_at_other_temperatures(tmp_path):
    uncorrected_runs(tmp_path / "tc")
    path = tmp_path / "tc" / "fast" / "tc.dat"
    path.write_text(path.read_text().replace(f"{125.0: .10e}", f"{100.0: .10e}"))
    with pytest.raises(datasheet.DatasheetError, match="temperatures differ"):
        datasheet.write_uncorrected(tmp_path / "tc", CORNERS, tmp_path / "tc_uncorrected.csv")
    assert not (tmp_path / "tc_uncorrected.csv").exists()

@pytest.mark.parametrize("residuals", [(0.1, -0.4, 0.3), (0.4, -0.1, 0.3)])
def test_largest_residual(tree, residuals):
    for seed, residual in enumerate(residuals, start=1):
        path = tree / f"build/signoff/brukaz/spec/trimproc/tt_sample_{seed}/post.log"
        lines = [f"residual_mv = {residual}" if line.startswith("residual_mv") else line
                 for line in path.read_text().splitlines()]
        path.write_text("\n".join(lines) + "\n")
    process = generate(tree)
    assert process.returncode == 0, process.stderr
    assert "| tt | -4 to +4 | 1 of 3 | 0 | 0.400 mV |" in (tree / "doc" / "datasheet.md").read_text()


@pytest.mark.parametrize("corner, figure, value, words", [
    ("slow", "dvbg_source_10u_mv", -0.5, "at most 0.500 mV (source, slow, load bench, X)"),
    ("fast", "dvbg_sink_10u_mv", 0.6, "at most 0.600 mV (sink, fast, load bench, X)"),
])
def test_load(tree, corner, figure, value, words):
    write_figures(tree / f"build/signoff/brukaz/spec/load/{corner}",
                  **dict(case_figures("load.log"), **{figure: value}))
    text = generated(tree)
    assert ("| VBG | output | 1.2 V | 10 pF load. At each corner's own supply and temperature a DC "
            "load of ±10 uA moves VBG by " + words + ", and further at 3.0 V and 125 C |") in text
    assert "| tt | -14.0 uV | +14.9 uV | -116.5 uV | +241.7 uV | 14.5 Ohm |" in text


def test_load_unchanged(tree):
    text = generated(tree)
    assert "at most 0.242 mV (sink, tt, load bench, X)" in text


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
    text = generated(tree)
    assert "make mc, 3 samples, fast corner, 3.0 V, -40 C" in text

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
    "build/signoff/brukaz/spec/trim/tt_temp_27_vdd_3.3/trim.dat",
    "build/signoff/brukaz/spec/trim/slow_temp_125_vdd_3.0/post.log",
    "build/signoff/brukaz/spec/trimproc/fast_sample_3/trimproc.dat",
    "build/signoff/brukaz/spec/trimproc/tt_sample_1/post.log",
    "build/signoff/brukaz/spec/load/slow/post.log",
    "build/signoff/brukaz_core/spec/values.csv",
    "build/gds/brukaz_core.gds",
    "doc/brukaz_core.png",
    "build/signoff/brukaz_macro/spec/values.csv",
    "build/signoff/brukaz_macro/spec/table.md",
    "build/signoff/brukaz_macro/report.json",
    "build/gds/brukaz.gds",
    "build/extracted/brukaz.trimmed.spice",
    "doc/tc_uncorrected.csv",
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


def test_missing_trim_point_run(tree):
    shutil.rmtree(tree / "build/signoff/brukaz/spec/trim/slow_temp_27_vdd_3.3")
    assert_fails(tree, "slow temp=27 vdd=3.3")


def test_missing_trimproc_sample(tree):
    shutil.rmtree(tree / "build/signoff/brukaz/spec/trimproc/slow_sample_2")
    assert_fails(tree, "trimproc", "slow sample=2")


def test_missing_load_run(tree):
    shutil.rmtree(tree / "build/signoff/brukaz/spec/load")
    assert_fails(tree, "load bench has not run")


TRIM_POINT = "build/signoff/brukaz/spec/trim/tt_temp_27_vdd_3.3"


def test_trim_run_of_old_bench(tree):
    write_figures(tree / TRIM_POINT, trim_lsb_mv=1.8, trim_up_mv=12.7, trim_down_mv=12.4,
                  trim_range_mv=25.1)
    assert_fails(tree, "reach_up_mv", "step_ratio_ptat")


@pytest.mark.parametrize("change, word", [
    ({"reach_up_mv": 2 * 29.75}, "reach_up_mv"),
    ({"reach_down_mv": 29.75, "reach_up_mv": -28.52}, "reach_up_mv"),
    ({"step_min_mv": 0.46}, "step_min_mv"),
    ({"iptat_up_ua": 4.85, "iptat_down_ua": 5.45}, "iptat_up_ua"),
])
def test_trim_figures_against_sweep(tree, change, word):
    up, down, jump = TRIM["tt"]
    trim_run(tree / TRIM_POINT, up, down, jump, **change)
    assert_fails(tree, word, "trim.dat", "not from one run")


def test_trim_acting_the_wrong_way(tree):
    up, down, jump = TRIM["tt"]
    trim_run(tree / TRIM_POINT, -down, -up, 0.0)
    assert_fails(tree, "wrong way")


def test_trim_sweep_with_a_slot_missing(tree):
    path = tree / TRIM_POINT / "trim.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    assert_fails(tree, "slots")


SAMPLE = "build/signoff/brukaz/spec/trimproc/tt_sample_2"


def test_trimproc_without_final_code(tree):
    path = tree / SAMPLE / "post.log"
    path.write_text(path.read_text().replace("trim_code = 0", "trim_code = 7"))
    assert_fails(tree, "the trimmed part", "code +7")


def test_trimproc_without_its_last_run(tree):
    path = tree / SAMPLE / "trimproc.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-2]))
    assert_fails(tree, "trimproc.dat", "no run at 125 C")


def test_trimproc_last_run_at_another_temperature(tree):
    path = tree / SAMPLE / "trimproc.dat"
    lines = path.read_text().splitlines(keepends=True)
    hot = f"{125.0: .10e}"
    assert lines[-1].count(hot) == 1
    path.write_text("".join(lines[:-2] + [line.replace(hot, f"{85.0: .10e}") for line in lines[-2:]]))
    assert_fails(tree, "trimproc.dat", "no run at 125 C")


def test_trimproc_last_run_at_27_c(tree):
    path = tree / SAMPLE / "trimproc.dat"
    lines = path.read_text().splitlines(keepends=True)
    hot = f"{125.0: .10e}"
    path.write_text("".join(lines[:-2] + [line.replace(hot, f"{27.0: .10e}") for line in lines[-2:]]))
    assert_fails(tree, "trimproc.dat", "a run at 27 C follows")


def test_trimproc_samples_at_other_temperatures(tree):
    path = tree / SAMPLE / "trimproc.dat"
    lines = path.read_text().splitlines(keepends=True)
    warm = f"{100.0: .10e}"
    assert sum(line.count(warm) for line in lines) == 2
    path.write_text("".join(line.replace(warm, f"{75.0: .10e}") for line in lines))
    assert_fails(tree, "trimproc.dat", "the first sample at")


@pytest.mark.parametrize("figure", ["error_min_mv", "error_max_mv", "untrimmed_mv", "tc_ppm"])
def test_trimproc_figures_against_readings(tree, figure):
    path = tree / SAMPLE / "post.log"
    values = case_figures_of(path)
    values[figure] *= 2 if values[figure] else 1
    values[figure] += 0.5
    write_figures(tree / SAMPLE, **values)
    assert_fails(tree, figure, "not from one run")


@pytest.mark.parametrize("old, new, word", [
    ('trimmed_low,"slow, 3sigma of 3 samples",-2.7', 'trimmed_low,"slow, 3sigma of 3 samples",-5.4',
     "trimmed_low at slow"),
    ('trimmed_high,"slow, 3sigma of 3 samples",2.2', 'trimmed_high,"slow, 3sigma of 3 samples",1.1',
     "trimmed_high at slow"),
    ('trimmed_low,"tt, 3sigma of 3 samples",0.0,mV,schematic\n', "", "trimmed_low at tt"),
    ('trimmed_high,"tt, 3sigma', 'trimmed_high,"tt 3sigma', "cannot read"),
])
def test_trimproc_rows_against_samples(tree, old, new, word):
    path = tree / "build/signoff/brukaz/spec/values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert_fails(tree, "values.csv", word)


def test_table_with_one_of_two_alike_rows(tree):
    path = tree / "build/signoff/brukaz/spec/table.md"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if "| at most 1.2 |" not in line))
    assert_fails(tree, "table.md", "1 lines for", "2 rows")


def test_load_run_without_resistance(tree):
    values = case_figures("load.log")
    del values["rout_ohm"]
    write_figures(tree / "build/signoff/brukaz/spec/load/fast", **values)
    assert_fails(tree, "rout_ohm")


# RUNS OF THE BENCHES

def test_trim_sweep_of_a_run(tmp_path):
    copy(CASE / "trim.dat", tmp_path / "trim.dat")
    copy(CASE / "trim.log", tmp_path / "post.log")
    values = datasheet.read_figures(tmp_path, *datasheet.TRIM_FIGURES)
    sweep = datasheet.read_trim_sweep(tmp_path, values)
    assert len(sweep["step"]) == 2 * FULL
    assert list(sweep["code"][[0, FULL, FULL + 1, -1]]) == [-FULL, 0, 0, FULL]
    assert sweep["vbg"][-1] == pytest.approx(values["reach_up_mv"], abs=1e-4)
    assert sweep["vbg"][0] == pytest.approx(values["reach_down_mv"], abs=2e-3)


def test_trimproc_sample_of_a_run(tmp_path):
    copy(CASE / "trimproc.dat", tmp_path / "trimproc.dat")
    copy(CASE / "trimproc.log", tmp_path / "post.log")
    values, temps, errors = datasheet.read_trimproc_sample(tmp_path, SimpleNamespace(vbg=1.20246))
    assert values["trim_code"] == 11
    assert list(temps) == [-40.0, 27.0, 100.0, 125.0]
    assert errors.shape == (4, 2)
    assert errors.min() == pytest.approx(-0.09322, abs=1e-5)
    assert errors[0, 0] == pytest.approx(errors.min())     # -40 C, 3.0 V
    assert errors.max() == pytest.approx(0.74067, abs=1e-5)
    assert errors[2, 1] == pytest.approx(errors.max())     # 100 C, 3.6 V, above 125 C
    assert values["tc_ppm"] == pytest.approx(3.008758, rel=1e-6)

def test_op_without_vbe(tree):
    write_figures(tree / "build/signoff/brukaz/spec/op/slow", vbg_error_mv=3.0)
    assert_fails(tree, "vbe_min_v", "vbe_max_v")


@pytest.mark.parametrize("old, new, word", [
    ("trim_reach_up,slow temp=27 vdd=3.3,31.0,mV", "trim_reach_up,slow temp=27 vdd=3.3,31.0.1,mV",
     "not a number"),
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


def test_values_without_unit(tmp_path):
    """A ratio row, such as the curvature leaf's, has an empty unit; it is read."""
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "curvature_sink,tt temp=-40,0.30,,layout\n"
                    "curvature_sink,slow temp=125,-0.66,,layout\n")
    rows = datasheet.read_values(path)
    assert [row["value"] for row in rows] == [0.30, -0.66]
    assert rows[1]["unit"] == ""


@pytest.mark.parametrize("line", ["curvature_sink,tt temp=-40,,,layout",
                                  "curvature_sink,tt temp=-40,0.30,,"])
def test_values_empty_field_other_than_unit(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match="missing or extra"):
        datasheet.read_values(path)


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


# SOURCE OF A ROW

@pytest.mark.parametrize("includes, expected", [
    ([".include ../design/brukaz.spice"], "X"),
    ([".include ../design/brukaz_core.spice"], "X"),
    ([".include ../design/brukaz_amp.spice"], "S"),
    ([".include ../design/brukaz_amp.spice", ".include ../design/nominal.spice"], "S"),
])
def test_source_of_deck(tmp_path, includes, expected):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "deck.sp").write_text("Title\n" + "\n".join(includes) + "\n")
    config = {"cell": [{"name": "brukaz_core", "layout": "build/gds/brukaz_core.gds"}],
              "bench": [{"name": "deck", "deck": "bench/deck.sp"}]}
    report = {"inputs": ["build/gds/brukaz_core.gds"]}
    row = {"figure": "deck.gain_db"}
    assert datasheet.source_of(config, report, row, root=tmp_path) == expected


def test_source_of_schematic_run_and_model(tmp_path):
    config = {"cell": [{"name": "brukaz_core", "layout": "build/gds/brukaz_core.gds"}], "bench": []}
    assert datasheet.source_of(config, {"inputs": []}, {"figure": "op.vbg_v"}, root=tmp_path) == "S"
    assert datasheet.source_of(config, {"inputs": ["build/gds/brukaz_core.gds"]},
                               {"figure": "model.model_error_mv"}, root=tmp_path) == "M"


def test_source_of_missing_deck(tmp_path):
    config = {"cell": [{"name": "brukaz_core", "layout": "x.gds"}],
              "bench": [{"name": "deck", "deck": "bench/missing.sp"}]}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of(config, {"inputs": ["x.gds"]}, {"figure": "deck.gain_db"}, root=tmp_path)


# MACRO

LEF = "build/lef/brukaz.lef"


def change_lef(tree, old, new):
    """Edit the LEF as if the macro's sign-off had run on the new file."""
    path = tree / LEF
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    report = tree / "build/signoff/brukaz_macro/report.json"
    content = json.loads(report.read_text())
    content["inputs"][LEF] = hashlib.sha256(path.read_bytes()).hexdigest()
    report.write_text(json.dumps(content))


def macro_section(text):
    return text.split("## Macro\n", 1)[1].split("\n## ", 1)[0]


def test_macro(tree):
    text = generated(tree)
    section = macro_section(text)
    assert "![brukaz](brukaz.png)" in section
    assert "It is 100.0 x 80.0 um, 0.0080 mm2." in section
    assert "layout/lef.py writes in `make gds` (build/lef/brukaz.lef)" in section
    assert "`signoff run signoff/brukaz_macro.toml` checked" in section
    assert text.index("## Macro\n") < text.index("## Layout\n")

    pins = section.split("| Pin | Direction | Use | Metal | Side |\n|---|---|---|---|---|\n", 1)[1]
    pins = pins.split("\n\n", 1)[0].splitlines()
    assert pins == ["| VDD | inout | power | TopMetal2 | ring at the edge |",
                    "| VSS | inout | ground | TopMetal1 | ring 5 um inside the edge |",
                    "| EN | input | signal | Metal3 | lower edge, x = 21.00 um |",
                    "| TRIM0 | input | signal | Metal3 | lower edge, x = 34.50 um |",
                    "| VBG | output | signal | Metal3 | lower edge, x = 61.00 um |",
                    "| IPTAT | output | signal | Metal3 | lower edge, x = 72.26 um |"]

    views = section.split("| View | File | Made by |\n|---|---|---|\n", 1)[1].strip().splitlines()
    assert views == ["| Schematic netlist (SPICE) | design/brukaz.spice | source |",
                     "| Symbol (xschem) | design/brukaz.sym | source |",
                     "| Layout (GDS) | build/gds/brukaz.gds | `make gds` |",
                     "| Abstract (LEF) | build/lef/brukaz.lef | `make gds` |",
                     "| Extracted netlist | build/extracted/brukaz.trimmed.spice | `make gds` |",
                     "| Error model (Python) | model/ | source, run by `make model` |",
                     "| Datasheet | doc/datasheet.md | `make datasheet` |"]

    assert "| brukaz (macro) | 100.0 x 80.0 um | 0.0080 mm2 |" in text
    assert ("The macro's rows come from `signoff run signoff/brukaz_macro.toml` (verdict PASS)"
            in text)


def test_macro_block_row(tree):
    text = generated(tree)
    row = ("| brukaz (macro) | VBG error from the typical nominal on the whole extracted macro, "
           "3.0 and 3.6 V at -40 and 125 C | ±20 mV | 8.13 mV | slow temp=125 vdd=3.6 | X | met |")
    assert row in text
    blocks = [line for line in text.splitlines() if line.startswith("| brukaz")
              and line.count("|") == 8]
    assert blocks[-1] == row
    assert blocks[0].startswith("| brukaz_core |")


@pytest.mark.parametrize("inputs, expected", [
    (["build/extracted/brukaz.trimmed.spice", "bench/op.sp"], "X"),
    (["design/brukaz.spice", "bench/op.sp"], "S"),
])
def test_source_of_macro(inputs, expected):
    config = datasheet.read_config(CASE / "brukaz_macro.toml")
    row = {"figure": "op.vbg_error_mv"}
    assert datasheet.source_of(config, {"inputs": inputs}, row, root=ROOT) == expected


@pytest.mark.parametrize("rects, side", [
    (["RECT 20.85 0 21.15 1 ;", "RECT 0 40 1 40.4 ;"], "lower edge, x = 21.00 um, left edge, y = 40.20 um"),
    (["RECT 0 40 1 40.4 ;", "RECT 20.85 0 21.15 1 ;"], "lower edge, x = 21.00 um, left edge, y = 40.20 um"),
    (["RECT 20.85 10 21.15 11 ;", "RECT 99 20 100 20.3 ;"], "right edge, y = 20.15 um"),
    (["RECT 30 79 30.3 80 ;", "RECT 20 79 20.3 80 ;"], "upper edge, x = 20.15 um, upper edge, x = 30.15 um"),
    (["RECT 0 0 1 1 ;"], "lower edge, x = 0.50 um, left edge, y = 0.50 um"),
])
def test_pin_sides(tree, rects, side):
    change_lef(tree, "        RECT 20.85 0 21.15 1 ;\n", "".join(f"        {rect}\n" for rect in rects))
    assert f"| EN | input | signal | Metal3 | {side} |" in generated(tree)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 1, 2, 0), (2, 0, 3, 1)])
def test_ring_in_any_order(tree, order):
    ring = ["RECT 5 5 95 9 ;", "RECT 5 71 95 75 ;", "RECT 5 9 9 71 ;", "RECT 91 9 95 71 ;"]
    change_lef(tree, "".join(f"        {rect}\n" for rect in ring),
               "".join(f"        {ring[index]}\n" for index in order))
    assert "| VSS | inout | ground | TopMetal1 | ring 5 um inside the edge |" in generated(tree)


def test_open_ring(tree):
    change_lef(tree, "        RECT 91 9 95 71 ;\n", "        RECT 91 9 95 60 ;\n")
    assert "| VSS | inout | ground | TopMetal1 | inside the outline |" in generated(tree)


def test_signal_ring_off_the_edge(tree):
    change_lef(tree, "    USE GROUND ;", "    USE SIGNAL ;")
    assert_fails(tree, "signal pin VSS touches no edge")


@pytest.mark.parametrize("old, new, words", [
    ("  SIZE 100 BY 80 ;\n", "", ("no SIZE",)),
    ("  SIZE 100 BY 80 ;", "  SIZE 100 80 ;", ("cannot read", "SIZE 100 80")),
    ("RECT 20.85 0 21.15 1 ;", "RECT 20.85 10 21.15 11 ;", ("signal pin EN touches no edge",)),
    ("RECT 60.8 0 61.2 1 ;", "RECT 60.8 0 61.2 ;", ("line 59", "cannot read")),
    ("RECT 60.8 0 61.2 1 ;", "RECT 60.8 0 6l.2 1 ;", ("line 59", "'6l.2' is not a number")),
    ("RECT 60.8 0 61.2 1 ;", "RECT 60.8 0 61.2 0 ;", ("line 59", "no area")),
    ("RECT 60.8 0 61.2 1 ;", "RECT 99.8 0 100.2 1 ;", ("line 59", "outside SIZE 100 BY 80")),
    ("LAYER TopMetal2 ;", "LAYER TopMetal3 ;", ("line 20", "names no routing layer")),
    ("    LAYER Metal1 ;", "    LAYER Metal9 ;", ("line 71", "names no routing layer")),
    ("    LAYER Metal1 ;", "    LAYER Metal1", ("line 71", "cannot read")),
    ("    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal3 ;\n        RECT 60.8",
     "    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n        RECT 60.8", ("RECT before any LAYER",)),
    ("    USE POWER ;\n", "", ("PIN VDD has no USE",)),
    ("    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal3 ;\n        RECT 20.85 0 21.15 1 ;\n",
     "    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal3 ;\n", ("PIN EN has no RECT",)),
    ("  END IPTAT\n", "", ("line 69", "cannot read 'OBS'")),
    ("  END IPTAT\n", "  END VBG\n", ("line 69", "'END VBG' closes no open block")),
    ("END brukaz\n\nEND LIBRARY\n", "", ("ends inside MACRO brukaz",)),
    ("  ORIGIN 0 0 ;", "  ORIGIN 0 -5 ;", ("ORIGIN 0 -5",)),
    ("  PIN VBG\n", "  PIN EN\n", ("PIN EN is given twice",)),
    ("    USE SIGNAL ;\n    PORT\n      LAYER Metal3 ;\n        RECT 60.8",
     "    USE SIGNAL ;\n    SPARE 1 ;\n    PORT\n      LAYER Metal3 ;\n        RECT 60.8",
     ("cannot read 'SPARE 1 ;'",)),
    ("MACRO brukaz\n", "MACRO nokit\n", ("closes no open block",)),
])
def test_garbled_lef(tree, old, new, words):
    change_lef(tree, old, new)
    assert_fails(tree, "brukaz.lef", *words)


def test_lef_of_another_macro(tree):
    path = tree / LEF
    path.write_text(path.read_text().replace("brukaz", "nokit"))
    assert_fails(tree, "no MACRO brukaz, only nokit")


def test_missing_lef(tree):
    (tree / LEF).unlink()
    assert_fails(tree, "brukaz.lef: not found", "make gds")


def test_missing_macro_picture(tree):
    (tree / "doc" / "brukaz.png").unlink()
    assert_fails(tree, "brukaz.png: not found", "make layout")


def test_lef_changed_since_signoff(tree):
    path = tree / LEF
    path.write_text(path.read_text() + "# written again\n")
    assert_fails(tree, "brukaz.lef has changed since signoff run signoff/brukaz_macro.toml")


def test_lef_not_among_run_inputs(tree):
    report = tree / "build/signoff/brukaz_macro/report.json"
    content = json.loads(report.read_text())
    del content["inputs"][LEF]
    report.write_text(json.dumps(content))
    assert_fails(tree, "signoff run signoff/brukaz_macro.toml lists no input build/lef/brukaz.lef")


def test_lef_size_against_gds(tree):
    change_lef(tree, "  SIZE 100 BY 80 ;", "  SIZE 100 BY 81 ;")
    assert_fails(tree, "SIZE 100 BY 81", "differs from the 100 x 80 um")


def test_missing_macro_run(tree):
    shutil.rmtree(tree / "build/signoff/brukaz_macro")
    assert_fails(tree, "brukaz_macro", "run the sign-off first")


def test_missing_macro_configuration(tree):
    (tree / "signoff" / "brukaz_macro.toml").unlink()
    assert_fails(tree, "brukaz_macro.toml: not found")
