Brukaz trim procedure at 27 C and 3.3 V, then the trimmed part over temperature and supply
.include ../design/brukaz.spice
.include ../design/nominal.spice
.param vdd=3.3 cload=10p
.csparam nominal={vbg_nominal}

* SLOTS
* Every run ramps the supply in 10 us and holds up to five slots of 12 us,
* each with its own code and supply. Slot 1 ends at 37 us, so it also covers
* the start-up. The last 3 us of a slot are averaged.
* The supply moves in 0.5 us at a slot edge and the trim pins in 0.1 us, as
* the trim bench drives them. With 0.5 us pin edges both sign switches stood
* off for about 0.2 us while a bit switch still drew TSUM down, and 6 of 60
* samples at tt stopped on a time step during a change by one code.
.param code1=0 code2=0 code3=0 code4=0 code5=0
.param supply1=3.3 supply2=3.3 supply3=3.3 supply4=3.3 supply5=3.3
.csparam slot_start=25e-6 slot_length=12e-6 slot_window=3e-6 full_scale=31
.func bit(code, k) = floor(abs(code) / pow(2, k)) - 2 * floor(abs(code) / pow(2, k + 1))
.func negative(code) = code < 0 ? 1 : 0

vdd vdd 0 pwl(0 0 10u {supply1} 37u {supply1} 37.5u {supply2} 49u {supply2} 49.5u {supply3}
+ 61u {supply3} 61.5u {supply4} 73u {supply4} 73.5u {supply5})
ren vdd en 1k
vtrim5 trimx5 0 pwl(0 0 10u {supply1 * negative(code1)} 37u {supply1 * negative(code1)}
+ 37.1u {supply2 * negative(code2)} 49u {supply2 * negative(code2)} 49.1u {supply3 * negative(code3)}
+ 61u {supply3 * negative(code3)} 61.1u {supply4 * negative(code4)} 73u {supply4 * negative(code4)}
+ 73.1u {supply5 * negative(code5)})
vtrim4 trimx4 0 pwl(0 0 10u {supply1 * bit(code1, 4)} 37u {supply1 * bit(code1, 4)}
+ 37.1u {supply2 * bit(code2, 4)} 49u {supply2 * bit(code2, 4)} 49.1u {supply3 * bit(code3, 4)}
+ 61u {supply3 * bit(code3, 4)} 61.1u {supply4 * bit(code4, 4)} 73u {supply4 * bit(code4, 4)}
+ 73.1u {supply5 * bit(code5, 4)})
vtrim3 trimx3 0 pwl(0 0 10u {supply1 * bit(code1, 3)} 37u {supply1 * bit(code1, 3)}
+ 37.1u {supply2 * bit(code2, 3)} 49u {supply2 * bit(code2, 3)} 49.1u {supply3 * bit(code3, 3)}
+ 61u {supply3 * bit(code3, 3)} 61.1u {supply4 * bit(code4, 3)} 73u {supply4 * bit(code4, 3)}
+ 73.1u {supply5 * bit(code5, 3)})
vtrim2 trimx2 0 pwl(0 0 10u {supply1 * bit(code1, 2)} 37u {supply1 * bit(code1, 2)}
+ 37.1u {supply2 * bit(code2, 2)} 49u {supply2 * bit(code2, 2)} 49.1u {supply3 * bit(code3, 2)}
+ 61u {supply3 * bit(code3, 2)} 61.1u {supply4 * bit(code4, 2)} 73u {supply4 * bit(code4, 2)}
+ 73.1u {supply5 * bit(code5, 2)})
vtrim1 trimx1 0 pwl(0 0 10u {supply1 * bit(code1, 1)} 37u {supply1 * bit(code1, 1)}
+ 37.1u {supply2 * bit(code2, 1)} 49u {supply2 * bit(code2, 1)} 49.1u {supply3 * bit(code3, 1)}
+ 61u {supply3 * bit(code3, 1)} 61.1u {supply4 * bit(code4, 1)} 73u {supply4 * bit(code4, 1)}
+ 73.1u {supply5 * bit(code5, 1)})
vtrim0 trimx0 0 pwl(0 0 10u {supply1 * bit(code1, 0)} 37u {supply1 * bit(code1, 0)}
+ 37.1u {supply2 * bit(code2, 0)} 49u {supply2 * bit(code2, 0)} 49.1u {supply3 * bit(code3, 0)}
+ 61u {supply3 * bit(code3, 0)} 61.1u {supply4 * bit(code4, 0)} 73u {supply4 * bit(code4, 0)}
+ 73.1u {supply5 * bit(code5, 0)})
rt5 trimx5 t5 1k
rt4 trimx4 t4 1k
rt3 trimx3 t3 1k
rt2 trimx2 t2 1k
rt1 trimx1 t1 1k
rt0 trimx0 t0 1k

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
rip iptat 0 100k

* One run of the whole reference costs about 0.1 s of CPU a microsecond.
* A sample takes two runs at 27 C when the first code holds: codes 0, +31
* and -31, then the chosen code, its neighbours and 3.0 and 3.6 V. Each move
* to a neighbour adds one run at 27 C. The trimmed part then gets one run at
* each temperature of after_trim, at 3.0 and 3.6 V. One sample at tt with its
* mismatch draw and three temperatures after the trim took 65 s of CPU while
* other runs shared the machine.
.control
set wr_singlescale
set wr_vecnames

* temperatures after the trim, never 27
set after_trim = ( -40 100 125 )
let after_temps = vector(10)
let after_count = 0
foreach celsius $after_trim
  let after_temps[after_count] = $celsius
  let after_count = after_count + 1
end
let after_index = 0
let run_limit = 10 + after_count

* readings: run, temperature, supply, code and VBG of every slot
let count = 0
let runs = vector(100)
let temps = vector(100)
let supplies = vector(100)
let codes = vector(100)
let vbgs = vector(100)
let slot_codes = vector(5)
let slot_supplies = vector(5)
let slot_vbgs = vector(5)
let run_index = 0
let run_temp = 27
let slots = 3
let slot_codes[0] = 0
let slot_codes[1] = full_scale
let slot_codes[2] = -full_scale
let slot_supplies = 3.3 + 0 * slot_supplies
let trimmed = 0
let final = 0
let moves = 0

while run_index < run_limit
  * every slot beyond the used ones repeats the last, and no code passes 31
  let slot = slots
  while slot < 5
    let slot_codes[slot] = slot_codes[slots - 1]
    let slot_supplies[slot] = slot_supplies[slots - 1]
    let slot = slot + 1
  end
  let slot = 0
  while slot < 5
    if slot_codes[slot] > full_scale
      let slot_codes[slot] = full_scale
    end
    if slot_codes[slot] < -full_scale
      let slot_codes[slot] = -full_scale
    end
    let slot = slot + 1
  end
  let value = slot_codes[0]
  alterparam code1 = $&value
  let value = slot_codes[1]
  alterparam code2 = $&value
  let value = slot_codes[2]
  alterparam code3 = $&value
  let value = slot_codes[3]
  alterparam code4 = $&value
  let value = slot_codes[4]
  alterparam code5 = $&value
  let value = slot_supplies[0]
  alterparam supply1 = $&value
  let value = slot_supplies[1]
  alterparam supply2 = $&value
  let value = slot_supplies[2]
  alterparam supply3 = $&value
  let value = slot_supplies[3]
  alterparam supply4 = $&value
  let value = slot_supplies[4]
  alterparam supply5 = $&value
  reset
  option temp = $&run_temp
  let tstop = slot_start + slots * slot_length
  * steps of up to 250 ns inside the slots, for CI's time
  tran 100n $&tstop 0 250n

  * meas keeps 7 digits, so it averages the deviation from 1.2 V
  let vbg_dev = v(vbg) - 1.2
  let slot = 0
  while slot < slots
    let stop = slot_start + (slot + 1) * slot_length
    let start = stop - slot_window
    meas tran slot_dev avg vbg_dev from=$&start to=$&stop
    let slot_vbgs[slot] = 1.2 + slot_dev
    let runs[count] = run_index
    let temps[count] = run_temp
    let supplies[count] = slot_supplies[slot]
    let codes[count] = slot_codes[slot]
    let vbgs[count] = slot_vbgs[slot]
    let count = count + 1
    let slot = slot + 1
  end
  destroy
  let run_index = run_index + 1

  * PROCEDURE
  * 1 to 3: error at code 0, each side's step over 31 codes, the first code
  if trimmed = 0
    let error = slot_vbgs[0] - nominal
    let step = (slot_vbgs[1] - slot_vbgs[0]) / full_scale
    if error > 0
      let step = (slot_vbgs[0] - slot_vbgs[2]) / full_scale
    end
    let final = nint(-error / step)
    if final > full_scale
      let final = full_scale
    end
    if final < -full_scale
      let final = -full_scale
    end
    let trimmed = 1
    let slots = 5
    let slot_codes[0] = final
    let slot_codes[1] = final + 1
    let slot_codes[2] = final - 1
    let slot_codes[3] = final
    let slot_codes[4] = final
    let slot_supplies = 3.3 + 0 * slot_supplies
    let slot_supplies[3] = 3.0
    let slot_supplies[4] = 3.6
    continue
  end

  * 4: move to a neighbour while that lowers the error
  if trimmed = 1
    let best = slot_vbgs[0] - nominal
    let next = final
    let error = slot_vbgs[1] - nominal
    if abs(error) < abs(best)
      let best = error
      let next = slot_codes[1]
    end
    let error = slot_vbgs[2] - nominal
    if abs(error) < abs(best)
      let best = error
      let next = slot_codes[2]
    end
    if next = final
      let trimmed = 2
      let run_temp = after_temps[0]
      let slots = 2
      let slot_codes = final + 0 * slot_codes
      let slot_supplies[0] = 3.0
      let slot_supplies[1] = 3.6
      continue
    end
    let final = next
    let moves = moves + 1
    let slot_codes[0] = final
    let slot_codes[1] = final + 1
    let slot_codes[2] = final - 1
    let slot_codes[3] = final
    let slot_codes[4] = final
    continue
  end

  * after trim: the next temperature of the list
  let after_index = after_index + 1
  if after_index < after_count
    let run_temp = after_temps[after_index]
    continue
  end
  let trimmed = 3
  break
end

if trimmed < 3
  echo trimproc: the procedure did not finish within the run limit
  quit 1
end

let last = count - 1
setplot new
let reading = vector(count)
let run = const.runs[0,$&last]
let temp = const.temps[0,$&last]
let vdd = const.supplies[0,$&last]
let code = const.codes[0,$&last]
let vbg = const.vbgs[0,$&last]
setscale reading
wrdata trimproc.dat run temp vdd code vbg
.endc
