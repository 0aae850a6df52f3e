#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
# GDS layer and datatype as the kit's KLayout deck reads them (drawing purpose only)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULES
TIE_REACH = 20.0  # um
TIE_RESOLUTION = 0.002  # um, step of the farthest-point search
COARSE_SIDES = 32  # sides of the polygon that brackets the tie reach
COARSE = math.cos(math.pi / COARSE_SIDES)


@dataclass(frozen=True)
class WideRule:
    name: str
    layer_name: str
    layer: tuple
    width: float  # um, a line counts as wide above this
    run: float  # um, parallel run must exceed this
    space: float  # um
    required: bool  # layer must be drawn


WIDE_RULES = [
    WideRule("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22, True),
    WideRule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6, True),
    *[WideRule(f"M{n}.{suffix}", f"Metal{n}", layer, width, run, space, False)
      for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    WideRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0, False),
]

# EXIT CODES
HELD = 0
VIOLATED = 1
UNREADABLE = 2
EMPTY = 3

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


@dataclass
class Result:
    rule: str
    status: str  # PASS, FAIL, N/A or EMPTY
    bound: str  # max or min
    limit: float
    worst: str = "none"
    violations: int = 0
    note: str = ""


# READING

def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError("no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise LayoutError("empty file")

    # KLayout guesses the format from the content, so a text or OASIS file
    # would be read without complaint. Only a GDS stream is accepted here.
    if head != GDS_HEADER:
        raise LayoutError("not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable GDS ({str(error).splitlines()[0]})") from None

    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        raise LayoutError("several top cells: " + ", ".join(sorted(cell.name for cell in tops)))
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def micron(value, dbu):
    return round(value / dbu)


# LU.b

def grow(region, radius):
    # Euclidean sizing: Minkowski sum with a polygon inscribed in the circle,
    # with enough vertices that it stays within one database unit of it.
    # A multiple of 8 puts vertices on both axes, so x and y reach is exact.
    sides = 8 * math.ceil(math.pi / math.acos(1 - 1 / radius) / 8) if radius > 1 else 8
    return region.minkowski_sum(polygon(radius, sides)).merged()


def polygon(radius, sides):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])


def grow_coarse(region, radius):
    # A regular 32-gon with its vertices on the circle: it lies inside the disk
    # and holds the disk of radius * cos(pi/32), at a small part of the cost of
    # the Euclidean sum on a whole core or macro.
    return region.minkowski_sum(polygon(radius, COARSE_SIDES)).merged()


def near(ties, region, radius):
    """Ties within `radius` of the region, by the 32-gon drawn round the circle."""
    return ties.interacting(grow_coarse(region, math.ceil(radius / COARSE)))


def smallest_cover(nplus, ties, below, above, step, sizing):
    """Smallest radius in (below, above] whose grown ties cover nplus, by bisection."""
    while above - below > step:
        middle = (below + above) // 2
        if (nplus - sizing(ties, middle)).is_empty():
            above = middle
        else:
            below = middle
    return above


def tie_reach(layout, top):
    """Mirrors LU.b of the kit's deck with one change. The deck flags only N+
    shapes that touch no tie grown by 20 um in octagon steps, so a long N+
    area passes if one end is near a tie. Here every point of N+ must lie
    within 20 um (Euclidean) of a tie."""
    dbu = layout.dbu
    result = Result("LU.b", "PASS", "max", TIE_REACH)

    activ = flat(layout, top, ACTIV)
    if activ.is_empty():
        result.status, result.note = "EMPTY", "no Activ, so no device to tie"
        return result

    # pwell is the cell extent less wells and blocks, as in the deck
    psd = flat(layout, top, PSD)
    digisub = flat(layout, top, DIGISUB)
    pwell = (db.Region(top.bbox()) - flat(layout, top, PWELL_BLOCK) - flat(layout, top, NWELL)
             - (digisub - digisub.sized(-1)))
    nplus = (activ - (psd + flat(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    if nplus.is_empty():
        result.status, result.note = "N/A", "no N+ Activ outside NWell"
        return result
    if ties.is_empty():
        result.status, result.violations = "FAIL", nplus.count()
        result.note = "no substrate tie"
        return result

    # Only N+ that the inner 32-gon leaves uncovered can lie beyond the limit,
    # and only ties near it can cover it.
    limit = micron(TIE_REACH, dbu)
    open_ = nplus - grow_coarse(ties, limit)
    beyond = open_ - grow(near(ties, open_, limit), limit) if not open_.is_empty() else open_
    result.violations = beyond.count()
    if result.violations:
        result.status = "FAIL"

    # Farthest N+ point: the 32-gon brackets it within cos(pi/32), and the
    # Euclidean search runs inside that bracket on the N+ and ties concerned.
    step = max(1, micron(TIE_RESOLUTION, dbu))
    if beyond.is_empty():
        outer = smallest_cover(nplus, ties, 0, math.ceil(limit / COARSE), step, grow_coarse)
    else:
        box = (nplus + ties).bbox()
        outer = smallest_cover(nplus, ties, limit, math.ceil(math.hypot(box.width(), box.height()) / COARSE),
                               step, grow_coarse)
    lower = max(0, math.floor((outer - step) * COARSE) - 1)
    candidates = nplus - grow_coarse(ties, lower) if lower > 0 else nplus
    if candidates.is_empty():
        far = lower
    else:
        far = smallest_cover(candidates, near(ties, candidates, outer), lower, outer, step, grow)
    result.worst = f"{far * dbu:.3f} um"
    return result


# WIDE-LINE SPACING

def wide_space(layout, top, rule):
    """Mirrors M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the kit's deck. The wide
    part is what survives shrinking and regrowing by half the width, and the
    space is a projection check whose parallel run must exceed the limit by
    one database unit. Wide TopMetal2 excludes inductor (IND) areas."""
    dbu = layout.dbu
    result = Result(rule.name, "PASS", "min", rule.space)

    metal = flat(layout, top, rule.layer)
    if metal.is_empty():
        result.status = "EMPTY" if rule.required else "N/A"
        result.note = f"no {rule.layer_name}"
        return result

    source = metal - flat(layout, top, IND) if rule.layer == TOPMETAL2 else metal
    half = micron(rule.width / 2, dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        result.status = "N/A"
        result.note = f"no {rule.layer_name} line wider than {rule.width:g} um"
        return result

    # Shielding is off, unlike the deck. With it on, two wide lines facing each
    # other shield themselves (each line is in both inputs) and go unflagged.
    # The search reaches twice the limit, so a passing layout shows its margin.
    space = micron(rule.space, dbu)
    pairs = metal.separation_check(wide, 2 * space, False, db.Region.Projection, None,
                                   micron(rule.run, dbu) + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    if distances:
        result.worst = f"{min(distances) * dbu:.3f} um"
    else:
        result.worst = f">{2 * space * dbu:.3f} um"

    # the same pair shows up once from each side, so markers are merged before counting
    close = pairs.with_distance(0, space, False)
    result.violations = close.polygons().merged().count()
    if result.violations:
        result.status = "FAIL"
    return result


# REPORT

def check(path):
    layout, top = load(path)
    return [tie_reach(layout, top)] + [wide_space(layout, top, rule) for rule in WIDE_RULES]


def line(path, result):
    text = (f"{path}  {result.rule:<6}  {result.status:<5} worst {result.worst}  "
            f"{result.bound} {result.limit:g} um  violations {result.violations}")
    return text + (f"  ({result.note})" if result.note else "")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS file with exactly one top cell")
    arguments = parser.parse_args(argv)

    code = HELD
    violations = unreadable = empty = checks = 0
    for path in arguments.gds:
        try:
            results = check(path)
        except LayoutError as error:
            print(f"{path}  ERROR  {error}")
            unreadable += 1
            code = max(code, UNREADABLE)
            continue
        for result in results:
            print(line(path, result))
            checks += 1
            violations += result.violations
            if result.status == "FAIL":
                code = max(code, VIOLATED)
            elif result.status == "EMPTY":
                empty += 1
                code = max(code, EMPTY)

    verdict = "PASS" if code == HELD else "FAIL"
    print(f"RULES {verdict}  GDS {len(arguments.gds)}  checks {checks}  violations {violations}  "
          f"unreadable {unreadable}  empty {empty}")
    return code


if __name__ == "__main__":
    sys.exit(main())
