* run at tt, 1.2 V, 25 C
.option seed=1
.param vdd=1.2
