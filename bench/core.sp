Brukaz core alone: output voltage at which the two collector currents balance
.include ../design/nominal.spice

* OUTPUT SWEPT
* VBG is swept through 100 Ohm, and the balance is read on the pin itself.
vout vs 0 dc 1.2
rout vs vbg 100

* COLLECTORS HELD
* 1.25 V through 1 kOhm each, so the collectors sit where the cascodes put them.
vc1 vc1s 0 dc 1.25
vc2 vc2s 0 dc 1.25
rc1 vc1s c1 1k
rc2 vc2s c2 1k

* SENSE RESISTORS HELD
* D1, D2, T1 and T2 are held at 2.1 V, so RC1 and RC2 carry nothing and no
* node rests on the resistors' body junction alone.
vtop tops 0 dc 2.1
rd1 tops d1 10k
rd2 tops d2 10k
rt1 tops t1 10k
rt2 tops t2 10k

xdut d1 d2 t1 t2 c1 c2 vbg 0 brukaz_core

* the nominal as a node, for the control block
vnominal nominal 0 dc {vbg_nominal}
rnominal nominal 0 1meg

.control
dc vout 1.15 1.25 1m
let imbalance = i(vc1) - i(vc2)
let ic1 = -i(vc1)
meas dc vbg_balance find v(vbg) when imbalance=0
meas dc ic1_balance find ic1 when imbalance=0
if vbg_balance < 0.5
  echo "core: no balance found"
  quit 1
end
let vbg_error_mv = (vbg_balance - v(nominal)[0]) * 1000
let ic1_ua = ic1_balance * 1e6
print vbg_error_mv
print ic1_ua
.endc
.end
