Brukaz loop gain by Tian's method, broken between the amplifier and the output gate
.include ../design/brukaz.spice
.include nodeset.spice
.param vdd=3.3 cload=10p

* LOOP UNDER TEST
* The blocks are wired as in the top level, except that the enable switch
* (LX) reaches the output gate (LY) through the probe. Every path from the
* amplifier to MO passes that gate.
.subckt brukaz_loop VDD VSS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBG IPTAT LX LY
xcore D1 D2 T1 T2 C1 C2 VBG VSS brukaz_core
xcasc T1 T2 C1 C2 VBG VCASC VSS brukaz_cascode
xamp VDD VSS T1 T2 OUT D2 brukaz_amp
xstart VDD VSS EN D1 D2 OUT LX VBN VCASC brukaz_startup
xptat VDD VSS D1 D2 T1 T2 VBN VCASC LY VBG IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 brukaz_ptat
xcurv VDD VSS EN D2 VBG T2 C1 brukaz_curv
.ends brukaz_loop

vdd vdd 0 {vdd}
ren vdd en 1k
.include trim_code0.spice

xdut vdd 0 en t5 t4 t3 t2 t1 t0 vbg iptat lx ly brukaz_loop
vprobe lx ly dc 0 ac 1
iprobe 0 lx dc 0 ac 0
cl vbg 0 {cload}
rip iptat 0 100k
.nodeset v(lx)=2.2 v(ly)=2.2

* Under KLU the operating point at slow and at fast failed every fallback;
* 1 TOhm from each node to ground (rshunt) lets the transient fallback
* finish. It draws at most 3.6 pA from any node.
.options rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
let op_vbg = vector(1)
let op_idd = vector(1)
op
let op_vbg[0] = v(vbg)
let op_idd[0] = -i(vdd)
setplot new
let index = vector(1)
let vbg = const.op_vbg
let idd = const.op_idd
setscale index
wrdata op_loop.dat vbg idd

* 10 pF pair
ac dec 20 10 100meg
let vx = v(lx)
let ix = i(vprobe)
wrdata loop_v.dat vx ix
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 100meg
let vx = v(lx)
let ix = i(vprobe)
wrdata loop_i.dat vx ix

* 1 pF pair
alterparam cload = 1p
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 100meg
let vx = v(lx)
let ix = i(vprobe)
wrdata loop_v_1p.dat vx ix
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 100meg
let vx = v(lx)
let ix = i(vprobe)
wrdata loop_i_1p.dat vx ix
.endc
