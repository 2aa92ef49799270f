# Fit against R sweep
foreach file {files rsweep picker sweep} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}
package require json
namespace eval qg::optimum {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable source [file dirname [file normalize [info script]]]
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

# The fit's prediction for every mapping and corner, read before any sweep starts, so that a mapping
# missing from the prediction stops the run at once. Returns a dict of {mapping corner} -> entry.
proc qg::optimum::entries {path mappings corners} {
    set result {}
    foreach mapping $mappings {
        foreach corner $corners {
            dict set result [list $mapping $corner] [qg::optimum::prediction $path $mapping $corner]
        }
    }
    return $result
}

# Child script of one sweep, run by qg::sweep::pool; it prints the open resistors' row
proc qg::optimum::job {netlist limits corner runs csv} {
    variable source
    return [join [list [list source [file join $source rsweep.tcl]] \
        [list set arguments [list $netlist $limits $corner $runs $csv]] \
        {lassign $arguments netlist limits corner runs csv} \
        {if {[catch {qg::rsweep::run $netlist [qg::rsweep::corner $limits $corner] [qg::rsweep::values] $runs $csv} result]} {
            puts [list failed [string map {\n " | "} $result]]
            exit 1
        }} \
        {puts [list ok [lindex $result 1]]}] \n]\n
}

# Report each sweep as it ends
proc qg::optimum::finished {key result} {
    puts "optimum: swept [lindex $key 0] at [lindex $key 1] ([lindex $result 0])"
    flush stdout
}

# Run the fit, then sweep each mapping at every leakage corner, and compare them. The prediction is
# written and read before the first sweep starts. Returns a list of
# {mapping M corner C pick P onset O entry E verdict V open_na N}, in the order of mappings and corners.
proc qg::optimum::run {folder {mappings {bc_stage bc_ladder bc_ladder4}}} {
    variable root
    variable devices
    set corners $::qg::rsweep::leakage_corners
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
    set entries [qg::optimum::entries $prediction $mappings $corners]

    # one ngspice run a mapping and corner, each in its own child process
    set jobs {}
    foreach mapping $mappings {
        set netlist [qg::llcds::netlist $mapping $devices [file join $folder netlists $mapping.spice]]
        foreach corner $corners {
            lappend jobs [list $mapping $corner] [qg::optimum::job $netlist $limits $corner \
                [file join $folder runs $mapping $corner] [file join $folder rsweep $mapping $corner.csv]]
        }
    }
    puts "optimum: [expr {[llength $jobs] / 2}] sweeps on [qg::sweep::cores] cores"
    flush stdout
    set swept [qg::sweep::pool $jobs [qg::sweep::cores] qg::optimum::finished]
    return [qg::optimum::judge $folder $swept $entries $mappings $corners]
}

# Judge each mapping's sweep files under folder/rsweep against its prediction entry; swept holds the
# pool's {status open-row} of each {mapping corner}. A sweep that failed or is missing is an error.
proc qg::optimum::judge {folder swept entries mappings corners} {
    variable factor
    set results {}
    foreach mapping $mappings {
        foreach corner $corners {
            set key [list $mapping $corner]
            if {![dict exists $swept $key]} {
                error "quellgen optimum: the sweep of $mapping at $corner gave no result"
            }
            lassign [dict get $swept $key] status opened
            if {$status ne "ok"} {
                error "quellgen optimum: the sweep of $mapping at $corner failed: $opened"
            }
            set entry [dict get $entries $key]
            set points [qg::picker::read [file join $folder rsweep $mapping $corner.csv]]
            set pick [qg::picker::pick $points $::qg::rsweep::low $::qg::rsweep::high]
            set onset [qg::picker::onset $points $factor [dict get $opened leak_na]]
            set verdict [qg::optimum::agree $pick $onset $::qg::rsweep::high $entry]
            lappend results [dict create mapping $mapping corner $corner pick $pick onset $onset entry $entry \
                verdict $verdict open_na [dict get $opened leak_na]]
        }
    }
    return $results
}

# Lines of words for the results
proc qg::optimum::report {results} {
    set lines {}
    foreach result $results {
        set entry [dict get $result entry]
        set onset [dict get $result onset]
        set swept [expr {[dict get $onset beyond_upper_end] ? "beyond 1 GOhm" : [qg::picker::ohms [dict get $onset onset_r_ohm]]}]
        set fitted [expr {[dict get $entry inner_minimum] eq "true" ? "inner minimum at [qg::picker::ohms [dict get $entry optimum_r_ohm]]" : "no inner minimum, onset [qg::picker::ohms [dict get $entry onset_r_ohm]]"}]
        lappend lines [format "optimum: %s at %s: sweep %s, open %s, onset %s; fit %s, open %s, band %s to %s; %s (%s)" \
            [dict get $result mapping] [dict get $result corner] [qg::picker::line [dict get $result pick]] \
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
