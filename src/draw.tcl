# Magic drawing of a floorplan
namespace eval qg::draw {}

# Magic's getcell orientation for each placement orientation
proc qg::draw::magic_orient {orient} {
    return [dict get {R0 0 MX v R90 270 R270 90} $orient]
}

proc qg::draw::box_um {rect} {
    lassign $rect x0 y0 x1 y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
}

# Magic bounding box of a read-only device cell, in um
proc qg::draw::cell_bbox {name} {
    load $name
    select top cell
    set values [box values]
    select clear
    return $values
}

# Place every device of a plan, each as its own cell or the plan's common one
proc qg::draw::place_devices {plan common} {
    set boxes {}
    foreach device [dict get $plan devices] {
        set deviceCell [expr {[dict exists $device cell] ? [dict get $device cell] : $common}]
        if {![dict exists $boxes $deviceCell]} {
            dict set boxes $deviceCell [cell_bbox $deviceCell]
        }
    }
    load [dict get $plan cell]
    foreach device [dict get $plan devices] {
        set deviceCell [expr {[dict exists $device cell] ? [dict get $device cell] : $common}]
        set bbox [dict get $boxes $deviceCell]
        set placement [dict get $device placement]
        lassign [qg::floorplan::turn_rect [dict get $placement orient] $bbox] x0 y0
        set x [expr {$x0 + [dict get $placement dx]}]
        set y [expr {$y0 + [dict get $placement dy]}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $deviceCell [magic_orient [dict get $placement orient]]
        identify [dict get $device name]
        select clear
    }
}

# Paint metal before contacts: a metal painted later would replace a contact on its plane
proc qg::draw::paint_shapes {shapes} {
    set order {metal1 metal2 metal3 metal4 metal5 metal6 metal7 ptapc via1 via2 via3 via4 via5 via6}
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape kind net rect
            if {$kind eq $layer} {
                box_um $rect
                paint $layer
            }
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "quellgen draw: no painting order for layer [lindex $shape 0]"
        }
    }
}

proc qg::draw::label_ports {shapes ports} {
    set index 0
    foreach port $ports {
        incr index
        set found 0
        foreach shape $shapes {
            lassign $shape layer net rect label
            if {$label ne $port} {
                continue
            }
            # labels of stacked rails must not share a point, or only the top one survives extraction
            lassign $rect x0 y0 x1 y1
            set step [expr {[lsearch {metal3 metal4 metal5 metal6 metal7} $layer] + 1}]
            set x [expr {$x0 + ($x1 - $x0) * $step / 6.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            box ${x}um ${y}um ${x}um ${y}um
            label $port FreeSans 1um 0 0 0 c $layer
            port make $index
            set found 1
        }
        if {!$found} {
            error "quellgen draw: port $port has no labelled shape"
        }
    }
}

# Abutment box: the LEF's size, written as prBoundary
# Magic takes the property's values in the display units, which the kit's startup sets to microns
proc qg::draw::set_boundary {width height} {
    property FIXED_BBOX [list 0 0 $width $height]
}

proc qg::draw::write_gds {cell path} {
    set temporary [file rootname $path].tmp.gds
    file mkdir [file dirname $path]
    gds write $temporary
    if {![file exists $temporary]} {
        error "quellgen draw: Magic wrote no $temporary"
    }
    file rename -force $temporary $path
}
