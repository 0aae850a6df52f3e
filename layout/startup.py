#!/usr/bin/env python3
import gdstk

import draw
from draw import CONT, GATPOLY, METAL, NSD, NWELL, THICKOX, TAP, VIA, VIA_SIZE, Drawing

STUB = 0.22         # Metal1 width of every pin stub
BUS = 0.3           # Metal2 bus width
BUS_PITCH = 0.64
DEVICE_GAP = 1.2    # Activ to Activ between neighbours in a row

# DEVICES
# name, kind, w, l, left net, gate net, right net. A left net of VDD or VSS
# runs up to the n-tap or the ring; every other pin drops into the channel.
PMOS = [
    ("xmei", 1, 0.5, "VDD", "EN", "ENB"),
    ("xmbi", 1, 0.5, "VDD", "ENB", "ENBUF"),
    ("xmk1", 1, 0.5, "VDD", "ENBUF", "D1"),
    ("xmk2", 1, 0.5, "VDD", "ENBUF", "D2"),
    ("xmsw", 2, 0.5, "OUT", "ENB", "GATE"),
    ("xmss", 4, 2, "VDD", "D1", "SNS"),
    ("xmg1", 1, 0.5, "VDD", "ENB", "GA"),
    ("xmg2", 1, 0.5, "GA", "SNS", "GS"),
]
NMOS = [
    ("xmen", 0.5, 0.5, "VSS", "EN", "ENB"),
    ("xmbn", 0.5, 0.5, "VSS", "ENB", "ENBUF"),
    ("xmk3", 0.5, 0.5, "VSS", "ENB", "GATE"),
    ("xmk4", 0.5, 0.5, "VSS", "ENB", "VBN"),
    ("xmk5", 0.5, 0.5, "VSS", "ENB", "VCASC"),
    ("xmsc", 0.5, 0.5, "VSS", "ENB", "SNS"),
    ("xmsl", 0.7, 5, "VSS", "VBN", "SNS"),
    ("xmg3", 0.5, 0.5, "VSS", "SNS", "GS"),
    ("xmg4", 0.5, 0.5, "VSS", "ENB", "GS"),
    ("xminj", 0.5, 20, "VSS", "GS", "D2"),
]
FLOOR = ("xmsf", 0.3, 80, "SNS", "EN", "VSS")

# CHANNEL
# Metal2 tracks from the bottom up. EN and SNS sit lowest, because the floor
# device below the channel reaches only those two.
TRACKS = ["EN", "SNS", "ENB", "ENBUF", "GS", "GA", "D1", "D2", "GATE", "OUT", "VBN", "VCASC"]
PORTS = ["EN", "D1", "D2", "OUT", "GATE", "VBN", "VCASC"]

# FLOORPLAN (ring inner edge at the origin)
FLOOR_Y = 1.0
TRACK_Y = 2.3
ROW_Y = TRACK_Y + (len(TRACKS) - 1) * BUS_PITCH + 1.1
WELL_X = 1.0
PMOS_X = WELL_X + 0.8
EDGE = -TAP


def device_cell(kind, w, l):
    name = f"startup_{kind}_{w:g}x{l:g}".replace(".", "p")
    return draw.pcell(name, "pmosHV" if kind == "p" else "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng="1")


def cut(drawing, x, y):
    """Via1 alone, where a Metal1 stub ends on a Metal2 bus that both cover it."""
    half = VIA_SIZE / 2
    drawing.rect(VIA[1], x - half, y - half, x + half, y + half)


def stub(drawing, x, y0, y1):
    drawing.rect(METAL[1], x - STUB / 2, min(y0, y1), x + STUB / 2, max(y0, y1))


def gate_pad(drawing, x, y_edge, down):
    """Poly tab with one contact beyond the Activ edge at y_edge; returns the contact's centre."""
    sign = -1 if down else 1
    drawing.rect(GATPOLY, x - 0.25, y_edge, x + 0.25, y_edge + sign * 0.62)
    centre = y_edge + sign * 0.42
    drawing.rect(CONT, x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
    return centre


def build():
    top = gdstk.Cell("brukaz_startup")
    drawing = Drawing(top)
    track = {net: TRACK_Y + i * BUS_PITCH for i, net in enumerate(TRACKS)}
    drops = {net: [] for net in TRACKS}
    subcells = {}

    def place(kind, w, l, x, y):
        key = (kind, w, l)
        if key not in subcells:
            subcells[key] = device_cell(kind, w, l)
        top.add(gdstk.Reference(subcells[key], (x, y)))
        return 0.34 + l / 2, l + 0.68

    # TOP ROW
    # PMOS in the n-well at the left, NMOS beside it. Gates are contacted below
    # the Activ and drop with the drains into the channel.
    ntap_y = ROW_Y + max(w for _, w, *_ in PMOS) + 0.8
    ring_top = ntap_y + TAP + 1.7
    up_stubs = []
    x = PMOS_X
    for row, kind in ((PMOS, "p"), (NMOS, "n")):
        for name, w, l, left, gate, right in row:
            gate_x, width = place(kind, w, l, x, ROW_Y)
            contact_y = gate_pad(drawing, x + gate_x, ROW_Y, down=True)
            stub(drawing, x + gate_x, contact_y + 0.13, track[gate] - 0.145)
            drops[gate].append(x + gate_x)
            stub(drawing, x + l + 0.53, ROW_Y + 0.2, track[right] - 0.145)
            drops[right].append(x + l + 0.53)
            if left in ("VDD", "VSS"):
                up_stubs.append((x + 0.15, ROW_Y + w - 0.2, ntap_y + 0.4 if left == "VDD" else ring_top + 0.3))
            else:
                stub(drawing, x + 0.15, ROW_Y + 0.2, track[left] - 0.145)
                drops[left].append(x + 0.15)
            x += width + DEVICE_GAP
        if kind == "p":
            well_right = x - DEVICE_GAP + 0.8
            x = well_right + 1.6
    for stub_x, y0, y1 in up_stubs:
        stub(drawing, stub_x, y0, y1)

    # N-WELL AND ITS TAP
    # NWell and ThickGateOx reach 0.7 um past the n-tap (NW.e1 asks 0.62 under thick oxide).
    drawing.tap(PMOS_X, ntap_y, well_right - 0.8, ntap_y + TAP, implant=NSD)
    drawing.rect(NWELL, WELL_X, ROW_Y - 0.75, well_right, ntap_y + TAP + 0.7)

    # FLOOR DEVICE
    # The 80 um gate sets the cell's width. Its drain rises into the channel at
    # the left end, clear of the top row, and its gate at the right end.
    name, w, l, left, gate, right = FLOOR
    floor_x = 1.0
    place("n", w, l, floor_x, FLOOR_Y)
    floor_gate = floor_x + l - 4.0
    contact_y = gate_pad(drawing, floor_gate, FLOOR_Y + w, down=False)
    stub(drawing, floor_gate, contact_y - 0.13, track[gate] + 0.145)
    drops[gate].append(floor_gate)
    stub(drawing, floor_x + 0.15, FLOOR_Y + 0.1, track[left] + 0.145)
    drops[left].append(floor_x + 0.15)
    ring_right = floor_x + l + 0.68 + 1.0
    stub(drawing, floor_x + l + 0.53, FLOOR_Y + w - 0.1, -0.3)

    # THICK OXIDE AND SUBSTRATE RING
    drawing.rect(THICKOX, 0.45, 0.45, ring_right - 0.45, ring_top - 0.45)
    drawing.ring(0, 0, ring_right, ring_top)

    # CHANNEL
    for net, xs in drops.items():
        y = track[net]
        for drop_x in xs:
            cut(drawing, drop_x, y)
        start = EDGE if net in PORTS else min(xs) - 0.3
        drawing.rect(METAL[2], start, y - BUS / 2, max(xs) + 0.3, y + BUS / 2)
        if net in PORTS:
            drawing.rect(METAL[2], EDGE, y - 0.2, EDGE + 0.4, y + 0.2)
            drawing.label(2, net, EDGE + 0.2, y)

    # SUPPLY PORTS
    # VDD leaves the n-tap on Metal2 over the ring, VSS comes up from the ring's left side.
    vdd_y = ntap_y + TAP / 2
    drawing.via(1, PMOS_X + 0.5, vdd_y)
    drawing.rect(METAL[2], EDGE, vdd_y - 0.2, PMOS_X + 0.5, vdd_y + 0.2)
    drawing.label(2, "VDD", EDGE + 0.2, vdd_y)
    vss_y = ROW_Y + 1.0
    cut(drawing, -TAP / 2, vss_y)
    drawing.rect(METAL[2], EDGE, vss_y - 0.2, -0.05, vss_y + 0.2)
    drawing.label(2, "VSS", EDGE + 0.2, vss_y)

    draw.write(top, *subcells.values())
    return top


if __name__ == "__main__":
    draw.main(build)
