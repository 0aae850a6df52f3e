v {xschem version=3.4.7 file_version=1.2
* Deliberate test input for tests/test_symbol.py. It is a copy of design/brukaz.sym
* with the pin numbers of VBG and IPTAT swapped, so its pin order is wrong.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* brukaz hard macro, netlist in design/brukaz.spice"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -92.5 -62.5 -87.5 -57.5 {name=EN dir=in sim_pinnumber=3}
B 5 -92.5 -42.5 -87.5 -37.5 {name=TRIM5 dir=in sim_pinnumber=4}
B 5 -92.5 -22.5 -87.5 -17.5 {name=TRIM4 dir=in sim_pinnumber=5}
B 5 -92.5 -2.5 -87.5 2.5 {name=TRIM3 dir=in sim_pinnumber=6}
B 5 -92.5 17.5 -87.5 22.5 {name=TRIM2 dir=in sim_pinnumber=7}
B 5 -92.5 37.5 -87.5 42.5 {name=TRIM1 dir=in sim_pinnumber=8}
B 5 -92.5 57.5 -87.5 62.5 {name=TRIM0 dir=in sim_pinnumber=9}
B 5 87.5 -22.5 92.5 -17.5 {name=VBG dir=out sim_pinnumber=11}
B 5 87.5 17.5 92.5 22.5 {name=IPTAT dir=out sim_pinnumber=10}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {EN} -65 -66 0 0 0.2 0.2 {}
T {TRIM5} -65 -46 0 0 0.2 0.2 {}
T {TRIM4} -65 -26 0 0 0.2 0.2 {}
T {TRIM3} -65 -6 0 0 0.2 0.2 {}
T {TRIM2} -65 14 0 0 0.2 0.2 {}
T {TRIM1} -65 34 0 0 0.2 0.2 {}
T {TRIM0} -65 54 0 0 0.2 0.2 {}
T {VBG} 65 -26 0 1 0.2 0.2 {}
T {IPTAT} 65 14 0 1 0.2 0.2 {}
T {@symname} 15 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -70 -97 0 0 0.2 0.2 {}
