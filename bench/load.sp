Brukaz load regulation, DC load current steps on VBG after a supply ramp
.include ../design/brukaz.spice
.param vdd=3.3 cload=10p

* SUPPLY AND PINS
vdd vdd 0 pwl(0 0 10u {vdd})
ven enx 0 pwl(0 0 10u {vdd})
ren enx en 1k
.include trim_code0.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
rip iptat 0 100k

* LOAD STEPS
* Positive iload is drawn from VBG, so the reference sources it. The steps
* are +1, -1, +10 and -10 uA, then no load again, 24 us each from 40 us, and
* each is averaged over its last 4 us. The no-load state is also averaged over
* 36 to 40 us. At the slow corner the loop settles with a time constant of
* 1.25 us, and VBG needs about 20 us after a 10 uA step to come within 50 nV,
* which sets the step length. The 1 GOhm is the output impedance of the load
* source.
vsense vbg nload 0
iload nload 0 pwl(0 0 40u 0 40.1u 1u 64u 1u 64.1u -1u 88u -1u 88.1u 10u
+ 112u 10u 112.1u -10u 136u -10u 136.1u 0)
rsource nload 0 1g

.control
set wr_singlescale
set wr_vecnames
let load_i = vector(6)
let load_vbg = vector(6)
let load_pp = vector(6)
let load_idd = vector(6)
tran 50n 160u

* meas keeps only 7 digits, which is 1 uV of VBG itself, so it averages the
* deviation from 1.2 V and the offset is added back
let vbg_dev = v(vbg) - 1.2
meas tran load_dev0 avg vbg_dev from=36u to=40u
meas tran load_dev1 avg vbg_dev from=60u to=64u
meas tran load_dev2 avg vbg_dev from=84u to=88u
meas tran load_dev3 avg vbg_dev from=108u to=112u
meas tran load_dev4 avg vbg_dev from=132u to=136u
meas tran load_dev5 avg vbg_dev from=156u to=160u
meas tran load_pp0 pp vbg_dev from=36u to=40u
meas tran load_pp1 pp vbg_dev from=60u to=64u
meas tran load_pp2 pp vbg_dev from=84u to=88u
meas tran load_pp3 pp vbg_dev from=108u to=112u
meas tran load_pp4 pp vbg_dev from=132u to=136u
meas tran load_pp5 pp vbg_dev from=156u to=160u
meas tran load_i0 avg i(vsense) from=36u to=40u
meas tran load_i1 avg i(vsense) from=60u to=64u
meas tran load_i2 avg i(vsense) from=84u to=88u
meas tran load_i3 avg i(vsense) from=108u to=112u
meas tran load_i4 avg i(vsense) from=132u to=136u
meas tran load_i5 avg i(vsense) from=156u to=160u
meas tran load_idd0 avg i(vdd) from=36u to=40u
meas tran load_idd1 avg i(vdd) from=60u to=64u
meas tran load_idd2 avg i(vdd) from=84u to=88u
meas tran load_idd3 avg i(vdd) from=108u to=112u
meas tran load_idd4 avg i(vdd) from=132u to=136u
meas tran load_idd5 avg i(vdd) from=156u to=160u

let load_i[0] = load_i0
let load_i[1] = load_i1
let load_i[2] = load_i2
let load_i[3] = load_i3
let load_i[4] = load_i4
let load_i[5] = load_i5
let load_vbg[0] = 1.2 + load_dev0
let load_vbg[1] = 1.2 + load_dev1
let load_vbg[2] = 1.2 + load_dev2
let load_vbg[3] = 1.2 + load_dev3
let load_vbg[4] = 1.2 + load_dev4
let load_vbg[5] = 1.2 + load_dev5
let load_pp[0] = load_pp0
let load_pp[1] = load_pp1
let load_pp[2] = load_pp2
let load_pp[3] = load_pp3
let load_pp[4] = load_pp4
let load_pp[5] = load_pp5
let load_idd[0] = -load_idd0
let load_idd[1] = -load_idd1
let load_idd[2] = -load_idd2
let load_idd[3] = -load_idd3
let load_idd[4] = -load_idd4
let load_idd[5] = -load_idd5

* ONE ROW A WINDOW
setplot new
let step = vector(6)
let iload = const.load_i
let vbg = const.load_vbg
let vbg_pp = const.load_pp
let idd = const.load_idd
setscale step
wrdata load.dat iload vbg vbg_pp idd
.endc
