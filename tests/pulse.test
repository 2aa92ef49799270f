# Pulse margin tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::pulse_test {
    # qg::spice::run sets PDK for the kit's init file; put it back when the suite ends
    variable pdk [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases pulse]
    variable scratch [file join [temporaryDirectory] pulse]
}
file delete -force $pulse_test::scratch
file mkdir $pulse_test::scratch

foreach pulse_file {files netlist spice headroom} {
    source [file join $pulse_test::root src $pulse_file.tcl]
}

proc ::pulse_test::progress {message} {
    puts "pulse: $message"
    flush stdout
}

# A script that returns is reported without its result, which could hold the words a test looks for.
proc ::pulse_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::pulse_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::pulse_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::pulse_test::number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "pulse: '$value' is not a number"
    }
    return $value
}

# Whether value lies within a fraction tolerance of expected
proc ::pulse_test::near {value expected tolerance} {
    number $value
    number $expected
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# A device as qg::netlist::read gives it
proc ::pulse_test::device {name collector base emitter {substrate vss} {model npn13G2}} {
    return [dict create name $name collector $collector base $base emitter $emitter \
        substrate $substrate model $model parameters {nx 10}]
}

# Deck nodes of the devices' nets: vss is ground, every other net its own node
proc ::pulse_test::nodes {devices} {
    set nodes {}
    foreach device $devices {
        foreach terminal {collector base emitter substrate} {
            set net [dict get $device $terminal]
            dict set nodes $net [expr {$net eq "vss" ? "0" : $net}]
        }
    }
    return $nodes
}

# Every record of the devices over a case's waveforms
proc ::pulse_test::records {devices name} {
    set nodes [nodes $devices]
    set written [lsort -unique [lmap node [dict values $nodes] {expr {$node eq "0" ? [continue] : $node}}]]
    set waveforms [qg::headroom::waveforms [case $name] $written]
    return [qg::headroom::pulse_judge $devices $nodes $waveforms]
}

# Least margin of the devices over a case's waveforms: {DEVICE PAIR MARGIN TIME_NS}
proc ::pulse_test::least_of {devices name} {
    set least [qg::headroom::pulse_least [records $devices $name]]
    return [list [dict get $least device] [dict get $least pair] [format %.4f [dict get $least margin_v]] \
        [format %.3f [expr {[dict get $least time_s] * 1e9}]]]
}

proc ::pulse_test::record {records device pair} {
    foreach record $records {
        if {[dict get $record device] eq $device && [dict get $record pair] eq $pair} {
            return $record
        }
    }
    error "pulse: no record of $device $pair"
}

# Reading the waveforms

pulse_test::progress "reading the waveform files"

test pulse-1.1 {columns are found by name, in either order} {
    set first [qg::headroom::waveforms [pulse_test::case unequal.data] {na nb}]
    set second [qg::headroom::waveforms [pulse_test::case unequal_swapped.data] {na nb}]
    list [expr {$first eq $second}] [dict get $first time] [dict get $first nodes na] [dict get $first nodes nb]
} {1 {0.00000000e+00 1.00000000e-09 2.00000000e-09} {0.00000000e+00 2.00000000e+00 1.50000000e+00} {0.00000000e+00 1.00000000e+00 5.00000000e-01}}

test pulse-1.2 {a missing file fails, naming it} {
    pulse_test::lacks [pulse_test::failure {qg::headroom::waveforms [pulse_test::case absent.data] {na}}] absent.data missing
} {}

test pulse-1.3 {a garbled number or nan fails, naming the value, its column and its line} {
    list [pulse_test::lacks [pulse_test::failure {qg::headroom::waveforms [pulse_test::case garbled.data] {na nb}}] \
            garbled.data "line 3" v(na) '2.0.0000000e+00' "not a number"] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::waveforms [pulse_test::case nan.data] {na nb}}] \
            nan.data "line 3" v(na) 'nan' "not a number"]
} {{} {}}

test pulse-1.4 {a missing column fails, naming it} {
    pulse_test::lacks [pulse_test::failure {qg::headroom::waveforms [pulse_test::case column_missing.data] {na nb}}] \
        column_missing.data "no column v(nb)"
} {}

test pulse-1.5 {a single time point fails} {
    pulse_test::lacks [pulse_test::failure {qg::headroom::waveforms [pulse_test::case single.data] {na nb}}] \
        single.data "fewer than two time points (1)"
} {}

test pulse-1.6 {a short row, time going back or a file without its header fails} {
    list [pulse_test::lacks [pulse_test::failure {qg::headroom::waveforms [pulse_test::case short_row.data] {na nb}}] \
            short_row.data "line 3 has 2 values" "3 columns"] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::waveforms [pulse_test::case time_back.data] {na nb}}] \
            time_back.data "line 4" "time goes back"] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::waveforms [pulse_test::case headerless.data] {na nb}}] \
            headerless.data "first column is time"]
} {{} {} {}}

# Judging the largest reverse voltage

pulse_test::progress "judging the largest reverse voltages"

# qp's collector reaches 3.801 V and qi's 3.799 V, base and emitter on vss: 3.8 - 3.801 = -0.001 V
# and 3.8 - 3.799 = +0.001 V against BVCBO
test pulse-2.1 {a pair just past its breakdown gives -0.001 V, one just inside +0.001 V, and the negative margin is the least} {
    set devices [list [pulse_test::device qi ni vss vss] [pulse_test::device qp np vss vss]]
    set records [pulse_test::records $devices edges.data]
    list [lmap device {qp qi} {format %.4f [dict get [pulse_test::record $records $device B-C] margin_v]}] \
        [pulse_test::least_of $devices edges.data]
} {{-0.0010 0.0010} {qp B-C -0.0010 1.000}}

# The same waveform on an npn13G2V: 7.0 - 3.801 = 3.199 V
test pulse-2.2 {the breakdown comes from the table by the device's model} {
    lindex [pulse_test::least_of [list [pulse_test::device qv np vss vss vss npn13G2V]] edges.data] 2
} 3.1990

# na reaches 2.0 V and nb 1.0 V: margins 3.8 - 2.0 = 1.8 V and 3.8 - 1.0 = 2.8 V
test pulse-2.3 {unequal margins of two devices pick the same least in both device orders and both column orders} {
    set first [pulse_test::device qa na vss vss]
    set second [pulse_test::device qb nb vss vss]
    list [pulse_test::least_of [list $first $second] unequal.data] \
        [pulse_test::least_of [list $second $first] unequal.data] \
        [pulse_test::least_of [list $first $second] unequal_swapped.data] \
        [pulse_test::least_of [list $second $first] unequal_swapped.data]
} {{qa B-C 1.8000 1.000} {qa B-C 1.8000 1.000} {qa B-C 1.8000 1.000} {qa B-C 1.8000 1.000}}

# nc reaches 2.5 V once, at 1 ns or at 3 ns, and -3.0 V at 2 ns: 3.8 - 2.5 = 1.3 V. A swapped sense
# or a magnitude would take the -3.0 V and give 0.8 V.
test pulse-2.4 {the largest reverse voltage is found early or late, and a larger forward swing is not taken} {
    set devices [list [pulse_test::device qc nc vss vss]]
    list [pulse_test::least_of $devices peak_early.data] [pulse_test::least_of $devices peak_late.data]
} {{qc B-C 1.3000 1.000} {qc B-C 1.3000 3.000}}

# qf: collector on vss, base and emitter on nf, which rises to 0.8 V, so B-C is forward throughout;
# qr: collector on nr, up to 1.2 V, base and emitter on vss: 3.8 - 1.2 = 2.6 V
test pulse-2.5 {a pair never reverse biased is not judged, and a cell with none reverse biased has no margin} {
    set qf [pulse_test::device qf vss nf nf]
    set qr [pulse_test::device qr nr vss vss]
    set records [pulse_test::records [list $qf $qr] forward.data]
    set bc [pulse_test::record $records qf B-C]
    list [dict get $bc judged] [dict get $bc reason] [pulse_test::least_of [list $qf $qr] forward.data] \
        [pulse_test::lacks [pulse_test::failure {pulse_test::least_of [list $qf] forward.data}] "no junction is reverse biased"]
} {0 {not reverse biased} {qr B-C 2.6000 1.000} {}}

# qt: base and emitter on vss, collector up to 1.32 V: C-E not judged, B-C 3.8 - 1.32 = 2.48 V.
# qo: the same with its base on its own net nb, held at 0 V: C-E judged, 1.4 - 1.32 = 0.08 V.
test pulse-2.6 {a base tied to its emitter leaves C-E unjudged, an open base does not} {
    set qt [pulse_test::device qt nc vss vss]
    set qo [pulse_test::device qo nc nb vss]
    set ce [pulse_test::record [pulse_test::records [list $qt] tied.data] qt C-E]
    list [dict get $ce judged] [dict get $ce reason] [pulse_test::least_of [list $qt] tied.data] \
        [pulse_test::least_of [list $qo] tied.data]
} {0 {base tied to emitter} {qt B-C 2.4800 1.000} {qo C-E 0.0800 1.000}}

test pulse-2.7 {the collector-substrate voltage is logged with its time, not judged} {
    set record [pulse_test::record [pulse_test::records [list [pulse_test::device qt nc vss vss]] tied.data] qt C-S]
    list [dict get $record judged] [format %.2f [dict get $record reverse_v]] [format %.1f [expr {[dict get $record time_s] * 1e9}]]
} {0 1.32 1.0}

test pulse-2.8 {a node without a waveform or a net without a deck node fails, naming it} {
    set device [pulse_test::device qa na vss vss]
    set waveforms [qg::headroom::waveforms [pulse_test::case column_missing.data] {na}]
    list [pulse_test::lacks [pulse_test::failure {
            qg::headroom::pulse_judge [list [pulse_test::device qb nb vss vss]] {nb nb vss 0} $waveforms
        }] "no waveform of node nb" qb] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::pulse_judge [list $device] {na na} $waveforms}] \
            "no deck node for net vss" qa] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::pulse_judge {} {} $waveforms}] "no device"]
} {{} {} {}}

test pulse-2.9 {an unknown model fails} {
    set waveforms [qg::headroom::waveforms [pulse_test::case column_missing.data] {na}]
    pulse_test::lacks [pulse_test::failure {
        qg::headroom::pulse_judge [list [pulse_test::device qp na vss vss vss pnpMPA]] {na na vss 0} $waveforms
    }] pnpMPA "breakdown table"
} {}

test pulse-2.10 {the least line gives the time in ns} {
    set least [qg::headroom::pulse_least [pulse_test::records [list [pulse_test::device qc nc vss vss]] peak_late.data]]
    qg::headroom::pulse_line $least
} {1.300000 V, qc B-C against BVCBO (2.500000 V reverse, 3.800 V breakdown), at 3.000 ns}

# The run's failures before ngspice

pulse_test::progress "the run's failures before ngspice"

# the hottest device: node na reaches 2.0 at 1 ns, nb 1.0 (tests/cases/pulse/unequal.data)
test pulse-2.20 {the hottest thermal node is the greatest rise, in either order of the nodes} {
    set waveforms [qg::headroom::waveforms [pulse_test::case unequal.data] {na nb}]
    lmap order {{na nb} {nb na}} {
        set hottest [qg::headroom::hottest $waveforms $order]
        list [dict get $hottest node] [expr {[dict get $hottest rise_k]}] [expr {[dict get $hottest time_s] * 1e9}]
    }
} {{na 2.0 1.0} {na 2.0 1.0}}

test pulse-2.21 {no thermal node fails} {
    set waveforms [qg::headroom::waveforms [pulse_test::case unequal.data] {na nb}]
    pulse_test::lacks [pulse_test::failure {qg::headroom::hottest $waveforms {}}] "no thermal node"
} {}

# the deck's wire element: the rail's node and the cell's port behind it
test pulse-2.22 {the deck's one rwire line gives the rail's node and the port's, and none or two fail} {
    set one [file join $pulse_test::scratch one_wire.sp]
    set none [file join $pulse_test::scratch no_wire.sp]
    set two [file join $pulse_test::scratch two_wires.sp]
    qg::write_file "wire deck\nrwire pad vdd {wire}\nxdut vdd 0 0 0 qg_string4\n.end\n" $one
    qg::write_file "wire deck\nxdut vdd 0 0 0 qg_string4\n.end\n" $none
    qg::write_file "wire deck\nrwire pad vdd 1\nrwire pad vss 1\n.end\n" $two
    list [qg::headroom::wire_ends $one] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::wire_ends $none}] "exactly one rwire" "not 0"] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::wire_ends $two}] "exactly one rwire" "not 2"]
} {{pad vdd} {} {}}

test pulse-3.1 {a missing deck, header or netlist fails and leaves no table} {
    set none [file join $pulse_test::scratch none.spice]
    set deck [file join $pulse_test::root benches string4_tlp.sp]
    set header [file join $pulse_test::scratch header.spice]
    qg::write_file "* no models\n" $header
    set folder [file join $pulse_test::scratch missing]
    list [pulse_test::lacks [pulse_test::failure {qg::headroom::pulse $none $header $header qg_string4 $folder {} {vpeak_v}}] \
            "deck" none.spice missing] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::pulse $deck $none $header qg_string4 $folder {} {vpeak_v}}] \
            "header" none.spice missing] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::pulse $deck $header $none qg_string4 $folder {} {vpeak_v}}] \
            "netlist" none.spice missing] \
        [file exists [file join $folder pulse.txt]]
} {{} {} {} 0}

test pulse-3.2 {a log with no analysis temperature, or two, fails} {
    set log [file join $pulse_test::scratch two.log]
    qg::write_file "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" $log
    set none [file join $pulse_test::scratch none.log]
    qg::write_file "No. of Data Rows : 1333\n" $none
    list [pulse_test::lacks [pulse_test::failure {qg::headroom::log_temperature $log}] "25, 125"] \
        [pulse_test::lacks [pulse_test::failure {qg::headroom::log_temperature $none}] "no analysis temperature"]
} {{} {}}

# The built qg_string4 at typ_25, dir = 1
# Hand calculation: with vdd positive the reverse diodes' base-collector junction (collector on vdd,
# base and emitter on vss) carries no current and sits on the rails, whose voltage is the pad's, so
# at the peak it stands at vpeak_v and its margin is BVCBO of the diodes' model less vpeak_v. The
# string's own nodes sit lower by the wire's drop, (ipulse - vpeak_v / rnorton) * wire_forward, which
# a margin taken at the cell's vdd node would wrongly subtract. vpeak_v, ipulse, rnorton and the
# wiring library's section come from the run's own deck and log, the diodes' model from its netlist.

namespace eval ::pulse_test {
    variable run_folder [file join $root build signoff quellgen.sim.string4_tlp spec string4_tlp typ_25_dir_1.0]
    variable real {}
    set inputs [list [file join $root build gds qg_string4.gds] [file join $root build schematic qg_string4.spice]]
    set absent [lmap path $inputs {expr {[file isfile $path] ? [continue] : $path}}]
    if {[llength $absent]} {
        set real [list error "pulse: [join $absent {, }] missing, run `make cell` first"]
    } else {
        progress "running signoff sim string4_tlp at typ_25, dir=1 (a few seconds)"
        # A missed row makes signoff sim exit 1, so the bench's line of figures, not the status, tells
        # whether the bench ran.
        catch {
            exec sh -c {cd "$1" && exec signoff sim signoff/quellgen.toml string4_tlp --corner typ_25 --at dir=1} sh $root 2>@1
        } output
        set real [list ok $output]
    }
}

# The bench's summary line of the sim: {vpeak_v V pulse_margin_v M}
proc ::pulse_test::summary {} {
    variable real
    lassign $real status output
    if {$status ne "ok"} {
        error $output
    }
    if {![regexp -line {^string4_tlp typ_25 dir=1\.0: (.*)$} $output -> figures]} {
        error "pulse: signoff sim printed no figures of string4_tlp at typ_25 dir=1: $output"
    }
    set result {}
    foreach item [split $figures ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
            error "pulse: cannot read '$item' in signoff sim's line '$figures'"
        }
        dict set result $name [number $value]
    }
    return $result
}

proc ::pulse_test::run_file {name} {
    variable run_folder
    set path [file join $run_folder $name]
    if {![file readable $path]} {
        error "pulse: the run left no $path"
    }
    return [qg::read_file $path]
}

# A figure or a value of the run: printed in its log, or a parameter or element of its deck
proc ::pulse_test::run_value {file pattern what} {
    if {![regexp -line $pattern [run_file $file] -> value]} {
        error "pulse: the run's $file gives no $what"
    }
    return $value
}

# Parameters of the run's hand calculation
proc ::pulse_test::hand {} {
    variable root
    set vpeak [number [run_value tlp/run.log {^vpeak_v = (\S+)$} vpeak_v]]
    set ipulse [number [run_value tlp/run.sp {^\.param ipulse=(\S+)$} ipulse]]
    set norton [run_value tlp/run.sp {^rnorton pad 0 (\S+)$} rnorton]
    if {![regexp {^([0-9.]+)k$} $norton -> kilohm]} {
        error "pulse: cannot read the Norton resistance '$norton'"
    }
    set norton [expr {[number $kilohm] * 1e3}]

    # the wiring library and section that the run included
    set deck [run_file tlp/run.sp]
    if {![regexp -line {^\.lib (\S+/wiring/qg_string4\.lib) (\S+)$} $deck -> library section]} {
        error "pulse: the run's deck includes no wiring library"
    }
    set text [qg::read_file $library]
    if {![regexp -line "^\\.lib $section\$\\n((?:.*\\n)*?)^\\.endl $section\$" $text -> body]
            || ![regexp -line {^\.param wire_forward = (\S+)$} $body -> wire]} {
        error "pulse: the $section section of $library gives no wire_forward"
    }

    # the reverse diodes of the extracted cell
    set diodes [regexp -all -inline -line -nocase {^(X\S+) vdd vss \S+ \S+ (\S+)} [run_file cells.spice]]
    if {![llength $diodes]} {
        error "pulse: the run's netlist has no device with its collector on vdd and its base on vss"
    }
    set names [lmap {- name model} $diodes {set name}]
    set models [lsort -unique [lmap {- name model} $diodes {string tolower $model}]]
    if {[llength $models] != 1} {
        error "pulse: the reverse diodes are of several models ($models)"
    }
    set breakdown [qg::headroom::breakdown [lindex $models 0] BVCBO]
    set drop [expr {($ipulse - $vpeak / $norton) * [number $wire]}]
    return [dict create vpeak $vpeak ipulse $ipulse wire $wire drop $drop reverse $vpeak breakdown $breakdown \
        margin [expr {$breakdown - $vpeak}] diodes $names model [lindex $models 0]]
}

test pulse-4.1 {the tlp bench prints vpeak_v and pulse_margin_v, and the least is a reverse diode's B-C} {
    set figures [pulse_test::summary]
    set hand [pulse_test::hand]
    regexp -line {^least margin: (\S+) V, (\S+) (\S+) against (\S+) \((\S+) V reverse} [pulse_test::run_file tlp/pulse.txt] -> margin device pair rating reverse
    pulse_test::progress "typ_25 dir=1: vpeak_v = [dict get $figures vpeak_v] V, pulse_margin_v = [dict get $figures pulse_margin_v] V,\
        $device $pair ([dict get $hand model])"
    list [lsort [dict keys $figures]] [expr {$device in [dict get $hand diodes]}] $pair $rating \
        [pulse_test::near [dict get $figures pulse_margin_v] $margin 1e-4]
} {{pulse_margin_v rise_k vpeak_v} 1 B-C BVCBO 1}

test pulse-4.2 {the margin and the reverse voltage agree with the hand calculation within 2%} {
    set figures [pulse_test::summary]
    set hand [pulse_test::hand]
    regexp -line {^least margin: \S+ V, \S+ \S+ against \S+ \((\S+) V reverse} [pulse_test::run_file tlp/pulse.txt] -> reverse
    pulse_test::progress [format "hand calculation: the rails at %.4f V reverse, margin %.4f V;\
        simulated %s V reverse, margin %s V" [dict get $hand reverse] [dict get $hand margin] $reverse [dict get $figures pulse_margin_v]]
    list [pulse_test::near [dict get $figures pulse_margin_v] [dict get $hand margin] 0.02] \
        [pulse_test::near $reverse [dict get $hand reverse] 0.02]
} {1 1}

# A doubled, halved or negated margin, the pad's voltage taken with the wire's drop taken off or
# added, and the other model's BVCBO or the open-base BVCEO must all be refused.
test pulse-4.3 {the comparison refuses a doubled, halved, negated, dropped, added or wrongly rated margin} {
    set margin [dict get [pulse_test::summary] pulse_margin_v]
    set hand [pulse_test::hand]
    set drop [dict get $hand drop]
    set other [expr {[dict get $hand model] eq "npn13g2" ? "npn13g2v" : "npn13g2"}]
    lmap value [list [expr {2 * $margin}] [expr {$margin / 2}] [expr {-$margin}] \
            [expr {[dict get $hand breakdown] - [dict get $hand vpeak] + $drop}] \
            [expr {[dict get $hand breakdown] - [dict get $hand vpeak] - $drop}] \
            [expr {[qg::headroom::breakdown $other BVCBO] - [dict get $hand reverse]}] \
            [expr {[qg::headroom::breakdown [dict get $hand model] BVCEO] - [dict get $hand reverse]}] \
            $margin] {
        pulse_test::near $value [dict get $hand margin] 0.02
    }
} {0 0 0 0 0 0 0 1}

# rise_k of the same run against a hand calculation. The thermal node of each npn13G2 of the kit's
# model settles at P * rth, rth = 3260 K/W * (4 / Nx)^0.9 = 1428.3 K/W at Nx = 10, within
# exp(-100 ns / 5.5 ns) by the pulse's end, where the hottest device lies. The string carries the pulse
# less the Norton current, ipulse - v(pad) / rnorton, 15 devices a stage share it, and a device of
# stage k stands at the difference of its base's and collector's nodes (stage 1's base at v(pad) less
# the wire's drop).
proc ::pulse_test::rise_hand {} {
    set hand [hand]
    set text [run_file tlp/pulse.txt]
    if {![regexp -line {^hottest device: (\S+) K above ambient on xdut\.(x\d+)\.t at (\S+) s$} $text -> rise device time]} {
        error "pulse: the run's pulse.txt names no hottest device"
    }
    if {![regexp -line -nocase "^$device (\\S+) (\\S+) \\S+ \\S+ npn13g2 nx=10\$" [run_file tlp/devices.spice] -> collector base]} {
        error "pulse: the hottest device $device is no npn13G2 of Nx = 10 of the string"
    }
    set waveforms [qg::headroom::waveforms [file join $pulse_test::run_folder tlp pulse.data] [list pad xdut.n1 xdut.n2 xdut.n3]]
    set times [dict get $waveforms time]
    set index 0
    for {set point 0} {$point < [llength $times]} {incr point} {
        if {abs([lindex $times $point] - $time) < abs([lindex $times $index] - $time)} {
            set index $point
        }
    }
    set at {}
    foreach node {pad xdut.n1 xdut.n2 xdut.n3} {
        dict set at $node [lindex [dict get $waveforms nodes $node] $index]
    }
    dict set at xdut.vss 0.0
    set current [expr {[dict get $hand ipulse] - [dict get $at pad] / 1e3}]
    dict set at xdut.vdd [expr {[dict get $at pad] - $current * [number [dict get $hand wire]]}]
    set voltage [expr {[dict get $at xdut.[string tolower $base]] - [dict get $at xdut.[string tolower $collector]]}]
    set expected [expr {$current / 15.0 * $voltage * 3260.0 * (4.0 / 10) ** 0.9}]
    return [list [number $rise] $expected]
}

test pulse-4.4 {rise_k agrees with the hottest device's power times its thermal resistance within 3%, and refuses a doubled or halved figure} {
    lassign [pulse_test::rise_hand] rise expected
    pulse_test::progress [format "hottest device %.1f K, hand calculation %.1f K" $rise $expected]
    lmap value [list $rise [expr {2 * $rise}] [expr {$rise / 2}]] {pulse_test::near $value $expected 0.03}
} {1 0 0}

if {[llength $pulse_test::pdk]} {
    set ::env(PDK) [lindex $pulse_test::pdk 0]
} else {
    unset -nocomplain ::env(PDK)
}
cleanupTests
