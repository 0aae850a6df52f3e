.subckt brukaz_amp VDD VSS INP INN OUT VBP

* INPUT PAIR
* PMOS, so both input drains move with the supply together: the sources sit one
* VSG above T1 and T2, which follow VDD, while MIR and OUT stay referred to VSS.
* An NMOS pair left OUT fixed under a tail that moved with VDD, and its output
* drain alone saw 0.5 V of the supply step (51 dB of DC PSRR). 2 uA each at
* gm/ID = 12, L = 5 um, 200 um2 each for matching. The bodies sit on VDD, whose
* threshold shift lifts TAIL and keeps OUT's device in saturation at 3.0 V and 125 C.
xma1 MIR INP TAIL VDD sg13_hv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xma2 OUT INN TAIL VDD sg13_hv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* MIRROR LOAD
* W/L = 1/4, gm/ID = 4.8: strong inversion for matching, and MIR near 1 V,
* closer to OUT (2.1 V), which halves the systematic offset of a 10 um load.
xma3 MIR MIR VSS VSS sg13_hv_nmos w=5u l=20u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xma4 OUT MIR VSS VSS sg13_hv_nmos w=5u l=20u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* TAIL
* a copy of P2 (20/10 at 5 uA) at 16/10, 4 uA; VSD is 0.25 V at slow, 3.0 V and -40 C
xmat TAIL VBP VDD VDD sg13_hv_pmos w=16u l=10u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
.ends brukaz_amp
