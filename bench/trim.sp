Brukaz trim steps over the signed codes -31 to +31
.include ../design/brukaz.spice
.param vdd=3.3 cload=10p

vdd vdd 0 pwl(0 0 10u {vdd})
ren vdd en 1k
.include trim_sweep.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
vip iptat ipl 0
rip ipl 0 100k

* The first three slots hold codes 0, +31 and -31, so the short runs at -40
* and 125 C give the full-scale shifts at both ends of the range.
.control
set wr_singlescale
set wr_vecnames
let slots = vector(trim_slots)
let vbgs = vector(trim_slots)
let iptats = vector(trim_slots)
let ends_temp = vector(2)
let ends_zero = vector(2)
let ends_up = vector(2)
let ends_down = vector(2)
let end = 0
let first_end = trim_start + trim_first_slots * trim_first_slot
let tstop = first_end + (trim_slots - trim_first_slots) * trim_slot
tran 100n $&tstop
* meas keeps 7 digits, so it averages the deviation from 1.2 V
let vbg_dev = v(vbg) - 1.2
let k = 0
while k < trim_slots
  let stop = first_end + (k + 1 - trim_first_slots) * trim_slot
  if k < trim_first_slots
    let stop = trim_start + (k + 1) * trim_first_slot
  end
  let start = stop - trim_window
  meas tran trim_dev avg vbg_dev from=$&start to=$&stop
  meas tran trim_ip avg i(vip) from=$&start to=$&stop
  let slots[k] = k
  let vbgs[k] = 1.2 + trim_dev
  let iptats[k] = trim_ip
  let k = k + 1
end
setplot new
let slot = const.slots
let vbg = const.vbgs
let iptat = const.iptats
setscale slot
wrdata trim.dat vbg iptat

setplot const
let tstop = trim_start + 3 * trim_first_slot
foreach t -40 125
  option temp=$t
  tran 100n $&tstop
  let vbg_dev = v(vbg) - 1.2
  let stop = trim_start + trim_first_slot
  let start = stop - trim_window
  meas tran end_zero avg vbg_dev from=$&start to=$&stop
  let stop = stop + trim_first_slot
  let start = stop - trim_window
  meas tran end_up avg vbg_dev from=$&start to=$&stop
  let stop = stop + trim_first_slot
  let start = stop - trim_window
  meas tran end_down avg vbg_dev from=$&start to=$&stop
  let ends_temp[end] = $t
  let ends_zero[end] = 1.2 + end_zero
  let ends_up[end] = 1.2 + end_up
  let ends_down[end] = 1.2 + end_down
  let end = end + 1
  destroy
end
setplot new
let temp = const.ends_temp
let vbg_zero = const.ends_zero
let vbg_up = const.ends_up
let vbg_down = const.ends_down
setscale temp
wrdata trim_ends.dat vbg_zero vbg_up vbg_down
.endc
