# Convergence sweep of the string and link benches
foreach file {files netlist spice schematic corners wiring} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}
namespace eval qg::sweep {
    variable source [file dirname [file normalize [info script]]]
    variable figures {dc {leak_na vclamp_v sub_na} tlp {vpeak_v}}
    variable link_figures {dc {leak_na vclamp_v} tlp {vpeak_v}}
}

# Count the cores this process may use
proc qg::sweep::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "quellgen sweep: cannot count the cores of this machine ($count)"
    }
    return $count
}

# Write a string's or a link's schematic (stages 0) and netlist it with xschem, as the build does
proc qg::sweep::netlist {folder cell shape devices} {
    file mkdir $folder
    set schematic [file join $folder $cell.sch]
    qg::write_file [qg::schematic::for_shape $cell [dict replace $shape devices $devices]] $schematic
    return [qg::schematic::netlist $schematic $folder $cell]
}

# Read a link's devices each way, Nx and emitters from its netlist, as {stages 0 devices N nx NX emitter E}
proc qg::sweep::link_shape {path devices} {
    set counts {forward 0 reverse 0}
    set sizes {}
    set emitters {}
    foreach device $devices {
        set way [dict get {vss>iovss forward iovss>vss reverse} \
            "[dict get $device base]>[dict get $device collector]"]
        dict incr counts $way
        if {![dict exists $device parameters nx]} {
            error "quellgen sweep: $path: device [dict get $device name] has no Nx"
        }
        lappend sizes [dict get $device parameters nx]
        lappend emitters [expr {[dict get $device emitter] eq [dict get $device base] ? "tied" : "floating"}]
    }
    set sizes [lsort -unique $sizes]
    set emitters [lsort -unique $emitters]
    foreach {what values} [list "devices each way" [lsort -unique [dict values $counts]] Nx $sizes \
            "emitter connections" $emitters] {
        if {[llength $values] != 1} {
            error "quellgen sweep: $path: the link's $what differ ($values)"
        }
    }
    return [dict create stages 0 devices [dict get $counts forward] nx $sizes emitter $emitters]
}

# Read a string's stages, devices a stage, Nx, reverse diodes and emitters from its netlist, or a link's
# shape as link_shape gives it
proc qg::sweep::shape {path cell} {
    set devices [dict get [qg::netlist::read $path $cell] devices]

    # a link joins vss and iovss and nothing else
    set links 0
    foreach device $devices {
        set pair [list [dict get $device base] [dict get $device collector]]
        if {$pair in {{vss iovss} {iovss vss}}} {
            incr links
        }
    }
    if {$links && $links == [llength $devices]} {
        return [link_shape $path $devices]
    }
    if {$links} {
        error "quellgen sweep: $path: $links of [llength $devices] devices join vss and iovss, neither a string nor a link"
    }

    set forward {}
    set reverse 0
    set sizes {}
    set emitters {}
    # the reverse diodes are the schematic writer's one device, the string's sizes are the shape's
    set reverseModel [string tolower [dict get $::qg::schematic::reverse_device model]]
    foreach device $devices {
        if {![dict exists $device parameters nx]} {
            error "quellgen sweep: $path: device [dict get $device name] has no Nx"
        }
        if {[dict get $device base] eq "vss" && [dict get $device collector] eq "vdd"} {
            if {[string tolower [dict get $device model]] ne $reverseModel} {
                error "quellgen sweep: $path: reverse diode [dict get $device name] is a [dict get $device model], not the $reverseModel that the schematic writer draws"
            }
            incr reverse
        } else {
            dict lappend forward [dict get $device base] [dict get $device name]
            lappend sizes [dict get $device parameters nx]
        }
        lappend emitters [expr {[dict get $device emitter] eq [dict get $device base] ? "tied" : "floating"}]
    }
    if {![dict size $forward]} {
        error "quellgen sweep: $path holds no string stage in $cell"
    }
    set counts [lsort -unique [lmap {base names} $forward {llength $names}]]
    set sizes [lsort -unique $sizes]
    set emitters [lsort -unique $emitters]
    foreach {what values} [list "devices a stage" $counts Nx $sizes "emitter connections" $emitters] {
        if {[llength $values] != 1} {
            error "quellgen sweep: $path: the string's $what differ ($values)"
        }
    }
    return [dict create stages [dict size $forward] devices $counts nx $sizes reverse $reverse emitter $emitters]
}

# Run scripts in child tclsh processes, at most limit at a time
# Each run needs a process of its own because qg::spice::run waits for ngspice. A script prints
# {ok value} or {failed message} as its last output.
proc qg::sweep::pool {jobs limit {finished {}}} {
    variable pool
    if {![string is integer -strict $limit] || $limit < 1} {
        error "quellgen sweep: a pool of $limit jobs cannot run"
    }
    array unset pool
    set pool(queue) $jobs
    set pool(running) 0
    set pool(peak) 0
    set pool(results) {}
    set pool(finished) $finished
    set pool(errors) {}
    set pool(seconds) {}

    while {[llength $pool(queue)] || $pool(running)} {
        while {$pool(running) < $limit && [llength $pool(queue)]} {
            set pool(queue) [lassign $pool(queue) key script]
            set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
            fconfigure $channel -blocking 0
            set pool(output,$channel) ""
            set pool(started,$channel) [clock milliseconds]
            fileevent $channel readable [list qg::sweep::collect $channel $key]
            incr pool(running)
            set pool(peak) [expr {max($pool(peak), $pool(running))}]
        }
        vwait ::qg::sweep::pool(event)
    }
    if {[llength $pool(errors)]} {
        error "quellgen sweep: the progress report failed: [lindex $pool(errors) 0]"
    }
    return $pool(results)
}

proc qg::sweep::collect {channel key} {
    variable pool
    append pool(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set output [string trim $pool(output,$channel)]
    unset pool(output,$channel)
    dict set pool(seconds) $key [expr {([clock milliseconds] - $pool(started,$channel)) / 1000.0}]
    unset pool(started,$channel)

    # fail a child that ends without a result, quoting what it printed
    if {[catch {llength $output} count] || $count != 2 || [lindex $output 0] ni {ok failed}} {
        set ending [expr {$status ? $message : "exit 0"}]
        set result [list failed "the worker printed no result ($ending): [string range $output end-400 end]"]
    } elseif {[lindex $output 0] eq "ok" && $status} {
        set result [list failed "the worker ended abnormally: $message"]
    } else {
        set result $output
    }
    dict set pool(results) $key $result
    incr pool(running) -1
    if {[llength $pool(finished)] && [catch {{*}$pool(finished) $key $result} problem]} {
        lappend pool(errors) $problem
    }
    set pool(event) $key
}

# Write the child script of one ngspice run
proc qg::sweep::job {folder text figures} {
    variable source
    set lines [list [list source [file join $source files.tcl]] [list source [file join $source spice.tcl]]]
    lappend lines [list set arguments [list $folder $text $figures]]
    lappend lines {if {[catch {qg::spice::run {*}$arguments} result]} {
        puts [list failed [string map {\n " | "} $result]]
        exit 1
    }}
    lappend lines {puts [list ok $result]}
    return [join $lines \n]\n
}

# Add the lines that benches/bench.tcl adds to each kind of deck; a link's dc bench taps no substrate
proc qg::sweep::bench_lines {kind wiring header netlist {link 0}} {
    switch -- $kind {
        dc {
            if {$link} {
                return [list $wiring ".include $header" ".include $netlist"]
            }
            return [list $wiring ".include $header" ".include $netlist" \
                ".control" "let substrate = i(v.xleak.vqg_substrate) * 1e9" {echo "sub_na = $&substrate"} ".endc"]
        }
        tlp {
            return [list $wiring ".include $header" ".include $netlist"]
        }
    }
    error "quellgen sweep: no bench kind $kind"
}

proc qg::sweep::describe {cell size corner dir kind {offset ""}} {
    set where "dir=$dir"
    if {$offset ne ""} {
        append where " voff=$offset"
    }
    return "$cell M=$size at $corner $where, $kind bench"
}

# Run every size, corner, direction and bench, one row a run with its figures or its failure.
# A link's settings may add offsets, the ground offsets voff at which each dc run is made.
proc qg::sweep::run {settings} {
    variable figures
    variable link_figures
    foreach key {cell shape sizes corners directions decks wiring folder report limit} {
        if {![dict exists $settings $key]} {
            error "quellgen sweep: the settings give no $key"
        }
    }
    set offsets {}
    dict with settings {}
    set link [expr {[dict get $shape stages] == 0}]
    if {$link} {
        set names $link_figures
        if {![llength $offsets]} {
            error "quellgen sweep: a link's settings must give its ground offsets"
        }
    } else {
        set names $figures
        if {[llength $offsets]} {
            error "quellgen sweep: a string has no ground offset"
        }
    }
    foreach offset $offsets {
        if {![string is double -strict $offset]} {
            error "quellgen sweep: the ground offset '$offset' is not a number"
        }
    }
    foreach kind {dc tlp} {
        set deck [dict get $decks $kind]
        if {![file readable $deck]} {
            error "quellgen sweep: the $kind deck $deck is missing"
        }
    }
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder -type d M*] {
        file delete -force $old
    }

    # write netlists, headers and decks
    set jobs {}
    set cases {}
    foreach size $sizes {
        set sizeFolder [file join $folder M$size]
        set plain [netlist [file join $sizeFolder netlist] $cell $shape $size]
        set tapped $plain
        if {!$link} {
            set tapped [file join $sizeFolder netlist $cell.substrate.spice]
            qg::spice::tap_substrate $plain $cell $tapped
        }
        foreach corner $corners {
            set name [dict get $corner name]
            set wiringLine [{*}$wiring [dict get $corner res]]
            foreach dir $directions {
                set dirFolder [file join $sizeFolder $name dir$dir]
                set header [file join $dirFolder header.spice]
                file mkdir $dirFolder
                qg::write_file "[qg::corners::header $corner].param dir=$dir\n" $header

                # one dc run at each offset, or one alone
                set runs {}
                foreach offset [expr {$link ? $offsets : {{}}}] {
                    if {$offset eq ""} {
                        lappend runs dc $offset $header [file join $dirFolder dc]
                    } else {
                        set offsetHeader [file join $dirFolder voff$offset header.spice]
                        file mkdir [file dirname $offsetHeader]
                        qg::write_file "[qg::corners::header $corner].param dir=$dir\n.param voff=$offset\n" $offsetHeader
                        lappend runs dc $offset $offsetHeader [file join $dirFolder voff$offset dc]
                    }
                }
                lappend runs tlp "" $header [file join $dirFolder tlp]

                foreach {kind offset runHeader runFolder} $runs {
                    set netlistPath [expr {$kind eq "dc" ? $tapped : $plain}]
                    set text [qg::spice::compose [dict get $decks $kind] [bench_lines $kind $wiringLine $runHeader $netlistPath $link]]
                    set key [list $size $name $dir $kind $offset]
                    lappend jobs $key [job $runFolder $text [dict get $names $kind]]
                    lappend cases $key
                }
            }
        }
    }

    # run them, reporting each size and corner as it ends
    set pending {}
    foreach key $cases {
        dict lappend pending [lrange $key 0 1] $key
    }
    variable progress [dict create report $report directions $directions pending $pending offsets $offsets]
    variable done {}
    set results [pool $jobs $limit qg::sweep::finished]
    variable pool

    # collect one row a run
    set rows {}
    foreach key $cases {
        lassign $key size name dir kind offset
        lassign [dict get $results $key] status value
        set row [dict create size $size corner $name dir $dir kind $kind voff $offset status $status figures {} \
            message "" seconds [dict get $pool(seconds) $key]]
        if {$status eq "ok"} {
            dict set row figures $value
        } else {
            dict set row message "[describe $cell $size $name $dir $kind $offset]: $value"
        }
        lappend rows $row
    }
    return $rows
}

# Report a size and corner once all their runs have ended
proc qg::sweep::finished {key result} {
    variable progress
    variable done
    set group [lrange $key 0 1]
    dict set done $key $result
    set pending [lsearch -all -inline -exact -not [dict get $progress pending $group] $key]
    dict set progress pending $group $pending
    if {[llength $pending]} {
        return
    }
    lassign $group size corner
    set offsets [dict get $progress offsets]
    set parts {}
    foreach dir [dict get $progress directions] {
        set words {}
        set runs [lmap offset [expr {[llength $offsets] ? $offsets : {{}}}] {list dc $offset}]
        lappend runs {tlp {}}
        foreach run $runs {
            lassign $run kind offset
            lassign [dict get $done [list $size $corner $dir $kind $offset]] status value
            set label [expr {$offset eq "" ? "" : "voff=$offset "}]
            if {$status eq "ok"} {
                set figures {}
                dict for {name figure} $value {
                    lappend figures "$name [format %.4g $figure]"
                }
                lappend words "$label[join $figures {, }]"
            } else {
                lappend words "$label$kind FAILED"
            }
        }
        lappend parts "dir=$dir [join $words {, }]"
    }
    {*}[dict get $progress report] "M=$size $corner: [join $parts { | }]"
}

# List the failed runs, each naming its size, corner, direction and bench
proc qg::sweep::misses {rows {size ""} {corner ""}} {
    set result {}
    foreach row $rows {
        if {$size ne "" && [dict get $row size] != $size} {
            continue
        }
        if {$corner ne "" && [dict get $row corner] ne $corner} {
            continue
        }
        if {[dict get $row status] ne "ok"} {
            lappend result [dict get $row message]
        }
    }
    return $result
}

# Tabulate the figures a size, corner and direction, with a failed run's figures as aborted. Rows with
# a ground offset (a link's dc runs) give one column a figure and offset, such as leak_na@-0.3.
proc qg::sweep::table {rows generator} {
    set offsets {}
    foreach row $rows {
        if {[dict exists $row voff] && [dict get $row voff] ne "" && [dict get $row voff] ni $offsets} {
            lappend offsets [dict get $row voff]
        }
    }
    if {[llength $offsets]} {
        set figures {leak_na vclamp_v}
        set columns {}
        foreach name $figures {
            foreach offset $offsets {
                lappend columns $name@$offset
            }
        }
        lappend columns vpeak_v
        set format "%-4s %-10s %4s[string repeat { %14s} [llength $columns]]"
    } else {
        set figures {leak_na sub_na vclamp_v}
        set columns {leak_na sub_na vclamp_v vpeak_v}
        set format "%-4s %-10s %4s %12s %12s %10s %10s"
    }

    # merge the dc and tlp runs of one size, corner and direction into a line
    set order {}
    set merged {}
    foreach row $rows {
        set line [list [dict get $row size] [dict get $row corner] [dict get $row dir]]
        if {![dict exists $merged $line]} {
            lappend order $line
            dict set merged $line {}
        }
        set names [expr {[dict get $row kind] eq "dc" ? $figures : {vpeak_v}}]
        foreach name $names {
            set column $name
            if {[llength $offsets] && [dict get $row kind] eq "dc"} {
                set column $name@[dict get $row voff]
            }
            set value aborted
            if {[dict get $row status] eq "ok"} {
                set value [dict get $row figures $name]
            }
            dict set merged $line $column $value
        }
    }

    set lines [list "# Generated by $generator, do not edit" [format $format M corner dir {*}$columns]]
    foreach line $order {
        set values [lmap column $columns {
            expr {[dict exists $merged $line $column] ? [dict get $merged $line $column] : "missing"}
        }]
        lappend lines [format $format {*}$line {*}$values]
    }
    return [join $lines \n]\n
}
