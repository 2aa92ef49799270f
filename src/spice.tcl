# ngspice runs
source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval qg::spice {
    # Largest steps that a transient is run again with, in turn, when it stops with 'timestep too
    # small'. The string's tlp deck meets such stops at the pulse's corners on some sizes and corners
    # only, and which step gets through differs from run to run, while every converged step gives
    # the same peak within 0.02%.
    variable retry_steps {0.05n 0.2n 0.02n}
}

# Deck text with lines put in before its .end, where later .param lines override the deck's own
proc qg::spice::compose {deck lines} {
    if {![file readable $deck]} {
        error "quellgen spice: the deck $deck is missing"
    }
    set text [qg::read_file $deck]
    set body [split [string trimright $text] \n]
    if {[string trim [lindex $body 0]] eq "" || [string index [string trim [lindex $body 0]] 0] eq "."} {
        error "quellgen spice: $deck has no title line"
    }
    set last [lindex $body end]
    if {[string tolower [string trim $last]] ne ".end"} {
        error "quellgen spice: $deck does not close with .end"
    }
    return [join [concat [lrange $body 0 end-1] $lines [list .end]] \n]\n
}

# Run one deck in its own folder on one thread; figures is the list of names it must print. A
# transient that stops with 'timestep too small' runs again with each retry step as its largest; the
# logs of the stopped runs stay beside as run.stopped1.log and on.
proc qg::spice::run {folder text figures} {
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set init [file join $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "quellgen spice: the kit's $init is missing"
    }
    set settings [qg::read_file $init]
    qg::write_file "$settings\nset num_threads=1\n" [file join $folder .spiceinit]
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    foreach stopped [glob -nocomplain -directory $folder run.stopped*.log] {
        file delete $stopped
    }

    set attempts [concat [list $text] [step_variants $text]]
    set number 0
    foreach attempt $attempts {
        incr number
        qg::write_file $attempt $deck

        # the kit's init file finds its models through PDK
        set status [catch {exec env PDK=ihp-sg13g2 sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder} message]
        if {![file readable $log]} {
            error "quellgen spice: ngspice left no log in $folder ($message)"
        }
        set output [qg::read_file $log]
        set failure [failure $output]
        if {$failure ne "" && $number < [llength $attempts] && [string match -nocase {*timestep too small*} $failure]} {
            file rename -force $log [file join $folder run.stopped$number.log]
            continue
        }
        if {$failure ne ""} {
            error "quellgen spice: ngspice in $folder: $failure"
        }
        if {$status} {
            error "quellgen spice: ngspice failed in $folder: [tail $output]"
        }
        return [figures $output $figures $folder]
    }
}

# The deck once with each retry step as the largest step of its one transient, or nothing when the
# deck holds no transient, more than one, or one that sets its own largest step
proc qg::spice::step_variants {text} {
    variable retry_steps
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^\s*tran\s}]
    if {[llength $found] != 1} {
        return {}
    }
    set index [lindex $found 0]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[llength $words] != 3} {
        return {}
    }
    return [lmap step $retry_steps {join [lreplace $lines $index $index "[join $words { }] 0 $step"] \n}]
}

# Lines of a log that tell of a failed or aborted simulation, the first three, or nothing. A singular
# matrix or a failed stepping method is not one by itself, because ngspice goes on to the next method
# and reports the analysis as aborted when every method fails.
proc qg::spice::failure {output} {
    set found {}
    foreach line [split $output \n] {
        set lower [string tolower $line]
        foreach pattern {*error* {*timestep too small*} *aborted* {*no convergence*} {*meas*failed*}
            {*could not find*} {*unknown subckt*}} {
            if {[string match $pattern $lower] && [llength $found] < 3} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return [join $found " | "]
}

# Figures printed as "name = number", each exactly once
proc qg::spice::figures {output names folder} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $names} {
                continue
            }
            if {[dict exists $result $name]} {
                error "quellgen spice: $name is printed twice in $folder"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "quellgen spice: $name = $value in $folder is not a number"
            }
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "quellgen spice: $folder printed no $name"
        }
    }
    return $result
}

proc qg::spice::tail {output} {
    set lines [lrange [split [string trimright $output] \n] end-4 end]
    return [join $lines " | "]
}

# Copy of a netlist whose npn13G2 and npn13G2V substrate terminals meet vss through one ammeter,
# vqg_substrate
proc qg::spice::tap_substrate {path cell output} {
    if {![file readable $path]} {
        error "quellgen spice: the netlist $path is missing"
    }
    set text [qg::read_file $path]

    # join continuation lines first
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set grounds {}
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$head eq ".ends" && $inside} {
            if {!$found} {
                error "quellgen spice: .subckt $cell in $path holds no npn13G2 or npn13G2V"
            }
            if {[llength $grounds] != 1} {
                error "quellgen spice: the bipolar devices of $cell tap the substrate on more than one net ($grounds)"
            }
            lappend result "vqg_substrate qg_substrate [lindex $grounds 0] 0"
            set inside 0
        } elseif {$inside && [string match x* $head] && [llength $words] >= 6
                && [string tolower [lindex $words 5]] in {npn13g2 npn13g2v}} {
            set ground [lindex $words 4]
            if {$ground ni $grounds} {
                lappend grounds $ground
            }
            set line [join [lreplace $words 4 4 qg_substrate] " "]
            incr found
        }
        lappend result $line
    }
    if {!$found} {
        error "quellgen spice: $path holds no .subckt $cell with npn13G2 devices"
    }
    qg::write_file [join $result \n]\n $output
    return $found
}
