# Bench figures against hand calculations and second simulations

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::figures_test {
    # qg::spice::run sets PDK for the kit's init file; put it back when the suite ends
    variable pdk [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases figures]
    variable scratch [file join [temporaryDirectory] figures]
    variable extracted [file join $root build extracted qg_string4.spice]
    variable wiring [file join $root build wiring qg_string4.lib]
    variable layout [file join $root build gds qg_string4.gds]
    variable limits [file join $root signoff quellgen.limits.toml]
    variable link_extracted [file join $root build extracted qg_vsslink.spice]
    variable link_wiring [file join $root build wiring qg_vsslink.lib]
    variable link_layout [file join $root build gds qg_vsslink.gds]
}
file delete -force $figures_test::scratch
file mkdir $figures_test::scratch

foreach figures_file {files spice wiring corners} {
    source [file join $figures_test::root src $figures_file.tcl]
}

proc ::figures_test::progress {message} {
    puts "figures: $message"
    flush stdout
}

# A script that returns is reported without its result, which could hold the words a test looks for.
proc ::figures_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The result of a script that may fail: {ok RESULT} or {error MESSAGE}
proc ::figures_test::outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [list error $message]
    }
    return [list ok $message]
}

proc ::figures_test::lacks {message args} {
    set missing {}
    foreach word $args {
        if {[string first $word $message] < 0} {
            lappend missing $word
        }
    }
    return $missing
}

proc ::figures_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::figures_test::number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figures: '$value' is not a number"
    }
    return $value
}

# Whether value lies within a fraction tolerance of expected
proc ::figures_test::near {value expected tolerance} {
    number $value
    number $expected
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc ::figures_test::between {value low high} {
    number $value
    if {[number $low] > [number $high]} {
        error "figures: the bounds $low and $high are in the wrong order"
    }
    return [expr {$value >= $low && $value <= $high}]
}

# Header of a locked corner in signoff's form, with the bench's direction and any more .param lines
proc ::figures_test::header {folder name dir {extra {}}} {
    variable limits
    set corner [qg::corners::find [qg::corners::read $limits] $name]
    set path [file join $folder header.spice]
    file mkdir $folder
    qg::write_file "[qg::corners::header $corner].param dir=$dir\n[join [lmap line $extra {string cat $line \n}] {}]" $path
    return $path
}

proc ::figures_test::res_corner {name} {
    variable limits
    return [dict get [qg::corners::find [qg::corners::read $limits] $name] res]
}

# One resistance of one section of a wiring library
proc ::figures_test::wire {path section name} {
    if {![file readable $path]} {
        error "figures: the wiring library $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.lib $section\$\\n((?:.*\\n)*?)^\\.endl $section\$" $text -> body]} {
        error "figures: $path has no section $section"
    }
    if {![regexp -line "^\\.param $name = (\\S+)\$" $body -> value]} {
        error "figures: the $section section of $path gives no $name"
    }
    return [number $value]
}

proc ::figures_test::wire_forward {path section} {
    return [wire $path $section wire_forward]
}

# One bench run the way signoff makes it, in its own folder; extra holds the .param lines of an at
# value. The printed lines are kept in outputs.
proc ::figures_test::bench {name kind corner dir netlist names {cell qg_string4} {extra {}}} {
    variable root
    variable scratch
    variable outputs
    set folder [file join $scratch $name]
    set header [header $folder $corner $dir $extra]
    set status [catch {
        exec sh -c {cd "$1" && shift && exec "$@"} sh $root env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header \
            SIGNOFF_NETLIST=$netlist SIGNOFF_RES=[res_corner $corner] \
            [info nameofexecutable] [file join $root benches bench.tcl] $kind $cell 2>@1
    } output]
    if {$status} {
        error "figures: the $kind bench at $corner dir=$dir failed: $output"
    }
    set outputs($name) $output
    return [qg::spice::figures $output $names $folder]
}

# Single devices at the string's even divide
proc ::figures_test::devices {name corner} {
    variable scratch
    set folder [file join $scratch $name]
    set header [header $folder $corner 1]
    set names {anode1_na anode2_na anode3_na anode4_na reverse_na
        substrate1_na substrate2_na substrate3_na substrate4_na substrate5_na}
    set text [qg::spice::compose [case devices_dc.sp] [list ".include $header"]]
    return [qg::spice::run $folder $text $names]
}

# Copy of the extracted cell, renamed, with the self-heating of every npn13G2 turned off
proc ::figures_test::cold_copy {netlist output {cell qg_string4}} {
    if {![file readable $netlist]} {
        error "figures: the netlist $netlist is missing"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set lines {}
    set devices 0
    set renamed 0
    foreach line [split [string trimright $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set line [join [lreplace $words 1 1 ${cell}_cold] " "]
            incr renamed
        } elseif {[string match -nocase x* [lindex $words 0]] && [string tolower [lindex $words 5]] in {npn13g2 npn13g2v}} {
            append line " selft=0"
            incr devices
        } elseif {[string index [string trimleft $line] 0] eq "+"} {
            error "figures: $netlist has continuation lines, which the cold copy does not join"
        }
        lappend lines $line
    }
    if {$renamed != 1 || $devices == 0} {
        error "figures: $netlist holds no .subckt $cell with npn13G2 devices"
    }
    qg::write_file [join $lines \n]\n $output
    return $devices
}

# The tlp bench's circuit in dc at the plateau, hot and cold
proc ::figures_test::plateau {name corner netlist library {cell qg_string4} {deck tlp_plateau.sp}} {
    variable scratch
    set folder [file join $scratch $name]
    set header [header $folder $corner 1]
    set section [qg::wiring::section $library [res_corner $corner]]
    set cold [file join $folder cold.spice]
    cold_copy $netlist $cold $cell
    set text [qg::spice::compose [case $deck] [list $section ".include $header" ".include $netlist" ".include $cold"]]
    return [qg::spice::run $folder $text {hot_v cold_v}]
}

# Extracted cells, at most as old as their layouts
proc ::figures_test::extract {cell layout extracted} {
    variable root
    if {![file isfile $layout]} {
        progress "$layout is missing (make cell builds it), so every comparison of $cell below fails"
    } elseif {![file isfile $extracted] || [file mtime $extracted] < [file mtime $layout]} {
        progress "the extracted $cell is missing or older than its layout, extracting (a few seconds)"
        if {[catch {exec sh -c {cd "$1" && signoff extract signoff/quellgen.toml $2} sh $root $cell} message]} {
            progress "signoff extract failed: $message"
        }
    }
}

namespace eval ::figures_test {
    extract qg_string4 $layout $extracted
    extract qg_vsslink $link_layout $link_extracted
}

# Simulations, each in its own folder
namespace eval ::figures_test {
    variable runs {}
    foreach {name script} {
        dc_typ_25_dir_1 {bench dc_typ_25_dir_1 dc typ_25 1 $extracted {leak_na vclamp_v sub_na}}
        dc_typ_25_dir_-1 {bench dc_typ_25_dir_-1 dc typ_25 -1 $extracted {leak_na vclamp_v sub_na}}
        dc_typ_125_dir_1 {bench dc_typ_125_dir_1 dc typ_125 1 $extracted {leak_na vclamp_v sub_na}}
        tlp_typ_25_dir_1 {bench tlp_typ_25_dir_1 tlp typ_25 1 $extracted {vpeak_v}}
        devices_typ_25 {devices devices_typ_25 typ_25}
        devices_typ_125 {devices devices_typ_125 typ_125}
        plateau_typ_25 {plateau plateau_typ_25 typ_25 $extracted $wiring}
    } {
        progress "running $name"
        dict set runs $name [outcome $script]
    }
}

proc ::figures_test::run {name} {
    variable runs
    lassign [dict get $runs $name] status result
    if {$status ne "ok"} {
        error "figures: the run $name failed: $result"
    }
    return $result
}

proc ::figures_test::figure {run name} {
    return [dict get [run $run] $name]
}

# Inputs

figures_test::progress "the inputs"

# The hand calculation's parameters, as the kit's sg13g2_hbt_mod.lib gives them for npn13G2
test figures-1.1 {the kit's npn13G2 and hbt_typ still hold the hand calculation's parameters} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set handle [open [file join $models sg13g2_hbt_mod.lib]]
    set text [read $handle]
    close $handle
    regexp {\.subckt npn13G2 c b e bn\s.*?\.ends npn13G2} $text block
    set block [regsub -all { \n} [regsub -all {[ \t]+} $block " "] \n]
    set missing {}
    foreach line {
        "+ tnom = 27" "+ is = '4.81E-17*(Nx*0.25)*vbic_is'" "+ nf = 1.018" "+ nr = 1.01"
        "+ ikr = '0.01*(Nx*0.25)'" "+ re = '7.13E+00*(4/Nx)**1*vbic_re'" "+ rcx = '1.3E+01*(4/Nx)**1*vbic_rcx'"
        "+ rci = '1.29E+01*(4/Nx)**1'" "+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'" "+ ea = 1.056"
        "+ xrc = 0.245" "+ xis = 2.30"
    } {
        if {[string first "\n$line\n" $block] < 0} {
            lappend missing $line
        }
    }
    set handle [open [file join $models cornerHBT.lib]]
    set text [read $handle]
    close $handle
    regexp -nocase {\.lib hbt_typ\n.*?\.endl hbt_typ} $text section
    foreach line {".param vbic_is = 1.0" ".param vbic_rcx = 1.0"} {
        if {[string first $line $section] < 0} {
            lappend missing "hbt_typ: $line"
        }
    }
    set missing
} {}

test figures-1.2 {a missing, garbled or sectionless wiring library fails} {
    set none [file join $figures_test::scratch none.lib]
    list [figures_test::lacks [figures_test::failure {figures_test::wire_forward $none typ}] none.lib missing] \
        [figures_test::lacks [figures_test::failure {figures_test::wire_forward [figures_test::case wiring_no_forward.lib] typ}] \
            "typ section" "no wire_forward"] \
        [figures_test::lacks [figures_test::failure {figures_test::wire_forward [figures_test::case wiring_no_forward.lib] bcs}] \
            "no section bcs"] \
        [figures_test::wire_forward [figures_test::case wiring_no_forward.lib] wcs]
} {{} {} {} 2.3138}

test figures-1.3 {the benches fail on a missing netlist or wiring library (one ngspice run)} {
    set none [file join $figures_test::scratch none.spice]
    figures_test::progress "running the benches on missing inputs"
    list [figures_test::lacks [figures_test::failure {figures_test::bench dc_none dc typ_25 1 $none {leak_na vclamp_v sub_na}}] \
            none.spice missing] \
        [figures_test::lacks [figures_test::failure {figures_test::bench tlp_none tlp typ_25 1 $none {vpeak_v}}] \
            none.spice missing] \
        [figures_test::lacks [figures_test::failure {
            exec env SIGNOFF_DIR=$figures_test::scratch/nocell SIGNOFF_HEADER=$none SIGNOFF_NETLIST=$none SIGNOFF_RES=typ \
                [info nameofexecutable] [file join $figures_test::root benches bench.tcl] dc qg_nocell
        }] qg_nocell.lib missing]
} {{} {} {}}

test figures-1.4 {the plateau deck fails on a missing netlist or wiring library, before ngspice} {
    set none [file join $figures_test::scratch none]
    list [figures_test::lacks [figures_test::failure {figures_test::plateau plateau_no_netlist typ_25 $none.spice $figures_test::wiring}] \
            none.spice missing] \
        [figures_test::lacks [figures_test::failure {figures_test::plateau plateau_no_wiring typ_25 $figures_test::extracted $none.lib}] \
            none.lib missing] \
        [file exists [file join $figures_test::scratch plateau_no_netlist run.log]] \
        [file exists [file join $figures_test::scratch plateau_no_wiring run.log]]
} {{} {} 0 0}

test figures-1.5 {a figure that is not a number fails the comparisons} {
    list [figures_test::lacks [figures_test::failure {figures_test::near nan 3.7 0.03}] nan "not a number"] \
        [figures_test::lacks [figures_test::failure {figures_test::between {} 1 2}] "not a number"] \
        [figures_test::lacks [figures_test::failure {figures_test::between 1.5 2 1}] "wrong order"]
} {{} {} {}}

# vclamp_v, dir 1, typ_25, against a hand calculation
# Model: npn13G2 of the kit's sg13g2_hbt_mod.lib (VBIC), Nx = 10, hbt_typ (every vbic_ factor 1).
# Each stage is 15 devices in parallel, base and emitter on the anode, so 100 mA / 15 = 6.667 mA a
# device forward biases the B-C junction, and the reverse transport current, set by NR, carries it
# from emitter to collector.
#   Vt at 25 C                   8.617e-5 * 298.15 = 25.693 mV
#   IS = 4.81e-17 * (Nx*0.25)    1.2025e-16 A at TNOM = 27 C
#   NR * Vt * ln(I / IS)         1.01 * 25.693 mV * ln(6.667e-3 / 1.2025e-16) = 821.2 mV
#   IS at 25 C                   exp((XIS ln(T/TNOM) - EA (1 - T/TNOM) / Vt) / NF) = 0.753, so +7.4 mV
#   high injection, IKR 25 mA    qb = 1 + I/IKR = 1.267, so +6.1 mV
#   junction                     834.7 mV
#   rcx + rci = (13 + 12.9) * 4/Nx = 10.36 Ohm, times 6.667 mA      +69.1 mV
#   stage before heating         903.8 mV, four stages 3.615 V
#   wiring, wire_forward (typ) 1.965 Ohm * 0.1 A                     +0.197 V, 3.812 V before heating
#   rth = 3260 * (4/Nx)^0.9 = 1429 K/W, 6.025 mW a device            +8.6 K
#   dV/dT = (Vj - NR/NF (XIS Vt + EA) + I (rcx + rci) XRC) / T     -0.854 mV/K, -7.4 mV a stage
#   hand figure                  3.782 V
# re (2.85 Ohm) is left out. It carries the current but lies outside the anode-to-cathode loop,
# because the emitter collects the reverse transport current as a collector does in forward
# operation, and its 19 mV only forward biases the intrinsic B-E junction. rbx and rbi carry the
# 19 uA base current and add nothing. The hand figure is about 1% high: the epi's conductivity
# modulation (GAMM) lowers the rci drop by some 9 mV a stage, and a probe of one device at
# 6.667 mA gave 891.4 mV cold and 884.8 mV heated against the 903.8 and 896.4 mV above.
# A 3% tolerance (0.11 V) is wide enough for that and catches a factor of 2 (1.9 or 7.5 V), the
# other direction (0.93 V through the reverse diodes) and a swapped sense (-3.7 V).

figures_test::progress "vclamp_v against the hand calculation"

# Hand figure at 100 mA, dir 1, 25 C
proc ::figures_test::vclamp_hand {wire} {
    set nx 10
    set current [expr {0.1 / 15}]
    set temp 298.15
    set nominal 300.15
    set thermal [expr {8.617333e-5 * $temp}]

    # junction at 25 C with the high-injection charge
    set saturation [expr {4.81e-17 * $nx * 0.25}]
    set saturation [expr {$saturation * exp((2.3 * log($temp / $nominal) - 1.056 * (1 - $temp / $nominal) / $thermal) / 1.018)}]
    set charge [expr {1 + $current / (0.01 * $nx * 0.25)}]
    set junction [expr {1.01 * $thermal * log($current * $charge / $saturation)}]

    # collector resistances
    set collector [expr {(13.0 + 12.9) * 4.0 / $nx}]
    set cold [expr {$junction + $current * $collector}]

    # self-heating
    set rise [expr {3260 * pow(4.0 / $nx, 0.9) * $current * $cold}]
    set slope [expr {($junction - 1.01 / 1.018 * (2.3 * $thermal + 1.056) + $current * $collector * 0.245) / $temp}]

    return [expr {4 * ($cold + $slope * $rise) + $wire * 0.1}]
}

namespace eval ::figures_test {
    variable vclamp_tolerance 0.03
    variable vclamp_hand [outcome {vclamp_hand [wire_forward $wiring typ]}]
    if {[lindex $vclamp_hand 0] eq "ok"} {
        progress [format "vclamp_v hand figure %.4f V" [lindex $vclamp_hand 1]]
    }
}

proc ::figures_test::vclamp_expected {} {
    variable vclamp_hand
    lassign $vclamp_hand status result
    if {$status ne "ok"} {
        error "figures: no hand figure for vclamp_v: $result"
    }
    return $result
}

test figures-2.1 {the hand figure of the four stages alone is 3.586 V} {
    expr {abs([figures_test::vclamp_hand 0] - 3.586) < 0.001}
} 1

test figures-2.2 {vclamp_v at dir 1 lies within 3% of the hand figure} {
    set figure [figures_test::figure dc_typ_25_dir_1 vclamp_v]
    figures_test::progress "vclamp_v dir 1: $figure V"
    figures_test::near $figure [figures_test::vclamp_expected] $figures_test::vclamp_tolerance
} 1

test figures-2.3 {vclamp_v at dir -1 lies far from the forward hand figure} {
    set figure [figures_test::figure dc_typ_25_dir_-1 vclamp_v]
    figures_test::progress "vclamp_v dir -1: $figure V"
    list [figures_test::near $figure [figures_test::vclamp_expected] $figures_test::vclamp_tolerance] \
        [expr {$figure < 0.5 * [figures_test::vclamp_expected]}]
} {0 1}

test figures-2.4 {the comparison refuses a doubled, halved, negated or just-outside figure} {
    set expected [figures_test::vclamp_expected]
    set figure [figures_test::figure dc_typ_25_dir_1 vclamp_v]
    lmap value [list [expr {2 * $figure}] [expr {$figure / 2}] [expr {-$figure}] \
        [expr {1.031 * $expected}] [expr {0.969 * $expected}] [expr {1.029 * $expected}] [expr {0.971 * $expected}]] {
        figures_test::near $value $expected $figures_test::vclamp_tolerance
    }
} {0 0 0 0 0 1 1}

# leak_na, typ_25, against single devices (tests/cases/figures/devices_dc.sp)
# leak_na is the current drawn from vdd, which enters the 15 anodes of stage 1 and the collectors of
# the reverse diodes (3 npn13G2V, counted in the extracted netlist). Each single device sits where the string would put it if the rail divided evenly:
# stage k at anode 1.2 (5-k)/4 V and cathode 1.2 (4-k)/4 V, substrate at 0 V. Every stage then
# draws the same anode current Ia (27.41 pA at 25 C), and the reverse diode at 1.2 V draws Ir
# (3.69 pA). The divide is not quite even, because each stage loses its substrate current Sk
# between anode and cathode: stage 1 carries the current of stage 4 plus S1 + S2 + S3, so its
# drop rises a little above 0.3 V and that of stage 4 falls below. The anode current of stage 1 therefore lies
# between Ia and Ia + S1 + S2 + S3, and leak_na lies between
#   15 Ia + 3 Ir                      422.2 pA
#   15 (Ia + S1 + S2 + S3) + 3 Ir     450.1 pA
# a band of 6.6% that a factor of 2, a swapped sign, or every stage summed (1.6 nA) falls out of.
# At 25 C the substrate currents are mostly ngspice's GMIN (1e-12 S across each junction, so
# 0.9 pA at 0.9 V against 19 fA of the model's own current) and so is the reverse diode's Ir, but
# the bench and the single devices carry the same GMIN.

figures_test::progress "leak_na against single devices"

# Reverse diodes of the extracted cell: base and emitter on vss, collector on vdd
proc ::figures_test::reverse_count {} {
    variable extracted
    set handle [open $extracted]
    set text [read $handle]
    close $handle
    set count [regexp -all -line -nocase {^x\S+ vdd vss vss vss npn13g2v\M} $text]
    if {!$count} {
        error "figures test: $extracted holds no reverse diode"
    }
    return $count
}

proc ::figures_test::leak_band {run} {
    set devices [figures_test::run $run]
    set lower [expr {15 * [dict get $devices anode1_na] + [reverse_count] * [dict get $devices reverse_na]}]
    set upper [expr {$lower + 15 * ([dict get $devices substrate1_na] + [dict get $devices substrate2_na] \
        + [dict get $devices substrate3_na])}]
    progress [format "leak_na from single devices between %.4g and %.4g nA" $lower $upper]
    return [list $lower $upper]
}

test figures-3.1 {the single devices at the even divide draw equal anode currents} {
    set devices [figures_test::run devices_typ_25]
    set first [dict get $devices anode1_na]
    lmap stage {2 3 4} {figures_test::near [dict get $devices anode${stage}_na] $first 0.001}
} {1 1 1}

test figures-3.2 {leak_na at typ_25 lies between the single devices' bounds} {
    set figure [figures_test::figure dc_typ_25_dir_1 leak_na]
    figures_test::progress "leak_na typ_25: $figure nA"
    figures_test::between $figure {*}[figures_test::leak_band devices_typ_25]
} 1

test figures-3.3 {the comparison refuses a doubled, halved, negated, four-stage or just-outside figure} {
    lassign [figures_test::leak_band devices_typ_25] lower upper
    set figure [figures_test::figure dc_typ_25_dir_1 leak_na]
    lmap value [list [expr {2 * $figure}] [expr {$figure / 2}] [expr {-$figure}] [expr {4 * $lower}] \
        [expr {0.995 * $lower}] [expr {1.005 * $upper}]] {
        figures_test::between $value $lower $upper
    }
} {0 0 0 0 0 0}

# sub_na, typ_125, against the same single devices
# At 125 C the model's own junction currents are far above GMIN (the tens of pA at 25 C are
# mostly GMIN, see above), so 125 C tells whether the bench sums the substrate pins right. Each
# single device's substrate ammeter reads the current out of its substrate pin into the
# substrate: the collector-substrate junction's reverse current of 0.44 nA wherever the collector
# is above 0 V (stages 1 to 3 and the reverse diodes, 0.69 nA for an npn13G2V), and in every stage the
# parasitic pnp's 24 pA, driven by the forward B-C junction.
#   15 (S1 + S2 + S3 + S4) + 3 S5     15 * 1.4128 + 3 * 0.6893 = 23.26 nA
# The sum changes by 0.16% over 0.6 V of collector voltage, and stage 4's share is 1.6% of the
# total, so the few millivolts by which the real divide differs move it far less than the 1%
# tolerance. That tolerance catches a swapped sign, a factor of 2, and the reverse diodes left
# untapped (8.9%).

figures_test::progress "sub_na against single devices"

proc ::figures_test::sub_expected {run} {
    set devices [run $run]
    set sum 0.0
    foreach stage {1 2 3 4} {
        set sum [expr {$sum + 15 * [dict get $devices substrate${stage}_na]}]
    }
    set sum [expr {$sum + [reverse_count] * [dict get $devices substrate5_na]}]
    progress [format "sub_na from single devices %.4f nA" $sum]
    return $sum
}

test figures-4.1 {every single device's substrate current leaves its pin at 125 C} {
    set devices [figures_test::run devices_typ_125]
    lmap stage {1 2 3 4 5} {expr {[dict get $devices substrate${stage}_na] > 0}}
} {1 1 1 1 1}

test figures-4.2 {sub_na at typ_125 lies within 1% of the single devices' sum} {
    set figure [figures_test::figure dc_typ_125_dir_1 sub_na]
    figures_test::progress "sub_na typ_125: $figure nA"
    figures_test::near $figure [figures_test::sub_expected devices_typ_125] 0.01
} 1

test figures-4.3 {the comparison refuses a negated, doubled or reverse-less figure} {
    set expected [figures_test::sub_expected devices_typ_125]
    set figure [figures_test::figure dc_typ_125_dir_1 sub_na]
    set reverse [expr {[figures_test::reverse_count] * [dict get [figures_test::run devices_typ_125] substrate5_na]}]
    lmap value [list [expr {-$figure}] [expr {2 * $figure}] [expr {$figure - $reverse}] \
        [expr {1.011 * $expected}] [expr {0.989 * $expected}]] {
        figures_test::near $value $expected 0.01
    }
} {0 0 0 0 0}

# vpeak_v, typ_25, dir 1, against the tlp bench's circuit in dc (tests/cases/figures/tlp_plateau.sp)
# The peak comes at the end of the pulse's rising edge, before the string's devices heat (their
# thermal time constant, rth cth = 1429 K/W * 3.82 pF = 5.5 ns, is longer than the 2 ns edge), and the
# voltage then falls as they heat. The peak therefore lies between the dc operating points at
# 1.33 A with the self-heating settled (hot, 6.183 V) and with none (cold, every npn13G2 and npn13G2V
# at selft=0, 6.349 V), near the cold end. The bench's figure must lie in the upper half of that
# span, up to the cold point plus 0.2% for the simulator's tolerance, a band of 1.5%. A value from
# the settled plateau or the falling edge sits at the hot point and fails, and so do a pulse of the
# wrong sign, twice or half the amplitude, or one 5% away.

figures_test::progress "vpeak_v against the plateau in dc"

proc ::figures_test::vpeak_band {} {
    set plateau [run plateau_typ_25]
    set hot [dict get $plateau hot_v]
    set cold [dict get $plateau cold_v]
    if {$cold <= $hot} {
        error "figures: the cold plateau ($cold V) is not above the hot one ($hot V), so the band does not hold"
    }
    progress "plateau at 1.33 A: $hot V hot, $cold V cold"
    return [list [expr {$hot + 0.5 * ($cold - $hot)}] [expr {1.002 * $cold}]]
}

test figures-5.1 {the hot plateau lies below the cold one by the heating, 0.1 to 0.3 V} {
    set plateau [figures_test::run plateau_typ_25]
    set drop [expr {[dict get $plateau cold_v] - [dict get $plateau hot_v]}]
    expr {$drop > 0.1 && $drop < 0.3}
} 1

test figures-5.2 {vpeak_v lies in the upper half between the hot and cold plateaus} {
    set figure [figures_test::figure tlp_typ_25_dir_1 vpeak_v]
    figures_test::progress "vpeak_v typ_25 dir 1: $figure V"
    figures_test::between $figure {*}[figures_test::vpeak_band]
} 1

test figures-5.3 {the comparison refuses the settled plateau, a negated, doubled, halved or 5% figure} {
    lassign [figures_test::vpeak_band] lower upper
    set figure [figures_test::figure tlp_typ_25_dir_1 vpeak_v]
    set hot [dict get [figures_test::run plateau_typ_25] hot_v]
    lmap value [list $hot [expr {-$figure}] [expr {2 * $figure}] [expr {$figure / 2}] \
        [expr {1.05 * $figure}] [expr {0.95 * $figure}]] {
        figures_test::between $value $lower $upper
    }
} {0 0 0 0 0 0}

# qg_vsslink, the link between vss and iovss
# The dc runs take the ends of the ground offset voff = v(iovss) - v(vss) in the vsslink_leak rows.
# dir 1 drives current into vss through QF (collector on iovss, base, emitter and substrate on vss),
# dir -1 into iovss through QR (collector on vss, base and emitter on iovss).

figures_test::progress "qg_vsslink"

namespace eval ::figures_test {
    variable link_offsets {-0.3 0.3}
}

# Devices of the extracted link each way, {forward N reverse N}; every npn13G2 must be one of the
# two, at the device deck's nx=10
proc ::figures_test::link_counts {path} {
    if {![file readable $path]} {
        error "figures: the netlist $path is missing"
    }
    set text [qg::read_file $path]
    set forward [regexp -all -line -nocase {^x\S+ iovss vss vss vss npn13g2 nx=10$} $text]
    set reverse [regexp -all -line -nocase {^x\S+ vss iovss iovss vss npn13g2 nx=10$} $text]
    set all [regexp -all -line -nocase {^x\S+ .*npn13g2} $text]
    if {!$forward || !$reverse || $forward + $reverse != $all} {
        error "figures: $path holds $forward forward and $reverse reverse nx=10 diodes among $all npn13G2"
    }
    return [dict create forward $forward reverse $reverse]
}

# Single devices of each way at both offsets, and at their share of 100 mA
proc ::figures_test::link_devices {name corner} {
    variable scratch
    variable link_offsets
    variable link_extracted
    set folder [file join $scratch $name]
    set header [header $folder $corner 1]
    set counts [link_counts $link_extracted]
    lassign $link_offsets low high
    set names {}
    foreach side {low high} {
        foreach pin {qf_c qf_b qf_s qr_c qr_b qr_s} {
            lappend names ${pin}_${side}_na
        }
    }
    lappend names forward_v reverse_v
    set text [qg::spice::compose [case vsslink_devices_dc.sp] [list ".include $header" ".param low=$low high=$high" \
        ".param forward=[dict get $counts forward] reverse=[dict get $counts reverse]"]]
    return [qg::spice::run $folder $text $names]
}

namespace eval ::figures_test {
    lassign $link_offsets link_low link_high
    foreach {name script} {
        link_dc_typ_25_low {bench link_dc_typ_25_low dc typ_25 -1 $link_extracted {leak_na vclamp_v} qg_vsslink \
            [list ".param voff=$link_low"]}
        link_dc_typ_25_high {bench link_dc_typ_25_high dc typ_25 1 $link_extracted {leak_na vclamp_v} qg_vsslink \
            [list ".param voff=$link_high"]}
        link_dc_typ_125_low {bench link_dc_typ_125_low dc typ_125 -1 $link_extracted {leak_na vclamp_v} qg_vsslink \
            [list ".param voff=$link_low"]}
        link_dc_typ_125_high {bench link_dc_typ_125_high dc typ_125 1 $link_extracted {leak_na vclamp_v} qg_vsslink \
            [list ".param voff=$link_high"]}
        link_tlp_typ_25_dir_1 {bench link_tlp_typ_25_dir_1 tlp typ_25 1 $link_extracted {vpeak_v} qg_vsslink}
        link_devices_typ_25 {link_devices link_devices_typ_25 typ_25}
        link_devices_typ_125 {link_devices link_devices_typ_125 typ_125}
        link_plateau_typ_25 {plateau link_plateau_typ_25 typ_25 $link_extracted $link_wiring qg_vsslink vsslink_tlp_plateau.sp}
    } {
        progress "running $name"
        dict set runs $name [outcome $script]
    }
}

test figures-6.1 {the extracted link holds diodes each way, and a missing or mixed netlist fails} {
    set counts [figures_test::link_counts $figures_test::link_extracted]
    figures_test::progress "extracted qg_vsslink: [dict get $counts forward] QF and [dict get $counts reverse] QR"
    list [expr {[dict get $counts forward] > 0 && [dict get $counts reverse] > 0}] \
        [figures_test::lacks [figures_test::failure {figures_test::link_counts [file join $figures_test::scratch none.spice]}] \
            none.spice missing] \
        [figures_test::lacks [figures_test::failure {figures_test::link_counts $figures_test::extracted}] \
            "0 forward" "among"]
} {1 {} {}}

test figures-6.2 {the link's dc bench prints leak_na and vclamp_v and no other figure} {
    lsort [lmap {- name} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=} $figures_test::outputs(link_dc_typ_25_low)] {set name}]
} {leak_na vclamp_v}

# leak_na against single devices (tests/cases/figures/vsslink_devices_dc.sp)
# leak_na sums the magnitudes of the currents of the bench's sources. vdd and iovdd meet nothing but
# extracted capacitors, so it is the current of the iovss source: forward times the QF collector
# current plus reverse times the QR base and emitter current, each single device at the same offset.
# The bench's wiring carries at most 24 uA through 0.21 Ohm, 5 uV, so the two agree far inside the
# 1% tolerance. That tolerance catches a factor of 2, a negated figure and the two offsets swapped
# (13 times apart at 25 C, 97 times at 125 C).
#   voff = -0.3 V: iovss below vss forward biases the QF collector-substrate junctions, which carry
#   93% of the QF current at 25 C and 99% at 125 C (3.8 nA and 24 uA for ten devices).
#   voff = +0.3 V: the QR base-collector junctions are forward biased by 0.3 V and carry 97% at 25 C
#   and 98% at 125 C (0.28 nA and 246 nA); the reverse-biased QF junctions carry the rest.

figures_test::progress "leak_na of the link against single devices"

# Leakage of the link at one offset (low or high) from the single devices times the counts, in nA
proc ::figures_test::link_leak_expected {run side} {
    variable link_extracted
    set devices [run $run]
    set counts [link_counts $link_extracted]
    set current [expr {[dict get $counts forward] * [dict get $devices qf_c_${side}_na] \
        + [dict get $counts reverse] * [dict get $devices qr_b_${side}_na]}]
    return [expr {abs($current)}]
}

test figures-6.3 {leak_na at both offsets, 25 and 125 C, lies within 1% of the single devices times the counts} {
    lmap {run side temp} {low low 25 high high 25 low low 125 high high 125} {
        set figure [figures_test::figure link_dc_typ_${temp}_$run leak_na]
        set expected [figures_test::link_leak_expected link_devices_typ_$temp $side]
        figures_test::progress [format "leak_na typ_%s %s offset: %s nA, single devices %.5g nA" $temp $side $figure $expected]
        figures_test::near $figure $expected 0.01
    }
} {1 1 1 1}

test figures-6.4 {the comparison refuses a doubled, halved, negated, swapped or just-outside leak_na} {
    set low [figures_test::figure link_dc_typ_25_low leak_na]
    set high [figures_test::figure link_dc_typ_25_high leak_na]
    set expected [figures_test::link_leak_expected link_devices_typ_25 low]
    set hot [figures_test::link_leak_expected link_devices_typ_125 high]
    list [lmap value [list [expr {2 * $low}] [expr {$low / 2}] [expr {-$low}] $high \
            [expr {1.011 * $expected}] [expr {0.989 * $expected}] [expr {1.009 * $expected}]] {
            figures_test::near $value $expected 0.01
        }] \
        [figures_test::near [figures_test::figure link_dc_typ_125_low leak_na] $hot 0.01]
} {{0 0 0 0 0 0 1} 0}

test figures-6.5 {the QF collector-substrate junction leads below vss, the QR base-collector junction above} {
    lmap temp {25 125} {
        set devices [figures_test::run link_devices_typ_$temp]
        set substrate [expr {[dict get $devices qf_s_low_na] / -[dict get $devices qf_c_low_na]}]
        set base [expr {[dict get $devices qr_b_high_na] / ([dict get $devices qf_c_high_na] + [dict get $devices qr_b_high_na])}]
        figures_test::progress [format "%s C: collector-substrate %.1f%% of QF at the low offset, QR base-collector %.1f%% at the high" \
            $temp [expr {100 * $substrate}] [expr {100 * $base}]]
        list [expr {$substrate > 0.9}] [expr {$base > 0.9}]
    }
} {{1 1} {1 1}}

# vclamp_v against single devices at 100 mA / N plus the wiring
# Each way's N devices share the 100 mA, so the link's voltage is one device's at 100 mA / N plus
# the wiring's drop (wire_forward or wire_reverse times 100 mA, 21 mV at typ). The other way's
# devices are reverse biased by 0.9 V and draw picoamperes. In direction 1 the QF
# collector-substrate junction conducts beside the base-collector junction, because the substrate is
# on vss, which makes dir 1 lower than dir -1 by 0.8 mV (0.08%); the single devices reproduce both
# within 0.001%. A 0.02% tolerance therefore catches the two directions swapped, the wiring left
# out (2.2%), a factor of 2 and a negated figure.

figures_test::progress "vclamp_v of the link against single devices and the wiring"

proc ::figures_test::link_vclamp_expected {dir} {
    variable link_wiring
    set devices [run link_devices_typ_25]
    set section [res_corner typ_25]
    if {$dir > 0} {
        return [expr {[dict get $devices forward_v] + 0.1 * [wire $link_wiring $section wire_forward]}]
    }
    return [expr {[dict get $devices reverse_v] + 0.1 * [wire $link_wiring $section wire_reverse]}]
}

test figures-7.1 {vclamp_v in both directions lies within 0.02% of one device at 100 mA / N plus the wiring} {
    lmap dir {1 -1} run {link_dc_typ_25_high link_dc_typ_25_low} {
        set figure [figures_test::figure $run vclamp_v]
        set expected [figures_test::link_vclamp_expected $dir]
        figures_test::progress [format "vclamp_v dir %s: %s V, single device and wiring %.6f V" $dir $figure $expected]
        figures_test::near $figure $expected 0.0002
    }
} {1 1}

test figures-7.2 {the comparison refuses a doubled, halved, negated, other-direction, wireless or just-outside vclamp_v} {
    set figure [figures_test::figure link_dc_typ_25_high vclamp_v]
    set other [figures_test::figure link_dc_typ_25_low vclamp_v]
    set expected [figures_test::link_vclamp_expected 1]
    set wire [expr {0.1 * [figures_test::wire $figures_test::link_wiring [figures_test::res_corner typ_25] wire_forward]}]
    list [lmap value [list [expr {2 * $figure}] [expr {$figure / 2}] [expr {-$figure}] $other [expr {$figure - $wire}] \
            [expr {1.0003 * $expected}] [expr {0.9997 * $expected}] [expr {1.0001 * $expected}]] {
            figures_test::near $value $expected 0.0002
        }] \
        [figures_test::near $figure [figures_test::link_vclamp_expected -1] 0.0002]
} {{0 0 0 0 0 0 0 1} 0}

# vpeak_v, typ_25, dir 1, against the tlp bench's circuit in dc (tests/cases/figures/vsslink_tlp_plateau.sp)
# Each QF takes 133 mA at the plateau and heats by some 320 K by the pulse's end. At typ_25 the
# voltage falls as the devices heat: a probe of the bench's transient put 2.004 V at 3 to 5 ns,
# just after the rising edge, and 1.994 V from 20 ns to the falling edge. The dc points at 1.33 A
# are 1.994 V with the heating settled and 2.007 V without it, so the peak lies between them and
# near the cold end. As for qg_string4, the band is the upper half up to the cold point plus 0.2%.
# The settled plateau, a negated, doubled or halved pulse, 5% either way and the peak without the
# wiring's 0.28 V all fall outside it.

figures_test::progress "vpeak_v of the link against the plateau in dc"

proc ::figures_test::link_vpeak_band {} {
    set plateau [run link_plateau_typ_25]
    set hot [dict get $plateau hot_v]
    set cold [dict get $plateau cold_v]
    if {$cold <= $hot} {
        error "figures: the link's cold plateau ($cold V) is not above the hot one ($hot V), so the band does not hold"
    }
    progress "link plateau at 1.33 A: $hot V hot, $cold V cold"
    return [list [expr {$hot + 0.5 * ($cold - $hot)}] [expr {1.002 * $cold}]]
}

test figures-8.1 {the link's hot plateau lies below the cold one by 5 to 30 mV} {
    set plateau [figures_test::run link_plateau_typ_25]
    set drop [expr {[dict get $plateau cold_v] - [dict get $plateau hot_v]}]
    expr {$drop > 0.005 && $drop < 0.03}
} 1

test figures-8.2 {vpeak_v of the link lies in the upper half between the hot and cold plateaus} {
    set figure [figures_test::figure link_tlp_typ_25_dir_1 vpeak_v]
    figures_test::progress "vpeak_v typ_25 dir 1: $figure V"
    figures_test::between $figure {*}[figures_test::link_vpeak_band]
} 1

test figures-8.3 {the comparison refuses the settled plateau, a negated, doubled, halved, 5% or wireless vpeak_v} {
    lassign [figures_test::link_vpeak_band] lower upper
    set figure [figures_test::figure link_tlp_typ_25_dir_1 vpeak_v]
    set hot [dict get [figures_test::run link_plateau_typ_25] hot_v]
    set wire [expr {1.33 * [figures_test::wire $figures_test::link_wiring [figures_test::res_corner typ_25] wire_forward]}]
    lmap value [list $hot [expr {-$figure}] [expr {2 * $figure}] [expr {$figure / 2}] \
        [expr {1.05 * $figure}] [expr {0.95 * $figure}] [expr {$figure - $wire}]] {
        figures_test::between $value $lower $upper
    }
} {0 0 0 0 0 0 0}

if {[llength $figures_test::pdk]} {
    set ::env(PDK) [lindex $figures_test::pdk 0]
} else {
    unset -nocomplain ::env(PDK)
}
cleanupTests
