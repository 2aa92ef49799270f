# Floorplans of the strings and the link
namespace eval qg::floorplan {
    # rails that only pass through a cell, and the layers that a string takes out of them
    variable io_rails {iovdd iovss}
    variable string_freed {Metal3 Metal4}

    # Magic names of the freed layers and of the cuts that join each to the layer below
    variable copies {Metal3 {metal3 via2} Metal4 {metal4 via3}}

    # pairs of inner fingers in the tabs that join vdd's and vss's Metal3 to the layers above
    variable tab_pairs 3
}
namespace eval qg::device {
    variable geometry
}

# Map a point of the device's own frame into a placement orientation
proc qg::floorplan::turn {orient x y} {
    switch -- $orient {
        R0   { return [list $x $y] }
        MX   { return [list $x [expr {-$y}]] }
        R90  { return [list [expr {-$y}] $x] }
        R270 { return [list $y [expr {-$x}]] }
        default { error "quellgen floorplan: unknown orientation $orient" }
    }
}

proc qg::floorplan::turn_rect {orient rect} {
    lassign $rect x0 y0 x1 y1
    lassign [turn $orient $x0 $y0] ax ay
    lassign [turn $orient $x1 $y1] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Translation that puts the turned outline's lower left corner at (x, y)
proc qg::floorplan::place {geometry orient x y} {
    lassign [turn_rect $orient [dict get $geometry outline]] ox0 oy0
    return [dict create orient $orient dx [round [expr {$x - $ox0}]] dy [round [expr {$y - $oy0}]]]
}

proc qg::floorplan::map {placement rect} {
    lassign [turn_rect [dict get $placement orient] $rect] x0 y0 x1 y1
    set dx [dict get $placement dx]
    set dy [dict get $placement dy]
    return [lmap value [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]] {round $value}]
}

proc qg::floorplan::round {value} {
    return [expr {double(round($value * 10000.0)) / 10000.0}]
}

# Snap up to the deck's grid
proc qg::floorplan::snap_up {value} {
    set grid [qg::rule grid]
    return [round [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

proc qg::floorplan::snap_down {value} {
    set grid [qg::rule grid]
    return [round [expr {floor($value / $grid + 1e-6) * $grid}]]
}

# Length of a device's end that holds no terminal metal, where buses run
proc qg::floorplan::end_margin {geometry} {
    return [round [expr {[lindex [dict get $geometry emitter] 0] - [lindex [dict get $geometry outline] 0]}]]
}

proc qg::floorplan::device_size {geometry} {
    lassign [dict get $geometry outline] x0 y0 x1 y1
    return [list [round [expr {$x1 - $x0}]] [round [expr {$y1 - $y0}]]]
}

# Stages of a string from its netlist: the chain of nodes from vdd to vss, and the reverse diodes
proc qg::floorplan::stages {devices} {
    set stages {}
    set reverse {}
    set node vdd
    set remaining $devices
    while {$node ne "vss"} {
        set stage {}
        set next {}
        set others {}
        foreach device $remaining {
            if {[dict get $device base] eq $node && [dict get $device collector] ne "vdd"} {
                lappend stage $device
                lappend next [dict get $device collector]
            } else {
                lappend others $device
            }
        }
        set next [lsort -unique $next]
        if {![llength $stage] || [llength $next] != 1} {
            error "quellgen floorplan: the string breaks at node $node (cathodes: $next)"
        }
        lappend stages $stage
        set node [lindex $next 0]
        set remaining $others
    }
    foreach device $remaining {
        if {[dict get $device base] ne "vss" || [dict get $device collector] ne "vdd"} {
            error "quellgen floorplan: device [dict get $device name] is neither in the string nor a reverse diode"
        }
        lappend reverse $device
    }
    return [list $stages $reverse]
}

# Plan a folded string: the first half of the stages runs down the left half from vdd, the second
# half climbs the right half to vss, and a row of reverse diodes tops each half
proc qg::floorplan::string_plan {geometry devices frame {freed default}} {
    tied_emitters $devices
    lassign [stages $devices] stages reverse
    set count [llength $stages]
    if {$count % 2} {
        error "quellgen floorplan: the folded plan needs an even number of stages, not $count"
    }
    set perStage [llength [lindex $stages 0]]
    foreach stage $stages {
        if {[llength $stage] != $perStage} {
            error "quellgen floorplan: stages of unequal size ([llength $stage] and $perStage)"
        }
    }
    lassign [device_size $geometry] length thickness
    set endMargin [end_margin $geometry]
    set height [dict get $frame site height]
    set plateSpace [qg::rule Mn_f]

    # the halves end low enough that the reverse row's vss plate reaches vss's Metal3 with four rows of Via2
    set reverseGeometry [reverse_geometry $reverse]
    set vssTop [lindex [dict get $frame rails vss Metal3] end end]
    set viaBand [expr {2 * [qg::rule Vn_c] + 4 * [qg::rule Vn_a] + 3 * [qg::rule Vn_b1]}]
    set halfTop [snap_down [expr {$vssTop - [qg::rule Vn_c1] - $viaBand - [reverse_offsets]}]]

    # fewest columns a half whose rows leave the return plate its room below the halves
    variable string_freed
    if {$freed eq "default"} {
        set freed $string_freed
    }
    set halfStages [expr {$count / 2}]
    set floor [side_margin $frame $geometry $freed]
    set best {}
    for {set columns 1} {$columns <= 20} {incr columns} {
        set rows [expr {int(ceil(double($perStage) / $columns))}]
        set halfHeight [expr {$halfStages * $rows * $length}]
        if {[round [expr {$halfTop - $halfHeight}]] + $endMargin - $plateSpace > $floor} {
            set best [list $columns $rows $halfHeight]
            break
        }
    }
    if {![llength $best]} {
        error "quellgen floorplan: no column count fits $halfStages stages of $perStage devices under [round $halfTop] um"
    }
    lassign $best columns rows halfHeight
    set rowWidth [expr {[llength $reverse] * [lindex [device_size $reverseGeometry] 1]}]
    lassign [halves $geometry $frame $columns $freed $rowWidth] width margin leftX rightX

    set halfBottom [round [expr {$halfTop - $halfHeight}]]

    set plan [dict create kind string cell_width $width cell_height $height columns $columns rows $rows \
        margin $margin left_x $leftX right_x $rightX left [list $halfBottom $halfTop] \
        right [list $halfBottom $halfTop] freed $freed devices {} shapes {} notes {}]

    # devices of each half, rows counted from where the current enters
    set nodes [list vdd]
    foreach stage $stages {
        lappend nodes [dict get [lindex $stage 0] collector]
    }
    set blocks {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index < $halfStages} {
            set half left
            set x $leftX
            set blockTop [expr {$halfTop - $index * $rows * $length}]
            set blockBottom [expr {$blockTop - $rows * $length}]
            set entry top
        } else {
            set half right
            set x $rightX
            set position [expr {$index - $halfStages}]
            set blockBottom [expr {$halfBottom + $position * $rows * $length}]
            set blockTop [expr {$blockBottom + $rows * $length}]
            set entry bottom
        }
        lappend blocks [dict create stage [expr {$index + 1}] half $half x $x bottom [round $blockBottom] \
            top [round $blockTop] entry $entry anode [lindex $nodes $index] cathode [lindex $nodes [expr {$index + 1}]] \
            devices [lindex $stages $index]]
    }
    dict set plan blocks $blocks

    set shapes {}
    set placed {}
    foreach block $blocks {
        foreach device [place_block $geometry $block $columns $rows] {
            lappend placed [dict merge $device [dict create freed $freed widen 1]]
        }
    }

    # reverse diodes in one row over both halves
    lassign [reverse_row $reverseGeometry $reverse $frame $width $margin $halfTop] row rowShapes
    lappend placed {*}$row
    dict set plan devices $placed

    # draw each string device's share of straps, vias and ties
    foreach device $placed {
        if {![dict exists $device reverse]} {
            lappend shapes {*}[device_shapes $geometry $device $frame]
        }
    }
    lappend shapes {*}$rowShapes
    lappend shapes {*}[bus_shapes $geometry $plan $frame]
    lappend shapes {*}[rail_shapes $frame $width $freed]
    lappend shapes {*}[rail_joins $frame $width {vdd vss}]
    dict set plan shapes $shapes
    return $plan
}

# Geometry of the reverse diodes, which must be npn13G2V of one size, loaded from build/devices
proc qg::floorplan::reverse_geometry {reverse} {
    if {![llength $reverse]} {
        error "quellgen floorplan: the string has no reverse diode"
    }
    set cells [lsort -unique [lmap device $reverse {device_cell $device}]]
    if {[llength $cells] != 1} {
        error "quellgen floorplan: the reverse diodes are of [llength $cells] sizes ([join $cells {, }]), the row takes one"
    }
    set cell [lindex $cells 0]
    if {![string match npn13G2V_* $cell]} {
        error "quellgen floorplan: the reverse diodes are $cell, and the row draws npn13G2V, whose base-collector junction holds the forward peak"
    }
    if {![info exists ::qg::device::geometry($cell)]} {
        error "quellgen floorplan: no geometry of $cell is loaded, draw it from the kit's PCell first"
    }
    return $::qg::device::geometry($cell)
}

# Device cell of a netlist device: npn13G2_nxN, or npn13G2V_nxN_leL with the emitter length in um
proc qg::floorplan::device_cell {device} {
    set model [string tolower [dict get $device model]]
    set parameters [dict get $device parameters]
    if {![dict exists $parameters nx]} {
        error "quellgen floorplan: device [dict get $device name] gives no Nx"
    }
    set nx [dict get $parameters nx]
    switch -- $model {
        npn13g2 {
            return npn13G2_nx$nx
        }
        npn13g2v {
            if {[dict exists $parameters el]} {
                set length [dict get $parameters el]
            } elseif {[dict exists $parameters le]} {
                set length [expr {[dict get $parameters le] * 1e6}]
            } else {
                error "quellgen floorplan: device [dict get $device name] gives no emitter length"
            }
            if {![string is double -strict $length] || $length <= 0} {
                error "quellgen floorplan: device [dict get $device name] has an emitter length of '$length'"
            }
            set text [string map {. p} [format %g [round $length]]]
            return npn13G2V_nx${nx}_le$text
        }
        default {
            error "quellgen floorplan: no device cell for model [dict get $device model]"
        }
    }
}

# Height above the reverse row's bottom at which its vss plates' Via2 may start: the wide-metal space
# from the halves' Metal2 below and the plates' endcap
proc qg::floorplan::reverse_offsets {} {
    return [round [expr {[qg::rule Mn_f] + [qg::rule Vn_c1]}]]
}

# One row of npn13G2V turned on end across the top of the cell, neighbours mirrored so that they
# share a strap. Each device's base bar and emitter Metal2 form a vss plate that runs down into vss's
# Metal3 below 158 um, and its collector bar a vdd strap that runs up into vdd's Metal3 above 160 um.
proc qg::floorplan::reverse_row {geometry reverse frame width margin bottom} {
    lassign [device_size $geometry] length thickness
    lassign [dict get $geometry outline] ox0 oy0 ox1 oy1
    lassign [dict get $geometry ring] rx0 ry0 rx1 ry1
    lassign [dict get $geometry collector] cx0 cy0 cx1 cy1
    lassign [dict get $geometry base] bx0 by0 bx1 by1
    lassign [dict get $geometry emitter] ex0 ey0 ex1 ey1
    set ringWidth [dict get $geometry ring_width]
    set wideSpace1 [qg::rule M1_e]
    set m1Enclosure [qg::rule V1_c]
    set m1Endcap [qg::rule V1_c1]
    set mnEndcap [qg::rule Vn_c1]
    set count [llength $reverse]
    set room [expr {$width - 2 * $margin}]
    if {$count * $thickness > $room + 1e-6} {
        error "quellgen floorplan: $count reverse diodes of [dict get $geometry name] need [round [expr {$count * $thickness}]] um, the row holds [expr {int(floor($room / $thickness + 1e-6))}] in [round $room] um"
    }
    set top [round [expr {$bottom + $length}]]
    if {$top > [dict get $frame site height]} {
        error "quellgen floorplan: the reverse row reaches $top um, above the cell"
    }
    set vddWindows [windows $frame vdd]
    set vssWindows [windows $frame vss]
    set x [snap_down [expr {$margin + ($room - $count * $thickness) / 2.0}]]
    set row [dict create stage R half row x $x bottom $bottom top $top entry top anode vss cathode vdd \
        devices $reverse]

    set placed {}
    set shapes {}
    set slot 0
    set baseMetal [snap_up [expr {$ry0 + $ringWidth + $wideSpace1}]]
    set collectorMetal [snap_down [expr {$ry1 - $ringWidth - $wideSpace1}]]
    foreach device $reverse {
        set orient [expr {$slot % 2 ? "R90" : "R270"}]
        set placement [place $geometry $orient [expr {$x + $slot * $thickness}] $bottom]
        lappend placed [dict create name [dict get $device name] cell [dict get $geometry name] placement $placement \
            anode vss cathode vdd outer_left [expr {$slot == 0}] outer_right [expr {$slot == $count - 1}] \
            top_end block bottom_end block block $row reverse $slot]

        # base bar widened toward the ring, Via1 over it
        lappend shapes [shape metal1 vss [map $placement [list $bx0 $baseMetal $bx1 $by1]]]
        lappend shapes [shape via1 vss [map $placement [via_region [list [expr {$bx0 + $m1Endcap}] \
            [expr {$baseMetal + $m1Enclosure}] [expr {$bx1 - $m1Endcap}] [expr {$by1 - $m1Enclosure}]]]]]

        # collector bar widened toward the ring, Via1 over it
        lappend shapes [shape metal1 vdd [map $placement [list $cx0 $cy0 $cx1 $collectorMetal]]]
        lappend shapes [shape via1 vdd [map $placement [via_region [list [expr {$cx0 + $m1Endcap}] \
            [expr {$cy0 + $m1Enclosure}] [expr {$cx1 - $m1Endcap}] [expr {$collectorMetal - $m1Enclosure}]]]]]

        # vss plate from the device's side over the base bar and the emitter's own Metal2, which ties
        # the emitter to the base, the whole length of the device and down to the vss rail
        # Each device's Via2 stand apart from its neighbour's across the shared strap, because Magic
        # squares abutting regions separately and would put two cuts too close at the seam.
        set vss [map $placement [list $ox0 $oy0 $ox1 $ey1]]
        set vdd [map $placement [list $ox0 [expr {$ey1 + [qg::rule Mn_f]}] $ox1 $oy1]]
        set inset [expr {[qg::rule Vn_b1] / 2.0 + $mnEndcap}]
        foreach {net rect windows} [list vss $vss $vssWindows vdd $vdd $vddWindows] {
            lassign $rect x0 y0 x1 y1
            set rect [list $x0 [expr {$bottom + [qg::rule Mn_f]}] $x1 $top]
            lappend shapes [shape metal2 $net $rect]
            foreach window $windows {
                set cuts [list [expr {$x0 + $inset}] [expr {max([lindex $rect 1] + $mnEndcap, [lindex $window 0])}] \
                    [expr {$x1 - $inset}] [expr {min($top - $mnEndcap, [lindex $window 1])}]]
                if {[lindex $cuts 3] - [lindex $cuts 1] >= [qg::rule Vn_a]} {
                    lappend shapes [shape via2 $net [via_region $cuts]]
                }
            }
        }
        lappend shapes {*}[ring_ties $geometry $placement]
        incr slot
    }
    return [list $placed $shapes]
}

# Width and left edges of two halves of columns a wide-metal space apart, centred in whole sites
proc qg::floorplan::halves {geometry frame columns {freed {}} {inner 0.0}} {
    lassign [device_size $geometry] length thickness
    set pitch [dict get $frame pitch]
    set siteWidth [dict get $frame site width]
    set plateSpace [qg::rule Mn_f]

    # side margin: the neighbour's overhang and the ring's tap spacing to a foreign well; inner is the
    # least width between the margins that another row of the cell needs
    set margin [side_margin $frame $geometry $freed]
    set halvesWidth [expr {2 * $columns * $thickness + $plateSpace}]
    set rawWidth [expr {2 * $margin + $halvesWidth}]
    set width [expr {ceil(($rawWidth + max(0.0, $inner - $halvesWidth)) / $siteWidth - 1e-6) * $siteWidth}]
    if {$width > $pitch} {
        error "quellgen floorplan: the plan is $width um wide, more than the pad pitch $pitch um"
    }
    set spare [expr {($width - $rawWidth) / 2.0}]
    set leftX [round [expr {$margin + $spare}]]
    set rightX [round [expr {$leftX + $columns * $thickness + $plateSpace}]]
    return [list $width $margin $leftX $rightX]
}

# Devices of one block in rows from its top, neighbouring columns mirrored so that they share a strap
proc qg::floorplan::place_block {geometry block columns rows} {
    lassign [device_size $geometry] length thickness
    set placed {}
    set slot 0
    foreach device [dict get $block devices] {
        set column [expr {$slot % $columns}]
        set row [expr {$slot / $columns}]
        set orient [expr {$column % 2 ? "R90" : "R270"}]
        set x [expr {[dict get $block x] + $column * $thickness}]
        set y [expr {[dict get $block top] - ($row + 1) * $length}]
        set placement [place $geometry $orient $x $y]
        set first [expr {$row == 0}]
        set last [expr {$row == ($rows - 1) || $slot + $columns >= [llength [dict get $block devices]]}]
        lappend placed [dict create name [dict get $device name] placement $placement \
            anode [dict get $block anode] cathode [dict get $block cathode] \
            outer_left [expr {$column == 0}] \
            outer_right [expr {$column == $columns - 1 || $slot == [llength [dict get $block devices]] - 1}] \
            top_end [expr {$first ? "block" : "inner"}] bottom_end [expr {$last ? "block" : "inner"}] \
            block $block]
        incr slot
    }
    return $placed
}

# Plan a link between the grounds: the diodes from vss into iovss fill the left half and those from
# iovss into vss the right half, both straddling the gap between the two rails' Metal3 windows
proc qg::floorplan::link_plan {geometry devices frame} {
    tied_emitters $devices
    set forward {}
    set backward {}
    foreach device $devices {
        set nets [list [dict get $device base] [dict get $device collector]]
        switch -- $nets {
            {vss iovss} { lappend forward $device }
            {iovss vss} { lappend backward $device }
            default {
                error "quellgen floorplan: device [dict get $device name] joins $nets, not vss and iovss"
            }
        }
    }
    if {![llength $forward] || ![llength $backward]} {
        error "quellgen floorplan: the link needs diodes in both directions ([llength $forward] from vss, [llength $backward] from iovss)"
    }
    lassign [device_size $geometry] length thickness
    set height [dict get $frame site height]

    # as many columns as the pad pitch takes, so that the rows stay near the rails
    set count [expr {max([llength $forward], [llength $backward])}]
    set columns 1
    while {$columns < $count && ![catch {halves $geometry $frame [expr {$columns + 1}]}]} {
        incr columns
    }
    lassign [halves $geometry $frame $columns] width margin leftX rightX
    set rows [expr {int(ceil(double($count) / $columns))}]
    set blockHeight [expr {$rows * $length}]

    # centre the rows on the gap between the nearest Metal3 windows of the two grounds
    set best {}
    foreach low [windows $frame vss] {
        foreach high [windows $frame iovss] {
            foreach {below above} [list $low $high $high $low] {
                set gap [expr {[lindex $above 0] - [lindex $below 1]}]
                if {$gap >= 0 && (![llength $best] || $gap < [lindex $best 0])} {
                    set best [list $gap [expr {([lindex $above 0] + [lindex $below 1]) / 2.0}]]
                }
            }
        }
    }
    if {![llength $best]} {
        error "quellgen floorplan: vss and iovss have no Metal3 windows that a via stack can reach"
    }
    set centre [lindex $best 1]
    set top [snap_down [expr {min($centre + $blockHeight / 2.0, $height)}]]
    set bottom [round [expr {$top - $blockHeight}]]
    if {$bottom < 0} {
        error "quellgen floorplan: $rows rows of the link do not fit in $height um"
    }

    # a smaller half ends higher, on its own last row
    set spans {}
    foreach members [list $forward $backward] {
        set own [expr {int(ceil(double([llength $members]) / $columns))}]
        lappend spans [list [round [expr {$top - $own * $length}]] $top] $own
    }
    lassign $spans leftSpan leftRows rightSpan rightRows

    set plan [dict create kind link cell_width $width cell_height $height columns $columns rows $rows \
        margin $margin left_x $leftX right_x $rightX left $leftSpan right $rightSpan \
        devices {} shapes {} notes {}]
    set blocks [list \
        [dict create stage F half left x $leftX bottom [lindex $leftSpan 0] top $top entry top anode vss cathode iovss \
            devices $forward] \
        [dict create stage R half right x $rightX bottom [lindex $rightSpan 0] top $top entry top anode iovss cathode vss \
            devices $backward]]
    dict set plan blocks $blocks

    set placed {}
    foreach block $blocks own [list $leftRows $rightRows] {
        lappend placed {*}[place_block $geometry $block $columns $own]
    }
    dict set plan devices $placed

    set shapes {}
    foreach device $placed {
        lappend shapes {*}[device_shapes $geometry $device $frame]
    }
    lappend shapes {*}[join_halves $geometry $plan]
    lappend shapes {*}[tie_vias $geometry $plan $frame]
    lappend shapes {*}[rail_shapes $frame $width]
    lappend shapes {*}[rail_joins $frame $width {vdd vss iovss}]
    dict set plan shapes $shapes
    return $plan
}

# The plan that the netlist's devices call for: a link when they join the two grounds
proc qg::floorplan::plan {geometry devices frame {freed default}} {
    foreach device $devices {
        if {"iovss" in [list [dict get $device base] [dict get $device collector]]} {
            return [link_plan $geometry $devices $frame]
        }
    }
    return [string_plan $geometry $devices $frame $freed]
}

# The string's and the link's straps cover each PCell's own emitter metal, which ties the emitter to
# the anode, so a device with an emitter of its own cannot be drawn by them
proc qg::floorplan::tied_emitters {devices} {
    foreach device $devices {
        if {[dict get $device emitter] ne [dict get $device base]} {
            error "quellgen floorplan: device [dict get $device name] has its emitter on [dict get $device emitter], but the floorplan draws every emitter on its base's strap"
        }
    }
}

# Substrate ties of the two halves meet across the gap, where both halves hold devices
proc qg::floorplan::join_halves {geometry plan} {
    lassign [device_size $geometry] length thickness
    set halfWidth [expr {[dict get $plan columns] * $thickness}]
    lassign [dict get $plan left] leftBottom leftTop
    lassign [dict get $plan right] rightBottom rightTop
    set bottom [expr {max($leftBottom, $rightBottom)}]
    set top [expr {min($leftTop, $rightTop)}]
    return [list [shape metal1 vss [list [expr {[dict get $plan left_x] + $halfWidth}] $bottom [dict get $plan right_x] $top]]]
}

# Margin from a side edge: the neighbour's deepest overhang or strip band plus the spacing it needs
proc qg::floorplan::side_margin {frame geometry {freed {}}} {
    lassign [dict get $geometry outline] ox0 oy0 ox1 oy1
    lassign [dict get $geometry ring] rx0 ry0 rx1 ry1
    set inset [expr {min($rx0 - $ox0, $ry0 - $oy0)}]
    set margin 0.0

    # a freed layer keeps the wide-metal space from the neighbours' rails, which end at the side
    set bands [list Metal1 [qg::rule M1_b] Metal2 [qg::rule Mn_f] NWell [qg::rule NW_f] \
        Activ [qg::rule Act_b] pSD [qg::rule pSD_b]]
    foreach layer $freed {
        lappend bands $layer [qg::rule Mn_f]
    }
    foreach {layer spacing} $bands {
        foreach band [qg::ring::keepout $frame $layer $spacing] {
            set depth [lindex $band 2]
            # the ring's Activ sits inside the outline, metal reaches the outline
            if {$layer in {NWell Activ}} {
                set depth [expr {$depth - $inset}]
            }
            set margin [expr {max($margin, $depth)}]
        }
    }
    return [snap_up $margin]
}

proc qg::floorplan::shape {layer net rect {label ""}} {
    return [list $layer $net [lmap value $rect {round $value}] $label]
}

proc qg::floorplan::grow {rect by} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc qg::floorplan::clip_y {rect y0 y1} {
    lassign $rect rx0 ry0 rx1 ry1
    set low [expr {max($ry0, $y0)}]
    set high [expr {min($ry1, $y1)}]
    if {$high <= $low} {
        return {}
    }
    return [list $rx0 $low $rx1 $high]
}

# A via region as Magic wants it: the cut area grown by the border its square generator keeps
proc qg::floorplan::via_region {rect} {
    return [grow $rect [qg::rule Vn_c]]
}

# Metal3 windows of a net where a Metal2 to Metal3 stack lands on that net alone
proc qg::floorplan::windows {frame net} {
    set endcap [qg::rule Vn_c1]
    set result {}
    foreach range [dict get $frame rails $net Metal3] {
        lassign $range y0 y1
        if {[qg::ring::stack_ok $frame $net $y0 $y1 Metal2 Metal3]} {
            lappend result [list [expr {$y0 + $endcap}] [expr {$y1 - $endcap}]]
        }
    }
    return $result
}

proc qg::floorplan::device_shapes {geometry device frame} {
    set placement [dict get $device placement]
    lassign [dict get $geometry outline] ox0 oy0 ox1 oy1
    lassign [dict get $geometry ring] rx0 ry0 rx1 ry1
    lassign [dict get $geometry emitter] ex0 ey0 ex1 ey1
    lassign [dict get $geometry collector] cx0 cy0 cx1 cy1
    lassign [dict get $geometry base] bx0 by0 bx1 by1
    set ringWidth [dict get $geometry ring_width]
    set anode [dict get $device anode]
    set cathode [dict get $device cathode]
    set wideSpace [qg::rule Mn_e]
    set cut [qg::rule V1_a]
    set m1Enclosure [qg::rule V1_c]
    set m1Endcap [qg::rule V1_c1]
    set mnEndcap [qg::rule Vn_c1]
    set viaSpace [qg::rule Vn_b]
    set border [qg::rule Vn_c]
    set shapes {}

    # straps: anode below the emitter's top edge, cathode above it, lengthened where they join
    set anodeCell [map $placement [list $ex0 $oy0 $ex1 $ey1]]
    set cathodeCell [map $placement [list $ex0 [expr {$ey1 + $wideSpace}] $ex1 $oy1]]
    lassign [map $placement [list $ox0 $oy0 $ox1 $oy1]] dx0 dy0 dx1 dy1
    set entry [dict get $device block entry]
    foreach end {top bottom} {
        set kind [dict get $device ${end}_end]
        set edge [expr {$end eq "top" ? $dy1 : $dy0}]
        set joinAnode [expr {$kind eq "inner" || $end eq $entry}]
        set joinCathode [expr {$kind eq "inner" || $end ne $entry}]
        if {$joinAnode} {
            set anodeCell [stretch $anodeCell $end $edge]
        }
        if {$joinCathode} {
            set cathodeCell [stretch $cathodeCell $end $edge]
        }
    }
    lappend shapes [shape metal2 $anode $anodeCell] [shape metal2 $cathode $cathodeCell]

    # copies on the freed layers, stitched along the device's length
    set freed [expr {[dict exists $device freed] ? [dict get $device freed] : {}}]
    if {[llength $freed]} {
        set anodeCore [map $placement [list $ex0 $oy0 $ex1 $ey1]]
        set cathodeCore [map $placement [list $ex0 [expr {$ey1 + $wideSpace}] $ex1 $oy1]]
        lappend shapes {*}[copy_up $frame $anode $anodeCell $anodeCore $freed]
        lappend shapes {*}[copy_up $frame $cathode $cathodeCell $cathodeCore $freed]
    }

    # collector strip to its strap: rows of cuts above the contacts, over the strip widened toward the
    # ring outside the PCell where the device is widened, else one row inside the strip
    set widen [expr {[dict exists $device widen] && [dict get $device widen]}]
    set wideSpace1 [qg::rule M1_e]
    set collectorMetal [expr {$widen ? [snap_down [expr {$ry1 - $ringWidth - $wideSpace1}]] : $cy1}]
    set top [expr {$collectorMetal - $m1Enclosure}]
    set contactTop [tcl::mathfunc::max {*}[lmap box [dict get $geometry collector_cuts] {lindex $box 3}]]
    if {$top - $cut - $border < $contactTop} {
        error "quellgen floorplan: no room for Via1 above the collector contacts of [dict get $geometry name]"
    }
    if {$widen} {
        lappend shapes [shape metal1 $cathode [map $placement [list $cx0 $cy0 $cx1 $collectorMetal]]]
        set collectorVias [list [expr {$cx0 + $m1Endcap}] [expr {$contactTop + $border}] [expr {$cx1 - $m1Endcap}] $top]
    } else {
        set collectorVias [list [expr {$cx0 + $m1Endcap}] [expr {$top - $cut}] [expr {$cx1 - $m1Endcap}] $top]
    }
    lappend shapes [shape via1 $cathode [map $placement [via_region $collectorVias]]]

    # base strip to the anode strap: one cut in each gap between base contacts
    set middle [expr {($by0 + $by1) / 2.0}]
    set previous {}
    set gaps 0
    foreach box [dict get $geometry base_cuts] {
        if {[llength $previous]} {
            set gap [expr {[lindex $box 0] - [lindex $previous 2]}]
            if {$gap >= $cut + 4 * $border} {
                set centre [expr {([lindex $box 0] + [lindex $previous 2]) / 2.0}]
                set rect [list [expr {$centre - $cut / 2}] [expr {$middle - $cut / 2}] [expr {$centre + $cut / 2}] [expr {$middle + $cut / 2}]]
                lappend shapes [shape via1 $anode [map $placement [via_region $rect]]]
                incr gaps
            }
        }
        set previous $box
    }
    if {!$gaps} {
        error "quellgen floorplan: no gap between the base contacts of [dict get $geometry name] takes a Via1"
    }
    set baseViaBottom [expr {$middle - $cut / 2 - $border}]

    # base strip widened toward the ring, with rows of Via1 clear of the cuts in its gaps
    set baseMetal [snap_up [expr {$ry0 + $ringWidth + $wideSpace1}]]
    set baseTop [expr {$baseViaBottom - [qg::rule V1_b] - $border}]
    if {$widen && $baseTop - $cut - $border >= $baseMetal + $m1Enclosure} {
        lappend shapes [shape metal1 $anode [map $placement [list $bx0 $baseMetal $bx1 $by1]]]
        set baseVias [list [expr {$bx0 + $m1Endcap}] [expr {$baseMetal + $m1Enclosure}] [expr {$bx1 - $m1Endcap}] $baseTop]
        lappend shapes [shape via1 $anode [map $placement [via_region $baseVias]]]
    }
    set collectorViaTop [expr {$top + $border}]

    lappend shapes {*}[ring_ties $geometry $placement]

    # Via2 to the rail where the strap's net has a Metal3 window, unless the copies reach it
    if {[llength $freed]} {
        return $shapes
    }
    set anodeVia [list [expr {$ex0 + $mnEndcap}] $oy0 [expr {$ex1 - $mnEndcap}] [expr {$baseViaBottom - $viaSpace}]]
    set cathodeVia [list [expr {$ex0 + $mnEndcap}] [expr {$collectorViaTop + $viaSpace}] [expr {$ex1 - $mnEndcap}] $oy1]
    if {[outer_side $device $placement anode]} {
        set anodeVia [lreplace $anodeVia 1 1 [expr {$oy0 + $mnEndcap}]]
    }
    if {[outer_side $device $placement cathode]} {
        set cathodeVia [lreplace $cathodeVia 3 3 [expr {$oy1 - $mnEndcap}]]
    }
    foreach {net rect} [list $anode $anodeVia $cathode $cathodeVia] {
        if {![dict exists $frame rails $net]} {
            continue
        }
        foreach window [windows $frame $net] {
            set clipped [clip_y [map $placement $rect] {*}$window]
            if {[llength $clipped]} {
                lappend shapes [shape via2 $net $clipped]
            }
        }
    }
    return $shapes
}

# Substrate ring: Metal1 out to the outline so that neighbours meet, contacts along each side
proc qg::floorplan::ring_ties {geometry placement} {
    lassign [dict get $geometry outline] ox0 oy0 ox1 oy1
    lassign [dict get $geometry ring] rx0 ry0 rx1 ry1
    set ringWidth [dict get $geometry ring_width]
    set shapes {}
    set inner [list [expr {$rx0 + $ringWidth}] [expr {$ry0 + $ringWidth}] [expr {$rx1 - $ringWidth}] [expr {$ry1 - $ringWidth}]]
    lassign $inner ix0 iy0 ix1 iy1
    foreach rect [list [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] [list $ox0 $oy0 $ix0 $oy1] [list $ix1 $oy0 $ox1 $oy1]] {
        lappend shapes [shape metal1 vss [map $placement $rect]]
    }
    set half [expr {[qg::rule Cnt_a] / 2.0}]
    set centres [list [expr {$ry0 + $ringWidth / 2}] [expr {$ry1 - $ringWidth / 2}]]
    foreach centre $centres {
        lappend shapes [shape ptapc vss [map $placement [list $ix0 [expr {$centre - $half}] $ix1 [expr {$centre + $half}]]]]
    }
    foreach centre [list [expr {$rx0 + $ringWidth / 2}] [expr {$rx1 - $ringWidth / 2}]] {
        lappend shapes [shape ptapc vss [map $placement [list [expr {$centre - $half}] $iy0 [expr {$centre + $half}] $iy1]]]
    }
    return $shapes
}

# Lengthen a strap along y to the device's outline end
proc qg::floorplan::stretch {rect end edge} {
    lassign $rect x0 y0 x1 y1
    if {$end eq "top"} {
        return [list $x0 $y0 $x1 [expr {max($y1, $edge)}]]
    }
    return [list $x0 [expr {min($y0, $edge)}] $x1 $y1]
}

# Whether a strap side of the device has no neighbour, so its Via2 keeps Metal2's endcap
proc qg::floorplan::outer_side {device placement side} {
    set orient [dict get $placement orient]
    # R270 has the collector on the right, R90 on the left
    set right [expr {($side eq "cathode") == ($orient eq "R270")}]
    if {$right} {
        return [dict get $device outer_right]
    }
    return [dict get $device outer_left]
}

proc qg::floorplan::bus_shapes {geometry plan frame} {
    set freed [expr {[dict exists $plan freed] ? [dict get $plan freed] : {}}]
    lassign [device_size $geometry] length thickness
    lassign [dict get $geometry outline] ox0 oy0 ox1 oy1
    lassign [dict get $geometry emitter] ex0 ey0 ex1 ey1
    set endMargin [end_margin $geometry]
    set wideSpace [qg::rule Mn_e]
    set plateSpace [qg::rule Mn_f]
    set columns [dict get $plan columns]
    set halfWidth [expr {$columns * $thickness}]
    set shapes {}

    # buses between the stage blocks of a half
    set blocks [dict get $plan blocks]
    foreach upper $blocks {
        foreach lower $blocks {
            if {[dict get $upper half] ne [dict get $lower half]} {
                continue
            }
            if {abs([dict get $upper bottom] - [dict get $lower top]) > 1e-6} {
                continue
            }
            set shared [expr {[dict get $upper entry] eq "top" ? [dict get $upper cathode] : [dict get $upper anode]}]
            set y [dict get $upper bottom]
            set x [dict get $upper x]
            set bus [list $x [expr {$y - $endMargin + $wideSpace}] [expr {$x + $halfWidth}] [expr {$y + $endMargin - $wideSpace}]]
            lappend shapes [shape metal2 $shared $bus]
            lappend shapes {*}[copy_up $frame $shared $bus $bus $freed]
        }
    }

    # return plate under both halves, joining the left half's exit to the right half's entry
    set leftX [dict get $plan left_x]
    set rightX [dict get $plan right_x]
    lassign [dict get $plan left] halfBottom halfTop
    set turn [dict get [lindex $blocks [expr {[llength $blocks] / 2}]] anode]
    set floor [dict get $plan margin]
    set plateTop [expr {$halfBottom + $endMargin - $plateSpace}]
    set plate [list $leftX $floor [expr {$rightX + $halfWidth}] $plateTop]
    lappend shapes [shape metal2 $turn $plate]
    lappend shapes {*}[copy_up $frame $turn $plate $plate $freed]

    lappend shapes {*}[join_halves $geometry $plan]

    # ties of the substrate to vss under the last stage's cathode straps
    lappend shapes {*}[tie_vias $geometry $plan $frame]
    return $shapes
}

proc qg::floorplan::device_shapes_of {geometry devices frame} {
    set shapes {}
    foreach device $devices {
        lappend shapes {*}[device_shapes $geometry $device $frame]
    }
    return $shapes
}

# Via1 columns in the gaps between the rings of neighbouring columns whose cathode strap is vss
proc qg::floorplan::tie_vias {geometry plan frame} {
    lassign [device_size $geometry] length thickness
    set endMargin [end_margin $geometry]
    set cut [qg::rule V1_a]
    set columns [dict get $plan columns]
    set lowest [tcl::mathfunc::min {*}[lmap window [windows $frame vss] {lindex $window 0}]]
    set shapes {}
    foreach block [dict get $plan blocks] {
        if {[dict get $block cathode] ne "vss"} {
            continue
        }
        set y1 [expr {min([dict get $block top] - $endMargin, $lowest - [qg::rule Vn_b])}]

        # a part-filled last row, the lowest, has no neighbour to the right of its last device
        set partial [expr {[llength [dict get $block devices]] % $columns}]

        # cathode boundaries are the odd ones; the last is the half's outer edge
        for {set boundary 1} {$boundary < $columns} {incr boundary 2} {
            set bottom [dict get $block bottom]
            if {$partial && $boundary >= $partial} {
                set bottom [expr {$bottom + $length}]
            }
            set y0 [expr {$bottom + $endMargin}]
            if {$y1 <= $y0} {
                continue
            }
            set x [expr {[dict get $block x] + $boundary * $thickness}]
            lappend shapes [shape via1 vss [via_region [list [expr {$x - $cut / 2}] $y0 [expr {$x + $cut / 2}] $y1]]]
        }
    }
    return $shapes
}

# Pieces of a rect on one rail layer that keep the wide-metal space from every other net's rail drawn
# there; a piece may run into its own net's rail and join it
proc qg::floorplan::clear_of_rails {frame net layer rect freed} {
    variable io_rails
    set space [qg::rule Mn_f]
    set bands {}
    dict for {rail layers} [dict get $frame rails] {
        if {$rail eq $net || ![dict exists $layers $layer] || ($rail in $io_rails && $layer in $freed)} {
            continue
        }
        foreach range [dict get $layers $layer] {
            lassign $range y0 y1
            lappend bands [list [expr {$y0 - $space}] [expr {$y1 + $space}]]
        }
    }
    lassign $rect x0 y0 x1 y1
    set pieces [list [list $y0 $y1]]
    foreach band [lsort -real -index 0 $bands] {
        lassign $band low high
        set next {}
        foreach piece $pieces {
            lassign $piece a b
            if {$high <= $a || $low >= $b} {
                lappend next $piece
                continue
            }
            if {$low > $a} {
                lappend next [list $a $low]
            }
            if {$high < $b} {
                lappend next [list $high $b]
            }
        }
        set pieces $next
    }
    return [lmap piece $pieces {list $x0 [lindex $piece 0] $x1 [lindex $piece 1]}]
}

# Overlap of two rects, or nothing where they do not overlap or either is nothing
proc qg::floorplan::overlap_rect {first second} {
    if {![llength $first] || ![llength $second]} {
        return {}
    }
    lassign $first ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    set result [list [expr {max($ax0, $bx0)}] [expr {max($ay0, $by0)}] [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}]]
    lassign $result x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        return {}
    }
    return $result
}

# Copy of Metal2 wiring onto the freed layers, stitched to the layer below over the stitch rect. A
# piece too short to carry current is left out. Each stitch region stands alone, inset from the
# stitch rect's edges, because Magic squares the cuts of merged regions of unequal width tile by
# tile and can put two cuts too close at the seam.
proc qg::floorplan::copy_up {frame net rect stitch freed} {
    variable copies
    set shapes {}
    set inset [expr {[qg::rule Vn_b1] / 2.0 + [qg::rule Vn_c1]}]
    set shortest [expr {4 * [qg::rule Mn_a]}]
    set below [list $rect]
    foreach layer $freed {
        lassign [dict get $copies $layer] metal via
        set pieces {}
        foreach piece [clear_of_rails $frame $net $layer $rect $freed] {
            if {[lindex $piece 3] - [lindex $piece 1] < $shortest} {
                continue
            }
            lappend pieces $piece
            lappend shapes [shape $metal $net $piece]
            foreach under $below {
                set both [overlap_rect [overlap_rect $piece $under] $stitch]
                if {![llength $both]} {
                    continue
                }
                lassign $both x0 y0 x1 y1
                set cuts [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]]
                if {[lindex $cuts 2] - [lindex $cuts 0] >= [qg::rule Vn_a] && [lindex $cuts 3] - [lindex $cuts 1] >= [qg::rule Vn_a]} {
                    lappend shapes [shape $via $net [via_region $cuts]]
                }
            }
        }
        set below $pieces
    }
    return $shapes
}

# Ring rails across the whole width, each piece labelled with its net. The I/O rails leave out the
# freed layers, which the cell's own wiring takes inside its frame.
proc qg::floorplan::rail_shapes {frame width {freed {}}} {
    variable io_rails
    set layers {Metal3 metal3 Metal4 metal4 Metal5 metal5 TopMetal1 metal6 TopMetal2 metal7}
    set shapes {}
    foreach net {vdd vss iovdd iovss} {
        dict for {layer ranges} [dict get $frame rails $net] {
            if {![dict exists $layers $layer]} {
                error "quellgen floorplan: rail $net is on $layer, which the generator cannot draw"
            }
            if {$net in $io_rails && $layer in $freed} {
                continue
            }
            foreach range $ranges {
                lassign $range y0 y1
                lappend shapes [shape [dict get $layers $layer] $net [list 0 $y0 $width $y1] $net]
            }
        }
    }
    return $shapes
}

# Cut rules of each via from Metal3 up: the metals it joins, and the Magic border its squares keep
proc qg::floorplan::via_rules {via} {
    switch -- $via {
        via3 - via4 {
            return [dict create size [qg::rule Vn_a] space [qg::rule Vn_b1] enclosure [qg::rule Vn_c1] border [qg::rule Vn_c]]
        }
        via5 {
            return [dict create size [qg::rule TV1_a] space [qg::rule TV1_b] \
                enclosure [expr {max([qg::rule TV1_c], [qg::rule TV1_d])}] border [qg::rule TV1_c]]
        }
        via6 {
            return [dict create size [qg::rule TV2_a] space [qg::rule TV2_b] \
                enclosure [expr {max([qg::rule TV2_c], [qg::rule TV2_d])}] border [qg::rule TV2_c]]
        }
        default {
            error "quellgen floorplan: no cut rules for $via"
        }
    }
}

# Via region over a cut area inset from its metal by the enclosure, or nothing where no cut fits.
# Each array stays a cut space plus the enclosure from the cell's sides, so that it keeps its
# spacing to a neighbour's cuts at the seam and its enclosure on the cell alone.
proc qg::floorplan::cut_region {via x0 y0 x1 y1 width} {
    set rules [via_rules $via]
    set enclosure [dict get $rules enclosure]
    set side [expr {$enclosure + [dict get $rules space]}]
    set cuts [list [snap_up [expr {max($x0 + $enclosure, $side)}]] [snap_up [expr {$y0 + $enclosure}]] \
        [snap_down [expr {min($x1 - $enclosure, $width - $side)}]] [snap_down [expr {$y1 - $enclosure}]]]
    lassign $cuts cx0 cy0 cx1 cy1
    if {$cx1 - $cx0 < [dict get $rules size] || $cy1 - $cy0 < [dict get $rules size]} {
        return {}
    }
    return [grow $cuts [dict get $rules border]]
}

# Joins of a rail's layers inside the cell, as the kit's power pads join them: a via array across
# the width wherever two neighbouring layers of the net overlap, and for vdd and vss, whose Metal3
# and Metal4 lie in each other's bands, Metal4 tabs over Metal3 stubs in the gap between the bands
proc qg::floorplan::rail_joins {frame width nets} {
    set stack {Metal3 via3 Metal4 via4 Metal5 via5 TopMetal1 via6 TopMetal2}
    set shapes {}

    # arrays where neighbouring layers of a net overlap
    foreach net $nets {
        set layers [dict get $frame rails $net]
        for {set index 0} {$index < [llength $stack] - 2} {incr index 2} {
            lassign [lrange $stack $index [expr {$index + 2}]] lower via upper
            if {![dict exists $layers $lower] || ![dict exists $layers $upper]} {
                continue
            }
            foreach below [dict get $layers $lower] {
                foreach above [dict get $layers $upper] {
                    set y0 [expr {max([lindex $below 0], [lindex $above 0])}]
                    set y1 [expr {min([lindex $below 1], [lindex $above 1])}]
                    if {$y1 <= $y0} {
                        continue
                    }
                    set region [cut_region $via 0 $y0 $width $y1 $width]
                    if {[llength $region]} {
                        lappend shapes [shape $via $net $region]
                    }
                }
            }
        }
    }
    if {"vdd" in $nets && "vss" in $nets} {
        lappend shapes {*}[crossed_tabs $frame $width]
    }
    return $shapes
}

# Metal4 tabs across the gap between the vdd and vss bands, in fingers that alternate between the
# nets, each over a Metal3 stub of its own net, with Via3 where tab and Metal3 overlap. The net
# whose Metal3 lies low gets the outer fingers, because it carries the string's last stage.
proc qg::floorplan::crossed_tabs {frame width} {
    set space [qg::rule Mn_f]
    foreach net {vdd vss} {
        foreach layer {Metal3 Metal4} {
            if {![dict exists $frame rails $net $layer] || [llength [dict get $frame rails $net $layer]] != 1} {
                error "quellgen floorplan: the $net rail needs one range on $layer for its tabs"
            }
            set range($net,$layer) [lindex [dict get $frame rails $net $layer] 0]
        }
    }
    foreach layer {Metal3 Metal4} {
        set order [lsort -real -index 1 [list [list vdd [lindex $range(vdd,$layer) 0]] [list vss [lindex $range(vss,$layer) 0]]]]
        set low($layer) [lindex $order 0 0]
        set high($layer) [lindex $order 1 0]
    }
    if {$low(Metal4) ne $high(Metal3)} {
        return {}
    }

    # gaps between the bands on each layer
    set gap4 [list [lindex $range($low(Metal4),Metal4) 1] [lindex $range($high(Metal4),Metal4) 0]]
    set gap3 [list [lindex $range($low(Metal3),Metal3) 1] [lindex $range($high(Metal3),Metal3) 0]]

    # tab of each net from its own Metal4 band to the other net's band less the space, over a Metal3
    # stub from the net's own Metal3 band as far as the other net's band less the space
    set outer $low(Metal3)
    set inner $high(Metal3)
    dict set reach $outer metal4 [list [expr {[lindex $gap4 0] + $space}] [lindex $gap4 1]]
    dict set reach $outer metal3 [list [expr {[lindex $gap4 0] + $space}] [expr {[lindex $gap3 1] - $space}]]
    dict set reach $inner metal4 [list [lindex $gap4 0] [expr {[lindex $gap4 1] - $space}]]
    dict set reach $inner metal3 [list [expr {[lindex $gap3 0] + $space}] [expr {[lindex $gap4 1] - $space}]]

    # fingers across the width, the outer net's at both ends, mirrored about the middle, which takes
    # what the grid leaves over
    variable tab_pairs
    set fingers [expr {2 * $tab_pairs + 1}]
    set room [expr {$width - 2 * $space - ($fingers - 1) * $space}]
    set fingerWidth [snap_down [expr {$room / $fingers}]]
    set middle [expr {$fingers / 2}]
    set shapes {}
    for {set index 0} {$index < $fingers} {incr index} {
        set net [expr {$index % 2 ? $inner : $outer}]
        set from [expr {min($index, $fingers - 1 - $index)}]
        set x0 [round [expr {$space + $from * ($fingerWidth + $space)}]]
        set x1 [round [expr {$x0 + $fingerWidth}]]
        if {$index == $middle} {
            set x1 [round [expr {$width - $x0}]]
        } elseif {$index > $middle} {
            lassign [list [round [expr {$width - $x1}]] [round [expr {$width - $x0}]]] x0 x1
        }
        lassign [dict get $reach $net metal4] t0 t1
        lassign [dict get $reach $net metal3] s0 s1
        lappend shapes [shape metal4 $net [list $x0 $t0 $x1 $t1]] [shape metal3 $net [list $x0 $s0 $x1 $s1]]

        # Via3 where the stub lies under the tab
        set region [cut_region via3 $x0 [expr {max($s0, $t0)}] $x1 [expr {min($s1, $t1)}] $width]
        if {![llength $region]} {
            error "quellgen floorplan: the $net tab at [round $x0] um holds no Via3"
        }
        lappend shapes [shape via3 $net $region]
    }
    return $shapes
}
