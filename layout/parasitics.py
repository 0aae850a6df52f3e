#!/usr/bin/env python3
"""Drop extracted capacitors below a floor from a Magic netlist.

usage: python3 layout/parasitics.py IN.spice OUT.spice [--floor 1f]

Coupling capacitors of a few aF between the core's many inner resistor nodes
hold ngspice's transient step to femtoseconds (an op run grew from 17 s to
over 10 minutes), while together they are under a tenth of the wiring
capacitance. Each npn13G2 gets selft=0, as in the schematic, because Magic
writes no instance parameter but nx, and the kit's self-heating node stalls
at zero current. npn13G2 units with collector, base and emitter on one net
conduct only their collector-substrate leak, so each such group in a
subcircuit becomes one instance with m set to its count: the curvature
leaf's 224 leak units then cost one device evaluation in place of 224 and
leak 1.5 % more at 125 C on the leaf's bench. Every other line is copied
unchanged.
"""
import argparse
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    text = text.strip().lower()
    try:
        if text[-1] in SUFFIX:
            return float(text[:-1]) * SUFFIX[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"'{text}' is not a capacitance")


def trim(lines, floor):
    """Returns the kept lines, and the total and dropped capacitance."""
    kept, total, dropped, count = [], 0.0, 0.0, 0
    subcircuit = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = True
        if words and words[0][0] in "cC":
            if len(words) < 4:
                raise NetlistError(f"line {number}: capacitor without a value: {line.strip()}")
            capacitance = value(words[3])
            if capacitance < 0:
                raise NetlistError(f"line {number}: negative capacitance")
            total += capacitance
            count += 1
            if capacitance < floor:
                dropped += capacitance
                continue
        if len(words) > 1 and any(word.lower() == "npn13g2" for word in words) \
                and not any(word.lower().startswith("selft=") for word in words):
            line = line.rstrip("\n") + " selft=0\n"
        kept.append(line)
    if not subcircuit:
        raise NetlistError("no .subckt in the netlist")
    if count == 0:
        raise NetlistError("no capacitor in the netlist")
    return kept, total, dropped


def merge_shorted_npn(lines):
    """One instance with m = count for each group of npn13G2 units whose
    collector, base and emitter share one net, per subcircuit. Returns the
    lines and the number of units merged away."""
    merged, first, counts, removed = [], {}, {}, 0
    block = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block += 1
        shorted = (len(words) > 5 and words[0][0] in "xX"
                   and any(word.lower() == "npn13g2" for word in words)
                   and words[1] == words[2] == words[3])
        if not shorted:
            merged.append(line)
            continue
        if any(word.lower().startswith("m=") for word in words[5:]):
            raise NetlistError(f"{words[0]}: an npn13G2 with m set already")
        key = (block, tuple(words[1:5]), tuple(sorted(word.lower() for word in words[5:])))
        if key in first:
            counts[key] += 1
            removed += 1
            continue
        first[key] = len(merged)
        counts[key] = 1
        merged.append(line)
    for key, index in first.items():
        if counts[key] > 1:
            merged[index] = merged[index].rstrip("\n") + f" m={counts[key]}\n"
    return merged, removed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--floor", default="1f", help="smallest capacitor kept (default 1f)")
    args = parser.parse_args(argv)
    try:
        lines = Path(args.source).read_text().splitlines(keepends=True)
        kept, total, dropped = trim(lines, value(args.floor))
        kept, merged = merge_shorted_npn(kept)
    except (OSError, UnicodeDecodeError, NetlistError) as exc:
        print(f"parasitics: {args.source}: {exc}", file=sys.stderr)
        return 1
    Path(args.target).write_text("".join(kept))
    print(f"parasitics: {args.target}: kept {(total - dropped) * 1e15:.1f} fF of {total * 1e15:.1f} fF "
          f"({len(lines) - len(kept) - merged} capacitors under {args.floor} dropped, "
          f"{merged} shorted npn13G2 units merged)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
