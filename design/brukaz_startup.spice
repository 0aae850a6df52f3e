.subckt brukaz_startup VDD VSS EN D1 D2 OUT GATE VBN VCASC

* ENABLE INVERTERS
xmei ENB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Every clamp switches from ENB or its inverse, never from EN itself. With the
* mirror clamps on EN, a slow EN edge released the output gate while D1 and D2
* were still held, and the amplifier drove VBG to 1.47 V (10 us edge, slow, 3.6 V).
xmbi ENBUF ENB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn ENBUF ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CLAMPS WHILE DISABLED
* EN low pulls both mirror gates to VDD, and the output gate, the tail bias
* and the cascode gates to VSS, which leaves only leakage.
xmk1 D1 ENBUF VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk2 D2 ENBUF VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk3 GATE ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk4 VBN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk5 VCASC ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT GATE SWITCH
* The output gate is cut from the amplifier while disabled, so the clamp
* holds only the gate and Cc, and the amplifier's output is left free.
xmsw OUT ENB GATE VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* START-UP SENSE
* A copy of P1 proves that Q1 conducts. P1 is not on the injector's path,
* so the sense sees core current only. Its load is a copy of the VBN diode at
* a quarter of the sense current, so the injector stays on until Q1 carries
* a quarter of P2's current. The sense copy is short, because D1 lies on the
* negative-feedback side of the loop, where added capacitance costs phase margin.
xmss SNS D1 VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsl SNS VBN VSS VSS sg13_hv_nmos w=0.7u l=5u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
* fixed floor of about 1 uA, so that a mirror with no current at all reads as off
xmsf SNS EN VSS VSS sg13_hv_nmos w=0.3u l=80u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmsc SNS ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INJECTOR GATE
* NOR of SNS and ENB, so the injector is on only while enabled and before
* the core conducts.
xmg1 GA ENB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg2 GS SNS GA VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg3 GS SNS VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg4 GS ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INJECTOR
* Pulls current from D2 so that P2 and all its copies conduct and the
* amplifier, with its tail on, drives the output up. Long L holds the
* injected current to a few uA.
xminj D2 GS VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends brukaz_startup
