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

cleanupTests
