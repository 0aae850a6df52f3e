#!/usr/bin/env python3
import argparse
import csv
import hashlib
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
import trim_sweep  # noqa: E402

TOP = "brukaz"
MACRO = "brukaz_macro"          # configuration of the placed macro
MACRO_BLOCK = f"{TOP} (macro)"
SYMBOL = Path("design") / f"{TOP}.sym"
MODEL = Path("model")
MODEL_RUN = Path("signoff/brukaz/spec/model/tt")
VBE_CARD = (0.65, 0.96)         # V, npn13G2 model card's stated range
ACCURACY_ROW = "accuracy"
LOAD = "1e-11"                  # cload of the rows with the 10 pF load
LIGHT_LOAD = "1e-12"
IPTAT_SUPPLY = "3.0"
TRIM_POINT = {"temp": "27", "vdd": "3.3"}   # where the part is trimmed
TRIM_COLD = {"temp": "-40", "vdd": "3.0"}   # the trim_lsb row's conditions
TRIM_HOT = {"temp": "125", "vdd": "3.0"}
TRIM_FIGURES = ("step_max_mv", "step_min_mv", "step_up_mv", "step_down_mv", "reach_up_mv",
                "reach_down_mv", "sign_zero_mv", "iptat_code0_ua", "iptat_up_ua", "iptat_down_ua",
                "step_cold_mv", "step_hot_mv", "step_ratio", "step_ratio_ptat")
TRIMPROC_FIGURES = ("trim_code", "untrimmed_mv", "residual_mv", "error_min_mv", "error_max_mv",
                    "step_used_mv", "moves", "saturated", "tc_ppm")
TRIMPROC_ROWS = {"trimmed_low": "error_min_mv", "trimmed_high": "error_max_mv"}
UNCORRECTED = "tc_uncorrected.csv"      # in doc/, written by make uncorrected
UNCORRECTED_HEAD = "# make uncorrected: tc bench without the curvature leaf (bench/no_curvature_leaf.patch)"
TRIMPROC6 = "trimproc6.txt"             # in doc/, written by make trimproc6
TRIMPROC6_HEAD = "# make trimproc6: trimproc bench at -40, 0, 27, 75, 100 and 125 C"
LOAD_FIGURES = ("dvbg_source_1u_mv", "dvbg_sink_1u_mv", "dvbg_source_10u_mv",
                "dvbg_sink_10u_mv", "rout_ohm")
AGREE_MV = 1e-5                 # post.log keeps 7 digits
DPI = 80
PNG_LIMIT = 60_000              # bytes

FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (\S+)")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SIGNOFF_RUN = "signoff run signoff/{name}.toml"

ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LEF_DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
LEF_USES = ("SIGNAL", "ANALOG", "POWER", "GROUND")
SUPPLY_USES = ("POWER", "GROUND")
LEF_OPENS = {None: ("UNITS", "MACRO"), "MACRO": ("PIN", "OBS"), "PIN": ("PORT",)}
LEF_STATEMENTS = {None: ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"), "UNITS": ("DATABASE",),
                  "MACRO": ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY"),
                  "PIN": ("DIRECTION", "USE", "SHAPE"), "PORT": ("LAYER", "RECT"),
                  "OBS": ("LAYER", "RECT")}
ON_EDGE = 1e-6                  # um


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
    return expand_vars(config)


def expand_vars(config):
    """Paths of [library] and [[cell]] with the entries of [vars] put in, as signoff reads them."""
    names = config.get("vars", {})

    def put(value):
        if isinstance(value, str):
            return re.sub(r"\$(?:\{(\w+)\}|(\w+))",
                          lambda match: str(names.get(match.group(1) or match.group(2), match.group(0))),
                          value)
        if isinstance(value, list):
            return [put(item) for item in value]
        if isinstance(value, dict):
            return {key: put(item) for key, item in value.items()}
        return value

    for key in ("library", "cell"):
        if key in config:
            config[key] = put(config[key])
    return config


def read_values(path):
    path = need(path, "run the sign-off first")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {reader.fieldnames} is not that of signoff's values.csv")
        for number, line in enumerate(reader, start=2):
            # A ratio, such as the curvature leaf's row, has no unit.
            if None in line or any(value is None or (value == "" and key != "unit")
                                   for key, value in line.items()):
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
        table.setdefault(row[0], []).append(dict(zip(TABLE_HEADER, row)))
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


# TRIM

def check_printed(path, name, printed, value, source):
    if not math.isclose(printed, value, rel_tol=AGREE_MV, abs_tol=AGREE_MV):
        raise DatasheetError(f"{path}: {name} = {printed:.7g}, but {source} gives {value:.7g}, "
                             "so they are not from one run")


def read_trim_sweep(folder, values):
    """The sweep from -31 to +31 in trim.dat, checked against the run's own figures."""
    table = table_of(folder, "trim.dat")
    try:
        slots = figures.trim_slots(table, table.name)
        vbg, iptat = table.real("vbg"), table.real("iptat")
    except figures.FigureError as exc:
        raise DatasheetError(f"{folder}: {exc}")
    codes, step_codes, steps = figures.sweep_steps(slots, vbg)
    sweep = vbg[trim_sweep.FIRST_SLOTS:]
    steps = 1000 * steps

    post = Path(folder) / "post.log"
    for name, value in (("reach_up_mv", 1000 * (vbg[1] - vbg[0])),
                        ("reach_down_mv", 1000 * (vbg[2] - vbg[0])),
                        ("step_max_mv", steps.max()), ("step_min_mv", steps.min()),
                        ("iptat_code0_ua", 1e6 * iptat[0]), ("iptat_up_ua", 1e6 * iptat[1]),
                        ("iptat_down_ua", 1e6 * iptat[2])):
        check_printed(post, name, values[name], value, "trim.dat")
    if not values["reach_up_mv"] > 0 > values["reach_down_mv"]:
        raise DatasheetError(f"{post}: codes +31 and -31 move VBG by {values['reach_up_mv']:+.3f} "
                             f"and {values['reach_down_mv']:+.3f} mV, the trim acts the wrong way")
    return {"code": codes, "vbg": 1000 * (sweep - vbg[0]), "step_code": step_codes, "step": steps}


def read_trimproc_sample(folder, nominal):
    """Figures of one trimmed sample, the temperatures where it was read after the
    trim (27 C included, rising) and its errors in mV there (rows) at
    figures.TRIM_SUPPLIES (columns)."""
    values = read_figures(folder, *TRIMPROC_FIGURES)
    code = values["trim_code"]
    if code != round(code) or abs(code) > trim_sweep.FULL_SCALE:
        raise DatasheetError(f"{folder / 'post.log'}: trim_code {code:g} is not a code of the trim")
    table = table_of(folder, "trimproc.dat")
    try:
        groups, trimming = figures.trimproc_groups(table)
        zero = groups[0].get(0, figures.TRIM_SUPPLY, "code 0")
        temps, readings = figures.trimmed_curve(groups, trimming, int(code))
    except figures.FigureError as exc:
        raise DatasheetError(f"{folder}: {exc}")

    errors = 1000 * (readings - nominal.vbg)
    curve = readings.mean(axis=1)
    tc = figures.box_tc(temps, curve, curve[temps == figures.TRIM_TEMP][0])
    post = folder / "post.log"
    source = "trimproc.dat with the nominal of design/nominal.spice"
    check_printed(post, "untrimmed_mv", values["untrimmed_mv"], 1000 * (zero - nominal.vbg), source)
    check_printed(post, "error_min_mv", values["error_min_mv"], errors.min(), source)
    check_printed(post, "error_max_mv", values["error_max_mv"], errors.max(), source)
    check_printed(post, "tc_ppm", values["tc_ppm"], tc, "trimproc.dat")
    return values, temps, errors


# VBG WITHOUT THE CORRECTION LEAF

def write_uncorrected(folder, corners, path):
    """doc/tc_uncorrected.csv from the tc runs of make uncorrected at each corner's
    own supply. X when the runs simulated extracted leaves."""
    temps, curves, source = None, [], "X"
    for corner in corners:
        run = Path(folder) / corner
        table = table_of(run, "tc.dat")
        try:
            temp, vbg = table.real("temp"), table.real("vbg")
        except figures.FigureError as exc:
            raise DatasheetError(f"{run}: {exc}")
        if temps is None:
            temps = temp
        elif not np.array_equal(temp, temps):
            raise DatasheetError(f"{run / 'tc.dat'}: temperatures differ from those of {corners[0]}")
        curves.append(vbg)
        if "extracted by" not in need(run / "cells.spice").read_text():
            source = "S"
    lines = [f"{UNCORRECTED_HEAD}, {SOURCES[source].rsplit(' (', 1)[0]} ({source})",
             ",".join(["temp_c"] + [f"vbg_{corner}_v" for corner in corners])]
    lines += [",".join([f"{temp:g}"] + [f"{curve[row]:.7f}" for curve in curves])
              for row, temp in enumerate(temps)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_uncorrected(path, corners, nominal):
    """Temperatures, VBG of each corner and the source code of doc/tc_uncorrected.csv."""
    lines = need(path, "make uncorrected writes it").read_text().splitlines()
    match = re.fullmatch(re.escape(UNCORRECTED_HEAD) + r", .* \(([XS])\)", lines[0] if lines else "")
    if not match:
        raise DatasheetError(f"{path}: the first line must name make uncorrected and its source")
    rows = list(csv.reader(lines[1:]))
    header = ["temp_c"] + [f"vbg_{corner}_v" for corner in corners]
    if not rows or rows[0] != header:
        raise DatasheetError(f"{path}: columns must be {', '.join(header)}")
    if len(rows) < 4 or any(len(row) != len(header) for row in rows[1:]):
        raise DatasheetError(f"{path}: three or more rows of {len(header)} numbers expected")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]], dtype=float)
    except ValueError as exc:
        raise DatasheetError(f"{path}: {exc}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: values must be finite and temperatures must rise")
    if np.any(np.abs(data[:, 1:] - nominal.vbg) > figures.VBG_LIMIT):
        raise DatasheetError(f"{path}: a VBG more than {1000 * figures.VBG_LIMIT:g} mV from nominal")
    return data[:, 0], dict(zip(corners, data[:, 1:].T)), match.group(1)


def read_trimproc6(path):
    """The source and the row lines of doc/trimproc6.txt."""
    lines = need(path, "make trimproc6 writes it").read_text().splitlines()
    match = re.fullmatch(re.escape(TRIMPROC6_HEAD) + r", .* \(([XS])\)", lines[0] if lines else "")
    if not match:
        raise DatasheetError(f"{path}: the first line must name make trimproc6 and its source")
    rows = [line for line in lines[1:] if line.strip()]
    if not rows or any(not re.match(r"row \w+, (met|missed|not measured)", line) for line in rows):
        raise DatasheetError(f"{path}: one or more row lines of signoff expected after the first line")
    return match.group(1), rows


def spread(values):
    values = np.asarray(values, dtype=float)
    sigma = values.std(ddof=1)
    return values.mean() - 3 * sigma, values.mean() + 3 * sigma


# MACRO ABSTRACT

def lef_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_lef(path, cell):
    """Size and pins of the one MACRO of a LEF in the subset that layout/lef.py
    writes. Any other statement is refused rather than skipped."""
    path = need(path, "make gds writes it")
    macro, size, pins, obstructions = None, None, [], []
    stack = []
    layer = None
    for count, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        key = words[0]
        block = stack[-1][0] if stack else None
        where = f"{path}: line {count}"

        # blocks
        if key in LEF_OPENS.get(block, ()):
            named = key in ("MACRO", "PIN")
            if len(words) != (2 if named else 1):
                raise DatasheetError(f"{where}: cannot read '{line}'")
            closer = [words[1]] if named else (["UNITS"] if key == "UNITS" else [])
            stack.append((key, closer))
            if key == "MACRO":
                if macro is not None:
                    raise DatasheetError(f"{where}: a second MACRO, {words[1]}")
                macro = words[1]
            elif key == "PIN":
                if any(pin["name"] == words[1] for pin in pins):
                    raise DatasheetError(f"{where}: PIN {words[1]} is given twice")
                pins.append({"name": words[1], "direction": None, "use": None, "rects": []})
            layer = None
            continue
        if key == "END":
            if not stack and words == ["END", "LIBRARY"]:
                continue
            if not stack or words[1:] != stack[-1][1]:
                raise DatasheetError(f"{where}: '{line}' closes no open block")
            stack.pop()
            layer = None
            continue

        # statements
        if key not in LEF_STATEMENTS.get(block, ()) or len(words) < 2 or words[-1] != ";":
            raise DatasheetError(f"{where}: cannot read '{line}'")
        values = words[1:-1]
        if key == "SIZE":
            if len(values) != 3 or values[1] != "BY":
                raise DatasheetError(f"{where}: cannot read '{line}'")
            size = (lef_number(values[0], where), lef_number(values[2], where))
            if min(size) <= 0:
                raise DatasheetError(f"{where}: SIZE {values[0]} BY {values[2]} is not positive")
        elif key == "ORIGIN":
            if len(values) != 2 or any(lef_number(value, where) != 0 for value in values):
                raise DatasheetError(f"{where}: ORIGIN {' '.join(values)} is not 0 0")
        elif key in ("DIRECTION", "USE"):
            known = LEF_DIRECTIONS if key == "DIRECTION" else LEF_USES
            if len(values) != 1 or values[0] not in known:
                raise DatasheetError(f"{where}: unknown {key} '{' '.join(values)}'")
            pins[-1][key.lower()] = values[0]
        elif key == "LAYER":
            if len(values) != 1 or values[0] not in ROUTING_LAYERS:
                raise DatasheetError(f"{where}: '{line}' names no routing layer of SG13G2")
            layer = values[0]
        elif key == "RECT":
            if layer is None:
                raise DatasheetError(f"{where}: RECT before any LAYER")
            if len(values) != 4:
                raise DatasheetError(f"{where}: cannot read '{line}'")
            x0, y0, x1, y1 = (lef_number(value, where) for value in values)
            box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            if box[0] == box[2] or box[1] == box[3]:
                raise DatasheetError(f"{where}: RECT {' '.join(values)} has no area")
            (pins[-1]["rects"] if block == "PORT" else obstructions).append((layer, count, *box))

    if stack:
        raise DatasheetError(f"{path}: ends inside {stack[-1][0]} {' '.join(stack[-1][1])}".rstrip())
    if macro != cell:
        raise DatasheetError(f"{path}: no MACRO {cell}" + (f", only {macro}" if macro else ""))
    if size is None:
        raise DatasheetError(f"{path}: MACRO {cell} has no SIZE")
    if not pins:
        raise DatasheetError(f"{path}: MACRO {cell} has no PIN")
    width, height = size
    for pin in pins:
        for key in ("direction", "use"):
            if pin[key] is None:
                raise DatasheetError(f"{path}: PIN {pin['name']} has no {key.upper()}")
        if not pin["rects"]:
            raise DatasheetError(f"{path}: PIN {pin['name']} has no RECT")
    for _, count, x0, y0, x1, y1 in [rect for pin in pins for rect in pin["rects"]] + obstructions:
        if x0 < -ON_EDGE or y0 < -ON_EDGE or x1 > width + ON_EDGE or y1 > height + ON_EDGE:
            raise DatasheetError(f"{path}: line {count}: RECT {x0:g} {y0:g} {x1:g} {y1:g} lies "
                                 f"outside SIZE {width:g} BY {height:g}")
    return {"width": width, "height": height,
            "pins": [dict(pin, rects=[(layer, *box) for layer, _, *box in pin["rects"]])
                     for pin in pins]}


def frame_inset(boxes, width, height):
    """Distances of a closed ring of rectangles from the outline, or None if they
    form no ring. A ring covers the bounding box of its rectangles less exactly
    one rectangular hole that touches none of its sides."""
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    ys = sorted({y for box in boxes for y in (box[1], box[3])})
    holes = [(row, column)
             for row, (bottom, top) in enumerate(zip(ys, ys[1:]))
             for column, (left, right) in enumerate(zip(xs, xs[1:]))
             if not any(box[0] <= left and right <= box[2] and box[1] <= bottom and top <= box[3]
                        for box in boxes)]
    if not holes:
        return None
    rows = sorted({row for row, _ in holes})
    columns = sorted({column for _, column in holes})
    if (len(holes) != len(rows) * len(columns) or rows[-1] - rows[0] + 1 != len(rows)
            or columns[-1] - columns[0] + 1 != len(columns)):
        return None
    if rows[0] == 0 or columns[0] == 0 or rows[-1] == len(ys) - 2 or columns[-1] == len(xs) - 2:
        return None
    return (xs[0], ys[0], width - xs[-1], height - ys[-1])


def pin_side(pin, width, height, where):
    """Where a pin meets the outline, in words. A signal pin must reach an edge."""
    boxes = [rect[1:] for rect in pin["rects"]]
    places = set()
    for x0, y0, x1, y1 in boxes:
        across, up = (x0 + x1) / 2, (y0 + y1) / 2
        for order, touches, edge, position in ((0, y0 <= ON_EDGE, "lower", f"x = {across:.2f}"),
                                               (1, y1 >= height - ON_EDGE, "upper", f"x = {across:.2f}"),
                                               (2, x0 <= ON_EDGE, "left", f"y = {up:.2f}"),
                                               (3, x1 >= width - ON_EDGE, "right", f"y = {up:.2f}")):
            if touches:
                places.add((order, across if order < 2 else up, f"{edge} edge, {position} um"))
    if not places and pin["use"] not in SUPPLY_USES:
        raise DatasheetError(f"{where}: signal pin {pin['name']} touches no edge of the outline, "
                             "so the next level cannot route to it")

    inset = frame_inset(boxes, width, height) if len(boxes) >= 4 else None
    if inset is not None:
        low, high = min(inset), max(inset)
        if high <= ON_EDGE:
            return "ring at the edge"
        if high - low <= ON_EDGE:
            return f"ring {low:g} um inside the edge"
        return f"ring {low:g} to {high:g} um inside the edge"
    if places:
        return ", ".join(words for *_, words in sorted(places))
    return "inside the outline"


def check_run_input(path, key, report, run):
    """The run's report holds the hash of exactly this file."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or key not in inputs:
        raise DatasheetError(f"{run} lists no input {key}")
    if inputs[key] != hashlib.sha256(Path(path).read_bytes()).hexdigest():
        raise DatasheetError(f"{path} has changed since {run}, run it again")


def gds_size(path, name):
    import gdstk
    cells = [cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == name]
    if not cells:
        raise DatasheetError(f"{path}: no top cell {name}")
    (left, bottom), (right, top) = cells[0].bounding_box()
    return right - left, top - bottom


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


def source_of(config, report, row, root=PROJECT):
    """M for a model figure, X where a drawn block ran from its layout, else S.
    A deck that includes neither the top level nor a drawn block simulates
    schematics only, whatever else the run had."""
    if row["figure"].startswith("model."):
        return "M"
    drawn = {path for cell in config.get("cell", [])
             for path in (cell.get("layout"), cell.get("extracted")) if path}
    if not drawn & set(report["inputs"]):
        return "S"
    bench = row["figure"].split(".")[0]
    entry = next((entry for entry in config.get("bench", []) if entry.get("name") == bench), None)
    if entry is None or "deck" not in entry:
        return "X"
    deck = need(Path(root) / entry["deck"], f"the deck of bench {bench}")
    included = {Path(path).stem for path in
                re.findall(r"^\s*\.include\s+\"?([^\s\"]+)", deck.read_text(), re.M | re.I)}
    return "X" if TOP in included or included & set(drawn_leaves(config)) else "S"


def drawn_leaves(config):
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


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

    # rows that share their words have a line each in table.md, in the order of the configuration
    abouts = [row.get("about", row["name"]) for row in rows]
    for about in set(abouts):
        if about in table and len(table[about]) != abouts.count(about):
            raise DatasheetError(f"{spec / 'table.md'}: {len(table[about])} lines for '{about}', "
                                 f"the configuration has {abouts.count(about)} rows")
    taken = {}

    result = []
    for row, about in zip(rows, abouts):
        found = [line for line in values if line["row"] == row["name"]]
        if about not in table:
            raise DatasheetError(f"{spec / 'table.md'}: no line for row {row['name']}")
        status = table[about][taken.get(about, 0)]
        taken[about] = taken.get(about, 0) + 1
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
        words = re.sub(r"\s*\([^)]*\)$", "", about)
        if abouts.count(about) > 1:
            words += f", {conditions_text(row)}"
        result.append({"name": row["name"], "about": words,
                       "limit": limit_text(row), "worst": worst, "unit": row.get("unit", ""),
                       "where": status["Where"], "least": min(numbers), "greatest": max(numbers),
                       "source": source, "status": status["Status"],
                       "stretch": bool(row.get("stretch"))})
    return result, report


def conditions_text(row):
    """The at conditions of a row in words, such as 3.0 V, -40 and 125 C."""
    units = {"vdd": "V", "temp": "C", "cload": "F"}
    words = []
    for key, value in row.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        shape = ".1f" if key == "vdd" else "g"
        text = " and ".join(f"{item:{shape}}" if isinstance(item, (int, float)) else str(item)
                            for item in values)
        words.append(f"{text} {units[key]}" if key in units else f"{key} {text}")
    if not words:
        raise DatasheetError(f"row {row['name']} shares its words with another row and has no "
                             "conditions to tell them apart")
    return ", ".join(words)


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


SOURCES = {"X": "drawn leaves extracted (X)", "S": "schematic (S)", "M": "error model (M)"}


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
        for block in drawn_leaves(self.config):
            rows, _ = electrical_rows(block, read_config(self.signoff / f"{block}.toml"), self.build)
            self.block_rows += [dict(row, block=block) for row in rows]
        self.macro_config = read_config(self.signoff / f"{MACRO}.toml")
        rows, self.macro_report = electrical_rows(MACRO, self.macro_config, self.build)
        self.block_rows += [dict(row, block=MACRO_BLOCK) for row in rows]
        self.read_model()
        self.vbe = self.read_vbe()
        self.nominal = self.read_nominal()
        self.trim, self.sweep = {}, {}
        for corner in self.corners:
            folder = run_folder(self.spec, "trim", corner, **TRIM_POINT)
            self.trim[corner] = read_figures(folder, *TRIM_FIGURES)
            self.sweep[corner] = read_trim_sweep(folder, self.trim[corner])
        self.trim_ends = {corner: [read_figures(run_folder(self.spec, "trim", corner, **conditions),
                                                "step_max_mv")["step_max_mv"]
                                   for conditions in (TRIM_COLD, TRIM_HOT)] for corner in self.corners}
        self.trimproc = self.read_trimproc()
        self.load = {corner: read_figures(run_folder(self.spec, "load", corner), *LOAD_FIGURES)
                     for corner in self.corners}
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
        self.macro = self.read_macro()
        self.diagram = self.read_diagram()

        self.figure_tc = self.plot_tc()
        self.figure_mismatch = self.plot_mismatch()
        self.figure_startup = self.plot_startup()
        self.figure_loop = self.plot_loop()
        self.figure_psrr = self.plot_psrr()
        self.figure_noise = self.plot_noise()
        self.figure_trim = self.plot_trim()
        self.figure_trim_codes = self.plot_trim_codes()
        self.figure_trimmed = self.plot_trimmed()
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
        """X or S for the benches of the whole reference, as for a row of the op bench."""
        return source_of(self.config, self.report, {"figure": "op.vbg_error_mv"})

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

    def read_nominal(self):
        try:
            return figures.Nominal(figures.NOMINAL)
        except figures.FigureError as exc:
            raise DatasheetError(str(exc))

    def trimproc_rows(self):
        rows = {row["name"]: row for row in self.config.get("spec", [])}
        missing = [name for name in TRIMPROC_ROWS if name not in rows]
        if missing:
            raise DatasheetError(f"{self.signoff / TOP}.toml: no row {', '.join(missing)}")
        return rows

    def read_trimproc(self):
        """Every sample of the trim procedure at the corners of its rows, checked
        against the rows' mean -3 and +3 sigma in values.csv."""
        path = self.spec / "values.csv"
        config = self.trimproc_rows()
        found, counts = {}, {}
        for line in read_values(path):
            if line["row"] not in TRIMPROC_ROWS:
                continue
            match = re.fullmatch(r"(\S+), 3sigma of (\d+) samples", line["where"])
            if not match:
                raise DatasheetError(f"{path}: cannot read '{line['where']}' of row {line['row']}")
            corner, count = match.group(1), int(match.group(2))
            if counts.setdefault(corner, count) != count:
                raise DatasheetError(f"{path}: the trimproc rows at {corner} differ in their samples")
            found.setdefault((line["row"], corner), []).append(line["value"])

        result = {}
        for corner in config["trimmed_low"].get("corners", self.corners):
            for row in TRIMPROC_ROWS:
                if len(found.get((row, corner), [])) != 2:
                    raise DatasheetError(f"{path}: row {row} at {corner} needs its mean -3 and "
                                         "+3 sigma, two values")
            if counts[corner] < 2:
                raise DatasheetError(f"{path}: {counts[corner]} samples at {corner}, a sigma needs two")
            samples, errors = [], []
            for seed in range(1, counts[corner] + 1):
                folder = run_folder(self.spec, "trimproc", corner, sample=str(seed))
                values, temps, error = read_trimproc_sample(folder, self.nominal)
                if not hasattr(self, "trimproc_temps"):
                    self.trimproc_temps = temps
                elif not np.array_equal(temps, self.trimproc_temps):
                    raise DatasheetError(f"{folder / 'trimproc.dat'}: read at {list(temps)} C, "
                                         f"the first sample at {list(self.trimproc_temps)} C")
                samples.append(values)
                errors.append(error)
            for row, figure in TRIMPROC_ROWS.items():
                low, high = spread([values[figure] for values in samples])
                given = sorted(found[(row, corner)])
                if not all(math.isclose(a, b, abs_tol=1e-6) for a, b in zip(given, (low, high))):
                    raise DatasheetError(f"{path}: row {row} at {corner} is {given[0]:.6g} to "
                                         f"{given[1]:.6g} mV, but its {len(samples)} samples give "
                                         f"{low:.6g} to {high:.6g} mV")
            result[corner] = {"samples": samples, "errors": np.array(errors),
                              "low": min(found[("trimmed_low", corner)]),
                              "high": max(found[("trimmed_high", corner)])}
        return result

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
        """Name, picture and size of every drawn leaf, in the configuration's order."""
        leaves = []
        for name in drawn_leaves(self.config):
            picture = need(self.doc / f"{name}.png", "make layout draws it")
            gds = need(self.build / "gds" / f"{name}.gds", "make gds draws it")
            leaves.append((name, picture.name, *gds_size(gds, name)))
        return leaves

    def built(self, path):
        """A path of a configuration in build/, found under --build."""
        parts = Path(path).parts
        if not parts or parts[0] != "build":
            raise DatasheetError(f"{self.signoff / MACRO}.toml: {path} is not in build/")
        return self.build.joinpath(*parts[1:])

    def read_macro(self):
        """Picture, size, pins and views of the placed macro. The size and pins are
        the LEF's, which must be the file that the macro's sign-off checked and
        must agree with the GDS."""
        config = self.macro_config
        where = f"{self.signoff / MACRO}.toml"
        library = config.get("library", {})
        if library.get("cells") != [TOP]:
            raise DatasheetError(f"{where}: cells must be [\"{TOP}\"]")
        lefs = library.get("lef", [])
        extracted = [cell.get("extracted") for cell in config.get("cell", []) if cell.get("name") == TOP]
        if len(lefs) != 1 or len(extracted) != 1 or not extracted[0]:
            raise DatasheetError(f"{where}: one LEF and one extracted netlist of {TOP} expected")
        views = {"schematic": library.get("schematic", ""), "layout": library.get("layout", "")}
        if not all(views.values()):
            raise DatasheetError(f"{where}: [library] needs layout and schematic")
        views = {key: value.format(cell=TOP) for key, value in views.items()}
        views.update(lef=lefs[0], extracted=extracted[0])

        picture = need(self.doc / f"{TOP}.png", "make layout draws it")
        lef = read_lef(self.built(views["lef"]), TOP)
        check_run_input(self.built(views["lef"]), views["lef"], self.macro_report,
                        SIGNOFF_RUN.format(name=MACRO))
        gds = need(self.built(views["layout"]), "make gds draws it")
        size = gds_size(gds, TOP)
        if any(abs(drawn - given) > ON_EDGE for drawn, given in zip(size, (lef["width"], lef["height"]))):
            raise DatasheetError(f"{self.built(views['lef'])}: SIZE {lef['width']:g} BY {lef['height']:g} "
                                 f"differs from the {size[0]:g} x {size[1]:g} um of {gds}")
        need(self.built(views["extracted"]), "make gds extracts it")
        for source in (views["schematic"], SYMBOL, MODEL):
            need(PROJECT / source)
        sides = [pin_side(pin, lef["width"], lef["height"], self.built(views["lef"]))
                 for pin in lef["pins"]]
        return dict(lef, picture=picture.name, sides=sides, views=views)

    def read_diagram(self):
        readme = need(PROJECT / "README.md").read_text()
        match = re.search(r"```\n( VDD .*?)```", readme, re.S)
        if not match:
            raise DatasheetError("README.md: no block diagram")
        return match.group(1).rstrip("\n")

    def uncorrected_label(self):
        return f"make uncorrected, tc bench, {', '.join(self.corners)} ({self.uncorrected[2]})"

    def plot_tc(self):
        self.uncorrected = read_uncorrected(self.doc / UNCORRECTED, self.corners, self.nominal)
        temps, curves, _ = self.uncorrected
        plot = Plot("tc", f"{run_label(TOP, self.corners, self.source, 'tc')}, "
                          f"dashed: {self.uncorrected_label()}")
        axis = plot.axes[0]
        for index, corner in enumerate(self.corners):
            table = table_of(run_folder(self.spec, "tc", corner), "tc.dat")
            axis.plot(table.real("temp"), table.real("vbg"), marker="o", markersize=3, color=f"C{index}",
                      label=f"{corner}, {self.corner(corner)['vdd']} V")
            axis.plot(temps, curves[corner], linestyle="--", linewidth=0.9, color=f"C{index}",
                      label=f"{corner}, without the correction leaf")
        axis.set_xlabel("temperature (C), without the correction leaf dashed")
        axis.set_ylabel("VBG (V)")
        return self.plot(plot)

    def mismatch_samples(self):
        mc = self.build / "mc" / "spec"
        if (mc / "values.csv").exists():
            rows = [line for line in read_values(mc / "values.csv") if line["row"] == ACCURACY_ROW]
            spec, label = mc, "make mc, {count} samples, {corner} corner, {where}"
        else:
            rows = [line for line in read_values(self.spec / "values.csv")
                    if line["row"] == ACCURACY_ROW]
            spec, label = self.spec, SIGNOFF_RUN.format(name=TOP) + ", {count} samples, {corner}, {where}"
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
        plot = Plot("noise", self.noise_label() + ", .noise estimate")
        axis = plot.axes[0]
        axis.loglog(self.noise_frequency, 1e9 * self.noise_density)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("VBG noise (nV/sqrt(Hz))")
        return self.plot(plot)

    def trim_label(self):
        return run_label(TOP, self.corners + ["27 C, 3.3 V"], self.source, "trim")

    def trimproc_label(self):
        count = len(next(iter(self.trimproc.values()))["samples"])
        return run_label(TOP, list(self.trimproc) + [f"{count} samples each"], self.source,
                         "trimproc")

    def plot_trim(self):
        plot = Plot("trim", self.trim_label(), rows=2, height=4.4)
        for corner in self.corners:
            sweep, values = self.sweep[corner], self.trim[corner]
            plot.axes[0].plot(sweep["code"], sweep["vbg"], marker="o", markersize=2, linewidth=0.8,
                              label=f"{corner}, {values['reach_up_mv']:+.1f} and "
                                    f"{values['reach_down_mv']:+.1f} mV")
            plot.axes[1].plot(sweep["step_code"], sweep["step"], marker="o", markersize=2,
                              linewidth=0.8, label=corner)
        plot.axes[0].set_ylabel("VBG - VBG at code 0 (mV)")
        plot.axes[1].set_ylabel("step (mV)")
        plot.axes[1].set_xlabel("trim code, TRIM5 high below 0")
        return self.plot(plot)

    def plot_trim_codes(self):
        plot = Plot("trim_codes", self.trimproc_label())
        axis = plot.axes[0]
        full = trim_sweep.FULL_SCALE
        bins = np.arange(-full, full + 2) - 0.5
        for corner, run in self.trimproc.items():
            codes = [values["trim_code"] for values in run["samples"]]
            axis.hist(codes, bins=bins, histtype="step", linewidth=1.2,
                      label=f"{corner}, {min(codes):+.0f} to {max(codes):+.0f}")
        axis.set_xlim(-full - 1, full + 1)
        axis.set_xlabel("trim code after the procedure")
        axis.set_ylabel("samples")
        return self.plot(plot)

    def plot_trimmed(self):
        plot = Plot("trimmed", self.trimproc_label(), rows=len(self.trimproc),
                    height=1.2 + 1.2 * len(self.trimproc))
        rows = self.trimproc_rows()
        for axis, (corner, run) in zip(plot.axes, self.trimproc.items()):
            errors = run["errors"]
            mean = errors.mean(axis=0)
            sigma = errors.std(axis=0, ddof=1)
            for column, supply in enumerate(figures.TRIM_SUPPLIES):
                color = f"C{column}"
                axis.plot(self.trimproc_temps, mean[:, column], marker="o", markersize=3, color=color,
                          label=f"{supply:.1f} V" if axis is plot.axes[0] else None)
                axis.fill_between(self.trimproc_temps, mean[:, column] - 3 * sigma[:, column],
                                  mean[:, column] + 3 * sigma[:, column], color=color, alpha=0.2)
            for row in rows.values():
                if row.get("figure", "").startswith("trimproc.error_"):
                    bound = row.get("min", row.get("max"))
                    axis.axhline(bound, color="0.4", linewidth=1,
                                 linestyle=":" if row.get("stretch") else "--")
            axis.set_ylabel(f"{corner}, error (mV)")
        plot.axes[-1].set_xticks(self.trimproc_temps)
        plot.axes[-1].set_xlabel("temperature (C), mean and mean ±3 sigma, limits dashed, "
                                 "stretch dotted")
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

    def noise_label(self):
        """The model bench's .noise run is of the whole reference, not of the model."""
        return run_label(TOP, [self.model["corner"]], self.source, "model")

    def corner_text(self):
        lines = ["| Corner | MOS | rppd, MIM, npn13G2 | VDD | Temperature |", "|---|---|---|---|---|"]
        for corner in self.config["corner"]:
            passive = corner.get("res", "typical")
            lines.append(f"| {corner['name']} | {corner['process']} | {passive} | "
                         f"{corner['vdd']} V | {corner['temp']} C |")
        return "\n".join(lines)

    def trim_text(self):
        nominal = self.nominal.vbg
        full = trim_sweep.FULL_SCALE
        cold, hot = (temp + figures.KELVIN for temp in figures.TRIM_ENDS)
        lines = ["The part is trimmed once at 27 C and 3.3 V with EN high and 10 pF on VBG:",
                 "",
                 f"1. Read VBG at code 0 and its error e0 from the typical nominal, {nominal:.5f} V.",
                 f"2. Read VBG at codes +{full} and -{full}. The step of each side is its change "
                 f"from code 0 divided by {full}.",
                 f"3. Set the code to round(-e0 / step) with the step of the side that e0 calls for, "
                 f"the + side for a negative e0 and the - side for a positive one, limited to ±{full}.",
                 "4. Apply the code and move to a neighbouring code while that lowers the error.",
                 "",
                 f"![Trim transfer]({self.figure_trim})",
                 "",
                 f"VBG of the nominal part against the trim code at each corner's process, and the "
                 f"step between neighbouring codes. {caption(self.trim_label())} The step of a side "
                 f"is its reach over {full} codes, the figure that step 3 uses. A part's own steps "
                 f"move with the mismatch of its unit sinks.",
                 "",
                 "| Corner | Largest step | Smallest step | Step, + side | Step, - side | "
                 f"Reach, code +{full} | Reach, code -{full} | +0 against -0 |",
                 "|---|---|---|---|---|---|---|---|"]
        for corner, values in self.trim.items():
            lines.append(f"| {corner} | {values['step_max_mv']:.3f} mV | {values['step_min_mv']:.3f} mV | "
                         f"{values['step_up_mv']:.3f} mV | {values['step_down_mv']:.3f} mV | "
                         f"{values['reach_up_mv']:+.2f} mV | {values['reach_down_mv']:+.2f} mV | "
                         f"{1000 * values['sign_zero_mv']:+.2f} uV |")

        lines += ["",
                  f"The sinks are PTAT copies, so the step follows the absolute temperature, whose "
                  f"ratio from {figures.TRIM_ENDS[0]:g} to {figures.TRIM_ENDS[1]:g} C is "
                  f"{hot:.0f}/{cold:.0f} = {hot / cold:.2f}. The mean step at each end is the change "
                  f"from code -{full} to +{full} over {2 * full} codes at 3.3 V, from the same runs. "
                  f"The trim_lsb row takes the largest step between neighbouring codes at 3.0 V at "
                  f"both ends, from runs of the trim bench at those conditions. "
                  f"{caption(run_label(TOP, self.corners, self.source, 'trim'))}",
                  "",
                  f"| Corner | Mean step, {figures.TRIM_ENDS[0]:g} C | Mean step, "
                  f"{figures.TRIM_ENDS[1]:g} C | Ratio | Absolute temperature ratio | "
                  f"Largest step, 3.0 V, {figures.TRIM_ENDS[0]:g} C | "
                  f"Largest step, 3.0 V, {figures.TRIM_ENDS[1]:g} C |",
                  "|---|---|---|---|---|---|---|"]
        for corner, values in self.trim.items():
            step_cold, step_hot = self.trim_ends[corner]
            lines.append(f"| {corner} | {values['step_cold_mv']:.3f} mV | {values['step_hot_mv']:.3f} mV | "
                         f"{values['step_ratio']:.3f} | {values['step_ratio_ptat']:.3f} | "
                         f"{step_cold:.3f} mV | {step_hot:.3f} mV |")

        lines += ["",
                  f"The sinks add to or take from the current of P2, so IPTAT moves with the code. "
                  f"The table gives IPTAT into 100 kOhm. {caption(self.trim_label())}",
                  "",
                  f"| Corner | Code -{full} | Code 0 | Code +{full} | Change at -{full} | "
                  f"Change at +{full} |",
                  "|---|---|---|---|---|---|"]
        for corner, values in self.trim.items():
            zero = values["iptat_code0_ua"]
            lines.append(f"| {corner} | {values['iptat_down_ua']:.3f} uA | {zero:.3f} uA | "
                         f"{values['iptat_up_ua']:.3f} uA | "
                         f"{100 * (values['iptat_down_ua'] / zero - 1):+.1f} % | "
                         f"{100 * (values['iptat_up_ua'] / zero - 1):+.1f} % |")
        return "\n".join(lines)

    def trimproc_text(self):
        count = len(next(iter(self.trimproc.values()))["samples"])
        full = trim_sweep.FULL_SCALE
        rows = self.trimproc_rows()
        temps = self.trimproc_temps
        named = ", ".join(f"{temp:g}" for temp in temps[:-1]) + f" and {temps[-1]:g}"
        lines = [f"The trimproc bench applies the procedure to {count} mismatch samples at each "
                 f"corner's process and then reads every sample at {named} C "
                 f"and at {' and '.join(f'{v:.1f}' for v in figures.TRIM_SUPPLIES)} V, whatever "
                 "the corner's own temperature and supply.",
                 "",
                 f"![Trim codes]({self.figure_trim_codes})",
                 "",
                 f"Trim codes that the procedure sets. {caption(self.trimproc_label())}",
                 "",
                 "The reach of the full-scale codes at each corner, from the trim bench, is compared "
                 "with the untrimmed spread of the samples at 27 C and 3.3 V (mean ±3 sigma of "
                 f"their error at code 0). {caption(self.trimproc_label())} The reach comes from "
                 "the trim bench of the same run.",
                 "",
                 f"| Corner | Untrimmed, mean ±3 sigma | Reach, codes +{full} and -{full} | Covered |",
                 "|---|---|---|---|"]
        short = []
        for corner, run in self.trimproc.items():
            low, high = spread([values["untrimmed_mv"] for values in run["samples"]])
            trim = self.trim[corner]
            up, down = trim["reach_up_mv"], trim["reach_down_mv"]
            covered = up >= -low and down <= -high
            lines.append(f"| {corner} | {low:+.1f} to {high:+.1f} mV | {up:+.1f} and {down:+.1f} mV | "
                         f"{'yes' if covered else 'no'} |")
            if up < -low:
                short.append(f"The reach does not cover the spread at {corner}, where the mean -3 sigma "
                             f"calls for {-low:+.1f} mV and code +{full} gives {up:+.1f} mV.")
            if down > -high:
                short.append(f"The reach does not cover the spread at {corner}, where the mean +3 sigma "
                             f"calls for {-high:+.1f} mV and code -{full} gives {down:+.1f} mV.")
        lines += ["", " ".join(short) if short else "The reach covers the spread at every corner."]

        bounds = [row for row in rows.values() if row.get("figure", "").startswith("trimproc.error_")]
        limits = " and ".join(limit_text(row) for row in bounds if not row.get("stretch"))
        stretch = " and ".join(limit_text(row) for row in bounds if row.get("stretch"))
        if stretch:
            limits += f", stretch goal {stretch}"
        lines += ["",
                  f"![Trimmed VBG]({self.figure_trimmed})",
                  "",
                  f"VBG error of the trimmed samples from the typical nominal, the mean and the mean "
                  f"±3 sigma at each temperature and supply. {caption(self.trimproc_label())}",
                  "",
                  f"The rows take each sample's lowest and highest error of the {2 * len(temps)} "
                  f"readings and bound the mean -3 and +3 sigma over the samples ({limits}). The "
                  "residual is the error at 27 C and 3.3 V at the final code. Unless the code "
                  "saturates, step 4 leaves it within half of the part's own step from that code "
                  "toward zero error. The table gives the largest residual of the samples, which "
                  "is no bound for every part. The TC of a trimmed "
                  "sample is the box TC (trimproc.tc_ppm) of the mean of its 3.0 and 3.6 V readings "
                  f"over {temps[0]:g} to {temps[-1]:g} C, which stands for 3.3 V. "
                  f"{caption(self.trimproc_label())}",
                  "",
                  "| Corner | Codes | Moved in step 4 | Saturated | Largest residual | "
                  "Lowest error, mean -3 sigma | Highest error, mean +3 sigma | TC, mean | TC, largest |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for corner, run in self.trimproc.items():
            samples = run["samples"]
            codes = [values["trim_code"] for values in samples]
            moved = sum(1 for values in samples if values["moves"] > 0)
            saturated = sum(1 for values in samples if values["saturated"])
            residual = max(abs(values["residual_mv"]) for values in samples)
            tc = [values["tc_ppm"] for values in samples]
            lines.append(f"| {corner} | {min(codes):+.0f} to {max(codes):+.0f} | {moved} of {len(samples)} | "
                         f"{saturated} | {residual:.3f} mV | {run['low']:+.3f} mV | {run['high']:+.3f} mV | "
                         f"{np.mean(tc):.2f} ppm/C | {max(tc):.2f} ppm/C |")
        source, recorded = read_trimproc6(self.doc / TRIMPROC6)
        lines += ["", "The same bench at -40, 0, 27, 75, 100 and 125 C, 30 samples at each corner, "
                  f"is too long for CI and was recorded with `make trimproc6` (doc/{TRIMPROC6}, "
                  f"{'drawn leaves extracted' if source == 'X' else 'schematic'}, {source}):", ""]
        lines += [f"- {row}" for row in recorded]
        return "\n".join(lines)

    def load_worst(self):
        worst = None
        for corner, values in self.load.items():
            for side in ("source", "sink"):
                change = values[f"dvbg_{side}_10u_mv"]
                if worst is None or abs(change) > abs(worst[0]):
                    worst = (change, side, corner)
        return worst

    def load_text(self):
        lines = ["| Corner | Source 1 uA | Sink 1 uA | Source 10 uA | Sink 10 uA | Output resistance |",
                 "|---|---|---|---|---|---|"]
        for corner, values in self.load.items():
            lines.append(f"| {corner} | {1000 * values['dvbg_source_1u_mv']:+.1f} uV | "
                         f"{1000 * values['dvbg_sink_1u_mv']:+.1f} uV | "
                         f"{1000 * values['dvbg_source_10u_mv']:+.1f} uV | "
                         f"{1000 * values['dvbg_sink_10u_mv']:+.1f} uV | {values['rout_ohm']:.1f} Ohm |")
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
                  f"The model bench's noise figures are .noise estimates of the whole reference "
                  f"({self.source}): "
                  f"{number(noise['density_10hz_nv'])} nV/sqrt(Hz) at 10 Hz, "
                  f"{number(noise['density_10khz_nv'])} nV/sqrt(Hz) at 10 kHz, "
                  f"{number(noise['rms_0p1_10hz_uv'])} uV rms from 0.1 to 10 Hz and "
                  f"{number(noise['rms_10hz_100khz_uv'])} uV rms from 10 Hz to 100 kHz."]
        return "\n".join(lines)

    def macro_text(self):
        width, height = self.macro["width"], self.macro["height"]
        views = self.macro["views"]
        lines = ["## Macro",
                 "",
                 f"![{TOP}]({self.macro['picture']})",
                 "",
                 f"The hard macro {TOP} contains the drawn leaves, placed and wired. It is "
                 f"{width:.1f} x {height:.1f} um, {width * height / 1e6:.4f} mm2. The size and the "
                 f"pins below are read from the LEF that layout/lef.py writes in `make gds` "
                 f"({views['lef']}), the file that `{SIGNOFF_RUN.format(name=MACRO)}` checked. "
                 "A signal pin must reach an edge of the outline so that the next level can route "
                 "to it. The position of a pin is its centre, measured from the lower left corner. "
                 "Picture: `make layout`, drawn layout (X).",
                 "",
                 "| Pin | Direction | Use | Metal | Side |",
                 "|---|---|---|---|---|"]
        for pin, side in zip(self.macro["pins"], self.macro["sides"]):
            metals = ", ".join(dict.fromkeys(rect[0] for rect in pin["rects"]))
            lines.append(f"| {pin['name']} | {pin['direction'].lower()} | {pin['use'].lower()} | "
                         f"{metals} | {side} |")
        lines += ["",
                  "| View | File | Made by |",
                  "|---|---|---|",
                  f"| Schematic netlist (SPICE) | {views['schematic']} | source |",
                  f"| Symbol (xschem) | {SYMBOL} | source |",
                  f"| Layout (GDS) | {views['layout']} | `make gds` |",
                  f"| Abstract (LEF) | {views['lef']} | `make gds` |",
                  f"| Extracted netlist | {views['extracted']} | `make gds` |",
                  f"| Error model (Python) | {MODEL}/ | source, run by `make model` |",
                  "| Datasheet | doc/datasheet.md | `make datasheet` |"]
        return "\n".join(lines)

    def text(self):
        worst_compliance = min(values["iptat_compliance_v"] for values in self.iptat.values())
        worst_disabled = max(values["idd_disabled_ua"] for values in self.disabled.values())
        iptat_typical = self.iptat[self.corners[0]]["iptat_0v_ua"]
        drawn = [name for name, *_ in self.layout]
        schematic = [name for name in self.config["library"]["cells"] if name not in drawn]
        rest = (f" and {', '.join(schematic)} as schematics" if schematic else "")
        layout_lines = ["| Cell | Size | Area |", "|---|---|---|"]
        layout_lines += [f"| {name} | {width:.1f} x {height:.1f} um | {width * height / 1e6:.4f} mm2 |"
                         for name, _, width, height in self.layout]
        macro_width, macro_height = self.macro["width"], self.macro["height"]
        layout_lines.append(f"| {MACRO_BLOCK} | {macro_width:.1f} x {macro_height:.1f} um | "
                            f"{macro_width * macro_height / 1e6:.4f} mm2 |")
        pictures = "\n\n".join(f"![{name}]({picture})" for name, picture, _, _ in self.layout)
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
        load, load_side, load_corner = self.load_worst()
        margins = ", ".join(f"{corner} {values['pm_deg']:.1f} deg ({values['pm_1p_deg']:.1f} deg "
                            f"with 1 pF)" for corner, values in self.loop.items())

        return f"""Generated by `make datasheet` with tools/datasheet.py from the reports in build/. Do not edit.

# Brukaz datasheet

Brukaz is a 1.2 V Brokaw bandgap reference, hard IP on IHP SG13G2, for a supply of 3.0 to 3.6 V over -40 to 125 C. Two npn13G2 groups at an emitter ratio of 8 share their bases, and a five-transistor hv amplifier with a PMOS input pair forces their collector currents equal through an NMOS follower that drives VBG. Every collector sits under an sg13_hv NMOS cascode whose gate follows VBG, which holds each collector-emitter voltage near 1 V at any supply, below the npn13G2 breakdown. The block also gives a PTAT current (IPTAT), a static sign-and-magnitude trim on TRIM5..0 and an enable.

```
{self.diagram}
```

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | single supply |
| VSS | ground | 0 V | substrate and ground |
| EN | input | VSS or VDD | high enables the reference; low leaves leakage only |
| TRIM5 | input | VSS or VDD | static trim sign, high lowers VBG |
| TRIM4..0 | input | VSS or VDD | static trim magnitude, 0 to {trim_sweep.FULL_SCALE}, 00000 untrimmed with either sign |
| VBG | output | 1.2 V | 10 pF load. At each corner's own supply and temperature a DC load of ±10 uA moves VBG by at most {abs(load):.3f} mV ({load_side}, {load_corner}, load bench, {self.source}), and further at 3.0 V and 125 C |
| IPTAT | output | 0 to {worst_compliance:.2f} V at VDD = 3.0 V | PTAT current source, {iptat_typical:.2f} uA into 0 V at {self.corners[0]} and 3.0 V (iptat bench, {self.source}), moves with the trim code (see Trim) |

## Electrical characteristics

Every row below comes from `{SIGNOFF_RUN.format(name=TOP)}` (verdict {verdict}) at the corners in the next table.{pending} Source X means that the drawn leaves ({', '.join(drawn)}) were simulated from their extracted layout{rest}. S would mark a run on schematics alone, and M marks a figure of the error model.

{self.corner_text()}

{rows_markdown(self.rows)}

The drawn blocks are signed off alone on their extracted layout, each in its own configuration. The macro's rows come from `{SIGNOFF_RUN.format(name=MACRO)}` (verdict {self.macro_report["verdict"]}) on the placed and wired macro.

{chr(10).join(block_lines)}

## Temperature

![VBG over temperature]({self.figure_tc})

VBG over temperature at each corner's process and supply with the curvature correction leaf (solid) and without it (dashed), both at trim code 0. The corrected curves are from the last sign-off. {caption(run_label(TOP, self.corners, self.source, 'tc'))} The uncorrected curves are the same bench on the reference without its correction leaf (bench/no_curvature_leaf.patch), kept in doc/{UNCORRECTED}. {caption(self.uncorrected_label())}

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

## Load regulation

The load bench sources 1 and 10 uA from VBG and sinks the same into it, 24 us each, and takes the change of VBG from its value without load. It runs at each corner's own supply and temperature with 10 pF, and not at 3.0 V and 125 C, where the move is larger. The output resistance is the slope between the two 1 uA steps. {caption(run_label(TOP, self.corners, self.source, 'load'))}

{self.load_text()}

## Noise

![Noise density]({self.figure_noise})

Output noise density of VBG, a .noise estimate of the whole reference in the model bench. {caption(self.noise_label())}

## Trim

TRIM5 sets the sign and TRIM4..0 switch binary NMOS sinks of 16, 8, 4, 2 and 1 units, which gives codes -{trim_sweep.FULL_SCALE} to +{trim_sweep.FULL_SCALE}. A high TRIM5 lowers VBG, and code 0 with either sign is the untrimmed state.

{self.trim_text()}

### Trim over mismatch

{self.trimproc_text()}

## IPTAT output

![IPTAT compliance]({self.figure_iptat})

IPTAT against its pin voltage, driven through 1 kOhm at a 3.0 V supply. {caption(run_label(TOP, self.corners, self.source, 'iptat'))} The compliance is the highest pin voltage at which the current stays within 1% of its value at 0 V.

| Corner | IPTAT at 0 V | IPTAT at 1 V | Compliance |
|---|---|---|---|
{chr(10).join(f"| {corner} | {values['iptat_0v_ua']:.3f} uA | {values['iptat_1v_ua']:.3f} uA | {values['iptat_compliance_v']:.2f} V |" for corner, values in self.iptat.items())}

## Disabled

![Supply current when disabled]({self.figure_disabled})

Supply current before and after EN falls through 1 kOhm at 40 us. The figure is the mean from {1e6 * self.disabled_window[0]:g} to {1e6 * self.disabled_window[1]:g} us, at most {number(worst_disabled)} uA. {caption(run_label(TOP, self.corners, self.source, 'disabled'))}

{self.macro_text()}

## Layout

Every leaf is drawn by its own gdstk script in layout/ (`make gds`), and layout/macro.py places them in the macro. Each size is the bounding box of its GDS. Pictures: `make layout`, drawn layout (X).

{chr(10).join(layout_lines)}

{pictures}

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
    parser.add_argument("--doc", default=str(PROJECT / "doc"), help="output folder, also holds the layout pictures")
    parser.add_argument("--uncorrected", metavar="FOLDER",
                        help=f"only write {UNCORRECTED} in --doc from the tc runs in FOLDER")
    args = parser.parse_args(argv)
    if args.uncorrected:
        try:
            corners = [corner["name"] for corner in
                       read_config(Path(args.signoff) / f"{TOP}.toml").get("corner", [])]
            write_uncorrected(args.uncorrected, corners, Path(args.doc) / UNCORRECTED)
        except DatasheetError as exc:
            print(f"datasheet.py: {exc}", file=sys.stderr)
            return 1
        print(f"wrote {Path(args.doc) / UNCORRECTED}")
        return 0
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
