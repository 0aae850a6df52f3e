# Test case: the configuration of the brukaz macro, as in signoff/

kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["brukaz"]
layout = "build/gds/{cell}.gds"
schematic = "design/{cell}.spice"
lef = ["build/lef/brukaz.lef"]

# Magic's netlist with the capacitors under 1 fF dropped (layout/parasitics.py,
# make gds), as for the core: the full one holds ngspice's step to femtoseconds.
# make gds extracts with netlist set empty, before the trimmed file exists.
[vars]
netlist = "build/extracted/brukaz.trimmed.spice"

[[cell]]
name = "brukaz"
extracted = "$netlist"

[spice]
options = "method=gear reltol=1e-4"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[bench]]
name = "op"
deck = "bench/op.sp"
post = "python3 tools/figures.py op --final 85u:90u"

# WHOLE MACRO
[[spec]]
name = "macro_vbg"
figure = "op.vbg_error_mv"
min = -20
max = 20
unit = "mV"
cell = "brukaz"
at = {vdd = [3.0, 3.6], temp = [-40, 125]}
reason = "the project's own row on the macro. VBG must stay within 20 mV of the typical nominal with the top-level wiring, the supply rings and every leaf extracted together, at both supplies and both temperature ends"
about = "VBG error from the typical nominal on the whole extracted macro, 3.0 and 3.6 V at -40 and 125 C (X)"
