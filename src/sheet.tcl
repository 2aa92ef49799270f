# Sheet solve input and results
foreach sheet_file {files wiring} {
    source [file join [file dirname [file normalize [info script]]] $sheet_file.tcl]
}
namespace eval qg::sheet {
    variable here [file dirname [file normalize [info script]]]
    variable layers {
        metal1 {8 0} via1 {19 0} metal2 {10 0} via2 {29 0} metal3 {30 0} via3 {49 0} metal4 {50 0}
        via4 {66 0} metal5 {67 0} via5 {125 0} metal6 {126 0} via6 {133 0} metal7 {134 0}
    }
    variable order {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}
    variable rails {Metal3 metal3 Metal4 metal4 Metal5 metal5 TopMetal1 metal6 TopMetal2 metal7}

    # the two rails between which each kind of cell clamps
    variable nets {string {vdd vss} link {vss iovss}}

    # terminals of each model: the layer the device joins and the geometry rects of its anode and cathode.
    # The emitter rect of npn13G2V also covers its base and collector fingers, so its base bar stands for the anode.
    variable terminals {
        npn13G2 {layer metal1 anode emitter cathode collector}
        npn13G2V {layer metal1 anode base cathode collector}
    }

    # Stated resistance of every device, about the slope of either model at its share of the pulse
    # (6.3 ohm for an npn13G2 of Nx = 10 at 89 mA, 6.9 ohm for an npn13G2V of Nx = 8 at 0.44 A, dc at hbt_typ)
    variable resistance 7.0
}

# Geometry of a placed device: the device cell it names, or the one of its netlist entry's model and emitter count
proc qg::sheet::geometry {geometries device} {
    set name [dict get $device name]
    if {[dict exists $device cell]} {
        set cell [dict get $device cell]
        if {![dict exists $geometries $cell]} {
            error "quellgen sheet: no geometry $cell for device $name"
        }
        return [dict get $geometries $cell]
    }
    set entry {}
    foreach member [dict get $device block devices] {
        if {[dict get $member name] eq $name} {
            set entry $member
        }
    }
    if {![llength $entry]} {
        error "quellgen sheet: device $name is missing from its block's netlist"
    }
    set model [dict get $entry model]
    set nx [expr {[dict exists $entry parameters nx] ? [dict get $entry parameters nx] : "none"}]
    set found {}
    dict for {key geometry} $geometries {
        if {[string equal -nocase [dict get $geometry model] $model] && [dict get $geometry nx] eq $nx} {
            lappend found $geometry
        }
    }
    if {[llength $found] != 1} {
        error "quellgen sheet: [expr {[llength $found] ? [llength $found] : "no"}] geometries of $model with nx = $nx for device $name"
    }
    return [lindex $found 0]
}

# Rail nets of a plan's kind of cell
proc qg::sheet::nets {kind} {
    variable nets
    if {![dict exists $nets $kind]} {
        error "quellgen sheet: no rail nets are known for a plan of kind '$kind'"
    }
    return [dict get $nets $kind]
}

# Path of a placed device: the link's by its block's stage, the string's by its reverse key
proc qg::sheet::path {plan device} {
    if {[dict exists $plan kind] && [dict get $plan kind] eq "link"} {
        switch -- [dict get $device block stage] {
            F { return forward }
            R { return reverse }
            default {
                error "quellgen sheet: device [dict get $device name] is in stage [dict get $device block stage], not F or R of the link"
            }
        }
    }
    return [expr {[dict exists $device reverse] ? "reverse" : "forward"}]
}

# Each placed device as a resistor between its terminal rects in cell coordinates
proc qg::sheet::devices {plan geometries resistance} {
    variable terminals
    if {![string is double -strict $resistance] || $resistance <= 0} {
        error "quellgen sheet: the device resistance must be above zero, not '$resistance'"
    }
    set result {}
    foreach device [dict get $plan devices] {
        set geometry [geometry $geometries $device]
        set model [dict get $geometry model]
        if {![dict exists $terminals $model]} {
            error "quellgen sheet: no terminals are known for model $model ([dict get $device name])"
        }
        set rule [dict get $terminals $model]
        set placement [dict get $device placement]
        lappend result [dict create name [dict get $device name] \
            path [path $plan $device] \
            resistance [expr {double($resistance)}] layer [dict get $rule layer] \
            anode [list [qg::floorplan::map $placement [dict get $geometry [dict get $rule anode]]]] \
            cathode [list [qg::floorplan::map $placement [dict get $geometry [dict get $rule cathode]]]]]
    }
    return $result
}

proc qg::sheet::json_string {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

proc qg::sheet::json_number {value what} {
    if {![string is double -strict $value] || !(abs(double($value)) < 1e300)} {
        error "quellgen sheet: $what is not a number: '$value'"
    }
    return [format %.10g $value]
}

proc qg::sheet::json_rects {rects what} {
    set items {}
    foreach rect $rects {
        if {[llength $rect] != 4} {
            error "quellgen sheet: $what is not a rect: '$rect'"
        }
        lappend items "\[[join [lmap value $rect {json_number $value $what}] {, }]\]"
    }
    return "\[[join $items {, }]\]"
}

# JSON input of src/sheet.py: the cell's layers, the kit's resistances, the two nets' rails of the frame and
# the devices
proc qg::sheet::write_input {path cell gds width height frame kit devices {nets {vdd vss}}} {
    variable layers
    variable order
    variable rails
    if {[llength $nets] != 2 || [lindex $nets 0] eq [lindex $nets 1]} {
        error "quellgen sheet: the solve takes two different rail nets, not '$nets'"
    }

    # resistances of every layer at every res corner
    set corners {}
    dict for {corner values} $kit {
        set entries {}
        foreach layer $order {
            if {![dict exists $values $layer value]} {
                error "quellgen sheet: the kit gives no $layer resistance at the $corner corner"
            }
            lappend entries "[json_string $layer]: [json_number [dict get $values $layer value] "$corner $layer"]"
        }
        lappend corners "    [json_string $corner]: {[join $entries {, }]}"
    }
    if {![llength $corners]} {
        error "quellgen sheet: the kit holds no res corner"
    }

    # rail ranges of both nets on Metal3 to TopMetal2
    set railEntries {}
    foreach net $nets {
        if {![dict exists $frame rails $net]} {
            error "quellgen sheet: the frame has no $net rail"
        }
        set entries {}
        dict for {frameLayer name} $rails {
            if {[dict exists $frame rails $net $frameLayer]} {
                set ranges [lmap range [dict get $frame rails $net $frameLayer] {
                    if {[llength $range] != 2} {
                        error "quellgen sheet: the $net rail on $frameLayer has a range '$range'"
                    }
                    string cat "\[[json_number [lindex $range 0] "$net $frameLayer"], [json_number [lindex $range 1] "$net $frameLayer"]\]"
                }]
                lappend entries "[json_string $name]: \[[join $ranges {, }]\]"
            }
        }
        if {![llength $entries]} {
            error "quellgen sheet: the $net rail is on none of [join [dict keys $rails] {, }]"
        }
        lappend railEntries "    [json_string $net]: {[join $entries {, }]}"
    }

    # devices of both paths
    set deviceEntries {}
    foreach device $devices {
        set name [dict get $device name]
        lappend deviceEntries [format "    {\"name\": %s, \"path\": %s, \"resistance\": %s, \"layer\": %s, \"anode\": %s, \"cathode\": %s}" \
            [json_string $name] [json_string [dict get $device path]] \
            [json_number [dict get $device resistance] "the resistance of $name"] [json_string [dict get $device layer]] \
            [json_rects [dict get $device anode] "the anode of $name"] [json_rects [dict get $device cathode] "the cathode of $name"]]
    }
    if {![llength $deviceEntries]} {
        error "quellgen sheet: $cell has no devices"
    }

    # the file, one line a key
    set lines [list "\{"]
    lappend lines "  \"cell\": [json_string $cell],"
    lappend lines "  \"gds\": [json_string [file normalize $gds]],"
    lappend lines "  \"width\": [json_number $width width], \"height\": [json_number $height height],"
    lappend lines "  \"layers\": {[join [lmap {name pair} $layers {string cat [json_string $name] ": \[" [join $pair {, }] "\]"}] {, }]},"
    lappend lines "  \"order\": \[[join [lmap name $order {json_string $name}] {, }]\],"
    lappend lines "  \"nets\": \[[join [lmap net $nets {json_string $net}] {, }]\],"
    lappend lines "  \"paths\": \[\"forward\", \"reverse\"\],"
    lappend lines "  \"corners\": {" [join $corners ",\n"] "  },"
    lappend lines "  \"rails\": {" [join $railEntries ",\n"] "  },"
    lappend lines "  \"devices\": \[" [join $deviceEntries ",\n"] "  \]"
    lappend lines "\}"
    file mkdir [file dirname $path]
    qg::write_file "[join $lines \n]\n" $path
    return $path
}

# Run src/sheet.py on an input and return its figures as corner, path and ohms; given --feed, as feed,
# corner, path and ohms
proc qg::sheet::run {input args} {
    variable here
    set feeds {}
    set at [lsearch -exact $args --feed]
    if {$at >= 0} {
        set feeds [split [lindex $args $at+1] ,]
    }
    set command [list [qg::python] [file join $here sheet.py] $input {*}$args]
    set failed [catch {exec {*}$command 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output "" output

    # echo the progress, keep the figures, and fail on any other line
    set figures {}
    set last ""
    foreach line [split [string trim $output] \n] {
        if {[string match "sheet: *" $line]} {
            puts stderr $line
            set last $line
        } elseif {!$failed && [regexp {^wire_(forward|reverse)_(\w+) = (-?\d+\.\d{4})$} $line -> path corner value]} {
            set feed band
            if {[regexp {^(\w+)_(left|right)$} $corner -> bare side]} {
                set corner $bare
                set feed $side
            }
            if {![llength $feeds] && $feed eq "band"} {
                dict set figures $corner $path $value
            } elseif {$feed in $feeds} {
                dict set figures $feed $corner $path $value
            } else {
                error "quellgen sheet: '$line' from src/sheet.py is of the $feed feed, which was not asked for"
            }
        } elseif {!$failed} {
            error "quellgen sheet: cannot read '$line' from src/sheet.py"
        }
    }
    if {$failed && $last eq ""} {
        set last [lindex [split [string trim $output] \n] end]
    }
    if {$failed} {
        error "quellgen sheet: src/sheet.py failed on $input ([lindex [dict get $options -errorcode] 0]): $last"
    }
    if {![dict size $figures]} {
        error "quellgen sheet: src/sheet.py printed no figures for $input"
    }

    # every feed asked for, each with every corner and path that any feed has
    set pairs {}
    foreach feed [expr {[llength $feeds] ? [dict keys $figures] : {}}] {
        dict for {corner paths} [dict get $figures $feed] {
            foreach path [dict keys $paths] {
                dict set pairs $corner $path 1
            }
        }
    }
    foreach feed $feeds {
        if {![dict exists $figures $feed]} {
            error "quellgen sheet: src/sheet.py printed no figures of the $feed feed for $input"
        }
        dict for {corner paths} $pairs {
            foreach path [dict keys $paths] {
                if {![dict exists $figures $feed $corner $path]} {
                    error "quellgen sheet: src/sheet.py printed no $path figure at $corner of the $feed feed for $input"
                }
            }
        }
    }
    return $figures
}

# ngspice library of one edge feed's figures, in the form of qg::wiring::write, so that
# qg::wiring::section reads it
proc qg::sheet::write_library {cell feed figures path} {
    if {$feed ni $::qg::wiring::feeds} {
        error "quellgen sheet: a library is written for the [join $::qg::wiring::feeds { or }] feed, not '$feed'"
    }
    set lines [list "* $cell wiring resistance: generated by `quellgen wiring $cell` from the sheet solve of the built GDS,\
        each rail fed only at the cell's $feed edge as drawn; do not edit"]
    foreach corner [dict keys $::qg::wiring::variants] {
        lappend lines "" ".lib $corner"
        foreach route {forward reverse} {
            if {![dict exists $figures $corner $route]} {
                error "quellgen sheet: no $route figure at $corner for the $feed feed of $cell"
            }
            set value [dict get $figures $corner $route]
            if {![string is double -strict $value] || $value < 0} {
                error "quellgen sheet: the $route figure at $corner for the $feed feed of $cell is '$value'"
            }
            lappend lines [format ".param wire_%s = %.4f" $route $value]
        }
        lappend lines ".endl $corner"
    }
    file mkdir [file dirname $path]
    qg::write_file "[join $lines \n]\n" $path
    return $path
}
