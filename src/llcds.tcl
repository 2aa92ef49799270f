# LLCDS and LLCDS2 mapping netlists
source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval qg::llcds {
    # Each mapping: the junction that forms the string's diode, what its free terminal joins, and
    # its part in the study. The base-collector mappings follow the cells' diodes; the emitter-base
    # ones follow the thesis's own N+/P-well diode in a deep N-well and are compared only.
    variable mappings {
        bc_shared   {label a diode base-collector free shared    part candidate
            text "base-collector diodes, every emitter on one node fed from vdd through R"}
        bc_stage    {label b diode base-collector free stage     part candidate
            text "base-collector diodes, one emitter node a stage, each through its own R from vdd"}
        bc_tied     {label c1 diode base-collector free tied     part reference
            text "base-collector diodes with each emitter tied to its base (qg_string4's circuit)"}
        bc_floating {label c2 diode base-collector free floating part reference
            text "base-collector diodes with floating emitters"}
        eb_shared   {label d1 diode emitter-base free shared     part comparison
            text "emitter-base diodes, every collector on one node fed from vdd through R (Fig. 4.4)"}
        eb_stage    {label d2 diode emitter-base free stage      part comparison
            text "emitter-base diodes, one collector node a stage, each through its own R from vdd"}
        eb_floating {label d3 diode emitter-base free floating   part comparison
            text "emitter-base diodes with floating collectors"}
        eb_diode    {label d4 diode emitter-base free tied       part comparison
            text "emitter-base diodes with each collector tied to its base (a diode-connected HBT)"}
        bc_ladder   {label e1 diode base-collector free ladder end vss part candidate circuit llcds2
            text "base-collector diodes, a ladder of R from vdd down the emitters of stages 1 to 3, stage 4's emitter on vss"}
        bc_ladder4  {label e2 diode base-collector free ladder end ladder part candidate circuit llcds2
            text "base-collector diodes, a ladder of R from vdd down the emitters of all four stages"}
        eb_ladder   {label d5 diode emitter-base free ladder end vss part comparison circuit llcds2
            text "emitter-base diodes, a ladder of R from vdd down the collectors of stages 1 to 3, stage 4's collector on vss (Fig. 4.5)"}
    }
    variable stages 4
    variable nx 10

    # qg_string4's reverse diode, carried by every mapping so that the pulse with vss positive meets
    # the same path
    variable reverse {count 4 model npn13G2v parameters "Nx=8 El=5"}
}

# One mapping's entry, with its circuit (llcds unless it says llcds2); an unknown name is an error
proc qg::llcds::mapping {name} {
    variable mappings
    if {![dict exists $mappings $name]} {
        error "quellgen llcds: no mapping $name (known: [join [dict keys $mappings] {, }])"
    }
    set entry [dict get $mappings $name]
    if {![dict exists $entry circuit]} {
        dict set entry circuit llcds
    }
    return $entry
}

# Names of every mapping, or of one circuit's
proc qg::llcds::names {{circuit ""}} {
    variable mappings
    if {$circuit eq ""} {
        return [dict keys $mappings]
    }
    return [lmap name [dict keys $mappings] {
        expr {[dict get [qg::llcds::mapping $name] circuit] eq $circuit ? $name : [continue]}
    }]
}

# Whether a mapping has bias resistors
proc qg::llcds::biased {name} {
    return [expr {[dict get [qg::llcds::mapping $name] free] in {shared stage ladder}}]
}

# Nets of one stage of a mapping: {anode cathode free}, free being the net of the terminal that is
# not part of the diode
proc qg::llcds::stage_nets {name stage} {
    variable stages
    set entry [qg::llcds::mapping $name]
    set letter [expr {[dict get $entry diode] eq "base-collector" ? "e" : "c"}]
    set anode [expr {$stage == 1 ? "vdd" : "n[expr {$stage - 1}]"}]
    set cathode [expr {$stage == $stages ? "vss" : "n$stage"}]
    switch -- [dict get $entry free] {
        shared {set node $letter}
        stage - floating {set node $letter$stage}
        tied {set node $anode}
        ladder {
            set node $letter$stage
            if {$stage == $stages && [dict get $entry end] eq "vss"} {
                set node vss
            }
        }
    }
    return [list $anode $cathode $node]
}

# Text of the .subckt llcds (ports vdd vss) of one mapping with devices a stage; the bias resistors
# take the value {rbias}, which the bench sets, or are drawn as the kit's resistor given as
# {model M width W length L} (um), their substrate on vss
proc qg::llcds::subckt {name devices {drawn ""}} {
    variable stages
    variable nx
    variable reverse
    set entry [qg::llcds::mapping $name]
    if {![string is integer -strict $devices] || $devices < 1} {
        error "quellgen llcds: $devices devices a stage is not a positive count"
    }
    set diode [dict get $entry diode]
    set free [dict get $entry free]

    set lines [list "* $name: [dict get $entry text]" \
        "* $stages stages of $devices npn13G2 (Nx=$nx) a stage, [dict get $reverse count] reverse diodes, ideal wires" \
        ".subckt llcds vdd vss"]

    # stage k runs from its anode n(k-1) to its cathode n(k), with its free terminal on node
    set letter [expr {$diode eq "base-collector" ? "e" : "c"}]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lassign [qg::llcds::stage_nets $name $stage] anode cathode node
        for {set index 1} {$index <= $devices} {incr index} {
            if {$diode eq "base-collector"} {
                set pins [list $cathode $anode $node vss]
            } else {
                set pins [list $node $anode $cathode vss]
            }
            lappend lines "xq${stage}_$index [join $pins { }] npn13G2 Nx=$nx"
        }
    }

    # bias resistors
    switch -- $free {
        shared {
            lappend lines "rbias vdd $letter {rbias}"
        }
        stage {
            for {set stage 1} {$stage <= $stages} {incr stage} {
                lappend lines "rbias$stage vdd $letter$stage {rbias}"
            }
        }
        ladder {
            # rbias1 from vdd to stage 1's node, then one between each node and the next
            set last [expr {[dict get $entry end] eq "vss" ? $stages - 1 : $stages}]
            set above vdd
            for {set stage 1} {$stage <= $last} {incr stage} {
                lappend lines "rbias$stage $above $letter$stage {rbias}"
                set above $letter$stage
            }
        }
    }

    # reverse diodes, base-collector junctions from vss to vdd
    for {set index 1} {$index <= [dict get $reverse count]} {incr index} {
        lappend lines "xqr$index vdd vss vss vss [dict get $reverse model] [dict get $reverse parameters]"
    }
    # drawn resistors in place of the ideal ones
    if {$drawn ne ""} {
        foreach key {model width length} {
            if {![dict exists $drawn $key]} {
                error "quellgen llcds: a drawn resistor needs its $key"
            }
        }
        set lines [lmap line $lines {
            if {[regexp {^(rbias[0-9]*) (\S+) (\S+) \{rbias\}$} $line -> resistor above below]} {
                format "x%s %s %s vss %s w=%.6gu l=%.6gu" $resistor $above $below [dict get $drawn model] \
                    [dict get $drawn width] [dict get $drawn length]
            } else {
                set line
            }
        }]
    }
    lappend lines ".ends llcds"
    return [join $lines \n]\n
}

# Each stage's region as the thesis names its parasitic transistor, from an operating point's net
# voltages: {region vbe vbc} a stage. In both junction families the thesis's V_BE is the stage's
# anode less its cathode and its V_BC the anode less the stage's free terminal (the deep N-well's
# place). A junction is forward when its voltage is above zero.
proc qg::llcds::regions {name voltages} {
    variable stages
    set result {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lassign [qg::llcds::stage_nets $name $stage] anode cathode node
        foreach net [list $anode $cathode $node] {
            if {![dict exists $voltages $net] || ![string is double -strict [dict get $voltages $net]]} {
                error "quellgen llcds: no voltage of $net for $name's stage $stage"
            }
        }
        set vbe [expr {[dict get $voltages $anode] - [dict get $voltages $cathode]}]
        set vbc [expr {[dict get $voltages $anode] - [dict get $voltages $node]}]
        if {$vbe > 0} {
            set region [expr {$vbc > 0 ? "saturated" : "active"}]
        } else {
            set region [expr {$vbc > 0 ? "inverse" : "off"}]
        }
        lappend result [list $region $vbe $vbc]
    }
    return $result
}

# Write one mapping's netlist and return its path
proc qg::llcds::netlist {name devices path {drawn ""}} {
    file mkdir [file dirname $path]
    qg::write_file [qg::llcds::subckt $name $devices $drawn] $path
    return $path
}

# Bias resistor instances of a netlist's .subckt llcds, in lower case
proc qg::llcds::resistors {path} {
    set inside 0
    set found {}
    foreach line [split [qg::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "llcds"}]
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match rbias* $head]} {
            lappend found $head
        }
    }
    return $found
}
