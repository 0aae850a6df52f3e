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

<!-- RESULTS -->

## Limits of the model

- Package stress is not modelled.
- The supply enters only through the mirror bench, which runs at the corner's
  supply.
- The error terms are linearised about the nominal part by central
  differences of the model, each applied to its simulated spread.
- The noise figures are .noise estimates of the whole reference (doc/noise.md).
