# Design failures

Each entry is a failure met while designing, with its cause and the fix. The figures are from the benches, or from an equivalent ramped transient of the whole reference, on the design as it stood at the time, and of the schematic unless an entry says that leaves were extracted (X). Where an entry names no run, the run was not recorded.

## Mirror loads ate the headroom
The first P1 and P2 (W/L = 10/20) needed |VGS| = 1.54 V at 5 uA, which left the sense nodes at 1.6 V with VDD = 3.3 V and no margin for the cascodes at 3.0 V and -40 C. The hv PMOS threshold is higher than the plan assumed. We went to W/L = 20/10 at the same 200 um2, which gives |VGS| near 1.1 V.

## Collectors outside 1.1 to 1.4 V
With PF at W/L = 4/2 the collectors sat at 1.08 V, and at W/L = 1/4 they rose to 1.49 V at the fast corner and 125 C. VC is VBG plus |VGS(PF)| less VGS(MC), so the two devices must be sized together. PF at W/L = 2.4/4 with MC at 20/2 keeps VC between 1.19 and 1.27 V at every corner (op bench, vc_min_v).

## Injector left on at -40 C
The first start-up sense (W/L = 1/10) sank less than the weak pull-up at -40 C. The injector gate stayed at 1.48 V, P2 carried the injector current on top of the core current, and VBG read 1.272 V. The sense device now copies 0.89 times the diode current, against 0.2 before. The injector gate now sits below 30 mV once the core runs, at every corner.

## Amplifier tail at 18 uA
The tail-bias diode was drawn before the amplifier, as W/L = 5/10, while the tail came out as four 4.5 um fingers of L = 10 um. The tail then carried 18 uA and the supply current read 49 uA at typical. The diode is now five of the same fingers, for exactly 4 uA from 5 uA.

## Phase margin of 14 degrees
With Cc = 3 pF and Rz = 5 kOhm the loop crossed at 0.9 MHz with 14 degrees of margin. The output pole (gm(MO)/CL, about 2.5 MHz), the sense nodes, the load mirror of the amplifier and the base node all sit between 2 and 10 MHz. Making the PTAT copies short (less capacitance on D2) made it worse, 0 degrees, because D2 lies on the positive-feedback side of the Brokaw core. Slowing that side helps, and speeding it up hurts. The fix was Cc = 8.9 pF and Rz = 31 kOhm, which gives 71 to 87 degrees over the corners (loop bench).

## A bare operating point at zero supply
The op bench first printed its bare .op at the PWL value of t = 0, that is with VDD at 0 V, so it read 0 V whatever the circuit did. The supply and EN sources were given a DC value at the full supply. That bare .op then converged only through ngspice's transient fallback, and with the follower output stage it could land in the zero-current state, so it was removed. The op bench reads every figure from its ramped transient.

## Slow start from EN
The first start-up held its injector to the current of a weak pull-up (about 0.3 uA), which the tail-bias copy then had to outweigh. From an EN edge with the supply up, the amplifier tail ran on that small current and slewed the 8.9 pF Miller capacitor slowly. VBG took 18.4 us to settle at the ss corner with low-resistance rppd, 125 C and 3.0 V, close to the 20 us row. A four times stronger pull-up cut this to 9 us but left the injector partly on at 3.6 V and -40 C (VBG 62 mV high), because the pull-up grows with the supply and the sense shrinks with temperature.

## Latched high with the mirror off
The next start-up compared a copy of P1 against a copy of the tail bias and drove the injector from a NOR gate. It started fast, but at the ss corner, 125 C and 3.6 V the start overshoot pushed VBG to 2.6 V. The npn pair saturated, the mirror and the tail went off, and with both sense currents near zero the sense node floated high and read "running". A fixed floor of about 1 uA on the sense node, from a long NMOS gated by EN, now makes a mirror with no current read as off. The injector was also made longer (W/L = 0.5/20) to limit the overshoot. Start-up now settles in 3 to 6 us, and the peak VBG during start stays below 1.5 V.

## Output stage after the first cut
The first cut compensated with Miller Cc from the output PMOS gate to VBG. EN rising then pulled VBG to -0.21 V at slow with 10 pF (-0.41 V with 1 pF), and PSRR at 100 kHz was 11.5 to 15.4 dB. We replaced MO with an NMOS follower from VDD to VBG and compensated its gate to VSS. The amplifier inputs are swapped, because the follower does not invert. Figures below are from the schematic at tt, slow and fast (`signoff sim`), on the design as it stood at each step.

### Gate clamped to VSS with the amplifier still attached
With Cc = 8.9 pF from the gate to VSS and the gate clamped to VSS while disabled, the margin was 69 degrees and PSRR at 100 kHz 44.5 dB at tt. With EN low, though, both amplifier inputs sit at VDD, and the input pair and the load diode conducted from VDD into the clamp. The disabled reference drew 194 uA at 3.6 V, VBG stayed at 0.21 V, and the EN edge overshot to 1.48 V. A PMOS switch (gated by ENB) now cuts the gate from the amplifier while disabled, and the clamp sits on the gate side. Disabled current fell to a few nA.

### Overshoot at the EN edge at 3.6 V
With the switch in place and no zero, VBG overshot to 1.338 V at slow with 10 pF (1.324 V with 1 pF), above the 1.32 V the project allows. The injector doubles the tail current during start, so the gate slews at about 0.9 V/us, and the loop turns it about 0.2 us late. Rz = 31 kOhm in series with Cc cut the peak to 1.282 V but left more zero than needed (96 to 103 degrees). Rz = 15.5 kOhm met every row with only 32 mV to spare at the ss corner with low-resistance rppd at -40 C. Cc = 11.9 pF with Rz = 11.6 kOhm brings the worst peak down to 1.23 V with 84 to 89 degrees of margin.

### Wider input pair
An input pair of W/L = 20/10 at the same area, meant to recover loop gain, gave only 3 dB more (53 dB). It lowered the crossover and let the bare .op of that time land in the zero state, so it was not kept. The DC loop gain stays at 47 to 51 dB, below the plan's 60 dB, and DC PSRR is 51 to 53 dB against the 45 dB row.

## Layout

Every leaf is drawn by its own script in layout/ and judged by `signoff run` on its own configuration (kit DRC deck, Magic and netgen LVS).

### npn13G2 cells 0.3 um apart (pSD.b)
The first npn array used a column pitch of 7.0 um. The kit's npn13G2 cell carries pSD 6.7 um wide, so neighbouring cells left 0.30 um of pSD space against the 0.31 um of pSD.b, 340 times. The pitch is now 7.1 um, which leaves 0.4 um.

### Port labels beside their metal (Pin.f_M5)
The first port labels on Metal5 were placed 2 um left of the bus bar they named, so their pin shapes lay off the metal. Each label now sits on its own bar.

### Resistor ports open in LVS
The first resistor wiring ran every node that leaves the array to the first margin column only, so D1, D2, T1 and T2 each lacked an rppd end and LVS found 29 nets against 11. Each leaving node now gets its margin column before its tracks are drawn, and its tracks run out to that column.

### A via pad beside the planted jumper (M1.b)
The first version of the planted layout fault put its Metal1 jumper through the middle of the unit, 0.05 um from the via pad of the unit's own stub, and the kit deck flagged M1.b instead of the fault reaching the row it aims at. The jumper now runs 0.6 um to the side of the head's centre.

### Extracted core too slow to simulate
With Magic's full extraction the op bench took about 6 minutes a run at tt, against 17 s for the same deck with the capacitors under 1 fF dropped. The extraction holds 2,107 coupling capacitors of a few aF between the inner nodes of the resistor string, which hold the transient step to femtoseconds, while together they are under a tenth of the wiring capacitance (225 of 2,881 fF). The whole reference now simulates Magic's netlist less those capacitors (layout/parasitics.py, `make gds`), which signoff accepts as the project's own extraction because it matches the schematic and holds more than half of Magic's capacitance. The core's own configuration still simulates Magic's full netlist.

### Cascode n-well enclosure (NW.e1)
The first cascode layout drew NWell 0.5 um around PF's n-tap ring, inside ThickGateOx, where NW.e1 asks for 0.62 um (4 errors). NWell and ThickGateOx now reach 0.7 um past the ring.

### One MIM plate for Cc (MIM.g)
Cc of 89 x 89 um as one cmim fails the kit's rule that one MIM device holds at most 5,625 um2. The PTAT leaf draws it as two 89 x 44.5 um plates in parallel, whose top plates join on TopMetal1 and bottom plates on Metal5, and LVS merges them into the schematic's one capacitor.

### Trim bit lines spread along the sink row
The first PTAT layout interleaved the 31 switched sink units through the 91-unit row for a common centroid with the master. Each bit line then ran the length of the row, carried tens of fF and coupled into its neighbours, and every switched line swings by about 2 V when its switch closes. On the extracted leaf the trim bench read a largest step of 2.29 mV and a smallest of -0.14 mV at tt, and at slow two readings of code +31 differed by 28 uV against the bench's 20 uV. With the bit lines removed from a copy of the extracted netlist the schematic's steps came back. The switched units now sit next to their switches with a VSS shield between neighbouring bit lines (6 to 20 fF a line), and the trim rows are met at every corner. The switched units no longer share the master's centroid, which we estimate costs under 0.5 % of a step from a linear gradient.

### Amplifier leaf spacing (pSD.b, V2.a, LU.b)
The first amplifier layout put the tail 0.2 um from the pair's pSD (0.31 um needed), let the MIR row bus land a second Via2 on a gate via, and left the far end of the mirror 20.4 um from the guard ring. The tail moved 0.4 um away, the bus moved off the via, and a p-tap strip now runs above the mirror.

### Tap ring corners left n-type
The shared ring helper implanted its side taps only between the corners, so the Activ that joins each side to the top and bottom taps had no pSD and counted as N+ outside a well in layout/rules.py. The implant now covers each side over its whole length.

## Error model

The figures here come from runs of the model bench at tt, with the core and the cascodes extracted and the other blocks as schematics: the model's VBG (M) against the transistors' (X).

### Model 1.8 mV low at 125 C
The first fit took each unit's collector current as the forced current less its base current. The model then agreed with the transistors within 0.14 mV up to 95 C and fell 1.84 mV below them at 125 C, close to the 2 mV of model_agreement. The NF(T) fit showed why: its residual was linear from -40 to 90 C and then rose steeply, because each npn13G2 unit leaks 86 pA from collector to substrate at 125 C (1 pA below 60 C). The sense resistors see collector current including that leak, so Q2's 256 units carry less transport current than Q1's 32 at equal sensed currents, and dVBE grows. The unit benches now measure the substrate current, the fits use the transport current, and the model adds the leak of each unit, fitted as T^3 exp(-EL/kT) above a floor. The worst difference fell to 0.11 mV at tt.

### Mirror bench stopped at slow
At the slow corner ngspice printed a singular-matrix warning during gmin stepping on the mirror bench and then converged, and the first runner treated the warning as a failure. The runner now fails on errors, aborted analyses and failed source stepping only, and the mirror bench rejects any copy whose IC1/IC2 - 1 exceeds 5 %, which a copy off its operating point gives.

## Trim

The figures here come from the trim bench at 27 C and 3.3 V, with the core and the cascodes extracted and the other blocks as schematics (X).

### Steps too wide with 48 master units
The first master diode held 48 sink units, about 10 nA a unit. The steps came out at 1.14 to 1.30 mV at tt, over the 1.2 mV row towards code +31, where sinking from T2 widens them, and the reach was +37.8 and -35.5 mV. With 60 master units the steps are 0.91 to 1.01 mV and the reach +29.8 and -28.4 mV, which keeps margin on both rows.

### Full-scale codes not settled after their jump
With 6 us for every slot, code -31 read 35 uV apart at slow in the slot after the jump from +31 (58 mV) and in the sweep's first slot, where it follows itself. The bench's post refuses two readings of one code that differ by more than 20 uV, so slow gave no value. The three full-scale slots at the start now last 12 us, and the two readings agree within 0.2 uV at every corner.

## Load and amplifier benches

The figures here come from `signoff sim` of the load and amp benches at their corners, with the core and the cascodes extracted and the other blocks as schematics (X).

### Load steps too short at slow
With 12 us a load step, the load bench gave no value at slow, because VBG at -40 C still moved by more than its settling limit inside the averaging window after a 10 uA step. Each step then lasted 16 us. With the PMOS input pair the loop's crossover at slow fell to about 150 kHz, its settling time constant rose to about 1 us, and 16 us was again too short (0.67 uV of movement against the 46 nV limit). Each step now lasts 20 us.

### Amplifier bench on a servo
The first amplifier bench held OUT at its target with a high-gain servo around the amplifier. The operating point then converged only through ngspice's fallback and landed on a false solution. The bench now sweeps the input difference with a DC sweep and takes the offset where OUT crosses the gate voltage of a diode-connected copy of MO, which converges with no warning.

## Supply rejection of the amplifier

The figures here come from `signoff sim` of the amp and psrr benches, with the core and the cascodes extracted and the other blocks as schematics.

### DC PSRR of 51 dB with an NMOS input pair
The first amplifier had an NMOS input pair under a PMOS mirror. Its inputs T1 and T2 follow VDD, so its tail did too, while OUT stays one follower VGS above VBG. From 3.0 to 3.6 V the OUT-side input device lost 0.49 V of VDS and the diode side gained 0.11 V. At L = 5 um that device's gds is 53 to 74 nS, ten times the mirror's, so its current fell by about 40 nA, which is 1.1 mV of input offset at 36 uS and 51 to 52 dB of DC PSRR. A cascode on the mirror side would not have helped, because the input device sets the term.

### Longer input pair
At tt the offset change falls with the pair's length: 0.58 mV at 80/10 um, 0.45 mV at 80/15 um and 0.39 mV at 80/20 um (amplifier alone, op points at 3.0 and 3.6 V). The last one needs 1600 um2 a device, and its gate capacitance sits on the sense nodes, so we did not take it.

### PMOS input pair with its well on the tail
A PMOS input pair under an NMOS mirror moves both input drains with the supply together, since the sources follow T1 and T2 while MIR and OUT stay referred to VSS. With the pair's n-well on its own tail, DC PSRR was 61.2 to 70.0 dB at the three corners, but 48.7 dB at slow and 125 C, with 25 dB at 100 kHz. There, at 3.0 V, TAIL sat only 0.18 V above OUT, and the OUT-side device left saturation.

### Pair's bodies on VDD
With the bodies on VDD the body effect lifts the pair's VSG, and TAIL with it, by about 0.2 V. The OUT-side device keeps at least 0.39 V of VSD at 3.0 V (slow, 125 C) and the tail keeps 0.25 V (slow, -40 C). A 5/20 um mirror in place of 10/10 um puts MIR near 1 V, closer to OUT, and lifts the gain to 62 to 65 dB. DC PSRR is 65.5 to 74.3 dB at tt, slow and fast, each at -40 and 125 C.

## Macro

### Own LU.b measure too slow on the macro
layout/rules.py found the farthest N+ point by bisection on the ties grown by a Euclidean disk of several hundred sides. On the macro each growth took 20 to 30 s, and LU.b alone took 375 s (the core alone 187 s), which would have added six minutes to CI. The search now brackets the answer with a 32-gon drawn inside the circle, which holds the disk of cos(pi/32) of the radius at a small part of the cost, and runs the Euclidean growth only inside that bracket, on the N+ that the 32-gon leaves open and the ties near it. Every GDS gives the same worst distance within the 2 nm step (macro 13.816 um, core 2.101 um), and the six files take 77 s together.

### Macro extraction before its trimmed netlist exists
The macro's configuration names its trimmed netlist through `extracted`, and `signoff extract` refused to run on a clean tree because that file did not exist yet. The path is now a variable of the configuration, which `make gds` sets empty for the extraction that writes it.

## Curvature and leakage correction

The figures here come from `signoff sim` of the tc bench on the whole reference (leaves extracted, the new leaf as its schematic) and of the curv bench on the new leaf alone.

### Flat current from a copy of MO
The first flat current came from a follower copy of MO at its current density, with its gate on GATE and 1.77 MOhm of rppd under its source. Without load its source sat 14 to 27 mV above VBG, and with 10 uA of DC load on VBG MO's own VGS moved and the copy's current with it. The load rows then read -0.57 mV (source) and +1.21 mV (sink) at fast, against 0.5 mV. A small PMOS-input loop in the leaf now holds the resistor's top at VBG, so MO's load no longer reaches the flat current.

### Branch current of the leaf bench
The first leaf bench forced the branch current as VT ln 8 over R2. The leaf read 0.0003 of the branch at 27 C while the same leaf in the loop gave 0.0024. In the loop P2 carries about 2.3 % more than VT ln 8 over R2 at 27 C and grows faster than T, since npn13G2's emission coefficient rises with temperature, and the leaf's sink moves by about 0.09 of the branch for each unit of ln(IP), through VT ln(IF/IP) and through IP in Rx. The bench now takes dVBE from one npn13G2 unit against eight at the core's densities, and its branch current lies within 1 % of IPTAT in the loop at -40, 27 and 125 C.

### Resistor units of another length
With rppd units of 0.5 by 20 um the leaf's 27 C reading moved by 0.78 of its band at the wcs resistor corner alone. The head resistance of a unit is a fixed share (35 Ohm um over the width at each end), so a 20 um unit has 1.35 % of head against 4.2 % in the core's 6.2 um units, and the corner moves only the sheet part. The leaf's units are now 0.5 by 6.2 um, the core's length, and the three corners read within 0.2 of the band at 27 C. A later try with 0.5 by 32.1 um units, each worth five core-length units, was meant to shrink the leaf's netlist from 555 resistors to 111 for simulation time; its 27 C reading spread from -0.79 (fast) to +1.48 (slow) of the band for the same reason, and it was not kept.

### Drain voltages of the mirrors
Without cascodes MF stood at VDD and MFC at T2, and the flat mirror's diode and copies at three other voltages. Channel-length modulation then set the balance, which moved with the corner. Cascodes on D2 now hold the drains of each PMOS pair alike, and a cascode on VBG holds the T2 sink near its diode's voltage.

### Trim step grown by the leaf
The leaf's PTAT diode is fed by a copy of P2, and its net sink moves by about 0.09 of the branch for each unit of ln(IP). The trim sinks move P2's current by up to 9 %, so with the leaf the largest step at 27 C and 3.3 V grew from 1.03 to 1.20 mV at tt, against the 1.2 mV row. The trim master's feed (xmbs) is now 1.85 um wide instead of 2 um, which takes 7.5 % off every trim unit. The steps at 27 C and 3.3 V are now 1.08 to 1.14 mV at the largest and 0.82 to 0.88 mV at the smallest, and the full-scale codes still shift VBG by +32.0 and -27.7 mV (schematic leaf, other leaves extracted).

### Trim sweep slots
With the leaf, the sign change from -0 to +0 in the trim bench's sweep left VBG 23 uV (tt) and 30 uV (slow) away from the first code-0 slot at the end of its 6 us slot, against the bench's 20 uV limit. The kick of the sign switch is 1.7 mV and decays with the main loop's time constant of about 1.2 us at slow. The sweep's slots are now 7 us long (tools/trim_sweep.py), which costs the trim bench about 15 % more time.

### Supply rejection without the gate capacitor
Without a capacitor from K to VDD, MF and MFC see every supply step as a change of VSG until the leaf's loop catches up, and PSRR at 100 kHz fell to 29.2 dB at fast (125 C, 3.6 V) against 44.4 dB with it. The capacitor stays (xmck, 100 um2 of gate).

### Operating point of the AC benches
The psrr bench's AC operating point at fast fell to the zero-current state once the leaf was in, and the response read -25 dB from 10 Hz up. The AC benches' nodesets now also hold the leaf's internal nodes near their 27 C values, and the response is back at 44.4 dB at 100 kHz at fast.

### Shorter trim procedure slots
To save CI time the trimproc bench's slots were cut from 12 to 10 us. In a clean-clone run 5 of its 90 samples then stopped with "timestep too small" at the slot edge near 35 us, on the trim pin TRIM5, and gave no figures, which leaves the trimmed rows unmeasured. The slots are back at 12 us. A run of 80 samples then had no such stop, but the next clean-clone run had 4 of 90 (next section).

### Trim pin edges in the trim procedure
With 12 us slots, 2 of 30 samples at tt in one `signoff sim` run of the trimproc bench and 4 of 30 in another (leaves extracted, X) still stopped with "timestep too small", each 0.26 to 0.30 us into a slot edge at 37 or 61 us where the code moved by one step. The trim pins moved in 0.5 us. At a change from -1 to 0, TRIM5 and TRIM0 fall together: the NMOS sign switch opens near 2.7 V and the PMOS one closes only near 1.5 V, and in between the bit switch, still on, lets the sink draw TSUM from 2.06 V down to 1.57 V before the PMOS switch dumps it onto T2. The trim bench drives its pins in 0.1 us and had no such stop in its sweeps. The trimproc bench's pins now also move in 0.1 us (the supply still in 0.5 us), and its 90 samples at the three corners finished in a `signoff sim` run and in the clean-clone run of 13177db (X).


### Operating points with the leaf
The leaf's 555 rppd units and its npn13G2 units took the reference's netlist from about 5,800 to 10,500 equations (ngspice's count on the extracted reference, with and without the leaf, X). Under ngspice's default Sparse 1.3 solver the loop bench's operating point then converged only through the transient fallback (about 300 s a run), and the noise run inside the model bench met a singular matrix with NaN from the first iteration, so that every fallback failed and the model bench gave no figures. Every configuration now runs under KLU, which converged the loop bench at tt by gmin stepping but failed every fallback at slow and fast; the loop deck therefore adds 1 TOhm from every node to ground (rshunt), with which the transient fallback finishes at every corner. The noise deck has to stay on Sparse 1.3 (this ngspice refuses .noise under KLU) and also takes rshunt, with which its operating point converges at once.

### KLU on the whole macro
Under KLU the macro configuration's op runs at -40 C had not finished after 26 minutes in a clean-clone run; one of them, run alone, had not finished after 400 s of CPU, while under Sparse 1.3 it took 22 s. The runs at 125 C finished under both. The macro's configuration stays on Sparse 1.3.

### Loop bench's operating point at slow
In `signoff sim` runs of the loop bench (leaves extracted, X), its AC operating point at slow (3.0 V, -40 C) lands at VBG = 1.2254 V with the transient fallback and rshunt, and at 1.2260 V under Sparse 1.3 with the same fallback, while the op bench's settled transient reads 1.2073 V there (clean-clone run of 13177db, X); T1 and T2 then stand 4.7 mV apart instead of 0.5 mV, and the leaf's X node at 27.8 mV instead of 32.7 mV. At tt the fallback's point is 0.8 mV off, while KLU's gmin stepping alone lands within 1 uV of the op bench. The phase margins at slow are therefore those of a point near the working one, not of the settled part. ngspice starts every operating point afresh, so a settled transient cannot seed it; not fixed yet.

### A point on the ramp at tt and -40 C
In `signoff sim` and clean-clone runs (leaves extracted, X), runs of the op bench at tt, -40 C and 3.0 V pass a point near 5.9 us of the supply ramp (VDD near 1.75 V) where ngspice can stop on a time step, with the Q2 array as the device in trouble. Which run stops there depends on the step history: with steps of up to 250 ns one of the twelve runs of the planted cascode fault stopped, so the faults check could not judge that fault; with 200 ns one mismatch sample of the reference stopped instead. With 225 and 300 ns, the 31 runs of the reference at that point and the fault's 12 runs at the three corners all finished, and the op bench now takes 300 ns. The cause inside the model has not been found.
