unknown cell test deck
xdut top 0 nokit_cell
v1 top 0 1.2

.control
op
echo "half_v = 0.6"
.endc

.end
