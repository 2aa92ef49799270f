# Layout generator tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::layout_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases netlist]
    variable scratch [file join [temporaryDirectory] layout]
}
file delete -force $layout_test::scratch
file mkdir $layout_test::scratch

proc ::layout_test::progress {message} {
    puts "layout: $message"
    flush stdout
}

# A script that returns is reported without its result, which could hold the words a test looks for.
proc ::layout_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::layout_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::layout_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::layout_test::quellgen {args} {
    variable root
    progress "running quellgen $args"
    if {[catch {exec [info nameofexecutable] [file join $root bin quellgen] {*}$args >@ stdout 2>@ stderr} message]} {
        error "layout: quellgen $args failed: $message"
    }
}

# Built inputs
namespace eval ::layout_test {
    foreach step {rules ring} {
        if {![file isfile [file join $root build $step.tcl]]} {
            quellgen $step
        }
    }
    if {![file isfile [file join $root build devices npn13G2_nx10.tcl]]
            || ![file isfile [file join $root build devices npn13G2V_nx8_le5.tcl]]
            || ![file isfile [file join $root build schematic qg_string4.spice]]} {
        progress "a device geometry or the qg_string4 netlist is missing, building qg_string4 (a few seconds)"
        quellgen build qg_string4
    }
}

source [file join $layout_test::root src rules.tcl]
source [file join $layout_test::root src ring.tcl]
source [file join $layout_test::root src floorplan.tcl]
source [file join $layout_test::root src netlist.tcl]
source [file join $layout_test::root src schematic.tcl]
source [file join $layout_test::root src views.tcl]

layout_test::progress "loading the rule table, the ring frame and the npn13G2 and npn13G2V geometries"
qg::rules::load [file join $layout_test::root build rules.tcl]
qg::ring::load [file join $layout_test::root build ring.tcl]
source [file join $layout_test::root build devices npn13G2_nx10.tcl]
source [file join $layout_test::root build devices npn13G2V_nx8_le5.tcl]

namespace eval ::layout_test {
    variable frame $::qg::ring::frame
    variable geometry $::qg::device::geometry(npn13G2_nx10)
    variable reverseGeometry $::qg::device::geometry(npn13G2V_nx8_le5)
    variable netlist [file join $root build schematic qg_string4.spice]
    variable devices [dict get [qg::netlist::read $netlist qg_string4] devices]
    progress "planning qg_string4"
    variable plan [qg::floorplan::string_plan $geometry $devices $frame]
}

# Device lists
proc ::layout_test::device {name collector base {model npn13G2} {parameters {nx 10}}} {
    return [dict create name $name collector $collector base $base emitter $base substrate vss \
        model $model parameters $parameters]
}

# A string from vdd down to vss with one size a stage, and its npn13G2V reverse diodes
proc ::layout_test::string_devices {sizes {reverse 4}} {
    set nodes [list vdd]
    for {set stage 1} {$stage < [llength $sizes]} {incr stage} {
        lappend nodes n$stage
    }
    lappend nodes vss

    set devices {}
    set stage 0
    foreach size $sizes {
        for {set index 1} {$index <= $size} {incr index} {
            lappend devices [device XQS[expr {$stage + 1}]_$index [lindex $nodes [expr {$stage + 1}]] [lindex $nodes $stage]]
        }
        incr stage
    }
    for {set index 1} {$index <= $reverse} {incr index} {
        lappend devices [device XQR$index vdd vss npn13G2v {nx 8 el 5}]
    }
    return $devices
}

proc ::layout_test::plan_for {sizes {reverse 4}} {
    variable geometry
    variable frame
    return [qg::floorplan::string_plan $geometry [string_devices $sizes $reverse] $frame]
}

proc ::layout_test::names {devices} {
    return [lsort -dictionary [lmap device $devices {dict get $device name}]]
}

# Anodes and cathodes of each stage
proc ::layout_test::chain {stages} {
    lmap stage $stages {
        list [lsort -unique [lmap device $stage {dict get $device base}]] \
            [lsort -unique [lmap device $stage {dict get $device collector}]]
    }
}

# Plan geometry
proc ::layout_test::shapes {plan layer} {
    lmap shape [dict get $plan shapes] {
        expr {[lindex $shape 0] eq $layer ? $shape : [continue]}
    }
}

# Outline of each placed device, from its own cell's geometry or the plan's common one
proc ::layout_test::outlines {plan geometry} {
    set result {}
    foreach device [dict get $plan devices] {
        set own [expr {[dict exists $device cell] ? $::qg::device::geometry([dict get $device cell]) : $geometry}]
        lappend result [dict get $device name] [qg::floorplan::map [dict get $device placement] [dict get $own outline]]
    }
    return $result
}

proc ::layout_test::outside {plan geometry} {
    set width [dict get $plan cell_width]
    set height [dict get $plan cell_height]
    set result {}
    foreach {name rect} [outlines $plan $geometry] {
        lassign $rect x0 y0 x1 y1
        if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} {
            lappend result $name
        }
    }
    return $result
}

proc ::layout_test::overlap {first second} {
    lassign $first ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    return [expr {min($ax1, $bx1) - max($ax0, $bx0) > 1e-6 && min($ay1, $by1) - max($ay0, $by0) > 1e-6}]
}

# Separation is corner to corner where the rectangles are diagonal, and zero where they touch.
proc ::layout_test::separation {first second} {
    lassign $first ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}

# Keep-out depth
# The PCell's nearest NWell and Activ are its ring's, which sits inside the outline.
proc ::layout_test::deepest {frame geometry} {
    lassign [dict get $geometry outline] ox0 oy0
    lassign [dict get $geometry ring] rx0 ry0
    set inset [expr {min($rx0 - $ox0, $ry0 - $oy0)}]
    set deepest 0.0
    foreach {layer rule} {Metal1 M1_b Metal2 Mn_f NWell NW_f Activ Act_b pSD pSD_b} {
        foreach band [qg::ring::keepout $frame $layer [qg::rule $rule]] {
            set depth [lindex $band 2]
            if {$layer in {NWell Activ}} {
                set depth [expr {$depth - $inset}]
            }
            set deepest [expr {max($deepest, $depth)}]
        }
    }
    return $deepest
}

proc ::layout_test::deepen {frame layer by} {
    set overhangs [lmap band [dict get $frame sides $layer overhangs] {
        lassign $band y0 y1 depth
        list $y0 $y1 [expr {$depth + $by}]
    }]
    dict set frame sides $layer overhangs $overhangs
    return $frame
}

# Schematic text
proc ::layout_test::symbol_pins {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, the schematic tests read the kit's npn13G2 symbol"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem sg13g2_pr npn13G2.sym]
    set channel [open $path]
    set symbol [read $channel]
    close $channel
    set pins {}
    foreach {-> x0 y0 x1 y1 name} [regexp -all -line -inline {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $symbol] {
        dict set pins $name [list [expr {round(($x0 + $x1) / 2.0)}] [expr {round(($y0 + $y1) / 2.0)}]]
    }
    return $pins
}

# Every npn13G2 with the nets labelled on its C, B, E and S pins, by position
proc ::layout_test::instances {schematic} {
    set pins [symbol_pins]
    set labels {}
    set symbols {}
    foreach line [split $schematic \n] {
        if {[regexp {^C \{lab_pin\.sym\} (\S+) (\S+) .*lab=([^ \}]+)\}$} $line -> x y net]} {
            dict lappend labels [list $x $y] $net
        } elseif {[regexp {^C \{sg13g2_pr/npn13G2v?\.sym\} (\S+) (\S+) .*name=(\S+)} $line -> x y name]} {
            lappend symbols $name $x $y
        }
    }
    set result {}
    foreach {name x y} $symbols {
        set instance [list $name]
        foreach pin {C B E S} {
            lassign [dict get $pins $pin] dx dy
            set key [list [expr {$x + $dx}] [expr {$y + $dy}]]
            lappend instance [expr {[dict exists $labels $key] ? [join [dict get $labels $key] +] : "none"}]
        }
        lappend result $instance
    }
    return [lsort -dictionary -index 0 $result]
}

# LEF text
proc ::layout_test::lef_pins {lef} {
    set pins {}
    set net ""
    foreach line [split $lef \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set net [lindex $words 1]
                set ports {}
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$net ne ""} {
                    lappend ports [list $layer {*}[lrange $words 1 4]]
                }
            }
            END {
                if {$net ne "" && [lindex $words 1] eq $net} {
                    lappend pins $net $ports
                    set net ""
                }
            }
        }
    }
    return $pins
}

proc ::layout_test::lef_obstructions {lef} {
    set result {}
    set inside 0
    foreach line [split $lef \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        if {$words eq "OBS"} {
            set inside 1
        } elseif {$inside && $words eq "END"} {
            set inside 0
        } elseif {$inside && [lindex $words 0] eq "LAYER"} {
            set layer [lindex $words 1]
        } elseif {$inside && [lindex $words 0] eq "RECT"} {
            dict lappend result $layer [lrange $words 1 4]
        }
    }
    return $result
}

proc ::layout_test::difference {first second} {
    set firstLines [split $first \n]
    set secondLines [split $second \n]
    set count [expr {max([llength $firstLines], [llength $secondLines])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $firstLines $index] ne [lindex $secondLines $index]} {
            return "line [expr {$index + 1}]: '[lindex $firstLines $index]' against '[lindex $secondLines $index]'"
        }
    }
    return ""
}

# Netlist reader

layout_test::progress "netlist reader"

test layout-1.1 {the built netlist holds 64 devices and the ring's four ports} {
    set netlist [qg::netlist::read $layout_test::netlist qg_string4]
    list [dict get $netlist ports] [llength [dict get $netlist devices]]
} {{vdd vss iovdd iovss} 64}

test layout-1.2 {a device reads with its pins, model and Nx} {
    lindex $layout_test::devices 0
} {name XQS1_1 collector n1 base vdd emitter vdd substrate vss model npn13G2 parameters {nx 10}}

test layout-1.8 {a reverse diode reads as an npn13G2V with its Nx and emitter length} {
    lindex $layout_test::devices end
} {name XQR4 collector vdd base vss emitter vss substrate vss model npn13G2v parameters {nx 8 el 5}}

test layout-1.9 {each device names its cell: npn13G2 by Nx, npn13G2V by Nx and emitter length from El or le} {
    list [qg::floorplan::device_cell [lindex $layout_test::devices 0]] \
        [qg::floorplan::device_cell [lindex $layout_test::devices end]] \
        [qg::floorplan::device_cell [layout_test::device XQ vdd vss npn13g2v {nx 4 le 2.5e-06}]]
} {npn13G2_nx10 npn13G2V_nx8_le5 npn13G2V_nx4_le2p5}

test layout-1.10 {a device cell without Nx, without an emitter length, with a garbled length or of another model fails} {
    list [layout_test::lacks [layout_test::failure {qg::floorplan::device_cell [layout_test::device XA vdd vss npn13G2 {}]}] XA "no Nx"] \
        [layout_test::lacks [layout_test::failure {qg::floorplan::device_cell [layout_test::device XB vdd vss npn13g2v {nx 8}]}] XB "no emitter length"] \
        [layout_test::lacks [layout_test::failure {qg::floorplan::device_cell [layout_test::device XC vdd vss npn13g2v {nx 8 el 5u}]}] XC 5u] \
        [layout_test::lacks [layout_test::failure {qg::floorplan::device_cell [layout_test::device XD vdd vss npn13g2l {nx 1}]}] npn13g2l]
} {{} {} {} {}}

test layout-1.3 {Nx without its equals sign fails with its file and line} {
    set file [layout_test::case parameter_garbled.spice]
    layout_test::lacks [layout_test::failure {qg::netlist::read $file qg_string4}] $file "line 5" Nx10
} {}

test layout-1.4 {a garbled line below continued lines fails with its own line} {
    set file [layout_test::case parameter_garbled_after_continuation.spice]
    layout_test::lacks [layout_test::failure {qg::netlist::read $file qg_string4}] $file "line 6" Nx10
} {}

test layout-1.5 {a MOSFET in the string fails with its file, line and model} {
    set file [layout_test::case model_unknown.spice]
    layout_test::lacks [layout_test::failure {qg::netlist::read $file qg_string4}] $file "line 5" XM1 sg13_lv_nmos
} {}

test layout-1.6 {a missing netlist fails, naming it} {
    set file [file join $layout_test::scratch absent.spice]
    layout_test::lacks [layout_test::failure {qg::netlist::read $file qg_string4}] $file missing
} {}

test layout-1.7 {a netlist without the cell's subcircuit fails, naming file and cell} {
    set file [layout_test::case subckt_missing.spice]
    layout_test::lacks [layout_test::failure {qg::netlist::read $file qg_string4}] $file ".subckt qg_string4"
} {}

# Stages of a string

layout_test::progress "stages"

test layout-2.1 {the built string runs vdd, n1, n2, n3, vss in 4 stages of 15, with 4 reverse diodes} {
    lassign [qg::floorplan::stages $layout_test::devices] stages reverse
    list [lmap stage $stages {llength $stage}] [layout_test::chain $stages] \
        [llength $reverse] [lsort -unique [lmap device $reverse {dict get $device base}]] \
        [lsort -unique [lmap device $reverse {dict get $device collector}]]
} {{15 15 15 15} {{vdd n1} {n1 n2} {n2 n3} {n3 vss}} 4 vss vdd}

test layout-2.2 {a stage whose cathode feeds no stage breaks the chain, naming that node} {
    set devices [lmap device [layout_test::string_devices {2 2 2 2}] {
        expr {[dict get $device collector] eq "n2" ? [dict replace $device collector n7] : $device}
    }]
    layout_test::lacks [layout_test::failure {qg::floorplan::stages $devices}] "node n7"
} {}

test layout-2.3 {a stage with two cathode nets fails, naming its node and both nets} {
    set devices [lmap device [layout_test::string_devices {2 2 2 2}] {
        expr {[dict get $device name] eq "XQS2_2" ? [dict replace $device collector n2b] : $device}
    }]
    layout_test::lacks [layout_test::failure {qg::floorplan::stages $devices}] "node n1" n2 n2b
} {}

test layout-2.4 {devices in a shuffled order give the same stages} {
    set shuffled [lmap pair [lsort -index 0 [lmap device $layout_test::devices {
        list [string reverse [dict get $device name]] $device
    }]] {lindex $pair 1}]
    lassign [qg::floorplan::stages $layout_test::devices] stages reverse
    lassign [qg::floorplan::stages $shuffled] shuffledStages shuffledReverse
    list [expr {$shuffled ne $layout_test::devices}] \
        [expr {[lmap stage $shuffledStages {layout_test::names $stage}] eq [lmap stage $stages {layout_test::names $stage}]}] \
        [expr {[layout_test::names $shuffledReverse] eq [layout_test::names $reverse]}]
} {1 1 1}

# Orientation and placement

layout_test::progress "orientation and placement"

test layout-3.1 {each orientation maps (1,0) and (0,1) as its rotation or mirror} {
    lmap orient {R0 MX R90 R270} {
        list $orient [qg::floorplan::turn $orient 1 0] [qg::floorplan::turn $orient 0 1]
    }
} {{R0 {1 0} {0 1}} {MX {1 0} {0 -1}} {R90 {0 1} {-1 0}} {R270 {0 -1} {1 0}}}

test layout-3.2 {the rotations keep handedness, the mirror flips it, and lengths stay} {
    lmap orient {R0 MX R90 R270} {
        lassign [qg::floorplan::turn $orient 1 0] ax ay
        lassign [qg::floorplan::turn $orient 0 1] bx by
        lassign [qg::floorplan::turn $orient 3.0 4.0] px py
        list [expr {$ax * $by - $ay * $bx}] [expr {hypot($px, $py)}]
    }
} {{1 5.0} {-1 5.0} {1 5.0} {1 5.0}}

test layout-3.3 {an unknown orientation fails, naming it} {
    layout_test::lacks [layout_test::failure {qg::floorplan::turn R45 1 0}] R45
} {}

test layout-3.4 {place puts the turned outline's lower left corner on the point in every orientation} {
    set outline [dict get $layout_test::geometry outline]
    lmap orient {R0 MX R90 R270} {
        lmap point {{12.345 67.89} {0.0 0.0}} {
            lrange [qg::floorplan::map [qg::floorplan::place $layout_test::geometry $orient {*}$point] $outline] 0 1
        }
    }
} [lrepeat 4 {{12.345 67.89} {0.0 0.0}}]

test layout-3.5 {a placed outline keeps its size, turned on its end by R90 and R270} {
    set outline [dict get $layout_test::geometry outline]
    lmap orient {R0 MX R90 R270} {
        lassign [qg::floorplan::map [qg::floorplan::place $layout_test::geometry $orient 12.345 67.89] $outline] x0 y0 x1 y1
        list [qg::floorplan::round [expr {$x1 - $x0}]] [qg::floorplan::round [expr {$y1 - $y0}]]
    }
} {{23.35 7.11} {23.35 7.11} {7.11 23.35} {7.11 23.35}}

# Floorplan of qg_string4

layout_test::progress "floorplan of qg_string4"

test layout-4.1 {qg_string4 is 74 x 180 um, whole 1 um sites, within the 80 um pitch} {
    set width [dict get $layout_test::plan cell_width]
    set site [dict get $layout_test::frame site width]
    list $width [dict get $layout_test::plan cell_height] \
        [expr {abs($width / $site - round($width / $site)) < 1e-9}] \
        [expr {$width <= [dict get $layout_test::frame pitch]}]
} {74.0 180.0 1 1}

test layout-4.2 {every device's outline lies inside the cell} {
    list [expr {[llength [layout_test::outlines $layout_test::plan $layout_test::geometry]] / 2}] \
        [layout_test::outside $layout_test::plan $layout_test::geometry]
} {64 {}}

test layout-4.3 {no two device outlines overlap} {
    set outlines [layout_test::outlines $layout_test::plan $layout_test::geometry]
    set pairs 0
    set overlapping {}
    foreach {name rect} $outlines {
        foreach {other otherRect} $outlines {
            if {[string compare $name $other] >= 0} {
                continue
            }
            incr pairs
            if {[layout_test::overlap $rect $otherRect]} {
                lappend overlapping [list $name $other]
            }
        }
    }
    list $pairs $overlapping
} {2016 {}}

# The halves stop where the reverse row's vss plates keep four rows of Via2 under vss's Metal3 top:
# 158 - 0.05 endcap - (2 x 0.005 + 4 x 0.19 + 3 x 0.29) - 0.6 (the plates' wide-metal space above the
# halves) - 0.05 endcap = 155.66 um. The turned npn13G2V are 24.12 um long, so the row ends at 179.78 um.
test layout-4.4 {both halves top out under the reverse row, which ends above vdd's Metal3 top and under the cell's} {
    set tops [list [lindex [dict get $layout_test::plan left] 1] [lindex [dict get $layout_test::plan right] 1]]
    set rows [lsort -unique [lmap device [dict get $layout_test::plan devices] {
        expr {[dict exists $device reverse] ? [list [dict get $device block bottom] [dict get $device block top]] : [continue]}
    }]]
    set vddTop [tcl::mathfunc::max {*}[lmap range [dict get $layout_test::frame rails vdd Metal3] {lindex $range 1}]]
    list $tops $rows [expr {[lindex $rows 0 1] <= $vddTop}] [expr {[lindex $rows 0 1] <= [dict get $layout_test::plan cell_height]}]
} {{155.66 155.66} {{155.66 179.78}} 0 1}

# Every cut lies under metal of its own net on the layer above, a rail or a copy of a strap, and under
# no metal of another net there
proc ::layout_test::covered {plan via metal} {
    set stray {}
    set count 0
    foreach shape [shapes $plan $via] {
        lassign $shape - net rect
        incr count
        set own 0
        set other 0
        foreach upper [shapes $plan $metal] {
            lassign $upper - upperNet upperRect
            if {![overlap $rect $upperRect]} {
                continue
            }
            lassign $rect x0 y0 x1 y1
            lassign $upperRect ux0 uy0 ux1 uy1
            if {$upperNet eq $net && $x0 >= $ux0 - 1e-6 && $x1 <= $ux1 + 1e-6 && $y0 >= $uy0 - 1e-6 && $y1 <= $uy1 + 1e-6} {
                set own 1
            } elseif {$upperNet ne $net} {
                set other 1
            }
        }
        if {!$own || $other} {
            lappend stray $shape
        }
    }
    return [list [expr {$count > 0}] $stray]
}

test layout-4.5 {every Via2 lies under Metal3 of its own net and of no other} {
    layout_test::covered $layout_test::plan via2 metal3
} {1 {}}

test layout-4.8 {every Via3 lies under Metal4 of its own net and of no other} {
    layout_test::covered $layout_test::plan via3 metal4
} {1 {}}

proc ::layout_test::crowded {plan layer space} {
    set metal [shapes $plan $layer]
    set pairs 0
    set crowded {}
    for {set first 0} {$first < [llength $metal]} {incr first} {
        lassign [lindex $metal $first] - net rect
        for {set second [expr {$first + 1}]} {$second < [llength $metal]} {incr second} {
            lassign [lindex $metal $second] - otherNet otherRect
            if {$net eq $otherNet} {
                continue
            }
            incr pairs
            if {[separation $rect $otherRect] < $space - 1e-6} {
                lappend crowded [list $net $rect $otherNet $otherRect]
            }
        }
    }
    return [list [expr {$pairs > 0}] $crowded]
}

test layout-4.6 {Metal2, Metal3 and Metal4 of different nets keep Mn_b apart} {
    lmap layer {metal2 metal3 metal4} {layout_test::crowded $layout_test::plan $layer [qg::rule Mn_b]}
} {{1 {}} {1 {}} {1 {}}}

test layout-4.7 {every Metal2, Metal3 and Metal4 piece is narrower than Slt_c one way} {
    set slit [qg::rule Slt_c]
    lmap shape [concat {*}[lmap layer {metal2 metal3 metal4} {layout_test::shapes $layout_test::plan $layer}]] {
        lassign [lindex $shape 2] x0 y0 x1 y1
        expr {min($x1 - $x0, $y1 - $y0) < $slit || [lindex $shape 3] ne "" ? [continue] : $shape}
    }
} {}

# The copies and the rail tabs keep Mn_f from every rail of another net on their layer and run into
# their own; vdd's Metal3 stubs are the tabs'
test layout-4.9 {the Metal3 and Metal4 copies and tabs keep the wide-metal space from the other nets' rails} {
    set space [qg::rule Mn_f]
    set close {}
    set joined {}
    foreach {layer lef} {metal3 Metal3 metal4 Metal4} {
        foreach shape [layout_test::shapes $layout_test::plan $layer] {
            lassign $shape - net rect label
            if {$label ne ""} {
                continue
            }
            lassign $rect x0 y0 x1 y1
            dict for {rail layers} [dict get $layout_test::frame rails] {
                if {![dict exists $layers $lef] || ($rail in {iovdd iovss})} {
                    continue
                }
                foreach range [dict get $layers $lef] {
                    lassign $range r0 r1
                    if {$rail eq $net && $y1 > $r0} {
                        dict set joined "$net $lef" 1
                    } elseif {$rail ne $net && $y1 > $r0 - $space + 1e-6 && $y0 < $r1 + $space - 1e-6} {
                        lappend close [list $net $lef $rect $rail]
                    }
                }
            }
        }
    }
    list $close [lsort [dict keys $joined]]
} {{} {{vdd Metal3} {vdd Metal4} {vss Metal3}}}

# Rail joins

layout_test::progress "rail joins"

# Cuts of one layer and net in the plan, and whether each lies inside metal of that net on both layers
proc ::layout_test::joins {plan via net below above} {
    set result {}
    foreach shape [shapes $plan $via] {
        lassign $shape - cutNet rect
        if {$cutNet ne $net} {
            continue
        }
        set inside {}
        foreach metal [list $below $above] {
            set held 0
            foreach piece [shapes $plan $metal] {
                lassign $piece - pieceNet pieceRect
                lassign $rect x0 y0 x1 y1
                lassign $pieceRect px0 py0 px1 py1
                if {$pieceNet eq $net && $x0 >= $px0 - 1e-6 && $x1 <= $px1 + 1e-6 && $y0 >= $py0 - 1e-6 && $y1 <= $py1 + 1e-6} {
                    set held 1
                }
            }
            lappend inside $held
        }
        lappend result [list $rect $inside]
    }
    return $result
}

test layout-9.1 {vdd and vss join Metal4, Metal5 and TopMetal1 across their bands, inside both metals} {
    lmap {net via below above} {vdd via4 metal4 metal5 vdd via5 metal5 metal6 vss via4 metal4 metal5 vss via5 metal5 metal6} {
        layout_test::joins $layout_test::plan $via $net $below $above
    }
} {{{{0.335 140.045 73.665 155.755} {1 1}}} {{{0.74 140.32 73.26 157.68} {1 1}}} {{{0.335 162.245 73.665 177.955} {1 1}}} {{{0.74 160.32 73.26 177.68} {1 1}}}}

# Seven fingers of 9.885 um, 0.6 um apart and from the sides, the middle one 9.89 um; the vss tabs
# reach from 0.6 um over vdd's Metal4 to vss's Metal4, the vdd tabs from vdd's Metal4 to 0.6 um under
# vss's, each over a Metal3 stub of its own net that holds its Via3
test layout-9.2 {the tabs alternate vss and vdd across the gap, mirrored, each with Via3 inside its stub and tab} {
    set tabs {}
    foreach shape [layout_test::shapes $layout_test::plan metal4] {
        lassign $shape - net rect label
        lassign $rect x0 y0 x1 y1
        if {$label eq "" && $y0 >= 155.8 - 1e-6} {
            lappend tabs [list $x0 $net $y0 $y1 [format %.3f [expr {$x1 - $x0}]]]
        }
    }
    set tabs [lsort -real -index 0 $tabs]
    set stubs [lsort -real -index 0 [lmap shape [layout_test::shapes $layout_test::plan metal3] {
        lassign $shape - net rect label
        expr {$label eq "" && [lindex $rect 1] >= 155.8 - 1e-6 ? [list [lindex $rect 0] $net [lindex $rect 1] [lindex $rect 3]] : [continue]}
    }]]
    set cuts [concat {*}[lmap net {vss vdd} {layout_test::joins $layout_test::plan via3 $net metal3 metal4}]]
    set tabCuts [lmap cut $cuts {expr {[lindex $cut 0 1] > 155.8 ? [lindex $cut 1] : [continue]}}]
    list [lmap tab $tabs {lrange $tab 1 end}] [lmap stub $stubs {lrange $stub 1 end}] \
        [expr {abs([lindex $tabs 0 0] + [lindex $tabs end 0] + [lindex $tabs end end] - 74.0) < 1e-6}] [lsort -unique $tabCuts] [llength $tabCuts]
} [list [list {vss 156.4 162.2 9.885} {vdd 155.8 161.6 9.885} {vss 156.4 162.2 9.885} {vdd 155.8 161.6 9.890} \
    {vss 156.4 162.2 9.885} {vdd 155.8 161.6 9.885} {vss 156.4 162.2 9.885}] \
    [list {vss 156.4 159.4} {vdd 158.6 161.6} {vss 156.4 159.4} {vdd 158.6 161.6} {vss 156.4 159.4} {vdd 158.6 161.6} {vss 156.4 159.4}] \
    1 {{1 1}} 7]

test layout-9.3 {the link also joins every layer of iovss over each of its bands, TopMetal2 included} {
    set devices [dict get [qg::netlist::read [file join $layout_test::root build schematic qg_vsslink.spice] qg_vsslink] devices]
    set link [qg::floorplan::link_plan $layout_test::geometry $devices $layout_test::frame]
    lmap via {via3 via4 via5 via6} {
        set joined [layout_test::joins $link $via iovss [dict get {via3 metal3 via4 metal4 via5 metal5 via6 metal6} $via] \
            [dict get {via3 metal4 via4 metal5 via5 metal6 via6 metal7} $via]]
        list [llength $joined] [lsort -unique [lmap cut $joined {lindex $cut 1}]]
    }
} {{3 {{1 1}}} {3 {{1 1}}} {3 {{1 1}}} {3 {{1 1}}}}

test layout-9.4 {a TopVia1 array keeps its cuts 0.42 um inside TopMetal1 and a cut space plus that from the sides} {
    set border [qg::rule TV1_c]
    lassign [qg::floorplan::cut_region via5 0 140 74 158 74] x0 y0 x1 y1
    lmap value [list [expr {$x0 + $border}] [expr {$y0 + $border - 140}] [expr {74 - ($x1 - $border)}] [expr {158 - ($y1 - $border)}]] {
        format %.3f $value
    }
} {0.840 0.420 0.840 0.420}

test layout-9.5 {no cut fits a band a cut too narrow, and one just wide enough holds a region} {
    set size [qg::rule Vn_a]
    set enclosure [qg::rule Vn_c1]
    list [qg::floorplan::cut_region via3 0 0 74 [expr {2 * $enclosure + $size - 0.005}] 74] \
        [llength [qg::floorplan::cut_region via3 0 0 74 [expr {2 * $enclosure + $size}] 74]]
} {{} 4}

test layout-9.6 {rails whose Metal3 and Metal4 are not crossed get no tabs} {
    set frame [dict create rails [dict create vdd {Metal3 {{140 158}} Metal4 {{140 155.8}}} vss {Metal3 {{160 178}} Metal4 {{162.2 178}}}]]
    qg::floorplan::crossed_tabs $frame 74.0
} {}

test layout-9.7 {a rail with two ranges on Metal3 or none on Metal4 fails, naming it} {
    set frame [dict create rails [dict create vdd {Metal3 {{160 170} {172 178}} Metal4 {{140 155.8}}} vss {Metal3 {{140 158}} Metal4 {{162.2 178}}}]]
    set other [dict create rails [dict create vdd {Metal3 {{160 178}} Metal4 {{140 155.8}}} vss {Metal3 {{140 158}}}]]
    list [layout_test::failure {qg::floorplan::crossed_tabs $frame 74.0}] [layout_test::failure {qg::floorplan::crossed_tabs $other 74.0}]
} {{quellgen floorplan: the vdd rail needs one range on Metal3 for its tabs} {quellgen floorplan: the vss rail needs one range on Metal4 for its tabs}}

# vss's Metal4 starts 0.8 um over vdd's, so its tabs are 0.2 um tall and take no cut
test layout-9.8 {a gap between the bands too narrow for the tab's Via3 fails} {
    set frame [dict create rails [dict create vdd {Metal3 {{160 178}} Metal4 {{140 155.8}}} vss {Metal3 {{140 158}} Metal4 {{156.6 178}}}]]
    layout_test::failure {qg::floorplan::crossed_tabs $frame 74.0}
} {quellgen floorplan: the vss tab at 0.6 um holds no Via3}

# Floorplan limits

layout_test::progress "limits"

test layout-5.1 {six stages a half of 15 devices do not fit} {
    layout_test::lacks [layout_test::failure {layout_test::plan_for [lrepeat 12 15]}] "um wide" "pad pitch 80.0 um"
} {}

test layout-5.2 {four stages of 22 devices do not fit} {
    layout_test::lacks [layout_test::failure {layout_test::plan_for [lrepeat 4 22]}] "um wide" "pad pitch 80.0 um"
} {}

test layout-5.3 {four stages of 16, one past the 15 that fit, do not fit} {
    layout_test::lacks [layout_test::failure {layout_test::plan_for [lrepeat 4 16]}] "um wide" "pad pitch 80.0 um"
} {}

test layout-5.4 {eight stages a half of one device do not fit in 180 um} {
    layout_test::lacks [layout_test::failure {layout_test::plan_for [lrepeat 16 1]}] "no column count fits" "8 stages" under
} {}

# Six turned npn13G2V of 11.2 um fill 67.2 um of the 72.68 um between the margins of the 74 um cell;
# seven need 78.4 um and widen it to 80 um, the pitch; eight need 89.6 um, 91 um with the margins
test layout-5.5 {six reverse diodes fit in 74 um and seven in 80 um; eight and none fail} {
    list [dict get [layout_test::plan_for [lrepeat 4 15] 6] cell_width] [dict get [layout_test::plan_for [lrepeat 4 15] 7] cell_width] \
        [layout_test::lacks [layout_test::failure {layout_test::plan_for [lrepeat 4 15] 8}] "91.0 um wide" "pad pitch 80.0 um"] \
        [layout_test::lacks [layout_test::failure {layout_test::plan_for [lrepeat 4 15] 0}] "no reverse diode"]
} {74.0 80.0 {} {}}

test layout-5.8 {the row refuses reverse diodes that are npn13G2 or of two sizes} {
    set devices [layout_test::string_devices [lrepeat 4 15] 0]
    set npn [concat $devices [list [layout_test::device XQR1 vdd vss] [layout_test::device XQR2 vdd vss]]]
    set mixed [concat $devices [list [layout_test::device XQR1 vdd vss npn13g2v {nx 8 el 5}] \
        [layout_test::device XQR2 vdd vss npn13g2v {nx 4 el 5}]]]
    list [layout_test::lacks [layout_test::failure {qg::floorplan::string_plan $layout_test::geometry $npn $layout_test::frame}] \
            npn13G2_nx10 "draws npn13G2V"] \
        [layout_test::lacks [layout_test::failure {qg::floorplan::string_plan $layout_test::geometry $mixed $layout_test::frame}] \
            "2 sizes" npn13G2V_nx4_le5 npn13G2V_nx8_le5]
} {{} {}}

test layout-5.9 {a device whose emitter is not on its base's net is refused} {
    set devices [lmap device [layout_test::string_devices [lrepeat 4 15]] {
        expr {[dict get $device name] eq "XQS2_3" ? [dict replace $device emitter e2_3] : $device}
    }]
    layout_test::lacks [layout_test::failure {qg::floorplan::plan $layout_test::geometry $devices $layout_test::frame}] XQS2_3 e2_3
} {}

test layout-5.10 {four turned reverse diodes of Nx = 8 span 44.8 um, centred between the margins} {
    set row [lmap device [dict get $layout_test::plan devices] {expr {[dict exists $device reverse] ? $device : [continue]}}]
    set outlines [layout_test::outlines [dict replace $layout_test::plan devices $row] $layout_test::geometry]
    set x0 [tcl::mathfunc::min {*}[lmap {name rect} $outlines {lindex $rect 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap {name rect} $outlines {lindex $rect 2}]]
    list [llength $row] [qg::floorplan::round [expr {$x1 - $x0}]] \
        [expr {abs($x0 - ([dict get $layout_test::plan cell_width] - $x1)) < 0.01}]
} {4 44.8 1}

test layout-5.6 {an odd number of stages fails} {
    layout_test::lacks [layout_test::failure {layout_test::plan_for [lrepeat 3 15]}] "even number of stages" "not 3"
} {}

test layout-5.7 {stages of unequal size fail, the larger first or the smaller} {
    list [layout_test::lacks [layout_test::failure {layout_test::plan_for {15 14 15 15}}] unequal 14 15] \
        [layout_test::lacks [layout_test::failure {layout_test::plan_for {14 15 14 14}}] unequal 14 15]
} {{} {}}

# Side margin

layout_test::progress "side margin"

test layout-6.1 {the margin is the deepest keep-out band, snapped up to the grid} {
    set margin [qg::floorplan::side_margin $layout_test::frame $layout_test::geometry]
    set deepest [layout_test::deepest $layout_test::frame $layout_test::geometry]
    list [expr {$margin >= $deepest - 1e-9 && $margin - $deepest < [qg::rule grid]}] \
        [expr {$margin == [dict get $layout_test::plan margin]}]
} {1 1}

test layout-6.2 {an NWell overhang 1 um deeper widens the margin by 1 um and the cell by 2 um} {
    set frame [layout_test::deepen $layout_test::frame NWell 1.0]
    set plan [qg::floorplan::string_plan $layout_test::geometry $layout_test::devices $frame]
    list [format %.3f [expr {[dict get $plan margin] - [dict get $layout_test::plan margin]}]] \
        [expr {[dict get $plan cell_width] - [dict get $layout_test::plan cell_width]}] \
        [dict get $plan columns] [layout_test::outside $plan $layout_test::geometry]
} {1.000 2.0 5 {}}

test layout-6.3 {an NWell overhang 3.49 um deeper fills the 80 um pitch, 3.5 um deeper does not fit} {
    set fits [qg::floorplan::string_plan $layout_test::geometry $layout_test::devices \
        [layout_test::deepen $layout_test::frame NWell 3.49]]
    set frame [layout_test::deepen $layout_test::frame NWell 3.5]
    list [dict get $fits cell_width] [layout_test::outside $fits $layout_test::geometry] \
        [layout_test::lacks [layout_test::failure {
            qg::floorplan::string_plan $layout_test::geometry $layout_test::devices $frame
        }] "81.0 um wide" "pad pitch 80.0 um"]
} {80.0 {} {}}

test layout-6.4 {a pSD overhang made deeper than NWell's sets the margin instead} {
    set frame [layout_test::deepen $layout_test::frame pSD 1.0]
    set margin [qg::floorplan::side_margin $frame $layout_test::geometry]
    set deepestPsd [tcl::mathfunc::max {*}[lmap band [qg::ring::keepout $frame pSD [qg::rule pSD_b]] {lindex $band 2}]]
    list [expr {$margin > [dict get $layout_test::plan margin]}] \
        [expr {$margin >= $deepestPsd - 1e-9 && $margin - $deepestPsd < [qg::rule grid]}]
} {1 1}

# Schematic writer

layout_test::progress "schematic"

test layout-7.1 {4 stages of 2 and a reverse diode: each pin of each npn13G2 and npn13G2V labelled with its net} {
    layout_test::instances [qg::schematic::string_sch qg_test 4 2 10 1 tied]
} {{QR1 vdd vss vss vss} {QS1_1 n1 vdd vdd vss} {QS1_2 n1 vdd vdd vss} {QS2_1 n2 n1 n1 vss} {QS2_2 n2 n1 n1 vss} {QS3_1 n3 n2 n2 vss} {QS3_2 n3 n2 n2 vss} {QS4_1 vss n3 n3 vss} {QS4_2 vss n3 n3 vss}}

test layout-7.2 {the same schematic has 8 npn13G2 of Nx = 10, one npn13G2V of Nx = 8 and El = 5, and four labels each} {
    set schematic [qg::schematic::string_sch qg_test 4 2 10 1 tied]
    list [regexp -all -line {^C \{sg13g2_pr/npn13G2\.sym\} .* Nx=10\}$} $schematic] \
        [regexp -all -line {^C \{sg13g2_pr/npn13G2v\.sym\} .* model=npn13G2v .*Nx=8 El=5\}$} $schematic] \
        [regexp -all -line {^C \{lab_pin\.sym\}} $schematic]
} {8 1 36}

test layout-7.3 {a floating emitter gives each device an emitter net of its own} {
    set instances [layout_test::instances [qg::schematic::string_sch qg_test 4 2 10 1 floating]]
    set emitters [lmap instance $instances {lindex $instance 3}]
    set others [concat {*}[lmap instance $instances {list {*}[lrange $instance 1 2] [lindex $instance 4]}]]
    list [llength [lsort -unique $emitters]] [lmap emitter $emitters {expr {$emitter in $others ? $emitter : [continue]}}]
} {9 {}}

test layout-7.4 {an unknown emitter connection fails, naming it} {
    layout_test::lacks [layout_test::failure {qg::schematic::string_sch qg_test 4 2 10 1 shorted}] shorted
} {}

test layout-7.5 {a written schematic replaces the old one and leaves no temporary file} {
    set path [file join $layout_test::scratch qg_test.sch]
    qg::schematic::write "old\n" $path
    qg::schematic::write [qg::schematic::string_sch qg_test 2 1 10 1 tied] $path
    set channel [open $path]
    set written [read $channel]
    close $channel
    list [expr {$written eq [qg::schematic::string_sch qg_test 2 1 10 1 tied]}] \
        [glob -nocomplain -directory $layout_test::scratch *.tmp]
} {1 {}}

test layout-7.6 {writing into a missing folder fails and leaves no temporary file} {
    set folder [file join $layout_test::scratch absent]
    set path [file join $folder qg_test.sch]
    list [layout_test::lacks [layout_test::failure {qg::schematic::write "v {}\n" $path}] $path] \
        [file exists $folder] [glob -nocomplain -directory $layout_test::scratch *.tmp]
} {{} 0 {}}

test layout-7.7 {writing over a folder fails and leaves no temporary file} {
    set path [file join $layout_test::scratch folder.sch]
    file mkdir $path
    list [catch {qg::schematic::write "v {}\n" $path}] [glob -nocomplain -tails -directory $path *] \
        [glob -nocomplain -directory $layout_test::scratch *.tmp]
} {1 {} {}}

# LEF view

layout_test::progress "LEF of qg_string4"
set layout_test::lef [qg::views::lef qg_string4 $layout_test::plan $layout_test::frame]

test layout-8.1 {the LEF is a 74 x 180 um pad spacer on the I/O site} {
    set lines [lmap line [split $layout_test::lef \n] {string trim $line}]
    lmap statement {{CLASS PAD SPACER ;} {SITE sg13g2_ioSite ;} {SIZE 74.000 BY 180.000 ;}} {
        llength [lsearch -all -exact $lines $statement]
    }
} {1 1 1}

test layout-8.2 {one PIN each for vdd, vss, iovdd and iovss} {
    dict keys [layout_test::lef_pins $layout_test::lef]
} {vdd vss iovdd iovss}

test layout-8.3 {each pin has a PORT for every rail range of the frame on the layers the cell keeps, across the cell} {
    set width [format %.3f [dict get $layout_test::plan cell_width]]
    set differ {}
    foreach {net ports} [layout_test::lef_pins $layout_test::lef] {
        set expected {}
        dict for {layer ranges} [dict get $layout_test::frame rails $net] {
            if {$net in {iovdd iovss} && $layer in {Metal3 Metal4}} {
                continue
            }
            foreach range $ranges {
                lassign $range y0 y1
                lappend expected [list $layer 0.000 [format %.3f $y0] $width [format %.3f $y1]]
            }
        }
        if {[lsort $ports] ne [lsort $expected]} {
            lappend differ $net
        }
    }
    set differ
} {}

test layout-8.4 {Metal1 to Metal4 and their cuts are obstructed over the whole cell} {
    set obstructions [layout_test::lef_obstructions $layout_test::lef]
    lmap layer {Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4} {
        expr {[dict exists $obstructions $layer] ? [dict get $obstructions $layer] : "none"}
    }
} [lrepeat 7 {{0.000 0.000 74.000 180.000}}]

test layout-8.8 {iovdd and iovss pass through on Metal5, TopMetal1 and TopMetal2 alone, vdd and vss on Metal3 up} {
    dict map {net ports} [layout_test::lef_pins $layout_test::lef] {
        lsort -unique [lmap port $ports {lindex $port 0}]
    }
} {vdd {Metal3 Metal4 Metal5 TopMetal1} vss {Metal3 Metal4 Metal5 TopMetal1} iovdd {Metal5 TopMetal1 TopMetal2} iovss {Metal5 TopMetal1 TopMetal2}}

test layout-8.9 {copies on Metal3 and Metal4 that another rail cuts at unequal heights are stitched only where they overlap} {
    # vss's Metal3 and Metal4 cut a vdd strap at different heights, so each freed layer has two
    # pieces and each Metal4 piece lies over one Metal3 piece only
    set frame [dict create rails [dict create vss [dict create Metal3 {{20 30}} Metal4 {{24 36}}]]]
    set strap {0 0 10 60}
    set shapes [qg::floorplan::copy_up $frame vdd $strap $strap {Metal3 Metal4}]
    set counts {}
    set spans {}
    foreach shape $shapes {
        lassign $shape layer net rect
        dict incr counts $layer
        if {$layer eq "via3"} {
            lappend spans [expr {[lindex $rect 1] >= 0 && [lindex $rect 3] <= 19.4 || [lindex $rect 1] >= 36.6 && [lindex $rect 3] <= 60}]
        }
    }
    list [lsort -stride 2 $counts] $spans
} {{metal3 2 metal4 2 via2 2 via3 2} {1 1}}

test layout-8.5 {a rail shape without its label fails, naming the net} {
    set shapes [lmap shape [dict get $layout_test::plan shapes] {
        expr {[lindex $shape 0] eq "metal5" && [lindex $shape 2 1] == 126.0 ? [lreplace $shape 3 3 ""] : $shape}
    }]
    set plan [dict replace $layout_test::plan shapes $shapes]
    layout_test::lacks [layout_test::failure {qg::views::lef qg_string4 $plan $layout_test::frame}] iovss
} {}

test layout-8.6 {a net with none of its rail shapes labelled fails, naming it} {
    set shapes [lmap shape [dict get $layout_test::plan shapes] {
        expr {[lindex $shape 3] eq "iovdd" ? [lreplace $shape 3 3 ""] : $shape}
    }]
    set plan [dict replace $layout_test::plan shapes $shapes]
    layout_test::lacks [layout_test::failure {qg::views::lef qg_string4 $plan $layout_test::frame}] iovdd
} {}

test layout-8.7 {the LEF is the committed lef/qg_string4.lef} {
    set channel [open [file join $layout_test::root lef qg_string4.lef]]
    set committed [read $channel]
    close $channel
    layout_test::difference $layout_test::lef $committed
} {}

file delete -force $layout_test::scratch
cleanupTests
