import math
import sys
from pathlib import Path

import numpy as np
import pytest

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT / "model"))

import brukaz_model as bm  # noqa: E402
import decks  # noqa: E402
import bench  # noqa: E402

CASES = PROJECT / "tests" / "cases" / "model"
TEMPS = np.arange(-40.0, 126.0, 5.0)


# HAND-WORKED CASE (a = 8, 300 K)

def test_hand_case_delta_vbe():
    assert round(1e3 * bm.delta_vbe(8, 300.0), 1) == 53.8


def test_hand_case_slope():
    assert round(1e6 * bm.delta_vbe_slope(8)) == 179


def test_hand_case_gain_and_ratio():
    gain = bm.ptat_gain(-1.1e-3, 8)
    assert round(gain, 2) == 6.14
    assert round(bm.brokaw_r1_r2(gain), 2) == 3.07


def test_hand_case_gain_sign():
    # a rising VBE would need a negative gain: the sign is kept
    assert bm.ptat_gain(+1.1e-3, 8) < 0


# SYNTHETIC DEVICES

IS0, XTI, EG = 2.0e-18, 3.1, 1.12
NF0, TNF = 1.012, 1.5e-4


def synthetic_vbe(celsius, current):
    temperature = bm.kelvin(celsius)
    emission = bm.Emission(nf0=NF0, tnf=TNF, residual=0.0)
    saturation = bm.Saturation(is0=IS0, xti=XTI, eg=EG, residual=0.0)
    return (emission.nf(temperature) * bm.thermal_voltage(temperature)
            * np.log(current / saturation.saturation_current(temperature)))


def test_fit_emission_returns_nf_and_tnf():
    current = 150e-9 * bm.kelvin(TEMPS) / bm.T0
    delta = synthetic_vbe(TEMPS, current) - synthetic_vbe(TEMPS, current / 8)
    emission = bm.fit_emission(TEMPS, delta, 8)
    assert emission.nf0 == pytest.approx(NF0 * (1 + TNF * 0), rel=1e-9)
    assert emission.tnf == pytest.approx(TNF, rel=1e-6)
    assert emission.residual < 1e-9


def test_fit_saturation_returns_eg_and_xti():
    current = 150e-9 * bm.kelvin(TEMPS) / bm.T0
    vbe = synthetic_vbe(TEMPS, current)
    emission = bm.Emission(nf0=NF0, tnf=TNF, residual=0.0)
    saturation = bm.fit_saturation(TEMPS, current, vbe, emission)
    assert saturation.eg == pytest.approx(EG, rel=1e-6)
    assert saturation.xti == pytest.approx(XTI, rel=1e-5)
    assert saturation.is0 == pytest.approx(IS0, rel=1e-6)
    assert saturation.residual < 1e-9


def test_fit_saturation_sees_a_different_eg():
    current = 150e-9 * bm.kelvin(TEMPS) / bm.T0
    vbe = synthetic_vbe(TEMPS, current) + 1e-3 * (bm.kelvin(TEMPS) / bm.T0 - 1)
    emission = bm.Emission(nf0=NF0, tnf=TNF, residual=0.0)
    assert abs(bm.fit_saturation(TEMPS, current, vbe, emission).eg - EG) > 1e-4


def test_fit_early_returns_vaf():
    vce = np.linspace(0.6, 1.2, 13)
    temperature = 300.15
    vt = bm.thermal_voltage(temperature)
    vbe = np.full_like(vce, 0.6)
    collector = 1e-18 * np.exp(vbe / (1.02 * vt)) * (1 + vce / 80.0)
    assert bm.fit_early(vce, collector, vbe, 1.02, temperature).vaf == pytest.approx(80.0, rel=1e-6)


def test_fit_early_rejects_a_falling_current():
    vce = np.linspace(0.6, 1.2, 13)
    collector = 1e-7 * (1 - vce / 80.0)
    with pytest.raises(bm.FitError, match="falls"):
        bm.fit_early(vce, collector, np.zeros_like(vce), 1.0, 300.0)


def test_fit_gain_returns_beta_and_xtb():
    collector = np.full_like(TEMPS, 150e-9)
    base = collector / (600 * (bm.kelvin(TEMPS) / bm.T0) ** -1.8)
    gain = bm.fit_gain(TEMPS, collector, base)
    assert gain.beta0 == pytest.approx(600, rel=1e-9)
    assert gain.xtb == pytest.approx(-1.8, rel=1e-9)


def test_fit_resistor_returns_tc():
    dt = bm.kelvin(TEMPS) - bm.T0
    resistor = bm.fit_resistor(TEMPS, 836.0 * (1 + 170e-6 * dt + 0.4e-6 * dt ** 2))
    assert resistor.r0 == pytest.approx(836.0, rel=1e-9)
    assert resistor.tc1 == pytest.approx(170e-6, rel=1e-6)
    assert resistor.tc2 == pytest.approx(0.4e-6, rel=1e-5)


def test_fit_leakage_returns_activation_energy():
    truth = bm.Leakage(floor=1e-12, il0=2e-15, el=1.2, residual=0.0)
    leakage = bm.fit_leakage(TEMPS, truth.current(bm.kelvin(TEMPS)))
    assert leakage.el == pytest.approx(1.2, rel=1e-2)
    assert leakage.current(398.15) == pytest.approx(truth.current(398.15), rel=2e-2)


# GARBLED FIT INPUTS

def read_resistor(name):
    data = bench.read_columns(CASES / name, ["temp", "res"])
    return bm.fit_resistor(data["temp"], data["res"])


def test_good_case_fits():
    assert read_resistor("resistor_good.dat").tc1 == pytest.approx(1.3e-4, rel=0.3)


@pytest.mark.parametrize("name, message", [
    ("resistor_missing_column.dat", "vector res missing"),
    ("resistor_text.dat", "line 4 is not numeric"),
    ("resistor_not_monotonic.dat", "not strictly rising"),
    ("resistor_short.dat", "at least 5 needed"),
    ("resistor_ragged.dat", "line 3 has 3 values"),
    ("no_such_file.dat", "file not found"),
])
def test_garbled_input_fails(name, message):
    with pytest.raises(bm.FitError, match=message):
        read_resistor(name)


def test_too_few_points_in_a_sweep_fails():
    with pytest.raises(bm.FitError, match="at least"):
        bm.fit_resistor([-40, 27, 125], [830.0, 836.0, 850.0])


def test_nan_in_a_sweep_fails():
    with pytest.raises(bm.FitError, match="NaN"):
        bm.fit_resistor(TEMPS, np.where(TEMPS == 0, np.nan, 836.0))


def test_unequal_columns_fail():
    with pytest.raises(bm.FitError, match="unequal"):
        bm.fit_gain(TEMPS, np.ones(len(TEMPS)), np.ones(len(TEMPS) - 1))


# THE REFERENCE AND ITS ERROR TERMS
# An ideal core (no base current, leakage or Early effect) has closed forms:
#   VB = VBE1 + 2 (R1/R2) dVBE, VBG = VB (1 + R3/R4)

def ideal_parameters(offset=None):
    return bm.Parameters(
        emission=bm.Emission(nf0=NF0, tnf=TNF, residual=0.0),
        saturation=bm.Saturation(is0=IS0, xti=XTI, eg=EG, residual=0.0),
        early=bm.Early(vaf=1e15, residual=0.0), vce_fit=1.0,
        gain1=bm.Gain(beta0=1e15, xtb=0.0, residual=0.0),
        gain2=bm.Gain(beta0=1e15, xtb=0.0, residual=0.0),
        resistor=bm.Resistor(r0=836.0, tc1=170e-6, tc2=0.0, residual=0.0),
        offset=offset)


CELSIUS = -40.0
TEMPERATURE = CELSIUS + bm.KELVIN
CIRCUIT = bm.Circuit()
GAIN = 1 + CIRCUIT.r3 / CIRCUIT.r4
NVT = NF0 * (1 + TNF * (TEMPERATURE - bm.T0)) * bm.thermal_voltage(TEMPERATURE)
DVBE = NVT * math.log(8)
RATIO = CIRCUIT.r1 / CIRCUIT.r2


def test_ideal_core_matches_closed_form():
    node = bm.reference(ideal_parameters(), CELSIUS)
    current = DVBE / (CIRCUIT.r2 * 836.0 * (1 + 170e-6 * (TEMPERATURE - bm.T0)))
    assert node["dvbe"] == pytest.approx(DVBE, rel=1e-9)
    assert node["ic2"] == pytest.approx(current, rel=1e-9)
    assert node["vb"] == pytest.approx(node["vbe1"] + 2 * RATIO * DVBE, rel=1e-9)
    assert node["vbg"] == pytest.approx(GAIN * node["vb"], rel=1e-9)


def test_offset_enters_as_a_mean_term():
    parameters = ideal_parameters(offset=lambda celsius: 1e-2)
    shift = bm.vbg(parameters, CELSIUS) - bm.vbg(ideal_parameters(), CELSIUS)
    slope = GAIN * (RATIO * (DVBE + 2 * NVT) + NVT * (1 + NVT / DVBE))
    assert shift == pytest.approx(slope * math.log(1.01) * 1.0, rel=0.02)
    assert shift > 0


def test_sensitivity_signs():
    parameters = ideal_parameters()
    signs = {"is1": -1, "is2": +1, "delta": +1, "r1": +1, "r2": -1, "r3": +1, "r4": -1}
    for name, sign in signs.items():
        assert sign * bm.sensitivity(parameters, CELSIUS, name) > 0, name


MISMATCH = {"offset_mos": 2e-3, "offset_res": 5e-4, "is_unit": 0.1, "r_unit": 5e-3,
            "tc_unit": 2e-4, "tolerance": [-0.1, 0.05]}


def terms(mismatch=MISMATCH):
    return {term.name: term for term in bm.error_budget(ideal_parameters(), CELSIUS, mismatch)}


def test_mirror_term():
    slope = GAIN * (RATIO * (DVBE + 2 * NVT) + NVT * (1 + NVT / DVBE))
    assert terms()["mirror mismatch"].volts == pytest.approx(slope * 2e-3, rel=0.01)


def test_collector_term():
    slope1 = GAIN * NVT * (1 + NVT / DVBE + 2 * RATIO)
    slope2 = GAIN * NVT * (NVT / DVBE + 2 * RATIO)
    expected = 0.1 * math.hypot(slope1 / math.sqrt(32), slope2 / math.sqrt(256))
    assert terms()["collector-current mismatch"].volts == pytest.approx(expected, rel=0.01)


def resistor_expected(unit_sigma, rc_spread):
    node = bm.reference(ideal_parameters(), CELSIUS)
    emitter, base = node["ve"], node["vb"]
    slopes = {"r1": GAIN * emitter, "r2": -GAIN * (emitter + NVT),
              "r3": base * CIRCUIT.r3 / CIRCUIT.r4, "r4": -base * CIRCUIT.r3 / CIRCUIT.r4}
    delta = GAIN * (RATIO * (DVBE + 2 * NVT) + NVT * (1 + NVT / DVBE))
    parts = [slopes[name] * unit_sigma / math.sqrt(getattr(CIRCUIT, name)) for name in slopes]
    return math.sqrt(sum(part ** 2 for part in parts) + (delta * rc_spread) ** 2)


def test_resistor_mismatch_term():
    expected = resistor_expected(5e-3, 5e-4)
    assert terms()["resistor mismatch"].volts == pytest.approx(expected, rel=0.01)


def test_tc_mismatch_term():
    expected = resistor_expected(2e-4, 5e-4 * 2e-4 / 5e-3)
    assert terms()["resistor TC mismatch"].volts == pytest.approx(expected, rel=0.01)


def test_tolerance_term_takes_the_worst_in_either_order():
    # all resistors 10 % low: the current rises 10/0.9 %, VBE with it
    expected = GAIN * NVT * math.log(1 / 0.9)
    for order in ([-0.1, 0.05], [0.05, -0.1]):
        mismatch = dict(MISMATCH, tolerance=order)
        assert terms(mismatch)["resistor tolerance"].volts == pytest.approx(expected, rel=0.01)


def test_tc_term():
    ratio = 1 + 170e-6 * (TEMPERATURE - bm.T0)
    expected = GAIN * NVT * abs(math.log(ratio))
    assert terms()["resistor TC"].volts == pytest.approx(expected, rel=0.01)


def test_kinds_and_total():
    budget = bm.error_budget(ideal_parameters(), CELSIUS, MISMATCH)
    kinds = {term.name: term.kind for term in budget}
    assert kinds == {"mirror mismatch": "sigma", "collector-current mismatch": "sigma",
                     "resistor mismatch": "sigma", "resistor tolerance": "bound",
                     "resistor TC": "bound", "resistor TC mismatch": "sigma"}
    sigmas = [term.volts for term in budget if term.kind == "sigma"]
    assert bm.total_sigma(budget) == pytest.approx(math.sqrt(sum(v * v for v in sigmas)))


def test_leakage_lifts_vbg():
    leaky = ideal_parameters()
    leaky.leakage = bm.Leakage(floor=0.0, il0=0.0, el=0.0, residual=0.0)
    clean = bm.vbg(leaky, 125.0)
    leaky.leakage = bm.Leakage(floor=100e-12, il0=0.0, el=0.0, residual=0.0)
    assert bm.vbg(leaky, 125.0) > clean


# CURVATURE LEAF

def test_curvature_is_zero_with_zero_slope_at_t0():
    step = 1e-3
    assert bm.curvature(bm.T0) == pytest.approx(0.0, abs=1e-15)
    slope = (bm.curvature(bm.T0 + step) - bm.curvature(bm.T0 - step)) / (2 * step)
    assert slope == pytest.approx(0.0, abs=1e-9)
    assert bm.curvature(bm.kelvin(-40.0)) > 0 and bm.curvature(bm.kelvin(125.0)) > 0


def test_curvature_known_values():
    assert bm.curvature(2 * bm.T0) == pytest.approx(math.log(2) - 0.5, rel=1e-12)
    assert bm.curvature(math.e * bm.T0) == pytest.approx(1 / math.e, rel=1e-12)


def synthetic_bow(c, gain=GAIN):
    temperature = bm.kelvin(TEMPS)
    shape = temperature * np.log(temperature / bm.T0) - (temperature - bm.T0)
    return 1.2 + 2e-6 * (temperature - bm.T0) - gain * c * bm.BOLTZMANN / bm.CHARGE * shape


def test_bow_fit_returns_c_with_a_negative_coefficient():
    bow = bm.fit_bow(TEMPS, synthetic_bow(1.3), GAIN)
    assert bow.c == pytest.approx(1.3, rel=1e-6)
    assert bow.slope == pytest.approx(2e-6, rel=1e-6)
    assert bow.coefficient == pytest.approx(-GAIN * 1.3 * 8.617333e-5, rel=1e-6)
    assert bow.coefficient < 0


def test_ideal_core_sags_at_both_ends():
    parameters = ideal_parameters()
    bow = bm.fit_bow(TEMPS, [bm.vbg(parameters, t) for t in TEMPS], GAIN)
    assert bow.coefficient < 0
    assert 1.0 < bow.c < XTI


def leaf(flat=0.0, k=0.068, tilt=0.0, tilt_slope=0.0):
    return bm.Leaf(flat=flat, k=k, tilt=tilt, tilt_slope=tilt_slope, residual=0.0)


def test_leaf_terms_go_through_the_lever():
    parameters = ideal_parameters()
    parameters.leaf = leaf(flat=1e-4, tilt=5e-3)
    core = bm.reference(parameters, 125.0)["vbg"]
    lever = bm.lever(parameters, 125.0)
    terms = bm.leaf_terms(parameters, 125.0)
    expected = 1e-4 + 0.068 * bm.curvature(bm.kelvin(125.0))
    assert terms["curvature"] == pytest.approx(lever * expected, rel=1e-9)
    assert terms["tilt"] == pytest.approx(lever * 5e-3, rel=1e-9)
    assert terms["leak"] == 0.0
    assert bm.vbg(parameters, 125.0) == pytest.approx(core + sum(terms.values()), rel=1e-12)
    # a T2 sink raises VBG, about 20 VT a unit fraction
    assert 15 < lever / bm.thermal_voltage(bm.kelvin(125.0)) < 25


def test_leaf_takes_out_most_of_the_bow():
    parameters = ideal_parameters()
    gain = bm.lever(parameters, 27.0) / bm.thermal_voltage(bm.T0)
    bare = bm.fit_bow(TEMPS, [bm.vbg(parameters, t) for t in TEMPS], GAIN)
    parameters.leaf = leaf(k=GAIN * bare.c / gain)
    flat = bm.fit_bow(TEMPS, [bm.vbg(parameters, t) for t in TEMPS], GAIN)
    assert abs(flat.c) < 0.05 * bare.c


def test_leak_term_is_nil_at_27c_and_a_sink_at_125c():
    # a unit that leaks 86 pA at 125 C, with EL = 1.12 eV and no floor
    parameters = ideal_parameters()
    hot = bm.kelvin(125.0)
    scale = (hot / bm.T0) ** 3 * math.exp(1.12 / bm.thermal_voltage(hot) * (hot / bm.T0 - 1))
    parameters.leakage = bm.Leakage(floor=0.0, il0=86e-12 / scale, el=1.12, residual=0.0)
    parameters.leaf = leaf(k=0.0)
    current = {t: bm.reference(parameters, t)["ic2"] for t in (27.0, 125.0)}
    assert bm.leak_sink(parameters, 125.0, current[125.0]) == pytest.approx(
        224 * 86e-12 / current[125.0], rel=1e-6)
    assert bm.leak_sink(parameters, 27.0, current[27.0]) < 1e-5
    assert abs(bm.leaf_terms(parameters, 27.0)["leak"]) < 1e-5
    # the sink on C1 lowers VBG by millivolts at 125 C
    assert -5e-3 < bm.leaf_terms(parameters, 125.0)["leak"] < -1e-3


def read_leaf(name, leakage=bm.Leakage(floor=1e-12, il0=0.0, el=0.0, residual=0.0)):
    data = bench.read_columns(CASES / name, ["temp", "branch", "sink", "source"])
    return bm.fit_leaf(data["temp"], data["branch"], data["sink"], data["source"], leakage)


def test_leaf_fit_of_a_known_sink():
    temps = np.array([-40.0, 0.0, 27.0, 75.0, 125.0])
    temperature = bm.kelvin(temps)
    branch = 5e-6 * temperature / bm.T0
    sink = branch * (1e-4 + 0.068 * bm.curvature(temperature))
    leakage = bm.Leakage(floor=1e-12, il0=0.0, el=0.0, residual=0.0)
    source = branch * 5e-3 - 224 * 1e-12
    fit = bm.fit_leaf(temps, branch, sink, source, leakage)
    assert (fit.flat, fit.k, fit.tilt) == pytest.approx((1e-4, 0.068, 5e-3), rel=1e-6)
    assert fit.tilt_slope == pytest.approx(0.0, abs=1e-12)


def test_leaf_case_fits():
    fit = read_leaf("leaf_good.dat")
    assert fit.k == pytest.approx(0.068, rel=0.05)
    assert fit.tilt == pytest.approx(0.006, rel=0.1)


@pytest.mark.parametrize("name, message", [
    ("leaf_missing_column.dat", "vector source missing"),
    ("leaf_text.dat", "line 5 is not numeric"),
    ("leaf_negative_branch.dat", "branch current must be positive"),
    ("leaf_no_27c.dat", "does not span 27 C"),
])
def test_garbled_leaf_input_fails(name, message):
    with pytest.raises(bm.FitError, match=message):
        read_leaf(name)


def test_worst_difference_either_sign_and_order():
    assert bm.worst_difference([1.0, 2.0, 3.0], [1.001, 2.0, 2.9995]) == pytest.approx(1e-3)
    assert bm.worst_difference([1.001, 2.0, 2.9995], [1.0, 2.0, 3.0]) == pytest.approx(1e-3)
    with pytest.raises(bm.FitError):
        bm.worst_difference([1.0, 2.0], [1.0])


# TRIM AT 27 C
# A PTAT step: s(T)/s(27 C) = T/T0

PTAT_RATIO_HOT = (125 + bm.KELVIN) / bm.T0
PTAT_RATIO_COLD = (-40 + bm.KELVIN) / bm.T0
TRIM_TEMPS = np.array([-40.0, 0.0, 27.0, 75.0, 125.0])


def ptat_trim(up=0.96e-3, down=0.92e-3):
    ratio = bm.kelvin(TRIM_TEMPS) / bm.T0
    zero = np.full_like(TRIM_TEMPS, 1.2005)
    return bm.fit_trim_step(TRIM_TEMPS, zero, zero + 31 * up * ratio, zero - 31 * down * ratio)


def test_trim_step_fit_returns_both_sides():
    trim = ptat_trim()
    assert trim.step("up", 27.0) == pytest.approx(0.96e-3, rel=1e-9)
    assert trim.step("down", 27.0) == pytest.approx(0.92e-3, rel=1e-9)
    for side in bm.SIDES:
        assert trim.ratio(side, 125.0) == pytest.approx(PTAT_RATIO_HOT, rel=1e-9)
        assert trim.ratio(side, -40.0) == pytest.approx(PTAT_RATIO_COLD, rel=1e-9)
        # between the simulated temperatures as well
        assert trim.ratio(side, 100.0) == pytest.approx((100 + bm.KELVIN) / bm.T0, rel=1e-9)


def test_trim_step_outside_the_sweep_fails():
    with pytest.raises(bm.FitError, match="outside"):
        ptat_trim().ratio("up", 150.0)
    with pytest.raises(bm.FitError, match="side"):
        ptat_trim().ratio("sideways", 27.0)


def read_trim(name):
    data = bench.read_columns(CASES / name, ["temp", "zero", "up", "down"])
    return bm.fit_trim_step(data["temp"], data["zero"], data["up"], data["down"])


def test_trim_case_fits():
    assert read_trim("trim_good.dat").ratio("up", 125.0) == pytest.approx(1.327, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("trim_missing_column.dat", "vector down missing"),
    ("trim_text.dat", "line 3 is not numeric"),
    ("trim_wrong_sign.dat", r"code -31 does not lower VBG at 75 C"),
    ("trim_no_27c.dat", "does not span 27 C"),
    ("trim_short.dat", "at least 5 needed"),
    ("no_such_file.dat", "file not found"),
])
def test_garbled_trim_input_fails(name, message):
    with pytest.raises(bm.FitError, match=message):
        read_trim(name)


def test_trim_step_with_a_dead_side_fails():
    zero = np.full_like(TRIM_TEMPS, 1.2)
    with pytest.raises(bm.FitError, match=r"code \+31 does not raise VBG at -40 C"):
        bm.fit_trim_step(TRIM_TEMPS, zero, zero, zero - 0.03)


def test_trim_removes_an_exactly_ptat_error():
    error = 5e-3 * bm.kelvin(TEMPS) / bm.T0
    ratio = bm.kelvin(TEMPS) / bm.T0
    assert np.max(np.abs(bm.trimmed(error, 5e-3, ratio))) < 1e-15


def test_trim_leaves_a_constant_error_scaled():
    # 2 mV at every temperature: -0.6531 mV left at 125 C, +0.4464 mV at -40 C
    assert bm.trimmed(2e-3, 2e-3, PTAT_RATIO_HOT) == pytest.approx(-0.65305e-3, rel=1e-4)
    assert bm.trimmed(2e-3, 2e-3, PTAT_RATIO_COLD) == pytest.approx(0.44644e-3, rel=1e-4)


def test_trim_of_an_error_that_only_grows_away_from_27c():
    assert bm.trimmed(1e-3, 0.0, PTAT_RATIO_HOT) == pytest.approx(1e-3)


def test_trimmed_terms_follow_each_part():
    # a PTAT part, a constant part of opposite sign and a bound that is zero at 27 C
    here = {"a": ("sigma", [3e-3 * PTAT_RATIO_HOT, -1e-3]), "b": ("bound", [0.4e-3, -0.1e-3])}
    at_trim = {"a": ("sigma", [3e-3, -1e-3]), "b": ("bound", [0.0, 0.0])}
    terms = {term.name: term for term in bm.trimmed_terms(here, at_trim, PTAT_RATIO_HOT)}
    assert terms["a"].volts == pytest.approx(1e-3 * (PTAT_RATIO_HOT - 1), rel=1e-9)
    assert terms["b"].volts == pytest.approx(0.4e-3)
    assert [terms["a"].kind, terms["b"].kind] == ["sigma", "bound"]


def test_budget_parts_add_to_the_terms():
    parts = bm.error_parts(ideal_parameters(), CELSIUS, MISMATCH)
    for term in bm.error_budget(ideal_parameters(), CELSIUS, MISMATCH):
        kind, values = parts[term.name]
        assert kind == term.kind
        assert bm.combine(kind, values) == term.volts


def test_collector_mismatch_of_an_ideal_core_is_trimmed_away():
    # with TNF = 0 every IS error of the ideal core moves VBG in proportion to VT
    parameters = ideal_parameters()
    parameters.emission = bm.Emission(nf0=NF0, tnf=0.0, residual=0.0)
    at_trim = bm.error_parts(parameters, 27.0, MISMATCH)
    for celsius in (-40.0, 125.0):
        here = bm.error_parts(parameters, celsius, MISMATCH)
        ratio = bm.kelvin(celsius) / bm.T0
        terms = {term.name: term for term in bm.trimmed_terms(here, at_trim, ratio)}
        untrimmed = bm.combine(*here["collector-current mismatch"])
        assert terms["collector-current mismatch"].volts < 1e-6 * untrimmed


def test_shapes_scale_the_spreads():
    doubled = bm.Shapes(offset_mos=lambda celsius: 2.0)
    plain = bm.error_parts(ideal_parameters(), CELSIUS, MISMATCH)["mirror mismatch"][1][0]
    scaled = bm.error_parts(ideal_parameters(), CELSIUS, MISMATCH, doubled)["mirror mismatch"][1][0]
    assert scaled == pytest.approx(2 * plain)
    assert plain > 0


def test_tc_spread_that_starts_at_27c_is_never_trimmed():
    shapes = bm.Shapes(tc_unit=lambda celsius: (celsius - 27.0) / (CELSIUS - 27.0))
    at_trim = bm.error_parts(ideal_parameters(), 27.0, MISMATCH, shapes)
    assert bm.combine(*at_trim["resistor TC mismatch"]) == 0.0
    here = bm.error_parts(ideal_parameters(), CELSIUS, MISMATCH, shapes)
    terms = {term.name: term for term in bm.trimmed_terms(here, at_trim, PTAT_RATIO_COLD)}
    assert terms["resistor TC mismatch"].volts == pytest.approx(
        bm.combine(*here["resistor TC mismatch"]))


def test_quantisation_of_a_step():
    assert bm.quantisation_sigma(1e-3) == pytest.approx(0.28868e-3, rel=1e-4)


def test_worst_term_in_either_order():
    assert bm.worst_term({"cold": 0.4, "hot": 0.6}) == ("hot", 0.6)
    assert bm.worst_term({"hot": 0.6, "cold": 0.4}) == ("hot", 0.6)
    with pytest.raises(bm.FitError):
        bm.worst_term({})


def test_spread_limits_in_either_order():
    # the low edge comes from the first point, the high edge from the second
    points = [(-1.0e-3, 0.5e-3), (0.5e-3, 0.4e-3), (0.0, 0.6e-3)]
    for order in (points, points[::-1]):
        low, high = bm.spread_limits(order)
        assert low == pytest.approx(-2.5e-3)
        assert high == pytest.approx(1.8e-3)
    with pytest.raises(bm.FitError):
        bm.spread_limits([])
    with pytest.raises(bm.FitError, match="negative"):
        bm.spread_limits([(0.0, -1e-3)])


def test_trimmed_error_of_an_ideal_core():
    """A flat systematic error and a PTAT step: the mean at 125 C is what
    the trim leaves of the flat part, and the sigma at 27 C is the quantisation."""
    parameters = ideal_parameters()
    trim = ptat_trim(up=1e-3, down=1e-3)

    def systematic(celsius, vdd):
        return 2e-3 + (vdd - bm.TRIM_VDD) * 1e-3

    result = bm.trimmed_error(parameters, MISMATCH, trim, systematic, [-40.0, 27.0, 125.0],
                              [(125.0, 3.0), (125.0, 3.6)])
    means = {(row["vdd"], row["side"]): row["mean"] for row in result.points}
    assert means[(3.6, "up")] == pytest.approx(2e-3 * (1 - PTAT_RATIO_HOT) + 0.3e-3, rel=1e-6)
    assert means[(3.0, "down")] == pytest.approx(2e-3 * (1 - PTAT_RATIO_HOT) - 0.3e-3, rel=1e-6)
    hot = [row["sigma"] for row in result.points]
    assert result.high == pytest.approx(means[(3.6, "up")] + 3 * max(hot), rel=1e-6)
    assert result.low == pytest.approx(means[(3.0, "up")] - 3 * max(hot), rel=1e-6)
    assert result.sigma >= max(hot)
    assert result.quantisation == pytest.approx(bm.quantisation_sigma(1e-3) * PTAT_RATIO_HOT)
    # untrimmed sigma at 27 C is that of the budget there
    assert result.untrimmed == pytest.approx(
        bm.total_sigma(bm.error_budget(parameters, 27.0, MISMATCH)))


def test_trim_pins_of_a_code():
    assert bench.trim_levels(0) == [0, 0, 0, 0, 0, 0]
    assert bench.trim_levels(31) == [0, 1, 1, 1, 1, 1]
    assert bench.trim_levels(-31) == [1, 1, 1, 1, 1, 1]
    assert bench.trim_levels(-18) == [1, 1, 0, 0, 1, 0]
    with pytest.raises(decks.SimulationError):
        bench.trim_levels(32)


def test_trim_slots_start_with_the_procedure_codes():
    assert [code for code, _ in bench.trim_slots()[:3]] == [0, 31, -31]
    assert [vdd for _, vdd in bench.trim_slots()] == [3.3, 3.3, 3.3, 3.0, 3.6]


def test_supply_shift_interpolates_and_stays_in_range():
    data = {"temp": np.array([-40.0, 27.0, 125.0]), "zero": np.array([1.2, 1.2, 1.2]),
            "low": np.array([1.1992, 1.1993, 1.1994]), "high": np.array([1.2008, 1.2008, 1.2008])}
    shift = bench.supply_shift(data)
    assert shift(27.0, 3.3) == pytest.approx(0.0)
    assert shift(27.0, 3.0) == pytest.approx(-0.7e-3)
    assert shift(76.0, 3.0) == pytest.approx(-0.65e-3)
    assert shift(27.0, 3.45) == pytest.approx(0.4e-3)
    with pytest.raises(decks.SimulationError, match="outside"):
        shift(27.0, 3.7)


# DECKS

def test_mismatch_header_switches_only_the_named_family(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB res_typ\n.ENDL\n.LIB res_typ_mismatch\n.ENDL\n"
                       ".LIB mos_tt\n.ENDL\n.LIB mos_tt_mismatch\n.ENDL\n")
    header = f".lib {library} mos_tt\n.lib {library} res_typ\n.temp 27\n"
    text = decks.mismatch_header(header, {"res"})
    assert f".lib {library} res_typ_mismatch" in text
    assert f".lib {library} mos_tt\n" in text


def test_mismatch_header_without_the_section_fails(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB res_typ\n.ENDL\n")
    with pytest.raises(decks.SimulationError, match="no section res_typ_mismatch"):
        decks.mismatch_header(f".lib {library} res_typ\n", {"res"})
    with pytest.raises(decks.SimulationError, match="no .lib line for hbt"):
        decks.mismatch_header(f".lib {library} res_typ\n", {"hbt"})


def test_bench_body_drops_the_top_level_and_the_supply():
    body = decks.bench_body(PROJECT / "bench" / "noise.sp")
    assert "design/brukaz.spice" not in body
    assert "vdd=" not in body.replace(" ", "").lower().split(".param")[-1].split("\n")[0]
    assert "cload=10p" in body


def test_top_subcircuit_has_no_block_includes():
    text = decks.top_subcircuit()
    assert ".include" not in text.lower()
    assert ".subckt brukaz " in text.lower()


@pytest.mark.parametrize("name, corner", [("tt", "tt"), ("ss", "slow"), ("ff", "fast"),
                                          ("slow", "slow")])
def test_corner_of_maps_process_names(name, corner):
    assert bench.corner_of(name, PROJECT / "signoff" / "brukaz.limits.toml") == corner


def test_corner_of_unknown_process_fails():
    with pytest.raises(SystemExit, match="nokit"):
        bench.corner_of("nokit", PROJECT / "signoff" / "brukaz.limits.toml")


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
