# LLCDS2 against LLCDS comparison tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::study_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $study_test::root src study.tcl]

proc ::study_test::progress {message} {
    puts "study: $message"
    flush stdout
}

proc ::study_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Made-up results of two mappings at typ_125 over three values of R and open, leakage in nA
proc ::study_test::results {ladder other {grid {1e3 1e6 1e9}}} {
    set results {}
    foreach {mapping leaks} [list bc_ladder $ladder bc_stage $other] {
        set rows {}
        foreach value $grid leak [lrange $leaks 0 end-1] {
            lappend rows [list $value $leak 1.0 0.5 "xq1_1 E-B" {}]
        }
        dict set results [list sweep $mapping 15 typ_125] $rows
        dict set results [list open $mapping 15 typ_125] [list open [lindex $leaks end] 1.0 0.5 "xq1_1 E-B" {}]
    }
    return $results
}

proc ::study_test::compare {ladder other} {
    set found [qg::study::compare [study_test::results $ladder $other] bc_ladder bc_stage typ_125]
    return [list [dict get $found less] [dict get $found higher] [dict get $found least] [dict get $found greatest]]
}

test study-1.1 {a ladder below the other at every point is less everywhere, with its least and greatest ratio} -body {
    study_test::compare {10 20 30 40} {100 40 60 50}
} -result {4 {} {0.1 1000.0} {0.8 open}}

test study-1.2 {the least and greatest ratio are found wherever they lie, in both orders} -body {
    list [lrange [study_test::compare {50 20 30 40} {100 100 40 50}] 2 3] \
        [lrange [study_test::compare {75 20 10 40} {100 100 100 50}] 2 3]
} -result {{{0.2 1000000.0} {0.8 open}} {{0.1 1000000000.0} {0.8 open}}}

test study-1.3 {a ladder within 1% of the other counts as level, just past 1% as less} -body {
    list [study_test::compare {99.1 20 30 40} {100 40 60 50}] [lindex [study_test::compare {98.9 20 30 40} {100 40 60 50}] 0]
} -result {{3 1000.0 {0.5 1000000.0} {0.991 1000.0}} 4}

test study-1.4 {a ladder above the other is not less, at any point or with R open} -body {
    lrange [study_test::compare {10 80 30 60} {100 40 60 50}] 0 1
} -result {2 {1000000.0 open}}

test study-1.5 {two sweeps over different values of R fail} -body {
    set results [study_test::results {10 20 30 40} {100 40 60 50}]
    dict set results [list sweep bc_stage 15 typ_125] [lmap row [dict get $results [list sweep bc_stage 15 typ_125]] {lreplace $row 0 0 [expr {[lindex $row 0] * 2}]}]
    regexp {different points} [study_test::failure {qg::study::compare $results bc_ladder bc_stage typ_125}]
} -result 1

test study-1.6 {a sweep with a point missing fails} -body {
    set results [study_test::results {10 20 30 40} {100 40 60 50}]
    dict set results [list sweep bc_stage 15 typ_125] [lrange [dict get $results [list sweep bc_stage 15 typ_125]] 0 end-1]
    regexp {different points} [study_test::failure {qg::study::compare $results bc_ladder bc_stage typ_125}]
} -result 1

test study-1.7 {the regions of a sweep entry read as one letter a stage} -body {
    qg::study::letters {{saturated 0.3 0.01} {active 0.3 -0.2} {inverse -0.1 0.2} {off -0.1 -0.1}}
} -result saio

# Clamp voltage and the drawn rhigh

proc ::study_test::clamps {first second} {
    set results {}
    foreach name {typ_25 typ_125 slow_25 leaky_125} one $first other $second {
        dict set results [list vclamp bc_ladder 15 $name 1] [list [list 1e6 $one]]
        dict set results [list vclamp bc_ladder 15 $name -1] [list [list 1e6 $other]]
    }
    return $results
}

test study-2.1 {the worst clamp voltage is the greatest of the corners, wherever it lies} -body {
    list [qg::study::worst_clamp [study_test::clamps {4.11 3.9 3.8 3.7} {1 1 1 1}] bc_ladder 1 1e6] \
        [qg::study::worst_clamp [study_test::clamps {3.7 3.8 3.9 4.11} {1 1 1 1}] bc_ladder 1 1e6] \
        [qg::study::worst_clamp [study_test::clamps {3.7 3.8 3.9 4.11} {0.9 1.02 1 1}] bc_ladder -1 1e6]
} -result {4.11 4.11 1.02}

test study-2.2 {a clamp run without the asked R, or with a corner missing, fails} -body {
    set results [study_test::clamps {4.11 3.9 3.8 3.7} {1 1 1 1}]
    list [regexp {no point at 2e6 ohm} [study_test::failure {qg::study::clamp $results bc_ladder typ_25 1 2e6}]] \
        [regexp {key} [study_test::failure {qg::study::worst_clamp [dict remove $results {vclamp bc_ladder 15 slow_25 1}] bc_ladder 1 1e6}]]
} -result {1 1}

# A plain operating point at the full current, with no shunt and no sweep, is the second simulation
proc ::study_test::plain_clamp {netlist name dir folder} {
    file mkdir $folder
    set header [file join $folder header.spice]
    qg::write_file [qg::corners::header [qg::corners::find [qg::corners::read $qg::study::limits] $name]] $header
    set text [join [list "plain clamp" ".include [file normalize $header]" ".include [file normalize $netlist]" \
        "iforce 0 vdd [expr {$dir * 0.1}]" "xdut vdd 0 llcds" ".control" "op" "let qg_v = abs(v(vdd))" \
        {echo "vclamp_v = $&qg_v"} ".endc" ".end"] \n]
    return [dict get [qg::spice::run $folder $text\n {vclamp_v}] vclamp_v]
}

test study-2.3 {the clamp bench agrees with a plain operating point at 100 mA within 0.5%, both ways} -body {
    set folder [file join [tcltest::temporaryDirectory] study]
    file delete -force $folder
    set netlist [qg::llcds::netlist bc_tied 15 [file join $folder bc_tied.spice]]
    set found {}
    foreach dir {1 -1} {
        set bench [lindex [qg::study::vclamp_job $netlist typ_25 $dir {} [file join $folder clamp_$dir]] 0 1]
        set plain [study_test::plain_clamp $netlist typ_25 $dir [file join $folder plain_$dir]]
        study_test::progress [format "bc_tied at typ_25, dir %d: bench %.5g V, plain operating point %.5g V" $dir $bench $plain]
        lappend found [expr {abs(double($bench) / $plain - 1.0) < 0.005}]
    }
    return $found
} -result {1 1}

test study-2.4 {a clamp run of a missing netlist fails} -body {
    regexp {missing} [study_test::failure {qg::study::vclamp_job [file join [tcltest::temporaryDirectory] none.spice] typ_25 1 {} [file join [tcltest::temporaryDirectory] study none]}]
} -result 1

test study-2.5 {an rhigh drawn at the length the study gives for 1 MOhm is within 1% of it at typ_25} -body {
    set folder [file join [tcltest::temporaryDirectory] study rhigh]
    set length [lindex [qg::study::rhigh_lengths $folder {1e6}] 0]
    set ohms [qg::study::rhigh_ohms $length [file join $folder check]]
    study_test::progress "rhigh of $length um: $ohms ohm"
    expr {abs(double($ohms) / 1e6 - 1.0) < 0.01}
} -result 1

cleanupTests
