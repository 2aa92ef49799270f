# Least forward wiring of qg_string4's floorplans
#   tclsh tests/cases/review/least_wiring.tcl    (make review runs it)

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach file {files rules ring netlist floorplan wiring} {
    source [file join $root src $file.tcl]
}
qg::rules::load [file join $root build rules.tcl]
qg::ring::load [file join $root build ring.tcl]
set frame $::qg::ring::frame
set kit [qg::wiring::read_kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]
set netlist [qg::netlist::read [file join $root build schematic qg_string4.spice] qg_string4]
set devices [dict get $netlist devices]
foreach cell [lsort -unique [lmap device $devices {qg::floorplan::device_cell $device}]] {
    source [file join $root build devices $cell.tcl]
}
set geometry $::qg::device::geometry(npn13G2_nx10)

# Stage 1's feed in release 0.1: the left row of npn13G2 reverse diodes carried vdd from its Via2 under
# vdd's Metal3 down 13.54 um of Metal2 straps, 13.85 um wide, with 360 Via2 cuts. Without Metal4 the
# folded plan has no other way from vdd to stage 1, because Metal3 at 140 to 158 um is vss.
proc release_feed {kit corner} {
    set strap [qg::wiring::strap feed forward metal2 13.54 13.85 1.0 "release 0.1"]
    set stack [qg::wiring::stack feed forward via2 360 1.0 "release 0.1"]
    return [expr {[qg::wiring::resistance $strap $kit $corner] + [qg::wiring::resistance $stack $kit $corner]}]
}

# Sum the forward elements of a plan by kind: straps, plate and buses, cuts
proc sums {elements kit corner} {
    set result [dict create straps 0.0 plate 0.0 cuts 0.0]
    foreach element $elements {
        if {[dict get $element path] ne "forward"} {
            continue
        }
        set value [qg::wiring::resistance $element $kit $corner]
        set name [dict get $element name]
        if {[dict get $element kind] eq "stack"} {
            set key cuts
        } elseif {[string match "plate*" $name] || [string match "bus*" $name]} {
            set key plate
        } else {
            set key straps
        }
        dict set result $key [expr {[dict get $result $key] + $value}]
    }
    return $result
}

# Folded plan with each set of freed layers
set rows {}
foreach {name freed} {"folded, Metal2" {} "folded, Metal2 and Metal3" {Metal3} "folded, Metal2 to Metal4" {Metal3 Metal4}} {
    set plan [qg::floorplan::plan $geometry $devices $frame $freed]
    set elements [qg::wiring::elements $plan $geometry $frame]
    set row [list $name]
    foreach corner {typ wcs} {
        set parts [sums $elements $kit $corner]
        set feed [expr {"Metal4" in $freed ? 0.0 : [release_feed $kit $corner]}]
        dict set parts feed $feed
        lappend row $parts
    }
    lappend rows $row
    puts "least_wiring: $name done"
}

# Straight stack of flat devices, three across and five rows a stage, stage 4 under vss's rails and
# stage 1 at the bottom, fed by a full-width Metal4 sheet from vdd's Metal4 at 140 um. Each stage
# carries its current across its rows on Metal3, the anode and cathode each on half the width, fed and
# collected evenly (a third of each half's end-to-end resistance). The Metal2 strips along the rows
# take their devices' current evenly over the whole width and give it to their half of Metal3 evenly
# over half the width, which counts W / 12 of their resistance per length. The cuts between the
# layers and the islands that the crossing nets need on Metal3 are left out, so the figures are a
# lower bound for this plan.
set width [expr {3 * [lindex [qg::floorplan::device_size $geometry] 0]}]
set stage [expr {5 * [lindex [qg::floorplan::device_size $geometry] 1]}]
set railEdge [lindex [dict get $frame rails vdd Metal4] 0 0]
set stackBottom [expr {$railEdge - 4 * $stage}]
set gap [expr {$railEdge - ($stackBottom + $stage)}]
set cuts [lmap element [qg::wiring::elements [qg::floorplan::plan $geometry $devices $frame] $geometry $frame] {
    expr {[string match "stage * Via1" [dict get $element name]] ? $element : [continue]}
}]
lassign [dict get $geometry outline] - oy0 - oy1
lassign [dict get $geometry emitter] - - - ey1
set anodeStrips [expr {5 * ($ey1 - $oy0)}]
set cathodeStrips [expr {5 * ($oy1 - $ey1 - [qg::rule Mn_e])}]
set row [list "straight stack, Metal2 to Metal4, Metal4 feed sheet"]
foreach corner {typ wcs} {
    set feedSheet [expr {[qg::wiring::unit $kit $corner metal4] * ($gap / $width + ($stage / $width) / 3.0)}]
    set stages [expr {4 * [qg::wiring::unit $kit $corner metal3] * ($stage / ($width / 2.0)) * 2.0 / 3.0}]
    set strips [expr {4 * [qg::wiring::unit $kit $corner metal2] * ($width / 12.0) * (1.0 / $anodeStrips + 1.0 / $cathodeStrips)}]
    set floor 0.0
    foreach element $cuts {
        set floor [expr {$floor + [qg::wiring::resistance $element $kit $corner]}]
    }
    lappend row [dict create straps [expr {$stages + $strips}] plate 0.0 cuts $floor feed $feedSheet]
}
lappend rows $row

# Print the table
puts [format "least_wiring: %-52s %8s %8s %8s %8s %8s   %s" floorplan straps plate cuts feed total corner]
foreach row $rows {
    set name [lindex $row 0]
    foreach corner {typ wcs} parts [lrange $row 1 end] {
        set total [expr {[dict get $parts straps] + [dict get $parts plate] + [dict get $parts cuts] + [dict get $parts feed]}]
        puts [format "least_wiring: %-52s %8.3f %8.3f %8.3f %8.3f %8.3f   %s" $name [dict get $parts straps] \
            [dict get $parts plate] [dict get $parts cuts] [dict get $parts feed] $total $corner]
    }
}
