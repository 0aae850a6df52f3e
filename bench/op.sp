Brukaz operating point after a supply ramp and an enable cycle
.include ../design/brukaz.spice
.param vdd=3.3 cload=10p

* SUPPLY AND PINS
* VDD ramps in 10 us; EN follows it, drops at 30 us and comes back at 38 us,
* so the collector voltages are also seen through an enable edge. The
* settled figures are read from 62 to 66 us, 24 us after EN rises. Against a
* run of 90 us with EN back at 50 us, VBG moved by at most 5 uV and the worst
* VCE by at most 0.2 mV at the three corners and at 3.0 and 3.6 V, -40 and
* 125 C.
vdd vdd 0 pwl(0 0 10u {vdd})
ven enx 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0 38u 0 38.1u {vdd})
ren enx en 1k
.include trim_code0.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
vip iptat ipl 0
rip ipl 0 100k

.control
set wr_singlescale
set wr_vecnames
* steps of up to 300 ns between the edges. Runs at tt, -40 C and 3.0 V meet a
* point near 5.9 us of the ramp where a run can stop on a time step: with
* 250 ns one run of the planted cascode fault stopped there, with 200 ns one
* mismatch sample of the reference did, and with 225 and 300 ns neither the
* reference's 31 runs at that point nor the fault's 12 runs at the three
* corners did (doc/failures.md).
tran 50n 66u 0 300n
let vbg = v(vbg)
let idd = -i(vdd)
let iptat = i(vip)
let vce1 = v(xdut.c1) - v(xdut.xcore.e)
let vce2 = v(xdut.c2) - v(xdut.xcore.e2)
let vcb1 = v(xdut.c1) - v(xdut.xcore.vb)
let vcb2 = v(xdut.c2) - v(xdut.xcore.vb)
let vc1 = v(xdut.c1)
let vc2 = v(xdut.c2)
let vbe1 = v(xdut.xcore.vb) - v(xdut.xcore.e)
let vbe2 = v(xdut.xcore.vb) - v(xdut.xcore.e2)
wrdata op.dat vbg idd iptat vce1 vce2 vcb1 vcb2 vc1 vc2 vbe1 vbe2
.endc
