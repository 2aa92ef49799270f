* typ_25
.temp 25
.param vdd=1.2
.temp 125
