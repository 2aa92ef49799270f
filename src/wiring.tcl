# Wiring resistance
source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval qg::wiring {
    # signoff's res corners and the variants of the kit's Magic extraction rules that hold them
    variable variants {typ () wcs (hrhc) bcs (lrhc)}
    variable layers {metal1 metal2 metal3 metal4 via1 via2 via3}

    # edges of the drawn cell at which the edge libraries feed each rail
    variable feeds {left right}
}

# Sheet (ohm/sq) and cut (ohm) resistances of each res corner, with file and line; wanted names the
# layers to read, by default those of the string's wiring
proc qg::wiring::read_kit {path {wanted {}}} {
    variable variants
    variable layers
    if {[llength $wanted]} {
        set layers_read $wanted
    } else {
        set layers_read $layers
    }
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
        if {$layer ni $layers_read || ![llength $current]} {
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
        foreach layer $layers_read {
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

# A strap of one or more layers of equal shape in parallel, counted at share of its end-to-end resistance
proc qg::wiring::strap {name path layer length width share note} {
    if {$length <= 0 || $width <= 0} {
        error "quellgen wiring: strap '$name' is $length by $width um"
    }
    return [dict create name $name path $path kind strap layer $layer length $length width $width \
        squares [expr {double($length) / $width}] share $share note $note]
}

# Straps of one net along a block from bottom to top that feed or collect its devices evenly, with
# the current entering or leaving at y feed. Each segment {y0 y1 width layers} gives the straps' total
# width and the layers that carry them there. A segment is counted at the integral of its resistance
# per length times the square of the share of the block's current that passes each point, which is
# one third of the end-to-end resistance for an even strap fed at one end.
proc qg::wiring::distributed {name path segments bottom top feed note} {
    if {$top <= $bottom || $feed < $bottom || $feed > $top} {
        error "quellgen wiring: straps '$name' span $bottom to $top um with the feed at $feed um"
    }
    if {![llength $segments]} {
        error "quellgen wiring: straps '$name' have no segment"
    }
    foreach segment $segments {
        lassign $segment y0 y1 width layers
        if {$y1 <= $y0 || $y0 < $bottom - 1e-6 || $y1 > $top + 1e-6 || $width <= 0 || ![llength $layers]} {
            error "quellgen wiring: straps '$name' have a segment $y0 to $y1 um, $width um wide on '$layers'"
        }
    }
    return [dict create name $name path $path kind distributed segments $segments bottom $bottom top $top \
        feed $feed share 1.0 note $note]
}

# Integral over y0 to y1 of the squared share of the block current passing y
proc qg::wiring::passing {y0 y1 bottom top feed} {
    set length [expr {double($top - $bottom)}]
    set total 0.0
    # below the feed the current serves the devices under y, above it those over y
    foreach {low high origin} [list $y0 [expr {min($y1, $feed)}] $bottom [expr {max($y0, $feed)}] $y1 $top] {
        if {$high > $low} {
            set a [expr {abs($low - $origin)}]
            set b [expr {abs($high - $origin)}]
            set total [expr {$total + abs($b ** 3 - $a ** 3) / (3.0 * $length ** 2)}]
        }
    }
    return $total
}

proc qg::wiring::stack {name path layer cuts share note} {
    if {$cuts < 1} {
        error "quellgen wiring: via stack '$name' has no cuts"
    }
    return [dict create name $name path $path kind stack layer $layer cuts $cuts share $share note $note]
}

proc qg::wiring::unit {kit corner layer} {
    if {![dict exists $kit $corner $layer]} {
        error "quellgen wiring: no $layer resistance at the $corner corner"
    }
    return [dict get $kit $corner $layer value]
}

# Sheet resistance of layers of equal shape in parallel
proc qg::wiring::parallel_sheet {kit corner layers} {
    set conductance 0.0
    foreach layer $layers {
        set conductance [expr {$conductance + 1.0 / [unit $kit $corner $layer]}]
    }
    return [expr {1.0 / $conductance}]
}

# Resistance of one element at one corner
proc qg::wiring::resistance {element kit corner} {
    if {[dict get $element kind] eq "distributed"} {
        set value 0.0
        foreach segment [dict get $element segments] {
            lassign $segment y0 y1 width layers
            set perLength [expr {[parallel_sheet $kit $corner $layers] / $width}]
            set value [expr {$value + $perLength * [passing $y0 $y1 [dict get $element bottom] \
                [dict get $element top] [dict get $element feed]]}]
        }
        return $value
    }
    set layer [dict get $element layer]
    if {[dict get $element kind] eq "strap"} {
        set unit [parallel_sheet $kit $corner $layer]
        set value [expr {$unit * [dict get $element squares]}]
    } else {
        set unit [unit $kit $corner $layer]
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

# Cuts of one via layer and net over a set of devices
proc qg::wiring::net_cuts {geometry frame members via net} {
    set cuts 0
    foreach device $members {
        foreach rect [device_rects $geometry $device $frame $via $net] {
            incr cuts [via_cuts $via $rect]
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

# Magic name of a freed layer, as qg::floorplan::copies draws it
proc qg::wiring::freed_name {layer} {
    return [lindex [dict get $::qg::floorplan::copies $layer] 0]
}

# Spans of one net's straps over a block on each layer: Metal2 the whole block, each freed layer
# where it keeps clear of the other nets' rails, as qg::floorplan::copy_up draws it
proc qg::wiring::layer_spans {frame net bottom top freed} {
    set spans [dict create metal2 [list [list $bottom $top]]]
    set shortest [expr {4 * [qg::rule Mn_a]}]
    foreach layer $freed {
        set pieces {}
        foreach piece [qg::floorplan::clear_of_rails $frame $net $layer [list 0 $bottom 1 $top] $freed] {
            lassign $piece - y0 - y1
            if {$y1 - $y0 >= $shortest} {
                lappend pieces [list $y0 $y1]
            }
        }
        dict set spans [freed_name $layer] $pieces
    }
    return $spans
}

# Segments {y0 y1 width layers} between every edge of the spans within low to high
proc qg::wiring::segments {spans width low high} {
    set edges [list $low $high]
    dict for {layer pieces} $spans {
        foreach piece $pieces {
            foreach y $piece {
                if {$y > $low && $y < $high} {
                    lappend edges $y
                }
            }
        }
    }
    set edges [lsort -real -unique $edges]
    set result {}
    foreach y0 [lrange $edges 0 end-1] y1 [lrange $edges 1 end] {
        set middle [expr {($y0 + $y1) / 2.0}]
        set layers {}
        dict for {layer pieces} $spans {
            foreach piece $pieces {
                if {$middle > [lindex $piece 0] && $middle < [lindex $piece 1]} {
                    lappend layers $layer
                }
            }
        }
        if {![llength $layers]} {
            error "quellgen wiring: no strap layer covers $y0 to $y1 um"
        }
        lappend result [list $y0 $y1 $width $layers]
    }
    return $result
}

# Straps of one net over a block, fed or collected at end (top or bottom). Where a freed layer runs
# into the net's own rail inside the block, the rail is the end: if every layer between Metal2 and
# it reaches the rail too, the straps stop at the rail's edge; otherwise the current enters at the
# top of those layers and a link on the rail's layer from its edge is counted whole.
proc qg::wiring::block_straps {frame name net bottom top end width freed} {
    set spans [layer_spans $frame $net $bottom $top $freed]
    set feed [expr {$end eq "top" ? $top : $bottom}]
    set high $top
    set link {}
    set joined ""
    foreach layer $freed {
        if {![dict exists $frame rails $net $layer]} {
            continue
        }
        foreach range [dict get $frame rails $net $layer] {
            lassign $range r0 r1
            if {$r0 <= $bottom || $r0 >= $top} {
                continue
            }
            if {$end ne "top"} {
                error "quellgen wiring: $name meet their rail at $r0 um, away from the end they are fed at"
            }
            set joined $layer
            set below {}
            foreach lower $freed {
                if {$lower eq $layer} {
                    break
                }
                lappend below [freed_name $lower]
            }
            set reach $r0
            foreach lower $below {
                set top_of [tcl::mathfunc::max {*}[lmap piece [dict get $spans $lower] {lindex $piece 1}]]
                set reach [expr {min($reach, $top_of)}]
            }
            if {$reach >= $r0 - 1e-6} {
                set high $r0
            } else {
                set feed $reach
                set link [strap "$name, [freed_name $layer] from the rail" forward \
                    [freed_name $layer] [expr {$r0 - $reach}] $width 1.0 \
                    "from the rail's edge at $r0 um down to the top of the stitched layers, the whole current"]
            }
        }
    }
    set note [expr {$joined eq "" ? "fed at the block's $end" : "joined to the $net rail on $joined"}]
    set element [distributed $name forward [segments $spans $width $bottom $high] $bottom $top $feed \
        "$note, current taken off evenly, each point counted at the square of the share passing it"]
    return [list $element $link $joined]
}

# Stitching cuts of one net's straps over a set of devices, each array counted at the square of the
# share of the current that crosses it, as the crossing spreads evenly along the straps
proc qg::wiring::stitching {geometry frame members net name joined freed} {
    set elements {}
    set layers [concat metal2 [lmap layer $freed {freed_name $layer}]]
    foreach via {via2 via3} lower [lrange $layers 0 end-1] upper [lrange $layers 1 end] {
        if {$upper eq ""} {
            break
        }
        set cuts [net_cuts $geometry $frame $members $via $net]
        # the current crosses a cut level whole where it enters or leaves on a freed layer alone,
        # and otherwise in the share of the layers above, all of equal width
        set above [expr {[llength $layers] - [lsearch $layers $upper]}]
        if {$joined ne "" && [lsearch $layers [freed_name $joined]] >= [lsearch $layers $upper]} {
            set crossing 1.0
        } else {
            set crossing [expr {double($above) / [llength $layers]}]
        }
        lappend elements [stack "$name $via stitching" forward $via $cuts [expr {$crossing ** 2}] \
            [format "%s to %s, %.2f of the current crosses, counted at its square" $lower $upper $crossing]]
    }
    return $elements
}

# Elements of the folded string, from vdd through every stage to vss and back through the reverse diodes
proc qg::wiring::string_elements {plan geometry frame} {
    set elements {}
    set blocks [dict get $plan blocks]
    set placed [dict get $plan devices]
    set freed [expr {[dict exists $plan freed] ? [dict get $plan freed] : {}}]
    lassign [qg::floorplan::device_size $geometry] deviceLength thickness
    set upper [concat metal2 [lmap layer $freed {freed_name $layer}]]

    foreach block $blocks {
        set stage [dict get $block stage]
        set members [lmap device $placed {
            expr {![dict exists $device reverse] && [dict get $device block stage] == $stage ? $device : [continue]}
        }]
        set first [lmap device $members {expr {[dict get $device top_end] eq "block" ? $device : [continue]}}]
        set entry [dict get $block entry]
        set exit [expr {$entry eq "top" ? "bottom" : "top"}]

        # straps: the anode fed at the block's entry, the cathode collected at its other end
        foreach {side net end} [list anode [dict get $block anode] $entry cathode [dict get $block cathode] $exit] {
            set name "stage $stage $side straps"
            lassign [block_straps $frame $name $net [dict get $block bottom] [dict get $block top] $end \
                [strap_width $geometry $frame $first $net] $freed] straps link joined
            lappend elements $straps
            if {[llength $link]} {
                lappend elements $link
            }
            if {[llength $freed]} {
                lappend elements {*}[stitching $geometry $frame $members $net "stage $stage $side" $joined $freed]
            }
        }
        lassign [device_cuts $geometry $frame $members] anodeCuts cathodeCuts
        lappend elements [stack "stage $stage anode Via1" forward via1 $anodeCuts 1.0 "emitter or base cuts of [llength $members] devices"]
        lappend elements [stack "stage $stage cathode Via1" forward via1 $cathodeCuts 1.0 "collector cuts of [llength $members] devices"]
    }

    # buses between the blocks of a half carry the stage current sideways by one column at most
    set columns [dict get $plan columns]
    set endMargin [qg::floorplan::end_margin $geometry]
    set busHeight [expr {2 * ($endMargin - [qg::rule Mn_e])}]
    foreach top $blocks {
        foreach bottom $blocks {
            if {[dict get $top half] eq [dict get $bottom half] && abs([dict get $top bottom] - [dict get $bottom top]) < 1e-6} {
                set node [expr {[dict get $top entry] eq "top" ? [dict get $top cathode] : [dict get $top anode]}]
                lappend elements [strap "bus $node" forward $upper $thickness [expr {$busHeight * $columns}] 1.0 \
                    "one column sideways, over $columns columns, on [join $upper {, }] in parallel"]
            }
        }
    }

    # return plate: from the centre of the left half across to the centre of the right half
    lassign [dict get $plan left] halfBottom halfTop
    set plateTop [expr {$halfBottom + $endMargin - [qg::rule Mn_f]}]
    set turn [dict get [lindex $blocks [expr {[llength $blocks] / 2}]] anode]
    lappend elements [strap "plate $turn, across" forward $upper [expr {[dict get $plan right_x] - [dict get $plan left_x]}] \
        [expr {$plateTop - [dict get $plan margin]}] 1.0 "centre of the left half to centre of the right half, on [join $upper {, }] in parallel"]

    lappend elements {*}[reverse_elements $plan]
    return $elements
}

# Cuts of one layer and net among a plan's shapes at or above y
proc qg::wiring::plan_cuts {plan layer net bottom} {
    set cuts 0
    foreach shape [dict get $plan shapes] {
        lassign $shape shapeLayer shapeNet rect
        if {$shapeLayer eq $layer && $shapeNet eq $net && [lindex $rect 1] >= $bottom - 1e-6} {
            incr cuts [via_cuts $layer $rect]
        }
    }
    return $cuts
}

# Elements of the reverse row: Via2 from vss's Metal3 onto each device's vss plate, the plate up to
# the base bar and along it, Via1 into the base bar, Via1 from the collector bar and Via2 from the vdd
# strap into vdd's Metal3. The vdd strap hands its current to the cuts over the same length as it
# takes it from the collector bar, so it carries little and is left out. The model puts three
# quarters or more of an npn13G2V's current through its base at the pulse's current, so the PCell's
# own emitter cuts are left out too, which overstates the anode's cuts a little.
proc qg::wiring::reverse_elements {plan} {
    set reverse [lmap device [dict get $plan devices] {expr {[dict exists $device reverse] ? $device : [continue]}}]
    if {![llength $reverse]} {
        error "quellgen wiring: the plan has no reverse diode"
    }
    set bottom [dict get [lindex $reverse 0] block bottom]
    set count [llength $reverse]
    set elements {}
    lappend elements [stack "reverse Via2 from vss" reverse via2 [plan_cuts $plan via2 vss $bottom] 1.0 \
        "Metal3 of vss onto the vss plates of $count devices"]

    # the plates from the middle of their Via2 to the base bars, and along the bars
    set width 0.0
    set low {}
    set high {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer net rect
        if {$net ne "vss" || [lindex $rect 1] < $bottom - 1e-6} {
            continue
        }
        if {$layer eq "metal2"} {
            set width [expr {$width + [lindex $rect 2] - [lindex $rect 0]}]
        } elseif {$layer eq "via2"} {
            lappend low [lindex $rect 1]
            lappend high [lindex $rect 3]
        }
    }
    set cell [dict get [lindex $reverse 0] cell]
    if {![info exists ::qg::device::geometry($cell)]} {
        error "quellgen wiring: no geometry of $cell is loaded for the reverse row"
    }
    lassign [qg::floorplan::map [dict get [lindex $reverse 0] placement] [dict get $::qg::device::geometry($cell) base]] - y0 - y1
    set feed [expr {([tcl::mathfunc::min {*}$low] + [tcl::mathfunc::max {*}$high]) / 2.0}]
    if {$feed < $y0} {
        lappend elements [strap "reverse vss plates to the base bars" reverse metal2 [expr {$y0 - $feed}] $width 1.0 \
            "from the middle of the Via2 up to the base bars, the whole current"]
    }
    lappend elements [distributed "reverse vss plates along the base bars" reverse \
        [list [list $y0 $y1 $width metal2]] $y0 $y1 $y0 "fed at the bars' lower end, current taken off evenly"]
    lappend elements [stack "reverse anode Via1" reverse via1 [plan_cuts $plan via1 vss $bottom] 1.0 \
        "base bar cuts of $count devices"]
    lappend elements [stack "reverse cathode Via1" reverse via1 [plan_cuts $plan via1 vdd $bottom] 1.0 \
        "collector bar cuts of $count devices"]
    lappend elements [stack "reverse Via2 to vdd" reverse via2 [plan_cuts $plan via2 vdd $bottom] 1.0 \
        "the vdd plate into Metal3 of vdd"]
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
            lappend elements [stack "$stage Via2 to $net" $path via2 [net_cuts $geometry $frame $members via2 $net] 1.0 \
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
        foreach layer [dict keys [dict get $kit $corner]] {
            set entry [dict get $kit $corner $layer]
            set unit [expr {[string match via* $layer] ? "ohm a cut" : "ohm/sq"}]
            lappend lines "*   $corner $layer [dict get $entry value] $unit, [kit_path [dict get $entry file]] line [dict get $entry line]"
        }
    }
    lappend lines "* elements: path, geometry and resistance (ohm) at typ, wcs and bcs"
    foreach element $elements {
        set values [lmap corner [dict keys $variants] {format %.4f [resistance $element $kit $corner]}]
        lappend lines "*   [dict get $element path]: [dict get $element name]: [describe $element] ([dict get $element note]): [join $values {, }]"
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

# Geometry of an element and how it is counted, in words
proc qg::wiring::describe {element} {
    switch -- [dict get $element kind] {
        strap {
            set text [format "%s %.2f x %.2f um, %.3f sq" [join [dict get $element layer] +] [dict get $element length] \
                [dict get $element width] [dict get $element squares]]
        }
        stack {
            set text "[dict get $element layer] [dict get $element cuts] cuts"
        }
        distributed {
            set pieces [lmap segment [dict get $element segments] {
                lassign $segment y0 y1 width layers
                format "%s %.2f um wide from %.2f to %.2f um" [join $layers +] $width $y0 $y1
            }]
            return [format "%s, block %.2f to %.2f um, feed at %.2f um, integrated" [join $pieces "; "] \
                [dict get $element bottom] [dict get $element top] [dict get $element feed]]
        }
    }
    set share [dict get $element share]
    if {abs($share - 1.0) < 1e-9} {
        return "$text, counted whole"
    }
    return [format "%s, counted at %.3f" $text $share]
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

# Worse of the edge feeds' figures, with each feed's own vpeak, vclamp and pulse margin beside it.
# measured holds {left {NAME VALUE ...} right {...}}, and every value is returned as it was printed.
proc qg::wiring::worse_feed {measured} {
    variable feeds
    set picks {vpeak_v greatest 1 vclamp_v greatest 1 pulse_margin_v least 1 rise_k greatest 0}

    # check the feeds
    foreach feed [dict keys $measured] {
        if {$feed ni $feeds} {
            error "quellgen wiring: no edge feed '$feed', only [join $feeds { and }]"
        }
    }
    foreach feed $feeds {
        if {![dict exists $measured $feed]} {
            error "quellgen wiring: no figures for the $feed feed"
        }
    }

    # pick each figure's worse value
    set worse {}
    set each {}
    foreach {name pick apart} $picks {
        set kept ""
        foreach feed $feeds {
            if {![dict exists $measured $feed $name]} {
                error "quellgen wiring: the $feed feed gives no $name"
            }
            set value [dict get $measured $feed $name]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "quellgen wiring: the $feed feed's $name '$value' is not a number"
            }
            if {$kept eq "" || ($pick eq "greatest" ? $value > $kept : $value < $kept)} {
                set kept $value
            }
            if {$apart} {
                dict set each [regsub {_v$} $name "_${feed}_v"] $value
            }
        }
        dict set worse $name $kept
    }
    return [dict merge $worse $each]
}
