# Error model

The error model (model/brukaz_model.py) computes VBG(T) of the Brokaw core from
its equations, with every device parameter fitted to block simulations made at
the same corner, and states the six error sources of the bandgap simulation
reference (Bandgap Reference Simulation: Principles and Problems, section on
error sources) at VBG. It runs as the command bench `model` of
signoff/brukaz.toml (model/bench.py), which simulates its blocks through the
corner's model header and netlist on every run and caches nothing. The locked
row model_agreement holds the largest difference between the model and the
whole reference over -40 to 125 C to 2 mV at typical. The project row
model_vbg holds the model's VBG at 27 C within ±5 mV of the typical nominal.

## Equations

Each unit's VBE follows the IS(T) relation with an effective EG and XTI and a
temperature-dependent emission coefficient, because the kit scales NF with
temperature (TNF):

- IS(T) = IS(T0) (T/T0)^XTI exp[(EG/VT)(T/T0 - 1)], with T0 = 300.15 K
- VBE = NF(T) VT ln[IT / (IS(T) (1 + VCE/VAF))], with NF(T) = NF0 (1 + TNF (T - T0))
- IT is the transport current, the collector current less the unit's
  collector-substrate leakage, which follows T^3 exp(-EL/kT) above a floor

The loop holds the collector currents of Q1 (32 units) and Q2 (256 units), as
the sense resistors see them, in the ratio 1 + d, where d is the systematic
offset of the mirror and amplifier. The branch current then solves

- dVBE = NF VT ln[(IT1/IS1)/(IT2/IS2)] = IE2 R2, with IE = IT (1 + 1/beta(T))
- VB = VBE1 + (IE1 + IE2) R1
- VBG = VB (1 + R3/R4) + R3 (IB1 + IB2)

with every resistor a count of rppd units of R(T) = R0 (1 + TC1 dT + TC2 dT^2).

## Block simulations

| Bench | What it gives |
|---|---|
| rppd unit (w = 2u, l = 6.2u), -40 to 125 C | R0, TC1, TC2 |
| npn13G2 units (Nx = 1, selft = 0) at Q1's PTAT current and one eighth of it, collector 0.4 V above the base | NF(T) from dVBE(T); IS(T0), EG, XTI from VBE(T); beta(T) at both densities; substrate leakage |
| the same unit, collector swept 0.2 to 0.7 V above the base at -40, 27 and 125 C | VAF |
| mirror bench: brukaz_ptat, brukaz_amp, brukaz_startup and the extracted brukaz_cascode, RC1 and RC2 as 36 rppd units, the core replaced by two collector sinks and a transconductor from VBG into C1 | d(T) and the collector voltage; a copy with RC1 one unit long gives d per relative error of RC1/RC2 |
| 40 copies of the mirror bench in the kit's MOS mismatch section, 3.0 V, -40 C | sigma of d from P1, P2, the amplifier and the other MOS |
| 200 rppd and 200 npn13G2 units in the kit's mismatch sections, 27 and -40 C | sigma of one unit's R, of its change from 27 to -40 C, and of one unit's IS |
| rppd unit in the kit's res_bcs and res_wcs sections | the resistor's absolute tolerance |
| whole reference, a 35 us transient from a ramped supply every 15 C from -40 to 125 C | VBG(T) of the transistors |
| the same mirror bench with 1 mV in series with the amplifier's T1 input, -40, 0, 27, 75 and 125 C | the mirror offset per volt at the amplifier's input |
| whole reference, transients at -40, 0, 27, 75 and 125 C, 6 us slots at codes 0, +31 and -31 at 3.3 V and at code 0 at 3.0 and 3.6 V | the trim step of each side over temperature and the supply shift |
| bench/noise.sp on the same netlist | the noise figures |
| curvature leaf alone, D2 from a diode copy of P2 at the model's branch current, T2 at VDD - 1.24 V, C1 at the mirror bench's collector voltage, -40 to 125 C | its net T2 sink and its net current into C1 |

The unit benches instantiate the kit's devices, not the project's unit
subcircuits, because the extracted core is flat. The transconductor in the
mirror bench closes the loop the way the core does (VBG up, Q1's current up),
so the blocks settle where their own offset puts them.

## Results

Figures at tt come from the model bench in `signoff run signoff/brukaz.toml`
of the clean-clone CI run with the five drawn leaves, those at slow from `make
model CORNER=ss` in the same clone. Both simulate every leaf from its
extracted layout (X), and every fitted value, error term and model VBG below
is a model figure (M).

| Fit | tt | slow |
|---|---|---|
| EG (effective) | 1.0377 eV | 1.0376 eV |
| XTI | 2.237 | 2.237 |
| NF at 27 C, TNF | 1.02329, 167.3 ppm/K | 1.02330, 167.3 ppm/K |
| VBE misfit, dVBE misfit | 1.8 uV, 3.3 uV | 1.8 uV, 3.4 uV |
| VAF (misfit) | 189 V (0.017 %) | 170 V (0.11 %) |
| IC1/IC2 - 1 from the mirror bench, at 27 C | -1383 ppm (-0.73 mV at VBG) | -1652 ppm (-0.87 mV at VBG) |
| largest model - transistors, -40 to 125 C | 0.091 mV | 0.086 mV |

The fitted EG and XTI are effective values of the kit's HICUM card over this
range of temperature and current (the card itself states EA = 1.056 eV and
XIS = 2.3), and TNF comes out near the card's 1.5e-4/K. The slow corner's
npn13G2 section leaves them as they are and changes VAF. The transistors'
VBG(T) itself steps by up to 0.05 mV between neighbouring temperatures of the
sweep (between 75 and 80 C at tt), within ngspice's tolerance at reltol = 1e-4
(0.12 mV at VBG), which sets the floor of the agreement figure. Without the
substrate leakage the model fell 1.8 mV below the transistors at 125 C
(M against X, run not recorded, doc/failures.md).

Error sources at VBG, at 3.0 V and -40 C, each linearised at the model's
operating point:

| Source | Kind | tt | slow | From |
|---|---|---|---|---|
| mirror mismatch (P1, P2, amplifier) | sigma | 1.06 mV | 1.07 mV | sigma of IC1/IC2 - 1 over 40 mirror benches |
| collector-current mismatch | sigma | 4.24 mV | 4.24 mV | sigma of one unit's IS, 10.6 % over 200 units, averaged over 32 and 256 |
| resistor mismatch (R1/R2, RC1/RC2, R3/R4) | sigma | 0.64 mV | 0.64 mV | sigma of one rppd unit, 0.47 % over 200 units |
| resistor tolerance | bound | 2.36 mV | 2.36 mV | the kit's res_bcs and res_wcs, -9.6 and +9.6 % |
| resistor TC | bound | 0.15 mV | 0.16 mV | VBG with and without the TC of rppd at -40 C |
| resistor TC mismatch | sigma | 0.002 mV | 0.002 mV | sigma of one unit's change from 27 to -40 C, 15 ppm |
| total of the sigmas | | 4.41 mV | 4.42 mV | |

The 200-sample mismatch run before the curvature leaf, at 3.0 V and -40 C,
gives a sigma of 3.77 mV at tt and at slow (`make mc`, X, doc/mismatch.md).
The model's total is 17 % above it at both, within the 20 % we hold it to. The mirror term fell from 1.33 to
1.06 mV at tt with the PMOS input pair, whose offset spread is smaller than
the NMOS pair's. We have not separated that from the sampling spread of a
40-copy sigma (about 11 %). The model's
sigma assumes that the spreads add independently and linearly. The tolerance
and TC terms bound shifts that every part on a wafer shares, not spreads
between parts, so they are not part of the total.

Noise of the whole reference (X), from .noise at tt in the same model bench
run (estimates): 1807 nV/sqrt(Hz)
at 10 Hz, 188 nV/sqrt(Hz) at 10 kHz, 14.4 uV rms from 0.1 to 10 Hz and 57.8 uV
rms from 10 Hz to 100 kHz. Flicker noise of P1 and P2 carries most of the low
band (doc/noise.md).

The planted fault mirror_p2_wide draws P2's fingers 5 % wider than P1's in
layout/ptat.py. In the faults check of `signoff run signoff/brukaz.toml` the
mirror bench then gives a current ratio that moves the model's VBG at 27 C by
-15.0 mV (M), so model_vbg fails.

## Trimmed prediction

Every part is trimmed once at 27 C and 3.3 V (Trim, section Procedure). The
code cancels the whole error read at 27 C, and its correction then moves with
the trim step, so of every error e(T) the trim leaves

- r(T) = e(T) - e(27 C) s(T)/s(27 C)

where s(T) is the step of the side that the part uses. The model follows each
independent part of every source over temperature with its own sign (the two
IS draws, the four resistor ratios and RC1/RC2, the mirror offset, the TC
spread), takes its sensitivity at each temperature from the model's
equations, and adds the residuals of a source as independent draws. An error
that grows as T is removed completely by a PTAT step. One that is constant in
temperature leaves e(27 C)(1 - s(T)/s(27 C)), which is -33 % of it at 125 C
and +22 % at -40 C.

The simulated spreads are given a temperature shape:

- The mirror offset is taken as a fixed voltage at the amplifier's input,
  because the kit's MOS mismatch is almost all threshold shift. The copy of
  the mirror bench with 1 mV at the amplifier's input gives its offset per
  volt, which falls to 0.56 of its -40 C value at 125 C. Its error at VBG is
  therefore nearly flat in temperature, and it is the largest residual.
- The RC1/RC2 part follows the mirror bench's offset per relative error of
  RC1/RC2.
- A unit's TC spread is zero at 27 C and grows linearly away from it, so the
  trim removes none of it.

The step comes from the trim transients of the whole reference at the corner
and is interpolated as s(T)/T between their temperatures. The mean is the
nominal part's error after the same trim, from the model's VBG(T) against the
typical nominal, moved at 3.0 and 3.6 V by the simulated supply shift. The
sigma adds the trimmed spreads and the quantisation, which is uniform within
half the step at 27 C (a sigma of s/√12) and scales with s(T). The tolerance
and TC bounds are given after the trim but are not part of the sigma, as in
the untrimmed budget. Each figure keeps the worse of the two sides, whose
steps differ by 5 %. The figure trimmed_sigma_mv is the worst sigma from -40
to 125 C, and trimmed_low_mv and trimmed_high_mv are the lowest mean -3 sigma
and highest mean +3 sigma at -40, 27 and 125 C and 3.0 and 3.6 V. They are
printed by the model bench and hold no row.

The figures below are model figures (M) from
`signoff sim signoff/brukaz.toml model --corner tt --samples 0`, whose block
simulations ran on the extracted core and cascodes and the other blocks as
schematics.

| Figure | tt |
|---|---|
| trim step at 27 C and 3.3 V, codes +31 and -31 over 31 | 0.962 and 0.915 mV |
| step at 125 C over step at -40 C | 1.708 |
| VBG at 3.0 and 3.6 V against 3.3 V, 27 C, code 0 | -0.730 and +0.822 mV |
| sigma at 27 C and 3.3 V before the trim | 5.74 mV |

| Source | Kind | Untrimmed, -40 C, 3.0 V | Trimmed, worst over -40 to 125 C |
|---|---|---|---|
| mirror mismatch | sigma | 1.33 mV | 0.461 mV |
| collector-current mismatch | sigma | 4.24 mV | 0.083 mV |
| resistor mismatch | sigma | 0.64 mV | 0.068 mV |
| resistor tolerance | bound | 2.36 mV | 0.147 mV |
| resistor TC | bound | 0.15 mV | 0.612 mV |
| resistor TC mismatch | sigma | 0.002 mV | 0.005 mV |
| quantisation | sigma | | 0.370 mV |
| total of the sigmas | | 4.49 mV | 0.600 mV (125 C) |

We compare them with the trim procedure bench on 30 fixed-seed mismatch
samples at tt (X), from
`signoff sim signoff/brukaz.toml trimproc --corner tt --samples 30`, which
trims each sample by the procedure and reads it after the trim. Its mean and
sigma at each point are taken over the 30 samples:

| Point | Mean (M) | Mean (X) | Sigma (M) | Sigma (X) |
|---|---|---|---|---|
| -40 C, 3.0 V | -1.52 mV | -1.56 mV | 0.373 mV | 0.366 mV |
| -40 C, 3.6 V | +0.06 mV | +0.02 mV | 0.373 mV | 0.363 mV |
| 27 C, 3.0 V | -0.73 mV | -0.71 mV | 0.278 mV | 0.246 mV |
| 27 C, 3.6 V | +0.82 mV | +0.84 mV | 0.278 mV | 0.245 mV |
| 125 C, 3.0 V | -1.48 mV | -1.32 mV | 0.600 mV | 0.699 mV |
| 125 C, 3.6 V | +0.08 mV | +0.25 mV | 0.600 mV | 0.699 mV |

The means agree within 0.17 mV and the sigmas within 14 %, which is about
the sampling error of a sigma from 30 samples (13 %). Over these points the
model gives -3.28 to +1.88 mV and the samples -3.41 to +2.35 mV. The rows
trimmed_low and trimmed_high of the same run read -2.82 and +1.80 mV (X),
because they take each sample's lowest and highest error over the points
first and only then the mean ∓ 3 sigma. A sample's lowest error comes from
-40 C or from 125 C, whichever is lower, and it spreads by 0.33 mV, half as
much as the error at 125 C.

Before the trim the model's sigma at 27 C and 3.3 V was 5.74 mV, against
4.11 mV at code 0 of the same 30 samples (X). The op bench's own mismatch
run at 27 C and 3.3 V (Curvature leaf, below) settles this.

## Curvature leaf

The leaf (design/brukaz_curv.spice) draws three currents from the core, each
a fraction of the branch current I. A sink from T2 or a source into C1 that
is a fraction r of I moves IC1/IC2 by r, as a trim sink does, so the model
adds each through the lever L(T) = dVBG/d(IC1/IC2 - 1) of its own equations,
which is about 20 VT:

- net curvature sink from T2, L(T) [r0 + k (ln x - 1 + 1/x)] with x = T/T0
- tilt source into C1, L(T) [t0 + t1 (T - T0)]
- leak sink on C1, -L(T) 224 IL(T)/I, with IL(T) the collector-substrate
  leak of one unit from the unit bench

The leak of the 224 units on C1 takes out the lift that Q2's 224 extra units
give at 125 C. Without the T2 sink the model's VBG bows as

- VBG = a + b (T - T0) - 1.154 c (k/q) [T ln(T/T0) - (T - T0)]

and the sink cancels that bow when k = 1.154 c / (L/VT). The model bench fits
r0 and k to the net T2 sink of the leaf bench, and t0 and t1 to its net
current into C1 with the units' leak added back.

Figures at tt come from `signoff sim signoff/brukaz.toml -j 3 model --corner
tt --samples 0`, with every leaf extracted, the curvature leaf included (M for
the model, X for the transistors' VBG over the twelve temperatures of the
reference deck):

| Figure | tt |
|---|---|
| r0, k of the T2 sink (leaf bench) | -50 ppm, 0.0680 |
| t0, t1 of the tilt source (leaf bench) | 5982 ppm, -4.9 ppm/K |
| largest misfit of either fraction | 72 ppm (0.04 mV at VBG) |
| lever L at 27 C (M) | 20.3 VT |
| c without the T2 sink (M) | 1.55 |
| k that would cancel it (M) | 0.088 |
| c with the sink, model (M) and transistors (X) | 0.35 and 0.11 |
| curvature term at -40 and 125 C (M) | +0.93 and +1.72 mV |
| tilt term at 27 C (M) | +3.14 mV |
| leak term at 125 C (M) | -2.02 mV |
| largest model - transistors (model_agreement) | 0.48 mV |
| model VBG at 27 C against the nominal of 1.20249 V (model_vbg) | -0.15 mV |

The tilt source is 5982 ppm of I at 27 C, not the 5000 ppm of the drawn
width ratio, and it falls by 4.9 ppm/K, so the model fits its slope. With
k = 0.068 the model keeps a quarter of the bow, while the transistors keep
less than a tenth, so the model lies up to 0.48 mV below them, most at
the ends. The leaf lifts the model's VBG at 27 C by 3.0 mV (M), and the op
bench's nominal part by 3.20 mV, from 1.19929 to 1.20249 V, the typical
nominal (design/nominal.spice, set from op runs with every leaf extracted,
X).

Newton iteration, gmin stepping and source stepping all fail on the whole
reference with the leaf in place, and the DC temperature sweep that the model
used before stalled or left the working point. The reference deck now reads
VBG as the tc bench does, from a 35 us transient after a 10 us supply ramp at
each temperature, every 15 C instead of every 5 C to keep its time.

### Mismatch at 27 C and 3.3 V

The op bench over 200 fixed-seed mismatch samples at tt, 27 C and 3.3 V
(seeds 1 to 200, `signoff sim signoff/brukaz.toml -j 2 op --corner tt
--samples 200 --at vdd=3.3 --at temp=27 --out build/mc`, extracted leaves
with the curvature leaf as a schematic, X) gives a sigma of 5.55 mV, with
the mean 0.10 mV below the nominal part. The model predicts 5.70 mV there
(M), 3 % above it, from the block simulations of build/model_curv2 and the
mismatch inputs of the earlier tt model run in build/review/model_tt (40
mirror copies, 200 units, seed 1). The collector-current term carries
5.53 mV of it.

Seeds 1 to 30 of the same op run give 5.29 mV, while the code-0 readings of
the trimproc bench gave 4.11 mV (the run quoted above) and 4.49 mV (the
clean-clone CI run) on 30 samples each (X). Two sets that low are unlikely
from the sampling error of 30 samples alone (13 % a set), so we suspect the
trimproc bench's code-0 reading rather than the model. We have not traced
it further.

## Limits of the model

- Package stress is not modelled.
- The supply enters the untrimmed model only through the mirror bench, which
  runs at the corner's supply. The trimmed prediction takes the supply shift
  of the nominal part from the trim transients and keeps the spreads at their
  budget supply.
- The trimmed prediction assumes that no part needs more than ±31 codes
  (+29.8 and -28.4 mV at tt). It does not model the spread of the trim step
  itself or the differences between neighbouring codes, and its mirror shape
  assumes that every MOS mismatch acts as a threshold shift.
- The error terms are linearised about the nominal part by central
  differences of the model, each applied to its simulated spread.
- The noise figures are .noise estimates of the whole reference (doc/noise.md).
- The curvature leaf enters the mean only. Its own mismatch is not part of
  the budget.
