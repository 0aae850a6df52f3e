#!/usr/bin/env python3
import gdstk

import draw
from draw import GATPOLY, METAL, NSD, NWELL, PSD, TAP, THICKOX, Drawing

STUB = 0.28         # Metal1 width of gate and drain stubs
BUS = 0.5           # Metal2 and Metal3 bus width
GATE_BUS = 0.4      # INP and INN, 0.3 apart

# INPUT PAIR
# Two rows of 10/5 fingers crossed as A B B A over B A A B, with a dummy at
# both ends of each row (A is xma1 on INP, B is xma2 on INN). Every finger has
# its source on the left, so both devices see the same current direction.
PAIR_W, PAIR_L = 10.0, 5.0
PAIR_ACTIV = PAIR_L + 0.68
PAIR_PITCH = PAIR_ACTIV + 1.0
ROWS = [("DABBAD", 0.0), ("DBAABD", 13.4)]
DRAIN = {"A": "MIR", "B": "OUT"}
GATE = {"A": "INP", "B": "INN"}

# Gate contacts face the channel between the rows. Row 1 drops its stubs left
# of the finger centre and row 2 right of it, so a column never carries both.
CHANNEL = (ROWS[0][1] + PAIR_W + ROWS[1][1]) / 2
GATE_Y = {"INP": CHANNEL - 0.35, "INN": CHANNEL + 0.35}
STUB_SHIFT = (-0.6, 0.6)

# Source and drain buses over row 1, mirrored about the channel for row 2
ROW_BUS = {"TAIL": 1.5, "MIR": 5.0, "OUT": 8.0}

# TAIL
# One 16/10 device of two fingers above row 2. Its drain strip sits on the
# pair's centre line, where the TAIL trunk joins both rows.
TAIL_W, TAIL_L = 16.0, 10.0
TAIL_FINGER = TAIL_W / 2
TAIL_GAP = 1.4

# MIRROR
# Six 2.5/20 fingers stacked as D A B B A D (A is xma3, B is xma4), left of
# the n-well, with their drains facing the MIR and OUT trunks.
MIRROR_W, MIRROR_L = 2.5, 20.0
MIRROR_ACTIV = MIRROR_L + 0.68
MIRROR_PITCH = 3.8
MIRROR_ORDER = "DABBAD"
MIRROR_RIGHT = -6.0           # right Activ edge of the column
TRUNK_X = {"MIR": -5.2, "OUT": -4.2}

# RINGS
WELL_MARGIN = 1.5             # pair and tail Activ to the n-tap's inner edge
WELL_REACH = 0.7              # NWell past the n-tap, NW.e1 asks 0.62 under thick oxide
GUARD_GAP = 1.2               # NWell to the guard ring's inner edge
MIRROR_MARGIN = 1.2           # mirror Activ to the guard ring's inner edge


def gate_tab(drawing, x0, x1, edge, up):
    """Poly tab beyond the Activ edge with a row of contacts and a Metal1 bar; returns the bar's centre."""
    sign = 1 if up else -1
    drawing.rect(GATPOLY, x0, edge, x1, edge + sign * 0.62)
    centre = edge + sign * 0.42
    drawing.contacts(x0 + 0.2, centre - 0.08, x1 - 0.2, centre + 0.08)
    drawing.rect(METAL[1], x0 + 0.13, centre - 0.15, x1 - 0.13, centre + 0.15)
    return centre


def stub(drawing, x0, y0, x1, y1):
    drawing.wire(1, x0, y0, x1, y1, STUB)


def build():
    top = gdstk.Cell("brukaz_amp")
    drawing = Drawing(top)
    pair_finger = draw.pcell("amp_pair_finger", "pmosHV", w=f"{PAIR_W:g}u", l=f"{PAIR_L:g}u", ng="1")
    mirror_finger = draw.pcell("amp_mirror_finger", "nmosHV", w=f"{MIRROR_W:g}u", l=f"{MIRROR_L:g}u", ng="1")
    tail = draw.pcell("amp_tail", "pmosHV", w=f"{TAIL_W:g}u", l=f"{TAIL_L:g}u", ng="2")

    pair_right = 5 * PAIR_PITCH + PAIR_ACTIV
    centre_x = pair_right / 2
    row_top = ROWS[1][1] + PAIR_W
    tail_x = centre_x - (TAIL_L + 0.53)
    tail_y = row_top + TAIL_GAP
    well_box = (-WELL_MARGIN, -WELL_MARGIN, pair_right + WELL_MARGIN, tail_y + TAIL_FINGER + WELL_MARGIN)
    well_outer = [value + sign * (TAP + WELL_REACH) for value, sign in zip(well_box, (-1, -1, 1, 1))]
    mirror_x = MIRROR_RIGHT - MIRROR_ACTIV
    mirror_height = 5 * MIRROR_PITCH + MIRROR_W
    mirror_y = CHANNEL - mirror_height / 2
    guard_box = (mirror_x - MIRROR_MARGIN, well_outer[1] - GUARD_GAP,
                 well_outer[2] + GUARD_GAP, well_outer[3] + GUARD_GAP)
    edge = (guard_box[0] - TAP, guard_box[1] - TAP, guard_box[2] + TAP, guard_box[3] + TAP)

    # INPUT PAIR
    drops = {"TAIL": [], "MIR": [], "OUT": []}
    for (order, y), shift in zip(ROWS, STUB_SHIFT):
        first = y == ROWS[0][1]
        bus_y = {net: (y + ROW_BUS[net] if first else y + PAIR_W - ROW_BUS[net]) for net in ROW_BUS}
        for i, side in enumerate(order):
            x = i * PAIR_PITCH
            top.add(gdstk.Reference(pair_finger, (x, y)))
            activ_edge = y + PAIR_W if first else y
            bar = gate_tab(drawing, x + 0.34, x + 0.34 + PAIR_L, activ_edge, up=first)
            if side == "D":
                # dummy: source, gate and drain joined on Metal1 and tied to the n-tap
                bar_edge = bar + 0.15 if first else bar - 0.15
                drawing.rect(METAL[1], x + 0.07, activ_edge, x + PAIR_ACTIV - 0.07, bar_edge)
                ring_x = well_box[0] if i == 0 else well_box[2]
                strip_x = x + 0.23 if i == 0 else x + PAIR_ACTIV - 0.23
                drawing.rect(METAL[1], ring_x, y + PAIR_W / 2 - 0.25, strip_x, y + PAIR_W / 2 + 0.25)
                continue
            stub_x = x + PAIR_ACTIV / 2 + shift
            net = GATE[side]
            stub(drawing, stub_x, bar, stub_x, GATE_Y[net])
            drawing.via(1, stub_x, GATE_Y[net])
            for net, strip_x in (("TAIL", x + 0.15), (DRAIN[side], x + PAIR_ACTIV - 0.15)):
                drawing.via(1, strip_x, bus_y[net])
                drops[net].append((strip_x, bus_y[net]))

    # Gate buses leave at the right edge, side by side over the same fingers
    for net, y in GATE_Y.items():
        start = min(i * PAIR_PITCH + PAIR_ACTIV / 2 + shift
                    for (order, _), shift in zip(ROWS, STUB_SHIFT)
                    for i, side in enumerate(order) if GATE.get(side) == net)
        drawing.rect(METAL[2], start - 0.2, y - GATE_BUS / 2, edge[2], y + GATE_BUS / 2)
        drawing.label(2, net, edge[2] - 0.2, y)

    # ROW BUSES
    # MIR and OUT run left over the dummy and the n-tap to their trunks; TAIL
    # stays over the row and meets the trunk on the centre line.
    trunk_ys = {}
    for net, points in drops.items():
        for y in sorted({point[1] for point in points}):
            xs = [point[0] for point in points if point[1] == y]
            left = TRUNK_X[net] - BUS / 2 if net in TRUNK_X else min(xs) - BUS / 2
            drawing.rect(METAL[2], left, y - BUS / 2, max(xs) + BUS / 2, y + BUS / 2)
            drawing.via(2, TRUNK_X[net] if net in TRUNK_X else centre_x, y)
            trunk_ys.setdefault(net, []).append(y)

    # TAIL
    top.add(gdstk.Reference(tail, (tail_x, tail_y)))
    tail_gate = gate_tab(drawing, tail_x + 0.34, tail_x + 0.34 + TAIL_L, tail_y + TAIL_FINGER, up=True)
    gate_tab(drawing, tail_x + 0.72 + TAIL_L, tail_x + 0.72 + 2 * TAIL_L, tail_y + TAIL_FINGER, up=True)
    drawing.rect(METAL[1], tail_x + 0.47, tail_gate - 0.15, tail_x + 2 * TAIL_L + 0.59, tail_gate + 0.15)
    tail_drain = tail_y + 1.0
    drawing.stack(1, 3, centre_x, tail_drain)
    drawing.rect(METAL[3], centre_x - BUS / 2, ROW_BUS["TAIL"] - BUS / 2, centre_x + BUS / 2, tail_drain + BUS / 2)

    # VDD: tail sources and both sides of the n-tap on one Metal2 bus, out at the right edge
    vdd_y = tail_y + TAIL_FINGER - 2.0
    for x in (tail_x + 0.15, tail_x + 2 * TAIL_L + 0.91, well_box[0] - TAP / 2, well_box[2] + TAP / 2):
        drawing.via(1, x, vdd_y)
    drawing.rect(METAL[2], well_box[0] - TAP / 2 - 0.2, vdd_y - BUS / 2, edge[2], vdd_y + BUS / 2)
    drawing.label(2, "VDD", edge[2] - 0.2, vdd_y)

    # VBP: tail gate bar up through both rings
    drawing.via(1, centre_x, tail_gate)
    drawing.rect(METAL[2], centre_x - 0.2, tail_gate - 0.2, centre_x + 0.2, edge[3])
    drawing.label(2, "VBP", centre_x, edge[3] - 0.2)

    # N-WELL AND ITS TAP
    drawing.ring(*well_box, implant=NSD)
    drawing.rect(NWELL, *well_outer)

    # MIRROR
    # Sources go left to the guard ring; drains and gates go right on Metal1
    # and climb to their trunk only there.
    for k, side in enumerate(MIRROR_ORDER):
        y = mirror_y + k * MIRROR_PITCH
        top.add(gdstk.Reference(mirror_finger, (mirror_x, y)))
        drawing.rect(METAL[1], guard_box[0], y + MIRROR_W / 2 - 0.25, mirror_x + 0.23, y + MIRROR_W / 2 + 0.25)
        bar = gate_tab(drawing, mirror_x + 0.34, mirror_x + 0.34 + MIRROR_L, y + MIRROR_W, up=True)
        if side == "D":
            drawing.rect(METAL[1], mirror_x + 0.07, y + MIRROR_W, mirror_x + MIRROR_ACTIV - 0.07, bar + 0.15)
            continue
        drain_x = mirror_x + MIRROR_ACTIV - 0.15
        for net, start, height in ((DRAIN[side], drain_x, y + MIRROR_W / 2), ("MIR", mirror_x + MIRROR_L, bar)):
            stub(drawing, start, height, TRUNK_X[net], height)
            drawing.stack(1, 3, TRUNK_X[net], height)
            trunk_ys[net].append(height)

    # The mirror's right end sits 20 um from both sides of the guard ring, so
    # a tie strip above the column closes LU.b.
    strip_y = mirror_y + mirror_height + 1.0
    drawing.tap(guard_box[0] - 0.05, strip_y, MIRROR_RIGHT, strip_y + TAP)

    # TRUNKS
    # MIR joins both rows and the mirror; OUT goes on down to the bottom edge.
    trunk_ys["OUT"].append(edge[1] + BUS / 2)
    for net, x in TRUNK_X.items():
        drawing.rect(METAL[3], x - BUS / 2, min(trunk_ys[net]) - BUS / 2, x + BUS / 2, max(trunk_ys[net]) + BUS / 2)
    drawing.label(3, "OUT", TRUNK_X["OUT"], edge[1] + 0.2)

    # GUARD RING AND THICK OXIDE
    drawing.ring(*guard_box, implant=PSD)
    drawing.rect(THICKOX, guard_box[0] + 0.45, guard_box[1] + 0.45, guard_box[2] - 0.45, guard_box[3] - 0.45)
    vss_y = CHANNEL
    drawing.via(1, guard_box[0] - TAP / 2, vss_y)
    drawing.rect(METAL[2], edge[0], vss_y - 0.2, guard_box[0] - TAP / 2, vss_y + 0.2)
    drawing.label(2, "VSS", edge[0] + 0.2, vss_y)

    draw.write(top, pair_finger, mirror_finger, tail)
    return top


if __name__ == "__main__":
    draw.main(build)
