* room
.temp 125
.param vdd=1.2
