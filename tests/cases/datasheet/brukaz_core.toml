kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "core_balance"
figure = "core.vbg_error_mv"
min = -20
max = 20
unit = "mV"
cell = "brukaz_core"
about = "output voltage at which the collector currents balance, core alone (X)"
