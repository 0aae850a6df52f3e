Brukaz output noise density on VBG at the corner supply and temperature
.include ../design/brukaz.spice
.include nodeset.spice
.param vdd=3.3 cload=10p

* SUPPLY AND PINS
* The supply's own 10 Ohm is the only impedance ahead of VDD. The sources are
* noiseless, so only the resistor's thermal noise reaches VDD.
vdd vdds 0 dc {vdd} ac 1
rsup vdds vdd 10
ren vdd en 1k
.include trim_code0.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat brukaz
cl vbg 0 {cload}
rip iptat 0 100k

* Under KLU this ngspice stops .noise with "operation not supported", so the
* solver is set here. Under Sparse 1.3 the operating point of the reference
* with its curvature leaf met a singular matrix (NaN from the first
* iteration) and every fallback failed; 1 TOhm from each node to ground
* (rshunt) takes that away, and draws at most 3.6 pA from any node.
.options sparse rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* The core also rests with no current at all. The nodesets steer the solution
* to the working state, and a run that still lands elsewhere stops here.
op
let noise_vbg_v = v(vbg)
let noise_idd_ua = -1e6 * i(vdd)
print noise_vbg_v noise_idd_ua
if abs(noise_vbg_v - 1.2) > 0.05
  echo "noise: VBG at the operating point is not within 50 mV of 1.2 V"
  quit 1
end
destroy all

* SPECTRUM
noise v(vbg) vdd dec 20 0.1 10meg
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density
destroy all

* CONTRIBUTIONS BY BAND
* ngspice integrates every source over the analysis range, so each band is
* its own run. Its total is printed against tools/noise.py's integral.
noise v(vbg) vdd dec 20 0.1 10 1
setplot noise2
let ngspice_rms_0p1_10hz_uv = 1e6 * onoise_total
print ngspice_rms_0p1_10hz_uv
print all > noise_parts_0p1_10hz.txt
destroy all
noise v(vbg) vdd dec 20 10 100k 1
setplot noise2
let ngspice_rms_10hz_100khz_uv = 1e6 * onoise_total
print ngspice_rms_10hz_100khz_uv
print all > noise_parts_10hz_100khz.txt
.endc
.end
