Brukaz start-up from a supply ramp and from enable edges at 3.0 and 3.6 V
.include ../design/brukaz.spice
.param vdd=3.0 cload=10p

* SUPPLY AND PINS
* First start: VDD ramps in 10 us with EN tied high. Second start: EN drops
* at 50 us and rises at 60 us with VDD steady, where the output gate starts
* at VSS and only the injector can start the core. The supply then moves to
* the top of its range (3.6 V) and EN is cycled again at 150 and 160 us.
* Last, EN falls and rises over 10 us each (210 to 220 us, 230 to 240 us), which
* only the lowest and highest VBG judge.
vdd vdd 0 pwl(0 0 10u {vdd} 110u {vdd} 120u 3.6)
ven enx 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 0 60u 0 60.1u {vdd} 110u {vdd} 120u 3.6
+ 150u 3.6 150.1u 0 160u 0 160.1u 3.6 210u 3.6 220u 0 230u 0 240u 3.6)
ren enx en 1k
.include trim_code0.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
rip iptat 0 100k

.control
set wr_singlescale
set wr_vecnames
tran 50n 270u
let vbg = v(vbg)
let idd = -i(vdd)
let vce1 = v(xdut.c1) - v(xdut.xcore.e)
let vce2 = v(xdut.c2) - v(xdut.xcore.e2)
wrdata startup.dat vbg idd vce1 vce2
.endc
