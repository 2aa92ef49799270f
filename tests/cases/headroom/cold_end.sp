cold_end headroom case
* The bench deck's form (benches/string4_headroom.sp) around the cold-end case of cold_end.spice.

vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
xdut vdd 0 iovdd 0 cold_end

.control
op
.endc

.end
