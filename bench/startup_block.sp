Brukaz start-up block alone: injector current against the fraction of the branch current in P1
.param ibranch=5u

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ren vdd en 1k

* BRANCH CURRENT
* The branch current is PTAT, 5 uA at 27 C. The node frac carries the fraction
* f of it that the P1 replica sees, and the DC sweep moves it from 0 to 1.
vfrac frac 0 dc 0

* P1 REPLICA
* The sense copy takes its gate from D1, so D1 comes from a P1 diode fed with f of the branch.
xmp1 d1 d1 vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
bp1 d1 0 i = {ibranch} * (temper + 273.15) / 300.15 * v(frac)

* P2 REPLICA
* D2 sits on a P2 diode at the full branch current. The injector's current is
* read in vinj, between the replica and the block's pin.
xmp2 d2s d2s vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
bp2 d2s 0 i = {ibranch} * (temper + 273.15) / 300.15
vinj d2s d2 dc 0

* TAIL BIAS REPLICA
bnb vdd vbn i = {ibranch} * (temper + 273.15) / 300.15
xmnb vbn vbn 0 0 sg13_hv_nmos w=22.5u l=10u ng=5 as=4.95p ad=4.95p ps=29.2u pd=29.2u

* OUTPUT, GATE AND CASCODE NODES
vout outs 0 dc 2.15
rout outs out 10k
rgate gate 0 1meg
vcasc vcascs 0 dc 1.9
rcasc vcascs vcasc 100k

xdut vdd 0 en d1 d2 out gate vbn vcasc brukaz_startup

.control
dc vfrac 0 1 0.005
let inj = i(vinj)

* FIGURES
* A block that never injects must give no figures, so the run stops when the
* injector carries under 0.5 uA with no current in P1.
let inj_on_ua = 1e6 * inj[0]
if inj_on_ua < 0.5
  echo "startup_block: injector carries $&inj_on_ua uA at zero branch current"
  quit 1
end
meas dc inj_max_a max inj from=0.6 to=1
let inj_max_na = 1e9 * inj_max_a
meas dc cross_fraction when inj=100n fall=1
print inj_max_na cross_fraction inj_on_ua
.endc
.end
