* room
.temp 25
.param vdd=1.2
