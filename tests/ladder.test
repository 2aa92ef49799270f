# LLCDS2 ladder hand calculation tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::ladder_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff quellgen.limits.toml]
    variable scratch [file join [temporaryDirectory] ladder]
    variable cases [file join $root tests cases ladder]
}
file delete -force $ladder_test::scratch
file mkdir $ladder_test::scratch
source [file join $ladder_test::root src ladder.tcl]

proc ::ladder_test::progress {message} {
    puts "ladder: $message"
    flush stdout
}

proc ::ladder_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The sweep's point and the metered currents of one netlist at one corner and resistance, and the
# hand check's misses with the resistance the hand calculation is given
proc ::ladder_test::point {label netlist name value {hand ""}} {
    variable scratch
    variable limits
    if {$hand eq ""} {
        set hand $value
    }
    set folder [file join $scratch $label]
    set corner [qg::rsweep::corner $limits $name]
    lassign [qg::rsweep::run $netlist $corner [list $value] [file join $folder sweep] [file join $folder sweep.csv]] rows
    set row [lindex $rows 0]
    set metered [file join $folder metered.spice]
    set ladder [qg::ladder::metered $netlist $metered]
    set currents [qg::ladder::currents $metered $ladder $corner $value [file join $folder metered]]
    set misses [qg::ladder::check $currents $ladder $hand [dict get $row leak_na] [dict get $row voltages]]
    progress [format "%s at %s, %g ohm: bench %.6g nA, equation 21 %.6g nA, %d misses" $label $name $value \
        [dict get $row leak_na] [expr {[qg::ladder::total $currents] * 1e9}] [llength $misses]]
    return [dict create row $row currents $currents ladder $ladder misses $misses]
}

proc ::ladder_test::netlist {mapping} {
    variable scratch
    return [qg::llcds::netlist $mapping 15 [file join $scratch netlists $mapping.spice]]
}

# Made-up currents of a three-node ladder for the bounds: 300 nA at the top, 100 nA into each
# stage's pins, 50 nA into the anodes and 10 nA into the reverse diodes, R = 1 MOhm
proc ::ladder_test::made {} {
    return [dict create top 3e-7 anode 5e-8 reverse 1e-8 pin_e1 1e-7 pin_e2 1e-7 pin_e3 1e-7]
}

proc ::ladder_test::voltages {{scale 1.0}} {
    return [dict create vdd 1.32 e1 [expr {1.32 - 0.3 * $scale}] e2 [expr {1.32 - 0.5 * $scale}] e3 [expr {1.32 - 0.6 * $scale}]]
}

# The ladders at a point where the resistors carry hundreds of nanoamperes

test ladder-1.1 {at 1 MOhm and typ_125 the ladder's drops and the total by equation 21 agree with the bench} -body {
    set found {}
    foreach mapping {bc_ladder bc_ladder4 eb_ladder} {
        lappend found $mapping [dict get [ladder_test::point $mapping [ladder_test::netlist $mapping] typ_125 1e6] misses]
    }
    return $found
} -result {bc_ladder {} bc_ladder4 {} eb_ladder {}}

test ladder-1.2 {at 100 MOhm and typ_25, where stage 1's drop is a tenth of a volt, they agree too} -body {
    set result [ladder_test::point bc_ladder_cold [ladder_test::netlist bc_ladder] typ_25 1e8]
    list [dict get $result misses] [expr {[dict get $result row voltages vdd] - [dict get $result row voltages e1] > 0.05}]
} -result {{} 1}

test ladder-1.3 {the hand figures at 1 MOhm and typ_125 are those of equations 21, 23 and 30} -body {
    set result [ladder_test::point bc_ladder_figures [ladder_test::netlist bc_ladder] typ_125 1e6]
    set currents [dict get $result currents]
    lassign [qg::ladder::drops $currents {e1 e2 e3} 1e6] drops left
    list [expr {abs([dict get $drops e1] - 1e6 * [dict get $currents top]) < 1e-12}] \
        [expr {abs([qg::ladder::total $currents] - [dict get $currents supply]) < 1e-3 * [dict get $currents supply]}] \
        [expr {[dict get $drops e1] < [dict get $drops e2] && [dict get $drops e2] < [dict get $drops e3]}]
} -result {1 1 1}

# Failing cases: a moved resistor, a resistance off by a factor of 2 either way

test ladder-2.1 {a ladder with rbias2 fed from vdd instead of e1 fails the hand check} -body {
    set text [string map {"rbias2 e1 e2" "rbias2 vdd e2"} [qg::read_file [ladder_test::netlist bc_ladder]]]
    set moved [file join $ladder_test::scratch netlists moved.spice]
    qg::write_file $text $moved
    set misses [dict get [ladder_test::point moved $moved typ_125 1e6] misses]
    expr {[llength $misses] > 0 && [lsearch -glob $misses "e2:*"] >= 0}
} -result 1

test ladder-2.2 {a hand resistance twice or half the drawn one fails} -body {
    lmap hand {2e6 5e5} {
        expr {[llength [dict get [ladder_test::point half_$hand [ladder_test::netlist bc_ladder] typ_125 1e6 $hand] misses]] > 0}
    }
} -result {1 1}

# The bounds

test ladder-3.1 {a total just inside 0.1% passes and just outside fails, above and below} -body {
    set currents [ladder_test::made]
    lmap factor {1.0009 0.9991 1.0011 0.9989} {
        llength [qg::ladder::check $currents {e1 e2 e3} 1e6 [expr {360.0 * $factor}] [ladder_test::voltages]]
    }
} -result {0 0 1 1}

test ladder-3.2 {a drop just inside 1% passes and just outside fails, above and below} -body {
    set currents [ladder_test::made]
    lmap scale {1.009 0.991 1.011 0.989} {
        llength [qg::ladder::check $currents {e1 e2 e3} 1e6 360.0 [ladder_test::voltages $scale]]
    }
} -result {0 0 3 3}

test ladder-3.3 {a ladder end that keeps more than 1% of the top's current fails} -body {
    set kept [dict replace [ladder_test::made] pin_e3 0.9699e-7]
    set within [dict replace [ladder_test::made] pin_e3 0.9701e-7]
    list [llength [qg::ladder::check $within {e1 e2 e3} 1e6 360.0 [ladder_test::voltages]]] \
        [lsearch -inline -glob [qg::ladder::check $kept {e1 e2 e3} 1e6 360.0 [ladder_test::voltages]] "*end keeps*"]
} -result {0 {the ladder's end keeps 3.01e-09 A of its top's 3e-07 A}}

# Missing and garbled inputs

test ladder-4.1 {a missing netlist, one without rbias1 from vdd and one with an unreadable line fail} -body {
    set found {}
    lappend found [regexp {missing} [ladder_test::failure {qg::ladder::metered [file join $ladder_test::cases none.spice] [file join $ladder_test::scratch out.spice]}]]
    foreach {name pattern} {no_top.spice {does not hang from vdd} garbled.spice {cannot read}} {
        lappend found [regexp $pattern [ladder_test::failure {qg::ladder::metered [file join $ladder_test::cases $name] [file join $ladder_test::scratch out.spice]}]]
    }
    return $found
} -result {1 1 1}

test ladder-4.2 {a missing node voltage and a garbled or absent leakage fail} -body {
    set currents [ladder_test::made]
    list [regexp {no voltage of e3} [ladder_test::failure {qg::ladder::check $currents {e1 e2 e3} 1e6 360.0 [dict remove [ladder_test::voltages] e3]}]] \
        [regexp {is no leakage} [ladder_test::failure {qg::ladder::check $currents {e1 e2 e3} 1e6 3x0 [ladder_test::voltages]}]] \
        [regexp {is no leakage} [ladder_test::failure {qg::ladder::check $currents {e1 e2 e3} 1e6 {} [ladder_test::voltages]}]]
} -result {1 1 1}

test ladder-4.3 {a metered current the run does not print fails} -body {
    set netlist [ladder_test::netlist bc_ladder]
    set metered [file join $ladder_test::scratch short.spice]
    qg::ladder::metered $netlist $metered
    set corner [qg::rsweep::corner $ladder_test::limits typ_125]
    regexp {pin_e9} [ladder_test::failure {qg::ladder::currents $metered {e1 e2 e9} $corner 1e6 [file join $ladder_test::scratch short]}]
} -result 1

# Regions in the thesis's terms

test ladder-5.1 {each stage's region follows the signs of the thesis's V_BE and V_BC} -body {
    set voltages {vdd 1.32 n1 0.99 n2 0.66 n3 0.33 vss 0 e1 1.3 e2 1.0 e3 0.5}
    lmap stage [qg::llcds::regions bc_ladder $voltages] {lindex $stage 0}
} -result {saturated active saturated saturated}

test ladder-5.2 {a stage with its junctions reversed either way is inverse or off} -body {
    set voltages {vdd 1.32 n1 1.4 n2 1.5 n3 0.33 vss 0 e1 1.0 e2 1.6 e3 0.5}
    lmap stage [qg::llcds::regions bc_ladder $voltages] {lindex $stage 0}
} -result {inverse off saturated saturated}

test ladder-5.3 {V_BE is the anode less the cathode and V_BC the anode less the free terminal, in both families} -body {
    set voltages {vdd 1.32 n1 0.99 n2 0.66 n3 0.33 vss 0 e1 1.3 e2 1.0 e3 0.5 c1 1.25 c2 1.1 c3 0.2}
    list [lmap stage [qg::llcds::regions bc_ladder $voltages] {format %.2f/%.2f [lindex $stage 1] [lindex $stage 2]}] \
        [lmap stage [qg::llcds::regions eb_ladder $voltages] {format %.2f/%.2f [lindex $stage 1] [lindex $stage 2]}]
} -result {{0.33/0.02 0.33/-0.01 0.33/0.16 0.33/0.33} {0.33/0.07 0.33/-0.11 0.33/0.46 0.33/0.33}}

test ladder-5.4 {a missing or garbled voltage fails, naming the net} -body {
    set voltages {vdd 1.32 n1 0.99 n2 0.66 n3 0.33 vss 0 e1 1.3 e2 1.0 e3 0.5}
    list [regexp {no voltage of e2} [ladder_test::failure {qg::llcds::regions bc_ladder [dict remove $voltages e2]}]] \
        [regexp {no voltage of n1} [ladder_test::failure {qg::llcds::regions bc_ladder [dict replace $voltages n1 0.9x]}]]
} -result {1 1}

# rhigh at the leakage corners, for the drawn R of the choice

proc ::ladder_test::rhigh {name} {
    variable scratch
    variable limits
    set folder [file join $scratch rhigh $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    qg::write_file [qg::corners::header [qg::corners::find [qg::corners::read $limits] $name]] $header
    set text [join [list "rhigh at one corner" ".include [file normalize $header]" "vr a 0 1" \
        "xr a 0 0 rhigh w=0.5e-6 l=100e-6" ".control" "op" "let qg_r = -1 / i(vr)" {echo "r_ohm = $&qg_r"} ".endc" ".end"] \n]
    return [dict get [qg::spice::run $folder $text\n {r_ohm}] r_ohm]
}

test ladder-6.1 {an rhigh of 100 by 0.5 um acts as 0.79 of its typ_25 value at typ_125 and 0.59 at leaky_125} -body {
    set typical [ladder_test::rhigh typ_25]
    set hot [ladder_test::rhigh typ_125]
    set leaky [ladder_test::rhigh leaky_125]
    ladder_test::progress [format "rhigh 100 x 0.5 um: %.4g, %.4g and %.4g ohm at typ_25, typ_125 and leaky_125" $typical $hot $leaky]
    list [expr {abs(double($hot) / $typical - 0.791) < 0.01}] [expr {abs(double($leaky) / $typical - 0.594) < 0.01}] \
        [expr {abs($typical / 326e3 - 1.0) < 0.01}]
} -result {1 1 1}

cleanupTests
