Brukaz supply current with EN low after a supply ramp
.include ../design/brukaz.spice
.param vdd=3.3 cload=10p

* SUPPLY AND PINS
* VDD ramps in 10 us with EN following it. EN falls through 1 kOhm at 40 us
* in 0.1 us, and the run goes on to 240 us so that the nodes left floating by
* the clamps have settled before the current is averaged.
vdd vdd 0 pwl(0 0 10u {vdd})
ven enx 0 pwl(0 0 10u {vdd} 40u {vdd} 40.1u 0)
ren enx en 1k
.include trim_code0.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
rip iptat 0 100k

.control
set wr_singlescale
set wr_vecnames
tran 50n 240u
let vbg = v(vbg)
let idd = -i(vdd)
let en = v(en)
let supply = v(vdd)
wrdata disabled.dat vbg idd en supply
.endc
.end
