# Pad-ring frame
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval ::qg::ring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frame

    variable site_name sg13g2_ioSite
    variable filler sg13g2_Filler200
    variable rail_names {vdd vss iovdd iovss}
    variable pad_classes {{PAD INPUT} {PAD OUTPUT} {PAD INOUT} {PAD POWER}}
    variable layer_order {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable frame_keys {site pitch rails layers sides}

    # LEF blocks that open with a name and close with END and that name
    variable named_blocks {SITE MACRO PIN LAYER VIA VIARULE NONDEFAULTRULE}
    variable top_blocks {UNITS PROPERTYDEFINITIONS SPACING}
}

proc ::qg::ring::fail {message} {
    return -code error -errorcode {QG RING} "quellgen ring: $message"
}

proc ::qg::ring::slurp {path what} {
    if {![file isfile $path]} {
        fail "$what $path is missing"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $what $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::qg::ring::numbers {words} {
    foreach word $words {
        if {![string is double -strict $word]} {
            return 0
        }
    }
    return [llength $words]
}

proc ::qg::ring::round6 {value} {
    return [expr {round($value * 1e6) / 1e6}]
}

# Parse a LEF into sites and macros
proc ::qg::ring::parse {lef} {
    variable named_blocks
    variable top_blocks

    set text [slurp $lef LEF]
    set stack {}
    set sites {}
    set macros {}
    set statement ""
    set start 0
    set number 0
    set layer ""

    foreach raw [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $raw ""]]
        if {$line eq ""} {
            continue
        }

        # Gather a statement that runs over several lines
        if {$statement ne ""} {
            set next [lindex [split $line] 0]
            if {$next in {END MACRO PIN PORT OBS}} {
                fail "LEF $lef line $start: statement has no closing ';' before the $next at line $number"
            }
            append statement " " $line
            if {[string first ";" $line] < 0} {
                continue
            }
            set line $statement
            set statement ""
        } else {
            set start $number
        }
        set words [regexp -all -inline {[^\s;]+|;} $line]
        set key [lindex $words 0]
        set top [lindex $stack end]
        lassign $top kind name opened
        set has_end [expr {[lsearch -exact $words ";"] >= 0}]

        # Close a block
        if {$key eq "END"} {
            set closing [lindex $words 1]
            if {![llength $stack]} {
                if {$closing eq "LIBRARY"} {
                    break
                }
                fail "LEF $lef line $number: END $closing closes nothing"
            }
            set expected [expr {$kind in $named_blocks ? $name : ($kind in {PORT OBS} ? "" : $kind)}]
            if {$closing ne $expected} {
                set what [string trim "$kind $name"]
                fail "LEF $lef line $number: [string trim "END $closing"] does not close $what, opened at line $opened"
            }
            set stack [lrange $stack 0 end-1]
            set layer ""
            continue
        }

        # Open a block where one may stand
        set opens ""
        if {$kind in $top_blocks} {
            set key statement
        }
        switch -- $key {
            MACRO {
                set opens MACRO
                set allowed {""}
            }
            PIN - OBS {
                set opens $key
                set allowed MACRO
            }
            PORT {
                set opens PORT
                set allowed PIN
            }
            SITE - LAYER - VIA - VIARULE - NONDEFAULTRULE {
                if {![llength $stack] && !$has_end} {
                    set opens $key
                    set allowed {""}
                }
            }
            default {
                if {$key in $top_blocks && ![llength $stack] && !$has_end} {
                    set opens $key
                    set allowed {""}
                }
            }
        }
        if {$opens ne ""} {
            if {$kind ni $allowed} {
                set what [string trim "$kind $name"]
                set opening [string trim "$key [lindex $words 1]"]
                fail "LEF $lef line $number: $opening opens inside $what (line $opened), which has no END"
            }
            set label [expr {$opens in $named_blocks ? [lindex $words 1] : ""}]
            if {$opens in $named_blocks && $label eq ""} {
                fail "LEF $lef line $number: $key has no name"
            }
            lappend stack [list $opens $label $number]
            switch -- $opens {
                SITE {
                    dict set sites $label [dict create line $number]
                }
                MACRO {
                    dict set macros $label [dict create line $number class "" site "" pins {}]
                    set macro $label
                }
                PIN {
                    dict set macros $macro pins $label {}
                    set pin $label
                }
            }
            continue
        }
        if {!$has_end} {
            set statement $line
            continue
        }

        # Read the statements that the frame needs
        set arguments [lrange $words 1 end-1]
        switch -- $key {
            SIZE {
                if {[llength $arguments] != 3 || [lindex $arguments 1] ne "BY"
                        || [numbers [lreplace $arguments 1 1]] != 2} {
                    fail "LEF $lef line $start: cannot read SIZE: $line"
                }
                set size [list width [expr {double([lindex $arguments 0])}] \
                        height [expr {double([lindex $arguments 2])}]]
                switch -- $kind {
                    SITE { dict set sites $name size $size }
                    MACRO { dict set macros $name size $size }
                }
            }
            CLASS {
                if {$kind eq "MACRO"} {
                    dict set macros $name class $arguments
                }
            }
            SITE {
                if {$kind eq "MACRO"} {
                    dict set macros $name site [lindex $arguments 0]
                }
            }
            LAYER {
                set layer [lindex $arguments 0]
            }
            RECT {
                if {[lindex $arguments 0] eq "MASK"} {
                    set arguments [lrange $arguments 2 end]
                }
                if {[numbers $arguments] != 4} {
                    fail "LEF $lef line $start: cannot read RECT: $line"
                }
                if {$kind eq "PORT"} {
                    if {$layer eq ""} {
                        fail "LEF $lef line $start: RECT of PIN $pin in MACRO $macro comes before any LAYER"
                    }
                    lassign $arguments x0 y0 x1 y1
                    set path [list $macro pins $pin $layer]
                    set rects {}
                    if {[dict exists $macros {*}$path]} {
                        set rects [dict get $macros {*}$path]
                    }
                    lappend rects [list [expr {double(min($x0, $x1))}] [expr {double(min($y0, $y1))}] \
                            [expr {double(max($x0, $x1))}] [expr {double(max($y0, $y1))}] $start]
                    dict set macros {*}$path $rects
                }
            }
            POLYGON {
                if {$kind eq "PORT"} {
                    dict set macros $macro polygon $pin $start
                }
            }
        }
    }

    if {$statement ne ""} {
        fail "LEF $lef line $start: statement has no closing ';'"
    }
    if {[llength $stack]} {
        lassign [lindex $stack end] kind name opened
        fail "LEF $lef: [string trim "$kind $name"], opened at line $opened, has no END"
    }
    return [dict create sites $sites macros $macros]
}

# Reduce a parsed LEF to the frame
proc ::qg::ring::summarise {lef parsed} {
    variable site_name
    variable filler
    variable rail_names
    variable pad_classes
    variable layer_order

    set sites [dict get $parsed sites]
    set macros [dict get $parsed macros]

    # Take the site
    if {![dict exists $sites $site_name]} {
        fail "LEF $lef has no SITE $site_name"
    }
    if {![dict exists $sites $site_name size]} {
        fail "LEF $lef: SITE $site_name has no SIZE"
    }
    set site [dict merge [dict create name $site_name] [dict get $sites $site_name size]]

    # Take the pitch that every pad shares
    set widths {}
    set first {}
    dict for {macro entry} $macros {
        if {[dict get $entry class] ni $pad_classes} {
            continue
        }
        if {![dict exists $entry size]} {
            fail "LEF $lef: pad MACRO $macro has no SIZE"
        }
        set width [dict get $entry size width]
        dict incr widths $width
        if {![dict exists $first $width]} {
            dict set first $width $macro
        }
    }
    if {![dict size $widths]} {
        fail "LEF $lef has no pad MACRO of CLASS PAD INPUT, OUTPUT, INOUT or POWER"
    }
    set pitch [lindex [dict keys $widths] 0]
    dict for {width count} $widths {
        if {$count > [dict get $widths $pitch]} {
            set pitch $width
        }
    }
    dict for {width count} $widths {
        if {$width != $pitch} {
            fail "LEF $lef: pads of unequal width, MACRO [dict get $first $width] is $width um wide\
                    but MACRO [dict get $first $pitch] is $pitch um"
        }
    }

    # Take the rails from the filler
    if {![dict exists $macros $filler]} {
        fail "LEF $lef has no filler MACRO $filler"
    }
    set entry [dict get $macros $filler]
    if {![dict exists $entry size]} {
        fail "LEF $lef: filler MACRO $filler has no SIZE"
    }
    set span [dict get $entry size width]
    set rails {}
    set carried {}
    foreach rail $rail_names {
        if {![dict exists $entry pins $rail]} {
            fail "LEF $lef: MACRO $filler has no PIN $rail"
        }
        if {[dict exists $entry polygon $rail]} {
            fail "LEF $lef line [dict get $entry polygon $rail]: PIN $rail of MACRO $filler has a POLYGON, which the frame cannot hold"
        }
        set layers [dict get $entry pins $rail]
        if {![dict size $layers]} {
            fail "LEF $lef: PIN $rail of MACRO $filler has no LAYER with a RECT"
        }
        dict set rails $rail {}
        foreach layer $layer_order {
            if {![dict exists $layers $layer]} {
                continue
            }
            set ranges {}
            foreach rect [lsort -real -index 1 [dict get $layers $layer]] {
                lassign $rect x0 y0 x1 y1 line
                if {abs($x0) > 1e-6 || abs($x1 - $span) > 1e-6} {
                    fail "LEF $lef line $line: RECT of PIN $rail in MACRO $filler does not cross its width of $span um"
                }
                if {[llength $ranges] && $y0 <= [lindex $ranges end 1]} {
                    lset ranges end 1 [expr {max($y1, [lindex $ranges end 1])}]
                } else {
                    lappend ranges [list $y0 $y1]
                }
            }
            dict set rails $rail $layer $ranges
            dict set carried $layer 1
        }
        foreach layer [dict keys $layers] {
            if {$layer ni $layer_order} {
                set line [lindex [dict get $layers $layer] 0 4]
                fail "LEF $lef line $line: PIN $rail of MACRO $filler is on layer $layer, not one of $layer_order"
            }
        }
    }
    set layers {}
    foreach layer $layer_order {
        if {[dict exists $carried $layer]} {
            lappend layers $layer
        }
    }

    return [dict create site $site pitch $pitch rails $rails layers $layers]
}

proc ::qg::ring::read_lef {lef} {
    return [summarise $lef [parse $lef]]
}

# Say whether a via stack touches only its own net
proc ::qg::ring::stack_ok {ring net y0 y1 from to} {
    variable layer_order

    set low [lsearch -exact $layer_order $from]
    set high [lsearch -exact $layer_order $to]
    foreach {layer index} [list $from $low $to $high] {
        if {$index < 0} {
            fail "stack_ok: unknown layer $layer, not one of $layer_order"
        }
    }
    if {$low > $high} {
        fail "stack_ok: a stack from $from down to $to"
    }
    if {![string is double -strict $y0] || ![string is double -strict $y1] || $y0 >= $y1} {
        fail "stack_ok: span $y0 to $y1 is not a y range"
    }
    set rails [dict get $ring rails]
    if {![dict exists $rails $net]} {
        fail "stack_ok: $net is not a rail, the rails are [dict keys $rails]"
    }

    foreach layer [lrange $layer_order [expr {$low + 1}] $high] {
        set used 0
        dict for {rail layers} $rails {
            if {[dict exists $layers $layer]} {
                set used 1
            }
        }
        if {!$used} {
            continue
        }

        # Land inside one of the net's own ranges
        set inside 0
        if {[dict exists $rails $net $layer]} {
            foreach range [dict get $rails $net $layer] {
                lassign $range r0 r1
                if {$y0 >= $r0 && $y1 <= $r1} {
                    set inside 1
                }
            }
        }
        if {!$inside} {
            return 0
        }

        # Keep clear of every other rail, touching counts as a short
        dict for {rail layers} $rails {
            if {$rail eq $net || ![dict exists $layers $layer]} {
                continue
            }
            foreach range [dict get $layers $layer] {
                lassign $range r0 r1
                if {$y0 <= $r1 && $y1 >= $r0} {
                    return 0
                }
            }
        }
    }
    return 1
}

# Merge {y0 y1 value} bands into disjoint bands that keep the greatest value
proc ::qg::ring::envelope {bands} {
    set cuts {}
    foreach band $bands {
        lassign $band y0 y1
        if {$y1 > $y0} {
            lappend cuts $y0 $y1
        }
    }
    set cuts [lsort -real -unique $cuts]
    set merged {}
    foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] {
        set best ""
        foreach band $bands {
            lassign $band y0 y1 value
            if {$y0 <= $low && $y1 >= $high && ($best eq "" || $value > $best)} {
                set best $value
            }
        }
        if {$best eq ""} {
            continue
        }
        if {[llength $merged] && [lindex $merged end 1] == $low && [lindex $merged end 2] == $best} {
            lset merged end 1 $high
        } else {
            lappend merged [list $low $high $best]
        }
    }
    return $merged
}

# Give the bands that a cell's own shapes on another net keep clear of
proc ::qg::ring::keepout {frame layer spacing} {
    if {![string is double -strict $spacing] || $spacing < 0} {
        fail "keepout: spacing $spacing for $layer is not a length"
    }
    if {![dict exists $frame sides $layer]} {
        fail "keepout: the kit's io cells draw no $layer, the ring frame knows [dict keys [dict get $frame sides]]"
    }
    set sides [dict get $frame sides $layer]
    set bands {}
    foreach strip [dict get $sides strips] {
        lassign $strip y0 y1
        lappend bands [list $y0 $y1 [round6 $spacing]]
    }
    foreach overhang [dict get $sides overhangs] {
        lassign $overhang y0 y1 depth
        lappend bands [list $y0 $y1 [round6 [expr {$depth + $spacing}]]]
    }
    foreach inset [dict get $sides insets] {
        lassign $inset y0 y1 gap
        set depth [round6 [expr {$spacing - $gap}]]
        if {$depth > 0} {
            lappend bands [list $y0 $y1 $depth]
        }
    }
    return [envelope $bands]
}

# Read JSON into dicts and lists
proc ::qg::ring::read_json {path} {
    set text [slurp $path "side-band file"]
    set pattern {"(?:[^"\\]|\\.)*"|-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?|true|false|null|[][{}:,]|\S}
    set tokens [regexp -all -inline $pattern $text]
    set index 0
    set value [json_value $path $tokens index]
    if {$index != [llength $tokens]} {
        fail "side-band file $path: text after the JSON value: [lindex $tokens $index]"
    }
    return $value
}

proc ::qg::ring::json_value {path tokens indexName} {
    upvar 1 $indexName index
    set token [lindex $tokens $index]
    incr index
    if {[string index $token 0] eq "\""} {
        return [json_string $token]
    }
    switch -exact -- $token {
        "\{" {
            set object {}
            if {[lindex $tokens $index] eq "\}"} {
                incr index
                return $object
            }
            while 1 {
                set key [lindex $tokens $index]
                if {![string match {"*"} $key] || [lindex $tokens $index+1] ne ":"} {
                    fail "side-band file $path: expected a key, found $key"
                }
                incr index 2
                dict set object [json_string $key] [json_value $path $tokens index]
                set next [lindex $tokens $index]
                incr index
                if {$next eq "\}"} {
                    return $object
                }
                if {$next ne ","} {
                    fail "side-band file $path: expected , or \} in an object, found $next"
                }
            }
        }
        "\[" {
            set array {}
            if {[lindex $tokens $index] eq "\]"} {
                incr index
                return $array
            }
            while 1 {
                lappend array [json_value $path $tokens index]
                set next [lindex $tokens $index]
                incr index
                if {$next eq "\]"} {
                    return $array
                }
                if {$next ne ","} {
                    fail "side-band file $path: expected , or \] in an array, found $next"
                }
            }
        }
        true { return 1 }
        false { return 0 }
        null { return "" }
        default {
            if {![string is double -strict $token]} {
                fail "side-band file $path: cannot read [string range $token 0 40]"
            }
            return $token
        }
    }
}

proc ::qg::ring::json_string {token} {
    return [subst -nocommands -novariables [string range $token 1 end-1]]
}

# Run the side-band reader and check it against the LEF
proc ::qg::ring::read_sides {gds json lef parsed} {
    variable root

    set script [file join $root src sidebands.py]
    if {[catch {exec [qg::python] $script $gds $json 2>@1} output]} {
        fail "side bands of $gds: [string trim $output]"
    }
    foreach line [split $output \n] {
        if {[string match "sidebands: *cells*" $line]} {
            puts "ring: $line"
        }
    }
    set report [read_json $json]
    foreach key {cells sides} {
        if {![dict exists $report $key]} {
            fail "side-band file $json has no $key"
        }
    }

    match_cells $parsed $report $lef $gds

    # Keep the merged sides
    set sides {}
    dict for {layer entry} [dict get $report sides] {
        foreach kind {strips overhangs insets} {
            if {![dict exists $entry $kind]} {
                fail "side-band file $json: layer $layer has no $kind"
            }
            dict set sides $layer $kind [dict get $entry $kind]
        }
    }
    return $sides
}

# Match every cell on the site with a cell whose sides were read
proc ::qg::ring::match_cells {parsed report lef gds} {
    variable site_name

    set macros [dict get $parsed macros]
    dict for {macro entry} $macros {
        if {[dict get $entry site] eq $site_name && ![dict exists $report cells $macro]} {
            fail "MACRO $macro of $lef sits on $site_name, but the sides of $gds hold no cell $macro"
        }
    }
    dict for {cell entry} [dict get $report cells] {
        if {![dict exists $macros $cell size]} {
            fail "cell $cell of $gds has no MACRO with a SIZE in $lef"
        }
        set width [dict get $macros $cell size width]
        if {abs([dict get $entry width] - $width) > 1e-6} {
            fail "cell $cell is [dict get $entry width] um wide in $gds but $width um in $lef"
        }
    }
}

# Write the frame so that sourcing it sets ::qg::ring::frame
proc ::qg::ring::write {frame file} {
    set lines [list "# Pad-ring frame" \
            "# Generated by `quellgen ring` from the kit's sg13g2_io LEF and layout. Do not edit." \
            "" \
            "namespace eval ::qg::ring {}" \
            "set ::qg::ring::frame \{"]
    dict for {key value} $frame {
        if {$key in {rails sides}} {
            lappend lines "    $key \{"
            dict for {name entry} $value {
                lappend lines "        [list $name $entry]"
            }
            lappend lines "    \}"
        } else {
            lappend lines "    [list $key $value]"
        }
    }
    lappend lines "\}"

    # Write a temporary file and rename it over the old one
    set temporary $file.[pid].tmp
    if {[catch {
        file mkdir [file dirname $file]
        set channel [open $temporary w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $temporary $file
    } message]} {
        catch {close $channel}
        file delete -force $temporary
        fail "cannot write ring frame $file: $message"
    }
    return $file
}

proc ::qg::ring::load {file} {
    variable frame_keys

    if {![file isfile $file]} {
        fail "ring frame $file is missing, run quellgen ring"
    }
    unset -nocomplain ::qg::ring::frame
    if {[catch {uplevel #0 [list source $file]} message]} {
        fail "cannot read ring frame $file: $message"
    }
    if {![info exists ::qg::ring::frame]} {
        fail "ring frame $file does not set ::qg::ring::frame"
    }
    foreach key $frame_keys {
        if {[catch {dict exists $::qg::ring::frame $key} found] || !$found} {
            fail "ring frame $file has no $key"
        }
    }
    return $::qg::ring::frame
}

# Read the kit and write build/ring.tcl
proc ::qg::ring::main {argv} {
    variable root

    set usage "usage: quellgen ring \[-lef LEF\] \[-gds GDS\] \[-out FILE\]"
    set options [dict create -lef "" -gds "" -out [file join $root build ring.tcl]]
    if {[llength $argv] % 2} {
        fail "a value is missing\n$usage"
    }
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            fail "unknown option $option\n$usage"
        }
        dict set options $option $value
    }
    set lef [dict get $options -lef]
    set gds [dict get $options -gds]
    set out [dict get $options -out]

    # Find the kit's files
    if {$lef eq "" || $gds eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set, give -lef and -gds"
        }
        set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io]
        if {$lef eq ""} {
            set lef [file join $library lef sg13g2_io.lef]
        }
        if {$gds eq ""} {
            set gds [file join $library gds sg13g2_io.gds]
        }
    }

    puts "ring: reading $lef"
    set parsed [parse $lef]
    set frame [summarise $lef $parsed]
    puts "ring: site [dict get $frame site width] x [dict get $frame site height] um,\
            pitch [dict get $frame pitch] um, rails on [join [dict get $frame layers] {, }]"

    puts "ring: reading the side bands of $gds"
    set json [file rootname $out].sides.json
    file mkdir [file dirname $json]
    dict set frame sides [read_sides $gds $json $lef $parsed]

    write $frame $out
    puts "ring: wrote $out"
    return $frame
}
