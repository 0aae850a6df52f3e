Brukaz noise check of the kit's rppd, npn13G2 and sg13_hv devices against 4kTR, 2qIC and 4kT gm
.param vdd=3.3

* Every noise current is read through a 0 V source and a 1 Ohm CCVS, which
* adds no noise of its own, so an output density in V/sqrt(Hz) is the
* current density in A/sqrt(Hz).

* TEMPERATURE AS A NODE
btemp ntemp 0 v=temper
rtemp ntemp 0 1meg

* RPPD UNIT, OPEN
* Driven by an AC current only, so its own thermal noise sits on the node.
ir 0 nr dc 0 ac 1
xr nr 0 0 rppd w=2u l=6.2u

* RPPD UNIT, 1 V ACROSS
vrb nrb 0 dc 1 ac 1
xrb nrb nrbs 0 rppd w=2u l=6.2u
vrbs nrbs 0 0
hrb orb 0 vrbs 1

* NPN13G2, BASE AND COLLECTOR HELD
vqb nqb 0 dc 0.62 ac 1
vqc nqc 0 dc 1.0
xq nqc nqb 0 0 npn13G2 Nx=1 selft=0
hq oq 0 vqc 1
hqb oqb 0 vqb 1

* SG13_HV_NMOS IN SATURATION
vmg nmg 0 dc 1.0 ac 1
vmd nmd 0 dc 2.0
xm nmd nmg 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
hm om 0 vmd 1

* SG13_HV_NMOS FULLY ON, NO DRAIN VOLTAGE
vsg nsg 0 dc {vdd}
vsd nsd 0 dc 0 ac 1
xs nsd nsg 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
hs os 0 vsd 1

* SG13_HV_PMOS FULLY ON, AS THE OUTPUT GATE SWITCH
vpb npb 0 dc {vdd}
vpd npd npb dc 0 ac 1
xp npd 0 npb npb sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
hp op 0 vpd 1

.options sparse

.control
set num_threads=1
let boltzmann = 1.380649e-23
let charge = 1.602177e-19
let fourkt = 0
let ic_q = 0
let id_m = 0
let ib_q = 0

* OPERATING POINT
* The figures live in the constant plot, because every analysis below is
* destroyed before the next one reuses the names noise1 and noise2.
op
let fourkt[0] = 4 * boltzmann * (v(ntemp) + 273.15)
let ic_q[0] = -i(vqc)
let ib_q[0] = -i(vqb)
let id_m[0] = -i(vmd)
print v(ntemp) ic_q ib_q id_m i(vrbs)
destroy all

* One point a decade from 1 Hz, so index 4 is 10 kHz and index 8 is 100 MHz.
* Each density is read where flicker noise has fallen away, which for the
* MOS and the biased rppd is only near 100 MHz.

* RPPD OPEN
noise v(nr) ir dec 1 1 100meg
setplot noise1
let r_ohm = onoise_spectrum[6] / inoise_spectrum[6]
let rppd_density_nv = 1e9 * onoise_spectrum[6]
let rppd_thermal_nv = 1e9 * sqrt(fourkt * r_ohm)
let rppd_ratio = onoise_spectrum[6] / sqrt(fourkt * r_ohm)
print r_ohm rppd_density_nv rppd_thermal_nv rppd_ratio
destroy all

* RPPD BIASED
noise v(orb) vrb dec 1 1 100meg
setplot noise1
let g_rb = onoise_spectrum[8] / inoise_spectrum[8]
let rppd_biased_ratio = onoise_spectrum[8] / sqrt(fourkt * g_rb)
let rppd_biased_ratio_1hz = onoise_spectrum[0] / sqrt(fourkt * g_rb)
print g_rb rppd_biased_ratio rppd_biased_ratio_1hz
destroy all

* NPN13G2
noise v(oq) vqb dec 1 1 100meg
setplot noise1
let npn_density_fa = 1e15 * onoise_spectrum[4]
let npn_shot_fa = 1e15 * sqrt(2 * charge * ic_q)
let npn_ratio = onoise_spectrum[4] / sqrt(2 * charge * ic_q)
let npn_ratio_100k = onoise_spectrum[5] / sqrt(2 * charge * ic_q)
let npn_ratio_1hz = onoise_spectrum[0] / sqrt(2 * charge * ic_q)
print npn_density_fa npn_shot_fa npn_ratio npn_ratio_100k npn_ratio_1hz
destroy all

* NPN13G2 BASE CURRENT
noise v(oqb) vqb dec 1 1 100meg
setplot noise1
let npn_base_ratio = onoise_spectrum[4] / sqrt(2 * charge * ib_q)
let npn_base_ratio_1hz = onoise_spectrum[0] / sqrt(2 * charge * ib_q)
print npn_base_ratio npn_base_ratio_1hz
destroy all

* NMOS IN SATURATION
noise v(om) vmg dec 1 1 100meg
setplot noise1
let gm_m = onoise_spectrum[8] / inoise_spectrum[8]
let nmos_density_fa = 1e15 * onoise_spectrum[8]
let nmos_gamma = onoise_spectrum[8] ^ 2 / (fourkt * gm_m)
let nmos_gamma_10meg = onoise_spectrum[7] ^ 2 / (fourkt * gm_m)
let nmos_shot_ratio = onoise_spectrum[8] / sqrt(2 * charge * id_m)
let nmos_ratio_1hz = onoise_spectrum[0] / onoise_spectrum[8]
print gm_m nmos_density_fa nmos_gamma nmos_gamma_10meg nmos_shot_ratio nmos_ratio_1hz
destroy all

* SWITCHES
noise v(os) vsd dec 1 1 100meg
setplot noise1
let gds_s = onoise_spectrum[8] / inoise_spectrum[8]
let nswitch_ratio = onoise_spectrum[8] / sqrt(fourkt * gds_s)
print gds_s nswitch_ratio
destroy all

noise v(op) vpd dec 1 1 100meg
setplot noise1
let gds_p = onoise_spectrum[8] / inoise_spectrum[8]
let pswitch_ratio = onoise_spectrum[8] / sqrt(fourkt * gds_p)
print gds_p pswitch_ratio
.endc
.end
