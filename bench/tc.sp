Brukaz VBG over temperature at the corner supply
.include ../design/brukaz.spice
.param vdd=3.3 cload=10p

vdd vdd 0 pwl(0 0 10u {vdd})
ren vdd en 1k
.include trim_code0.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
rip iptat 0 100k

* Each temperature gets its own ramped start, because a DC sweep can
* settle in the zero-current state.
.control
set wr_singlescale
set wr_vecnames
let temps = vector(8)
let vbgs = vector(8)
let idds = vector(8)
let k = 0
foreach t -40 -20 0 25 50 75 100 125
  option temp=$t
  tran 100n 35u
  meas tran tc_vbg avg v(vbg) from=30u to=35u
  meas tran tc_idd avg i(vdd) from=30u to=35u
  let temps[k] = $t
  let vbgs[k] = tc_vbg
  let idds[k] = -tc_idd
  let k = k + 1
  destroy
end
setplot new
let temp = const.temps
let vbg = const.vbgs
let idd = const.idds
setscale temp
wrdata tc.dat vbg idd
.endc
