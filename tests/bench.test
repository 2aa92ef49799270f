# Bench runner tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::bench_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases spice]
    variable scratch [file join [temporaryDirectory] bench]
}
file delete -force $bench_test::scratch
file mkdir $bench_test::scratch
foreach bench_file {files spice} {
    source [file join $bench_test::root src $bench_file.tcl]
}

proc ::bench_test::progress {message} {
    puts "bench: $message"
    flush stdout
}

proc ::bench_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::bench_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# deck assembly
test bench-1.1 {lines go in before .end, after the deck's own defaults} -body {
    bench_test::progress "deck assembly"
    set text [qg::spice::compose [bench_test::case divider.sp] {{.param dir=-1} {.include header.spice}}]
    set lines [split [string trimright $text] \n]
    list [lindex $lines 0] [lrange $lines end-2 end]
} -result {{divider test deck} {{.param dir=-1} {.include header.spice} .end}}

test bench-1.2 {a deck without a title line fails} -body {
    bench_test::failure {qg::spice::compose [bench_test::case untitled.sp] {}}
} -match glob -result {*untitled.sp has no title line*}

test bench-1.3 {a deck that does not close with .end fails} -body {
    bench_test::failure {qg::spice::compose [bench_test::case unended.sp] {}}
} -match glob -result {*unended.sp does not close with .end*}

test bench-1.4 {a missing deck fails} -body {
    bench_test::failure {qg::spice::compose [bench_test::case absent.sp] {}}
} -match glob -result {*the deck *absent.sp is missing*}

# printed figures
test bench-2.1 {figures are read by name} -body {
    bench_test::progress "printed figures"
    qg::spice::figures "leak_na = 0.438\nother = 3\nvclamp_v = 3.7263\n" {leak_na vclamp_v} here
} -result {leak_na 0.438 vclamp_v 3.7263}

test bench-2.2 {a figure that is not printed fails} -body {
    bench_test::failure {qg::spice::figures "leak_na = 0.438\n" {leak_na vclamp_v} here}
} -match glob -result {*here printed no vclamp_v*}

test bench-2.3 {a figure printed twice fails} -body {
    bench_test::failure {qg::spice::figures "vpeak_v = 8.2\nvpeak_v = 8.3\n" {vpeak_v} here}
} -match glob -result {*vpeak_v is printed twice*}

test bench-2.4 {an empty, garbled or nan figure fails} -body {
    list [bench_test::failure {qg::spice::figures "vpeak_v = \n" {vpeak_v} here}] \
        [bench_test::failure {qg::spice::figures "vpeak_v = 8.2V\n" {vpeak_v} here}] \
        [bench_test::failure {qg::spice::figures "vpeak_v = nan\n" {vpeak_v} here}]
} -match glob -result {{*printed no vpeak_v*} {*vpeak_v = 8.2V in here is not a number*} {*vpeak_v = nan in here is not a number*}}

# failed simulations in a log
test bench-3.1 {an aborted transient is found} -body {
    bench_test::progress "failed simulations"
    qg::spice::failure "Doing analysis\ndoAnalyses: TRAN:  Timestep too small; time = 3.3e-09\ntran simulation(s) aborted\nvpeak_v = 6.2\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 3.3e-09 | tran simulation(s) aborted}

test bench-3.2 {a failed measure and a missing subcircuit are found} -body {
    list [qg::spice::failure " meas tran peak max across failed!\n"] [qg::spice::failure "Error: unknown subckt: xdut vdd 0 nokit\n"]
} -result {{meas tran peak max across failed!} {Error: unknown subckt: xdut vdd 0 nokit}}

test bench-3.3 {a singular matrix or a failed stepping method is a failure only where the analysis aborts} -body {
    list [qg::spice::failure "Warning: singular matrix:  check nodes a and b\nNote: Dynamic gmin stepping completed\n"] \
        [qg::spice::failure "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nleak_na = 1\n"] \
        [qg::spice::failure "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nop simulation(s) aborted\n"]
} -result {{} {} {op simulation(s) aborted}}

test bench-3.4 {a clean log has no failure} -body {
    qg::spice::failure "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nleak_na = 0.43\n"
} -result {}

# substrate tap
test bench-4.1 {every npn13G2 substrate pin meets vss through one ammeter} -body {
    bench_test::progress "substrate tap"
    set output [file join $bench_test::scratch tapped.spice]
    set count [qg::spice::tap_substrate [bench_test::case two_stage.spice] two_stage $output]
    set handle [open $output]
    set text [read $handle]
    close $handle
    list $count [regexp -all -line {^X\S+ \S+ \S+ \S+ qg_substrate npn13g2} $text] \
        [regexp -line {^vqg_substrate qg_substrate vss 0$} $text] [regexp -line {^R1 n1 vss 1k$} $text]
} -result {3 3 1 1}

test bench-4.2 {devices on two substrate nets fail} -body {
    bench_test::failure {qg::spice::tap_substrate [bench_test::case two_grounds.spice] two_grounds \
        [file join $bench_test::scratch grounds.spice]}
} -match glob -result {*tap the substrate on more than one net (vss iovss)*}

test bench-4.3 {a cell with no npn13G2 fails} -body {
    bench_test::failure {qg::spice::tap_substrate [bench_test::case two_stage.spice] resistor_only \
        [file join $bench_test::scratch none.spice]}
} -match glob -result {*resistor_only in *two_stage.spice holds no npn13G2*}

test bench-4.4 {a missing netlist fails} -body {
    bench_test::failure {qg::spice::tap_substrate [bench_test::case absent.spice] two_stage \
        [file join $bench_test::scratch absent.spice]}
} -match glob -result {*the netlist *absent.spice is missing*}

# ngspice runs
test bench-5.1 {a deck that runs gives its figure} -body {
    bench_test::progress "ngspice runs"
    set text [qg::spice::compose [bench_test::case divider.sp] {}]
    qg::spice::run [file join $bench_test::scratch divider] $text {half_v}
} -result {half_v 0.6}

test bench-5.2 {a deck that names an unknown subcircuit fails} -body {
    set text [qg::spice::compose [bench_test::case unknown_cell.sp] {}]
    bench_test::failure {qg::spice::run [file join $bench_test::scratch unknown] $text {half_v}}
} -match glob -result {*quellgen spice: ngspice*}

test bench-5.3 {the command bench outside a signoff run fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh [file join $bench_test::root benches bench.tcl] dc qg_string4} message]
    array set ::env $saved
    list $status [string match {*SIGNOFF_DIR is not set*} $message]
} -result {1 1}

test bench-5.4 {an unknown bench kind fails} -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $bench_test::scratch
    set ::env(SIGNOFF_HEADER) [bench_test::case divider.sp]
    set ::env(SIGNOFF_NETLIST) [bench_test::case two_stage.spice]
    set ::env(SIGNOFF_RES) typ
    set status [catch {exec tclsh [file join $bench_test::root benches bench.tcl] ac qg_string4} message]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_RES} {
        unset ::env($name)
    }
    array set ::env $saved
    list $status [string match {*no bench kind ac*} $message]
} -result {1 1}

test bench-5.5 {the edge bench fails on a missing feed library before any run} -body {
    set saved [array get ::env SIGNOFF_*]
    set folder [file join $bench_test::scratch edge]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [bench_test::case divider.sp]
    set ::env(SIGNOFF_NETLIST) [bench_test::case two_stage.spice]
    set ::env(SIGNOFF_RES) typ
    set status [catch {exec tclsh [file join $bench_test::root benches bench.tcl] edge qg_nocell} message]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_RES} {
        unset ::env($name)
    }
    array set ::env $saved
    list $status [string match {*qg_nocell.left.lib is missing*} $message] \
        [llength [glob -nocomplain -directory $folder edge_*]]
} -result {1 1 0}

# transients run again at smaller or larger steps when ngspice stops them
namespace eval ::bench_test {
    variable fake [file join $scratch fake]
    file mkdir $fake
    file copy -force [case fake_ngspice] [file join $fake ngspice]
}

# Run a deck with the stand-in ngspice first on PATH, which converges at the given step or never, and
# give its figures or its error
proc ::bench_test::with_fake {step folder text} {
    variable fake
    set path $::env(PATH)
    set ::env(PATH) "$fake:$path"
    set ::env(QG_FAKE_STEP) $step
    try {
        catch {qg::spice::run [file join $bench_test::scratch $folder] $text {half_v}} result
        return $result
    } finally {
        set ::env(PATH) $path
        unset ::env(QG_FAKE_STEP)
    }
}

test bench-7.1 {a deck's one transient is offered at each retry step, and decks without one or with a step of their own are not} -body {
    bench_test::progress "retry steps"
    set text [qg::read_file [bench_test::case stops.sp]]
    list [lmap variant [qg::spice::step_variants $text] {lindex [regexp -inline -line {^tran .*$} $variant] 0}] \
        [llength [qg::spice::step_variants [string map {"tran 0.1n 130n" op} $text]]] \
        [llength [qg::spice::step_variants [string map {"tran 0.1n 130n" "tran 0.1n 130n 0 1n"} $text]]] \
        [llength [qg::spice::step_variants [string map {"tran 0.1n 130n" "tran 0.1n 130n\ntran 1n 10n"} $text]]]
} -result {{{tran 0.1n 130n 0 0.05n} {tran 0.1n 130n 0 0.2n} {tran 0.1n 130n 0 0.02n}} 0 0 0}

test bench-7.2 {a transient stopped at its own step converges at the second retry step, and the stopped runs' logs stay} -body {
    set result [bench_test::with_fake 0.2n second [qg::read_file [bench_test::case stops.sp]]]
    list $result [lsort [glob -tails -directory [file join $bench_test::scratch second] run.stopped*.log]]
} -result {{half_v 0.5} {run.stopped1.log run.stopped2.log}}

test bench-7.3 {a transient that stops at every step fails with ngspice's words} -body {
    bench_test::with_fake 1n never [qg::read_file [bench_test::case stops.sp]]
} -match glob -result {*ngspice in *never: *Timestep too small*}

test bench-7.4 {a deck without a transient is not run again} -body {
    set text [string map {"tran 0.1n 130n" op} [qg::read_file [bench_test::case stops.sp]]]
    list [bench_test::with_fake 0.05n op $text] [glob -nocomplain -directory [file join $bench_test::scratch op] run.stopped*.log]
} -match glob -result {{*Timestep too small*} {}}

# qg_vsslink decks
test bench-6.1 {the link's decks have title lines and close with .end} -body {
    bench_test::progress "qg_vsslink decks"
    lmap kind {dc tlp headroom} {
        set text [qg::spice::compose [file join $bench_test::root benches vsslink_$kind.sp] {{.param voff=0.3}}]
        lindex [split $text \n] 0
    }
} -result {{qg_vsslink dc bench} {qg_vsslink tlp bench} {qg_vsslink headroom bench}}

test bench-6.2 {the link's command bench outside a signoff run fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh [file join $bench_test::root benches bench.tcl] headroom qg_vsslink} message]
    array set ::env $saved
    list $status [string match {*SIGNOFF_DIR is not set*} $message]
} -result {1 1}

cleanupTests
