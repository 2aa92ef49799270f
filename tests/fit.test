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
    variable mappings {bc_shared bc_stage bc_ladder bc_ladder4}
    variable ladders {bc_ladder bc_ladder4}
    variable transistor_sweeps {forward_gummel inverse_gummel eb_reverse bc_reverse forward_output inverse_output}

    # The fit must reproduce every pin current within 4% over the string's bias range (junctions
    # within 0.6 V forward and 1.4 V reverse), counting currents above 1 fA and 1% of the largest
    variable bound 0.04
    variable forward 0.6
    variable reverse 1.4
    variable floor 1e-15
    variable share 0.01
    variable boltzmann 8.617333262e-5

    # The ladder solver and its second solution must agree within 1% on every current and 1 mV on
    # every node, far closer than a factor of 2 or a resistor on the wrong node would leave them
    variable current_share 0.01
    variable node_volts 1e-3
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

# Figures on which the fit's ladder check and its second solution differ, by the bounds above. A
# figure missing on either side, or one that is not a number, is a difference too.
proc ::fit_test::ladder_misses {fitted second} {
    variable current_share
    variable node_volts
    set misses {}
    foreach {group kind} {leak_na current node_v voltage resistor_na current} {
        set values {}
        foreach side {fitted second} {
            if {![dict exists [set $side] $group]} {
                lappend misses "the $side figures have no $group"
                continue
            }
            set figures [dict get [set $side] $group]
            dict set values $side [expr {$group eq "leak_na" ? [list leak_na $figures] : $figures}]
        }
        if {[dict size $values] != 2} {
            continue
        }
        set names [lsort -unique [concat [dict keys [dict get $values fitted]] [dict keys [dict get $values second]]]]
        foreach name $names {
            set pair {}
            foreach side {fitted second} {
                if {![dict exists $values $side $name]} {
                    lappend misses "the $side figures have no $name"
                } elseif {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [dict get $values $side $name]]} {
                    lappend misses "the $side $name is '[dict get $values $side $name]'"
                } else {
                    lappend pair [dict get $values $side $name]
                }
            }
            if {[llength $pair] != 2} {
                continue
            }
            lassign $pair a b
            if {$kind eq "voltage"} {
                set out [expr {abs($a - $b) > $node_volts}]
            } else {
                set out [expr {abs($a - $b) > $current_share * min(abs($a), abs($b))}]
            }
            if {$out} {
                lappend misses "$name: $a against $b"
            }
        }
    }
    return $misses
}

# Solve the fit's one-device ladder check again with the case file's own Kirchhoff equations
proc ::fit_test::second {path mapping corner args} {
    variable cases
    if {[catch {exec [qg::python] [file join $cases ladder.py] $path $mapping $corner {*}$args} output]} {
        error "the second solution of $mapping at $corner failed: $output"
    }
    return [json::json2dict $output]
}

proc ::fit_test::ladder_check {mapping corner} {
    variable predicted
    return [dict get $predicted checks ladder_one_device mappings $mapping $corner]
}

# A ladder of one npn13G2 a stage and no reverse diode at 1.32 V and 10 MOhm, where the ladder
# carries most of the current at 125 C
test fit-2.2 {the ladder solver agrees with a second solution of the node equations} -body {
    set result {}
    foreach mapping $fit_test::ladders {
        foreach corner $fit_test::corners {
            set fitted [fit_test::ladder_check $mapping $corner]
            set second [fit_test::second $fit_test::prediction $mapping $corner]
            fit_test::progress [format "  %s %s: fit %.6g nA, second %.6g nA, rbias1 %.6g and %.6g nA" $mapping \
                $corner [dict get $fitted leak_na] [dict get $second leak_na] \
                [dict get $fitted resistor_na rbias1] [dict get $second resistor_na rbias1]]
            foreach miss [fit_test::ladder_misses $fitted $second] {
                lappend result "$mapping $corner: $miss"
            }
        }
    }
    return $result
} -result {}

test fit-2.3 {the comparison sees rbias2 fed from vdd instead of e1} -body {
    set result {}
    foreach mapping $fit_test::ladders {
        foreach corner $fit_test::corners {
            set moved [fit_test::second $fit_test::prediction $mapping $corner --move rbias2=vdd]
            set misses [fit_test::ladder_misses [fit_test::ladder_check $mapping $corner] $moved]
            fit_test::progress "  $mapping $corner, rbias2 from vdd: [llength $misses] figures differ, first [lindex $misses 0]"
            if {![llength $misses]} {
                lappend result "$mapping $corner: not seen"
            }
        }
    }
    return $result
} -result {}

test fit-2.4 {the comparison's bounds, just inside and just past, in both orders} -body {
    set base {leak_na 1.0 node_v {n1 1.0} resistor_na {rbias1 1.0}}
    set found {}
    foreach {group name value} {
            leak_na {} 1.0099 leak_na {} 1.0101 leak_na {} 0.9901 leak_na {} 0.9899
            resistor_na rbias1 1.0099 resistor_na rbias1 1.0101
            node_v n1 1.00099 node_v n1 1.00101 node_v n1 0.99901 node_v n1 0.99899} {
        set other [expr {$name eq "" ? [dict replace $base $group $value] : [dict replace $base $group [dict create $name $value]]}]
        lappend found [llength [fit_test::ladder_misses $base $other]] [llength [fit_test::ladder_misses $other $base]]
    }
    return $found
} -result {0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1}

test fit-2.5 {a missing, garbled or non-numeric ladder figure is a difference} -body {
    set base {leak_na 1.0 node_v {n1 1.0 e1 1.3} resistor_na {rbias1 1.0}}
    list [fit_test::ladder_misses $base {leak_na 1.0 node_v {n1 1.0 e1 1.3}}] \
        [fit_test::ladder_misses $base {leak_na 1.0 node_v {n1 1.0} resistor_na {rbias1 1.0}}] \
        [fit_test::ladder_misses {leak_na 1.0 node_v {n1 1.0 e1 1.3} resistor_na {rbias1 1.0 rbias2 1.0}} $base] \
        [fit_test::ladder_misses $base {leak_na nan node_v {n1 1.0 e1 1.3} resistor_na {rbias1 1.0}}]
} -result {{{the second figures have no resistor_na}} {{the second figures have no e1}} {{the second figures have no rbias2}} {{the second leak_na is 'nan'}}}

test fit-2.6 {the second solution fails on a missing, garbled or incomplete prediction, a mapping it does not know and a solve out of steps} -body {
    set incomplete [file join $fit_test::scratch no_ladder_check.json]
    qg::write_file [string map {{"ladder_one_device"} {"renamed"}} [qg::read_file $fit_test::prediction]] $incomplete
    set found {}
    foreach {arguments pattern} [list \
            [list [file join $fit_test::scratch none.json] bc_ladder typ_25] {cannot read .*none.json} \
            [list [file join $fit_test::cases garbled.csv] bc_ladder typ_25] {cannot read .*garbled.csv} \
            [list $incomplete bc_ladder typ_25] {lacks 'ladder_one_device'} \
            [list $fit_test::prediction bc_ladder slow_25] {lacks 'slow_25'} \
            [list $fit_test::prediction nokit typ_25] {no ladder mapping nokit} \
            [list $fit_test::prediction bc_ladder typ_125 --move rbias9=vdd] {cannot move 'rbias9=vdd'} \
            [list $fit_test::prediction bc_ladder typ_125 --steps 2] {no solution at 1000 ohm after 2 steps}] {
        set status [catch {exec [qg::python] [file join $fit_test::cases ladder.py] {*}$arguments} message]
        fit_test::progress "  [lrange $arguments 1 end]: [lindex [split $message \n] end]"
        lappend found [expr {$status && [regexp $pattern $message]}]
    }
    return $found
} -result {1 1 1 1 1 1 1}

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

# What a ladder mapping's equation_44 and ladder blocks lack: a figure at every decade and R open,
# a region name for every stage, every node and every resistor
proc ::fit_test::ladder_block {mapping entry} {
    set misses {}
    set emitters [expr {$mapping eq "bc_ladder" ? 3 : 4}]
    set nodes [list n1 n2 n3 {*}[lmap k [lrange {1 2 3 4} 0 $emitters-1] {string cat e $k}]]
    set resistors [lmap k [lrange {1 2 3 4} 0 $emitters-1] {string cat rbias $k}]
    set lists {}
    foreach key {r_ohm regions holds ratio leak_na thesis_vbe_v thesis_vbc_v} {
        lappend lists "equation_44 $key" [list equation_44 $key]
    }
    foreach node $nodes {
        lappend lists "node $node" [list ladder node_v $node]
    }
    foreach resistor $resistors {
        lappend lists "resistor $resistor" [list ladder resistor_na $resistor]
    }
    foreach {what path} $lists {
        if {![dict exists $entry {*}$path]} {
            lappend misses "no $what"
        } elseif {[llength [dict get $entry {*}$path]] != 8} {
            lappend misses "$what holds [llength [dict get $entry {*}$path]] points, not 8"
        }
    }
    if {[dict exists $entry equation_44 regions]} {
        foreach stages [dict get $entry equation_44 regions] {
            if {[llength $stages] != 4 || [llength [lsearch -all -inline -not -regexp $stages {^(saturated|active|inverse|off)$}]]} {
                lappend misses "the regions '$stages' are not four region names"
            }
        }
    }
    return $misses
}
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
            set keys {r_ohm leak_na sub_na inner_minimum band floor_open_na open_leak_na}
            if {$mapping in $fit_test::ladders} {
                lappend keys equation_44 ladder
                foreach miss [fit_test::ladder_block $mapping $entry] {
                    lappend result "$where: $miss"
                }
            }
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

# The thesis's region rule on either side of zero, and the R ranges over which a flag holds
test fit-5.2 {the region rule and the holding ranges} -body {
    split [string trim [exec [qg::python] [file join $fit_test::cases regions.py]]] \n
} -result {{active saturated off inverse off active} {{} {{1000 1000}} {{1154.782 1539.927} {2053.525 2053.525}} {{1000 1e+09}}}}

cleanupTests
