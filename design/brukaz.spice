.include brukaz_core.spice
.include brukaz_cascode.spice
.include brukaz_amp.spice
.include brukaz_startup.spice
.include brukaz_ptat.spice
.include brukaz_curv.spice

.subckt brukaz VDD VSS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBG IPTAT
xcore D1 D2 T1 T2 C1 C2 VBG VSS brukaz_core
xcasc T1 T2 C1 C2 VBG VCASC VSS brukaz_cascode
xamp VDD VSS T1 T2 OUT D2 brukaz_amp
xstart VDD VSS EN D1 D2 OUT GATE VBN VCASC brukaz_startup
xptat VDD VSS D1 D2 T1 T2 VBN VCASC GATE VBG IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 brukaz_ptat
xcurv VDD VSS EN D2 VBG T2 C1 brukaz_curv
.ends brukaz
