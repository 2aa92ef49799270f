# Pad-ring frame tests

package require tcltest 2.5
namespace import ::tcltest::*

# Every suite shares one interpreter, so this one keeps its helpers in a
# namespace and its variables under names that start with ring_ or kit.
namespace eval ::ring_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases ring]
}
source [file join $::ring_test::root src ring.tcl]

set ring_scratch [file join [temporaryDirectory] ring]
file delete -force $ring_scratch
file mkdir $ring_scratch

set ring_python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set ring_python $env(PYTHON_EXE)
}
set ring_sidebands [file join $::ring_test::root src sidebands.py]

# Return the words that a message lacks
proc ::ring_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::ring_test::failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, got: $message"
    }
    return $message
}

proc ::ring_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::ring_test::ys {rows} {
    return [lmap row $rows {lrange $row 0 1}]
}

proc ::ring_test::kit_file {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, the ring tests read the kit's sg13g2_io library"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io {*}$args]
}

puts "ring: reading the kit's LEF"
set kit_lef [ring_test::kit_file lef sg13g2_io.lef]
set kit_gds [ring_test::kit_file gds sg13g2_io.gds]
set kit [qg::ring::read_lef $kit_lef]

# The kit's LEF

test ring-1.1 {the site is 1 x 180 um} {
    dict get $kit site
} {name sg13g2_ioSite width 1.0 height 180.0}

test ring-1.2 {the pitch is the pads' 80 um, not the corner's 180 um} {
    dict get $kit pitch
} 80.0

test ring-1.3 {vdd and vss change height between Metal3 and Metal4} {
    list [dict get $kit rails vdd Metal3] [dict get $kit rails vdd Metal4] \
            [dict get $kit rails vss Metal3] [dict get $kit rails vss Metal4]
} {{{160.0 178.0}} {{140.0 155.8}} {{140.0 158.0}} {{162.2 178.0}}}

test ring-1.4 {no rail is on Metal2} {
    list [dict get $kit layers] \
            [lmap rail {vdd vss iovdd iovss} {dict exists $kit rails $rail Metal2}]
} {{Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {0 0 0 0}}

test ring-1.5 {only the I/O rails reach TopMetal2} {
    list [lmap rail {vdd vss} {dict exists $kit rails $rail TopMetal2}] \
            [dict get $kit rails iovdd TopMetal2] [dict get $kit rails iovss TopMetal2]
} {{0 0} {{67.5 90.0} {95.0 117.5}} {{8.5 31.0} {36.0 58.5} {127.5 132.5}}}

test ring-1.6 {Metal5 and TopMetal1 carry vdd at 140 to 158} {
    list [dict get $kit rails vdd Metal5] [dict get $kit rails vdd TopMetal1]
} {{{140.0 158.0}} {{140.0 158.0}}}

# A small LEF of the same form

test ring-2.1 {a small LEF reads, its rails sorted and its corner no pad} {
    set small [qg::ring::read_lef [ring_test::case minimal.lef]]
    list [dict get $small pitch] [dict get $small rails iovss Metal3] [dict get $small layers]
} {80.0 {{7.0 32.5} {34.5 60.0}} {Metal3 Metal4}}

# LEF errors

test ring-3.1 {pads of 80 and 79 um fail, naming both} {
    set file [ring_test::case pads_unequal_width.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file qg_pad_power 79.0 qg_pad_in 80.0
} {}

test ring-3.2 {pads of 79 and 80 um, the narrow one first, fail alike} {
    set file [ring_test::case pads_unequal_width_narrow_first.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file qg_pad_in 79.0 qg_pad_power 80.0
} {}

test ring-3.3 {a LEF with no pad fails} {
    set file [ring_test::case pads_missing.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "no pad MACRO"
} {}

test ring-3.4 {a missing site fails} {
    set file [ring_test::case site_missing.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "SITE sg13g2_ioSite"
} {}

test ring-3.5 {a missing filler fails} {
    set file [ring_test::case filler_missing.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "MACRO sg13g2_Filler200"
} {}

test ring-3.6 {a missing rail pin fails} {
    set file [ring_test::case pin_iovdd_missing.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "PIN iovdd"
} {}

test ring-3.7 {a rail with no layer fails} {
    set file [ring_test::case rail_without_layer.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "PIN vss" "no LAYER"
} {}

test ring-3.8 {a rail that does not cross the filler fails} {
    set file [ring_test::case rail_narrow.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "line 34" "PIN vdd"
} {}

test ring-3.9 {a garbled RECT fails with its line} {
    set file [ring_test::case rect_garbled.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "line 45" RECT
} {}

test ring-3.10 {a garbled SIZE fails with its line} {
    set file [ring_test::case size_garbled.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "line 60" SIZE
} {}

test ring-3.11 {an unclosed MACRO fails where the next one opens} {
    set file [ring_test::case macro_unclosed.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "line 63" "MACRO qg_pad_in" "no END"
} {}

test ring-3.12 {an unclosed MACRO at the end of the file fails} {
    set file [ring_test::case macro_unclosed_at_end.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "MACRO qg_corner" "line 70" "no END"
} {}

test ring-3.13 {an END that closes the wrong block fails with its line} {
    set file [ring_test::case port_unclosed.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "line 39" "END vdd" PORT
} {}

test ring-3.14 {a missing LEF fails, naming it} {
    set file [file join $ring_scratch nokit.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file missing
} {}

test ring-3.15 {a statement without its semicolon fails with its line} {
    set file [ring_test::case statement_unterminated.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "line 42" "no closing ';'"
} {}

test ring-3.16 {a RECT before any LAYER fails with its line} {
    set file [ring_test::case rect_before_layer.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "line 48" "PIN vss" LAYER
} {}

test ring-3.17 {a rail drawn as a POLYGON fails} {
    set file [ring_test::case rail_polygon.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "line 49" "PIN vss" POLYGON
} {}

test ring-3.18 {a rail on an unknown layer fails} {
    set file [ring_test::case rail_unknown_layer.lef]
    ring_test::lacks [ring_test::failure {qg::ring::read_lef $file}] $file "line 49" Metal9
} {}

test ring-3.19 {UNITS and PROPERTYDEFINITIONS blocks read, MACRO lines inside included} {
    dict get [qg::ring::read_lef [ring_test::case property_blocks.lef]] pitch
} 80.0

# Via stacks on the kit's rails

test ring-4.1 {Metal2 to Metal3 at vdd's Metal3 height lands on vdd} {
    qg::ring::stack_ok $kit vdd 160 178 Metal2 Metal3
} 1

test ring-4.2 {Metal2 to Metal4 at 160 to 178 is refused for vdd, Metal4 there is vss} {
    qg::ring::stack_ok $kit vdd 160 178 Metal2 Metal4
} 0

test ring-4.3 {Metal2 to Metal3 at 140 to 158 is refused for vdd} {
    qg::ring::stack_ok $kit vdd 140 158 Metal2 Metal3
} 0

test ring-4.4 {vss lands at 140 to 158 on Metal3 but not through Metal4} {
    list [qg::ring::stack_ok $kit vss 140 158 Metal2 Metal3] \
            [qg::ring::stack_ok $kit vss 140 158 Metal2 Metal4]
} {1 0}

test ring-4.5 {a span just past a rail's edge is refused} {
    list [qg::ring::stack_ok $kit vdd 160 178.001 Metal2 Metal3] \
            [qg::ring::stack_ok $kit vdd 159.999 178 Metal2 Metal3] \
            [qg::ring::stack_ok $kit vdd 142 155.8 Metal3 Metal4] \
            [qg::ring::stack_ok $kit vdd 142 155.801 Metal3 Metal4]
} {0 0 1 0}

test ring-4.6 {Metal1 to Metal2 crosses no rail} {
    qg::ring::stack_ok $kit vdd 150 151 Metal1 Metal2
} 1

test ring-4.7 {iovdd reaches TopMetal2 only inside its narrower TopMetal2 range} {
    list [qg::ring::stack_ok $kit iovdd 70 89 Metal2 TopMetal2] \
            [qg::ring::stack_ok $kit iovdd 66 91.5 Metal2 TopMetal1] \
            [qg::ring::stack_ok $kit iovdd 66 91.5 Metal2 TopMetal2] \
            [qg::ring::stack_ok $kit vdd 142 155 Metal2 TopMetal2]
} {1 1 0 0}

test ring-4.8 {a stack that touches another rail is refused} {
    set touching {rails {vdd {Metal3 {{0.0 10.0}}} vss {Metal3 {{10.0 20.0}}}}}
    list [qg::ring::stack_ok $touching vdd 0 10 Metal2 Metal3] \
            [qg::ring::stack_ok $touching vdd 2 8 Metal2 Metal3]
} {0 1}

test ring-4.9 {an unknown layer, net or span fails} {
    list [ring_test::lacks [ring_test::failure {qg::ring::stack_ok $kit vdd 160 178 Metal2 Metal9}] Metal9] \
            [ring_test::lacks [ring_test::failure {qg::ring::stack_ok $kit pad 160 178 Metal2 Metal3}] pad] \
            [ring_test::lacks [ring_test::failure {qg::ring::stack_ok $kit vdd 160 178 Metal4 Metal3}] Metal4 Metal3] \
            [ring_test::lacks [ring_test::failure {qg::ring::stack_ok $kit vdd 178 160 Metal2 Metal3}] 178 160]
} {{} {} {} {}}

# Keep-out bands

set ring_bands {sides {
    Metal1 {strips {{10.0 20.0 vss}} overhangs {} insets {}}
    NWell {strips {{10.0 20.0 {}}} overhangs {{10.0 20.0 0.5}} insets {}}
    pSD {strips {{0.0 30.0 {}}} overhangs {{10.0 20.0 0.18}} insets {}}
    Metal2 {strips {} overhangs {} insets {{10.0 20.0 0.1} {30.0 40.0 0.21} {50.0 60.0 0.2}}}
}}

test ring-5.1 {a strip keeps the spacing} {
    qg::ring::keepout $ring_bands Metal1 0.18
} {{10.0 20.0 0.18}}

test ring-5.2 {an overhang keeps its depth plus the spacing} {
    qg::ring::keepout $ring_bands NWell 1.8
} {{10.0 20.0 2.3}}

test ring-5.3 {an overhang inside a strip takes the greater depth} {
    qg::ring::keepout $ring_bands pSD 0.31
} {{0.0 10.0 0.31} {10.0 20.0 0.49} {20.0 30.0 0.31}}

test ring-5.4 {an inset keeps the spacing less its gap, none at the gap itself} {
    qg::ring::keepout $ring_bands Metal2 0.21
} {{10.0 20.0 0.11} {50.0 60.0 0.01}}

test ring-5.5 {the envelope keeps the greatest value in both orders} {
    list [qg::ring::envelope {{0 30 0.7} {10 20 0.2}}] \
            [qg::ring::envelope {{10 20 0.2} {0 30 0.7}}] \
            [qg::ring::envelope {{0 30 0.2} {10 20 0.7}}] \
            [qg::ring::envelope {{10 20 0.7} {0 30 0.2}}]
} {{{0 30 0.7}} {{0 30 0.7}} {{0 10 0.2} {10 20 0.7} {20 30 0.2}} {{0 10 0.2} {10 20 0.7} {20 30 0.2}}}

test ring-5.6 {an unknown layer or a bad spacing fails} {
    list [ring_test::lacks [ring_test::failure {qg::ring::keepout $ring_bands Metal7 0.2}] Metal7] \
            [ring_test::lacks [ring_test::failure {qg::ring::keepout $ring_bands Metal1 -0.1}] -0.1 Metal1] \
            [ring_test::lacks [ring_test::failure {qg::ring::keepout $ring_bands Metal1 wide}] wide Metal1]
} {{} {} {}}

# Frame files

test ring-6.1 {a written frame loads back} {
    set file [file join $ring_scratch small.tcl]
    set small [qg::ring::read_lef [ring_test::case minimal.lef]]
    dict set small sides [dict get $ring_bands sides]
    qg::ring::write $small $file
    set loaded [qg::ring::load $file]
    list [dict keys $loaded] [dict get $loaded rails vdd Metal4] \
            [dict get $loaded sides NWell] [info exists ::qg::ring::frame] \
            [glob -nocomplain -directory $ring_scratch *.tmp]
} {{site pitch rails layers sides} {{140.0 155.8}} {strips {{10.0 20.0 {}}} overhangs {{10.0 20.0 0.5}} insets {}} 1 {}}

test ring-6.2 {a frame says who wrote it} {
    set channel [open [file join $ring_scratch small.tcl]]
    set header [lrange [split [read $channel] \n] 0 1]
    close $channel
    ring_test::lacks $header "quellgen ring" "Do not edit"
} {}

test ring-6.3 {writing over a frame replaces it} {
    set file [file join $ring_scratch small.tcl]
    qg::ring::write [dict replace [qg::ring::load $file] pitch 79.0] $file
    dict get [qg::ring::load $file] pitch
} 79.0

test ring-6.4 {a frame that cannot be written fails, naming it} {
    set blocker [file join $ring_scratch blocker]
    close [open $blocker w]
    set file [file join $blocker frame.tcl]
    ring_test::lacks [ring_test::failure {qg::ring::write {pitch 80.0} $file}] $file
} {}

test ring-6.5 {a missing, empty, keyless or broken frame fails, naming it} {
    set empty [file join $ring_scratch empty.tcl]
    set keyless [file join $ring_scratch keyless.tcl]
    set broken [file join $ring_scratch broken.tcl]
    close [open $empty w]
    set channel [open $keyless w]
    puts $channel {set ::qg::ring::frame {site {} pitch 80.0 rails {} layers {}}}
    close $channel
    set channel [open $broken w]
    puts $channel "set ::qg::ring::frame \{"
    close $channel
    set missing [file join $ring_scratch nokit.tcl]
    list [ring_test::lacks [ring_test::failure {qg::ring::load $missing}] $missing missing] \
            [ring_test::lacks [ring_test::failure {qg::ring::load $empty}] $empty "does not set"] \
            [ring_test::lacks [ring_test::failure {qg::ring::load $keyless}] $keyless sides] \
            [ring_test::lacks [ring_test::failure {qg::ring::load $broken}] $broken "cannot read"]
} {{} {} {} {}}

# Side bands of the kit's layout

puts "ring: running quellgen ring on the kit, a few seconds"
set ring_frame_file [file join $ring_scratch build ring.tcl]
set ring_sides_file [file join $ring_scratch build ring.sides.json]
set ring_frame [qg::ring::main [list -out $ring_frame_file]]
set ring_report [qg::ring::read_json $ring_sides_file]
set ring_filler [dict get $ring_report cells sg13g2_Filler200]

test ring-7.1 {quellgen ring writes a frame that loads} {
    set loaded [qg::ring::load $ring_frame_file]
    list [dict keys $loaded] [dict get $loaded pitch] [dict get $loaded rails vdd Metal4]
} {{site pitch rails layers sides} 80.0 {{140.0 155.8}}}

test ring-7.2 {the frame's rails are the LEF's} {
    set loaded [qg::ring::load $ring_frame_file]
    set differ {}
    dict for {rail layers} [dict get $kit rails] {
        dict for {layer ranges} $layers {
            if {[dict get $loaded rails $rail $layer] ne $ranges} {
                lappend differ $rail $layer
            }
        }
    }
    set differ
} {}

test ring-7.3 {Filler200 runs Metal1 strips to both edges} {
    list [ring_test::ys [dict get $ring_filler left Metal1 strips]] [ring_test::ys [dict get $ring_filler right Metal1 strips]]
} [lrepeat 2 {{6.0 33.0} {34.0 61.0} {65.0 89.56} {90.56 114.62} {115.62 140.17} {148.42 148.58} {156.92 157.08} {166.92 167.08}}]

test ring-7.4 {the Filler200 strips carry their labels, iovss taps and a vss tap} {
    lmap row [dict get $ring_filler left Metal1 strips] {lindex $row 2}
} {{} {} iovss iovss iovss {} vss {}}

test ring-7.5 {Filler200 NWell reaches 0.5 um and 0.24 um into the neighbour} {
    list [dict get $ring_filler left NWell overhangs] [dict get $ring_filler right NWell overhangs]
} [lrepeat 2 {{5.38 61.62 0.24} {147.73 149.27 0.5} {166.23 167.77 0.24}}]

test ring-7.6 {Filler200 pSD, TopMetal1 and TopMetal2 overhang by 0.18, 0.34 and 0.5 um} {
    lmap layer {pSD TopMetal1 TopMetal2} {
        lsort -unique [lmap row [dict get $ring_filler left $layer overhangs] {lindex $row 2}]
    }
} {0.18 0.34 0.5}

test ring-7.7 {the merged frame keeps the Filler200 strips and their nets} {
    set strips [dict get $ring_frame sides Metal1 strips]
    list [expr {{156.92 157.08 vss} in $strips}] [expr {{65.0 140.17 iovss} in $strips}] \
            [expr {{166.92 167.08 vdd} in $strips}]
} {1 1 1}

test ring-7.8 {the merged NWell overhang covers the Filler200 one} {
    set covered 0
    foreach row [dict get $ring_frame sides NWell overhangs] {
        lassign $row y0 y1 depth
        if {$y0 <= 147.73 && $y1 >= 149.27 && $depth >= 0.5} {
            set covered 1
        }
    }
    set covered
} 1

test ring-7.9 {the Filler200 Metal1 bar beside its vss strip is an inset of 0.42 um} {
    set found {}
    foreach row [dict get $ring_frame sides Metal1 insets] {
        lassign $row y0 y1 gap
        if {$y0 >= 155.45 && $y1 <= 157.5 && $gap == 0.42} {
            lappend found $y0 $y1
        }
    }
    set found
} {155.45 156.855 157.145 157.5}

test ring-7.10 {keepout on the kit's frame} {
    list [expr {{156.92 157.08 0.18} in [qg::ring::keepout $ring_frame Metal1 0.18]}] \
            [expr {{147.73 149.27 2.42} in [qg::ring::keepout $ring_frame NWell 1.8]}]
} {1 1}

test ring-7.11 {every cell on the site was read, with the LEF's width} {
    list [llength [dict keys [dict get $ring_report cells]]] [dict get $ring_filler width] \
            [dict get $ring_report cells sg13g2_IOPadVdd width]
} {21 1.0 80.0}

# Side-band errors

test ring-8.1 {a missing layout fails, naming it} {
    set gds [file join $ring_scratch nokit.gds]
    set out [file join $ring_scratch missing.json]
    list [catch {exec $ring_python $ring_sidebands $gds $out} message] [ring_test::lacks $message $gds] [file exists $out]
} {1 {} 0}

test ring-8.2 {quellgen ring with a missing layout fails, naming it} {
    set gds [file join $ring_scratch nokit.gds]
    ring_test::lacks [ring_test::failure {qg::ring::main [list -gds $gds -out [file join $ring_scratch nokit.tcl]]}] $gds
} {}

test ring-8.3 {an unreadable layout fails, naming it} {
    set gds [file join $ring_scratch garbled.gds]
    set channel [open $gds w]
    puts $channel "not a layout"
    close $channel
    list [catch {exec $ring_python $ring_sidebands $gds [file join $ring_scratch garbled.json]} message] \
            [ring_test::lacks $message $gds "cannot read"]
} {1 {}}

test ring-8.4 {a layout without the wider fillers fails, naming the first missing cell} {
    set gds [file join $ring_scratch filler_only.gds]
    exec $ring_python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("sg13g2_Filler200")
cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 1000, 180000))
cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 6000, 1000, 33000))
layout.write(sys.argv[1])
} $gds
    list [catch {exec $ring_python $ring_sidebands $gds [file join $ring_scratch filler_only.json]} message] \
            [ring_test::lacks $message sg13g2_Filler400 $gds]
} {1 {}}

test ring-8.5 {a cell on the site whose sides were not read fails} {
    set parsed [qg::ring::parse [ring_test::case minimal.lef]]
    set cells {cells {sg13g2_Filler200 {width 1.0}}}
    ring_test::lacks [ring_test::failure {qg::ring::match_cells $parsed $cells minimal.lef layout.gds}] qg_pad_in minimal.lef
} {}

test ring-8.6 {a cell whose width differs from its LEF SIZE fails} {
    set parsed [qg::ring::parse [ring_test::case minimal.lef]]
    set cells {cells {sg13g2_Filler200 {width 2.0} qg_pad_in {width 80.0} qg_pad_power {width 80.0}}}
    ring_test::lacks [ring_test::failure {qg::ring::match_cells $parsed $cells minimal.lef layout.gds}] sg13g2_Filler200 2.0 1.0
} {}

test ring-8.7 {a garbled side-band file fails, naming it} {
    set file [file join $ring_scratch garbled.json]
    set channel [open $file w]
    puts $channel {{"cells": [1, 2,}}
    close $channel
    ring_test::lacks [ring_test::failure {qg::ring::read_json $file}] $file
} {}

# Command line

test ring-9.1 {an unknown option fails} {
    ring_test::lacks [ring_test::failure {qg::ring::main {-bogus 1}}] -bogus usage
} {}

test ring-9.2 {no PDK_ROOT and no -lef fails} {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set message [ring_test::failure {qg::ring::main [list -out [file join $ring_scratch nokit.tcl]]}]
    set env(PDK_ROOT) $saved
    ring_test::lacks $message PDK_ROOT
} {}

cleanupTests
