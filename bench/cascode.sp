Brukaz collector cascodes alone, with VBG at the typical nominal and 5 uA a branch
.include ../design/nominal.spice
.param ibranch=5u ifollower=1u

* SUPPLY AND BIAS
* The drains stand near VDD - 1.1 V, where the load diodes and RC hold them,
* fed through 20 kOhm so that each branch current shows as a 0.1 V drop.
vdd vdd 0 {vdd}
vbg vbgs 0 {vbg_nominal}
rbg vbgs vbg 1k
vtop top 0 {vdd - 1.0}
rt1 top t1 20k
rt2 top t2 20k
ipf vdd vcasc {ifollower}
ic1 c1 0 {ibranch}
ic2 c2 0 {ibranch}

xdut t1 t2 c1 c2 vbg vcasc 0 brukaz_cascode

.control
op

* FIGURES
let branch1_ua = 1e6 * (v(top) - v(t1)) / 20k
let branch2_ua = 1e6 * (v(top) - v(t2)) / 20k
let vcasc_v = v(vcasc)
let vgs_follower_v = v(vcasc) - v(vbg)
let vgs1_v = v(vcasc) - v(c1)
let vgs2_v = v(vcasc) - v(c2)
let vc1_v = v(c1)
let vc2_v = v(c2)
let vc_max_v = vecmax(v(c1))
if v(c2) > v(c1)
  let vc_max_v = vecmax(v(c2))
end
let vds_min_v = vecmin(v(t1) - v(c1))
if v(t2) - v(c2) < vds_min_v
  let vds_min_v = vecmin(v(t2) - v(c2))
end

* The run ends without figures unless both branches carry 5 uA within 10%
* and VCASC stands above VBG, so a dead cascode can never pass.
if abs(branch1_ua - 5) > 0.5 | abs(branch2_ua - 5) > 0.5 | vgs_follower_v < 0.1
  echo "cascode: operating point out of range, branches $&branch1_ua $&branch2_ua uA, VCASC - VBG $&vgs_follower_v V"
  quit 1
end
print vc_max_v vc1_v vc2_v vcasc_v vgs_follower_v vgs1_v vgs2_v vds_min_v branch1_ua branch2_ua
.endc
.end
