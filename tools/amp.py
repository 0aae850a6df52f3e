#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

from figures import FigureError, NoValue, Table, command_folder, report

SWEEPS = 9                  # amp_0.dat, the corner's own, to amp_8.dat
MINIMUM_POINTS = 21
SUPPLY_LOW = 3.0
SUPPLY_HIGH = 3.6
TEMP_COLD = -40.0
TEMP_HOT = 125.0
SUPPLY_MATCH = 1e-3         # V
TEMP_MATCH = 0.01           # C
MO_CURRENT = 11e-6          # A, through the bench's copy of MO
MO_TOLERANCE = 0.01


class Sweep:
    """One DC sweep of INP - INN at one supply and temperature."""

    def __init__(self, path):
        table = Table(path, minimum_rows=MINIMUM_POINTS)
        self.name = table.name
        self.difference = table.real("v-sweep")
        self.out = table.real("out")
        self.target = table.real("target")
        current = table.real("mo_current")
        self.supply = self._constant(table, "supply", 1e-6)
        self.temp = self._constant(table, "temp", 1e-6)

        if np.any(np.diff(self.difference) <= 0):
            raise FigureError(f"{self.name}: INP - INN must rise through the sweep")
        if np.any(np.abs(current / MO_CURRENT - 1) > MO_TOLERANCE):
            worst = current[np.argmax(np.abs(current / MO_CURRENT - 1))]
            raise FigureError(f"{self.name}: the MO copy carries {worst * 1e6:.4g} uA, "
                              f"{MO_CURRENT * 1e6:g} uA expected, so the target is void")

    def _constant(self, table, column, spread):
        values = table.real(column)
        if np.ptp(values) > spread:
            raise FigureError(f"{self.name}: {column} moves during the sweep")
        return float(values[0])

    def where(self):
        return f"{self.name} ({self.supply:g} V, {self.temp:g} C)"

    def crossing(self):
        """INP - INN that puts OUT on the target, and the gain there."""
        error = self.out - self.target
        above = error >= 0
        steps = np.nonzero(above[1:] != above[:-1])[0]
        if len(steps) == 0:
            side = "above" if above[0] else "below"
            raise NoValue(f"{self.where()}: OUT stays {side} the target "
                          f"{self.target[0]:.4g} V from {1e3 * self.difference[0]:g} "
                          f"to {1e3 * self.difference[-1]:g} mV")
        if len(steps) > 1:
            raise NoValue(f"{self.where()}: OUT crosses the target {len(steps)} times")
        index = steps[0]
        if above[index]:
            raise FigureError(f"{self.where()}: OUT falls as INP - INN rises, "
                              "so the inputs are driven swapped")

        x0, x1 = self.difference[index], self.difference[index + 1]
        e0, e1 = error[index], error[index + 1]
        offset = x0 - e0 * (x1 - x0) / (e1 - e0)

        # A secant would give the gain of one step, 0.2 % off at a 10 uV step,
        # so a parabola through the points about the crossing gives it instead.
        window = slice(max(index - 1, 0), index + 3)
        centre = self.difference[window] - offset
        curve = np.polyfit(centre, self.out[window], 2)
        gain = curve[1]
        return float(offset), float(gain)


def read_sweeps(folder):
    sweeps = [Sweep(folder / f"amp_{index}.dat") for index in range(SWEEPS)]
    corner = sweeps[0]
    for variable, value in (("SIGNOFF_VDD", corner.supply), ("SIGNOFF_TEMP", corner.temp)):
        text = os.environ.get(variable)
        if text is None:
            continue
        try:
            expected = float(text)
        except ValueError:
            raise FigureError(f"{variable} '{text}' is not a number")
        if abs(expected - value) > (SUPPLY_MATCH if variable == "SIGNOFF_VDD" else TEMP_MATCH):
            raise FigureError(f"{corner.name} runs at {value:g}, the corner's {variable} "
                              f"is {expected:g}")

    supplies = (corner.supply, SUPPLY_LOW, SUPPLY_HIGH)
    temps = (corner.temp, TEMP_COLD, TEMP_HOT)
    for sweep in sweeps:
        if (not any(abs(sweep.supply - supply) <= SUPPLY_MATCH for supply in supplies)
                or not any(abs(sweep.temp - temp) <= TEMP_MATCH for temp in temps)):
            raise FigureError(f"{sweep.where()} is not one of the bench's points")
    return sweeps


def find(sweeps, supply, temp):
    for sweep in sweeps:
        if abs(sweep.supply - supply) <= SUPPLY_MATCH and abs(sweep.temp - temp) <= TEMP_MATCH:
            return sweep
    raise FigureError(f"no sweep at {supply:g} V and {temp:g} C")


def figures(folder):
    sweeps = read_sweeps(folder)
    corner = sweeps[0]
    offsets = {}

    def offset(supply, temp):
        sweep = find(sweeps, supply, temp)
        if sweep.name not in offsets:
            offsets[sweep.name] = sweep.crossing()[0]
        return offsets[sweep.name]

    corner_offset, corner_gain = corner.crossing()
    return [
        ("gain_db", 20 * math.log10(corner_gain)),
        ("offset_mv", 1e3 * corner_offset),
        ("offset_supply_mv", 1e3 * (offset(SUPPLY_HIGH, corner.temp)
                                    - offset(SUPPLY_LOW, corner.temp))),
        ("offset_temp_mv", 1e3 * (offset(corner.supply, TEMP_HOT)
                                  - offset(corner.supply, TEMP_COLD))),
        ("offset_supply_cold_mv", 1e3 * (offset(SUPPLY_HIGH, TEMP_COLD)
                                         - offset(SUPPLY_LOW, TEMP_COLD))),
        ("offset_supply_hot_mv", 1e3 * (offset(SUPPLY_HIGH, TEMP_HOT)
                                        - offset(SUPPLY_LOW, TEMP_HOT))),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="amp.py",
        description="Print the amplifier's DC gain and systematic offset as 'name = number'.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = command_folder(args.dir, "amp.py", "--dir")
    if folder is None:
        return 2

    return report("amp.py", lambda: (figures(folder), []))


if __name__ == "__main__":
    sys.exit(main())
