# Kit pad comparison benches
#   tclsh benches/compare.tcl dc|tlp    (signoff runs it through signoff/kit.toml)

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {files spice} {
    source [file join $root src $file.tcl]
}

namespace eval qg::compare {
    variable cell sg13g2_IOPadVdd
    variable wrapper kit_iopadvdd
}

# Ports of one subcircuit in a netlist, in their order
proc qg::compare::ports {path name} {
    if {![file readable $path]} {
        error "quellgen compare: the netlist $path is missing"
    }
    set text [qg::read_file $path]
    set found {}
    foreach line [split [regsub -all {\n\s*\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            if {[llength $found]} {
                error "quellgen compare: $path holds .subckt $name twice"
            }
            set found [list [lrange $words 2 end]]
        }
    }
    if {![llength $found]} {
        error "quellgen compare: $path holds no .subckt $name"
    }
    return [lindex $found 0]
}

# Wrapper in the decks' pin order around the kit cell, whose ports may come in any order
proc qg::compare::wrapper {ports} {
    variable cell
    variable wrapper
    if {[lsort $ports] ne {iovdd iovss vdd vss}} {
        error "quellgen compare: $cell has the ports '$ports', not vdd, vss, iovdd and iovss"
    }
    set nets {}
    foreach port $ports {
        lappend nets [dict get {vdd vdd vss vss iovdd iovdd iovss vss} $port]
    }
    return [list \
        "* $cell in the qg_string4 benches' pin order (vdd vss iovdd iovss)." \
        "* The kit cell's RC clamp discharges vdd into iovss, and its substrate ties join iovss to vss," \
        "* so iovss is held at vss here and the wrapper's own iovss pin is left open." \
        ".subckt $wrapper vdd vss iovdd iovss" \
        "xpad [join $nets] $cell" \
        ".ends $wrapper"]
}

# Point every instance of one cell in a deck at another
proc qg::compare::substitute {text from to} {
    set count 0
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            if {[lindex $words end] eq $from} {
                set line [join [lreplace $words end end $to] " "]
                incr count
            } elseif {[string first $from $line] >= 0} {
                error "quellgen compare: cannot read the instance line '$line'"
            }
        }
        lappend result $line
    }
    if {!$count} {
        error "quellgen compare: the deck has no instance of $from"
    }
    return [join $result \n]
}

# The deck's leakage must be the sum of what each supply gives
proc qg::compare::check_leak {leak parts} {
    set sum 0.0
    set scale 0.0
    foreach part $parts {
        set sum [expr {$sum + $part}]
        set scale [expr {$scale + abs($part)}]
    }
    # allow for the six digits that ngspice prints
    if {abs($sum - $leak) > 1e-5 * $scale + 1e-9} {
        error "quellgen compare: leak_na = $leak is not the sum of the supplies' currents ([join $parts { + }] = $sum)"
    }
}

proc qg::compare::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "quellgen compare: $name is not set, so this is not a signoff run"
    }
    return $::env($name)
}

proc qg::compare::main {root arguments} {
    variable cell
    variable wrapper
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {dc tlp}} {
        error "quellgen compare: usage: tclsh benches/compare.tcl dc|tlp"
    }
    set kind [lindex $arguments 0]
    set deck [file join $root benches string4_$kind.sp]
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    puts "quellgen compare: $kind bench of $cell at corner [environment SIGNOFF_CORNER]"

    # Leave out the decks' series wiring, which stands for qg_string4's own straps. The kit cell's
    # metal is in its extracted netlist, without resistance. A true zero is not used because ngspice
    # raises it to 1e-12 ohm and the dc operating point then fails. The dc deck takes 0.1 ohm,
    # because at 10 mOhm the leakage read through rwire_leak was 10% off its value at 1 ohm. It adds
    # 10 mV to vclamp. The tlp deck takes 1 mOhm, which adds at most 1.3 mV to vpeak.
    set wire [dict get {dc 0.1 tlp 0.001} $kind]
    set lines [list ".param wire_forward=$wire" ".param wire_reverse=$wire"]
    lappend lines {*}[wrapper [ports $netlist $cell]] ".include $header" ".include $netlist"

    # print each supply's share of the leakage too
    if {$kind eq "dc"} {
        lappend lines ".control" \
            "let vdd_part = -i(vvdd) * 1e9" {echo "vdd_na = $&vdd_part"} \
            "let iovdd_part = -i(viovdd) * 1e9" {echo "iovdd_na = $&iovdd_part"} ".endc"
        set names {leak_na vclamp_v vdd_na iovdd_na}
    } else {
        set names {vpeak_v}
    }

    set text "$cell on the [substitute [qg::spice::compose $deck $lines] qg_string4 $wrapper]"
    set result [qg::spice::run [file join $folder $kind] $text $names]
    if {$kind eq "dc"} {
        check_leak [dict get $result leak_na] [list [dict get $result vdd_na] [dict get $result iovdd_na]]
    }
    return $result
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    try {
        dict for {name value} [qg::compare::main $root $argv] {
            puts "$name = $value"
        }
    } on error {message} {
        puts stderr $message
        exit 1
    }
}
