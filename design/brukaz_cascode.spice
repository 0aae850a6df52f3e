.subckt brukaz_cascode T1 T2 C1 C2 VBG VCASC VSS

* CASCODES
* W/L = 20/2 keeps VGS near |VGS| of PF at 5 uA, so the collectors sit
* about one VBG above ground (1.1 to 1.4 V) at every corner and supply.
xmc1 T1 VCASC C1 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc2 T2 VCASC C2 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* GATE BIAS
* PF follows VBG one |VGS| up. Its n-well is its own, tied to VCASC, which
* removes 0.25 to 0.5 V of body effect. Its bias (1 uA) comes from the
* PTAT mirror, and its drain goes to VSS so no current enters VBG.
xmpf VSS VBG VCASC VCASC sg13_hv_pmos w=2.4u l=4u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
.ends brukaz_cascode
