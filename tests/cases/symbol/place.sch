v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {brukaz.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} 0 -100 3 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 100 1 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -90 -60 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -90 -40 0 0 {name=p4 lab=TRIM5}
C {devices/ipin.sym} -90 -20 0 0 {name=p5 lab=TRIM4}
C {devices/ipin.sym} -90 0 0 0 {name=p6 lab=TRIM3}
C {devices/ipin.sym} -90 20 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} -90 40 0 0 {name=p8 lab=TRIM1}
C {devices/ipin.sym} -90 60 0 0 {name=p9 lab=TRIM0}
C {devices/opin.sym} 90 -20 0 0 {name=p10 lab=VBG}
C {devices/opin.sym} 90 20 0 0 {name=p11 lab=IPTAT}
