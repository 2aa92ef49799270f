# Rail resistance tests

package require tcltest 2.5
namespace import ::tcltest::*

# Every suite shares one interpreter, so this one keeps its helpers in the
# namespace rails_test
namespace eval ::rails_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join [temporaryDirectory] rails]
    variable tech ""
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    }
}
file delete -force $rails_test::scratch
file mkdir $rails_test::scratch
source [file join $rails_test::root src rails.tcl]

proc ::rails_test::progress {message} {
    puts "rails: $message"
    flush stdout
}

# Copy the kit's extraction rules with one line edited, the first after a variants
# line that matches the pattern, and return the copy and that line's number. An
# empty replacement deletes the line.
proc ::rails_test::planted {name variants pattern replacement} {
    variable tech
    variable scratch
    set handle [open $tech]
    set lines [split [read $handle] \n]
    close $handle
    set start [lsearch -exact $lines $variants]
    if {$start < 0} {
        error "the kit's rules have no line '$variants'"
    }
    set index [lsearch -start $start -regexp $lines $pattern]
    if {$index < 0} {
        error "no line after '$variants' matches $pattern"
    }
    if {$replacement eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index [regsub $pattern [lindex $lines $index] $replacement]
    }
    set path [file join $scratch $name.tech]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return [list $path [expr {$index + 1}]]
}

proc ::rails_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::rails_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, got: $message"
}

proc ::rails_test::near {value expected} {
    return [expr {abs($value - $expected) <= 1e-4 * abs($expected)}]
}

# Write a one-macro LEF whose rails cross it on the given layers and pieces
proc ::rails_test::lef {name width rails} {
    variable scratch
    set lines [list "VERSION 5.7 ;" "MACRO $name" "    CLASS PAD SPACER ;" "    SIZE $width BY 180.000 ;"]
    dict for {rail layers} $rails {
        lappend lines "  PIN $rail"
        dict for {layer pieces} $layers {
            foreach piece $pieces {
                lappend lines "    PORT" "      LAYER $layer ;" "        RECT 0.000 [lindex $piece 0] $width [lindex $piece 1] ;" "    END"
            }
        }
        lappend lines "  END $rail"
    }
    lappend lines "END $name" "END LIBRARY"
    set path [file join $scratch $name.lef]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# The planned freed layout: iovdd and iovss keep Metal5 and up, vdd and vss every layer
proc ::rails_test::freed_rails {frame} {
    set rails {}
    dict for {rail layers} [dict get $frame rails] {
        dict for {layer pieces} $layers {
            if {$rail in {iovdd iovss} && $layer in {Metal3 Metal4}} {
                continue
            }
            dict set rails $rail $layer $pieces
        }
    }
    return $rails
}

namespace eval ::rails_test {
    variable frame [qg::ring::load [file join $root build ring.tcl]]
    progress "reading the kit's sheet resistances from $tech"
    variable kit [qg::rails::sheets $tech]
}

# Hand calculations

# vdd at typ across 74 um on Metal3 to TopMetal1, from the frame's pieces and the
# kit's () variant: Metal3 160-178 (18 um), Metal4 140-155.8 (15.8 um), Metal5
# 140-158 (18 um) at 0.088 ohm/sq and TopMetal1 140-158 (18 um) at 0.018 ohm/sq.
# G = (18 + 15.8 + 18) / (0.088 * 74) + 18 / (0.018 * 74)
#   = 51.8 / 6.512 + 18 / 1.332 = 7.95455 + 13.51351 = 21.46806 S, R = 46.581 mohm
test rails-1.1 {vdd at typ across qg_string4's width matches the hand calculation} {
    set value [qg::rails::across $rails_test::frame vdd {Metal3 Metal4 Metal5 TopMetal1} 74.0 $rails_test::kit typ]
    list [format %.3f [expr {$value * 1000}]] [rails_test::near $value 0.046581]
} {46.581 1}

# iovdd at wcs on TopMetal2 alone: pieces 67.5-90 and 95-117.5 (45 um together) at
# the (hrhc) variant's 0.015 ohm/sq, R = 0.015 * 74 / 45 = 24.667 mohm
test rails-1.2 {iovdd at wcs on TopMetal2 matches the hand calculation} {
    set value [qg::rails::across $rails_test::frame iovdd TopMetal2 74.0 $rails_test::kit wcs]
    list [format %.3f [expr {$value * 1000}]] [rails_test::near $value [expr {0.015 * 74 / 45.0}]]
} {24.667 1}

test rails-1.3 {TopMetal1 and TopMetal2 take the kit's metal6 and metal7 at each corner} {
    lmap corner {typ wcs} {
        lmap layer {Metal5 TopMetal1 TopMetal2} {dict get $rails_test::kit $corner $layer value}
    }
} {{0.088 0.018 0.011} {0.103 0.021 0.015}}

test rails-1.4 {read_kit keeps its own layer list after the rails are read} {
    set before $::qg::wiring::layers
    qg::rails::sheets $rails_test::tech
    expr {$::qg::wiring::layers eq $before}
} 1

test rails-1.5 {each sheet value names the file and the line it was read from} {
    set handle [open $rails_test::tech]
    set lines [split [read $handle] \n]
    close $handle
    lmap {corner layer magic} {typ Metal3 metal3 wcs TopMetal2 metal7} {
        set entry [dict get $rails_test::kit $corner $layer]
        list [expr {[dict get $entry file] eq $rails_test::tech}] [regexp "/$magic\\s" [lindex $lines [dict get $entry line]-1]]
    }
} {{1 1} {1 1}}

# Inputs that must fail

test rails-2.1 {a layer the frame does not give the rail fails, naming it} {
    rails_test::lacks [rails_test::failure {qg::rails::across $rails_test::frame vdd {Metal5 TopMetal2} 74.0 $rails_test::kit typ}] \
        "no vdd on TopMetal2"
} {}

test rails-2.2 {a layer given twice fails} {
    rails_test::lacks [rails_test::failure {qg::rails::across $rails_test::frame vss {Metal5 Metal5} 74.0 $rails_test::kit typ}] \
        "a layer twice"
} {}

test rails-2.3 {a width of 0 fails} {
    rails_test::lacks [rails_test::failure {qg::rails::across $rails_test::frame vss Metal5 0 $rails_test::kit typ}] "width 0"
} {}

test rails-2.4 {a garbled width fails} {
    rails_test::lacks [rails_test::failure {qg::rails::across $rails_test::frame vss Metal5 74um $rails_test::kit typ}] "width 74um"
} {}

test rails-2.5 {rules without metal7 at wcs fail, naming the layer and the corner} {
    lassign [rails_test::planted no_metal7 "variants (hrhc),(hrlc)" {^\s*resist \(allm7\)/metal7\s} ""] path
    rails_test::lacks [rails_test::failure {qg::rails::sheets $path}] metal7 "(hrhc)" wcs
} {}

test rails-2.6 {a garbled metal6 value fails, naming the line} {
    lassign [rails_test::planted garbled_metal6 "variants (),(lvs)" {(/metal6\s+)[0-9]+} {\11B}] path line
    rails_test::lacks [rails_test::failure {qg::rails::sheets $path}] "garbled_metal6.tech line $line" metal6
} {}

test rails-2.7 {missing rules fail} {
    rails_test::lacks [rails_test::failure {qg::rails::sheets [file join $rails_test::scratch none.tech]}] none.tech
} {}

test rails-2.8 {a corner the sheets lack fails} {
    rails_test::lacks [rails_test::failure {qg::rails::across $rails_test::frame vss Metal5 74.0 $rails_test::kit slow}] \
        "Metal5 at the slow corner"
} {}

# Layers kept by a cell's LEF

test rails-3.1 {the freed LEF keeps Metal5 and up for iovdd and iovss and every layer for vdd and vss} {
    set cell [qg::rails::kept $rails_test::frame [rails_test::lef qg_freed 74.000 [rails_test::freed_rails $rails_test::frame]]]
    list [dict get $cell width] [dict get $cell layers]
} {74.0 {vdd {Metal3 Metal4 Metal5 TopMetal1} vss {Metal3 Metal4 Metal5 TopMetal1} iovdd {Metal5 TopMetal1 TopMetal2} iovss {Metal5 TopMetal1 TopMetal2}}}

test rails-3.2 {a layer with only some of a rail's pieces fails} {
    set rails [rails_test::freed_rails $rails_test::frame]
    dict set rails iovss Metal3 {{7.0 32.5} {34.5 60.0}}
    rails_test::lacks [rails_test::failure {qg::rails::kept $rails_test::frame [rails_test::lef qg_partial 74.000 $rails]}] \
        "PIN iovss" Metal3 "2 of the frame's 3 pieces"
} {}

test rails-3.3 {a piece that stops short of the cell's width does not count} {
    set rails [rails_test::freed_rails $rails_test::frame]
    set path [rails_test::lef qg_short 74.000 $rails]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub {RECT 0.000 140.0 74.000 155.8} $text {RECT 0.000 140.0 73.999 155.8}]
    close $handle
    dict get [qg::rails::kept $rails_test::frame $path] layers vdd
} {Metal3 Metal5 TopMetal1}

test rails-3.4 {a LEF without a rail's pin fails} {
    set rails [rails_test::freed_rails $rails_test::frame]
    dict unset rails vss
    rails_test::lacks [rails_test::failure {qg::rails::kept $rails_test::frame [rails_test::lef qg_novss 74.000 $rails]}] "no PIN vss"
} {}

test rails-3.5 {the table sets the cell's kept layers beside all of the filler's} {
    set cell [qg::rails::kept $rails_test::frame [rails_test::lef qg_freed 74.000 [rails_test::freed_rails $rails_test::frame]]]
    set row [lindex [qg::rails::table $rails_test::frame $cell $rails_test::kit] 2]
    lassign $row rail layers filler typ_cell typ_filler wcs_cell wcs_filler
    list $rail $layers $filler \
        [rails_test::near $typ_cell [qg::rails::across $rails_test::frame iovdd {Metal5 TopMetal1 TopMetal2} 74.0 $rails_test::kit typ]] \
        [rails_test::near $wcs_filler [qg::rails::across $rails_test::frame iovdd $filler 74.0 $rails_test::kit wcs]] \
        [expr {$typ_cell > $typ_filler && $wcs_cell > $typ_cell}]
} {iovdd {Metal5 TopMetal1 TopMetal2} {Metal3 Metal4 Metal5 TopMetal1 TopMetal2} 1 1 1}

test rails-4.1 {the command prints one row per rail and fails without a cell} {
    set path [rails_test::lef qg_freed 74.000 [rails_test::freed_rails $rails_test::frame]]
    set output [exec [info nameofexecutable] [file join $rails_test::root src rails.tcl] $path 2>@1]
    set failed [catch {exec [info nameofexecutable] [file join $rails_test::root src rails.tcl] 2>@1} message]
    list [llength [lsearch -all -regexp [split $output \n] {^(vdd|vss|iovdd|iovss) }]] \
        [rails_test::lacks $output "9.862" "8.542"] $failed [rails_test::lacks $message "give one cell"]
} {4 {} 1 {}}

cleanupTests
