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
    if {![llength $devices]} {
        error "quellgen headroom: there is no device to judge"
    }
    set records {}
    foreach device $devices {
        qg::headroom::device_check $device
        set name [dict get $device name]
        set volts {}
        foreach terminal {collector base emitter substrate} {
            dict set volts $terminal [qg::headroom::voltage $voltages [dict get $device $terminal] $name]
        }
        set reverses {}
        dict for {pair ends} [qg::headroom::terminals] {
            lassign $ends plus minus
            dict set reverses $pair [expr {[dict get $volts $plus] - [dict get $volts $minus]}]
        }
        lappend records {*}[qg::headroom::device_records $device $reverses]
    }
    return $records
}

# Every pair as a dict of name to {plus minus} terminals: the judged pairs, then collector-substrate
proc qg::headroom::terminals {} {
    variable pairs
    set result {}
    foreach {pair rating plus minus} $pairs {
        dict set result $pair [list $plus $minus]
    }
    dict set result C-S {collector substrate}
    return $result
}

# A device must have every terminal and a model of the table
proc qg::headroom::device_check {device} {
    foreach key {name collector base emitter substrate model} {
        if {![dict exists $device $key]} {
            error "quellgen headroom: a device has no $key ($device)"
        }
    }
    # an unknown model fails here, before any of its pairs is looked at
    qg::headroom::breakdown [dict get $device model] BVCBO
}

# The records of one device, in the order of qg::headroom::terminals, from a dict of each pair's
# reverse voltage
proc qg::headroom::device_records {device reverses} {
    variable pairs
    set name [dict get $device name]
    set model [dict get $device model]
    set records {}
    foreach {pair rating plus minus} $pairs {
        set reverse [dict get $reverses $pair]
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
        reason "logged, no table value" reverse_v [dict get $reverses C-S]]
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
        } elseif {$inside && ([regexp {^[cr]} $head] || [qg::headroom::resistor $words])} {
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
        set positional [qg::headroom::positional $words]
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

# Pins and model of an instance line's words, the words before the first parameter
proc qg::headroom::positional {words} {
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend positional $word
    }
    return $positional
}

# Whether an instance line is one of the kit's resistor subcircuits, which hold no junction to judge
proc qg::headroom::resistor {words} {
    if {![string match x* [string tolower [lindex $words 0]]]} {
        return 0
    }
    return [expr {[string tolower [lindex [qg::headroom::positional $words] end]] in {rhigh rppd rsil}}]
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
    foreach record $records {
        if {[dict get $record judged]} {
            lappend lines [format "  %-10s %-9s %-4s %-6s %10.6f %12.3f %10.6f" [dict get $record device] \
                [dict get $record model] [dict get $record pair] [dict get $record rating] \
                [dict get $record reverse_v] [dict get $record breakdown_v] [dict get $record margin_v]]
        }
    }
    lappend lines "" {*}[qg::headroom::unjudged_lines $records]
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

# The lines of a report that list the pairs left unjudged (collector-substrate
# pairs are logged apart), grouped by pair and reason, twelve devices a line.
proc qg::headroom::unjudged_lines {records} {
    set left {}
    foreach record $records {
        if {![dict get $record judged] && [dict get $record pair] ne "C-S"} {
            dict lappend left "[dict get $record pair] [dict get $record reason]" [dict get $record device]
        }
    }
    set lines [list "pairs not judged:"]
    dict for {why devices} $left {
        lappend lines "  $why: [llength $devices] devices"
        for {set i 0} {$i < [llength $devices]} {incr i 12} {
            lappend lines "    [join [lrange $devices $i [expr {$i + 11}]] { }]"
        }
    }
    return $lines
}

# Least margin in words: MARGIN V, DEVICE PAIR against RATING (REVERSE V reverse, BREAKDOWN V breakdown)
proc qg::headroom::least_line {least} {
    return [format "%.6f V, %s %s against %s (%.6f V reverse, %.3f V breakdown)" \
        [dict get $least margin_v] [dict get $least device] [dict get $least pair] [dict get $least rating] \
        [dict get $least reverse_v] [dict get $least breakdown_v]]
}

# Devices of the cell, read from a copy of the netlist without the extracted capacitors (devices.spice
# in folder), every net they touch, and each net's deck node: {devices nets nodes}
proc qg::headroom::cell_nets {deck netlist cell folder} {
    set copy [file join $folder devices.spice]
    qg::headroom::device_copy $netlist $cell $copy
    set cellnet [qg::netlist::read $copy $cell]
    set devices [dict get $cellnet devices]
    if {![llength $devices]} {
        error "quellgen headroom: .subckt $cell in $netlist holds no device"
    }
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
    return [list $devices $nets $nodes]
}

# One operating point with extra lines after the netlist; writes its files and table in folder and
# returns the least record, as qg::headroom::least gives it
proc qg::headroom::point {deck header netlist cell folder temp extra} {
    file mkdir $folder

    # every net a device touches, printed as v_1, v_2, ... except ground
    lassign [qg::headroom::cell_nets $deck $netlist $cell $folder] devices nets nodes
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

# Waveforms of a wrdata file written with wr_singlescale and wr_vecnames: {time {T ...} nodes {NODE {V ...} ...}}
# for the nodes asked for, each read from its column v(NODE). A missing file or column, a value that
# is not a number, a short row, time going back or fewer than two time points is an error.
proc qg::headroom::waveforms {path nodes} {
    if {![file isfile $path] || ![file readable $path]} {
        error "quellgen headroom: the waveform file $path is missing"
    }
    set lines [split [string trim [qg::read_file $path]] \n]
    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lindex $header 0] ne "time"} {
        error "quellgen headroom: $path does not begin with a header whose first column is time ('[string trim [lindex $lines 0]]')"
    }

    # find each node's column
    set columns {}
    foreach node $nodes {
        set index [lsearch -exact $header [string tolower "v($node)"]]
        if {$index < 0} {
            error "quellgen headroom: $path has no column v($node)"
        }
        dict set columns $node $index
    }

    # read every row
    set times {}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "quellgen headroom: $path line $number has [llength $words] values, the header names [llength $header] columns"
        }
        foreach word $words name $header {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]
                    || [string match -nocase *inf* $word]} {
                error "quellgen headroom: $path line $number: the $name value '$word' is not a number"
            }
        }
        set time [lindex $words 0]
        if {[llength $times] && $time < [lindex $times end]} {
            error "quellgen headroom: $path line $number: time goes back from [lindex $times end] to $time s"
        }
        lappend times $time
        dict for {node index} $columns {
            dict lappend values $node [lindex $words $index]
        }
    }
    if {[llength $times] < 2} {
        error "quellgen headroom: $path holds fewer than two time points ([llength $times])"
    }
    return [dict create time $times nodes $values]
}

# Greatest temperature rise over the thermal nodes of a transient: {rise_k K node N time_s T}. On equal
# rises the earlier node of the list holds, and then the earlier time.
proc qg::headroom::hottest {waveforms nodes} {
    if {![llength $nodes]} {
        error "quellgen headroom: no thermal node to read a temperature from"
    }
    set best {}
    foreach node $nodes {
        set found [largest $waveforms $node 0]
        if {![llength $best] || [dict get $found reverse_v] > [dict get $best rise_k]} {
            set best [dict create rise_k [dict get $found reverse_v] node $node time_s [dict get $found time_s]]
        }
    }
    return $best
}

# Largest of V(plus) - V(minus) over a transient and its time: {reverse_v V time_s T}. Node 0 is ground.
# On equal values the earlier time holds.
proc qg::headroom::largest {waveforms plus minus} {
    set times [dict get $waveforms time]
    set zeros [lrepeat [llength $times] 0.0]
    set sides {}
    foreach node [list $plus $minus] {
        if {$node eq "0"} {
            lappend sides $zeros
        } elseif {[dict exists $waveforms nodes $node]} {
            lappend sides [dict get $waveforms nodes $node]
        } else {
            error "quellgen headroom: no waveform of node $node"
        }
    }
    lassign $sides high low
    set best {}
    foreach time $times first $high second $low {
        set value [expr {$first - $second}]
        if {![llength $best] || $value > [lindex $best 0]} {
            set best [list $value $time]
        }
    }
    return [dict create reverse_v [lindex $best 0] time_s [lindex $best 1]]
}

# Every pair of every device over a transient, judged as qg::headroom::judge does on each pair's
# largest reverse voltage. nodes maps each net to its deck node. Each record also holds time_s, the
# time of its largest reverse voltage.
proc qg::headroom::pulse_judge {devices nodes waveforms} {
    if {![llength $devices]} {
        error "quellgen headroom: there is no device to judge"
    }
    set found {}
    set records {}
    foreach device $devices {
        qg::headroom::device_check $device
        set name [dict get $device name]

        # the largest of each pair, once for each pair of nodes
        set reverses {}
        set times {}
        dict for {pair ends} [qg::headroom::terminals] {
            set ends [lmap terminal $ends {
                set net [dict get $device $terminal]
                if {![dict exists $nodes $net]} {
                    error "quellgen headroom: no deck node for net $net of device $name"
                }
                dict get $nodes $net
            }]
            if {![dict exists $found $ends]} {
                if {[catch {qg::headroom::largest $waveforms {*}$ends} largest]} {
                    error "$largest (device $name)"
                }
                dict set found $ends $largest
            }
            dict set reverses $pair [dict get $found $ends reverse_v]
            dict set times $pair [dict get $found $ends time_s]
        }

        foreach record [qg::headroom::device_records $device $reverses] {
            dict set record time_s [dict get $times [dict get $record pair]]
            lappend records $record
        }
    }
    return $records
}

# Least margin of transient records, as qg::headroom::least gives it, with the time of its reverse voltage
proc qg::headroom::pulse_least {records} {
    set least [qg::headroom::least $records]
    foreach record $records {
        if {[dict get $record device] eq [dict get $least device] && [dict get $record pair] eq [dict get $least pair]} {
            return [dict merge $least [dict create time_s [dict get $record time_s]]]
        }
    }
    error "quellgen headroom: the least margin's record of [dict get $least device] is lost"
}

# Least margin of a transient in words, with the time of the reverse voltage
proc qg::headroom::pulse_line {least} {
    return "[qg::headroom::least_line $least], at [format %.3f [expr {[dict get $least time_s] * 1e9}]] ns"
}

# Plain-text table of a transient: each node's range, every judged pair, the pairs left out and the
# collector-substrate log
proc qg::headroom::pulse_table {cell temp sources nodes waveforms records least} {
    set times [dict get $waveforms time]
    set lines [list "$cell pulse margin at [format %g $temp] C over the whole transient, minimum breakdown from the SG13G2 process specification, section 3.1"]
    dict for {what path} $sources {
        lappend lines "  $what: $path"
    }
    lappend lines [format "  %d time points from %.3f to %.3f ns" [llength $times] \
        [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}]]

    lappend lines "" "net voltages over the transient (least and largest, V at ns):"
    foreach net [lsort -dictionary [dict keys $nodes]] {
        set node [dict get $nodes $net]
        if {$node eq "0"} {
            lappend lines [format "  %-12s %-20s ground" $net ($node)]
            continue
        }
        set high [qg::headroom::largest $waveforms $node 0]
        set low [qg::headroom::largest $waveforms 0 $node]
        lappend lines [format "  %-12s %-20s %10.6f at %8.3f %10.6f at %8.3f" $net ($node) \
            [expr {-[dict get $low reverse_v]}] [expr {[dict get $low time_s] * 1e9}] \
            [dict get $high reverse_v] [expr {[dict get $high time_s] * 1e9}]]
    }

    lappend lines "" "judged pairs (margin = breakdown - largest reverse voltage):"
    lappend lines [format "  %-10s %-9s %-4s %-6s %10s %9s %12s %10s" device model pair rating reverse_v time_ns breakdown_v margin_v]
    foreach record $records {
        if {[dict get $record judged]} {
            lappend lines [format "  %-10s %-9s %-4s %-6s %10.6f %9.3f %12.3f %10.6f" [dict get $record device] \
                [dict get $record model] [dict get $record pair] [dict get $record rating] \
                [dict get $record reverse_v] [expr {[dict get $record time_s] * 1e9}] \
                [dict get $record breakdown_v] [dict get $record margin_v]]
        }
    }
    lappend lines "" {*}[qg::headroom::unjudged_lines $records]

    lappend lines "" "collector-substrate largest reverse voltage (logged, not judged: no table value covers it):"
    foreach record $records {
        if {[dict get $record pair] eq "C-S"} {
            lappend lines [format "  %-10s %10.6f V at %8.3f ns" [dict get $record device] \
                [dict get $record reverse_v] [expr {[dict get $record time_s] * 1e9}]]
        }
    }
    lappend lines "" "least margin: [qg::headroom::pulse_line $least]"
    return [join $lines \n]\n
}

# Temperature of the analyses of an ngspice log, which must all run at one
proc qg::headroom::log_temperature {log} {
    set text [qg::read_file $log]
    set found [lsort -unique -real [lmap {- value} [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+)} $text] {
        set value
    }]]
    if {![llength $found]} {
        error "quellgen headroom: $log tells no analysis temperature"
    }
    if {[llength $found] > 1} {
        error "quellgen headroom: ngspice ran at [join [lmap value $found {format %g $value}] {, }] C in one run ($log)"
    }
    return [lindex $found 0]
}

# The deck's wire element: {outer inner}, the node at the cell's rail and the node of the cell's port
# behind the cell's own wiring, exactly one rwire line
proc qg::headroom::wire_ends {deck} {
    set found {}
    foreach line [split [qg::read_file $deck] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq "rwire"} {
            lappend found [list [string tolower [lindex $words 1]] [string tolower [lindex $words 2]]]
        }
    }
    if {[llength $found] != 1} {
        error "quellgen headroom: $deck must hold exactly one rwire line, not [llength $found]"
    }
    return [lindex $found 0]
}

# One transient run of a deck with the header, the netlist and extra lines, and the least margin of
# every junction over the whole transient. figures are the names the deck itself prints; rail, when
# given, is the deck's wire element as qg::headroom::wire_ends gives it. Writes run.sp, run.log,
# devices.spice, pulse.data and pulse.txt in folder. Returns {pulse_margin_v M device D pair P rating R
# reverse_v V breakdown_v B time_s T figures {NAME VALUE ...} rise_k K hottest NODE hottest_s T}; a
# negative margin is returned like any other.
proc qg::headroom::pulse {deck header netlist cell folder extra figures {rail {}}} {
    foreach {what path} [list deck $deck header $header netlist $netlist] {
        if {![file isfile $path] || ![file readable $path]} {
            error "quellgen headroom: the $what $path is missing"
        }
    }
    file mkdir $folder

    # every net a device touches and its deck node
    lassign [qg::headroom::cell_nets $deck $netlist $cell $folder] devices nets nodes

    # A port behind the wire is judged at the rail's node: the devices that carry no current sit on
    # the rail, and the lumped wire stands for the path of those that do.
    if {[llength $rail]} {
        lassign $rail outer inner
        dict for {net node} $nodes {
            if {$node eq $inner} {
                dict set nodes $net $outer
            }
        }
    }
    set written {}
    foreach net $nets {
        set node [dict get $nodes $net]
        if {$node ne "0" && $node ni $written} {
            lappend written $node
        }
    }
    if {![llength $written]} {
        error "quellgen headroom: every net of $cell is on ground in $deck, so no junction can be reverse biased"
    }

    # the kit's subcircuits hold each device's temperature rise above ambient on node t, in V a K
    set instance [dict get [qg::headroom::instance $deck $cell] name]
    set thermal [lmap device $devices {string tolower "$instance.[dict get $device name].t"}]
    lappend written {*}$thermal

    # Write every node's waveform after the deck's tran and take each pair's largest in Tcl, because
    # the largest of a difference cannot be had from the largest of each node.
    set data pulse.data
    set lines [concat [list ".include [file normalize $header]" ".include [file normalize $netlist]"] $extra \
        [list ".control" "set wr_singlescale" "set wr_vecnames" \
            "wrdata $data [join [lmap node $written {string cat v( $node )}] { }]" ".endc"]]
    set printed [qg::spice::run $folder [qg::spice::compose $deck $lines] $figures]
    set temp [qg::headroom::log_temperature [file join $folder run.log]]

    # judge the largest reverse voltage of every pair
    set waveforms [qg::headroom::waveforms [file join $folder $data] $written]
    set records [qg::headroom::pulse_judge $devices $nodes $waveforms]
    set least [qg::headroom::pulse_least $records]
    set hottest [qg::headroom::hottest $waveforms $thermal]
    set sources [dict create deck $deck header $header netlist $netlist waveforms [file join $folder $data]]
    if {[llength $extra]} {
        dict set sources "added lines" [join $extra "; "]
    }
    set heat [format "hottest device: %.1f K above ambient on %s at %.3g s" [dict get $hottest rise_k] \
        [dict get $hottest node] [dict get $hottest time_s]]
    qg::write_file "[qg::headroom::pulse_table $cell $temp $sources $nodes $waveforms $records $least]$heat\n" \
        [file join $folder pulse.txt]
    return [dict create pulse_margin_v [dict get $least margin_v] device [dict get $least device] \
        pair [dict get $least pair] rating [dict get $least rating] reverse_v [dict get $least reverse_v] \
        breakdown_v [dict get $least breakdown_v] time_s [dict get $least time_s] figures $printed \
        rise_k [dict get $hottest rise_k] hottest [dict get $hottest node] hottest_s [dict get $hottest time_s]]
}
