# Reverse diode count probe
#   tclsh tests/cases/review/reverse_count.tcl    (make review runs it)

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach file {files spice corners} {
    source [file join $root src $file.tcl]
}
set folder [file join $root build review reverse_count]
file mkdir $folder

# n npn13G2 of Nx = 10 with base and emitter on vss, 0.3 ohm of wiring, the tlp bench's pulse into vss
proc deck {count header} {
    set lines [list "reverse diode count probe, $count devices" ".include $header" ".option method=gear"]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "xq$index vdd 0 0 0 npn13G2 Nx=10"
    }
    lappend lines "ipulse 0 pad pulse(0 -1.33 1n 2n 2n 98n 400n)" "rnorton pad 0 1k" "rwire pad vdd 0.3" \
        ".control" "tran 0.1n 130n" "meas tran low min v(pad)" "let peak = -low" {echo "vpeak_v = $&peak"} \
        "let hottest = v(xq1.t)" "meas tran rise max hottest" {echo "rise_k = $&rise"} ".endc" ".end"
    return [join $lines \n]\n
}

# run each count at each corner, and report an abort as such
foreach corner [qg::corners::read [file join $root signoff quellgen.limits.toml]] {
    set name [dict get $corner name]
    set header [file join $folder $name.spice]
    qg::write_file [qg::corners::header $corner] $header
    foreach count {8 9 10} {
        if {[catch {qg::spice::run [file join $folder ${name}_$count] [deck $count $header] {vpeak_v rise_k}} result]} {
            puts "reverse_count: $name, $count devices: aborted ([lindex [split $result |] 0])"
        } else {
            puts [format "reverse_count: %s, %d devices: vpeak %.3f V, hottest device %.0f K above ambient" \
                $name $count [dict get $result vpeak_v] [dict get $result rise_k]]
        }
    }
}
