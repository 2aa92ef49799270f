# Planted fault tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::faults_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases faults]
    variable patch [file join $root tests faults nx_changed.patch]
    variable config [file join $root signoff quellgen.toml]

    # signoff's lvs passes merged sizes that agree within 1%
    variable limit 0.01
}
source [file join $faults_test::root src netlist.tcl]

proc ::faults_test::progress {message} {
    puts "faults: $message"
    flush stdout
}

proc ::faults_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Read the emitter count that the patch's added code draws. Comments are skipped because they may
# name the schematic's count too.
proc ::faults_test::planted_nx {path} {
    if {![file readable $path]} {
        error "faults test: patch $path is missing"
    }
    set found {}
    foreach line [split [qg::read_file $path] \n] {
        if {![string match +* $line] || [string match +++* $line]} {
            continue
        }
        set code [string trim [string range $line 1 end]]
        if {[string index $code 0] eq "#"} {
            continue
        }
        foreach {match value} [regexp -all -inline -nocase {(?:\mNx=|_nx)(\d+)\M} $code] {
            lappend found [scan $value %d]
        }
    }
    set found [lsort -unique -integer $found]
    if {[llength $found] != 1} {
        error "faults test: the added code of $path gives [llength $found] emitter counts ($found), not one"
    }
    if {[lindex $found 0] < 1} {
        error "faults test: $path plants Nx=[lindex $found 0]"
    }
    return [lindex $found 0]
}

# Cells of the configuration's library
proc ::faults_test::cells {path} {
    if {![file readable $path]} {
        error "faults test: $path is missing"
    }
    if {![regexp -line {^\s*cells\s*=\s*\[([^\]]*)\]} [qg::read_file $path] -> list]} {
        error "faults test: $path has no cells list"
    }
    set names [lmap quoted [regexp -all -inline {"[^"]+"} $list] {string trim $quoted \"}]
    if {![llength $names]} {
        error "faults test: the cells list of $path names no cell"
    }
    return $names
}

# Group a cell's devices as lvs merges parallel ones: model, emitter length and collector, base and
# emitter nets. Each group holds the Nx of its members.
proc ::faults_test::groups {path cell} {
    set groups {}
    foreach device [dict get [qg::netlist::read $path $cell] devices] {
        set name [dict get $device name]
        set parameters [dict get $device parameters]
        if {![dict exists $parameters nx]} {
            error "faults test: $name in $path has no Nx"
        }
        set others [lmap key [dict keys $parameters] {expr {$key in {nx el} ? [continue] : $key}}]
        if {[llength $others]} {
            error "faults test: $name in $path has parameters [dict keys $parameters], of which only nx is counted"
        }
        set nx [dict get $parameters nx]
        if {![regexp {^[0-9]+$} $nx] || [scan $nx %d] < 1} {
            error "faults test: $name in $path has Nx=$nx, not a count of emitters"
        }
        set model [string tolower [dict get $device model]]
        if {[dict exists $parameters el]} {
            append model " El=[dict get $parameters el]"
        }
        set key [list $model [dict get $device collector] [dict get $device base] [dict get $device emitter]]
        dict lappend groups $key [scan $nx %d]
    }
    if {![dict size $groups]} {
        error "faults test: $path holds no device of $cell"
    }
    return $groups
}

# Change of a group's emitter total when one member is drawn with Nx=to, taken at the member that
# changes it least and against the larger of the two totals
proc ::faults_test::change {counts to} {
    set total [tcl::mathop::+ {*}$counts]
    set least {}
    foreach nx $counts {
        set after [expr {$total - $nx + $to}]
        set fraction [expr {abs($after - $total) / double(max($total, $after))}]
        if {$least eq "" || $fraction < $least} {
            set least $fraction
        }
    }
    return $least
}

# Group where the change is smallest, with that change
proc ::faults_test::weakest {groups to} {
    set worst {}
    dict for {key counts} $groups {
        set fraction [change $counts $to]
        if {![llength $worst] || $fraction < [lindex $worst 1]} {
            set worst [list $key $fraction]
        }
    }
    return $worst
}

# Group with the greatest emitter total, with that total
proc ::faults_test::largest {groups} {
    set best {}
    dict for {key counts} $groups {
        set total [tcl::mathop::+ {*}$counts]
        if {![llength $best] || $total > [lindex $best 1]} {
            set best [list $key $total]
        }
    }
    return $best
}

# Groups where the change stays within the limit, so that lvs would pass the fault
proc ::faults_test::hidden {groups to} {
    variable limit
    set result {}
    dict for {key counts} $groups {
        set fraction [change $counts $to]
        if {$fraction <= $limit} {
            lappend result [list $key [format %.4f $fraction]]
        }
    }
    return $result
}

proc ::faults_test::case {name} {
    variable cases
    return [groups [file join $cases $name] qg_case]
}

proc ::faults_test::percent {fraction} {
    return [format %.3f%% [expr {100.0 * $fraction}]]
}

# read the committed schematics' netlists
faults_test::progress "reading the planted Nx from tests/faults/nx_changed.patch"
namespace eval ::faults_test {
    variable planted [planted_nx $patch]
    variable netlists {}
    foreach cell [cells $config] {
        progress "grouping the devices of build/schematic/$cell.spice"
        dict set netlists $cell [groups [file join $root build schematic $cell.spice] $cell]
    }
}

# the planted fault
test faults-1.1 {the planted Nx changes every parallel group's emitter total by more than 1%} -body {
    faults_test::progress "planted Nx=$faults_test::planted"
    set hidden {}
    dict for {cell groups} $faults_test::netlists {
        lassign [faults_test::weakest $groups $faults_test::planted] key fraction
        faults_test::progress "$cell: [dict size $groups] groups, the smallest change is\
            [faults_test::percent $fraction] in $key"
        foreach group [faults_test::hidden $groups $faults_test::planted] {
            lappend hidden [list $cell {*}$group]
        }
    }
    set hidden
} -result {}

test faults-1.2 {one emitter less in one device of the largest group stays within 1%, so a one-step fault would hide} -body {
    set all {}
    dict for {cell groups} $faults_test::netlists {
        dict for {key counts} $groups {
            dict set all [list $cell {*}$key] $counts
        }
    }
    lassign [faults_test::largest $all] key total
    set counts [dict get $all $key]
    set step [expr {[lindex $counts 0] - 1}]
    faults_test::progress "largest group $key holds $total emitters, Nx=$step in one device changes it by\
        [faults_test::percent [faults_test::change $counts $step]]"
    llength [faults_test::hidden [dict create $key $counts] $step]
} -result 1

# the test's own logic
test faults-2.1 {a group where the planted change is just past 1% is caught} -body {
    faults_test::progress "own logic on tests/cases/faults"
    faults_test::hidden [faults_test::case past.spice] 2
} -result {}

test faults-2.2 {a group where the planted change is just under 1% is reported} -body {
    faults_test::hidden [faults_test::case under.spice] 2
} -result {{{npn13g2 vss vdd vdd} 0.0099}}

test faults-2.3 {the larger of two groups has the smallest change, listed second} -body {
    set groups [faults_test::case small_first.spice]
    list [lindex [faults_test::weakest $groups 2] 0] [lindex [faults_test::largest $groups] 0]
} -result {{npn13g2 vss n1 n1} {npn13g2 vss n1 n1}}

test faults-2.4 {the larger of two groups has the smallest change, listed first} -body {
    set groups [faults_test::case large_first.spice]
    list [lindex [faults_test::weakest $groups 2] 0] [lindex [faults_test::largest $groups] 0]
} -result {{npn13g2 vss n1 n1} {npn13g2 vss n1 n1}}

test faults-2.5 {a change is taken at the member nearest the planted count and against the larger total} -body {
    list [format %.4f [faults_test::change {10 10 3} 2]] [format %.4f [faults_test::change {10 10} 12]]
} -result {0.0435 0.0909}

test faults-2.6 {a group that already holds the planted count hides the fault} -body {
    faults_test::hidden [dict create {npn13g2 a b b} {10 2}] 2
} -result {{{npn13g2 a b b} 0.0000}}

test faults-2.7 {a missing netlist fails} -body {
    faults_test::failure {faults_test::case absent.spice}
} -match glob -result {*absent.spice is missing*}

test faults-2.8 {an Nx that is no count fails} -body {
    faults_test::failure {faults_test::case nx_garbled.spice}
} -match glob -result {*XQ2*Nx=ten, not a count*}

test faults-2.9 {a device without Nx fails} -body {
    faults_test::failure {faults_test::case nx_missing.spice}
} -match glob -result {*XQ2*has no Nx*}

test faults-2.10 {a device with a multiplier fails, because its emitters are not counted} -body {
    faults_test::failure {faults_test::case multiplier.spice}
} -match glob -result {*XQ2*only nx is counted*}

test faults-2.11 {a cell without devices fails} -body {
    faults_test::failure {faults_test::case empty.spice}
} -match glob -result {*holds no device of qg_case*}

test faults-2.12 {a missing patch fails} -body {
    faults_test::failure {faults_test::planted_nx [file join $faults_test::cases absent.patch]}
} -match glob -result {*patch*absent.patch is missing*}

test faults-2.13 {a patch whose added code gives no emitter count fails} -body {
    faults_test::failure {faults_test::planted_nx [file join $faults_test::cases count_missing.patch]}
} -match glob -result {*gives 0 emitter counts*}

test faults-2.14 {a patch whose added code gives two emitter counts fails} -body {
    faults_test::failure {faults_test::planted_nx [file join $faults_test::cases count_twice.patch]}
} -match glob -result {*gives 2 emitter counts (2 3)*}

test faults-2.15 {a configuration without a cells list fails} -body {
    faults_test::failure {faults_test::cells [file join $faults_test::cases library_missing.toml]}
} -match glob -result {*has no cells list*}

cleanupTests
