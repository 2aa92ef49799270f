# Command benches run by signoff
#   tclsh benches/bench.tcl KIND CELL    (KIND: dc, tlp or headroom)

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {files netlist spice wiring corners} {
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

    # record the corner as signoff passed it, for tests/corners.test
    set record [list "# corner settings of this run, written by benches/bench.tcl"]
    foreach name {SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_PROCESS SIGNOFF_RES} {
        if {[info exists ::env($name)]} {
            lappend record "$name=$::env($name)"
        }
    }
    file mkdir $folder
    qg::write_file [join $record \n]\n [file join $folder env.txt]

    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set corner [environment SIGNOFF_RES]
    set wiring [qg::wiring::section [file join $root build wiring $cell.lib] $corner]

    # The ground link has no substrate row. Its headroom is judged at both ends of the ground offset,
    # the voff of its leakage rows, which signoff passes only to the dc bench.
    set link [expr {$cell eq "qg_vsslink"}]
    set offsets {}
    if {$link} {
        set offsets [qg::corners::offsets [file join $root signoff quellgen.limits.toml] ${stem}_dc.leak_na]
    }

    switch -- $kind {
        dc {
            if {$link} {
                set lines [list $wiring ".include $header" ".include $netlist"]
                set figures {leak_na vclamp_v}
            } else {
                # break the substrate terminals out through one ammeter
                set tapped [file join $folder cells.substrate.spice]
                qg::spice::tap_substrate $netlist $cell $tapped
                set lines [list $wiring ".include $header" ".include $tapped" \
                    ".control" "let substrate = i(v.xleak.vqg_substrate) * 1e9" \
                    {echo "sub_na = $&substrate"} ".endc"]
                set figures {leak_na vclamp_v sub_na}
            }
            set result [qg::spice::run [file join $folder dc] [qg::spice::compose $deck $lines] $figures]
        }
        tlp {
            source [file join $root src headroom.tcl]
            set run [qg::headroom::pulse $deck $header $netlist $cell [file join $folder tlp] [list $wiring] {vpeak_v} \
                [qg::headroom::wire_ends $deck]]
            set result [dict get $run figures]
            dict set result pulse_margin_v [format %.6g [dict get $run pulse_margin_v]]
            dict set result rise_k [format %.6g [dict get $run rise_k]]
        }
        headroom {
            source [file join $root src headroom.tcl]
            set result [qg::headroom::bench $deck $header $netlist $cell [file join $folder headroom] \
                [environment SIGNOFF_TEMP] $offsets]
        }
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
} on error {message} {
    puts stderr $message
    exit 1
}
