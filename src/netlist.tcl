# Schematic netlist reader
source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval qg::netlist {}

# Devices of one subcircuit of an xschem netlist, each with its pins by name
proc qg::netlist::read {path cell} {
    if {![file readable $path]} {
        error "quellgen netlist: $path is missing, run the schematic step first"
    }
    set text [qg::read_file $path]

    # join continuation lines, keeping the number of the line each one starts on
    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $logical]} {
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
        } else {
            lappend logical [list $number $line]
        }
    }

    set inside 0
    set ports {}
    set devices {}
    foreach entry $logical {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match x* $head] && [llength $words] >= 6} {
            lassign $words name collector base emitter substrate model
            set parameters {}
            foreach word [lrange $words 6 end] {
                if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
                    error "quellgen netlist: $path line $number: cannot read parameter '$word'"
                }
                dict set parameters [string tolower $key] $value
            }
            if {[string tolower $model] ni {npn13g2 npn13g2v}} {
                error "quellgen netlist: $path line $number: device $name is a $model, which the string generator does not draw"
            }
            lappend devices [dict create name $name collector $collector base $base emitter $emitter \
                substrate $substrate model $model parameters $parameters]
            continue
        }
        error "quellgen netlist: $path line $number: cannot read '$line'"
    }
    if {![llength $ports]} {
        error "quellgen netlist: $path has no .subckt $cell"
    }
    return [dict create ports $ports devices $devices]
}
