# Sheet solve tests

package require tcltest 2.5
package require json
namespace import ::tcltest::*

namespace eval ::sheet_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases sheet]
    variable scratch [file join [temporaryDirectory] sheet]
}
file delete -force $sheet_test::scratch
file mkdir $sheet_test::scratch
foreach sheet_file {files rules ring floorplan wiring sheet} {
    source [file join $sheet_test::root src $sheet_file.tcl]
}

# write the small GDS and JSON cases into the scratch folder, from their generator
namespace eval ::sheet_test {
    variable generator [file join $cases make_cases.py]
    set cases [file join $scratch cases]
    puts "sheet: writing the cases with tests/cases/sheet/make_cases.py"
    exec [qg::python] $generator $cases >@ stdout 2>@ stderr
}

proc ::sheet_test::progress {message} {
    puts "sheet: $message"
    flush stdout
}

proc ::sheet_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::sheet_test::solve {name args} {
    variable cases
    return [qg::sheet::run [file join $cases $name.json] {*}$args]
}

# Each figure against its hand value within 1%
proc ::sheet_test::near {figures expected {route forward}} {
    set result {}
    dict for {corner value} $expected {
        set solved [dict get $figures $corner $route]
        progress [format "  %s %s: solved %.4f ohm, hand %.4f ohm" $route $corner $solved $value]
        lappend result [expr {abs($solved - $value) <= 0.01 * $value ? "ok" : "$corner $solved not $value"}]
    }
    return $result
}

# the built cell's plan, device geometries and frame
proc ::sheet_test::built {} {
    variable root
    foreach needed {build/ring.tcl build/gds/qg_string4.plan.tcl build/gds/qg_string4.gds} {
        if {![file readable [file join $root $needed]]} {
            error "sheet test: $needed is missing, run `make cell` first"
        }
    }
    set geometryFiles [glob -nocomplain [file join $root build devices *.tcl]]
    if {![llength $geometryFiles]} {
        error "sheet test: build/devices holds no device geometry, run `make cell` first"
    }
    qg::ring::load [file join $root build ring.tcl]
    foreach geometryFile $geometryFiles {
        source $geometryFile
    }
    source [file join $root build gds qg_string4.plan.tcl]
    return [list $::qg::plan(qg_string4) [array get ::qg::device::geometry] $::qg::ring::frame]
}

# A kit dict of the given layers in the form of qg::wiring::read_kit, by default every layer of the solve
proc ::sheet_test::kit {{layers {}}} {
    if {![llength $layers]} {
        set layers $qg::sheet::order
    }
    set kit {}
    foreach {corner metal1 metal cut} {typ 0.110 0.088 9.0 wcs 0.135 0.103 20.0 bcs 0.085 0.073 5.0} {
        foreach layer $layers {
            set value [expr {$layer eq "metal1" ? $metal1 : [string match via* $layer] ? $cut : $metal}]
            dict set kit $corner $layer [dict create value $value file kit.tech line 1]
        }
    }
    return $kit
}

namespace eval ::sheet_test {
    variable frame {
        rails {
            vdd {Metal3 {{160.0 178.0}} Metal4 {{140.0 155.8}} Metal5 {{140.0 158.0}}}
            vss {Metal3 {{140.0 158.0}} Metal4 {{162.2 178.0}} Metal5 {{160.0 178.0}}}
            iovss {Metal3 {{7.0 32.5}} TopMetal1 {{7.0 32.5}} TopMetal2 {{8.5 31.0}}}
        }
    }
}

# solves against hand calculations
# The strap is 2 um wide and the device's terminal, 0.2 um deep, sits on its lower end, so the current
# enters at y = 12.1 um and reaches vdd's range at y = 110 um: 97.9 / 2 = 48.95 squares, which is
# 0.088 * 48.95 = 4.3076 ohm at typ and 0.103 * 48.95 = 5.0419 ohm at wcs.
test sheet-1.1 {a single Metal2 strap is Rs L / W} -body {
    sheet_test::progress "single strap"
    sheet_test::near [sheet_test::solve strap] {typ 4.3076 wcs 5.0419}
} -result {ok ok}

# Twelve Via1 cuts join the Metal2 plate, all of it on vdd, to the Metal1 plate under the device. The
# Metal1 plate is given 1e-6 ohm/sq so that only the cuts count: 9 / 12 = 0.75 ohm, 20 / 12 = 1.6667 ohm.
test sheet-1.2 {an array of n cuts is R_cut / n} -body {
    sheet_test::progress "array of Via1 cuts"
    sheet_test::near [sheet_test::solve vias] {typ 0.75 wcs 1.6667}
} -result {ok ok}

# Ten devices of 1e5 ohm run evenly along 100 um of both straps, which are 2 um wide, 50 squares or
# 4.4 ohm at typ and 5.15 ohm at wcs each. The devices, 1e4 ohm together, keep the current even to
# about 0.1%, so each strap counts one third: 2 * 4.4 / 3 = 2.9333 ohm, 2 * 5.15 / 3 = 3.4333 ohm.
test sheet-1.3 {straps that feed devices evenly count one third each} -body {
    sheet_test::progress "straps along ten devices"
    set figures [sheet_test::solve spread]
    sheet_test::progress [format "  one strap at typ: %.4f ohm, a third of 4.4 ohm is 1.4667 ohm" \
        [expr {[dict get $figures typ forward] / 2}]]
    sheet_test::near $figures {typ 2.9333 wcs 3.4333}
} -result {ok ok}

# The single strap drawn on Metal2 and Metal3, joined under the terminal by near ideal Via2 cuts:
# 4.3076 / 2 = 2.1538 ohm with equal sheets, and 4.3076 * 8.6152 / 12.9228 = 2.8717 ohm with Metal3
# at twice the sheet resistance.
test sheet-1.4 {two layers of one strap in parallel} -body {
    sheet_test::progress "strap on two layers"
    sheet_test::near [sheet_test::solve parallel] {typ 2.1538 unequal 2.8717}
} -result {ok ok}

test sheet-1.5 {a finer grid leaves the single strap and the cut array as they were} -body {
    sheet_test::progress "single strap and cut array on a 0.3 um grid"
    list {*}[sheet_test::near [sheet_test::solve strap --max-cell 0.3] {typ 4.3076}] \
        {*}[sheet_test::near [sheet_test::solve vias --max-cell 0.3] {typ 0.75}]
} -result {ok ok}

# The forward device sits on the strap of sheet-1.1, the reverse device on a strap 1 um wide whose end is
# at y = 60 um: 110 - 60.1 = 49.9 squares, 0.088 * 49.9 = 4.3912 ohm at typ, 5.1397 ohm at wcs. Each path
# leaves the other's device open.
test sheet-1.6 {each path takes its own devices} -body {
    sheet_test::progress "forward and reverse devices on straps of their own"
    set figures [sheet_test::solve two_paths]
    list {*}[sheet_test::near $figures {typ 4.3076 wcs 5.0419}] {*}[sheet_test::near $figures {typ 4.3912 wcs 5.1397} reverse]
} -result {ok ok ok ok}

# The anode, 0.8 um across and 8 um along the strap's edge, overlaps the strap by 0.4 um and the vss piece
# 0.24 um away by 0.16 um, so it joins the strap. Its current enters evenly over y = 12 to 20 um, which
# counts a third of 8 um: (90 + 8 / 3) / 2 = 46.67 squares, 4.1067 ohm at typ and 4.8067 ohm at wcs.
# Shifted by 0.24 um the anode overlaps the vss piece more and lands on the cathode's own metal.
test sheet-1.7 {a terminal joins the metal it overlaps most, in either order, and a 0.24 um gap stays open} -body {
    sheet_test::progress "terminal over a strap and the vss piece beside it"
    list {*}[sheet_test::near [sheet_test::solve widest_strap] {typ 4.1067 wcs 4.8067}] \
        [sheet_test::failure {sheet_test::solve widest_piece}]
} -match glob -result {ok ok {*device D1: its anode and cathode are on one piece of metal2}}

# The anode reaches 0.5 um past each side of the strap, so six of its twenty segments face no metal and
# the other fourteen share the device: the figure is that of sheet-1.1.
test sheet-1.8 {segments of a terminal over no metal are left out} -body {
    sheet_test::progress "terminal wider than its strap"
    sheet_test::near [sheet_test::solve overhang] {typ 4.3076 wcs 5.0419}
} -result {ok ok}

# rails fed at one edge
# A cell 40 um wide holds a vdd band on Metal5 4 um tall and a vss band 2 um tall, and one device whose
# terminals cross both bands at x = 29.5 to 30.5 um, so the current leaves each band at x = 30 um. Fed at
# the left edge, it runs from x = 0.5 to 30 um: 29.5 / 4 + 29.5 / 2 = 22.125 squares, 0.088 * 22.125 =
# 1.9470 ohm at typ and 0.103 * 22.125 = 2.2789 ohm at wcs. Fed at the right edge, from x = 39.5 to 30 um:
# 9.5 / 4 + 9.5 / 2 = 7.125 squares, 0.6270 ohm and 0.7339 ohm. Over the whole band the device stands on
# both rails, so the band's wiring is zero.
test sheet-1.9 {a rail band fed at either edge is Rs times the squares from that edge to the device} -body {
    sheet_test::progress "rail bands fed at the left and at the right edge"
    set figures [sheet_test::solve edge --feed band,left,right]
    list [lsort [dict keys $figures]] [dict get $figures band typ forward] [dict get $figures band wcs forward] \
        {*}[sheet_test::near [dict get $figures left] {typ 1.9470 wcs 2.2789}] \
        {*}[sheet_test::near [dict get $figures right] {typ 0.6270 wcs 0.7339}]
} -result {{band left right} 0.0000 0.0000 ok ok ok ok}

# With --edge 2 the current runs from x = 2 to 30 um: 28 * 0.75 = 21 squares, 1.848 ohm at typ and
# 2.163 ohm at wcs.
test sheet-1.10 {--edge sets the length of each rail held at the edge} -body {
    sheet_test::progress "left feed over 2 um"
    sheet_test::near [dict get [sheet_test::solve edge --feed left --edge 2] left] {typ 1.848 wcs 2.163}
} -result {ok ok}

# The vdd band of sheet-1.9 drawn on Metal5 and on TopMetal1 over the same 4 um, joined only at the device
# by eight TopVia1 cuts. Fed at the left edge, Metal5 gives 0.088 * 29.5 / 4 = 0.6490 ohm and TopMetal1
# 0.018 * 29.5 / 4 = 0.1328 ohm plus 2.2 / 8 = 0.275 ohm of cuts, 0.4078 ohm. In parallel that is 0.2504 ohm,
# and with the vss band's 0.088 * 29.5 / 2 = 1.298 ohm, 1.5484 ohm at typ. At wcs 0.7596 ohm against
# 0.1549 + 4.0 / 8 = 0.6549 ohm is 0.3517 ohm, and with 1.5193 ohm 1.8709 ohm. Fed at the right edge, over
# 9.5 um: 0.2090 ohm against 0.0428 + 0.275 ohm is 0.1261 ohm, and with 0.418 ohm 0.5441 ohm at typ;
# 0.2446 ohm against 0.0499 + 0.5 ohm is 0.1693 ohm, and with 0.4893 ohm 0.6586 ohm at wcs.
test sheet-1.11 {an upper layer of a rail joined by cuts at the device carries its share from either edge} -body {
    sheet_test::progress "rail band on Metal5 and TopMetal1, fed at either edge"
    set figures [sheet_test::solve edge_two_layers --feed left,right]
    list {*}[sheet_test::near [dict get $figures left] {typ 1.5484 wcs 1.8709}] \
        {*}[sheet_test::near [dict get $figures right] {typ 0.5441 wcs 0.6586}]
} -result {ok ok ok ok}

test sheet-1.12 {the band feed asked for by name gives the figures of the default} -body {
    sheet_test::progress "band feed by name and by default"
    lmap name {strap two_paths parallel} {
        expr {[dict get [sheet_test::solve $name --feed band] band] eq [sheet_test::solve $name]}
    }
} -result {1 1 1}

# The strap of sheet-1.1 and the bands of sheet-1.9 between vss and iovss give the same figures.
test sheet-1.13 {the link's nets vss and iovss} -body {
    sheet_test::progress "vss and iovss"
    set figures [sheet_test::solve link_edge --feed left,right]
    list {*}[sheet_test::near [sheet_test::solve link_strap] {typ 4.3076 wcs 5.0419}] \
        {*}[sheet_test::near [dict get $figures left] {typ 1.9470 wcs 2.2789}] \
        {*}[sheet_test::near [dict get $figures right] {typ 0.6270 wcs 0.7339}] \
        [sheet_test::failure {sheet_test::solve link_shorted}]
} -match glob -result {ok ok ok ok ok ok {*vss and iovss are joined by metal, so no device carries the current}}

# failing inputs
test sheet-2.1 {a missing GDS fails} -body {
    sheet_test::progress "failing inputs"
    sheet_test::failure {sheet_test::solve missing_gds}
} -match glob -result {*the GDS */absent.gds is missing}

test sheet-2.2 {a missing key fails} -body {
    sheet_test::failure {sheet_test::solve missing_key}
} -match glob -result {*missing_key.json has no key 'corners'}

test sheet-2.3 {a cut with no metal below it fails} -body {
    sheet_test::failure {sheet_test::solve no_metal_below}
} -match glob -result {*a via1 cut at (2.000, 50.000) um has no metal1 below it}

test sheet-2.4 {a device terminal on empty space fails} -body {
    sheet_test::failure {sheet_test::solve empty_terminal}
} -match glob -result {*device D1: its anode touches no metal2}

test sheet-2.5 {vdd and vss not joined through the devices fails} -body {
    sheet_test::failure {sheet_test::solve not_joined}
} -match glob -result {*vdd and vss are not joined through the forward devices}

test sheet-2.6 {vdd and vss joined by metal fails} -body {
    sheet_test::failure {sheet_test::solve shorted}
} -match glob -result {*vdd and vss are joined by metal*}

test sheet-2.7 {a layer absent from the GDS fails} -body {
    sheet_test::failure {sheet_test::solve absent_layer}
} -match glob -result {*metal3 (30/0) is absent from */strap.gds}

test sheet-2.8 {a polygon that is not rectilinear fails} -body {
    sheet_test::failure {sheet_test::solve diagonal}
} -match glob -result {*metal2 has a polygon that is not rectilinear*}

test sheet-2.9 {a path with no device fails} -body {
    sheet_test::failure {sheet_test::solve no_device}
} -match glob -result {*path reverse has no device}

test sheet-2.10 {a negative device resistance fails} -body {
    sheet_test::failure {sheet_test::solve negative}
} -match glob -result {*the resistance of device D1 must be above zero*}

test sheet-2.11 {garbled JSON and a missing input fail} -body {
    list [sheet_test::failure {sheet_test::solve garbled}] [sheet_test::failure {sheet_test::solve absent}]
} -match glob -result {{*garbled.json is not JSON*} {*the input */absent.json is missing}}

test sheet-2.12 {an output line that is not a figure fails} -body {
    set fake [file join $sheet_test::scratch fake_python]
    qg::write_file "#!/bin/sh\necho 'wire_forward_typ = 0.1234'\necho 'wire_forward_wcs = 0.12'\n" $fake
    file attributes $fake -permissions 0755
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set ::env(PYTHON_EXE) $fake
    try {
        sheet_test::failure {sheet_test::solve strap}
    } finally {
        set ::env(PYTHON_EXE) $saved
    }
} -result {quellgen sheet: cannot read 'wire_forward_wcs = 0.12' from src/sheet.py}

test sheet-2.13 {an unknown or repeated feed fails} -body {
    list [sheet_test::failure {sheet_test::solve edge --feed band,top}] \
        [sheet_test::failure {sheet_test::solve edge --feed left,left}]
} -match glob -result {{*--feed takes band, left and right, not 'top'} {*--feed names left twice}}

test sheet-2.14 {an edge of zero, below zero, or of half the width or more fails} -body {
    lmap edge {0 -1 20 25} {sheet_test::failure {sheet_test::solve edge --feed left --edge $edge}}
} -match glob -result {{*--edge must be above zero, not 0} {*--edge must be above zero, not -1}\
    {*--edge must be below half the width (20 um), not 20 um} {*--edge must be below half the width (20 um), not 25 um}}

test sheet-2.15 {an edge just below half the width is taken} -body {
    dict get [sheet_test::solve edge --feed right --edge 19.99] right typ forward
} -result 0.0000

test sheet-2.16 {nets naming a net that rails lacks fails} -body {
    sheet_test::failure {sheet_test::solve nets_beyond_rails}
} -match glob -result {*rails has no iovss}

test sheet-2.17 {rails holding a net that nets lacks fails} -body {
    sheet_test::failure {sheet_test::solve rails_beyond_nets}
} -match glob -result {*rails may hold vdd and vss only, not iovss}

test sheet-2.18 {a metal layer with no shapes in the cell fails} -body {
    sheet_test::failure {sheet_test::solve empty_metal}
} -match glob -result {*metal5 (67/0) has no shapes in empty_layers}

# Via2 has shapes only in a cell that nothing places and Via3 none at all, so the floating Metal3 and
# Metal4 plates join nothing and the figure is that of sheet-1.1.
test sheet-2.19 {cut layers with no shapes in the cell count no cuts and do not fail} -body {
    sheet_test::progress "empty cut layers"
    set output [exec [qg::python] [file join $sheet_test::root src sheet.py] [file join $sheet_test::cases empty_cut.json] 2>@1]
    list [regexp -line {^sheet: via2: 0 cuts$} $output] [regexp -line {^sheet: via3: 0 cuts$} $output] \
        {*}[sheet_test::near [sheet_test::solve empty_cut] {typ 4.3076}]
} -result {1 1 ok}

test sheet-2.20 {a rail with no metal at the fed edge fails} -body {
    sheet_test::failure {sheet_test::solve strap --feed left}
} -match glob -result {*the vdd rail holds no drawn metal within 0.5 um of the cell's left edge}

# src/sheet.py stood in for by a script that prints the given lines
proc ::sheet_test::fake {lines script} {
    variable scratch
    set fake [file join $scratch fake_python]
    qg::write_file "#!/bin/sh\n[join [lmap line $lines {string cat "echo '" $line "'"}] \n]\n" $fake
    file attributes $fake -permissions 0755
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set ::env(PYTHON_EXE) $fake
    try {
        return [failure $script]
    } finally {
        set ::env(PYTHON_EXE) $saved
    }
}

test sheet-2.21 {a feed asked for and not printed, or one printed and not asked for, fails} -body {
    list [sheet_test::fake {{wire_forward_typ_left = 0.1234}} {sheet_test::solve strap --feed left,right}] \
        [sheet_test::fake {{wire_forward_typ_left = 0.1234} {wire_forward_typ = 0.1000}} {sheet_test::solve strap --feed left}] \
        [sheet_test::fake {{wire_forward_typ_left = 0.1234} {wire_forward_typ_right = 0.1000} {wire_reverse_typ_right = 0.1000}} \
            {sheet_test::solve strap --feed left,right}] \
        [sheet_test::fake {{wire_forward_typ = 0.1234} {wire_forward_typ_left = 0.1000}} {sheet_test::solve strap}]
} -match glob -result {{*printed no figures of the right feed for *strap.json}\
    {quellgen sheet: 'wire_forward_typ = 0.1000' from src/sheet.py is of the band feed, which was not asked for}\
    {*printed no reverse figure at typ of the left feed for *strap.json}\
    {quellgen sheet: 'wire_forward_typ_left = 0.1000' from src/sheet.py is of the left feed, which was not asked for}}

# devices and the input file
test sheet-3.1 {the built plan's devices, with the terminals of XQS1_1 and of the first reverse diode in cell coordinates} -body {
    sheet_test::progress "devices of the built plan"
    lassign [sheet_test::built] plan geometries frame
    set devices [qg::sheet::devices $plan $geometries 7]
    set placed [dict get $plan devices]
    set reverse [lsearch -all -index 0 -exact [lmap device $placed {dict exists $device reverse}] 1]
    set paths [lmap device $devices {dict get $device path}]
    set result [list [expr {[llength $devices] == [llength $placed]}] \
        [expr {[lsearch -all $paths reverse] eq $reverse && [llength $reverse] > 0}]]

    # npn13G2 takes its emitter as the anode, npn13G2V its base bar
    foreach index [list 0 [lindex $reverse 0]] {
        set device [lindex $placed $index]
        set geometry [qg::sheet::geometry $geometries $device]
        set anode [expr {[dict get $geometry model] eq "npn13G2V" ? "base" : "emitter"}]
        set placement [dict get $device placement]
        set entry [lindex $devices $index]
        lappend result [dict get $entry layer] [dict get $entry resistance] \
            [expr {[dict get $entry anode] eq [list [qg::floorplan::map $placement [dict get $geometry $anode]]]}] \
            [expr {[dict get $entry cathode] eq [list [qg::floorplan::map $placement [dict get $geometry collector]]]}]
    }
    return [list [dict get [lindex $devices 0] name] {*}$result]
} -result {XQS1_1 1 1 metal1 7.0 1 1 metal1 7.0 1 1}

test sheet-3.2 {a device of an unknown geometry fails} -body {
    lassign [sheet_test::built] plan geometries frame
    set other [dict get $geometries npn13G2_nx10]
    dict set other nx 4
    set named {devices {{name XQR1 cell npn13G2V_nx8_le5 placement {orient R0 dx 0 dy 0} block {devices {}} reverse 0}}}
    list [sheet_test::failure {qg::sheet::devices $plan [dict create npn13G2_nx4 $other] 7}] \
        [sheet_test::failure {qg::sheet::devices $named [dict create npn13G2_nx4 $other] 7}]
} -result {{quellgen sheet: no geometries of npn13G2 with nx = 10 for device XQS1_1} {quellgen sheet: no geometry npn13G2V_nx8_le5 for device XQR1}}

test sheet-3.3 {a model with no known terminals fails} -body {
    set geometry {model pnpMPA nx 10 emitter {0 0 1 1} collector {0 2 1 3}}
    set plan {devices {{name XP1 placement {orient R0 dx 0 dy 0} block {devices {{name XP1 model pnpMPA parameters {nx 10}}}}}}}
    sheet_test::failure {qg::sheet::devices $plan [dict create pnp $geometry] 7}
} -result {quellgen sheet: no terminals are known for model pnpMPA (XP1)}

test sheet-3.4 {a device resistance of zero fails} -body {
    lassign [sheet_test::built] plan geometries frame
    sheet_test::failure {qg::sheet::devices $plan $geometries 0}
} -result {quellgen sheet: the device resistance must be above zero, not '0'}

test sheet-3.5 {a kit without metal3 fails, naming it} -body {
    set devices [list [dict create name D1 path forward resistance 7.0 layer metal1 anode {{0 0 1 1}} cathode {{2 0 3 1}}]]
    sheet_test::failure {qg::sheet::write_input [file join $sheet_test::scratch nokit.json] cell cell.gds 74.0 180.0 \
        $sheet_test::frame [sheet_test::kit {metal1 metal2 via1 via2}] $devices}
} -result {quellgen sheet: the kit gives no metal3 resistance at the typ corner}

test sheet-3.6 {the input file holds the layers, the kit's values, the frame's rails of vdd and vss and the devices} -body {
    sheet_test::progress "input file"
    set devices [list [dict create name D1 path forward resistance 7.0 layer metal1 anode {{0 0 1 1}} cathode {{2 0 3 1}}] \
        [dict create name D2 path reverse resistance 7.0 layer metal1 anode {{4 0 5 1}} cathode {{6 0 7 1}}]]
    set path [qg::sheet::write_input [file join $sheet_test::scratch cell.json] cell cell.gds 74.0 180.0 \
        $sheet_test::frame [sheet_test::kit] $devices]
    set data [json::json2dict [qg::read_file $path]]
    list [dict get $data order] [dict get $data layers via3] [dict get $data layers metal7] [dict get $data corners wcs metal3] \
        [dict get $data corners typ metal1] [dict get $data corners bcs via3] [dict get $data nets] [dict get $data rails vdd] \
        [dict get $data rails vss metal4] [dict keys [dict get $data rails]] [llength [dict get $data devices]] \
        [dict get [lindex [dict get $data devices] 1] path] [dict get [lindex [dict get $data devices] 1] cathode] \
        [expr {[dict get $data gds] eq [file normalize cell.gds]}]
} -result {{metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7} {49 0} {134 0} 0.103 0.11 5 {vdd vss} {metal3 {{160 178}} metal4 {{140 155.8}} metal5 {{140 158}}} {{162.2 178}} {vdd vss} 2 reverse {{6 0 7 1}} 1}

test sheet-3.7 {the full input on a Metal2-only GDS fails on the first absent layer} -body {
    set devices [list [dict create name D1 path forward resistance 7.0 layer metal2 anode {{1 12 3 12.2}} cathode {{5 4 7 4.2}}] \
        [dict create name D2 path reverse resistance 7.0 layer metal2 anode {{1 12 3 12.2}} cathode {{5 4 7 4.2}}]]
    set path [qg::sheet::write_input [file join $sheet_test::scratch strap.json] strap [file join $sheet_test::cases strap.gds] \
        10.0 120.0 $sheet_test::frame [sheet_test::kit] $devices]
    sheet_test::failure {qg::sheet::run $path}
} -match glob -result {*metal1 (8/0) is absent from */strap.gds}

test sheet-3.8 {a frame without a vss rail fails} -body {
    set frame {rails {vdd {Metal3 {{160.0 178.0}}}}}
    sheet_test::failure {qg::sheet::write_input [file join $sheet_test::scratch cell.json] cell cell.gds 74.0 180.0 \
        $frame [sheet_test::kit] {}}
} -result {quellgen sheet: the frame has no vss rail}

test sheet-3.9 {the link's input names vss and iovss and holds their rails up to TopMetal2} -body {
    set devices [list [dict create name D1 path forward resistance 7.0 layer metal1 anode {{0 0 1 1}} cathode {{2 0 3 1}}]]
    set path [qg::sheet::write_input [file join $sheet_test::scratch link.json] link link.gds 74.0 180.0 \
        $sheet_test::frame [sheet_test::kit] $devices [qg::sheet::nets link]]
    set data [json::json2dict [qg::read_file $path]]
    list [dict get $data nets] [dict keys [dict get $data rails]] [dict get $data rails iovss] \
        [sheet_test::failure {qg::sheet::nets ladder}] \
        [sheet_test::failure {qg::sheet::write_input [file join $sheet_test::scratch link.json] link link.gds 74.0 180.0 \
            $sheet_test::frame [sheet_test::kit] $devices {vss vss}}]
} -result {{vss iovss} {vss iovss} {metal3 {{7 32.5}} metal6 {{7 32.5}} metal7 {{8.5 31}}} {quellgen sheet: no rail nets are known for a plan of kind 'ladder'} {quellgen sheet: the solve takes two different rail nets, not 'vss vss'}}

# the built link's plan, device geometries and frame
proc ::sheet_test::built_link {} {
    variable root
    foreach needed {build/ring.tcl build/gds/qg_vsslink.plan.tcl build/gds/qg_vsslink.gds} {
        if {![file readable [file join $root $needed]]} {
            error "sheet test: $needed is missing, run `make build/gds/qg_vsslink.gds` first"
        }
    }
    lassign [built] - geometries frame
    source [file join $root build gds qg_vsslink.plan.tcl]
    return [list $::qg::plan(qg_vsslink) $geometries $frame]
}

test sheet-3.10 {the link's devices take their path from their block: stage F forward, stage R reverse} -body {
    sheet_test::progress "devices of the built link"
    lassign [sheet_test::built_link] plan geometries frame
    set devices [qg::sheet::devices $plan $geometries 7]
    set result {}
    foreach stage {F R} {
        set paths [lsort -unique [lmap device $devices placed [dict get $plan devices] {
            expr {[dict get $placed block stage] eq $stage ? [dict get $device path] : [continue]}
        }]]
        lappend result $stage $paths [llength [lsearch -all -glob [lmap device $devices {dict get $device name}] XQ${stage}*]]
    }
    set odd [lindex [dict get $plan devices] 0]
    dict set odd block stage S
    dict set plan devices [list $odd]
    lappend result [sheet_test::failure {qg::sheet::devices $plan $geometries 7}]
} -result {F forward 10 R reverse 10 {quellgen sheet: device XQF1 is in stage S, not F or R of the link}}

test sheet-3.11 {an edge feed's library is read by qg::wiring::section and holds the figures of every res corner} -body {
    sheet_test::progress "edge-fed wiring library"
    set figures {typ {forward 0.7300 reverse 0.3989} wcs {forward 0.9392 reverse 0.5556} bcs {forward 0.5804 reverse 0.3073}}
    set path [qg::sheet::write_library qg_string4 left $figures [file join $sheet_test::scratch qg_string4.left.lib]]
    set text [qg::read_file $path]
    list [lmap corner {typ wcs bcs} {lindex [qg::wiring::section $path $corner] end}] \
        [lindex [split $text \n] 0] [lrange [split $text \n] 1 end]
} -result [list {typ wcs bcs} \
    {* qg_string4 wiring resistance: generated by `quellgen wiring qg_string4` from the sheet solve of the built GDS, each rail fed only at the cell's left edge as drawn; do not edit} \
    [list {} {.lib typ} {.param wire_forward = 0.7300} {.param wire_reverse = 0.3989} {.endl typ} \
        {} {.lib wcs} {.param wire_forward = 0.9392} {.param wire_reverse = 0.5556} {.endl wcs} \
        {} {.lib bcs} {.param wire_forward = 0.5804} {.param wire_reverse = 0.3073} {.endl bcs} {}]]

test sheet-3.12 {a library of the band feed, or with a figure missing or garbled, fails} -body {
    set figures {typ {forward 0.7300 reverse 0.3989} wcs {forward 0.9392 reverse 0.5556} bcs {forward 0.5804 reverse 0.3073}}
    set path [file join $sheet_test::scratch broken.lib]
    list [sheet_test::failure {qg::sheet::write_library cell band $figures $path}] \
        [sheet_test::failure {qg::sheet::write_library cell right [dict remove $figures bcs] $path}] \
        [sheet_test::failure {qg::sheet::write_library cell right [dict replace $figures wcs {forward x reverse 0.1}] $path}] \
        [file exists $path]
} -result {{quellgen sheet: a library is written for the left or right feed, not 'band'} {quellgen sheet: no forward figure at bcs for the right feed of cell} {quellgen sheet: the forward figure at wcs for the right feed of cell is 'x'} 0}

# the built cell
test sheet-4.1 {the built cell's figures move by under 2% when the grid is refined from 1 to 0.5 um} -body {
    sheet_test::progress "built cell at 1 and 0.5 um"
    lassign [sheet_test::built] plan geometries frame
    set kitPath [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    set kit [qg::wiring::read_kit $kitPath $qg::sheet::order]
    foreach layer {metal3 metal4 via3 metal7 via6} {
        if {![dict exists $kit typ $layer]} {
            error "sheet test: qg::wiring::read_kit gives no $layer"
        }
    }
    set path [qg::sheet::write_input [file join $sheet_test::scratch qg_string4.json] qg_string4 \
        [file join $sheet_test::root build gds qg_string4.gds] [dict get $plan cell_width] [dict get $plan cell_height] \
        $frame $kit [qg::sheet::devices $plan $geometries 7.0]]
    set coarse [qg::sheet::run $path]
    set fine [qg::sheet::run $path --max-cell 0.5]
    set result {}
    foreach corner {typ wcs bcs} {
        foreach route {forward reverse} {
            set a [dict get $coarse $corner $route]
            set b [dict get $fine $corner $route]
            sheet_test::progress "  wire_${route}_$corner: $a ohm at 1 um, $b ohm at 0.5 um"
            lappend result [expr {$b > 0 && abs($a - $b) < 0.02 * $b}]
        }
    }
    return $result
} -result {1 1 1 1 1 1}

# The link's forward diodes fill the left half and its reverse diodes the right half, so each path's
# wiring is least over the whole band, then fed at its own half's edge, and most fed at the far edge.
test sheet-4.2 {the built link fed at each edge, against the band and the built libraries} -body {
    sheet_test::progress "built link fed over the band and at each edge"
    set input [file join $sheet_test::root build wiring qg_vsslink.sheet.json]
    if {![file readable $input]} {
        error "sheet test: $input is missing, run `make build/gds/qg_vsslink.gds` first"
    }
    set figures [qg::sheet::run $input --feed band,left,right]
    set result {}
    foreach corner {typ wcs bcs} {
        foreach {route near far} {forward left right reverse right left} {
            set band [dict get $figures band $corner $route]
            set close [dict get $figures $near $corner $route]
            set away [dict get $figures $far $corner $route]
            sheet_test::progress "  wire_${route}_$corner: band $band ohm, $near edge $close ohm, $far edge $away ohm"
            lappend result [expr {$band < $close && $close < $away}]
        }
    }

    # the libraries that the build wrote hold the same figures
    foreach feed {left right} {
        set library [file join $sheet_test::root build wiring qg_vsslink.$feed.lib]
        set text [qg::read_file $library]
        foreach corner {typ wcs bcs} {
            qg::wiring::section $library $corner
            regexp ".lib $corner\\n.param wire_forward = (\\S+)\\n.param wire_reverse = (\\S+)\\n.endl $corner" $text -> forward reverse
            lappend result [expr {$forward eq [dict get $figures $feed $corner forward] && $reverse eq [dict get $figures $feed $corner reverse]}]
        }
    }
    return $result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
