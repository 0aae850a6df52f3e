.subckt brukaz_core D1 D2 T1 T2 C1 C2 VBG VSS

* NPN GROUPS
* Q1 is 32 units and Q2 is 256 units, each unit its own instance, because the
* kit draws IS mismatch per instance whatever Nx is.
xq1a C1 VB E VSS brukaz_npn8
xq1b C1 VB E VSS brukaz_npn8
xq1c C1 VB E VSS brukaz_npn8
xq1d C1 VB E VSS brukaz_npn8

xq2a C2 VB E2 VSS brukaz_npn64
xq2b C2 VB E2 VSS brukaz_npn64
xq2c C2 VB E2 VSS brukaz_npn64
xq2d C2 VB E2 VSS brukaz_npn64

* EMITTER RESISTORS
* R2 = 13 units sets 5 uA per branch at 27 C from dVBE = VT ln 8.
* R1 = 50 units, R1/R2 = 3.85, puts the bases at their zero-TC point near 1.04 V.
xr2a E2 R2A VSS brukaz_rppd10
xr2b R2A R2B VSS brukaz_rppd1
xr2c R2B R2C VSS brukaz_rppd1
xr2d R2C E VSS brukaz_rppd1

xr1a E R1A VSS brukaz_rppd10
xr1b R1A R1B VSS brukaz_rppd10
xr1c R1B R1C VSS brukaz_rppd10
xr1d R1C R1D VSS brukaz_rppd10
xr1e R1D VSS VSS brukaz_rppd10

* SENSE RESISTORS
* RC = 36 units (30 kOhm, 0.15 V at 5 uA) adds to 1/gm of the PMOS loads,
* so an amplifier offset moves the branch currents less.
xrc1a D1 RC1A VSS brukaz_rppd10
xrc1b RC1A RC1B VSS brukaz_rppd10
xrc1c RC1B RC1C VSS brukaz_rppd10
xrc1d RC1C RC1D VSS brukaz_rppd1
xrc1e RC1D RC1E VSS brukaz_rppd1
xrc1f RC1E RC1F VSS brukaz_rppd1
xrc1g RC1F RC1G VSS brukaz_rppd1
xrc1h RC1G RC1H VSS brukaz_rppd1
xrc1i RC1H T1 VSS brukaz_rppd1

xrc2a D2 RC2A VSS brukaz_rppd10
xrc2b RC2A RC2B VSS brukaz_rppd10
xrc2c RC2B RC2C VSS brukaz_rppd10
xrc2d RC2C RC2D VSS brukaz_rppd1
xrc2e RC2D RC2E VSS brukaz_rppd1
xrc2f RC2E RC2F VSS brukaz_rppd1
xrc2g RC2F RC2G VSS brukaz_rppd1
xrc2h RC2G RC2H VSS brukaz_rppd1
xrc2i RC2H T2 VSS brukaz_rppd1

* OUTPUT DIVIDER
* R3 + R4 = 120 units (100 kOhm), so the output PMOS carries at least
* 10 uA with high-resistance rppd at 125 C. 1 + R3/R4 = 1.154 lifts the
* bases from 1.04 V to 1.2 V. Both counts are even, so each can sit
* mirrored through the centre of its part of the resistor array.
xr3a VBG R3A VSS brukaz_rppd10
xr3b R3A R3B VSS brukaz_rppd1
xr3c R3B R3C VSS brukaz_rppd1
xr3d R3C R3D VSS brukaz_rppd1
xr3e R3D R3E VSS brukaz_rppd1
xr3f R3E R3F VSS brukaz_rppd1
xr3g R3F VB VSS brukaz_rppd1

xr4a VB R4A VSS brukaz_rppd100
xr4b R4A R4B VSS brukaz_rppd1
xr4c R4B R4C VSS brukaz_rppd1
xr4d R4C R4D VSS brukaz_rppd1
xr4e R4D VSS VSS brukaz_rppd1

.ends brukaz_core

* UNIT CELLS
.subckt brukaz_npn8 C B E VSS
* Nx = 1 units at 20 to 160 nA each; selft=0 because self-heating is below
* 1 mK at these currents and the thermal node stalls ngspice at zero current.
xq1 C B E VSS npn13G2 Nx=1 selft=0
xq2 C B E VSS npn13G2 Nx=1 selft=0
xq3 C B E VSS npn13G2 Nx=1 selft=0
xq4 C B E VSS npn13G2 Nx=1 selft=0
xq5 C B E VSS npn13G2 Nx=1 selft=0
xq6 C B E VSS npn13G2 Nx=1 selft=0
xq7 C B E VSS npn13G2 Nx=1 selft=0
xq8 C B E VSS npn13G2 Nx=1 selft=0
.ends brukaz_npn8

.subckt brukaz_npn64 C B E VSS
xu1 C B E VSS brukaz_npn8
xu2 C B E VSS brukaz_npn8
xu3 C B E VSS brukaz_npn8
xu4 C B E VSS brukaz_npn8
xu5 C B E VSS brukaz_npn8
xu6 C B E VSS brukaz_npn8
xu7 C B E VSS brukaz_npn8
xu8 C B E VSS brukaz_npn8
.ends brukaz_npn64

.subckt brukaz_rppd1 A B VSS
* unit segment of every matched resistor: W = 2 um keeps mismatch near 0.4 %
* a unit, and one unit everywhere keeps the kit's +1 sigma mean shift common
xr A B VSS rppd w=2u l=6.2u
.ends brukaz_rppd1

.subckt brukaz_rppd10 A B VSS
xr1 A N1 VSS brukaz_rppd1
xr2 N1 N2 VSS brukaz_rppd1
xr3 N2 N3 VSS brukaz_rppd1
xr4 N3 N4 VSS brukaz_rppd1
xr5 N4 N5 VSS brukaz_rppd1
xr6 N5 N6 VSS brukaz_rppd1
xr7 N6 N7 VSS brukaz_rppd1
xr8 N7 N8 VSS brukaz_rppd1
xr9 N8 N9 VSS brukaz_rppd1
xr10 N9 B VSS brukaz_rppd1
.ends brukaz_rppd10

.subckt brukaz_rppd100 A B VSS
xr1 A N1 VSS brukaz_rppd10
xr2 N1 N2 VSS brukaz_rppd10
xr3 N2 N3 VSS brukaz_rppd10
xr4 N3 N4 VSS brukaz_rppd10
xr5 N4 N5 VSS brukaz_rppd10
xr6 N5 N6 VSS brukaz_rppd10
xr7 N6 N7 VSS brukaz_rppd10
xr8 N7 N8 VSS brukaz_rppd10
xr9 N8 N9 VSS brukaz_rppd10
xr10 N9 B VSS brukaz_rppd10
.ends brukaz_rppd100
