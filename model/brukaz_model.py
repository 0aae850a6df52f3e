import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 27.0 + KELVIN           # fit reference, the typical temperature
EMITTER_RATIO = 8            # Q2 units per Q1 unit current density

MIN_POINTS = 5


class FitError(Exception):
    pass


def kelvin(celsius):
    return np.asarray(celsius, dtype=float) + KELVIN


def thermal_voltage(temperature):
    return BOLTZMANN * temperature / CHARGE


# HAND CALCULATION

def delta_vbe(ratio, temperature):
    return thermal_voltage(temperature) * math.log(ratio)


def delta_vbe_slope(ratio):
    return BOLTZMANN / CHARGE * math.log(ratio)


def ptat_gain(vbe_slope, ratio):
    """Gain on dVBE that cancels the slope of VBE."""
    return -vbe_slope / delta_vbe_slope(ratio)


def brokaw_r1_r2(gain):
    # VB = VBE1 + 2 (R1/R2) dVBE, because R1 carries both branch currents
    return gain / 2


# FIT INPUTS

def checked_sweep(name, temperature, *columns):
    """Arrays of equal length, finite, enough points, temperature strictly rising."""
    arrays = []
    for column in (temperature,) + columns:
        try:
            array = np.asarray(column, dtype=float)
        except (TypeError, ValueError) as exc:
            raise FitError(f"{name}: not a number ({exc})")
        if array.ndim != 1:
            raise FitError(f"{name}: one column of values expected")
        arrays.append(array)
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise FitError(f"{name}: columns of unequal length {sorted(lengths)}")
    if len(arrays[0]) < MIN_POINTS:
        raise FitError(f"{name}: {len(arrays[0])} points, at least {MIN_POINTS} needed")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: NaN or infinite value")
    if np.any(np.diff(arrays[0]) <= 0):
        raise FitError(f"{name}: sweep is not strictly rising")
    return arrays


# DEVICE FITS

@dataclass
class Emission:
    nf0: float               # NF at T0
    tnf: float               # per kelvin; the kit scales NF with temperature
    residual: float          # largest dVBE misfit, V

    def nf(self, temperature):
        return self.nf0 * (1 + self.tnf * (temperature - T0))


def fit_emission(celsius, delta, ratio):
    """NF(T) from dVBE of two equal units at a current ratio: dVBE = NF VT ln(ratio)."""
    celsius, delta = checked_sweep("dVBE(T)", celsius, delta)
    ratio = np.broadcast_to(np.asarray(ratio, dtype=float), delta.shape)
    if np.any(ratio <= 1):
        raise FitError("dVBE(T): current ratio must be above 1")
    temperature = kelvin(celsius)
    nf = delta / (thermal_voltage(temperature) * np.log(ratio))
    slope, nf0 = np.polyfit(temperature - T0, nf, 1)
    fitted = (nf0 + slope * (temperature - T0)) * thermal_voltage(temperature) * np.log(ratio)
    return Emission(nf0=nf0, tnf=slope / nf0, residual=float(np.max(np.abs(fitted - delta))))


@dataclass
class Saturation:
    is0: float               # A, at T0 and the fit's VCE
    xti: float
    eg: float                # eV, effective
    residual: float          # largest VBE misfit, V

    def saturation_current(self, temperature):
        # IS(T) = IS(T0) (T/T0)^XTI exp[(EG/VT) (T/T0 - 1)]
        ratio = temperature / T0
        return self.is0 * ratio ** self.xti * np.exp(self.eg / thermal_voltage(temperature)
                                                     * (ratio - 1))


def fit_saturation(celsius, collector, vbe, emission):
    """IS0, XTI and EG from VBE(T) at known IC, with NF(T) already fitted."""
    celsius, collector, vbe = checked_sweep("VBE(T)", celsius, collector, vbe)
    if np.any(collector <= 0):
        raise FitError("VBE(T): collector current must be positive")
    temperature = kelvin(celsius)
    nf = emission.nf(temperature)
    vt = thermal_voltage(temperature)

    # ln IC - VBE/(NF VT) = ln IS0 + XTI ln(T/T0) + EG (T/T0 - 1)/VT
    target = np.log(collector) - vbe / (nf * vt)
    basis = np.column_stack([np.ones_like(temperature), np.log(temperature / T0),
                             (temperature / T0 - 1) / vt])
    solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
    misfit = (basis @ solution - target) * nf * vt
    return Saturation(is0=math.exp(solution[0]), xti=solution[1], eg=solution[2],
                      residual=float(np.max(np.abs(misfit))))


@dataclass
class Early:
    vaf: float               # V
    residual: float          # largest misfit, fraction of IS

def fit_early(vce, collector, vbe, nf, temperature):
    """VAF from a collector sweep at forced current: IC = IS exp(VBE/(NF VT)) (1 + VCE/VAF)."""
    vce, collector, vbe = checked_sweep("collector sweep", vce, collector, vbe)
    scaled = collector * np.exp(-vbe / (nf * thermal_voltage(temperature)))
    slope, intercept = np.polyfit(vce, scaled, 1)
    if slope <= 0:
        raise FitError("collector sweep: collector current falls with VCE, no Early voltage")
    fitted = intercept + slope * vce
    return Early(vaf=intercept / slope,
                 residual=float(np.max(np.abs(fitted - scaled)) / intercept))


@dataclass
class Gain:
    beta0: float             # at T0
    xtb: float               # beta(T) = beta0 (T/T0)^XTB
    residual: float          # largest misfit, fraction

    def beta(self, temperature):
        return self.beta0 * (temperature / T0) ** self.xtb


def fit_gain(celsius, collector, base):
    celsius, collector, base = checked_sweep("beta(T)", celsius, collector, base)
    if np.any(base <= 0) or np.any(collector <= 0):
        raise FitError("beta(T): currents must be positive")
    temperature = kelvin(celsius)
    beta = collector / base
    xtb, log_beta0 = np.polyfit(np.log(temperature / T0), np.log(beta), 1)
    fitted = np.exp(log_beta0) * (temperature / T0) ** xtb
    return Gain(beta0=math.exp(log_beta0), xtb=xtb,
                residual=float(np.max(np.abs(fitted / beta - 1))))


@dataclass
class Resistor:
    r0: float                # ohm a unit at T0
    tc1: float
    tc2: float
    residual: float          # largest misfit, fraction

    def resistance(self, temperature):
        dt = temperature - T0
        return self.r0 * (1 + self.tc1 * dt + self.tc2 * dt ** 2)


def fit_resistor(celsius, resistance):
    celsius, resistance = checked_sweep("R(T)", celsius, resistance)
    if np.any(resistance <= 0):
        raise FitError("R(T): resistance must be positive")
    dt = kelvin(celsius) - T0
    c2, c1, c0 = np.polyfit(dt, resistance, 2)
    fitted = c0 + c1 * dt + c2 * dt ** 2
    return Resistor(r0=c0, tc1=c1 / c0, tc2=c2 / c0,
                    residual=float(np.max(np.abs(fitted / resistance - 1))))


@dataclass
class Leakage:
    floor: float             # A, temperature-independent part (junction gmin)
    il0: float               # A, diffusion part at T0
    el: float                # eV, its activation energy
    residual: float          # largest misfit, A

    def current(self, temperature):
        # collector-substrate diffusion leakage goes with ni^2: T^3 exp(-EL/kT)
        ratio = temperature / T0
        return self.floor + self.il0 * ratio ** 3 * np.exp(
            self.el / thermal_voltage(temperature) * (ratio - 1))


def fit_leakage(celsius, current):
    """Collector-substrate current of one unit over temperature."""
    celsius, current = checked_sweep("Isub(T)", celsius, current)
    if np.any(current <= 0):
        raise FitError("Isub(T): substrate current must flow out of the substrate")
    temperature = kelvin(celsius)
    floor = float(np.min(current))
    rising = current > 2 * floor
    if np.count_nonzero(rising) < 3:
        return Leakage(floor=floor, il0=0.0, el=0.0,
                       residual=float(np.max(current) - floor))
    ratio = temperature[rising] / T0
    target = np.log(current[rising] - floor) - 3 * np.log(ratio)
    slope, intercept = np.polyfit((ratio - 1) / thermal_voltage(temperature[rising]), target, 1)
    leakage = Leakage(floor=floor, il0=math.exp(intercept), el=slope, residual=0.0)
    leakage.residual = float(np.max(np.abs(leakage.current(temperature) - current)))
    return leakage


# THE REFERENCE

@dataclass
class Circuit:
    q1: int = 32             # unit transistors
    q2: int = 256
    leak_units: int = 224    # on C1 in the curvature leaf, Q2's units beyond Q1's
    r1: int = 50             # unit resistors
    r2: int = 13
    r3: int = 16
    r4: int = 104
    rc: int = 36             # RC1 and RC2 each


@dataclass
class Parameters:
    emission: Emission
    saturation: Saturation
    early: Early
    vce_fit: float           # VCE of the unit benches, V
    gain1: Gain              # beta at Q1's density
    gain2: Gain              # beta at Q2's density
    resistor: Resistor
    leakage: Leakage = None  # collector-substrate current of one unit
    circuit: Circuit = field(default_factory=Circuit)
    offset: object = None    # IC1/IC2 - 1 against temperature, callable, from the mirror bench
    collector: object = None # collector voltage against temperature, callable
    leaf: object = None      # Leaf, the curvature leaf's currents over the branch current


# Relative errors that the error budget applies, all zero for the nominal part.
NO_ERRORS = {"is1": 0.0, "is2": 0.0, "r1": 0.0, "r2": 0.0, "r3": 0.0, "r4": 0.0,
             "delta": 0.0, "scale": 0.0, "flat_tc": False}


def vbe(parameters, current, temperature, vce, is_error=0.0):
    """VBE of one unit at IC and VCE from the IS(T) relation with the Early effect."""
    nf = parameters.emission.nf(temperature)
    vaf = parameters.early.vaf
    saturation = parameters.saturation.saturation_current(temperature) * (1 + is_error)
    early = (1 + vce / vaf) / (1 + parameters.vce_fit / vaf)
    return nf * thermal_voltage(temperature) * np.log(current / (saturation * early))


def reference(parameters, celsius, errors=None):
    """VBG of the Brokaw core with its output divider; a dict of node values.

    The loop holds the collector currents of the two groups, as the sense
    resistors see them, in the ratio 1 + offset. Each unit's collector also
    leaks to the substrate, which matters above 100 C, where the leak of
    Q2's 256 units against Q1's 32 lifts dVBE.
    """
    errors = dict(NO_ERRORS, **(errors or {}))
    circuit = parameters.circuit
    temperature = float(kelvin(celsius))

    unit = parameters.resistor.resistance(T0 if errors["flat_tc"] else temperature)
    unit *= 1 + errors["scale"]
    r1 = circuit.r1 * unit * (1 + errors["r1"])
    r2 = circuit.r2 * unit * (1 + errors["r2"])
    r3 = circuit.r3 * unit * (1 + errors["r3"])
    r4 = circuit.r4 * unit * (1 + errors["r4"])

    delta = (parameters.offset(celsius) if parameters.offset else 0.0) + errors["delta"]
    collector_voltage = parameters.collector(celsius) if parameters.collector else 1.2
    leak = float(parameters.leakage.current(temperature)) if parameters.leakage else 0.0
    beta1 = parameters.gain1.beta(temperature)
    beta2 = parameters.gain2.beta(temperature)
    nf = parameters.emission.nf(temperature)
    vt = thermal_voltage(temperature)
    vaf = parameters.early.vaf
    saturation1 = 1 + errors["is1"]
    saturation2 = 1 + errors["is2"]

    def transport(current2):
        return ((1 + delta) * current2 / circuit.q1 - leak, current2 / circuit.q2 - leak)

    def mismatch(current2, early1, early2):
        # dVBE = NF VT ln[(IT1/IS1)/(IT2/IS2)] less the drop of Q2's emitter current on R2
        unit1, unit2 = transport(current2)
        difference = nf * vt * math.log(unit1 * saturation2 * early2 / (unit2 * saturation1 * early1))
        return difference - circuit.q2 * unit2 * (1 + 1 / beta2) * r2

    emitter, difference = 0.4, 0.054
    for _ in range(4):
        early1 = 1 + (collector_voltage - emitter) / vaf
        early2 = 1 + (collector_voltage - emitter - difference) / vaf
        low = circuit.q2 * leak * (1 + 1e-9) + 1e-15
        high = 1e-2
        for _ in range(200):
            middle = 0.5 * (low + high)
            if mismatch(middle, early1, early2) > 0:
                low = middle
            else:
                high = middle
            if high - low <= 1e-15 * high:
                break
        current2 = 0.5 * (low + high)
        unit1, unit2 = transport(current2)
        emitter1 = circuit.q1 * unit1 * (1 + 1 / beta1)
        emitter2 = circuit.q2 * unit2 * (1 + 1 / beta2)
        difference = emitter2 * r2
        emitter = (emitter1 + emitter2) * r1

    base_emitter = vbe(parameters, unit1, temperature, collector_voltage - emitter, errors["is1"])
    base = base_emitter + emitter
    base_current = circuit.q1 * unit1 / beta1 + circuit.q2 * unit2 / beta2
    output = base * (1 + r3 / r4) + r3 * base_current
    return {"vbg": output, "vb": base, "ve": emitter, "vbe1": base_emitter,
            "dvbe": difference, "ic1": (1 + delta) * current2, "ic2": current2}


def lever(parameters, celsius, errors=None, step=1e-4):
    """dVBG per unit IC1/IC2 - 1, which is also the lever of a T2 sink or a
    C1 source that is a fraction of the branch current, as the trim sinks are."""
    errors = dict(NO_ERRORS, **(errors or {}))
    up = reference(parameters, celsius, dict(errors, delta=errors["delta"] + step))["vbg"]
    down = reference(parameters, celsius, dict(errors, delta=errors["delta"] - step))["vbg"]
    return (up - down) / (2 * step)


def vbg(parameters, celsius, errors=None):
    node = reference(parameters, celsius, errors)
    if parameters.leaf is None:
        return node["vbg"]
    return node["vbg"] + sum(leaf_terms(parameters, celsius, errors, node).values())


# CURVATURE LEAF

def curvature(temperature):
    """ln x - 1 + 1/x with x = T/T0, zero with zero slope at T0."""
    ratio = np.asarray(temperature, dtype=float) / T0
    return np.log(ratio) - 1 + 1 / ratio


@dataclass
class Leaf:
    flat: float              # net T2 sink at T0, fraction of the branch current
    k: float                 # sink(T) = flat + k curvature(T)
    tilt: float              # C1 source at T0, fraction of the branch current
    tilt_slope: float        # per K; the narrow copy of P2 drifts against P2
    residual: float          # largest misfit of either fraction

    def sink(self, temperature):
        return self.flat + self.k * curvature(temperature)

    def source(self, temperature):
        return self.tilt + self.tilt_slope * (temperature - T0)


def fit_leaf(celsius, branch, sink, source, leakage, units=Circuit.leak_units):
    """The leaf's net T2 sink and C1 source over the branch current.

    source is the net current into C1, the tilt copy less the leak of the
    units on C1, so their leak is added back from the unit fit first.
    """
    celsius, branch, sink, source = checked_sweep("leaf(T)", celsius, branch, sink, source)
    if np.any(branch <= 0):
        raise FitError("leaf(T): branch current must be positive")
    if not celsius[0] <= T0 - KELVIN <= celsius[-1]:
        raise FitError(f"leaf(T): {celsius[0]:g} to {celsius[-1]:g} C does not span "
                       f"{T0 - KELVIN:g} C")
    temperature = kelvin(celsius)
    fraction = sink / branch
    basis = np.column_stack([np.ones_like(temperature), curvature(temperature)])
    (flat, k), *_ = np.linalg.lstsq(basis, fraction, rcond=None)
    tilt = (source + units * leakage.current(temperature)) / branch
    if np.any(tilt <= 0):
        raise FitError("leaf(T): the tilt source does not feed C1")
    slope, intercept = np.polyfit(temperature - T0, tilt, 1)
    leaf = Leaf(flat=float(flat), k=float(k), tilt=float(intercept), tilt_slope=float(slope),
                residual=0.0)
    leaf.residual = max(float(np.max(np.abs(leaf.sink(temperature) - fraction))),
                        float(np.max(np.abs(leaf.source(temperature) - tilt))))
    return leaf


def leak_sink(parameters, celsius, current):
    """Leak of the units on C1 over the branch current."""
    if parameters.leakage is None:
        return 0.0
    temperature = float(kelvin(celsius))
    return parameters.circuit.leak_units * float(parameters.leakage.current(temperature)) / current


def leaf_terms(parameters, celsius, errors=None, node=None):
    """VBG shift of each of the leaf's currents, through the lever of a
    fraction of the branch current. A T2 sink and a C1 source raise VBG, and
    a C1 sink lowers it."""
    leaf = parameters.leaf
    node = node or reference(parameters, celsius, errors)
    gain = lever(parameters, celsius, errors)
    temperature = float(kelvin(celsius))
    return {"curvature": gain * float(leaf.sink(temperature)),
            "tilt": gain * float(leaf.source(temperature)),
            "leak": -gain * leak_sink(parameters, celsius, node["ic2"])}


@dataclass
class Bow:
    offset: float            # V at T0
    slope: float             # V/K
    c: float                 # VBG bow = ... - gain c (k/q) [T ln(T/T0) - (T - T0)]
    gain: float
    residual: float          # largest misfit, V

    @property
    def coefficient(self):
        """V/K of T ln(T/T0) - (T - T0), negative for a bow that sags at both ends."""
        return -self.gain * self.c * BOLTZMANN / CHARGE


def fit_bow(celsius, vbg_values, gain):
    """Offset, slope and curvature c of VBG(T) about T0."""
    celsius, vbg_values = checked_sweep("VBG(T)", celsius, vbg_values)
    temperature = kelvin(celsius)
    shape = temperature * np.log(temperature / T0) - (temperature - T0)
    basis = np.column_stack([np.ones_like(temperature), temperature - T0, shape])
    (offset, slope, coefficient), *_ = np.linalg.lstsq(basis, vbg_values, rcond=None)
    misfit = basis @ [offset, slope, coefficient] - vbg_values
    return Bow(offset=float(offset), slope=float(slope),
               c=float(-coefficient / (gain * BOLTZMANN / CHARGE)), gain=gain,
               residual=float(np.max(np.abs(misfit))))


def sensitivity(parameters, celsius, name, step=1e-4):
    """dVBG per unit relative error of one source, by a central difference."""
    up = vbg(parameters, celsius, {name: step})
    down = vbg(parameters, celsius, {name: -step})
    return (up - down) / (2 * step)


def worst_difference(predicted, simulated):
    """Largest |model - transistors| over a sweep, in volts."""
    predicted = np.asarray(predicted, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape or predicted.size == 0:
        raise FitError("model and transistors need one value each at every temperature")
    return float(np.max(np.abs(predicted - simulated)))


# ERROR BUDGET

@dataclass
class Term:
    name: str
    kind: str                # sigma or bound
    volts: float


@dataclass
class Shapes:
    """Each simulated spread against temperature, 1 where it was simulated.
    None keeps the spread constant."""
    offset_mos: object = None    # mirror and amplifier offset, IC1/IC2 - 1
    offset_res: object = None    # the RC1/RC2 part of that offset
    tc_unit: object = None       # a unit's change from T0

    def at(self, name, celsius):
        shape = getattr(self, name)
        return 1.0 if shape is None else float(shape(celsius))


def error_parts(parameters, celsius, mismatch, shapes=None):
    """Signed errors at VBG of the independent parts of each source at one temperature.

    A spread's parts are one-sigma draws of its independent devices, each with
    the sign of its sensitivity, so the same draw can be followed over
    temperature. A bound's parts are its alternative shifts.
    mismatch holds the simulated spreads: offset_mos (sigma of IC1/IC2 - 1 from
    the MOS of mirror and amplifier), offset_res (the same from RC1/RC2),
    is_unit (sigma of one npn13G2's IS), r_unit (sigma of one rppd unit),
    tc_unit (sigma of one unit's change from T0 to the budget temperature),
    tolerance (relative shifts of the kit's resistor corners, low and high).
    """
    shapes = shapes or Shapes()
    circuit = parameters.circuit
    slope_delta = sensitivity(parameters, celsius, "delta")
    offset_mos = mismatch["offset_mos"] * shapes.at("offset_mos", celsius)
    offset_res = mismatch["offset_res"] * shapes.at("offset_res", celsius)
    tc_unit = mismatch["tc_unit"] * shapes.at("tc_unit", celsius)

    collector = [mismatch["is_unit"] * sensitivity(parameters, celsius, "is1") / math.sqrt(circuit.q1),
                 mismatch["is_unit"] * sensitivity(parameters, celsius, "is2") / math.sqrt(circuit.q2)]

    def ratio_parts(unit_sigma, rc_spread):
        parts = [sensitivity(parameters, celsius, name) * unit_sigma
                 / math.sqrt(getattr(circuit, name)) for name in ("r1", "r2", "r3", "r4")]
        parts.append(slope_delta * rc_spread)
        return parts

    # RC1/RC2 carries the TC spread as it carries the value spread
    rc_tc = offset_res * tc_unit / mismatch["r_unit"]

    nominal = vbg(parameters, celsius)
    tolerance = [vbg(parameters, celsius, {"scale": shift}) - nominal
                 for shift in mismatch["tolerance"]]
    tc = [vbg(parameters, celsius, {"flat_tc": True}) - nominal]

    return {"mirror mismatch": ("sigma", [slope_delta * offset_mos]),
            "collector-current mismatch": ("sigma", collector),
            "resistor mismatch": ("sigma", ratio_parts(mismatch["r_unit"], offset_res)),
            "resistor tolerance": ("bound", tolerance),
            "resistor TC": ("bound", tc),
            "resistor TC mismatch": ("sigma", ratio_parts(tc_unit, rc_tc))}


def combine(kind, parts):
    """A spread's parts add as independent draws, a bound takes its worst shift."""
    parts = np.asarray(parts, dtype=float)
    if kind == "sigma":
        return float(np.sqrt(np.sum(parts ** 2)))
    return float(np.max(np.abs(parts)))


def terms_of(parts):
    return [Term(name, kind, combine(kind, values)) for name, (kind, values) in parts.items()]


def error_budget(parameters, celsius, mismatch, shapes=None):
    """The six error sources at VBG, as in the bandgap simulation reference's list."""
    return terms_of(error_parts(parameters, celsius, mismatch, shapes))


def total_sigma(terms):
    return math.sqrt(sum(term.volts ** 2 for term in terms if term.kind == "sigma"))


# TRIM AT 27 C

TRIM_CELSIUS = 27.0
TRIM_VDD = 3.3
FULL_SCALE = 31              # codes either side of 0
SIDES = ("up", "down")       # positive codes raise VBG, negative ones lower it


@dataclass
class TrimStep:
    celsius: np.ndarray
    up: np.ndarray           # V a code, positive side
    down: np.ndarray         # V a code, negative side, as a magnitude

    def step(self, side, celsius):
        """Step of one side at a temperature, interpolated as step/T, which
        is flat for a PTAT step."""
        if side not in SIDES:
            raise FitError(f"trim step: side '{side}', not one of {', '.join(SIDES)}")
        if not self.celsius[0] <= celsius <= self.celsius[-1]:
            raise FitError(f"trim step: {celsius:g} C is outside the simulated "
                           f"{self.celsius[0]:g} to {self.celsius[-1]:g} C")
        temperature = kelvin(self.celsius)
        steps = getattr(self, side)
        return float(np.interp(celsius, self.celsius, steps / temperature) * kelvin(celsius))

    def ratio(self, side, celsius):
        """s(T)/s(27 C) of one side."""
        return self.step(side, celsius) / self.step(side, TRIM_CELSIUS)


def fit_trim_step(celsius, zero, up, down, codes=FULL_SCALE):
    """Each side's step over temperature from VBG at code 0 and at both full-scale codes."""
    celsius, zero, up, down = checked_sweep("trim step(T)", celsius, zero, up, down)
    if not celsius[0] <= TRIM_CELSIUS <= celsius[-1]:
        raise FitError(f"trim step(T): {celsius[0]:g} to {celsius[-1]:g} C does not "
                       f"span {TRIM_CELSIUS:g} C, where the part is trimmed")
    rise = (up - zero) / codes
    fall = (zero - down) / codes
    for steps, name, verb in ((rise, f"+{codes}", "raise"), (fall, f"-{codes}", "lower")):
        wrong = celsius[steps <= 0]
        if wrong.size:
            raise FitError(f"trim step(T): code {name} does not {verb} VBG at {wrong[0]:g} C")
    return TrimStep(celsius=celsius, up=rise, down=fall)


def trimmed(error, error_at_trim, ratio):
    """What a trim at 27 C leaves of an error: e(T) - e(27 C) s(T)/s(27 C)."""
    return np.asarray(error, dtype=float) - np.asarray(error_at_trim, dtype=float) * ratio


def trimmed_terms(parts, parts_at_trim, ratio):
    """Each source after the trim, from its parts at T and at 27 C."""
    return [Term(name, kind, combine(kind, trimmed(values, parts_at_trim[name][1], ratio)))
            for name, (kind, values) in parts.items()]


def quantisation_sigma(step):
    """The code leaves up to half a step at 27 C, uniform either way."""
    return step / math.sqrt(12)


def worst_term(values):
    """(key, value) of the largest value; the first such key on a tie."""
    values = dict(values)
    if not values:
        raise FitError("no values to pick the worst from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def spread_limits(points):
    """Lowest mean - 3 sigma and highest mean + 3 sigma over (mean, sigma) pairs."""
    points = [(float(mean), float(sigma)) for mean, sigma in points]
    if not points:
        raise FitError("no points to take the spread from")
    if any(sigma < 0 or not math.isfinite(mean + sigma) for mean, sigma in points):
        raise FitError("a point has a negative or non-finite sigma")
    return (min(mean - 3 * sigma for mean, sigma in points),
            max(mean + 3 * sigma for mean, sigma in points))


@dataclass
class Trimmed:
    sigma: float             # worst over temperature, V
    sigma_celsius: float
    low: float               # lowest mean - 3 sigma over the points, V
    high: float
    terms: dict              # each source's worst over temperature, V
    quantisation: float      # worst over temperature, V
    untrimmed: float         # sigma of the spreads at 27 C before the trim, V
    points: list             # celsius, vdd, side, mean and sigma of every point


def trimmed_error(parameters, mismatch, trim, systematic, temps, points, shapes=None):
    """Mean and sigma of the error that a trim at 27 C and 3.3 V leaves.

    systematic(celsius, vdd) is the nominal part's error at code 0. The sigma
    is taken over temps, and the mean -3 sigma and +3 sigma at points, pairs
    of temperature and supply. The bounds are reported apart, as in the
    untrimmed budget. A part's error decides which side trims it, so every
    figure keeps the worse side.
    """
    at_trim = error_parts(parameters, TRIM_CELSIUS, mismatch, shapes)
    parts = {float(celsius): error_parts(parameters, celsius, mismatch, shapes)
             for celsius in sorted(set(temps) | {celsius for celsius, _ in points})}
    trim_error = systematic(TRIM_CELSIUS, TRIM_VDD)

    sigma = {}
    worst = {}
    quantisation = {}
    for side in SIDES:
        step = trim.step(side, TRIM_CELSIUS)
        for celsius, here in parts.items():
            ratio = trim.ratio(side, celsius)
            terms = trimmed_terms(here, at_trim, ratio)
            quantisation[(side, celsius)] = quantisation_sigma(step) * ratio
            sigma[(side, celsius)] = math.hypot(total_sigma(terms), quantisation[(side, celsius)])
            for term in terms:
                worst[term.name] = max(worst.get(term.name, 0.0), term.volts)

    grid = {key: value for key, value in sigma.items() if key[1] in {float(t) for t in temps}}
    (_, sigma_celsius), largest = worst_term(grid)

    rows = []
    for side in SIDES:
        for celsius, vdd in points:
            mean = float(trimmed(systematic(celsius, vdd), trim_error, trim.ratio(side, celsius)))
            rows.append({"celsius": float(celsius), "vdd": float(vdd), "side": side,
                         "mean": mean, "sigma": sigma[(side, float(celsius))]})
    low, high = spread_limits((row["mean"], row["sigma"]) for row in rows)
    return Trimmed(sigma=largest, sigma_celsius=sigma_celsius, low=low, high=high,
                   terms=worst, quantisation=max(quantisation.values()),
                   untrimmed=total_sigma(terms_of(at_trim)), points=rows)
