.include brukaz_core.spice

*.subckt brukaz VDD VSS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBG IPTAT
.subckt brukaz_top VDD VSS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBG IPTAT
xcore D1 D2 T1 T2 C1 C2 VBG VSS brukaz_core
.ends brukaz_top
