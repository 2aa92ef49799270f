# Wiring resistance
source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval qg::wiring {
    # signoff's res corners and the variants of the kit's Magic extraction rules that hold them
    variable variants {typ () wcs (hrhc) bcs (lrhc)}
    variable layers {metal1 metal2 via1 via2}
}

# Sheet (ohm/sq) and cut (ohm) resistances of each res corner, with file and line
proc qg::wiring::read_kit {path} {
    variable variants
    variable layers
    if {![file readable $path]} {
        error "quellgen wiring: the kit's extraction rules $path are missing"
    }
    set text [qg::read_file $path]

    set values {}
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        switch -- [lindex $words 0] {
            variants {
                set current {}
                foreach variant [split [join [lrange $words 1 end] ""] ,] {
                    dict for {corner name} $variants {
                        if {$variant eq $name} {
                            lappend current $corner
                        }
                    }
                }
                continue
            }
            resist {
                set layer [lindex [split [lindex $words 1] /] end]
            }
            contact {
                set layer [lindex $words 1]
            }
            default {
                continue
            }
        }
        if {$layer ni $layers || ![llength $current]} {
            continue
        }
        set milliohm [lindex $words 2]
        if {[llength $words] < 3 || ![string is double -strict $milliohm] || $milliohm <= 0} {
            error "quellgen wiring: $path line $number: cannot read the resistance of $layer in '[string trim $line]'"
        }
        foreach corner $current {
            dict set values $corner $layer [dict create value [expr {$milliohm / 1000.0}] file $path line $number]
        }
    }
    dict for {corner name} $variants {
        foreach layer $layers {
            if {![dict exists $values $corner $layer]} {
                error "quellgen wiring: $path gives no $layer resistance for the $name variant ($corner corner)"
            }
        }
    }
    return $values
}

# Cuts that Magic squares into a via region: the cut area grown by its border on every side
proc qg::wiring::cut_count {rect size space wideSpace border} {
    lassign $rect x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]

    # arrays of four cuts or more each way take the wider spacing (V1.b1, Vn.b1)
    set large [expr {2 * $border + 4 * $size + 3 * $space}]
    if {$width >= $large - 1e-6 && $height >= $large - 1e-6} {
        set space $wideSpace
    }
    set count 1
    foreach extent [list $width $height] {
        set along [expr {int(floor(($extent - 2 * $border + $space) / ($size + $space) + 1e-6))}]
        set count [expr {$count * max($along, 0)}]
    }
    return $count
}

proc qg::wiring::via_cuts {layer rect} {
    if {$layer eq "via1"} {
        return [cut_count $rect [qg::rule V1_a] [qg::rule V1_b] [qg::rule V1_b1] [qg::rule Vn_c]]
    }
    return [cut_count $rect [qg::rule Vn_a] [qg::rule Vn_b] [qg::rule Vn_b1] [qg::rule Vn_c]]
}

proc qg::wiring::strap {name path layer length width share note} {
    if {$length <= 0 || $width <= 0} {
        error "quellgen wiring: strap '$name' is $length by $width um"
    }
    return [dict create name $name path $path kind strap layer $layer length $length width $width \
        squares [expr {double($length) / $width}] share $share note $note]
}

proc qg::wiring::stack {name path layer cuts share note} {
    if {$cuts < 1} {
        error "quellgen wiring: via stack '$name' has no cuts"
    }
    return [dict create name $name path $path kind stack layer $layer cuts $cuts share $share note $note]
}

# Resistance of one element at one corner
proc qg::wiring::resistance {element kit corner} {
    set layer [dict get $element layer]
    if {![dict exists $kit $corner $layer]} {
        error "quellgen wiring: no $layer resistance at the $corner corner"
    }
    set unit [dict get $kit $corner $layer value]
    if {[dict get $element kind] eq "strap"} {
        set value [expr {$unit * [dict get $element squares]}]
    } else {
        set cuts [dict get $element cuts]
        if {$cuts < 1} {
            error "quellgen wiring: via stack '[dict get $element name]' has no cuts"
        }
        set value [expr {$unit / $cuts}]
    }
    return [expr {$value * [dict get $element share]}]
}

# Series resistance of each path at one corner
proc qg::wiring::totals {elements kit corner} {
    set totals [dict create forward 0.0 reverse 0.0]
    foreach element $elements {
        dict set totals [dict get $element path] [expr {[dict get $totals [dict get $element path]] + [resistance $element $kit $corner]}]
    }
    return $totals
}

# Shapes of one net and layer among a device's own
proc qg::wiring::device_rects {geometry device frame layer net} {
    set result {}
    foreach shape [qg::floorplan::device_shapes $geometry $device $frame] {
        lassign $shape shapeLayer shapeNet rect
        if {$shapeLayer eq $layer && $shapeNet eq $net} {
            lappend result $rect
        }
    }
    return $result
}

proc qg::wiring::rect_width {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {min($x1 - $x0, $y1 - $y0)}]
}

# Via1 cuts into the anode and the cathode of a set of devices. The emitter carries the anode current
# when it is tied to the base, so its own cuts count then, and the base cuts otherwise.
proc qg::wiring::device_cuts {geometry frame members} {
    set anodeCuts 0
    set cathodeCuts 0
    foreach device $members {
        set tied 0
        foreach member [dict get $device block devices] {
            if {[dict get $member name] eq [dict get $device name]} {
                set tied [expr {[dict get $member emitter] eq [dict get $member base]}]
            }
        }
        if {$tied} {
            incr anodeCuts [dict get $geometry emitter_cuts]
        } else {
            foreach rect [device_rects $geometry $device $frame via1 [dict get $device anode]] {
                incr anodeCuts [via_cuts via1 $rect]
            }
        }
        foreach rect [device_rects $geometry $device $frame via1 [dict get $device cathode]] {
            incr cathodeCuts [via_cuts via1 $rect]
        }
    }
    return [list $anodeCuts $cathodeCuts]
}

# Via2 cuts of one net over a set of devices
proc qg::wiring::rail_cuts {geometry frame members net} {
    set cuts 0
    foreach device $members {
        foreach rect [device_rects $geometry $device $frame via2 $net] {
            incr cuts [via_cuts via2 $rect]
        }
    }
    return $cuts
}

# Total width of one strap a device
proc qg::wiring::strap_width {geometry frame members net} {
    set width 0.0
    foreach device $members {
        set width [expr {$width + [rect_width [lindex [device_rects $geometry $device $frame metal2 $net] 0]]}]
    }
    return $width
}

# Elements of the folded string, from vdd through every stage to vss and back through the reverse diodes.
# A strap that spreads its current evenly along its length counts half its end-to-end resistance.
proc qg::wiring::string_elements {plan geometry frame} {
    set elements {}
    set blocks [dict get $plan blocks]
    set placed [dict get $plan devices]
    set reverse [lmap device $placed {expr {[dict exists $device reverse] ? $device : [continue]}}]
    set leftRow [lmap device $reverse {expr {[dict get $device block half] eq "left" ? $device : [continue]}}]
    lassign [qg::floorplan::device_size $geometry] deviceLength thickness

    foreach block $blocks {
        set stage [dict get $block stage]
        set anode [dict get $block anode]
        set cathode [dict get $block cathode]
        set members [lmap device $placed {
            expr {![dict exists $device reverse] && [dict get $device block stage] == $stage ? $device : [continue]}
        }]
        set first [lmap device $members {expr {[dict get $device top_end] eq "block" ? $device : [continue]}}]
        set length [expr {[dict get $block top] - [dict get $block bottom]}]

        # straps: one a column, the full height of the block
        foreach {side net} [list anode $anode cathode $cathode] {
            lappend elements [strap "stage $stage $side straps" forward metal2 $length \
                [strap_width $geometry $frame $first $net] 0.5 "[llength $members] devices, current spread along the straps"]
        }
        lassign [device_cuts $geometry $frame $members] anodeCuts cathodeCuts
        lappend elements [stack "stage $stage anode Via1" forward via1 $anodeCuts 1.0 "emitter or base cuts of [llength $members] devices"]
        lappend elements [stack "stage $stage cathode Via1" forward via1 $cathodeCuts 1.0 "collector cuts of [llength $members] devices"]

        # the last stage reaches vss's Metal3 over its own top row
        if {$cathode eq "vss"} {
            lappend elements [stack "stage $stage Via2 to vss" forward via2 [rail_cuts $geometry $frame $members vss] 1.0 \
                "Metal3 window of vss"]
        }
    }

    # stage 1 takes vdd down the left row's cathode straps from the middle of their Via2
    if {![llength $leftRow]} {
        error "quellgen wiring: no reverse diodes above the left half, so stage 1 has no way to vdd"
    }
    set low {}
    set high {}
    foreach device $leftRow {
        foreach rect [device_rects $geometry $device $frame via2 vdd] {
            lappend low [lindex $rect 1]
            lappend high [lindex $rect 3]
        }
    }
    if {![llength $low]} {
        error "quellgen wiring: the left row of reverse diodes has no Via2 to vdd"
    }
    set middle [expr {([tcl::mathfunc::min {*}$low] + [tcl::mathfunc::max {*}$high]) / 2.0}]
    set rowBottom [dict get [lindex $leftRow 0] block bottom]
    lappend elements [strap "stage 1 feed, left row cathode straps" forward metal2 [expr {$middle - $rowBottom}] \
        [strap_width $geometry $frame $leftRow vdd] 1.0 "from the middle of the Via2 down to stage 1"]
    lappend elements [stack "stage 1 Via2 to vdd" forward via2 [rail_cuts $geometry $frame $leftRow vdd] 1.0 \
        "Metal3 window of vdd over the left row"]

    # buses between the blocks of a half carry the stage current sideways by one column at most
    set columns [dict get $plan columns]
    set endMargin [qg::floorplan::end_margin $geometry]
    set busHeight [expr {2 * ($endMargin - [qg::rule Mn_e])}]
    foreach upper $blocks {
        foreach lower $blocks {
            if {[dict get $upper half] eq [dict get $lower half] && abs([dict get $upper bottom] - [dict get $lower top]) < 1e-6} {
                set node [expr {[dict get $upper entry] eq "top" ? [dict get $upper cathode] : [dict get $upper anode]}]
                lappend elements [strap "bus $node" forward metal2 $thickness [expr {$busHeight * $columns}] 1.0 \
                    "one column sideways, over $columns columns"]
            }
        }
    }

    # return plate: from the centre of the left half across to the centre of the right half
    lassign [dict get $plan left] halfBottom halfTop
    set plateTop [expr {$halfBottom + $endMargin - [qg::rule Mn_f]}]
    set turn [dict get [lindex $blocks [expr {[llength $blocks] / 2}]] anode]
    lappend elements [strap "plate $turn, across" forward metal2 [expr {[dict get $plan right_x] - [dict get $plan left_x]}] \
        [expr {$plateTop - [dict get $plan margin]}] 1.0 "centre of the left half to centre of the right half"]

    # reverse diodes: straps along each device, vdd through Via2 above them, vss through their own Via2
    # and through the last stage's, whose cathode straps the right row stands on
    set lastStage [dict get [lindex $blocks end] stage]
    set lastMembers [lmap device $placed {
        expr {![dict exists $device reverse] && [dict get $device block stage] == $lastStage ? $device : [continue]}
    }]
    foreach {side net} {anode vss cathode vdd} {
        lappend elements [strap "reverse $side straps" reverse metal2 $deviceLength \
            [strap_width $geometry $frame $reverse $net] 0.5 "[llength $reverse] devices, current spread along the straps"]
    }
    lassign [device_cuts $geometry $frame $reverse] anodeCuts cathodeCuts
    lappend elements [stack "reverse anode Via1" reverse via1 $anodeCuts 1.0 "emitter or base cuts of [llength $reverse] devices"]
    lappend elements [stack "reverse cathode Via1" reverse via1 $cathodeCuts 1.0 "collector cuts of [llength $reverse] devices"]
    lappend elements [stack "reverse Via2 to vdd" reverse via2 [rail_cuts $geometry $frame $reverse vdd] 1.0 \
        "Metal3 window of vdd over both rows"]
    set vssCuts [expr {[rail_cuts $geometry $frame $reverse vss] + [rail_cuts $geometry $frame $lastMembers vss]}]
    lappend elements [stack "reverse Via2 to vss" reverse via2 $vssCuts 1.0 "Metal3 window of vss, both rows and stage $lastStage"]
    return $elements
}

# Elements of the plan's kind of cell
proc qg::wiring::elements {plan geometry frame} {
    switch -- [dict get $plan kind] {
        string { return [string_elements $plan $geometry $frame] }
        link { return [link_elements $plan $geometry $frame] }
        default { error "quellgen wiring: no wiring model for a plan of kind [dict get $plan kind]" }
    }
}

# Elements of the link: each half's straps, Via1 and Via2 to both grounds. The diodes from vss make the
# forward path. A strap carries the half's whole current along the longest stretch of the block
# outside its net's Metal3 windows, spread evenly, so it counts half that stretch's resistance.
proc qg::wiring::link_elements {plan geometry frame} {
    set elements {}
    set placed [dict get $plan devices]
    foreach block [dict get $plan blocks] {
        set stage [dict get $block stage]
        set path [expr {[dict get $block anode] eq "vss" ? "forward" : "reverse"}]
        set members [lmap device $placed {expr {[dict get $device block stage] eq $stage ? $device : [continue]}}]
        set first [lmap device $members {expr {[dict get $device top_end] eq "block" ? $device : [continue]}}]
        set bottom [dict get $block bottom]
        set top [dict get $block top]

        foreach {side net} [list anode [dict get $block anode] cathode [dict get $block cathode]] {
            set stretch [outside_windows $bottom $top [qg::floorplan::windows $frame $net]]
            if {$stretch > 0} {
                lappend elements [strap "$stage $side straps to $net" $path metal2 $stretch \
                    [strap_width $geometry $frame $first $net] 0.5 "[llength $members] devices, longest stretch outside the $net windows"]
            }
            lappend elements [stack "$stage Via2 to $net" $path via2 [rail_cuts $geometry $frame $members $net] 1.0 \
                "Metal3 windows of $net"]
        }
        lassign [device_cuts $geometry $frame $members] anodeCuts cathodeCuts
        lappend elements [stack "$stage anode Via1" $path via1 $anodeCuts 1.0 "emitter or base cuts of [llength $members] devices"]
        lappend elements [stack "$stage cathode Via1" $path via1 $cathodeCuts 1.0 "collector cuts of [llength $members] devices"]
    }
    return $elements
}

# Longest piece of the span from bottom to top that no window covers
proc qg::wiring::outside_windows {bottom top windows} {
    set longest 0.0
    set edge $bottom
    foreach window [lsort -real -index 0 $windows] {
        lassign $window low high
        if {$high <= $edge || $low >= $top} {
            continue
        }
        set longest [expr {max($longest, $low - $edge)}]
        set edge [expr {max($edge, $high)}]
    }
    set longest [expr {max($longest, $top - $edge)}]
    if {$edge <= $bottom && $longest >= $top - $bottom} {
        error "quellgen wiring: no Metal3 window reaches the span from $bottom to $top um"
    }
    return $longest
}

# ngspice library of the series resistances, one section a res corner, with every element listed
proc qg::wiring::write {cell elements kit path} {
    variable variants
    set lines [list "* $cell wiring resistance: generated by `quellgen build $cell` (src/wiring.tcl) from the drawn geometry, do not edit"]
    lappend lines "* sheet and cut resistances from the kit's Magic extraction rules"
    dict for {corner name} $variants {
        foreach layer {metal1 metal2 via1 via2} {
            set entry [dict get $kit $corner $layer]
            set unit [expr {[string match via* $layer] ? "ohm a cut" : "ohm/sq"}]
            lappend lines "*   $corner $layer [dict get $entry value] $unit, [kit_path [dict get $entry file]] line [dict get $entry line]"
        }
    }
    lappend lines "* elements: path, geometry and resistance (ohm) at typ, wcs and bcs"
    foreach element $elements {
        if {[dict get $element kind] eq "strap"} {
            set shape [format "%s %.2f x %.2f um, %.3f sq" [dict get $element layer] [dict get $element length] \
                [dict get $element width] [dict get $element squares]]
        } else {
            set shape "[dict get $element layer] [dict get $element cuts] cuts"
        }
        set values [lmap corner [dict keys $variants] {format %.4f [resistance $element $kit $corner]}]
        set share [expr {[dict get $element share] < 1 ? ", half counted" : ""}]
        lappend lines "*   [dict get $element path]: [dict get $element name]: $shape$share ([dict get $element note]): [join $values {, }]"
    }
    foreach corner [dict keys $variants] {
        set totals [totals $elements $kit $corner]
        lappend lines "" ".lib $corner"
        lappend lines [format ".param wire_forward = %.4f" [dict get $totals forward]]
        lappend lines [format ".param wire_reverse = %.4f" [dict get $totals reverse]]
        lappend lines ".endl $corner"
    }
    file mkdir [file dirname $path]
    qg::write_file "[join $lines \n]\n" $path
    return [totals $elements $kit typ]
}

# A kit file's path from the kit's own folder
proc qg::wiring::kit_path {path} {
    if {[info exists ::env(PDK_ROOT)] && [string first $::env(PDK_ROOT)/ $path] == 0} {
        return [string range $path [string length $::env(PDK_ROOT)/] end]
    }
    return $path
}

# The .lib line of one res corner, after checking that the library holds it
proc qg::wiring::section {path corner} {
    variable variants
    if {![dict exists $variants $corner]} {
        error "quellgen wiring: no wiring section for the res corner '$corner'"
    }
    if {![file readable $path]} {
        error "quellgen wiring: $path is missing, run `quellgen build` first"
    }
    set text [qg::read_file $path]
    if {![regexp -line "^\\.lib $corner\$" $text]} {
        error "quellgen wiring: $path has no section $corner"
    }
    return ".lib $path $corner"
}
