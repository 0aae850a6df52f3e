#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PROJECT = HERE.parent
TECH_LEF = Path(os.path.expandvars("$PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
OUTPUT = PROJECT / "build/lef/brukaz.lef"

DBU = 1000  # database units per um, as in the tech LEF
GRID = 5  # dbu, MANUFACTURINGGRID 0.005
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")
INNER_SIDES = ("N", "S", "E", "W", None)
NAME = re.compile(r"[A-Za-z_][\w\[\]]*")


class LefError(Exception):
    pass


# TECH LEF

def routing_spacings(path=TECH_LEF):
    """Minimum spacing in um of every ROUTING layer of the tech LEF.

    Metal1 to Metal5 state it only as the first entry of their SPACINGTABLE
    (width 0, parallel run 0), the top metals as a plain SPACING.
    """
    if "$PDK_ROOT" in str(path):
        raise LefError("$PDK_ROOT is not set, so the tech LEF cannot be found")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefError(f"cannot read tech LEF {path}: {error.strerror}") from None
    text = re.sub(r"#.*", "", text)

    spacings = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.groups()
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        found = [float(value) for value in re.findall(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M)]
        table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH[\d.\s]+?WIDTH\s+[\d.]+\s+([\d.]+)", body)
        if table:
            found.append(float(table.group(1)))
        if not found:
            raise LefError(f"tech LEF {path}: no spacing found for routing layer {name}")
        spacings[name] = min(found)
    if not spacings:
        raise LefError(f"tech LEF {path}: no routing layers found")
    return spacings


# CHECKS

def to_grid(value, what):
    """um to dbu, refusing anything off the manufacturing grid."""
    try:
        exact = float(value) * DBU
    except (TypeError, ValueError):
        raise LefError(f"{what} {value!r} is not a number") from None
    units = round(exact)
    if abs(exact - units) > 1e-6 or units % GRID:
        raise LefError(f"{what} {value} is off the {GRID / DBU} um grid")
    return units


def checked_pins(pins, width, height, spacings, layers):
    result = []
    seen = set()
    for index, pin in enumerate(pins):
        try:
            name, direction, use = pin["name"], pin["direction"], pin["use"]
            layer, rects = pin["layer"], pin["rects"]
        except (KeyError, TypeError) as error:
            raise LefError(f"pin {index} lacks a field: {error}") from None
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise LefError(f"pin {index} has an unusable name {name!r}")
        if name in seen:
            raise LefError(f"pin {name} is listed twice")
        seen.add(name)
        if direction not in DIRECTIONS:
            raise LefError(f"pin {name}: unknown direction {direction!r}")
        if use not in USES:
            raise LefError(f"pin {name}: unknown use {use!r}")
        if layer not in spacings:
            raise LefError(f"pin {name}: {layer!r} is not a routing layer of the tech LEF")
        if layer not in layers:
            raise LefError(f"pin {name}: {layer} is missing from the macro's layer list")
        if not rects:
            raise LefError(f"pin {name} has no rectangles")

        boxes = []
        for rect in rects:
            if len(rect) != 5:
                raise LefError(f"pin {name}: rectangle {rect!r} is not (x0, y0, x1, y1, inner)")
            *corners, inner = rect
            if inner not in INNER_SIDES:
                raise LefError(f"pin {name}: unknown inner side {inner!r}")
            x0, y0, x1, y1 = (to_grid(value, f"pin {name} coordinate") for value in corners)
            if x0 >= x1 or y0 >= y1:
                raise LefError(f"pin {name}: degenerate rectangle {tuple(corners)}")
            if x0 < 0 or y0 < 0 or x1 > width or y1 > height:
                raise LefError(f"pin {name}: rectangle {tuple(corners)} lies outside the outline")
            boxes.append((x0, y0, x1, y1, inner))
        result.append(dict(name=name, direction=direction, use=use, layer=layer, rects=boxes))
    return result


# OBSTRUCTION

def keep_out(rect, spacing, width, height):
    """Pin rectangle grown by the spacing on every side but its inner one, clipped to the outline."""
    x0, y0, x1, y1, inner = rect
    west = 0 if inner == "W" else spacing
    east = 0 if inner == "E" else spacing
    south = 0 if inner == "S" else spacing
    north = 0 if inner == "N" else spacing
    return (max(x0 - west, 0), max(y0 - south, 0), min(x1 + east, width), min(y1 + north, height))


def free_intervals(start, end, blocked):
    free = []
    for low, high in sorted(blocked):
        if low > start:
            free.append((start, low))
        start = max(start, high)
    if start < end:
        free.append((start, end))
    return free


def obstruction(width, height, holes):
    """Outline less the holes, as non-overlapping rectangles.

    Cut at every y edge of a hole, take the free x intervals of each slab, and
    join a slab to the one below when both have the same intervals.
    """
    edges = sorted({0, height, *(y for hole in holes for y in (hole[1], hole[3]))})
    bands = []
    for bottom, top in zip(edges, edges[1:]):
        blocked = [(x0, x1) for x0, y0, x1, y1 in holes if y0 <= bottom and y1 >= top]
        free = free_intervals(0, width, blocked)
        if bands and bands[-1][1] == bottom and bands[-1][2] == free:
            bands[-1][1] = top
        else:
            bands.append([bottom, top, free])
    return [(x0, bottom, x1, top) for bottom, top, free in bands for x0, x1 in free]


# LEF TEXT

def number(units):
    return f"{units / DBU:.3f}".rstrip("0").rstrip(".")


def rect_line(box, indent):
    return f"{indent}RECT {' '.join(number(value) for value in box[:4])} ;"


def lef_text(name, width, height, pins, layers, spacings):
    """LEF of a hard macro; width and height in um, pins and layers as layout/macro.py gives them."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LefError(f"unusable macro name {name!r}")
    width = to_grid(width, "macro width")
    height = to_grid(height, "macro height")
    if width <= 0 or height <= 0:
        raise LefError(f"macro size {number(width)} x {number(height)} um is not positive")
    layers = list(dict.fromkeys(layers))
    for layer in layers:
        if layer not in spacings:
            raise LefError(f"layer {layer!r} is not a routing layer of the tech LEF")
    pins = checked_pins(pins, width, height, spacings, layers)

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {DBU} ;",
        "END UNITS",
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
    ]

    # PINS
    for pin in pins:
        lines += [
            f"  PIN {pin['name']}",
            f"    DIRECTION {pin['direction']} ;",
            f"    USE {pin['use']} ;",
            "    PORT",
            f"      LAYER {pin['layer']} ;",
            *(rect_line(box, "        ") for box in pin["rects"]),
            "    END",
            f"  END {pin['name']}",
        ]

    # OBSTRUCTIONS
    lines.append("  OBS")
    for layer in layers:
        spacing = to_grid(spacings[layer], f"{layer} spacing")
        holes = [keep_out(box, spacing, width, height)
                 for pin in pins if pin["layer"] == layer for box in pin["rects"]]
        boxes = obstruction(width, height, holes)
        if boxes:
            lines.append(f"    LAYER {layer} ;")
            lines += [rect_line(box, "      ") for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# COMMAND LINE

def load_macro():
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))
    import macro
    return macro


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF of the brukaz hard macro.")
    parser.add_argument("out", nargs="?", default=str(OUTPUT), help="LEF file to write")
    arguments = parser.parse_args(argv)

    try:
        macro = load_macro()
        width, height = macro.outline()
        pins = macro.pins()
        text = lef_text(macro.NAME, width, height, pins, macro.layers(), routing_spacings(TECH_LEF))
        path = Path(arguments.out)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"lef: cannot import the macro description: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lef: cannot write {arguments.out}: {error}", file=sys.stderr)
        return 1

    print(f"{path}  {macro.NAME} {number(to_grid(width, 'width'))} x {number(to_grid(height, 'height'))} um"
          f"  {len(pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
