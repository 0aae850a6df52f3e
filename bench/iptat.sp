Brukaz IPTAT output current against the pin voltage
.include ../design/brukaz.spice
.param vdd=3.3 cload=10p

* SUPPLY AND PINS
* The reference starts from a 10 us supply ramp and settles until 30 us. The
* pin source then ramps through 1 kOhm from -0.1 V to the supply over 100 us,
* so the pin crosses 0 V on the ramp and no DC sweep has to find the running state.
vdd vdd 0 pwl(0 0 10u {vdd})
ren vdd en 1k
.include trim_code0.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
vip iptat ipin 0
rsource ipin isrc 1k
vsource isrc 0 pwl(0 -0.1 30u -0.1 130u {vdd})

.control
set wr_singlescale
set wr_vecnames
tran 50n 130u
let pin = v(iptat)
let iptat = i(vip)
let vbg = v(vbg)
let idd = -i(vdd)
wrdata iptat.dat pin iptat vbg idd
.endc
.end
