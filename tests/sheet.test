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

# A kit dict of the given layers in the form of qg::wiring::read_kit
proc ::sheet_test::kit {layers} {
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

test sheet-3.6 {the input file holds the layers, the kit's values, the frame's Metal3 and Metal4 rails and the devices} -body {
    sheet_test::progress "input file"
    set devices [list [dict create name D1 path forward resistance 7.0 layer metal1 anode {{0 0 1 1}} cathode {{2 0 3 1}}] \
        [dict create name D2 path reverse resistance 7.0 layer metal1 anode {{4 0 5 1}} cathode {{6 0 7 1}}]]
    set path [qg::sheet::write_input [file join $sheet_test::scratch cell.json] cell cell.gds 74.0 180.0 \
        $sheet_test::frame [sheet_test::kit {metal1 metal2 metal3 metal4 via1 via2 via3}] $devices]
    set data [json::json2dict [qg::read_file $path]]
    list [dict get $data order] [dict get $data layers via3] [dict get $data corners wcs metal3] \
        [dict get $data corners typ metal1] [dict get $data corners bcs via3] [dict get $data rails vdd] \
        [dict get $data rails vss metal4] [llength [dict get $data devices]] \
        [dict get [lindex [dict get $data devices] 1] path] [dict get [lindex [dict get $data devices] 1] cathode] \
        [expr {[dict get $data gds] eq [file normalize cell.gds]}]
} -result {{metal1 via1 metal2 via2 metal3 via3 metal4} {49 0} 0.103 0.11 5 {metal3 {{160 178}} metal4 {{140 155.8}}} {{162.2 178}} 2 reverse {{6 0 7 1}} 1}

test sheet-3.7 {the seven-layer input on a Metal2-only GDS fails on the first absent layer} -body {
    set devices [list [dict create name D1 path forward resistance 7.0 layer metal2 anode {{1 12 3 12.2}} cathode {{5 4 7 4.2}}] \
        [dict create name D2 path reverse resistance 7.0 layer metal2 anode {{1 12 3 12.2}} cathode {{5 4 7 4.2}}]]
    set path [qg::sheet::write_input [file join $sheet_test::scratch strap.json] strap [file join $sheet_test::cases strap.gds] \
        10.0 120.0 $sheet_test::frame [sheet_test::kit {metal1 metal2 metal3 metal4 via1 via2 via3}] $devices]
    sheet_test::failure {qg::sheet::run $path}
} -match glob -result {*metal1 (8/0) is absent from */strap.gds}

test sheet-3.8 {a frame without a vss rail fails} -body {
    set frame {rails {vdd {Metal3 {{160.0 178.0}}}}}
    sheet_test::failure {qg::sheet::write_input [file join $sheet_test::scratch cell.json] cell cell.gds 74.0 180.0 \
        $frame [sheet_test::kit {metal1 metal2 metal3 metal4 via1 via2 via3}] {}}
} -result {quellgen sheet: the frame has no vss rail}

# the built cell
test sheet-4.1 {the built cell's figures move by under 2% when the grid is refined from 1 to 0.5 um} -body {
    sheet_test::progress "built cell at 1 and 0.5 um"
    lassign [sheet_test::built] plan geometries frame
    set kitPath [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    set kit [qg::wiring::read_kit $kitPath]
    foreach layer {metal3 metal4 via3} {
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

cleanupTests
