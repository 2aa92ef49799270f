.param x=1
v1 a 0 1
.end
