# Brukaz

Brukaz is a 1.2 V Brokaw bandgap reference, hard IP on IHP SG13G2, for an
automotive sensor interface. It runs from 3.0 to 3.6 V over -40 to 125 C. Two
npn13G2 groups at an emitter ratio of 8 share their bases, and a
five-transistor hv amplifier with a PMOS input pair forces their collector
currents equal through an NMOS follower that drives VBG. Because npn13G2
breaks down near 1.6 V, every collector sits under an sg13_hv NMOS cascode
whose gate follows VBG, which holds every collector-emitter voltage near 1 V
at any supply. A sixth leaf cancels the curvature of VBE and the
collector-substrate leak of Q2's extra units, so VBG stays within about 0.2 mV
from -40 to 125 C at typical (tc bench, X, Results). The block also gives a
PTAT current (IPTAT, 5 uA at 27 C), a static sign-and-magnitude trim on
TRIM5..0 and an enable. It is delivered as the placeable macro `brukaz`, 600.0
x 297.5 um, with supply rings on the top metals, its signal pins on Metal3 at
the lower edge, a LEF and an xschem symbol (Layout, Macro).

```
 VDD ──┬───────────────┬──────────────────┬────────────────────┐
     P1 (diode)      P2 (diode) ── PTAT copies: tail bias,    MO, NMOS follower (10 uA)
       │ D1            │ D2        VCASC bias, IPTAT, trim     │
      RC1             RC2           sinks, start-up sense      ├── VBG ── 10 pF
       │ T1            │ T2                                    R3
     MC1 ┤ VCASC     MC2 ┤ VCASC                               ├── VB (bases)
       │ C1            │ C2                                    R4
     Q1 x 32         Q2 x 256 ── R2 ──┐                        │
       └──────── E ───────────────────┘                       VSS
                 R1 to VSS
 T1 (+), T2 (-) ──> 5T OTA ──> switch (open while disabled) ──> gate of MO, Cc + Rz to VSS
 VCASC = VBG + |VGS(PF)|, PF in its own n-well
 Start-up: injector on D2 until the tail-bias copy shows current; EN low clamps all
 Curvature leaf: VBG/Rf sunk from T2, VT ln(IF/IP)/Rx pushed into T2, P2/200 into C1,
 224 npn13G2 units with every terminal on C1
```

## Results

Figures from `signoff run signoff/brukaz.toml` in a clean clone through
`.ci/run` of commit 13177db. Every row ran with all six leaves (core,
cascodes, amplifier, start-up, PTAT block and curvature leaf) extracted from
their layout, and (X) marks that. The rows that the specification marks (S)
are simulated the same way. (M) marks a figure of the error model, which is
fitted to block simulations at the same corner on every run (doc/model.md).
The mismatch rows use 30 fixed-seed samples at each corner. Every row of the
specification and of the project is met, except the stretch rows marked
missed, and the run ends in SIGNOFF PASS, as do the seven block
configurations in it.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| VBG at typical against the nominal (1.20249 V) | ±0.5 mV | +0.004 mV | tt, 3.3 V, 27 C | met (X) |
| VBG error at each corner | ±20 mV | -5.5 to +4.8 mV | fast, slow | met (X) |
| VBG error, mean ±3 sigma, untrimmed, 3.0 V, -40 C | ±20 mV | -12.2 to +17.7 mV | slow worst | met (X) |
| Worst VCE, whole transient with ramp and EN cycle | ≤ 1.4 V | 1.12 V | fast, -40 C, 3.6 V | met (X) |
| Supply current | ≤ 60 uA | 42.0 uA | tt | met (X) |
| Box TC, -40 to 125 C | ≤ 60 ppm/C | 1.1 to 18.4 ppm/C | slow worst | met (X) |
| Box TC at typical (stretch) | ≤ 30 ppm/C | 1.1 ppm/C | tt | met (X) |
| Box TC at typical, 3.3 V, code 0 (project goal) | ≤ 3 ppm/C | 1.10 ppm/C | tt | met (X) |
| DC PSRR, 3.0 to 3.6 V | ≥ 45 dB | 69.2 to 75.5 dB | slow worst | met (X) |
| DC PSRR, 3.0 to 3.6 V (project goal) | ≥ 60 dB | 69.2 to 75.5 dB | slow worst | met (X) |
| PSRR at 100 kHz (stretch) | ≥ 30 dB | 41.4 to 55.7 dB | tt worst | met (X) |
| VBG settling, worst of ramp and EN starts | ≤ 20 us | 8.4 to 10.8 us | slow worst | met (X) |
| IDD settling, worst of ramp and EN starts | ≤ 20 us | 5.1 to 5.6 us | slow worst | met (X) |
| Phase margin, 10 pF | ≥ 50 deg | 87.9 to 99.0 deg | fast worst | met (X) |
| Lowest VBG, every start and EN edge, 10 pF and 1 pF (project row) | ≥ -50 mV | -9.6 mV | slow, 1 pF | met (X) |
| Highest VBG, every start and EN edge, 10 pF and 1 pF (project row) | ≤ 1.32 V | 1.260 V | slow, 1 pF | met (X) |
| Model against the transistors, -40 to 125 C | ≤ 2 mV | 0.48 mV | tt | met (M) |
| Model's VBG at 27 C against the nominal (project row) | ±5 mV | -0.15 mV | tt | met (M) |
| Largest trim code step, -31 to +31, 3.0 V, -40 and 125 C (project row) | ≤ 4 mV | 0.85 to 1.42 mV | 125 C worst | met (X) |
| Largest trim code step, 3.3 V, 27 C (project row) | ≤ 1.2 mV | 1.081 to 1.085 mV | fast worst | met (X) |
| Smallest trim code step, 3.3 V, 27 C (project row) | ≥ 0.3 mV | 0.878 to 0.892 mV | tt worst | met (X) |
| VBG shift of code +31, 3.3 V, 27 C (project row) | ≥ +25 mV | +32.00 to +32.07 mV | slow worst | met (X) |
| VBG shift of code -31, 3.3 V, 27 C (project row) | ≤ -25 mV | -27.67 to -27.73 mV | slow worst | met (X) |
| Lowest VBG error after trim, -40 to 125 C, 3.0 and 3.6 V, mean -3 sigma (project row) | ≥ -5 mV | -2.30 mV | fast worst | met (X) |
| Highest VBG error after trim, mean +3 sigma (project row) | ≤ +5 mV | +1.72 mV | slow worst | met (X) |
| VBG change, 10 uA of DC load sourced (project row) | ≥ -0.5 mV | -0.037 to -0.043 mV | slow worst | met (X) |
| VBG change, 10 uA of DC load pushed into VBG (project row) | ≤ +0.5 mV | +0.070 to +0.085 mV | slow worst | met (X) |
| Amplifier offset change from 3.0 to 3.6 V, amplifier alone (stretch) | ±0.4 mV | -0.10 to -0.18 mV | fast worst | met (X) |
| Lowest VBG error after trim (stretch) | ≥ -2 mV | -2.30 mV | fast worst | missed (X) |
| Highest VBG error after trim (stretch) | ≤ +2 mV | +1.72 mV | slow worst | met (X) |
| Box TC of each trimmed part, 3.3 V, mean +3 sigma (stretch) | ≤ 10 ppm/C | 13.9 ppm/C | slow worst | missed (X) |
| IPTAT compliance at 3.0 V, within 1 % (project row) | ≥ 2.4 V | 2.55 to 2.75 V | fast worst | met (X) |
| Supply current with EN low (project row) | ≤ 1 uA | 0.0040 uA | fast worst | met (X) |

The loop bench also prints the margin with 1 pF (91.4 to 126.5 degrees), the
DC loop gain (56.0 to 60.2 dB) and the crossover (140 to 214 kHz) in the same
run (X). Its AC operating point converges only through ngspice's transient
fallback, and at slow it lands at VBG = 1.2254 V against 1.2073 V in the op
bench's settled transient (0.8 mV off at tt), so those figures belong to a
point near the working one (doc/failures.md). Every leaf and the macro are also signed off alone in their own
configurations in the same run, each with SIGNOFF PASS: zero DRC errors in
the kit's deck, an LVS match, and its row on Magic's extraction (X), with the
LEF check on the macro. The rows of the core and the cascodes are locked, the
other four are the project's own.

| Block | Row | Limit | Result |
|---|---|---|---|
| brukaz_core | output at which the collector currents balance, core alone, -40 and 125 C | ±20 mV | -9.1 to +5.7 mV |
| brukaz_cascode | highest collector voltage, 3.0 and 3.6 V, -40 and 125 C | ≤ 1.4 V | 1.229 V |
| brukaz_amp | change of the systematic offset from 3.0 to 3.6 V at the loop's operating point, -40 and 125 C | ±0.4 mV | -0.08 to -0.21 mV |
| brukaz_startup | largest injector current from 0.6 to 1 of the branch current, 3.0 and 3.6 V, -40 and 125 C | ≤ 10 nA | 0.0025 nA |
| brukaz_ptat | IPTAT against 5 uA forced in P2, into 2.5 V, 3.0 and 3.6 V, -40 and 125 C | ±2 % | -0.27 to +0.03 % |
| brukaz_curv | net T2 sink against 0.068 (ln x - 1 + 1/x) of the branch current, in units of its band (15 % at the ends, 0.0003 of the branch at 27 C), -40, 27 and 125 C | ±1 | -0.45 to +0.66 |
| brukaz (macro) | VBG error from the nominal on the whole extracted macro, 3.0 and 3.6 V, -40 and 125 C | ±20 mV | -5.6 to +8.5 mV |

In the same run (X), the start-up leaf's injector falls through 100 nA at 0.28
to 0.47 of the branch current at -40 C and at 0.14 to 0.19 at 125 C. At 125 C
the figure reads slightly below zero (-0.09 nA at fast), because the off clamp
on D2 leaks into the same pin. The amplifier alone has 58.7 to 68.8 dB of DC
gain at its loop's operating point, and its offset moves by 0.09 to 0.21 mV
from -40 to 125 C.

layout/rules.py measures LU.b and the wide-metal spacing rules on all seven
GDS files (six leaves and the macro) in CI, on the drawn layout. In the
clean-clone run of 4eb469b the worst tie distance is 2.1 um in the core, 7.3
um in the cascodes and the start-up leaf, 13.8 um in the amplifier, 11.4 um
in the PTAT leaf and 12.0 um in the curvature leaf, and no wide line is
closer to its neighbour than its rule allows.

All four planted faults are caught by the faults check of the same run. Three
of them are slips in the drawn layout, which the fault rebuilds.
cascode_bias_from_vdd (the cascode follower's gate on D2 in the top level)
fails vce_max. injector_disconnected (the via from the injector's drain to
the D2 track left out) fails startup_vbg, since the reference never starts.
r4_unit_shorted (a Metal1 jumper across one of R4's 104 units, which LVS's 1 %
tolerance passes) fails vbg_typical, since it lifts VBG by 1.55 mV at tt (X).
mirror_p2_wide (P2's fingers drawn 5 %
wider than P1's) fails model_vbg, because the model takes the mirror's offset
from its block bench and its VBG at 27 C moves by -15.0 mV (M).

In the same run the error model agrees with the transistors within 0.48 mV
from -40 to 125 C at tt (M against X). Its six error sources at 3.0 V and -40
C add to a sigma of 4.4 mV (M), and collector-current mismatch dominates;
doc/model.md sets its sigma at 27 C and 3.3 V (5.70 mV, M) beside 200 op
samples with the leaf (5.55 mV, `signoff sim` of the op bench with the
curvature leaf as a schematic and the other leaves X). Its noise figures are
.noise estimates of the whole reference at tt (X): 2.16 uV/sqrt(Hz) at 10 Hz,
0.23 uV/sqrt(Hz) at 10 kHz and 17.2 uV rms from 0.1 to 10 Hz. doc/noise.md
still describes the noise bench before the leaf (1.81 uV/sqrt(Hz) at 10 Hz,
mostly flicker noise of P1 and P2, in the clean-clone CI run of the five drawn
leaves, X). The datasheet, doc/datasheet.md, is made by `make datasheet` from
the reports of the clean-clone run of 4eb469b, whose figures are those of the
run of 13177db, and from doc/trimproc6.txt, the trimproc bench read at -40, 0,
27, 75, 100 and 125 C (`make trimproc6` on the same build, X), whose rows
differ from those at four temperatures by at most 4 uV and 0.01 ppm/C.

The trim has a sign and five magnitude bits. Every bit is whole copies of
one NMOS sink unit mirrored from a diode of 60 such units fed by a copy of
P2, so each unit carries about 1/600 of the branch current at every
temperature, and the step is PTAT. The curvature leaf's own PTAT diode follows
P2, which the trim moves, so the master's feed is 1.85 um wide. The trim bench
sweeps every code from -31 to +31 at 3.0 V at -40 and 125 C and at 3.3 V at
27 C, at every corner. At 27 C and 3.3 V the nominal part's code steps are
0.88 to 1.09 mV (a part's own steps move with the mismatch of its unit sinks)
and the full-scale codes reach +32.0 and -27.7 mV (X), which covers the
untrimmed part at 27 C and 3.3 V of trimproc's 30 samples at every corner
(codes -18 to +12 were used). The full-scale step grows by 1.673 to 1.677
from -40 to 125 C, against 398/233 = 1.708 for a step that tracks the
branch current, since the leaf's sink also follows the trim. IPTAT moves
with the code, by +9.1 % at +31 and -2.8 % at -31 at tt. Before the leaf,
code 0 moved VBG by at most 0.017 mV against the same reference without its
trim cells at 125 C and 3.6 V (`make code0`, with the PTAT block as a
schematic in both copies), 1.4 % of a step (doc/trim.md); that run has not
been repeated with the leaf.

The trim procedure is a bench of its own, trimproc. Each of 30 mismatch
samples at tt, slow and fast is trimmed at 27 C and 3.3 V by the procedure of
the datasheet and read at -40, 27, 100 and 125 C at 3.0 and 3.6 V. No sample's
code saturates. The largest residual at 27 C and 3.3 V of the 90 samples is
0.49 mV (X). That is no bound for every part: a part's residual is bounded by
half of its own step from its code toward zero error. The lowest and highest
errors over the eight points reach -2.30 mV (fast) and +1.72 mV (slow) at mean
±3 sigma (X), inside the ±5 mV rows. The high stretch row is met and the low
one is missed at fast (-2.30 mV against -2 mV), and the trimmed box TC reaches
13.9 ppm/C at slow at mean +3 sigma against the stretch row's 10 ppm/C,
because the trimmed part keeps the temperature drift of its corner's nominal
(18.4 ppm/C at slow, 12.5 ppm/C at fast, code 0).

The curvature and leakage leaf (design/brukaz_curv.spice) pulls a flat
current, VBG over 530 rppd units held by a small loop, from T2 and pushes the
log current VT ln(IF/IP) over Rx into T2, so that its net T2 sink follows
0.068 (ln x - 1 + 1/x) of the branch current (x = T/300 K). It also pushes
P2/200 into C1, which takes out the core's own tilt, and holds 224 npn13G2
units with every terminal on C1, whose collector-substrate leak cancels the
leak of Q2's 224 extra units at 125 C. With it the tc bench at tt reads
1202.275 to 1202.494 mV from -40 to 125 C, a box TC of 1.10 ppm/C (X), against
8.49 ppm/C without the leaf (`make uncorrected`, X). The leaf adds 2.7 uA to
the supply current (41.96 against 39.25 uA, `signoff sim` of the op bench at
tt, 27 C and 3.3 V with and without the leaf on the build of 4eb469b, X). Both
currents stop with EN low, because their bias comes from P2 and VBG. At slow
and 125 C the main loop settles with a time constant of about 1.4 us with the
leaf in place against 1.05 us without it (run not recorded), so the trim
bench's first slots are 16 us and its sweep slots 10 us long
(doc/failures.md).

At each corner's own supply and temperature (tt 3.3 V and 27 C, slow 3.0 V
and -40 C, fast 3.6 V and 125 C), VBG moves by -0.037 to -0.043 mV when the
reference sources 10 uA to a DC load and by +0.070 to +0.085 mV when 10 uA is
pushed into it, an output resistance of about 4.5 to 5.1 Ohm at 1 uA (load
bench, X). The move is larger at 3.0 V and 125 C, where the bench does not
run.

The DC PSRR was 51 to 52 dB with the first amplifier (run not recorded), whose
NMOS input pair left only its OUT-side device to see the supply step. The
amplifier now has a PMOS input pair over an NMOS mirror, so both input drains
move with the supply together. Its bodies sit on VDD, which keeps OUT's input
device in saturation at 3.0 V and 125 C. The amplifier stays five transistors,
and its tail is a copy of P2 (doc/failures.md has the attempts,
doc/design_review.rst the review of the change).

Open items would be listed in `signoff/pending`, which CI prints; it is empty.
The mismatch run of 200 samples before the curvature leaf is recorded in
doc/mismatch.md, the runs at the range crossings in
doc/crossings.md, the error model in doc/model.md, the noise bench in
doc/noise.md, the design review in doc/design_review.rst and the failures met
in doc/failures.md.

## Layout

Every leaf is drawn by a short gdstk script in layout/ (`make gds`), which
places the kit's fixed npn13G2 cell and its rppd, nmosHV, pmosHV and cmim
PCells and wires them with explicit segments. `make layout` also draws each
cell's picture into doc/. The sizes are the bounding boxes of the GDS files.

| Cell | Size | Contents |
|---|---|---|
| brukaz_core | 240 x 202 um | 288 npn13G2 units in an 18 x 20 array with a ring of 72 dummies, Q1's 32 units in 8 rows mirrored through the centre; 299 rppd units in 13 rows of 23 with a dummy at each row end; a substrate tie between every row of npn units and a tie ring around the resistors |
| brukaz_cascode | 29 x 19 um | MC1 and MC2 as ABBA fingers in a p-tap ring; PF in its own n-well inside an n-tap ring on VCASC |
| brukaz_amp | 72.8 x 42.8 um | input pair as 10 um fingers in two crossed rows (DABBAD over DBAABD) and the tail above them, in one n-well on VDD; the mirror as 2.5 um fingers stacked DABBAD; one p-tap guard ring around the whole |
| brukaz_startup | 84.3 x 19.3 um | the 19 small devices in one p-tap ring, the PMOS in an n-well on VDD, a Metal2 channel below them |
| brukaz_ptat | 186.7 x 121.0 um | P1, P2 and their four copies as 10 um fingers in one row mirrored about its centre, with end dummies; the 60 master and 31 trim sink units in one row with end dummies, the switched units next to their switches; MO, the VBN diode and Rz in one ring; Cc as two MIM plates of 89 x 44.5 um |
| brukaz_curv | 183.3 x 198.8 um | 256 npn13G2 units in a 16 x 16 array, QF and QP as a checkerboard in the centre 8 x 4 and the 224 leak units around them as their dummies; Rf (530 units) and Rx (25 units) from one 0.5 x 6.2 um rppd unit in one array of 15 rows of 37 with an end dummy on every row; the MOS in two rows with the mirror pairs side by side |

![brukaz_core](doc/brukaz_core.png)
![brukaz_amp](doc/brukaz_amp.png)
![brukaz_ptat](doc/brukaz_ptat.png)
![brukaz_startup](doc/brukaz_startup.png)
![brukaz_cascode](doc/brukaz_cascode.png)
![brukaz_curv](doc/brukaz_curv.png)

Each pair of ratioed resistors shares one centroid in the core's array, so a
linear gradient cancels in R1/R2, RC1/RC2 and R3/R4 (the script prints the
centroids). R3/R4 is 16/104 units, which keeps both counts even for that.
Every npn13G2 and every active rppd unit is extracted as its own instance (32
on C1, 256 on C2, 255 rppd units), so each keeps its own mismatch draw. The
whole reference simulates Magic's extraction of the core less its capacitors
under 1 fF (225 of 2,881 fF, `layout/parasitics.py`), because the few-aF
couplings between the resistor nodes slowed the op bench at tt on the full
extraction (X) from 17 s to over 6 minutes (run not recorded). The other
leaves are simulated from Magic's full extraction, which slowed no bench by
more than 12 % when the four leaves after the core were drawn (run not
recorded).

The kit allows at most 5,625 um2 of MIM in one device (MIM.g), so Cc (11.9 pF)
is two plates that LVS merges. In the PTAT leaf the switched trim units sit
next to their switches with a VSS shield between neighbouring bit lines. With
the units spread along the whole row, each bit line carried tens of fF and
coupled into its neighbours, and the trim bench read wrong steps
(doc/failures.md).

### Macro

The macro `brukaz` places the six leaves and wires them in layout/macro.py,
from one list of nets, the pin each reaches and the column it drops on. Eight
Metal4 tracks run in a channel between the core and the lower row, and every
drop onto them is a Metal3 or Metal5 column, so no router is needed and no
column touches another net's track. T1 and T2 run side by side between D1 and
D2, and GATE, the loop's widest swing, at the far edge of the channel. The
core keeps at least 12 um to the rings and to the PTAT block, because its
emitter and base spines (E, E2 and VB on Metal4) run down its left side and
between its two arrays, with their Metal5 bus along its lower edge. The PTAT
block is turned by 90 degrees, so its port edge faces the channel and its MIM
plates lie 85 um from the core. The curvature leaf stands right of it with its
port edge on the channel. C1 reaches it on a Metal4 track of its own from the
Metal5 column between the core and the cascodes, and EN on another from the
EN port's column.

VDD runs on TopMetal2 over VSS on TopMetal1 in a 4 um ring along the edge,
over a substrate tie with a via stack every 40 um. Both rings are joined by
one bus across the macro between the channel and the lower row, and every
leaf reaches the bus through one via stack and a short spur. The signal ports
leave on Metal3 at the lower edge.

![brukaz](doc/brukaz.png)

The macro is 600.0 x 297.5 um (0.1785 mm2). Its LEF (build/lef/brukaz.lef)
is written by layout/lef.py from the same pin list as the drawing, with the
rest of every metal layer as obstruction.

| Pin | Direction | Metal | Side | Position |
|---|---|---|---|---|
| VDD | inout, power | TopMetal2 | ring | 4 um wide along every edge |
| VSS | inout, ground | TopMetal1 | ring | 4 um wide along every edge, under VDD |
| EN | input | Metal3 | lower edge | x = 134.0 um |
| TRIM5..TRIM0 | input | Metal3 | lower edge | x = 290.82 to 294.02 um, 0.64 um pitch |
| VBG | output | Metal3 | lower edge | x = 344.0 um, 0.4 um wide |
| IPTAT | output | Metal3 | lower edge | x = 288.26 um |

The signal pins are 0.3 um wide (VBG 0.4 um) and 1 um long. The views are:

| View | Path | Made by |
|---|---|---|
| SPICE | design/brukaz.spice and the leaves' files | hand-written |
| GDS | build/gds/brukaz.gds | `make gds` (layout/macro.py) |
| LEF | build/lef/brukaz.lef | `make gds` (layout/lef.py) |
| Symbol | design/brukaz.sym, pins in the subcircuit's order | hand-written |
| Model | model/brukaz_model.py | hand-written |
| Datasheet | doc/datasheet.md | `make datasheet` |

signoff/brukaz_macro.toml signs the macro off on its own: the kit's DRC, LVS
of the flat macro against design/brukaz.spice (1,526 devices and 11 ports),
the LEF check and one row, macro_vbg. The row holds VBG within 20 mV of the
nominal at 3.0 and 3.6 V, -40 and 125 C at every corner, on Magic's extraction
of the whole macro less its capacitors under 1 fF. It reads -5.63 to +8.52 mV,
worst at slow, 125 C and 3.6 V (`signoff run signoff/brukaz_macro.toml` in the
clean-clone run of commit 2f6e7d4, X). In that run, beside the other six
configurations, DRC took 40 s, LVS 39 s, extraction 38 s and the row's 12 op
runs 86 s; the run of 13177db gave the same row. The macro's configuration
runs ngspice's Sparse 1.3 solver, the others KLU (doc/failures.md). One op run
of the macro at tt, 27 C and 3.3 V (`signoff sim` of the op bench on the build
of 4eb469b, X) took 21 s on one core and gave +0.004 mV, as the whole
reference does with its leaves extracted one by one. With Magic's full
extraction of the macro the same run took 6.5 minutes and gave -0.024 mV
(`signoff sim` of the op bench, X), so the dropped capacitors are kept out as
for the core (doc/design_review.rst, T3). layout/rules.py measures LU.b (worst
13.8 um, in the amplifier) and the wide-metal rules on the macro's drawn GDS
as on every leaf.

## Getting started

The machine needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`
and the sign-off command `signoff`, which the project uses to simulate its
benches and to judge them. Only a last line of `SIGNOFF PASS` from `signoff run`
is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

```
make typ     # VBG, its temperature sweep, supply current, start-up and worst VCE at tt, 3.3 V, 27 C
make layout  # GDS and picture of every leaf and the macro, own rule script, each block's sign-off, then the benches at tt
make test    # GDS, unit tests, own rule script, then signoff run on each block's configuration and the whole reference
make model CORNER=ss  # refit the error model at a corner (tt, ss, ff) and plot it against the transistors
make datasheet  # doc/datasheet.md and its plots from the last signoff run in build/ (after make test)
```

The layout scripts need gdstk, matplotlib and the klayout module in `python3`
(`pip install gdstk klayout matplotlib`), and `$PYTHON_EXE` with the kit's
klayout, which draws the kit's PCells. `make test` also needs pytest and
pytest-xdist.

Other targets:

| Target | What it runs |
|---|---|
| `make corners` | every bench at tt, slow and fast |
| `make crossings` | the benches at the range crossings (doc/crossings.md) |
| `make mc VDD=3.0 TEMP=-40` | the op bench over 200 fixed-seed mismatch samples (CORNER=tt by default) |
| `make gmid` | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos into build/gmid |
| `make gds` | the GDS of every leaf and the macro in build/gds, the trimmed netlists of the core and the macro that their configurations simulate, and the macro's LEF |
| `make code0` | VBG at code 0 against the reference without its trim cells, 125 C and 3.6 V, both with the PTAT block as a schematic (doc/trim.md) |

## Files

| Path | Contents |
|---|---|
| design/brukaz.spice | top level, wiring only |
| design/brukaz_core.spice | npn groups, R1, R2, RC1, RC2, R3, R4 from one rppd unit |
| design/brukaz_cascode.spice | MC1, MC2 and the follower PF |
| design/brukaz_amp.spice | five-transistor hv error amplifier, PMOS input pair |
| design/brukaz_startup.spice | enable clamps, start-up sense and injector |
| design/brukaz_ptat.spice | P1, P2, PTAT copies, trim cells, the output follower MO, Cc and Rz |
| design/nominal.spice | typical VBG and supply current that every bench is held to |
| design/brukaz.sym | xschem symbol of the macro |
| bench/*.sp | op, tc, psrr, startup, loop, trim, trimproc, iptat, disabled, load and noise benches, noise_devices for the devices' noise in ngspice, and core, cascode, amp, startup_block and ptat_block for each leaf alone |
| bench/trim_sweep.spice | the trim bench's pin drive, written by tools/trim_sweep.py |
| bench/no_trim_cells.patch, bench/ptat_schematic.patch | remove the trim cells, and the PTAT block's layout key, from copies for `make code0` |
| layout/core.py | gdstk script of the core (npn array, rppd string, wiring, ties) and its PNG |
| layout/cascode.py, layout/amp.py, layout/startup.py, layout/ptat.py | gdstk scripts of the other four leaves and their PNGs |
| layout/macro.py | gdstk script of the macro (placement, channel, rings, ports) and its PNG |
| layout/lef.py | writes the macro's LEF from its pin list |
| layout/draw.py | shapes, kit devices and pictures that the layout scripts share |
| layout/pcells.py | draws one kit PCell into a GDS, under `$PYTHON_EXE` |
| layout/parasitics.py | drops extracted capacitors under 1 fF from the core's and the macro's netlists |
| layout/rules.py | own measure of LU.b and the wide-metal spacing rules on a GDS |
| model/brukaz_model.py | the error model: fits, VBG(T) and the six error sources |
| model/bench.py, model/decks.py | the `model` command bench: block simulations through signoff's header and netlist |
| tools/figures.py | turns bench waveforms into figures, and repeats the trim procedure on trimproc's readings |
| tools/trim_sweep.py | writes bench/trim_sweep.spice |
| tools/load.py, tools/amp.py | figures of the load and amplifier benches |
| tools/noise.py | density and integrated noise of the noise bench |
| tools/datasheet.py | writes doc/datasheet.md and its plots from the last sign-off run |
| tools/gmid.py | gm/ID table generator |
| tools/crossings.py | writes the configuration of `make crossings` |
| signoff/brukaz.toml | the whole reference's configuration: every leaf's layout key, the benches, the project's rows and the planted faults |
| signoff/brukaz_core.toml, brukaz_cascode.toml, brukaz_amp.toml, brukaz_startup.toml, brukaz_ptat.toml | one configuration a leaf, with its one row |
| signoff/brukaz_macro.toml | the macro's configuration: DRC, LVS, LEF and its one row on the extracted macro |
| signoff/*.limits.toml | exact copies of the locked limits |
| tests/ | unit tests, their cases and the planted faults |

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | single supply |
| VSS | ground | 0 V | substrate and ground |
| EN | input | VSS or VDD | high enables the reference |
| TRIM5..0 | input | VSS or VDD | static trim, sign on TRIM5 (high lowers VBG), code 0 untrimmed, 0.88 to 1.09 mV a code at 27 C on the nominal part (trim bench, X) |
| VBG | output | 1.2 V | 10 pF load; ±10 uA of DC load moves it by at most 0.09 mV at each corner's own supply and temperature (load bench, X), and further at 3.0 V and 125 C |
| IPTAT | output | 0 to VDD - 0.6 V | PTAT current source, 5 uA at 27 C; it moves with the trim code, +9.1 % at +31 and -2.8 % at -31 (trim bench, X) |

## CI

`.ci/run` installs the Python packages (numpy, pytest, pytest-xdist, gdstk,
klayout, matplotlib) into a virtual environment under build/, because a Debian
python3 refuses pip installs into the system, puts it first on PATH and runs
`make test`. That builds the seven GDS files (six leaves and the macro), the
trimmed netlists of the core, the curvature leaf and the macro and the
macro's LEF, runs the unit tests on every core and layout/rules.py on every
GDS, then `signoff run` on the seven block configurations (six leaves and the
macro) side by side, and last on the whole reference.

CI is over its aims of 30 minutes on 8 cores and 180 CPU-minutes. The
clean-clone `.ci/run` of commit 13177db (HOME empty, CI=true) took 38.9
minutes of wall time and 245 CPU-minutes (242 user, 3 system) on 8 cores: 7.4
minutes for the GDS, the unit tests and the seven block configurations, 25.6
minutes for the whole reference's rows and 5.8 minutes for its faults. Summed
over their runs, the trimproc bench took about 92 minutes of one core (90
samples of about 61 s, each five or six transients of 49 to 85 us), the op
bench 41 (105 runs), the trim bench 29 (9 sweeps of 859 us), the start-up
bench 10, the loop and tc benches 7 and 6 and the model bench 6. With only 2
cores such a run would take about two hours, at CI's limit of 120 minutes. The
reference with its curvature leaf is about 10,500 equations against 5,800
without it (ngspice's count on the extracted reference, X), most of the
difference from the leaf's 555 rppd units. Units of another length would halve
the leaf's netlist but move its 27 C reading with the resistor corner
(doc/failures.md), so the leaf keeps the core's unit. The whole reference's
configuration runs ngspice's KLU solver, which cut the trimproc bench's CPU
time by about a fifth (30 samples at tt took 36 CPU-minutes under KLU against
46 under Sparse 1.3, `signoff sim` of the trimproc bench, X). `make
datasheet`, `make model`, `make mc`, `make code0`, `make crossings`, `make
uncorrected` and `make trimproc6` are not part of CI; `make trimproc6` took
18.8 minutes and 135 CPU-minutes on 8 cores.