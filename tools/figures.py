#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_sweep  # noqa: E402

PROJECT = Path(__file__).resolve().parent.parent
NOMINAL = PROJECT / "design" / "nominal.spice"

VBG_LIMIT = 0.050           # V either side of vbg_nominal
IDD_LOW = 0.5               # times idd_nominal
IDD_HIGH = 1.5
VBG_BAND = 0.01             # settling band, fraction of settled value
IDD_BAND = 0.20
PSRR_FREQUENCY = 100e3
TRIM_SETTLED = 20e-6         # V between two readings of one code
TRIM_ENDS = (-40.0, 125.0)   # C, the short runs of the full-scale codes
KELVIN = 273.15
TRIM_SUPPLY = 3.3             # V, where the part is trimmed
TRIM_SUPPLIES = (3.0, 3.6)    # V, where the trimmed part is read
TRIM_TEMP = 27.0              # C, where the part is trimmed
TRIM_READ_ENDS = (-40.0, 125.0)   # C, temperatures every trimmed part is read at
IPTAT_BAND = 0.01           # compliance band, fraction of the current at 0 V
EN_HIGH = 0.9               # fraction of the supply
EN_LOW = 0.1
DISABLED_DRIFT = 0.1        # allowed change between the halves of the window
DISABLED_FLOOR = 1e-9       # A, below which a drift is not counted

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)


class FigureError(Exception):
    pass


class NoValue(Exception):
    pass


# SPICE NUMBERS AND NOMINALS

def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise FigureError(f"'{text}' is not a SPICE number")
    scale = SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def read_params(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise FigureError(f"cannot read nominals from {path}: {exc}")

    # join continuation lines, drop comments
    statements = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    params = {}
    for statement in statements:
        words = statement.split(None, 1)
        if words[0].lower() != ".param":
            continue
        body = re.sub(r"\s*=\s*", "=", words[1] if len(words) > 1 else "")
        for token in body.split():
            name, equals, value = token.partition("=")
            if not equals or not name or not value:
                raise FigureError(f"{path}: cannot parse '{token}' in .param")
            params[name.lower()] = value
    return params


class Nominal:
    def __init__(self, path):
        params = read_params(path)
        values = {}
        for name in ("vbg_nominal", "idd_nominal"):
            if name not in params:
                raise FigureError(f"{path}: parameter {name} missing")
            try:
                values[name] = spice_number(params[name])
            except FigureError as exc:
                raise FigureError(f"{path}: {name}: {exc}")
            if not values[name] > 0:
                raise FigureError(f"{path}: {name} must be positive")
        self.vbg = values["vbg_nominal"]
        self.idd = values["idd_nominal"]

    def check(self, vbg, idd=None, where=""):
        """Raise NoValue for a dead reference."""
        if abs(vbg - self.vbg) > VBG_LIMIT:
            raise NoValue(f"{where}vbg {vbg:.4f} V is {1000 * (vbg - self.vbg):+.1f} mV "
                          f"from nominal {self.vbg:.4f} V")
        if idd is not None and not IDD_LOW * self.idd <= idd <= IDD_HIGH * self.idd:
            raise NoValue(f"{where}idd {idd * 1e6:.3g} uA is outside "
                          f"{IDD_LOW * self.idd * 1e6:.3g} to {IDD_HIGH * self.idd * 1e6:.3g} uA")


# WRDATA FILES

class Table:
    """One file written by wrdata with wr_singlescale and wr_vecnames."""

    def __init__(self, path, minimum_rows=2):
        self.path = Path(path)
        self.name = self.path.name
        try:
            text = self.path.read_text()
        except FileNotFoundError:
            raise FigureError(f"{self.path}: file not found")
        except (OSError, UnicodeDecodeError) as exc:
            raise FigureError(f"{self.path}: cannot read: {exc}")
        if not text.strip():
            raise FigureError(f"{self.name}: empty file")

        # A cut-off last row can still parse as a number (9.99e-0), so the
        # final newline is the only safe sign of a complete file.
        if not text.endswith("\n"):
            raise FigureError(f"{self.name}: truncated, last line has no newline")

        lines = text.rstrip().split("\n")
        names = [name.lower() for name in lines[0].split()]
        if any(self._is_number(name) for name in names):
            raise FigureError(f"{self.name}: no header line of vector names")

        rows = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if not fields:
                raise FigureError(f"{self.name}: blank line {number} inside the data, "
                                  "one sweep expected")
            if len(fields) != len(names):
                raise FigureError(f"{self.name}: line {number} has {len(fields)} values, "
                                  f"header has {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise FigureError(f"{self.name}: line {number} is not numeric")
        if len(rows) < minimum_rows:
            raise FigureError(f"{self.name}: {len(rows)} rows, at least {minimum_rows} needed")
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            row = np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]
            raise FigureError(f"{self.name}: line {row + 2} holds NaN or infinity")

        # complex vectors repeat their name over the real and imaginary columns
        self.columns = {}
        index = 0
        while index < len(names):
            name = names[index]
            if name in self.columns:
                raise FigureError(f"{self.name}: vector {name} appears twice")
            if index + 1 < len(names) and names[index + 1] == name:
                self.columns[name] = data[:, index] + 1j * data[:, index + 1]
                index += 2
            else:
                self.columns[name] = data[:, index]
                index += 1
        self.rows = len(rows)

    @staticmethod
    def _is_number(text):
        try:
            float(text)
        except ValueError:
            return False
        return True

    def _column(self, name):
        if name not in self.columns:
            raise FigureError(f"{self.name}: vector {name} missing "
                              f"(have {', '.join(self.columns)})")
        return self.columns[name]

    def real(self, name):
        values = self._column(name)
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise FigureError(f"{self.name}: vector {name} is complex, real expected")
            values = values.real
        return values

    def complex(self, name):
        values = self._column(name)
        if not np.iscomplexobj(values):
            raise FigureError(f"{self.name}: vector {name} is real, complex expected")
        return values

    def time(self):
        time = self.real("time")
        if np.any(np.diff(time) < 0):
            raise FigureError(f"{self.name}: time runs backwards")
        return time

    def frequency(self):
        frequency = self.real("frequency")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise FigureError(f"{self.name}: frequency must be positive and rising")
        return frequency


# WINDOWS AND SETTLING

def check_window(table, time, start, stop, what):
    if not start < stop:
        raise FigureError(f"{what}: window {start:g}:{stop:g} s is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise FigureError(f"{what}: window {start:g}:{stop:g} s is outside the data "
                          f"of {table.name} ({time[0]:g} to {time[-1]:g} s)")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 2:
        raise FigureError(f"{what}: only {inside} points of {table.name} in "
                          f"{start:g}:{stop:g} s")


def clip(time, values, start, stop):
    """Samples in [start, stop] with interpolated end points."""
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return clipped_time, clipped


def window_mean(time, values, start, stop):
    # time-weighted, because the simulator's steps are uneven
    clipped_time, clipped = clip(time, values, start, stop)
    area = np.sum(0.5 * (clipped[1:] + clipped[:-1]) * np.diff(clipped_time))
    return float(area / (stop - start))


def settle_time(time, values, settled, band, start, end0, end1):
    """Last exit from the band in [start, end1] after start, or None if past end0."""
    clipped_time, clipped = clip(time, values, start, end1)
    excess = np.abs(clipped - settled) - band * abs(settled)
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(clipped) - 1:
        return None
    step = excess[last] / (excess[last] - excess[last + 1])
    crossing = clipped_time[last] + step * (clipped_time[last + 1] - clipped_time[last])
    if crossing >= end0:
        return None
    return float(crossing - start)


def peak(table, *names):
    return float(max(np.max(table.real(name)) for name in names))


# BENCHES

def bench_op(folder, nominal, args):
    table = Table(folder / "op.dat", minimum_rows=3)
    time = table.time()
    start, stop = args.final
    check_window(table, time, start, stop, "--final")

    names = ("vbg", "idd", "iptat", "vc1", "vc2", "vbe1", "vbe2")
    settled = {name: window_mean(time, table.real(name), start, stop) for name in names}
    vce_max = peak(table, "vce1", "vce2")
    vcb_max = peak(table, "vcb1", "vcb2")
    nominal.check(settled["vbg"], settled["idd"])

    return [("vbg_v", settled["vbg"]),
            ("vbg_error_mv", 1000 * (settled["vbg"] - nominal.vbg)),
            ("idd_ua", 1e6 * settled["idd"]),
            ("iptat_ua", 1e6 * settled["iptat"]),
            ("vce_max_v", vce_max),
            ("vcb_max_v", vcb_max),
            ("vc_min_v", min(settled["vc1"], settled["vc2"])),
            ("vbe_min_v", min(settled["vbe1"], settled["vbe2"])),
            ("vbe_max_v", max(settled["vbe1"], settled["vbe2"]))], []


def bench_startup(folder, nominal, args):
    table = Table(folder / "startup.dat", minimum_rows=3)
    time = table.time()
    vbg = table.real("vbg")
    idd = table.real("idd")
    vce_peak = peak(table, "vce1", "vce2")
    vbg_low = float(np.min(vbg))            # whole run, ramp and every EN edge
    vbg_high = float(np.max(vbg))

    starts = sorted(args.start)
    for begin, end0, end1 in starts:
        check_window(table, time, begin, end1, f"--start {begin:g}")
        check_window(table, time, end0, end1, f"--start {begin:g}")

    # gate every start before any settling figure
    settled = []
    for begin, end0, end1 in starts:
        vbg_settled = window_mean(time, vbg, end0, end1)
        idd_settled = window_mean(time, idd, end0, end1)
        nominal.check(vbg_settled, idd_settled, where=f"start at {begin * 1e6:g} us: ")
        settled.append((vbg_settled, idd_settled))

    vbg_times = []
    idd_times = []
    for (begin, end0, end1), (vbg_settled, idd_settled) in zip(starts, settled):
        vbg_time = settle_time(time, vbg, vbg_settled, VBG_BAND, begin, end0, end1)
        idd_time = settle_time(time, idd, idd_settled, IDD_BAND, begin, end0, end1)
        for signal, value in (("vbg", vbg_time), ("idd", idd_time)):
            if value is None:
                raise NoValue(f"start at {begin * 1e6:g} us: {signal} has not settled "
                              f"by {end0 * 1e6:g} us")
        vbg_times.append(vbg_time)
        idd_times.append(idd_time)

    return [("vbg_settle_us", 1e6 * max(vbg_times)),
            ("idd_settle_us", 1e6 * max(idd_times)),
            ("en_settle_us", 1e6 * vbg_times[-1]),
            ("vce_peak_v", vce_peak),
            ("vbg_min_v", vbg_low),
            ("vbg_max_v", vbg_high)], []


def bench_tc(folder, nominal, args):
    table = Table(folder / "tc.dat", minimum_rows=3)
    temp = table.real("temp")
    vbg = table.real("vbg")
    idd = table.real("idd")

    order = np.argsort(temp, kind="stable")
    temp, vbg, idd = temp[order], vbg[order], idd[order]
    if np.any(np.diff(temp) == 0):
        raise FigureError(f"{table.name}: a temperature appears twice")
    if not temp[0] <= 25 <= temp[-1]:
        raise FigureError(f"{table.name}: {temp[0]:g} to {temp[-1]:g} C does not include 25 C")

    for row in range(len(temp)):
        nominal.check(vbg[row], idd[row], where=f"at {temp[row]:g} C: ")

    # box method, see "Bandgap Reference Simulation: Principles and Problems",
    # section "Criteria for bandgap evaluation"
    vbg_room = float(np.interp(25.0, temp, vbg))
    tc = box_tc(temp, vbg, vbg_room)
    return [("tc_ppm", tc),
            ("vbg_min_v", float(np.min(vbg))),
            ("vbg_max_v", float(np.max(vbg)))], []


def magnitude_at(frequency, response, target, name):
    if not frequency[0] <= target <= frequency[-1]:
        raise FigureError(f"{name}: {target:g} Hz is outside {frequency[0]:g} "
                          f"to {frequency[-1]:g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise FigureError(f"{name}: zero response, no magnitude in dB")

    # dB against log frequency is exact on any straight segment of a Bode plot
    decibels = np.interp(math.log10(target), np.log10(frequency), 20 * np.log10(magnitude))
    return float(decibels)


def bench_psrr(folder, nominal, args):
    static = Table(folder / "psrr_dc.dat", minimum_rows=2)
    supply = static.real("vdd")
    vbg = static.real("vbg")
    idd = static.real("idd")
    if static.rows != 2:
        raise FigureError(f"{static.name}: {static.rows} rows, two supplies expected")
    dynamic = Table(folder / "psrr_ac.dat", minimum_rows=2)
    frequency = dynamic.frequency()
    response = dynamic.complex("vbg")

    supply_step = abs(supply[1] - supply[0])
    vbg_step = abs(vbg[1] - vbg[0])
    if supply_step == 0:
        raise FigureError(f"{static.name}: both rows at the same vdd")
    if vbg_step == 0:
        raise FigureError(f"{static.name}: vbg does not move with vdd, PSRR is unbounded")
    gain_100k = magnitude_at(frequency, response, PSRR_FREQUENCY, dynamic.name)

    for row in range(2):
        nominal.check(vbg[row], idd[row], where=f"at vdd {supply[row]:g} V: ")

    return [("psrr_dc_db", 20 * math.log10(supply_step / vbg_step)),
            ("psrr_100k_db", -gain_100k)], []


def tian_loop_gain(voltage_run, current_run):
    """Loop gain by Tian's method from a voltage run and a current run.

    vprobe lx ly, from lx (driving side) to ly (driven side), is AC 1 in the voltage run.
    iprobe 0 lx, into lx, is AC 1 in the current run; both runs write vx = v(lx), ix = i(vprobe).
    """
    frequency = voltage_run.frequency()
    if (current_run.rows != voltage_run.rows
            or not np.allclose(current_run.frequency(), frequency, rtol=1e-6, atol=0)):
        raise FigureError(f"{voltage_run.name} and {current_run.name} differ in frequency")
    v1 = voltage_run.complex("vx")
    i1 = voltage_run.complex("ix")
    v2 = current_run.complex("vx")
    i2 = current_run.complex("ix")

    # Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal
    # stability", written out for the signs of this probe
    inverse = 1 - v1 - i2 + 2 * (v1 * i2 - v2 * i1)
    if np.any(inverse == 0):
        raise FigureError(f"{voltage_run.name}: loop gain is unbounded")
    return frequency, 1 / inverse - 1


def crossing(frequency, gain):
    """First 0 dB crossing as (ugf, phase margin), or None."""
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if decibels[0] <= 0:
        return None
    below = np.nonzero(decibels <= 0)[0]
    if below.size == 0:
        return None
    high = below[0]
    low = high - 1
    fraction = decibels[low] / (decibels[low] - decibels[high])
    log_low = math.log10(frequency[low])
    log_ugf = log_low + fraction * (math.log10(frequency[high]) - log_low)
    phase_ugf = phase[low] + fraction * (phase[high] - phase[low])
    return 10 ** log_ugf, 180 + phase_ugf


def bench_loop(folder, nominal, args):
    operating = Table(folder / args.op, minimum_rows=1)
    vbg = operating.real("vbg")
    idd = operating.real("idd")
    frequency, gain = tian_loop_gain(Table(folder / "loop_v.dat"), Table(folder / "loop_i.dat"))

    loaded = None
    if (folder / "loop_v_1p.dat").exists() or (folder / "loop_i_1p.dat").exists():
        loaded = tian_loop_gain(Table(folder / "loop_v_1p.dat"), Table(folder / "loop_i_1p.dat"))

    for row in range(operating.rows):
        nominal.check(vbg[row], idd[row])

    result = crossing(frequency, gain)
    if result is None:
        raise NoValue("no 0 dB crossing of the loop gain in loop_v.dat")
    ugf, margin = result
    figures = [("gain_db", float(20 * math.log10(abs(gain[0])))),
               ("ugf_hz", ugf),
               ("pm_deg", margin)]
    notes = []
    if loaded is not None:
        result = crossing(*loaded)
        if result is None:
            notes.append("no value, pm_1p_deg: no 0 dB crossing of the loop gain in loop_v_1p.dat")
        else:
            figures.append(("pm_1p_deg", result[1]))
    return figures, notes


def trim_slots(table, name):
    """Codes and readings of the slots of trim.dat, with a check that the slots
    are exactly those of the sweep that drove the pins."""
    slots = table.real("slot")
    expected = trim_sweep.sequence()
    if slots.size != len(expected) or np.any(slots != np.arange(len(expected))):
        raise FigureError(f"{name}: slots must be 0 to {len(expected) - 1}, as in the trim sweep")
    return expected


def sweep_steps(slots, vbg):
    """Codes of the sweep from -31 to +31, and the code between each pair of
    neighbours with the step of VBG between them; -0 to +0 is no step."""
    first = trim_sweep.FIRST_SLOTS
    codes = np.array([trim_sweep.code(sign, magnitude) for sign, magnitude in slots[first:]])
    steps = np.diff(vbg[first:])
    between = ~((codes[:-1] == 0) & (codes[1:] == 0))
    return codes, (codes[:-1] + codes[1:])[between] / 2, steps[between]


def bench_trim(folder, nominal, args):
    table = Table(folder / "trim.dat", minimum_rows=3)
    slots = trim_slots(table, table.name)
    vbg = table.real("vbg")
    iptat = table.real("iptat")
    for index, (sign, magnitude) in enumerate(slots):
        if magnitude == 0:
            nominal.check(vbg[index], where=f"at code {'-' if sign else '+'}0: ")

    # the first three slots are codes 0, +31 and -31, then the sweep from -31 to +31
    full = trim_sweep.FULL_SCALE
    reading = {slot: vbg[index] for index, slot in enumerate(slots) if index >= 3}
    _, _, steps = sweep_steps(slots, vbg)
    zero, up, down = vbg[0], vbg[1], vbg[2]
    for value, (sign, magnitude) in ((up, (0, full)), (down, (1, full)), (zero, (0, 0))):
        if abs(value - reading[(sign, magnitude)]) > TRIM_SETTLED:
            raise NoValue(f"code {code_name(sign, magnitude)} reads {1000 * value:.4f} mV and "
                          f"{1000 * reading[(sign, magnitude)]:.4f} mV in its two slots, "
                          "VBG has not settled")

    ends = Table(folder / "trim_ends.dat", minimum_rows=2)
    temps = ends.real("temp")
    if temps.size != 2 or not np.allclose(temps, TRIM_ENDS):
        raise FigureError(f"{ends.name}: temperatures must be {TRIM_ENDS[0]:g} and {TRIM_ENDS[1]:g} C")
    end_zero, end_up, end_down = ends.real("vbg_zero"), ends.real("vbg_up"), ends.real("vbg_down")
    for index, temp in enumerate(TRIM_ENDS):
        nominal.check(end_zero[index], where=f"at code 0, {temp:g} C: ")
    end_steps = (end_up - end_down) / (2 * full)

    figures = [("step_max_mv", 1000 * steps.max()),
               ("step_min_mv", 1000 * steps.min()),
               ("step_up_mv", 1000 * (up - zero) / full),
               ("step_down_mv", 1000 * (zero - down) / full),
               ("reach_up_mv", 1000 * (up - zero)),
               ("reach_down_mv", 1000 * (down - zero)),
               ("sign_zero_mv", 1000 * (reading[(0, 0)] - reading[(1, 0)])),
               ("iptat_code0_ua", 1e6 * iptat[0]),
               ("iptat_up_ua", 1e6 * iptat[1]),
               ("iptat_down_ua", 1e6 * iptat[2]),
               ("step_cold_mv", 1000 * end_steps[0]),
               ("step_hot_mv", 1000 * end_steps[1]),
               ("step_ratio", end_steps[1] / end_steps[0]),
               ("step_ratio_ptat", (TRIM_ENDS[1] + KELVIN) / (TRIM_ENDS[0] + KELVIN))]
    return [(name, float(value)) for name, value in figures], []


def code_name(sign, magnitude):
    return f"{'-' if sign else '+'}{magnitude}"


class Readings:
    """The readings of one run of trimproc.dat, keyed by (code, supply)."""

    def __init__(self, table, rows):
        temps = table.real("temp")[rows]
        self.temp = float(temps[0])
        if np.any(temps != self.temp):
            held = ", ".join(f"{temp:g}" for temp in np.unique(temps))
            raise FigureError(f"{table.name}: run {table.real('run')[rows[0]]:g} holds {held} C, "
                              "one temperature expected")
        self.values = {}
        for row in rows:
            key = (int(round(table.real("code")[row])), round(float(table.real("vdd")[row]), 3))
            self.values.setdefault(key, table.real("vbg")[row])

    def get(self, code, supply, what):
        try:
            return self.values[(code, supply)]
        except KeyError:
            raise FigureError(f"trimproc.dat: no reading of {what} (code {code:+d}, "
                              f"{supply:g} V, {self.temp:g} C)")


def trimproc_groups(table):
    """The runs of trimproc.dat in order, and the index of the first run after the
    trim. The runs at 27 C come first, then one run at each other temperature."""
    runs = table.real("run")
    if np.any(np.diff(runs) < 0) or np.any(np.abs(runs - np.round(runs)) > 1e-9):
        raise FigureError(f"{table.name}: runs must be whole numbers in order")
    groups = [Readings(table, np.nonzero(runs == value)[0]) for value in np.unique(runs)]
    trimming = 0
    while trimming < len(groups) and groups[trimming].temp == TRIM_TEMP:
        trimming += 1
    if trimming < 2:
        raise FigureError(f"{table.name}: {trimming} runs at {TRIM_TEMP:g} C, the procedure needs two or more")
    temps = [group.temp for group in groups[trimming:]]
    if TRIM_TEMP in temps:
        raise FigureError(f"{table.name}: a run at {TRIM_TEMP:g} C follows one at another temperature")
    if len(set(temps)) != len(temps):
        raise FigureError(f"{table.name}: a temperature after the trim appears twice")
    missing = [temp for temp in TRIM_READ_ENDS if temp not in temps]
    if missing:
        raise FigureError(f"{table.name}: no run at {' and '.join(f'{temp:g}' for temp in missing)} C "
                          "after the trim")
    return groups, trimming


def trimmed_curve(groups, trimming, code):
    """Temperatures after the trim in rising order, with 27 C from the settled run,
    and the readings of the trimmed code there (rows) at TRIM_SUPPLIES (columns)."""
    after = sorted([groups[trimming - 1]] + groups[trimming:], key=lambda group: group.temp)
    temps = np.array([group.temp for group in after])
    readings = np.array([[group.get(code, supply, "the trimmed part") for supply in TRIM_SUPPLIES]
                         for group in after])
    return temps, readings


def box_tc(temps, vbg, vbg_room):
    """Box-method TC in ppm/C of a curve over its own span."""
    return float(np.max(vbg) - np.min(vbg)) / ((temps[-1] - temps[0]) * vbg_room) * 1e6


def trim_choice(zero, up, down, vbg_nominal):
    """Code of steps 1 to 3 of the procedure, and the step of the side used."""
    full = trim_sweep.FULL_SCALE
    error = zero - vbg_nominal
    step = (zero - down) / full if error > 0 else (up - zero) / full
    if not step > 0:
        raise NoValue(f"the full-scale codes move VBG by {1000 * (up - zero):+.3f} and "
                      f"{1000 * (down - zero):+.3f} mV, the trim acts the wrong way")
    return int(np.clip(np.rint(-error / step), -full, full)), step


def bench_trimproc(folder, nominal, args):
    table = Table(folder / "trimproc.dat", minimum_rows=3)
    codes = table.real("code")
    if np.any(np.abs(codes - np.round(codes)) > 1e-9) or np.any(np.abs(codes) > trim_sweep.FULL_SCALE):
        raise FigureError(f"{table.name}: codes must be whole numbers from -31 to +31")
    groups, trimming = trimproc_groups(table)
    first, settled = groups[0], groups[trimming - 1]

    # steps 1 to 3: code 0 and the two full-scale codes at 3.3 V
    full = trim_sweep.FULL_SCALE
    zero = first.get(0, TRIM_SUPPLY, "code 0")
    nominal.check(zero, where="at code 0: ")
    code, step = trim_choice(zero, first.get(full, TRIM_SUPPLY, "code +31"),
                             first.get(-full, TRIM_SUPPLY, "code -31"), nominal.vbg)

    # step 4: each run at 27 C holds the code and its neighbours
    moves = 0
    for group in groups[1:trimming]:
        here = abs(group.get(code, TRIM_SUPPLY, "the chosen code") - nominal.vbg)
        best = code
        for neighbour in (min(code + 1, full), max(code - 1, -full)):
            error = abs(group.get(neighbour, TRIM_SUPPLY, "a neighbour") - nominal.vbg)
            if error < here:
                best, here = neighbour, error
        if best == code:
            break
        code = best
        moves += 1
    else:
        raise FigureError(f"{table.name}: the last run at 27 C still moves the code")
    if group is not settled:
        raise FigureError(f"{table.name}: runs follow the one where the code settled at {code:+d}")

    residual = settled.get(code, TRIM_SUPPLY, "the trimmed code") - nominal.vbg
    temps, readings = trimmed_curve(groups, trimming, code)
    for value in readings.flat:
        nominal.check(value, where="after trim: ")
    errors = readings - nominal.vbg
    saturated = abs(code) == full and abs(residual) > step / 2

    # 3.3 V taken as the mean of the 3.0 and 3.6 V readings
    curve = readings.mean(axis=1)
    tc = box_tc(temps, curve, curve[temps == TRIM_TEMP][0])
    return [("trim_code", code),
            ("untrimmed_mv", 1000 * (zero - nominal.vbg)),
            ("residual_mv", 1000 * residual),
            ("error_min_mv", 1000 * float(errors.min())),
            ("error_max_mv", 1000 * float(errors.max())),
            ("step_used_mv", 1000 * step),
            ("moves", moves),
            ("saturated", int(saturated)),
            ("tc_ppm", tc)], []


def bench_iptat(folder, nominal, args):
    table = Table(folder / "iptat.dat", minimum_rows=3)
    time = table.time()
    pin = table.real("pin")
    current = table.real("iptat")
    start, stop = args.final
    check_window(table, time, start, stop, "--final")
    nominal.check(window_mean(time, table.real("vbg"), start, stop),
                  window_mean(time, table.real("idd"), start, stop))

    # the pin ramp starts at the end of the settling window
    sweep = time > stop
    pin = pin[sweep]
    current = current[sweep]
    if pin.size < 3 or np.any(np.diff(pin) <= 0):
        raise FigureError(f"{table.name}: the pin voltage must rise after {stop:g} s")
    if not (pin[0] <= 0 and pin[-1] >= 1):
        raise FigureError(f"{table.name}: the pin sweep {pin[0]:g} to {pin[-1]:g} V "
                          "does not span 0 to 1 V")

    at_zero = float(np.interp(0.0, pin, current))
    at_one = float(np.interp(1.0, pin, current))
    if not at_zero > 0:
        raise NoValue(f"IPTAT at 0 V is {at_zero * 1e6:.3g} uA, no current leaves the pin")

    # first exit from the band above 0 V, so the current holds over the whole range
    above = pin >= 0
    pin = np.concatenate(([0.0], pin[above]))
    current = np.concatenate(([at_zero], current[above]))
    excess = np.abs(current - at_zero) - IPTAT_BAND * at_zero
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        raise NoValue(f"IPTAT stays within {100 * IPTAT_BAND:g}% up to {pin[-1]:.3g} V, "
                      "the end of the sweep")
    last = outside[0] - 1
    step = -excess[last] / (excess[last + 1] - excess[last])
    compliance = pin[last] + step * (pin[last + 1] - pin[last])
    return [("iptat_0v_ua", 1e6 * at_zero),
            ("iptat_1v_ua", 1e6 * at_one),
            ("iptat_compliance_v", float(compliance))], []


def bench_disabled(folder, nominal, args):
    table = Table(folder / "disabled.dat", minimum_rows=3)
    time = table.time()
    idd = table.real("idd")
    enable = table.real("en")
    supply = table.real("supply")
    start, stop = args.final
    low, high = args.window
    check_window(table, time, start, stop, "--final")
    check_window(table, time, low, high, "--window")

    enabled = (time >= start) & (time <= stop)
    disabled = (time >= low) & (time <= high)
    if np.any(enable[enabled] < EN_HIGH * supply[enabled]):
        raise FigureError(f"{table.name}: EN is not high throughout --final {start:g}:{stop:g} s")
    if np.any(enable[disabled] > EN_LOW * supply[disabled]):
        raise FigureError(f"{table.name}: EN is not low throughout --window {low:g}:{high:g} s")
    nominal.check(window_mean(time, table.real("vbg"), start, stop),
                  window_mean(time, idd, start, stop))

    middle = 0.5 * (low + high)
    first = window_mean(time, idd, low, middle)
    second = window_mean(time, idd, middle, high)
    mean = window_mean(time, idd, low, high)
    if abs(first - second) > max(DISABLED_DRIFT * abs(mean), DISABLED_FLOOR):
        raise NoValue(f"disabled supply current still moves, {first * 1e9:.4g} nA then "
                      f"{second * 1e9:.4g} nA over the halves of the window")
    return [("idd_disabled_ua", 1e6 * mean)], []


BENCHES = {
    "op": bench_op,
    "startup": bench_startup,
    "tc": bench_tc,
    "psrr": bench_psrr,
    "loop": bench_loop,
    "trim": bench_trim,
    "trimproc": bench_trimproc,
    "iptat": bench_iptat,
    "disabled": bench_disabled,
}


# COMMAND LINE

def time_list(text, count):
    fields = text.split(":")
    if len(fields) != count:
        raise argparse.ArgumentTypeError(f"'{text}' needs {count} times separated by ':'")
    try:
        values = tuple(spice_number(field) for field in fields)
    except FigureError as exc:
        raise argparse.ArgumentTypeError(str(exc))
    if list(values) != sorted(set(values)):
        raise argparse.ArgumentTypeError(f"'{text}': times must rise")
    return values


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="figures.py",
        description="Print the figures of one testbench run as 'name = number'.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--nominal", help="nominal parameters (default design/nominal.spice)")
    parser.add_argument("--final", metavar="T0:T1", type=lambda text: time_list(text, 2),
                        help="op, iptat, disabled: settled window with EN high, in seconds")
    parser.add_argument("--window", metavar="T0:T1", type=lambda text: time_list(text, 2),
                        help="disabled: averaging window with EN low, in seconds")
    parser.add_argument("--start", metavar="T:END0:END1", action="append",
                        type=lambda text: time_list(text, 3),
                        help="startup: one start and its settling window, twice or more")
    parser.add_argument("--op", metavar="FILE", help="loop: operating point (default op_loop.dat)")
    args = parser.parse_args(argv)

    needs = {"op": {"final"}, "startup": {"start"}, "loop": {"op"}, "iptat": {"final"},
             "disabled": {"final", "window"}}
    for option in ("final", "start", "op", "window"):
        if getattr(args, option) is not None and option not in needs.get(args.bench, ()):
            parser.error(f"--{option} does not apply to {args.bench}")
    for option in ("final", "window"):
        if option in needs.get(args.bench, ()) and getattr(args, option) is None:
            parser.error(f"{args.bench} needs --{option} T0:T1")
    if args.bench == "startup" and len(args.start or []) < 2:
        parser.error("startup needs --start T:END0:END1 for each of two or more starts")
    if args.bench == "loop" and args.op is None:
        args.op = "op_loop.dat"
    return args


def command_folder(given, program, option):
    """The run folder named on the command line or in $SIGNOFF_DIR, or None
    after saying on stderr why there is none."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: no run folder, give {option} or set SIGNOFF_DIR", file=sys.stderr)
        return None
    folder = Path(folder)
    if not folder.is_dir():
        print(f"{program}: run folder {folder} not found", file=sys.stderr)
        return None
    return folder


def report(program, compute):
    """Print the figures and notes that compute() returns, or why there is no
    value, and return the exit code."""
    try:
        figures, notes = compute()
    except NoValue as reason:
        print(f"note: no value, {reason}")
        return 0
    except FigureError as exc:
        print(f"{program}: {exc}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


def main(argv=None):
    args = parse_arguments(argv)
    folder = command_folder(args.dir, "figures.py", "--dir")
    if folder is None:
        return 2

    return report(f"figures.py: {args.bench}",
                  lambda: BENCHES[args.bench](folder, Nominal(args.nominal or NOMINAL), args))


if __name__ == "__main__":
    sys.exit(main())
