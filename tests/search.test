# Area search tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::search_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases search]
    variable locked [file join $root signoff quellgen.limits.toml]
    variable scratch [file join [temporaryDirectory] search]
}
source [file join $search_test::root src search.tcl]
file delete -force $search_test::scratch
file mkdir $search_test::scratch

proc ::search_test::progress {message} {
    puts "search: $message"
    flush stdout
}

proc ::search_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::search_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::search_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# A row of one max or min limit over the given points, each {corner at}
proc ::search_test::row {name figure bound limit points} {
    set row [dict create name $name figure $figure $bound $limit points {}]
    foreach point $points {
        lassign $point corner at
        dict lappend row points [dict create corner $corner at $at]
    }
    return $row
}

# A judged candidate with its area, emitters, order and the shortfall of each missed row, each row
# missed at one point unless points says otherwise
proc ::search_test::judged {name area emitters order status {missed {}} {points ""}} {
    set verdicts {}
    set names {}
    foreach {row shortfall} $missed {
        lappend names $row
        lappend verdicts [dict create row $row shortfall $shortfall value 0 corner typ_25 at {} passed 0]
    }
    if {$points eq ""} {
        set points [llength $names]
    }
    return [dict create name $name area_um2 $area emitters $emitters order $order status $status \
        missed $names missed_points $points verdicts $verdicts parameters [dict create devices $order]]
}

proc ::search_test::names {candidates} {
    return [lmap candidate $candidates {dict get $candidate name}]
}

proc ::search_test::search {cell space limits folder} {
    return [qg::search::run [dict create cell $cell space $space limits $limits folder $folder \
        jobs [qg::sweep::cores] report ::search_test::progress]]
}

# Specification rows

search_test::progress "rows of the locked specification"

test search-1.1 {qg_string4's binding rows hold at their corners and settings} {
    lassign [qg::spec::binding $search_test::locked qg_string4] corners rows
    list [llength $corners] [lmap row $rows {list [dict get $row name] [llength [dict get $row points]]}]
} {4 {{string4_leak_cold 1} {string4_leak_hot 2} {string4_sub 4} {string4_vclamp 8} {string4_vpeak 8} {string4_headroom 2} {string4_width 4} {string4_height 4}}}

test search-1.2 {qg_vsslink's leakage rows hold at both ground offsets, its headroom at both temperatures} {
    lassign [qg::spec::binding $search_test::locked qg_vsslink] corners rows
    set result {}
    foreach row $rows {
        if {[dict get $row name] in {vsslink_leak_cold vsslink_headroom}} {
            lappend result [dict get $row name] [dict get $row points]
        }
    }
    set result
} {vsslink_leak_cold {{corner typ_25 at {voff -0.3}} {corner typ_25 at {voff 0.3}}} vsslink_headroom {{corner leaky_125 at {temp 25}} {corner leaky_125 at {temp 125}}}}

test search-1.3 {a stretch row binds nothing, so a cell with only stretch rows fails} {
    search_test::lacks [search_test::failure {qg::spec::binding [search_test::case stretch_only.toml] qg_vsslink}] \
        "no binding row" qg_vsslink
} {}

foreach {number name words} {
    4 garbled_limit.toml {"line 23" "max" "not a number"}
    5 no_limit.toml {"link_peak" "neither min nor max"}
    6 unknown_corner.toml {"hot_150" "does not hold"}
    7 garbled_at.toml {"line 24" "one" "not a number"}
    8 samples.toml {"link_peak" "mismatch samples"}
    9 unknown_key.toml {"line 23" "maximum"}
} {
    test search-1.$number "[file rootname $name] fails with its reason" {
        search_test::lacks [search_test::failure {qg::spec::binding [search_test::case $name] qg_vsslink}] {*}$words
    } {}
}

test search-1.10 {a missing specification fails, naming it} {
    search_test::lacks [search_test::failure {qg::spec::binding [search_test::case absent.toml] qg_vsslink}] \
        absent.toml missing
} {}

test search-1.11 {a bench of no known kind fails, naming the row} {
    lassign [qg::spec::binding [search_test::case unknown_bench.toml] qg_vsslink] corners rows
    search_test::lacks [search_test::failure {qg::search::runs $rows}] link_peak vsslink_ac
} {}

test search-1.12 {qg_string4 needs 22 bench runs a candidate: 12 dc, 8 tlp and 2 headroom} {
    lassign [qg::spec::binding $search_test::locked qg_string4] corners rows
    set counts {}
    dict for {key run} [qg::search::runs $rows] {
        dict incr counts [dict get $run kind]
    }
    set counts
} {dc 12 tlp 8 headroom 2}

test search-1.13 {the search's own rows read the tlp bench's margin and heating at the points of its peak row} {
    lassign [qg::spec::binding $search_test::locked qg_string4] corners rows
    set own [qg::search::own_rows $rows]
    set peak [lindex [lmap row $rows {expr {[dict get $row name] eq "string4_vpeak" ? $row : [continue]}}] 0]
    list [lmap row $own {list [dict get $row name] [dict get $row figure] \
            [expr {[dict exists $row min] ? "min [dict get $row min]" : "max [dict get $row max]"}]}] \
        [lsort -unique [lmap row $own {expr {[dict get $row points] eq [dict get $peak points]}}]] \
        [llength [dict get [lindex $own 0] points]]
} {{{string4_pulse_margin string4_tlp.pulse_margin_v {min 0.2}} {string4_pulse_rise string4_tlp.rise_k {max 433}}} 1 8}

test search-1.14 {the own rows add figures to the tlp runs, not runs} {
    lassign [qg::spec::binding $search_test::locked qg_string4] corners rows
    set runs [qg::search::runs [concat $rows [qg::search::own_rows $rows]]]
    set figures [lsort -unique [concat {*}[lmap {key run} $runs {expr {[dict get $run kind] eq "tlp" ? [dict get $run figures] : [continue]}}]]]
    list [dict size $runs] $figures
} {22 {pulse_margin_v rise_k vpeak_v}}

test search-1.15 {a heating just past its ceiling less 2% fails, just inside passes} {
    set row [search_test::row rise cell_tlp.rise_k max 433 {{slow_25 {dir -1}}}]
    list [dict get [qg::search::judge_row $row [dict create {slow_25 {dir -1}} 424.4] 0.02] passed] \
        [dict get [qg::search::judge_row $row [dict create {slow_25 {dir -1}} 424.3] 0.02] passed]
} {0 1}

test search-1.16 {a peak row read from a bench that is not a tlp bench fails, naming the row and the bench} {
    set rows [list [dict create name odd_peak cell qg_string4 figure string4_dc.vpeak_v max 6.5 points {{typ_25 {}}}]]
    search_test::lacks [search_test::failure {qg::search::own_rows $rows}] odd_peak string4_dc
} {}

# Search spaces

search_test::progress "search spaces"

test search-2.1 {the committed spaces read, and candidates turn the last parameter fastest} {
    set space [qg::search::space [file join $search_test::root cells qg_string4 qg_string4.space]]
    set candidates [qg::search::candidates $space]
    list [llength $candidates] [dict get [lindex $candidates 0] parameters] [dict get [lindex $candidates 1] parameters reverse] \
        [llength [qg::search::candidates [qg::search::space [file join $search_test::root cells qg_vsslink qg_vsslink.space]]]]
} {140 {stages 4 devices 10 nx 8 emitter tied reverse 2} 3 20}

foreach {number name words} {
    2 unknown_key.space {"line 5" bias}
    3 garbled_count.space {"line 2" "x is not a count"}
    4 garbled_emitter.space {"line 4" grounded}
    5 no_reverse.space {"no reverse"}
    6 link_reverse.space {"no reverse diodes"}
    7 repeated.space {"line 2" "repeats"}
    8 absent.space {absent.space missing}
} {
    test search-2.$number "space [file rootname $name] fails with its reason" {
        search_test::lacks [search_test::failure {qg::search::space [search_test::case $name]}] {*}$words
    } {}
}

# Judging rows

search_test::progress "judging rows against their limits with the margin"

test search-3.1 {a peak just past its limit less 2% fails, just inside passes} {
    set row [search_test::row peak cell_tlp.vpeak_v max 6.5 {{typ_25 {}}}]
    list [dict get [qg::search::judge_row $row [dict create {typ_25 {}} 6.371] 0.02] passed] \
        [dict get [qg::search::judge_row $row [dict create {typ_25 {}} 6.369] 0.02] passed]
} {0 1}

test search-3.2 {a margin just short of its minimum plus 2% fails, just over passes} {
    set row [search_test::row headroom cell_headroom.margin_v min 0.2 {{leaky_125 {temp 25}}}]
    list [dict get [qg::search::judge_row $row [dict create {leaky_125 {temp 25}} 0.2039] 0.02] passed] \
        [dict get [qg::search::judge_row $row [dict create {leaky_125 {temp 25}} 0.2041] 0.02] passed]
} {0 1}

test search-3.3 {a drawn width takes no margin: 80 um passes and 80.001 um fails} {
    set row [search_test::row width qg_cell.width_um max 80 {{typ_25 {}}}]
    list [dict get [qg::search::judge_row $row [dict create {typ_25 {}} 80] 0.02] passed] \
        [dict get [qg::search::judge_row $row [dict create {typ_25 {}} 80.001] 0.02] passed]
} {1 0}

test search-3.4 {the worst point is the greatest shortfall, in either order} {
    set points {{typ_25 {dir 1}} {slow_25 {dir 1}}}
    set row [search_test::row peak cell_tlp.vpeak_v max 6.5 $points]
    set first [qg::search::judge_row $row [dict create {typ_25 {dir 1}} 8.3 {slow_25 {dir 1}} 9.3] 0.02]
    set second [qg::search::judge_row $row [dict create {typ_25 {dir 1}} 9.3 {slow_25 {dir 1}} 8.3] 0.02]
    list [dict get $first corner] [dict get $second corner] [format %.4f [dict get $first shortfall]]
} {slow_25 typ_25 0.4508}

test search-3.5 {the worst margin is the least, in either order} {
    set row [search_test::row headroom cell_headroom.margin_v min 0.2 {{leaky_125 {temp 25}} {leaky_125 {temp 125}}}]
    set first [qg::search::judge_row $row [dict create {leaky_125 {temp 25}} 0.1 {leaky_125 {temp 125}} 0.15] 0.02]
    set second [qg::search::judge_row $row [dict create {leaky_125 {temp 25}} 0.15 {leaky_125 {temp 125}} 0.1] 0.02]
    list [dict get $first at] [dict get $second at]
} {{temp 25} {temp 125}}

test search-3.7 {every point past its limit is counted} {
    set row [search_test::row peak cell_tlp.vpeak_v max 6.5 {{typ_25 {dir 1}} {slow_25 {dir 1}} {typ_25 {dir -1}}}]
    dict get [qg::search::judge_row $row [dict create {typ_25 {dir 1}} 8.3 {slow_25 {dir 1}} 9.3 {typ_25 {dir -1}} 2.0] 0.02] failing
} 2

test search-3.6 {a point without a value fails, naming the row} {
    set row [search_test::row peak cell_tlp.vpeak_v max 6.5 {{typ_25 {}} {slow_25 {}}}]
    search_test::lacks [search_test::failure {qg::search::judge_row $row [dict create {typ_25 {}} 5.0] 0.02}] peak slow_25
} {}

# Judging candidates

search_test::progress "judging candidates from their runs"

namespace eval ::search_test {
    variable peak [row peak cell_tlp.vpeak_v max 6.5 {{typ_25 {dir 1}} {typ_25 {dir -1}}}]
    variable peakRuns [dict create \
        {cell_tlp typ_25 {dir 1}} {bench cell_tlp kind tlp corner typ_25 at {dir 1} figures vpeak_v} \
        {cell_tlp typ_25 {dir -1}} {bench cell_tlp kind tlp corner typ_25 at {dir -1} figures vpeak_v}]
    variable plain [dict create name c001 order 1 area_um2 100 emitters 10 parameters {devices 10}]
}

test search-4.1 {a run that ngspice aborts makes the candidate aborted, not a failed row} {
    set results [dict create {cell_tlp typ_25 {dir 1}} {ok {vpeak_v 9.0}} \
        {cell_tlp typ_25 {dir -1}} {failed {quellgen spice: ngspice in /x/run2: doAnalyses: TRAN:  Timestep too small; time = 3e-08 | tran simulation(s) aborted}}]
    set judged [qg::search::judge $search_test::plain [list $search_test::peak] $search_test::peakRuns $results 0.02]
    list [dict get $judged status] [dict get $judged missed] [search_test::lacks [dict get $judged note] "dir -1" "Timestep too small"]
} {aborted {} {}}

test search-4.2 {a run that fails for another reason stops the search, naming it} {
    set results [dict create {cell_tlp typ_25 {dir 1}} {ok {vpeak_v 5.0}} \
        {cell_tlp typ_25 {dir -1}} {failed {the worker printed no result (exit 0): }}]
    search_test::lacks [search_test::failure {qg::search::judge $search_test::plain [list $search_test::peak] $search_test::peakRuns $results 0.02}] \
        c001 "dir -1" "no result"
} {}

test search-4.3 {a run that printed no figure stops the search} {
    set results [dict create {cell_tlp typ_25 {dir 1}} {ok {vpeak_v 5.0}} {cell_tlp typ_25 {dir -1}} {ok {vclamp_v 1.0}}]
    search_test::lacks [search_test::failure {qg::search::judge $search_test::plain [list $search_test::peak] $search_test::peakRuns $results 0.02}] \
        "printed no vpeak_v"
} {}

test search-4.4 {a peak over the limit in one direction fails the row, with that direction the worst} {
    set results [dict create {cell_tlp typ_25 {dir 1}} {ok {vpeak_v 7.0}} {cell_tlp typ_25 {dir -1}} {ok {vpeak_v 2.0}}]
    set judged [qg::search::judge $search_test::plain [list $search_test::peak] $search_test::peakRuns $results 0.02]
    list [dict get $judged status] [dict get $judged missed] [dict get [qg::search::worst $judged] at]
} {failed peak {dir 1}}

# Order and choice

search_test::progress "order and choice"

test search-5.1 {two candidates of unequal area sort smaller first, in either order} {
    set large [search_test::judged large 14800 100 1 passed]
    set small [search_test::judged small 13320 700 2 passed]
    list [search_test::names [qg::search::order [list $large $small]]] [search_test::names [qg::search::order [list $small $large]]]
} {{small large} {small large}}

test search-5.2 {equal areas sort by emitters, then by the space's order} {
    set many [search_test::judged many 13320 700 1 passed]
    set few [search_test::judged few 13320 690 2 passed]
    set later [search_test::judged later 13320 690 3 passed]
    search_test::names [qg::search::order [list $later $many $few]]
} {few later many}

test search-5.3 {the smaller of two passing candidates is chosen, in either order} {
    set large [search_test::judged large 14800 100 1 passed]
    set small [search_test::judged small 13320 700 2 passed]
    list [dict get [lindex [qg::search::choose [list $large $small]] 1] name] \
        [dict get [lindex [qg::search::choose [list $small $large]] 1] name]
} {small small}

test search-5.4 {a larger candidate that passes wins over a smaller one that fails} {
    set large [search_test::judged large 14800 100 1 passed]
    set small [search_test::judged small 13320 100 2 failed {peak 0.1}]
    qg::search::choose [list $small $large]
} [list passed [search_test::judged large 14800 100 1 passed]]

test search-5.5 {with none passing, fewer missed points win over a smaller shortfall, in either order} {
    set two [search_test::judged two 13320 100 1 failed {peak 0.01 leak 0.01}]
    set one [search_test::judged one 13320 200 2 failed {peak 0.5}]
    list [lindex [qg::search::choose [list $two $one]] 0] [dict get [lindex [qg::search::choose [list $two $one]] 1] name] \
        [dict get [lindex [qg::search::choose [list $one $two]] 1] name]
} {nearest one one}

test search-5.12 {a row missed at more points loses, though its worst shortfall ties, in either order} {
    set fewer [search_test::judged fewer 13320 700 1 failed {peak 0.436} 4]
    set more [search_test::judged more 13320 690 2 failed {peak 0.436} 6]
    list [dict get [lindex [qg::search::choose [list $fewer $more]] 1] name] [dict get [lindex [qg::search::choose [list $more $fewer]] 1] name]
} {fewer fewer}

test search-5.6 {with as many points missed, the least worst shortfall wins, in either order} {
    set near [search_test::judged near 13320 700 2 failed {peak 0.436}]
    set far [search_test::judged far 13320 690 1 failed {peak 0.463}]
    list [dict get [lindex [qg::search::choose [list $near $far]] 1] name] [dict get [lindex [qg::search::choose [list $far $near]] 1] name]
} {near near}

test search-5.7 {shortfalls within one percent of the limit tie, so fewer emitters win, in either order} {
    set many [search_test::judged many 13320 700 1 failed {peak 0.4361}]
    set few [search_test::judged few 13320 690 2 failed {peak 0.4369}]
    list [dict get [lindex [qg::search::choose [list $many $few]] 1] name] [dict get [lindex [qg::search::choose [list $few $many]] 1] name]
} {few few}

test search-5.8 {aborted and refused candidates are never chosen, and with nothing else the choice fails} {
    set aborted [search_test::judged aborted 13320 100 1 aborted]
    set refused [dict create name refused order 2 status rejected]
    list [dict get [lindex [qg::search::choose [list $aborted [search_test::judged failing 14800 100 3 failed {peak 0.2}]]] 1] name] \
        [search_test::failure {qg::search::choose [list $aborted $refused]}]
} {failing {quellgen search: no candidate ran to the end}}

test search-5.9 {rows that no candidate meets are named, and aborted candidates do not count} {
    set first [search_test::judged first 13320 100 1 failed {peak 0.2 leak 0.1}]
    set second [search_test::judged second 13320 100 2 failed {peak 0.1}]
    set aborted [search_test::judged aborted 13320 100 3 aborted]
    set rows [list [dict create name leak] [dict create name peak]]
    qg::search::unmet [list $first $second $aborted] $rows
} {peak}

test search-5.10 {the schematic's parameters are compared one by one, naming each that differs} {
    list [qg::search::differences {stages 4 devices 15 nx 10 reverse 10 emitter tied} {stages 4 devices 15 nx 10 emitter tied reverse 9}] \
        [qg::search::differences {stages 4 devices 15} {stages 4 devices 15}]
} {{{reverse: the schematic holds 10, the search chooses 9}} {}}

test search-5.11 {the candidate table quotes a field with a comma and leaves empty what a refused candidate lacks} {
    set refused [dict create order 2 name c002 status rejected note "plan 87 um wide, more than 80" parameters {stages 4 devices 16}]
    set lines [split [string trim [qg::search::table [list $refused] "a test"]] \n]
    list [llength $lines] [lindex $lines end]
} {3 {2,c002,4,16,,,,,,,,,,,,,rejected,,,,,"plan 87 um wide, more than 80"}}

# Candidates drawn and simulated

search_test::progress "floorplans of candidates"
qg::rules::load [file join $search_test::root build rules.tcl]
qg::ring::load [file join $search_test::root build ring.tcl]
namespace eval ::search_test {
    variable kit [qg::wiring::read_kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]
}

test search-6.1 {a string of 16 devices a stage is refused before simulation, wider than the pad pitch} {
    set candidate [lindex [qg::search::candidates [qg::search::space [search_test::case string_wide.space]]] 0]
    set prepared [qg::search::prepare qg_string4 $candidate [file join $search_test::scratch wide] $::qg::ring::frame $search_test::kit]
    list [dict get $prepared status] [search_test::lacks [dict get $prepared note] "pad pitch" 80]
} {rejected {}}

test search-6.3 {six columns of Nx = 10 exceed the pad pitch, so 13 to 15 devices a stage have one floorplan} {
    source [file join $search_test::root build devices npn13G2_nx10.tcl]
    search_test::lacks [search_test::failure {qg::floorplan::halves $::qg::device::geometry(npn13G2_nx10) $::qg::ring::frame 6}] \
        "pad pitch" 80
} {}

test search-6.2 {the built string's candidate has the built cell's width and wiring} {
    set shape [qg::sweep::shape [file join $search_test::root build schematic qg_string4.spice] qg_string4]
    set candidate [lindex [qg::search::candidates [dict map {key value} $shape {list $value}]] 0]
    set prepared [qg::search::prepare qg_string4 $candidate [file join $search_test::scratch built] $::qg::ring::frame $search_test::kit]
    set built [qg::read_file [file join $search_test::root build wiring qg_string4.lib]]
    regexp {\.lib typ\n\.param wire_forward = (\S+)\n\.param wire_reverse = (\S+)} $built -> forward reverse
    # every npn13G2 of the string and every npn13G2V of the reverse row, Nx = 8 each
    set emitters [expr {[dict get $shape stages] * [dict get $shape devices] * [dict get $shape nx] + 8 * [dict get $shape reverse]}]
    list [dict get $prepared width_um] [expr {[dict get $prepared emitters] == $emitters}] \
        [expr {[dict get $prepared wire_forward_typ] == $forward}] [expr {[dict get $prepared wire_reverse_typ] == $reverse}]
} {74.0 1 1 1}

search_test::progress "short searches"

test search-7.1 {with every candidate passing, the smallest is chosen and the search stops there} {
    set result [search_test::search qg_vsslink [search_test::case link_three.space] [search_test::case relaxed.toml] \
        [file join $search_test::scratch relaxed]]
    list [dict get $result how] [dict get $result chosen parameters devices] \
        [lmap candidate [dict get $result table] {dict get $candidate status}]
} {passed 10 {passed {not run} {not run}}}

test search-7.2 {a size that aborts at slow_25 is reported as aborted, and the next size is chosen} {
    set result [search_test::search qg_vsslink [search_test::case link_abort.space] [search_test::case slow_peak.toml] \
        [file join $search_test::scratch abort]]
    set first [lindex [dict get $result table] 0]
    list [dict get $result how] [dict get $result chosen parameters devices] [dict get $first status] \
        [search_test::lacks [dict get $first note] slow_25 "Timestep too small"]
} {passed 10 aborted {}}

# Schematic currency: the search rerun on each committed cell chooses what its schematic holds

foreach cell {qg_string4 qg_vsslink} {
    test search-8.[expr {$cell eq "qg_string4" ? 1 : 2}] "the committed schematic of $cell holds the search's choice" {
        set result [search_test::search $cell [file join $search_test::root cells $cell $cell.space] $search_test::locked \
            [file join $search_test::root build search $cell]]
        set held [qg::search::committed $cell [file join $search_test::root cells $cell $cell.sch] \
            [file join $search_test::scratch held_$cell]]
        search_test::progress "$cell: [dict get $result candidates] candidates, [dict get $result judged] judged,\
            [dict get $result rejected] refused, in [format %.1f [dict get $result seconds]] s"
        qg::search::differences $held [dict get $result chosen parameters]
    } {}
}

test search-8.3 {a schematic of other sizes reads back with the parameters it was written with} {
    set folder [file join $search_test::scratch other]
    file mkdir $folder
    qg::write_file [qg::schematic::for_shape qg_string4 {stages 4 devices 14 nx 8 emitter floating reverse 9}] [file join $folder qg_string4.sch]
    qg::search::differences [qg::search::committed qg_string4 [file join $folder qg_string4.sch] $folder] \
        {stages 4 devices 14 nx 8 emitter tied reverse 9}
} {{emitter: the schematic holds floating, the search chooses tied}}

cleanupTests
