divider test deck
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 1k

.control
op
let half = v(mid)
echo "half_v = $&half"
.endc

.end
