# Least-leakage picker
source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval qg::picker {
    variable columns {r_ohm leak_na}

    # Relative difference under which a sweep's first and last R are taken as the ends of the swept range
    variable end_match 1e-6
    variable least_points 3

    # Fraction of the leakage within which a curve counts as flat and an end point ties with the least
    variable tolerance 0.01

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Whether a value is a finite decimal number; hexadecimal, nan, inf and overflowing values are not
proc qg::picker::finite {value} {
    variable number
    if {![regexp $number $value]} {
        return 0
    }
    return [expr {abs(double($value)) < Inf}]
}

# Read the r_ohm and leak_na columns of a sweep file as a list of {R LEAK} pairs, in file order
proc qg::picker::read {path} {
    variable columns
    if {![file exists $path]} {
        error "quellgen picker: the sweep $path is missing"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "quellgen picker: the sweep $path is not a readable file"
    }
    set text [qg::read_file $path]
    if {[string trim $text] eq ""} {
        error "quellgen picker: the sweep $path is empty"
    }

    set header {}
    set points {}
    set previous {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]

        # take the first line that is not a comment as the header
        if {![llength $header]} {
            foreach field $fields {
                if {[finite $field]} {
                    error "quellgen picker: $path line $number: the number $field stands where the column names must be, so the sweep has no header"
                }
            }
            foreach column $fields {
                if {$column eq ""} {
                    error "quellgen picker: $path line $number: the header has an empty column name"
                }
                if {[dict exists $header $column]} {
                    error "quellgen picker: $path line $number: the header names the column $column twice"
                }
                dict set header $column [dict size $header]
            }
            foreach column $columns {
                if {![dict exists $header $column]} {
                    error "quellgen picker: $path line $number: the header has no column $column ([join $fields ,])"
                }
            }
            continue
        }

        # check every field of a row
        if {[llength $fields] != [dict size $header]} {
            error "quellgen picker: $path line $number: the row has [llength $fields] fields, the header [dict size $header]"
        }
        dict for {column index} $header {
            set field [lindex $fields $index]
            if {![finite $field]} {
                error "quellgen picker: $path line $number: the $column '$field' is not a finite number"
            }
        }
        set resistance [lindex $fields [dict get $header r_ohm]]
        set leakage [lindex $fields [dict get $header leak_na]]
        if {$resistance <= 0} {
            error "quellgen picker: $path line $number: the r_ohm $resistance is not positive"
        }
        if {$leakage <= 0} {
            error "quellgen picker: $path line $number: the leak_na $leakage is not positive"
        }
        if {$previous ne "" && $resistance <= $previous} {
            error "quellgen picker: $path line $number: the r_ohm $resistance does not rise above $previous, the row before"
        }
        set previous $resistance
        lappend points [list $resistance $leakage]
    }

    if {![llength $header]} {
        error "quellgen picker: the sweep $path has no header, only comments"
    }
    if {![llength $points]} {
        error "quellgen picker: the sweep $path has a header and no rows"
    }
    return $points
}

# A list of points must hold finite, positive {R LEAK} pairs with R rising
proc qg::picker::check {points} {
    variable least_points
    if {[llength $points] < $least_points} {
        error "quellgen picker: the sweep has [llength $points] points, fewer than $least_points"
    }
    set previous {}
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 2} {
            error "quellgen picker: point $index '$point' is not an R and leakage pair"
        }
        lassign $point resistance leakage
        foreach {what value} [list R $resistance leakage $leakage] {
            if {![finite $value] || $value <= 0} {
                error "quellgen picker: the $what '$value' of point $index is not a positive finite number"
            }
        }
        if {$previous ne "" && $resistance <= $previous} {
            error "quellgen picker: the R $resistance of point $index does not rise above $previous"
        }
        set previous $resistance
    }
}

# Index of the least leakage; on equal values the lower R holds
proc qg::picker::least {points} {
    set least 0
    set index 0
    foreach point $points {
        if {[lindex $point 1] < [lindex $points $least 1]} {
            set least $index
        }
        incr index
    }
    return $least
}

# Judge the curve of a sweep that must span the swept range from low to high ohm. The tolerance is
# a fraction of the leakage and defaults to the namespace's tolerance.
proc qg::picker::pick {points low high {tolerance {}}} {
    variable end_match
    if {$tolerance eq ""} {
        set tolerance $qg::picker::tolerance
    }
    check $points
    foreach {what value} [list "lower end" $low "upper end" $high] {
        if {![finite $value] || $value <= 0} {
            error "quellgen picker: the $what '$value' of the swept range is not a positive finite number"
        }
    }
    if {$low >= $high} {
        error "quellgen picker: the swept range runs from $low to $high ohm, not upwards"
    }
    if {![finite $tolerance] || $tolerance < 0} {
        error "quellgen picker: the tolerance '$tolerance' is not a finite number of zero or more"
    }

    # match the first and last R with the ends of the swept range
    set first [lindex $points 0]
    set last [lindex $points end]
    foreach {end r_ohm side verb} [list $low [lindex $first 0] lower starts $high [lindex $last 0] upper ends] {
        if {abs($r_ohm - $end) < $end_match * $end} {
            continue
        }
        if {($side eq "lower") == ($r_ohm < $end)} {
            set where "past"
        } else {
            set where "short of"
        }
        error "quellgen picker: the sweep $verb at $r_ohm ohm, $where the $side end of the swept range ($end ohm)"
    }

    set index [least $points]
    set least [lindex $points $index 1]
    set greatest [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
    set result [dict create least_leak_na $least greatest_leak_na $greatest]

    # judge flat, then either end, then an inner minimum
    if {$greatest - $least <= $tolerance * $greatest} {
        return [dict merge [dict create result "no inner minimum, flat"] $result]
    }
    set limit [expr {$least * (1 + $tolerance)}]
    set lower [expr {$index == 0 || [lindex $first 1] <= $limit}]
    set upper [expr {$index == [llength $points] - 1 || [lindex $last 1] <= $limit}]
    if {$lower && $upper} {
        return [dict merge [dict create result "no inner minimum, at both ends" \
            lower_r_ohm [lindex $first 0] lower_leak_na [lindex $first 1] \
            upper_r_ohm [lindex $last 0] upper_leak_na [lindex $last 1]] $result]
    }
    if {$lower} {
        return [dict merge [dict create result "no inner minimum, at the lower end" \
            end_r_ohm [lindex $first 0] end_leak_na [lindex $first 1]] $result]
    }
    if {$upper} {
        return [dict merge [dict create result "no inner minimum, at the upper end" \
            end_r_ohm [lindex $last 0] end_leak_na [lindex $last 1]] $result]
    }
    set below [lindex $points $index-1]
    set above [lindex $points $index+1]
    return [dict merge [dict create result "inner minimum" \
        optimum_r_ohm [lindex $points $index 0] optimum_leak_na $least \
        below_r_ohm [lindex $below 0] below_leak_na [lindex $below 1] \
        above_r_ohm [lindex $above 0] above_leak_na [lindex $above 1]] $result]
}

# Floor of a sweep's leakage and the least R at which the leakage comes within factor of it. The
# floor is the least leakage of the sweep, or floor when given (the leakage with R open), which must
# not lie above the sweep's least; when no point comes within factor of it, the onset lies beyond the
# upper end and no R is returned.
proc qg::picker::onset {points factor {floor {}}} {
    variable tolerance
    check $points
    if {![finite $factor] || $factor <= 1} {
        error "quellgen picker: the onset factor '$factor' must be a finite number above 1"
    }
    set least [lindex $points [least $points] 1]
    if {$floor eq ""} {
        set floor $least
    } elseif {![finite $floor] || $floor <= 0} {
        error "quellgen picker: the floor '$floor' is not a positive finite leakage"
    } elseif {$floor > $least * (1 + $tolerance)} {
        error "quellgen picker: the floor $floor nA lies above the sweep's least leakage, $least nA"
    }
    set threshold [expr {$factor * $floor}]

    set index 0
    foreach point $points {
        if {[lindex $point 1] <= $threshold} {
            break
        }
        incr index
    }
    if {$index == [llength $points]} {
        return [dict create floor_na $floor onset_r_ohm {} at_lower_end 0 beyond_upper_end 1]
    }
    if {$index == 0} {
        return [dict create floor_na $floor onset_r_ohm [lindex $points 0 0] at_lower_end 1 beyond_upper_end 0]
    }

    # interpolate log R against log leakage across the threshold
    lassign [lindex $points $index-1] r_above leak_above
    lassign [lindex $points $index] r_below leak_below
    set fraction [expr {(log($threshold) - log($leak_above)) / (log($leak_below) - log($leak_above))}]
    set onset [expr {exp(log($r_above) + $fraction * (log($r_below) - log($r_above)))}]
    return [dict create floor_na $floor onset_r_ohm $onset at_lower_end 0 beyond_upper_end 0]
}

# R in ohm, kOhm, MOhm or GOhm with four figures
proc qg::picker::ohms {value} {
    foreach {scale unit} {1e9 GOhm 1e6 MOhm 1e3 kOhm 1 ohm} {
        if {abs($value) >= $scale} {
            break
        }
    }
    return "[format %.4g [expr {$value / $scale}]] $unit"
}

proc qg::picker::nanoamps {value} {
    return "[format %.4g $value] nA"
}

# One line of words for a result of qg::picker::pick
proc qg::picker::line {result} {
    if {![dict exists $result result]} {
        error "quellgen picker: '$result' is not a pick result"
    }
    set what [dict get $result result]
    switch -- $what {
        "inner minimum" {
            return "inner minimum of [nanoamps [dict get $result optimum_leak_na]] at\
                [ohms [dict get $result optimum_r_ohm]], between [ohms [dict get $result below_r_ohm]]\
                and [ohms [dict get $result above_r_ohm]]"
        }
        "no inner minimum, at the lower end" - "no inner minimum, at the upper end" {
            return "$what, [nanoamps [dict get $result end_leak_na]] at [ohms [dict get $result end_r_ohm]]"
        }
        "no inner minimum, at both ends" {
            return "$what, [nanoamps [dict get $result lower_leak_na]] at [ohms [dict get $result lower_r_ohm]]\
                and [nanoamps [dict get $result upper_leak_na]] at [ohms [dict get $result upper_r_ohm]]"
        }
        "no inner minimum, flat" {
            return "$what, [nanoamps [dict get $result least_leak_na]] to\
                [nanoamps [dict get $result greatest_leak_na]]"
        }
    }
    error "quellgen picker: the pick result '$what' is not known"
}
