# Fit against R sweep
foreach file {files rsweep picker} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}
package require json
namespace eval qg::optimum {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable mapping bc_stage
    variable devices 15

    # floor onset of the sweep, as the fit states it: the least R within a factor 2 of the leakage
    # with R open
    variable factor 2
}

# The fit's prediction for one mapping and corner; a missing file, key or a band that is not two
# rising resistances is an error
proc qg::optimum::prediction {path mapping corner} {
    if {![file readable $path]} {
        error "quellgen optimum: the fit's prediction $path is missing"
    }
    if {[catch {::json::json2dict [qg::read_file $path]} whole]} {
        error "quellgen optimum: cannot read the fit's prediction $path ($whole)"
    }
    if {![dict exists $whole mappings $mapping corners $corner]} {
        error "quellgen optimum: $path holds no prediction for $mapping at $corner"
    }
    set entry [dict get $whole mappings $mapping corners $corner]
    if {![dict exists $entry inner_minimum] || [dict get $entry inner_minimum] ni {true false}} {
        error "quellgen optimum: $path gives $mapping at $corner no inner_minimum of true or false"
    }
    set keys [expr {[dict get $entry inner_minimum] ? {optimum_r_ohm band} : {onset_r_ohm band floor_open_na}}]
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "quellgen optimum: $path gives $mapping at $corner no $key"
        }
    }
    set band [dict get $entry band]
    if {[llength $band] != 2 || ![qg::picker::finite [lindex $band 0]] || ![qg::picker::finite [lindex $band 1]]
            || [lindex $band 0] <= 0 || [lindex $band 1] < [lindex $band 0]} {
        error "quellgen optimum: the band '$band' of $mapping at $corner in $path is not two rising resistances"
    }
    return $entry
}

# Judge the sweep against the fit: both must agree on an inner minimum, and the sweep's optimum, or its
# floor onset, must lie in the fit's band. An onset beyond the sweep's upper end agrees only with a
# band that lies wholly beyond it too. Returns {agree 0|1 what W reason R}.
proc qg::optimum::agree {pick onset high entry} {
    set band [dict get $entry band]
    lassign $band low top
    set swept [expr {[dict get $pick result] eq "inner minimum"}]
    set fitted [expr {[dict get $entry inner_minimum] eq "true"}]
    if {$swept != $fitted} {
        set say [expr {$swept ? "the sweep has an inner minimum and the fit has none" : "the fit has an inner minimum and the sweep has none"}]
        return [dict create agree 0 what "inner minimum" reason $say]
    }
    if {$swept} {
        set value [dict get $pick optimum_r_ohm]
        set what "optimum R"
    } elseif {[dict get $onset beyond_upper_end]} {
        set inside [expr {$low > $high}]
        set end [qg::picker::ohms $high]
        set reason [expr {$inside ? "the sweep's onset lies beyond $end and so does the whole band, [qg::picker::ohms $low] to [qg::picker::ohms $top]" \
            : "the sweep's onset lies beyond $end but the band starts at [qg::picker::ohms $low]"}]
        return [dict create agree $inside what "floor onset" reason $reason]
    } else {
        set value [dict get $onset onset_r_ohm]
        set what "floor onset"
    }
    set inside [expr {$value >= $low && $value <= $top}]
    set reason "the sweep's $what, [qg::picker::ohms $value], lies [expr {$inside ? {inside} : {outside}}] the band, [qg::picker::ohms $low] to [qg::picker::ohms $top]"
    return [dict create agree $inside what $what reason $reason]
}

# Run the fit, then sweep the cell's mapping, and compare them at every corner. The prediction is
# written before the sweep starts. Returns a list of {corner C pick P onset O entry E verdict V}.
proc qg::optimum::run {folder} {
    variable root
    variable mapping
    variable devices
    variable factor
    file delete -force $folder
    file mkdir $folder
    set limits [file join $root signoff quellgen.limits.toml]

    # single-device sweeps and the fit
    set sweeps [file join $folder devices]
    set prediction [file join $folder prediction.json]
    exec [info nameofexecutable] [file join $root fit devices.tcl] --out $sweeps --limits $limits >@ stdout 2>@ stderr
    exec [qg::python] [file join $root fit llcds_fit.py] --devices $sweeps --out $prediction >@ stdout 2>@ stderr
    if {![file readable $prediction]} {
        error "quellgen optimum: the fit wrote no $prediction"
    }

    # the cell's sweep, read only after the prediction stands
    set netlist [qg::llcds::netlist $mapping $devices [file join $folder $mapping.spice]]
    set results {}
    foreach corner $::qg::rsweep::leakage_corners {
        set entry [qg::optimum::prediction $prediction $mapping $corner]
        set csv [file join $folder rsweep $corner.csv]
        lassign [qg::rsweep::run $netlist [qg::rsweep::corner $limits $corner] [qg::rsweep::values] \
            [file join $folder runs $corner] $csv] rows opened
        set points [qg::picker::read $csv]
        set pick [qg::picker::pick $points $::qg::rsweep::low $::qg::rsweep::high]
        set onset [qg::picker::onset $points $factor [dict get $opened leak_na]]
        set verdict [qg::optimum::agree $pick $onset $::qg::rsweep::high $entry]
        lappend results [dict create corner $corner pick $pick onset $onset entry $entry verdict $verdict \
            open_na [dict get $opened leak_na]]
    }
    return $results
}

# Lines of words for the results
proc qg::optimum::report {results} {
    variable mapping
    set lines {}
    foreach result $results {
        set entry [dict get $result entry]
        set onset [dict get $result onset]
        set swept [expr {[dict get $onset beyond_upper_end] ? "beyond 1 GOhm" : [qg::picker::ohms [dict get $onset onset_r_ohm]]}]
        set fitted [expr {[dict get $entry inner_minimum] eq "true" ? "inner minimum at [qg::picker::ohms [dict get $entry optimum_r_ohm]]" : "no inner minimum, onset [qg::picker::ohms [dict get $entry onset_r_ohm]]"}]
        lappend lines [format "optimum: %s at %s: sweep %s, open %s, onset %s; fit %s, open %s, band %s to %s; %s (%s)" \
            $mapping [dict get $result corner] [qg::picker::line [dict get $result pick]] \
            [qg::picker::nanoamps [dict get $result open_na]] $swept $fitted \
            [qg::picker::nanoamps [dict get $entry open_leak_na]] \
            [qg::picker::ohms [lindex [dict get $entry band] 0]] [qg::picker::ohms [lindex [dict get $entry band] 1]] \
            [expr {[dict get $result verdict agree] ? "agree" : "disagree"}] [dict get $result verdict reason]]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set results [qg::optimum::run [file join $qg::optimum::root build optimum]]
        puts [join [qg::optimum::report $results] \n]
    } message]} {
        puts stderr $message
        exit 1
    }
}
