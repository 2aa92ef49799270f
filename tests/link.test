# Link schematic, floorplan and wiring tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::link_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kitFile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
}
foreach link_file {files rules ring floorplan netlist schematic wiring} {
    source [file join $link_test::root src $link_file.tcl]
}

proc ::link_test::progress {message} {
    puts "link: $message"
    flush stdout
}

proc ::link_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::link_test::need {path} {
    variable root
    if {![file readable [file join $root $path]]} {
        error "link test: $path is missing, run `make build/gds/qg_vsslink.gds` first"
    }
    return [file join $root $path]
}

link_test::progress "loading the rule table, the ring frame and the npn13G2 geometry"
qg::rules::load [link_test::need build/rules.tcl]
qg::ring::load [link_test::need build/ring.tcl]
namespace eval ::qg::device {}
source [link_test::need build/devices/npn13G2_nx10.tcl]

namespace eval ::link_test {
    variable frame $::qg::ring::frame
    variable geometry $::qg::device::geometry(npn13G2_nx10)
    variable devices [dict get [qg::netlist::read [need build/schematic/qg_vsslink.spice] qg_vsslink] devices]
    progress "planning qg_vsslink"
    variable plan [qg::floorplan::plan $geometry $devices $frame]
}

proc ::link_test::device {name collector base} {
    return [dict create name $name collector $collector base $base emitter $base substrate vss \
        model npn13G2 parameters {nx 10}]
}

proc ::link_test::devices_for {forward backward} {
    set result {}
    for {set index 1} {$index <= $forward} {incr index} {
        lappend result [device XQF$index iovss vss]
    }
    for {set index 1} {$index <= $backward} {incr index} {
        lappend result [device XQR$index vss iovss]
    }
    return $result
}

proc ::link_test::plan_for {forward backward} {
    variable geometry
    variable frame
    return [qg::floorplan::plan $geometry [devices_for $forward $backward] $frame]
}

# Whether a span overlaps any window of a net
proc ::link_test::reaches {frame net bottom top} {
    foreach window [qg::floorplan::windows $frame $net] {
        if {[lindex $window 0] < $top && [lindex $window 1] > $bottom} {
            return 1
        }
    }
    return 0
}

# schematic
test link-1.1 {the built netlist holds ten diodes each way, every substrate pin on vss} -body {
    link_test::progress "schematic"
    set forward {}
    set backward {}
    foreach device $link_test::devices {
        set pins [lmap pin {collector base emitter substrate} {dict get $device $pin}]
        if {[string match XQF* [dict get $device name]]} {
            lappend forward $pins
        } else {
            lappend backward $pins
        }
    }
    list [llength $forward] [lsort -unique $forward] [llength $backward] [lsort -unique $backward]
} -result {10 {{iovss vss vss vss}} 10 {{vss iovss iovss vss}}}

test link-1.2 {the committed schematic is what the generator writes for its sizes} -body {
    set committed [qg::read_file [file join $link_test::root cells qg_vsslink qg_vsslink.sch]]
    expr {$committed eq [qg::schematic::link_sch qg_vsslink 10 10 tied]}
} -result 1

test link-1.3 {floating emitters get a net each} -body {
    set text [qg::schematic::link_sch qg_test 2 10 floating]
    lsort [regexp -all -inline {lab=eQ[FR]_\d+} $text]
} -result {lab=eQF_1 lab=eQF_2 lab=eQR_1 lab=eQR_2}

test link-1.4 {an unknown emitter connection fails} -body {
    link_test::failure {qg::schematic::link_sch qg_test 2 10 shorted}
} -match glob -result {*emitter connection 'shorted'*}

# floorplan
test link-2.1 {the built netlist gives a link plan of two halves within the pitch} -body {
    link_test::progress "floorplan"
    set plan $link_test::plan
    set halves [lmap block [dict get $plan blocks] {list [dict get $block stage] [dict get $block half] \
        [dict get $block anode] [dict get $block cathode] [llength [dict get $block devices]]}]
    list [dict get $plan kind] [dict get $plan columns] [dict get $plan rows] [dict get $plan cell_width] \
        [dict get $plan cell_height] $halves
} -result {link 5 2 74.0 180.0 {{F left vss iovss 10} {R right iovss vss 10}}}

test link-2.2 {both halves reach a Metal3 window of vss and of iovss} -body {
    lmap block [dict get $link_test::plan blocks] {
        list [link_test::reaches $link_test::frame vss [dict get $block bottom] [dict get $block top]] \
            [link_test::reaches $link_test::frame iovss [dict get $block bottom] [dict get $block top]]
    }
} -result {{1 1} {1 1}}

test link-2.3 {every Via2 lies in a Metal3 window of its own net} -body {
    set stray {}
    set count 0
    foreach shape [dict get $link_test::plan shapes] {
        lassign $shape layer net rect
        if {$layer ne "via2"} {
            continue
        }
        incr count
        set inside 0
        foreach window [qg::floorplan::windows $link_test::frame $net] {
            if {[lindex $rect 1] >= [lindex $window 0] - 1e-6 && [lindex $rect 3] <= [lindex $window 1] + 1e-6} {
                set inside 1
            }
        }
        if {!$inside} {
            lappend stray $shape
        }
    }
    list [expr {$count > 0}] $stray
} -result {1 {}}

test link-2.4 {the substrate ring and its ties carry vss alone} -body {
    set nets {}
    foreach shape [dict get $link_test::plan shapes] {
        lassign $shape layer net
        if {$layer in {metal1 ptapc}} {
            dict set nets $layer $net 1
        }
    }
    list [dict keys [dict get $nets metal1]] [dict keys [dict get $nets ptapc]]
} -result {vss vss}

test link-2.5 {a string netlist still gets a string plan} -body {
    set string [dict get [qg::netlist::read [link_test::need build/schematic/qg_string4.spice] qg_string4] devices]
    dict get [qg::floorplan::plan $link_test::geometry $string $link_test::frame] kind
} -result string

test link-2.6 {a device between vdd and iovss fails with its name} -body {
    set devices [linsert [link_test::devices_for 2 2] 0 [link_test::device XQX iovss vdd]]
    link_test::failure {qg::floorplan::plan $link_test::geometry $devices $link_test::frame}
} -match glob -result {*device XQX joins vdd iovss, not vss and iovss*}

test link-2.7 {a link with diodes in one direction only fails} -body {
    list [link_test::failure {link_test::plan_for 4 0}] [link_test::failure {link_test::plan_for 0 4}]
} -match glob -result {*needs diodes in both directions (4 from vss, 0 from iovss)*needs diodes in both directions (0 from vss, 4 from iovss)*}

test link-2.8 {unequal halves take the larger one's rows in either order} -body {
    set first [link_test::plan_for 10 7]
    set second [link_test::plan_for 7 10]
    list [dict get $first rows] [dict get $second rows] [llength [dict get $first devices]] \
        [llength [dict get $second devices]] [expr {[dict get $first left] eq [dict get $second left]}]
} -result {2 2 17 17 1}

# Seven rows of 23.35 um are 163.45 um and fit the 180 um site; eight are 186.8 um.
test link-2.9 {35 diodes a direction fit in seven rows and 36 do not} -body {
    set fits [link_test::plan_for 35 35]
    list [dict get $fits rows] [link_test::failure {link_test::plan_for 36 36}]
} -match glob -result {7 {*8 rows of the link do not fit in 180.0 um*}}

# Three diodes from iovss fill one row of the right half, which ends a row higher than the left.
test link-2.10 {a half-filled row keeps its ties, joins and outer strap within its own devices} {
    set plan [link_test::plan_for 10 3]
    lassign [dict get $plan left] leftBottom top
    lassign [dict get $plan right] rightBottom
    set outside {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer net rect
        if {$layer in {via1 metal1} && [lindex $rect 0] >= [dict get $plan right_x] - 1.0
                && [lindex $rect 1] < $rightBottom - 1e-6} {
            lappend outside $shape
        }
    }
    set last [lindex [dict get $plan devices] end]
    list [format %.2f [expr {$rightBottom - $leftBottom}]] $outside [dict get $last name] [dict get $last outer_right]
} {23.35 {} XQR3 1}

# wiring
test link-3.1 {the longest uncovered stretch, with windows in either order} -body {
    link_test::progress "wiring"
    list [qg::wiring::outside_windows 0 10 {{2 4}}] \
        [qg::wiring::outside_windows 0 10 {{2 4} {6 7}}] [qg::wiring::outside_windows 0 10 {{6 7} {2 4}}] \
        [qg::wiring::outside_windows 0 10 {{-1 11}}] [qg::wiring::outside_windows 0 10 {{-5 1} {9.5 20}}]
} -result {6 3 3 0.0 8.5}

test link-3.2 {a span that no window reaches fails} -body {
    link_test::failure {qg::wiring::outside_windows 0 10 {{12 14}}}
} -match glob -result {*no Metal3 window reaches the span from 0 to 10 um*}

# The left half runs from 113.65 to 160.35 um and vss's window from 140.05 um, so its anode straps
# carry the current 26.40 um. Five straps of 4.10 um are 20.50 um wide: 1.2878 squares at 0.088 ohm/sq
# is 0.1133 ohm end to end, and half of it, 0.0567 ohm, is counted.
test link-3.3 {the left half's vss straps against the hand calculation} -body {
    set kit [qg::wiring::read_kit $link_test::kitFile]
    set elements [qg::wiring::elements $link_test::plan $link_test::geometry $link_test::frame]
    foreach element $elements {
        if {[dict get $element name] eq "F anode straps to vss"} {
            set strap $element
        }
    }
    list [format %.2f [dict get $strap length]] [format %.2f [dict get $strap width]] \
        [format %.4f [qg::wiring::resistance $strap $kit typ]]
} -result {26.40 20.50 0.0567}

# Magic squares abutting via regions as one, so two neighbours' regions can hold a column more than
# the sum that the wiring counts. The outer column's region has no neighbour and must match exactly.
test link-3.4 {the outer column's Via2 to iovss holds the counted cuts in the GDS} -body {
    set gds [link_test::need build/gds/qg_vsslink.gds]
    set regions {}
    foreach shape [dict get $link_test::plan shapes] {
        lassign $shape layer net rect
        if {$layer eq "via2" && $net eq "iovss"} {
            lappend regions $rect
        }
    }
    set outer [lindex [lsort -real -index 0 $regions] 0]
    set output [exec klayout -zz -r [file join $link_test::root tests cases wiring count_cuts.py] -rd gds=$gds \
        -rd layer=29 -rd window=[join $outer ,] 2>@1]
    regexp {cuts = (\d+)} $output -> drawn
    list [qg::wiring::via_cuts via2 $outer] $drawn
} -result {68 68}

test link-3.5 {the two directions of the mirrored halves wire alike} -body {
    set kit [qg::wiring::read_kit $link_test::kitFile]
    set totals [qg::wiring::totals [qg::wiring::elements $link_test::plan $link_test::geometry $link_test::frame] $kit typ]
    list [format %.4f [dict get $totals forward]] [format %.4f [dict get $totals reverse]]
} -result {0.2104 0.2104}

test link-3.6 {a plan of an unknown kind has no wiring model} -body {
    link_test::failure {qg::wiring::elements {kind ladder} $link_test::geometry $link_test::frame}
} -match glob -result {*no wiring model for a plan of kind ladder*}

cleanupTests
