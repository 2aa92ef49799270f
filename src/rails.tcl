# Rail resistance across a cell

source [file join [file dirname [file normalize [info script]]] ring.tcl]
source [file join [file dirname [file normalize [info script]]] wiring.tcl]

namespace eval ::qg::rails {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]

    # Names of the rail layers in the kit's Magic extraction rules
    variable magic_names {Metal3 metal3 Metal4 metal4 Metal5 metal5 TopMetal1 metal6 TopMetal2 metal7}
    variable corners {typ wcs}

    variable usage {usage: tclsh src/rails.tcl [-frame FILE] [-tech FILE] CELL|CELL.lef

  CELL          takes the width and the kept layers from build/lef/CELL.lef
  CELL.lef      takes them from that LEF
  -frame FILE   ring frame (default: build/ring.tcl)
  -tech FILE    Magic extraction rules (default: the kit's ihp-sg13g2-extract.tech)}
}

proc ::qg::rails::fail {message} {
    return -code error -errorcode {QG RAILS} "rails: $message"
}

# Sheet resistances of the rail layers, by res corner and LEF layer name
proc ::qg::rails::sheets {path} {
    variable magic_names

    set kit [qg::wiring::read_kit $path [dict values $magic_names]]

    set sheets {}
    dict for {corner values} $kit {
        dict for {layer magic} $magic_names {
            dict set sheets $corner $layer [dict get $values $magic]
        }
    }
    return $sheets
}

# Resistance in ohm of one rail across a width on some layers. Each piece of the
# frame is a strip of height h with Rs * W / h, and pieces and layers are in parallel.
proc ::qg::rails::across {frame rail layers width sheets corner} {
    if {![string is double -strict $width] || $width <= 0} {
        fail "width $width is not a length"
    }
    if {![dict exists $frame rails $rail]} {
        fail "the ring frame has no rail $rail, only [dict keys [dict get $frame rails]]"
    }
    if {![llength $layers]} {
        fail "$rail is given no layer"
    }
    if {[llength [lsort -unique $layers]] != [llength $layers]} {
        fail "$rail is given a layer twice: $layers"
    }
    set conductance 0.0
    foreach layer $layers {
        if {![dict exists $frame rails $rail $layer]} {
            fail "the ring frame has no $rail on $layer, only on [dict keys [dict get $frame rails $rail]]"
        }
        if {![dict exists $sheets $corner $layer value]} {
            fail "no sheet resistance of $layer at the $corner corner"
        }
        set sheet [dict get $sheets $corner $layer value]
        foreach piece [dict get $frame rails $rail $layer] {
            lassign $piece low high
            set conductance [expr {$conductance + ($high - $low) / ($sheet * $width)}]
        }
    }
    return [expr {1.0 / $conductance}]
}

# Width and kept layers of each rail from a cell's LEF. A layer is kept when the
# LEF crosses the cell with every piece of the rail on it, and a layer with only
# some of the pieces cannot be judged.
proc ::qg::rails::kept {frame lef} {
    set macros [dict get [qg::ring::parse $lef] macros]
    if {[dict size $macros] != 1} {
        fail "LEF $lef holds [dict size $macros] macros, not one"
    }
    set macro [lindex [dict keys $macros] 0]
    set entry [dict get $macros $macro]
    if {![dict exists $entry size width]} {
        fail "LEF $lef: MACRO $macro has no SIZE"
    }
    set width [dict get $entry size width]

    set kept {}
    dict for {rail layers} [dict get $frame rails] {
        if {![dict exists $entry pins $rail]} {
            fail "LEF $lef: MACRO $macro has no PIN $rail"
        }
        set pins [dict get $entry pins $rail]
        dict set kept $rail {}
        dict for {layer pieces} $layers {
            set found 0
            foreach piece $pieces {
                lassign $piece low high
                foreach rect [expr {[dict exists $pins $layer] ? [dict get $pins $layer] : {}}] {
                    lassign $rect x0 y0 x1 y1
                    if {abs($x0) < 1e-6 && abs($x1 - $width) < 1e-6 && abs($y0 - $low) < 1e-6 && abs($y1 - $high) < 1e-6} {
                        incr found
                        break
                    }
                }
            }
            if {$found == [llength $pieces]} {
                dict lappend kept $rail $layer
            } elseif {$found} {
                fail "LEF $lef: PIN $rail crosses MACRO $macro on $layer with $found of the frame's [llength $pieces] pieces"
            }
        }
        if {![llength [dict get $kept $rail]]} {
            fail "LEF $lef: PIN $rail crosses MACRO $macro on no layer"
        }
    }
    return [dict create cell $macro width $width layers $kept]
}

# Rows of rail, layers and resistances of the cell and the filler over the cell's width
proc ::qg::rails::table {frame cell sheets} {
    variable corners
    set width [dict get $cell width]
    set rows {}
    dict for {rail layers} [dict get $cell layers] {
        set filler [dict keys [dict get $frame rails $rail]]
        set row [list $rail $layers $filler]
        foreach corner $corners {
            lappend row [across $frame $rail $layers $width $sheets $corner] [across $frame $rail $filler $width $sheets $corner]
        }
        lappend rows $row
    }
    return $rows
}

proc ::qg::rails::main {argv} {
    variable root
    variable usage
    variable corners

    set frame_file [file join $root build ring.tcl]
    set tech ""
    set specs {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            -frame - -tech {
                if {![llength $argv]} {
                    fail "$word needs a value\n$usage"
                }
                set argv [lassign $argv value]
                if {$word eq "-frame"} {
                    set frame_file $value
                } else {
                    set tech $value
                }
            }
            -h - -help - --help {
                puts $usage
                return 0
            }
            -* {
                fail "unknown option $word\n$usage"
            }
            default {
                lappend specs $word
            }
        }
    }
    if {[llength $specs] != 1} {
        fail "give one cell\n$usage"
    }
    set spec [lindex $specs 0]
    set lef [expr {[file extension $spec] eq ".lef" ? $spec : [file join $root build lef $spec.lef]}]
    if {$tech eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set, give -tech"
        }
        set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    }

    puts "rails: frame $frame_file, sheet resistances from $tech"
    set frame [qg::ring::load $frame_file]
    set sheets [sheets $tech]
    set cell [kept $frame $lef]
    puts "rails: [dict get $cell cell] from $lef, [dict get $cell width] um wide"

    # Print one row per rail in milliohm
    set heading [list rail "cell layers" "filler layers"]
    foreach corner $corners {
        lappend heading "cell $corner" "filler $corner"
    }
    puts [format "%-6s %-40s %-40s %10s %10s %10s %10s" {*}$heading]
    foreach row [table $frame $cell $sheets] {
        set values [lmap value [lrange $row 3 end] {format %.3f [expr {$value * 1000}]}]
        puts [format "%-6s %-40s %-40s %10s %10s %10s %10s" {*}[lrange $row 0 2] {*}$values]
    }
    puts "rails: resistances in mohm across [dict get $cell width] um"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq $::qg::rails::script} {
    if {[catch {::qg::rails::main $argv} message]} {
        puts stderr $message
        exit 2
    }
    exit 0
}
