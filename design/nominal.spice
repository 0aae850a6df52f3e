* Brukaz typical figures at 3.3 V and 27 C, from the op bench at the tt corner on the extracted core
.param vbg_nominal=1.19931 idd_nominal=39.3u
