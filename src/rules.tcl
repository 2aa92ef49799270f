# Rule table

namespace eval ::qg::rules {
    variable table {}
    variable file {}

    # The kit writes this string for a rule that has no value yet.
    variable novalue "No value"

    variable number_pattern {^-?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?$}
}

# read a text file, naming it when it is missing
proc ::qg::rules::slurp {path what} {
    if {![file isfile $path]} {
        error "quellgen: $what not found: $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc ::qg::rules::relative {path} {
    set path [file normalize $path]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root [file normalize $::env(PDK_ROOT)]
        if {[string first $root/ $path] == 0} {
            return [string range $path [string length $root/] end]
        }
    }
    return $path
}

proc ::qg::rules::absolute {path} {
    if {[file pathtype $path] eq "absolute"} {
        return $path
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "quellgen: $path is relative to \$PDK_ROOT, which is not set"
    }
    return [file join $::env(PDK_ROOT) $path]
}

proc ::qg::rules::tech_json {drcdir} {
    return [file normalize [file join $drcdir .. .. python sg13g2_pycell_lib sg13g2_tech_mod.json]]
}

proc ::qg::rules::default_json {drcdir} {
    return [file normalize [file join $drcdir rule_decks sg13g2_tech_default.json]]
}

# split JSON text into tokens of {kind text line}
proc ::qg::rules::tokenize {text path} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {[regexp -start $position -indices {\A[ \t\r\n]+} $text span]} {
            set blank [string range $text {*}$span]
            incr line [regexp -all \n $blank]
            set position [expr {[lindex $span 1] + 1}]
            continue
        }
        if {[regexp -start $position -indices {\A"(?:[^"\\\n]|\\.)*"} $text span]} {
            set kind string
        } elseif {[regexp -start $position -indices {\A[\{\}\[\]:,]} $text span]} {
            set kind punct
        } elseif {[regexp -start $position -indices {\A[^ \t\r\n\{\}\[\]:,"]+} $text span]} {
            set kind bare
        } else {
            error "quellgen: $path line $line: JSON syntax error at [string range $text $position $position+20]"
        }
        lappend tokens [list $kind [string range $text {*}$span] $line]
        set position [expr {[lindex $span 1] + 1}]
    }
    return $tokens
}

proc ::qg::rules::unquote {token} {
    return [subst -nocommands -novariables [string range $token 1 end-1]]
}

proc ::qg::rules::expect {tokens index text path} {
    lassign [lindex $tokens $index] kind got line
    if {$kind ne "punct" || $got ne $text} {
        if {$kind eq ""} {
            error "quellgen: $path: JSON ends where '$text' is expected"
        }
        error "quellgen: $path line $line: JSON syntax error, '$text' expected before $got"
    }
}

# check a scalar token as JSON, naming the rule when one is given
proc ::qg::rules::scalar {token path {rule ""}} {
    variable number_pattern
    lassign $token kind text line
    if {$kind eq "string"} {
        return
    }
    if {$kind eq "bare" && ([regexp $number_pattern $text] || $text in {true false null})} {
        return
    }
    if {$rule ne ""} {
        error "quellgen: rule $rule in $path line $line has value $text, not a plain number"
    }
    error "quellgen: $path line $line: JSON syntax error at $text"
}

# step over one JSON value and return the index after it
proc ::qg::rules::step_over {tokens index path} {
    lassign [lindex $tokens $index] kind text line
    if {$kind eq "punct" && $text eq "\{"} {
        incr index
        if {[lindex $tokens $index 1] eq "\}"} {
            return [incr index]
        }
        while 1 {
            if {[lindex $tokens $index 0] ne "string"} {
                error "quellgen: $path line [lindex $tokens $index 2]: JSON syntax error, member name expected"
            }
            incr index
            expect $tokens $index : $path
            set index [step_over $tokens [incr index] $path]
            if {[lindex $tokens $index 1] eq ","} {
                incr index
                continue
            }
            expect $tokens $index "\}" $path
            return [incr index]
        }
    }
    if {$kind eq "punct" && $text eq "\["} {
        incr index
        if {[lindex $tokens $index 1] eq "\]"} {
            return [incr index]
        }
        while 1 {
            set index [step_over $tokens $index $path]
            if {[lindex $tokens $index 1] eq ","} {
                incr index
                continue
            }
            expect $tokens $index "\]" $path
            return [incr index]
        }
    }
    if {$kind eq ""} {
        error "quellgen: $path: JSON ends where a value is expected"
    }
    if {$kind eq "punct"} {
        error "quellgen: $path line $line: JSON syntax error at $text"
    }
    scalar [lindex $tokens $index] $path
    return [incr index]
}

# Read the drc_rules object of one JSON file into {FOUND {NAME {kind K text T line N} ...}}.
# A repeated name keeps its last value, as Ruby's JSON.parse does.
proc ::qg::rules::read_json {path} {
    set tokens [tokenize [slurp $path "rule JSON"] $path]
    set rules {}
    set found 0

    expect $tokens 0 "\{" $path
    set index 1
    if {[lindex $tokens $index 1] ne "\}"} {
        while 1 {
            if {[lindex $tokens $index 0] ne "string"} {
                error "quellgen: $path line [lindex $tokens $index 2]: JSON syntax error, member name expected"
            }
            set member [unquote [lindex $tokens $index 1]]
            incr index
            expect $tokens $index : $path
            incr index
            if {$member eq "drc_rules"} {
                expect $tokens $index "\{" $path
                set found 1
                set rules {}
                incr index
                if {[lindex $tokens $index 1] eq "\}"} {
                    incr index
                } else {
                    while 1 {
                        lassign [lindex $tokens $index] kind text line
                        if {$kind ne "string"} {
                            error "quellgen: $path line $line: JSON syntax error, rule name expected"
                        }
                        set name [unquote $text]
                        incr index
                        expect $tokens $index : $path
                        incr index
                        set value [lindex $tokens $index]
                        if {[lindex $value 0] ni {string bare}} {
                            error "quellgen: rule $name in $path line $line has a structured value, not a plain number"
                        }
                        scalar $value $path $name
                        dict set rules $name [list kind [lindex $value 0] text [lindex $value 1] line $line]
                        incr index
                        if {[lindex $tokens $index 1] eq ","} {
                            incr index
                            continue
                        }
                        expect $tokens $index "\}" $path
                        incr index
                        break
                    }
                }
            } else {
                set index [step_over $tokens $index $path]
            }
            if {[lindex $tokens $index 1] eq ","} {
                incr index
                continue
            }
            expect $tokens $index "\}" $path
            break
        }
    }
    if {[llength $tokens] > $index + 1} {
        error "quellgen: $path line [lindex $tokens $index+1 2]: text after the end of the JSON"
    }
    return [list $found $rules]
}

# list the deck's .drc files, main deck first, the rest sorted by path
proc ::qg::rules::drc_files {drcdir} {
    set found {}
    set folders [list rule_decks]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach entry [glob -nocomplain -directory [file join $drcdir $folder] -tails *] {
            set path [file join $folder $entry]
            if {[file isdirectory [file join $drcdir $path]]} {
                lappend folders $path
            } elseif {[file extension $entry] eq ".drc"} {
                lappend found $path
            }
        }
    }
    set main ihp-sg13g2.drc
    if {![file isfile [file join $drcdir $main]]} {
        error "quellgen: main DRC deck not found: [file join $drcdir $main]"
    }
    return [list $main {*}[lsort $found]]
}

# Index the first use of every rule as NAME -> {path P line N text TEXT},
# and keep each file's lines in linesVar. Ruby comment lines are not uses.
proc ::qg::rules::drc_uses {drcdir linesVar} {
    upvar 1 $linesVar lines
    set lines {}
    set uses {}
    foreach relative_path [drc_files $drcdir] {
        set path [file join $drcdir $relative_path]
        dict set lines $path [split [slurp $path "DRC file"] \n]
        set number 0
        foreach text [dict get $lines $path] {
            incr number
            if {[string first drc_rules\[ $text] < 0 || [regexp {^\s*#} $text]} {
                continue
            }
            foreach {match quote name} [regexp -all -inline {drc_rules\[\s*(['"])([^'"]*)\1\s*\]} $text] {
                if {![dict exists $uses $name]} {
                    dict set uses $name [list path $path line $number text $text]
                }
            }
        }
    }
    return $uses
}

# Decide a rule's unit from its first use in the deck.
#   count:    the deck converts it with .to_i
#   um2:      it bounds with_area, or is compared with an area
#   fraction: the deck prints it with format_percent (a density, 0.35 is 35 %)
#   ratio:    it is an antenna ratio, passed to antenna_check or compared with a ratio
#   um:       every other use, and every rule that no .drc uses
proc ::qg::rules::unit {name use lines} {
    if {$use eq ""} {
        return um
    }
    set text [dict get $use text]
    foreach {match quote used} [regexp -all -inline {drc_rules\[\s*(['"])([^'"]*)\1\s*\]\.to_i} $text] {
        if {$used eq $name} {
            return count
        }
    }
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=[^=]} $text -> variable]} {
        return um
    }

    # The patterns are fixed so that Tcl compiles them once, and the
    # captured names are compared with the variable afterwards.
    set body [join [lsearch -all -inline -glob [dict get $lines [dict get $use path]] *$variable*] \n]
    set identifier {[A-Za-z_][A-Za-z0-9_]*}
    foreach {match arguments} [regexp -all -inline {with_area\(([^)]*)\)} $body] {
        if {$variable in [regexp -all -inline $identifier $arguments]} {
            return um2
        }
    }
    foreach {match compared} [regexp -all -inline {[A-Za-z0-9_]*area[A-Za-z0-9_]*\s*[<>]=?\s*([A-Za-z_][A-Za-z0-9_]*)} $body] {
        if {$compared eq $variable} {
            return um2
        }
    }
    foreach {match printed} [regexp -all -inline {format_percent\(\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)} $body] {
        if {$printed eq $variable} {
            return fraction
        }
    }
    foreach {match arguments} [regexp -all -inline {antenna_check\(([^)]*)\)} $body] {
        if {$variable in [regexp -all -inline $identifier $arguments]} {
            return ratio
        }
    }
    foreach {match compared} [regexp -all -inline {#\{ratio\}'\)\s*[<>]=?\s*#\{([A-Za-z_][A-Za-z0-9_]*)\}} $body] {
        if {$compared eq $variable} {
            return ratio
        }
    }
    return um
}

# Read the kit's DRC deck into a dict NAME -> entry. Rules that the kit
# marks "No value" and no .drc uses are left out and listed in absentVar.
proc ::qg::rules::read_deck {drcdir {absentVar ""}} {
    variable novalue
    if {$absentVar ne ""} {
        upvar 1 $absentVar absent
    }
    set absent {}

    if {![file isdirectory $drcdir]} {
        error "quellgen: DRC deck folder not found: $drcdir"
    }
    set drcdir [file normalize $drcdir]
    set tech_path [tech_json $drcdir]
    set default_path [default_json $drcdir]

    # merge as the deck does: tech_rules.merge(default_rules)
    lassign [read_json $tech_path] tech_found tech_rules
    lassign [read_json $default_path] default_found default_rules
    if {!$default_found} {
        error "quellgen: $default_path holds no drc_rules object"
    }
    set merged {}
    dict for {name rule} $tech_rules {
        dict set merged $name [list {*}$rule path $tech_path]
    }
    dict for {name rule} $default_rules {
        dict set merged $name [list {*}$rule path $default_path]
    }

    # build entries with their first use
    set uses [drc_uses $drcdir lines]
    set table {}
    dict for {name rule} $merged {
        set use [expr {[dict exists $uses $name] ? [dict get $uses $name] : ""}]
        set path [dict get $rule path]
        set line [dict get $rule line]
        if {[dict get $rule kind] eq "string"} {
            set text [unquote [dict get $rule text]]
            if {$text eq $novalue && $use eq ""} {
                lappend absent $name
                continue
            }
            if {$text eq $novalue} {
                error "quellgen: rule $name in $path line $line has no value, but [dict get $use path] line [dict get $use line] uses it"
            }
            error "quellgen: rule $name in $path line $line has value [dict get $rule text], not a plain number"
        }
        if {[dict get $rule text] in {true false null}} {
            error "quellgen: rule $name in $path line $line has value [dict get $rule text], not a plain number"
        }
        if {$use eq ""} {
            set drcfile ""
            set drcline 0
        } else {
            set drcfile [relative [dict get $use path]]
            set drcline [dict get $use line]
        }
        dict set table $name [dict create \
            value [dict get $rule text] unit [unit $name $use $lines] \
            source [relative $path] source_line $line \
            file $drcfile line $drcline]
    }
    return $table
}

# write the table as a Tcl script, through a temporary file
proc ::qg::rules::write {table path} {
    set lines {
        "# Rule table, generated by `quellgen rules` from the kit's KLayout DRC deck."
        "# Do not edit this file. Run `quellgen rules` again to remake it."
        ""
        "namespace eval ::qg::rules {}"
        "set ::qg::rules::table {}"
    }
    dict for {name entry} $table {
        lappend lines [list dict set ::qg::rules::table $name $entry]
    }

    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    try {
        set channel [open $temporary w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts $channel [join $lines \n]
        close $channel
        file rename -force $temporary $path
    } on error {message options} {
        catch {close $channel}
        file delete -force $temporary
        return -options $options "quellgen: cannot write $path: $message"
    }
}

proc ::qg::rules::load {path} {
    variable table
    variable file
    if {![file isfile $path]} {
        error "quellgen: rule table $path is missing, run `quellgen rules` to make it"
    }
    set table {}
    set file $path
    if {[catch {uplevel #0 [list source $path]} message]} {
        set table {}
        error "quellgen: rule table $path does not load ($message), run `quellgen rules` to remake it"
    }
    if {![dict size $table]} {
        error "quellgen: $path sets no rule table, run `quellgen rules` to remake it"
    }
    return [dict size $table]
}

proc ::qg::rule {name} {
    set table $::qg::rules::table
    if {![dict exists $table $name value]} {
        set source [expr {$::qg::rules::file eq "" ? "none loaded" : $::qg::rules::file}]
        error "quellgen: rule $name is not in the rule table ($source)"
    }
    return [dict get $table $name value]
}

# Values in um compare in steps of the deck's grid, every other unit exactly.
proc ::qg::rules::same {first second unit grid} {
    if {![string is double -strict $first] || ![string is double -strict $second]} {
        return 0
    }
    if {$unit eq "um"} {
        return [expr {round($first / $grid) == round($second / $grid)}]
    }
    return [expr {$first == $second}]
}

proc ::qg::rules::file_line {cacheVar path line} {
    upvar 1 $cacheVar cache
    if {![dict exists $cache $path]} {
        if {[catch {slurp [absolute $path] file} text]} {
            dict set cache $path ""
        } else {
            dict set cache $path [split $text \n]
        }
    }
    return [lindex [dict get $cache $path] $line-1]
}

# Read every entry back from the deck and return one string per mismatch.
proc ::qg::rules::check {table drcdir} {
    variable number_pattern
    set deck [read_deck $drcdir]
    if {![dict exists $deck grid value]} {
        error "quellgen: the deck in $drcdir has no grid rule"
    }
    set grid [dict get $deck grid value]
    set cache {}
    set mismatches {}

    dict for {name entry} $table {
        # check the entry's keys
        set missing {}
        foreach key {value unit source source_line file line} {
            if {![dict exists $entry $key]} {
                lappend missing $key
            }
        }
        if {[llength $missing]} {
            lappend mismatches "$name: entry lacks [join $missing {, }]"
            continue
        }
        if {![dict exists $deck $name]} {
            lappend mismatches "$name: not in the deck"
            continue
        }
        set fresh [dict get $deck $name]
        set value [dict get $entry value]
        set unit [dict get $entry unit]

        # read the value at its source line
        set source [dict get $entry source]
        set source_line [dict get $entry source_line]
        set text [file_line cache $source $source_line]
        set quoted [string map {. \\.} $name]
        if {![regexp "\"$quoted\"\\s*:\\s*(\[^,\\s\}\]+)" $text -> held]} {
            lappend mismatches "$name: $source line $source_line does not hold the rule"
        } elseif {![regexp $number_pattern $held] || ![same $held $value $unit $grid]} {
            lappend mismatches "$name: $source line $source_line holds $held, the table $value"
        }

        # compare with a fresh read of the deck
        foreach key {source source_line unit file line} {
            if {[dict get $entry $key] ne [dict get $fresh $key]} {
                lappend mismatches "$name: $key is [dict get $entry $key] in the table, [dict get $fresh $key] in the deck"
            }
        }
        if {![same $value [dict get $fresh value] $unit $grid]} {
            lappend mismatches "$name: value is $value in the table, [dict get $fresh value] in the deck"
        }

        # find the use at its .drc line
        set drcfile [dict get $entry file]
        set drcline [dict get $entry line]
        if {$drcfile eq ""} {
            if {$drcline != 0} {
                lappend mismatches "$name: line $drcline given without a .drc file"
            }
        } elseif {![regexp "drc_rules\\\[\\s*\['\"\]$quoted\['\"\]\\s*\\\]" [file_line cache $drcfile $drcline]]} {
            lappend mismatches "$name: $drcfile line $drcline does not use the rule"
        }
    }

    dict for {name entry} $deck {
        if {![dict exists $table $name]} {
            lappend mismatches "$name: in the deck but not in the table"
        }
    }
    return $mismatches
}
