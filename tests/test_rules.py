import importlib.util
import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", TOOL)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

RULE_LINE = re.compile(
    r"(?P<path>\S+)  (?P<rule>\S+)\s+(?P<status>PASS|FAIL|N/A|EMPTY)\s+worst (?P<worst>\S+)(?: um)?"
    r"  (?P<bound>max|min) (?P<limit>[0-9.]+) um  violations (?P<violations>\d+)(?:  \((?P<note>.*)\))?")
ERROR_LINE = re.compile(r"(?P<path>\S+)  ERROR  (?P<reason>.+)")
LAST_LINE = re.compile(r"RULES (?P<verdict>PASS|FAIL)  .+")

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPMETAL2, IND = (134, 0), (27, 0)
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}

# a tie far off and a narrow Metal1 stub, so no case is empty by accident
TIE = (-60, -60, -59, -59)
STUB = (-60, -50, -59.8, -49)


# HELPERS

def write(path, shapes, child=None):
    """shapes maps (layer, datatype) to boxes in um; child is (shapes, dx, dy) placed as a subcell"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    if child is not None:
        child_shapes, dx, dy = child
        cell = layout.create_cell(path.stem + "_child")
        for layer, boxes in child_shapes.items():
            index = layout.layer(*layer)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    layout.write(str(path))
    return path


def case(tmp_path, shapes, name="case", child=None):
    merged = {ACTIV: [TIE], PSD: [TIE], METAL1: [STUB]}
    for layer, boxes in shapes.items():
        merged[layer] = merged.get(layer, []) + list(boxes)
    return write(tmp_path / f"{name}.gds", merged, child)


class Report:
    def __init__(self, code, output):
        self.code = code
        self.results = {}
        self.errors = {}
        lines = output.splitlines()
        assert lines, "no output"
        for text in lines[:-1]:
            match = RULE_LINE.fullmatch(text)
            if match:
                self.results[(match["path"], match["rule"])] = match.groupdict()
                continue
            match = ERROR_LINE.fullmatch(text)
            assert match, f"stray line: {text!r}"
            self.errors[match["path"]] = match["reason"]
        last = LAST_LINE.fullmatch(lines[-1])
        assert last, f"no verdict line: {lines[-1]!r}"
        self.verdict = last["verdict"]
        assert (self.verdict == "PASS") == (code == 0)

    def rule(self, name, path=None):
        found = [value for (where, rule), value in self.results.items()
                 if rule == name and (path is None or where == str(path))]
        assert len(found) == 1, f"{name}: {len(found)} lines"
        return found[0]


def run(capsys, *paths):
    code = rules.main([str(path) for path in paths])
    return Report(code, capsys.readouterr().out)


def worst(result):
    return float(result["worst"].lstrip(">"))


def assert_held(report, name, figure=None, tolerance=0.003):
    result = report.rule(name)
    assert result["status"] == "PASS", result
    assert result["violations"] == "0"
    if figure is not None:
        assert worst(result) == pytest.approx(figure, abs=tolerance), result


def assert_broken(report, name, figure=None, tolerance=0.003):
    result = report.rule(name)
    assert result["status"] == "FAIL", result
    assert int(result["violations"]) >= 1
    assert report.code == rules.VIOLATED
    if figure is not None:
        assert worst(result) == pytest.approx(figure, abs=tolerance), result


def assert_not_flagged(report, name):
    result = report.rule(name)
    assert result["status"] in ("PASS", "N/A"), result
    assert result["violations"] == "0"


# LU.b
# The tie is Activ under pSD at (0, 0, 1, 1); N+ is bare Activ.

def tie_case(tmp_path, nplus, extra=None):
    shapes = {ACTIV: [(0, 0, 1, 1)] + nplus, PSD: [(-0.3, -0.3, 1.3, 1.3)], METAL1: [STUB]}
    shapes.update(extra or {})
    return write(tmp_path / "lu.gds", shapes)


@pytest.mark.parametrize("distance", [19.0, 21.0])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_tie_reach_on_axis(tmp_path, capsys, distance, axis):
    far = 1 + distance  # the far edge of the N+ box sets the distance
    box = (far - 1, 0, far, 1) if axis == "x" else (0, far - 1, 1, far)
    report = run(capsys, tie_case(tmp_path, [box]))
    if distance < 20:
        assert_held(report, "LU.b", distance)
        assert report.code == 0
    else:
        assert_broken(report, "LU.b", distance)


@pytest.mark.parametrize("offset, held", [(13.0, True), (15.0, False)])
def test_tie_reach_is_euclidean(tmp_path, capsys, offset, held):
    # far corners at 18.38 um and 21.21 um: square sizing would pass both, a
    # Manhattan distance would fail both
    box = (offset, offset, 1 + offset, 1 + offset)
    report = run(capsys, tie_case(tmp_path, [box]))
    figure = 2 ** 0.5 * offset
    if held:
        assert_held(report, "LU.b", figure, tolerance=0.005)
    else:
        assert_broken(report, "LU.b", figure, tolerance=0.005)


def test_tie_reach_far_end_of_long_nplus(tmp_path, capsys):
    # the strip starts 1 um from the tie, so the deck's touch test would pass it
    report = run(capsys, tie_case(tmp_path, [(2, 0, 30, 1)]))
    assert_broken(report, "LU.b", 29.0)


@pytest.mark.parametrize("gap, held", [(38.0, True), (42.0, False)])
def test_tie_reach_middle_of_area_between_ties(tmp_path, capsys, gap, held):
    # a 10 um tall N+ area between two ties, whose farthest point is the
    # middle of the area and not any part of its edge near a tie
    nplus = [(2, 0, gap, 10)]
    second = (gap + 1, 0, gap + 2, 10)
    shapes = {ACTIV: [(0, 0, 1, 10), second] + nplus, METAL1: [STUB],
              PSD: [(-0.3, -0.3, 1.3, 10.3), (gap + 0.7, -0.3, gap + 2.3, 10.3)]}
    report = run(capsys, write(tmp_path / "between.gds", shapes))
    middle = gap / 2
    if held:
        assert_held(report, "LU.b", middle)
    else:
        assert_broken(report, "LU.b", middle)


def test_tie_inside_nwell_does_not_count(tmp_path, capsys):
    report = run(capsys, tie_case(tmp_path, [(5, 0, 6, 1)], {NWELL: [(-2, -2, 3, 3)]}))
    assert_broken(report, "LU.b")
    assert "no substrate tie" in report.rule("LU.b")["note"]


def test_tie_inside_pwell_block_does_not_count(tmp_path, capsys):
    report = run(capsys, tie_case(tmp_path, [(5, 0, 6, 1)], {PWELL_BLOCK: [(-2, -2, 3, 3)]}))
    assert_broken(report, "LU.b")


def test_nplus_inside_nwell_not_counted(tmp_path, capsys):
    report = run(capsys, tie_case(tmp_path, [(5, 0, 6, 1), (60, 0, 61, 1)],
                                  {NWELL: [(55, -5, 66, 6)]}))
    assert_held(report, "LU.b", 5.0)
    assert report.code == 0


def test_activ_under_nsd_block_not_counted(tmp_path, capsys):
    report = run(capsys, tie_case(tmp_path, [(5, 0, 6, 1), (60, 0, 61, 1)],
                                  {NSD_BLOCK: [(59, -1, 62, 2)]}))
    assert_held(report, "LU.b", 5.0)


def test_nplus_without_any_tie_fails(tmp_path, capsys):
    path = write(tmp_path / "untied.gds", {ACTIV: [(0, 0, 1, 1)], METAL1: [STUB]})
    report = run(capsys, path)
    assert_broken(report, "LU.b")
    assert report.rule("LU.b")["worst"] == "none"


def test_only_pplus_in_nwell_is_reported_not_applicable(tmp_path, capsys):
    path = write(tmp_path / "pmos.gds", {ACTIV: [(0, 0, 1, 1)], PSD: [(-1, -1, 2, 2)],
                                          NWELL: [(-3, -3, 4, 4)], METAL1: [STUB]})
    report = run(capsys, path)
    result = report.rule("LU.b")
    assert result["status"] == "N/A"
    assert "no N+" in result["note"]
    assert report.code == 0


def test_nplus_in_subcell_is_flattened(tmp_path, capsys):
    child = ({ACTIV: [(0, 0, 1, 1)]}, 21.0, 0.0)  # N+ far edge 21 um from the tie
    shapes = {ACTIV: [(0, 0, 1, 1)], PSD: [(-0.3, -0.3, 1.3, 1.3)], METAL1: [STUB]}
    report = run(capsys, write(tmp_path / "nested.gds", shapes, child))
    assert_broken(report, "LU.b", 21.0)


# METAL1 WIDE-LINE SPACING
# A wide line is 5 um tall from x = 0; its neighbour is a 0.2 um line to the right.

def beside(layer, width, gap, run, neighbour=0.2, length=5.0):
    return {layer: [(0, 0, width, length), (width + gap, 0, width + gap + neighbour, run)]}


@pytest.mark.parametrize("gap, held", [(0.21, False), (0.23, True)])
def test_metal1_wide_line_space(tmp_path, capsys, gap, held):
    report = run(capsys, case(tmp_path, beside(METAL1, 0.31, gap, 1.5)))
    if held:
        assert_held(report, "M1.e", gap)
        assert report.code == 0
    else:
        assert_broken(report, "M1.e", gap)


@pytest.mark.parametrize("run_length", [0.9, 1.0])
def test_metal1_short_run_not_flagged(tmp_path, capsys, run_length):
    report = run(capsys, case(tmp_path, beside(METAL1, 0.31, 0.21, run_length)))
    assert_held(report, "M1.e")


@pytest.mark.parametrize("width", [0.29, 0.30])
def test_metal1_narrow_line_not_flagged(tmp_path, capsys, width):
    shapes = beside(METAL1, width, 0.21, 1.5)
    shapes[METAL1].append((20, 0, 20.31, 5))  # a wide line elsewhere, so the check runs
    report = run(capsys, case(tmp_path, shapes))
    assert_held(report, "M1.e")


def test_metal1_wide_line_in_subcell(tmp_path, capsys):
    child = ({METAL1: [(0, 0, 0.2, 1.5)]}, 0.52, 0.0)
    report = run(capsys, case(tmp_path, {METAL1: [(0, 0, 0.31, 5)]}, child=child))
    assert_broken(report, "M1.e", 0.21)


def test_pair_of_wide_lines_counts_once(tmp_path, capsys):
    shapes = {METAL1: [(0, 0, 0.31, 5), (0.52, 0, 0.83, 5)]}
    report = run(capsys, case(tmp_path, shapes))
    assert_broken(report, "M1.e", 0.21)
    assert report.rule("M1.e")["violations"] == "1"


# METAL2 TO METAL5 WIDE-LINE SPACING

@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("gap, held", [(0.23, False), (0.25, True)])
def test_upper_metal_wide_line_space(tmp_path, capsys, level, gap, held):
    report = run(capsys, case(tmp_path, beside(METALS[level], 0.40, gap, 1.5)))
    name = f"M{level}.e"
    if held:
        assert_held(report, name, gap)
        assert report.code == 0
    else:
        assert_broken(report, name, gap)


@pytest.mark.parametrize("level", [2, 5])
def test_upper_metal_narrow_line_not_flagged(tmp_path, capsys, level):
    # 0.38 um is wide by the Metal1 limit but not by the Metal2 to Metal5 one
    shapes = beside(METALS[level], 0.38, 0.23, 1.5)
    report = run(capsys, case(tmp_path, shapes))
    assert_not_flagged(report, f"M{level}.e")
    assert report.code == 0


@pytest.mark.parametrize("level", [2, 5])
def test_upper_metal_short_run_not_flagged(tmp_path, capsys, level):
    report = run(capsys, case(tmp_path, beside(METALS[level], 0.40, 0.23, 0.9)))
    assert_held(report, f"M{level}.e")


# 0.6 UM BESIDE LINES WIDER THAN 10 UM

@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("gap, held", [(0.59, False), (0.61, True)])
def test_very_wide_line_space(tmp_path, capsys, level, gap, held):
    shapes = beside(METALS[level], 10.5, gap, 12.0, neighbour=0.5, length=15.0)
    report = run(capsys, case(tmp_path, shapes))
    name = f"M{level}.f"
    assert_held(report, f"M{level}.e")
    if held:
        assert_held(report, name, gap)
        assert report.code == 0
    else:
        assert_broken(report, name, gap)


@pytest.mark.parametrize("level", [1, 3])
def test_very_wide_rule_needs_width_above_10(tmp_path, capsys, level):
    shapes = beside(METALS[level], 9.9, 0.59, 12.0, neighbour=0.5, length=15.0)
    report = run(capsys, case(tmp_path, shapes))
    assert_not_flagged(report, f"M{level}.f")
    assert report.code == 0


@pytest.mark.parametrize("level", [1, 3])
def test_very_wide_rule_needs_run_above_10(tmp_path, capsys, level):
    shapes = beside(METALS[level], 10.5, 0.59, 8.0, neighbour=0.5, length=15.0)
    report = run(capsys, case(tmp_path, shapes))
    assert_held(report, f"M{level}.f")
    assert report.code == 0


# TOPMETAL2

def topmetal_case(tmp_path, width, gap, run_length, extra=None):
    shapes = beside(TOPMETAL2, width, gap, run_length, neighbour=2.0, length=70.0)
    shapes.update(extra or {})
    return case(tmp_path, shapes)


@pytest.mark.parametrize("gap, held", [(4.9, False), (5.1, True)])
def test_topmetal2_wide_line_space(tmp_path, capsys, gap, held):
    report = run(capsys, topmetal_case(tmp_path, 5.1, gap, 60.0))
    if held:
        assert_held(report, "TM2.bR", gap)
        assert report.code == 0
    else:
        assert_broken(report, "TM2.bR", gap)


def test_topmetal2_short_run_not_flagged(tmp_path, capsys):
    report = run(capsys, topmetal_case(tmp_path, 5.1, 4.9, 45.0))
    assert_held(report, "TM2.bR")


def test_topmetal2_narrow_line_not_flagged(tmp_path, capsys):
    report = run(capsys, topmetal_case(tmp_path, 4.9, 4.9, 60.0))
    assert_not_flagged(report, "TM2.bR")


def test_topmetal2_inductor_not_flagged(tmp_path, capsys):
    report = run(capsys, topmetal_case(tmp_path, 5.1, 4.9, 60.0, {IND: [(-1, -1, 6.1, 71)]}))
    assert_not_flagged(report, "TM2.bR")


# EMPTY AND UNUSED LAYERS

def test_unused_upper_layers_are_printed_not_applicable(tmp_path, capsys):
    report = run(capsys, case(tmp_path, beside(METAL1, 0.31, 0.23, 1.5)))
    for name in ("M2.e", "M5.f", "TM2.bR"):
        assert report.rule(name)["status"] == "N/A"
    assert report.code == 0


def test_no_activ_is_empty(tmp_path, capsys):
    path = write(tmp_path / "metal_only.gds", {METAL1: [(0, 0, 0.31, 5)]})
    report = run(capsys, path)
    assert report.rule("LU.b")["status"] == "EMPTY"
    assert report.code == rules.EMPTY


def test_no_metal1_is_empty(tmp_path, capsys):
    path = write(tmp_path / "no_metal.gds", {ACTIV: [TIE], PSD: [TIE]})
    report = run(capsys, path)
    assert report.rule("M1.e")["status"] == "EMPTY"
    assert report.code == rules.EMPTY


def test_top_cell_without_shapes_is_empty(tmp_path, capsys):
    path = write(tmp_path / "blank.gds", {})
    report = run(capsys, path)
    assert report.code == rules.EMPTY


# UNREADABLE INPUT

def good_bytes(tmp_path):
    return case(tmp_path, beside(METAL1, 0.31, 0.23, 1.5), name="good").read_bytes()


def bad_file(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    generator = random.Random(7)
    if kind == "missing":
        return path
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "random":
        path.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    elif kind == "random_after_header":
        path.write_bytes(good_bytes(tmp_path)[:64] + bytes(generator.randrange(256) for _ in range(512)))
    elif kind == "truncated":
        data = good_bytes(tmp_path)
        path.write_bytes(data[:len(data) // 2])
    elif kind == "last_record_cut":
        path.write_bytes(good_bytes(tmp_path)[:-4])
    elif kind == "text":
        path.write_text("CIF is not GDS\n" * 10)
    elif kind == "oasis":
        layout = db.Layout()
        layout.read(str(case(tmp_path, beside(METAL1, 0.31, 0.23, 1.5), name="good")))
        options = db.SaveLayoutOptions()
        options.format = "OASIS"
        layout.write(str(path), options)
    elif kind == "no_cell":
        db.Layout().write(str(path))
    elif kind == "two_tops":
        layout = db.Layout()
        for name in ("first", "second"):
            layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 200, 200))
        layout.write(str(path))
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "random", "random_after_header", "truncated",
                                  "last_record_cut", "text", "oasis", "no_cell", "two_tops"])
def test_unreadable_file_fails(tmp_path, capsys, kind):
    path = bad_file(tmp_path, kind)
    report = run(capsys, path)
    assert str(path) in report.errors
    assert not report.results
    assert report.code == rules.UNREADABLE


def test_unreadable_file_among_good_ones_fails(tmp_path, capsys):
    good = case(tmp_path, beside(METAL1, 0.31, 0.23, 1.5), name="good")
    report = run(capsys, good, bad_file(tmp_path, "truncated"))
    assert report.rule("M1.e", good)["status"] == "PASS"
    assert report.code == rules.UNREADABLE


# COMMAND LINE

@pytest.mark.parametrize("gap, code", [(0.23, 0), (0.21, 1)])
def test_command_line_exit_code(tmp_path, gap, code):
    path = case(tmp_path, beside(METAL1, 0.31, gap, 1.5))
    process = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True,
                             text=True, timeout=60)
    assert process.returncode == code
    Report(process.returncode, process.stdout)


def test_command_line_without_arguments_fails():
    process = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True, timeout=60)
    assert process.returncode != 0


# KIT AGREEMENT
# The layer numbers and limits in the script must match the kit's own deck.

KIT_DRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"


@pytest.mark.skipif(not KIT_DRC.is_dir(), reason="IHP SG13G2 KLayout deck not found under $PDK_ROOT")
def test_layers_and_limits_match_kit():
    text = (KIT_DRC / "rule_decks" / "layers_def.drc").read_text()
    layers = {name: (int(layer), int(datatype)) for name, layer, datatype
              in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    expected = {"activ_drw": rules.ACTIV, "nsd_block": rules.NSD_BLOCK, "psd_drw": rules.PSD,
                "nwell_drw": rules.NWELL, "pwell_block": rules.PWELL_BLOCK, "digisub_drw": rules.DIGISUB,
                "ind_drw": rules.IND, "metal1_drw": rules.METAL1, "metal2_drw": rules.METAL2,
                "metal3_drw": rules.METAL3, "metal4_drw": rules.METAL4, "metal5_drw": rules.METAL5,
                "topmetal2_drw": rules.TOPMETAL2}
    for name, layer in expected.items():
        assert layers[name] == layer, name

    values = json.loads((KIT_DRC / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert values["LU_b"] == rules.TIE_REACH
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule in rules.WIDE_RULES:
        key = keys.get(rule.name) or "Mn_" + rule.name[-1]
        assert (values[key], values[key + "_w"], values[key + "_cr"]) == (rule.space, rule.width, rule.run), rule.name
