#!/usr/bin/env python3
"""Drop extracted capacitors below a floor from a Magic netlist.

usage: python3 layout/parasitics.py IN.spice OUT.spice [--floor 1f]

Coupling capacitors of a few aF between the core's many inner resistor nodes
hold ngspice's transient step to femtoseconds (an op run grew from 17 s to
over 10 minutes), while together they are under a tenth of the wiring
capacitance. Each npn13G2 gets selft=0, as in the schematic, because Magic
writes no instance parameter but nx, and the kit's self-heating node stalls
at zero current. Every other line is copied unchanged.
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--floor", default="1f", help="smallest capacitor kept (default 1f)")
    args = parser.parse_args(argv)
    try:
        lines = Path(args.source).read_text().splitlines(keepends=True)
        kept, total, dropped = trim(lines, value(args.floor))
    except (OSError, UnicodeDecodeError, NetlistError) as exc:
        print(f"parasitics: {args.source}: {exc}", file=sys.stderr)
        return 1
    Path(args.target).write_text("".join(kept))
    print(f"parasitics: {args.target}: kept {(total - dropped) * 1e15:.1f} fF of {total * 1e15:.1f} fF "
          f"({len(lines) - len(kept)} capacitors under {args.floor} dropped)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
