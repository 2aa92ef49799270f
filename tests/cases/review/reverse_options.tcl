# Reverse diode options probe
#   tclsh tests/cases/review/reverse_options.tcl    (make review runs it)

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach file {files spice corners sweep} {
    source [file join $root src $file.tcl]
}
set folder [file join $root build review reverse_options]
set string [file join $root tests cases review string4_ideal.inc]
file mkdir $folder

# Take 4.0 V as well under the 6.5 V limit. With vss positive the string's first-stage base-collector
# junctions see the peak less one substrate diode drop, and their BVCBO is 3.8 V.
set bar 4.0
set limit 6
set ladder {1 2 4 8 16}
set most 64
set resistances {0 0.45}
set gmin 1e-12

# Options with their pins (c b e bn), the BVCBO of the reverse-biased base-collector junction in the
# SG13G2 process specification, section 3.1, and the deck's emitter cap a chip
set options {
    a {device npn13G2 pins {vdd 0 0 0} bvcbo 3.8 cap 4000
        sizes {{nx 10}} counts {9}}
    b {device npn13G2V pins {vdd 0 0 0} bvcbo 7.0 cap 800
        sizes {{nx 4 le 2.5} {nx 8 le 2.5} {nx 4 le 5} {nx 8 le 5}} counts search}
    c {device npn13G2 pins {vdd vdd vdd 0} bvcbo {} cap 4000
        sizes {{nx 10}} counts {9 30 100}}
}

# Kit model figures

proc size_name {size} {
    set name "Nx=[dict get $size nx]"
    if {[dict exists $size le]} {
        append name " le=[dict get $size le]u"
    }
    return $name
}

proc instance {device size} {
    switch -- $device {
        npn13G2 {
            return "npn13G2 Nx=[dict get $size nx]"
        }
        npn13G2V {
            return "npn13G2v Nx=[dict get $size nx] le=[dict get $size le]e-6"
        }
    }
    error "reverse_options: no device $device"
}

# Outline of the PCell's pSD ring, from its drawing code
proc outline {device size} {
    set nx [dict get $size nx]
    switch -- $device {
        npn13G2 {
            if {$nx != 10} {
                error "reverse_options: the npn13G2 outline is known at Nx = 10 only"
            }
            return {23.35 7.11}
        }
        npn13G2V {
            return [list [expr {7.74 + ($nx - 1) * 2.34}] [expr {6.2 + [dict get $size le]}]]
        }
    }
    error "reverse_options: no device $device"
}

# Thermal and substrate resistances of the model card, with le in um
proc thermal_resistance {device size} {
    set nx [dict get $size nx]
    if {$device eq "npn13G2"} {
        return [expr {3.26e3 * pow(4.0 / $nx, 0.9)}]
    }
    return [expr {1.55e3 * (2.5 / [dict get $size le]) * pow(4.0 / $nx, 0.88)}]
}

proc substrate_resistance {device size} {
    set nx [dict get $size nx]
    if {$device eq "npn13G2"} {
        return [expr {300.0 + 100 * $nx}]
    }
    return [expr {(300.0 + 400 * $nx) * pow([dict get $size le] / 2.5, 0.85)}]
}

# Decks

proc devices {device size pins count} {
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "xq$index [join $pins] [instance $device $size]"
    }
    return $lines
}

proc voltage {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# Pull the tlp bench's pulse out of vdd through 0.1 ohm, so that vss stands positive
proc reverse_deck {title header devices} {
    set lines [list $title ".include $header" ".option method=gear" {*}$devices \
        "ipulse 0 pad pulse(0 -1.33 1n 2n 2n 98n 400n)" "rnorton pad 0 1k" "rwire pad vdd 0.1" \
        ".control" "tran 0.1n 130n" "meas tran low min v(pad)" "let peak = -low" {echo "vpeak_v = $&peak"} \
        "let hottest = v(xq1.t)" "meas tran rise max hottest" {echo "rise_k = $&rise"}]
    foreach {name vector unit} {pad v(pad) v rail v(vdd) v substrate v(xq1.s1) v heat v(xq1.t) k} {
        lappend lines "meas tran ${name}_late find $vector at=99n" "echo \"${name}_late_$unit = \$&${name}_late\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The option stands across the rails and the string behind its own wire, so the option sees the
# string's voltage plus the wire's drop.
proc forward_deck {title header string devices pins resistance} {
    set wire [expr {$resistance > 0 ? "rwire vdd inner $resistance" : "vwire vdd inner 0"}]
    lassign $pins collector base
    set lines [list $title ".include $header" ".include $string" ".option method=gear" {*}$devices \
        "xstring inner 0 string4" $wire "ipulse 0 vdd pulse(0 1.33 1n 2n 2n 98n 400n)" "rnorton vdd 0 1k" \
        ".control" "tran 0.1n 130n" "meas tran string_peak max v(inner)" {echo "string_v = $&string_peak"} \
        "meas tran rail_peak max v(vdd)" {echo "rail_v = $&rail_peak"} \
        "let collector_base = [voltage $collector] - [voltage $base]" "meas tran bc max collector_base" \
        {echo "bc_v = $&bc"} "let collector_substrate = [voltage $collector] - v(xq1.s1)" \
        "meas tran cs max collector_substrate" {echo "cs_v = $&cs"} ".endc" ".end"]
    return [join $lines \n]\n
}

proc leak_deck {title header devices} {
    set lines [list $title ".include $header" {*}$devices "vsupply vdd 0 {vdd}" ".control" "op" \
        "let leak = -i(vsupply) * 1e9" {echo "leak_na = $&leak"} ".endc" ".end"]
    return [join $lines \n]\n
}

# A sweep up from 0 V reaches the rail's operating point by continuation, a check on the op, which can
# settle on a wrong solution after gmin stepping on many shorted devices.
proc sweep_deck {title header devices rail} {
    set lines [list $title ".include $header" {*}$devices "vsupply vdd 0 {vdd}" ".control" \
        "dc vsupply 0 $rail [expr {$rail / 24.0}]" "let swept = -i(vsupply) * 1e9" "let last = length(swept) - 1" \
        "let ending = swept\[last\]" "let top = v(vdd)\[last\]" {echo "swept_na = $&ending"} \
        {echo "swept_v = $&top"} ".endc" ".end"]
    return [join $lines \n]\n
}

# Pickers

proc finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

# Greatest of {label value} pairs
proc worst {pairs} {
    if {![llength $pairs]} {
        error "reverse_options: no figure to pick the worst of"
    }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![finite [lindex $pair 1]]} {
            error "reverse_options: '$pair' is not a label and a number"
        }
        if {![llength $best] || [lindex $pair 1] > [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# Fewest count whose runs converge at every corner, or nothing; statuses maps count to corner to ok or aborted
proc fewest_converging {statuses corners} {
    set found ""
    foreach count [lsort -integer [dict keys $statuses]] {
        set all 1
        foreach corner $corners {
            if {![dict exists $statuses $count $corner]} {
                error "reverse_options: count $count has no run at $corner"
            }
            set status [dict get $statuses $count $corner]
            if {$status ni {ok aborted}} {
                error "reverse_options: count $count at $corner has status '$status'"
            }
            if {$status ne "ok"} {
                set all 0
            }
        }
        if {$all && $found eq ""} {
            set found $count
        }
    }
    return $found
}

# Reason a candidate fails the choice, or nothing when it meets every part
proc shortfall {row bar} {
    foreach key {converged peak forward margin leak area} {
        if {![dict exists $row $key]} {
            error "reverse_options: the candidate has no $key"
        }
    }
    if {![dict get $row converged]} {
        return "aborts with vss positive"
    }
    if {![finite [dict get $row peak]]} {
        error "reverse_options: the peak '[dict get $row peak]' is not a number"
    }
    if {[dict get $row peak] > $bar} {
        return "peak above $bar V with vss positive"
    }
    if {![dict get $row forward]} {
        return "aborts with vdd positive"
    }
    if {[dict get $row margin] eq ""} {
        return "no rated junction"
    }
    if {[dict get $row margin] <= 0} {
        return "no margin with vdd positive"
    }
    if {![dict get $row leak]} {
        return "leakage undecided"
    }
    return ""
}

# Least area, fewer emitters on a tie, then the first given
proc least_area {rows} {
    if {![llength $rows]} {
        return {}
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set area [dict get $row area]
        set least [dict get $best area]
        if {$area < $least || ($area == $least && [dict get $row emitters] < [dict get $best emitters])} {
            set best $row
        }
    }
    return $best
}

# Check the pickers
proc expect_pick {name script wanted} {
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {[string match "error*" $wanted] ? ![string match "error*" $result] : $result ne $wanted} {
        error "reverse_options: picker check $name gave '$result', not '$wanted'"
    }
}
set pair {a {converged 1 peak 4.0 forward 1 margin 0.001 leak 1 area 2 emitters 5}}
expect_pick worst-1 {worst {{x 1.5} {y 2.5}}} {y 2.5}
expect_pick worst-2 {worst {{y 2.5} {x 1.5}}} {y 2.5}
expect_pick worst-3 {worst {{x 1.5} {y abc}}} error
expect_pick worst-4 {worst {}} error
expect_pick worst-5 {worst {{x 1.5} {y nan}}} error
expect_pick fewest-1 {fewest_converging {3 {p ok q ok} 2 {p ok q aborted}} {p q}} 3
expect_pick fewest-2 {fewest_converging {2 {p aborted q ok} 3 {p ok q ok} 4 {p ok q ok}} {p q}} 3
expect_pick fewest-3 {fewest_converging {2 {p ok q aborted}} {p q}} ""
expect_pick fewest-4 {fewest_converging {2 {p ok}} {p q}} error
expect_pick fewest-5 {fewest_converging {2 {p ok q maybe}} {p q}} error
expect_pick shortfall-1 {shortfall [dict get $pair a] 4.0} ""
expect_pick shortfall-2 {shortfall [dict replace [dict get $pair a] peak 4.001] 4.0} "peak above 4.0 V with vss positive"
expect_pick shortfall-3 {shortfall [dict replace [dict get $pair a] margin 0] 4.0} "no margin with vdd positive"
expect_pick shortfall-4 {shortfall [dict replace [dict get $pair a] margin {}] 4.0} "no rated junction"
expect_pick shortfall-5 {shortfall [dict replace [dict get $pair a] converged 0] 4.0} "aborts with vss positive"
expect_pick shortfall-6 {shortfall [dict replace [dict get $pair a] peak nan] 4.0} error
expect_pick shortfall-7 {shortfall [dict remove [dict get $pair a] margin] 4.0} error
expect_pick shortfall-8 {shortfall [dict replace [dict get $pair a] leak 0] 4.0} "leakage undecided"
expect_pick least-1 {dict get [least_area {{area 3 emitters 1 name x} {area 2 emitters 9 name y}}] name} y
expect_pick least-2 {dict get [least_area {{area 2 emitters 9 name y} {area 3 emitters 1 name x}}] name} y
expect_pick least-3 {dict get [least_area {{area 2 emitters 9 name y} {area 2 emitters 4 name x}}] name} x
puts "reverse_options: pickers checked"

# Draw the PCells

# The kit's PCell library writes its modules to fixed names in TMPDIR, so the run takes a folder of its own.
proc draw_outlines {folder options} {
    set lines [list "import pya" "for name, device, nx, le in \["]
    foreach {option settings} $options {
        foreach size [dict get $settings sizes] {
            set le [expr {[dict exists $size le] ? "\"[dict get $size le]u\"" : "None"}]
            lappend lines "    (\"[size_name $size]\", \"[dict get $settings device]\", [dict get $size nx], $le),"
        }
    }
    lappend lines "\]:" "    layout = pya.Layout()" "    layout.technology_name = \"sg13g2\"" \
        "    parameters = {\"Nx\": nx} if le is None else {\"Nx\": nx, \"le\": le}" \
        "    cell = layout.create_cell(device, \"SG13_dev\", parameters)" \
        "    if cell is None:" "        raise SystemExit(f\"SG13_dev has no PCell {device}\")" \
        "    def region(layer):" "        index = layout.find_layer(layer, 0)" \
        "        return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index)).merged()" \
        "    box = region(14).bbox().to_dtype(layout.dbu)" \
        "    windows = region(33 if device == \"npn13G2\" else 156).count()" \
        "    print(f\"outline {device} {name.replace(' ', '_')} {box.width():.3f} {box.height():.3f} {windows}\")"
    set script [file join $folder outline.py]
    qg::write_file [join $lines \n]\n $script
    set temporary [file join $folder klayout.[pid]]
    file mkdir $temporary
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    try {
        set status [catch {exec env KLAYOUT_PATH=[file join $kit libs.tech klayout] TMPDIR=$temporary \
            klayout -zz -r $script 2>@1} output]
    } finally {
        file delete -force $temporary
    }
    if {$status} {
        error "reverse_options: klayout failed: $output"
    }
    set drawn {}
    foreach line [split $output \n] {
        if {[regexp {^outline (\S+) (\S+) (\S+) (\S+) (\d+)$} $line -> device name width height windows]} {
            dict set drawn $device [string map {_ " "} $name] [list $width $height $windows]
        }
    }
    return $drawn
}

set drawn [draw_outlines $folder $options]
foreach {option settings} $options {
    set device [dict get $settings device]
    foreach size [dict get $settings sizes] {
        if {![dict exists $drawn $device [size_name $size]]} {
            error "reverse_options: klayout drew no $device [size_name $size]"
        }
        lassign [dict get $drawn $device [size_name $size]] width height windows
        lassign [outline $device $size] expected_width expected_height
        if {abs($width - $expected_width) > 0.005 || abs($height - $expected_height) > 0.005 || $windows != [dict get $size nx]} {
            error "reverse_options: $device [size_name $size] draws $width x $height um with $windows emitters,\
                not $expected_width x $expected_height um with [dict get $size nx]"
        }
        puts [format "reverse_options: %s %s outline %.2f x %.2f um, %d emitters, as drawn" \
            $device [size_name $size] $width $height $windows]
    }
}

# Run and report

set corners [qg::corners::read [file join $root signoff quellgen.limits.toml]]
set names [lmap corner $corners {dict get $corner name}]
foreach corner $corners {
    set name [dict get $corner name]
    qg::write_file [qg::corners::header $corner] [file join $folder $name.spice]
}
set results {}
set failures {}

proc option_text {option size count} {
    global options
    return "$option [dict get $options $option device] [size_name [lindex [dict get $options $option sizes] $size]] x$count"
}

proc abort_text {message} {
    set first [lindex [split [string map {" | " \x01} $message] \x01] 0]
    regsub {^quellgen spice: ngspice in \S+: } $first {} first
    return [string trim $first]
}

proc is_abort {message} {
    set lower [string tolower $message]
    return [expr {[string match "*timestep too small*" $lower] || [string match "*simulation(s) aborted*" $lower]}]
}

proc job_for {key} {
    global options folder string names corners
    lassign $key kind option size count corner resistance
    set settings [dict get $options $option]
    set sizing [lindex [dict get $settings sizes] $size]
    set header [file join $folder $corner.spice]
    set lines [devices [dict get $settings device] $sizing [dict get $settings pins] $count]
    set title "reverse diode options probe, [option_text $option $size $count]"
    set tag [string map {" " _ = ""} "$option [size_name $sizing] x$count"]
    switch -- $kind {
        reverse {
            set text [reverse_deck $title $header $lines]
            set figures {vpeak_v rise_k pad_late_v rail_late_v substrate_late_v heat_late_k}
            set run [file join $folder $corner $tag reverse]
        }
        forward {
            set text [forward_deck $title $header $string $lines [dict get $settings pins] $resistance]
            set figures {string_v rail_v bc_v cs_v}
            set run [file join $folder $corner $tag forward_$resistance]
        }
        leak {
            set text [leak_deck $title $header $lines]
            set figures {leak_na}
            set run [file join $folder $corner $tag leak]
        }
        sweep {
            set text [sweep_deck $title $header $lines [dict get [qg::corners::find $corners $corner] vdd]]
            set figures {swept_na swept_v}
            set run [file join $folder $corner $tag sweep]
        }
    }
    return [qg::sweep::job $run $text $figures]
}

proc figure {key name} {
    global results
    lassign [dict get $results $key] status value
    if {$status ne "ok"} {
        error "reverse_options: [lindex $key 0] run of [option_text {*}[lrange $key 1 3]] at [lindex $key 4] did not end"
    }
    return [dict get $value $name]
}

proc report_group {group} {
    global results options resistances
    lassign $group phase option size count corner
    set where "reverse_options: [option_text $option $size $count], $corner"
    if {$phase eq "reverse"} {
        lassign [dict get $results [list reverse $option $size $count $corner {}]] status value
        if {$status eq "ok" && $option eq "c"} {
            puts [format "%s, vss positive: peak %.3f V, thermal node at most %.1f K" $where \
                [dict get $value vpeak_v] [dict get $value rise_k]]
        } elseif {$status eq "ok"} {
            puts [format "%s, vss positive: peak %.3f V, hottest device %.0f K above ambient" $where \
                [dict get $value vpeak_v] [dict get $value rise_k]]
        } else {
            puts "$where, vss positive: aborted ([abort_text $value])"
        }
        return
    }
    set parts {}
    set rails {}
    foreach resistance $resistances {
        lassign [dict get $results [list forward $option $size $count $corner $resistance]] status value
        if {$status ne "ok"} {
            lappend parts "aborted at $resistance ohm ([abort_text $value])"
            continue
        }
        lappend rails [format "%.3f V at %s ohm" [dict get $value rail_v] $resistance]
        set last $value
    }
    if {[info exists last]} {
        set text "string [format %.3f [dict get $last string_v]] V, rail [join $rails { and }]"
        set rated [dict get $options $option bvcbo]
        if {$rated ne ""} {
            append text [format ", base-collector %.3f V against %.1f V (margin %+.3f V)" [dict get $last bc_v] \
                $rated [expr {$rated - [dict get $last bc_v]}]]
        }
        append text [format ", collector-substrate %.3f V" [dict get $last cs_v]]
        lappend parts $text
    }
    lassign [dict get $results [list leak $option $size $count $corner {}]] status value
    lassign [dict get $results [list sweep $option $size $count $corner {}]] sweepStatus swept
    set text [expr {$status eq "ok" ? [format "leakage %.4g nA" [dict get $value leak_na]] : "leakage op failed"}]
    if {$sweepStatus eq "ok"} {
        append text [format " (%.4g nA swept)" [dict get $swept swept_na]]
    } else {
        append text " (sweep aborted: [abort_text $swept])"
    }
    lappend parts $text
    puts "$where, vdd positive: [join $parts {; }]"
}

proc record_run {key result} {
    global results pending failures
    dict set results $key $result
    lassign $result status value
    if {$status ne "ok" && ![is_abort $value]} {
        lappend failures "[lindex $key 0] run of [option_text {*}[lrange $key 1 3]] at [lindex $key 4]: $value"
    }
    set group [list [expr {[lindex $key 0] eq "reverse" ? "reverse" : "rail"}] {*}[lrange $key 1 4]]
    dict incr pending $group -1
    if {[dict get $pending $group] == 0} {
        report_group $group
    }
}

# Run the keys not yet run, at most limit ngspice runs at once
proc run_keys {keys} {
    global results pending limit failures
    set jobs {}
    set pending {}
    foreach key $keys {
        if {[dict exists $results $key]} {
            continue
        }
        lappend jobs $key [job_for $key]
        dict incr pending [list [expr {[lindex $key 0] eq "reverse" ? "reverse" : "rail"}] {*}[lrange $key 1 4]]
    }
    if {[llength $jobs]} {
        qg::sweep::pool $jobs $limit ::record_run
    }
    if {[llength $failures]} {
        error "reverse_options: [llength $failures] runs failed: [lindex $failures 0]"
    }
}

proc reverse_keys {option size counts} {
    global names
    set keys {}
    foreach count $counts {
        foreach corner $names {
            lappend keys [list reverse $option $size $count $corner {}]
        }
    }
    return $keys
}

proc statuses {option size} {
    global results
    set table {}
    dict for {key result} $results {
        lassign $key kind keyOption keySize count corner
        if {$kind eq "reverse" && $keyOption eq $option && $keySize == $size} {
            dict set table $count $corner [expr {[lindex $result 0] eq "ok" ? "ok" : "aborted"}]
        }
    }
    return $table
}

# worst peak with vss positive over the corners, or nothing when a corner aborts
proc reverse_worst {option size count} {
    global results names
    set pairs {}
    foreach corner $names {
        lassign [dict get $results [list reverse $option $size $count $corner {}]] status value
        if {$status ne "ok"} {
            return {}
        }
        lappend pairs [list $corner [dict get $value vpeak_v]]
    }
    return [worst $pairs]
}

# Run the ladder, doubling past it until a count converges at every corner
set searched {}
set keys {}
foreach {option settings} $options {
    for {set size 0} {$size < [llength [dict get $settings sizes]]} {incr size} {
        set counts [dict get $settings counts]
        if {$counts eq "search"} {
            dict set searched [list $option $size] $ladder
            set counts $ladder
        }
        lappend keys {*}[reverse_keys $option $size $counts]
    }
}
run_keys $keys
while 1 {
    set keys {}
    dict for {search counts} $searched {
        if {[fewest_converging [statuses {*}$search] $names] eq "" && [lindex $counts end] < $most} {
            set next [expr {min(2 * [lindex $counts end], $most)}]
            dict lappend searched $search $next
            lappend keys {*}[reverse_keys {*}$search $next]
        }
    }
    if {![llength $keys]} {
        break
    }
    run_keys $keys
}

# Refine below the ladder's first converging count
set keys {}
set fewest {}
dict for {search counts} $searched {
    set first [fewest_converging [statuses {*}$search] $names]
    if {$first eq ""} {
        puts "reverse_options: [lrange [option_text {*}$search 0] 0 end-1]: no count up to $most converges at every corner"
        continue
    }
    set below 0
    foreach count $counts {
        if {$count < $first} {
            set below $count
        }
    }
    for {set count [expr {$below + 1}]} {$count < $first} {incr count} {
        lappend keys {*}[reverse_keys {*}$search $count]
    }
}
run_keys $keys

# Run on past the fewest until a count keeps its peak under the bar, and a little past both
set candidates {}
dict for {search counts} $searched {
    set first [fewest_converging [statuses {*}$search] $names]
    if {$first eq ""} {
        continue
    }
    dict set fewest $search $first
    set under ""
    for {set count $first} {$count <= $most} {incr count} {
        run_keys [reverse_keys {*}$search $count]
        set peak [reverse_worst {*}$search $count]
        if {$under eq "" && [llength $peak] && [lindex $peak 1] <= $bar} {
            set under $count
        }
        if {$count >= $first + 2 && $under ne "" && $count > $under} {
            break
        }
    }
    for {set past $first} {$past <= min($count, $most)} {incr past} {
        lappend candidates [list {*}$search $past]
    }
}
foreach {option settings} $options {
    if {[dict get $settings counts] ne "search"} {
        for {set size 0} {$size < [llength [dict get $settings sizes]]} {incr size} {
            foreach count [dict get $settings counts] {
                lappend candidates [list $option $size $count]
            }
        }
    }
}

# Run the candidates with vdd positive and at the rail
set keys {}
foreach candidate $candidates {
    foreach corner $names {
        foreach resistance $resistances {
            lappend keys [list forward {*}$candidate $corner $resistance]
        }
        lappend keys [list leak {*}$candidate $corner {}] [list sweep {*}$candidate $corner {}]
    }
}
run_keys $keys

# Compare each figure kind with a hand calculation

# temperature rise: the device's power at 99 ns, less its substrate resistor's, times the model's thermal
# resistance. Option c is only reported, because its thermal node does not follow the power.
set unheated {}
dict for {key result} $results {
    lassign $key kind option size count corner
    if {$kind ne "reverse" || [lindex $result 0] ne "ok"} {
        continue
    }
    set settings [dict get $options $option]
    set sizing [lindex [dict get $settings sizes] $size]
    set value [lindex $result 1]
    set rail [dict get $value rail_late_v]
    set current [expr {($rail - [dict get $value pad_late_v]) / 0.1 / $count}]
    set resistor [expr {pow([dict get $value substrate_late_v], 2) / [substrate_resistance [dict get $settings device] $sizing]}]
    set hand [expr {(-$rail * $current - $resistor) * [thermal_resistance [dict get $settings device] $sizing]}]
    if {$option eq "c"} {
        dict set unheated [list $count $corner] [list [dict get $value heat_late_k] $hand]
        continue
    }
    if {abs([dict get $value heat_late_k] - $hand) > 0.03 * abs($hand) + 0.5} {
        error "reverse_options: [option_text $option $size $count] at $corner heats by [dict get $value heat_late_k] K\
            at 99 ns, against the hand calculation's $hand K"
    }
}
puts "reverse_options: every temperature rise of options a and b at 99 ns is within 3% of power times thermal resistance"
dict for {where figures} $unheated {
    lassign $where count corner
    lassign $figures model hand
    puts [format "reverse_options: option c x%d at %s: the thermal node reads %.1f K at 99 ns, against %.1f K from the hand calculation" \
        $count $corner $model $hand]
}

# peak with vss positive on the collector-substrate option at 9 devices: the Norton resistor against the
# substrate resistors in parallel, with the diode drop left out
foreach corner $names {
    set peak [figure [list reverse c 0 9 $corner {}] vpeak_v]
    set parallel [expr {[substrate_resistance npn13G2 {nx 10}] / 9}]
    set hand [expr {1.33 / (1e-3 + 1 / $parallel)}]
    if {abs($peak - $hand) > 0.03 * $hand} {
        error "reverse_options: option c x9 at $corner peaks at $peak V with vss positive, against the hand calculation's $hand V"
    }
}
puts "reverse_options: option c x9 peaks within 3% of 1.33 A into 1 kohm against 9 substrate resistors"

# rail with vdd positive: the string's peak plus the wire's drop, and the base-collector junction on the rail
foreach candidate $candidates {
    lassign $candidate option size count
    foreach corner $names {
        foreach resistance $resistances {
            set key [list forward {*}$candidate $corner $resistance]
            if {[lindex [dict get $results $key] 0] ne "ok"} {
                continue
            }
            set rail [figure $key rail_v]
            set hand [expr {[figure $key string_v] + $resistance * (1.33 - $rail / 1000)}]
            if {abs($rail - $hand) > 0.01} {
                error "reverse_options: [option_text {*}$candidate] at $corner, $resistance ohm: rail $rail V, hand calculation $hand V"
            }
            if {[dict get $options $option pins] eq {vdd 0 0 0} && abs([figure $key bc_v] - $rail) > 1e-6} {
                error "reverse_options: [option_text {*}$candidate] at $corner: base-collector [figure $key bc_v] V off the rail's $rail V"
            }
        }
    }
}
puts "reverse_options: every rail peak is the string's peak plus its wire's drop within 10 mV"

# Leakage as {nA state}: checked when the op and the sweep agree within 2%, swept when they differ or the
# op failed, unchecked when only the op ended, failed when neither did
proc leakage {candidate corner} {
    global results corners
    lassign [dict get $results [list leak {*}$candidate $corner {}]] status value
    lassign [dict get $results [list sweep {*}$candidate $corner {}]] sweepStatus swept
    if {$sweepStatus eq "ok"} {
        set rail [dict get [qg::corners::find $corners $corner] vdd]
        if {abs([dict get $swept swept_v] - $rail) > 1e-6} {
            error "reverse_options: the leakage sweep of [option_text {*}$candidate] at $corner ends at\
                [dict get $swept swept_v] V, not $rail V"
        }
        set last [dict get $swept swept_na]
        if {$status eq "ok" && abs([dict get $value leak_na] - $last) <= 0.02 * abs($last) + 1e-4} {
            return [list [dict get $value leak_na] checked]
        }
        return [list $last swept]
    }
    if {$status eq "ok"} {
        return [list [dict get $value leak_na] unchecked]
    }
    return {- failed}
}

# leakage at every corner: the operating point against the sweep's last point, which must sit on the rail
set states {}
foreach candidate $candidates {
    foreach corner $names {
        lassign [leakage $candidate $corner] leak state
        dict incr states $state
        lassign [dict get $results [list leak {*}$candidate $corner {}]] status value
        lassign [dict get $results [list sweep {*}$candidate $corner {}]] sweepStatus swept
        set op [expr {$status eq "ok" ? [format "%.4g nA" [dict get $value leak_na]] : "failed ([abort_text $value])"}]
        set sweep [expr {$sweepStatus eq "ok" ? [format "%.4g nA" [dict get $swept swept_na]] : "aborted ([abort_text $swept])"}]
        if {$state ne "checked"} {
            puts "reverse_options: [option_text {*}$candidate] at $corner: leakage $state, the op gives $op and the sweep $sweep"
        }
    }
}
puts "reverse_options: leakage runs by state: $states"

# leakage at typ_25: ngspice's gmin across each reverse-biased junction (two base-collector and one
# collector-substrate, or the last alone when the collector and base are one net)
set typical [qg::corners::find $corners typ_25]
foreach candidate $candidates {
    lassign $candidate option size count
    lassign [dict get $options $option pins] collector base
    set junctions [expr {$collector eq $base ? 1 : 3}]
    set hand [expr {$count * $junctions * $gmin * [dict get $typical vdd] * 1e9}]
    lassign [leakage $candidate typ_25] leak state
    if {$state eq "failed"} {
        continue
    }
    if {$leak < 0.95 * $hand || $leak > 1.2 * $hand} {
        error "reverse_options: [option_text {*}$candidate] leaks $leak nA at typ_25, against $hand nA of gmin from the hand calculation"
    }
}
puts "reverse_options: every typ_25 leakage that ended is within -5% and +20% of gmin across the reverse-biased junctions"

# Tabulate

# substrate resistors of option c carry the current that the 1 kohm Norton resistor leaves
foreach count [dict get $options c counts] {
    set parallel [expr {[substrate_resistance npn13G2 {nx 10}] / $count}]
    set key [list reverse c 0 $count typ_25 {}]
    set current [expr {([figure $key rail_late_v] - [figure $key pad_late_v]) / 0.1}]
    puts [format "reverse_options: option c x%d at typ_25: %.1f ohm of substrate resistors in parallel, %.3f A of\
        1.33 A through them, %.1f V across them" $count $parallel $current [expr {-[figure $key rail_late_v]}]]
}

proc shown {value format} {
    return [expr {[string is double -strict $value] ? [format $format $value] : $value}]
}

proc csv_field {text} {
    if {[string first , $text] < 0 && [string first \" $text] < 0} {
        return $text
    }
    return "\"[string map {\" \"\"} $text]\""
}

set rows {}
set csv [list "option,device,size,count,corner,vss_peak_v,rise_k,string_peak_v,rail_peak_v,bc_reverse_v,bc_margin_v,cs_reverse_v,leak_na,area_um2,emitters,note"]
foreach {option settings} $options {
    set device [dict get $settings device]
    set rated [dict get $settings bvcbo]
    for {set size 0} {$size < [llength [dict get $settings sizes]]} {incr size} {
        set sizing [lindex [dict get $settings sizes] $size]
        lassign [outline $device $sizing] width height
        set table [statuses $option $size]
        foreach count [lsort -integer [dict keys $table]] {
            set candidate [expr {[list $option $size $count] in $candidates}]
            set area [expr {$count * $width * $height}]
            set emitters [expr {$count * [dict get $sizing nx]}]
            set converged 0
            set rises {}
            set bcs {}
            set css {}
            set strings {}
            set leaks {}
            set leakChecked 1
            set forward 1
            set forwardRuns 0
            set aborting {}
            foreach corner $names {
                set note ""
                lassign [dict get $results [list reverse $option $size $count $corner {}]] status value
                set peak -
                set rise -
                if {$status ne "ok"} {
                    lappend aborting $corner
                }
                if {$status eq "ok"} {
                    incr converged
                    set peak [format %.3f [dict get $value vpeak_v]]
                    set rise [format %.0f [dict get $value rise_k]]
                    if {$option eq "c"} {
                        set note "thermal node does not follow the power"
                    } else {
                        lappend rises [list $corner [dict get $value rise_k]]
                    }
                } else {
                    set note "aborted: [abort_text $value]"
                }
                set line [list $option $device [size_name $sizing] $count $corner $peak $rise]
                if {$candidate} {
                    set cornerPairs {}
                    foreach resistance $resistances {
                        lassign [dict get $results [list forward $option $size $count $corner $resistance]] status value
                        if {$status ne "ok"} {
                            set forward 0
                            append note " forward $resistance ohm aborted: [abort_text $value]"
                            continue
                        }
                        lappend cornerPairs $value
                        incr forwardRuns
                        lappend bcs [list "$corner $resistance ohm" [dict get $value bc_v]]
                        lappend css [list "$corner $resistance ohm" [dict get $value cs_v]]
                        lappend strings [list "$corner $resistance ohm" [dict get $value string_v]]
                    }
                    lassign [leakage [list $option $size $count] $corner] leak state
                    if {$state ne "checked"} {
                        append note " leakage $state"
                    }
                    if {$state in {unchecked failed}} {
                        set leakChecked 0
                    }
                    lappend leaks $corner [expr {$state eq "failed" ? "failed" : $leak}]
                    if {[llength $cornerPairs]} {
                        set cornerBc [lindex [worst [lmap value $cornerPairs {list bc [dict get $value bc_v]}]] 1]
                        set cornerCs [lindex [worst [lmap value $cornerPairs {list cs [dict get $value cs_v]}]] 1]
                        set cornerString [lindex [worst [lmap value $cornerPairs {list string [dict get $value string_v]}]] 1]
                        set cornerRail [lindex [worst [lmap value $cornerPairs {list rail [dict get $value rail_v]}]] 1]
                        set margin [expr {$rated eq "" ? "-" : [format %.3f [expr {$rated - $cornerBc}]]}]
                        lappend line [format %.3f $cornerString] [format %.3f $cornerRail] \
                            [expr {$rated eq "" ? "-" : [format %.3f $cornerBc]}] $margin [format %.3f $cornerCs]
                    } else {
                        lappend line - - - - -
                    }
                    lappend line [shown $leak %.4g]
                } else {
                    lappend line - - - - - -
                }
                lappend line [format %.1f $area] $emitters [string trim $note]
                lappend csv [join [lmap field $line {csv_field $field}] ,]
            }
            set row [dict create option $option size $size count $count device $device name [size_name $sizing] \
                converged [expr {$converged == [llength $names]}] corners $converged area $area emitters $emitters \
                candidate $candidate peak - peakCorner - rise - forward $forward margin "" bc - cs - string - \
                leakTypical - leakHot - leak $leakChecked aborting $aborting \
                forwardRuns [expr {$candidate ? "$forwardRuns/[expr {[llength $names] * [llength $resistances]}]" : "-"}]]
            set peak [reverse_worst $option $size $count]
            if {[llength $peak]} {
                dict set row peak [lindex $peak 1]
                dict set row peakCorner [lindex $peak 0]
            }
            if {[llength $rises]} {
                dict set row rise [lindex [worst $rises] 1]
            } elseif {$option eq "c"} {
                dict set row rise n/a
            }
            if {$candidate && [llength $bcs]} {
                dict set row bc [lindex [worst $bcs] 1]
                dict set row cs [lindex [worst $css] 1]
                dict set row string [lindex [worst $strings] 1]
                if {$rated ne ""} {
                    dict set row margin [expr {$rated - [dict get $row bc]}]
                }
                dict set row leakTypical [dict get $leaks typ_25]
                dict set row leakHot [dict get $leaks leaky_125]
            }
            lappend rows $row
        }
    }
}
qg::write_file [join $csv \n]\n [file join $folder results.csv]

set format "%-2s %-9s %-12s %5s %5s %-17s %6s %5s %7s %7s %7s %7s %9s %9s %8s %9s"
puts "reverse_options: summary, the worst corner of each figure (every corner in [file join $folder results.csv])"
puts [format $format "" device size count "vss+" "vss+ peak V" "rise K" "vdd+" "string" "b-c V" "margin" "c-s V" \
    "typ_25 nA" "lk_125 nA" "area um2" emitters]
foreach row $rows {
    set peak [expr {[dict get $row peak] eq "-" ? "-" : "[format %.3f [dict get $row peak]] [dict get $row peakCorner]"}]
    set bc [expr {[dict get $row margin] eq "" ? "-" : [shown [dict get $row bc] %.3f]}]
    set margin [expr {[dict get $row margin] eq "" ? "-" : [format %+.3f [dict get $row margin]]}]
    set cap [dict get $options [dict get $row option] cap]
    puts [format $format [dict get $row option] [dict get $row device] [dict get $row name] [dict get $row count] \
        "[dict get $row corners]/[llength $names]" $peak [shown [dict get $row rise] %.0f] [dict get $row forwardRuns] \
        [shown [dict get $row string] %.3f] $bc $margin [shown [dict get $row cs] %.3f] \
        [shown [dict get $row leakTypical] %.4g] [shown [dict get $row leakHot] %.4g] [format %.1f [dict get $row area]] \
        "[dict get $row emitters]/$cap"]
}
dict for {search first} $fewest {
    puts "reverse_options: [option_text {*}$search $first] is the fewest that converges at every corner with vss positive"
}
foreach row $rows {
    set search [list [dict get $row option] [dict get $row size]]
    if {[dict exists $fewest $search] && ![dict get $row converged] && [dict get $row count] > [dict get $fewest $search]} {
        puts "reverse_options: note that [option_text [dict get $row option] [dict get $row size] [dict get $row count]]\
            aborts at [join [dict get $row aborting] {, }], above the fewest that converges"
    }
}

# Choose the least area that meets every part
set eligible {}
foreach row $rows {
    if {[dict get $row candidate] && [shortfall $row $bar] eq ""} {
        lappend eligible $row
    }
}
set pick [least_area $eligible]
if {![llength $pick]} {
    puts "reverse_options: no option converges, peaks under $bar V with vss positive and keeps a margin with vdd positive"
    exit 1
} else {
    set option [dict get $pick option]
    set rated [dict get $options $option bvcbo]
    set allowed {}
    foreach resistance $resistances {
        set pairs [lmap corner $names {
            list $corner [figure [list forward $option [dict get $pick size] [dict get $pick count] $corner $resistance] bc_v]
        }]
        lassign [worst $pairs] corner reverse
        lappend allowed [format "%.3f V at %s ohm (%.3f V reverse at %s)" [expr {$rated - $reverse}] $resistance $reverse $corner]
    }
    set reference [lindex [worst [lmap corner $names {list $corner [figure [list reverse a 0 9 $corner {}] rise_k]}]] 1]
    puts [format "reverse_options: pick %s: %.1f um2, %d emitters, peak %.3f V at %s with vss positive (bar %.1f V),\
        hottest device %.0f K (option a %.0f K), margin to the %.1f V BVCBO with vdd positive %s;\
        leakage %.4g nA at typ_25 and %.4g nA at leaky_125" \
        [option_text $option [dict get $pick size] [dict get $pick count]] [dict get $pick area] [dict get $pick emitters] \
        [dict get $pick peak] [dict get $pick peakCorner] $bar [dict get $pick rise] $reference $rated \
        [join $allowed { and }] [dict get $pick leakTypical] [dict get $pick leakHot]]
}
