Brukaz PTAT block alone: IPTAT against the current forced through P2, into 2.5 V
.param iforced=5u

* SUPPLY
vdd vdd 0 {vdd}

* MIRROR MASTERS
* 5 uA pulled from D1 and from D2, so P1 and P2 set their own gate voltages.
id1 d1 0 {iforced}
id2 d2 0 {iforced}

* IPTAT OUTPUT
vip iptat ipin 0
vpin ipin 0 dc 2.5

* SENSE NODES
* T1 and T2 stand where RC1 and RC2 hold them in the reference.
vtop tops 0 {vdd - 1.24}
rt1 tops t1 100k
rt2 tops t2 100k

* CASCODE BIAS
* The copy's 1 uA sets VCASC near 1 V across 1 MOhm.
rcasc vcasc 0 1meg

* OUTPUT FOLLOWER
* OUT is held at 2.15 V, which puts VBG near 1.2 V and 11 uA through MO.
vout outs 0 dc 2.15
rout outs out 10k
rbg vbg 0 110k
cbg vbg 0 10p

xdut vdd 0 d1 d2 t1 t2 vbn vcasc out vbg iptat 0 0 0 0 0 0 brukaz_ptat

.control
op

* FIGURES
* A dead or shorted mirror must give no figures, so the run stops unless
* D2 stands 0.5 to 1.3 V below the supply.
let d2_drop_v = v(vdd) - v(d2)
if d2_drop_v < 0.5 | d2_drop_v > 1.3
  echo "ptat_block: D2 stands $&d2_drop_v V below VDD"
  quit 1
end
let iptat_ua = 1e6 * i(vip)
let iptat_error_pct = 100 * (i(vip) / 5e-6 - 1)
let d1_drop_v = v(vdd) - v(d1)
let vbn_v = v(vbn)
let vcasc_v = v(vcasc)
let vbg_v = v(vbg)
print iptat_error_pct iptat_ua d2_drop_v d1_drop_v vbn_v vcasc_v vbg_v
.endc
.end
