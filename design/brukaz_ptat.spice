.subckt brukaz_ptat VDD VSS D1 D2 T1 T2 VBN VCASC OUT VBG IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* MIRROR MASTERS
* 200 um2 each for matching, since P1/P2 mismatch moves VBG about 1.5 mV
* per mV of offset; W/L = 2 keeps |VGS| low for headroom at 3.0 V.
xmp1 D1 D1 VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp2 D2 D2 VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* PTAT COPIES
* All copies take P2's gate, because the start-up injector pulls on D2.
* VBN diode feed, 5 uA
xmbt VBN D2 VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* cascode follower bias, 1 uA
xmbc VCASC D2 VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* IPTAT output, 5 uA at 27 C
xmbi IPTAT D2 VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* VBN DIODE
* master of the start-up sense load, which copies it at a quarter of the
* sense current
xmnb VBN VBN VSS VSS sg13_hv_nmos w=22.5u l=10u ng=5 as=4.95p ad=4.95p ps=29.2u pd=29.2u

* TRIM CELLS
* Sign and magnitude. Every bit is whole copies of one sink unit, and the
* master is a diode of the same units fed by a copy of P2, so each bit is a
* fixed fraction of the branch current at every temperature. 60 master units
* at 0.46 uA give about 7.7 nA a unit. The curvature leaf follows P2's current,
* which the trim moves, so a step at VBG is 1.0 to 1.1 mV at 27 C with it.
xmbs VSN D2 VDD VDD sg13_hv_pmos w=1.85u l=10u ng=1 as=0.63p ad=0.63p ps=4.38u pd=4.38u
xmaster1 VSN VSN VSS brukaz_sink4
xmaster2 VSN VSN VSS brukaz_sink4
xmaster3 VSN VSN VSS brukaz_sink4
xmaster4 VSN VSN VSS brukaz_sink4
xmaster5 VSN VSN VSS brukaz_sink4
xmaster6 VSN VSN VSS brukaz_sink4
xmaster7 VSN VSN VSS brukaz_sink4
xmaster8 VSN VSN VSS brukaz_sink4
xmaster9 VSN VSN VSS brukaz_sink4
xmaster10 VSN VSN VSS brukaz_sink4
xmaster11 VSN VSN VSS brukaz_sink4
xmaster12 VSN VSN VSS brukaz_sink4
xmaster13 VSN VSN VSS brukaz_sink4
xmaster14 VSN VSN VSS brukaz_sink4
xmaster15 VSN VSN VSS brukaz_sink4

* binary sinks, 1, 2, 4, 8 and 16 units
xsink0 TS0 VSN VSS brukaz_sink
xsink1a TS1 VSN VSS brukaz_sink
xsink1b TS1 VSN VSS brukaz_sink
xsink2 TS2 VSN VSS brukaz_sink4
xsink3a TS3 VSN VSS brukaz_sink4
xsink3b TS3 VSN VSS brukaz_sink4
xsink4a TS4 VSN VSS brukaz_sink4
xsink4b TS4 VSN VSS brukaz_sink4
xsink4c TS4 VSN VSS brukaz_sink4
xsink4d TS4 VSN VSS brukaz_sink4

* bit switches, in series with their sinks, off at code 0
xms0 TSUM TRIM0 TS0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1 TSUM TRIM1 TS1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2 TSUM TRIM2 TS2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3 TSUM TRIM3 TS3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4 TSUM TRIM4 TS4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sign: TRIM5 high sinks from T1 and lowers VBG, low sinks from T2
xmsn T1 TRIM5 TSUM VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp TSUM TRIM5 T2 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT STAGE
* MO is an NMOS follower, so VBG does not follow the supply through it and
* its gate can stay referred to VSS. It carries the 11 uA divider current, and
* W/L = 20/1 keeps OUT 0.85 to 1.05 V above VBG with body effect.
xmo VDD OUT VBG VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Cc to VSS makes OUT the dominant pole (crossover 0.22 to 0.34 MHz), and
* Rz = 11.6 kOhm adds a left-half-plane zero near 1.2 MHz. The margin would
* allow 9 pF, but OUT slews at the tail current after an EN edge and VBG
* overshoots with it, so Cc is 11.9 pF.
* The kit allows at most 5625 um2 in one MIM device, so the layout draws Cc
* as two 89 x 44.5 um plates in parallel, which LVS merges into this one.
xcc OUT NZ cap_cmim w=89u l=89u
xrz NZ VSS VSS rppd w=1u l=45u

.ends brukaz_ptat

* SINK UNIT
* Long and narrow, for area at 8 nA. The unit sits in moderate inversion
* there (gm/ID of 18 /V at 27 C, 21 at -40 C and 15 at 125 C), so its
* current moves about 1.8 % for each mV of threshold mismatch.
.subckt brukaz_sink D G VSS
xm D G VSS VSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends brukaz_sink

.subckt brukaz_sink4 D G VSS
xu1 D G VSS brukaz_sink
xu2 D G VSS brukaz_sink
xu3 D G VSS brukaz_sink
xu4 D G VSS brukaz_sink
.ends brukaz_sink4
