# Junction headroom
source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval qg::headroom {
    # The project's one breakdown table: minimum breakdown voltages in V, each with its source.
    # Keys are model names in lower case, as ngspice and the extracted netlist spell them.
    variable breakdown {
        npn13g2 {
            BVCEO {1.4 "SG13G2 process specification, section 3.1"}
            BVCBO {3.8 "SG13G2 process specification, section 3.1"}
            BVEBO {1.0 "SG13G2 process specification, section 3.1"}
        }
        npn13g2v {
            BVCEO {2.2 "SG13G2 process specification, section 3.1"}
            BVCBO {7.0 "SG13G2 process specification, section 3.1"}
            BVEBO {1.0 "SG13G2 process specification, section 3.1"}
        }
    }

    # the judged pairs: name, rating, the terminal taken positive, the terminal taken negative
    variable pairs {
        B-C BVCBO collector base
        E-B BVEBO emitter base
        C-E BVCEO collector emitter
    }
}

# Minimum breakdown of one rating of one model, in V; an unknown model or rating is an error
proc qg::headroom::breakdown {model rating} {
    variable breakdown
    set key [string tolower $model]
    if {![dict exists $breakdown $key]} {
        error "quellgen headroom: the model $model is not in the breakdown table ([join [dict keys $breakdown] {, }])"
    }
    if {![dict exists $breakdown $key $rating]} {
        error "quellgen headroom: the breakdown table gives no $rating for $model"
    }
    return [lindex [dict get $breakdown $key $rating] 0]
}

# Source of one table value
proc qg::headroom::citation {model rating} {
    variable breakdown
    qg::headroom::breakdown $model $rating
    return [lindex [dict get $breakdown [string tolower $model] $rating] 1]
}

# Voltage of one net from a dict of net voltages; a missing net or a value that is not a number is an error
proc qg::headroom::voltage {voltages net device} {
    if {![dict exists $voltages $net]} {
        error "quellgen headroom: no voltage for net $net of device $device"
    }
    set value [dict get $voltages $net]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "quellgen headroom: the voltage of net $net of device $device is '$value', not a number"
    }
    return $value
}

# Every pair of every device, judged or not. devices is the list qg::netlist::read returns and
# voltages a dict of net to voltage. Each record holds device, model, pair, rating, reverse_v and
# judged (1 or 0); a judged record also holds breakdown_v and margin_v, an unjudged one a reason.
proc qg::headroom::judge {devices voltages} {
    variable pairs
    if {![llength $devices]} {
        error "quellgen headroom: there is no device to judge"
    }
    set records {}
    foreach device $devices {
        foreach key {name collector base emitter substrate model} {
            if {![dict exists $device $key]} {
                error "quellgen headroom: a device has no $key ($device)"
            }
        }
        set name [dict get $device name]
        set model [dict get $device model]
        # an unknown model fails here, before any of its pairs is looked at
        qg::headroom::breakdown $model BVCBO
        set volts {}
        foreach terminal {collector base emitter substrate} {
            dict set volts $terminal [qg::headroom::voltage $voltages [dict get $device $terminal] $name]
        }
        foreach {pair rating plus minus} $pairs {
            set reverse [expr {[dict get $volts $plus] - [dict get $volts $minus]}]
            set record [dict create device $name model $model pair $pair rating $rating reverse_v $reverse]
            if {$pair eq "C-E" && [dict get $device base] eq [dict get $device emitter]} {
                # Where base and emitter are one net, C-E is not judged against BVCEO, an open-base rating,
                # because V(c)-V(e) then equals V(c)-V(b) and the B-C junction against BVCBO governs.
                dict set record judged 0
                dict set record reason "base tied to emitter"
            } elseif {$reverse <= 0} {
                dict set record judged 0
                dict set record reason "not reverse biased"
            } else {
                set limit [qg::headroom::breakdown $model $rating]
                dict set record judged 1
                dict set record breakdown_v $limit
                dict set record margin_v [expr {$limit - $reverse}]
            }
            lappend records $record
        }
        # collector-substrate is logged only: no table value covers it
        lappend records [dict create device $name model $model pair C-S rating - judged 0 \
            reason "logged, no table value" \
            reverse_v [expr {[dict get $volts collector] - [dict get $volts substrate]}]]
    }
    return $records
}

# Least margin of the judged records: {margin_v M device D pair P rating R reverse_v V breakdown_v B}.
# On equal margins the first record holds. No judged record at all is an error.
proc qg::headroom::least {records} {
    set best {}
    foreach record $records {
        if {![dict get $record judged]} {
            continue
        }
        if {![llength $best] || [dict get $record margin_v] < [dict get $best margin_v]} {
            set best $record
        }
    }
    if {![llength $best]} {
        error "quellgen headroom: no junction is reverse biased, so there is no margin to judge"
    }
    return [dict create margin_v [dict get $best margin_v] device [dict get $best device] \
        pair [dict get $best pair] rating [dict get $best rating] \
        reverse_v [dict get $best reverse_v] breakdown_v [dict get $best breakdown_v]]
}

# Least of margins taken at several values of one quantity (key temp, quantity temperature): margins
# is a list of value and margin pairs, the result {KEY VALUE margin_v M}. On equal margins the lower
# value holds.
proc qg::headroom::least_over {key quantity margins} {
    if {![llength $margins] || [llength $margins] % 2} {
        error "quellgen headroom: margins must be $quantity and margin pairs, not '$margins'"
    }
    set seen {}
    set best {}
    foreach {value margin} $margins {
        foreach {what number} [list $quantity $value margin $margin] {
            if {![string is double -strict $number] || [string match -nocase *nan* $number]
                    || [string match -nocase *inf* $number]} {
                error "quellgen headroom: the $what '$number' is not a number"
            }
        }
        foreach other $seen {
            if {$other == $value} {
                error "quellgen headroom: the $quantity $value is given twice"
            }
        }
        lappend seen $value
        if {![llength $best] || $margin < [dict get $best margin_v]
                || ($margin == [dict get $best margin_v] && $value < [dict get $best $key])} {
            set best [dict create $key $value margin_v $margin]
        }
    }
    return $best
}

proc qg::headroom::least_over_temperature {margins} {
    return [qg::headroom::least_over temp temperature $margins]
}

# Copy of a netlist for the device list: inside the cell, the ideal capacitors and resistors that
# extraction writes (C and R lines, which have no junction) become comments, so that line numbers
# hold; every other line is kept. X lines of a table model must have four pins.
proc qg::headroom::device_copy {path cell copy} {
    variable breakdown
    set text [qg::read_file $path]

    set result {}
    set inside 0
    set dropping 0
    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+"} {
            if {$dropping} {
                lappend result "* headroom: left out: $trimmed"
            } else {
                lappend result $line
                if {[llength $logical]} {
                    lset logical end 1 "[lindex $logical end 1] [string range $trimmed 1 end]"
                }
            }
            continue
        }
        set dropping 0
        set words [regexp -all -inline {\S+} $trimmed]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^[cr]} $head]} {
            set dropping 1
            lappend result "* headroom: left out: $trimmed"
            continue
        } elseif {$inside && [string match x* $head]} {
            lappend logical [list $number $trimmed]
        }
        lappend result $line
    }

    foreach entry $logical {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        set model [lindex $positional end]
        if {![dict exists $breakdown [string tolower $model]]} {
            error "quellgen headroom: $path line $number: device [lindex $words 0] is a $model, which is not in the breakdown table"
        }
        set pins [expr {[llength $positional] - 1}]
        if {$pins != 4} {
            error "quellgen headroom: $path line $number: device [lindex $words 0] has $pins pins, a $model has 4 (c b e substrate)"
        }
    }
    qg::write_file [join $result \n] $copy
}

# The deck's instance of the cell: {name NAME nodes {NODE ...}}, exactly one line
proc qg::headroom::instance {deck cell} {
    set text [qg::read_file $deck]
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words end] $cell]} {
            lappend found [dict create name [string tolower [lindex $words 0]] nodes [lrange $words 1 end-1]]
        }
    }
    if {[llength $found] != 1} {
        error "quellgen headroom: $deck must instantiate $cell exactly once, not [llength $found] times"
    }
    return [lindex $found 0]
}

# The deck node of each net of the cell: a port's node in the deck, or the instance's inner node
proc qg::headroom::nodes {ports instance nets} {
    set nodes [dict get $instance nodes]
    if {[llength $nodes] != [llength $ports]} {
        error "quellgen headroom: the deck's [dict get $instance name] has [llength $nodes] nodes, the cell has [llength $ports] ports ($ports)"
    }
    set result {}
    foreach net $nets {
        set index [lsearch -exact [string tolower $ports] [string tolower $net]]
        if {$index >= 0} {
            dict set result $net [string tolower [lindex $nodes $index]]
        } else {
            dict set result $net [string tolower "[dict get $instance name].$net"]
        }
    }
    return $result
}

# Plain-text table of every judged pair, the pairs left out and the collector-substrate log
proc qg::headroom::table {cell temp sources voltages nodes records least} {
    set lines [list "$cell headroom at $temp C, minimum breakdown from the SG13G2 process specification, section 3.1"]
    dict for {what path} $sources {
        lappend lines "  $what: $path"
    }
    lappend lines "" "net voltages from the operating point:"
    foreach net [lsort -dictionary [dict keys $voltages]] {
        lappend lines [format "  %-12s %-20s %10.6f V" $net ([dict get $nodes $net]) [dict get $voltages $net]]
    }
    lappend lines "" "judged pairs (margin = breakdown - reverse voltage):"
    lappend lines [format "  %-10s %-9s %-4s %-6s %10s %12s %10s" device model pair rating reverse_v breakdown_v margin_v]
    set left {}
    foreach record $records {
        if {[dict get $record judged]} {
            lappend lines [format "  %-10s %-9s %-4s %-6s %10.6f %12.3f %10.6f" [dict get $record device] \
                [dict get $record model] [dict get $record pair] [dict get $record rating] \
                [dict get $record reverse_v] [dict get $record breakdown_v] [dict get $record margin_v]]
        } elseif {[dict get $record pair] ne "C-S"} {
            dict lappend left "[dict get $record pair] [dict get $record reason]" [dict get $record device]
        }
    }
    lappend lines "" "pairs not judged:"
    dict for {why devices} $left {
        lappend lines "  $why: [llength $devices] devices"
        for {set i 0} {$i < [llength $devices]} {incr i 12} {
            lappend lines "    [join [lrange $devices $i [expr {$i + 11}]] { }]"
        }
    }
    lappend lines "" "collector-substrate reverse voltage (logged, not judged: no table value covers it):"
    foreach record $records {
        if {[dict get $record pair] eq "C-S"} {
            lappend lines [format "  %-10s %10.6f V" [dict get $record device] [dict get $record reverse_v]]
        }
    }
    lappend lines "" "least margin: [qg::headroom::least_line $least]"
    return [join $lines \n]\n
}

# Temperature of the analysis from an ngspice log; every analysis must run at temp
proc qg::headroom::analysis_temperature {log temp} {
    set text [qg::read_file $log]
    set found [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+)} $text]
    if {![llength $found]} {
        error "quellgen headroom: $log tells no analysis temperature"
    }
    foreach {- value} $found {
        if {abs($value - $temp) > 1e-6} {
            error "quellgen headroom: ngspice ran at $value C, not at $temp C ($log)"
        }
    }
}

# One headroom run: operating point of the deck with the header and netlist, judged against the table.
# Writes run.sp, run.log, devices.spice and headroom.txt in folder; returns {margin_v VALUE}.
# With offsets, a list of ground offsets voff, the deck runs once at each in its own folder
# (voff_VALUE), and headroom.txt in folder gives each run's least margin and the least of them.
proc qg::headroom::bench {deck header netlist cell folder temp {offsets {}}} {
    foreach {what path} [list deck $deck header $header netlist $netlist] {
        if {![file isfile $path] || ![file readable $path]} {
            error "quellgen headroom: the $what $path is missing"
        }
    }
    if {![string is double -strict $temp]} {
        error "quellgen headroom: the temperature '$temp' is not a number"
    }
    if {![llength $offsets]} {
        set least [qg::headroom::point $deck $header $netlist $cell $folder $temp {}]
        return [dict create margin_v [format %.6g [dict get $least margin_v]]]
    }

    # check every offset before the first run
    qg::headroom::least_over voff "ground offset" [concat {*}[lmap offset $offsets {list $offset 0}]]
    file mkdir $folder

    set margins {}
    set found {}
    foreach offset $offsets {
        set run [file join $folder voff_$offset]
        set least [qg::headroom::point $deck $header $netlist $cell $run $temp [list ".param voff=$offset"]]
        lappend margins $offset [dict get $least margin_v]
        dict set found $offset [dict merge $least [dict create folder $run]]
    }

    # one line a run, then the least of them
    set worst [qg::headroom::least_over voff "ground offset" $margins]
    set lines [list "$cell headroom at $temp C over the ground offsets voff = [join $offsets {, }] V" ""]
    foreach offset $offsets {
        lappend lines "voff = $offset V: [qg::headroom::least_line [dict get $found $offset]] ([dict get $found $offset folder])"
    }
    lappend lines "" "least margin: [qg::headroom::least_line [dict get $found [dict get $worst voff]]], at voff = [dict get $worst voff] V"
    qg::write_file [join $lines \n]\n [file join $folder headroom.txt]
    return [dict create margin_v [format %.6g [dict get $worst margin_v]]]
}

# Least margin in words: MARGIN V, DEVICE PAIR against RATING (REVERSE V reverse, BREAKDOWN V breakdown)
proc qg::headroom::least_line {least} {
    return [format "%.6f V, %s %s against %s (%.6f V reverse, %.3f V breakdown)" \
        [dict get $least margin_v] [dict get $least device] [dict get $least pair] [dict get $least rating] \
        [dict get $least reverse_v] [dict get $least breakdown_v]]
}

# One operating point with extra lines after the netlist; writes its files and table in folder and
# returns the least record, as qg::headroom::least gives it
proc qg::headroom::point {deck header netlist cell folder temp extra} {
    file mkdir $folder

    # the device list, read from a copy without the extracted capacitors
    set copy [file join $folder devices.spice]
    qg::headroom::device_copy $netlist $cell $copy
    set cellnet [qg::netlist::read $copy $cell]
    set devices [dict get $cellnet devices]
    if {![llength $devices]} {
        error "quellgen headroom: .subckt $cell in $netlist holds no device"
    }

    # every net a device touches, printed as v_1, v_2, ... except ground
    set nets {}
    foreach device $devices {
        foreach terminal {collector base emitter substrate} {
            set net [dict get $device $terminal]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set nodes [qg::headroom::nodes [dict get $cellnet ports] [qg::headroom::instance $deck $cell] $nets]
    # ngspice runs in the folder, so the includes take whole paths
    set lines [concat [list ".include [file normalize $header]" ".include [file normalize $netlist]"] $extra [list ".control"]]
    set figures {}
    set figure_net {}
    foreach net $nets {
        set node [dict get $nodes $net]
        if {$node eq "0"} {
            continue
        }
        set figure v_[expr {[llength $figures] + 1}]
        lappend figures $figure
        dict set figure_net $figure $net
        lappend lines "let qg_$figure = v($node)" "echo \"$figure = \$&qg_$figure\""
    }
    lappend lines ".endc"
    set printed [qg::spice::run $folder [qg::spice::compose $deck $lines] $figures]
    qg::headroom::analysis_temperature [file join $folder run.log] $temp

    set voltages {}
    foreach net $nets {
        if {[dict get $nodes $net] eq "0"} {
            dict set voltages $net 0.0
        }
    }
    dict for {figure net} $figure_net {
        dict set voltages $net [dict get $printed $figure]
    }
    set records [qg::headroom::judge $devices $voltages]
    set least [qg::headroom::least $records]
    set sources [dict create deck $deck header $header netlist $netlist]
    if {[llength $extra]} {
        dict set sources "added lines" [join $extra "; "]
    }
    qg::write_file [qg::headroom::table $cell $temp $sources $voltages $nodes $records $least] [file join $folder headroom.txt]
    return $least
}
