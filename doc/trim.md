# Trim

Brukaz is trimmed once, at 27 C and 3.3 V, by six static pins. TRIM5 is the
sign and TRIM4 to TRIM0 switch binary NMOS sinks of 16, 8, 4, 2 and 1 units.
A negative code (TRIM5 high) sinks from T1 and lowers VBG, a positive one
sinks from T2 and raises it. Code 0, of either sign, turns every sink off and
is the untrimmed state.

The step, reach and cost figures of this note predate the curvature leaf
(CI run with the five drawn leaves). The datasheet's Trim section gives them
with the leaf, from the last sign-off run (X).

## Sinks

Every bit is built from whole copies of one sink unit, an sg13_hv NMOS of
1 um by 20 um. Their gates hang on a diode of 60 of the same units, fed by a
copy of P2 (2 um by 10 um against P2's 20 um by 10 um). Each unit therefore
carries a fixed fraction of the branch current, about 1/600 at every
temperature. That fraction shifts dVBE by a fixed fraction of the thermal
voltage, so the step is PTAT, and so are the errors that it corrects
(npn13G2 IS mismatch, the resistor ratio and the current ratio). Each bit's
switch is in series with its sinks, so its resistance never enters the
reference, and a PMOS and an NMOS switch on TRIM5 steer the sum into T2 or T1.

The earlier trim took its sinks from the 4.5 um fingers of the tail-bias
diode with 0.5 um devices. Their ratio drifted by 24 % over temperature, and
its 4-bit range reached only about ±18 mV at 27 C (schematic, run not
recorded).

## Step and reach

The trim bench sweeps every code from -31 to +31 (tools/trim_sweep.py writes
its pin drive) and reads VBG at the end of each 6 us slot. The first three
slots hold codes 0, +31 and -31, and two short runs repeat them at -40 and
125 C. The figures below come from the trim bench in `signoff run
signoff/brukaz.toml` of the clean-clone `.ci/run` with the five drawn
leaves, every one extracted from its layout (X), at 3.3 V and 27 C.

| Corner | Largest step | Smallest step | Step up | Step down | Code +31 | Code -31 |
|---|---|---|---|---|---|---|
| tt | 1.015 mV | 0.879 mV | 0.965 mV | 0.919 mV | +29.92 mV | -28.48 mV |
| slow | 1.067 mV | 0.806 mV | 0.964 mV | 0.917 mV | +29.87 mV | -28.44 mV |
| fast | 1.018 mV | 0.912 mV | 0.966 mV | 0.920 mV | +29.96 mV | -28.52 mV |

The steps widen towards +31 and narrow towards -31, because sinking from T2
raises the current in Q2's branch and sinking from T1 lowers it. With the
PTAT leaf drawn, single steps at slow spread from 0.81 to 1.07 mV, against
0.91 to 1.01 mV with the PTAT block as a schematic (trim bench, run not
recorded). We have not separated the
bit lines' capacitance from the switched units' distance to the master's
centroid as the cause (doc/failures.md). Both sides stay between the rows' 0.3 and 1.2 mV, and each reaches past ±25 mV, which
covers the untrimmed mean ±3 sigma at 27 C and 3.3 V at every corner. The
trimproc bench reads it at code 0 on its 30 samples in the same run (X):
-13.1 to +13.8 mV at tt, -6.7 to +20.3 mV at slow and -17.1 to +9.8 mV at
fast. A 30-sample 3 sigma moves with the seed by a few mV, which the 25 mV
rows leave room for.

In the same run the mean full-scale step grows from 0.733 mV at -40 C to
1.251 mV at 125 C at tt, a ratio of 1.707, against 398/233 = 1.708. Slow
gives 1.708 and fast 1.706, so the sinks track the branch current at every
corner.

IPTAT moves with the code, because the sinks add to or take from P2's
current. At tt it is 5.061 uA at code 0, 5.494 uA at +31 (+8.6 %) and
4.925 uA at -31 (-2.7 %).

## Code 0

The sinks and the off switches still leak at code 0. `make code0` runs the op
bench at 125 C and 3.6 V, where they leak most, on the reference and on a copy
whose trim cells are removed (bench/no_trim_cells.patch), at each corner's
process. Only the schematic can lose its trim cells, so both copies simulate
the PTAT block from its schematic (bench/ptat_schematic.patch) and the other
four leaves from their layout. The run was `make code0` in the clean clone of
the CI run with the five drawn leaves:

| Corner | VBG error with the trim cells | Without | Difference |
|---|---|---|---|
| tt | -0.8947 mV | -0.8993 mV | 0.005 mV |
| slow | +8.1296 mV | +8.1285 mV | 0.001 mV |
| fast | -6.5586 mV | -6.5761 mV | 0.017 mV |

The largest difference is 1.4 % of the 1.25 mV step at 125 C, well below a
tenth of a step.

## Procedure

The trim is made at 27 C and 3.3 V with EN high and 10 pF on VBG:

1. Read VBG at code 0. Its error e0 is VBG less the stated nominal.
2. Read VBG at codes +31 and -31. Each side's step is its change over 31.
3. Take code = round(-e0 / step) of the side that e0 calls for, limited to ±31.
4. Apply the code and read VBG again. While a neighbouring code lowers the
   error, move to it.

The trimproc bench runs this on one mismatch sample a run. Its control block
sets the codes and supplies of up to five 12 us slots with `alterparam`,
reruns from a ramped supply, and keeps the sample's mismatch draw across the
reruns. The first run reads codes 0, +31 and -31, the second the chosen code,
its neighbours and the chosen code at 3.0 and 3.6 V, and one run each at
-40 and 125 C reads the chosen code at 3.0 and 3.6 V. A move to a neighbour
adds a run at 27 C. The post (tools/figures.py trimproc) repeats every step
of the procedure on the readings and refuses a run whose code differs.

Before the leaf a sample cost 36 s of one core at tt, and the 90 samples of
the rows at tt, slow and fast about 54 CPU-minutes (CI run with the five
drawn leaves). The README's CI section gives the time with the leaf.
