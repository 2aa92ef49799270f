# Fit against R sweep tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::optimum_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases optimum]
    variable scratch [file join [temporaryDirectory] optimum]

    # The fit and the sweep are two calculations of one leakage, so at each decade point of R they
    # must agree within 5%, well inside a factor of 2.
    variable second 0.05
}
source [file join $optimum_test::root src optimum.tcl]

proc ::optimum_test::progress {message} {
    puts "optimum: $message"
    flush stdout
}

proc ::optimum_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::optimum_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# A pick, an onset and a fit entry, made up for the judgement
proc ::optimum_test::pick {inner {optimum 1e6}} {
    if {$inner} {
        return [dict create result "inner minimum" optimum_r_ohm $optimum]
    }
    return [dict create result "no inner minimum, at the upper end" end_r_ohm 1e9]
}

proc ::optimum_test::onset {value} {
    if {$value eq "beyond"} {
        return [dict create floor_na 60 onset_r_ohm {} at_lower_end 0 beyond_upper_end 1]
    }
    return [dict create floor_na 60 onset_r_ohm $value at_lower_end 0 beyond_upper_end 0]
}

proc ::optimum_test::entry {inner low high} {
    return [dict create inner_minimum [expr {$inner ? "true" : "false"}] band [list $low $high]]
}

proc ::optimum_test::agrees {pick onset entry} {
    return [dict get [qg::optimum::agree $pick $onset 1e9 $entry] agree]
}

# The comparison itself: the fit is run first, then the cell's mapping is swept
# The variables are declared, because a global of the same name left by another suite would take
# a plain set inside namespace eval.
namespace eval ::optimum_test {
    variable results
    variable began
    progress "running the fit, then the bc_stage sweep, into $scratch"
    set began [clock milliseconds]
    set results [qg::optimum::run $scratch]
    foreach line [qg::optimum::report $results] {
        puts $line
    }
    progress [format "fit and sweep took %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
}

test optimum-1.1 {the sweep and the fit agree at every corner on the inner minimum and on the floor onset} -body {
    lmap result $optimum_test::results {
        list [dict get $result corner] [dict get $result verdict agree]
    }
} -result {{typ_25 1} {typ_125 1} {leaky_125 1}}

test optimum-1.2 {the prediction was written before the first sweep file} -body {
    set written [file mtime [file join $optimum_test::scratch prediction.json]]
    set swept [lmap corner {typ_25 typ_125 leaky_125} {file mtime [file join $optimum_test::scratch rsweep $corner.csv]}]
    expr {$written <= [tcl::mathfunc::min {*}$swept]}
} -result 1

test optimum-1.3 {the fit's leakage agrees with the sweep's at every decade of R and with R open} -body {
    set misses {}
    foreach result $optimum_test::results {
        set corner [dict get $result corner]
        set entry [dict get $result entry]
        set points [qg::picker::read [file join $optimum_test::scratch rsweep $corner.csv]]
        foreach point $points {
            lassign $point r_ohm leak
            if {abs(log10($r_ohm) - round(log10($r_ohm))) > 1e-9} {
                continue
            }
            set index [lsearch -exact -real [dict get $entry r_ohm] $r_ohm]
            if {$index < 0} {
                lappend misses "$corner: the fit has no point at $r_ohm ohm"
                continue
            }
            set fitted [lindex [dict get $entry leak_na] $index]
            if {abs($fitted / $leak - 1.0) > $optimum_test::second} {
                lappend misses "$corner at $r_ohm ohm: fit $fitted nA, sweep $leak nA"
            }
        }
        if {abs([dict get $entry open_leak_na] / [dict get $result open_na] - 1.0) > $optimum_test::second} {
            lappend misses "$corner open: fit [dict get $entry open_leak_na] nA, sweep [dict get $result open_na] nA"
        }
    }
    return $misses
} -result {}

# The judgement

test optimum-2.1 {a sweep onset just inside either end of the band agrees, just outside fails} -body {
    set entry [optimum_test::entry 0 1.4e7 1.5e8]
    lmap value {1.401e7 1.499e8 1.399e7 1.501e8} {
        optimum_test::agrees [optimum_test::pick 0] [optimum_test::onset $value] $entry
    }
} -result {1 1 0 0}

test optimum-2.2 {an inner minimum on one side only fails, in both orders} -body {
    list [optimum_test::agrees [optimum_test::pick 1] [optimum_test::onset 1e6] [optimum_test::entry 0 1e5 1e7]] \
        [optimum_test::agrees [optimum_test::pick 0] [optimum_test::onset 1e6] [optimum_test::entry 1 1e5 1e7]] \
        [dict get [qg::optimum::agree [optimum_test::pick 0] [optimum_test::onset 1e6] 1e9 [optimum_test::entry 1 1e5 1e7]] reason]
} -result {0 0 {the fit has an inner minimum and the sweep has none}}

test optimum-2.3 {with an inner minimum on both sides the sweep's optimum must lie in the band} -body {
    set entry [optimum_test::entry 1 1e5 1e7]
    list [optimum_test::agrees [optimum_test::pick 1 1e6] [optimum_test::onset 1e3] $entry] \
        [optimum_test::agrees [optimum_test::pick 1 2e7] [optimum_test::onset 1e6] $entry] \
        [optimum_test::agrees [optimum_test::pick 1 5e4] [optimum_test::onset 1e6] $entry]
} -result {1 0 0}

test optimum-2.4 {an onset beyond the sweep agrees only with a band wholly beyond it} -body {
    list [optimum_test::agrees [optimum_test::pick 0] [optimum_test::onset beyond] [optimum_test::entry 0 1.4e9 1.8e10]] \
        [optimum_test::agrees [optimum_test::pick 0] [optimum_test::onset beyond] [optimum_test::entry 0 9e8 1.8e10]]
} -result {1 0}

# Reading the prediction

test optimum-3.1 {a whole prediction is read} -body {
    dict get [qg::optimum::prediction [optimum_test::case good.json] bc_stage typ_25] band
} -result {1.4e7 1.5e8}

test optimum-3.2 {a missing, empty or garbled prediction fails, naming the file} -body {
    lmap name {none.json empty.json garbled.json} {
        set path [optimum_test::case $name]
        set message [optimum_test::failure {qg::optimum::prediction $path bc_stage typ_25}]
        expr {[string first $path $message] >= 0 && [regexp {missing|cannot read} $message]}
    }
} -result {1 1 1}

test optimum-3.3 {a missing mapping, corner, band or optimum, a band that is not two rising values and an inner minimum that is not true or false fail} -body {
    set found {}
    foreach {name mapping corner pattern} {
            good.json bc_shared typ_25 {holds no prediction}
            good.json bc_stage slow_25 {holds no prediction}
            no_band.json bc_stage typ_25 {no band}
            band_falling.json bc_stage typ_25 {not two rising}
            band_single.json bc_stage typ_25 {not two rising}
            inner_word.json bc_stage typ_25 {no inner_minimum}
            inner_no_optimum.json bc_stage typ_25 {no optimum_r_ohm}} {
        lappend found [regexp $pattern [optimum_test::failure {qg::optimum::prediction [optimum_test::case $name] $mapping $corner}]]
    }
    return $found
} -result {1 1 1 1 1 1 1}

cleanupTests
