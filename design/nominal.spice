* Brukaz typical figures at 3.3 V and 27 C, from the op bench at the tt corner with every leaf extracted but the curvature leaf, which is its schematic
.param vbg_nominal=1.20246 idd_nominal=42.0u
