# Mismatch run

The accuracy row of the specification holds VBG, untrimmed, within ±20 mV of the
typical nominal (1.20049 V) at 3.0 V and -40 C, as mean ±3 sigma of mismatch at
every corner. CI runs 30 fixed-seed samples a corner. The longer run below was
made on the extracted core and cascodes, with the amplifier, start-up and PTAT
blocks as schematics, by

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
| tt | -1.57 mV | 3.84 mV | -13.11 mV | +9.96 mV | met |
| slow | +3.18 mV | 3.85 mV | -8.37 mV | +14.73 mV | met |
