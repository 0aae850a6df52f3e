.subckt brukaz VDD VSS EN
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ VBG IPTAT
.ends brukaz

xbandgap VDD VSS EN TRIM5 TRIM4 TRIM3
+ TRIM2 TRIM1 TRIM0 VBG IPTAT brukaz
