* cold
.temp -40
.param vdd=1.2
