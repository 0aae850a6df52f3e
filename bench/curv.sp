Brukaz curvature leaf alone: its net T2 sink against the branch current
.include ../design/nominal.spice
.param vdd=3.3

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* BRANCH CURRENT
* dVBE of one npn13G2 unit against eight at the core's densities, over R2
* of 13 core rppd units, so that the forced current keeps the core's NF(T)
* and its ratio to every rppd in the leaf. vr2 reads the conductance of one
* unit.
vr2 r2 0 1
xr2 r2 0 0 rppd w=2u l=6.2u
bib d2 0 i = (v(qa) - v(qb)) * (-i(vr2)) / 13
iqa 0 qa {5u / 32}
iqb 0 qb {5u / 32}
xqa qa qa 0 0 npn13G2 Nx=1 selft=0
xqb1 qb qb 0 0 npn13G2 Nx=1 selft=0
xqb2 qb qb 0 0 npn13G2 Nx=1 selft=0
xqb3 qb qb 0 0 npn13G2 Nx=1 selft=0
xqb4 qb qb 0 0 npn13G2 Nx=1 selft=0
xqb5 qb qb 0 0 npn13G2 Nx=1 selft=0
xqb6 qb qb 0 0 npn13G2 Nx=1 selft=0
xqb7 qb qb 0 0 npn13G2 Nx=1 selft=0
xqb8 qb qb 0 0 npn13G2 Nx=1 selft=0
xmp2 d2 d2 vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* OUTPUT
vbg vbg 0 {vbg_nominal}

* SENSE NODES
* T2 and C1 stand where the reference holds them.
vtop tops 0 {vdd - 1.24}
vt2 tops t2 0
vc1 c1 0 1.22

xdut vdd 0 en d2 vbg t2 c1 brukaz_curv

* BRANCH FRACTION
* r is the net sink over the branch current, and window its distance from
* 0.068 (ln x - 1 + 1/x), over 15 % of that target at the ends and over
* 0.0003 of the branch at 27 C.
btemp tk 0 v = temper + 273.15

.control
op
let x = v(tk) / 300.15
let branch_ua = 1e6 * (v(qa) - v(qb)) * (-i(vr2)) / 13
let sink_na = 1e9 * i(vt2)
let sink_fraction = i(vt2) / (branch_ua * 1e-6)
let target = 0.068 * (ln(x) - 1 + 1 / x)
let allowance = 0.15 * target
if abs(x - 1) < 0.01
  let allowance = 0.0003
end
let sink_window = (sink_fraction - target) / allowance
let flat_v = v(xdut.s)
let vce_qp_v = v(xdut.cp) - v(xdut.x)
let vce_qf_v = v(xdut.f)
print sink_window sink_fraction target sink_na branch_ua flat_v vce_qp_v vce_qf_v
.endc
.end
