# Single-device sweeps for the LLCDS fit
namespace eval qg::fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach file {files corners spice} {
    source [file join $qg::fit::root src $file.tcl]
}
namespace eval qg::fit {
    variable corners {typ_25 typ_125 leaky_125}
    variable rail 1.32
    variable transistor "npn13G2 Nx=10"
    variable diode "npn13G2v Nx=8 El=5"
    variable columns {v_c v_b v_e i_c i_b i_e i_bn}

    # Each sweep: name, device, drive of c b e (sweep, bias or 0), sweep start stop step, biases, what
    # it is. The substrate pin bn is always at 0 through its own ammeter.
    variable sweeps {
        forward_gummel transistor {sweep sweep 0} {0 1.0 0.01} {}
            "forward Gummel: V_BE from 0 to 1.0 V, V_BC = 0 (b = c = V, e = 0)"
        inverse_gummel transistor {0 sweep sweep} {0 1.0 0.01} {}
            "inverse Gummel: V_BC from 0 to 1.0 V, V_BE = 0 (b = e = V, c = 0)"
        eb_reverse transistor {0 0 sweep} {0 1.5 0.025} {}
            "emitter-base reverse: V_BE from 0 to -1.5 V, V_BC = 0 (e = V, b = c = 0)"
        bc_reverse transistor {sweep 0 0} {0 1.5 0.025} {}
            "base-collector reverse: V_BC from 0 to -1.5 V, V_BE = 0 (c = V, b = e = 0)"
        forward_output transistor {sweep bias 0} {0 1.5 0.025} {0.3 0.45 0.6}
            "forward output: V_CE from 0 to 1.5 V at each V_BE (b = V_BE, c = V_CE, e = 0)"
        inverse_output transistor {0 bias sweep} {0 1.5 0.025} {0.3 0.45 0.6}
            "inverse output: V_EC from 0 to 1.5 V at each V_BC (b = V_BC, e = V_EC, c = 0)"
        diode_reverse diode {sweep 0 0} {0 1.5 0.025} {}
            "reverse diode leakage: c = V from 0 to 1.5 V, b = e = bn = 0"
    }
}

# Count the points of one sweep
proc qg::fit::count {start stop step} {
    return [expr {int(round(($stop - $start) / $step)) + 1}]
}

# Write the deck of one sweep at one bias
proc qg::fit::deck {corner device drives range bias output} {
    variable transistor
    variable diode
    lassign $range start stop step
    set model [expr {$device eq "transistor" ? $transistor : $diode}]
    set nodes {sweep sweep bias bias 0 0}

    set lines [list "* $model sweep" [string trimright [qg::corners::header $corner]]]

    # Tighten the current and voltage tolerances, because at the defaults a dc sweep stops up to 5%
    # away from the converged current below about a nanoampere
    lappend lines ".option abstol=1e-18 vntol=1e-10"
    lappend lines "vsweep sweep 0 dc 0" "vbias bias 0 dc [expr {$bias eq "" ? 0 : $bias}]"
    foreach pin {c b e} drive $drives {
        lappend lines "v$pin [dict get $nodes $drive] $pin dc 0"
    }
    lappend lines "vbn 0 bn dc 0" "xdut c b e bn $model"

    # Currents go into each pin, because every ammeter runs from its drive to the pin
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "set filetype=ascii" \
        "dc vsweep $start $stop $step" \
        "let v_c = v(c)" "let v_b = v(b)" "let v_e = v(e)" \
        "let i_c = i(vc)" "let i_b = i(vb)" "let i_e = i(ve)" "let i_bn = i(vbn)" \
        "wrdata $output v_c v_b v_e i_c i_b i_e i_bn" \
        "let points = length(v_c)" "print points" .endc .end
    return [join $lines \n]\n
}

# Read the rows that wrdata wrote, checking count, form and the sum of currents
proc qg::fit::rows {path expected} {
    variable columns
    if {![file readable $path]} {
        error "quellgen fit: ngspice wrote no $path"
    }
    set rows {}
    set number 0
    foreach line [split [qg::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [lindex $words 0] eq "v-sweep"} {
            continue
        }
        if {[llength $words] != [llength $columns] + 1} {
            error "quellgen fit: $path line $number holds [llength $words] fields, not [expr {[llength $columns] + 1}]"
        }
        set values [lrange $words 1 end]
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "quellgen fit: $path line $number: '$value' is not a number"
            }
        }
        lassign $values vc vb ve ic ib ie ibn
        set sum [expr {$ic + $ib + $ie + $ibn}]
        set scale [expr {max(abs($ic), abs($ib), abs($ie), abs($ibn))}]
        if {abs($sum) > 1e-3 * $scale + 1e-15} {
            error "quellgen fit: $path line $number: the pin currents sum to $sum A"
        }
        lappend rows $values
    }
    if {[llength $rows] != $expected} {
        error "quellgen fit: $path holds [llength $rows] points, not $expected"
    }
    return $rows
}

# Run every sweep of one corner into its own folder
proc qg::fit::corner {corners name out} {
    variable rail
    variable sweeps
    variable columns
    variable transistor
    variable diode
    set corner [qg::corners::find $corners $name]
    dict set corner vdd $rail
    set folder [file join $out $name]
    file mkdir $folder
    set libraries [lmap line [split [qg::corners::header $corner] \n] {
        expr {[string match .lib* $line] ? "[file tail [lindex $line 1]] [lindex $line 2]" : [continue]}
    }]

    foreach {sweep device drives range biases about} $sweeps {
        lassign $range start stop step
        set expected [count $start $stop $step]
        set table {}
        if {![llength $biases]} {
            set biases {""}
        }
        foreach bias $biases {
            set run [file join $folder spice $sweep[expr {$bias eq "" ? "" : "_$bias"}]]
            set points [dict get [qg::spice::run $run [deck $corner $device $drives $range $bias sweep.txt] \
                points] points]
            if {int(round($points)) != $expected} {
                error "quellgen fit: $run gave $points points, not $expected"
            }
            lappend table {*}[rows [file join $run sweep.txt] $expected]
        }

        # Write the table with a header that says how it was made
        set model [expr {$device eq "transistor" ? $transistor : $diode}]
        set lines [list "# generator: fit/devices.tcl" "# device: xdut c b e bn $model, bn at 0 through a 0 V ammeter" \
            "# sweep: $about" "# corner: $name, models [join $libraries {, }]" "# temperature: [dict get $corner temp] C" \
            "# currents in A flow into each pin, voltages in V are against bn" [join $columns ,]]
        foreach row $table {
            lappend lines [join [lmap value $row {format %.9e $value}] ,]
        }
        qg::write_file [join $lines \n]\n [file join $folder $sweep.csv]
        puts "fit devices: $name $sweep, [llength $table] points"
        flush stdout
    }
}

# Command line
proc qg::fit::main {arguments} {
    variable root
    variable corners
    set out [file join $root build fit devices]
    set limits [file join $root signoff quellgen.limits.toml]
    if {[llength $arguments] % 2} {
        error "quellgen fit: option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --out { set out [file normalize $value] }
            --limits { set limits [file normalize $value] }
            default { error "quellgen fit: unknown option $option (use --out FOLDER, --limits PATH)" }
        }
    }
    set locked [qg::corners::read $limits]
    set began [clock milliseconds]
    foreach name $corners {
        corner $locked $name $out
    }
    puts [format "fit devices: %d corners in %.1f s" [llength $corners] \
        [expr {([clock milliseconds] - $began) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {qg::fit::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
