# LLCDS and LLCDS2 mapping study
foreach file {files netlist spice corners spec headroom llcds rsweep picker sweep} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}
package require json
namespace eval qg::study {
    variable source [file dirname [file normalize [info script]]]
    variable root [file dirname $source]
    variable limits [file join $root signoff quellgen.limits.toml]
    variable tlp [file join $root benches llcds_tlp.sp]
    variable clamp [file join $root benches llcds_vclamp.sp]
    variable clamp_current 0.1
    variable clamp_steps 20

    # The cell mapping of LLCDS2 drawn with the kit's rhigh, 0.5 um wide, each R given at typ_25
    variable drawn_mapping bc_ladder
    variable drawn_width 0.5
    variable drawn_values {2.5e5 3e5 5e5 1e6 1.5e6 3e6 4.28e6}
    variable pulse_size 15

    # Each circuit's sizes, the prefix of its cell's locked rows and the cell. LLCDS2 is run at the
    # cell's size only.
    variable circuits {
        llcds  {sizes {15 1} prefix llcds4 cell qg_llcds4}
        llcds2 {sizes {15} prefix llcds2_4 cell qg_llcds2_4}
    }
    variable pulse_corner slow_25

    # decades of R at which the tables are given and the pulse is run
    variable decades {1e3 1e4 1e5 1e6 1e7 1e8 1e9}

    # floor onset: the least R at which the leakage comes within this factor of its least
    variable onset_factor 2

    # The locked rows that the window is judged on, each with the study's figure and corners: ideal
    # wires and the rail at 1.32 V at every leakage corner. The limits are read from the locked
    # file. pulse_margin_v is not a locked row; the search rejects a candidate under 0.2 V, so the
    # window is also given with it.
    variable rows {
        leak_cold    {spec leak_cold figure leak_na corners {typ_25}}
        leak_hot     {spec leak_hot figure leak_na corners {typ_125 leaky_125}}
        sub          {spec sub figure sub_na corners {typ_25 typ_125 leaky_125}}
        headroom     {spec headroom figure margin_v corners {leaky_125 leaky_125_25C}}
        vpeak        {spec vpeak figure vpeak_v corners {slow_25}}
        vclamp       {spec vclamp figure vclamp_v corners {typ_25 typ_125 slow_25 leaky_125}}
    }
    variable stretch {leak_hot_target {spec leak_hot_target figure leak_na corners {typ_125 leaky_125}}}

    # the corners of the clamp voltage row, every locked corner
    variable clamp_corners [dict get $rows vclamp corners]
    variable search_margin 0.2

    # the columns of a sweep entry
    variable columns {r_ohm leak_na sub_na margin_v}
}

# The study's rows, or its stretch rows, each with the min or max of one circuit's locked row
proc qg::study::locked {which {circuit llcds}} {
    variable limits
    variable locked_rows
    variable circuits
    if {![info exists locked_rows]} {
        set locked_rows [qg::spec::read $limits]
    }
    set result {}
    dict for {row entry} [set ::qg::study::$which] {
        dict set entry spec [dict get $circuits $circuit prefix]_[dict get $entry spec]
        set found {}
        foreach spec $locked_rows {
            if {[dict get $spec name] eq [dict get $entry spec]} {
                set found $spec
            }
        }
        if {$found eq ""} {
            error "quellgen study: $limits holds no row [dict get $entry spec]"
        }
        foreach bound {min max} {
            if {[dict exists $found $bound]} {
                dict set entry $bound [dict get $found $bound]
            }
        }
        dict set result $row $entry
    }
    return $result
}

# Whether a value meets a row's min or max
proc qg::study::holds {spec value} {
    if {[dict exists $spec max]} {
        return [expr {$value <= [dict get $spec max]}]
    }
    return [expr {$value >= [dict get $spec min]}]
}

proc qg::study::column {figure} {
    variable columns
    set index [lsearch -exact $columns $figure]
    if {$index < 0} {
        error "quellgen study: a sweep entry has no $figure"
    }
    return $index
}

# Jobs of the study: a sweep for every mapping, size and corner, and a pulse for every swept point
# of the pulse's list (or one, for a mapping without R) in both directions
proc qg::study::jobs {folder} {
    variable circuits
    variable clamp_corners
    variable pulse_size
    variable pulse_corner
    variable decades
    variable source
    set jobs {}
    foreach mapping [qg::llcds::names] {
        foreach size [dict get $circuits [dict get [qg::llcds::mapping $mapping] circuit] sizes] {
            set netlist [qg::llcds::netlist $mapping $size [file join $folder netlists $mapping.M$size.spice]]
            foreach name [dict keys $::qg::rsweep::corners] {
                set key [list sweep $mapping $size $name]
                set run [file join $folder runs $mapping M$size $name]
                set csv [file join $folder rsweep $mapping M$size $name.csv]
                lappend jobs $key [qg::study::script $source [list qg::study::sweep_job $mapping $netlist $name $run $csv]]
            }
        }
        set netlist [file join $folder netlists $mapping.M$pulse_size.spice]
        foreach name $clamp_corners {
            foreach dir {1 -1} {
                set key [list vclamp $mapping $pulse_size $name $dir]
                set run [file join $folder runs $mapping M$pulse_size vclamp_${name}_$dir]
                lappend jobs $key [qg::study::script $source [list qg::study::vclamp_job $netlist $name $dir $decades $run]]
            }
        }
        set values [lsort -unique [lmap value $decades {qg::study::key $mapping $value}]]
        foreach value $values {
            foreach dir {1 -1} {
                set key [list pulse $mapping $pulse_size $value $dir]
                set run [file join $folder runs $mapping M$pulse_size tlp_${value}_$dir]
                lappend jobs $key [qg::study::script $source [list qg::study::pulse_job $netlist $pulse_corner $value $dir $run]]
            }
        }
    }
    return $jobs
}

# Child script of one job
proc qg::study::script {source call} {
    return [join [list [list source [file join $source study.tcl]] \
        [list set call $call] \
        {if {[catch {{*}$call} result]} {
            puts [list failed [string map {\n " | "} $result]]
            exit 1
        }} \
        {puts [list ok $result]}] \n]\n
}

# A sweep's entries: R, leakage, substrate current, headroom margin, the pair that sets it, and each
# stage's region with the thesis's V_BE and V_BC
proc qg::study::sweep_job {mapping netlist name folder csv} {
    variable limits
    set corner [qg::rsweep::corner $limits $name]
    lassign [qg::rsweep::run $netlist $corner [qg::rsweep::values] $folder $csv] rows opened
    set entries [lmap row [concat $rows [list $opened]] {qg::study::sweep_entry $mapping $row}]
    return [list [lrange $entries 0 end-1] [lindex $entries end]]
}

proc qg::study::sweep_entry {mapping row} {
    return [list [dict get $row r_ohm] [dict get $row leak_na] [dict get $row sub_na] [dict get $row margin_v] \
        "[dict get $row least device] [dict get $row least pair]" \
        [qg::llcds::regions $mapping [dict get $row voltages]]]
}

# 100 mA forced across the string in direction dir at every value of R, in one ngspice run, or once for
# a netlist without bias resistors; returns a list of {R vclamp_v}, R none for the single point
proc qg::study::vclamp_job {netlist name dir values folder} {
    variable limits
    variable clamp
    variable clamp_current
    variable clamp_steps
    if {![file readable $netlist]} {
        error "quellgen study: the netlist $netlist is missing"
    }
    set corner [qg::corners::find [qg::corners::read $limits] $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    qg::write_file [qg::corners::header $corner] $header
    set resistors [qg::llcds::resistors $netlist]
    if {![llength $resistors]} {
        set values none
    }
    set lines [list ".include [file normalize $header]" ".include [file normalize $netlist]" \
        ".param rbias=[expr {$values eq {none} ? 1 : [lindex $values 0]}]" ".control"]
    set end [expr {$dir * $clamp_current}]
    set figures {}
    set point 0
    foreach value $values {
        incr point
        foreach resistor $resistors {
            lappend lines "alter r.xdut.$resistor = $value"
        }
        lappend lines "dc iforce 0 $end [expr {$end / $clamp_steps}]" "let qg_v = abs(v(vdd)\[$clamp_steps\])" \
            "set qg_vclamp_$point = \"\$&qg_v\""
        lappend figures vclamp_$point
    }
    foreach figure $figures {
        lappend lines "echo \"$figure = \$qg_$figure\""
    }
    lappend lines ".endc"
    set printed [qg::spice::run $folder [qg::spice::compose $clamp $lines] $figures]
    set point 0
    return [lmap value $values {
        incr point
        list $value [dict get $printed vclamp_$point]
    }]
}

proc qg::study::pulse_job {netlist name value dir folder} {
    variable limits
    variable tlp
    set corner [qg::corners::find [qg::corners::read $limits] $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    qg::write_file [qg::corners::header $corner] $header
    set extra [list ".param dir=$dir"]
    if {$value ne "none"} {
        lappend extra ".param rbias=$value"
    }
    set result [qg::headroom::pulse $tlp $header $netlist llcds $folder $extra {vpeak_v}]
    return [list [dict get $result figures vpeak_v] [dict get $result pulse_margin_v] \
        "[dict get $result device] [dict get $result pair]" [dict get $result rise_k]]
}

# Largest resistance of one of the kit's resistor types (rhigh or rppd) that a serpentine of its least
# width and bend space draws in an area
proc qg::study::rhigh_squares {area {type rhigh}} {
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech_mod.json]
    if {![file readable $tech]} {
        error "quellgen study: the kit's $tech is missing"
    }
    set params [dict get [::json::json2dict [qg::read_file $tech]] pcells]
    foreach key [list ${type}_rspec ${type}_minW ${type}_minPS] {
        if {![dict exists $params $key]} {
            error "quellgen study: $tech gives no $key"
        }
    }
    set sheet [dict get $params ${type}_rspec]
    set width [expr {[string map {u ""} [dict get $params ${type}_minW]]}]
    set space [expr {[string map {u ""} [dict get $params ${type}_minPS]]}]
    set squares [expr {$area / ($width * ($width + $space))}]
    return [dict create sheet $sheet width $width space $space squares $squares r_ohm [expr {$squares * $sheet}]]
}

# Figures of one mapping at one R (a value of the sweep, or the first point for a mapping without R)
proc qg::study::figure {results mapping size name value column} {
    if {![qg::llcds::biased $mapping]} {
        return [lindex [dict get $results [list sweep $mapping $size $name]] 0 $column]
    }
    return [lindex [qg::study::entry $results $mapping $name $value $size] $column]
}

proc qg::study::points {results mapping size name} {
    return [lmap row [dict get $results [list sweep $mapping $size $name]] {lrange $row 0 1}]
}

# Every row's verdict at one R of a mapping: a dict of row to {value pass}
proc qg::study::verdicts {results mapping value} {
    variable pulse_size
    variable search_margin
    set key [qg::study::key $mapping $value]
    set circuit [dict get [qg::llcds::mapping $mapping] circuit]
    set result {}
    foreach {row spec} [dict merge [qg::study::locked rows $circuit] [qg::study::locked stretch $circuit]] {
        set figure [dict get $spec figure]
        set values {}
        foreach name [dict get $spec corners] {
            if {$figure eq "vpeak_v"} {
                foreach dir {1 -1} {
                    lappend values [lindex [dict get $results [list pulse $mapping $pulse_size $key $dir]] 0]
                }
            } elseif {$figure eq "vclamp_v"} {
                foreach dir {1 -1} {
                    lappend values [qg::study::clamp $results $mapping $name $dir $value]
                }
            } else {
                lappend values [qg::study::figure $results $mapping $pulse_size $name $value [qg::study::column $figure]]
            }
        }
        set worst [expr {[dict exists $spec max] ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}]
        dict set result $row [list $worst [qg::study::holds $spec $worst]]
    }
    set margins [lmap dir {1 -1} {lindex [dict get $results [list pulse $mapping $pulse_size $key $dir]] 1}]
    set least [tcl::mathfunc::min {*}$margins]
    dict set result pulse_margin [list $least [expr {$least >= $search_margin}]]
    return $result
}

# Clamp voltage of a mapping at one corner, direction and R (any R for a mapping without R)
proc qg::study::clamp {results mapping name dir value} {
    variable pulse_size
    foreach entry [dict get $results [list vclamp $mapping $pulse_size $name $dir]] {
        lassign $entry at vclamp
        if {$at eq "none" || abs($at / $value - 1.0) < 1e-6} {
            return $vclamp
        }
    }
    error "quellgen study: the $mapping clamp run at $name has no point at $value ohm"
}

# Worst clamp voltage of a mapping in one direction over the row's corners at one R
proc qg::study::worst_clamp {results mapping dir value} {
    variable clamp_corners
    return [tcl::mathfunc::max {*}[lmap name $clamp_corners {qg::study::clamp $results $mapping $name $dir $value}]]
}

# Key of a pulse run: its R, or none for a mapping without R
proc qg::study::key {mapping value} {
    if {[qg::llcds::biased $mapping]} {
        return $value
    }
    return none
}

proc qg::study::decade {value} {
    set exponent [expr {round(log10($value))}]
    return [dict get {3 1k 4 10k 5 100k 6 1M 7 10M 8 100M 9 1G} $exponent]
}

# Header line of a table with a column a decade of R
proc qg::study::header {what} {
    variable decades
    set header [format "%-4s %-12s %-10s" "" mapping $what]
    foreach value $decades {
        append header [format " %9s" [qg::study::decade $value]]
    }
    return $header
}

# Number in a table: three significant figures, or the word for no value
proc qg::study::number {value} {
    if {$value eq ""} {
        return -
    }
    return [format %.3g $value]
}

# The study's tables as text lines
proc qg::study::report {results} {
    variable circuits
    variable decades
    variable pulse_size
    variable onset_factor
    set lines {}
    set names {typ_25 typ_125 leaky_125}
    set header [qg::study::header corner]
    set wide "$header [format %9s open]"

    # leakage and substrate current against R, and with R open
    foreach size [dict get $circuits llcds sizes] {
        foreach {figure column what} {leak_na 1 "total leakage (nA), every current vdd delivers"
                sub_na 2 "substrate current (nA)"} {
            lappend lines "" "$what, $size npn13G2 a stage, rail 1.32 V, ideal wires" $wide
            foreach mapping [qg::llcds::names llcds] {
                set label [dict get [qg::llcds::mapping $mapping] label]
                foreach name $names {
                    set line [format "%-4s %-12s %-10s" $label $mapping $name]
                    foreach value $decades {
                        append line [format " %9s" [qg::study::number [qg::study::figure $results $mapping $size $name $value $column]]]
                    }
                    append line [format " %9s" [qg::study::number [lindex [dict get $results [list open $mapping $size $name]] $column]]]
                    lappend lines $line
                }
            }
        }

        # picker and floor onset
        lappend lines "" "least-leakage picker over 1k to 1G, $size npn13G2 a stage (floor: the leakage with R open; onset: the least R within a factor $onset_factor of it)"
        foreach mapping [qg::llcds::names llcds] {
            if {![qg::llcds::biased $mapping]} {
                continue
            }
            foreach name $names {
                set points [qg::study::points $results $mapping $size $name]
                set pick [qg::picker::pick $points $::qg::rsweep::low $::qg::rsweep::high]
                set floor [lindex [dict get $results [list open $mapping $size $name]] 1]
                set onset [qg::picker::onset $points $onset_factor $floor]
                set where [expr {[dict get $onset beyond_upper_end] ? "beyond 1G" : "[qg::study::number [dict get $onset onset_r_ohm]] ohm"}]
                lappend lines [format "%-4s %-12s %-10s %s; floor %s nA, onset %s" \
                    [dict get [qg::llcds::mapping $mapping] label] $mapping $name [qg::picker::line $pick] \
                    [qg::study::number $floor] $where]
            }
        }
    }

    # headroom at leaky_125's models and 1.32 V, cold and hot, and the pulse at slow_25
    lappend lines {*}[qg::study::headroom_table $results [qg::llcds::names llcds] \
        "headroom margin (V) at leaky_125's models, 1.32 V, $pulse_size a stage, and the pair that sets it at the lowest and highest R"]
    lappend lines {*}[qg::study::pulse_table $results [qg::llcds::names llcds] \
        "1.33 A pulse at slow_25, $pulse_size a stage, ideal wires: vpeak_v (V) and pulse_margin_v (V) in each direction"]
    lappend lines {*}[qg::study::clamp_table $results [qg::llcds::names llcds] ""]
    return $lines
}

# Headroom margin of each mapping at leaky_125's models, cold and hot, at every decade of R, with the
# pair that sets it at the lowest and highest R
proc qg::study::headroom_table {results mappings title} {
    variable decades
    variable pulse_size
    set header [qg::study::header corner]
    set lines [list "" $title $header]
    foreach mapping $mappings {
        set label [dict get [qg::llcds::mapping $mapping] label]
        foreach name {leaky_125_25C leaky_125} {
            set line [format "%-4s %-12s %-10s" $label $mapping [dict get {leaky_125_25C 25C leaky_125 125C} $name]]
            foreach value $decades {
                append line [format " %9s" [qg::study::number [qg::study::figure $results $mapping $pulse_size $name $value 3]]]
            }
            set low [qg::study::figure $results $mapping $pulse_size $name [lindex $decades 0] 4]
            set high [qg::study::figure $results $mapping $pulse_size $name [lindex $decades end] 4]
            lappend lines "$line  ($low; $high)"
        }
    }
    return $lines
}

# vpeak_v and pulse_margin_v of each mapping in each direction at every decade of R, with the pair
# that sets the margin at the lowest R
proc qg::study::pulse_table {results mappings title} {
    variable decades
    variable pulse_size
    set header [qg::study::header corner]
    set lines [list "" $title $header]
    foreach mapping $mappings {
        set label [dict get [qg::llcds::mapping $mapping] label]
        foreach dir {1 -1} {
            foreach {column what} {0 vpeak 1 margin} {
                set line [format "%-4s %-12s %-10s" $label $mapping "$what $dir"]
                foreach value $decades {
                    set key [qg::study::key $mapping $value]
                    set entry ""
                    if {[dict exists $results [list pulse $mapping $pulse_size $key $dir]]} {
                        set entry [lindex [dict get $results [list pulse $mapping $pulse_size $key $dir]] $column]
                    }
                    append line [format " %9s" [qg::study::number $entry]]
                }
                if {$column == 1} {
                    set key [qg::study::key $mapping [lindex $decades 0]]
                    append line "  ([lindex [dict get $results [list pulse $mapping $pulse_size $key $dir]] 2] at [qg::study::decade [lindex $decades 0]])"
                }
                lappend lines $line
            }
        }
    }
    return $lines
}

# Clamp voltage at 100 mA of each mapping at every decade of R, the worst of the row's corners in each
# direction
proc qg::study::clamp_table {results mappings what} {
    variable decades
    variable clamp_corners
    set header [qg::study::header direction]
    set lines [list "" "${what}vclamp_v (V) at 100 mA, ideal wires, the worst of [join $clamp_corners {, }] in each direction" $header]
    foreach mapping $mappings {
        set label [dict get [qg::llcds::mapping $mapping] label]
        foreach dir {1 -1} {
            set line [format "%-4s %-12s %-10s" $label $mapping "dir $dir"]
            foreach value $decades {
                append line [format " %9s" [qg::study::number [qg::study::worst_clamp $results $mapping $dir $value]]]
            }
            lappend lines $line
        }
    }
    return $lines
}

# The window of each candidate of a circuit: the R of the pulse's list at which every locked row of its
# cell holds, and the choice among the candidates with the reasons
proc qg::study::choice {results {circuit llcds}} {
    variable decades
    set rows [qg::study::locked rows $circuit]
    set lines [list "" "window of the candidates (locked rows with ideal wires and 1.32 V; + met, x missed)"]
    set header [format "%-4s %-12s %-16s" "" mapping row]
    foreach value $decades {
        append header [format " %9s" [qg::study::decade $value]]
    }
    lappend lines $header
    set windows {}
    foreach mapping [qg::llcds::names $circuit] {
        if {[dict get [qg::llcds::mapping $mapping] part] ne "candidate"} {
            continue
        }
        set label [dict get [qg::llcds::mapping $mapping] label]
        set verdicts [lmap value $decades {qg::study::verdicts $results $mapping $value}]
        foreach row [concat [dict keys $rows] leak_hot_target pulse_margin] {
            set line [format "%-4s %-12s %-16s" $label $mapping $row]
            foreach verdict $verdicts {
                lassign [dict get $verdict $row] value pass
                append line [format " %9s" "[expr {$pass ? {+} : {x}}][qg::study::number $value]"]
            }
            lappend lines $line
        }
        set window {}
        set misses {}
        foreach value $decades verdict $verdicts {
            set missed {}
            foreach row [dict keys $rows] {
                if {![lindex [dict get $verdict $row] 1]} {
                    lappend missed $row
                }
            }
            if {![llength $missed]} {
                lappend window $value
            }
            lappend misses $value $missed
        }
        dict set windows $mapping [dict create window $window misses $misses]
    }

    # choose the candidate with the widest window
    set best ""
    set widest 0
    dict for {mapping entry} $windows {
        if {[llength [dict get $entry window]] > $widest} {
            set best $mapping
            set widest [llength [dict get $entry window]]
        }
    }
    lappend lines ""
    if {$best ne ""} {
        set window [dict get $windows $best window]
        lappend lines "chosen mapping: $best ([dict get [qg::llcds::mapping $best] text]), every locked row met from [qg::study::decade [lindex $window 0]] to [qg::study::decade [lindex $window end]] ohm"
        return [list $lines $best $windows]
    }
    lappend lines "no candidate leaves a window: none meets every locked row at any R of the study"
    dict for {mapping entry} $windows {
        set parts {}
        foreach {value missed} [dict get $entry misses] {
            lappend parts "[qg::study::decade $value]: [join $missed {, }]"
        }
        lappend lines "  $mapping misses [join $parts {; }]"
    }

    # Without a window, take the candidate that meets the hot leakage at the least R, because cutting
    # the hot leakage is what the bias resistor is for; the rows it misses stay listed.
    set least ""
    dict for {mapping entry} $windows {
        set found [qg::study::least_r $results $mapping leak_hot]
        dict set windows $mapping leak_hot_r $found
        lappend lines "  $mapping meets leak_hot [qg::study::range_text $found], headroom [qg::study::range_text [qg::study::least_r $results $mapping headroom]]"
        if {$found ne "" && ($least eq "" || $found < $least)} {
            set least $found
            set best $mapping
        }
    }
    if {$best eq ""} {
        lappend lines "taken for the cell: none, because no candidate meets leak_hot at any R"
    } else {
        lappend lines "taken for the cell: $best ([dict get [qg::llcds::mapping $best] text]), which meets leak_hot from the least R, [qg::study::number $least] ohm; its other misses stay listed"
    }
    return [list $lines $best $windows]
}

# Least R of the sweep at which one row holds at every corner of the row and at every R above it, or
# nothing
proc qg::study::least_r {results mapping row} {
    variable pulse_size
    set spec [dict get [qg::study::locked rows [dict get [qg::llcds::mapping $mapping] circuit]] $row]
    set column [qg::study::column [dict get $spec figure]]
    set holds {}
    foreach name [dict get $spec corners] {
        set index 0
        foreach entry [dict get $results [list sweep $mapping $pulse_size $name]] {
            set value [lindex $entry $column]
            set pass [qg::study::holds $spec $value]
            if {[llength $holds] <= $index} {
                lappend holds [list [lindex $entry 0] $pass]
            } elseif {!$pass} {
                lset holds $index 1 0
            }
            incr index
        }
    }
    set found ""
    foreach entry [lreverse $holds] {
        if {![lindex $entry 1]} {
            break
        }
        set found [lindex $entry 0]
    }
    return $found
}

proc qg::study::range_text {found} {
    if {$found eq ""} {
        return "at no R of the sweep"
    }
    return "from [qg::study::number $found] ohm"
}

# LLCDS2 tables

# Each LLCDS2 mapping with the LLCDS mappings of its junction family run beside it
proc qg::study::beside {mapping} {
    if {[dict get [qg::llcds::mapping $mapping] diode] eq "base-collector"} {
        return {bc_stage bc_shared}
    }
    return {eb_shared eb_stage}
}

# Regions of an entry as one letter a stage (s saturated, a active, i inverse, o off)
proc qg::study::letters {regions} {
    return [join [lmap stage $regions {dict get {saturated s active a inverse i off o} [lindex $stage 0]}] ""]
}

# Entry of a sweep at one R, or with R open, at the pulse's size unless another is given
proc qg::study::entry {results mapping name value {size ""}} {
    variable pulse_size
    if {$size eq ""} {
        set size $pulse_size
    }
    if {$value eq "open"} {
        return [dict get $results [list open $mapping $size $name]]
    }
    foreach row [dict get $results [list sweep $mapping $size $name]] {
        if {abs([lindex $row 0] / $value - 1.0) < 1e-6} {
            return $row
        }
    }
    error "quellgen study: the $mapping sweep at $name has no point at $value ohm"
}

# Point-by-point comparison of a ladder's leakage with an LLCDS mapping's at one corner: the count of
# points at which the ladder leaks less, those at which it does not, and the least and greatest ratio
# with their R. Within the picker's tolerance the two count as level, not less.
proc qg::study::compare {results ladder other name} {
    variable pulse_size
    set tolerance $::qg::picker::tolerance
    set rows [concat [dict get $results [list sweep $ladder $pulse_size $name]] [list [dict get $results [list open $ladder $pulse_size $name]]]]
    set others [concat [dict get $results [list sweep $other $pulse_size $name]] [list [dict get $results [list open $other $pulse_size $name]]]]
    if {[llength $rows] != [llength $others]} {
        error "quellgen study: $ladder and $other were swept at different points at $name"
    }
    set less 0
    set higher {}
    set least {}
    set greatest {}
    set index -1
    foreach row $rows against $others {
        incr index
        set where [expr {$index == [llength $rows] - 1 ? "open" : [lindex $row 0]}]
        if {$where ne "open" && abs([lindex $row 0] / [lindex $against 0] - 1.0) > 1e-6} {
            error "quellgen study: $ladder and $other were swept at different points at $name"
        }
        set ratio [expr {double([lindex $row 1]) / [lindex $against 1]}]
        if {$ratio < 1.0 - $tolerance} {
            incr less
        } else {
            lappend higher $where
        }
        if {$least eq "" || $ratio < [lindex $least 0]} {
            set least [list $ratio $where]
        }
        if {$greatest eq "" || $ratio > [lindex $greatest 0]} {
            set greatest [list $ratio $where]
        }
    }
    return [dict create points [llength $rows] less $less higher $higher least $least greatest $greatest]
}

proc qg::study::where {value} {
    if {$value eq "open"} {
        return open
    }
    return "[qg::study::number $value] ohm"
}

# The LLCDS2 tables as text lines
proc qg::study::report2 {results} {
    variable decades
    variable pulse_size
    variable onset_factor
    set lines {}
    set names {typ_25 typ_125 leaky_125}
    set header [qg::study::header corner]
    set wide "$header [format %9s open]"
    set ladders [qg::llcds::names llcds2]

    # leakage and substrate current, each ladder with its family's LLCDS mappings beside it
    foreach {figure column what} {leak_na 1 "total leakage (nA), every current vdd delivers"
            sub_na 2 "substrate current (nA)"} {
        lappend lines "" "LLCDS2: $what, $pulse_size npn13G2 a stage, rail 1.32 V, ideal wires, with the LLCDS mappings of the same junction beside" $wide
        foreach ladder $ladders {
            foreach mapping [concat [list $ladder] [qg::study::beside $ladder]] {
                set label [dict get [qg::llcds::mapping $mapping] label]
                foreach name $names {
                    set line [format "%-4s %-12s %-10s" $label $mapping $name]
                    foreach value [concat $decades open] {
                        append line [format " %9s" [qg::study::number [lindex [qg::study::entry $results $mapping $name $value] $column]]]
                    }
                    lappend lines $line
                }
            }
        }
    }

    # the thesis's claim, point by point over the whole sweep and R open
    lappend lines "" "LLCDS2 against LLCDS, point by point (25 values of R and open): points at which the ladder leaks more than 1% less, and the least and greatest ratio"
    foreach ladder $ladders {
        foreach other [qg::study::beside $ladder] {
            foreach name $names {
                set found [qg::study::compare $results $ladder $other $name]
                set verdict [expr {[dict get $found less] == [dict get $found points] ? "held" : "not held"}]
                if {[dict get $found higher] eq "open" && [dict get $found less] == [dict get $found points] - 1} {
                    set verdict "held at every R"
                }
                set line [format "%-12s against %-12s %-10s %s at %d of %d; ratio %s at %s to %s at %s" \
                    $ladder $other $name $verdict [dict get $found less] [dict get $found points] \
                    [qg::study::number [lindex [dict get $found least] 0]] [qg::study::where [lindex [dict get $found least] 1]] \
                    [qg::study::number [lindex [dict get $found greatest] 0]] [qg::study::where [lindex [dict get $found greatest] 1]]]
                if {[llength [dict get $found higher]]} {
                    append line "; not less at [join [lmap value [dict get $found higher] {qg::study::where $value}] {, }]"
                }
                lappend lines $line
            }
        }
    }

    # regions and the thesis's V_BC of each stage at 25 and 125 C
    lappend lines "" "LLCDS2: region of each stage's parasitic transistor in the thesis's terms (s saturated, a active, i inverse, o off; the thesis assumes ssas), rail 1.32 V" $wide
    foreach ladder $ladders {
        set label [dict get [qg::llcds::mapping $ladder] label]
        foreach name $names {
            set line [format "%-4s %-12s %-10s" $label $ladder $name]
            foreach value [concat $decades open] {
                append line [format " %9s" [qg::study::letters [lindex [qg::study::entry $results $ladder $name $value] 5]]]
            }
            lappend lines $line
        }
    }
    lappend lines "" "LLCDS2: the thesis's V_BE of stage 1 (anode less cathode) and V_BC of stages 1 to 4 (anode less the stage's free terminal), mV, rail 1.32 V"
    foreach ladder $ladders {
        foreach name {typ_25 typ_125} {
            foreach value [concat $decades open] {
                set regions [lindex [qg::study::entry $results $ladder $name $value] 5]
                lappend lines [format "%-12s %-10s %9s  %9.4g  %s" $ladder $name [expr {$value eq "open" ? "open" : [qg::study::decade $value]}] \
                    [expr {[lindex $regions 0 1] * 1000}] [join [lmap stage $regions {format %9.4g [expr {[lindex $stage 2] * 1000}]}] " "]]
            }
        }
    }
    lappend lines "" "LLCDS2: R at which the thesis's regions (ssas) hold"
    foreach ladder $ladders {
        foreach name $names {
            set held {}
            set all 0
            foreach value [concat [lmap row [dict get $results [list sweep $ladder $pulse_size $name]] {lindex $row 0}] open] {
                incr all
                if {[qg::study::letters [lindex [qg::study::entry $results $ladder $name $value] 5]] eq "ssas"} {
                    lappend held [qg::study::where $value]
                }
            }
            lappend lines [format "%-12s %-10s %d of %d points%s" $ladder $name [llength $held] $all \
                [expr {[llength $held] ? ": [join $held {, }]" : ""}]]
        }
    }

    # picker and floor onset
    lappend lines "" "LLCDS2: least-leakage picker over 1k to 1G (floor: the leakage with R open; onset: the least R within a factor $onset_factor of it)"
    foreach ladder $ladders {
        foreach name $names {
            set points [qg::study::points $results $ladder $pulse_size $name]
            set pick [qg::picker::pick $points $::qg::rsweep::low $::qg::rsweep::high]
            set floor [lindex [qg::study::entry $results $ladder $name open] 1]
            set onset [qg::picker::onset $points $onset_factor $floor]
            set where [expr {[dict get $onset beyond_upper_end] ? "beyond 1G" : "[qg::study::number [dict get $onset onset_r_ohm]] ohm"}]
            lappend lines [format "%-4s %-12s %-10s %s; floor %s nA, onset %s" \
                [dict get [qg::llcds::mapping $ladder] label] $ladder $name [qg::picker::line $pick] \
                [qg::study::number $floor] $where]
        }
    }

    # headroom at leaky_125's models and 1.32 V, cold and hot, and the pulse at slow_25
    lappend lines {*}[qg::study::headroom_table $results $ladders \
        "LLCDS2: headroom margin (V) at leaky_125's models, 1.32 V, and the pair that sets it at the lowest and highest R"]
    lappend lines {*}[qg::study::pulse_table $results $ladders \
        "LLCDS2: 1.33 A pulse at slow_25, ideal wires: vpeak_v (V) and pulse_margin_v (V) in each direction"]
    lappend lines {*}[qg::study::clamp_table $results $ladders "LLCDS2: "]
    return $lines
}

# Least R of each row of a circuit's cell for every candidate
proc qg::study::ranges {results circuit} {
    set lines [list "" "least R of the sweep from which each row holds at every corner of the row and every R above it"]
    foreach mapping [qg::llcds::names $circuit] {
        if {[dict get [qg::llcds::mapping $mapping] part] ne "candidate"} {
            continue
        }
        set parts {}
        foreach row {leak_cold leak_hot sub headroom} {
            lappend parts "$row [qg::study::range_text [qg::study::least_r $results $mapping $row]]"
        }
        lappend lines "  $mapping: [join $parts {, }]"
    }
    return $lines
}

# The cell mapping of LLCDS2 drawn with rhigh

# Resistance of an rhigh of the drawn width and one length (um) at typ_25
proc qg::study::rhigh_ohms {length folder} {
    variable limits
    variable drawn_width
    file mkdir $folder
    set header [file join $folder header.spice]
    qg::write_file [qg::corners::header [qg::corners::find [qg::corners::read $limits] typ_25]] $header
    set text [join [list "rhigh resistance" ".include [file normalize $header]" "vr a 0 1" \
        "xr a 0 0 rhigh w=${drawn_width}u l=${length}u" ".control" "op" "let qg_r = -1 / i(vr)" \
        {echo "r_ohm = $&qg_r"} ".endc" ".end"] \n]
    return [dict get [qg::spice::run $folder $text\n {r_ohm}] r_ohm]
}

# Length (um) of an rhigh for each value at typ_25, from the resistances of two lengths, because the
# ends add a fixed part to the sheet's
proc qg::study::rhigh_lengths {folder values} {
    set short 10.0
    set long 100.0
    set low [qg::study::rhigh_ohms $short [file join $folder short]]
    set high [qg::study::rhigh_ohms $long [file join $folder long]]
    set slope [expr {($high - $low) / ($long - $short)}]
    set offset [expr {$low - $slope * $short}]
    if {$slope <= 0} {
        error "quellgen study: rhigh gives $low ohm at $short um and $high ohm at $long um"
    }
    return [lmap value $values {format %.2f [expr {($value - $offset) / $slope}]}]
}

# One operating point of a drawn netlist at a corner's own rail; returns its sweep entry
proc qg::study::drawn_sweep_job {mapping netlist name value folder csv} {
    variable limits
    set corner [qg::rsweep::corner $limits $name 1]
    lassign [qg::rsweep::run $netlist $corner [list $value] $folder $csv] rows
    return [concat [qg::study::sweep_entry $mapping [lindex $rows 0]] [list [dict get $corner vdd]]]
}

# Jobs of the drawn cell mapping: leakage and headroom at the leakage corners, the pulse and the clamp
proc qg::study::drawn_jobs {folder lengths} {
    variable drawn_mapping
    variable drawn_values
    variable drawn_width
    variable pulse_corner
    variable clamp_corners
    variable source
    set jobs {}
    foreach value $drawn_values length $lengths {
        set netlist [qg::llcds::netlist $drawn_mapping 15 [file join $folder netlists $drawn_mapping.drawn.$value.spice] \
            [dict create model rhigh width $drawn_width length $length]]
        set runs [file join $folder runs drawn $value]
        foreach name [dict keys $::qg::rsweep::corners] {
            lappend jobs [list drawn sweep $value $name] [qg::study::script $source [list qg::study::drawn_sweep_job \
                $drawn_mapping $netlist $name $value [file join $runs $name] [file join $folder drawn $value $name.csv]]]
        }
        foreach dir {1 -1} {
            lappend jobs [list drawn pulse $value $dir] [qg::study::script $source [list qg::study::pulse_job \
                $netlist $pulse_corner none $dir [file join $runs tlp_$dir]]]
            foreach name $clamp_corners {
                lappend jobs [list drawn vclamp $value $name $dir] [qg::study::script $source [list qg::study::vclamp_job \
                    $netlist $name $dir {} [file join $runs vclamp_${name}_$dir]]]
            }
        }
    }
    return $jobs
}

# The drawn cell mapping's table, each figure marked + where its locked row (or the search's pulse
# margin) holds
proc qg::study::drawn_report {results lengths} {
    variable drawn_mapping
    variable drawn_values
    variable drawn_width
    variable clamp_corners
    variable search_margin
    set rows [dict merge [qg::study::locked rows llcds2] [qg::study::locked stretch llcds2]]
    set header [format "%-34s" "R drawn at typ_25 (ohm)"]
    foreach value $drawn_values {
        append header [format " %9s" [qg::study::number $value]]
    }
    set lines [list "" "LLCDS2 cell mapping $drawn_mapping with three rhigh ${drawn_width} um wide, at the locked corners' own rails and ideal wires (+ met, x missed)" $header]
    set line [format "%-34s" "length (um)"]
    foreach length $lengths {
        append line [format " %9s" $length]
    }
    lappend lines $line

    # leakage and substrate current at each leakage corner
    foreach name {typ_25 typ_125 leaky_125} row {leak_cold leak_hot leak_hot} {
        set rail [lindex [dict get $results [list drawn sweep [lindex $drawn_values 0] $name]] 6]
        set line [format "%-34s" "leak_na at $name, $rail V"]
        foreach value $drawn_values {
            set leak [lindex [dict get $results [list drawn sweep $value $name]] 1]
            append line [format " %9s" [qg::study::mark [dict get $rows $row] $leak]]
        }
        lappend lines $line
        if {$row eq "leak_hot"} {
            set line [format "%-34s" "  against the 500 nA target"]
            foreach value $drawn_values {
                set leak [lindex [dict get $results [list drawn sweep $value $name]] 1]
                append line [format " %9s" [qg::study::mark [dict get $rows leak_hot_target] $leak]]
            }
            lappend lines $line
        }
    }
    set line [format "%-34s" "sub_na, the worst of the three"]
    foreach value $drawn_values {
        set worst [tcl::mathfunc::max {*}[lmap name {typ_25 typ_125 leaky_125} {lindex [dict get $results [list drawn sweep $value $name]] 2}]]
        append line [format " %9s" [qg::study::mark [dict get $rows sub] $worst]]
    }
    lappend lines $line

    # headroom at leaky_125's models, cold and hot
    foreach name {leaky_125_25C leaky_125} what {"headroom at 25 C, leaky models" "headroom at 125 C, leaky models"} {
        set line [format "%-34s" $what]
        foreach value $drawn_values {
            append line [format " %9s" [qg::study::mark [dict get $rows headroom] [lindex [dict get $results [list drawn sweep $value $name]] 3]]]
        }
        lappend lines $line
    }

    # pulse at slow_25 and clamp voltage
    foreach dir {1 -1} {
        set line [format "%-34s" "vpeak_v at slow_25, dir $dir"]
        foreach value $drawn_values {
            append line [format " %9s" [qg::study::mark [dict get $rows vpeak] [lindex [dict get $results [list drawn pulse $value $dir]] 0]]]
        }
        lappend lines $line
        set line [format "%-34s" "pulse_margin_v, dir $dir"]
        foreach value $drawn_values {
            set margin [lindex [dict get $results [list drawn pulse $value $dir]] 1]
            append line [format " %9s" "[expr {$margin >= $search_margin ? {+} : {x}}][qg::study::number $margin]"]
        }
        lappend lines $line
        set line [format "%-34s" "vclamp_v, the worst corner, dir $dir"]
        foreach value $drawn_values {
            set worst [tcl::mathfunc::max {*}[lmap name $clamp_corners {lindex [dict get $results [list drawn vclamp $value $name $dir]] 0 1}]]
            append line [format " %9s" [qg::study::mark [dict get $rows vclamp] $worst]]
        }
        lappend lines $line
    }
    set value [lindex $drawn_values 0]
    lappend lines "pulse_margin_v is set by [lindex [dict get $results [list drawn pulse $value 1]] 2] (dir 1) and [lindex [dict get $results [list drawn pulse $value -1]] 2] (dir -1) at [qg::study::number $value] ohm"
    return $lines
}

# A value with + where it meets its row, x where it misses
proc qg::study::mark {spec value} {
    return "[expr {[qg::study::holds $spec $value] ? {+} : {x}}][qg::study::number $value]"
}

# Run the whole study into folder and print its tables
proc qg::study::main {folder} {
    file delete -force [file join $folder runs]
    file mkdir $folder
    set lengths [qg::study::rhigh_lengths [file join $folder runs rhigh] $::qg::study::drawn_values]
    set jobs [concat [qg::study::jobs $folder] [qg::study::drawn_jobs $folder $lengths]]
    puts "study: [expr {[llength $jobs] / 2}] ngspice runs on [qg::sweep::cores] cores"
    flush stdout
    set results {}
    dict for {key result} [qg::sweep::pool $jobs [qg::sweep::cores]] {
        if {[lindex $result 0] ne "ok"} {
            error "quellgen study: $key failed: [lindex $result 1]"
        }
        if {[lindex $key 0] eq "sweep"} {
            lassign [lindex $result 1] rows opened
            dict set results $key $rows
            dict set results [lreplace $key 0 0 open] $opened
        } else {
            dict set results $key [lindex $result 1]
        }
    }
    set lines [qg::study::report $results]
    lassign [qg::study::choice $results] chosen best windows
    lappend lines {*}$chosen

    # Take rhigh that the frame could hold: the device outlines are the PCells' at Nx = 10 (npn13G2)
    # and Nx = 8 with a 5 um emitter (npn13G2V), and no strap, tie or resistor end is counted, so the
    # figure is a bound from above.
    set frame [expr {80.0 * 180.0}]
    set devices [expr {60 * 23.35 * 7.11 + 4 * (7.74 + 7 * 2.34) * (6.2 + 5.0)}]
    set whole [qg::study::rhigh_squares $frame]
    set left [qg::study::rhigh_squares [expr {$frame - $devices}]]
    lappend lines "" [format "largest rhigh (%s ohm/sq, %.2f um wide, %.2f um bends): %.3g ohm in the whole 80 x 180 um frame; %.3g ohm in the %.0f um2 that the outlines of 60 npn13G2 and 4 npn13G2V leave, so at most %.3g ohm for the one resistor of bc_shared and %.3g ohm for each of the four of bc_stage" \
        [dict get $whole sheet] [dict get $whole width] [dict get $whole space] [dict get $whole r_ohm] \
        [dict get $left r_ohm] [expr {$frame - $devices}] [dict get $left r_ohm] [expr {[dict get $left r_ohm] / 4}]]
    qg::write_file [join $lines \n]\n [file join $folder llcds.txt]
    puts [join $lines \n]

    # LLCDS2: tables, window and choice, and the largest rhigh and rppd for each of a ladder's resistors
    set lines [qg::study::report2 $results]
    lassign [qg::study::choice $results llcds2] chosen best2 windows2
    lappend lines {*}$chosen {*}[qg::study::ranges $results llcds2]
    lappend lines {*}[qg::study::drawn_report $results $lengths]
    lappend lines ""
    foreach type {rhigh rppd} {
        set left [qg::study::rhigh_squares [expr {$frame - $devices}] $type]
        lappend lines [format "largest %s (%s ohm/sq, %.2f um wide, %.2f um bends) in the %.0f um2 the devices leave: %.3g ohm, so at most %.3g ohm for each of the three resistors of bc_ladder and %.3g ohm for each of the four of bc_ladder4" \
            $type [dict get $left sheet] [dict get $left width] [dict get $left space] [expr {$frame - $devices}] \
            [dict get $left r_ohm] [expr {[dict get $left r_ohm] / 3}] [expr {[dict get $left r_ohm] / 4}]]
    }
    qg::write_file [join $lines \n]\n [file join $folder llcds2.txt]
    puts [join $lines \n]
    return [list $best $best2]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {qg::study::main [file join $qg::study::root build study]} message]} {
        puts stderr $message
        exit 1
    }
}
