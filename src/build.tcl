# Build steps run from bin/quellgen
foreach file {rules ring schematic views} {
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

# Write the kit's npn13G2 PCell at one emitter count into build/devices, with its measured terminals.
# The kit's PCell library writes its modules to fixed names in TMPDIR and deletes them, so each
# run takes a folder of its own.
proc qg::draw_npn {root nx} {
    set kit [kit]
    set temporary [file join $root build tmp klayout.[pid]]
    file mkdir $temporary
    try {
        run "npn13G2 Nx=$nx from SG13_dev" env KLAYOUT_PATH=[file join $kit libs.tech klayout] TMPDIR=$temporary \
            klayout -zz -r [file join $root devices npn.py] -rd MODEL=npn13G2 -rd NX=$nx \
            -rd OUTDIR=[file join $root build devices]
    } finally {
        file delete -force $temporary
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
        set text [qg::read_file $written]
        file rename -force $written [file join $netlists $cell.spice]
    } finally {
        file delete -force $scratch
    }

    # devices from the kit's PCells, one per emitter count
    set sizes [lsort -unique [regexp -all -inline -nocase {Nx=\d+} $text]]
    foreach size $sizes {
        draw_npn $root [lindex [split $size =] 1]
    }

    # layout
    set gds [file join $root build gds $cell.gds]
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
