#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT / "tools"))
import figures  # noqa: E402

TOP = "brukaz"
BLOCKS = ("brukaz_core", "brukaz_cascode")
MODEL_RUN = Path("signoff/brukaz/spec/model/tt")
VBE_CARD = (0.65, 0.96)         # V, npn13G2 model card's stated range
ACCURACY_ROW = "accuracy"
LOAD = "1e-11"                  # cload of the rows with the 10 pF load
LIGHT_LOAD = "1e-12"
IPTAT_SUPPLY = "3.0"
TRIM_COLD = {"temp": "-40", "vdd": "3.0"}   # the accuracy row's conditions
TRIM_HOT = {"temp": "125", "vdd": "3.0"}
DPI = 80
PNG_LIMIT = 60_000              # bytes

FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (\S+)")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SIGNOFF_RUN = "signoff run signoff/{name}.toml"


class DatasheetError(Exception):
    pass


# INPUTS

def need(path, what=""):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: not found{', ' + what if what else ''}")
    return path


def read_config(path):
    path = need(path)
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}")
    included = config.pop("include", None)
    if included:
        extra = read_config(PROJECT / included)
        for key, value in extra.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def read_values(path):
    path = need(path, "run the sign-off first")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {reader.fieldnames} is not that of signoff's values.csv")
        for number, line in enumerate(reader, start=2):
            if None in line or any(value is None or value == "" for value in line.values()):
                raise DatasheetError(f"{path}: line {number} has missing or extra fields")
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: line {number}: '{line['value']}' is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number}: value is not finite")
            rows.append(dict(line, value=value))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_table(path):
    path = need(path, "run the sign-off first")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: not signoff's table.md")
    table = {}
    for row in cells[2:]:
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: a row has {len(row)} cells, {len(TABLE_HEADER)} expected")
        table[row[0]] = dict(zip(TABLE_HEADER, row))
    return table


def read_report(path):
    path = need(path, "run the sign-off first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}")
    if "verdict" not in report or "inputs" not in report:
        raise DatasheetError(f"{path}: not a signoff report")
    return report


def read_figures(folder, *names):
    path = need(Path(folder) / "post.log")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}; the run predates these figures, "
                             "run the sign-off again")
    return values


def folder_conditions(name, corner):
    """Conditions of a run folder named CORNER_key_value_..., or None for another corner."""
    if name == corner:
        return {}
    if not name.startswith(corner + "_"):
        return None
    words = name[len(corner) + 1:].split("_")
    if len(words) % 2:
        return None
    return dict(zip(words[0::2], words[1::2]))


def same(value, wanted):
    try:
        return math.isclose(float(value), float(wanted), rel_tol=1e-9)
    except ValueError:
        return value == wanted


def run_folder(spec, bench, corner, **conditions):
    """The one run folder of a bench at a corner with exactly these conditions."""
    parent = need(Path(spec) / bench, f"the {bench} bench has not run")
    found = []
    for folder in sorted(parent.iterdir()):
        held = folder_conditions(folder.name, corner)
        if held is None or set(held) != set(conditions):
            continue
        if all(same(held[key], value) for key, value in conditions.items()):
            found.append(folder)
    where = " ".join([corner] + [f"{key}={value}" for key, value in conditions.items()])
    if len(found) != 1:
        raise DatasheetError(f"{parent}: {len(found)} run folders for {where}, one expected")
    return found[0]


def table_of(folder, name):
    try:
        return figures.Table(need(Path(folder) / name))
    except figures.FigureError as exc:
        raise DatasheetError(f"{folder}: {exc}")


# ELECTRICAL TABLE

def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"±{number(high)}" if low == -high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"≥ {number(low)}"
    else:
        text = f"≤ {number(high)}"
    return f"{text} {unit}".strip()


def number(value, digits=4):
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.{digits}g}"
    return f"{value:.2e}"


def source_of(config, report, row):
    """M for a model figure, X where a drawn block ran from its layout, else S."""
    if row["figure"].startswith("model."):
        return "M"
    drawn = {path for cell in config.get("cell", [])
             for path in (cell.get("layout"), cell.get("extracted")) if path}
    if drawn & set(report["inputs"]):
        return "X"
    return "S"


def electrical_rows(name, config, build):
    spec = build / "signoff" / name / "spec"
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    report = read_report(build / "signoff" / name / "report.json")
    rows = config.get("spec", [])
    known = {row["name"] for row in rows}
    strange = sorted({line["row"] for line in values} - known)
    if strange:
        raise DatasheetError(f"{spec / 'values.csv'}: rows {', '.join(strange)} are not in "
                             f"the configuration of {name}")

    result = []
    for row in rows:
        found = [line for line in values if line["row"] == row["name"]]
        about = row.get("about", row["name"])
        status = table.get(about)
        if status is None:
            raise DatasheetError(f"{spec / 'table.md'}: no line for row {row['name']}")
        if not found:
            raise DatasheetError(f"{spec / 'values.csv'}: row {row['name']} has no value "
                                 f"({status['Status']})")
        numbers = [line["value"] for line in found]
        try:
            worst = float(status["Worst"])
        except ValueError:
            raise DatasheetError(f"{spec / 'table.md'}: worst of row {row['name']} is "
                                 f"'{status['Worst']}'")
        if not any(math.isclose(worst, value, rel_tol=1e-4, abs_tol=1e-12) for value in numbers):
            raise DatasheetError(f"{spec / 'table.md'}: worst {worst:g} of row {row['name']} is "
                                 "not among its values in values.csv")
        if any(line["netlist"] == "layout" for line in found):
            source = "X"
        else:
            source = source_of(config, report, row)
        result.append({"name": row["name"], "about": re.sub(r"\s*\([^)]*\)$", "", about),
                       "limit": limit_text(row), "worst": worst, "unit": row.get("unit", ""),
                       "where": status["Where"], "least": min(numbers), "greatest": max(numbers),
                       "source": source, "status": status["Status"],
                       "stretch": bool(row.get("stretch"))})
    return result, report


def rows_markdown(rows):
    lines = ["| Parameter | Limit | Worst | Where | Range | Source | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        spread = (number(row["least"]) if row["least"] == row["greatest"]
                  else f"{number(row['least'])} to {number(row['greatest'])}")
        name = row["about"] + (" (stretch)" if row["stretch"] else "")
        lines.append(f"| {name} | {row['limit']} | {number(row['worst'])} {row['unit']} | "
                     f"{row['where']} | {spread} {row['unit']} | {row['source']} | {row['status']} |")
    return "\n".join(lines)


# PLOTS

class Plot:
    def __init__(self, name, label, rows=1, height=3.2):
        self.name = name
        self.label = label
        self.figure, axes = plt.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)
        self.axes = axes[:, 0]

    def finish(self):
        self.figure.suptitle(self.label, fontsize=8)
        for axis in self.axes:
            axis.grid(True, linewidth=0.4, alpha=0.6)
            if axis.get_legend_handles_labels()[0]:
                axis.legend(fontsize=7)
        self.figure.tight_layout()
        buffer = io.BytesIO()
        self.figure.savefig(buffer, format="png", dpi=DPI)
        plt.close(self.figure)
        data = buffer.getvalue()
        if len(data) > PNG_LIMIT:
            raise DatasheetError(f"datasheet_{self.name}.png would be {len(data)} bytes")
        return f"datasheet_{self.name}.png", data


SOURCES = {"X": "core and cascodes extracted (X)", "S": "schematic (S)", "M": "error model (M)"}


def run_label(name, corners, source, bench=None):
    text = SIGNOFF_RUN.format(name=name)
    if bench:
        text += f", {bench} bench"
    return f"{text}, {', '.join(corners)} ({source})"


def caption(label):
    """The run behind a figure, as the last sentence of its caption."""
    text = label
    for code, words in SOURCES.items():
        text = re.sub(rf" \({code}\)$", ", " + words, text)
    return f"Run: {text}."


# THE DATASHEET

class Datasheet:
    def __init__(self, build, signoff, doc):
        self.build = Path(build)
        self.signoff = Path(signoff)
        self.doc = Path(doc)
        self.config = read_config(self.signoff / f"{TOP}.toml")
        self.corners = [corner["name"] for corner in self.config.get("corner", [])]
        if not self.corners:
            raise DatasheetError(f"{self.signoff / TOP}.toml: no corners")
        self.spec = self.build / "signoff" / TOP / "spec"
        self.pictures = []
        self.model = None

    def corner(self, name):
        return next(corner for corner in self.config["corner"] if corner["name"] == name)

    def plot(self, plot):
        self.pictures.append(plot.finish())
        return self.pictures[-1][0]

    # sections in the order of the datasheet
    def collect(self):
        self.rows, self.report = electrical_rows(TOP, self.config, self.build)
        self.source = self.rows_source()
        self.block_rows = []
        for block in BLOCKS:
            rows, _ = electrical_rows(block, read_config(self.signoff / f"{block}.toml"), self.build)
            self.block_rows += [dict(row, block=block) for row in rows]
        self.read_model()
        self.vbe = self.read_vbe()
        self.trim = {corner: read_figures(run_folder(self.spec, "trim", corner, **TRIM_COLD),
                                          "trim_lsb_mv", "trim_up_mv", "trim_down_mv",
                                          "trim_range_mv") for corner in self.corners}
        self.trim_hot = {corner: read_figures(run_folder(self.spec, "trim", corner, **TRIM_HOT),
                                              "trim_lsb_mv") for corner in self.corners}
        self.iptat = {corner: read_figures(run_folder(self.spec, "iptat", corner, vdd=IPTAT_SUPPLY),
                                           "iptat_0v_ua", "iptat_1v_ua", "iptat_compliance_v")
                      for corner in self.corners}
        self.disabled = {corner: read_figures(run_folder(self.spec, "disabled", corner),
                                              "idd_disabled_ua") for corner in self.corners}
        self.disabled_window = self.post_window("disabled", "--window")
        self.loop = {corner: read_figures(run_folder(self.spec, "loop", corner, cload=LOAD),
                                          "gain_db", "ugf_hz", "pm_deg", "pm_1p_deg")
                     for corner in self.corners}
        self.layout = self.read_layout()
        self.diagram = self.read_diagram()

        self.figure_tc = self.plot_tc()
        self.figure_mismatch = self.plot_mismatch()
        self.figure_startup = self.plot_startup()
        self.figure_loop = self.plot_loop()
        self.figure_psrr = self.plot_psrr()
        self.figure_noise = self.plot_noise()
        self.figure_trim = self.plot_trim()
        self.figure_iptat = self.plot_iptat()
        self.figure_disabled = self.plot_disabled()
        self.figure_model = self.plot_model()

    def post_window(self, bench, option):
        entry = next((entry for entry in self.config.get("bench", []) if entry["name"] == bench), None)
        match = re.search(rf"{option} (\S+):(\S+)", entry.get("post", "")) if entry else None
        if not match:
            raise DatasheetError(f"{self.signoff / TOP}.toml: no {bench} bench with {option}")
        return tuple(figures.spice_number(text) for text in match.groups())

    def rows_source(self):
        sources = {row["source"] for row in self.rows if row["source"] != "M"}
        return "X" if sources == {"X"} else "S"

    def read_model(self):
        folder = self.build / MODEL_RUN
        path = need(folder / "model.json", "the error model has not run")
        try:
            model = json.loads(path.read_text())
        except json.JSONDecodeError as exc:
            raise DatasheetError(f"{path}: {exc}")
        try:
            for group, keys in (("fit", ("eg_ev", "xti", "nf_27c", "tnf_per_k", "vaf_v")),
                                ("noise", ("density_10hz_nv", "density_10khz_nv",
                                           "rms_0p1_10hz_uv", "rms_10hz_100khz_uv")),
                                ("offset", ("current_ratio_error", "vbg_shift_mv"))):
                for key in keys:
                    if not math.isfinite(float(model[group][key])):
                        raise ValueError(f"{group}.{key} is not finite")
            for key in ("total_sigma_mv", "model_error_mv", "vbg_error_mv"):
                float(model[key])
            if len(model["errors"]) != 6:
                raise ValueError(f"{len(model['errors'])} error sources, six expected")
            for error in model["errors"]:
                float(error["mv"])
                str(error["name"]), str(error["kind"])
            curve = {key: np.asarray(model["vbg"][key], dtype=float)
                     for key in ("temp_c", "simulated_v", "model_v")}
            if len({len(values) for values in curve.values()}) != 1 or len(curve["temp_c"]) < 3:
                raise ValueError("vbg curves differ in length or hold fewer than 3 points")
            if not all(np.all(np.isfinite(values)) for values in curve.values()):
                raise ValueError("vbg curves hold NaN or infinity")
            for key in ("corner", "source"):
                str(model[key])
        except (KeyError, TypeError, ValueError) as exc:
            raise DatasheetError(f"{path}: {exc!r}")
        self.model = model
        self.model_curve = curve
        self.noise = table_of(folder, "noise.dat")
        columns = [name for name in self.noise.columns if name != "frequency"]
        if len(columns) != 1:
            raise DatasheetError(f"{folder / 'noise.dat'}: frequency and one density column expected")
        self.noise_frequency = self.noise.frequency()
        self.noise_density = self.noise.real(columns[0])

    def read_vbe(self):
        parent = need(self.spec / "op", "the op bench has not run")
        low, high = [], []
        for folder in sorted(parent.iterdir()):
            if "_sample_" in folder.name:
                continue
            values = read_figures(folder, "vbe_min_v", "vbe_max_v")
            low.append(values["vbe_min_v"])
            high.append(values["vbe_max_v"])
        if not low:
            raise DatasheetError(f"{parent}: no op runs")
        return min(low), max(high)

    def read_layout(self):
        picture = need(self.doc / "brukaz_core.png", "make layout draws it")
        gds = need(self.build / "gds" / "brukaz_core.gds", "make gds draws it")
        import gdstk
        library = gdstk.read_gds(str(gds))
        cells = [cell for cell in library.top_level() if cell.name == "brukaz_core"]
        if not cells:
            raise DatasheetError(f"{gds}: no top cell brukaz_core")
        (left, bottom), (right, top) = cells[0].bounding_box()
        return picture.name, right - left, top - bottom

    def read_diagram(self):
        readme = need(PROJECT / "README.md").read_text()
        match = re.search(r"```\n( VDD .*?)```", readme, re.S)
        if not match:
            raise DatasheetError("README.md: no block diagram")
        return match.group(1).rstrip("\n")

    def plot_tc(self):
        plot = Plot("tc", run_label(TOP, self.corners, self.source, "tc"))
        axis = plot.axes[0]
        for corner in self.corners:
            table = table_of(run_folder(self.spec, "tc", corner), "tc.dat")
            axis.plot(table.real("temp"), table.real("vbg"), marker="o", markersize=3,
                      label=f"{corner}, {self.corner(corner)['vdd']} V")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("VBG (V)")
        return self.plot(plot)

    def mismatch_samples(self):
        mc = self.build / "mc" / "spec"
        if (mc / "values.csv").exists():
            rows = [line for line in read_values(mc / "values.csv") if line["row"] == ACCURACY_ROW]
            spec, label = mc, "make mc, {count} samples, {corner} corner, {where}"
            self.from_mc = True
        else:
            rows = [line for line in read_values(self.spec / "values.csv")
                    if line["row"] == ACCURACY_ROW]
            spec, label = self.spec, SIGNOFF_RUN.format(name=TOP) + ", {count} samples, {corner}, {where}"
            self.from_mc = False
        if not rows:
            raise DatasheetError(f"{spec / 'values.csv'}: no {ACCURACY_ROW} row")

        groups = {}
        for line in rows:
            match = re.fullmatch(r"(\S+) (.*), 3sigma of (\d+) samples", line["where"])
            if not match:
                raise DatasheetError(f"{spec / 'values.csv'}: cannot read '{line['where']}'")
            groups[match.group(1)] = (match.group(2), int(match.group(3)))

        samples = {}
        for corner, (where, count) in groups.items():
            conditions = dict(pair.split("=") for pair in where.split())
            values = []
            for seed in range(1, count + 1):
                folder = run_folder(spec, "op", corner, **conditions, sample=str(seed))
                values.append(read_figures(folder, "vbg_error_mv")["vbg_error_mv"])
            samples[corner] = np.array(values)
        where = f"{float(conditions['vdd']):.1f} V, {float(conditions['temp']):g} C"
        return samples, label.format(count=count, corner="/".join(samples), where=where)

    def plot_mismatch(self):
        self.samples, label = self.mismatch_samples()
        plot = Plot("mismatch", f"{label} ({self.source})")
        axis = plot.axes[0]
        bins = np.linspace(min(map(np.min, self.samples.values())),
                           max(map(np.max, self.samples.values())), 25)
        for corner, values in self.samples.items():
            axis.hist(values, bins=bins, histtype="step", linewidth=1.2,
                      label=f"{corner}, mean {values.mean():+.2f} mV, sigma {values.std(ddof=1):.2f} mV")
        row = next((row for row in self.config.get("spec", []) if row["name"] == ACCURACY_ROW), {})
        for bound in (row.get("min"), row.get("max")):
            if bound is not None:
                axis.axvline(bound, color="0.4", linestyle=":", linewidth=1)
        axis.set_xlabel("VBG error from the typical nominal (mV), limits dotted")
        axis.set_ylabel("samples")
        self.mismatch_label = label
        return self.plot(plot)

    def plot_startup(self):
        corner = self.corners[0]
        plot = Plot("startup", run_label(TOP, [f"{corner}, 3.0 V"], self.source, "startup"),
                    rows=2, height=4.2)
        for load, name in ((LOAD, "10 pF"), (LIGHT_LOAD, "1 pF")):
            table = table_of(run_folder(self.spec, "startup", corner, cload=load, vdd="3.0"),
                             "startup.dat")
            time = 1e6 * table.time()
            plot.axes[0].plot(time, table.real("vbg"), linewidth=0.8, label=name)
            plot.axes[1].plot(time, 1e6 * table.real("idd"), linewidth=0.8, label=name)
        plot.axes[0].set_ylabel("VBG (V)")
        plot.axes[1].set_ylabel("IDD (uA)")
        plot.axes[1].set_xlabel("time (us)")
        return self.plot(plot)

    def plot_loop(self):
        plot = Plot("loop", run_label(TOP, self.corners, self.source, "loop"), rows=2, height=4.4)
        for index, corner in enumerate(self.corners):
            folder = run_folder(self.spec, "loop", corner, cload=LOAD)
            for suffix, name, style in (("", "10 pF", "-"), ("_1p", "1 pF", "--")):
                try:
                    frequency, gain = figures.tian_loop_gain(
                        table_of(folder, f"loop_v{suffix}.dat"), table_of(folder, f"loop_i{suffix}.dat"))
                except figures.FigureError as exc:
                    raise DatasheetError(f"{folder}: {exc}")
                label = f"{corner}, {name}"
                plot.axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), style,
                                      linewidth=0.9, color=f"C{index}", label=label)
                plot.axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style,
                                      linewidth=0.9, color=f"C{index}")
        plot.axes[0].set_ylabel("loop gain (dB)")
        plot.axes[1].set_ylabel("phase (deg)")
        plot.axes[1].set_xlabel("frequency (Hz)")
        return self.plot(plot)

    def plot_psrr(self):
        plot = Plot("psrr", run_label(TOP, self.corners, self.source, "psrr"))
        axis = plot.axes[0]
        for corner in self.corners:
            table = table_of(run_folder(self.spec, "psrr", corner), "psrr_ac.dat")
            response = np.abs(table.complex("vbg"))
            if np.any(response == 0):
                raise DatasheetError(f"psrr {corner}: zero response")
            axis.semilogx(table.frequency(), -20 * np.log10(response),
                          label=f"{corner}, {self.corner(corner)['vdd']} V")
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("PSRR (dB)")
        return self.plot(plot)

    def plot_noise(self):
        plot = Plot("noise", self.model_label() + ", .noise estimate")
        axis = plot.axes[0]
        axis.loglog(self.noise_frequency, 1e9 * self.noise_density)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("VBG noise (nV/sqrt(Hz))")
        return self.plot(plot)

    def plot_trim(self):
        plot = Plot("trim", run_label(TOP, self.corners, self.source, "trim"))
        axis = plot.axes[0]
        for corner in self.corners:
            table = table_of(run_folder(self.spec, "trim", corner, **TRIM_COLD), "trim.dat")
            code, vbg = table.real("code"), table.real("vbg")
            middle = np.mean(vbg[np.round(code) == 0])
            axis.plot(code, 1000 * (vbg - middle), marker="o", markersize=3,
                      label=f"{corner}, LSB {self.trim[corner]['trim_lsb_mv']:.2f} mV")
        axis.set_xlabel("trim code (sign and magnitude)")
        axis.set_ylabel("VBG - VBG at code 0 (mV)")
        return self.plot(plot)

    def plot_iptat(self):
        plot = Plot("iptat", run_label(TOP, self.corners, self.source, "iptat"))
        axis = plot.axes[0]
        for corner in self.corners:
            table = table_of(run_folder(self.spec, "iptat", corner, vdd=IPTAT_SUPPLY), "iptat.dat")
            pin, current = table.real("pin"), table.real("iptat")
            rising = np.nonzero(pin >= 0)[0]
            axis.plot(pin[rising], 1e6 * current[rising],
                      label=f"{corner}, compliance {self.iptat[corner]['iptat_compliance_v']:.2f} V")
        axis.set_xlabel("IPTAT pin voltage (V)")
        axis.set_ylabel("IPTAT (uA)")
        return self.plot(plot)

    def plot_disabled(self):
        plot = Plot("disabled", run_label(TOP, self.corners, self.source, "disabled"))
        axis = plot.axes[0]
        for corner in self.corners:
            table = table_of(run_folder(self.spec, "disabled", corner), "disabled.dat")
            axis.semilogy(1e6 * table.time(), 1e6 * np.abs(table.real("idd")), linewidth=0.8,
                          label=f"{corner}, {number(self.disabled[corner]['idd_disabled_ua'])} uA")

        # the start of the ramp reaches far below the leakage
        lowest = min(abs(values["idd_disabled_ua"]) for values in self.disabled.values())
        axis.set_ylim(bottom=max(lowest, 1e-9) / 10)
        low, high = self.disabled_window
        axis.axvspan(1e6 * low, 1e6 * high, color="0.9", label="averaged")
        axis.set_xlabel("time (us), EN falls at 40 us")
        axis.set_ylabel("|IDD| (uA)")
        return self.plot(plot)

    def plot_model(self):
        plot = Plot("model", self.model_label(), rows=2, height=4.2)
        temp = self.model_curve["temp_c"]
        plot.axes[0].plot(temp, self.model_curve["simulated_v"], marker="o", markersize=3,
                          label=f"transistors ({self.model['source']})")
        plot.axes[0].plot(temp, self.model_curve["model_v"], "--", label="model (M)")
        plot.axes[1].plot(temp, 1000 * (self.model_curve["model_v"] - self.model_curve["simulated_v"]))
        plot.axes[0].set_ylabel("VBG (V)")
        plot.axes[1].set_ylabel("model - transistors (mV)")
        plot.axes[1].set_xlabel("temperature (C)")
        return self.plot(plot)

    # TEXT

    def model_label(self):
        return run_label(TOP, [self.model["corner"]], "M", "model")

    def corner_text(self):
        lines = ["| Corner | MOS | rppd, MIM, npn13G2 | VDD | Temperature |", "|---|---|---|---|---|"]
        for corner in self.config["corner"]:
            passive = corner.get("res", "typical")
            lines.append(f"| {corner['name']} | {corner['process']} | {passive} | "
                         f"{corner['vdd']} V | {corner['temp']} C |")
        return "\n".join(lines)

    def accuracy_spread(self):
        spread = {}
        self.signoff_samples = None
        for line in read_values(self.spec / "values.csv"):
            if line["row"] == ACCURACY_ROW:
                corner = line["where"].split()[0]
                self.signoff_samples = int(re.search(r"of (\d+) samples", line["where"]).group(1))
                low, high = spread.get(corner, (math.inf, -math.inf))
                spread[corner] = (min(low, line["value"]), max(high, line["value"]))
        if not spread:
            raise DatasheetError(f"{self.spec / 'values.csv'}: no {ACCURACY_ROW} row")
        return spread

    def trim_text(self):
        spread = self.accuracy_spread()
        lines = ["| Corner | LSB at -40 C | LSB at 125 C | Code 0 to +7 | Code 0 to -7 | "
                 "Untrimmed spread (30 samples) | Covered |",
                 "|---|---|---|---|---|---|---|"]
        lines[0] = lines[0].replace("(30 samples)", f"({self.signoff_samples} samples)")
        for corner in self.corners:
            trim = self.trim[corner]
            low, high = spread.get(corner, (math.nan, math.nan))
            covered = trim["trim_up_mv"] >= -low and trim["trim_down_mv"] >= high
            lines.append(f"| {corner} | {trim['trim_lsb_mv']:.2f} mV | "
                         f"{self.trim_hot[corner]['trim_lsb_mv']:.2f} mV | +{trim['trim_up_mv']:.1f} mV | "
                         f"-{trim['trim_down_mv']:.1f} mV | {low:+.1f} to {high:+.1f} mV | "
                         f"{'yes' if covered else 'no'} |")

        # the longer mismatch run, where there is one
        if self.from_mc:
            lines.append("")
            for corner, values in self.samples.items():
                sigma = values.std(ddof=1)
                low, high = values.mean() - 3 * sigma, values.mean() + 3 * sigma
                trim = self.trim.get(corner)
                if trim is None:
                    continue
                covered = trim["trim_up_mv"] >= -low and trim["trim_down_mv"] >= high
                lines.append(f"The mismatch run of {len(values)} samples at {corner} gives {low:+.1f} to "
                             f"{high:+.1f} mV, which the trim at {corner} "
                             f"{'covers' if covered else 'does not cover'}.")
        return "\n".join(lines)

    def model_text(self):
        fit = self.model["fit"]
        noise = self.model["noise"]
        offset = self.model["offset"]
        lines = [f"The error model computes VBG from the IS(T) relation of npn13G2, with EG and XTI "
                 f"fitted to VBE(T), NF(T) to dVBE(T), the Early voltage to a collector sweep and "
                 f"the collector-substrate leakage to the unit benches, all simulated at the "
                 f"{self.model['corner']} corner and {self.model['vdd']} V. The offset of the "
                 f"mirror and amplifier, from a block bench, puts IC1/IC2 - 1 at "
                 f"{number(1e6 * float(offset['current_ratio_error']))} ppm, "
                 f"{number(float(offset['vbg_shift_mv']))} mV at VBG. The model's VBG(T) lies within "
                 f"{number(self.model['model_error_mv'])} mV of the transistors' "
                 f"({self.model['source']}) from -40 to 125 C.",
                 "",
                 "| Fitted parameter | Value |", "|---|---|",
                 f"| EG | {number(fit['eg_ev'])} eV |",
                 f"| XTI | {number(fit['xti'])} |",
                 f"| NF at 27 C | {number(fit['nf_27c'], 5)} |",
                 f"| TNF | {number(fit['tnf_per_k'])} /K |",
                 f"| VAF | {number(fit['vaf_v'])} V |",
                 "",
                 "| Error source | Kind | VBG (mV) | Where |", "|---|---|---|---|"]
        for error in self.model["errors"]:
            where = ", ".join(f"{error[key]}{unit}" for key, unit in
                              (("process", ""), ("vdd", " V"), ("temp", " C")) if key in error)
            lines.append(f"| {error['name']} | {error['kind']} | {number(float(error['mv']))} | {where} |")
        lines += ["", f"The sources add to {number(self.model['total_sigma_mv'])} mV of sigma. "
                  f"The model's noise figures are .noise estimates: "
                  f"{number(noise['density_10hz_nv'])} nV/sqrt(Hz) at 10 Hz, "
                  f"{number(noise['density_10khz_nv'])} nV/sqrt(Hz) at 10 kHz, "
                  f"{number(noise['rms_0p1_10hz_uv'])} uV rms from 0.1 to 10 Hz and "
                  f"{number(noise['rms_10hz_100khz_uv'])} uV rms from 10 Hz to 100 kHz."]
        return "\n".join(lines)

    def text(self):
        worst_compliance = min(values["iptat_compliance_v"] for values in self.iptat.values())
        worst_disabled = max(values["idd_disabled_ua"] for values in self.disabled.values())
        iptat_typical = self.iptat[self.corners[0]]["iptat_0v_ua"]
        name, width, height = self.layout
        low, high = self.vbe
        verdict = self.report["verdict"]
        pending = "" if verdict == "PASS" else (
            " Rows that are not met yet stand on the pending list of the project (signoff/pending).")
        block_lines = ["| Block | Parameter | Limit | Worst | Where | Source | Status |",
                       "|---|---|---|---|---|---|---|"]
        for row in self.block_rows:
            block_lines.append(f"| {row['block']} | {row['about']} | {row['limit']} | "
                               f"{number(row['worst'])} {row['unit']} | {row['where']} | "
                               f"{row['source']} | {row['status']} |")
        margins = ", ".join(f"{corner} {values['pm_deg']:.1f} deg ({values['pm_1p_deg']:.1f} deg "
                            f"with 1 pF)" for corner, values in self.loop.items())

        return f"""Generated by `make datasheet` with tools/datasheet.py from the reports in build/. Do not edit.

# Brukaz datasheet

Brukaz is a 1.2 V Brokaw bandgap reference, hard IP on IHP SG13G2, for a supply of 3.0 to 3.6 V over -40 to 125 C. Two npn13G2 groups at an emitter ratio of 8 share their bases, and a five-transistor hv amplifier forces their collector currents equal through an NMOS follower that drives VBG. Every collector sits under an sg13_hv NMOS cascode whose gate follows VBG, which holds each collector-emitter voltage near 1 V at any supply, below the npn13G2 breakdown. The block also gives a PTAT current (IPTAT), a static sign-and-magnitude trim on TRIM3..0 and an enable.

```
{self.diagram}
```

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | single supply |
| VSS | ground | 0 V | substrate and ground |
| EN | input | VSS or VDD | high enables the reference; low leaves leakage only |
| TRIM3..0 | input | VSS or VDD | static trim, sign on TRIM3 (high lowers VBG), 0000 untrimmed |
| VBG | output | 1.2 V | 10 pF load, DC load below 100 nA |
| IPTAT | output | 0 to {worst_compliance:.2f} V at VDD = 3.0 V | PTAT current source, {iptat_typical:.2f} uA into 0 V at {self.corners[0]} and 3.0 V (iptat bench, {self.source}) |

## Electrical characteristics

Every row below comes from `{SIGNOFF_RUN.format(name=TOP)}` (verdict {verdict}) at the corners in the next table.{pending} Source X means that the core and the cascodes were simulated from their extracted layout and the amplifier, start-up and PTAT blocks as schematics, which are not drawn. signoff's status words such a row "on the schematic", because part of its netlist is schematic. S would mark a run on schematics alone, and M marks a figure of the error model.

{self.corner_text()}

{rows_markdown(self.rows)}

The drawn blocks are signed off alone on their extracted layout, each in its own configuration.

{chr(10).join(block_lines)}

## Temperature

![VBG over temperature]({self.figure_tc})

VBG over temperature at each corner's process and supply. {caption(run_label(TOP, self.corners, self.source, 'tc'))}

## Mismatch

![Mismatch histogram]({self.figure_mismatch})

VBG error from the typical nominal over mismatch, untrimmed. {caption(f"{self.mismatch_label} ({self.source})")}

## Start-up and enable

![Start-up]({self.figure_startup})

VBG and supply current with 10 pF and 1 pF on VBG. The supply ramps to 3.0 V in 10 us, EN is cycled at 50 and 60 us, the supply moves to 3.6 V from 110 to 120 us, EN is cycled again at 150 and 160 us, and last falls and rises over 10 us each (210 to 240 us). {caption(run_label(TOP, [self.corners[0]], self.source, 'startup'))}

## Loop stability

![Loop gain]({self.figure_loop})

Loop gain of the amplifier loop by Tian's method with 10 pF (solid) and 1 pF (dashed) on VBG. The phase margin is {margins}. {caption(run_label(TOP, self.corners, self.source, 'loop'))}

## Supply rejection

![PSRR]({self.figure_psrr})

Supply rejection at each corner's supply. {caption(run_label(TOP, self.corners, self.source, 'psrr'))}

## Noise

![Noise density]({self.figure_noise})

Output noise density of VBG, a .noise estimate that the error model carries. {caption(self.model_label())}

## Trim

![Trim transfer]({self.figure_trim})

VBG against the trim code at 3.0 V and -40 C at each corner's process. {caption(run_label(TOP, self.corners, self.source, 'trim'))} The table compares the trim with the untrimmed spread, the accuracy row's mean ±3 sigma, both at 3.0 V and -40 C. The trim sinks are PTAT copies, so the step grows with absolute temperature, and the table also gives it at 125 C.

{self.trim_text()}

## IPTAT output

![IPTAT compliance]({self.figure_iptat})

IPTAT against its pin voltage, driven through 1 kOhm at a 3.0 V supply. {caption(run_label(TOP, self.corners, self.source, 'iptat'))} The compliance is the highest pin voltage at which the current stays within 1% of its value at 0 V.

| Corner | IPTAT at 0 V | IPTAT at 1 V | Compliance |
|---|---|---|---|
{chr(10).join(f"| {corner} | {values['iptat_0v_ua']:.3f} uA | {values['iptat_1v_ua']:.3f} uA | {values['iptat_compliance_v']:.2f} V |" for corner, values in self.iptat.items())}

## Disabled

![Supply current when disabled]({self.figure_disabled})

Supply current before and after EN falls through 1 kOhm at 40 us. The figure is the mean from {1e6 * self.disabled_window[0]:g} to {1e6 * self.disabled_window[1]:g} us, at most {number(worst_disabled)} uA. {caption(run_label(TOP, self.corners, self.source, 'disabled'))}

## Layout

![Core layout]({name})

The drawn core (brukaz_core) measures {width:.0f} x {height:.0f} um, the bounding box of its GDS from `make gds`. Picture: `make layout` (tools/layout_core.py), drawn layout (X). It holds the npn13G2 array in common centroid with a ring of dummies and the rppd string. The cascodes are a separate drawn block.

## Error model

![Model against transistors]({self.figure_model})

VBG over temperature from the error model and from the transistors ({self.model['source']}). {caption(self.model_label())}

{self.model_text()}

## Limitations

- Package stress is not simulated.
- The noise figures are .noise estimates.
- npn13G2 runs at {low:.2f} to {high:.2f} V of VBE in the op bench runs of every corner from -40 to 125 C (X), which reaches below the {VBE_CARD[0]:.2f} to {VBE_CARD[1]:.2f} V that its model card states. The model is used outside its stated range there.
- Every figure is simulated. Nothing here is measured on silicon.
"""

    def write(self):
        text = self.text()
        self.doc.mkdir(parents=True, exist_ok=True)
        for name, data in self.pictures:
            (self.doc / name).write_bytes(data)
        (self.doc / "datasheet.md").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last sign-off run.")
    parser.add_argument("--build", default=str(PROJECT / "build"))
    parser.add_argument("--signoff", default=str(PROJECT / "signoff"), help="folder of the configurations")
    parser.add_argument("--doc", default=str(PROJECT / "doc"), help="output folder, also holds brukaz_core.png")
    args = parser.parse_args(argv)
    try:
        sheet = Datasheet(args.build, args.signoff, args.doc)
        sheet.collect()
        sheet.write()
    except DatasheetError as exc:
        print(f"datasheet.py: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.doc) / 'datasheet.md'} and {len(sheet.pictures)} pictures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
