# LLCDS R sweep tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::rsweep_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff quellgen.limits.toml]
    variable scratch [file join [temporaryDirectory] rsweep]
}
file delete -force $rsweep_test::scratch
file mkdir $rsweep_test::scratch
foreach file {rsweep picker} {
    source [file join $rsweep_test::root src $file.tcl]
}

proc ::rsweep_test::progress {message} {
    puts "rsweep: $message"
    flush stdout
}

proc ::rsweep_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# One sweep of a mapping, cached by its name, size, corner and values
proc ::rsweep_test::sweep {mapping devices name values} {
    variable scratch
    variable limits
    variable cache
    set key [list $mapping $devices $name $values]
    if {![info exists cache($key)]} {
        set folder [file join $scratch [join [list $mapping $devices $name [llength $values] [lindex $values 0]] _]]
        set netlist [qg::llcds::netlist $mapping $devices [file join $folder llcds.spice]]
        lassign [qg::rsweep::run $netlist [qg::rsweep::corner $limits $name] $values [file join $folder run] \
            [file join $folder sweep.csv]] rows opened
        set cache($key) [list $rows [file join $folder sweep.csv] $netlist $opened]
    }
    return $cache($key)
}

# The supply current of one plain operating point, with the bias resistance given by .param and no alter
proc ::rsweep_test::single {netlist name value folder} {
    variable root
    variable limits
    file mkdir $folder
    set header [file join $folder header.spice]
    qg::write_file [qg::corners::header [qg::rsweep::corner $limits $name]] $header
    set deck [file join $root benches llcds_rsweep.sp]
    set lines [list ".include [file normalize $header]" ".include [file normalize $netlist]" ".param rbias=$value" \
        ".control" "op" "let qg_leak = -i(vvdd) * 1e9" {echo "leak_na = $&qg_leak"} ".endc"]
    return [dict get [qg::spice::run $folder [qg::spice::compose $deck $lines] {leak_na}] leak_na]
}

# Resistance values

test rsweep-1.1 {the study's range is 1 kOhm to 1 GOhm at 4 points a decade} -body {
    rsweep_test::progress "resistance values"
    set values [qg::rsweep::values]
    list [llength $values] [lindex $values 0] [lindex $values 4] [lindex $values 1] [lindex $values end]
} -result {25 1000 10000 1778.28 1e+09}

test rsweep-1.2 {a range that is not a whole number of steps, or a wrong bound or count, fails} -body {
    lmap arguments {{1e3 5e3 4} {0 1e9 4} {1e9 1e3 4} {1e3 1e9 0} {1e3 1e9 x} {abc 1e9 4}} {
        regexp {cannot sweep|not a whole number|not a count} [rsweep_test::failure {qg::rsweep::values {*}$arguments}]
    }
} -result {1 1 1 1 1 1}

# Corners

test rsweep-2.1 {every sweep corner runs at 1.32 V, and the cold one at leaky_125's models and 25 C} -body {
    lmap name {typ_25 typ_125 leaky_125 leaky_125_25C} {
        set corner [qg::rsweep::corner $rsweep_test::limits $name]
        list [dict get $corner vdd] [dict get $corner temp] [dict get $corner hbt]
    }
} -result {{1.32 25 typ} {1.32 125 typ} {1.32 125 bcs} {1.32 25 bcs}}

test rsweep-2.3 {with its own rail a sweep corner keeps the locked one, 1.2 V at typ_25 and 1.32 V at leaky_125} -body {
    lmap name {typ_25 typ_125 leaky_125 leaky_125_25C} {
        set corner [qg::rsweep::corner $rsweep_test::limits $name 1]
        list [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{1.2 25} {1.2 125} {1.32 125} {1.32 25}}

test rsweep-2.2 {an unknown sweep corner fails} -body {
    rsweep_test::failure {qg::rsweep::corner $rsweep_test::limits slow_25}
} -match glob -result {*no sweep corner slow_25*}

# Netlists

test rsweep-3.1 {each mapping's bias resistors are found by name} -body {
    lmap mapping {bc_shared bc_stage bc_tied eb_shared eb_stage eb_diode} {
        set path [qg::llcds::netlist $mapping 2 [file join $rsweep_test::scratch netlists $mapping.spice]]
        llength [qg::llcds::resistors $path]
    }
} -result {1 4 0 1 4 0}

test rsweep-3.2 {an unknown mapping or a count of no devices fails} -body {
    list [rsweep_test::failure {qg::llcds::subckt bc_nothing 15}] [rsweep_test::failure {qg::llcds::subckt bc_stage 0}]
} -match glob -result {*no mapping bc_nothing* *not a positive count*}

# Sweeps

test rsweep-4.1 {a sweep writes a file that the picker reads back point for point} -body {
    rsweep_test::progress "bc_stage, one device a stage, at typ_125"
    lassign [rsweep_test::sweep bc_stage 1 typ_125 {1e3 1e6 1e9}] rows csv
    set read [qg::picker::read $csv]
    set differences {}
    foreach row $rows point $read {
        if {abs([lindex $point 1] / [dict get $row leak_na] - 1.0) > 1e-5 || [lindex $point 0] != [dict get $row r_ohm]} {
            lappend differences $point
        }
    }
    list [llength $read] $differences
} -result {3 {}}

test rsweep-4.2 {the leakage at a point of the sweep equals a plain run at that R, and other R differ} -body {
    rsweep_test::progress "bc_stage, 15 a stage, at leaky_125, against plain runs"
    lassign [rsweep_test::sweep bc_stage 15 leaky_125 {1e4 1e7}] rows csv netlist
    set checks {}
    foreach row $rows {
        set value [dict get $row r_ohm]
        set plain [rsweep_test::single $netlist leaky_125 $value [file join $rsweep_test::scratch single_$value]]
        lappend checks [expr {abs($plain / [dict get $row leak_na] - 1.0) < 1e-3}]
    }
    # the two points must be far apart, or a resistor that was never set would pass
    lappend checks [expr {[dict get [lindex $rows 0] leak_na] / [dict get [lindex $rows 1] leak_na] > 100}]
} -result {1 1 1}

test rsweep-4.3 {with its resistors open bc_stage leaks as the floating-emitter string, and unlike its 1 GOhm point} -body {
    rsweep_test::progress "bc_stage open against bc_floating at typ_25"
    lassign [rsweep_test::sweep bc_stage 15 typ_25 {1e3 1e9}] rows csv netlist opened
    lassign [rsweep_test::sweep bc_floating 15 typ_25 {1e3 1e9}] floating
    set open [dict get $opened leak_na]
    list [expr {abs($open / [dict get [lindex $floating 0] leak_na] - 1.0) < 1e-3}] \
        [expr {[dict get [lindex $rows end] leak_na] / $open > 2}] [expr {[dict get $opened r_ohm] > 1e15}]
} -result {1 1 1}

test rsweep-4.7 {a mapping without R gives one leakage at every point} -body {
    lassign [rsweep_test::sweep bc_tied 1 typ_25 {1e3 1e9}] rows
    expr {[dict get [lindex $rows 0] leak_na] == [dict get [lindex $rows 1] leak_na]}
} -result 1

test rsweep-4.4 {the headroom of each point judges C-E against BVCEO where the base is not the emitter} -body {
    lassign [rsweep_test::sweep bc_stage 15 leaky_125 {1e4 1e7}] rows
    set least [dict get [lindex $rows 1] least]
    list [dict get $least pair] [dict get $least rating] [dict get $least breakdown_v]
} -result {C-E BVCEO 1.4}

test rsweep-4.5 {a missing netlist fails} -body {
    rsweep_test::failure {qg::rsweep::run [file join $rsweep_test::scratch none.spice] \
        [qg::rsweep::corner $rsweep_test::limits typ_25] {1e3} [file join $rsweep_test::scratch none] \
        [file join $rsweep_test::scratch none.csv]}
} -match glob -result {*missing*}

test rsweep-4.6 {no resistance to sweep fails} -body {
    lassign [rsweep_test::sweep bc_tied 1 typ_25 {1e3 1e9}] rows csv netlist
    rsweep_test::failure {qg::rsweep::run $netlist [qg::rsweep::corner $rsweep_test::limits typ_25] {} \
        [file join $rsweep_test::scratch empty] [file join $rsweep_test::scratch empty.csv]}
} -match glob -result {*no resistance to sweep*}

cleanupTests
