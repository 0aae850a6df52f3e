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
| whole reference, DC temperature sweep from 25 C both ways | VBG(T) of the transistors |
| bench/noise.sp on the same netlist | the noise figures |

The unit benches instantiate the kit's devices, not the project's unit
subcircuits, because the extracted core is flat. The transconductor in the
mirror bench closes the loop the way the core does (VBG up, Q1's current up),
so the blocks settle where their own offset puts them.

## Results

Figures at tt come from the model bench in `signoff run signoff/brukaz.toml`
(`make test`), those at slow from `make model CORNER=ss`. Both simulate the core
and the cascodes from their extracted layout and the other blocks as
schematics (X), and every fitted value, error term and model VBG below is a
model figure (M).

| Fit | tt | slow |
|---|---|---|
| EG (effective) | 1.0377 eV | 1.0376 eV |
| XTI | 2.237 | 2.237 |
| NF at 27 C, TNF | 1.02329, 167.3 ppm/K | 1.02330, 167.3 ppm/K |
| VBE misfit, dVBE misfit | 1.8 uV, 3.3 uV | 1.8 uV, 3.4 uV |
| VAF (misfit) | 189 V (0.017 %) | 170 V (0.11 %) |
| IC1/IC2 - 1 from the mirror bench, at 27 C | +935 ppm (+0.49 mV at VBG) | -829 ppm (-0.43 mV at VBG) |
| largest model - transistors, -40 to 125 C | 0.095 mV | 0.070 mV |

The fitted EG and XTI are effective values of the kit's HICUM card over this
range of temperature and current (the card itself states EA = 1.056 eV and
XIS = 2.3), and TNF comes out near the card's 1.5e-4/K. The slow corner's
npn13G2 section leaves them as they are and changes VAF. The transistors'
VBG(T) itself steps by up to 0.05 mV between neighbouring temperatures of the
sweep (between 75 and 80 C at tt), within ngspice's tolerance at reltol = 1e-4
(0.12 mV at VBG), which sets the floor of the agreement figure. Without the
substrate leakage the model fell 1.8 mV below the transistors at 125 C
(doc/failures.md).

Error sources at VBG, at 3.0 V and -40 C, each linearised at the model's
operating point:

| Source | Kind | tt | slow | From |
|---|---|---|---|---|
| mirror mismatch (P1, P2, amplifier) | sigma | 1.13 mV | 1.15 mV | sigma of IC1/IC2 - 1 over 40 mirror benches, 0.28 % at tt |
| collector-current mismatch | sigma | 4.24 mV | 4.24 mV | sigma of one unit's IS, 10.6 % over 200 units, averaged over 32 and 256 |
| resistor mismatch (R1/R2, RC1/RC2, R3/R4) | sigma | 0.64 mV | 0.64 mV | sigma of one rppd unit, 0.47 % over 200 units |
| resistor tolerance | bound | 2.36 mV | 2.36 mV | the kit's res_bcs and res_wcs, -9.6 and +9.6 % |
| resistor TC | bound | 0.15 mV | 0.16 mV | VBG with and without the TC of rppd at -40 C |
| resistor TC mismatch | sigma | 0.002 mV | 0.002 mV | sigma of one unit's change from 27 to -40 C, 15 ppm |
| total of the sigmas | | 4.44 mV | 4.44 mV | |

The 200-sample mismatch run at 3.0 V and -40 C gives a sigma of 3.84 mV at tt
(`make mc CORNER=tt` on the current netlist) and 3.85 mV at slow (an earlier
run on the same extracted core before its npn13G2 units were given selft=0,
which moved VBG at tt by 0.02 mV; doc/mismatch.md). The model's
total is 15 % above it at tt, within the 20 % we hold it to. The model's
sigma assumes that the spreads add independently and linearly. The tolerance
and TC terms bound shifts that every part on a wafer shares, not spreads
between parts, so they are not part of the total.

Noise of the whole reference (X), from .noise at tt in the same model bench
run (estimates): 1763 nV/sqrt(Hz)
at 10 Hz, 185 nV/sqrt(Hz) at 10 kHz, 13.7 uV rms from 0.1 to 10 Hz and 57.9 uV
rms from 10 Hz to 100 kHz. Flicker noise of P1 and P2 carries most of the low
band (doc/noise.md).

The planted fault mirror_p2_wide draws P2 5 % wider than P1. In the faults
check of `signoff run signoff/brukaz.toml` the mirror bench then gives a
current ratio that moves the model's VBG at 27 C by -14.9 mV (M), and the
transistors' VBG moves with it (X, model against transistors 0.11 mV), so
model_vbg fails.

## Limits of the model

- Package stress is not modelled.
- The supply enters only through the mirror bench, which runs at the corner's
  supply.
- The error terms are linearised about the nominal part by central
  differences of the model, each applied to its simulated spread.
- The noise figures are .noise estimates of the whole reference (doc/noise.md).
