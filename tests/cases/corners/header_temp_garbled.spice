* typ_25
.temp 25C
.param vdd=1.2
