#!/usr/bin/env python3
import math

import gdstk

import draw
from draw import CONT, GATPOLY, METAL, NSD, NWELL, THICKOX, TOPMETAL1, TOPVIA1, VIA, VIA_SIZE, Drawing

STUB = 0.22         # Metal1 and Metal2 width of every pin stub
END = 0.145         # stub end past a via's centre (0.05 endcap)
TRACK = 0.3         # Metal3 channel track
TRACK_PITCH = 0.64
SPINE = 0.8

# PMOS ROW
# Every finger is 10 um long with its source on the left. Each pair of fingers
# mirrors about the row's centre, so P1, P2 and the copies share one centroid.
# name: width, gate, drain (a dummy has every pin on VDD)
FINGERS = {"dummy": (10, None, None), "xmp1": (10, "D1", "D1"), "xmp2": (10, "D2", "D2"),
           "xmbt": (10, "D2", "VBN"), "xmbi": (10, "D2", "IPTAT"), "xmbc": (4, "D2", "VCASC"),
           "xmbs": (1.85, "D2", "VSN")}
PMOS_ROW = ["dummy", "xmp1", "xmp2", "xmbt", "xmbi", "xmbc", "xmbs", "xmbi", "xmbt", "xmp2", "xmp1", "dummy"]
FINGER_PITCH = 11.68
XMSP = ("T2", "TRIM5", "TSUM")  # left strip, gate, right strip; at the well's left end

# TRIM SWITCHES
SWITCHES = [("TS0", "TRIM0", "TSUM"), ("TS1", "TRIM1", "TSUM"), ("TS2", "TRIM2", "TSUM"),
            ("TS3", "TRIM3", "TSUM"), ("TS4", "TRIM4", "TSUM"), ("TSUM", "TRIM5", "T1")]
SWITCH_PITCH = 2.38

# SINK ROW
# 91 units turned so their gates run up. The 31 switched units (a digit gives
# the bit) sit nearest the switches, in a pattern centred on bit 0, and the 60
# master units follow. Short bit lines matter more than a shared centroid here:
# every bit line swings by 2 V when its switch closes, and that charge is drawn
# from T1 or T2 while the trim bench reads the next code.
BITS = "4342434143424340434243414342434"
SINK_PITCH = 1.7
GATE_CONTACTS = range(36, 91, 10)  # gaps right of these units hold the gate contacts

# CHANNEL
# Metal3 tracks from the top down. The PMOS row drops no lower than VSN and the
# sinks rise no higher, so their Metal2 stubs never meet; the switches sit left of both.
# The bit lines and VSN are wider apart with a VSS shield between each pair. An
# open bit's line floats and discharges through its sinks, and unshielded it
# would couple that ramp into the closed bits, which sit on T1 or T2.
TRACKS = ["D1", "D2", "VBN", "VCASC", "IPTAT", "T1", "T2", "TSUM", "TRIM5", "TRIM4", "TRIM3",
          "TRIM2", "TRIM1", "TRIM0"]
BIT_TRACKS = ["VSN", "TS4", "TS3", "TS2", "TS1", "TS0"]
BIT_PITCH = 2.0
PORTS = [net for net in TRACKS if net != "TSUM"]

# FLOORPLAN (sink Activ bottom at y = 0, port edge at x = 0)
Y_PMOS = 45.6       # Activ bottom of the PMOS row and the switches
UPPER_VIA = Y_PMOS - 1.3
SINK_VIA = 21.3
SWITCH_X = 4.2
PMOS_X = 21.3       # xmsp
SINK_X = 27.24      # left dummy sink; puts xmbs's drop to VSN midway between two master units
LEFT_RING = 3.0     # inner left edge of the switch ring and the lower ring
LOWER_TOP = -2.36   # lower ring's inner top, its tap abutting the sink ring's
LOWER_BOTTOM = -15.7
MO_X, MO_Y = 4.2, -13.6
DIODE_X, DIODE_Y = 10.0, -8.1
RZ_X, RZ_Y = 65.0, -8.0
VBN_RISER = 20.0
MIM_X, MIM_TOP = 3.6, -17.8
MIM_GAP = 2.0


def cut(drawing, level, x, y):
    half = VIA_SIZE / 2
    drawing.rect(VIA[level], x - half, y - half, x + half, y + half)


def stub(drawing, level, x, y0, y1):
    drawing.rect(METAL[level], x - STUB / 2, min(y0, y1), x + STUB / 2, max(y0, y1))


def gate_tab(drawing, x0, x1, y_edge):
    """Poly tab below the gates between x0 and x1, contacted under Metal1; returns the Metal1 centre."""
    drawing.rect(GATPOLY, x0, y_edge - 0.8, x1, y_edge - 0.18)
    drawing.contacts(x0 + 0.2, y_edge - 0.62, x1 - 0.2, y_edge - 0.46)
    drawing.rect(METAL[1], x0 + 0.12, y_edge - 0.67, x1 - 0.12, y_edge - 0.41)
    return y_edge - 0.54


def build():
    top = gdstk.Cell("brukaz_ptat")
    drawing = Drawing(top)
    finger = {width: draw.pcell(f"ptat_pmos_{width}", "pmosHV", w=f"{width}u", l="10u", ng="1")
              for width in (10, 4, 1.85)}
    pswitch = draw.pcell("ptat_pmos_switch", "pmosHV", w="0.5u", l="0.5u", ng="1")
    nswitch = draw.pcell("ptat_nmos_switch", "nmosHV", w="0.5u", l="0.5u", ng="1")
    sink = draw.pcell("ptat_sink", "nmosHV", w="1u", l="20u", ng="1")
    diode = draw.pcell("ptat_tail_diode", "nmosHV", w="22.5u", l="10u", ng="5")
    follower = draw.pcell("ptat_follower", "nmosHV", w="20u", l="1u", ng="2")
    resistor = draw.pcell("ptat_rz", "rppd", w="1u", l="45u")
    plate = draw.pcell("ptat_cc_half", "cmim", w="89u", l="44.5u")
    subcells = [*finger.values(), pswitch, nswitch, sink, diode, follower, resistor, plate]

    track = {net: Y_PMOS - 2.2 - index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    bottom = track[TRACKS[-1]] - TRACK_PITCH
    track.update({net: bottom - index * BIT_PITCH for index, net in enumerate(BIT_TRACKS)})
    shields = [track[net] - BIT_PITCH / 2 for net in BIT_TRACKS[:-1]]
    reach = {net: [] for net in track}

    def upper(x, y, net):
        """Metal1 down from a device at the top, Metal2 on down to the net's track."""
        stub(drawing, 1, x, y, UPPER_VIA - END)
        cut(drawing, 1, x, UPPER_VIA)
        stub(drawing, 2, x, UPPER_VIA + END, track[net] - END)
        cut(drawing, 2, x, track[net])
        reach[net].append(x)

    def lower(x, y, net):
        stub(drawing, 1, x, y, SINK_VIA + END)
        cut(drawing, 1, x, SINK_VIA)
        stub(drawing, 2, x, SINK_VIA - END, track[net] + END)
        cut(drawing, 2, x, track[net])
        reach[net].append(x)

    # TRIM SWITCHES
    for index, nets in enumerate(SWITCHES):
        x = SWITCH_X + index * SWITCH_PITCH
        top.add(gdstk.Reference(nswitch, (x, Y_PMOS)))
        upper(x + 0.15, Y_PMOS + 0.4, nets[0])
        upper(x + 0.59, gate_tab(drawing, x + 0.34, x + 0.84, Y_PMOS), nets[1])
        upper(x + 1.03, Y_PMOS + 0.4, nets[2])
    switch_right = x + 1.18 + 1.2
    switch_box = (LEFT_RING, Y_PMOS - 1.8, switch_right, Y_PMOS + 1.5)
    drawing.rect(THICKOX, switch_box[0] + 0.45, switch_box[1] + 0.45, switch_box[2] - 0.45, switch_box[3] - 0.45)
    drawing.ring(*switch_box)

    # PMOS ROW
    top.add(gdstk.Reference(pswitch, (PMOS_X, Y_PMOS)))
    upper(PMOS_X + 0.15, Y_PMOS + 0.4, XMSP[0])
    upper(PMOS_X + 0.59, gate_tab(drawing, PMOS_X + 0.34, PMOS_X + 0.84, Y_PMOS), XMSP[1])
    upper(PMOS_X + 1.03, Y_PMOS + 0.4, XMSP[2])
    tap_y = Y_PMOS + 11.39
    x = PMOS_X + 2.68
    for name in PMOS_ROW:
        width, gate, drain = FINGERS[name]
        top.add(gdstk.Reference(finger[width], (x, Y_PMOS)))
        bar = gate_tab(drawing, x + 0.34, x + 10.34, Y_PMOS)
        stub(drawing, 1, x + 0.15, Y_PMOS, tap_y)
        if gate:
            upper(x + 5.34, bar, gate)
            upper(x + 10.53, Y_PMOS + width - 0.1, drain)
        else:
            drawing.rect(METAL[1], x + 0.04, bar - 0.13, x + 0.5, bar + 0.13)
            stub(drawing, 1, x + 0.15, bar - 0.13, Y_PMOS)
            stub(drawing, 1, x + 10.53, Y_PMOS, tap_y)
        x += FINGER_PITCH
    row_right = x - FINGER_PITCH + 10.68

    # N-WELL AND ITS TAP
    # NWell and ThickGateOx reach 0.7 um past the n-tap (NW.e1 asks 0.62 under thick oxide).
    drawing.tap(PMOS_X - 0.3, tap_y - 0.39, row_right + 0.3, tap_y + 0.39, implant=NSD)
    for layer in (NWELL, THICKOX):
        drawing.rect(layer, PMOS_X - 1.0, Y_PMOS - 1.0, row_right + 1.0, tap_y + 1.09)

    # SINK ROW
    row = ["dummy"] + list(BITS) + ["m"] * 60 + ["dummy"]
    centres = [SINK_X + index * SINK_PITCH for index in range(len(row))]
    for index, (unit, xc) in enumerate(zip(row, centres)):
        top.add(gdstk.Reference(sink, (xc + 0.5, 0), rotation=math.pi / 2))
        stub(drawing, 1, xc, 0.2, -1.0)
        if unit != "dummy":
            lower(xc, 20.45, "VSN" if unit == "m" else f"TS{unit}")
            continue

        # Dummy: drain, source and an outward gate tab all on the ring (VSS).
        side = -1 if index == 0 else 1
        drawing.rect(GATPOLY, xc + side * 0.6, 9.7, xc + side * 1.5, 10.3)
        drawing.rect(CONT, xc + side * 1.24, 9.92, xc + side * 1.4, 10.08)
        drawing.rect(METAL[1], xc + side * 1.09, -1.0, xc + side * 1.55, 20.68)
        drawing.rect(METAL[1], xc, 20.38, xc + side * 1.2, 20.68)

    # One poly plate joins every active gate; contacts sit in a few gaps, clear of the Activ.
    drawing.rect(GATPOLY, centres[1] - 0.68, 0.34, centres[-2] + 0.68, 20.34)
    for index in GATE_CONTACTS:
        xg = centres[index] + SINK_PITCH / 2
        drawing.rect(CONT, xg - 0.08, 19.96, xg + 0.08, 20.12)
        lower(xg, 19.91, "VSN")
    sink_box = (centres[0] - 2.2, -0.8, centres[-1] + 2.2, 21.9)
    drawing.rect(THICKOX, sink_box[0] + 0.45, sink_box[1] + 0.45, sink_box[2] - 0.45, sink_box[3] - 0.45)
    drawing.ring(*sink_box)

    # CHANNEL
    for net, xs in reach.items():
        start = 0 if net in PORTS else min(xs) - 0.3
        drawing.rect(METAL[3], start, track[net] - TRACK / 2, max(xs) + 0.3, track[net] + TRACK / 2)
        if net in PORTS:
            drawing.rect(METAL[3], 0, track[net] - 0.2, 0.4, track[net] + 0.2)
            drawing.label(3, net, 0.2, track[net])

    # shields, tied down to the sink ring's top side between the last bit and the first master
    shield_x = centres[len(BITS)] + SINK_PITCH / 2
    cut(drawing, 1, shield_x, sink_box[3] + draw.TAP / 2)
    stub(drawing, 2, shield_x, sink_box[3] + draw.TAP / 2 - END, shields[0] + END)
    for y in shields:
        drawing.rect(METAL[3], min(reach["TS0"]) - 0.3, y - TRACK / 2, shield_x + 0.3, y + TRACK / 2)
        cut(drawing, 2, shield_x, y)

    # LOWER RING: MO, THE TAIL DIODE AND RZ
    # Its top tap abuts the sink ring's bottom tap; a Metal1 strap closes the gap between their Metal1.
    lower_box = (LEFT_RING, LOWER_BOTTOM, RZ_X + 45.43 + 1.5, LOWER_TOP)
    drawing.ring(*lower_box)
    drawing.rect(METAL[1], sink_box[0] - draw.TAP, LOWER_TOP + 0.7, lower_box[2] + draw.TAP, LOWER_TOP + 0.85)
    drawing.rect(THICKOX, LEFT_RING + 0.45, LOWER_BOTTOM + 0.45, DIODE_X + 53.0, LOWER_TOP - 0.45)

    # MO: the outer strips are VBG, joined below the gate tab; the middle strip is VDD.
    top.add(gdstk.Reference(follower, (MO_X, MO_Y)))
    mo_gate = gate_tab(drawing, MO_X + 0.34, MO_X + 2.72, MO_Y)
    for strip in (0.15, 2.91):
        stub(drawing, 1, MO_X + strip, MO_Y + 0.2, MO_Y - 1.45)
    drawing.rect(METAL[1], MO_X + 0.04, MO_Y - 1.45, MO_X + 3.02, MO_Y - 1.15)
    stub(drawing, 1, MO_X + 1.53, MO_Y + 9.8, -3.0)

    # tail-bias diode: drains down to its gate tab (VBN), sources up to the ring
    top.add(gdstk.Reference(diode, (DIODE_X, DIODE_Y)))
    bar = gate_tab(drawing, DIODE_X + 0.34, DIODE_X + 51.86, DIODE_Y)
    drawing.rect(METAL[1], DIODE_X + 51.6, bar - 0.13, DIODE_X + 52.16, bar + 0.13)
    for strip in range(6):
        strip_x = DIODE_X + 0.15 + strip * 10.38
        if strip % 2:
            stub(drawing, 1, strip_x, DIODE_Y + 0.2, bar)
        else:
            stub(drawing, 1, strip_x, DIODE_Y + 4.3, LOWER_TOP + 0.3)
    drawing.stack(1, 4, VBN_RISER, bar)
    drawing.wire(4, VBN_RISER, bar, VBN_RISER, track["VBN"], 0.3)
    drawing.via(3, VBN_RISER, track["VBN"])

    # Rz: its left head on the ring, its right head (NZ) up to Metal5
    top.add(gdstk.Reference(resistor, (RZ_X, RZ_Y), rotation=-math.pi / 2))
    drawing.rect(METAL[1], RZ_X - 0.43, RZ_Y - 0.98, RZ_X - 0.13, LOWER_TOP + 0.3)
    nz_x = RZ_X + 45.28
    drawing.stack(1, 5, nz_x, RZ_Y - 0.5)

    # CC
    # Two 89 x 44.5 um plates side by side, because the kit's MIM.g rule allows at
    # most 5625 um2 in one MIM.
    # Their bottom plates (NZ) merge on Metal5, their top plates (OUT) on TopMetal1.
    for column in range(2):
        top.add(gdstk.Reference(plate, (MIM_X + column * (89 + MIM_GAP), MIM_TOP - 44.5)))
    drawing.rect(METAL[5], MIM_X + 89, MIM_TOP - 45.1, MIM_X + 89 + MIM_GAP, MIM_TOP + 0.6)
    drawing.rect(TOPMETAL1, MIM_X + 88, MIM_TOP - 23.2, MIM_X + 89 + MIM_GAP + 1, MIM_TOP - 21.2)
    drawing.wire(5, nz_x, RZ_Y - 0.5, nz_x, MIM_TOP + 0.3, SPINE)

    # OUT: MO's gate down to a TopVia1 beside the plates, and out to the port
    out_x, out_y = MO_X + 1.53, LOWER_BOTTOM - 0.39
    cut(drawing, 1, out_x, mo_gate)
    stub(drawing, 2, out_x, mo_gate + END, out_y)
    drawing.stack(2, 5, out_x, out_y)
    drawing.rect(METAL[5], out_x - 0.5, out_y - 0.5, out_x + 0.5, out_y + 0.5)
    drawing.rect(TOPVIA1, out_x - 0.21, out_y - 0.21, out_x + 0.21, out_y + 0.21)
    drawing.rect(TOPMETAL1, out_x - 1.0, MIM_TOP - 0.7, out_x + 1.0, out_y + 0.8)
    drawing.wire(3, 0.2, out_y, out_x, out_y, 0.4)
    drawing.label(3, "OUT", 0.2, out_y)

    # VBG from MO's sources
    vbg_x, vbg_y = MO_X + 0.3, MO_Y - 1.3
    drawing.stack(1, 3, vbg_x, vbg_y)
    drawing.wire(3, 0.2, vbg_y, vbg_x, vbg_y, 0.4)
    drawing.label(3, "VBG", 0.2, vbg_y)

    # SUPPLIES
    # VDD leaves the n-tap on Metal5 and runs down the left edge to MO's drain.
    # VSS joins the switch ring and the lower ring on Metal4; the sink ring abuts the lower one.
    drawing.stack(1, 5, PMOS_X, tap_y)
    drawing.wire(5, 0.4, tap_y, PMOS_X, tap_y, SPINE)
    drawing.wire(5, 0.7, tap_y, 0.7, -3.0, SPINE)
    drawing.wire(5, 0.7, -3.0, MO_X + 1.53, -3.0, SPINE)
    drawing.stack(1, 5, MO_X + 1.53, -3.0)
    drawing.label(5, "VDD", 0.2, tap_y)

    spine_x = LEFT_RING - draw.TAP / 2
    drawing.stack(1, 4, spine_x, Y_PMOS)
    drawing.stack(1, 4, spine_x, (LOWER_TOP + LOWER_BOTTOM) / 2)
    drawing.wire(4, spine_x, Y_PMOS, spine_x, (LOWER_TOP + LOWER_BOTTOM) / 2, SPINE)
    drawing.wire(4, 0.2, 10.0, spine_x, 10.0, 0.4)
    drawing.label(4, "VSS", 0.2, 10.0)

    counts = {unit: row.count(unit) for unit in sorted(set(row))}
    print("sink row:", ", ".join(f"{unit} {count}" for unit, count in counts.items()))
    draw.write(top, *subcells)
    return top


if __name__ == "__main__":
    draw.main(build)
