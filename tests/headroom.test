# Junction headroom tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::headroom_test {
    # qg::spice::run sets PDK for the kit's init file; put it back when the suite ends
    variable pdk [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases headroom]
    variable scratch [file join [temporaryDirectory] headroom]
}
file delete -force $headroom_test::scratch
file mkdir $headroom_test::scratch

foreach headroom_file {files netlist spice corners headroom} {
    source [file join $headroom_test::root src $headroom_file.tcl]
}

proc ::headroom_test::progress {message} {
    puts "headroom: $message"
    flush stdout
}

# A script that returns is reported without its result, which could hold the words a test looks for.
proc ::headroom_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The result of a script that may fail: {ok RESULT} or {error MESSAGE}
proc ::headroom_test::outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [list error $message]
    }
    return [list ok $message]
}

proc ::headroom_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::headroom_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# A device as qg::netlist::read gives it
proc ::headroom_test::device {name collector base emitter {substrate vss} {model npn13G2}} {
    return [dict create name $name collector $collector base $base emitter $emitter \
        substrate $substrate model $model parameters {nx 10}]
}

proc ::headroom_test::least_of {devices voltages} {
    set least [qg::headroom::least [qg::headroom::judge $devices $voltages]]
    return [list [dict get $least device] [dict get $least pair] [format %.4f [dict get $least margin_v]]]
}

# A header in the form signoff writes: the corner's .lib lines, .temp and the rails
proc ::headroom_test::header {name temp corner} {
    variable scratch
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, the headroom tests run the kit's models"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set sections [dict get {
        typ {mos_tt res_typ cap_typ hbt_typ dio_tt}
        leaky {mos_ff res_bcs cap_bcs hbt_bcs dio_ff}
    } $corner]
    set lines [list "* $name, ${corner} models at $temp C"]
    foreach file {cornerMOSlv cornerMOShv cornerRES cornerCAP cornerHBT cornerDIO} section [linsert $sections 1 [lindex $sections 0]] {
        lappend lines ".lib [file join $models $file.lib] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]" ".temp $temp" ".param vdd=1.32" ".param vddio=3.6"
    set path [file join $scratch $name.header.spice]
    qg::write_file [join $lines \n]\n $path
    return $path
}

# The least-margin line of a run folder's table
proc ::headroom_test::least_line {folder} {
    set handle [open [file join $folder headroom.txt]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^least margin: .*$} $text line]} {
        error "headroom: [file join $folder headroom.txt] has no least-margin line"
    }
    return $line
}

# One net's voltage from a run folder's table
proc ::headroom_test::net_voltage {folder net} {
    set handle [open [file join $folder headroom.txt]]
    set text [read $handle]
    close $handle
    if {![regexp -line "^  $net +\\(\\S+\\) +(\\S+) V$" $text -> value]} {
        error "headroom: [file join $folder headroom.txt] gives no voltage of $net"
    }
    return $value
}

# The breakdown table

headroom_test::progress "the breakdown table"

test headroom-1.1 {minimum breakdown of npn13G2 and npn13G2V from section 3.1} {
    lmap {model rating} {npn13G2 BVCEO npn13G2 BVCBO npn13G2 BVEBO npn13G2V BVCEO npn13G2V BVCBO npn13G2V BVEBO} {
        qg::headroom::breakdown $model $rating
    }
} {1.4 3.8 1.0 2.2 7.0 1.0}

test headroom-1.2 {every value cites the process specification} {
    lsort -unique [lmap {model rating} {npn13G2 BVCEO npn13G2 BVCBO npn13G2 BVEBO npn13G2V BVCEO npn13G2V BVCBO npn13G2V BVEBO} {
        qg::headroom::citation $model $rating
    }]
} {{SG13G2 process specification, section 3.1}}

test headroom-1.3 {the extracted spelling npn13g2 finds the same row} {
    qg::headroom::breakdown npn13g2 BVCBO
} 3.8

test headroom-1.4 {a model the table does not hold fails} {
    headroom_test::lacks [headroom_test::failure {qg::headroom::breakdown npn13G2L BVCBO}] npn13G2L "breakdown table"
} {}

# Margin arithmetic

headroom_test::progress "the margin arithmetic"

# Two reverse diodes at unequal reverse voltages: 3.8 - 1.0 = 2.8 V and 3.8 - 2.0 = 1.8 V
test headroom-2.1 {unequal margins in both device orders pick the same least} {
    set voltages {na 1.0 nb 2.0 vss 0.0}
    set first [headroom_test::device qa na vss vss]
    set second [headroom_test::device qb nb vss vss]
    list [headroom_test::least_of [list $first $second] $voltages] \
        [headroom_test::least_of [list $second $first] $voltages]
} {{qb B-C 1.8000} {qb B-C 1.8000}}

# qe: base 0, emitter 0.9, collector 1.4: B-C 3.8 - 1.4 = 2.4, E-B 1.0 - 0.9 = 0.1, C-E 1.4 - 0.5 = 0.9
# qf: base 0, emitter 0.2, collector 1.35: B-C 2.45, E-B 0.8, C-E 1.4 - 1.15 = 0.25
test headroom-2.2 {the least pair is found wherever it lies in the pair order, in either record order} {
    set voltages {b 0.0 e1 0.9 c1 1.4 e2 0.2 c2 1.35 vss 0.0}
    set qe [headroom_test::device qe c1 b e1]
    set qf [headroom_test::device qf c2 b e2]
    set records [qg::headroom::judge [list $qe $qf] $voltages]
    set reversed [lreverse $records]
    list [headroom_test::least_of [list $qe] $voltages] [headroom_test::least_of [list $qf] $voltages] \
        [dict get [qg::headroom::least $records] device] [dict get [qg::headroom::least $reversed] device] \
        [format %.4f [dict get [qg::headroom::least $reversed] margin_v]]
} {{qe E-B 0.1000} {qf C-E 0.2500} qe qe 0.1000}

# Base and emitter on vss, collector at 1.32 V: B-C 3.8 - 1.32 = 2.48 V governs; BVCEO would leave 0.08 V
test headroom-2.3 {a base tied to its emitter is not judged on BVCEO} {
    set records [qg::headroom::judge [list [headroom_test::device qr vdd vss vss]] {vdd 1.32 vss 0.0}]
    set ce [lindex [lmap record $records {expr {[dict get $record pair] eq "C-E" ? $record : [continue]}}] 0]
    list [dict get $ce judged] [dict get $ce reason] [headroom_test::least_of [list [headroom_test::device qr vdd vss vss]] {vdd 1.32 vss 0.0}]
} {0 {base tied to emitter} {qr B-C 2.4800}}

# Base on its own net, floating at 0.6 V: C-E 1.4 - 1.32 = 0.08 V, B-C 3.8 - 0.72 = 3.08 V
test headroom-2.4 {an open base is judged on BVCEO} {
    headroom_test::least_of [list [headroom_test::device qo vdd nfloat vss]] {vdd 1.32 nfloat 0.6 vss 0.0}
} {qo C-E 0.0800}

# Base on its own net through a resistor to vss, so at the emitter's 0 V: still judged, C-E 0.08 V
test headroom-2.5 {a resistor-biased base is judged on BVCEO, even at the emitter's voltage} {
    headroom_test::least_of [list [headroom_test::device qb vdd nb vss]] {vdd 1.32 nb 0.0 vss 0.0}
} {qb C-E 0.0800}

test headroom-2.6 {forward-biased pairs are not judged, and a cell with no reverse bias has no margin} {
    set devices [list [headroom_test::device qs n1 vdd vdd]]
    set voltages {n1 0.99 vdd 1.32 vss 0.0}
    set records [qg::headroom::judge $devices $voltages]
    list [lmap record $records {dict get $record judged}] \
        [headroom_test::lacks [headroom_test::failure {qg::headroom::least $records}] "no junction is reverse biased"]
} {{0 0 0 0} {}}

test headroom-2.7 {the collector-substrate voltage is logged, not judged} {
    set record [lindex [qg::headroom::judge [list [headroom_test::device qr vdd vss vss]] {vdd 1.32 vss 0.0}] end]
    list [dict get $record pair] [dict get $record judged] [format %.2f [dict get $record reverse_v]]
} {C-S 0 1.32}

test headroom-2.8 {a garbled voltage fails} {
    set devices [list [headroom_test::device qr vdd vss vss]]
    list [headroom_test::lacks [headroom_test::failure {qg::headroom::judge $devices {vdd 1.3.2 vss 0.0}}] vdd 1.3.2 "not a number"] \
        [headroom_test::lacks [headroom_test::failure {qg::headroom::judge $devices {vdd nan vss 0.0}}] vdd nan] \
        [headroom_test::lacks [headroom_test::failure {qg::headroom::judge $devices {vdd {} vss 0.0}}] vdd "not a number"]
} {{} {} {}}

test headroom-2.9 {a node with no voltage fails} {
    headroom_test::lacks [headroom_test::failure {
        qg::headroom::judge [list [headroom_test::device qr vdd vss vss]] {vss 0.0}
    }] "no voltage for net vdd" qr
} {}

test headroom-2.10 {an unknown model fails, even with every pair forward} {
    headroom_test::lacks [headroom_test::failure {
        qg::headroom::judge [list [headroom_test::device qp vss vss vss vss pnpMPA]] {vss 0.0}
    }] pnpMPA "breakdown table"
} {}

test headroom-2.11 {no device fails} {
    headroom_test::lacks [headroom_test::failure {qg::headroom::judge {} {vss 0.0}}] "no device"
} {}

# Least over temperature

headroom_test::progress "the least over temperature"

test headroom-3.1 {unequal margins at two temperatures in both orders pick the same least} {
    list [qg::headroom::least_over_temperature {25 0.28 125 0.41}] \
        [qg::headroom::least_over_temperature {125 0.41 25 0.28}] \
        [qg::headroom::least_over_temperature {25 0.5 125 0.3}] \
        [qg::headroom::least_over_temperature {125 0.3 25 0.5}]
} {{temp 25 margin_v 0.28} {temp 25 margin_v 0.28} {temp 125 margin_v 0.3} {temp 125 margin_v 0.3}}

test headroom-3.2 {a garbled margin, a repeated temperature or no margin fails} {
    list [headroom_test::lacks [headroom_test::failure {qg::headroom::least_over_temperature {25 0.3 125 x}}] "'x'"] \
        [headroom_test::lacks [headroom_test::failure {qg::headroom::least_over_temperature {25 0.3 25.0 0.4}}] "given twice"] \
        [headroom_test::lacks [headroom_test::failure {qg::headroom::least_over_temperature {}}] "pairs"]
} {{} {} {}}

# 3.5 V and 3.4 V margins at the two ends of a ground offset
test headroom-3.4 {unequal margins at two ground offsets in both orders pick the same least, equal ones the lower offset} {
    list [qg::headroom::least_over voff "ground offset" {-0.3 3.5 0.3 3.4}] \
        [qg::headroom::least_over voff "ground offset" {0.3 3.4 -0.3 3.5}] \
        [qg::headroom::least_over voff "ground offset" {-0.3 3.4 0.3 3.5}] \
        [qg::headroom::least_over voff "ground offset" {0.3 3.5 -0.3 3.4}] \
        [qg::headroom::least_over voff "ground offset" {0.3 3.5 -0.3 3.5}]
} {{voff 0.3 margin_v 3.4} {voff 0.3 margin_v 3.4} {voff -0.3 margin_v 3.4} {voff -0.3 margin_v 3.4} {voff -0.3 margin_v 3.5}}

test headroom-3.5 {a garbled or repeated ground offset fails, naming it} {
    list [headroom_test::lacks [headroom_test::failure {qg::headroom::least_over voff "ground offset" {0.3V 3.5}}] "ground offset '0.3V'"] \
        [headroom_test::lacks [headroom_test::failure {qg::headroom::least_over voff "ground offset" {0.3 3.5 0.30 3.4}}] "ground offset 0.30 is given twice"]
} {{} {}}

test headroom-3.3 {the analysis temperature of a log must be the run's} {
    set log [file join $headroom_test::scratch analysis.log]
    qg::write_file "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" $log
    list [headroom_test::lacks [headroom_test::failure {qg::headroom::analysis_temperature $log 25}] "125" "not at 25 C"] \
        [qg::headroom::analysis_temperature $log 125]
} {{} {}}

# Bench failures, before ngspice except the last

headroom_test::progress "the bench's failures"

namespace eval ::headroom_test {
    variable deck [file join $root benches string4_headroom.sp]
    variable header_typ_25 [header typ_25 25 typ]
    variable extracted [file join $root build extracted qg_string4.spice]
}

proc ::headroom_test::bench_failure {name deck header netlist {cell qg_string4}} {
    variable scratch
    set folder [file join $scratch $name]
    set message [failure {qg::headroom::bench $deck $header $netlist $cell $folder 25}]
    return [list $message [file exists [file join $folder headroom.txt]]]
}

test headroom-4.1 {a missing deck, header or netlist fails} {
    set none [file join $headroom_test::scratch none.spice]
    set netlist [headroom_test::case cold_end.spice]
    list [headroom_test::lacks [lindex [headroom_test::bench_failure deck_missing $none $headroom_test::header_typ_25 $netlist] 0] "deck" missing] \
        [headroom_test::lacks [lindex [headroom_test::bench_failure header_missing $headroom_test::deck $none $netlist] 0] "header" missing] \
        [headroom_test::lacks [lindex [headroom_test::bench_failure netlist_missing $headroom_test::deck $headroom_test::header_typ_25 $none] 0] "netlist" missing]
} {{} {} {}}

test headroom-4.2 {a device model not in the table fails} {
    lassign [headroom_test::bench_failure model_unknown $headroom_test::deck $headroom_test::header_typ_25 [headroom_test::case model_unknown.spice]] message table
    list [headroom_test::lacks $message npn13G2L "breakdown table" "line 4"] $table
} {{} 0}

test headroom-4.6 {the kit's resistor instances are left out of the judged copy, and a device beside them stays} {
    set copy [file join $headroom_test::scratch resistor_drawn.spice]
    qg::headroom::device_copy [headroom_test::case resistor_drawn.spice] qg_string4 $copy
    set text [qg::read_file $copy]
    list [regexp {left out: xr1 vdd n1 vss rhigh} $text] [regexp {left out: xr2 n1 vss vss rppd} $text] [regexp {\nx1 vdd} $text]
} {1 1 1}

test headroom-4.3 {an instance with three pins fails} {
    lassign [headroom_test::bench_failure pins_wrong $headroom_test::deck $headroom_test::header_typ_25 [headroom_test::case pins_wrong.spice]] message table
    list [headroom_test::lacks $message x2 "3 pins" "line 4"] $table
} {{} 0}

test headroom-4.4 {a cell with no device fails} {
    lassign [headroom_test::bench_failure device_none $headroom_test::deck $headroom_test::header_typ_25 [headroom_test::case device_none.spice]] message table
    list [headroom_test::lacks $message "no device"] $table
} {{} 0}

test headroom-4.5 {a deck whose op prints no node voltage fails and gives no margin (one ngspice run)} {
    headroom_test::progress "running a deck without its op"
    lassign [headroom_test::bench_failure op_missing [headroom_test::case op_missing.sp] $headroom_test::header_typ_25 \
        [headroom_test::case cold_end.spice] cold_end] message table
    list [headroom_test::lacks $message "quellgen spice" xdut.nb] $table
} {{} 0}

# Least margin at the cold end (design review B5)
# cold_end.spice: xb's emitter-base junction is reverse biased by xa's forward Vbe at about 6 uA
# through 100 kOhm, about 0.72 V at 25 C and 0.59 V at 125 C, so its margin against BVEBO (1.0 V)
# is about 0.28 V cold and 0.41 V hot.

namespace eval ::headroom_test {
    variable cold {}
    foreach temp {25 125} {
        progress "running the cold-end case at $temp C"
        set header [header cold_end_$temp $temp typ]
        set folder [file join $scratch cold_end_$temp]
        dict set cold $temp [dict create folder $folder outcome [outcome {
            qg::headroom::bench [case cold_end.sp] $header [case cold_end.spice] cold_end $folder $temp
        }]]
    }
}

proc ::headroom_test::cold_margin {temp} {
    variable cold
    lassign [dict get $cold $temp outcome] status result
    if {$status ne "ok"} {
        error "headroom: the cold-end run at $temp C failed: $result"
    }
    return [dict get $result margin_v]
}

test headroom-5.1 {the cold-end case's least margin is xb's E-B at both temperatures} {
    lmap temp {25 125} {
        headroom_test::cold_margin $temp
        regexp {, (\S+ \S+) against (\S+)} [headroom_test::least_line [dict get $headroom_test::cold $temp folder]] -> pair rating
        concat $pair $rating
    }
} {{xb E-B BVEBO} {xb E-B BVEBO}}

test headroom-5.2 {the margins lie where the hand calculation puts them, 0.28 V and 0.41 V within 60 mV} {
    lmap temp {25 125} expected {0.28 0.41} {
        expr {abs([headroom_test::cold_margin $temp] - $expected) < 0.06}
    }
} {1 1}

test headroom-5.3 {the least over both temperatures is at 25 C, in either order} {
    set margins [list 25 [headroom_test::cold_margin 25] 125 [headroom_test::cold_margin 125]]
    set reversed [list 125 [headroom_test::cold_margin 125] 25 [headroom_test::cold_margin 25]]
    list [dict get [qg::headroom::least_over_temperature $margins] temp] \
        [dict get [qg::headroom::least_over_temperature $reversed] temp] \
        [expr {[headroom_test::cold_margin 125] - [headroom_test::cold_margin 25] > 0.05}]
} {25 25 1}

# The extracted qg_string4 at 1.32 V and 25 C, leaky_125's models
# Hand calculation: the string's four stages are B-C diodes in series, each forward biased by
# 1.32 / 4 = 0.33 V (n1 0.99 V, n2 0.66 V, n3 0.33 V); their E-B junctions are shorted and their
# C-E pairs have the base on the emitter, so none is reverse biased. The reverse diodes, npn13G2V
# (collector on vdd, base and emitter on vss), hold V(c)-V(b) = 1.32 V against BVCBO = 7.0 V:
# margin 7.0 - 1.32 = 5.68 V. The extracted netlist has no wire resistance and the deck drives vdd
# straight from its source, so the nA leakage drops nothing: 5.68 V within 10 mV. A halved or
# doubled rail gives 6.34 or 4.36 V, an npn13G2's BVCBO 2.48 V, and a swapped sense judges the
# string's 0.33 V: 6.67 V.

namespace eval ::headroom_test {
    if {![file isfile $extracted] || [file mtime $extracted] < [file mtime [file join $root build gds qg_string4.gds]]} {
        progress "the extracted qg_string4 is missing or older than its layout, extracting (a few seconds)"
        if {[catch {exec sh -c {cd "$1" && signoff extract signoff/quellgen.toml qg_string4} sh $root} message]} {
            progress "signoff extract failed: $message"
        }
    }
    progress "running the extracted qg_string4 at 1.32 V and 25 C"
    variable real_folder [file join $scratch string4_25]
    variable real [outcome {
        qg::headroom::bench $deck [header leaky_125_at_25 25 leaky] $extracted qg_string4 $real_folder 25
    }]
}

test headroom-6.1 {the extracted qg_string4's margin is the reverse diodes' B-C, 5.68 V within 10 mV} {
    lassign $headroom_test::real status result
    if {$status ne "ok"} {
        error "headroom: the extracted qg_string4 run failed: $result"
    }
    set margin [dict get $result margin_v]
    list [expr {abs($margin - 5.68) < 0.01}] \
        [regexp {, X\d+ B-C against BVCBO \(1\.3\d* V reverse, 7\.000 V} [headroom_test::least_line $headroom_test::real_folder]]
} {1 1}

test headroom-6.2 {the string divides the rail in four, 0.99, 0.66 and 0.33 V within 30 mV} {
    lmap net {n1 n2 n3} expected {0.99 0.66 0.33} {
        expr {abs([headroom_test::net_voltage $headroom_test::real_folder $net] - $expected) < 0.03}
    }
} {1 1 1}

# qg_vsslink at its ground offsets
# Hand calculation: at voff = +0.3 V the QF base-collector junctions (collector on iovss, base and
# emitter on vss) are reverse biased by 0.3 V, and at voff = -0.3 V those of QR (collector on vss,
# base and emitter on iovss). Base and emitter are one net, so E-B sees 0 V and C-E is not judged
# on BVCEO. The margin is BVCBO - 0.3 V = 3.8 - 0.3 = 3.5 V at both ends. The deck drives iovss
# straight from its source, so the leakage drops nothing: 3.5 V within 1 mV. The comparison catches
# a doubled, halved or negated margin, a doubled offset (3.2 V), the reverse voltage added rather
# than taken off (4.1 V), and a tied base judged on BVCEO (1.1 V) or E-B on BVEBO (0.7 V).

headroom_test::progress "qg_vsslink at its ground offsets"

namespace eval ::headroom_test {
    variable limits [file join $root signoff quellgen.limits.toml]
    variable link_deck [file join $root benches vsslink_headroom.sp]
    variable link_extracted [file join $root build extracted qg_vsslink.spice]
}

# Ground offsets of the rows of a limits file that read figure, from their at = {voff = [...]};
# every such row must give the same offsets
proc ::headroom_test::locked_offsets {path figure} {
    return [qg::corners::offsets $path $figure]
}

# The command bench's headroom run of a cell, as signoff makes it; returns {status output}
proc ::headroom_test::command_bench {name cell header netlist temp} {
    variable root
    variable scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set status [catch {
        exec sh -c {cd "$1" && shift && exec "$@"} sh $root env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header \
            SIGNOFF_NETLIST=$netlist SIGNOFF_RES=bcs SIGNOFF_TEMP=$temp \
            [info nameofexecutable] [file join $root benches bench.tcl] headroom $cell 2>@1
    } output]
    return [list $status $output [file join $folder headroom]]
}

test headroom-7.1 {the ground offsets of the vsslink_leak rows read from the locked file, and bad rows fail} {
    list [headroom_test::locked_offsets $headroom_test::limits vsslink_dc.leak_na] \
        [headroom_test::lacks [headroom_test::failure {headroom_test::locked_offsets [headroom_test::case limits_no_voff.toml] vsslink_dc.leak_na}] \
            "gives no at"] \
        [headroom_test::lacks [headroom_test::failure {headroom_test::locked_offsets [headroom_test::case limits_voff_garbled.toml] vsslink_dc.leak_na}] \
            "'0.3V'"] \
        [headroom_test::lacks [headroom_test::failure {headroom_test::locked_offsets [headroom_test::case limits_voff_differ.toml] vsslink_dc.leak_na}] \
            "different offsets" "-0.5 0.5"] \
        [headroom_test::lacks [headroom_test::failure {headroom_test::locked_offsets $headroom_test::limits nokit_dc.leak_na}] \
            "no row" nokit_dc.leak_na] \
        [headroom_test::lacks [headroom_test::failure {headroom_test::locked_offsets [headroom_test::case absent.toml] vsslink_dc.leak_na}] \
            absent.toml missing]
} {{-0.3 0.3} {} {} {} {} {}}

test headroom-7.2 {a garbled or repeated offset fails before any run} {
    set netlist [headroom_test::case cold_end.spice]
    set garbled [file join $headroom_test::scratch offset_garbled]
    set repeated [file join $headroom_test::scratch offset_repeated]
    list [headroom_test::lacks [headroom_test::failure {qg::headroom::bench $headroom_test::deck $headroom_test::header_typ_25 \
            $netlist cold_end $garbled 25 {-0.3 high}}] "ground offset 'high'"] \
        [headroom_test::lacks [headroom_test::failure {qg::headroom::bench $headroom_test::deck $headroom_test::header_typ_25 \
            $netlist cold_end $repeated 25 {0.3 0.30}}] "given twice"] \
        [file exists $garbled] [file exists $repeated]
} {{} {} 0 0}

namespace eval ::headroom_test {
    if {![file isfile $link_extracted] || [file mtime $link_extracted] < [file mtime [file join $root build gds qg_vsslink.gds]]} {
        progress "the extracted qg_vsslink is missing or older than its layout, extracting (a few seconds)"
        if {[catch {exec sh -c {cd "$1" && signoff extract signoff/quellgen.toml qg_vsslink} sh $root} message]} {
            progress "signoff extract failed: $message"
        }
    }
    progress "running the link's deck without an offset"
    variable link_plain [outcome {
        qg::headroom::bench $link_deck [header link_plain 25 leaky] $link_extracted qg_vsslink \
            [file join $scratch link_plain] 25
    }]
    variable link_runs {}
    foreach temp {25 125} {
        progress "running the extracted qg_vsslink's headroom bench at 1.32 V and $temp C"
        dict set link_runs $temp [command_bench link_$temp qg_vsslink [header link_$temp $temp leaky] $link_extracted $temp]
    }
}

# QF or QR, from the collector of a device of the extracted link
proc ::headroom_test::link_way {device} {
    variable link_extracted
    set handle [open $link_extracted]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$device (\\S+) \\S+ \\S+ vss npn13g2" $text -> collector]} {
        error "headroom: $link_extracted has no device $device"
    }
    return [dict get {iovss QF vss QR} $collector]
}

proc ::headroom_test::link_margin {temp} {
    variable link_runs
    lassign [dict get $link_runs $temp] status output
    if {$status} {
        error "headroom: the link's headroom bench at $temp C failed: $output"
    }
    if {![regexp -line {^margin_v = (\S+)$} $output -> margin]} {
        error "headroom: the link's headroom bench at $temp C printed no margin_v: $output"
    }
    return $margin
}

test headroom-7.3 {the link's deck without an offset has no reverse-biased junction, so no margin} {
    lassign $headroom_test::link_plain status result
    list $status [headroom_test::lacks $result "no junction is reverse biased"]
} {error {}}

test headroom-7.4 {the link's margin is 3.8 - 0.3 = 3.5 V within 1 mV at 25 and 125 C, a B-C junction against BVCBO} {
    lmap temp {25 125} {
        set margin [headroom_test::link_margin $temp]
        headroom_test::progress "qg_vsslink at $temp C: margin_v = $margin V"
        list [expr {abs($margin - 3.5) < 0.001}] \
            [regexp {, X\d+ B-C against BVCBO \(0\.3} [headroom_test::least_line [lindex [dict get $headroom_test::link_runs $temp] 2]]]
    }
} {{1 1} {1 1}}

test headroom-7.5 {the link's bench runs at the locked offsets, and each end's least is the other way's B-C} {
    set folder [lindex [dict get $headroom_test::link_runs 25] 2]
    set handle [open [file join $folder headroom.txt]]
    set text [read $handle]
    close $handle
    regexp -line {over the ground offsets voff = (.*) V$} $text -> offsets
    set offsets [lmap offset [split $offsets ,] {string trim $offset}]
    set locked [headroom_test::locked_offsets $headroom_test::limits vsslink_dc.leak_na]
    list [expr {[llength $offsets] == [llength $locked]
            && [llength [lmap offset $offsets other $locked {expr {$offset == $other ? 1 : [continue]}}]] == [llength $locked]}] \
        [lmap offset $locked {
            regexp -line "^voff = [string map {. \\.} $offset] V: \\S+ V, (X\\d+) B-C" $text -> device
            headroom_test::link_way $device
        }]
} {1 {QR QF}}

test headroom-7.6 {the comparison refuses a doubled, halved, negated, doubled-offset, added, BVCEO or BVEBO margin} {
    set margin [headroom_test::link_margin 25]
    lmap value [list [expr {2 * $margin}] [expr {$margin / 2}] [expr {-$margin}] 3.2 4.1 1.1 0.7 3.5015 3.5005] {
        expr {abs($value - 3.5) < 0.001}
    }
} {0 0 0 0 0 0 0 0 1}

if {[llength $headroom_test::pdk]} {
    set ::env(PDK) [lindex $headroom_test::pdk 0]
} else {
    unset -nocomplain ::env(PDK)
}
cleanupTests
