# Area search
foreach file {files netlist spice schematic corners spec wiring sweep rules ring floorplan build headroom} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}
namespace eval qg::search {
    variable source [file dirname [file normalize [info script]]]
    variable root [file dirname $source]

    # A simulated figure must clear its limit by this share of the limit, for the difference between
    # the schematic netlist with computed wiring and the extracted cell. Drawn sizes are exact.
    variable margin 0.02

    # A candidate whose junctions come within this of their minimum breakdown during the pulse is
    # refused, as a cell at its rail is by the headroom rows.
    variable pulse_margin 0.2

    # Nor may any device heat in the pulse by more than release 0.1's nine npn13G2 reverse diodes
    # did at slow_25 (433 K above ambient), the most that the plan's sizing accepted; the model's
    # own range ends at 125 C, so the figure ranks banks and claims no robustness.
    variable pulse_rise 433

    variable string_keys {stages devices nx emitter reverse}
    variable link_keys {stages devices nx emitter}
    variable columns {order name stages devices nx emitter reverse plan_columns plan_rows width_um area_um2
        emitters wire_forward_typ wire_reverse_typ strap_um via_cuts status missed missed_points worst worst_value note}
}

# Read a cell's search space: one parameter a line, its values in the order they are tried
proc qg::search::space {path} {
    variable string_keys
    variable link_keys
    if {![file readable $path]} {
        error "quellgen search: the search space $path is missing"
    }
    set space {}
    set number 0
    foreach line [split [qg::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set values [lassign [regexp -all -inline {\S+} $line] key]
        if {$key ni $string_keys} {
            error "quellgen search: $path line $number: unknown parameter '$key'"
        }
        if {[dict exists $space $key]} {
            error "quellgen search: $path line $number: $key is given twice"
        }
        if {![llength $values]} {
            error "quellgen search: $path line $number: $key has no values"
        }
        foreach value $values {
            if {$key eq "emitter"} {
                if {$value ni {tied floating}} {
                    error "quellgen search: $path line $number: emitter $value is neither tied nor floating"
                }
            } elseif {![string is integer -strict $value] || $value < ($key eq "stages" ? 0 : 1)} {
                error "quellgen search: $path line $number: $key $value is not a count"
            }
        }
        if {[llength [lsort -unique $values]] != [llength $values]} {
            error "quellgen search: $path line $number: $key repeats a value"
        }
        dict set space $key $values
    }
    if {![dict exists $space stages]} {
        error "quellgen search: $path gives no stages"
    }
    set keys [expr {[dict get $space stages] eq "0" ? $link_keys : $string_keys}]
    if {[dict get $space stages] eq "0"} {
        if {[dict exists $space reverse]} {
            error "quellgen search: $path: a link (stages 0) has no reverse diodes"
        }
    } elseif {0 in [dict get $space stages]} {
        error "quellgen search: $path mixes a link (stages 0) with strings"
    }
    foreach key $keys {
        if {![dict exists $space $key]} {
            error "quellgen search: $path gives no $key"
        }
    }
    return $space
}

# Every combination of the space, the last parameter turning fastest, each with its place in that order
proc qg::search::candidates {space} {
    set result [list {}]
    dict for {key values} $space {
        set grown {}
        foreach partial $result {
            foreach value $values {
                lappend grown [dict merge $partial [dict create $key $value]]
            }
        }
        set result $grown
    }
    set numbered {}
    set index 0
    foreach parameters $result {
        incr index
        lappend numbered [dict create order $index name [format c%03d $index] parameters $parameters]
    }
    return $numbered
}

# Geometry of a kit PCell by its device cell name, drawn once into build/devices
proc qg::search::geometry {name} {
    variable root
    set path [file join $root build devices $name.tcl]
    if {![file readable $path]} {
        qg::draw_cell $root $name
    }
    source $path
    return $::qg::device::geometry($name)
}

# Netlist, floorplan and wiring of a candidate. A floorplan that the generator refuses, such as one
# wider than the pad pitch, rejects the candidate before any simulation.
proc qg::search::prepare {cell candidate folder frame kit} {
    set parameters [dict get $candidate parameters]
    file mkdir $folder
    set schematic [file join $folder $cell.sch]
    qg::write_file [qg::schematic::for_shape $cell $parameters] $schematic
    set netlist [qg::schematic::netlist $schematic $folder $cell]
    set devices [dict get [qg::netlist::read $netlist $cell] devices]
    dict set candidate netlist $netlist
    set emitters 0
    foreach device $devices {
        incr emitters [dict get $device parameters nx]
    }
    dict set candidate emitters $emitters

    foreach name [lsort -unique [lmap device $devices {qg::floorplan::device_cell $device}]] {
        geometry $name
    }
    set geometry [geometry npn13G2_nx[dict get $parameters nx]]
    if {[catch {qg::floorplan::plan $geometry $devices $frame} plan]} {
        dict set candidate status rejected
        dict set candidate note [regsub {^quellgen floorplan: } $plan {}]
        return $candidate
    }
    set elements [qg::wiring::elements $plan $geometry $frame]
    set library [file join $folder wiring.lib]
    set typical [qg::wiring::write $cell $elements $kit $library]
    set straps [lmap element $elements {expr {[dict get $element kind] eq "strap" ? [dict get $element width] : [continue]}}]
    set cuts 0
    foreach element $elements {
        if {[dict get $element kind] eq "stack"} {
            incr cuts [dict get $element cuts]
        }
    }
    return [dict merge $candidate [dict create status ready wiring $library \
        width_um [dict get $plan cell_width] height_um [dict get $plan cell_height] \
        area_um2 [expr {[dict get $plan cell_width] * [dict get $plan cell_height]}] \
        plan_columns [dict get $plan columns] plan_rows [dict get $plan rows] \
        wire_forward_typ [format %.4f [dict get $typical forward]] wire_reverse_typ [format %.4f [dict get $typical reverse]] \
        strap_um [expr {[llength $straps] ? [format %.3f [tcl::mathfunc::min {*}$straps]] : ""}] via_cuts $cuts]]
}

# Smaller area first, then fewer emitters, then the space's own order
proc qg::search::compare {first second} {
    foreach key {area_um2 emitters order} {
        set a [dict get $first $key]
        set b [dict get $second $key]
        if {$a < $b} {
            return -1
        }
        if {$a > $b} {
            return 1
        }
    }
    return 0
}

proc qg::search::order {candidates} {
    return [lsort -command qg::search::compare $candidates]
}

# Bench runs that a candidate needs: one a bench, corner and setting, with the figures read from it
proc qg::search::runs {rows} {
    set runs {}
    foreach row $rows {
        lassign [split [dict get $row figure] .] bench name
        if {[string match qg_* $bench]} {
            continue
        }
        if {![regexp {^(.+)_(dc|tlp|headroom)$} $bench -> stem kind]} {
            error "quellgen search: row [dict get $row name] reads bench $bench, which is no dc, tlp or headroom bench"
        }
        foreach point [dict get $row points] {
            set key [list $bench [dict get $point corner] [dict get $point at]]
            if {![dict exists $runs $key]} {
                dict set runs $key [dict create bench $bench kind $kind corner [dict get $point corner] \
                    at [dict get $point at] figures {}]
            }
            if {$name ni [dict get $runs $key figures]} {
                dict with runs $key {
                    lappend figures $name
                }
            }
        }
    }
    return $runs
}

# Child script of one bench run of one candidate
proc qg::search::job {cell candidate run corners folder limits} {
    variable source
    variable root
    set corner [qg::corners::find $corners [dict get $run corner]]
    set params {}
    dict for {key value} [dict get $run at] {
        if {$key in {temp vdd}} {
            dict set corner $key $value
        } else {
            lappend params ".param $key=$value"
        }
    }
    file mkdir $folder
    set header [file join $folder header.spice]
    qg::write_file "[qg::corners::header $corner][join $params \n]\n" $header
    set deck [file join $root benches [dict get $run bench].sp]
    set netlist [dict get $candidate netlist]
    set wiring [qg::wiring::section [dict get $candidate wiring] [dict get $corner res]]
    set link [expr {[dict get $candidate parameters stages] == 0}]

    if {[dict get $run kind] eq "headroom"} {
        set offsets {}
        if {$link} {
            regexp {^(.+)_headroom$} [dict get $run bench] -> stem
            set offsets [qg::corners::offsets $limits ${stem}_dc.leak_na]
        }
        set lines {}
        foreach file {files netlist spice headroom} {
            lappend lines [list source [file join $source $file.tcl]]
        }
        lappend lines [list set arguments [list $deck $header $netlist $cell $folder [dict get $corner temp] $offsets]]
        lappend lines {if {[catch {qg::headroom::bench {*}$arguments} result]} {
            puts [list failed [string map {\n " | "} $result]]
            exit 1
        }}
        lappend lines {puts [list ok $result]}
        return [join $lines \n]\n
    }

    set figures [dict get $run figures]
    if {[dict get $run kind] eq "tlp" && ("pulse_margin_v" in $figures || "rise_k" in $figures)} {
        set lines {}
        foreach file {files netlist spice headroom} {
            lappend lines [list source [file join $source $file.tcl]]
        }
        set printed [lmap figure $figures {expr {$figure in {pulse_margin_v rise_k} ? [continue] : $figure}}]
        lappend lines [list set arguments [list $deck $header $netlist $cell $folder [list $wiring] $printed \
            [qg::headroom::wire_ends $deck]]]
        lappend lines {if {[catch {qg::headroom::pulse {*}$arguments} result]} {
            puts [list failed [string map {\n " | "} $result]]
            exit 1
        }}
        lappend lines {puts [list ok [dict merge [dict get $result figures] [list pulse_margin_v [dict get $result pulse_margin_v] \
            rise_k [dict get $result rise_k]]]]}
        return [join $lines \n]\n
    }
    if {[dict get $run kind] eq "dc" && "sub_na" in $figures} {
        set tapped [file join $folder $cell.substrate.spice]
        qg::spice::tap_substrate $netlist $cell $tapped
        set lines [qg::sweep::bench_lines dc $wiring $header $tapped]
    } else {
        set lines [list $wiring ".include $header" ".include $netlist"]
    }
    return [qg::sweep::job $folder [qg::spice::compose $deck $lines] $figures]
}

# The search's own rows beside the locked ones: the pulse margin and the greatest temperature rise
# of every tlp bench, at the points of the row that reads its peak
proc qg::search::own_rows {rows} {
    variable pulse_margin
    variable pulse_rise
    set own {}
    foreach row $rows {
        lassign [split [dict get $row figure] .] bench name
        if {$name ne "vpeak_v"} {
            continue
        }
        if {![regexp {^(.+)_tlp$} $bench -> stem]} {
            error "quellgen search: row [dict get $row name] reads a peak from $bench, which is not a tlp bench"
        }
        lappend own [dict create name ${stem}_pulse_margin cell [dict get $row cell] figure $bench.pulse_margin_v \
            min $pulse_margin unit V stretch 0 points [dict get $row points] \
            about "least margin of any junction below its minimum breakdown during the pulse"] \
            [dict create name ${stem}_pulse_rise cell [dict get $row cell] figure $bench.rise_k \
            max $pulse_rise unit K stretch 0 points [dict get $row points] \
            about "greatest temperature rise of any device during the pulse"]
    }
    return $own
}

# Whether a failed run is ngspice giving up, which aborts the candidate, rather than a fault of the flow
proc qg::search::aborted {message} {
    return [regexp {quellgen spice: ngspice (in|failed in) } $message]
}

# Judge one row over its points. The shortfall of a point is how far it lies past the limit, less
# the margin for a simulated figure, as a share of the limit; the worst point has the greatest.
proc qg::search::judge_row {row values margin} {
    lassign [split [dict get $row figure] .] bench
    set drawn [string match qg_* $bench]
    set share [expr {$drawn ? 0.0 : $margin}]
    set worst {}
    set failing 0
    foreach point [dict get $row points] {
        set key [list [dict get $point corner] [dict get $point at]]
        if {![dict exists $values $key]} {
            error "quellgen search: row [dict get $row name] has no value at [dict get $point corner] [dict get $point at]"
        }
        set value [dict get $values $key]
        set shortfall -inf
        foreach bound {max min} {
            if {![dict exists $row $bound]} {
                continue
            }
            set limit [dict get $row $bound]
            set scale [expr {$limit == 0 ? 1.0 : abs($limit)}]
            if {$bound eq "max"} {
                set past [expr {($value - ($limit - $share * $scale)) / $scale}]
            } else {
                set past [expr {(($limit + $share * $scale) - $value) / $scale}]
            }
            set shortfall [expr {max($shortfall, $past)}]
        }
        if {$shortfall > 0} {
            incr failing
        }
        if {![llength $worst] || $shortfall > [dict get $worst shortfall]} {
            set worst [dict create shortfall $shortfall value $value corner [dict get $point corner] at [dict get $point at]]
        }
    }
    dict set worst passed [expr {[dict get $worst shortfall] <= 0}]
    dict set worst failing $failing
    dict set worst row [dict get $row name]
    return $worst
}

# Judge a candidate from its run results: aborted when a run aborted, else passed or failed by its rows
proc qg::search::judge {candidate rows runs results margin} {
    set values {}
    set aborts {}
    dict for {key run} $runs {
        if {![dict exists $results $key]} {
            continue
        }
        lassign [dict get $results $key] status value
        set where "[dict get $run bench] at [dict get $run corner][expr {[dict size [dict get $run at]] ? " [dict get $run at]" : ""}]"
        if {$status ne "ok"} {
            if {![aborted $value]} {
                error "quellgen search: [dict get $candidate name] $where failed: $value"
            }
            regexp {ngspice (?:in|failed in) \S+: ([^|]+)} $value -> value
            lappend aborts "$where: [string trim $value]"
            continue
        }
        foreach name [dict get $run figures] {
            if {![dict exists $value $name]} {
                error "quellgen search: [dict get $candidate name] $where printed no $name"
            }
            dict set values [dict get $run bench].$name [list [dict get $run corner] [dict get $run at]] [dict get $value $name]
        }
    }
    if {[llength $aborts]} {
        return [dict merge $candidate [dict create status aborted note [string trim [lindex $aborts 0]] missed {} \
            missed_points 0 verdicts {}]]
    }

    set verdicts {}
    set missed {}
    set points 0
    foreach row $rows {
        set figure [dict get $row figure]
        lassign [split $figure .] bench name
        if {[string match qg_* $bench]} {
            set own {}
            foreach point [dict get $row points] {
                dict set own [list [dict get $point corner] [dict get $point at]] [dict get $candidate $name]
            }
        } else {
            set own [dict get $values $figure]
        }
        set verdict [judge_row $row $own $margin]
        lappend verdicts $verdict
        if {![dict get $verdict passed]} {
            lappend missed [dict get $row name]
            incr points [dict get $verdict failing]
        }
    }
    set status [expr {[llength $missed] ? "failed" : "passed"}]
    return [dict merge $candidate [dict create status $status missed $missed missed_points $points verdicts $verdicts note ""]]
}

# Worst missed row of a judged candidate, or nothing
proc qg::search::worst {candidate} {
    set worst {}
    foreach verdict [dict get $candidate verdicts] {
        if {[dict get $verdict passed]} {
            continue
        }
        if {![llength $worst] || [dict get $verdict shortfall] > [dict get $worst shortfall]} {
            set worst $verdict
        }
    }
    return $worst
}

# The first candidate in area order that passes. When none passes, the nearest of those that ran to
# the end: fewest points missed (a row at one corner and setting), then the least shortfall of its
# worst row in whole percent of the limit, then area, emitters and the space's order.
proc qg::search::choose {candidates} {
    set judged [order [lmap candidate $candidates {
        expr {[dict get $candidate status] in {passed failed} ? $candidate : [continue]}
    }]]
    if {![llength $judged]} {
        error "quellgen search: no candidate ran to the end"
    }
    foreach candidate $judged {
        if {[dict get $candidate status] eq "passed"} {
            return [list passed $candidate]
        }
    }
    set best {}
    set bestKey {}
    foreach candidate $judged {
        set key [list [dict get $candidate missed_points] \
            [expr {int(floor([dict get [worst $candidate] shortfall] * 100.0 + 1e-9))}]]
        if {![llength $best] || [lindex $key 0] < [lindex $bestKey 0]
                || ([lindex $key 0] == [lindex $bestKey 0] && [lindex $key 1] < [lindex $bestKey 1])} {
            set best $candidate
            set bestKey $key
        }
    }
    return [list nearest $best]
}

# Rows that no judged candidate meets
proc qg::search::unmet {candidates rows} {
    set result {}
    foreach row $rows {
        set name [dict get $row name]
        set met 0
        set judged 0
        foreach candidate $candidates {
            if {[dict get $candidate status] ni {passed failed}} {
                continue
            }
            incr judged
            if {$name ni [dict get $candidate missed]} {
                set met 1
                break
            }
        }
        if {$judged && !$met} {
            lappend result $name
        }
    }
    return $result
}

# A candidate's parameters in words
proc qg::search::describe {candidate} {
    return [join [lmap {key value} [dict get $candidate parameters] {string cat $key = $value}] {, }]
}

proc qg::search::line {candidate} {
    set text "[dict get $candidate name] ([describe $candidate])"
    if {[dict exists $candidate width_um]} {
        append text ", [dict get $candidate width_um] x [dict get $candidate height_um] um, [dict get $candidate emitters] emitters"
    }
    append text ": [dict get $candidate status]"
    if {[dict get $candidate status] eq "failed"} {
        set worst [worst $candidate]
        append text " [join [dict get $candidate missed] {, }] (worst [dict get $worst row]\
            [format %.4g [dict get $worst value]] at [dict get $worst corner] [dict get $worst at])"
    } elseif {[dict exists $candidate note] && [dict get $candidate note] ne ""} {
        append text " ([dict get $candidate note])"
    }
    return $text
}

# Candidate table, one line a candidate in the order they were judged, then the rest
proc qg::search::table {candidates generator} {
    variable columns
    set lines [list "# Generated by $generator, do not edit" [join $columns ,]]
    foreach candidate $candidates {
        set fields {}
        foreach column $columns {
            switch -- $column {
                missed {
                    set value [expr {[dict exists $candidate missed] ? [join [dict get $candidate missed] " "] : ""}]
                }
                worst - worst_value {
                    set value ""
                    if {[dict exists $candidate verdicts] && [llength [set found [worst $candidate]]]} {
                        set value [expr {$column eq "worst" ? "[dict get $found row] at [dict get $found corner] [dict get $found at]" \
                            : [format %.6g [dict get $found value]]}]
                    }
                }
                default {
                    if {[dict exists $candidate parameters $column]} {
                        set value [dict get $candidate parameters $column]
                    } elseif {[dict exists $candidate $column]} {
                        set value [dict get $candidate $column]
                    } else {
                        set value ""
                    }
                }
            }
            if {[regexp {[,"]} $value]} {
                set value "\"[string map {\" \"\"} $value]\""
            }
            lappend fields $value
        }
        lappend lines [join $fields ,]
    }
    return [join $lines \n]\n
}

# Run the search. Settings: cell, space (path), limits (path), folder, jobs, report (a command
# that takes a line). Candidates run in area order and the search stops once every candidate
# before the first that passes has been judged.
proc qg::search::run {settings} {
    variable root
    variable margin
    foreach key {cell space limits folder jobs report} {
        if {![dict exists $settings $key]} {
            error "quellgen search: the settings give no $key"
        }
    }
    dict with settings {}
    set started [clock milliseconds]
    lassign [qg::spec::binding $limits $cell] corners rows
    lappend rows {*}[own_rows $rows]
    set runs [runs $rows]
    set all [candidates [qg::search::space $space]]

    # rules, ring and the kit's wiring resistances, as the build reads them
    qg::rules::load [file join $root build rules.tcl]
    qg::ring::load [file join $root build ring.tcl]
    set frame $::qg::ring::frame
    set kit [qg::wiring::read_kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]

    # netlist and floorplan of every candidate
    file delete -force $folder
    file mkdir $folder
    set ready {}
    set rejected {}
    foreach candidate $all {
        set prepared [prepare $cell $candidate [file join $folder [dict get $candidate name]] $frame $kit]
        if {[dict get $prepared status] eq "rejected"} {
            lappend rejected $prepared
            {*}$report [line $prepared]
        } else {
            lappend ready $prepared
        }
    }
    set ready [order $ready]
    {*}$report "[llength $all] candidates, [llength $rejected] refused by the floorplan, [llength $ready] to simulate at\
        [dict size $runs] runs each, on $jobs jobs"

    # jobs in area order
    set jobs_list {}
    foreach candidate $ready {
        set index 0
        dict for {key run} $runs {
            incr index
            set runFolder [file join $folder [dict get $candidate name] run$index]
            lappend jobs_list [list [dict get $candidate name] $key] [job $cell $candidate $run $corners $runFolder $limits]
        }
    }
    variable state [dict create ready $ready rows $rows runs $runs results {} judged {} aborted {} next 0 report $report stop 0]
    qg::sweep::pool $jobs_list $jobs qg::search::finished

    # the table: judged candidates in area order, those left when the search stopped, then the refused
    set judged [dict get $state judged]
    set table {}
    set left 0
    foreach candidate $ready {
        set name [dict get $candidate name]
        if {[dict exists $judged $name]} {
            lappend table [dict get $judged $name]
        } else {
            dict set candidate status "not run"
            dict set candidate note "the search stopped before judging it"
            lappend table $candidate
            incr left
        }
    }
    lappend table {*}$rejected
    lassign [choose [dict values $judged]] how chosen
    set unmet [expr {$how eq "passed" ? {} : [unmet [dict values $judged] $rows]}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [dict create cell $cell how $how chosen $chosen unmet $unmet table $table judged [dict size $judged] \
        left $left rejected [llength $rejected] candidates [llength $all] seconds $seconds]
}

# Gather each finished run; judge a candidate when its last run ends, in area order, and empty the
# queue once the first passing candidate and every one before it are judged
proc qg::search::finished {key result} {
    variable state
    variable margin
    lassign $key name runKey
    dict set state results $name $runKey $result
    if {[dict get $state stop]} {
        return
    }

    # drop the queued runs of a candidate that has aborted, which is aborted whatever they give
    lassign $result status message
    if {$status ne "ok" && [aborted $message] && ![dict exists $state aborted $name]} {
        dict set state aborted $name 1
        set kept {}
        foreach {jobKey script} $::qg::sweep::pool(queue) {
            if {[lindex $jobKey 0] ne $name} {
                lappend kept $jobKey $script
            }
        }
        set ::qg::sweep::pool(queue) $kept
    }
    set ready [dict get $state ready]
    while {[dict get $state next] < [llength $ready]} {
        set candidate [lindex $ready [dict get $state next]]
        set name [dict get $candidate name]
        if {![dict exists $state aborted $name] && (![dict exists $state results $name]
                || [dict size [dict get $state results $name]] < [dict size [dict get $state runs]])} {
            return
        }
        set judged [judge $candidate [dict get $state rows] [dict get $state runs] [dict get $state results $name] $margin]
        dict set state judged $name $judged
        dict incr state next
        {*}[dict get $state report] [line $judged]
        if {[dict get $judged status] eq "passed"} {
            dict set state stop 1
            set ::qg::sweep::pool(queue) {}
            return
        }
    }
}

# Parameters of a committed schematic, netlisted as the build does
proc qg::search::committed {cell schematic folder} {
    file mkdir $folder
    set netlist [qg::schematic::netlist $schematic $folder $cell]
    return [qg::sweep::shape $netlist $cell]
}

# Parameters where the committed schematic and the search's choice differ, in words
proc qg::search::differences {held chosen} {
    set result {}
    dict for {key value} $chosen {
        if {![dict exists $held $key]} {
            lappend result "$key: the schematic gives none, the search chooses $value"
        } elseif {[dict get $held $key] ne $value} {
            lappend result "$key: the schematic holds [dict get $held $key], the search chooses $value"
        }
    }
    dict for {key value} $held {
        if {![dict exists $chosen $key]} {
            lappend result "$key: the schematic holds $value, which the search does not choose"
        }
    }
    return $result
}

# quellgen search CELL [-jobs N] [-write] [-check]
proc qg::search::main {arguments} {
    variable root
    set options [lassign $arguments cell]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error "quellgen search: give a CELL"
    }
    set jobs [qg::sweep::cores]
    set write 0
    set check 0
    set limits [file join $root signoff quellgen.limits.toml]
    set space [file join $root cells $cell $cell.space]
    while {[llength $options]} {
        set options [lassign $options option]
        switch -- $option {
            -jobs {
                set options [lassign $options jobs]
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    error "quellgen search: -jobs takes a count, not '$jobs'"
                }
            }
            -write { set write 1 }
            -check { set check 1 }
            -limits { set options [lassign $options limits] }
            -space { set options [lassign $options space] }
            default { error "quellgen search: unknown option $option (it knows -jobs, -write, -check, -limits, -space)" }
        }
    }
    set folder [file join $root build search $cell]
    set result [run [dict create cell $cell space $space limits $limits folder $folder jobs $jobs \
        report [list qg::search::say $cell]]]

    # candidate table
    set csv [file join $root build search $cell.csv]
    qg::write_file [table [dict get $result table] "quellgen search $cell (src/search.tcl)"] $csv
    set chosen [dict get $result chosen]
    say $cell "[dict get $result candidates] candidates, [dict get $result judged] judged,\
        [dict get $result left] not run, [dict get $result rejected] refused, in [format %.1f [dict get $result seconds]] s -> build/search/$cell.csv"
    if {[dict get $result how] eq "passed"} {
        say $cell "chosen: [line $chosen], the smallest that passes every row with a [expr {round($::qg::search::margin * 100)}]% margin"
    } else {
        say $cell "no candidate passes every row; rows no candidate meets: [join [dict get $result unmet] {, }]"
        say $cell "chosen as the nearest: [line $chosen]"
    }
    set parameters [dict get $chosen parameters]
    set command "quellgen schematic $cell [join [lmap {key value} $parameters {string cat -$key " " $value}]]"
    say $cell "schematic: $command"

    if {$check} {
        set held [committed $cell [file join $root cells $cell $cell.sch] [file join $folder committed]]
        set differences [differences $held $parameters]
        if {[llength $differences]} {
            error "quellgen search: cells/$cell/$cell.sch is not the search's choice:\n  [join $differences "\n  "]"
        }
        say $cell "cells/$cell/$cell.sch holds the search's choice"
    }
    if {$write} {
        set target [file join $root cells $cell]
        qg::schematic::write [qg::schematic::for_shape $cell $parameters] [file join $target $cell.sch]
        qg::schematic::write [qg::schematic::symbol $cell] [file join $target $cell.sym]
        say $cell "wrote cells/$cell/$cell.sch"
    }
    return $result
}

proc qg::search::say {cell message} {
    puts "quellgen search $cell: $message"
    flush stdout
}
