#!/usr/bin/env python3
"""Draw brukaz_core: the npn13G2 array, the rppd string, their wiring and substrate ties.

usage: python3 layout/core.py [--out build/gds] [--png doc/brukaz_core.png]
"""
import argparse
import sys
from pathlib import Path

import gdstk

import draw
from draw import ACTIV, CONT, METAL, PSD, VIA

PROJECT = Path(__file__).resolve().parent.parent

# NPN ARRAY
NPN_COLUMNS, NPN_ROWS = 18, 20      # 16 x 18 active units inside a ring of dummies
NPN_PITCH_X = 7.1                   # 0.4 um between the cells' pSD (pSD.b)
NPN_PITCH_Y = 8.71                  # cell is 7.11 tall; the rest holds a tie row
NPN_TIE_Y = 4.58                    # tie centre above a cell's emitter
TIE_WIDTH = 0.78

# Track centres in each npn row, from the emitter centre. Every unit has the same
# stubs; only the via that lands on a track tells Q1, Q2 and dummies apart.
NPN_TRACKS = {"VSS": 3.25, "C2": 2.45, "C1": 1.65, "E": 0.35, "E2": -0.35, "VB": -1.65}
TRACK_WIDTH = 0.38
STUB_WIDTH = 0.3
COLLECTOR_Y, BASE_Y = 1.14, -1.13   # Metal1 strips of the kit's npn13G2 cell

# Q1: 4 units in 8 of the 18 active rows, each row mirrored through the centre,
# so the 32 units share the centroid of the 256 and a linear gradient cancels.
Q1_ROWS = {1: "A", 3: "B", 5: "A", 7: "B", 10: "A", 12: "B", 14: "A", 16: "B"}
Q1_COLUMNS = {"A": (1, 5, 9, 13), "B": (2, 6, 10, 14)}

# RESISTOR ARRAY
RES_COLUMNS = 21                    # active units a row, plus a dummy at each end
RES_PITCH_X = 3.0
HEAD_Y = {"bottom": -0.28, "top": 6.48}   # Metal1 heads of the rppd unit
HEAD_HALF = 0.15
STUB_X = {"top": 0.6, "bottom": 1.4}      # stubs of the two heads never share a column
CHANNEL_TRACK_PITCH = 0.8
CHANNEL_TRACKS = 4

SPINE_WIDTH = 0.8
SPINE_PITCH = 1.6
BUS_PITCH = 1.6
BUS_WIDTH = 0.8


# SHAPES

class Drawing(draw.Drawing):
    def tie(self, x0, y0, x1, y1):
        """Substrate tie: p+ Activ with two rows of contacts along its length."""
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        horizontal = (x1 - x0) > (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = int((length - 0.32) // 0.34) + 1
        start = (length - (count - 1) * 0.34 - 0.16) / 2
        for index in range(count):
            along = start + index * 0.34
            for across in (0.14, 0.48):
                if horizontal:
                    self.rect(CONT, x0 + along, y0 + across, x0 + along + 0.16, y0 + across + 0.16)
                else:
                    self.rect(CONT, x0 + across, y0 + along, x0 + across + 0.16, y0 + along + 0.16)
        if horizontal:
            self.rect(METAL[1], x0 + start - 0.05, y0 + 0.14, x1 - start + 0.05, y0 + 0.64)
        else:
            self.rect(METAL[1], x0 + 0.14, y0 + start - 0.05, x0 + 0.64, y1 - start + 0.05)


# KIT CELLS

def kit_cells():
    """npn13G2 from the kit's fixed cells, rppd from its PCell (under $PYTHON_EXE)."""
    return draw.fixed_cell("npn13G2"), draw.pcell("rppd_unit", "rppd", w="2u", l="6.2u")


# NPN ARRAY

def npn_role(column, row):
    """'Q1', 'Q2' or 'dummy' for array position (column, row)."""
    if column in (0, NPN_COLUMNS - 1) or row in (0, NPN_ROWS - 1):
        return "dummy"
    pattern = Q1_ROWS.get(row - 1)
    if pattern and (column - 1) in Q1_COLUMNS[pattern]:
        return "Q1"
    return "Q2"


def draw_npn_array(draw, npn, x0, y0):
    """Returns the x of the left and right spine groups and the spine nets."""
    nets = ["VSS", "VB", "E2", "E", "C1", "C2"]
    half_x = NPN_PITCH_X / 2
    left_edge = x0 - half_x
    right_edge = x0 + (NPN_COLUMNS - 1) * NPN_PITCH_X + half_x

    # ring ties just outside the outer units; 0.61 um of field to their rings
    tie_left = (x0 - 3.15 - 0.61 - TIE_WIDTH, x0 - 3.15 - 0.61)
    tie_right = (right_edge - half_x + 3.15 + 0.61, right_edge - half_x + 3.15 + 0.61 + TIE_WIDTH)
    spine_left = [tie_left[0] - 1.5 - index * SPINE_PITCH for index in range(len(nets))]
    spine_right = [tie_right[1] + 1.5 + index * SPINE_PITCH for index in range(len(nets))]

    counts = {"Q1": 0, "Q2": 0, "dummy": 0}
    for row in range(NPN_ROWS):
        yc = y0 + row * NPN_PITCH_Y
        for column in range(NPN_COLUMNS):
            xc = x0 + column * NPN_PITCH_X
            role = npn_role(column, row)
            counts[role] += 1
            draw.cell.add(gdstk.Reference(npn, (xc, yc)))

            # collector and base stubs, the same on every unit
            draw.rect(VIA[1], xc - 0.095, yc + COLLECTOR_Y - 0.095, xc + 0.095, yc + COLLECTOR_Y + 0.095)
            draw.rect(VIA[1], xc - 0.095, yc + BASE_Y - 0.095, xc + 0.095, yc + BASE_Y + 0.095)
            draw.rect(METAL[2], xc - STUB_WIDTH / 2, yc + 1.02, xc + STUB_WIDTH / 2, yc + NPN_TRACKS["VSS"] + 0.2)
            draw.rect(METAL[2], xc - STUB_WIDTH / 2, yc + NPN_TRACKS["VB"] - 0.2, xc + STUB_WIDTH / 2, yc - 1.02)

            if role == "dummy":
                # base and emitter strapped to the collector stub, all on VSS
                draw.rect(METAL[2], xc - STUB_WIDTH / 2, yc - 1.25, xc + STUB_WIDTH / 2, yc + 1.26)
                landings = {"VSS": NPN_TRACKS["VSS"]}
            elif role == "Q1":
                landings = {"C1": NPN_TRACKS["C1"], "E": NPN_TRACKS["E"], "VB": NPN_TRACKS["VB"]}
            else:
                landings = {"C2": NPN_TRACKS["C2"], "E2": NPN_TRACKS["E2"], "VB": NPN_TRACKS["VB"]}
            for net, offset in landings.items():
                draw.rect(VIA[2], xc - 0.095, yc + offset - 0.095, xc + 0.095, yc + offset + 0.095)

        # row tracks, out to both spine groups
        for net, offset in NPN_TRACKS.items():
            index = nets.index(net)
            draw.wire(3, spine_left[index], yc + offset, spine_right[index], yc + offset, TRACK_WIDTH)
            draw.via(3, spine_left[index], yc + offset)
            draw.via(3, spine_right[index], yc + offset)

    # tie rows between unit rows and below the first, joined by the side ties
    bottom = y0 - NPN_PITCH_Y + NPN_TIE_Y - TIE_WIDTH / 2
    top = y0 + (NPN_ROWS - 1) * NPN_PITCH_Y + NPN_TIE_Y + TIE_WIDTH / 2
    vss_left, vss_right = spine_left[0], spine_right[0]
    for row in range(-1, NPN_ROWS):
        yt = y0 + row * NPN_PITCH_Y + NPN_TIE_Y
        draw.tie(tie_left[1], yt - TIE_WIDTH / 2, tie_right[0], yt + TIE_WIDTH / 2)
        draw.wire(1, vss_left, yt, vss_right, yt, 0.5)
        draw.stack(1, 4, vss_left, yt)
        draw.stack(1, 4, vss_right, yt)
    draw.tie(tie_left[0], bottom, tie_left[1], top)
    draw.tie(tie_right[0], bottom, tie_right[1], top)

    top_track = y0 + (NPN_ROWS - 1) * NPN_PITCH_Y + max(NPN_TRACKS.values())
    return nets, spine_left, spine_right, top_track, counts


# RESISTOR ARRAY

# Each resistor is a list of runs (row, first column, last column, side of the first
# head) in active columns 0..20, chained in order. Each pair has one centroid:
#   R1/R2 rows 0-2: R2 in the middle of row 1, R1 around it.
#   RC1/RC2 rows 3-6: rows ABBA, each row's run offset so both centroids meet.
#   R3/R4 rows 7-12: R3 in the middle of rows 9 and 10, mirrored through the centre.
RESISTORS = {
    "R2": ("E2", "E", [(1, 4, 16, "bottom")]),
    "R1": ("E", "VSS", [(1, 17, 20, "top"), (2, 20, 0, "bottom"), (1, 3, 0, "bottom"), (0, 0, 20, "top")]),
    "RC1": ("D1", "T1", [(3, 0, 17, "bottom"), (6, 20, 3, "bottom")]),
    "RC2": ("D2", "T2", [(4, 20, 3, "top"), (5, 0, 17, "bottom")]),
    "R3": ("VBG", "VB", [(9, 6, 13, "top"), (10, 14, 7, "bottom")]),
    "R4": ("VB", "VSS", [(9, 5, 0, "top"), (10, 0, 6, "bottom"), (11, 0, 20, "bottom"),
                         (12, 17, 0, "bottom"), (10, 15, 20, "bottom"), (9, 20, 14, "top"),
                         (8, 20, 0, "top"), (7, 3, 20, "top")]),
}
RES_ROWS = 13
EXTERNAL = ["E", "E2", "VB", "D1", "D2", "T1", "T2", "VBG"]
OTHER = {"bottom": "top", "top": "bottom"}


def resistor_nodes():
    """Node name -> list of heads (row, active column, side); also the unit count per resistor."""
    nodes, used, units = {}, {}, {}
    for name, (start, end, runs) in RESISTORS.items():
        previous = start
        count = 0
        for run_index, (row, first, last, side) in enumerate(runs):
            step = 1 if last >= first else -1
            columns = list(range(first, last + step, step))
            for index, column in enumerate(columns):
                if (row, column) in used:
                    raise ValueError(f"{name} reuses unit {row},{column}")
                used[(row, column)] = name
                count += 1
                enter = side if index % 2 == 0 else OTHER[side]
                leave = OTHER[enter]
                nodes.setdefault(previous, []).append((row, column, enter))
                final = run_index == len(runs) - 1 and index == len(columns) - 1
                previous = end if final else f"{name}.{count}"
                nodes.setdefault(previous, []).append((row, column, leave))
        units[name] = count
    return nodes, used, units


def centroid(used, name):
    cells = [key for key, value in used.items() if value == name]
    return (sum(c for _, c in cells) / len(cells), sum(r for r, _ in cells) / len(cells))


def draw_resistor_array(draw, rppd, x0, y0):
    """Units, dummies, ties and node wiring. Returns the margin column of each node that
    leaves the array, with the y of its lowest and highest track."""
    channel_height = 1.2 + CHANNEL_TRACKS * CHANNEL_TRACK_PITCH + 0.41
    pitch_y = 7.42 + channel_height

    def origin(row, column):          # absolute column: 0 and 22 are the end dummies
        return x0 + column * RES_PITCH_X, y0 + row * pitch_y

    def head(row, column, side):      # active column
        x, y = origin(row, column + 1)
        return x + 1.0, y + HEAD_Y[side]

    def channel_of(row, side):
        return row if side == "top" else row - 1

    def track_y(channel, index):
        return y0 + channel * pitch_y + 6.81 + 0.6 + index * CHANNEL_TRACK_PITCH

    nodes, used, units = resistor_nodes()
    for row in range(RES_ROWS):
        for column in range(RES_COLUMNS + 2):
            draw.cell.add(gdstk.Reference(rppd, origin(row, column)))

    # DUMMIES AND TIES
    # Every dummy head is strapped along to the end dummy of its row, which meets the side tie.
    left_tie = x0 - 1.2 - TIE_WIDTH
    right_tie = x0 + (RES_COLUMNS + 1) * RES_PITCH_X + 2.0 + 1.2
    for row in range(RES_ROWS):
        active = [column for column in range(RES_COLUMNS) if (row, column) in used]
        first, last = min(active), max(active)
        if len(active) != last - first + 1:
            raise ValueError(f"row {row}: a dummy sits between resistors")
        for side in ("bottom", "top"):
            _, y = head(row, 0, side)
            draw.wire(1, left_tie + 0.39, y, head(row, first - 1, side)[0], y, 2 * HEAD_HALF)
            draw.wire(1, head(row, last + 1, side)[0], y, right_tie + 0.39, y, 2 * HEAD_HALF)
    bottom = y0 - 1.5
    top = y0 + RES_ROWS * pitch_y - channel_height + 1.5
    draw.tie(left_tie, bottom, left_tie + TIE_WIDTH, top)
    draw.tie(right_tie, bottom, right_tie + TIE_WIDTH, top)
    draw.tie(left_tie, bottom - TIE_WIDTH, right_tie + TIE_WIDTH, bottom)
    draw.tie(left_tie, top, right_tie + TIE_WIDTH, top + TIE_WIDTH)

    # NODES
    # Neighbours on one side get a Metal1 strap, heads facing each other across a
    # channel a vertical strap, and the rest a Metal2 stub to a Metal3 track of the node
    # in each channel it reaches. A node seen in two channels, or a port, goes on to its
    # own Metal4 column left of the array.
    columns, spans, tracks = {}, {}, {}
    for node, heads in nodes.items():
        if node == "VSS":
            for row, column, side in heads:
                if column not in (0, RES_COLUMNS - 1):
                    raise ValueError(f"VSS end at column {column} is not beside an end dummy")
                x, y = head(row, column, side)
                draw.wire(1, x, y, head(row, -1 if column == 0 else RES_COLUMNS, side)[0], y, 2 * HEAD_HALF)
            continue
        if len(heads) == 2 and node not in EXTERNAL:
            (r1, c1, s1), (r2, c2, s2) = heads
            (xa, ya), (xb, yb) = head(r1, c1, s1), head(r2, c2, s2)
            if r1 == r2 and s1 == s2 and abs(c1 - c2) == 1:
                draw.wire(1, xa, ya, xb, yb, 2 * HEAD_HALF)
                continue
            if c1 == c2 and channel_of(r1, s1) == channel_of(r2, s2):
                draw.wire(1, xa, ya, xb, yb, 0.6)
                continue
        by_channel = {}
        for row, column, side in heads:
            by_channel.setdefault(channel_of(row, side), []).append((row, column, side))
        margin = node in EXTERNAL or len(by_channel) > 1
        if margin:
            columns[node] = x0 - 3.5 - len(columns) * SPINE_PITCH
        for channel, members in sorted(by_channel.items()):
            index = tracks.setdefault(channel, 0)
            if index >= CHANNEL_TRACKS:
                raise ValueError(f"channel {channel} needs more than {CHANNEL_TRACKS} tracks")
            tracks[channel] = index + 1
            yt = track_y(channel, index)
            xs = []
            for row, column, side in members:
                x, y = head(row, column, side)
                xs.append(x - 1.0 + STUB_X[side])
                draw.via(1, xs[-1], y)
                draw.wire(2, xs[-1], y, xs[-1], yt, STUB_WIDTH)
                draw.via(2, xs[-1], yt)
            if margin:
                xs.append(columns[node])
                draw.via(3, columns[node], yt)
                low, high = spans.get(node, (yt, yt))
                spans[node] = (min(low, yt), max(high, yt))
            draw.wire(3, min(xs), yt, max(xs), yt, TRACK_WIDTH)
    return columns, spans, units, used, (left_tie, bottom)


def build(out, png=None):
    build_dir = Path(out)
    npn, rppd = kit_cells()
    library = gdstk.Library("brukaz", unit=1e-6, precision=1e-9)
    cell = library.new_cell("brukaz_core")
    library.add(npn, *npn.dependencies(True), rppd)
    draw = Drawing(cell)

    nets, spine_left, spine_right, npn_top, counts = draw_npn_array(draw, npn, 0.0, 0.0)
    res_x0 = spine_right[-1] + 8.0 + len(EXTERNAL) * SPINE_PITCH
    columns, spans, units, used, ring_corner = draw_resistor_array(draw, rppd, res_x0, 0.0)

    # BUS
    # Metal5 bars below both arrays join the two npn spine groups and the resistor
    # columns of the shared nodes.
    bus_nets = nets + [node for node in columns if node not in nets]
    bus_top = -NPN_PITCH_Y - 2.0
    bus_y = {net: bus_top - index * BUS_PITCH for index, net in enumerate(bus_nets)}
    ring_x = ring_corner[0] + TIE_WIDTH / 2
    for net in bus_nets:
        xs = []
        if net in nets:
            index = nets.index(net)
            for x in (spine_left[index], spine_right[index]):
                draw.wire(4, x, bus_y[net], x, npn_top, SPINE_WIDTH)
                xs.append(x)
        if net in columns:
            draw.wire(4, columns[net], bus_y[net], columns[net], spans[net][1], SPINE_WIDTH)
            xs.append(columns[net])
        if net == "VSS":
            draw.stack(1, 4, ring_x, ring_corner[1] - TIE_WIDTH / 2)
            draw.wire(4, ring_x, bus_y[net], ring_x, ring_corner[1] - TIE_WIDTH / 2, SPINE_WIDTH)
            xs.append(ring_x)
        for x in xs:
            draw.via(4, x, bus_y[net])
        draw.wire(5, min(xs), bus_y[net], max(xs), bus_y[net], BUS_WIDTH)

    # PORTS
    for port in ("D1", "D2", "T1", "T2", "C1", "C2", "VBG", "VSS"):
        x = spine_left[nets.index(port)] if port in nets else columns[port]
        draw.label(5, port, x, bus_y[port])

    # inner nodes named for the benches' probes (v(xdut.xcore.e) and so on)
    for node in ("E", "E2", "VB"):
        draw.label(5, node, spine_left[nets.index(node)], bus_y[node], port=False)

    out_file = build_dir / "brukaz_core.gds"
    out_file.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_file))

    print(f"npn13G2 units: Q1 {counts['Q1']}, Q2 {counts['Q2']}, dummies {counts['dummy']}")
    for name in RESISTORS:
        print(f"{name}: {units[name]} units, centroid {centroid(used, name)}")
    (xmin, ymin), (xmax, ymax) = cell.bounding_box()
    print(f"brukaz_core: {xmax - xmin:.1f} x {ymax - ymin:.1f} um, {out_file}")
    if png:
        picture(cell, png)


def picture(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {1: "#2e8b57", 128: "#b22222", 5: "#b22222", 8: "#4169e1", 10: "#9370db",
               30: "#20b2aa", 50: "#daa520", 67: "#808080"}
    flat = cell.copy("flat").flatten()
    figure, axes = plt.subplots(figsize=(6.4, 5.2), dpi=100)
    for layer, colour in colours.items():
        polygons = [p.points for p in flat.polygons if p.layer == layer and p.datatype == 0]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45))
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    width, height = (flat.bounding_box()[1][k] - flat.bounding_box()[0][k] for k in (0, 1))
    axes.set_title(f"brukaz_core, {width:.0f} x {height:.0f} um")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(PROJECT / "build/gds"))
    parser.add_argument("--png")
    args = parser.parse_args(argv)
    build(args.out, args.png)


if __name__ == "__main__":
    main()
