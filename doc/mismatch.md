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
| fast | -4.44 mV | 3.84 mV | -15.95 mV | +7.07 mV | met |

The core's netlist later gave every npn13G2 unit selft=0, as the schematic
has. The tt run repeated on that netlist gave a sigma of 3.84 mV again, with a
mean of -1.56 mV and edges of -13.09 and +9.98 mV, and is the run that the
datasheet's histogram shows. Slow and fast were not repeated.

The sigma is 3.84 to 3.85 mV at the three corners, against 4.31 mV on the
schematic before the core was drawn, and inside the 4.4 mV of the plan's budget.
The two runs differ in more than the layout: the output stage changed from a
PMOS with Miller compensation to an NMOS follower, and R3/R4 from 17/111 to
16/104 units. The mean moves with the corner, which sets the MOS, rppd, MIM and
npn13G2 models together. The worst edge, 15.95 mV at the fast corner, leaves
4 mV of margin.

One op bench sample on the extracted core takes about 20 s of one core, and the
200 samples of a corner took 8.5 minutes on 8 cores (fast) and 14 minutes while
CI shared the machine (tt).
