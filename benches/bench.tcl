# Command benches run by signoff
#   tclsh benches/bench.tcl KIND CELL    (KIND: dc, tlp, headroom or edge)

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {files netlist spice wiring corners headroom} {
    source [file join $root src $file.tcl]
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "quellgen bench: $name is not set, so this is not a signoff run"
    }
    return $::env($name)
}

# Run the cell's dc deck with one wiring section in folder/dc. A string's substrate terminals are
# broken out through one ammeter, in a copy of the netlist in folder.
proc dc_run {deck header netlist cell folder wiring link} {
    if {$link} {
        set lines [list $wiring ".include $header" ".include $netlist"]
        set figures {leak_na vclamp_v}
    } else {
        set tapped [file join $folder cells.substrate.spice]
        qg::spice::tap_substrate $netlist $cell $tapped
        set lines [list $wiring ".include $header" ".include $tapped" \
            ".control" "let substrate = i(v.xleak.vqg_substrate) * 1e9" \
            {echo "sub_na = $&substrate"} ".endc"]
        set figures {leak_na vclamp_v sub_na}
    }
    return [qg::spice::run [file join $folder dc] [qg::spice::compose $deck $lines] $figures]
}

# Run the cell's tlp deck with one wiring section in folder/tlp, with its pulse margin and heating
proc tlp_run {deck header netlist cell folder wiring} {
    set run [qg::headroom::pulse $deck $header $netlist $cell [file join $folder tlp] [list $wiring] {vpeak_v} \
        [qg::headroom::wire_ends $deck]]
    set result [dict get $run figures]
    dict set result pulse_margin_v [format %.6g [dict get $run pulse_margin_v]]
    dict set result rise_k [format %.6g [dict get $run rise_k]]
    return $result
}

try {
    if {[llength $argv] != 2} {
        error "quellgen bench: usage: tclsh benches/bench.tcl dc|tlp|headroom|edge CELL"
    }
    lassign $argv kind cell
    if {$kind ni {dc tlp headroom edge}} {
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

    # The edge bench reads only the libraries fed at one edge, both found before any run.
    set sections {}
    if {$kind eq "edge"} {
        foreach feed $qg::wiring::feeds {
            dict set sections $feed [qg::wiring::section [file join $root build wiring $cell.$feed.lib] $corner]
        }
    } else {
        set wiring [qg::wiring::section [file join $root build wiring $cell.lib] $corner]
    }

    # The ground link has no substrate row. Its headroom is judged at both ends of the ground offset,
    # the voff of its leakage rows, which signoff passes only to the dc bench.
    set link [expr {$cell eq "qg_vsslink"}]
    set offsets {}
    if {$link} {
        set offsets [qg::corners::offsets [file join $root signoff quellgen.limits.toml] ${stem}_dc.leak_na]
    }

    switch -- $kind {
        dc {
            set result [dc_run $deck $header $netlist $cell $folder $wiring $link]
        }
        tlp {
            set result [tlp_run $deck $header $netlist $cell $folder $wiring]
        }
        edge {
            # run the cell's own tlp and dc decks once for each feed
            set measured {}
            foreach feed $qg::wiring::feeds {
                set place [file join $folder edge_$feed]
                file mkdir $place
                set figures [tlp_run [file join $root benches ${stem}_tlp.sp] $header $netlist $cell $place \
                    [dict get $sections $feed]]
                set clamp [dc_run [file join $root benches ${stem}_dc.sp] $header $netlist $cell $place \
                    [dict get $sections $feed] $link]
                dict set figures vclamp_v [dict get $clamp vclamp_v]
                dict set measured $feed $figures
            }
            set result [qg::wiring::worse_feed $measured]
        }
        headroom {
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
