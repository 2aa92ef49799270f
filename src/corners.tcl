# Corners of the locked specification
source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval qg::corners {
    variable keys {name process vdd temp res cap hbt params}
    variable required {name process vdd temp params}
    variable processes {tt ss ff sf fs}
    variable variants {bcs wcs}
}

# Read every [[corner]] table of a file in order, each with the line it starts on
proc qg::corners::read {path} {
    variable keys
    if {![file readable $path]} {
        error "quellgen corners: $path is missing"
    }
    set text [qg::read_file $path]

    set corners {}
    set corner {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }

        # skip other tables by their headers alone
        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*\]\]?$} $line -> brackets table]} {
            if {$inside} {
                lappend corners [finish $path $corner]
            }
            set inside [expr {$brackets eq "\[\[" && $table eq "corner"}]
            set corner [dict create line $number]
            continue
        }
        if {!$inside} {
            continue
        }

        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "quellgen corners: $path line $number: cannot read '$line' in a \[\[corner\]\] table"
        }
        if {$key ni $keys} {
            error "quellgen corners: $path line $number: unknown corner key '$key'"
        }
        if {[dict exists $corner $key]} {
            error "quellgen corners: $path line $number: '$key' is given twice in one corner"
        }
        dict set corner $key [value $path $number $key $value]
    }
    if {$inside} {
        lappend corners [finish $path $corner]
    }

    if {![llength $corners]} {
        error "quellgen corners: $path holds no \[\[corner\]\] table"
    }
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} {
            error "quellgen corners: $path line [dict get $corner line]: corner $name is given twice"
        }
        lappend names $name
    }
    return $corners
}

# Strip a comment, keeping a # inside a string
proc qg::corners::strip_comment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set character [string index $line $index]
        if {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

proc qg::corners::number {text} {
    return [regexp {^[+-]?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $text]
}

# Check one value; numbers stay as written, so a header prints them as the file does
proc qg::corners::value {path number key text} {
    variable processes
    variable variants
    set where "$path line $number"
    switch -- $key {
        name - process - res - cap - hbt {
            if {![regexp {^"([A-Za-z0-9_.-]+)"$} $text -> word]} {
                error "quellgen corners: $where: $key = $text is not a quoted name"
            }
            if {$key eq "process" && $word ni $processes} {
                error "quellgen corners: $where: process $word is not one of $processes"
            }
            if {$key in {res cap hbt} && $word ni $variants} {
                error "quellgen corners: $where: $key $word is not one of $variants"
            }
            return $word
        }
        vdd - temp {
            if {![number $text]} {
                error "quellgen corners: $where: $key = $text is not a number"
            }
            if {$key eq "vdd" && $text <= 0} {
                error "quellgen corners: $where: vdd = $text is not a positive rail"
            }
            return $text
        }
        params {
            if {![regexp {^\{(.*)\}$} $text -> inner] || [string trim $inner] eq ""} {
                error "quellgen corners: $where: params = $text is not an inline table of numbers"
            }
            set result {}
            foreach item [split $inner ,] {
                if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $item -> name entry]} {
                    error "quellgen corners: $where: cannot read '[string trim $item]' in params"
                }
                if {![number $entry]} {
                    error "quellgen corners: $where: params $name = $entry is not a number"
                }
                if {[dict exists $result $name]} {
                    error "quellgen corners: $where: params $name is given twice"
                }
                dict set result $name $entry
            }
            return $result
        }
    }
}

# Check the required keys and fill in the typical variants
proc qg::corners::finish {path corner} {
    variable required
    foreach key $required {
        if {![dict exists $corner $key]} {
            error "quellgen corners: $path line [dict get $corner line]: the corner has no $key"
        }
    }
    if {![dict exists $corner params vddio]} {
        error "quellgen corners: $path line [dict get $corner line]: the corner's params have no vddio"
    }
    foreach key {res cap hbt} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
    }
    return $corner
}

# Ground offsets of the rows that read a figure, as their at = {voff = [...]} gives them
proc qg::corners::offsets {path figure} {
    if {![file readable $path]} {
        error "quellgen corners: $path is missing"
    }
    set text [qg::read_file $path]

    # split the file into its tables
    set tables {}
    foreach line [split $text \n] {
        set line [string trim [strip_comment $line]]
        if {[string index $line 0] eq "\["} {
            lappend tables ""
        }
        if {[llength $tables]} {
            lset tables end "[lindex $tables end]$line\n"
        }
    }

    set found {}
    foreach table $tables {
        if {![regexp -line "^figure\\s*=\\s*\"[string map {. \\.} $figure]\"\$" $table]} {
            continue
        }
        if {![regexp -line {^at\s*=\s*\{\s*voff\s*=\s*\[([^]]*)\]\s*\}$} $table -> inner]} {
            error "quellgen corners: a row of $path that reads $figure gives no at = {voff = \[...\]}"
        }
        set offsets {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {![number $item]} {
                error "quellgen corners: the ground offset '$item' in $path is not a number"
            }
            lappend offsets $item
        }
        lappend found $offsets
    }
    if {![llength $found]} {
        error "quellgen corners: no row of $path reads $figure"
    }
    if {[llength [lsort -unique $found]] > 1} {
        error "quellgen corners: the rows of $path that read $figure give different offsets ([join $found { and }])"
    }
    return [lindex $found 0]
}

proc qg::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "quellgen corners: no corner $name (known: [lmap corner $corners {dict get $corner name}])"
}

# List the sections of a kit library
proc qg::corners::sections {path} {
    variable cache
    if {![info exists cache($path)]} {
        if {![file readable $path]} {
            error "quellgen corners: the kit's $path is missing"
        }
        set text [qg::read_file $path]
        set cache($path) [lmap {-> name} [regexp -all -inline -line -nocase {^\s*\.lib\s+(\S+)\s*$} $text] {string tolower $name}]
    }
    return $cache($path)
}

# Write a corner's ngspice header in the form signoff writes for its runs
proc qg::corners::header {corner {kit ""}} {
    if {$kit eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "quellgen corners: PDK_ROOT is not set"
        }
        set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    }
    set models [file join $kit libs.tech ngspice models]
    set process [dict get $corner process]

    set title "* run at $process, [dict get $corner vdd] V, [dict get $corner temp] C"
    foreach key {res cap hbt} {
        if {[dict get $corner $key] ne "typ"} {
            append title ", $key [dict get $corner $key]"
        }
    }
    set lines [list $title]

    # check each section, as the kit calls typical res, cap and hbt typ but mos and dio tt
    foreach {file section} [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
            cornerRES.lib res_[dict get $corner res] cornerCAP.lib cap_[dict get $corner cap] \
            cornerHBT.lib hbt_[dict get $corner hbt] cornerDIO.lib dio_$process] {
        set library [file join $models $file]
        if {$section ni [sections $library]} {
            error "quellgen corners: the kit's $library has no section $section for corner [dict get $corner name]"
        }
        lappend lines ".lib $library $section"
    }
    set bondpad [file join $models sg13g2_bondpad.lib]
    if {![file readable $bondpad]} {
        error "quellgen corners: the kit's $bondpad is missing"
    }
    lappend lines ".include $bondpad" ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    dict for {name value} [dict get $corner params] {
        lappend lines ".param $name=$value"
    }
    return [join $lines \n]\n
}
