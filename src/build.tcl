# Build steps run from bin/quellgen
foreach file {rules ring schematic views netlist floorplan sheet} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}
namespace eval qg {}

proc qg::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "quellgen: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc qg::run {what args} {
    puts "quellgen: $what"
    if {[catch {exec {*}$args 2>@1} output options]} {
        puts $output
        error "quellgen: $what failed"
    }
    return $output
}

# Write the kit's npn13G2 or npn13G2V PCell at one size into build/devices, with its measured terminals.
# The kit's PCell library writes its modules to fixed names in TMPDIR and deletes them, so each
# run takes a folder of its own.
proc qg::draw_npn {root nx {model npn13G2} {length ""}} {
    set kit [kit]
    set temporary [file join $root build tmp klayout.[pid]]
    set options [list -rd MODEL=$model -rd NX=$nx]
    set what "$model Nx=$nx"
    if {$length ne ""} {
        lappend options -rd LE=$length
        append what " le=${length}u"
    }
    file mkdir $temporary
    try {
        run "$what from SG13_dev" env KLAYOUT_PATH=[file join $kit libs.tech klayout] TMPDIR=$temporary \
            klayout -zz -r [file join $root devices npn.py] {*}$options -rd OUTDIR=[file join $root build devices]
    } finally {
        file delete -force $temporary
    }
}

# Draw the PCell behind a device cell name of qg::floorplan::device_cell
proc qg::draw_cell {root cell} {
    if {[regexp {^npn13G2_nx(\d+)$} $cell -> nx]} {
        draw_npn $root $nx
    } elseif {[regexp {^npn13G2V_nx(\d+)_le([0-9p]+)$} $cell -> nx length]} {
        draw_npn $root $nx npn13G2V [string map {p .} $length]
    } else {
        error "quellgen build: no PCell draws the device cell $cell"
    }
}

proc qg::build_cell {root cell} {
    set kit [kit]
    set schematic [file join $root cells $cell $cell.sch]
    if {![file readable $schematic]} {
        error "quellgen build: $schematic is missing"
    }
    foreach needed {rules ring} {
        if {![file readable [file join $root build $needed.tcl]]} {
            error "quellgen build: build/$needed.tcl is missing, run `quellgen $needed` first"
        }
    }

    # netlist into a scratch folder, so that a failed run leaves the old netlist in place
    set netlists [file join $root build schematic]
    set scratch [file join $netlists tmp.[pid]]
    file mkdir $scratch
    try {
        puts "quellgen: xschem netlist of $cell"
        set written [qg::schematic::netlist $schematic $scratch $cell]
        file rename -force $written [file join $netlists $cell.spice]
    } finally {
        file delete -force $scratch
    }

    # devices from the kit's PCells, one per size
    set devices [dict get [qg::netlist::read [file join $netlists $cell.spice] $cell] devices]
    foreach deviceCell [lsort -unique [lmap device $devices {qg::floorplan::device_cell $device}]] {
        draw_cell $root $deviceCell
    }

    # layout; the edge-fed libraries of an earlier layout go first, so that none outlives its layout
    set gds [file join $root build gds $cell.gds]
    set input [file join $root build wiring $cell.sheet.json]
    file delete {*}[dict values [edge_libraries $root $cell]]
    set started [clock seconds]
    set ::env(QG_CELL) $cell
    set log [run "Magic layout of $cell" magic -dnull -noconsole \
        -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc] [file join $root src build_cell.tcl]]
    foreach line [split $log \n] {
        if {[string match "quellgen build:*" $line]} {
            puts $line
        }
    }
    if {![file exists $gds] || [file mtime $gds] < $started} {
        puts $log
        error "quellgen build: Magic wrote no new $gds"
    }
    if {![file exists $input] || [file mtime $input] < $started} {
        puts $log
        error "quellgen build: Magic wrote no new $input"
    }
}

proc qg::edge_libraries {root cell} {
    set libraries {}
    foreach feed $::qg::wiring::feeds {
        dict set libraries $feed [file join $root build wiring $cell.$feed.lib]
    }
    return $libraries
}

# Wiring with each rail fed at one edge only, solved from the drawn metal. It is a step of its own,
# after the layout, so that a layout fault that leaves the rails unjoined still reaches LVS.
proc qg::wiring_cell {root cell} {
    set input [file join $root build wiring $cell.sheet.json]
    set gds [file join $root build gds $cell.gds]
    foreach needed [list $gds $input] {
        if {![file readable $needed]} {
            error "quellgen wiring: $needed is missing, run `quellgen build $cell` first"
        }
    }
    if {[file mtime $input] < [file mtime $gds]} {
        error "quellgen wiring: $input is older than $gds, run `quellgen build $cell` again"
    }
    puts "quellgen: sheet solve of $cell, each rail fed at the [join $::qg::wiring::feeds { and at the }] edge"
    set figures [qg::sheet::run $input --feed [join $::qg::wiring::feeds ,]]
    set words {}
    dict for {feed library} [edge_libraries $root $cell] {
        qg::sheet::write_library $cell $feed [dict get $figures $feed] $library
        lappend words [format "%s edge %.3f ohm forward, %.3f ohm reverse" $feed \
            [dict get $figures $feed typ forward] [dict get $figures $feed typ reverse]]
    }
    puts "quellgen wiring: $cell at typ fed at one edge: [join $words {; }]"
}

proc qg::views_cell {root cell} {
    set planFile [file join $root build gds $cell.plan.tcl]
    if {![file readable $planFile]} {
        error "quellgen views: $planFile is missing, run `quellgen build $cell` first"
    }
    source $planFile
    qg::ring::load [file join $root build ring.tcl]
    set output [file join $root build lef $cell.lef]
    qg::views::write [qg::views::lef $cell $::qg::plan($cell) $::qg::ring::frame] $output
    puts "quellgen views: build/lef/$cell.lef"
}
