# Convergence sweep of the string benches
foreach file {files netlist spice schematic corners wiring} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}
namespace eval qg::sweep {
    variable source [file dirname [file normalize [info script]]]
    variable figures {dc {leak_na vclamp_v sub_na} tlp {vpeak_v}}
}

# Count the cores this process may use
proc qg::sweep::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "quellgen sweep: cannot count the cores of this machine ($count)"
    }
    return $count
}

# Write a string's schematic and netlist it with xschem, as the build does
proc qg::sweep::netlist {folder cell shape devices} {
    file mkdir $folder
    set schematic [file join $folder $cell.sch]
    qg::write_file [qg::schematic::string_sch $cell [dict get $shape stages] $devices [dict get $shape nx] \
        [dict get $shape reverse] [dict get $shape emitter]] $schematic
    return [qg::schematic::netlist $schematic $folder $cell]
}

# Read a string's stages, devices a stage, Nx, reverse diodes and emitters from its netlist
proc qg::sweep::shape {path cell} {
    set devices [dict get [qg::netlist::read $path $cell] devices]
    set forward {}
    set reverse 0
    set sizes {}
    set emitters {}
    foreach device $devices {
        if {[dict get $device base] eq "vss" && [dict get $device collector] eq "vdd"} {
            incr reverse
        } else {
            dict lappend forward [dict get $device base] [dict get $device name]
        }
        if {![dict exists $device parameters nx]} {
            error "quellgen sweep: $path: device [dict get $device name] has no Nx"
        }
        lappend sizes [dict get $device parameters nx]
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

# Add the lines that benches/bench.tcl adds to each kind of deck
proc qg::sweep::bench_lines {kind wiring header netlist} {
    switch -- $kind {
        dc {
            return [list $wiring ".include $header" ".include $netlist" \
                ".control" "let substrate = i(v.xleak.vqg_substrate) * 1e9" {echo "sub_na = $&substrate"} ".endc"]
        }
        tlp {
            return [list $wiring ".include $header" ".include $netlist"]
        }
    }
    error "quellgen sweep: no bench kind $kind"
}

proc qg::sweep::describe {cell size corner dir kind} {
    return "$cell M=$size at $corner dir=$dir, $kind bench"
}

# Run every size, corner, direction and bench, one row a run with its figures or its failure
proc qg::sweep::run {settings} {
    variable figures
    foreach key {cell shape sizes corners directions decks wiring folder report limit} {
        if {![dict exists $settings $key]} {
            error "quellgen sweep: the settings give no $key"
        }
    }
    dict with settings {}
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
        set tapped [file join $sizeFolder netlist $cell.substrate.spice]
        qg::spice::tap_substrate $plain $cell $tapped
        foreach corner $corners {
            set name [dict get $corner name]
            set wiringLine [{*}$wiring [dict get $corner res]]
            foreach dir $directions {
                set header [file join $sizeFolder $name dir$dir header.spice]
                file mkdir [file dirname $header]
                qg::write_file "[qg::corners::header $corner].param dir=$dir\n" $header
                foreach kind {dc tlp} {
                    set netlistPath [expr {$kind eq "dc" ? $tapped : $plain}]
                    set text [qg::spice::compose [dict get $decks $kind] [bench_lines $kind $wiringLine $header $netlistPath]]
                    set key [list $size $name $dir $kind]
                    lappend jobs $key [job [file join $sizeFolder $name dir$dir $kind] $text [dict get $figures $kind]]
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
    variable progress [dict create report $report directions $directions pending $pending]
    variable done {}
    set results [pool $jobs $limit qg::sweep::finished]
    variable pool

    # collect one row a run
    set rows {}
    foreach key $cases {
        lassign $key size name dir kind
        lassign [dict get $results $key] status value
        set row [dict create size $size corner $name dir $dir kind $kind status $status figures {} message "" \
            seconds [dict get $pool(seconds) $key]]
        if {$status eq "ok"} {
            dict set row figures $value
        } else {
            dict set row message "[describe $cell $size $name $dir $kind]: $value"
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
    set parts {}
    foreach dir [dict get $progress directions] {
        set words {}
        foreach kind {dc tlp} {
            lassign [dict get $done [list $size $corner $dir $kind]] status value
            if {$status eq "ok"} {
                dict for {name figure} $value {
                    lappend words "$name [format %.4g $figure]"
                }
            } else {
                lappend words "$kind FAILED"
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

# Tabulate the figures a size, corner and direction, with a failed run's figures as aborted
proc qg::sweep::table {rows generator} {
    set columns {leak_na sub_na vclamp_v vpeak_v}
    set order {}
    set merged {}
    foreach row $rows {
        set line [list [dict get $row size] [dict get $row corner] [dict get $row dir]]
        if {![dict exists $merged $line]} {
            lappend order $line
            dict set merged $line {}
        }
        set names [expr {[dict get $row kind] eq "dc" ? {leak_na sub_na vclamp_v} : {vpeak_v}}]
        foreach name $names {
            set value aborted
            if {[dict get $row status] eq "ok"} {
                set value [dict get $row figures $name]
            }
            dict set merged $line $name $value
        }
    }
    set lines [list "# Generated by $generator, do not edit" \
        [format "%-4s %-10s %4s %12s %12s %10s %10s" M corner dir {*}$columns]]
    foreach line $order {
        set values [lmap name $columns {
            expr {[dict exists $merged $line $name] ? [dict get $merged $line $name] : "missing"}
        }]
        lappend lines [format "%-4s %-10s %4s %12s %12s %10s %10s" {*}$line {*}$values]
    }
    return [join $lines \n]\n
}
