# Corner reader tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::corners_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases corners]
    variable locked [file join $root signoff quellgen.limits.toml]
    variable scratch [file join [temporaryDirectory] corners]
}
file delete -force $corners_test::scratch
file mkdir $corners_test::scratch
source [file join $corners_test::root src corners.tcl]

proc ::corners_test::progress {message} {
    puts "corners: $message"
    flush stdout
}

proc ::corners_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::corners_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::corners_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::corners_test::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, the header tests read the kit's corner libraries"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc ::corners_test::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Header lines that start with a word, each trimmed
proc ::corners_test::lines {header word} {
    lmap line [split $header \n] {
        expr {[string match "$word*" [string trim $line]] ? [string trim $line] : [continue]}
    }
}

# Name and temperature of each [[corner]] of a file, read without the reader under test
proc ::corners_test::locked_temperatures {path} {
    set result {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            dict set result $name {}
        } elseif {$inside && [regexp {^temp\s*=\s*(\S+)} $line -> temp]} {
            dict set result $name $temp
        }
    }
    return $result
}

# Corners and at-point temperatures of one [[spec]] row, read without the reader under test
proc ::corners_test::locked_points {path row} {
    set locked [locked_temperatures $path]
    set table ""
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside 0
        } elseif {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            set inside [expr {$name eq $row}]
        }
        if {$inside} {
            append table $line\n
        }
    }
    if {$table eq ""} {
        error "$path has no row $row"
    }

    # take every corner, and each at its own temperature, unless the row names them
    set names [dict keys $locked]
    regexp -line {^corners\s*=\s*\[([^]]*)\]} $table -> names
    set temps {}
    regexp -line {^at\s*=\s*\{.*\mtemp\s*=\s*\[([^]]*)\]} $table -> temps
    set points {}
    foreach name [regexp -all -inline {[^\s",]+} $names] {
        if {![dict exists $locked $name]} {
            error "row $row of $path names corner $name, which the file does not hold"
        }
        set list [regexp -all -inline {[^\s,]+} $temps]
        if {![llength $list]} {
            set list [list [dict get $locked $name]]
        }
        foreach temp $list {
            lappend points [list $name $temp]
        }
    }
    return $points
}

# Settings that a bench recorded in env.txt, NAME=VALUE a line
proc ::corners_test::record {path} {
    if {![file isfile $path]} {
        error "env.txt is missing: $path"
    }
    set result {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Z][A-Z0-9_]*)=(.*)$} $line -> name value]} {
            error "$path line $number: cannot read '$line'"
        }
        if {[dict exists $result $name]} {
            error "$path line $number: $name is given twice"
        }
        dict set result $name $value
    }
    return $result
}

proc ::corners_test::signoff_temp {record where} {
    if {![dict exists $record SIGNOFF_TEMP]} {
        error "$where holds no SIGNOFF_TEMP"
    }
    set temp [dict get $record SIGNOFF_TEMP]
    if {![string is double -strict $temp]} {
        error "$where: SIGNOFF_TEMP '$temp' is not a number"
    }
    return $temp
}

# The one .temp of a header
proc ::corners_test::header_temp {header where} {
    set found [regexp -all -inline -line -nocase {^\s*\.temp\M.*$} $header]
    if {![llength $found]} {
        error "$where has no .temp line"
    }
    if {[llength $found] > 1} {
        error "$where has [llength $found] .temp lines"
    }
    set line [string trim [lindex $found 0]]
    if {![regexp -nocase {^\.temp\s+(\S+)$} $line -> temp] || ![string is double -strict $temp]} {
        error "$where: cannot read '$line'"
    }
    return $temp
}

# Corner and settings named by the title of a header that signoff wrote (* leaky_125 temp=25)
proc ::corners_test::title {header where} {
    set first [string trimright [lindex [split $header \n] 0]]
    if {![regexp {^\*\s+([A-Za-z0-9_.-]+)((?:\s+[a-z_]+=\S+)*)$} $first -> name settings]} {
        error "$where: cannot read the title '$first'"
    }
    set result [dict create corner $name run [string trim [string range $first 1 end]]]
    foreach setting $settings {
        regexp {^([a-z_]+)=(\S+)$} $setting -> key value
        dict set result $key $value
    }
    return $result
}

# Each temperature that differs from the one the project's runs take
proc ::corners_test::temperature_mismatches {run ours others} {
    set result {}
    dict for {source temp} $others {
        if {$temp != $ours} {
            lappend result "temperature mismatch at $run: the project's runs take $ours C, $source $temp C"
        }
    }
    return $result
}

# Compare one run folder of signoff's with the project's reading of the corners
proc ::corners_test::run_check {folder corners locked since} {
    set path [file join $folder header.spice]
    set environment [file join $folder env.txt]
    foreach file [list $path $environment] {
        if {![file isfile $file]} {
            error "[file tail $file] is missing: $file"
        }
        if {[file mtime $file] < $since} {
            error "$file is older than this bench run"
        }
    }
    set theirs [slurp $path]
    set title [title $theirs $path]
    set name [dict get $title corner]
    set run [dict get $title run]
    if {![dict exists $locked $name]} {
        error "$path: corner $name is not in the locked file"
    }
    set corner [qg::corners::find $corners $name]
    set record [record $environment]

    # let an at-point's temperature replace the corner's
    if {[dict exists $title temp]} {
        set temp [dict get $title temp]
        dict set corner temp $temp
        set others {}
    } else {
        set temp [dict get $locked $name]
        set others [dict create "the locked file" $temp]
    }
    dict set others "signoff's header" [header_temp $theirs $path]
    dict set others SIGNOFF_TEMP [signoff_temp $record $environment]

    set ours [header_temp [qg::corners::header $corner] "the project's header of $name"]
    set mismatches [temperature_mismatches $run $ours $others]
    if {![dict exists $record SIGNOFF_CORNER] || [dict get $record SIGNOFF_CORNER] ne $name} {
        lappend mismatches "$environment: SIGNOFF_CORNER is not $name, the corner of its header"
    }
    return [dict create corner $name temp $temp mismatches $mismatches]
}

# Check every run folder of a bench run, and that the runs cover each expected corner and temperature
proc ::corners_test::bench_check {folder corners locked expected since} {
    if {![llength $expected]} {
        return [list "no corner is expected in $folder"]
    }
    set runs [lsort [glob -nocomplain -types d -directory $folder *]]
    if {![llength $runs]} {
        return [list "no run folder in $folder"]
    }

    set problems {}
    set covered {}
    foreach run $runs {
        if {[catch {run_check $run $corners $locked $since} result]} {
            lappend problems $result
            continue
        }
        lappend covered [list [dict get $result corner] [dict get $result temp]]
        lappend problems {*}[dict get $result mismatches]
    }
    foreach point $expected {
        lassign $point name temp
        set found 0
        foreach done $covered {
            if {[lindex $done 0] eq $name && [lindex $done 1] == $temp} {
                set found 1
            }
        }
        if {!$found} {
            lappend problems "no run of $name at $temp C in $folder"
        }
    }
    progress "compared [llength $runs] run folders in $folder, [llength $problems] problems"
    return $problems
}

# Model, option and rail lines of a run's header that differ from the project's header of its corner
proc ::corners_test::model_mismatches {folder corners} {
    set path [file join $folder header.spice]
    if {![file isfile $path]} {
        error "header.spice is missing: $path"
    }
    set theirs [slurp $path]
    set title [title $theirs $path]
    set corner [qg::corners::find $corners [dict get $title corner]]
    foreach key {temp vdd} {
        if {[dict exists $title $key]} {
            dict set corner $key [dict get $title $key]
        }
    }
    set ours [qg::corners::header $corner]
    set result {}
    foreach word {.lib .include .option ".param vdd=" ".param vddio="} {
        if {[lines $theirs $word] ne [lines $ours $word]} {
            lappend result "$path: $word lines '[lines $theirs $word]' against the project's '[lines $ours $word]'"
        }
    }
    return $result
}

# Run a bench of qg_string4 on its schematic in signoff's own sim folder
proc ::corners_test::simulate {bench} {
    variable root
    if {[auto_execok signoff] eq ""} {
        error "the signoff command is not on PATH, so $bench cannot run"
    }
    set schematic [file join $root build schematic qg_string4.spice]
    if {![file isfile $schematic]} {
        error "$schematic is missing (make builds it), so $bench cannot run"
    }

    progress "signoff sim signoff/quellgen.toml $bench --schematic"
    set since [clock seconds]
    set start [clock milliseconds]
    set status [catch {exec sh -c {cd "$1" && signoff sim signoff/quellgen.toml "$2" --schematic} sh $root $bench 2>@1} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        error "signoff sim of $bench failed after [format %.1f $seconds] s: [join [lrange [split [string trim $output] \n] end-5 end] { | }]"
    }
    progress "$bench ran in [format %.1f $seconds] s"
    return [list [file join $root build signoff quellgen.sim.$bench spec $bench] $since]
}

# Each bench runs once for the tests that read it, and a failed run fails each of them
proc ::corners_test::bench_run {bench} {
    variable runs
    if {![info exists runs($bench)]} {
        set runs($bench) [list [catch {simulate $bench} result] $result]
    }
    lassign $runs($bench) status result
    if {$status} {
        error $result
    }
    return $result
}

# Locked corners

corners_test::progress "reading the locked corners"

test corners-1.1 {every corner of the locked file reads back with its process, rail, temperature, vddio and variants} {
    lmap corner [qg::corners::read $corners_test::locked] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
            [dict get $corner params vddio] [dict get $corner res] [dict get $corner cap] [dict get $corner hbt]
    }
} {{typ_25 tt 1.2 25 3.3 typ typ typ} {typ_125 tt 1.2 125 3.3 typ typ typ} {slow_25 ss 1.08 25 3.0 wcs wcs wcs} {leaky_125 ff 1.32 125 3.6 bcs bcs bcs}}

test corners-1.2 {each corner records the line of its table header} {
    lmap corner [qg::corners::read $corners_test::locked] {dict get $corner line}
} {8 15 22 32}

test corners-1.3 {find returns the named corner, and an unknown name fails listing the known ones} {
    set corners [qg::corners::read $corners_test::locked]
    list [dict get [qg::corners::find $corners leaky_125] temp] \
        [corners_test::lacks [corners_test::failure {qg::corners::find $corners fast_0}] fast_0 typ_25 leaky_125]
} {125 {}}

# Other tables and defaults

corners_test::progress "case files"

test corners-2.1 {tables other than corners are skipped, even with a garbled number, and absent variants read typ} {
    lmap corner [qg::corners::read [corners_test::case mixed.toml]] {
        list [dict get $corner name] [dict get $corner temp] [dict get $corner vdd] \
            [dict get $corner res] [dict get $corner cap] [dict get $corner params]
    }
} {{cold -40 1.08 wcs typ {vddio 3.0 vcm 0.6}} {hot 125 0.01 typ typ {vddio 3.6}}}

test corners-2.2 {a rail just above zero reads, a rail of zero fails with its file and line} {
    set file [corners_test::case vdd_zero.toml]
    list [dict get [lindex [qg::corners::read [corners_test::case mixed.toml]] 1] vdd] \
        [corners_test::lacks [corners_test::failure {qg::corners::read $file}] $file "line 7" "vdd = 0"]
} {0.01 {}}

# Broken files

foreach {number name words} {
    3.1 number_garbled.toml {"line 7" "vdd = 1.2.0" "not a number"}
    3.2 temp_quoted.toml {"line 8" temp "not a number"}
    3.3 temp_missing.toml {"line 4" "no temp"}
    3.4 vddio_missing.toml {"line 4" "no vddio"}
    3.5 params_garbled.toml {"line 9" vddio 3.3V}
    3.6 key_unknown.toml {"line 9" "unknown corner key" voltage}
    3.7 line_unparsed.toml {"line 8" "temp 25"}
    3.8 key_twice.toml {"line 9" temp twice}
    3.9 process_unknown.toml {"line 6" "process xx"}
    3.10 res_unknown.toml {"line 9" "res max"}
    3.11 name_twice.toml {"line 11" typ_25 twice}
    3.12 empty.toml {"no \[\[corner\]\] table"}
} {
    test corners-$number "[file rootname $name] fails with its file and reason" {
        set file [corners_test::case $name]
        corners_test::lacks [corners_test::failure {qg::corners::read $file}] $file {*}$words
    } {}
}

test corners-3.13 {a missing file fails, naming it} {
    set file [file join $corners_test::scratch absent.toml]
    corners_test::lacks [corners_test::failure {qg::corners::read $file}] $file missing
} {}

# Headers

corners_test::progress "headers"

test corners-4.1 {the header of slow_25 is signoff's form, with the worst-case variants} {
    set models [file join [corners_test::kit] libs.tech ngspice models]
    set expected [join [list "* run at ss, 1.08 V, 25 C, res wcs, cap wcs, hbt wcs" \
        ".lib $models/cornerMOSlv.lib mos_ss" ".lib $models/cornerMOShv.lib mos_ss" \
        ".lib $models/cornerRES.lib res_wcs" ".lib $models/cornerCAP.lib cap_wcs" \
        ".lib $models/cornerHBT.lib hbt_wcs" ".lib $models/cornerDIO.lib dio_ss" \
        ".include $models/sg13g2_bondpad.lib" ".option seed=1" ".temp 25" ".param vdd=1.08" ".param vddio=3.0"] \n]\n
    set header [qg::corners::header [qg::corners::find [qg::corners::read $corners_test::locked] slow_25]]
    expr {$header eq $expected ? "same" : $header}
} same

test corners-4.2 {the header of leaky_125 holds the ff and best-case sections, 125 C and its rails} {
    set header [qg::corners::header [qg::corners::find [qg::corners::read $corners_test::locked] leaky_125]]
    list [lmap line [corners_test::lines $header .lib] {lindex $line end}] \
        [corners_test::lines $header .temp] [corners_test::lines $header .param] [lindex [split $header \n] 0]
} {{mos_ff mos_ff res_bcs cap_bcs hbt_bcs dio_ff} {{.temp 125}} {{.param vdd=1.32} {.param vddio=3.6}} {* run at ff, 1.32 V, 125 C, res bcs, cap bcs, hbt bcs}}

test corners-4.3 {a typical corner takes the typ sections and names no variant in its title} {
    set header [qg::corners::header [qg::corners::find [qg::corners::read $corners_test::locked] typ_125]]
    list [lmap line [corners_test::lines $header .lib] {lindex $line end}] [lindex [split $header \n] 0]
} {{mos_tt mos_tt res_typ cap_typ hbt_typ dio_tt} {* run at tt, 1.2 V, 125 C}}

test corners-4.4 {a process without a diode section in the kit fails, naming the library and section} {
    set corner [dict create name skew_25 process sf vdd 1.2 temp 25 res typ cap typ hbt typ params {vddio 3.3}]
    corners_test::lacks [corners_test::failure {qg::corners::header $corner}] cornerDIO.lib dio_sf skew_25
} {}

test corners-4.5 {a kit folder without the corner libraries fails, naming the missing file} {
    set corner [qg::corners::find [qg::corners::read $corners_test::locked] typ_25]
    set kit [file join $corners_test::scratch nokit]
    corners_test::lacks [corners_test::failure {qg::corners::header $corner $kit}] $kit cornerMOSlv.lib missing
} {}

# Temperatures as the runs use them

corners_test::progress "temperatures against the locked file and signoff's own runs"

test corners-5.1 {each header's .temp and rail match the locked file, read apart from the reader} {
    set locked [corners_test::locked_temperatures $corners_test::locked]
    set mismatches {}
    foreach corner [qg::corners::read $corners_test::locked] {
        set name [dict get $corner name]
        set header [qg::corners::header $corner]
        set temp [lindex [lindex [corners_test::lines $header .temp] 0] 1]
        if {![dict exists $locked $name] || $temp != [dict get $locked $name]} {
            lappend mismatches "$name: .temp $temp against [expr {[dict exists $locked $name] ? [dict get $locked $name] : {no corner}}]"
        }
    }
    list [dict size $locked] $mismatches
} {4 {}}

# SIGNOFF_TEMP exists only inside a signoff run, so the benches below are run here. A row missed on the
# schematic fails these tests too, because signoff sim then exits non-zero.
test corners-5.2 {in a string4_dc run, each corner's temperature as the project's runs take it equals the locked file's, signoff's header's and SIGNOFF_TEMP} -body {
    lassign [corners_test::bench_run string4_dc] folder since
    set locked [corners_test::locked_temperatures $corners_test::locked]
    set expected [lmap {name temp} $locked {list $name $temp}]
    join [corners_test::bench_check $folder [qg::corners::read $corners_test::locked] $locked $expected $since] \n
} -result {}

test corners-5.3 {in a string4_headroom run, each at-point's temperature reaches signoff's header and SIGNOFF_TEMP} -body {
    lassign [corners_test::bench_run string4_headroom] folder since
    set locked [corners_test::locked_temperatures $corners_test::locked]
    set expected [corners_test::locked_points $corners_test::locked string4_headroom]
    list $expected [join [corners_test::bench_check $folder [qg::corners::read $corners_test::locked] $locked $expected $since] \n]
} -result {{{leaky_125 25} {leaky_125 125}} {}}

test corners-5.4 {the headers of both runs hold the project's models, options and rails} -body {
    set corners [qg::corners::read $corners_test::locked]
    set mismatches {}
    set count 0
    foreach bench {string4_dc string4_headroom} {
        set folder [lindex [corners_test::bench_run $bench] 0]
        foreach run [lsort [glob -nocomplain -types d -directory $folder *]] {
            incr count
            lappend mismatches {*}[corners_test::model_mismatches $run $corners]
        }
    }
    list $count [join $mismatches \n]
} -result {14 {}}

# Comparison cases

corners_test::progress "comparison cases"

test corners-6.1 {a garbled env.txt line fails with its file and line} -body {
    set file [corners_test::case env_garbled.txt]
    corners_test::lacks [corners_test::failure {corners_test::record $file}] $file "line 3" "SIGNOFF_TEMP 25"
} -result {}

test corners-6.2 {a name given twice in env.txt fails} -body {
    set file [corners_test::case env_twice.txt]
    corners_test::lacks [corners_test::failure {corners_test::record $file}] $file "line 4" "SIGNOFF_TEMP is given twice"
} -result {}

test corners-6.3 {a record without SIGNOFF_TEMP, or with a garbled one, fails} -body {
    list [corners_test::failure {corners_test::signoff_temp [corners_test::record [corners_test::case env_no_temp.txt]] here}] \
        [corners_test::failure {corners_test::signoff_temp [corners_test::record [corners_test::case env_temp_garbled.txt]] here}]
} -result {{here holds no SIGNOFF_TEMP} {here: SIGNOFF_TEMP '25C' is not a number}}

test corners-6.4 {a header without .temp, with two, or with a garbled one fails} -body {
    lmap name {header_no_temp.spice header_two_temps.spice header_temp_garbled.spice} {
        corners_test::failure {corners_test::header_temp [corners_test::slurp [corners_test::case $name]] $name}
    }
} -result {{header_no_temp.spice has no .temp line} {header_two_temps.spice has 2 .temp lines} {header_temp_garbled.spice: cannot read '.temp 25C'}}

test corners-6.5 {a header whose title names no corner fails} -body {
    corners_test::failure {corners_test::title [corners_test::slurp [corners_test::case header_no_temp.spice]] here}
} -result {here: cannot read the title '* run at tt, 1.2 V, 25 C'}

test corners-6.6 {unequal temperatures are reported in both orders, equal ones written differently are not} -body {
    list [corners_test::temperature_mismatches room 25 {SIGNOFF_TEMP 125}] \
        [corners_test::temperature_mismatches room 125 {SIGNOFF_TEMP 25}] \
        [corners_test::temperature_mismatches room 25 {SIGNOFF_TEMP 25.0 "signoff's header" 2.5e1}]
} -result {{{temperature mismatch at room: the project's runs take 25 C, SIGNOFF_TEMP 125 C}} {{temperature mismatch at room: the project's runs take 125 C, SIGNOFF_TEMP 25 C}} {}}

# run folders against the pair of corners in pair.toml, read right or swapped
proc ::corners_test::pair_check {name reading} {
    variable cases
    set locked [locked_temperatures [case pair.toml]]
    set corners [qg::corners::read [case $reading]]
    run_check [file join $cases runs $name] $corners $locked 0
}

test corners-6.7 {runs that agree with a right reading have no mismatch} -body {
    lmap name {room hot hot_at_room} {
        set result [corners_test::pair_check $name pair.toml]
        list [dict get $result corner] [dict get $result temp] [dict get $result mismatches]
    }
} -result {{room 25 {}} {hot 125 {}} {hot 25 {}}}

test corners-6.8 {a reading that exchanges the two temperatures differs from the locked file, the header and SIGNOFF_TEMP at both corners} -body {
    lmap name {room hot} {
        dict get [corners_test::pair_check $name pair_swapped.toml] mismatches
    }
} -result {{{temperature mismatch at room: the project's runs take 125 C, the locked file 25 C} {temperature mismatch at room: the project's runs take 125 C, signoff's header 25 C} {temperature mismatch at room: the project's runs take 125 C, SIGNOFF_TEMP 25 C}} {{temperature mismatch at hot: the project's runs take 25 C, the locked file 125 C} {temperature mismatch at hot: the project's runs take 25 C, signoff's header 125 C} {temperature mismatch at hot: the project's runs take 25 C, SIGNOFF_TEMP 125 C}}}

test corners-6.9 {a header or SIGNOFF_TEMP hotter or colder than the corner is reported} -body {
    lmap name {room_header_hot hot_header_cold room_env_hot hot_env_cold} {
        dict get [corners_test::pair_check $name pair.toml] mismatches
    }
} -result {{{temperature mismatch at room: the project's runs take 25 C, signoff's header 125 C}} {{temperature mismatch at hot: the project's runs take 125 C, signoff's header 25 C}} {{temperature mismatch at room: the project's runs take 25 C, SIGNOFF_TEMP 125 C}} {{temperature mismatch at hot: the project's runs take 125 C, SIGNOFF_TEMP 25 C}}}

test corners-6.10 {a record of another corner than its header's is reported} -body {
    set result [corners_test::pair_check room_corner_hot pair.toml]
    corners_test::lacks [dict get $result mismatches] env.txt "SIGNOFF_CORNER is not room"
} -result {}

test corners-6.11 {a run without env.txt, without a header, or of a corner that is not locked fails, naming it} -body {
    list [corners_test::lacks [corners_test::failure {corners_test::pair_check room_no_env pair.toml}] "env.txt is missing" room_no_env] \
        [corners_test::lacks [corners_test::failure {corners_test::pair_check room_no_header pair.toml}] "header.spice is missing" room_no_header] \
        [corners_test::lacks [corners_test::failure {corners_test::pair_check cold pair.toml}] "corner cold is not in the locked file"]
} -result {{} {} {}}

test corners-6.12 {a file older than the bench run fails} -body {
    set folder [file join $corners_test::cases runs room]
    set locked [corners_test::locked_temperatures [corners_test::case pair.toml]]
    set corners [qg::corners::read [corners_test::case pair.toml]]
    corners_test::lacks [corners_test::failure {corners_test::run_check $folder $corners $locked [expr {[clock seconds] + 10}]}] \
        "older than this bench run"
} -result {}

test corners-6.13 {a corner or at-point that no run covers is reported, and so are an empty folder and an empty expectation} -body {
    set locked [corners_test::locked_temperatures [corners_test::case pair.toml]]
    set corners [qg::corners::read [corners_test::case pair.toml]]
    set folder [corners_test::case bench_partial]
    set empty [file join $corners_test::scratch no_runs]
    file mkdir $empty
    list [corners_test::bench_check $folder $corners $locked {{room 25} {hot 125} {hot 25}} 0] \
        [corners_test::bench_check $empty $corners $locked {{room 25}} 0] \
        [corners_test::bench_check $folder $corners $locked {} 0]
} -result [list [list "no run of hot at 125 C in [file join $corners_test::cases bench_partial]" \
    "no run of hot at 25 C in [file join $corners_test::cases bench_partial]"] \
    [list "no run folder in [file join $corners_test::scratch no_runs]"] \
    [list "no corner is expected in [file join $corners_test::cases bench_partial]"]]

test corners-6.14 {the at-points of a row come from its corners and at keys, and a row without them takes each corner's own} -body {
    set file [corners_test::case pair.toml]
    list [corners_test::locked_points $file hot_rows] [corners_test::locked_points $file every_corner] \
        [corners_test::failure {corners_test::locked_points $file absent}]
} -result [list {{hot 25} {hot 125}} {{room 25} {hot 125}} "[file join $corners_test::cases pair.toml] has no row absent"]

test corners-6.15 {a header with another model section than the project's is reported} -body {
    set corners [qg::corners::read $corners_test::locked]
    set folder [file join $corners_test::scratch other_section]
    file mkdir $folder
    set header [qg::corners::header [qg::corners::find $corners typ_25]]
    set lines [lreplace [split $header \n] 0 0 "* typ_25"]
    set handle [open [file join $folder header.spice] w]
    puts -nonewline $handle [string map {dio_tt dio_ff} [join $lines \n]]
    close $handle
    list [llength [corners_test::model_mismatches $folder $corners]] \
        [corners_test::lacks [lindex [corners_test::model_mismatches $folder $corners] 0] dio_ff dio_tt]
} -result {1 {}}

test corners-6.16 {with no signoff command a bench run fails, naming it} -body {
    set path $::env(PATH)
    set ::env(PATH) $corners_test::scratch
    array unset ::auto_execs signoff
    set message [corners_test::failure {corners_test::simulate string4_dc}]
    set ::env(PATH) $path
    array unset ::auto_execs signoff
    set message
} -result {the signoff command is not on PATH, so string4_dc cannot run}

test corners-6.17 {a bench run that signoff refuses fails with its output} -body {
    set message [corners_test::failure {corners_test::simulate corners_absent}]
    file delete -force [file join $corners_test::root build signoff quellgen.sim.corners_absent]
    corners_test::lacks $message "signoff sim of corners_absent failed" "no bench corners_absent"
} -result {}

cleanupTests
