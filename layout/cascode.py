#!/usr/bin/env python3
from pathlib import Path

import gdstk

import draw

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/gds/brukaz_cascode.gds"

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}

CONTACT = 0.16
VIA, VIA_PAD = 0.19, 0.29
FINGER_PITCH = 3.4  # 2.68 um of Activ a finger and 0.72 um between them
TAP = 0.6  # guard ring Activ width


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, x, y):
    half = VIA_PAD / 2
    rect(cell, METAL1, x - half, y - half, x + half, y + half)
    rect(cell, METAL2, x - half, y - half, x + half, y + half)
    rect(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def ring(cell, x0, y0, x1, y1, implant):
    """Tap ring whose Activ has the inner edge (x0, y0, x1, y1), with Metal1 and contacts all round."""
    outer = gdstk.rectangle((x0 - TAP, y0 - TAP), (x1 + TAP, y1 + TAP))
    inner = gdstk.rectangle((x0, y0), (x1, y1))
    for layer, grow in ((ACTIV, 0), (METAL1, 0), (implant, 0.03)):
        shape = gdstk.boolean(outer.copy(), inner.copy(), "not", layer=layer[0], datatype=layer[1])
        if grow:
            shape = gdstk.offset(shape, grow, join="miter", layer=layer[0], datatype=layer[1])
        cell.add(*shape)
    margin = (TAP - CONTACT) / 2
    draw.Drawing(cell).contacts(x0 - TAP + margin, y1 + margin, x1 + TAP - margin, y1 + TAP - margin)
    draw.Drawing(cell).contacts(x0 - TAP + margin, y0 - TAP + margin, x1 + TAP - margin, y0 - margin)
    draw.Drawing(cell).contacts(x0 - TAP + margin, y0 + 0.2, x0 - margin, y1 - 0.2)
    draw.Drawing(cell).contacts(x1 + margin, y0 + 0.2, x1 + TAP - margin, y1 - 0.2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def build():
    top = gdstk.Cell("brukaz_cascode")
    finger = draw.pcell("cascode_finger", "nmosHV", w="10u", l="2u", ng="1")
    follower = draw.pcell("cascode_follower", "pmosHV", w="2.4u", l="4u", ng="1")

    # CASCODE PAIR
    # Each cascode is two 10 um fingers placed A B B A, every finger with its
    # source on the left, so both see the same gradient and the same current direction.
    order = ["1", "2", "2", "1"]
    buses = {"C1": -1.2, "C2": -2.1, "T1": -3.0, "T2": -3.9}  # top edge of each Metal2 bus
    right = (len(order) - 1) * FINGER_PITCH + 2.68
    for i, side in enumerate(order):
        x = i * FINGER_PITCH
        top.add(gdstk.Reference(finger, (x, 0)))
        for net, strip in ((f"C{side}", x + 0.15), (f"T{side}", x + 2.53)):
            bottom = buses[net] - 0.5
            rect(top, METAL1, strip - VIA_PAD / 2, bottom, strip + VIA_PAD / 2, 0)
            via(top, strip, buses[net] - 0.25)

        # gate contacts above the Activ
        rect(top, POLY, x + 0.34, 10.0, x + 2.34, 10.62)
        draw.Drawing(top).contacts(x + 0.41, 10.34, x + 2.27, 10.50)
    rect(top, THICKOX, -0.27, -0.52, right + 0.27, 11.0)
    rect(top, METAL1, 0.34, 10.27, right - 0.34, 10.57)
    for net, y in buses.items():
        rect(top, METAL2, -3.5, y - 0.5, right, y)
        label(top, METAL2, net, -3.2, y - 0.25)

    # SUBSTRATE RING
    pair_box = (-1.2, -5.2, right + 1.2, 11.6)
    ring(top, *pair_box, PSD)
    label(top, METAL1, "VSS", right / 2, pair_box[3] + TAP / 2)

    # GATE FOLLOWER
    # PF sits in its own n-well, ringed by an n-tap that is its source (VCASC).
    fx, fy = right + 5.0, 6.0
    top.add(gdstk.Reference(follower, (fx, fy)))
    well_box = (fx - 1.4, fy - 1.4, fx + 4.68 + 1.4, fy + 2.4 + 2.0)
    ring(top, *well_box, NSD)
    # NWell and ThickGateOx reach 0.7 um past the tap, since an n-tap under thick oxide needs 0.62 um (NW.e1)
    edge = TAP + 0.7
    for layer in (NWELL, THICKOX):
        rect(top, layer, well_box[0] - edge, well_box[1] - edge, well_box[2] + edge, well_box[3] + edge)
    rect(top, METAL1, well_box[0] - 0.1, fy + 0.9, fx + 0.23, fy + 1.5)
    rect(top, POLY, fx + 0.34, fy + 2.4, fx + 4.34, fy + 3.02)
    draw.Drawing(top).contacts(fx + 1.0, fy + 2.74, fx + 3.68, fy + 2.90)
    rect(top, METAL1, fx + 0.93, fy + 2.67, fx + 3.75, fy + 2.97)

    # ROUTING
    # VCASC: gate bus to the n-tap ring on Metal2, over the substrate ring
    gate_via = right - 1.34
    via(top, gate_via, 10.42)
    via(top, well_box[0] - TAP / 2, 10.42)
    rect(top, METAL2, gate_via, 10.27, well_box[0] - TAP / 2, 10.57)
    label(top, METAL1, "VCASC", 1.34, 10.42)

    # VBG: follower gate out through the top of the well
    via(top, fx + 2.34, fy + 2.82)
    rect(top, METAL2, fx + 2.19, fy + 2.67, fx + 2.49, well_box[3] + TAP + 2.0)
    label(top, METAL2, "VBG", fx + 2.34, well_box[3] + TAP + 1.7)

    # VSS: follower drain to the substrate ring
    via(top, fx + 4.53, fy + 1.2)
    down = fy - 1.4 - TAP - 1.5
    rect(top, METAL2, fx + 4.38, down, fx + 4.68, fy + 1.2)
    rect(top, METAL2, pair_box[2] + TAP / 2, down, fx + 4.68, down + 0.3)
    via(top, pair_box[2] + TAP / 2, down + 0.15)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    return top


def picture(cell, path):
    """A small PNG of the drawn layers, for the documents."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    colours = {NWELL: "#c8e6c9", THICKOX: "none", ACTIV: "#66bb6a", PSD: "none", NSD: "none",
               POLY: "#e53935", CONT: "#212121", METAL1: "#1e88e5", VIA1: "#000000", METAL2: "#fb8c00"}
    figure, axes = plt.subplots(figsize=(6, 5), dpi=100)
    for layer, colour in colours.items():
        if colour == "none":
            continue
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none",
                                   alpha=0.5 if layer in (METAL1, METAL2) else 0.8))
    for text in cell.labels:
        axes.text(*text.origin, text.text, fontsize=7, ha="center", va="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    draw.main(build, picture)
