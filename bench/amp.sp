Brukaz amplifier DC gain and systematic offset at the loop's operating point
.include ../design/brukaz_amp.spice
.param vdd=3.3

* SUPPLY
vdd vdd 0 {vdd}
btemp celsius 0 v = temper

* BRANCH CURRENT
* VT ln 8 across a copy of R2 (13 rppd units) gives the branch current as the
* core sets it, so it follows the resistor's corner and temperature. Two
* current-controlled sinks copy it into the P2 and P1 replicas.
bdvbe dvbe 0 v = 8.617333e-5 * (temper + 273.15) * ln(8)
vbranch dvbe r2 0
xru1 r2 u1 0 rppd w=2u l=6.2u
xru2 u1 u2 0 rppd w=2u l=6.2u
xru3 u2 u3 0 rppd w=2u l=6.2u
xru4 u3 u4 0 rppd w=2u l=6.2u
xru5 u4 u5 0 rppd w=2u l=6.2u
xru6 u5 u6 0 rppd w=2u l=6.2u
xru7 u6 u7 0 rppd w=2u l=6.2u
xru8 u7 u8 0 rppd w=2u l=6.2u
xru9 u8 u9 0 rppd w=2u l=6.2u
xru10 u9 u10 0 rppd w=2u l=6.2u
xru11 u10 u11 0 rppd w=2u l=6.2u
xru12 u11 u12 0 rppd w=2u l=6.2u
xru13 u12 0 0 rppd w=2u l=6.2u
fp2 vbp 0 vbranch 1
fp1 cm 0 vbranch 1

* TAIL BIAS
* A diode copy of P2 gives the tail its gate voltage, as D2 does.
xmp2 vbp vbp vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* INPUTS
* A diode copy of P1 above a copy of RC (36 units) puts both inputs where T1
* and T2 sit in the reference. The sweep source adds INP - INN on top of that.
xmp1 d1 d1 vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrc1 d1 c1 0 rppd w=2u l=6.2u
xrc2 c1 c2 0 rppd w=2u l=6.2u
xrc3 c2 c3 0 rppd w=2u l=6.2u
xrc4 c3 c4 0 rppd w=2u l=6.2u
xrc5 c4 c5 0 rppd w=2u l=6.2u
xrc6 c5 c6 0 rppd w=2u l=6.2u
xrc7 c6 c7 0 rppd w=2u l=6.2u
xrc8 c7 c8 0 rppd w=2u l=6.2u
xrc9 c8 c9 0 rppd w=2u l=6.2u
xrc10 c9 c10 0 rppd w=2u l=6.2u
xrc11 c10 c11 0 rppd w=2u l=6.2u
xrc12 c11 c12 0 rppd w=2u l=6.2u
xrc13 c12 c13 0 rppd w=2u l=6.2u
xrc14 c13 c14 0 rppd w=2u l=6.2u
xrc15 c14 c15 0 rppd w=2u l=6.2u
xrc16 c15 c16 0 rppd w=2u l=6.2u
xrc17 c16 c17 0 rppd w=2u l=6.2u
xrc18 c17 c18 0 rppd w=2u l=6.2u
xrc19 c18 c19 0 rppd w=2u l=6.2u
xrc20 c19 c20 0 rppd w=2u l=6.2u
xrc21 c20 c21 0 rppd w=2u l=6.2u
xrc22 c21 c22 0 rppd w=2u l=6.2u
xrc23 c22 c23 0 rppd w=2u l=6.2u
xrc24 c23 c24 0 rppd w=2u l=6.2u
xrc25 c24 c25 0 rppd w=2u l=6.2u
xrc26 c25 c26 0 rppd w=2u l=6.2u
xrc27 c26 c27 0 rppd w=2u l=6.2u
xrc28 c27 c28 0 rppd w=2u l=6.2u
xrc29 c28 c29 0 rppd w=2u l=6.2u
xrc30 c29 c30 0 rppd w=2u l=6.2u
xrc31 c30 c31 0 rppd w=2u l=6.2u
xrc32 c31 c32 0 rppd w=2u l=6.2u
xrc33 c32 c33 0 rppd w=2u l=6.2u
xrc34 c33 c34 0 rppd w=2u l=6.2u
xrc35 c34 c35 0 rppd w=2u l=6.2u
xrc36 c35 cm 0 rppd w=2u l=6.2u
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
