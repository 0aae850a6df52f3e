Brukaz supply rejection, DC from 3.0 to 3.6 V and AC at the corner supply
.include ../design/brukaz.spice
.include nodeset.spice
.param vdd=3.3 cload=10p

* SUPPLY AND PINS
* The transient settles at 3.0 V, moves the supply to 3.6 V over 10 us and
* settles again. The AC run then starts from the nodesets at the corner supply.
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 10u 3.0 40u 3.0 50u 3.6)
ren vdd en 1k
.include trim_code0.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
rip iptat 0 100k

.control
set wr_singlescale
set wr_vecnames
let dc_vdd = vector(2)
let dc_vbg = vector(2)
let dc_idd = vector(2)
tran 100n 80u

* meas keeps only 7 digits, which is 1 uV of VBG itself, so it averages the
* deviation from 1.2 V and the offset is added back
let vbg_dev = v(vbg) - 1.2
meas tran psrr_dvbg_lo avg vbg_dev from=35u to=40u
meas tran psrr_dvbg_hi avg vbg_dev from=75u to=80u
meas tran psrr_idd_lo avg i(vdd) from=35u to=40u
meas tran psrr_idd_hi avg i(vdd) from=75u to=80u
let dc_vdd[0] = 3.0
let dc_vdd[1] = 3.6
let dc_vbg[0] = 1.2 + psrr_dvbg_lo
let dc_vbg[1] = 1.2 + psrr_dvbg_hi
let dc_idd[0] = -psrr_idd_lo
let dc_idd[1] = -psrr_idd_hi
setplot new
let vdd = const.dc_vdd
let vbg = const.dc_vbg
let idd = const.dc_idd
setscale vdd
wrdata psrr_dc.dat vbg idd

ac dec 10 10 10meg
let vbg = v(vbg)
wrdata psrr_ac.dat vbg
.endc
