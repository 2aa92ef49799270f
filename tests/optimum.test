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
    variable corners {typ_25 typ_125 leaky_125}
    variable ladders {bc_ladder bc_ladder4}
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

# Results of some mappings, in run order
proc ::optimum_test::of {mappings} {
    variable results
    return [lmap result $results {
        expr {[dict get $result mapping] in $mappings ? $result : [continue]}
    }]
}

# Whether prediction.json is older than every sweep file of the mappings
proc ::optimum_test::before {mappings} {
    variable scratch
    variable corners
    set written [file mtime [file join $scratch prediction.json]]
    set swept {}
    foreach mapping $mappings {
        foreach corner $corners {
            lappend swept [file mtime [file join $scratch rsweep $mapping $corner.csv]]
        }
    }
    expr {$written <= [tcl::mathfunc::min {*}$swept]}
}

# Points where the fit's leakage is more than the bound away from the sweep's, at every decade of R
# and with R open
proc ::optimum_test::misses {results} {
    variable scratch
    variable second
    set misses {}
    foreach result $results {
        set where "[dict get $result mapping] [dict get $result corner]"
        set entry [dict get $result entry]
        set points [qg::picker::read [file join $scratch rsweep [dict get $result mapping] [dict get $result corner].csv]]
        set decades 0
        foreach point $points {
            lassign $point r_ohm leak
            if {abs(log10($r_ohm) - round(log10($r_ohm))) > 1e-9} {
                continue
            }
            incr decades
            set index [lsearch -exact -real [dict get $entry r_ohm] $r_ohm]
            if {$index < 0} {
                lappend misses "$where: the fit has no point at $r_ohm ohm"
                continue
            }
            set fitted [lindex [dict get $entry leak_na] $index]
            progress [format "  %s at %.0e ohm: fit %.4g nA, sweep %.4g nA (%+.2f%%)" $where $r_ohm $fitted $leak \
                [expr {100 * ($fitted / $leak - 1)}]]
            if {abs($fitted / $leak - 1.0) > $second} {
                lappend misses "$where at $r_ohm ohm: fit $fitted nA, sweep $leak nA"
            }
        }
        if {$decades != 7} {
            lappend misses "$where: the sweep holds $decades decade points, not 7"
        }
        set fitted [dict get $entry open_leak_na]
        set swept [dict get $result open_na]
        progress [format "  %s open: fit %.4g nA, sweep %.4g nA (%+.2f%%)" $where $fitted $swept \
            [expr {100 * ($fitted / $swept - 1)}]]
        if {abs($fitted / $swept - 1.0) > $second} {
            lappend misses "$where open: fit $fitted nA, sweep $swept nA"
        }
    }
    return $misses
}

# The comparison itself: the fit is run first, then every mapping is swept
# The variables are declared, because a global of the same name left by another suite would take
# a plain set inside namespace eval.
namespace eval ::optimum_test {
    variable results
    variable began
    progress "running the fit, then the bc_stage, bc_ladder and bc_ladder4 sweeps, into $scratch"
    set began [clock milliseconds]
    set results [qg::optimum::run $scratch]
    foreach line [qg::optimum::report $results] {
        puts $line
    }
    progress [format "fit and sweeps took %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
}

test optimum-1.1 {the sweep and the fit agree at every corner on the inner minimum and on the floor onset} -body {
    lmap result [optimum_test::of bc_stage] {
        list [dict get $result corner] [dict get $result verdict agree]
    }
} -result {{typ_25 1} {typ_125 1} {leaky_125 1}}

test optimum-1.2 {the prediction was written before the first sweep file} -body {
    optimum_test::before bc_stage
} -result 1

test optimum-1.3 {the fit's leakage agrees with the sweep's at every decade of R and with R open} -body {
    optimum_test::misses [optimum_test::of bc_stage]
} -result {}

# LLCDS2
test optimum-1.4 {the ladder sweeps and the fit agree at every corner on the inner minimum and on the floor onset} -body {
    lmap result [optimum_test::of $optimum_test::ladders] {
        list [dict get $result mapping] [dict get $result corner] [dict get $result verdict agree]
    }
} -result {{bc_ladder typ_25 1} {bc_ladder typ_125 1} {bc_ladder leaky_125 1} {bc_ladder4 typ_25 1} {bc_ladder4 typ_125 1} {bc_ladder4 leaky_125 1}}

test optimum-1.5 {the prediction was written before the first ladder sweep file} -body {
    optimum_test::before $optimum_test::ladders
} -result 1

test optimum-1.6 {the fit's ladder leakage agrees with the sweep's at every decade of R and with R open} -body {
    optimum_test::misses [optimum_test::of $optimum_test::ladders]
} -result {}

test optimum-1.7 {one report line a mapping and corner, the mapping first} -body {
    lmap line [qg::optimum::report $optimum_test::results] {
        lrange [regexp -inline {^optimum: (\S+) at (\S+):} $line] 1 end
    }
} -result {{bc_stage typ_25} {bc_stage typ_125} {bc_stage leaky_125} {bc_ladder typ_25} {bc_ladder typ_125} {bc_ladder leaky_125} {bc_ladder4 typ_25} {bc_ladder4 typ_125} {bc_ladder4 leaky_125}}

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

test optimum-3.4 {a prediction lacking a ladder mapping fails before any sweep, naming it} -body {
    list [optimum_test::failure {qg::optimum::entries [optimum_test::case good.json] {bc_stage bc_ladder} typ_25}] \
        [optimum_test::failure {qg::optimum::entries [optimum_test::case no_ladder4.json] {bc_stage bc_ladder bc_ladder4} typ_25}] \
        [dict keys [qg::optimum::entries [optimum_test::case no_ladder4.json] {bc_stage bc_ladder} typ_25]]
} -match glob -result {{*holds no prediction for bc_ladder at typ_25} {*holds no prediction for bc_ladder4 at typ_25} {{bc_stage typ_25} {bc_ladder typ_25}}}

test optimum-3.5 {a sweep that failed or gave no result stops the comparison, naming the mapping and corner} -body {
    set entries [qg::optimum::entries [optimum_test::case no_ladder4.json] {bc_stage bc_ladder} typ_25]
    set child [qg::sweep::pool [list bad [qg::optimum::job [optimum_test::case none.spice] \
        [file join $optimum_test::root signoff quellgen.limits.toml] typ_25 [file join $optimum_test::scratch bad] \
        [file join $optimum_test::scratch bad.csv]]] 1]
    list [optimum_test::failure {qg::optimum::judge $optimum_test::scratch {} $entries {bc_stage bc_ladder} typ_25}] \
        [optimum_test::failure {qg::optimum::judge $optimum_test::scratch [dict create {bc_stage typ_25} {failed {no ngspice}}] \
            $entries {bc_stage bc_ladder} typ_25}] \
        [lindex [dict get $child bad] 0]
} -match glob -result {{*the sweep of bc_stage at typ_25 gave no result} {*the sweep of bc_stage at typ_25 failed: no ngspice} failed}

cleanupTests
