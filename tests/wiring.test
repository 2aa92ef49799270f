# Wiring resistance tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::wiring_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases wiring]
    variable kitFile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
}
foreach wiring_file {files rules ring floorplan wiring} {
    source [file join $wiring_test::root src $wiring_file.tcl]
}
qg::rules::load [file join $wiring_test::root build rules.tcl]

proc ::wiring_test::progress {message} {
    puts "wiring: $message"
    flush stdout
}

proc ::wiring_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# the built cell's plan, geometry and elements
proc ::wiring_test::elements {} {
    variable root
    foreach needed {build/ring.tcl build/devices/npn13G2_nx10.tcl build/devices/npn13G2V_nx8_le5.tcl
            build/gds/qg_string4.plan.tcl} {
        if {![file readable [file join $root $needed]]} {
            error "wiring test: $needed is missing, run `make cell` first"
        }
    }
    qg::ring::load [file join $root build ring.tcl]
    source [file join $root build devices npn13G2_nx10.tcl]
    source [file join $root build devices npn13G2V_nx8_le5.tcl]
    source [file join $root build gds qg_string4.plan.tcl]
    return [qg::wiring::string_elements $::qg::plan(qg_string4) $::qg::device::geometry(npn13G2_nx10) $::qg::ring::frame]
}

proc ::wiring_test::element {elements name} {
    foreach element $elements {
        if {[dict get $element name] eq $name} {
            return $element
        }
    }
    error "wiring test: no element '$name'"
}

# kit values
test wiring-1.1 {the kit's three variants give metal2 and via1 with file and line} -body {
    wiring_test::progress "kit sheet and cut resistances"
    set kit [qg::wiring::read_kit $wiring_test::kitFile]
    list [dict get $kit typ metal2 value] [dict get $kit wcs metal2 value] [dict get $kit bcs metal2 value] \
        [dict get $kit typ via1 value] [dict get $kit wcs via1 value] [dict get $kit bcs via1 value] \
        [expr {[dict get $kit typ metal2 line] > 0}] [file tail [dict get $kit typ metal2 file]]
} -result {0.088 0.103 0.073 9.0 20.0 5.0 1 ihp-sg13g2-extract.tech}

test wiring-1.2 {a garbled sheet value fails with its line} -body {
    wiring_test::failure {qg::wiring::read_kit [file join $wiring_test::cases garbled.tech]}
} -match glob -result {*garbled.tech line 3: cannot read the resistance of metal2*}

test wiring-1.3 {a variant without via2 fails} -body {
    wiring_test::failure {qg::wiring::read_kit [file join $wiring_test::cases no_via2.tech]}
} -match glob -result {*gives no via2 resistance for the (lrhc) variant (bcs corner)*}

test wiring-1.4 {a missing kit file fails} -body {
    wiring_test::failure {qg::wiring::read_kit [file join $wiring_test::cases absent.tech]}
} -match glob -result {*extraction rules*absent.tech are missing*}

test wiring-1.5 {the good copy reads back} -body {
    dict get [qg::wiring::read_kit [file join $wiring_test::cases good.tech]] typ metal2 value
} -result 0.088

# cut counts
# A single row of Via1 18.41 x 0.2 um as a Magic region (the cut row grown by 5 nm):
# along, (18.41 - 2*0.005 + 0.22) / (0.19 + 0.22) = 45.4, so 45 cuts; across, one row.
# XQS1_1's collector cuts over its widened strip, 18.41 x 1.645 um: four rows or more each way take
# the 0.29 um spacing, (1.645 - 0.01 + 0.29) / 0.48 = 4.01 rows of (18.41 - 0.01 + 0.29) / 0.48 = 38.9.
test wiring-2.1 {a collector via row and the widened strip's cuts against the hand count} -body {
    wiring_test::progress "cut counts"
    list [qg::wiring::via_cuts via1 {5.735 157.12 5.935 175.53}] [qg::wiring::via_cuts via1 {0 0 1.645 18.41}]
} -result {45 152}

# A 2 x 2 um Via2 region is large, so the 0.29 um spacing holds: (2 - 0.01 + 0.29) / 0.48 = 4.75, 4 x 4.
test wiring-2.2 {a large region takes the wider spacing} -body {
    list [qg::wiring::via_cuts via2 {0 0 2 2}] [qg::wiring::via_cuts via2 {0 0 1.42 1.42}]
} -result {16 9}

test wiring-2.3 {a region narrower than one cut has none} -body {
    qg::wiring::via_cuts via1 {0 0 0.15 5}
} -result 0

test wiring-2.4 {the drawn GDS holds the counted cuts of XQS1_1's collector row} -body {
    set gds [file join $wiring_test::root build gds qg_string4.gds]
    if {![file readable $gds]} {
        error "wiring test: $gds is missing, run `make cell` first"
    }
    wiring_test::elements
    set device [lindex [dict get $::qg::plan(qg_string4) devices] 0]
    set row [lindex [qg::wiring::device_rects $::qg::device::geometry(npn13G2_nx10) $device $::qg::ring::frame via1 n1] 0]
    set output [exec klayout -zz -r [file join $wiring_test::cases count_cuts.py] -rd gds=$gds -rd layer=19 \
        -rd window=[join $row ,] 2>@1]
    regexp {cuts = (\d+)} $output -> drawn
    list [dict get $device name] [qg::wiring::via_cuts via1 $row] $drawn
} -result {XQS1_1 152 152}

# elements and their resistance
# Stage 1's cathode straps: five columns of 2.77 um, 13.85 um in all, over the block from 85.61 to
# 155.66 um (L = 70.05 um), on Metal2, Metal3 and Metal4 up to 139.4 um and on Metal2 alone above, where
# Metal3 is vss's rail. They collect the devices' current evenly and hand it to the bus at the
# block's bottom, so at height y they carry the share (155.66 - y) / L, and each um counts its
# resistance times that share squared:
#   up to 139.4 um: 0.088 / (3 x 13.85) x (70.05^3 - 16.26^3) / (3 x 70.05^2) = 0.0021179 x 23.058 = 0.04883
#   above:          0.088 / 13.85 x 16.26^3 / (3 x 70.05^2)              = 0.0063538 x 0.2920 = 0.00186
# 0.05069 ohm in all, where half the end-to-end resistance of the Metal2 straps alone would be 0.2225.
# Its collector vias: 15 devices of 152 cuts, 9 ohm / 2280 = 0.003947 ohm.
test wiring-3.1 {one strap against the hand calculation} -body {
    wiring_test::progress "strap and stack of stage 1"
    set kit [qg::wiring::read_kit $wiring_test::kitFile]
    set strap [wiring_test::element [wiring_test::elements] "stage 1 cathode straps"]
    format %.4f [qg::wiring::resistance $strap $kit typ]
} -result 0.0507

test wiring-3.2 {one via stack against the hand calculation} -body {
    set kit [qg::wiring::read_kit $wiring_test::kitFile]
    set stack [wiring_test::element [wiring_test::elements] "stage 1 cathode Via1"]
    list [dict get $stack cuts] [format %.6f [qg::wiring::resistance $stack $kit typ]]
} -result {2280 0.003947}

# An even strap fed at one end counts a third of its end-to-end resistance; fed in its middle, a
# twelfth; a segment of it, the share that passes there
test wiring-3.8 {a distributed strap's integral against the hand values} -body {
    set kit [dict create typ [dict create metal2 {value 0.1}]]
    set end [qg::wiring::distributed a forward {{0 10 1 metal2}} 0 10 10 x]
    set middle [qg::wiring::distributed b forward {{0 10 1 metal2}} 0 10 5 x]
    set bottom [qg::wiring::distributed c forward {{0 10 1 metal2}} 0 10 0 x]
    set part [qg::wiring::distributed d forward {{0 5 1 metal2} {5 10 2 metal2}} 0 10 10 x]
    lmap element [list $end $middle $bottom $part] {format %.5f [qg::wiring::resistance $element $kit typ]}
} -result {0.33333 0.08333 0.33333 0.18750}

test wiring-3.9 {straps with their feed outside their span, no segment, or an empty segment fail} -body {
    list [wiring_test::failure {qg::wiring::distributed e forward {{0 10 1 metal2}} 0 10 11 x}] \
        [wiring_test::failure {qg::wiring::distributed f forward {} 0 10 10 x}] \
        [wiring_test::failure {qg::wiring::distributed g forward {{4 4 1 metal2}} 0 10 10 x}] \
        [wiring_test::failure {qg::wiring::distributed h forward {{0 10 0 metal2}} 0 10 10 x}]
} -match glob -result {{*'e' span 0 to 10 um with the feed at 11 um} {*'f' have no segment} {*'g' have a segment 4 to 4 um*} {*'h' have a segment 0 to 10 um, 0 um wide*}}

# Stitching cuts count the square of the share of the current that crosses them
test wiring-3.10 {stitching of three layers counts four ninths at Via2 and one ninth at Via3, whole where a rail feeds} -body {
    set elements [wiring_test::elements]
    lmap name {"stage 2 anode via2 stitching" "stage 2 anode via3 stitching" "stage 1 anode via3 stitching" "stage 4 cathode via2 stitching"} {
        format %.3f [dict get [wiring_test::element $elements $name] share]
    }
} -result {0.444 0.111 1.000 1.000}

test wiring-3.3 {a stack of zero cuts fails} -body {
    wiring_test::failure {qg::wiring::stack "empty" forward via1 0 1.0 "none"}
} -match glob -result {*via stack 'empty' has no cuts*}

test wiring-3.4 {a stack whose cuts were lost fails when it is priced} -body {
    set kit [qg::wiring::read_kit $wiring_test::kitFile]
    wiring_test::failure {qg::wiring::resistance {name lost kind stack layer via1 cuts 0 share 1.0} $kit typ}
} -match glob -result {*via stack 'lost' has no cuts*}

test wiring-3.5 {a strap of no width fails} -body {
    wiring_test::failure {qg::wiring::strap "thin" forward metal2 10 0 1.0 "none"}
} -match glob -result {*strap 'thin' is 10 by 0 um*}

test wiring-3.6 {paths add up apart} -body {
    set kit [dict create typ [dict create metal2 {value 0.1} via1 {value 10.0}]]
    set elements [list [qg::wiring::strap a forward metal2 10 1 1.0 x] [qg::wiring::stack b reverse via1 4 1.0 x] \
        [qg::wiring::strap c forward metal2 5 1 0.5 x]]
    dict map {path value} [qg::wiring::totals $elements $kit typ] {format %.3f $value}
} -result {forward 1.250 reverse 2.500}

test wiring-3.7 {the worst corner is the high-resistance one on both paths} -body {
    set kit [qg::wiring::read_kit $wiring_test::kitFile]
    set elements [wiring_test::elements]
    set forward [lmap corner {bcs typ wcs} {dict get [qg::wiring::totals $elements $kit $corner] forward}]
    set reverse [lmap corner {bcs typ wcs} {dict get [qg::wiring::totals $elements $kit $corner] reverse}]
    list [expr {[lindex $forward 0] < [lindex $forward 1] && [lindex $forward 1] < [lindex $forward 2]}] \
        [expr {[lindex $reverse 0] < [lindex $reverse 1] && [lindex $reverse 1] < [lindex $reverse 2]}]
} -result {1 1}

# the library the benches read
test wiring-4.1 {an unknown res corner fails} -body {
    wiring_test::failure {qg::wiring::section [file join $wiring_test::root build wiring qg_string4.lib] nokit}
} -match glob -result {*no wiring section for the res corner 'nokit'*}

test wiring-4.2 {a missing library fails} -body {
    wiring_test::failure {qg::wiring::section [file join $wiring_test::cases absent.lib] typ}
} -match glob -result {*absent.lib is missing*}

test wiring-4.3 {a library without the corner's section fails} -body {
    set path [file join [temporaryDirectory] partial.lib]
    qg::write_file ".lib typ\n.param wire_forward = 1\n.endl typ\n" $path
    set message [wiring_test::failure {qg::wiring::section $path wcs}]
    file delete $path
    set message
} -match glob -result {*partial.lib has no section wcs*}

test wiring-4.4 {the built library holds every corner} -body {
    set path [file join $wiring_test::root build wiring qg_string4.lib]
    lmap corner {typ wcs bcs} {lindex [qg::wiring::section $path $corner] end}
} -result {typ wcs bcs}

# the second calculation: the drawn metal solved as sheets
namespace eval ::wiring_test {
    variable solved {}
    variable tolerance 0.10
}
foreach wiring_file {sheet} {
    source [file join $wiring_test::root src $wiring_file.tcl]
}

proc ::wiring_test::solved {} {
    variable solved
    variable root
    if {![dict size $solved]} {
        set input [file join $root build wiring qg_string4.sheet.json]
        if {![file readable $input]} {
            error "wiring test: $input is missing, run `make cell` first"
        }
        progress "solving the drawn Metal1 to Metal4 of qg_string4 as sheets"
        set solved [qg::sheet::run $input]
    }
    return $solved
}

# Lumped totals of a set of elements against the sheet solve at typ and wcs: {corner path lumped solved ratio}
proc ::wiring_test::compare {elements kit} {
    set result {}
    foreach corner {typ wcs} {
        set totals [qg::wiring::totals $elements $kit $corner]
        foreach path {forward reverse} {
            set lumped [dict get $totals $path]
            set sheet [dict get [solved] $corner $path]
            lappend result [list $corner $path [format %.4f $lumped] $sheet [format %.3f [expr {$lumped / $sheet}]]]
        }
    }
    return $result
}

# Rows of a comparison whose lumped figure lies more than the tolerance from the solve
proc ::wiring_test::outside {rows} {
    variable tolerance
    return [lmap row $rows {expr {abs([lindex $row 4] - 1.0) > $tolerance ? [lrange $row 0 1] : [continue]}}]
}

test wiring-5.1 {the lumped wiring agrees with the sheet solve within 10% at typ and wcs on both paths} -body {
    set kit [qg::wiring::read_kit $wiring_test::kitFile]
    set rows [wiring_test::compare [wiring_test::elements] $kit]
    foreach row $rows {
        wiring_test::progress "[lindex $row 0] [lindex $row 1]: lumped [lindex $row 2] ohm, sheet [lindex $row 3] ohm, ratio [lindex $row 4]"
    }
    wiring_test::outside $rows
} -result {}

test wiring-5.2 {a doubled sheet resistance in the lumped model leaves the solve on both paths} -body {
    set kit [qg::wiring::read_kit $wiring_test::kitFile]
    foreach corner {typ wcs bcs} {
        foreach layer {metal1 metal2 metal3 metal4} {
            dict set kit $corner $layer value [expr {2 * [dict get $kit $corner $layer value]}]
        }
    }
    wiring_test::outside [wiring_test::compare [wiring_test::elements] $kit]
} -result {{typ forward} {typ reverse} {wcs forward} {wcs reverse}}

test wiring-5.3 {a halved cut count in the lumped model leaves the solve on both paths} -body {
    set kit [qg::wiring::read_kit $wiring_test::kitFile]
    set halved [lmap element [wiring_test::elements] {
        expr {[dict get $element kind] eq "stack" ? [dict replace $element cuts [expr {[dict get $element cuts] / 2}]] : $element}
    }]
    wiring_test::outside [wiring_test::compare $halved $kit]
} -result {{typ forward} {typ reverse} {wcs forward} {wcs reverse}}

# Each block's anode straps fed from the end where its cathode straps leave, and the other way round
test wiring-5.4 {swapped anode and cathode strap ends in the lumped model leave the solve on the forward path} -body {
    set kit [qg::wiring::read_kit $wiring_test::kitFile]
    set swapped [lmap element [wiring_test::elements] {
        if {[dict get $element kind] eq "distributed"} {
            set bottom [dict get $element bottom]
            set top [dict get $element top]
            dict set element feed [expr {[dict get $element feed] > ($bottom + $top) / 2.0 ? $bottom : $top}]
        }
        set element
    }]
    wiring_test::outside [wiring_test::compare $swapped $kit]
} -result {{typ forward} {wcs forward}}

# the worse of the two edge feeds
namespace eval ::wiring_test {
    # left worse in vpeak and the pulse margin, right worse in vclamp and the heating
    variable left {vpeak_v 6.4 vclamp_v 3.8 pulse_margin_v 0.5 rise_k 180}
    variable right {vpeak_v 6.2 vclamp_v 3.9 pulse_margin_v 0.7 rise_k 190}
}

# The combined figures of one pair of feeds, in a fixed order
proc ::wiring_test::combined {left right} {
    set result [qg::wiring::worse_feed [dict create left $left right $right]]
    return [lmap name {vpeak_v vclamp_v pulse_margin_v rise_k vpeak_left_v vpeak_right_v vclamp_left_v
        vclamp_right_v pulse_margin_left_v pulse_margin_right_v} {dict get $result $name}]
}

test wiring-6.1 {the worse feed is the greater vpeak, vclamp and heating and the least pulse margin, in both orders} -body {
    wiring_test::progress "the worse edge feed"
    list [wiring_test::combined $wiring_test::left $wiring_test::right] \
        [wiring_test::combined $wiring_test::right $wiring_test::left]
} -result {{6.4 3.9 0.5 190 6.4 6.2 3.8 3.9 0.5 0.7} {6.4 3.9 0.5 190 6.2 6.4 3.9 3.8 0.7 0.5}}

test wiring-6.2 {a feed just past the other is the worse one, in both orders} -body {
    set low {vpeak_v 6.5 vclamp_v 4.0 pulse_margin_v 0.2001 rise_k 433}
    set high {vpeak_v 6.5001 vclamp_v 4.0001 pulse_margin_v 0.2 rise_k 433.01}
    list [lrange [wiring_test::combined $low $high] 0 3] [lrange [wiring_test::combined $high $low] 0 3]
} -result {{6.5001 4.0001 0.2 433.01} {6.5001 4.0001 0.2 433.01}}

test wiring-6.3 {equal feeds give their figures as printed, negative margins included} -body {
    set same {vpeak_v 6.3289 vclamp_v 3.7263 pulse_margin_v -0.088 rise_k 182.51}
    wiring_test::combined $same $same
} -result {6.3289 3.7263 -0.088 182.51 6.3289 6.3289 3.7263 3.7263 -0.088 -0.088}

test wiring-6.4 {a missing feed or an unknown one fails} -body {
    list [wiring_test::failure {qg::wiring::worse_feed [dict create left $wiring_test::left]}] \
        [wiring_test::failure {qg::wiring::worse_feed [dict create right $wiring_test::right]}] \
        [wiring_test::failure {qg::wiring::worse_feed {}}] \
        [wiring_test::failure {qg::wiring::worse_feed [dict create left $wiring_test::left right $wiring_test::right \
            middle $wiring_test::right]}]
} -match glob -result {{*no figures for the right feed*} {*no figures for the left feed*} {*no figures for the left feed*} {*no edge feed 'middle'*}}

test wiring-6.5 {a feed that lacks a figure fails} -body {
    lmap name {vpeak_v vclamp_v pulse_margin_v rise_k} {
        wiring_test::failure {qg::wiring::worse_feed [dict create left $wiring_test::left \
            right [dict remove $wiring_test::right $name]]}
    }
} -match glob -result {{*the right feed gives no vpeak_v*} {*the right feed gives no vclamp_v*} {*the right feed gives no pulse_margin_v*} {*the right feed gives no rise_k*}}

test wiring-6.6 {a value that is not a number fails} -body {
    lmap value {{} 6.2V nan inf} {
        wiring_test::failure {qg::wiring::worse_feed [dict create left [dict replace $wiring_test::left vpeak_v $value] \
            right $wiring_test::right]}
    }
} -match glob -result {{*the left feed's vpeak_v '' is not a number*} {*the left feed's vpeak_v '6.2V' is not a number*} {*the left feed's vpeak_v 'nan' is not a number*} {*the left feed's vpeak_v 'inf' is not a number*}}

test wiring-6.7 {a garbled pulse margin fails on either feed} -body {
    list [wiring_test::failure {qg::wiring::worse_feed [dict create left [dict replace $wiring_test::left pulse_margin_v 0.5.1] \
            right $wiring_test::right]}] \
        [wiring_test::failure {qg::wiring::worse_feed [dict create left $wiring_test::left \
            right [dict replace $wiring_test::right pulse_margin_v {0.7 0.6}]]}]
} -match glob -result {{*the left feed's pulse_margin_v '0.5.1' is not a number*} {*the right feed's pulse_margin_v '0.7 0.6' is not a number*}}

cleanupTests
