# LLCDS bias-resistor sweep
foreach file {files netlist spice corners headroom llcds} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}
namespace eval qg::rsweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches llcds_rsweep.sp]

    # swept range and density, ohm and points a decade
    variable low 1e3
    variable high 1e9
    variable per_decade 4

    # The bias resistors are opened after the last point by setting them to this value, which
    # conducts a millionth of ngspice's gmin (1e-12 S across each junction).
    variable open 1e18

    # The leakage corners, each with the rail at its maximum, and leaky_125's models at 25 C, where the
    # headroom row is judged cold.
    variable rail 1.32
    variable corners {typ_25 {typ_25 {}} typ_125 {typ_125 {}} leaky_125 {leaky_125 {}} leaky_125_25C {leaky_125 25}}

    # the corners of the leakage rows, at which the cell's mapping is swept
    variable leakage_corners {typ_25 typ_125 leaky_125}
}

# Resistances from low to high, per_decade a decade, both ends included
proc qg::rsweep::values {{low ""} {high ""} {per_decade ""}} {
    foreach name {low high per_decade} {
        if {[set $name] eq ""} {
            set $name [set ::qg::rsweep::$name]
        }
    }
    if {![string is double -strict $low] || ![string is double -strict $high] || $low <= 0 || $high <= $low} {
        error "quellgen rsweep: cannot sweep from $low to $high ohm"
    }
    if {![string is integer -strict $per_decade] || $per_decade < 1} {
        error "quellgen rsweep: $per_decade points a decade is not a count"
    }
    set decades [expr {log10($high / $low)}]
    set steps [expr {round($decades * $per_decade)}]
    if {abs($steps - $decades * $per_decade) > 1e-9} {
        error "quellgen rsweep: $low to $high ohm is not a whole number of steps at $per_decade a decade"
    }
    set result {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend result [format %.6g [expr {$low * pow(10.0, double($step) / $per_decade)}]]
    }
    return $result
}

# The locked corner of one sweep corner's name, with the rail at its maximum, or at the locked
# corner's own rail when own is set
proc qg::rsweep::corner {limits name {own 0}} {
    variable corners
    variable rail
    if {![dict exists $corners $name]} {
        error "quellgen rsweep: no sweep corner $name (known: [join [dict keys $corners] {, }])"
    }
    lassign [dict get $corners $name] locked temp
    set corner [qg::corners::find [qg::corners::read $limits] $locked]
    if {!$own} {
        dict set corner vdd $rail
    }
    if {$temp ne ""} {
        dict set corner temp $temp
    }
    dict set corner name $name
    return $corner
}

# One sweep of a netlist's .subckt llcds at one corner: an operating point at every resistance, in one
# ngspice run that sets each bias resistor in turn, and once more with them open. Returns {rows open}:
# a row a point {r_ohm leak_na sub_na margin_v least voltages}, where least is the least headroom
# record, and the same for the open resistors; writes the sweep file csv.
proc qg::rsweep::run {netlist corner values folder csv} {
    variable deck
    file mkdir $folder
    if {![llength $values]} {
        error "quellgen rsweep: no resistance to sweep"
    }
    set header [file join $folder header.spice]
    qg::write_file [qg::corners::header $corner] $header
    set tapped [file join $folder netlist.spice]
    qg::spice::tap_substrate $netlist llcds $tapped
    set resistors [qg::llcds::resistors $netlist]

    # every net a device touches and its deck node
    lassign [qg::headroom::cell_nets $deck $netlist llcds $folder] devices nets nodes
    set probes {}
    foreach net $nets {
        set node [dict get $nodes $net]
        if {$node ne "0"} {
            dict set probes $net $node
        }
    }

    # One operating point a resistance. Each figure is kept in a variable and every one is echoed
    # after the last point, because a gmin-stepping note on stderr can land inside a figure's line
    # when stdout is flushed part way. echo gives six digits, so each net is printed as its
    # difference from the rail, which keeps a drop of microvolts below the rail.
    if {![dict exists $probes vdd]} {
        error "quellgen rsweep: the bench gives .subckt llcds in $netlist no rail node"
    }
    set rail_node [dict get $probes vdd]
    set lines [list ".include [file normalize $header]" ".include [file normalize $tapped]" \
        ".param rbias=[lindex $values 0]" ".control"]
    variable open
    set figures {}
    set point 0
    foreach value [concat $values [list $open]] {
        incr point
        foreach resistor $resistors {
            lappend lines "alter r.xdut.$resistor = $value"
        }
        lappend lines "op" \
            "let qg_leak = -i(vvdd) * 1e9" "set qg_leak_na_$point = \"\$&qg_leak\"" \
            "let qg_sub = i(v.xdut.vqg_substrate) * 1e9" "set qg_sub_na_$point = \"\$&qg_sub\""
        lappend figures leak_na_$point sub_na_$point
        lappend lines "let qg_v = v($rail_node)" "set qg_rail_$point = \"\$&qg_v\""
        lappend figures rail_$point
        set index 0
        dict for {net node} $probes {
            incr index
            lappend lines "let qg_v = v($node) - v($rail_node)" "set qg_v${index}_$point = \"\$&qg_v\""
            lappend figures v${index}_$point
        }
    }
    foreach figure $figures {
        lappend lines "echo \"$figure = \$qg_$figure\""
    }
    lappend lines ".endc"
    set printed [qg::spice::run $folder [qg::spice::compose $deck $lines] $figures]
    qg::headroom::analysis_temperature [file join $folder run.log] [dict get $corner temp]

    # judge each point, the open resistors last, and write the sweep file
    set rows {}
    set text [list "# LLCDS R sweep: written by src/rsweep.tcl, do not edit" \
        "# netlist $netlist" "# corner [dict get $corner name]: [dict get $corner process], hbt [dict get $corner hbt], [dict get $corner temp] C, rail [dict get $corner vdd] V" \
        "# bias resistors: [expr {[llength $resistors] ? [join $resistors {, }] : {none}}]" \
        r_ohm,leak_na,sub_na,margin_v]
    set point 0
    foreach value [concat $values [list $open]] {
        incr point
        set voltages {}
        foreach net $nets {
            if {[dict get $nodes $net] eq "0"} {
                dict set voltages $net 0.0
            }
        }
        set index 0
        dict for {net node} $probes {
            incr index
            dict set voltages $net [expr {[dict get $printed rail_$point] + [dict get $printed v${index}_$point]}]
        }
        set least [qg::headroom::least [qg::headroom::judge $devices $voltages]]
        set leak [dict get $printed leak_na_$point]
        set sub [dict get $printed sub_na_$point]
        if {$leak <= 0} {
            error "quellgen rsweep: vdd delivers $leak nA at $value ohm in $folder, which is no leakage"
        }
        set row [dict create r_ohm $value leak_na $leak sub_na $sub margin_v [dict get $least margin_v] \
            least $least voltages $voltages]
        set fields [list [format %.6g $leak] [format %.6g $sub] [format %.6g [dict get $least margin_v]]]
        if {$point > [llength $values]} {
            set opened $row
            lappend text "# open: leak_na,sub_na,margin_v = [join $fields ,]"
        } else {
            lappend rows $row
            lappend text [join [concat [list $value] $fields] ,]
        }
    }
    file mkdir [file dirname $csv]
    qg::write_file [join $text \n]\n $csv
    return [list $rows $opened]
}

# Sweep one mapping at the leakage corners into folder, one sweep file a corner, and print the
# picker's result for each
proc qg::rsweep::main {mapping devices folder} {
    variable root
    variable leakage_corners
    set limits [file join $root signoff quellgen.limits.toml]
    set netlist [qg::llcds::netlist $mapping $devices [file join $folder $mapping.spice]]
    foreach name $leakage_corners {
        set csv [file join $folder $name.csv]
        qg::rsweep::run $netlist [qg::rsweep::corner $limits $name] [qg::rsweep::values] [file join $folder runs $name] $csv
        set points [qg::picker::read $csv]
        set pick [qg::picker::pick $points $::qg::rsweep::low $::qg::rsweep::high]
        puts "rsweep: $mapping at $name: [qg::picker::line $pick] ($csv)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] picker.tcl]
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh src/rsweep.tcl MAPPING   (one of [join [qg::llcds::names] {, }])"
        exit 2
    }
    set mapping [lindex $argv 0]
    if {[catch {qg::rsweep::main $mapping 15 [file join $qg::rsweep::root build rsweep $mapping]} message]} {
        puts stderr $message
        exit 1
    }
}
