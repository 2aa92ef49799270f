# Rows of the locked specification
source [file join [file dirname [file normalize [info script]]] corners.tcl]
namespace eval qg::spec {
    variable keys {name cell figure min max unit about corners reason at stretch samples statistic out_of_reach}
}

# Read every [[spec]] table of a file in order, each with the line it starts on
proc qg::spec::read {path} {
    variable keys
    if {![file readable $path]} {
        error "quellgen spec: $path is missing"
    }
    set rows {}
    set row {}
    set inside 0
    set number 0
    foreach line [split [qg::read_file $path] \n] {
        incr number
        set line [string trim [qg::corners::strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*\]\]?$} $line -> brackets table]} {
            if {$inside} {
                lappend rows [finish $path $row]
            }
            set inside [expr {$brackets eq "\[\[" && $table eq "spec"}]
            set row [dict create line $number]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "quellgen spec: $path line $number: cannot read '$line' in a \[\[spec\]\] table"
        }
        if {$key ni $keys} {
            error "quellgen spec: $path line $number: unknown spec key '$key'"
        }
        if {[dict exists $row $key]} {
            error "quellgen spec: $path line $number: '$key' is given twice in one row"
        }
        dict set row $key [value $path $number $key $value]
    }
    if {$inside} {
        lappend rows [finish $path $row]
    }
    if {![llength $rows]} {
        error "quellgen spec: $path holds no \[\[spec\]\] table"
    }
    return $rows
}

# Check one value of a row
proc qg::spec::value {path number key text} {
    set where "$path line $number"
    switch -- $key {
        name - cell - figure - unit - about - reason - statistic {
            if {![regexp {^"([^"]*)"$} $text -> word]} {
                error "quellgen spec: $where: $key = $text is not a quoted string"
            }
            return $word
        }
        min - max - samples {
            if {![qg::corners::number $text]} {
                error "quellgen spec: $where: $key = $text is not a number"
            }
            return $text
        }
        stretch {
            if {$text ni {true false}} {
                error "quellgen spec: $where: stretch = $text is not true or false"
            }
            return [expr {$text eq "true"}]
        }
        corners {
            return [strings $where $key $text]
        }
        at {
            if {![regexp {^\{(.*)\}$} $text -> inner] || [string trim $inner] eq ""} {
                error "quellgen spec: $where: at = $text is not an inline table"
            }
            set rest [string trim $inner]
            set result {}
            while {$rest ne ""} {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\[[^]]*\]|[^],[\s]+)\s*(?:,\s*(.+)|$)} $rest -> name entry rest]} {
                    error "quellgen spec: $where: cannot read at = $text"
                }
                if {[dict exists $result $name]} {
                    error "quellgen spec: $where: at $name is given twice"
                }
                dict set result $name [numbers $where "at $name" $entry]
            }
            return $result
        }
        out_of_reach {
            return $text
        }
    }
}

# A quoted string or an array of them
proc qg::spec::strings {where key text} {
    if {![regexp {^\[(.*)\]$} $text -> inner]} {
        error "quellgen spec: $where: $key = $text is not an array of names"
    }
    set result {}
    foreach item [split $inner ,] {
        if {![regexp {^\s*"([A-Za-z0-9_.-]+)"\s*$} $item -> word]} {
            error "quellgen spec: $where: cannot read '[string trim $item]' in $key"
        }
        lappend result $word
    }
    if {![llength $result]} {
        error "quellgen spec: $where: $key is empty"
    }
    return $result
}

# A number or an array of numbers, as a list
proc qg::spec::numbers {where what text} {
    set items [list $text]
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items [split $inner ,]
    }
    set result {}
    foreach item $items {
        set item [string trim $item]
        if {![qg::corners::number $item]} {
            error "quellgen spec: $where: $what holds '$item', which is not a number"
        }
        lappend result $item
    }
    if {![llength $result]} {
        error "quellgen spec: $where: $what is empty"
    }
    return $result
}

# Check the required keys of a row
proc qg::spec::finish {path row} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "quellgen spec: $path line [dict get $row line]: the row has no $key"
        }
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "quellgen spec: $path line [dict get $row line]: row [dict get $row name] has neither min nor max"
    }
    if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $row figure]]} {
        error "quellgen spec: $path line [dict get $row line]: figure [dict get $row figure] is not BENCH.NAME"
    }
    if {![dict exists $row stretch]} {
        dict set row stretch 0
    }
    return $row
}

# Binding rows of one cell, each with the points it holds at: a corner and the row's at settings.
# A row without corners holds at every corner of the file.
proc qg::spec::binding {path cell} {
    set corners [qg::corners::read $path]
    set names [lmap corner $corners {dict get $corner name}]
    set result {}
    foreach row [read $path] {
        if {![dict exists $row cell] || [dict get $row cell] ne $cell || [dict get $row stretch]} {
            continue
        }
        foreach key {samples statistic} {
            if {[dict exists $row $key]} {
                error "quellgen spec: row [dict get $row name] of $cell asks for mismatch samples, which the search does not run"
            }
        }
        set rowCorners $names
        if {[dict exists $row corners]} {
            set rowCorners [dict get $row corners]
            foreach name $rowCorners {
                if {$name ni $names} {
                    error "quellgen spec: row [dict get $row name] names corner $name, which $path does not hold"
                }
            }
        }
        set settings [list {}]
        if {[dict exists $row at]} {
            dict for {key values} [dict get $row at] {
                set grown {}
                foreach setting $settings {
                    foreach value $values {
                        lappend grown [dict merge $setting [dict create $key $value]]
                    }
                }
                set settings $grown
            }
        }
        set points {}
        foreach name $rowCorners {
            foreach setting $settings {
                lappend points [dict create corner $name at $setting]
            }
        }
        dict set row points $points
        lappend result $row
    }
    if {![llength $result]} {
        error "quellgen spec: $path holds no binding row for $cell"
    }
    return [list $corners $result]
}
