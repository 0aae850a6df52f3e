#!/usr/bin/env python3
import argparse
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import NOMINAL, FigureError, Nominal, NoValue, Table, command_folder, report  # noqa: E402

TABLE = "load.dat"
STEPS = (("source_1u", 1e-6), ("sink_1u", -1e-6), ("source_10u", 10e-6), ("sink_10u", -10e-6))
CURRENT_TOLERANCE = 20e-9   # A, between a window's load current and its step
SETTLE_FRACTION = 0.01      # of the smallest change of VBG
SETTLE_FLOOR = 10e-9        # V

Window = namedtuple("Window", "iload vbg spread idd")


# STEP TABLE

def read_steps(path):
    """Windows without load, and the window of each step by name.

    iload is the current drawn from VBG, so a positive one is sourced by the
    reference. Rows are matched to steps by their current, in any order.
    """
    table = Table(path, minimum_rows=len(STEPS) + 1)
    columns = [table.real(name) for name in ("iload", "vbg", "vbg_pp", "idd")]

    unloaded = []
    loaded = {}
    for number, values in enumerate(zip(*(column.tolist() for column in columns)), start=2):
        window = Window(*values)
        if window.spread < 0:
            raise FigureError(f"{table.name}: line {number}: vbg_pp {window.spread:g} V "
                              "is negative")
        if abs(window.iload) <= CURRENT_TOLERANCE:
            unloaded.append(window)
            continue
        matches = [name for name, step in STEPS if abs(window.iload - step) <= CURRENT_TOLERANCE]
        if not matches:
            raise FigureError(f"{table.name}: line {number}: load {window.iload * 1e6:.4g} uA "
                              "is no step of the bench")
        if matches[0] in loaded:
            raise FigureError(f"{table.name}: line {number}: step {matches[0]} appears twice")
        loaded[matches[0]] = window

    missing = [name for name, _ in STEPS if name not in loaded]
    if missing:
        raise FigureError(f"{table.name}: no row for {', '.join(missing)}")
    return unloaded, loaded


# FIGURES

def load_figures(path, nominal):
    unloaded, loaded = read_steps(path)

    for window in unloaded:
        nominal.check(window.vbg, window.idd, where="without load: ")
    reference = sum(window.vbg for window in unloaded) / len(unloaded)

    changes = {name: loaded[name].vbg - reference for name, _ in STEPS}
    smallest = min(abs(change) for change in changes.values())
    limit = max(SETTLE_FRACTION * smallest, SETTLE_FLOOR)

    # a window that still moves, or a no-load state that does not come back,
    # shifts the figures by as much as the 1 uA change itself
    named = [("no load", window) for window in unloaded] + list(loaded.items())
    for name, window in named:
        if window.spread > limit:
            raise NoValue(f"{name}: vbg moves {window.spread * 1e9:.4g} nV inside its window, "
                          f"more than {limit * 1e9:.3g} nV")
    levels = [window.vbg for window in unloaded]
    if max(levels) - min(levels) > limit:
        raise NoValue(f"vbg without load differs by {(max(levels) - min(levels)) * 1e9:.4g} nV "
                      f"between windows, more than {limit * 1e9:.3g} nV")

    source = loaded["source_1u"]
    sink = loaded["sink_1u"]
    resistance = -(source.vbg - sink.vbg) / (source.iload - sink.iload)
    figures = [(f"dvbg_{name}_mv", 1000 * changes[name]) for name, _ in STEPS]
    figures.append(("rout_ohm", resistance))
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="load.py",
        description="Print the load regulation figures of one load bench run as 'name = number'.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--nominal", help="nominal parameters (default design/nominal.spice)")
    args = parser.parse_args(argv)

    folder = command_folder(args.dir, "load.py", "--dir")
    if folder is None:
        return 2

    return report("load.py",
                  lambda: (load_figures(folder / TABLE, Nominal(args.nominal or NOMINAL)), []))

if __name__ == "__main__":
    sys.exit(main())
