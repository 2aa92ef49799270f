# LLCDS2 ladder hand calculation
foreach file {files spice corners llcds rsweep} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}
namespace eval qg::ladder {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The hand figures and the bench's are one operating point worked two ways, so they must agree
    # far inside a factor of 2: the total within 0.1% and each drop below the rail within 1%.
    variable total_bound 0.001
    variable drop_bound 0.01
}

# Copy of a ladder netlist with a 0 V ammeter in series with stage 1's anodes (vqg_anode), the top
# of the ladder (vqg_top, rbias1's end at vdd), the reverse diodes (vqg_reverse) and each stage's
# free terminals on each ladder node (vqg_pin_NODE); returns the ladder's nodes, top first
proc qg::ladder::metered {netlist output} {
    if {![file readable $netlist]} {
        error "quellgen ladder: the netlist $netlist is missing"
    }
    set inside 0
    set lines {}
    set ladder {}
    set pins {}
    set seen {}
    foreach line [split [qg::read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq "llcds"} {
            set inside 1
        } elseif {$head eq ".ends"} {
            set inside 0
        }
        if {!$inside || [string index $head 0] in {* .} || $head eq ""} {
            lappend lines $line
            continue
        }

        # ladder resistors: the first one's end at vdd goes through vqg_top
        if {[regexp {^rbias([0-9]+)$} $head -> index]} {
            lassign [lrange $words 1 2] above below
            if {$index == 1} {
                if {$above ne "vdd"} {
                    error "quellgen ladder: rbias1 in $netlist does not hang from vdd"
                }
                set above qg_top
                lappend seen top
            }
            lappend ladder $below
            lappend lines [join [concat [list [lindex $words 0] $above $below] [lrange $words 3 end]] " "]
            continue
        }

        # reverse diodes
        if {[string match xqr* $head]} {
            lappend lines [join [lreplace $words 1 1 qg_reverse] " "]
            lappend seen reverse
            continue
        }

        # string devices: stage 1's base at vdd, and each pin on a ladder node through that node's ammeter
        if {![regexp {^xq([0-9]+)_[0-9]+$} $head -> stage]} {
            error "quellgen ladder: cannot read '$line' in $netlist"
        }
        set pinned {}
        foreach pin [lrange $words 1 4] {
            if {$pin eq "vdd" && $stage == 1} {
                set pin qg_anode
                lappend seen anode
            } elseif {[regexp {^[ec][0-9]+$} $pin]} {
                dict set pins $pin 1
                set pin qg_pin_$pin
            }
            lappend pinned $pin
        }
        lappend lines [join [concat [list [lindex $words 0]] $pinned [lrange $words 5 end]] " "]
    }
    foreach part {top anode reverse} {
        if {$part ni $seen} {
            error "quellgen ladder: $netlist has no [dict get {top {rbias1 from vdd} anode {stage 1 anode on vdd} reverse {reverse diode}} $part]"
        }
    }

    # ammeters, placed before the end of the subcircuit
    set meters [list "vqg_top vdd qg_top 0" "vqg_anode vdd qg_anode 0" "vqg_reverse vdd qg_reverse 0"]
    foreach node $ladder {
        if {![dict exists $pins $node]} {
            error "quellgen ladder: no device pin hangs on the ladder node $node in $netlist"
        }
        lappend meters "vqg_pin_$node $node qg_pin_$node 0"
    }
    set index [lsearch -regexp $lines {^\.ends}]
    set lines [linsert $lines $index {*}$meters]
    qg::write_file [join $lines \n] $output
    return $ladder
}

# One operating point of the metered netlist at resistance value: each ammeter's current (A) and
# the current vdd delivers
proc qg::ladder::currents {metered ladder corner value folder} {
    set deck [file join $::qg::ladder::root benches llcds_rsweep.sp]
    file mkdir $folder
    set header [file join $folder header.spice]
    qg::write_file [qg::corners::header $corner] $header
    set names [concat {top anode reverse} [lmap node $ladder {string cat pin_ $node}]]
    set lines [list ".include [file normalize $header]" ".include [file normalize $metered]" ".param rbias=$value" ".control" "op"]
    lappend lines "let qg_i = -i(vvdd)" "echo \"supply = \$&qg_i\""
    foreach name $names {
        lappend lines "let qg_i = i(v.xdut.vqg_$name)" "echo \"$name = \$&qg_i\""
    }
    lappend lines ".endc"
    return [qg::spice::run $folder [qg::spice::compose $deck $lines] [concat supply $names]]
}

# Equation 21: the total leakage is the anode current and the ladder's, with the reverse diodes
proc qg::ladder::total {currents} {
    return [expr {[dict get $currents anode] + [dict get $currents top] + [dict get $currents reverse]}]
}

# Equations 23, 30 and 34: each ladder node's drop below the rail, from the current each resistor
# carries, which is the ladder's top current less every pin current taken above it. Returns
# {drops end}, end being what the last node has left over after its own pins, which is zero.
proc qg::ladder::drops {currents ladder value} {
    set carried [dict get $currents top]
    set drop 0.0
    set drops {}
    foreach node $ladder {
        set drop [expr {$drop + $value * $carried}]
        dict set drops $node $drop
        set carried [expr {$carried - [dict get $currents pin_$node]}]
    }
    return [list $drops $carried]
}

# Compare the hand figures with the bench's at one point: total against the sweep's leakage (nA)
# and every drop against the sweep's node voltages. Returns the misses, none when they agree.
proc qg::ladder::check {currents ladder value leak_na voltages} {
    variable total_bound
    variable drop_bound
    set misses {}
    set total [expr {[qg::ladder::total $currents] * 1e9}]
    if {![string is double -strict $leak_na] || $leak_na <= 0} {
        error "quellgen ladder: '$leak_na' is no leakage"
    }
    if {abs($total / $leak_na - 1.0) > $total_bound} {
        lappend misses [format "equation 21 gives %.6g nA, the bench %.6g nA" $total $leak_na]
    }
    lassign [qg::ladder::drops $currents $ladder $value] drops left
    if {abs($left) > $drop_bound * abs([dict get $currents top])} {
        lappend misses [format "the ladder's end keeps %.3g A of its top's %.3g A" $left [dict get $currents top]]
    }
    foreach node $ladder {
        foreach net [list vdd $node] {
            if {![dict exists $voltages $net]} {
                error "quellgen ladder: the bench gives no voltage of $net"
            }
        }
        set bench [expr {[dict get $voltages vdd] - [dict get $voltages $node]}]
        set hand [dict get $drops $node]
        if {abs($hand - $bench) > $drop_bound * abs($bench)} {
            lappend misses [format "%s: %.6g V below the rail from the currents, %.6g V on the bench" $node $hand $bench]
        }
    }
    return $misses
}
