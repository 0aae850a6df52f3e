Brukaz amplifier DC gain and systematic offset at the loop's operating point
.include ../design/brukaz_amp.spice
.param vdd=3.3

* SUPPLY AND TAIL BIAS
* A copy of P2 as a diode carries the branch current, 5 uA at 27 C scaled with
* absolute temperature, and gives the tail its gate voltage as D2 does.
vdd vdd 0 {vdd}
xmp2 vbp vbp vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
bbias vbp 0 i = 5u * (temper + 273.15) / 300.15
btemp celsius 0 v = temper

* INPUTS
* Both inputs sit at VDD - 1.24 V, as T1 and T2 do in the reference. The sweep
* source adds INP - INN on top of that.
vcm vdd cm dc 1.24
vdiff inpx cm dc 0
rinp inpx inp 10k
rinn cm inn 10k

xamp vdd 0 inp inn out vbp brukaz_amp

* OUTPUT TARGET
* A copy of the follower MO with its source on 1.2 V and 11 uA through it.
* The E source holds its drain at VDD and passes the current in from the gate
* node, so the gate settles as in a diode, at the voltage where the loop holds OUT.
vvbg vs 0 1.2
imo vdd gate 11u
emo drain gate vdd gate 1
xmo drain gate vs 0 sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.nodeset v(out)=2.15 v(gate)=2.15

* The corner's own supply and temperature come first (amp_0.dat), then 3.0
* and 3.6 V at each of the three temperatures.
.control
set wr_singlescale
set wr_vecnames
let corner_vdd = @vdd[dc]
op
let temp_op = v(celsius)
setplot const
let corner_temp = op1.temp_op
destroy op1
let k = 0
foreach t $&corner_temp -40 125
  option temp=$t
  foreach v $&corner_vdd 3.0 3.6
    alter vdd dc=$v
    dc vdiff -10m 10m 10u
    let out = v(out)
    let target = v(gate)
    let mo_current = i(vvbg)
    let supply = v(vdd)
    let temp = v(celsius)
    wrdata amp_{$&k}.dat out target mo_current supply temp
    let k = k + 1
    destroy
  end
end
.endc
