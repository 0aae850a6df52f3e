#!/usr/bin/env python3
import gdstk

import draw
from draw import CONT, GATPOLY, METAL, NSD, NWELL, TAP, THICKOX, VIA, VIA_SIZE, Drawing

STUB = 0.22         # Metal1 width of every pin stub
END = 0.145         # stub end past a via's centre
TRACK = 0.3         # Metal2 channel track
TRACK_PITCH = 0.64
RISER = 0.3         # Metal3 riser between the channels and to the ports
RISER_PITCH = 0.7
BAR = 0.8           # Metal4 supply bars, Metal4 spines, Metal5 VSS line
DEVICE_GAP = 1.2    # Activ to Activ in a row

# DEVICES
# name, w, l, left strip, gate, right strip (um). A strip on VDD or VSS rises
# to its row's tap; every other pin drops into the channel below the row.
# The mirror of the flat current, MF with MFC, and MND with MNS sit side by
# side, every source on the left.
TILT_UNITS = 5
UPPER_ROW = [
    ("xmck", 10, 10, "VDD", "K", "VDD"),
    ("xmot", 1, 10, "VDD", "D2", "OT"),
    ("xmo1", 4, 2, "OT", "VBG", "OA"),
    ("xmo2", 4, 2, "OT", "S", "GR"),
    ("xmpd1", 5, 10, "VDD", "PD", "PDA"),
    ("xmpt", 5, 10, "VDD", "PD", "PTA"),
    ("xmpf", 7.56, 10, "VDD", "PD", "PFA"),
    ("xmpd2", 5, 10, "VDD", "PD", "PDA"),
    ("xmpdc", 10, 1, "PDA", "D2", "PD"),
    ("xmptc", 5, 1, "PTA", "D2", "NT"),
    ("xmpfc", 7.6, 1, "PFA", "D2", "GK"),
    ("xmf", 4, 10, "VDD", "K", "FA"),
    ("xmfc", 4, 10, "VDD", "K", "FB"),
    ("xmfa", 4, 1, "FA", "D2", "X"),
    ("xmfca", 4, 1, "FB", "D2", "T2"),
    ("xmpp1", 2, 10, "VDD", "D2", "PP1"),
    ("xmpp2", 2, 10, "PP1", "D2", "PP2"),
    ("xmpp3", 2, 10, "PP2", "D2", "PP3"),
    ("xmpp4", 2, 10, "PP3", "D2", "K"),
]
LOWER_PMOS = [
    *[(f"xmt{i}", 0.5, 10, "VDD" if i == 1 else f"PT{i - 1}", "D2", "C1" if i == TILT_UNITS else f"PT{i}")
      for i in range(1, TILT_UNITS + 1)],
    ("xmen", 0.5, 0.5, "VDD", "EN", "K"),
    ("xmip", 1, 0.5, "VDD", "EN", "ENB"),
]
LOWER_NMOS = [
    ("xmin", 0.5, 0.5, "VSS", "EN", "ENB"),
    ("xmgr", 0.5, 0.5, "VSS", "ENB", "GR"),
    ("xmo3", 2, 4, "VSS", "OA", "OA"),
    ("xmo4", 2, 4, "VSS", "OA", "GR"),
    ("xmcr", 10, 10, "VSS", "GR", "VSS"),
    ("xmr", 2, 1, "S", "GR", "PD"),
    ("xmnd", 2, 20, "VSS", "NT", "NT"),
    ("xmns", 1.805, 20, "VSS", "NT", "NSA"),
    ("xmnsc", 2, 2, "NSA", "VBG", "T2"),
    ("xmkd", 4, 4, "F", "GK", "GK"),
    ("xmk", 1, 4, "CP", "GK", "K"),
]

# CHANNELS
# Metal2 tracks under each row. Array nets come down on Metal4 and land on one
# channel; a net in both channels, or a port, gets a Metal3 riser at the left.
LANDINGS = {"upper": ["X", "S"], "lower": ["F", "CP", "C1"]}
PORTS = ["EN", "D2", "VBG", "T2", "C1"]
PROBED = ["S", "X", "F", "CP", "GR", "GK", "NT", "PD", "K"]
VSS_BAR, VDD_BAR = 1.0, 5.0     # 4 um apart, so the macro's TopMetal1 pads on both clear
RISER_X = 7.0

# NPN ARRAY
# 16 x 16 units. The centre 8 x 4 holds QF and QP as a checkerboard, and the
# 224 leak units around them are their dummies.
NPN_SIDE = 16
NPN_PITCH_X = 7.1                   # 0.4 um between the cells' pSD
NPN_PITCH_Y = 8.71                  # cell is 7.11 tall; the rest holds a tie row
NPN_TIE_Y = 4.58                    # tie centre above a cell's emitter
DIODE_COLUMNS, DIODE_ROWS = range(4, 12), range(6, 10)
COLLECTOR_Y, BASE_Y = 1.14, -1.13   # Metal1 strips of the kit's npn13G2 cell
NPN_TRACKS = {"CP": 3.25, "F": 2.45, "C1": 1.65, "X": 0.35, "VSS": -0.35, "FB": -1.65}
LANDS = {"QF": ["F", "VSS", "FB"], "QP": ["CP", "X", "FB"], "leak": ["C1"]}
NPN_TRACK = 0.38
SPINES = ["VSS", "C1", "X", "F", "CP"]
SPINE_PITCH = 1.6

# RESISTOR ARRAY
# 15 rows of 37 units in one serpentine, an odd count a row so that every row
# ends on a top head. R_f takes the first 530 units from S, Rx the last 25
# from X, and each ends on VSS. A dummy stands at both ends of every row.
RES_COLUMNS, RES_ROWS = 37, 15
R_F_UNITS, R_X_UNITS = 530, 25
RES_PITCH_X, RES_PITCH_Y = 1.35, 8.0   # 0.45 um between SalBlocks (Sal.b)
HEAD_Y = {"bottom": -0.28, "top": 6.48}     # Metal1 heads of the rppd unit
HEAD_X = 0.25
OTHER = {"bottom": "top", "top": "bottom"}


def cut(drawing, level, x, y):
    half = VIA_SIZE / 2
    drawing.rect(VIA[level], x - half, y - half, x + half, y + half)


def stub(drawing, x, y0, y1):
    drawing.rect(METAL[1], x - STUB / 2, min(y0, y1), x + STUB / 2, max(y0, y1))


def gate_pad(drawing, x, y_edge):
    """Poly tab with one contact below the Activ; returns the contact's centre."""
    drawing.rect(GATPOLY, x - 0.25, y_edge - 0.62, x + 0.25, y_edge)
    drawing.rect(CONT, x - 0.08, y_edge - 0.5, x + 0.08, y_edge - 0.34)
    return y_edge - 0.42


def channel_nets(devices, landings):
    nets = []
    for _, _, _, *pins in devices:
        nets += [net for net in pins if net not in ("VDD", "VSS") and net not in nets]
    return nets + [net for net in landings if net not in nets]


# MOS ROWS

def draw_row(drawing, devices, kind, x, y, tap, track, reach, cells):
    """Devices left to right from x, gates contacted below; returns the right Activ edge."""
    for name, w, l, left, gate, right in devices:
        key = (kind, w, l)
        if key not in cells:
            label = f"curv_{kind}_{w:g}x{l:g}".replace(".", "p")
            cells[key] = draw.pcell(label, "pmosHV" if kind == "p" else "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng="1")
        drawing.cell.add(gdstk.Reference(cells[key], (x, y)))

        gate_x = x + 0.34 + l / 2
        pins = [(gate_x, gate, gate_pad(drawing, gate_x, y) + 0.13), (x + 0.15, left, y + 0.2),
                (x + l + 0.53, right, y + 0.2)]
        for pin_x, net, pin_y in pins:
            if net in ("VDD", "VSS"):
                stub(drawing, pin_x, y + w - 0.2, tap + 0.4)
                continue
            stub(drawing, pin_x, pin_y, track[net] - END)
            cut(drawing, 1, pin_x, track[net])
            reach[net].append(pin_x)
        x += l + 0.68 + DEVICE_GAP
    return x - DEVICE_GAP


# NPN ARRAY

def npn_role(column, row):
    if column in DIODE_COLUMNS and row in DIODE_ROWS:
        return "QF" if (column + row) % 2 == 0 else "QP"
    return "leak"


def draw_npn_array(drawing, npn, x0, y0):
    """Units, row tracks, ties and spines; returns each spine's x and the y of its landings."""
    right = x0 + (NPN_SIDE - 1) * NPN_PITCH_X
    tie_left = (x0 - 3.15 - 0.61 - TAP, x0 - 3.15 - 0.61)
    tie_right = (right + 3.15 + 0.61, right + 3.15 + 0.61 + TAP)
    spine = {net: tie_right[1] + 1.5 + index * SPINE_PITCH for index, net in enumerate(SPINES)}
    landings = {net: [] for net in SPINES}

    counts = {"QF": 0, "QP": 0, "leak": 0}
    for row in range(NPN_SIDE):
        yc = y0 + row * NPN_PITCH_Y
        diodes = row in DIODE_ROWS
        starts = {}
        for column in range(NPN_SIDE):
            xc = x0 + column * NPN_PITCH_X
            role = npn_role(column, row)
            counts[role] += 1
            drawing.cell.add(gdstk.Reference(npn, (xc, yc)))

            # collector and base stubs; in the diode rows every unit has both
            cut(drawing, 1, xc, yc + COLLECTOR_Y)
            cut(drawing, 1, xc, yc + BASE_Y)
            top = NPN_TRACKS["CP" if diodes else "C1"] + 0.2
            drawing.rect(METAL[2], xc - 0.15, yc + 1.02, xc + 0.15, yc + top)
            if diodes:
                drawing.rect(METAL[2], xc - 0.15, yc + NPN_TRACKS["FB"] - 0.2, xc + 0.15, yc - 1.02)
            if role == "leak":
                # base and emitter strapped to the collector stub
                drawing.rect(METAL[2], xc - 0.15, yc - 1.25, xc + 0.15, yc + 1.26)
            for name in LANDS[role]:
                cut(drawing, 2, xc, yc + NPN_TRACKS[name])
                starts.setdefault(name, xc)

        for name, x_start in starts.items():
            net = "F" if name == "FB" else name
            y = yc + NPN_TRACKS[name]
            drawing.wire(3, x_start, y, spine[net], y, NPN_TRACK)
            drawing.via(3, spine[net], y)
            landings[net].append(y)

    # tie rows between the unit rows and below the first, joined by the side ties
    bottom = y0 - NPN_PITCH_Y + NPN_TIE_Y
    for row in range(-1, NPN_SIDE):
        yt = y0 + row * NPN_PITCH_Y + NPN_TIE_Y
        drawing.tap(tie_left[1], yt - TAP / 2, tie_right[0], yt + TAP / 2)
        drawing.rect(METAL[1], tie_left[0] + 0.05, yt - TAP / 2 + 0.05, spine["VSS"], yt + TAP / 2 - 0.05)
        drawing.stack(1, 4, spine["VSS"], yt)
        landings["VSS"].append(yt)
    drawing.tap(tie_left[0], bottom - TAP / 2, tie_left[1], yt + TAP / 2)
    drawing.tap(tie_right[0], bottom - TAP / 2, tie_right[1], yt + TAP / 2)
    print("npn13G2 units:", ", ".join(f"{role} {count}" for role, count in counts.items()))
    return spine, landings


# RESISTOR ARRAY

def unit_place(index):
    """Row, column and entry head of the index-th unit along the serpentine."""
    row, step = divmod(index, RES_COLUMNS)
    column = step if row % 2 == 0 else RES_COLUMNS - 1 - step
    return row, column, "bottom" if step % 2 == 0 else "top"


def draw_resistor_array(drawing, rppd, x0, y0):
    """Units, straps, dummies and the ring; returns the S and X heads and the ring's lower left corner."""
    def head(row, column, side):   # column -1 and RES_COLUMNS are the dummies
        return x0 + (column + 1) * RES_PITCH_X + HEAD_X, y0 + row * RES_PITCH_Y + HEAD_Y[side]

    for row in range(RES_ROWS):
        for column in range(RES_COLUMNS + 2):
            drawing.cell.add(gdstk.Reference(rppd, (x0 + column * RES_PITCH_X, y0 + row * RES_PITCH_Y)))

    # ring, with the dummy heads strapped out to its sides
    ring = (x0 - 1.2, y0 - 1.5, x0 + (RES_COLUMNS + 1) * RES_PITCH_X + 0.7 + 1.0,
            y0 + (RES_ROWS - 1) * RES_PITCH_Y + 6.81 + 1.0)
    drawing.ring(*ring)
    left, right = ring[0] - TAP / 2, ring[2] + TAP / 2
    for row in range(RES_ROWS):
        for side in HEAD_Y:
            y = head(row, 0, side)[1]
            drawing.wire(1, left, y, head(row, -1, side)[0], y, 0.3)
            drawing.wire(1, head(row, RES_COLUMNS, side)[0], y, right, y, 0.3)

    # series straps: a Metal1 strap along a row, a vertical one at the row's end
    total = R_F_UNITS + R_X_UNITS
    if total != RES_COLUMNS * RES_ROWS:
        raise ValueError(f"{total} units do not fill {RES_ROWS} rows of {RES_COLUMNS}")
    for index in range(total - 1):
        if index == R_F_UNITS - 1:
            continue
        row, column, entry = unit_place(index)
        row_next, column_next, _ = unit_place(index + 1)
        exit_side = OTHER[entry]
        if row_next == row:
            (xa, ya), (xb, _) = head(row, column, exit_side), head(row, column_next, exit_side)
            drawing.wire(1, xa, ya, xb, ya, 0.3)
        else:
            (xa, ya), (_, yb) = head(row, column, "top"), head(row_next, column, "bottom")
            drawing.wire(1, xa, ya, xa, yb, 0.3)

    # Both VSS ends leave on Metal2 through the gap beside their head, out to the nearer ring side.
    for index in (R_F_UNITS - 1, total - 1):
        row, column, entry = unit_place(index)
        side = OTHER[entry]
        x, y = head(row, column, side)
        gap = y - 0.62 if side == "bottom" else y + 0.62
        ring_x = left if column < RES_COLUMNS / 2 else right
        drawing.via(1, x, y)
        drawing.wire(2, x, y, x, gap, 0.3)
        drawing.wire(2, x, gap, ring_x, gap, 0.3)
        drawing.via(1, ring_x, gap)

    s_head = head(*unit_place(0))
    x_head = head(*unit_place(R_F_UNITS))
    return s_head, x_head, (left, ring[1] - TAP / 2)


# CELL

def build():
    top = gdstk.Cell("brukaz_curv")
    drawing = Drawing(top)
    cells = {}

    nets = {"upper": channel_nets(UPPER_ROW, LANDINGS["upper"]),
            "lower": channel_nets(LOWER_PMOS + LOWER_NMOS, LANDINGS["lower"])}
    risers = PORTS + [net for net in nets["upper"] if net in nets["lower"] and net not in PORTS]
    riser_x = {net: RISER_X + index * RISER_PITCH for index, net in enumerate(risers)}
    row_x = RISER_X + len(risers) * RISER_PITCH + 1.5
    reach = {channel: {net: [] for net in names} for channel, names in nets.items()}

    # LOWER ROW
    # Tilt source, xmen and xmip in a well at the left, the NMOS beside them under one p-tap.
    track = {"lower": {net: 1.5 + (len(nets["lower"]) - 1 - index) * TRACK_PITCH
                       for index, net in enumerate(nets["lower"])}}
    lower_y = max(track["lower"].values()) + 1.1
    ntap_lower = lower_y + max(w for _, w, *_ in LOWER_PMOS) + 0.8
    ptap_lower = lower_y + max(w for _, w, *_ in LOWER_NMOS) + 2.0
    well_end = draw_row(drawing, LOWER_PMOS, "p", row_x, lower_y, ntap_lower, track["lower"], reach["lower"], cells)
    nmos_x = well_end + 2.6
    lower_end = draw_row(drawing, LOWER_NMOS, "n", nmos_x, lower_y, ptap_lower, track["lower"], reach["lower"],
                         cells)
    drawing.tap(row_x - 0.3, ntap_lower, well_end + 0.3, ntap_lower + TAP, implant=NSD)
    drawing.rect(NWELL, row_x - 1.0, lower_y - 1.0, well_end + 1.0, ntap_lower + TAP + 0.7)
    drawing.rect(THICKOX, row_x - 1.0, lower_y - 1.0, lower_end + 1.0, ptap_lower - 1.0)
    drawing.tap(nmos_x - 0.3, ptap_lower, lower_end + 0.3, ptap_lower + TAP)

    # UPPER ROW
    upper_bottom = ptap_lower + TAP + 1.5
    track["upper"] = {net: upper_bottom + (len(nets["upper"]) - 1 - index) * TRACK_PITCH
                      for index, net in enumerate(nets["upper"])}
    upper_y = max(track["upper"].values()) + 1.1
    ntap_upper = upper_y + max(w for _, w, *_ in UPPER_ROW) + 0.8
    upper_end = draw_row(drawing, UPPER_ROW, "p", row_x, upper_y, ntap_upper, track["upper"], reach["upper"], cells)
    drawing.tap(row_x - 0.3, ntap_upper, upper_end + 0.3, ntap_upper + TAP, implant=NSD)
    for layer in (NWELL, THICKOX):
        drawing.rect(layer, row_x - 1.0, upper_y - 1.0, upper_end + 1.0, ntap_upper + TAP + 0.7)

    # ARRAYS
    # The npn array's lowest tie row and the resistor ring's lower side share
    # one y, where the Metal5 VSS line runs.
    vss_y = ntap_upper + TAP + 0.7 + 2.5
    npn = draw.fixed_cell("npn13G2")
    rppd = draw.pcell("curv_rppd", "rppd", w="0.5u", l="6.2u")
    spine, landings = draw_npn_array(drawing, npn, 4.6, vss_y + NPN_PITCH_Y - NPN_TIE_Y)
    res_x = spine[SPINES[-1]] + 6.0
    s_head, x_head, ring_corner = draw_resistor_array(drawing, rppd, res_x, vss_y + 1.5 + TAP / 2)

    # DOWN TO THE CHANNELS
    columns = [(net, spine[net], max(landings[net])) for net in SPINES if net != "VSS"]
    columns += [("S", *s_head), ("X", *x_head)]
    drawing.stack(1, 4, *s_head)
    drawing.stack(1, 4, *x_head)
    for net, x, y in columns:
        channel = "upper" if net in LANDINGS["upper"] else "lower"
        y_track = track[channel][net]
        drawing.wire(4, x, y_track, x, y, BAR)
        drawing.stack(2, 4, x, y_track)
        reach[channel][net].append(x)
    drawing.wire(4, spine["VSS"], vss_y, spine["VSS"], max(landings["VSS"]), BAR)

    # CHANNELS AND PORTS
    for net, x in riser_x.items():
        ys = []
        for channel in reach:
            if net in reach[channel]:
                reach[channel][net].append(x)
                cut(drawing, 2, x, track[channel][net])
                ys.append(track[channel][net])
        low = 0.0 if net in PORTS else min(ys) - 0.2
        drawing.rect(METAL[3], x - RISER / 2, low, x + RISER / 2, max(ys) + 0.2)
        if net in PORTS:
            drawing.rect(METAL[3], x - 0.2, 0.0, x + 0.2, 0.4)
            drawing.label(3, net, x, 0.2)
    for channel, spans in reach.items():
        for net, xs in spans.items():
            y = track[channel][net]
            drawing.rect(METAL[2], min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)

    # Internal nets keep their names in the extraction, because the AC benches'
    # nodesets and the leaf bench read them.
    for net in PROBED:
        channel = "upper" if net in reach["upper"] else "lower"
        drawing.label(2, net, min(reach[channel][net]), track[channel][net], port=False)

    # SUPPLIES
    # VSS: the lower p-tap and the Metal5 line under both arrays to the outer bar.
    # VDD: both n-taps to the inner bar.
    ptap_y = ptap_lower + TAP / 2
    drawing.wire(1, VSS_BAR, ptap_y, nmos_x, ptap_y, 0.5)
    drawing.stack(1, 4, VSS_BAR, ptap_y)
    drawing.wire(4, VSS_BAR, 0.4, VSS_BAR, vss_y, BAR)
    drawing.via(4, VSS_BAR, vss_y)
    drawing.via(4, spine["VSS"], vss_y)
    drawing.stack(1, 5, ring_corner[0], ring_corner[1])
    drawing.wire(5, VSS_BAR, vss_y, ring_corner[0], vss_y, BAR)
    drawing.label(4, "VSS", VSS_BAR, 0.4)

    for tap in (ntap_lower, ntap_upper):
        y = tap + TAP / 2
        drawing.wire(1, VDD_BAR, y, row_x, y, 0.5)
        drawing.stack(1, 4, VDD_BAR, y)
    drawing.wire(4, VDD_BAR, 0.4, VDD_BAR, ntap_upper + TAP / 2, BAR)
    drawing.label(4, "VDD", VDD_BAR, 0.4)

    draw.write(top, *cells.values(), npn, rppd)
    return top


if __name__ == "__main__":
    draw.main(build)
