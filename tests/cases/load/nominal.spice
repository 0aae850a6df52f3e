* Nominal figures for the load post tests
.param vbg_nominal=1.2005 idd_nominal=39u
