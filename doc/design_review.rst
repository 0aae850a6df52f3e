Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second reading of the plan added S1 to S3. The
first cut was then reviewed as built (F1 to F3), the changes for the drawn
core were reviewed (C1 to C6; C3 and C5 concern the error model), and the new
output stage had one fresh review on its schematic
before its rows and benches were written (N1, N2). The trim procedure and
the whole macro were then reviewed on the landed netlists (T1 to T5, M1,
M2), and the curvature and leakage correction on the landed netlists and
records (CC1 to CC10). The amplifier's change to a
PMOS input pair, made for T4, had one fresh review on its schematic across
21 process, resistor and temperature crossings at 3.0 V (A1 to A4). The table
keeps each finding with its failing case, its severity, what we did and the
test or run that covers it. Figures in the Fix column are from ``signoff
run signoff/brukaz.toml`` with every leaf extracted from its layout, unless a
row says otherwise. Figures in a failing case, and those of a design that has
since changed, are the review's estimates or come from runs that were not
recorded.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - npn13G2 mismatch is drawn per instance (10 % of IS), so sigma(VBG) is
       about 23 mV/sqrt(N). N = 16 or 24 misses the 20 mV accuracy row.
     - serious
     - Q1 is 32 and Q2 256 separate Nx = 1 instances. Before the curvature
       leaf, sigma at 3.0 V and -40 C was 3.8 mV at each corner (``make
       mc``, 200 samples, X, doc/mismatch.md). With it, 200 op samples at
       tt, 27 C and 3.3 V read 5.55 mV (``signoff sim`` of the op bench,
       the curvature leaf as a schematic, the other leaves X,
       doc/model.md).
     - accuracy row; ``make mc``
   * - R2
     - 1 mV of offset at T1 - T2 moves VBG by about 1.5 mV.
     - serious
     - Amplifier pair, its mirror, P1 and P2 are each 200 um2 of hv gate;
       RC is 36 rppd units (0.15 V at 5 uA); resistors are 2 um wide.
     - accuracy row
   * - R3
     - Two unmatched 8-LSB cells always injecting at the untrimmed code add
       1 to 4 mV of sigma.
     - serious
     - Sign and magnitude trim with NMOS sinks under their enable switches.
       Code 0 turns every sink off (now with five magnitude bits, T1).
     - trim bench; accuracy row at code 0; ``make code0`` (doc/trim.md)
   * - R4
     - With TNF = 1.5e-4/K the zero-TC base voltage is near 1.044 V, so a
       model with fixed NF misses the schematic by up to 9 mV.
     - serious
     - R1/R2 = 50/13 = 3.85 puts the bases at 1.04 V. The model fits NF(T)
       from the simulated dVBE(T) of two npn13G2 units at a current ratio
       of 8 (167 ppm/K at tt) and agrees with the transistors within
       0.095 mV over -40 to 125 C (M against X, doc/model.md).
     - model_agreement row; tests/test_model.py
   * - R5
     - MO carrying only the divider current puts its pole near 1 MHz, and
       the margin at a 1 MHz crossover drops to 20 degrees.
     - serious
     - MO carries 11 uA. With the follower output stage (F1) the crossover
       is 0.22 to 0.34 MHz and the margin 80 to 86 degrees with 10 pF.
     - phase_margin row; pm_1p_deg printed (85 to 89 degrees)
   * - R6
     - A dead reference passes: settling to its own final value, infinite
       PSRR, no crossing in AC.
     - serious
     - Every bench reports no value when VBG is more than 50 mV from the
       nominal or IDD is outside 0.5 to 1.5 times its nominal. AC benches
       start from .nodeset and report no value without a 0 dB crossing.
     - planted fault injector_disconnected fails startup_vbg; tests of
       tools/figures.py
   * - R7
     - EN low is itself the zero-current state, and EN high with the supply
       up gets no help from the ramp.
     - serious
     - EN low clamps both mirror gates, the output gate, the tail bias and
       VCASC, and holds the injector gate low. The clamps release on EN and
       the injector follows through the inverter. VCASC needs no pull-up of
       its own because PF is biased by a PTAT copy that the injector turns on.
     - startup bench (EN edges at 3.0 and 3.6 V, every corner); op bench (EN
       cycle at 3.0 and 3.6 V, both temperatures, every corner)
   * - R8
     - PF over a VDD well and MC over the substrate carry body effect, and VC
       can leave 1.1 to 1.4 V.
     - minor
     - PF sits in its own n-well tied to VCASC; PF and MC are sized together.
       VC is 1.19 to 1.27 V.
     - op bench vc_min_v; vce_max row
   * - R9
     - BVCEO is near 1.3 V at 125 C, below the 1.4 V row.
     - minor
     - Settled VCE is near 0.8 V and VCB near 0.2 V. The peaks over the
       whole transient reach 1.12 V and 0.64 V and are printed.
     - vcb_max_v, vce_peak_v printed
   * - R10
     - The kit's rppd mismatch draws have a mean of +1 sigma, so resistors of
       different area shift the mean.
     - minor
     - R1, R2, RC1, RC2, R3 and R4 are all series strings of one 2 x 6.2 um
       rppd segment.
     - accuracy row mean against the nominal
   * - R11
     - npn13G2 runs at 0.48 to 0.63 V of VBE, below the card's 0.65 to 0.96 V.
     - minor
     - Stated in the datasheet with the simulated range. The op bench reads
       0.39 V (fast, 125 C) to 0.72 V (slow, -40 C) over every corner, so
       the hot corners run below the card's range and the cold ones inside it.
     - datasheet (Limitations); op bench vbe_min_v, vbe_max_v
   * - R12
     - Supply current grows about 1.5 times at the fast corner and 125 C.
     - minor
     - Budget restated. IDD is 39.4 uA at typical and 52.9 uA at the fast
       corner, 125 C and 3.6 V.
     - supply_current row; idd_ua at every corner
   * - S1
     - No row tests a start from EN, so a ramp start can pass with a weak
       injector.
     - serious
     - vbg_settle_us and idd_settle_us are the worst of the supply-ramp
       start and EN edges at steady 3.0 and 3.6 V. Any start failing gives no
       value.
     - startup_vbg, startup_idd rows; planted fault injector_disconnected
   * - S2
     - A strong VCASC pull-up during start-up at 3.6 V could lift VCE above
       1.4 V and the settled reading would not show it.
     - serious
     - There is no VCASC pull-up. vce_max_v is the peak over the whole
       transient, which includes the supply ramp and an EN cycle, so the
       vce_max row judges it at 3.0 and 3.6 V and both temperatures.
     - vce_max row; planted fault cascode_bias_from_vdd
   * - S3
     - Settling measured to a band around the nominal passes a reference
       that is still moving, or fails one that settled off nominal.
     - serious
     - Both settling times are measured to the run's own settled value
       (mean of the last 5 us of each start). The 50 mV check against the
       nominal stays separate.
     - startup rows; tests of tools/figures.py
   * - F1
     - EN rising with the supply up: the output PMOS gate falls about 1 V
       as the amplifier wakes, and Miller Cc couples it into VBG, which
       fell to -0.21 V at slow with 10 pF and -0.41 V with 1 pF. The ramp
       overshot to 1.35 V.
     - serious
     - MO is an NMOS follower from VDD to VBG, its gate compensated to VSS
       (Cc 11.9 pF with Rz 11.6 kOhm), and a PMOS switch cuts the gate from
       the amplifier while disabled. VBG now stays between -1.9 mV and
       1.218 V through every start and EN edge with 10 pF and 1 pF.
     - startup_vbg_min and startup_vbg_max rows (project's own, every
       corner, 10 pF and 1 pF)
   * - F2
     - PSRR at 100 kHz was 11.5 to 15.4 dB against the 30 dB stretch row,
       because the output gate followed VBG and the ripple sat across MO.
     - serious (stretch row)
     - Same fix as F1. The follower's drain takes the supply, so PSRR at
       100 kHz is 43.1 to 44.7 dB.
     - psrr_100k row
   * - F3
     - The op bench's closing bare ``op`` converged only through ngspice's
       transient fallback, and signoff noted it on every run.
     - minor
     - Removed. With the follower it could also land in the zero state.
       Every op figure comes from the ramped transient.
     - signoff run notes (none)
   * - C1
     - Cc from OUT to VDD alone keeps the VBG pole near 150 kHz and needs
       380 to 790 pF, which the 4 uA tail slews in about 130 us.
     - serious
     - Not used. The NMOS follower (the review's alternative) moves the
       output pole to gm(MO)/CL, so 11.9 pF at the gate sets the crossover.
       The follower's attempts are in doc/failures.md. A common-gate
       stage was not simulated again.
     - phase_margin row; startup rows; psrr_100k row
   * - C2
     - A Metal1 strap across two R2 units fails LVS, not a row, and nothing
       that LVS passes moves core_balance by 20 mV.
     - serious
     - The planted layout fault shorts one of R4's 104 units with a Metal1
       jumper (0.96 %, inside LVS's 1 %). VBG rises by 1.55 mV at tt.
     - [[fault]] r4_unit_shorted fails vbg_typical
   * - C3
     - A model-moving fault of P2 drawn 5 % wider moves the transistors' VBG
       by about 9 mV but no model figure, because the model reads mirror
       mismatch only as a sigma.
     - serious
     - The model's mean includes IC1/IC2 - 1 from a block bench of the
       schematic mirror, amplifier and start-up with the extracted cascodes,
       where two collector sinks and a transconductor stand in for the core.
       With P2 5 % wider the model's VBG at 27 C moves by -14.9 mV (M) and
       the transistors' with it (X, model against transistors 0.11 mV), in
       the faults check of ``signoff run signoff/brukaz.toml``.
     - [[fault]] mirror_p2_wide fails model_vbg (project row, ±5 mV at tt)
   * - C4
     - Counting npn13G2 in the extracted core counts the dummies too.
     - minor
     - The extracted core holds 32 npn13G2 on C1, 256 on C2 and 72 with
       every terminal on VSS, each its own instance, and 255 active rppd
       units with 44 dummies on VSS.
     - doc/mismatch.md
   * - C5
     - The extracted core is flat, so the model's unit benches cannot call
       the project's unit subcircuits from the netlist.
     - minor
     - The unit benches instantiate the kit's npn13G2 (Nx = 1, selft = 0)
       and rppd (w = 2u, l = 6.2u) through the corner's model header. The
       mirror bench takes the blocks from the netlist, RC1 and RC2 as 36 of
       the same rppd units each.
     - model bench (model/bench.py)
   * - C6
     - In the core-alone bench D1, D2, T1 and T2 reach ground only through
       rppd's body junction unless the bench ties them.
     - minor
     - bench/core.sp holds all four at 2.1 V through 10 kOhm each.
     - core_balance row (signoff/brukaz_core.toml)
   * - N1
     - Slow EN edges with the follower stage: the D1 and D2 clamps (on EN)
       released later than the gate, tail and VCASC clamps (on the inverted
       EN), and the amplifier drove VBG to 1.47 V on a 10 us EN fall at
       slow and 3.6 V (1.95 V with 100 us edges, schematic runs of the
       review).
     - serious
     - Every clamp switches from the first inverter's output or its
       inverse. The startup bench adds a 10 us EN fall and rise at 3.6 V.
       With the old clamps it reads 1.477 V at slow, and with the fix
       1.208 V.
     - startup_vbg_max row
   * - N2
     - The follower stage gives 47 to 51 dB of DC loop gain, below the
       plan's 60 dB, and DC PSRR of 51 to 52 dB. The OUT-side input device
       sets both, not the mirror, so a PMOS cascode on the mirror would not
       help.
     - minor
     - No change. DC PSRR holds 6 dB over the 45 dB row and moved by less
       than 0.1 dB over five mismatch samples in the review.
     - psrr_dc row
   * - T1
     - The sinks were 0.5 um devices mirrored from a 4.5 um finger diode,
       and their ratio drifted by 24 % from -40 to 125 C, so the step grew
       by 2.01 instead of the PTAT 1.71 and a trim at 27 C added up to
       5 mV at the ends.
     - serious
     - Every bit is whole copies of one sink unit (w = 1 um, l = 20 um),
       mirrored from a diode of 60 of the same units fed by a copy of P2.
       The full-scale step grows by 1.707 from -40 to 125 C at tt, slow
       and fast, against 398/233 = 1.708 (trim bench, X). The model takes
       the step's temperature dependence from its own trim deck.
     - trim bench (step_ratio beside step_ratio_ptat); trimmed_low and
       trimmed_high rows
   * - T2
     - A least-squares step hid a wide code step (code 3 to 4 was 2.81 mV
       at -40 C against 1.62 mV elsewhere), and a 5-bit MSB sized by W/L
       would leave a 5.8 mV gap that slope and reach still pass.
     - serious
     - The trim bench sweeps every code from -31 to +31 and prints the
       largest and smallest code step, which the rows hold. Every bit is
       built from units, so no step is wider than the others by more than
       the core's own bow (0.91 to 1.01 mV at 27 C and 3.3 V before the
       curvature leaf, with the core and cascodes extracted and the other
       blocks as schematics). The
       procedure moves to a neighbour while the error falls.
     - trim_lsb, trim_step_max, trim_step_min rows; trimproc (moves
       printed)
   * - T3
     - The trim procedure as ten separate transients a sample would cost
       12 to 13.5 minutes of CI for 90 samples.
     - serious
     - trimproc reads codes 0, +31 and -31 in one run, the chosen code, its
       neighbours and both supplies in the next, and both supplies at -40
       and at 125 C in one run each, so a sample costs four runs (36 s at
       tt). The review also expected the placed macro's full extraction to
       slow its op runs as the core's did (17 s to over 6 minutes). The
       macro's configuration therefore simulates Magic's extraction of the
       whole macro less its 2,334 capacitors under 1 fF (258 of 4,434 fF),
       through ``extracted``. One op run at tt, 27 C and 3.3 V took 30 s on
       one core with it and 6.5 minutes with the full extraction, and VBG
       differed by 0.021 mV between the two (``signoff sim`` of the op
       bench, X).
     - CI time written in the README; macro_vbg row on the extracted macro
   * - M1
     - The plan counted the supply term as the whole 0.6 V at 51 dB
       (1.7 mV), where a part trimmed at 3.3 V sees only ±0.3 V.
     - minor
     - trimproc reads the trimmed part at 3.0 and 3.6 V, so its rows
       include the supply term as the part sees it.
     - trimmed_low and trimmed_high rows
   * - M2
     - The sinks add to or take from P2's current, so IPTAT and every PTAT
       copy move with the code.
     - minor
     - The trim bench prints IPTAT at codes -31, 0 and +31 (-2.7 and
       +8.5 % at tt), and the ports table and datasheet state it.
     - trim bench
   * - T4
     - The amplifier's block row as first written (systematic offset within
       ±1 mV) fails at 3.6 V, and what matters is the offset's swing of 1.1
       to 1.3 mV from 3.0 to 3.6 V, which set 51 to 52 dB of DC PSRR. With
       an NMOS input pair the tail follows T1 and T2, and so VDD, while OUT
       stays one follower VGS above VBG, so the OUT-side input device alone
       loses 0.49 V of VDS.
     - serious
     - The pair is PMOS under an NMOS mirror, so both input drains move
       with the supply together, and its bodies sit on VDD for headroom.
       The amplifier stays five transistors. The leaf's row holds the
       offset change to 0.4 mV at -40 and 125 C on the amplifier bench,
       which now takes its branch current from VT ln 8 across a copy of R2
       and its inputs from copies of P1 and RC. The project row
       psrr_dc_goal holds 60 dB at every corner (doc/failures.md records the
       attempts).
     - brukaz_amp row amp_supply_offset; psrr_dc and psrr_dc_goal rows
   * - T5
     - The start-up block's row as first written (injector below 10 nA at a
       quarter of the branch current) fails at -40 C, where the injector
       stops only at 0.28 to 0.47 of the branch.
     - serious
     - The leaf's row holds the injector below 10 nA from 0.6 of the branch
       current, at 3.0 and 3.6 V, -40 and 125 C, and the bench prints the
       fraction where it crosses 100 nA (0.28 to 0.47 at -40 C, 0.14 to
       0.20 at 125 C, extracted leaf). Start-up itself stays judged by the
       reference's rows.
     - brukaz_startup row injector_off; startup rows
   * - A1
     - The first amplifier bench held both inputs at VDD - 1.24 V and fed
       the tail from an ideal PTAT current. In the reference VDD - T1 runs
       from 1.10 to 1.43 V over the crossings and the tail current is 9 %
       low cold and 12 % high hot with bcs resistors. At ss, 125 C and the
       loop's input voltage the offset change is 41 % larger than the bench
       showed (-0.255 against -0.181 mV). These figures are the review's
       runs on the schematic.
     - minor
     - The bench takes its branch current from VT ln 8 across a copy of R2
       and puts its inputs below copies of P1 and RC, so it follows the
       resistor corner and temperature as the loop does.
     - brukaz_amp row amp_supply_offset
   * - A2
     - At ss, 125 C and 3.0 V the OUT-side input device sits 0.37 V from
       its source against a saturation voltage of 0.20 V. The amplifier's
       gain there is 56.9 dB and the loop gain 51.9 dB, under the plan's
       60 dB budget (the review's runs on the schematic).
     - minor
     - Accepted. DC PSRR there is 64.7 dB (schematic), and the offset
       moves by 0.2 mV over temperature. A longer pair at the same W/L would double its gate
       area and the capacitance on the sense nodes.
     - psrr_dc_goal row; amplifier bench gain printed at every corner
   * - A3
     - The VBN diode no longer biases the amplifier's tail. Its 5 uA copy
       now sets only the start-up sense load of 0.3 uA, 13 % of the supply
       current.
     - minor
     - Not changed in this step. The supply current is 39.3 uA against the
       60 uA row, and the copy also sets the sense threshold, which the
       start-up leaf's row holds.
     - supply_current row; injector_off row
   * - A4
     - The planted fault injector_disconnected patched the start-up
       schematic, which no longer reaches the simulation once the leaf is
       drawn.
     - serious
     - The fault now leaves out the via from the injector's drain to the D2
       track in layout/startup.py and rebuilds the GDS.
     - fault injector_disconnected
   * - CC1
     - The first plan for the curvature sink, 0.068 ln(T/Tr) + r0 of the
       branch current on T2, has a slope at 27 C of 1.5 k/q and adds a
       PTAT tilt of 22 r0 k/q, which would tilt VBG by about 130 ppm/C and
       fail the tc row, the accuracy row at fast and trimmed_high.
     - serious
     - The leaf's net T2 sink follows 0.068 (ln x - 1 + 1/x), zero with
       zero slope at 27 C. The flat part is VBG over rppd units, the log
       part VT ln(IF/IP) over Rx, and the two cancel at 27 C.
     - curvature_sink row on the leaf; tc and tc_typical_goal rows
   * - CC2
     - A trimmed part keeps a slope whose sigma is about 5.7 uV/K from MOS
       offsets, which the leaf does not touch, so a 10 ppm/C bound on the
       trimmed box TC at mean +3 sigma cannot be met in this step.
     - serious
     - trimmed_tc_stretch is a stretch row at 10 ppm/C, printed each run.
     - trimmed_tc_stretch row
   * - CC3
     - Reading the trimmed part at more temperatures and 224 more npn13G2
       in every netlist lengthen CI.
     - serious (budget)
     - CI's trimproc reads -40, 27, 100 and 125 C. The make target
       trimproc6 adds 0 and 75 C outside CI. One op sample at tt took
       24.2 s without and 28.7 s with the 224 leak units (schematic leaf,
       run side by side), which we accepted. The README gives the timed
       clean-clone run.
     - README CI time; make trimproc6
   * - CC4
     - VBG or VB across a resistor into a diode is not a flat current, and
       the correction built on it would reverse sign.
     - serious
     - The flat current is VBG across 530 rppd units, with S held at VBG
       by a small loop in the leaf. A follower copy of MO was tried first
       and failed the load rows (doc/failures.md).
     - curvature_sink row at -40 and 125 C
   * - CC5
     - The fitted bow was written with +1.154 c.
     - minor
     - The model's curvature term carries the minus sign.
     - model_agreement row
   * - CC6
     - A fit up to 100 C takes in the start of the leak, so Rx from the
       fit alone would leave about 0.2 mV at 125 C.
     - minor
     - Rx was set on the tc bench of the whole reference (curvature leaf as
       its schematic, other leaves extracted): 7 units of 10.4 kOhm
       over-corrected the bow by about 13 %, and 8 units flattened it.
       The final leaf has 25 units of the core's length (83 kOhm), and the
       flat sink and the diode ratio were then set on the leaf's own bench.
     - tc_typical_goal row
   * - CC7
     - A T2 sink lifts P2 and its copies, so the loop sees more correction
       than the leaf alone and the positive trim step grows.
     - minor
     - Both parts of the correction enter T2, so P2's current moves only
       by the net sink (under 0.003 of the branch). The leaf's row forces
       the branch current from a dVBE copy at the core's densities, so the
       leaf alone reads what it reads in the loop within 1 %. The leaf's PTAT
       diode follows P2, which the trim code moves, and the largest step at
       27 C grew to 1.20 mV at tt, so the trim master's feed is now 1.85 um
       wide instead of 2 um (steps 0.82 to 1.14 mV at 27 C and 3.3 V).
     - trim_step_max row; curvature_sink row
   * - CC8
     - The corner tilts counted the supply twice.
     - minor
     - Plan text only.
     - plan
   * - CC9
     - A smaller leak replica settles for milliseconds and its collector
       floats high when cold.
     - minor
     - The leaf holds 224 npn13G2 units with collector, base and emitter on
       C1, so each leaks from C1 as Q2's extra units leak from C2, with no
       mirror and VCE = 0. QP and QF sit at VCB = 0. On the leaf's bench
       their VCE is at most 0.67 and 0.69 V at -40 C and 0.35 and 0.41 V at
       125 C over the three corners, against 0.87 and 0.69 V for Q1 in the
       op bench (schematic leaf).
     - vce_max row; curvature bench's printed VCE; trimproc rows
   * - CC10
     - A leaf row that compares 224 leak units with the leak of 224 units
       cannot fail.
     - minor
     - The leaf's row holds its net T2 sink at -40, 27 and 125 C. The leak
       units and the tilt source share C1 and are judged on the whole
       reference.
     - curvature_sink row
