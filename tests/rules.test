# Rule table tests
package require tcltest 2.5
package require json
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root src rules.tcl]

set kit_drc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc]
set case_drc [file join $here cases rules_deck tech drc]
set scratch [file join [temporaryDirectory] rules]

proc progress {text} {
    puts "rules.test: $text"
    flush stdout
}

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# copy the kit's deck and tech JSON to a fresh folder and return its drc folder
proc copy_kit {name} {
    set top [file join $::scratch $name]
    file delete -force $top
    set drc [file join $top tech drc]
    set python [file join $top python sg13g2_pycell_lib]
    file mkdir $drc $python
    file copy [file join $::kit_drc ihp-sg13g2.drc] $drc
    file copy [file join $::kit_drc rule_decks] $drc
    file copy [qg::rules::tech_json $::kit_drc] $python
    return $drc
}

# replace the value of one rule in a JSON file
proc garble {path name value} {
    set text [slurp $path]
    if {![regsub "(\"$name\"\\s*:\\s*)\[^,\\n\]+" $text "\\1$value" text]} {
        error "garble: $name not in $path"
    }
    spill $path $text
}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc in_pdk {path} {
    return [qg::rules::absolute $path]
}

file delete -force $scratch
file mkdir $scratch

progress "reading the kit's deck"
set kit_table [qg::rules::read_deck $kit_drc kit_absent]
progress "[dict size $kit_table] rules read"

# read the kit's deck back

test rules-1.1 {a fresh read of the kit's deck reads back with no mismatch} -body {
    qg::rules::check $kit_table $kit_drc
} -result {}

test rules-1.2 {every entry's JSON line holds its name and value} -body {
    set bad {}
    dict for {name entry} $kit_table {
        set lines [split [slurp [in_pdk [dict get $entry source]]] \n]
        set text [lindex $lines [dict get $entry source_line]-1]
        if {![regexp "^\\s*\"$name\"\\s*:\\s*(\[-0-9.eE+\]+)\\s*,?\\s*$" $text -> held]
                || $held ne [dict get $entry value]} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test rules-1.3 {every entry's .drc line uses the rule, and unused rules say so} -body {
    set bad {}
    dict for {name entry} $kit_table {
        if {[dict get $entry file] eq ""} {
            if {[dict get $entry line] != 0} {
                lappend bad $name
            }
            continue
        }
        set lines [split [slurp [in_pdk [dict get $entry file]]] \n]
        set text [lindex $lines [dict get $entry line]-1]
        if {[string first "drc_rules\['$name'\]" $text] < 0 && [string first "drc_rules\[\"$name\"\]" $text] < 0} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test rules-1.4 {names and values agree with tcllib's JSON parser and the deck's merge} -body {
    set tech [dict get [json::json2dict [slurp [qg::rules::tech_json $kit_drc]]] drc_rules]
    set default [dict get [json::json2dict [slurp [qg::rules::default_json $kit_drc]]] drc_rules]
    set merged [dict merge $tech $default]
    set bad {}
    dict for {name value} $merged {
        if {$name in $kit_absent} {
            continue
        }
        if {![dict exists $kit_table $name] || [dict get $kit_table $name value] != $value} {
            lappend bad $name
        }
    }
    list [expr {[dict size $kit_table] + [llength $kit_absent] == [dict size $merged]}] $bad
} -result {1 {}}

test rules-1.5 {units follow the deck's use of each value} -body {
    lmap name {NW_b M1_e_w Ant_a Ant_b Ant_g LBE_b1 Mim_gR npn13G2_bR M1_j Slt_i Slt_i_w grid} {
        dict get $kit_table $name unit
    }
} -result {um um ratio ratio um2 um2 um2 count fraction fraction um um}

test rules-1.6 {entry paths are relative to PDK_ROOT} -body {
    dict get $kit_table NW_b
} -result {value 0.62 unit um source ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json source_line 6 file ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/feol/5_1_nwell.drc line 31}

test rules-1.7 {the kit's "No value" rule that no .drc uses is left out} -body {
    list $kit_absent [dict exists $kit_table LBE_h]
} -result {LBE_h 0}

# break the deck

progress "copying the kit's deck for the garbled cases"

test rules-2.1 {a missing deck folder stops the read with the path named} -body {
    set missing [file join $scratch nokit drc]
    expr {[error_of {qg::rules::read_deck $missing}] eq "quellgen: DRC deck folder not found: $missing"}
} -result 1

test rules-2.2 {a missing tech JSON stops the read with the path named} -body {
    set drc [copy_kit no_tech]
    set path [qg::rules::tech_json $drc]
    file delete $path
    expr {[error_of {qg::rules::read_deck $drc}] eq "quellgen: rule JSON not found: $path"}
} -result 1

test rules-2.3 {a missing default JSON stops the read with the path named} -body {
    set drc [copy_kit no_default]
    set path [qg::rules::default_json $drc]
    file delete $path
    expr {[error_of {qg::rules::read_deck $drc}] eq "quellgen: rule JSON not found: $path"}
} -result 1

test rules-2.4 {a quoted garbled value stops the read with the rule and file named} -body {
    set drc [copy_kit garbled_string]
    set path [qg::rules::default_json $drc]
    garble $path NW_b {"0.6x"}
    set message [error_of {qg::rules::read_deck $drc}]
    list [string match "quellgen: rule NW_b in $path line 6 *not a plain number" $message] $message
} -match glob -result {1 *}

test rules-2.5 {an unquoted garbled value stops the read with the rule and file named} -body {
    set drc [copy_kit garbled_bare]
    set path [qg::rules::default_json $drc]
    garble $path NW_b 0.6x
    string match "quellgen: rule NW_b in $path line 6 has value 0.6x, not a plain number" \
        [error_of {qg::rules::read_deck $drc}]
} -result 1

test rules-2.6 {a rule with no value that a .drc uses stops the read} -body {
    set drc [copy_kit novalue_used]
    set path [qg::rules::default_json $drc]
    garble $path NW_b {"No value"}
    string match "quellgen: rule NW_b in $path line 6 has no value, but *5_1_nwell.drc line 31 uses it" \
        [error_of {qg::rules::read_deck $drc}]
} -result 1

test rules-2.7 {broken JSON stops the read with the file named} -body {
    set drc [copy_kit broken_json]
    set path [qg::rules::tech_json $drc]
    spill $path [string range [slurp $path] 0 end-8]
    string match "quellgen: $path*JSON*" [error_of {qg::rules::read_deck $drc}]
} -result 1

test rules-2.8 {a garbled tech value that the default overrides is read as the deck reads it} -body {
    set drc [copy_kit garbled_overridden]
    garble [qg::rules::tech_json $drc] NW_b {"0.6x"}
    dict get [qg::rules::read_deck $drc] NW_b value
} -result 0.62

test rules-2.9 {a folder that is not the deck stops the read} -body {
    set empty [file join $scratch nokit empty_drc]
    file mkdir $empty
    string match "quellgen: rule JSON not found: *" [error_of {qg::rules::read_deck $empty}]
} -result 1

# look rules up as the generator does

progress "writing and loading a table"
set table_file [file join $scratch rules.tcl]
qg::rules::write $kit_table $table_file

test rules-3.1 {a rule the table lacks stops the generator with its name} -body {
    qg::rules::load $table_file
    error_of {qg::rule NOSUCHRULE}
} -result "quellgen: rule NOSUCHRULE is not in the rule table ($table_file)"

test rules-3.2 {a rule in the table gives its value} -body {
    qg::rules::load $table_file
    list [qg::rule NW_b] [qg::rule npn13G2_bR] [qg::rule grid]
} -result {0.62 4000 0.005}

test rules-3.3 {a missing table file says how to make it} -body {
    set missing [file join $scratch nokit rules.tcl]
    error_of {qg::rules::load $missing}
} -result "quellgen: rule table [file join $scratch nokit rules.tcl] is missing, run `quellgen rules` to make it"

test rules-3.4 {the written table loads back to the same dict, under its header} -body {
    qg::rules::load $table_file
    set header [lrange [split [slurp $table_file] \n] 0 1]
    list [expr {$qg::rules::table eq $kit_table}] \
        [string match "*generated by `quellgen rules` from the kit's*" [lindex $header 0]] \
        [string match "*Do not edit*" [lindex $header 1]] \
        [glob -nocomplain -directory $scratch *.tmp]
} -result {1 1 1 {}}

test rules-3.5 {a table file that does not source is named} -body {
    set garbled [file join $scratch garbled_rules.tcl]
    spill $garbled "set ::qg::rules::table \{NW_b"
    list [string match "quellgen: rule table $garbled does not load*" [error_of {qg::rules::load $garbled}]] \
        [dict size $qg::rules::table]
} -result {1 0}

# tamper with the table

progress "checking tampered tables"

proc tampered {name key change} {
    set table $::kit_table
    dict set table $name $key [{*}$change [dict get $table $name $key]]
    return [qg::rules::check $table $::kit_drc]
}

test rules-4.1 {a value one grid step up is reported} -body {
    tampered NW_b value {apply {value {expr {$value + 0.005}}}}
} -match glob -result {{NW_b: * holds 0.62, the table 0.625} {NW_b: value is 0.625 in the table, 0.62 in the deck}}

test rules-4.2 {a value one grid step down is reported} -body {
    tampered NW_b value {apply {value {expr {$value - 0.005}}}}
} -match glob -result {{NW_b: * holds 0.62, the table 0.615} {NW_b: value is 0.615 in the table, 0.62 in the deck}}

test rules-4.3 {a count one up or down is reported} -body {
    list [llength [tampered npn13G2_bR value {apply {value {expr {$value + 1}}}}]] \
        [llength [tampered npn13G2_bR value {apply {value {expr {$value - 1}}}}]]
} -result {2 2}

test rules-4.4 {a source line one off is reported} -body {
    tampered NW_b source_line {apply {line {expr {$line + 1}}}}
} -match glob -result {{NW_b: * line 7 does not hold the rule} {NW_b: source_line is 7 in the table, 6 in the deck}}

test rules-4.5 {a .drc line one off is reported} -body {
    tampered NW_b line {apply {line {expr {$line + 1}}}}
} -match glob -result {{NW_b: line is 32 in the table, 31 in the deck} {NW_b: *5_1_nwell.drc line 32 does not use the rule}}

test rules-4.6 {a value taken from the tech JSON where the default wins is reported} -body {
    set table $kit_table
    set tech [qg::rules::relative [qg::rules::tech_json $kit_drc]]
    set line [lsearch -regexp [split [slurp [qg::rules::tech_json $kit_drc]] \n] {"NW_b"}]
    dict set table NW_b source $tech
    dict set table NW_b source_line [expr {$line + 1}]
    lmap mismatch [qg::rules::check $table $kit_drc] {string range $mismatch 0 [string first " is " $mismatch]}
} -result {{NW_b: source } {NW_b: source_line }}

test rules-4.7 {a rule missing from the table and a rule not in the deck are reported} -body {
    set table [dict remove $kit_table NW_b]
    dict set table NOSUCHRULE [dict get $kit_table NW_a]
    qg::rules::check $table $kit_drc
} -result {{NOSUCHRULE: not in the deck} {NW_b: in the deck but not in the table}}

test rules-4.8 {a wrong unit is reported} -body {
    tampered Ant_g unit {apply {unit {return um}}}
} -result {{Ant_g: unit is um in the table, um2 in the deck}}

test rules-4.9 {a check on a missing deck fails rather than passes} -body {
    string match "quellgen: DRC deck folder not found:*" \
        [error_of {qg::rules::check $kit_table [file join $scratch nokit drc]}]
} -result 1

# merge the case deck

progress "reading the case deck"
set case_table [qg::rules::read_deck $case_drc case_absent]
set case_default [qg::rules::default_json $case_drc]
set case_tech [qg::rules::tech_json $case_drc]

test rules-5.1 {the default value wins when it is the larger} -body {
    list [dict get $case_table Both_a value] [expr {[dict get $case_table Both_a source] eq $case_default}]
} -result {0.62 1}

test rules-5.2 {the default value wins when it is the smaller} -body {
    list [dict get $case_table Both_b value] [expr {[dict get $case_table Both_b source] eq $case_default}]
} -result {0.40 1}

test rules-5.3 {a rule only in the tech JSON is kept with its source} -body {
    set entry [dict get $case_table Tech_only]
    list [dict get $entry value] [expr {[dict get $entry source] eq $case_tech}] [dict get $entry source_line]
} -result {1.25 1 10}

test rules-5.4 {the first use in sorted file order is recorded, comments are not uses} -body {
    lmap name {Both_a Both_b Default_only Tech_only} {
        list [file tail [dict get $case_table $name file]] [dict get $case_table $name line]
    }
} -result {{a.drc 5} {second.drc 4} {{} 0} {{} 0}}

test rules-5.5 {units on the case deck} -body {
    lmap name {Both_a Ratio_a Area_a Count_a Dens_a} {dict get $case_table $name unit}
} -result {um ratio um2 count fraction}

test rules-5.6 {the case deck reads back, its unused "No value" rule left out} -body {
    list [qg::rules::check $case_table $case_drc] $case_absent [lsort [dict keys $case_table]]
} -result {{} Spare_a {Area_a Both_a Both_b Count_a Default_only Dens_a Ratio_a Tech_only grid}}

# run the command line

progress "running bin/quellgen rules"
set quellgen [file join $root bin quellgen]
set output [file join $root build rules.tcl]

# Unset env keys one by one, because unsetting the whole array would
# unlink it from the environment that exec passes on.
proc run_quellgen {environment args} {
    set saved [array get ::env]
    array set ::env $environment
    set status [catch {exec [info nameofexecutable] $::quellgen {*}$args 2>@1} text options]
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved

    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] class pid code
        if {$class ne "CHILDSTATUS"} {
            error $text
        }
        regsub {\n?child process exited abnormally$} $text "" text
    }
    return [list $code $text]
}

test rules-6.1 {bin/quellgen rules writes a table that loads} -body {
    lassign [run_quellgen {} rules] code text
    qg::rules::load $output
    list $code [string match "quellgen rules: [dict size $kit_table] rules from * -> build/rules.tcl*" $text] \
        [expr {$qg::rules::table eq $kit_table}]
} -result {0 1 1}

test rules-6.2 {a run with no deck fails and leaves the good table in place} -body {
    set before [list [slurp $output] [file mtime $output]]
    set nokit [file join $scratch nokit]
    file mkdir $nokit
    lassign [run_quellgen [list PDK_ROOT $nokit QG_DRC_DIR ""] rules] code text
    list $code [string match "quellgen: DRC deck folder not found: $nokit/*" $text] \
        [expr {[list [slurp $output] [file mtime $output]] eq $before}]
} -result {1 1 1}

test rules-6.3 {a run on a garbled deck fails and leaves the good table in place} -body {
    set before [list [slurp $output] [file mtime $output]]
    set drc [copy_kit cli_garbled]
    garble [qg::rules::default_json $drc] NW_b {"0.6x"}
    lassign [run_quellgen [list QG_DRC_DIR $drc] rules] code text
    list $code [string match "quellgen: rule NW_b in *" $text] \
        [expr {[list [slurp $output] [file mtime $output]] eq $before}]
} -result {1 1 1}

test rules-6.4 {search without a cell fails, asking for one} -body {
    lassign [run_quellgen {} search] code text
    list $code $text
} -result {1 {quellgen search: give a CELL}}

test rules-6.5 {an unknown command fails with the usage} -body {
    lassign [run_quellgen {} frobnicate] code text
    list $code [string match "quellgen: unknown command frobnicate\nusage:*QG_DRC_DIR*" $text]
} -result {1 1}

progress "done"
file delete -force $scratch
cleanupTests
