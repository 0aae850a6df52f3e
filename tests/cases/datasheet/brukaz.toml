kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test case"

[library]
cells = ["brukaz_core", "brukaz_cascode", "brukaz_amp", "brukaz_startup", "brukaz_ptat"]

[[cell]]
name = "brukaz_core"
layout = "build/gds/brukaz_core.gds"
extracted = "build/extracted/brukaz_core.trimmed.spice"

[[cell]]
name = "brukaz_cascode"
layout = "build/gds/brukaz_cascode.gds"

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

[[spec]]
name = "vbg_corners"
figure = "op.vbg_error_mv"
min = -20
max = 20
unit = "mV"
about = "VBG error from the typical nominal at each corner (X)"

[[spec]]
name = "accuracy"
figure = "op.vbg_error_mv"
min = -20
max = 20
unit = "mV"
samples = 4
statistic = "3sigma"
at = {vdd = 3.0, temp = -40}
about = "VBG error, mean -3 and +3 sigma of mismatch, untrimmed (X)"

[[spec]]
name = "psrr_100k"
figure = "psrr.psrr_100k_db"
min = 30
unit = "dB"
stretch = true
about = "supply rejection at 100 kHz (X, stretch)"

[[spec]]
name = "trim_lsb"
figure = "trim.step_max_mv"
max = 4
unit = "mV"
at = {vdd = 3.0, temp = [-40, 125]}
about = "largest VBG step between neighbouring trim codes, -31 to +31 (X)"

[[spec]]
name = "trim_step_max"
figure = "trim.step_max_mv"
max = 1.2
unit = "mV"
at = {vdd = 3.3, temp = 27}
about = "largest VBG step between neighbouring trim codes, -31 to +31 (X)"

[[spec]]
name = "trim_reach_up"
figure = "trim.reach_up_mv"
min = 25
unit = "mV"
at = {vdd = 3.3, temp = 27}
about = "VBG shift of code +31 against code 0 (X)"

[[spec]]
name = "trimmed_low"
figure = "trimproc.error_min_mv"
min = -5
unit = "mV"
samples = 3
statistic = "3sigma"
corners = ["tt", "slow", "fast"]
about = "lowest VBG error after trim, mean -3 sigma of mismatch (X)"

[[spec]]
name = "trimmed_high"
figure = "trimproc.error_max_mv"
max = 5
unit = "mV"
samples = 3
statistic = "3sigma"
corners = ["tt", "slow", "fast"]
about = "highest VBG error after trim, mean +3 sigma of mismatch (X)"

[[spec]]
name = "trimmed_high_stretch"
figure = "trimproc.error_max_mv"
max = 2
unit = "mV"
samples = 3
statistic = "3sigma"
corners = ["tt", "slow", "fast"]
stretch = true
about = "highest VBG error after trim, mean +3 sigma of mismatch (X, stretch)"

[[spec]]
name = "idd_disabled"
figure = "disabled.idd_disabled_ua"
max = 1
unit = "uA"
about = "supply current with EN low (S)"

[[spec]]
name = "model_agreement"
figure = "model.model_error_mv"
max = 2
unit = "mV"
corners = ["tt"]
about = "largest difference between the model's VBG(T) and the transistors' (M)"

[[bench]]
name = "disabled"
deck = "bench/disabled.sp"
post = "python3 tools/figures.py disabled --final 35u:40u --window 140u:240u"
