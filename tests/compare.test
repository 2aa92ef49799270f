# Kit pad comparison tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::compare_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
set argv0 [info script]
source [file join $compare_test::root benches compare.tcl]
source [file join $compare_test::root benches kit_netlist.tcl]

proc ::compare_test::progress {message} {
    puts "compare: $message"
    flush stdout
}

compare_test::progress "instance substitution and the leakage sum"
set deck "qg_string4 dc bench\n* qg_string4 note\nxleak vdd 0 iovdd 0 qg_string4\nXclamp a 0 b 0 qg_string4\n.end"

test substitute-1 {every instance moves to the wrapper, comments stay} -body {
    qg::compare::substitute $deck qg_string4 kit_iopadvdd
} -result "qg_string4 dc bench\n* qg_string4 note\nxleak vdd 0 iovdd 0 kit_iopadvdd\nXclamp a 0 b 0 kit_iopadvdd\n.end"

test substitute-2 {a deck without the cell fails} -body {
    qg::compare::substitute "title\nr1 a 0 1\n.end" qg_string4 kit_iopadvdd
} -returnCodes error -match glob -result {*has no instance of qg_string4*}

test substitute-3 {an instance with words after the cell name fails} -body {
    qg::compare::substitute "title\nxleak vdd 0 iovdd 0 qg_string4 m=2\n.end" qg_string4 kit_iopadvdd
} -returnCodes error -match glob -result {*cannot read the instance line*}

test leak-1 {a sum within the printed digits passes} -body {
    qg::compare::check_leak 34.8712 {34.8712 -0}
} -result {}

test leak-2 {iovdd's share is counted} -body {
    qg::compare::check_leak 3.0 {1.0 2.0}
} -result {}

test leak-3 {a leak that leaves out iovdd fails} -body {
    qg::compare::check_leak 1.0 {1.0 2.0}
} -returnCodes error -match glob -result {*not the sum*}

test leak-4 {the other supply left out, parts in the other order} -body {
    qg::compare::check_leak 2.0 {1.0 2.0}
} -returnCodes error -match glob -result {*not the sum*}

test leak-5 {just past the tolerance fails, either side} -body {
    list [catch {qg::compare::check_leak [expr {3.0 + 3.1e-5}] {1.0 2.0}}] \
         [catch {qg::compare::check_leak [expr {3.0 - 3.1e-5}] {1.0 2.0}}] \
         [catch {qg::compare::check_leak [expr {3.0 + 2.9e-5}] {1.0 2.0}}]
} -result {1 1 0}

test leak-6 {a garbled figure fails} -body {
    qg::compare::check_leak 3.0 {1.0 abc}
} -returnCodes error -match glob -result {*}

test main-1 {an unknown bench kind fails} -body {
    qg::compare::main $compare_test::root {headroom}
} -returnCodes error -match glob -result {*usage*}

test main-2 {outside a signoff run it fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    qg::compare::main $compare_test::root {dc}
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}


compare_test::progress "ports and the wrapper"
set folder [makeDirectory compare]
proc netlist {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]; puts -nonewline $handle $text; close $handle
    return $path
}

test ports-1 {ports in the SPICE netlist's order, with a continuation} -body {
    qg::compare::ports [netlist a.spice "* x\n.subckt sg13g2_IOPadVdd vss vdd\n+ iovss iovdd\nX0 a b c\n.ends\n"] sg13g2_IOPadVdd
} -result {vss vdd iovss iovdd}

test ports-2 {a netlist without the cell fails} -body {
    qg::compare::ports [netlist b.spice ".subckt other a b\n.ends\n"] sg13g2_IOPadVdd
} -returnCodes error -match glob -result {*holds no .subckt sg13g2_IOPadVdd*}

test ports-3 {a cell defined twice fails} -body {
    qg::compare::ports [netlist c.spice ".subckt sg13g2_IOPadVdd vss vdd iovss iovdd\n.ends\n.subckt sg13g2_IOPadVdd vdd vss iovss iovdd\n.ends\n"] sg13g2_IOPadVdd
} -returnCodes error -match glob -result {*twice*}

test ports-4 {a missing netlist fails} -body {
    qg::compare::ports [file join $folder none.spice] sg13g2_IOPadVdd
} -returnCodes error -match glob -result {*missing*}

test wrapper-1 {SPICE order: iovss lands on vss} -body {
    lindex [qg::compare::wrapper {vss vdd iovss iovdd}] 4
} -result {xpad vss vdd vss iovdd sg13g2_IOPadVdd}

test wrapper-2 {CDL order: iovss lands on vss} -body {
    lindex [qg::compare::wrapper {iovdd iovss vdd vss}] 4
} -result {xpad iovdd vss vdd vss sg13g2_IOPadVdd}

test wrapper-3 {a port short or extra fails} -body {
    list [catch {qg::compare::wrapper {vss vdd iovdd}}] [catch {qg::compare::wrapper {vss vdd iovss iovdd pad}}] \
        [catch {qg::compare::wrapper {vss vdd iovss iovss}}]
} -result {1 1 1}

# the mended kit netlist
compare_test::progress "kit netlist"
set kitText ".subckt sg13g2_Clamp_N2N2D iovss iovdd pad gate\nXDGATE iovss gate dantenna l=0.64um w=0.48um\n.ends sg13g2_Clamp_N2N2D\n.subckt sg13g2_Clamp_N43N43D4R iovss iovdd pad gate\nXDGATE iovss gate dantenna l=0.64um w=0.48um\n.ends sg13g2_Clamp_N43N43D4R\n.subckt sg13g2_IOPadVdd vss vdd iovss iovdd\nXnclamp iovss iovdd vdd ngate sg13g2_Clamp_N43N43D4R\n.ends sg13g2_IOPadVdd\n"

test kit-1 {only the IOPadVdd clamp's dantenna is mended, and vss meets iovss in IOPadVdd} -body {
    set lines [split [qg::kit_netlist::mend $kitText] \n]
    list [lindex $lines 1] [lindex $lines 4] [lindex $lines 8]
} -result {{XDGATE iovss gate dantenna l=0.64um w=0.48um} {XDGATE iovss gate dantenna l=0.48um w=0.48um} {Xtie vss iovss ptap1 w=4.9u l=4.9u}}

test kit-2 {a kit netlist whose dantenna line has changed fails} -body {
    qg::kit_netlist::mend [string map {l=0.64um l=0.5um} $kitText]
} -returnCodes error -match glob -result {*appears 0 times in sg13g2_Clamp_N43N43D4R*}

test kit-3 {a kit netlist without IOPadVdd fails} -body {
    qg::kit_netlist::mend [string map {sg13g2_IOPadVdd sg13g2_IOPadOther} $kitText]
} -returnCodes error -match glob -result {*no .subckt sg13g2_IOPadVdd*}

test kit-4 {the kit's own netlist mends} -body {
    set handle [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]]
    set text [read $handle]
    close $handle
    set mended [qg::kit_netlist::mend $text]
    list [regexp -all -line {^Xtie vss iovss ptap1} $mended] [regexp -all -line {dantenna l=0.48um} $mended] \
        [expr {[llength [split $mended \n]] - [llength [split $text \n]]}]
} -result {1 1 1}

cleanupTests
