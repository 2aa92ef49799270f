# Magic entry for one cell
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {files rules ring floorplan netlist draw wiring sheet} {
    source [file join $root src $file.tcl]
}

proc qg::build {root cell} {
    qg::rules::load [file join $root build rules.tcl]
    qg::ring::load [file join $root build ring.tcl]
    set frame $::qg::ring::frame
    set netlist [qg::netlist::read [file join $root build schematic $cell.spice] $cell]
    set devices [dict get $netlist devices]

    # one device cell for every size in the netlist; the npn13G2 of the string or the link share one
    set cells [lsort -unique [lmap device $devices {qg::floorplan::device_cell $device}]]
    foreach deviceCell $cells {
        source [file join $root build devices $deviceCell.tcl]
    }
    set main [lsearch -all -inline -glob $cells npn13G2_*]
    if {[llength $main] != 1} {
        error "quellgen build: $cell holds npn13G2 of [llength $main] sizes ([join $main {, }]), the floorplan places one"
    }
    set geometry $::qg::device::geometry([lindex $main 0])

    set plan [qg::floorplan::plan $geometry $devices $frame]
    dict set plan cell $cell
    puts "quellgen build: $cell [dict get $plan cell_width] x [dict get $plan cell_height] um,\
        [dict get $plan columns] columns, [dict get $plan rows] rows a block, [llength [dict get $plan shapes]] shapes"

    # series resistance of the straps and via stacks
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    set kit [qg::wiring::read_kit $tech]
    set elements [qg::wiring::elements $plan $geometry $frame]
    set typical [qg::wiring::write $cell $elements $kit [file join $root build wiring $cell.lib]]
    puts "quellgen build: $cell wiring at typ [format %.3f [dict get $typical forward]] ohm forward,\
        [format %.3f [dict get $typical reverse]] ohm reverse"

    # draw
    gds readonly true
    gds rescale false
    foreach deviceCell $cells {
        gds read [file join $root build devices $deviceCell.gds]
    }
    qg::draw::place_devices $plan [lindex $main 0]
    qg::draw::paint_shapes [dict get $plan shapes]
    qg::draw::label_ports [dict get $plan shapes] [dict get $netlist ports]
    qg::draw::set_boundary [dict get $plan cell_width] [dict get $plan cell_height]
    qg::draw::write_gds $cell [file join $root build gds $cell.gds]

    # input of the sheet solve of the drawn metal, each device as its stated resistance
    qg::sheet::write_input [file join $root build wiring $cell.sheet.json] $cell [file join $root build gds $cell.gds] \
        [dict get $plan cell_width] [dict get $plan cell_height] $frame [qg::wiring::read_kit $tech $::qg::sheet::order] \
        [qg::sheet::devices $plan [array get ::qg::device::geometry] $::qg::sheet::resistance] \
        [qg::sheet::nets [dict get $plan kind]]

    # keep the plan for the views and the resistance figures
    qg::write_file "# $cell floorplan, written by src/build_cell.tcl, do not edit\n[list set ::qg::plan($cell) $plan]\n" \
        [file join $root build gds $cell.plan.tcl]
}

if {[catch {qg::build $root $::env(QG_CELL)} message]} {
    puts stderr $message
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
