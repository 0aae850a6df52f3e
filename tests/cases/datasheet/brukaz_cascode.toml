kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "collector_voltage"
figure = "cascode.vc_max_v"
max = 1.4
unit = "V"
cell = "brukaz_cascode"
about = "highest collector voltage under the cascodes (X)"
