.subckt brukaz_ptat VDD VSS D1 D2 T1 T2 VBN VCASC OUT VBG IPTAT TRIM3 TRIM2 TRIM1 TRIM0

* MIRROR MASTERS
* 200 um2 each for matching, since P1/P2 mismatch moves VBG about 1.5 mV
* per mV of offset; W/L = 2 keeps |VGS| low for headroom at 3.0 V.
xmp1 D1 D1 VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp2 D2 D2 VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* PTAT COPIES
* All copies take P2's gate, because the start-up injector pulls on D2.
* tail bias, 5 uA into the NMOS diode
xmbt VBN D2 VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* cascode follower bias, 1 uA
xmbc VCASC D2 VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* IPTAT output, 5 uA at 27 C
xmbi IPTAT D2 VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* TAIL BIAS DIODE
* five 4.5 um fingers against the tail's four, for 4 uA from 5 uA;
* also the master of the trim sinks and the start-up sense
xmnb VBN VBN VSS VSS sg13_hv_nmos w=22.5u l=10u ng=5 as=4.95p ad=4.95p ps=29.2u pd=29.2u

* TRIM CELLS
* Sign and magnitude. Each NMOS sink sits under its enable switch, so no switch
* resistance reaches the reference. Sinks of 1/160, 1/80 and 1/40 of the
* diode give about 28, 56 and 111 nA (3 mV a step at VBG).
xmt0a TS0 VBN T0A VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt0b T0A VBN VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt1 TS1 VBN VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2 TS2 VBN VSS VSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable switches, minimum length, off at code 0
xms0 TSUM TRIM0 TS0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1 TSUM TRIM1 TS1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2 TSUM TRIM2 TS2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sign: TRIM3 high sinks from T1, low from T2
xmsn T1 TRIM3 TSUM VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp TSUM TRIM3 T2 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT STAGE
* MO is an NMOS follower, so VBG does not follow the supply through it and
* its gate can stay referred to VSS. It carries the 11 uA divider current, and
* W/L = 20/1 keeps OUT 0.85 to 1.05 V above VBG with body effect.
xmo VDD OUT VBG VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Cc to VSS makes OUT the dominant pole (crossover 0.22 to 0.34 MHz), and
* Rz = 11.6 kOhm adds a left-half-plane zero near 1.2 MHz. The margin would
* allow 9 pF, but OUT slews at the tail current after an EN edge and VBG
* overshoots with it, so Cc is 11.9 pF.
xcc OUT NZ cap_cmim w=89u l=89u
xrz NZ VSS VSS rppd w=1u l=45u

* WIRE LOADS
xcw1 D2 VSS cparasitic c=20f
xcw2 VBN VSS cparasitic c=15f
xcw3 OUT VSS cparasitic c=10f
xcw4 VBG VSS cparasitic c=20f
xcw5 TSUM VSS cparasitic c=5f
xcw6 IPTAT VSS cparasitic c=5f
.ends brukaz_ptat
