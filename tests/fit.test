# LLCDS fit tests

package require tcltest 2.5
package require json
namespace import ::tcltest::*

namespace eval ::fit_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases fit]
    variable scratch [file join [temporaryDirectory] fit]
    variable devices [file join $scratch devices]
    variable prediction [file join $scratch prediction.json]
    variable corners {typ_25 typ_125 leaky_125}
    variable mappings {bc_shared bc_stage}
    variable transistor_sweeps {forward_gummel inverse_gummel eb_reverse bc_reverse forward_output inverse_output}

    # The fit must reproduce every pin current within 4% over the string's bias range (junctions
    # within 0.6 V forward and 1.4 V reverse), counting currents above 1 fA and 1% of the largest
    variable bound 0.04
    variable forward 0.6
    variable reverse 1.4
    variable floor 1e-15
    variable share 0.01
    variable boltzmann 8.617333262e-5
}
file delete -force $fit_test::scratch
file mkdir $fit_test::scratch
source [file join $fit_test::root src files.tcl]
source [file join $fit_test::root src corners.tcl]

proc ::fit_test::progress {message} {
    puts "fit: $message"
    flush stdout
}

# Run the fit on a devices folder, returning its status and its messages
proc ::fit_test::fit {folder out} {
    variable root
    set status [catch {exec [qg::python] [file join $root fit llcds_fit.py] --devices $folder --out $out 2>@1} message]
    return [list $status $message]
}

# run the sweeps and the fit once for every test
namespace eval ::fit_test {
    variable began
    variable status
    variable message
    variable predicted
    set began [clock milliseconds]
    progress "running fit/devices.tcl into $devices"
    exec [info nameofexecutable] [file join $root fit devices.tcl] --out $devices >@ stdout 2>@ stderr
    progress "running fit/llcds_fit.py"
    lassign [fit $devices $prediction] status message
    puts $message
    if {$status} {
        error "fit/llcds_fit.py failed: $message"
    }
    set predicted [json::json2dict [qg::read_file $prediction]]
    progress [format "sweeps and fit took %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
}

proc ::fit_test::csv {path} {
    set rows {}
    foreach line [split [qg::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#" || [string match v_c,* $line]} {
            continue
        }
        lappend rows [split $line ,]
    }
    return $rows
}

proc ::fit_test::thermal {corner} {
    variable predicted
    variable boltzmann
    return [expr {$boltzmann * ([dict get $predicted corners $corner temperature_c] + 273.15)}]
}

# Pin currents (into c, b, e, bn) of one npn13G2 from the printed parameters, bn at 0
proc ::fit_test::transistor {p vt vc vb ve} {
    foreach name {is nf nr vaf var ibei nei iben nen gbe ibci nci ibcn ncn gbc isp np isc nsc gcs ava avb avv} {
        set $name [dict get $p $name]
    }
    set vbe [expr {$vb - $ve}]
    set vbc [expr {$vb - $vc}]
    set vsc [expr {-$vc}]
    set early [expr {1.0 / (1.0 + $vbe / $var + $vbc / $vaf)}]
    set transport [expr {$is * (exp($vbe / ($nf * $vt)) - exp($vbc / ($nr * $vt))) * $early}]
    set emitter [expr {$ibei * (exp($vbe / ($nei * $vt)) - 1) + $iben * (exp($vbe / ($nen * $vt)) - 1) + $gbe * $vbe}]
    set collector [expr {$ibci * (exp($vbc / ($nci * $vt)) - 1) + $ibcn * (exp($vbc / ($ncn * $vt)) - 1) + $gbc * $vbc}]
    set substrate [expr {$isp * (exp($vbc / ($np * $vt)) - exp($vsc / ($np * $vt)))}]
    set well [expr {$isc * (exp($vsc / ($nsc * $vt)) - 1) + $gcs * $vsc}]
    set avalanche 0.0
    if {$vbc < 0} {
        set span [expr {$avv - $vbc}]
        set avalanche [expr {($transport - $collector) * $ava * $span * exp(-$avb / $span)}]
    }
    return [list [expr {$transport - $collector - $well + $avalanche}] \
        [expr {$emitter + $collector + $substrate - $avalanche}] [expr {-$transport - $emitter}] \
        [expr {$well - $substrate}]]
}

# Currents into c and out of bn of one npn13G2v with c at v
proc ::fit_test::diode {q vt v} {
    foreach name {ir nr gr irs nrs grs} {
        set $name [dict get $q $name]
    }
    return [list [expr {$ir * (1 - exp(-$v / ($nr * $vt))) + $gr * $v}] \
        [expr {$irs * (1 - exp(-$v / ($nrs * $vt))) + $grs * $v}]]
}

# Worst relative error of modelled against measured pin currents, by the rule above
proc ::fit_test::worst {pairs} {
    variable floor
    variable share
    set result 0.0
    foreach {measured modelled} $pairs {
        set largest [tcl::mathfunc::max {*}[lmap value $measured {expr {abs($value)}}]]
        foreach data $measured model $modelled {
            if {abs($data) >= $floor && abs($data) >= $share * $largest} {
                set result [expr {max($result, abs($model - $data) / abs($data))}]
            }
        }
    }
    return $result
}

proc ::fit_test::sweep_error {corner sweep} {
    variable devices
    variable predicted
    variable forward
    variable reverse
    set vt [thermal $corner]
    set pairs {}
    foreach row [csv [file join $devices $corner $sweep.csv]] {
        lassign $row vc vb ve ic ib ie ibn
        if {$sweep eq "diode_reverse"} {
            if {$vc > $reverse + 1e-9} {
                continue
            }
            lappend pairs [list $ic [expr {-$ibn}]] [diode [dict get $predicted corners $corner npn13G2v] $vt $vc]
            continue
        }
        set inside 1
        foreach junction [list [expr {$vb - $ve}] [expr {$vb - $vc}] [expr {-$vc}]] {
            if {$junction > $forward + 1e-9 || $junction < -$reverse - 1e-9} {
                set inside 0
            }
        }
        if {$inside} {
            lappend pairs [list $ic $ib $ie $ibn] [transistor [dict get $predicted corners $corner npn13G2] $vt $vc $vb $ve]
        }
    }
    return [worst $pairs]
}

# the fit against the sweeps, recomputed here from the printed parameters
test fit-1.1 {the fit reproduces every single-device sweep within the bound over the string's range} -body {
    set result {}
    foreach corner $fit_test::corners {
        foreach sweep [concat $fit_test::transistor_sweeps diode_reverse] {
            set error [fit_test::sweep_error $corner $sweep]
            set reported [dict get $fit_test::predicted corners $corner fit_error $sweep]
            fit_test::progress [format "  %s %s: worst %.2f%%, the fit reports %.2f%%" $corner $sweep \
                [expr {100 * $error}] [expr {100 * $reported}]]
            if {$error > $fit_test::bound} {
                lappend result "$corner $sweep [format %.4f $error] over $fit_test::bound"
            }
            if {abs($error - $reported) > 0.001 + 0.01 * $reported} {
                lappend result "$corner $sweep: recomputed [format %.5f $error], reported $reported"
            }
        }
    }
    return $result
} -result {}

# A string of one tied-emitter npn13G2 a stage and no reverse diode, at a 2.0 V rail so that each
# stage's current is far above the collector-substrate leakage that would make the stages unequal. With
# V_BE = 0 and each V_BC = 0.5 V, the current that vdd delivers is stage 1's base and emitter current:
# I_S (e^(V/(n_R V_T)) - 1) / (1 + V/V_AF) + I_BCI (e^(V/(n_CI V_T)) - 1) + I_BCN (e^(V/(n_CN V_T)) - 1)
# + G_BC V + I_SP (e^(V/(n_P V_T)) - e^(-1.5 V/(n_P V_T))), stage 1's collector standing at 1.5 V.
test fit-2.1 {a tied string of one device a stage matches the closed form at an even share of the rail} -body {
    set check [dict get $fit_test::predicted checks bc_tied_one_device]
    set rail [dict get $check rail_v]
    set result {}
    foreach corner $fit_test::corners {
        set p [dict get $fit_test::predicted corners $corner npn13G2]
        foreach name {is nr vaf ibci nci ibcn ncn gbc isp np} {
            set $name [dict get $p $name]
        }
        set vt [fit_test::thermal $corner]
        set v [expr {$rail / 4.0}]
        set hand [expr {$is * (exp($v / ($nr * $vt)) - 1) / (1 + $v / $vaf) + $ibci * (exp($v / ($nci * $vt)) - 1)
            + $ibcn * (exp($v / ($ncn * $vt)) - 1) + $gbc * $v
            + $isp * (exp($v / ($np * $vt)) - exp(-3 * $v / ($np * $vt)))}]
        set solved [expr {[dict get $check corners $corner leak_na] * 1e-9}]
        fit_test::progress [format "  %s: solved %.6g A, hand %.6g A, stage voltages %s" $corner $solved $hand \
            [dict get $check corners $corner stage_v]]
        if {abs($solved - $hand) > 0.01 * $hand} {
            lappend result "$corner: solved $solved A, hand $hand A"
        }
        foreach stage [dict get $check corners $corner stage_v] {
            if {abs($stage - $v) > 1e-3} {
                lappend result "$corner: a stage stands at $stage V, not $v V"
            }
        }
    }
    return $result
} -result {}

# broken device files, each in a copy of the swept folder
proc ::fit_test::broken {name how} {
    variable devices
    variable scratch
    variable cases
    set folder [file join $scratch broken_$how]
    file delete -force $folder
    foreach corner [glob -directory $devices -type d *] {
        file mkdir [file join $folder [file tail $corner]]
        foreach path [glob -directory $corner *.csv] {
            file copy $path [file join $folder [file tail $corner] [file tail $path]]
        }
    }
    set target [file join $folder $name]
    switch -- $how {
        missing { file delete $target }
        empty { file copy -force [file join $cases empty.csv] $target }
        garbled { file copy -force [file join $cases garbled.csv] $target }
    }
    lassign [fit $folder [file join $folder prediction.json]] status message
    progress "  $how $name: [lindex [lsearch -all -inline [split $message \n] llcds_fit:*] end]"
    if {!$status} {
        return "the fit passed with a $how $name"
    }
    if {[string first $target $message] < 0} {
        return "the message does not name $target: $message"
    }
    if {[file exists [file join $folder prediction.json]]} {
        return "a prediction was written"
    }
    return ok
}

test fit-3.1 {a missing device file fails, naming it} -body {
    fit_test::broken typ_125/inverse_gummel.csv missing
} -result ok

test fit-3.2 {an empty device file fails, naming it} -body {
    fit_test::broken leaky_125/bc_reverse.csv empty
} -result ok

test fit-3.3 {a garbled device file fails, naming it} -body {
    fit_test::broken typ_25/diode_reverse.csv garbled
} -result ok

# the prediction file
test fit-4.1 {the prediction holds every mapping and corner with its curve and verdict} -body {
    set result {}
    foreach mapping $fit_test::mappings {
        foreach corner $fit_test::corners {
            set where "$mapping $corner"
            if {![dict exists $fit_test::predicted mappings $mapping corners $corner]} {
                lappend result "$where is missing"
                continue
            }
            set entry [dict get $fit_test::predicted mappings $mapping corners $corner]
            set keys {r_ohm leak_na sub_na inner_minimum band floor_open_na}
            if {![dict exists $entry inner_minimum]} {
                lappend result "$where has no inner_minimum"
                continue
            }
            lappend keys {*}[expr {[dict get $entry inner_minimum] ? {optimum_r_ohm} : {floor_na onset_r_ohm}}]
            if {[dict get $entry inner_minimum]} {
                set keys [lsearch -all -inline -not $keys floor_open_na]
            }
            foreach key $keys {
                if {![dict exists $entry $key]} {
                    lappend result "$where has no $key"
                }
            }
            set resistances [dict get $entry r_ohm]
            set leaks [dict get $entry leak_na]
            if {[llength $resistances] != [llength $leaks] || [llength $resistances] < 97} {
                lappend result "$where holds [llength $resistances] R and [llength $leaks] leakage points"
            }
            if {abs([lindex $resistances 0] - 1e3) > 1 || abs([lindex $resistances end] - 1e9) > 1e6} {
                lappend result "$where runs from [lindex $resistances 0] to [lindex $resistances end] ohm"
            }
            foreach low [lrange $resistances 0 end-1] high [lrange $resistances 1 end] {
                if {$high <= $low || $high > $low * 10 ** (1.0 / 16) * 1.001} {
                    lappend result "$where steps from $low to $high ohm"
                    break
                }
            }
            foreach leak $leaks {
                if {![string is double -strict $leak] || $leak <= 0} {
                    lappend result "$where holds a leakage of $leak nA"
                    break
                }
            }
            lassign [dict get $entry band] low high
            if {!($low > 0 && $low <= $high)} {
                lappend result "$where has the band $low to $high"
            }
            fit_test::progress [format "  %s: %s, band %.4g to %.4g ohm" $where \
                [expr {[dict get $entry inner_minimum] ? "inner minimum" : "no inner minimum"}] $low $high]
        }
    }
    return $result
} -result {}

test fit-4.2 {each corner's temperature in the prediction is the locked file's} -body {
    set locked [qg::corners::read [file join $fit_test::root signoff quellgen.limits.toml]]
    set result {}
    foreach corner $fit_test::corners {
        set temp [dict get [qg::corners::find $locked $corner] temp]
        set fitted [dict get $fit_test::predicted corners $corner temperature_c]
        if {$temp != $fitted} {
            lappend result "$corner: fitted at $fitted C, locked at $temp C"
        }
    }
    return $result
} -result {}

# The judgement of a curve: a dip just past the 1% margin and one short of it, the minimum at either
# end, and two dips of unequal depth in both orders
test fit-5.1 {the inner-minimum judgement} -body {
    set found {}
    foreach line [split [string trim [exec [qg::python] [file join $fit_test::cases judge.py]]] \n] {
        set entry [json::json2dict $line]
        set verdict [expr {[dict get $entry inner_minimum] ? [format "inner %.3g" [dict get $entry optimum_r_ohm]] : "none"}]
        fit_test::progress "  [dict get $entry case]: $verdict"
        lappend found [dict get $entry case] $verdict
    }
    return $found
} -result {falling none rising none dip_past_margin {inner 1e+06} dip_short_of_margin none deeper_first {inner 1e+05} deeper_second {inner 1e+07}}

cleanupTests
