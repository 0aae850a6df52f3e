* Brukaz typical figures at 3.3 V and 27 C, from the op bench at the tt corner with every leaf extracted
.param vbg_nominal=1.20249 idd_nominal=42.0u
