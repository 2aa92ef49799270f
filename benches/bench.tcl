# Command benches run by signoff
#   tclsh benches/bench.tcl KIND CELL    (KIND: dc, tlp or headroom)

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {files netlist spice wiring} {
    source [file join $root src $file.tcl]
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "quellgen bench: $name is not set, so this is not a signoff run"
    }
    return $::env($name)
}

try {
    if {[llength $argv] != 2} {
        error "quellgen bench: usage: tclsh benches/bench.tcl dc|tlp|headroom CELL"
    }
    lassign $argv kind cell
    if {$kind ni {dc tlp headroom}} {
        error "quellgen bench: no bench kind $kind"
    }
    set stem [regsub {^qg_} $cell {}]
    set deck [file join $root benches ${stem}_$kind.sp]
    set folder [environment SIGNOFF_DIR]
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set corner [environment SIGNOFF_RES]
    set wiring [qg::wiring::section [file join $root build wiring $cell.lib] $corner]

    switch -- $kind {
        dc {
            # break the substrate terminals out through one ammeter
            set tapped [file join $folder cells.substrate.spice]
            qg::spice::tap_substrate $netlist $cell $tapped
            set lines [list $wiring ".include $header" ".include $tapped" \
                ".control" "let substrate = i(v.xleak.vqg_substrate) * 1e9" \
                {echo "sub_na = $&substrate"} ".endc"]
            set result [qg::spice::run [file join $folder dc] [qg::spice::compose $deck $lines] {leak_na vclamp_v sub_na}]
        }
        tlp {
            set lines [list $wiring ".include $header" ".include $netlist"]
            set result [qg::spice::run [file join $folder tlp] [qg::spice::compose $deck $lines] {vpeak_v}]
        }
        headroom {
            source [file join $root src headroom.tcl]
            set result [qg::headroom::bench $deck $header $netlist $cell [file join $folder headroom] [environment SIGNOFF_TEMP]]
        }
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
} on error {message} {
    puts stderr $message
    exit 1
}
