* Operating-point hints for the AC benches, from the tt op run. The VDD-referred
* nodes follow the corner supply.
.nodeset v(vbg)=1.2 v(xdut.xcore.vb)=1.04 v(xdut.xcore.e)=0.42 v(xdut.xcore.e2)=0.47
.nodeset v(xdut.c1)=1.22 v(xdut.c2)=1.22 v(xdut.vcasc)=2.2 v(xdut.vbn)=0.79 v(xdut.xstart.gs)=0.02
.nodeset v(xdut.d1)={vdd-1.09} v(xdut.d2)={vdd-1.09} v(xdut.t1)={vdd-1.24} v(xdut.t2)={vdd-1.24}
.nodeset v(xdut.xcurv.s)=1.2 v(xdut.xcurv.gr)=2.0 v(xdut.xcurv.f)=0.5 v(xdut.xcurv.cp)=0.5 v(xdut.xcurv.x)=0.035
.nodeset v(xdut.xcurv.gk)=1.25 v(xdut.xcurv.nt)=0.8 v(xdut.xcurv.pd)={vdd-0.9} v(xdut.xcurv.k)={vdd-0.8}
