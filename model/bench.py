#!/usr/bin/env python3
import argparse
import json
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import brukaz_model as bm
import decks
from decks import SimulationError

PROJECT = decks.PROJECT
sys.path.insert(0, str(PROJECT / "tools"))
from figures import FigureError, NoValue, Nominal, Table  # noqa: E402
import noise  # noqa: E402
import trim_sweep  # noqa: E402

VCB_FIT = 0.4                # unit benches: collector 0.4 V above the base
VCB_SWEEP = (0.2, 0.7, 0.05) # collector sweep for the Early voltage
EARLY_TEMPERATURES = (-40, 27, 125)
SAMPLES = 200                # unit instances of a mismatch deck
COPIES = 40                  # mirror benches of a mismatch deck
LOOP_GM = 1e-4               # S, the mirror bench's stand-in for the core
AMP_OFFSET = 1e-3            # V, in series with the amplifier's input in one mirror copy
MAX_OFFSET = 0.05            # IC1/IC2 - 1 beyond which a mirror bench is dead
BUDGET_TEMP = -40
BUDGET_VDD = 3.0
SWEEP_STEP = 15            # C; each point is its own 35 us transient
TRIM_TEMPERATURES = (-40, 0, 27, 75, 125)
SUPPLY_RANGE = (3.0, 3.6)
READ_TEMPERATURES = (-40, 27, 125)
TRIM_START = 25e-6           # after the 10 us ramp and the start-up
# A full-scale code change settles to 4 uV in 6 us at tt, 0.015 % of its shift.
TRIM_SLOT = 6e-6
TRIM_WINDOW = 2e-6           # averaged at the end of each slot
TRIM_EDGE = 0.1e-6
SUPPLY_EDGE = 0.5e-6
CIRCUIT = bm.Circuit()


def read_columns(path, names, minimum=bm.MIN_POINTS):
    """Columns of a wrdata file by vector name; any fault in the file fails the fit."""
    try:
        table = Table(path, minimum_rows=minimum)
        return {name: table.real(name.lower()) for name in names}
    except FigureError as exc:
        raise bm.FitError(str(exc))


def sweep_temperatures():
    return list(range(-40, 126, SWEEP_STEP))


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"${name} is not set; the model runs as a signoff command bench")
    return value


def deck(title, header, *parts):
    return "\n".join([title, f".include {header}", *parts, ".end"]) + "\n"


def collect(names, steps, outfile, analysis="op"):
    """Control lines that run one analysis per step (op unless the step's own
    setup runs it) and write the named values as columns."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"let count = {len(steps)}"]
    lines += [f"let c_{name} = vector(count)" for name in names]
    for index, (setup, values) in enumerate(steps):
        lines += setup + ([analysis] if analysis else [])
        lines += [f"let c_{name}[{index}] = {values[name]}" for name in names]
        lines.append("destroy")
    lines += ["setplot new"] + [f"let {name} = const.c_{name}" for name in names]
    lines += [f"setscale {names[0]}", f"wrdata {outfile} {' '.join(names[1:])}", ".endc"]
    return lines


# RESISTOR UNIT

def resistor_values(folder, name, header, temperatures, minimum=bm.MIN_POINTS):
    """One rppd unit with 0.5 V across it, at each temperature."""
    steps = [([f"option temp={t}"], {"temp": str(t), "res": "0.5/(-i(vr))"})
             for t in temperatures]
    text = deck(f"Brukaz model: rppd unit, {name}", header,
                "vr r 0 dc 0.5", f"xr r 0 0 {decks.UNIT_RPPD}",
                *collect(["temp", "res"], steps, "resistor.dat"))
    out = decks.run(folder, name, text)
    return read_columns(out / "resistor.dat", ["temp", "res"], minimum=minimum)


def run_resistor(folder, header, temperatures):
    data = resistor_values(folder, "resistor", header, temperatures)
    return bm.fit_resistor(data["temp"], data["res"])


# NPN UNITS

def ptat_current(resistor, celsius):
    """Q1 unit current that the core sets by design: VT ln 8 / R2 / 32."""
    temperature = float(bm.kelvin(celsius))
    r2 = CIRCUIT.r2 * resistor.resistance(temperature)
    return bm.delta_vbe(bm.EMITTER_RATIO, temperature) / r2 / CIRCUIT.q1


def unit_bench(index, current):
    """A unit fed with a forced current into collector and base together, its
    collector VCB_FIT above its base, its substrate current read through vs."""
    return [f"iq{index} 0 c{index} dc {current}", f"vcb{index} c{index} b{index} dc {VCB_FIT}",
            f"vs{index} s{index} 0 dc 0", f"xq{index} c{index} b{index} 0 s{index} {decks.UNIT_NPN}"]


def run_units(folder, header, temperatures, resistor):
    """Q1's unit at its PTAT current and a unit at one eighth of it, each with
    its collector VCB_FIT above its base, so the forced current is the sum of
    collector and base currents. The substrate current is read apart."""
    netlist = unit_bench(1, "100n") + unit_bench(2, "10n")
    steps = []
    for t in temperatures:
        force1 = f"{ptat_current(resistor, t):.9e}"
        force2 = f"{ptat_current(resistor, t) / bm.EMITTER_RATIO:.9e}"
        steps.append(([f"option temp={t}", f"alter iq1 dc={force1}", f"alter iq2 dc={force2}"],
                      {"temp": str(t), "force1": force1, "vbe1": "v(b1)", "ib1": "i(vcb1)",
                       "force2": force2, "vbe2": "v(b2)", "ib2": "i(vcb2)",
                       "sub1": "i(vs1)", "sub2": "i(vs2)"}))
    names = ["temp", "force1", "vbe1", "ib1", "force2", "vbe2", "ib2", "sub1", "sub2"]
    text = deck("Brukaz model: npn13G2 units over temperature", header, *netlist,
                *collect(names, steps, "units.dat"))
    out = decks.run(folder, "units", text)
    return read_columns(out / "units.dat", names)


def run_early(folder, header, resistor):
    start, stop, step = VCB_SWEEP
    lines = unit_bench(1, "100n") + [".control", "set wr_singlescale", "set wr_vecnames"]
    for t in EARLY_TEMPERATURES:
        lines += [f"option temp={t}", f"alter iq1 dc={ptat_current(resistor, t):.9e}",
                  f"dc vcb1 {start} {stop} {step}",
                  "let vce = v(c1)", "let vbe = v(b1)", "let ib = i(vcb1)", "let isub = i(vs1)",
                  f"wrdata early_{t}.dat vce vbe ib isub", "destroy"]
    lines.append(".endc")
    out = decks.run(folder, "early", deck("Brukaz model: npn13G2 collector sweep", header, *lines))
    results = []
    for t in EARLY_TEMPERATURES:
        data = read_columns(out / f"early_{t}.dat", ["vce", "vbe", "ib", "isub"])
        results.append((t, data))
    return results


def fit_devices(units, early_runs, resistor):
    # transport current: what is forced, less base and substrate currents
    collector1 = units["force1"] - units["ib1"] - units["sub1"]
    collector2 = units["force2"] - units["ib2"] - units["sub2"]
    emission = bm.fit_emission(units["temp"], units["vbe1"] - units["vbe2"],
                               collector1 / collector2)
    saturation = bm.fit_saturation(units["temp"], collector1, units["vbe1"], emission)
    vce_fit = float(np.mean(units["vbe1"])) + VCB_FIT
    fits = []
    for t, data in early_runs:
        temperature = float(bm.kelvin(t))
        force = ptat_current(resistor, t)
        fits.append(bm.fit_early(data["vce"], force - data["ib"] - data["isub"], data["vbe"],
                                 emission.nf(temperature), temperature))
    early = bm.Early(vaf=float(np.mean([fit.vaf for fit in fits])),
                     residual=max(fit.residual for fit in fits))
    gain1 = bm.fit_gain(units["temp"], collector1, units["ib1"])
    gain2 = bm.fit_gain(units["temp"], collector2, units["ib2"])
    leakage = bm.fit_leakage(units["temp"], 0.5 * (units["sub1"] + units["sub2"]))
    return bm.Parameters(emission=emission, saturation=saturation, early=early,
                         vce_fit=vce_fit, gain1=gain1, gain2=gain2, resistor=resistor,
                         leakage=leakage)


# MIRROR AND AMPLIFIER

FIXTURE = """
* Mirror, amplifier, cascodes and start-up as in the top level, with the core
* replaced by two collector sinks. The transconductor on C1 closes the loop as
* the core does (VBG up, Q1's current up), so the blocks settle where their
* own offset puts them, and IC1/IC2 - 1 = gm (VBG - REF) / I.
.subckt {name} VDD REF VBG C1 C2
xcasc T1 T2 C1 C2 VBG VCASC 0 brukaz_cascode
xamp VDD 0 {amp_input} T2 OUT D2 brukaz_amp{amp_offset}
xstart VDD 0 VDD D1 D2 OUT GATE VBN VCASC brukaz_startup
xptat VDD 0 D1 D2 T1 T2 VBN VCASC GATE VBG IPTAT 0 0 0 0 0 0 brukaz_ptat
{sense}
xload VBG 0 0 rppd w=2u l={load_length}u
rip IPTAT 0 100k
.ends {name}
"""


def fixture_text(name, units1=None, units2=None, amp_offset=0.0):
    """The mirror bench with RC1 and RC2 of the given unit counts, or, with
    None, each as one long rppd, which the mismatch copies use for speed.
    amp_offset puts a voltage source in series with the amplifier's T1 input."""
    lines = []
    for side, count in ((1, units1), (2, units2)):
        if count is None:
            lines.append(f"xrc{side} D{side} T{side} 0 rppd w=2u l={6.2 * CIRCUIT.rc:g}u")
            continue
        nodes = [f"D{side}"] + [f"S{side}_{k}" for k in range(1, count)] + [f"T{side}"]
        lines += [f"xrc{side}_{k} {nodes[k]} {nodes[k + 1]} 0 {decks.UNIT_RPPD}"
                  for k in range(count)]
    offset = f"\nvos T1S T1 dc {amp_offset:g}" if amp_offset else ""
    return FIXTURE.format(name=name, sense="\n".join(lines), amp_input="T1S" if amp_offset else "T1",
                          amp_offset=offset, load_length=f"{6.2 * (CIRCUIT.r3 + CIRCUIT.r4):g}")


def check_offset(name, offsets):
    # a copy off its operating point reads as a huge current ratio
    worst = float(np.max(np.abs(offsets)))
    if worst > MAX_OFFSET:
        raise SimulationError(f"{name}: IC1/IC2 - 1 reaches {worst:.3g}, a copy is off its "
                              "operating point")


def fixture_copy(index, vdd, current, name="brukaz_mirror_bench"):
    nodeset = (f".nodeset v(vbg{index})=1.2 v(c1_{index})=1.22 v(c2_{index})=1.22 "
               f"v(x{index}.d1)={vdd - 1.09:.3f} v(x{index}.d2)={vdd - 1.09:.3f} "
               f"v(x{index}.t1)={vdd - 1.24:.3f} v(x{index}.t2)={vdd - 1.24:.3f} "
               f"v(x{index}.vcasc)=2.2 v(x{index}.vbn)=0.79 v(x{index}.xstart.gs)=0.02")
    return [f"x{index} vdd ref vbg{index} c1_{index} c2_{index} {name}",
            f"is1_{index} c1_{index} 0 dc {current:.9e}",
            f"is2_{index} c2_{index} 0 dc {current:.9e}",
            f"g{index} c1_{index} 0 vbg{index} ref {LOOP_GM}", nodeset]


def run_mirror(folder, header, netlist, vdd, currents):
    """IC1/IC2 - 1 and the collector voltage over temperature. A second copy
    with RC1 one unit long gives the offset per relative error of RC1/RC2."""
    rc = CIRCUIT.rc
    lines = [f".include {netlist}",
             fixture_text("brukaz_mirror_bench", rc, rc),
             fixture_text("brukaz_mirror_bench_long", rc + 1, rc),
             f"vdd vdd 0 dc {vdd}", "vref ref 0 dc 1.2",
             *fixture_copy(1, vdd, currents[0][1]),
             *fixture_copy(2, vdd, currents[0][1], "brukaz_mirror_bench_long")]
    steps = []
    for t, current in currents:
        setup = [f"option temp={t}"] + [f"alter is{side}_{copy} dc={current:.9e}"
                                         for side in (1, 2) for copy in (1, 2)]
        values = {"temp": str(t),
                  "offset": f"{LOOP_GM}*(v(vbg1)-v(ref))/{current:.9e}",
                  "long": f"{LOOP_GM}*(v(vbg2)-v(ref))/{current:.9e}",
                  "vc1": "v(c1_1)", "vc2": "v(c2_1)"}
        steps.append((setup, values))
    names = ["temp", "offset", "long", "vc1", "vc2"]
    text = deck("Brukaz model: mirror and amplifier offset over temperature", header, *lines,
                *collect(names, steps, "mirror.dat"))
    out = decks.run(folder, "mirror", text)
    data = read_columns(out / "mirror.dat", names)
    check_offset("mirror", np.concatenate([data["offset"], data["long"]]))
    data["per_rc"] = (data["long"] - data["offset"]) * rc
    return data


def run_amp_offset(folder, header, netlist, vdd, currents, mirror):
    """IC1/IC2 - 1 per volt at the amplifier's input over TRIM_TEMPERATURES,
    from a mirror copy with AMP_OFFSET in series with its T1 input, against
    the plain copy of the mirror bench."""
    # 27 C falls between the sweep's temperatures
    temps, values = zip(*currents)
    currents = {t: float(np.interp(t, temps, values)) for t in TRIM_TEMPERATURES}
    lines = [f".include {netlist}",
             fixture_text("brukaz_mirror_bench_shifted", CIRCUIT.rc, CIRCUIT.rc, AMP_OFFSET),
             f"vdd vdd 0 dc {vdd}", "vref ref 0 dc 1.2",
             *fixture_copy(1, vdd, currents[TRIM_TEMPERATURES[0]], "brukaz_mirror_bench_shifted")]
    steps = []
    for t in TRIM_TEMPERATURES:
        current = currents[t]
        steps.append(([f"option temp={t}"] + [f"alter is{side}_1 dc={current:.9e}" for side in (1, 2)],
                      {"temp": str(t), "shifted": f"{LOOP_GM}*(v(vbg1)-v(ref))/{current:.9e}"}))
    text = deck("Brukaz model: mirror offset with a voltage at the amplifier's input", header,
                *lines, *collect(["temp", "shifted"], steps, "amp_offset.dat"))
    out = decks.run(folder, "amp_offset", text)
    data = read_columns(out / "amp_offset.dat", ["temp", "shifted"])
    check_offset("amp_offset", data["shifted"])
    if not np.allclose(data["temp"], TRIM_TEMPERATURES):
        raise SimulationError(f"amp_offset: temperatures {data['temp'].tolist()} are not "
                              f"{list(TRIM_TEMPERATURES)}")
    plain = np.interp(data["temp"], mirror["temp"], mirror["offset"])
    per_volt = (data["shifted"] - plain) / AMP_OFFSET
    if np.any(per_volt * per_volt[0] <= 0):
        raise SimulationError("amp_offset: the offset per volt changes sign over temperature")
    return data["temp"], per_volt


def run_mirror_mismatch(folder, name, header, netlist, vdd, current):
    """IC1/IC2 - 1 of COPIES independent copies at the budget point."""
    lines = [f".include {netlist}", fixture_text("brukaz_mirror_bench_mc"),
             f"vdd vdd 0 dc {vdd}", "vref ref 0 dc 1.2"]
    for index in range(1, COPIES + 1):
        lines += fixture_copy(index, vdd, current, "brukaz_mirror_bench_mc")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"option temp={BUDGET_TEMP}", "op", f"let count = {COPIES}",
              "let copy = vector(count)", "let offset = vector(count)"]
    for index in range(1, COPIES + 1):
        lines.append(f"let offset[{index - 1}] = {LOOP_GM}*(v(vbg{index})-v(ref))/{current:.9e}")
    lines += ["setscale copy", f"wrdata {name}.dat offset", ".endc"]
    out = decks.run(folder, name, deck(f"Brukaz model: {name}", header, *lines))
    data = read_columns(out / f"{name}.dat", ["copy", "offset"], minimum=COPIES)
    check_offset(name, data["offset"])
    return data["offset"]


# CURVATURE LEAF

def run_leaf(folder, header, netlist, vdd, vbg, currents, collector):
    """Net T2 sink and net current into C1 of the leaf over temperature, at
    the model's branch current and collector voltage."""
    lines = [f".include {netlist}",
             *decks.leaf_fixture(vdd, vbg, currents[0][1], collector(currents[0][0]))]
    steps = []
    for t, current in currents:
        steps.append(([f"option temp={t}", f"alter ib dc={current:.9e}",
                       f"alter vc1 dc={collector(t):.4f}"],
                      {"temp": str(t), "branch": f"{current:.9e}", "sink": "i(vt2)",
                       "source": "i(vc1)"}))
    names = ["temp", "branch", "sink", "source"]
    text = deck("Brukaz model: curvature leaf over temperature", header, *lines,
                *collect(names, steps, "leaf.dat"))
    out = decks.run(folder, "leaf", text)
    return read_columns(out / "leaf.dat", names)


# UNIT SPREADS

def run_unit_mismatch(folder, header_text, temperatures):
    """SAMPLES separate rppd units and npn13G2 units, each with its own draw."""
    header = Path(folder) / "unit_mismatch.header.spice"
    header.write_text(decks.mismatch_header(header_text, {"res", "hbt"}))
    lines = ["vr r 0 dc 0.5", "vb b 0 dc 0.6", "vc c 0 dc 1.0"]
    for k in range(SAMPLES):
        lines += [f"vr{k} r m{k} dc 0", f"xr{k} m{k} 0 0 {decks.UNIT_RPPD}",
                  f"vq{k} c n{k} dc 0", f"xq{k} n{k} b 0 0 {decks.UNIT_NPN}"]
    tags = {t: f"{t}".replace("-", "m") for t in temperatures}
    names = [f"{kind}_{tags[t]}" for t in temperatures for kind in ("res", "ic")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"let count = {SAMPLES}",
              "let c_index = vector(count)"]
    lines += [f"let c_{name} = vector(count)" for name in names]
    for t in temperatures:
        # about 100 nA a unit at either temperature
        base = 0.6 + 0.0017 * (27 - t)
        lines += [f"option temp={t}", f"alter vb dc={base:.4f}", "op"]
        lines += [f"let c_res_{tags[t]}[{k}] = 0.5/i(vr{k})" for k in range(SAMPLES)]
        lines += [f"let c_ic_{tags[t]}[{k}] = i(vq{k})" for k in range(SAMPLES)]
        lines.append("destroy")
    lines += ["setplot new", "let index = const.c_index"]
    lines += [f"let {name} = const.c_{name}" for name in names]
    lines += ["setscale index", f"wrdata units_mismatch.dat {' '.join(names)}", ".endc"]
    out = decks.run(folder, "units_mismatch",
                    deck("Brukaz model: unit mismatch", str(header), *lines))
    return read_columns(out / "units_mismatch.dat", ["index"] + names, minimum=SAMPLES)


# RESISTOR CORNERS

def run_tolerance(folder, header_text):
    """Unit resistance in the kit's typical, low and high resistor sections at T0."""
    values = {}
    for corner in ("typ", "bcs", "wcs"):
        header = Path(folder) / f"res_{corner}.header.spice"
        header.write_text(decks.switch_sections(header_text, {"res"}, lambda _: f"res_{corner}"))
        values[corner] = resistor_values(folder, f"res_{corner}", header, [27], minimum=1)["res"][0]
    return [values["bcs"] / values["typ"] - 1, values["wcs"] / values["typ"] - 1]


# WHOLE REFERENCE

def run_reference(folder, header, netlist, nominal):
    """VBG of the whole reference at each sweep temperature, each from its own
    ramped start, as the tc bench reads it."""
    steps = [([f"option temp={t}", "tran 100n 35u 0 250n",
               "meas tran reference_vbg avg v(vbg) from=30u to=35u"],
              {"temp": str(t), "vbg": "reference_vbg"})
             for t in sweep_temperatures()]
    body = [f".include {netlist}", decks.top_subcircuit(),
            "vdd vdd 0 pwl(0 0 10u {vdd})", "ren vdd en 1k",
            f".include {PROJECT / 'bench' / 'trim_code0.spice'}",
            "xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz", "cl vbg 0 10p", "rip iptat 0 100k",
            *collect(["temp", "vbg"], steps, "reference.dat", analysis=None)]
    out = decks.run(folder, "reference", deck("Brukaz model: VBG over temperature", header, *body))
    data = read_columns(out / "reference.dat", ["temp", "vbg"])
    temps, vbg = data["temp"], data["vbg"]
    if not np.allclose(temps, sweep_temperatures()):
        raise SimulationError(f"reference: temperatures {temps.tolist()} are not the sweep's")
    for t, value in zip(temps, vbg):
        try:
            nominal.check(value, where=f"reference at {t:g} C: ")
        except NoValue as exc:
            raise SimulationError(f"{exc}; the reference did not settle at its working point")
    return temps, vbg


# TRIM STEP AND SUPPLY

def trim_slots():
    """(code, supply) of each slot: codes 0, +31 and -31 at the trim supply,
    then code 0 at both ends of the supply range."""
    full, trim = bm.FULL_SCALE, bm.TRIM_VDD
    return [(0, trim), (full, trim), (-full, trim)] + [(0, vdd) for vdd in SUPPLY_RANGE]


def trim_levels(code):
    """Levels of TRIM5..TRIM0 for a signed code; TRIM5 high for a negative one."""
    try:
        return trim_sweep.pin_levels([(int(code < 0), abs(code))])[0]
    except ValueError as exc:
        raise SimulationError(f"trim code {code:+d}: {exc}")


def slot_pwl(values, edge):
    """A source that holds values[k] through slot k and follows the supply
    ramp in the first slot."""
    points = [(0.0, 0.0), (10e-6, values[0])]
    for slot in range(1, len(values)):
        if values[slot] != values[slot - 1]:
            time = TRIM_START + slot * TRIM_SLOT
            points += [(time, values[slot - 1]), (time + edge, values[slot])]
    return "pwl(" + " ".join(f"{time * 1e6:.6g}u {value:g}" for time, value in points) + ")"


def run_trim(folder, header, netlist, nominal):
    """VBG of the whole reference in each slot at each of TRIM_TEMPERATURES."""
    slots = trim_slots()
    supplies = [vdd for _, vdd in slots]
    levels = [trim_levels(code) for code, _ in slots]
    body = [f".include {netlist}", decks.top_subcircuit(),
            f"vdd vdd 0 {slot_pwl(supplies, SUPPLY_EDGE)}", "ren vdd en 1k"]
    for pin in range(6):
        name = 5 - pin
        drive = [vdd * level[pin] for vdd, level in zip(supplies, levels)]
        body += [f"vtrim{name} trimx{name} 0 {slot_pwl(drive, TRIM_EDGE)}",
                 f"rt{name} trimx{name} t{name} 1k"]
    body += ["xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz", "cl vbg 0 10p",
             "rip iptat 0 100k"]

    names = ["temp", "zero", "up", "down", "low", "high"]
    stop = TRIM_START + len(slots) * TRIM_SLOT
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             f"let count = {len(TRIM_TEMPERATURES)}"]
    lines += [f"let c_{name} = vector(count)" for name in names]
    for index, t in enumerate(TRIM_TEMPERATURES):
        # meas keeps 7 digits, so it averages the deviation from 1.2 V
        lines += [f"option temp={t}", f"tran 100n {stop * 1e6:g}u", "let dev = v(vbg) - 1.2",
                  f"let c_temp[{index}] = {t}"]
        for slot, name in enumerate(names[1:]):
            end = TRIM_START + (slot + 1) * TRIM_SLOT
            lines += [f"meas tran slot{slot} avg dev from={(end - TRIM_WINDOW) * 1e6:g}u "
                      f"to={end * 1e6:g}u", f"let c_{name}[{index}] = 1.2 + slot{slot}"]
        lines.append("destroy")
    lines += ["setplot new"] + [f"let {name} = const.c_{name}" for name in names]
    lines += ["setscale temp", f"wrdata trim.dat {' '.join(names[1:])}", ".endc"]
    out = decks.run(folder, "trim", deck("Brukaz model: trim step and supply over temperature",
                                         header, *body, *lines))
    data = read_columns(out / "trim.dat", names)
    if not np.allclose(data["temp"], TRIM_TEMPERATURES):
        raise SimulationError(f"trim: temperatures {data['temp'].tolist()} are not "
                              f"{list(TRIM_TEMPERATURES)}")
    for name in ("zero", "low", "high"):
        for t, value in zip(data["temp"], data[name]):
            try:
                nominal.check(value, where=f"trim bench, code 0, {t:g} C: ")
            except NoValue as exc:
                raise SimulationError(f"{exc}; the reference did not start")
    return data


def supply_shift(data):
    """VBG at code 0 less VBG at the trim supply, against temperature and supply."""
    supplies = [SUPPLY_RANGE[0], bm.TRIM_VDD, SUPPLY_RANGE[1]]
    shifts = [data["low"] - data["zero"], np.zeros_like(data["zero"]), data["high"] - data["zero"]]

    def shift(celsius, vdd):
        if not supplies[0] - 1e-9 <= vdd <= supplies[-1] + 1e-9:
            raise SimulationError(f"supply {vdd:g} V is outside the simulated "
                                  f"{supplies[0]:g} to {supplies[-1]:g} V")
        at = [float(np.interp(celsius, data["temp"], column)) for column in shifts]
        return float(np.interp(vdd, supplies, at))
    return shift


def predict_trimmed(parameters, mismatch, mirror, trim_data, context):
    """The model's error after a trim at 27 C and 3.3 V."""
    trim = bm.fit_trim_step(trim_data["temp"], trim_data["zero"], trim_data["up"],
                            trim_data["down"])
    shift = supply_shift(trim_data)

    def normalised(temps, values):
        reference = float(np.interp(BUDGET_TEMP, temps, values))
        return interpolator(temps, values / reference)

    # The kit's MOS mismatch is mostly a threshold shift, so the mirror's
    # offset follows a fixed voltage at the amplifier's input, not a fixed
    # current ratio. A unit's TC spread grows from nothing at T0.
    shapes = bm.Shapes(offset_mos=normalised(*mirror["amp_offset"]),
                       offset_res=normalised(mirror["temp"], mirror["per_rc"]),
                       tc_unit=lambda celsius: (celsius - 27.0) / (BUDGET_TEMP - 27.0))

    def systematic(celsius, vdd):
        return (bm.vbg(parameters, celsius) - context["nominal"]
                + shift(celsius, vdd) - shift(celsius, context["vdd"]))

    points = [(t, vdd) for t in READ_TEMPERATURES for vdd in SUPPLY_RANGE]
    result = bm.trimmed_error(parameters, mismatch, trim, systematic, sweep_temperatures(),
                              points, shapes)
    return result, trim, shift


# NOISE

def run_noise(folder, header, netlist):
    """The noise bench's deck on the same netlist; its figures are .noise estimates."""
    body = [f".include {netlist}", decks.top_subcircuit(),
            decks.bench_body(PROJECT / "bench" / "noise.sp")]
    out = decks.run(folder, "noise", deck("Brukaz model: output noise", header, *body))
    shutil.copyfile(out / "noise.dat", Path(folder) / "noise.dat")
    try:
        return noise.noise_figures(out / "noise.dat")
    except noise.NoiseError as exc:
        raise SimulationError(f"noise: {exc}")


# MODEL

def interpolator(temps, values):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    return lambda celsius: float(np.interp(celsius, temps, values))


def build(folder, header, netlist, vdd, nominal_vbg):
    header_text = decks.read_header(header)
    temps = sweep_temperatures()
    resistor = run_resistor(folder, header, temps)
    units = run_units(folder, header, temps, resistor)
    early = run_early(folder, header, resistor)
    parameters = fit_devices(units, early, resistor)

    # the mirror bench runs at the branch currents of the model without offset
    currents = [(t, bm.reference(parameters, t)["ic2"]) for t in temps]
    mirror = run_mirror(folder, header, netlist, vdd, currents)
    mirror["amp_offset"] = run_amp_offset(folder, header, netlist, vdd, currents, mirror)
    parameters.offset = interpolator(mirror["temp"], mirror["offset"])
    parameters.collector = interpolator(mirror["temp"], 0.5 * (mirror["vc1"] + mirror["vc2"]))

    leaf = run_leaf(folder, header, netlist, vdd, nominal_vbg, currents,
                    interpolator(mirror["temp"], mirror["vc1"]))
    parameters.leaf = bm.fit_leaf(leaf["temp"], leaf["branch"], leaf["sink"], leaf["source"],
                                  parameters.leakage)
    return parameters, header_text, mirror


def budget(folder, header_text, netlist, parameters, mirror):
    current = bm.reference(parameters, BUDGET_TEMP)["ic2"]
    folder = Path(folder)
    mos_header = folder / "mos_mismatch.header.spice"
    mos_header.write_text(decks.mismatch_header(header_text, {"mos"}))
    offset_mos = run_mirror_mismatch(folder, "mirror_mos", mos_header, netlist, BUDGET_VDD, current)
    spread = run_unit_mismatch(folder, header_text, [27, BUDGET_TEMP])
    tag = f"{BUDGET_TEMP}".replace("-", "m")
    r27, rcold = spread["res_27"], spread[f"res_{tag}"]
    r_unit = float(np.std(np.log(r27), ddof=1))
    mismatch = {
        "offset_mos": float(np.std(offset_mos, ddof=1)),
        # RC1 against RC2: each the sum of RC units
        "offset_res": abs(float(np.interp(BUDGET_TEMP, mirror["temp"], mirror["per_rc"])))
                      * r_unit * math.sqrt(2 / CIRCUIT.rc),
        "is_unit": float(np.std(np.log(spread[f"ic_{tag}"]), ddof=1)),
        "r_unit": r_unit,
        "tc_unit": float(np.std(np.log(rcold / r27), ddof=1)),
        "tolerance": run_tolerance(folder, header_text),
        "offset_mos_mean": float(np.mean(offset_mos)),
    }
    terms = bm.error_budget(parameters, BUDGET_TEMP, mismatch)
    return terms, mismatch


# REPORT

def plot(path, temps, simulated, predicted, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(temps, np.asarray(simulated) * 1e3, "o", markersize=3, label="transistors (X)")
    top.plot(temps, np.asarray(predicted) * 1e3, "-", label="model (M)")
    top.set_ylabel("VBG (mV)")
    top.legend(frameon=False)
    top.set_title(f"Brukaz VBG(T), {corner} corner")
    bottom.plot(temps, (np.asarray(predicted) - np.asarray(simulated)) * 1e3, "-o", markersize=3)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("model - X (mV)")
    bottom.set_xlabel("temperature (C)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def report(parameters, temps, simulated, predicted, terms, mismatch, context):
    emission, saturation, early = parameters.emission, parameters.saturation, parameters.early
    figures = {
        "model_error_mv": 1e3 * bm.worst_difference(predicted, simulated),
        "vbg_error_mv": 1e3 * (bm.vbg(parameters, 27.0) - context["nominal"]),
        "eg_ev": saturation.eg,
        "xti": saturation.xti,
        "nf_27c": emission.nf0,
        "tnf_ppm": 1e6 * emission.tnf,
        "vaf_v": early.vaf,
        "vbe_residual_uv": 1e6 * saturation.residual,
        "dvbe_residual_uv": 1e6 * emission.residual,
        "early_residual_ppm": 1e6 * early.residual,
        "offset_ppm": 1e6 * parameters.offset(27.0),
    }
    figures.update(leaf_figures(parameters, temps, simulated))
    keys = {"mirror mismatch": "mirror_sigma_mv", "collector-current mismatch": "collector_sigma_mv",
            "resistor mismatch": "resistor_sigma_mv", "resistor tolerance": "tolerance_bound_mv",
            "resistor TC": "tc_bound_mv", "resistor TC mismatch": "tc_mismatch_sigma_mv"}
    for term in terms:
        figures[keys[term.name]] = 1e3 * term.volts
    figures["total_sigma_mv"] = 1e3 * bm.total_sigma(terms)
    trimmed, trim, shift = context["trimmed"]
    figures.update(trimmed_figures(trimmed, trim, shift, keys))

    document = {
        "corner": context["corner"], "process": context["process"], "vdd": context["vdd"],
        "temp": context["temp"],
        "source": "every drawn leaf extracted",
        "fit": {"eg_ev": saturation.eg, "xti": saturation.xti, "nf_27c": emission.nf0,
                "tnf_per_k": emission.tnf, "vaf_v": early.vaf,
                "vbe_residual_mv": 1e3 * saturation.residual,
                "dvbe_residual_mv": 1e3 * emission.residual,
                "early_residual_pct": 100 * early.residual,
                "beta_q1_27c": parameters.gain1.beta0, "beta_q2_27c": parameters.gain2.beta0,
                "xtb": parameters.gain1.xtb,
                "r_unit_ohm": parameters.resistor.r0, "r_tc1": parameters.resistor.tc1,
                "r_tc2": parameters.resistor.tc2},
        "offset": {"current_ratio_error": parameters.offset(27.0),
                   "vbg_shift_mv": 1e3 * (bm.vbg(parameters, 27.0)
                                          - bm.vbg(parameters, 27.0, {"delta": -parameters.offset(27.0)}))},
        "errors": [{"name": term.name, "kind": term.kind, "mv": 1e3 * term.volts,
                    "process": context["process"], "temp": BUDGET_TEMP, "vdd": BUDGET_VDD}
                   for term in terms],
        "mismatch_inputs": mismatch,
        "total_sigma_mv": figures["total_sigma_mv"],
        "vbg": {"temp_c": [float(t) for t in temps], "simulated_v": [float(v) for v in simulated],
                "model_v": [float(v) for v in predicted]},
        "model_error_mv": figures["model_error_mv"], "vbg_error_mv": figures["vbg_error_mv"],
        "leaf": {"flat": parameters.leaf.flat, "k": parameters.leaf.k,
                 "tilt": parameters.leaf.tilt, "tilt_slope": parameters.leaf.tilt_slope,
                 "residual": parameters.leaf.residual,
                 "k_target": figures["leaf_k_target"],
                 "unsunk_curvature_c": figures["unsunk_curvature_c"],
                 "model_curvature_c": figures["model_curvature_c"],
                 "vbg_curvature_c": figures["vbg_curvature_c"],
                 "terms_mv": {f"{t:g}": {name: 1e3 * volts for name, volts
                                         in bm.leaf_terms(parameters, t).items()}
                              for t in READ_TEMPERATURES}},
    }
    document["trimmed"] = {
        "trim_celsius": bm.TRIM_CELSIUS, "trim_vdd": bm.TRIM_VDD,
        "step_celsius": [float(t) for t in trim.celsius],
        "step_up_mv": [1e3 * float(v) for v in trim.up],
        "step_down_mv": [1e3 * float(v) for v in trim.down],
        "supply_shift_mv": {f"{vdd:g}": [1e3 * shift(float(t), vdd) for t in trim.celsius]
                            for vdd in SUPPLY_RANGE},
        "terms": [{"name": term.name, "kind": term.kind, "mv": 1e3 * trimmed.terms[term.name]}
                  for term in terms],
        "quantisation_mv": 1e3 * trimmed.quantisation,
        "untrimmed_27c_sigma_mv": 1e3 * trimmed.untrimmed,
        "sigma_mv": 1e3 * trimmed.sigma, "sigma_celsius": trimmed.sigma_celsius,
        "low_mv": 1e3 * trimmed.low, "high_mv": 1e3 * trimmed.high,
        "points": [{"temp": row["celsius"], "vdd": row["vdd"], "side": row["side"],
                    "mean_mv": 1e3 * row["mean"], "sigma_mv": 1e3 * row["sigma"]}
                   for row in trimmed.points],
    }
    if context.get("noise"):
        document["noise"] = context["noise"]
        figures.update(context["noise"])
    return figures, document


def leaf_figures(parameters, temps, simulated):
    """The leaf's fit, and the curvature c of VBG(T) without the leaf's T2
    sink (M), with it (M) and of the transistors (X), with the k that would
    cancel the first."""
    leaf = parameters.leaf
    gain = 1 + parameters.circuit.r3 / parameters.circuit.r4

    def unsunk(celsius):
        terms = bm.leaf_terms(parameters, celsius)
        return bm.vbg(parameters, celsius) - terms["curvature"]

    bare = bm.fit_bow(temps, [unsunk(t) for t in temps], gain)
    model = bm.fit_bow(temps, [bm.vbg(parameters, t) for t in temps], gain)
    transistors = bm.fit_bow(temps, simulated, gain)
    levers = bm.lever(parameters, 27.0) / bm.thermal_voltage(bm.T0)
    hot, cold = READ_TEMPERATURES[-1], READ_TEMPERATURES[0]
    return {
        "leaf_k": leaf.k,
        "leaf_k_target": gain * bare.c / levers,
        "leaf_flat_ppm": 1e6 * leaf.flat,
        "leaf_tilt_ppm": 1e6 * leaf.tilt,
        "leaf_tilt_slope_ppm": 1e6 * leaf.tilt_slope,
        "leaf_residual_ppm": 1e6 * leaf.residual,
        "lever_vt": levers,
        "unsunk_curvature_c": bare.c,
        "model_curvature_c": model.c,
        "vbg_curvature_c": transistors.c,
        "leaf_curvature_cold_mv": 1e3 * bm.leaf_terms(parameters, cold)["curvature"],
        "leaf_curvature_hot_mv": 1e3 * bm.leaf_terms(parameters, hot)["curvature"],
        "leaf_tilt_27c_mv": 1e3 * bm.leaf_terms(parameters, 27.0)["tilt"],
        "leaf_leak_hot_mv": 1e3 * bm.leaf_terms(parameters, hot)["leak"],
    }


def trimmed_figures(trimmed, trim, shift, keys):
    cold, hot = TRIM_TEMPERATURES[0], TRIM_TEMPERATURES[-1]
    figures = {
        "trim_step_up_mv": 1e3 * trim.step("up", bm.TRIM_CELSIUS),
        "trim_step_down_mv": 1e3 * trim.step("down", bm.TRIM_CELSIUS),
        "trim_step_ratio": np.mean([trim.step(side, hot) / trim.step(side, cold)
                                    for side in bm.SIDES]),
        "supply_low_mv": 1e3 * shift(bm.TRIM_CELSIUS, SUPPLY_RANGE[0]),
        "supply_high_mv": 1e3 * shift(bm.TRIM_CELSIUS, SUPPLY_RANGE[1]),
        "untrimmed_27c_sigma_mv": 1e3 * trimmed.untrimmed,
    }
    for name, volts in trimmed.terms.items():
        figures[keys[name].replace("_mv", "_trimmed_mv")] = 1e3 * volts
    figures["quantisation_sigma_mv"] = 1e3 * trimmed.quantisation
    figures["trimmed_sigma_mv"] = 1e3 * trimmed.sigma
    figures["trimmed_low_mv"] = 1e3 * trimmed.low
    figures["trimmed_high_mv"] = 1e3 * trimmed.high
    return figures


def show(folder):
    try:
        document = json.loads((folder / "model.json").read_text())
    except (OSError, ValueError) as exc:
        print(f"model: no finished run in {folder} ({exc})", file=sys.stderr)
        return 1
    fit = document["fit"]
    print(f"Brukaz error model at {document['corner']} ({document['process']}), "
          f"{document['source']}")
    print(f"  EG  {fit['eg_ev']:.4f} eV, XTI {fit['xti']:.3f} "
          f"(VBE residual {1e3 * fit['vbe_residual_mv']:.2f} uV)")
    print(f"  NF  {fit['nf_27c']:.5f} at 27 C, TNF {1e6 * fit['tnf_per_k']:.1f} ppm/K "
          f"(dVBE residual {1e3 * fit['dvbe_residual_mv']:.2f} uV)")
    print(f"  VAF {fit['vaf_v']:.1f} V (residual {fit['early_residual_pct']:.3f} %)")
    print(f"  mirror and amplifier offset {1e6 * document['offset']['current_ratio_error']:.0f} ppm "
          f"of IC1/IC2, {document['offset']['vbg_shift_mv']:+.2f} mV at VBG")
    print(f"  model against transistors, -40 to 125 C: {document['model_error_mv']:.3f} mV worst; "
          f"VBG at 27 C {document['vbg_error_mv']:+.3f} mV from the nominal")
    leaf = document["leaf"]
    print(f"  curvature leaf: T2 sink {1e6 * leaf['flat']:+.0f} ppm + {leaf['k']:.4f} "
          f"(ln x - 1 + 1/x) of the branch, tilt {1e6 * leaf['tilt']:.0f} ppm "
          f"{1e6 * leaf['tilt_slope']:+.2f} ppm/K")
    print(f"    c without the sink {leaf['unsunk_curvature_c']:.3f} (k {leaf['k_target']:.4f} "
          f"cancels it), with it {leaf['model_curvature_c']:+.3f}, transistors "
          f"{leaf['vbg_curvature_c']:+.3f}")
    for t, terms in leaf["terms_mv"].items():
        print(f"    {t:>4s} C: " + ", ".join(f"{name} {mv:+.3f} mV" for name, mv in terms.items()))
    print("  error terms at VBG:")
    for term in document["errors"]:
        print(f"    {term['name']:28s} {term['kind']:5s} {term['mv']:7.3f} mV "
              f"({term['process']}, {term['vdd']:.1f} V, {term['temp']:g} C)")
    print(f"    {'total of the sigmas':28s} {'':5s} {document['total_sigma_mv']:7.3f} mV")
    if "trimmed" in document:
        trimmed = document["trimmed"]
        print(f"  after a trim at {trimmed['trim_celsius']:g} C and {trimmed['trim_vdd']:g} V, "
              "worst over -40 to 125 C:")
        for term in trimmed["terms"]:
            print(f"    {term['name']:28s} {term['kind']:5s} {term['mv']:7.3f} mV")
        print(f"    {'quantisation':28s} {'sigma':5s} {trimmed['quantisation_mv']:7.3f} mV")
        print(f"    {'total of the sigmas':28s} {'':5s} {trimmed['sigma_mv']:7.3f} mV "
              f"(at {trimmed['sigma_celsius']:g} C)")
        print(f"    mean -3 sigma to mean +3 sigma, 3.0 and 3.6 V: {trimmed['low_mv']:+.2f} to "
              f"{trimmed['high_mv']:+.2f} mV")
    if "noise" in document:
        noise_figures = document["noise"]
        print(f"  noise (.noise estimates): {noise_figures['density_10hz_nv']:.0f} nV/rtHz at 10 Hz, "
              f"{noise_figures['density_10khz_nv']:.0f} nV/rtHz at 10 kHz, "
              f"{noise_figures['rms_0p1_10hz_uv']:.1f} uV rms 0.1-10 Hz, "
              f"{noise_figures['rms_10hz_100khz_uv']:.1f} uV rms 10 Hz-100 kHz")
    print(f"  plot: {folder / 'model_vbg.png'}")
    return 0


def corner_of(process, limits):
    """The configuration's corner for a process name (tt, ss, ff) or a corner's own name."""
    import tomllib
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    names = [corner["name"] for corner in corners if corner["name"] == process]
    names = names or [corner["name"] for corner in corners if corner.get("process") == process]
    if len(names) != 1:
        raise SystemExit(f"{limits}: {len(names)} corners of process '{process}', one expected "
                         f"(have {', '.join(c.get('process', '?') for c in corners)})")
    return names[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit and check the Brukaz error model")
    parser.add_argument("--corner-of", metavar="PROCESS",
                        help="print the configuration's corner for a process name and stop")
    parser.add_argument("--limits", default=str(PROJECT / "signoff" / "brukaz.limits.toml"))
    parser.add_argument("--show", metavar="FOLDER", help="print the fit and budget of a finished run")
    args = parser.parse_args(argv)
    if args.corner_of:
        print(corner_of(args.corner_of, args.limits))
        return 0
    if args.show:
        return show(Path(args.show))

    try:
        folder = Path(env("SIGNOFF_DIR"))
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        nominal = Nominal(PROJECT / "design" / "nominal.spice")
        context = {"corner": env("SIGNOFF_CORNER"), "process": env("SIGNOFF_PROCESS"),
                   "vdd": float(env("SIGNOFF_VDD")), "temp": float(env("SIGNOFF_TEMP")),
                   "nominal": nominal.vbg}
        parameters, header_text, mirror = build(folder, header, netlist, context["vdd"],
                                                nominal.vbg)
        temps, simulated = run_reference(folder, header, netlist, nominal)
        predicted = [bm.vbg(parameters, t) for t in temps]
        terms, mismatch = budget(folder, header_text, netlist, parameters, mirror)
        trim_data = run_trim(folder, header, netlist, nominal)
        context["trimmed"] = predict_trimmed(parameters, mismatch, mirror, trim_data, context)
        context["noise"] = run_noise(folder, header, netlist)
    except (SimulationError, bm.FitError, FigureError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1

    figures, document = report(parameters, temps, simulated, predicted, terms, mismatch, context)
    (folder / "model.json").write_text(json.dumps(document, indent=1) + "\n")
    plot(folder / "model_vbg.png", temps, simulated, predicted, context["corner"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
