# Convergence sweep of the qg_string4 and qg_vsslink benches

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::convergence_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases convergence]
    variable scratch [file join [temporaryDirectory] convergence]
    variable table [file join $root build tests convergence.txt]
    variable wiring [file join $root build wiring qg_string4.lib]
    variable sizes {12 13 14 15 16 17 18 19 20 21 22 23 24}
    variable decks [list dc [file join $root benches string4_dc.sp] tlp [file join $root benches string4_tlp.sp]]
    variable link_table [file join $root build tests convergence_vsslink.txt]
    variable link_wiring [file join $root build wiring qg_vsslink.lib]
    variable link_sizes {8 9 10 11 12 13 14 15 16}
    variable link_decks [list dc [file join $root benches vsslink_dc.sp] tlp [file join $root benches vsslink_tlp.sp]]
}
file mkdir $convergence_test::scratch

proc ::convergence_test::progress {message} {
    puts "convergence: $message"
    flush stdout
}

# Whether signoff/pending lists a failed case by its key
proc ::convergence_test::listed {key} {
    variable root
    set pending [qg::read_file [file join $root signoff pending]]
    return [regexp -line "^[string map {. \\.} $key]\\s" $pending]
}

# A listed case must still fail, and its failure is printed; any other case must pass
proc ::convergence_test::outcome {misses key} {
    if {![listed $key]} {
        return [join $misses \n]
    }
    if {![llength $misses]} {
        return "converges now, so the pending row $key must go"
    }
    progress "listed miss $key: [join $misses {; }]"
    return "listed miss"
}

proc ::convergence_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::convergence_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::convergence_test::quellgen {args} {
    variable root
    progress "running quellgen $args"
    if {[catch {exec [info nameofexecutable] [file join $root bin quellgen] {*}$args >@ stdout 2>@ stderr} message]} {
        error "convergence: quellgen $args failed: $message"
    }
}

proc ::convergence_test::settings {args} {
    variable shape
    variable decks
    variable scratch
    variable cases
    set result [dict create cell qg_string4 shape $shape sizes {12} corners {} directions {1 -1} decks $decks \
        wiring [list qg::wiring::section [file join $cases wiring_ideal.lib]] folder [file join $scratch short] \
        report ::convergence_test::progress limit [qg::sweep::cores]]
    return [dict merge $result $args]
}

proc ::convergence_test::row {size corner dir kind status figures {voff ""}} {
    set where [expr {$voff eq "" ? "dir=$dir" : "dir=$dir voff=$voff"}]
    return [dict create size $size corner $corner dir $dir kind $kind voff $voff status $status figures $figures \
        message [expr {$status eq "ok" ? "" : "M=$size at $corner $where, $kind bench: failed"}] seconds 1.0]
}

proc ::convergence_test::link_settings {args} {
    variable link_shape
    variable link_decks
    variable link_offsets
    variable scratch
    variable cases
    set result [dict create cell qg_vsslink shape $link_shape sizes {8} corners {} directions {1 -1} decks $link_decks \
        wiring [list qg::wiring::section [file join $cases wiring_ideal.lib]] folder [file join $scratch link_short] \
        report ::convergence_test::progress limit [qg::sweep::cores] offsets $link_offsets]
    return [dict merge $result $args]
}

source [file join $convergence_test::root src sweep.tcl]

# the ends of the ground offset in the link's leakage rows
namespace eval ::convergence_test {
    variable link_offsets [qg::corners::offsets [file join $root signoff quellgen.limits.toml] vsslink_dc.leak_na]
}

# Built wiring, written with the layout
namespace eval ::convergence_test {
    if {![file isfile $wiring]} {
        foreach step {rules ring} {
            if {![file isfile [file join $root build $step.tcl]]} {
                quellgen $step
            }
        }
        progress "build/wiring/qg_string4.lib is missing, building qg_string4 (a few seconds)"
        quellgen build qg_string4
    }
    variable corners [qg::corners::read [file join $root signoff quellgen.limits.toml]]

    # take stages, Nx, reverse diodes and emitters from the committed schematic, so the sweep follows its sizing
    variable committed [qg::schematic::netlist [file join $root cells qg_string4 qg_string4.sch] \
        [file join $scratch committed] qg_string4]
    variable cellShape [qg::sweep::shape $committed qg_string4]
    variable shape [dict remove $cellShape devices]
    progress "committed qg_string4: [dict get $cellShape stages] stages of [dict get $cellShape devices] npn13G2\
        (Nx=[dict get $cellShape nx], emitter [dict get $cellShape emitter]), [dict get $cellShape reverse] reverse diodes"
}

# Job pool

convergence_test::progress "job pool"

test convergence-1.1 {the core count is a whole number of at least one} {
    set count [qg::sweep::cores]
    expr {[string is integer -strict $count] && $count >= 1}
} 1

test convergence-1.2 {a pool of two runs five jobs two at a time, and reports the failed, the dead and the silent} {
    set calls {}
    set results [qg::sweep::pool [list \
        first {puts [list ok 1]} \
        second {puts [list failed "no convergence"]; exit 1} \
        third {exit 3} \
        fourth {puts [list ok 2]} \
        fifth {puts "stray words here"}] 2 [list apply {{key result} {lappend ::calls $key}}]]
    list $::qg::sweep::pool(peak) [lsort $calls] \
        [dict get $results first] [dict get $results second] [dict get $results fourth] \
        [lindex [dict get $results third] 0] [convergence_test::lacks [lindex [dict get $results third] 1] "no result"] \
        [lindex [dict get $results fifth] 0] [convergence_test::lacks [lindex [dict get $results fifth] 1] "stray words here"]
} {2 {fifth first fourth second third} {ok 1} {failed {no convergence}} {ok 2} failed {} failed {}}

test convergence-1.3 {a pool of no jobs or of a word fails, naming the limit} {
    list [convergence_test::lacks [convergence_test::failure {qg::sweep::pool {} 0}] "pool of 0"] \
        [convergence_test::lacks [convergence_test::failure {qg::sweep::pool {} two}] "pool of two"]
} {{} {}}

# Netlists of the string

convergence_test::progress "string netlists from xschem"

test convergence-1.4 {the netlist of M=12 with three stages holds three stages of 12 from vdd to vss and the reverse diodes} {
    set shape {stages 3 nx 10 reverse 2 emitter tied}
    set path [qg::sweep::netlist [file join $convergence_test::scratch netlist12] qg_string4 $shape 12]
    set devices [dict get [qg::netlist::read $path qg_string4] devices]
    set counts {}
    foreach device $devices {
        dict incr counts "[dict get $device base]>[dict get $device collector] e=[dict get $device emitter] nx=[dict get $device parameters nx]"
    }
    list [llength $devices] $counts
} {38 {{vdd>n1 e=vdd nx=10} 12 {n1>n2 e=n1 nx=10} 12 {n2>vss e=n2 nx=10} 12 {vss>vdd e=vss nx=8} 2}}

test convergence-1.5 {the shape of a written netlist reads back, floating emitters and all} {
    set shape {stages 2 nx 4 reverse 5 emitter floating}
    qg::sweep::shape [qg::sweep::netlist [file join $convergence_test::scratch floating] qg_string4 $shape 7] qg_string4
} {stages 2 devices 7 nx 4 reverse 5 emitter floating}

test convergence-1.6 {the netlist at the committed schematic's own size is xschem's netlist of that schematic} {
    set size [dict get $convergence_test::cellShape devices]
    set ours [qg::sweep::netlist [file join $convergence_test::scratch own] qg_string4 $convergence_test::shape $size]
    set texts {}
    foreach path [list $ours $convergence_test::committed] {
        set handle [open $path]
        lappend texts [regsub -line {^\*\* sch_path: .*$} [read $handle] {}]
        close $handle
    }
    expr {[lindex $texts 0] eq [lindex $texts 1] ? "same" : "differ"}
} same

test convergence-1.7 {stages of unequal size and a mixed Nx fail, naming the file} {
    set unequal [file join $convergence_test::cases stage_unequal.spice]
    set mixed [file join $convergence_test::cases nx_mixed.spice]
    list [convergence_test::lacks [convergence_test::failure {qg::sweep::shape $unequal qg_string4}] $unequal "devices a stage" "1 2"] \
        [convergence_test::lacks [convergence_test::failure {qg::sweep::shape $mixed qg_string4}] $mixed Nx "10 2"]
} {{} {}}

# Runs that fail

convergence_test::progress "a short sweep whose tlp deck instances a missing cell"

test convergence-1.8 {a run that ends in an ngspice error is a failed row naming its size, corner, direction and bench} {
    set corner [qg::corners::find $convergence_test::corners typ_25]
    set decks [dict replace $convergence_test::decks tlp [file join $convergence_test::cases tlp_unknown_subckt.sp]]
    set rows [qg::sweep::run [convergence_test::settings corners [list $corner] decks $decks]]
    set result {}
    foreach row $rows {
        set message [dict get $row message]
        if {[dict get $row status] ne "ok"} {
            set message [convergence_test::lacks $message "M=12 at typ_25 dir=[dict get $row dir], tlp bench" qg_no_such_cell]
        }
        lappend result [list [dict get $row kind] [dict get $row dir] [dict get $row status] [lsort [dict keys [dict get $row figures]]] $message]
    }
    set result
} {{dc 1 ok {leak_na sub_na vclamp_v} {}} {tlp 1 failed {} {}} {dc -1 ok {leak_na sub_na vclamp_v} {}} {tlp -1 failed {} {}}}

test convergence-1.9 {a missing deck fails before any run, naming it} {
    set deck [file join $convergence_test::scratch absent.sp]
    set decks [dict replace $convergence_test::decks dc $deck]
    convergence_test::lacks [convergence_test::failure {
        qg::sweep::run [convergence_test::settings corners $convergence_test::corners decks $decks]
    }] $deck missing
} {}

test convergence-1.10 {settings without a wiring library fail, naming the key} {
    convergence_test::lacks [convergence_test::failure {
        qg::sweep::run [dict remove [convergence_test::settings corners $convergence_test::corners] wiring]
    }] "no wiring"
} {}

test convergence-1.11 {a res corner that the wiring library lacks fails before any run} {
    set corner [dict replace [qg::corners::find $convergence_test::corners typ_25] res max]
    convergence_test::lacks [convergence_test::failure {
        qg::sweep::run [convergence_test::settings corners [list $corner]]
    }] max
} {}

# Figures table

test convergence-1.12 {the table holds a line a size, corner and direction, with aborted and missing figures marked} {
    set rows [list \
        [convergence_test::row 13 slow_25 1 dc ok {leak_na 0.18 vclamp_v 3.64 sub_na 0.025}] \
        [convergence_test::row 13 slow_25 1 tlp failed {}] \
        [convergence_test::row 12 slow_25 -1 tlp ok {vpeak_v 6.1}]]
    lrange [split [qg::sweep::table $rows "tests/convergence.test"] \n] 0 end-1
} [list "# Generated by tests/convergence.test, do not edit" \
    [format "%-4s %-10s %4s %12s %12s %10s %10s" M corner dir leak_na sub_na vclamp_v vpeak_v] \
    [format "%-4s %-10s %4s %12s %12s %10s %10s" 13 slow_25 1 0.18 0.025 3.64 aborted] \
    [format "%-4s %-10s %4s %12s %12s %10s %10s" 12 slow_25 -1 missing missing missing 6.1]]

test convergence-1.13 {misses keep only the failed runs of the size and corner asked for, in either order of rows} {
    set rows [list [convergence_test::row 12 typ_25 1 tlp failed {}] [convergence_test::row 13 typ_25 1 tlp failed {}] \
        [convergence_test::row 13 leaky_125 -1 dc failed {}] [convergence_test::row 13 typ_25 -1 dc ok {leak_na 1}]]
    list [qg::sweep::misses $rows 13 typ_25] [qg::sweep::misses [lreverse $rows] 13 typ_25] [llength [qg::sweep::misses $rows]]
} {{{M=13 at typ_25 dir=1, tlp bench: failed}} {{M=13 at typ_25 dir=1, tlp bench: failed}} 3}

# Sweep over the search's range

convergence_test::progress "sweep: M = [lindex $convergence_test::sizes 0] to [lindex $convergence_test::sizes end]\
    with the committed shape, [llength $convergence_test::corners] corners, both directions, dc and tlp,\
    [qg::sweep::cores] at a time, wiring from build/wiring/qg_string4.lib"

test convergence-2.0 {every size, corner, direction and bench runs and leaves its row in the figures table} {
    set started [clock milliseconds]
    set convergence_test::rows [qg::sweep::run [convergence_test::settings sizes $convergence_test::sizes \
        corners $convergence_test::corners wiring [list qg::wiring::section $convergence_test::wiring] \
        folder [file join $convergence_test::scratch sweep]]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    qg::write_file [qg::sweep::table $convergence_test::rows "tests/convergence.test (src/sweep.tcl)"] $convergence_test::table
    set slowest [lindex [lsort -real -decreasing -index end [lmap row $convergence_test::rows {
        list [dict get $row size] [dict get $row corner] [dict get $row dir] [dict get $row kind] [dict get $row seconds]
    }]] 0]
    convergence_test::progress "[llength $convergence_test::rows] runs in $seconds s, [llength [qg::sweep::misses $convergence_test::rows]] failed,\
        slowest M=[lindex $slowest 0] [lindex $slowest 1] dir=[lindex $slowest 2] [lindex $slowest 3] in [lindex $slowest 4] s;\
        figures in build/tests/convergence.txt"
    llength $convergence_test::rows
} [expr {[llength $convergence_test::sizes] * 4 * 2 * 2}]

# A size that cannot be made to converge stays in the sweep as a failed case, listed in signoff/pending.
foreach size $convergence_test::sizes {
    foreach corner [lmap corner $convergence_test::corners {dict get $corner name}] {
        set key convergence:qg_string4:M${size}_$corner
        test convergence-2.$size.$corner "M=$size at $corner: dc and tlp end without an ngspice error in both directions" {
            convergence_test::outcome [qg::sweep::misses $convergence_test::rows $size $corner] $key
        } [expr {[convergence_test::listed $key] ? "listed miss" : ""}]
    }
}

# The link between the grounds

convergence_test::progress "qg_vsslink"

namespace eval ::convergence_test {
    if {![file isfile $link_wiring]} {
        progress "build/wiring/qg_vsslink.lib is missing, building qg_vsslink (a few seconds)"
        quellgen build qg_vsslink
    }
    variable link_committed [qg::schematic::netlist [file join $root cells qg_vsslink qg_vsslink.sch] \
        [file join $scratch link_committed] qg_vsslink]
    variable link_cell_shape [qg::sweep::shape $link_committed qg_vsslink]
    variable link_shape [dict remove $link_cell_shape devices]
    progress "committed qg_vsslink: [dict get $link_cell_shape devices] npn13G2 each way\
        (Nx=[dict get $link_cell_shape nx], emitter [dict get $link_cell_shape emitter])"
}

test convergence-3.1 {the netlist of a link of 9 holds 9 diodes each way between vss and iovss} {
    set path [qg::sweep::netlist [file join $convergence_test::scratch link9] qg_vsslink {stages 0 nx 10 emitter tied} 9]
    set counts {}
    foreach device [dict get [qg::netlist::read $path qg_vsslink] devices] {
        dict incr counts "[dict get $device base]>[dict get $device collector] e=[dict get $device emitter]\
            s=[dict get $device substrate] nx=[dict get $device parameters nx]"
    }
    list $counts [qg::sweep::shape $path qg_vsslink]
} {{{vss>iovss e=vss s=vss nx=10} 9 {iovss>vss e=iovss s=vss nx=10} 9} {stages 0 devices 9 nx 10 emitter tied}}

test convergence-3.2 {the link's netlist at the committed size is xschem's netlist of the committed schematic} {
    set size [dict get $convergence_test::link_cell_shape devices]
    set ours [qg::sweep::netlist [file join $convergence_test::scratch link_own] qg_vsslink $convergence_test::link_shape $size]
    set texts {}
    foreach path [list $ours $convergence_test::link_committed] {
        set handle [open $path]
        lappend texts [regsub -line {^\*\* sch_path: .*$} [read $handle] {}]
        close $handle
    }
    expr {[lindex $texts 0] eq [lindex $texts 1] ? "same" : "differ"}
} same

test convergence-3.3 {a link with unequal ways or with a string stage beside it fails, naming the file} {
    set unequal [file join $convergence_test::cases link_unequal.spice]
    set mixed [file join $convergence_test::cases link_mixed.spice]
    list [convergence_test::lacks [convergence_test::failure {qg::sweep::shape $unequal qg_vsslink}] $unequal "devices each way" "1 2"] \
        [convergence_test::lacks [convergence_test::failure {qg::sweep::shape $mixed qg_vsslink}] $mixed "2 of 3 devices"]
} {{} {}}

test convergence-3.4 {a link without offsets, a string with them and a garbled offset fail before any run} {
    set corner [qg::corners::find $convergence_test::corners typ_25]
    set folder [file join $convergence_test::scratch link_refused]
    list [convergence_test::lacks [convergence_test::failure {
            qg::sweep::run [convergence_test::link_settings corners [list $corner] offsets {} folder $folder]
        }] "ground offsets"] \
        [convergence_test::lacks [convergence_test::failure {
            qg::sweep::run [convergence_test::settings corners [list $corner] offsets {-0.3} folder $folder]
        }] "no ground offset"] \
        [convergence_test::lacks [convergence_test::failure {
            qg::sweep::run [convergence_test::link_settings corners [list $corner] offsets {-0.3 high} folder $folder]
        }] "'high'"] \
        [file exists $folder]
} {{} {} {} 0}

convergence_test::progress "a short link sweep whose tlp deck instances a missing cell"

test convergence-3.5 {a failed link run is a row naming its size, corner, direction, offset and bench} {
    set corner [qg::corners::find $convergence_test::corners typ_25]
    set decks [dict replace $convergence_test::link_decks tlp [file join $convergence_test::cases link_tlp_unknown_subckt.sp]]
    set rows [qg::sweep::run [convergence_test::link_settings corners [list $corner] decks $decks]]
    set result {}
    foreach row $rows {
        set message [dict get $row message]
        if {[dict get $row status] ne "ok"} {
            set message [convergence_test::lacks $message "qg_vsslink M=8 at typ_25 dir=[dict get $row dir], tlp bench" qg_no_such_cell]
        }
        lappend result [list [dict get $row kind] [dict get $row dir] [dict get $row voff] [dict get $row status] \
            [lsort [dict keys [dict get $row figures]]] $message]
    }
    set result
} {{dc 1 -0.3 ok {leak_na vclamp_v} {}} {dc 1 0.3 ok {leak_na vclamp_v} {}} {tlp 1 {} failed {} {}} {dc -1 -0.3 ok {leak_na vclamp_v} {}} {dc -1 0.3 ok {leak_na vclamp_v} {}} {tlp -1 {} failed {} {}}}

test convergence-3.6 {the link's table has a column a figure and offset, with aborted and missing figures marked} {
    set rows [list \
        [convergence_test::row 9 slow_25 1 dc ok {leak_na 3.4 vclamp_v 0.98} -0.3] \
        [convergence_test::row 9 slow_25 1 dc failed {} 0.3] \
        [convergence_test::row 9 slow_25 1 tlp ok {vpeak_v 2.48}] \
        [convergence_test::row 8 slow_25 -1 tlp failed {}]]
    set format "%-4s %-10s %4s %14s %14s %14s %14s %14s"
    expr {[lrange [split [qg::sweep::table $rows "tests/convergence.test"] \n] 0 end-1] eq [list \
        "# Generated by tests/convergence.test, do not edit" \
        [format $format M corner dir leak_na@-0.3 leak_na@0.3 vclamp_v@-0.3 vclamp_v@0.3 vpeak_v] \
        [format $format 9 slow_25 1 3.4 aborted 0.98 aborted 2.48] \
        [format $format 8 slow_25 -1 missing missing missing missing aborted]] ? "as expected" : "differs"}
} {as expected}

test convergence-3.7 {a dc run is described with its offset, and misses keep only the failed one} {
    set rows [list [convergence_test::row 9 slow_25 1 dc failed {} 0.3] [convergence_test::row 9 slow_25 1 dc ok {leak_na 1} -0.3]]
    list [qg::sweep::describe qg_vsslink 9 slow_25 1 dc 0.3] [qg::sweep::describe qg_string4 9 slow_25 1 dc] \
        [qg::sweep::misses $rows 9 slow_25]
} {{qg_vsslink M=9 at slow_25 dir=1 voff=0.3, dc bench} {qg_string4 M=9 at slow_25 dir=1, dc bench} {{M=9 at slow_25 dir=1 voff=0.3, dc bench: failed}}}

convergence_test::progress "link sweep: M = [lindex $convergence_test::link_sizes 0] to [lindex $convergence_test::link_sizes end]\
    each way, [llength $convergence_test::corners] corners, both directions, dc at voff = [join $convergence_test::link_offsets { and }] V\
    and tlp, [qg::sweep::cores] at a time, wiring from build/wiring/qg_vsslink.lib"

test convergence-4.0 {every link size, corner, direction, offset and bench runs and leaves its row in the figures table} {
    set started [clock milliseconds]
    set convergence_test::link_rows [qg::sweep::run [convergence_test::link_settings sizes $convergence_test::link_sizes \
        corners $convergence_test::corners wiring [list qg::wiring::section $convergence_test::link_wiring] \
        folder [file join $convergence_test::scratch link_sweep]]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    qg::write_file [qg::sweep::table $convergence_test::link_rows "tests/convergence.test (src/sweep.tcl)"] $convergence_test::link_table
    set slowest [lindex [lsort -real -decreasing -index end [lmap row $convergence_test::link_rows {
        list [dict get $row size] [dict get $row corner] [dict get $row dir] [dict get $row kind] [dict get $row seconds]
    }]] 0]
    convergence_test::progress "[llength $convergence_test::link_rows] runs in $seconds s,\
        [llength [qg::sweep::misses $convergence_test::link_rows]] failed, slowest M=[lindex $slowest 0] [lindex $slowest 1]\
        dir=[lindex $slowest 2] [lindex $slowest 3] in [lindex $slowest 4] s; figures in build/tests/convergence_vsslink.txt"
    llength $convergence_test::link_rows
} [expr {[llength $convergence_test::link_sizes] * 4 * 2 * 3}]

# A size that cannot be made to converge stays in the sweep as a failed case, listed in signoff/pending.
foreach size $convergence_test::link_sizes {
    foreach corner [lmap corner $convergence_test::corners {dict get $corner name}] {
        set key convergence:qg_vsslink:M${size}_$corner
        test convergence-4.$size.$corner "link M=$size at $corner: dc at both offsets and tlp end without an ngspice error in both directions" {
            convergence_test::outcome [qg::sweep::misses $convergence_test::link_rows $size $corner] $key
        } [expr {[convergence_test::listed $key] ? "listed miss" : ""}]
    }
}

cleanupTests
