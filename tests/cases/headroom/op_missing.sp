op_missing headroom case
* The cold-end deck without its operating point: no node voltage is printed.

vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
xdut vdd 0 iovdd 0 cold_end

.end
