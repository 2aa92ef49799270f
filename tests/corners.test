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

# SIGNOFF_TEMP exists only inside a signoff run, so the headers and environments that earlier runs left are compared.
test corners-5.2 {headers that signoff wrote agree with the project's on temperature, SIGNOFF_TEMP, models and rails} {
    set corners [qg::corners::read $corners_test::locked]
    set headers [lsort [glob -nocomplain -directory [file join $corners_test::root build signoff] */spec/*/*/header.spice]]
    set mismatches {}
    set environments 0
    foreach path $headers {
        set theirs [corners_test::slurp $path]
        set title [lrange [lindex [split $theirs \n] 0] 1 end]
        set name [lindex $title 0]
        if {[catch {qg::corners::find $corners $name} corner]} {
            lappend mismatches "$path: corner '$name' is not in the locked file"
            continue
        }

        # a row's own temp or vdd, named in the title, stands in for the corner's
        foreach setting [lrange $title 1 end] {
            if {[regexp {^(temp|vdd)=(\S+)$} $setting -> key value]} {
                dict set corner $key $value
            }
        }
        set ours [qg::corners::header $corner]
        foreach word {.lib .include .option .temp ".param vdd=" ".param vddio="} {
            if {[corners_test::lines $theirs $word] ne [corners_test::lines $ours $word]} {
                lappend mismatches "$path: $word lines '[corners_test::lines $theirs $word]' against '[corners_test::lines $ours $word]'"
            }
        }
        set environment [file join [file dirname $path] env.txt]
        if {[file readable $environment]} {
            incr environments
            set temp [lindex [lindex [corners_test::lines $ours .temp] 0] 1]
            set signoff ""
            regexp -line {^SIGNOFF_TEMP=(\S*)$} [corners_test::slurp $environment] -> signoff
            if {![string is double -strict $signoff] || $signoff != $temp} {
                lappend mismatches "$environment: SIGNOFF_TEMP '$signoff' against .temp $temp of $name"
            }
        }
    }
    if {[llength $headers]} {
        corners_test::progress "compared [llength $headers] headers that signoff wrote, $environments with SIGNOFF_TEMP"
    } else {
        corners_test::progress "SIGNOFF_TEMP and signoff's headers not compared: no signoff run has left a header under build/signoff"
    }
    set mismatches
} {}

cleanupTests
