# Mismatch run

This record predates the curvature leaf: its table is of the reference without
the leaf, whose typical nominal was then 1.19929 V (design/nominal.spice
of that time). With the leaf the spread
is larger: 200 op samples at tt, 27 C and 3.3 V, the other leaves extracted
and the curvature leaf as a schematic, give a sigma of 5.55 mV (doc/model.md,
section Mismatch at 27 C and 3.3 V).

The accuracy row of the specification holds VBG, untrimmed, within ±20 mV of the
typical nominal at 3.0 V and -40 C, as mean ±3 sigma of mismatch at every
corner. CI runs 30 fixed-seed samples a corner. The longer run below was
made with every leaf extracted from its layout (X), in the clean clone of the
CI run with the five drawn leaves, by

```
make mc VDD=3.0 TEMP=-40 CORNER=tt      # and CORNER=slow, CORNER=fast
```

which runs the op bench over 200 fixed-seed samples (seeds 1 to 200) with the
kit's mismatch models for MOS, npn13G2 and rppd. Every sample started and gave a
value.

The extracted core keeps every device its own instance, so each keeps its own
mismatch draw. build/extracted/brukaz_core.spice holds 32 npn13G2 with the
collector on C1, 256 with the collector on C2 and 72 dummies with every terminal
on VSS, and 255 active rppd units with 44 dummies on VSS. Two kit npn13G2 cells
wired in parallel are extracted as two instances here as well.

| Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Row |
|---|---|---|---|---|---|
| tt | -0.69 mV | 3.77 mV | -11.99 mV | +10.61 mV | met |
| slow | +4.26 mV | 3.77 mV | -7.05 mV | +15.57 mV | met |
| fast | -3.77 mV | 3.76 mV | -15.06 mV | +7.52 mV | met |

The sigma is 3.76 to 3.77 mV at the three corners, against 3.84 to 3.85 mV
with the NMOS-input amplifier on the same extracted core and 4.31 mV on the
first cut's schematic (runs not recorded), and inside the 4.4 mV of the
plan's budget. The PMOS input pair's offset has a sigma of 0.61 mV against
0.80 mV before (60 samples in the review of the change, schematic, run not
recorded). The mean moves with the corner, which
sets the MOS, rppd, MIM and npn13G2 models together.

One op bench sample takes about 20 s of one core, and the 200 samples of a
corner took about 11 minutes with six runs at a time.
