.subckt brukaz_curv VDD VSS EN D2 VBG T2 C1

* FLAT CURRENT
* A local loop holds S at VBG, so the current is VBG over an rppd resistor
* and keeps a fixed ratio to VT/Rx at every resistor corner, whatever load
* MO carries. 1.2 V over 530 units is 0.68 uA.
xmot OT D2 VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo1 OA VBG OT VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo2 GR S OT VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo3 OA OA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo4 GR OA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sets the loop's crossover near 1 MHz, below the pole of the resistor string
xmcr VSS GR VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr PD GR S VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrf1 S RF1 VSS brukaz_curv_rppd10
xrf2 RF1 RF2 VSS brukaz_curv_rppd10
xrf3 RF2 RF3 VSS brukaz_curv_rppd10
xrf4 RF3 RF4 VSS brukaz_curv_rppd10
xrf5 RF4 RF5 VSS brukaz_curv_rppd10
xrf6 RF5 RF6 VSS brukaz_curv_rppd10
xrf7 RF6 RF7 VSS brukaz_curv_rppd10
xrf8 RF7 RF8 VSS brukaz_curv_rppd10
xrf9 RF8 RF9 VSS brukaz_curv_rppd10
xrf10 RF9 RF10 VSS brukaz_curv_rppd10
xrf11 RF10 RF11 VSS brukaz_curv_rppd10
xrf12 RF11 RF12 VSS brukaz_curv_rppd10
xrf13 RF12 RF13 VSS brukaz_curv_rppd10
xrf14 RF13 RF14 VSS brukaz_curv_rppd10
xrf15 RF14 RF15 VSS brukaz_curv_rppd10
xrf16 RF15 RF16 VSS brukaz_curv_rppd10
xrf17 RF16 RF17 VSS brukaz_curv_rppd10
xrf18 RF17 RF18 VSS brukaz_curv_rppd10
xrf19 RF18 RF19 VSS brukaz_curv_rppd10
xrf20 RF19 RF20 VSS brukaz_curv_rppd10
xrf21 RF20 RF21 VSS brukaz_curv_rppd10
xrf22 RF21 RF22 VSS brukaz_curv_rppd10
xrf23 RF22 RF23 VSS brukaz_curv_rppd10
xrf24 RF23 RF24 VSS brukaz_curv_rppd10
xrf25 RF24 RF25 VSS brukaz_curv_rppd10
xrf26 RF25 RF26 VSS brukaz_curv_rppd10
xrf27 RF26 RF27 VSS brukaz_curv_rppd10
xrf28 RF27 RF28 VSS brukaz_curv_rppd10
xrf29 RF28 RF29 VSS brukaz_curv_rppd10
xrf30 RF29 RF30 VSS brukaz_curv_rppd10
xrf31 RF30 RF31 VSS brukaz_curv_rppd10
xrf32 RF31 RF32 VSS brukaz_curv_rppd10
xrf33 RF32 RF33 VSS brukaz_curv_rppd10
xrf34 RF33 RF34 VSS brukaz_curv_rppd10
xrf35 RF34 RF35 VSS brukaz_curv_rppd10
xrf36 RF35 RF36 VSS brukaz_curv_rppd10
xrf37 RF36 RF37 VSS brukaz_curv_rppd10
xrf38 RF37 RF38 VSS brukaz_curv_rppd10
xrf39 RF38 RF39 VSS brukaz_curv_rppd10
xrf40 RF39 RF40 VSS brukaz_curv_rppd10
xrf41 RF40 RF41 VSS brukaz_curv_rppd10
xrf42 RF41 RF42 VSS brukaz_curv_rppd10
xrf43 RF42 RF43 VSS brukaz_curv_rppd10
xrf44 RF43 RF44 VSS brukaz_curv_rppd10
xrf45 RF44 RF45 VSS brukaz_curv_rppd10
xrf46 RF45 RF46 VSS brukaz_curv_rppd10
xrf47 RF46 RF47 VSS brukaz_curv_rppd10
xrf48 RF47 RF48 VSS brukaz_curv_rppd10
xrf49 RF48 RF49 VSS brukaz_curv_rppd10
xrf50 RF49 RF50 VSS brukaz_curv_rppd10
xrf51 RF50 RF51 VSS brukaz_curv_rppd10
xrf52 RF51 RF52 VSS brukaz_curv_rppd10
xrf53 RF52 VSS VSS brukaz_curv_rppd10

* FLAT MIRROR
* Two units in the diode and one in each copy. Cascodes on D2 hold every
* drain of the mirror at the same voltage, so its ratio does not move with
* the supply or the corner.
xmpd1 PDA PD VDD VDD sg13_hv_pmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpd2 PDA PD VDD VDD sg13_hv_pmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpdc PD D2 PDA VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpt PTA PD VDD VDD sg13_hv_pmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmptc NT D2 PTA VDD sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpf PFA PD VDD VDD sg13_hv_pmos w=7.56u l=10u ng=1 as=2.57p ad=2.57p ps=15.8u pd=15.8u
xmpfc GK D2 PFA VDD sg13_hv_pmos w=7.6u l=1u ng=1 as=2.58p ad=2.58p ps=15.88u pd=15.88u

* T2 FLAT SINK
* The cascode on VBG keeps the sink's drain near the diode's voltage.
xmnd NT NT VSS VSS sg13_hv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmns NSA NT VSS VSS sg13_hv_nmos w=1.805u l=20u ng=1 as=0.61p ad=0.61p ps=4.29u pd=4.29u
xmnsc T2 VBG NSA VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DIODES
* QF carries the flat current and QP a copy of P2, 16 units each, so that
* their IS mismatch moves VX by under 1 mV. QP's collector sits at QF's
* base through MK, whose gate MKD lifts by the same VGS, so both have VCB = 0.
xmkd GK GK F VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqf F F VSS VSS brukaz_curv_npn16
xmk K GK CP VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp CP F X VSS brukaz_curv_npn16
xrx1 X RX1 VSS brukaz_curv_rppd
xrx2 RX1 RX2 VSS brukaz_curv_rppd
xrx3 RX2 RX3 VSS brukaz_curv_rppd
xrx4 RX3 RX4 VSS brukaz_curv_rppd
xrx5 RX4 RX5 VSS brukaz_curv_rppd
xrx6 RX5 RX6 VSS brukaz_curv_rppd
xrx7 RX6 RX7 VSS brukaz_curv_rppd
xrx8 RX7 RX8 VSS brukaz_curv_rppd
xrx9 RX8 RX9 VSS brukaz_curv_rppd
xrx10 RX9 RX10 VSS brukaz_curv_rppd
xrx11 RX10 RX11 VSS brukaz_curv_rppd
xrx12 RX11 RX12 VSS brukaz_curv_rppd
xrx13 RX12 RX13 VSS brukaz_curv_rppd
xrx14 RX13 RX14 VSS brukaz_curv_rppd
xrx15 RX14 RX15 VSS brukaz_curv_rppd
xrx16 RX15 RX16 VSS brukaz_curv_rppd
xrx17 RX16 RX17 VSS brukaz_curv_rppd
xrx18 RX17 RX18 VSS brukaz_curv_rppd
xrx19 RX18 RX19 VSS brukaz_curv_rppd
xrx20 RX19 RX20 VSS brukaz_curv_rppd
xrx21 RX20 RX21 VSS brukaz_curv_rppd
xrx22 RX21 RX22 VSS brukaz_curv_rppd
xrx23 RX22 RX23 VSS brukaz_curv_rppd
xrx24 RX23 RX24 VSS brukaz_curv_rppd
xrx25 RX24 VSS VSS brukaz_curv_rppd

* PTAT FEED
* P2 over 40, four W = 2 um units in series for matching
xmpp1 PP1 D2 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp2 PP2 D2 PP1 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp3 PP3 D2 PP2 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp4 K D2 PP3 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOG CURRENT
* MF closes the loop that holds QP at the P2 copy, so X sits at
* VT ln(IF/IP) and MF carries VX/Rx less IP. MFC hands that current to T2.
* Both sit under cascodes on D2, so that their drains stand alike.
xmf FA K VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfa X D2 FA VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfc FB K VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfca T2 D2 FB VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* holds VSG of MF and MFC while the supply moves, for supply rejection at
* 100 kHz
xmck VDD K VDD VDD sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* DISABLE
* EN low holds MF, MFC and MR off.
xmen K EN VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip ENB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgr GR ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TILT SOURCE
* P2 over 200 into C1, a fixed fraction of the branch that lifts VBG in
* proportion to T and takes out the core's own tilt
xmt1 PT1 D2 VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2 PT2 D2 PT1 VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt3 PT3 D2 PT2 VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt4 PT4 D2 PT3 VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt5 C1 D2 PT4 VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEAK UNITS
* 224 units, as many as Q2 has more than Q1, with every terminal on C1, so
* their collector-substrate leak leaves T1 as Q2's extra leak leaves T2.
xleak1 C1 VSS brukaz_curv_leak32
xleak2 C1 VSS brukaz_curv_leak32
xleak3 C1 VSS brukaz_curv_leak32
xleak4 C1 VSS brukaz_curv_leak32
xleak5 C1 VSS brukaz_curv_leak32
xleak6 C1 VSS brukaz_curv_leak32
xleak7 C1 VSS brukaz_curv_leak32
.ends brukaz_curv

.subckt brukaz_curv_rppd A B VSS
xr A B VSS rppd w=0.5u l=6.2u
.ends brukaz_curv_rppd

.subckt brukaz_curv_rppd10 A B VSS
xr1 A N1 VSS brukaz_curv_rppd
xr2 N1 N2 VSS brukaz_curv_rppd
xr3 N2 N3 VSS brukaz_curv_rppd
xr4 N3 N4 VSS brukaz_curv_rppd
xr5 N4 N5 VSS brukaz_curv_rppd
xr6 N5 N6 VSS brukaz_curv_rppd
xr7 N6 N7 VSS brukaz_curv_rppd
xr8 N7 N8 VSS brukaz_curv_rppd
xr9 N8 N9 VSS brukaz_curv_rppd
xr10 N9 B VSS brukaz_curv_rppd
.ends brukaz_curv_rppd10

.subckt brukaz_curv_npn16 C B E VSS
xq1 C B E VSS npn13G2 Nx=1 selft=0
xq2 C B E VSS npn13G2 Nx=1 selft=0
xq3 C B E VSS npn13G2 Nx=1 selft=0
xq4 C B E VSS npn13G2 Nx=1 selft=0
xq5 C B E VSS npn13G2 Nx=1 selft=0
xq6 C B E VSS npn13G2 Nx=1 selft=0
xq7 C B E VSS npn13G2 Nx=1 selft=0
xq8 C B E VSS npn13G2 Nx=1 selft=0
xq9 C B E VSS npn13G2 Nx=1 selft=0
xq10 C B E VSS npn13G2 Nx=1 selft=0
xq11 C B E VSS npn13G2 Nx=1 selft=0
xq12 C B E VSS npn13G2 Nx=1 selft=0
xq13 C B E VSS npn13G2 Nx=1 selft=0
xq14 C B E VSS npn13G2 Nx=1 selft=0
xq15 C B E VSS npn13G2 Nx=1 selft=0
xq16 C B E VSS npn13G2 Nx=1 selft=0
.ends brukaz_curv_npn16

.subckt brukaz_curv_leak8 C VSS
xq1 C C C VSS npn13G2 Nx=1 selft=0
xq2 C C C VSS npn13G2 Nx=1 selft=0
xq3 C C C VSS npn13G2 Nx=1 selft=0
xq4 C C C VSS npn13G2 Nx=1 selft=0
xq5 C C C VSS npn13G2 Nx=1 selft=0
xq6 C C C VSS npn13G2 Nx=1 selft=0
xq7 C C C VSS npn13G2 Nx=1 selft=0
xq8 C C C VSS npn13G2 Nx=1 selft=0
.ends brukaz_curv_leak8

.subckt brukaz_curv_leak32 C VSS
xu1 C VSS brukaz_curv_leak8
xu2 C VSS brukaz_curv_leak8
xu3 C VSS brukaz_curv_leak8
xu4 C VSS brukaz_curv_leak8
.ends brukaz_curv_leak32
