.subckt brukaz_amp VDD VSS INP INN OUT VBN

* INPUT PAIR
* 2 uA each at gm/ID = 17 from the sg13_hv_nmos table, L = 5 um. 200 um2 each
* keeps sigma(dVth) of the pair near 0.7 mV; L = 5 rather than 10 um lifts the
* pair's ft to 11 MHz for 3 dB less gain.
xma1 MIR INP TAIL VSS sg13_hv_nmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xma2 OUT INN TAIL VSS sg13_hv_nmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* MIRROR LOAD
* gm/ID = 6.9 at L = 10 um, strong inversion, so its dVth enters the offset
* at gm_p/gm_n = 0.38. OUT sits one follower VGS above VBG (2.05 to 2.25 V),
* not at the diode's VDD - 0.92 V, so the systematic offset moves with the
* supply and sets the DC PSRR near 51 dB.
xma3 MIR MIR VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xma4 OUT MIR VDD VDD sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* TAIL
* 4 uA at gm/ID = 8, L = 10 um (Vdsat 0.21 V). Four 4.5 um fingers against the
* five of the VBN diode in the PTAT block, for 4 uA from its 5 uA.
xmat TAIL VBN VSS VSS sg13_hv_nmos w=18u l=10u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u

* WIRE LOADS
xcw1 OUT VSS cparasitic c=5f
xcw2 MIR VSS cparasitic c=4f
xcw3 TAIL VSS cparasitic c=3f
.ends brukaz_amp
