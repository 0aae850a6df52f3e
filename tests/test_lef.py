import copy
import importlib.util
import random
import re
import sys
import types
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "layout" / "lef.py"
CASES = ROOT / "tests" / "cases" / "lef"

spec = importlib.util.spec_from_file_location("lef", TOOL)
lef = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lef)

WIDTH, HEIGHT = 10, 8
S = 0.21  # Metal3 minimum spacing
LAYERS = ["Metal1", "Metal2", "Metal3", "TopMetal1"]


def signal(inner="N", rect=(4, 0, 4.5, 1)):
    return {"name": "VBG", "direction": "OUTPUT", "use": "SIGNAL", "layer": "Metal3",
            "rects": [(*rect, inner)]}


RING = {"name": "VDD", "direction": "INOUT", "use": "POWER", "layer": "TopMetal1",
        "rects": [(0, 6, 10, 8, None)]}


@pytest.fixture(scope="module")
def spacings():
    return lef.routing_spacings(lef.TECH_LEF)


# HELPERS

RECT = r"RECT (\S+) (\S+) (\S+) (\S+) ;"


def parse(text):
    """Size, pins and obstructions read back from the LEF text."""
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert size, "no SIZE"
    pins = {}
    for match in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        body = match[2]
        pins[match[1]] = {
            "direction": re.search(r"DIRECTION (\S+) ;", body)[1],
            "use": re.search(r"USE (\S+) ;", body)[1],
            "layer": re.search(r"LAYER (\S+) ;", body)[1],
            "rects": [tuple(map(float, values)) for values in re.findall(RECT, body)],
        }
    block = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    assert block, "no OBS"
    obs = {}
    layer = None
    for line in block[1].splitlines():
        match = re.fullmatch(r"    LAYER (\S+) ;", line)
        if match:
            layer = match[1]
            obs[layer] = []
            continue
        match = re.fullmatch(r"      " + RECT, line)
        assert match and layer, f"stray OBS line {line!r}"
        obs[layer].append(tuple(map(float, match.groups())))
    return (float(size[1]), float(size[2])), pins, obs


def box(rect):
    return db.Box(*(round(value * 1000) for value in rect[:4]))


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(box(rect))
    return result


def assert_obstruction(rects, keep_outs, width=WIDTH, height=HEIGHT):
    """OBS rectangles tile exactly the outline less the keep-outs."""
    outline = db.Region(box((0, 0, width, height)))
    covered = region(rects)
    holes = region(keep_outs)
    assert all(box(rect).area() > 0 for rect in rects)
    assert sum(box(rect).area() for rect in rects) == covered.area(), "OBS rectangles overlap"
    assert (covered - outline).is_empty(), "OBS outside the outline"
    assert (covered & holes).is_empty(), "OBS inside a keep-out"
    assert (outline - holes - covered).is_empty(), "free area left outside every keep-out"


def write(tmp_path, pins, spacings):
    text = lef.lef_text("brukaz", WIDTH, HEIGHT, pins, LAYERS, spacings)
    path = tmp_path / "brukaz.lef"
    path.write_text(text)
    return path


# TECH LEF

def test_spacings_from_tech_lef(spacings):
    assert spacings == {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
                        "TopMetal1": 1.64, "TopMetal2": 2.0}


def test_missing_tech_lef_fails(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read tech LEF"):
        lef.routing_spacings(tmp_path / "none.lef")


def test_routing_layer_without_spacing_fails():
    with pytest.raises(lef.LefError, match="no spacing found for routing layer Metal2"):
        lef.routing_spacings(CASES / "tech_no_spacing.lef")


def test_smaller_of_spacing_and_table_is_taken():
    assert lef.routing_spacings(CASES / "tech_two_spacings.lef") == {"Metal2": 0.21, "TopMetal2": 2.0}


def test_tech_lef_without_routing_layers_fails():
    with pytest.raises(lef.LefError, match="no routing layers"):
        lef.routing_spacings(CASES / "tech_cut_only.lef")


# KNOWN ANSWER
# VBG sits on the south edge and its wire leaves north, so the keep-out is grown
# west, east and (clipped away) south.

def test_known_answer(tmp_path, spacings):
    assert spacings["Metal3"] == S
    text = write(tmp_path, [signal("N"), RING], spacings).read_text()
    size, pins, obs = parse(text)

    assert re.search(r"^VERSION 5\.8 ;$", text, re.M)
    assert re.search(r"^  DATABASE MICRONS 1000 ;$", text, re.M)
    assert re.search(r"^MACRO brukaz\n  CLASS BLOCK ;$", text, re.M)
    assert re.search(r"^  ORIGIN 0 0 ;$", text, re.M)
    assert re.search(r"^END brukaz$", text, re.M)
    assert size == (10, 8)

    assert list(pins) == ["VBG", "VDD"]
    assert pins["VBG"] == {"direction": "OUTPUT", "use": "SIGNAL", "layer": "Metal3", "rects": [(4, 0, 4.5, 1)]}
    assert pins["VDD"] == {"direction": "INOUT", "use": "POWER", "layer": "TopMetal1", "rects": [(0, 6, 10, 8)]}

    assert list(obs) == LAYERS
    assert obs["Metal1"] == obs["Metal2"] == [(0, 0, 10, 8)]
    assert obs["TopMetal1"] == [(0, 0, 10, 4.36)]  # ring at y 6 less 1.64

    keep_out = (4 - S, 0, 4.5 + S, 1)
    assert sum(box(rect).area() for rect in obs["Metal3"]) == round((80 - (0.5 + 2 * S) * 1) * 1e6)
    assert_obstruction(obs["Metal3"], [keep_out])
    assert obs["Metal3"] == [(0, 0, 3.79, 1), (4.71, 0, 10, 1), (0, 1, 10, 8)]


def test_inner_side_changes_obstruction(spacings):
    north = parse(lef.lef_text("brukaz", WIDTH, HEIGHT, [signal("N")], ["Metal3"], spacings))[2]["Metal3"]
    south = parse(lef.lef_text("brukaz", WIDTH, HEIGHT, [signal("S")], ["Metal3"], spacings))[2]["Metal3"]
    assert north != south
    assert_obstruction(north, [(4 - S, 0, 4.5 + S, 1)])
    assert_obstruction(south, [(4 - S, 0, 4.5 + S, 1 + S)])
    assert sum(box(rect).area() for rect in south) == round((80 - (0.5 + 2 * S) * (1 + S)) * 1e6)


@pytest.mark.parametrize("inner, keep_out", [
    ("N", (3.79, 2.79, 4.71, 4)),
    ("S", (3.79, 3, 4.71, 4.21)),
    ("E", (3.79, 2.79, 4.5, 4.21)),
    ("W", (4, 2.79, 4.71, 4.21)),
    (None, (3.79, 2.79, 4.71, 4.21)),
])
def test_inner_side_of_interior_pin(spacings, inner, keep_out):
    text = lef.lef_text("brukaz", WIDTH, HEIGHT, [signal(inner, (4, 3, 4.5, 4))], ["Metal3"], spacings)
    rects = parse(text)[2]["Metal3"]
    assert_obstruction(rects, [keep_out])
    assert len(rects) == 4  # below, left, right, above


def test_klayout_reads_the_lef(tmp_path, spacings):
    path = write(tmp_path, [signal("N"), RING], spacings)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "brukaz"
    assert top.dbbox() == db.DBox(0, 0, 10, 8)
    shapes = {}
    for index in layout.layer_indexes():
        shapes[layout.get_info(index).name] = db.Region(top.shapes(index))
    assert (shapes["Metal3.PIN"] ^ region([(4, 0, 4.5, 1)])).is_empty()
    expected = region([(0, 0, 10, 8)]) - region([(4 - S, 0, 4.5 + S, 1)])
    assert (shapes["Metal3.OBS"] ^ expected).is_empty()
    assert (shapes["TopMetal1.OBS"] ^ region([(0, 0, 10, 4.36)])).is_empty()


def test_overlapping_keep_outs(spacings):
    wide = {"name": "IPTAT", "direction": "OUTPUT", "use": "SIGNAL", "layer": "Metal3",
            "rects": [(2, 2, 6, 3, None), (9.5, 0, 10, 0.5, "W")]}
    narrow = {"name": "VBG", "direction": "OUTPUT", "use": "SIGNAL", "layer": "Metal3",
              "rects": [(3, 3.3, 4, 4, None), (0, 7.5, 0.5, 8, "E")]}
    rects = parse(lef.lef_text("brukaz", WIDTH, HEIGHT, [wide, narrow], ["Metal3"], spacings))[2]["Metal3"]
    assert_obstruction(rects, [(1.79, 1.79, 6.21, 3.21), (9.5, 0, 10, 0.71), (2.79, 3.09, 4.21, 4.21),
                               (0, 7.29, 0.5, 8)])


def test_random_pins_tile_the_outline(spacings):
    generator = random.Random(7)
    grid = 0.005
    pins = []
    for index in range(12):
        x0 = generator.randrange(0, 1900) * grid
        y0 = generator.randrange(0, 1500) * grid
        x1 = min(x0 + generator.randrange(1, 200) * grid, WIDTH)
        y1 = min(y0 + generator.randrange(1, 200) * grid, HEIGHT)
        inner = generator.choice(["N", "S", "E", "W", None])
        pins.append({"name": f"P{index}", "direction": "INOUT", "use": "SIGNAL", "layer": "Metal2",
                     "rects": [(x0, y0, x1, y1, inner)]})
    obs = parse(lef.lef_text("brukaz", WIDTH, HEIGHT, pins, ["Metal2"], spacings))[2]["Metal2"]
    keep_outs = []
    for pin in pins:
        x0, y0, x1, y1, inner = pin["rects"][0]
        keep_outs.append((max(x0 - (inner != "W") * S, 0), max(y0 - (inner != "S") * S, 0),
                          min(x1 + (inner != "E") * S, WIDTH), min(y1 + (inner != "N") * S, HEIGHT)))
    assert_obstruction(obs, keep_outs)


# VALIDATION

def mutated(change):
    pins = copy.deepcopy([signal("N"), RING])
    layers = list(LAYERS)
    size = [WIDTH, HEIGHT]
    change(pins, layers, size)
    return pins, layers, size


def set_rect(rect):
    def change(pins, layers, size):
        pins[0]["rects"] = [rect]
    return change


def set_field(field, value):
    def change(pins, layers, size):
        pins[0][field] = value
    return change


def duplicate(pins, layers, size):
    pins[1]["name"] = "VBG"


def drop_direction(pins, layers, size):
    del pins[0]["direction"]


def unknown_layer(pins, layers, size):
    layers.append("nokit")


def undrawn_layer(pins, layers, size):
    layers.remove("Metal3")


def zero_width(pins, layers, size):
    size[0] = 0


def negative_height(pins, layers, size):
    size[1] = -8


def off_grid_width(pins, layers, size):
    size[0] = 10.002


@pytest.mark.parametrize("change, message", [
    (set_rect((9.8, 0, 10.2, 1, "N")), "outside the outline"),
    (set_rect((-0.5, 0, 0.5, 1, "N")), "outside the outline"),
    (set_rect((4, 7.5, 4.5, 8.5, "S")), "outside the outline"),
    (set_rect((4, 0, 4, 1, "N")), "degenerate"),
    (set_rect((4.5, 0, 4, 1, "N")), "degenerate"),
    (set_rect((4, 0, 4.5, 0, "N")), "degenerate"),
    (set_rect((4.003, 0, 4.5, 1, "N")), "off the 0.005 um grid"),
    (set_rect((4.0004, 0, 4.5, 1, "N")), "off the 0.005 um grid"),
    (set_rect((4, 0, 4.5, 1, "X")), "unknown inner side"),
    (set_rect((4, 0, 4.5, 1)), "is not \\(x0, y0, x1, y1, inner\\)"),
    (set_field("layer", "nokit"), "not a routing layer of the tech LEF"),
    (set_field("layer", "Via2"), "not a routing layer of the tech LEF"),
    (set_field("rects", []), "has no rectangles"),
    (set_field("direction", "OUT"), "unknown direction"),
    (set_field("use", "CLOCK"), "unknown use"),
    (set_field("name", "V BG"), "unusable name"),
    (duplicate, "listed twice"),
    (drop_direction, "lacks a field"),
    (unknown_layer, "'nokit' is not a routing layer"),
    (undrawn_layer, "missing from the macro's layer list"),
    (zero_width, "not positive"),
    (negative_height, "not positive"),
    (off_grid_width, "off the 0.005 um grid"),
])
def test_bad_input_raises(spacings, change, message):
    pins, layers, (width, height) = mutated(change)
    with pytest.raises(lef.LefError, match=message):
        lef.lef_text("brukaz", width, height, pins, layers, spacings)


# COMMAND LINE

def fake_macro(pins):
    module = types.ModuleType("macro")
    module.NAME = "brukaz"
    module.outline = lambda: (WIDTH, HEIGHT)
    module.pins = lambda: pins
    module.layers = lambda: LAYERS
    return module


@pytest.fixture
def isolated(monkeypatch):
    monkeypatch.setattr(sys, "path", list(sys.path))
    return monkeypatch


def test_main_writes_lef(tmp_path, capsys, isolated):
    isolated.setitem(sys.modules, "macro", fake_macro([signal("N"), RING]))
    out = tmp_path / "new" / "brukaz.lef"
    assert lef.main([str(out)]) == 0
    assert capsys.readouterr().out == f"{out}  brukaz 10 x 8 um  2 pins\n"
    size, pins, obs = parse(out.read_text())
    assert size == (10, 8)
    assert list(pins) == ["VBG", "VDD"]


def test_main_fails_on_bad_macro(tmp_path, capsys, isolated):
    isolated.setitem(sys.modules, "macro", fake_macro([signal("N", (9.8, 0, 10.2, 1))]))
    out = tmp_path / "brukaz.lef"
    assert lef.main([str(out)]) != 0
    assert "outside the outline" in capsys.readouterr().err
    assert not out.exists()


def test_main_fails_when_folder_cannot_be_made(tmp_path, capsys, isolated):
    isolated.setitem(sys.modules, "macro", fake_macro([signal("N"), RING]))
    (tmp_path / "file").write_text("")
    assert lef.main([str(tmp_path / "file" / "lef" / "brukaz.lef")]) != 0
    assert "cannot write" in capsys.readouterr().err


def test_main_fails_without_tech_lef(tmp_path, capsys, isolated):
    isolated.setitem(sys.modules, "macro", fake_macro([signal("N"), RING]))
    isolated.setattr(lef, "TECH_LEF", tmp_path / "none.lef")
    out = tmp_path / "brukaz.lef"
    assert lef.main([str(out)]) != 0
    assert "cannot read tech LEF" in capsys.readouterr().err
    assert not out.exists()
