#!/usr/bin/env python3
import math

import gdstk

import draw
from draw import GDS, METAL, PIN, TOPMETAL1, TOPVIA1, Drawing

NAME = "brukaz"
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)
TOP_PIN = {"TopMetal1": (126, 2), "TopMetal2": (134, 2)}

# OUTLINE AND SUPPLY RINGS
# The origin is the lower-left corner of the outline. VDD on TopMetal2 runs
# over VSS on TopMetal1 along the edge, so a chip's straps reach either ring
# from outside, and a substrate tie runs under both.
WIDTH, HEIGHT = 600.0, 297.5
VDD_RING = (0.0, 4.0)
VSS_RING = (0.0, 4.0)
TIE = 2.39          # inner edge of the tie's Activ

# PLACEMENT
# leaf: origin, rotation in degrees. The core keeps at least 12 um to the
# rings and to the PTAT block, because its emitter and base spines (E, E2, VB on
# Metal4) run down its left side and between its two arrays, and their Metal5
# bus runs along its lower edge. The PTAT block is turned so that its port edge
# faces the channel and its MIM plates lie at the far right, 85 um from the core.
# The curvature leaf stands right of it, its port edge on the channel as well.
PLACEMENT = {
    "brukaz_core": ((33.5, 111.0), 0),
    "brukaz_ptat": ((329.1, 79.1), 90),
    "brukaz_cascode": ((25.7, 20.8), 0),
    "brukaz_amp": ((85.7, 20.0), 0),
    "brukaz_startup": ((147.6, 15.8), 0),
    "brukaz_curv": ((404.0, 79.1), 0),
}

# CHANNEL
# Metal4 tracks between the core and the lower row. Every drop onto a track is
# a Metal3 or Metal5 column, so a column crosses the other tracks without
# touching them. T1 and T2, the amplifier's inputs, run side by side between D1
# and D2, which sit 0.15 V from them through RC; GATE, the loop's widest swing,
# runs at the far edge. C1 and EN, which reach the curvature leaf, run below
# it. Supplies cross the channel only on the top metals, in spurs.
TRACK = 0.4
TRACKS = {"VCASC": 75.0, "VBN": 74.0, "D1": 73.0, "T1": 72.0, "T2": 71.0, "D2": 70.0,
          "VBG": 69.0, "GATE": 68.0, "C1": 67.0, "EN": 66.0}
COLUMN = 0.3        # Metal3 column width
CORE_COLUMN = 0.8   # Metal5 column width under the core's bus pads

# SUPPLY BUSES
# VSS on TopMetal1 and VDD on TopMetal2 share one strip between the lower row
# and the channel, from ring to ring. Every leaf reaches them through one stack.
BUS = (60.0, 63.5)
SPUR = {"VSS": 1.64, "VDD": 2.0}

# DROPS
# net: (leaf, pin, column x, how the pin leaves its leaf)
#   down   the pin lies above the channel: a column down on the pin's own metal
#   up     a pin on a leaf's top edge: Metal2 to Metal3, and up
#   left   a Metal2 pin on a leaf's left edge: out to the column, then up
#   right  the same on a leaf's right edge
#   through  a Metal5 column of draw_direct crosses the track: a via onto it
# Lower pins of one edge reach further out, so no column crosses another's stub.
DROPS = {
    "VCASC": [("brukaz_cascode", "VCASC", 39.7, "up"), ("brukaz_startup", "VCASC", 140.0, "left"),
              ("brukaz_ptat", "VCASC", None, "down")],
    "VBN": [("brukaz_startup", "VBN", 139.0, "left"), ("brukaz_ptat", "VBN", None, "down")],
    "D1": [("brukaz_startup", "D1", 135.0, "left"), ("brukaz_core", "D1", None, "down"),
           ("brukaz_ptat", "D1", None, "down")],
    "T1": [("brukaz_cascode", "T1", 17.8, "left"), ("brukaz_amp", "INP", 133.0, "right"),
           ("brukaz_core", "T1", None, "down"), ("brukaz_ptat", "T1", None, "down")],
    "T2": [("brukaz_cascode", "T2", 16.2, "left"), ("brukaz_amp", "INN", 132.0, "right"),
           ("brukaz_core", "T2", None, "down"), ("brukaz_ptat", "T2", None, "down"),
           ("brukaz_curv", "T2", None, "down")],
    "D2": [("brukaz_amp", "VBP", None, "up"), ("brukaz_startup", "D2", 136.0, "left"),
           ("brukaz_core", "D2", None, "down"), ("brukaz_ptat", "D2", None, "down"),
           ("brukaz_curv", "D2", None, "down")],
    "VBG": [("brukaz_cascode", "VBG", None, "up"), ("brukaz_core", "VBG", None, "down"),
            ("brukaz_ptat", "VBG", None, "down"), ("brukaz_curv", "VBG", None, "down")],
    "GATE": [("brukaz_startup", "GATE", 137.0, "left"), ("brukaz_ptat", "OUT", None, "down")],
    "C1": [("brukaz_core", "C1", None, "through"), ("brukaz_curv", "C1", None, "down")],
    "EN": [("brukaz_startup", "EN", 134.0, "left"), ("brukaz_curv", "EN", None, "down")],
}

# SUPPLY STACKS
# (leaf, pin, net, stack x, y offset, how the pin reaches it)
STACKS = [
    ("brukaz_cascode", "VSS", "VSS", None, -0.09, "ring"),
    ("brukaz_amp", "VSS", "VSS", 55.2, 0.0, "left"),
    ("brukaz_amp", "VDD", "VDD", 131.0, 0.0, "right"),
    ("brukaz_startup", "VSS", "VSS", 141.5, 0.0, "left"),
    ("brukaz_startup", "VDD", "VDD", 145.3, 0.0, "left"),
    ("brukaz_core", "VSS", "VSS", None, 0.0, "bus end"),
    ("brukaz_ptat", "VSS", "VSS", None, 2.0, "pin"),
    ("brukaz_ptat", "VDD", "VDD", None, 10.0, "pin"),
    ("brukaz_curv", "VSS", "VSS", None, 0.0, "pin"),
    ("brukaz_curv", "VDD", "VDD", None, 0.0, "pin"),
]

# PORTS
# Signal ports leave on Metal3 at the lower edge; the supplies are the rings.
# name, direction, column source (leaf, pin) or x
PORTS = [
    ("VDD", "INOUT", None),
    ("VSS", "INOUT", None),
    ("EN", "INPUT", ("brukaz_startup", "EN")),
    ("TRIM5", "INPUT", ("brukaz_ptat", "TRIM5")),
    ("TRIM4", "INPUT", ("brukaz_ptat", "TRIM4")),
    ("TRIM3", "INPUT", ("brukaz_ptat", "TRIM3")),
    ("TRIM2", "INPUT", ("brukaz_ptat", "TRIM2")),
    ("TRIM1", "INPUT", ("brukaz_ptat", "TRIM1")),
    ("TRIM0", "INPUT", ("brukaz_ptat", "TRIM0")),
    ("VBG", "OUTPUT", ("brukaz_ptat", "VBG")),
    ("IPTAT", "OUTPUT", ("brukaz_ptat", "IPTAT")),
]
EN_COLUMN = 134.0
PORT_PIN = 1.0      # length of a signal pin from the edge


# LEAVES

def leaf_cells():
    """The leaves' top cells. A kit cell that two leaves hold (npn13G2 in the core
    and the curvature leaf) is kept once, because a GDS holds one cell for each name."""
    cells, known = {}, {}
    for leaf in PLACEMENT:
        cells[leaf] = gdstk.read_gds(str(GDS / f"{leaf}.gds")).top_level()[0]
        share(cells[leaf], known)
    return cells


def share(cell, known):
    for reference in cell.references:
        first = known.setdefault(reference.cell.name, reference.cell)
        if first is reference.cell:
            share(reference.cell, known)
        else:
            reference.cell = first


def leaf_pins(cells):
    """Every port label of every leaf, in macro coordinates: {leaf: {name: (x, y, level)}}."""
    levels = {number: level for level, (number, _) in METAL.items()}
    found = {}
    for leaf, ((ox, oy), rotation) in PLACEMENT.items():
        cell = cells[leaf]
        angle = math.radians(rotation)
        pins = {}
        for label in cell.labels:
            if label.layer not in levels or label.texttype not in (2, 25):
                continue
            x, y = label.origin
            pins[label.text] = (round(ox + x * math.cos(angle) - y * math.sin(angle), 3),
                                round(oy + x * math.sin(angle) + y * math.cos(angle), 3),
                                levels[label.layer])
        found[leaf] = pins
    return found


# SHAPES

def ring_rects(band):
    """The four sides of a ring band (distances from the edge), without overlap."""
    outer, inner = band
    return [(outer, outer, WIDTH - outer, inner), (outer, HEIGHT - inner, WIDTH - outer, HEIGHT - outer),
            (outer, inner, inner, HEIGHT - inner), (WIDTH - inner, inner, WIDTH - outer, HEIGHT - inner)]


def port_column(name, pin, pins):
    """Centre and width of a signal port's Metal3 column at the lower edge."""
    leaf, label = pin
    x = EN_COLUMN if name == "EN" else pins[leaf][label][0]
    return x, (0.4 if label == "VBG" else COLUMN)


def column(drawing, level, x, y0, y1, width=COLUMN):
    drawing.rect(METAL[level], x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


def stub(drawing, x0, x1, y, width):
    """Metal2 from a leaf's edge pin out to a column."""
    drawing.rect(METAL[2], min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def supply_stack(drawing, net, lower, x, y):
    """Vias from `lower` up to the net's top metal, with a pad on each level."""
    drawing.stack(lower, 5, x, y)
    drawing.rect(METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    drawing.rect(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    drawing.rect(TOPMETAL1, x - 0.95, y - 0.95, x + 0.95, y + 0.95)
    if net == "VDD":
        drawing.rect(TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
        drawing.rect(TOPMETAL2, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def spur(drawing, net, x, y):
    """Vertical top-metal line from a stack at y to the supply bus."""
    layer = TOPMETAL2 if net == "VDD" else TOPMETAL1
    half = SPUR[net] / 2
    drawing.rect(layer, x - half, min(y, BUS[0]) - half, x + half, max(y, BUS[1]))


# DRAWING

def draw_rings(drawing):
    for layer, band in ((TOPMETAL2, VDD_RING), (TOPMETAL1, VSS_RING)):
        for rect in ring_rects(band):
            drawing.rect(layer, *rect)
    drawing.ring(TIE, TIE, WIDTH - TIE, HEIGHT - TIE)

    # tie stacks, clear of the ports' columns at the lower edge
    middle = TIE - draw.TAP / 2
    for x in range(40, int(WIDTH) - 20, 40):
        for y in (middle, HEIGHT - middle):
            supply_stack(drawing, "VSS", 1, float(x), y)
    for y in range(40, int(HEIGHT) - 20, 40):
        for x in (middle, WIDTH - middle):
            supply_stack(drawing, "VSS", 1, x, float(y))

    drawing.rect(TOPMETAL1, VSS_RING[0], BUS[0], WIDTH - VSS_RING[0], BUS[1])
    drawing.rect(TOPMETAL2, VDD_RING[0], BUS[0], WIDTH - VDD_RING[0], BUS[1])


def draw_channel(drawing, pins):
    for net, drops in DROPS.items():
        track = TRACKS[net]
        xs = []
        for leaf, name, x_column, how in drops:
            x, y, level = pins[leaf][name]
            if how == "down":
                width = CORE_COLUMN if level == 5 else (0.4 if name in ("VBG", "OUT") else COLUMN)
                column(drawing, level, x, y, track, width)
                if level == 5:
                    drawing.via(4, x, track)
                else:
                    drawing.via(3, x, track)
                xs.append(x)
            elif how == "through":
                drawing.via(4, x, track)
                xs.append(x)
            elif how == "up":
                # a given column sits on the leaf's own Metal2 at the pin's height
                x_column = x if x_column is None else x_column
                drawing.via(2, x_column, y)
                column(drawing, 3, x_column, y, track)
                drawing.via(3, x_column, track)
                xs.append(x_column)
            else:
                stub(drawing, x, x_column, y, 0.3)
                drawing.via(2, x_column, y)
                column(drawing, 3, x_column, y, track)
                drawing.via(3, x_column, track)
                xs.append(x_column)
        drawing.rect(METAL[4], min(xs) - 0.2, track - TRACK / 2, max(xs) + 0.2, track + TRACK / 2)


def draw_direct(drawing, pins):
    # C1 AND C2
    # Straight down from the core's collector bars to the cascodes. C1's bar sits
    # above C2's, so C1 leaves on its Metal4 spine and climbs to Metal5 below C2's bar.
    x, y, _ = pins["brukaz_core"]["C1"]
    _, y_cascode, _ = pins["brukaz_cascode"]["C1"]
    turn = y - 2.7
    column(drawing, 4, x, y, turn, CORE_COLUMN)
    drawing.via(4, x, turn)
    column(drawing, 5, x, turn, y_cascode, CORE_COLUMN)
    drawing.stack(2, 5, x, y_cascode)
    stub(drawing, pins["brukaz_cascode"]["C1"][0], x, y_cascode, 0.5)

    x, y, _ = pins["brukaz_core"]["C2"]
    _, y_cascode, _ = pins["brukaz_cascode"]["C2"]
    column(drawing, 5, x, y, y_cascode, CORE_COLUMN)
    drawing.stack(2, 5, x, y_cascode)
    stub(drawing, pins["brukaz_cascode"]["C2"][0], x, y_cascode, 0.5)

    # OUT
    # From the amplifier's lower edge, under it on Metal2, and up to the start-up's pin.
    x, y, _ = pins["brukaz_amp"]["OUT"]
    x_start, y_start, _ = pins["brukaz_startup"]["OUT"]
    x_column, under = 138.0, y - 2.7
    drawing.rect(METAL[3], x - 0.25, under - 0.2, x + 0.25, y)
    drawing.via(2, x, under)
    stub(drawing, x, x_column, under, 0.3)
    drawing.via(2, x_column, under)
    column(drawing, 3, x_column, under, y_start)
    drawing.via(2, x_column, y_start)
    stub(drawing, x_start, x_column, y_start, 0.3)


def draw_supplies(drawing, pins):
    for leaf, name, net, x_stack, offset, how in STACKS:
        x, y, level = pins[leaf][name]
        y += offset
        if how in ("left", "right"):
            stub(drawing, x, x_stack, y, 0.4)
            supply_stack(drawing, net, 2, x_stack, y)
            spur(drawing, net, x_stack, y)
        elif how == "ring":
            supply_stack(drawing, net, 1, x, y)
            spur(drawing, net, x, y)
        elif how == "bus end":
            # the core's VSS bar ends beside its resistor ring; TopVia1 lands there
            x_end = x + 159.99
            drawing.rect(TOPVIA1, x_end - 0.21, y - 0.21, x_end + 0.21, y + 0.21)
            drawing.rect(TOPMETAL1, x_end - 0.82, y - 0.82, x_end + 0.82, y + 0.82)
            spur(drawing, net, x_end, y)
        else:
            supply_stack(drawing, net, level, x, y)
            spur(drawing, net, x, y)


def draw_ports(drawing, pins):
    for name, _, source in PORTS:
        if source is None:
            continue
        leaf, pin = source
        x_pin, y, _ = pins[leaf][pin]
        x, width = port_column(name, source, pins)
        if x != x_pin:
            stub(drawing, x_pin, x, y, 0.3)
            drawing.via(2, x, y)
        drawing.rect(METAL[3], x - width / 2, 0.0, x + width / 2, y)
        drawing.rect(PIN[3], x - width / 2, 0.0, x + width / 2, PORT_PIN)
        drawing.cell.add(gdstk.Label(name, (x, PORT_PIN / 2), layer=PIN[3][0], texttype=PIN[3][1]))

    for name, layer, (outer, inner) in (("VDD", "TopMetal2", VDD_RING), ("VSS", "TopMetal1", VSS_RING)):
        pin = TOP_PIN[layer]
        for rect in ring_rects((outer, inner)):
            drawing.rect(pin, *rect)
        drawing.cell.add(gdstk.Label(name, ((outer + inner) / 2, HEIGHT / 2), layer=pin[0], texttype=pin[1]))


def build():
    top = gdstk.Cell(NAME)
    drawing = Drawing(top)
    cells = leaf_cells()
    for leaf, (origin, rotation) in PLACEMENT.items():
        top.add(gdstk.Reference(cells[leaf], origin, rotation=math.radians(rotation)))

    pins = leaf_pins(cells)
    draw_rings(drawing)
    draw_channel(drawing, pins)
    draw_direct(drawing, pins)
    draw_supplies(drawing, pins)
    draw_ports(drawing, pins)
    draw.write(top, *cells.values())
    return top


# PICTURE

def picture(cell, path):
    """Leaf outlines and the macro's own wiring, rings and ports."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Rectangle

    colours = {METAL[2]: "#9370db", METAL[3]: "#20b2aa", METAL[4]: "#daa520", METAL[5]: "#808080",
               TOPMETAL1: "#4169e1", TOPMETAL2: "#b22222"}
    figure, axes = plt.subplots(figsize=(6.4, 5.2), dpi=100)
    for (layer, datatype), colour in colours.items():
        polygons = [p.points for p in cell.polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.5))
    for reference in cell.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor="0.2", linewidth=0.8))
        axes.text((x0 + x1) / 2, (y0 + y1) / 2, reference.cell.name.replace("brukaz_", ""),
                  fontsize=8, ha="center", va="center")
    for text in cell.labels:
        if text.text in ("VDD", "VSS"):
            continue
        axes.text(text.origin[0], -6, text.text, fontsize=5, rotation=90, ha="center", va="top")
    axes.set_xlim(-5, WIDTH + 5)
    axes.set_ylim(-30, HEIGHT + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{NAME}, {WIDTH:.1f} x {HEIGHT:.1f} um: VDD ring TopMetal2, VSS ring TopMetal1",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# VIEWS FOR THE LEF

def outline():
    return WIDTH, HEIGHT


def layers():
    return ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def pins():
    """Ports in the subcircuit's order, with their shapes, from the same list as the drawing."""
    found = leaf_pins(leaf_cells())
    result = []
    for name, direction, source in PORTS:
        if source is None:
            layer, band = ("TopMetal2", VDD_RING) if name == "VDD" else ("TopMetal1", VSS_RING)
            rects = [(*rect, None) for rect in ring_rects(band)]
            result.append({"name": name, "direction": direction, "use": "POWER" if name == "VDD" else "GROUND",
                           "layer": layer, "rects": rects})
            continue
        x, width = port_column(name, source, found)
        half = width / 2
        result.append({"name": name, "direction": direction, "use": "SIGNAL", "layer": "Metal3",
                       "rects": [(round(x - half, 3), 0.0, round(x + half, 3), PORT_PIN, "N")]})
    return result


if __name__ == "__main__":
    draw.main(build, picture)
