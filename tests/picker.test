# Least-leakage picker tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::picker_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases picker]

    # the swept range of the case files, 1 kOhm to 1 GOhm
    variable low 1e3
    variable high 1e9
}
source [file join $picker_test::root src picker.tcl]

proc ::picker_test::progress {message} {
    puts "picker: $message"
    flush stdout
}

# A script that returns is reported without its result, which could hold the words a test looks for.
proc ::picker_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::picker_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::picker_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# Points one decade apart from 1 kOhm, with the leakages given
proc ::picker_test::curve {leaks} {
    set points {}
    set index 0
    foreach leak $leaks {
        lappend points [list [expr {1e3 * 10 ** $index}] $leak]
        incr index
    }
    return $points
}

# Pick of a decade curve over its own range, every number written with six figures
proc ::picker_test::judge {leaks args} {
    set points [curve $leaks]
    set result [qg::picker::pick $points [lindex $points 0 0] [lindex $points end 0] {*}$args]
    return [dict map {key value} $result {
        if {[string is double -strict $value]} {
            format %.6g $value
        } else {
            set value
        }
    }]
}

# Error of a case file's reading, and the words of it that are missing
proc ::picker_test::read_fault {name args} {
    set path [case $name]
    return [lacks [failure {qg::picker::read $path}] $path {*}$args]
}

proc ::picker_test::onset {points factor args} {
    set result [qg::picker::onset $points $factor {*}$args]
    if {[dict get $result onset_r_ohm] ne ""} {
        dict set result onset_r_ohm [format %.6g [dict get $result onset_r_ohm]]
    }
    return $result
}

# Reading sweep files

picker_test::progress "reading sweep files"

test picker-1.1 {a sweep is read in file order, past its comments, as R and leakage pairs} -body {
    set points [qg::picker::read [picker_test::case sweep.csv]]
    list [llength $points] [lindex $points 0] [lindex $points 12] [lindex $points end]
} -result {25 {1.000000e+03 9.840000} {1.000000e+06 1.200000} {1.000000e+09 9.840000}}

test picker-1.2 {columns are found by name, in any order} -body {
    expr {[qg::picker::read [picker_test::case columns_swapped.csv]] eq [qg::picker::read [picker_test::case sweep.csv]]}
} -result 1

test picker-1.3 {a missing sweep or a folder fails, naming it} -body {
    list [picker_test::read_fault absent.csv "is missing"] \
        [picker_test::lacks [picker_test::failure {qg::picker::read $picker_test::cases}] $picker_test::cases "not a readable file"]
} -result {{} {}}

test picker-1.4 {an empty sweep, one of comments alone and one with a header and no rows fail} -body {
    list [picker_test::read_fault empty.csv "is empty"] \
        [picker_test::read_fault comments_only.csv "has no header"] \
        [picker_test::read_fault header_only.csv "a header and no rows"]
} -result {{} {} {}}

test picker-1.5 {a sweep without a header, or whose header lacks r_ohm or leak_na or names a column twice, fails} -body {
    list [picker_test::read_fault no_header.csv "line 2" "has no header"] \
        [picker_test::read_fault no_r_column.csv "line 2" "no column r_ohm"] \
        [picker_test::read_fault no_leak_column.csv "line 2" "no column leak_na"] \
        [picker_test::read_fault column_twice.csv "line 2" "leak_na twice"]
} -result {{} {} {} {}}

test picker-1.6 {a row with too few or too many fields fails, naming its line} -body {
    list [picker_test::read_fault short_row.csv "line 4" "3 fields, the header 4"] \
        [picker_test::read_fault long_row.csv "line 4" "5 fields, the header 4"]
} -result {{} {}}

test picker-1.7 {nan, inf, text, hexadecimal and an overflowing number fail in any column, naming the line and column} -body {
    list [picker_test::read_fault leak_nan.csv "line 4" "leak_na 'nan'" "not a finite number"] \
        [picker_test::read_fault r_inf.csv "line 5" "r_ohm 'inf'" "not a finite number"] \
        [picker_test::read_fault sub_text.csv "line 4" "sub_na 'open'" "not a finite number"] \
        [picker_test::read_fault r_hexadecimal.csv "line 4" "r_ohm '0x10'" "not a finite number"] \
        [picker_test::read_fault margin_overflow.csv "line 5" "margin_v '1e400'" "not a finite number"]
} -result {{} {} {} {} {}}

test picker-1.8 {an R or leakage of zero or below fails} -body {
    list [picker_test::read_fault r_zero.csv "line 3" "r_ohm 0 is not positive"] \
        [picker_test::read_fault r_negative.csv "line 3" "r_ohm -1.000000e+03 is not positive"] \
        [picker_test::read_fault leak_zero.csv "line 4" "leak_na 0 is not positive"] \
        [picker_test::read_fault leak_negative.csv "line 4" "leak_na -1.2 is not positive"]
} -result {{} {} {} {}}

test picker-1.9 {an R that falls or repeats fails} -body {
    list [picker_test::read_fault r_falling.csv "line 5" "1.000000e+05 does not rise above 1.000000e+06"] \
        [picker_test::read_fault r_repeated.csv "line 5" "1.000000e+06 does not rise above 1.000000e+06"]
} -result {{} {}}

# Judging the curve

picker_test::progress "judging curves"

test picker-2.1 {a curve falling with R has no inner minimum, at the upper end, and a rising one at the lower end} -body {
    list [picker_test::judge {50 20 10 6 5}] [picker_test::judge {5 6 10 20 50}]
} -result {{result {no inner minimum, at the upper end} end_r_ohm 1e+07 end_leak_na 5 least_leak_na 5 greatest_leak_na 50} {result {no inner minimum, at the lower end} end_r_ohm 1000 end_leak_na 5 least_leak_na 5 greatest_leak_na 50}}

test picker-2.2 {a least at either end of a curve that turns inside gives that end} -body {
    list [picker_test::judge {4 9 6 8 10}] [picker_test::judge {10 8 6 9 4}]
} -result {{result {no inner minimum, at the lower end} end_r_ohm 1000 end_leak_na 4 least_leak_na 4 greatest_leak_na 10} {result {no inner minimum, at the upper end} end_r_ohm 1e+07 end_leak_na 4 least_leak_na 4 greatest_leak_na 10}}

test picker-2.3 {a least one point inside either end is an inner minimum with its neighbours} -body {
    list [picker_test::judge {10 5 20 30 40}] [picker_test::judge {40 30 20 5 10}]
} -result {{result {inner minimum} optimum_r_ohm 10000 optimum_leak_na 5 below_r_ohm 1000 below_leak_na 10 above_r_ohm 100000 above_leak_na 20 least_leak_na 5 greatest_leak_na 40} {result {inner minimum} optimum_r_ohm 1e+06 optimum_leak_na 5 below_r_ohm 100000 below_leak_na 20 above_r_ohm 1e+07 above_leak_na 10 least_leak_na 5 greatest_leak_na 40}}

# The end point stands half a tolerance above the least one point inside, so it ties with it
test picker-2.4 {an end within tolerance of an inner least gives that end, never an optimum} -body {
    set near [expr {10 * (1 + $qg::picker::tolerance / 2)}]
    lmap leaks [list [list $near 10 20 30] [list 30 20 10 $near]] {
        set result [picker_test::judge $leaks]
        list [dict get $result result] [dict get $result end_r_ohm] \
            [expr {[dict get $result end_leak_na] == [format %.6g $near]}] \
            [dict keys [dict filter $result key optimum_*]]
    }
} -result {{{no inner minimum, at the lower end} 1000 1 {}} {{no inner minimum, at the upper end} 1e+06 1 {}}}

test picker-2.5 {a flat curve returns no R} -body {
    picker_test::judge {3 3 3 3}
} -result {result {no inner minimum, flat} least_leak_na 3 greatest_leak_na 3}

# The spread is 0.99 and 1.01 times the tolerance of the greatest, 100 nA
test picker-2.6 {a curve just under the flat limit is flat, one just past it has an inner minimum} -body {
    set tolerance $qg::picker::tolerance
    set under [expr {100 * (1 - 0.99 * $tolerance)}]
    set past [expr {100 * (1 - 1.01 * $tolerance)}]
    list [picker_test::judge [list 100 $under 99.5 100]] \
        [dict filter [picker_test::judge [list 100 $past 99.5 100]] key result *_r_ohm]
} -result [list [list result {no inner minimum, flat} least_leak_na [format %.6g [expr {100 * (1 - 0.99 * $qg::picker::tolerance)}]] greatest_leak_na 100] \
    {result {inner minimum} optimum_r_ohm 10000 below_r_ohm 1000 above_r_ohm 100000}]

test picker-2.7 {a tolerance can be given in place of the default} -body {
    list [dict get [picker_test::judge {100 98 99.5 100} 0.03] result] \
        [dict get [picker_test::judge {100 98 99.5 100} 0.01] result] \
        [dict get [picker_test::judge {10.05 10 20 30} 0] optimum_r_ohm]
} -result {{no inner minimum, flat} {inner minimum} 10000}

test picker-2.8 {of two inner dips of unequal depth the deeper is the optimum, in both orders} -body {
    list [picker_test::judge {20 4 10 5 20}] [picker_test::judge {20 5 10 4 20}]
} -result {{result {inner minimum} optimum_r_ohm 10000 optimum_leak_na 4 below_r_ohm 1000 below_leak_na 20 above_r_ohm 100000 above_leak_na 10 least_leak_na 4 greatest_leak_na 20} {result {inner minimum} optimum_r_ohm 1e+06 optimum_leak_na 4 below_r_ohm 100000 below_leak_na 10 above_r_ohm 1e+07 above_leak_na 20 least_leak_na 4 greatest_leak_na 20}}

test picker-2.9 {of two equal dips the lower R holds} -body {
    dict get [picker_test::judge {20 4 10 4 20}] optimum_r_ohm
} -result 10000

test picker-2.10 {a hump with both ends within tolerance of the least has no inner minimum, at both ends, in both orders} -body {
    set near [format %.6g [expr {10 * (1 + $qg::picker::tolerance / 2)}]]
    lmap leaks [list [list 10 50 $near] [list $near 50 10]] {
        set result [picker_test::judge $leaks]
        list [dict get $result result] [dict get $result lower_r_ohm] [dict get $result upper_r_ohm] \
            [expr {[list [dict get $result lower_leak_na] [dict get $result upper_leak_na]] eq [list [lindex $leaks 0] [lindex $leaks end]]}] \
            [dict keys [dict filter $result key optimum_* end_*]]
    }
} -result {{{no inner minimum, at both ends} 1000 100000 1 {}} {{no inner minimum, at both ends} 1000 100000 1 {}}}

test picker-2.11 {a sweep of two points, a garbled point, a falling R or a bad tolerance fails} -body {
    list [picker_test::failure {qg::picker::pick {{1e3 5} {1e9 4}} 1e3 1e9}] \
        [picker_test::failure {qg::picker::pick {{1e3 5} {1e6 nan} {1e9 4}} 1e3 1e9}] \
        [picker_test::failure {qg::picker::pick {{1e3 5} {1e6} {1e9 4}} 1e3 1e9}] \
        [picker_test::failure {qg::picker::pick {{1e3 5} {1e7 3} {1e6 4} {1e9 4}} 1e3 1e9}] \
        [picker_test::failure {qg::picker::pick {{1e3 5} {1e6 3} {1e9 4}} 1e3 1e9 -0.1}]
} -result {{quellgen picker: the sweep has 2 points, fewer than 3} {quellgen picker: the leakage 'nan' of point 2 is not a positive finite number} {quellgen picker: point 2 '1e6' is not an R and leakage pair} {quellgen picker: the R 1e6 of point 3 does not rise above 1e7} {quellgen picker: the tolerance '-0.1' is not a finite number of zero or more}}

# The swept range

picker_test::progress "matching sweeps with the swept range"

test picker-3.1 {a full sweep file from 1 kOhm to 1 GOhm has its inner minimum at 1 MOhm} -body {
    set result [qg::picker::pick [qg::picker::read [picker_test::case sweep.csv]] $picker_test::low $picker_test::high]
    dict filter $result key result *_r_ohm
} -result {result {inner minimum} optimum_r_ohm 1.000000e+06 below_r_ohm 5.623413e+05 above_r_ohm 1.778279e+06}

test picker-3.2 {a sweep one point past either end of the swept range fails, naming the end} -body {
    lmap {name words} {
        past_lower.csv {"starts at 5.623413e+02 ohm" "past the lower end"}
        past_upper.csv {"ends at 1.778279e+09 ohm" "past the upper end"}
    } {
        set points [qg::picker::read [picker_test::case $name]]
        picker_test::lacks [picker_test::failure {qg::picker::pick $points $picker_test::low $picker_test::high}] {*}$words
    }
} -result {{} {}}

test picker-3.3 {a sweep one point short of either end of the swept range fails, naming the end} -body {
    lmap {name words} {
        short_lower.csv {"starts at 1.778279e+03 ohm" "short of the lower end"}
        short_upper.csv {"ends at 5.623413e+08 ohm" "short of the upper end"}
    } {
        set points [qg::picker::read [picker_test::case $name]]
        picker_test::lacks [picker_test::failure {qg::picker::pick $points $picker_test::low $picker_test::high}] {*}$words
    }
} -result {{} {}}

# 1000.0005 ohm lies 5e-7 from 1 kOhm, inside the end match; 1000.002 ohm lies 2e-6 from it
test picker-3.4 {an end R is matched within a relative 1e-6} -body {
    list [dict get [qg::picker::pick {{1000.0005 5} {1e6 3} {1e9 4}} 1e3 1e9] result] \
        [picker_test::failure {qg::picker::pick {{1000.002 5} {1e6 3} {1e9 4}} 1e3 1e9}] \
        [picker_test::failure {qg::picker::pick {{1e3 5} {1e6 3} {0.999997e9 4}} 1e3 1e9}]
} -result {{inner minimum} {quellgen picker: the sweep starts at 1000.002 ohm, short of the lower end of the swept range (1e3 ohm)} {quellgen picker: the sweep ends at 0.999997e9 ohm, short of the upper end of the swept range (1e9 ohm)}}

test picker-3.5 {a swept range that does not rise fails} -body {
    picker_test::failure {qg::picker::pick {{1e3 5} {1e6 3} {1e9 4}} 1e9 1e3}
} -result {quellgen picker: the swept range runs from 1e9 to 1e3 ohm, not upwards}

# The floor onset

picker_test::progress "finding the floor onset"

# Floor 10 nA, so factor 2 puts the threshold at 20 nA. It lies between 40 nA at 10 kOhm and
# 10 nA at 100 kOhm: (ln 20 - ln 40) / (ln 10 - ln 40) = ln 0.5 / ln 0.25 = 0.5 of the decade,
# so the onset is 10^4.5 = 31622.8 ohm.
test picker-4.1 {the onset is interpolated in log R against log leakage} -body {
    picker_test::onset {{1e3 100} {1e4 40} {1e5 10} {1e6 10.5}} 2
} -result {floor_na 10 onset_r_ohm 31622.8 at_lower_end 0 beyond_upper_end 0}

test picker-4.2 {a first point within the factor of the floor is the onset, at the lower end} -body {
    picker_test::onset {{1e3 12} {1e4 10} {1e5 11}} 1.5
} -result {floor_na 10 onset_r_ohm 1000 at_lower_end 1 beyond_upper_end 0}

# Floor 4 nA and threshold 8 nA in both. From 100 nA at 1 kOhm to 5 nA at 10 kOhm:
# ln(8/100) / ln(5/100) = 2.52573 / 2.99573 = 0.843108, 10^3.843108 = 6968.01 ohm. From 100 nA to
# 4 nA: ln(8/100) / ln(4/100) = 2.52573 / 3.21888 = 0.784661, 10^3.784661 = 6090.62 ohm.
test picker-4.3 {of two dips of unequal depth the deeper is the floor, in both orders} -body {
    list [picker_test::onset {{1e3 100} {1e4 5} {1e5 50} {1e6 4} {1e7 60}} 2] \
        [picker_test::onset {{1e3 100} {1e4 4} {1e5 50} {1e6 5} {1e7 60}} 2]
} -result {{floor_na 4 onset_r_ohm 6968.01 at_lower_end 0 beyond_upper_end 0} {floor_na 4 onset_r_ohm 6090.62 at_lower_end 0 beyond_upper_end 0}}

test picker-4.4 {a point exactly at the threshold is the onset} -body {
    picker_test::onset {{1e3 100} {1e4 8} {1e5 50} {1e6 4}} 2
} -result {floor_na 4 onset_r_ohm 10000 at_lower_end 0 beyond_upper_end 0}

test picker-4.5 {a factor of 1 or less, or not a number, fails} -body {
    lmap factor {1 0.5 two} {
        picker_test::failure {qg::picker::onset {{1e3 12} {1e4 10} {1e5 11}} $factor}
    }
} -result {{quellgen picker: the onset factor '1' must be a finite number above 1} {quellgen picker: the onset factor '0.5' must be a finite number above 1} {quellgen picker: the onset factor 'two' must be a finite number above 1}}

# With the open floor of 2 nA and a factor of 2 the threshold is 4 nA, crossed between 1e5 ohm (8 nA)
# and 1e6 ohm (3 nA): log(4/8) / log(3/8) = 0.70669 of the decade, so the onset is 10^5.70669 =
# 508,973 ohm.
test picker-4.7 {an open floor below the sweep's least sets the threshold} -body {
    picker_test::onset {{1e3 100} {1e4 20} {1e5 8} {1e6 3}} 2 2
} -result {floor_na 2 onset_r_ohm 508973 at_lower_end 0 beyond_upper_end 0}

test picker-4.8 {no point within the factor of an open floor puts the onset beyond the upper end} -body {
    picker_test::onset {{1e3 100} {1e4 20} {1e5 8} {1e6 5}} 2 2
} -result {floor_na 2 onset_r_ohm {} at_lower_end 0 beyond_upper_end 1}

test picker-4.9 {a floor above the sweep's least, or not a positive number, fails} -body {
    lmap floor {6 -1 0 two} {
        regexp {lies above|not a positive finite} [picker_test::failure {qg::picker::onset {{1e3 100} {1e4 20} {1e5 8} {1e6 5}} 2 $floor}]
    }
} -result {1 1 1 1}

test picker-4.6 {the onset of a garbled sweep fails} -body {
    picker_test::failure {qg::picker::onset {{1e3 12} {1e4 -10} {1e5 11}} 2}
} -result {quellgen picker: the leakage '-10' of point 2 is not a positive finite number}

# Report lines

picker_test::progress "writing report lines"

test picker-5.1 {each result reads as one line} -body {
    lmap leaks {{10 5 20 30 40} {5 6 10 20 50} {50 20 10 6 5} {3 3.01 3}} {
        qg::picker::line [picker_test::judge $leaks]
    }
} -result {{inner minimum of 5 nA at 10 kOhm, between 1 kOhm and 100 kOhm} {no inner minimum, at the lower end, 5 nA at 1 kOhm} {no inner minimum, at the upper end, 5 nA at 10 MOhm} {no inner minimum, flat, 3 nA to 3.01 nA}}

test picker-5.2 {both ends read with their leakages} -body {
    qg::picker::line {result {no inner minimum, at both ends} lower_r_ohm 1e3 lower_leak_na 10 upper_r_ohm 1e9 upper_leak_na 10.05}
} -result {no inner minimum, at both ends, 10 nA at 1 kOhm and 10.05 nA at 1 GOhm}

test picker-5.3 {a result that is not a pick fails} -body {
    list [picker_test::failure {qg::picker::line {floor_na 4}}] \
        [picker_test::failure {qg::picker::line {result {inner maximum}}}]
} -result {{quellgen picker: 'floor_na 4' is not a pick result} {quellgen picker: the pick result 'inner maximum' is not known}}

cleanupTests
