.subckt brukaz
.ends brukaz
