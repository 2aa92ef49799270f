# Ring-segment check tests

package require tcltest 2.5
namespace import ::tcltest::*

# Every suite shares one interpreter, so this one keeps its helpers in the
# namespace segment_test
namespace eval ::segment_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases segment]
    variable scratch [file join [temporaryDirectory] segment]
    variable driver [file join $root src segment.tcl]
    variable tool [file join $root src segment.py]
    variable python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
}
file delete -force $segment_test::scratch
file mkdir $segment_test::scratch
source [file join $segment_test::root src segment.tcl]

proc ::segment_test::progress {message} {
    puts "segment: $message"
    flush stdout
}

proc ::segment_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::segment_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::segment_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run a program and return its exit code and output
proc ::segment_test::call {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list -1 $output]
        }
        regsub {\n?child process exited abnormally$} $output "" output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# Run the check, echoing its lines as they come
proc ::segment_test::check {args} {
    variable driver
    progress "running segment.tcl $args"
    set channel [open "|[list [info nameofexecutable] $driver {*}$args] 2>@1" r]
    set output ""
    while {[gets $channel line] >= 0} {
        puts "  $line"
        flush stdout
        append output $line \n
    }
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    return [list $code $output]
}

# The PASS or FAIL line of one segment
proc ::segment_test::verdict {output cell flip} {
    foreach line [split $output \n] {
        if {[regexp "^segment $cell $flip: (PASS|FAIL)" $line -> verdict]} {
            return $verdict
        }
    }
    return "no verdict for $cell $flip"
}

proc ::segment_test::report {runs cell flip} {
    set path [file join $runs $cell.$flip report.txt]
    if {![file isfile $path]} {
        return "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::segment_test::compare {left right} {
    variable python
    variable tool
    return [call $python $tool compare --layer Metal3 --edge "x = 81.000 um" --left $left --right $right]
}

proc ::segment_test::judge {mode file instances} {
    return [qg::segment::judge_$mode [qg::segment::read_ext [case $file]] $instances]
}

# Copy a cell's GDS with a planted fault and its LEF under the copy's name
proc ::segment_test::plant {fault cell name args} {
    variable root
    variable scratch
    variable python
    set gds [file join $root build gds $cell.gds]
    set lef [file join $root build lef $cell.lef]
    foreach path [list $gds $lef] {
        if {![file isfile $path]} {
            error "$path is missing, build $cell first"
        }
    }
    set copy [file join $scratch planted $name.gds]
    file mkdir [file dirname $copy]
    lassign [call $python [case plant.py] $fault $gds $copy $name --lef $lef {*}$args] code output
    if {$code != 0} {
        error "planting $fault in $cell failed: $output"
    }
    foreach line [split [string trim $output] \n] {
        progress $line
    }
    return $copy
}

# Judge one abutment of the cell from rail pieces and boxes in um
proc ::segment_test::edge {args} {
    variable python
    variable tool
    return [call $python $tool edge --line 81 --spacing 0.6 {*}$args]
}

# Assemble a planted copy and return the exit code and the edge-check lines
proc ::segment_test::assemble {gds flip} {
    variable python
    variable tool
    variable scratch
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io]
    set name [file rootname [file tail $gds]]
    lassign [call $python $tool assemble --gds $gds --lef [file rootname $gds].lef --flip $flip \
        --kit-gds [file join $kit gds sg13g2_io.gds] --kit-lef [file join $kit lef sg13g2_io.lef] \
        --pads sg13g2_IOPadVdd sg13g2_IOPadVss --filler sg13g2_Filler200 --spacing 0.6 \
        --out [file join $scratch assembled $name.$flip]] code output
    progress "assembled $name in $flip: exit code $code"
    return [list $code [join [lsearch -all -inline -glob [split $output \n] "segment: edge check:*"] \n] $output]
}

# Copy the built LEF of qg_string4 beside its GDS with one edit
proc ::segment_test::edited {folder pattern replacement} {
    variable root
    variable scratch
    set folder [file join $scratch $folder]
    file mkdir $folder
    file copy -force [file join $root build gds qg_string4.gds] $folder
    set handle [open [file join $root build lef qg_string4.lef]]
    set text [read $handle]
    close $handle
    set edited [regsub $pattern $text $replacement]
    if {$edited eq $text} {
        error "the pattern $pattern is not in the built LEF"
    }
    set handle [open [file join $folder qg_string4.lef] w]
    puts -nonewline $handle $edited
    close $handle
    return [file join $folder qg_string4.gds]
}

# The edge check's interval comparison

test segment-1.1 {equal rails on both sides pass} {
    lindex [segment_test::compare 140:158,160:178 140:158,160:178] 0
} 0

test segment-1.2 {a rail 1 nm higher on the left fails, naming the layer, edge and intervals} {
    lassign [segment_test::compare 140:158,160.001:178.001 140:158,160:178] code output
    list $code [segment_test::lacks $output Metal3 "x = 81.000 um" "left 140.000-158.000 160.001-178.001" "right 140.000-158.000 160.000-178.000"]
} {1 {}}

test segment-1.3 {a rail 1 nm higher on the right fails alike} {
    lassign [segment_test::compare 140:158,160:178 140:158,160.001:178.001] code output
    list $code [segment_test::lacks $output "left 140.000-158.000 160.000-178.000" "right 140.000-158.000 160.001-178.001"]
} {1 {}}

test segment-1.4 {a rail missing on the right fails} {
    lassign [segment_test::compare 140:158,160:178 140:158] code output
    list $code [segment_test::lacks $output "right 140.000-158.000 um"]
} {1 {}}

test segment-1.5 {a rail missing on the left fails} {
    lassign [segment_test::compare 140:158 140:158,160:178] code output
    list $code [segment_test::lacks $output "left 140.000-158.000," "right 140.000-158.000 160.000-178.000"]
} {1 {}}

test segment-1.6 {a garbled interval cannot be compared} {
    lassign [segment_test::compare 140:158 140-158] code output
    list $code [segment_test::lacks $output 140-158]
} {2 {}}

# The edge check at the cell's sides. The neighbour carries iovss on Metal3 and
# Metal5 and vdd on Metal3, and the cell keeps iovss on Metal5 only, so iovss is
# freed on Metal3.

namespace eval ::segment_test {
    variable neighbour_pins "iovss:Metal3:7:32.5 iovss:Metal5:7:32.5 vdd:Metal3:160:178"
    variable neighbour_metal "Metal3:80:7:81:32.5 Metal5:80:7:81:32.5 Metal3:80:160:81:178"
    variable cell_pins "iovss:Metal5:7:32.5 vdd:Metal3:160:178"
    variable cell_metal "Metal5:81:7:155:32.5 Metal3:81:160:155:178"
}

proc ::segment_test::left_edge {args} {
    variable neighbour_pins
    variable neighbour_metal
    variable cell_pins
    variable cell_metal
    set options [dict merge [dict create --neighbour-pins $neighbour_pins --neighbour-metal $neighbour_metal \
        --cell-pins $cell_pins --cell-metal $cell_metal] $args]
    if {[dict exists $options --extra]} {
        dict append options --cell-metal " " [dict get $options --extra]
        dict unset options --extra
    }
    return [edge --side left {*}$options]
}

test segment-1.7 {a cell that keeps iovss on Metal5 only passes with iovss freed on Metal3} {
    lassign [segment_test::left_edge] code output
    list $code [segment_test::lacks $output "freed at x = 81.000 um: iovss Metal3 7.000-32.500"]
} {0 {}}

test segment-1.8 {the cell's Metal3 exactly Mn.f from the side passes} {
    lindex [segment_test::left_edge --extra Metal3:81.6:10:83:20] 0
} 0

test segment-1.9 {the cell's Metal3 1 nm closer than Mn.f fails, naming rail, layer, side, range and distance} {
    lassign [segment_test::left_edge --extra Metal3:81.599:10:83:20] code output
    list $code [segment_test::lacks $output "iovss Metal3 y 7.000-32.500 um" "the cell's left side x = 81.000 um" \
        "lies 0.599 um from the side" "Mn.f 0.600 um"]
} {1 {}}

test segment-1.10 {the nearer of two pieces is named, the nearer one lower} {
    lassign [segment_test::left_edge --extra "Metal3:81.3:10:83:12 Metal3:81.5:20:83:22"] code output
    list $code [regexp -all {lies [0-9.]+ um} $output] [segment_test::lacks $output "lies 0.300 um"]
} {1 1 {}}

test segment-1.11 {the nearer of two pieces is named, the nearer one higher} {
    lassign [segment_test::left_edge --extra "Metal3:81.5:10:83:12 Metal3:81.3:20:83:22"] code output
    list $code [regexp -all {lies [0-9.]+ um} $output] [segment_test::lacks $output "lies 0.300 um"]
} {1 1 {}}

test segment-1.12 {a piece beyond the rail's end is measured to its corner} {
    # corners 0.36 and 0.48 um away make 0.6 um, 0.3 and 0.4 um make 0.5 um
    lassign [segment_test::left_edge --extra Metal3:81.36:32.98:83:34] passed
    lassign [segment_test::left_edge --extra Metal3:81.3:32.9:83:34] code output
    list $passed $code [segment_test::lacks $output "lies 0.500 um"]
} {0 1 {}}

test segment-1.13 {a cell that still draws the freed rail fails at 0 um} {
    lassign [segment_test::left_edge --extra Metal3:81:7:155:32.5] code output
    list $code [segment_test::lacks $output "lies 0.000 um"] [regexp {Metal3 at x = 81.000 um: left} $output]
} {1 {} 0}

test segment-1.14 {at the cell's right side the distance is taken leftward and the side named} {
    lassign [segment_test::edge --line 155 --side right --neighbour-pins $segment_test::neighbour_pins \
        --neighbour-metal "Metal3:155:7:156:32.5 Metal5:155:7:156:32.5 Metal3:155:160:156:178" \
        --cell-pins $segment_test::cell_pins --cell-metal "Metal5:81:7:155:32.5 Metal3:81:160:155:178 Metal3:154.5:10:154.8:20"] code output
    list $code [segment_test::lacks $output "the cell's right side x = 155.000 um" "lies 0.200 um"]
} {1 {}}

test segment-1.15 {a mirrored cell names its own side too} {
    lassign [segment_test::left_edge --flip FN --extra Metal3:81.5:10:83:20] code output
    list $code [segment_test::lacks $output "the cell's left side x = 81.000 um (its own right side, mirrored)" "lies 0.500 um"]
} {1 {}}

test segment-1.16 {a neighbour's freed rail 1 nm past the line fails} {
    lassign [segment_test::left_edge --neighbour-metal "Metal3:80:7:81.001:32.5 Metal5:80:7:81:32.5 Metal3:80:160:81:178"] code output
    list $code [segment_test::lacks $output "does not end flush" "reaches 0.001 um past it"]
} {1 {}}

test segment-1.17 {a neighbour's freed rail 1 nm short of the line fails} {
    lassign [segment_test::left_edge --neighbour-metal "Metal3:80:7:80.999:32.5 Metal5:80:7:81:32.5 Metal3:80:160:81:178"] code output
    list $code [segment_test::lacks $output "does not end flush" "meets the line at none"]
} {1 {}}

test segment-1.18 {a LEF rail piece drawn 1 nm short fails, naming rail and layer} {
    lassign [segment_test::left_edge --cell-metal "Metal5:81:7:155:32.5 Metal3:81:160:155:177.999"] code output
    list $code [segment_test::lacks $output "vdd Metal3 y 160.000-178.000 um of the cell's LEF is missing from the drawing" \
        "which has 160.000-177.999 um of it"]
} {1 {}}

test segment-1.19 {a kept rail that moves fails beside a freed one on the same layer} {
    lassign [segment_test::left_edge --cell-metal "Metal5:81:7:155:32.5 Metal3:81:160.5:155:178.5"] code output
    list $code [segment_test::lacks $output "Metal3 at x = 81.000 um: left 160.000-178.000, right 160.500-178.500 um"]
} {1 {}}

test segment-1.20 {a cell whose LEF declares a rail on no layer fails} {
    lassign [segment_test::left_edge --cell-pins vdd:Metal3:160:178 --cell-metal Metal3:81:160:155:178] code output
    list $code [segment_test::lacks $output "declares iovss on no layer"]
} {1 {}}

test segment-1.21 {garbled pieces, boxes and spacings cannot be judged} {
    lmap options {
        {--cell-pins iovss:Metal5:7}
        {--cell-pins iovdx:Metal5:7:32.5}
        {--cell-metal Metal9:81:7:155:32.5}
        {--cell-metal Metal5:81:7:155}
    } {
        lindex [segment_test::left_edge {*}$options] 0
    }
} {2 2 2 2}

test segment-1.22 {a spacing of 0 or none cannot be judged} {
    list [lindex [segment_test::call $segment_test::python $segment_test::tool edge --line 81 --side left --spacing 0] 0] \
        [lindex [segment_test::call $segment_test::python $segment_test::tool edge --line 81 --side left --spacing 0.6um] 0]
} {2 2}

# Reading Magic's extraction

test segment-2.1 {vdd, iovdd and the grounds joined through the substrate pass} {
    segment_test::judge tied tied.ext.txt {pad_0 cell_0}
} {}

test segment-2.2 {an extraction with no node for vdd fails} {
    segment_test::judge tied tied_no_vdd.ext.txt {pad_0 cell_0}
} {{no node for vdd}}

test segment-2.3 {an instance without a vdd label fails} {
    segment_test::judge tied tied_no_vdd_in_cell.ext.txt {pad_0 cell_0}
} {{no node for vdd of cell_0}}

test segment-2.4 {vdd on two nodes fails, naming both} {
    segment_test::lacks [segment_test::judge tied tied_vdd_split.ext.txt {pad_0 cell_0}] "vdd is 2 nets" cell_0.vdd_uq0 pad_0.vdd
} {}

test segment-2.5 {vdd on the iovdd net fails} {
    segment_test::judge tied tied_vdd_on_iovdd.ext.txt {pad_0 cell_0}
} {{vdd and iovdd share net pad_0.vdd}}

test segment-2.6 {four separate rails without the substrate ties pass} {
    segment_test::judge untied untied.ext.txt {pad_left cell}
} {}

test segment-2.7 {vss and iovss on one net without the substrate ties fail} {
    segment_test::lacks [segment_test::judge untied untied_meet.ext.txt {pad_left cell}] "vss and iovss meet in metal" cell.iovss pad_left.vss
} {}

test segment-2.8 {a garbled node line cannot be read} {
    segment_test::lacks [segment_test::failure {segment_test::judge untied garbled.ext.txt {pad_left cell}}] "line 8" "cannot read the node name"
} {}

test segment-2.9 {an unknown line cannot be read} {
    segment_test::lacks [segment_test::failure {segment_test::judge untied unknown_line.ext.txt {pad_left cell}}] "line 4" frobnicate
} {}

test segment-2.10 {a label on two nodes cannot be read} {
    segment_test::lacks [segment_test::failure {segment_test::judge untied label_twice.ext.txt {pad_left cell}}] cell.vss "two nodes"
} {}

test segment-2.11 {a hierarchical extraction cannot be read} {
    segment_test::lacks [segment_test::failure {segment_test::judge untied hierarchical.ext.txt {pad_left cell}}] "not flat"
} {}

test segment-2.12 {a missing extraction fails} {
    segment_test::lacks [segment_test::failure {segment_test::judge untied missing.ext.txt {pad_left cell}}] missing.ext
} {}

# Reading the DRC report

test segment-3.1 {a report with no items has no violation} {
    qg::segment::read_drc [segment_test::case clean.lyrdb]
} {}

test segment-3.2 {a report with items gives each rule's count} {
    qg::segment::read_drc [segment_test::case violations.lyrdb]
} {Cnt.a 1 M1.b 2}

test segment-3.3 {a truncated report cannot be read} {
    segment_test::lacks [segment_test::failure {qg::segment::read_drc [segment_test::case garbled.lyrdb]}] "cannot judge" garbled.lyrdb
} {}

test segment-3.4 {a report that lists no rules cannot be read} {
    segment_test::lacks [segment_test::failure {qg::segment::read_drc [segment_test::case no_rules.lyrdb]}] "lists no rules"
} {}

test segment-3.5 {an item of a rule the report does not list cannot be read} {
    segment_test::lacks [segment_test::failure {qg::segment::read_drc [segment_test::case unknown_rule.lyrdb]}] M9.z
} {}

test segment-3.6 {a missing report fails} {
    segment_test::lacks [segment_test::failure {qg::segment::read_drc [file join $segment_test::scratch none.lyrdb]}] none.lyrdb
} {}

# Inputs that stop the check before the segment is built

namespace eval ::segment_test {
    variable quick [file join $scratch quick]
    variable planted_errors {}
    foreach {fault cell name options} {
        wider qg_string4 qg_string4_wider {--by 1.0}
        wider qg_string4 qg_string4_wider_1nm {--by 0.001}
    } {
        if {[catch {plant $fault $cell $name {*}$options} message]} {
            dict set planted_errors $name $message
        }
    }
}

test segment-4.1 {a missing GDS fails, naming it} {
    set missing [file join $segment_test::scratch none qg_none.gds]
    lassign [segment_test::check -run $segment_test::quick -flips N $missing] code output
    list $code [segment_test::verdict $output qg_none N] [segment_test::lacks $output $missing]
} {1 FAIL {}}

test segment-4.2 {a missing LEF fails, naming it} {
    set folder [file join $segment_test::scratch nolef]
    file mkdir $folder
    file copy -force [file join $segment_test::root build gds qg_string4.gds] $folder
    lassign [segment_test::check -run $segment_test::quick -flips N [file join $folder qg_string4.gds]] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output [file join $folder qg_string4.lef]]
} {1 FAIL {}}

test segment-4.3 {a kit cell that the kit lacks fails, naming it} {
    lassign [segment_test::check -run $segment_test::quick -flips N -pads "sg13g2_IOPadVdd sg13g2_IOPadNoSuch" qg_string4] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output "kit cell sg13g2_IOPadNoSuch is not in the kit GDS"]
} {1 FAIL {}}

test segment-4.4 {a LEF one site narrower than the GDS fails, naming both widths} {
    set folder [file join $segment_test::scratch narrow]
    file mkdir $folder
    file copy -force [file join $segment_test::root build gds qg_string4.gds] $folder
    set handle [open [file join $segment_test::root build lef qg_string4.lef]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder qg_string4.lef] w]
    puts -nonewline $handle [regsub {SIZE 74\.000 BY} $text {SIZE 73.000 BY}]
    close $handle
    lassign [segment_test::check -run $segment_test::quick -flips FN [file join $folder qg_string4.gds]] code output
    list $code [segment_test::verdict $output qg_string4 FN] [segment_test::lacks $output "74.000 um wide" "width of 73.000 um"]
} {1 FAIL {}}

test segment-4.5 {a GDS one site wider than its LEF fails, naming both widths} {
    if {[dict exists $segment_test::planted_errors qg_string4_wider]} {
        return [dict get $segment_test::planted_errors qg_string4_wider]
    }
    set gds [file join $segment_test::scratch planted qg_string4_wider.gds]
    lassign [segment_test::check -run $segment_test::quick -flips N $gds] code output
    list $code [segment_test::verdict $output qg_string4_wider N] [segment_test::lacks $output "75.000 um wide" "width of 74.000 um"]
} {1 FAIL {}}

test segment-4.6 {a GDS 1 nm wider than its LEF fails} {
    if {[dict exists $segment_test::planted_errors qg_string4_wider_1nm]} {
        return [dict get $segment_test::planted_errors qg_string4_wider_1nm]
    }
    set gds [file join $segment_test::scratch planted qg_string4_wider_1nm.gds]
    lassign [segment_test::check -run $segment_test::quick -flips N $gds] code output
    list $code [segment_test::verdict $output qg_string4_wider_1nm N] [segment_test::lacks $output "74.001 um wide" "width of 74.000 um"]
} {1 FAIL {}}

test segment-4.7 {a LEF whose SIZE cannot be read fails} {
    set folder [file join $segment_test::scratch garbled_lef]
    file mkdir $folder
    file copy -force [file join $segment_test::root build gds qg_string4.gds] $folder
    set handle [open [file join $segment_test::root build lef qg_string4.lef]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder qg_string4.lef] w]
    puts -nonewline $handle [regsub {SIZE 74\.000 BY 180\.000 ;} $text {SIZE 74.000 BY ;}]
    close $handle
    lassign [segment_test::check -run $segment_test::quick -flips N [file join $folder qg_string4.gds]] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output "cannot read SIZE of qg_string4"]
} {1 FAIL {}}

test segment-4.8 {a truncated GDS fails} {
    set folder [file join $segment_test::scratch garbled_gds]
    file mkdir $folder
    set handle [open [file join $segment_test::root build gds qg_string4.gds] rb]
    set data [read $handle 4000]
    close $handle
    set handle [open [file join $folder qg_string4.gds] wb]
    puts -nonewline $handle $data
    close $handle
    file copy -force [file join $segment_test::root build lef qg_string4.lef] $folder
    lassign [segment_test::check -run $segment_test::quick -flips N [file join $folder qg_string4.gds]] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output "cannot read cell GDS"]
} {1 FAIL {}}

test segment-4.9 {a vertical flip is not a ring placement} {
    lassign [segment_test::check -flips FS qg_string4] code output
    list $code [segment_test::lacks $output "flip FS"]
} {2 {}}

test segment-4.10 {a missing rule table fails, naming it} {
    set missing [file join $segment_test::scratch none rules.tcl]
    lassign [segment_test::check -run $segment_test::quick -flips N -rules $missing qg_string4] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output "no wide-metal spacing" $missing]
} {1 FAIL {}}

test segment-4.11 {a rule table without Mn_f fails, naming the rule} {
    lassign [segment_test::check -run $segment_test::quick -flips N -rules [segment_test::case rules_no_mnf.tcl] qg_string4] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output "rule Mn_f is not in the rule table"]
} {1 FAIL {}}

test segment-4.12 {an Mn_f that is not a length fails} {
    lassign [segment_test::check -run $segment_test::quick -flips N -rules [segment_test::case rules_garbled_mnf.tcl] qg_string4] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output "rule Mn_f" "'0,6', not a length"]
} {1 FAIL {}}

test segment-4.13 {a pin RECT that cannot be read fails, naming the pin} {
    set gds [segment_test::edited garbled_rect {RECT 0.000 160.000 74.000 178.000 ;} {RECT 0.000 160.000 74.000 ;}]
    lassign [segment_test::check -run $segment_test::quick -flips N $gds] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output "cannot read RECT of PIN vdd in MACRO qg_string4"]
} {1 FAIL {}}

test segment-4.14 {a pin RECT before any LAYER fails} {
    set gds [segment_test::edited no_layer "      LAYER Metal3 ;\n        RECT 0.000 160.000" "        RECT 0.000 160.000"]
    lassign [segment_test::check -run $segment_test::quick -flips N $gds] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output "RECT of PIN vdd in MACRO qg_string4 comes before any LAYER"]
} {1 FAIL {}}

test segment-4.15 {a rail pin drawn as a POLYGON fails} {
    set gds [segment_test::edited polygon {RECT 0.000 160.000 74.000 178.000 ;} \
        {POLYGON 0.000 160.000 74.000 160.000 74.000 178.000 0.000 178.000 ;}]
    lassign [segment_test::check -run $segment_test::quick -flips N $gds] code output
    list $code [segment_test::verdict $output qg_string4 N] [segment_test::lacks $output "PIN vdd of MACRO qg_string4 has a POLYGON"]
} {1 FAIL {}}

# Whole segments, both cells and the planted faults in one pool

# qg_vsslink's substrate-ring frame reaches its left edge band from 113.65 to
# 160.35 um only, so the planted vss strip meets the filler's third Metal1 iovss
# strip (115.62 to 140.17 um) rather than its first (65 to 89.56 um)
namespace eval ::segment_test {
    variable runs [file join $scratch runs]
    foreach {fault cell name options} {
        rail qg_string4 qg_string4_rail {--layer 30/0 --rail 160:178 --shift 0.5}
        strip qg_vsslink qg_vsslink_a4 {--span 115.62:140.17}
        free qg_string4 qg_string4_freed {}
    } {
        if {[catch {plant $fault $cell $name {*}$options} message]} {
            dict set planted_errors $name $message
        }
    }
    set pooled [list qg_string4 qg_vsslink]
    foreach name {qg_string4_rail qg_vsslink_a4 qg_string4_freed} {
        if {![dict exists $planted_errors $name]} {
            lappend pooled [file join $scratch planted $name.gds]
        }
    }
    # Run at most three segments at once, because the machine is shared and each
    # segment holds one DRC run
    set started [clock seconds]
    lassign [check -jobs [expr {min(3, [exec nproc])}] -run $runs {*}$pooled] pool_code pool_output
    progress "[llength $pooled] cells in both flips took [expr {[clock seconds] - $started}] s"
}

test segment-5.1 {qg_string4 passes as drawn} {
    segment_test::verdict $segment_test::pool_output qg_string4 N
} PASS

test segment-5.2 {qg_string4 passes mirrored} {
    segment_test::verdict $segment_test::pool_output qg_string4 FN
} PASS

test segment-5.3 {qg_vsslink passes as drawn} {
    segment_test::verdict $segment_test::pool_output qg_vsslink N
} PASS

test segment-5.4 {qg_vsslink passes mirrored} {
    segment_test::verdict $segment_test::pool_output qg_vsslink FN
} PASS

test segment-5.5 {the report states the steps, the density rule and the verdict} {
    set text [segment_test::report $segment_test::runs qg_string4 N]
    segment_test::lacks $text "written by src/segment.tcl" "drc       pass" "tied      pass" "untied    pass" \
        "Density is judged on the filled chip and not on a cell" "\nPASS\n"
} {}

test segment-5.6 {a Metal3 rail moved 0.5 um up fails the edge check at both edges of the cell} {
    if {[dict exists $segment_test::planted_errors qg_string4_rail]} {
        return [dict get $segment_test::planted_errors qg_string4_rail]
    }
    set text [segment_test::report $segment_test::runs qg_string4_rail N]
    list [segment_test::verdict $segment_test::pool_output qg_string4_rail N] [segment_test::lacks $text \
        "edges     fail" "edge check: Metal3 at x = 81.000 um (sg13g2_Filler200 | qg_string4_rail)" \
        "edge check: Metal3 at x = 155.000 um (qg_string4_rail | sg13g2_Filler200)" \
        "140.000-158.000 160.500-178.500" "140.000-158.000 160.000-178.000"]
} {FAIL {}}

test segment-5.7 {the moved rail fails mirrored too} {
    if {[dict exists $segment_test::planted_errors qg_string4_rail]} {
        return [dict get $segment_test::planted_errors qg_string4_rail]
    }
    set text [segment_test::report $segment_test::runs qg_string4_rail FN]
    list [segment_test::verdict $segment_test::pool_output qg_string4_rail FN] [segment_test::lacks $text \
        "edges     fail" "edge check: Metal3 at x = 81.000 um" "160.500-178.500"]
} {FAIL {}}

test segment-5.8 {a Metal1 vss strip to the filler's iovss strip fails without the substrate ties, naming the place} {
    if {[dict exists $segment_test::planted_errors qg_vsslink_a4]} {
        return [dict get $segment_test::planted_errors qg_vsslink_a4]
    }
    set text [segment_test::report $segment_test::runs qg_vsslink_a4 N]
    list [segment_test::verdict $segment_test::pool_output qg_vsslink_a4 N] [segment_test::lacks $text \
        "untied    fail" "vss and iovss meet in metal" "place: Metal1 at x = 81.000 um, y 115.620 to 140.170 um"]
} {FAIL {}}

test segment-5.9 {the strip fails mirrored, at the right filler} {
    if {[dict exists $segment_test::planted_errors qg_vsslink_a4]} {
        return [dict get $segment_test::planted_errors qg_vsslink_a4]
    }
    set text [segment_test::report $segment_test::runs qg_vsslink_a4 FN]
    list [segment_test::verdict $segment_test::pool_output qg_vsslink_a4 FN] [segment_test::lacks $text \
        "untied    fail" "vss and iovss meet in metal" "filler_right iovss"]
} {FAIL {}}

test segment-5.10 {the pool fails when any segment fails} {
    set segment_test::pool_code
} 1

test segment-5.11 {qg_string4 with Metal3 and Metal4 of iovdd and iovss freed passes as drawn} {
    if {[dict exists $segment_test::planted_errors qg_string4_freed]} {
        return [dict get $segment_test::planted_errors qg_string4_freed]
    }
    segment_test::verdict $segment_test::pool_output qg_string4_freed N
} PASS

test segment-5.12 {the freed copy passes mirrored} {
    if {[dict exists $segment_test::planted_errors qg_string4_freed]} {
        return [dict get $segment_test::planted_errors qg_string4_freed]
    }
    segment_test::verdict $segment_test::pool_output qg_string4_freed FN
} PASS

test segment-5.13 {the freed copy's report lists the freed pieces at both sides and the spacing} {
    if {[dict exists $segment_test::planted_errors qg_string4_freed]} {
        return [dict get $segment_test::planted_errors qg_string4_freed]
    }
    set text [segment_test::report $segment_test::runs qg_string4_freed N]
    segment_test::lacks $text "wide-metal spacing Mn.f: 0.6 um" \
        "freed at x = 81.000 um: iovss Metal3 7.000-32.500, iovss Metal3 34.500-60.000, iovdd Metal3 66.000-91.500" \
        "freed at x = 155.000 um: iovss Metal3 7.000-32.500" "iovdd Metal4 93.500-119.000, iovss Metal4 126.000-134.000" \
        "edges     pass" "tied      pass" "untied    pass"
} {}

# Planted copies that free Metal3 and Metal4 of iovdd and iovss, judged by the edge step alone

namespace eval ::segment_test {
    foreach {fault cell name options} {
        free qg_string4 qg_string4_near {--add Metal3:0.5:20:2.5:30}
        undrawn qg_string4 qg_string4_bare {--rails vdd --layers Metal4}
    } {
        if {[catch {plant $fault $cell $name {*}$options} message]} {
            dict set planted_errors $name $message
        }
    }
}

test segment-6.1 {a Metal3 piece 0.5 um inside the freed iovss rail fails at the left side} {
    if {[dict exists $segment_test::planted_errors qg_string4_near]} {
        return [dict get $segment_test::planted_errors qg_string4_near]
    }
    lassign [segment_test::assemble [file join $segment_test::scratch planted qg_string4_near.gds] N] code lines
    list $code [llength [split $lines \n]] [segment_test::lacks $lines "iovss Metal3 y 7.000-32.500 um" \
        "the cell's left side x = 81.000 um:" "lies 0.500 um from the side"]
} {1 1 {}}

test segment-6.2 {the piece fails at the right side when mirrored} {
    if {[dict exists $segment_test::planted_errors qg_string4_near]} {
        return [dict get $segment_test::planted_errors qg_string4_near]
    }
    lassign [segment_test::assemble [file join $segment_test::scratch planted qg_string4_near.gds] FN] code lines
    list $code [llength [split $lines \n]] [segment_test::lacks $lines "iovss Metal3 y 7.000-32.500 um" \
        "the cell's right side x = 155.000 um (its own left side, mirrored)" "lies 0.500 um from the side"]
} {1 1 {}}

test segment-6.3 {a LEF that declares vdd on Metal4 without the drawn rail fails at both sides} {
    if {[dict exists $segment_test::planted_errors qg_string4_bare]} {
        return [dict get $segment_test::planted_errors qg_string4_bare]
    }
    lassign [segment_test::assemble [file join $segment_test::scratch planted qg_string4_bare.gds] N] code lines
    list $code [segment_test::lacks $lines \
        "vdd Metal4 y 140.000-155.800 um of the cell's LEF is missing from the drawing at the cell's left side" \
        "vdd Metal4 y 140.000-155.800 um of the cell's LEF is missing from the drawing at the cell's right side"]
} {1 {}}

test segment-6.4 {the undrawn vdd rail fails mirrored too} {
    if {[dict exists $segment_test::planted_errors qg_string4_bare]} {
        return [dict get $segment_test::planted_errors qg_string4_bare]
    }
    lassign [segment_test::assemble [file join $segment_test::scratch planted qg_string4_bare.gds] FN] code lines
    list $code [segment_test::lacks $lines "vdd Metal4 y 140.000-155.800 um" "(its own left side, mirrored)"]
} {1 {}}

cleanupTests
