# Ring-segment check
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval ::qg::segment {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]

    # The core supply pair. sg13g2_IOPadVss joins the layers of every rail on its
    # own, while two sg13g2_IOPadVdd would leave iovdd and iovss as two nets each.
    variable pads {sg13g2_IOPadVdd sg13g2_IOPadVss}
    variable filler sg13g2_Filler200
    variable flips {N FN}
    variable rails {vdd vss iovdd iovss}
    variable roles {pad_left filler_left cell filler_right pad_right}
    variable rules [file join $root build rules.tcl]

    # Time-outs in seconds, far above the runs on a 2-core machine
    variable timeouts {assemble 300 drc 2400 magic 1200 strip 600 place 600}

    # Keywords of Magic's .ext format that name no net. The use and merge lines of
    # a hierarchical extraction are errors, because the check reads a flat one.
    variable ext_ignored {timestamp version tech style scale resistclasses parameters device fet attr
        cap resist port killnode subcap distance abstract}

    variable usage {usage: tclsh src/segment.tcl [-jobs N] [-run FOLDER] [-flips {N FN}]
                           [-pads {LEFT RIGHT}] [-rules FILE] CELL|CELL.gds ...

  CELL          checks build/gds/CELL.gds with build/lef/CELL.lef
  CELL.gds      checks that GDS with the LEF of the same name beside it
  -jobs N       segments run at once, at most nproc (default: nproc)
  -run FOLDER   run folders go to FOLDER/CELL.FLIP (default: build/segment)
  -flips LIST   flips to check (default: N FN)
  -pads LIST    the kit's pads left and right (default: sg13g2_IOPadVdd sg13g2_IOPadVss)
  -rules FILE   rule table that gives Mn_f (default: build/rules.tcl)}
}

proc ::qg::segment::kit {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args]
}

# Wide-metal spacing Mn.f from the project's rule table
proc ::qg::segment::spacing {} {
    variable root
    variable rules

    # Source the rule table's procs only once, because sourcing them again empties a table already loaded
    if {![llength [info commands ::qg::rules::load]]} {
        source [file join $root src rules.tcl]
    }
    qg::rules::load $rules
    set value [qg::rule Mn_f]
    if {![string is double -strict $value] || $value <= 0} {
        error "rule Mn_f of $rules is '$value', not a length in um"
    }
    return $value
}

# Run a program under a time-out and return its exit code and output
proc ::qg::segment::call {step folder args} {
    variable timeouts
    set limit [dict get $timeouts $step]
    set here [pwd]
    cd $folder
    try {
        set code 0
        if {[catch {exec timeout $limit {*}$args 2>@1} output options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] eq "CHILDSTATUS"} {
                set code [lindex $status 2]
            } else {
                set code -1
                append output "\n[dict get $options -errorinfo]"
            }
        }
    } finally {
        cd $here
    }
    regsub {\n?child process exited abnormally$} $output "" output
    if {$code == 124} {
        set output "$step timed out after $limit s\n$output"
    }
    return [list $code $output]
}

proc ::qg::segment::lines {output pattern} {
    return [lsearch -all -inline -glob [split $output \n] $pattern]
}

# Read a Magic .ext file into its nets and the rail labels on them
proc ::qg::segment::read_ext {path} {
    variable ext_ignored
    variable rails
    if {![file isfile $path]} {
        error "Magic wrote no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Magic writes a node line for each node, named by one of its labels, and an
    # equiv line for each further label on it. A label on two unconnected nodes
    # would name both, so the script asks for unique names, and Magic then
    # renames all but one as NAME_uqN. A label left on two nodes is an error.
    set owner [dict create]
    set nodes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set keyword [lindex [split $line] 0]
        if {$keyword in {node substrate}} {
            if {![regexp {^\S+ "([^"]+)"} $line -> name]} {
                error "$path line $number: cannot read the node name: $line"
            }
            if {[dict exists $owner $name]} {
                error "$path line $number: two nodes are named $name"
            }
            lappend nodes $name
            dict set owner $name $name
        } elseif {$keyword eq "equiv"} {
            if {![regexp {^equiv "([^"]+)" "([^"]+)"\s*$} $line -> node label]} {
                error "$path line $number: cannot read the equiv line: $line"
            }
            if {![dict exists $owner $node] || [dict get $owner $node] ne $node} {
                error "$path line $number: equiv names $node, which no node line before it names"
            }
            if {[dict exists $owner $label] && [dict get $owner $label] ne $node} {
                error "$path line $number: label $label is on two nodes, [dict get $owner $label] and $node"
            }
            dict set owner $label $node
        } elseif {$keyword in {use merge}} {
            error "$path line $number: the extraction is not flat ($keyword)"
        } elseif {$keyword ni $ext_ignored} {
            error "$path line $number: unknown line: [string range $line 0 79]"
        }
    }
    if {![llength $nodes]} {
        error "$path has no node"
    }

    # Keep the rail labels, INSTANCE.RAIL with any _uqN taken off
    set nets [dict create]
    set labels {}
    dict for {name net} $owner {
        dict lappend nets $net $name
        set plain [regsub {_uq[0-9]+$} $name ""]
        set parts [split $plain .]
        if {[llength $parts] == 2 && [lindex $parts 1] in $rails} {
            lappend labels [list [lindex $parts 0] [lindex $parts 1] $net $name]
        }
    }
    return [dict create nets $nets labels $labels]
}

# Nets that carry a rail, each with the labels on it
proc ::qg::segment::rail_nets {extraction rail} {
    set found [dict create]
    foreach label [dict get $extraction labels] {
        lassign $label instance name net full
        if {$name eq $rail} {
            dict lappend found $net $full
        }
    }
    return $found
}

proc ::qg::segment::describe {found} {
    set parts {}
    dict for {net names} $found {
        set shown [lrange [lsort $names] 0 3]
        if {[llength $names] > 4} {
            lappend shown "and [expr {[llength $names] - 4}] more"
        }
        lappend parts "\[[join $shown {, }]\]"
    }
    return [join $parts " "]
}

# Fail for every instance that carries no label of a rail
proc ::qg::segment::missing_rails {extraction instances} {
    variable rails
    set failures {}
    foreach rail $rails {
        set seen [lsort -unique [lmap label [dict get $extraction labels] {
            if {[lindex $label 1] ne $rail} continue
            lindex $label 0
        }]]
        if {![llength $seen]} {
            lappend failures "no node for $rail"
            continue
        }
        foreach instance $instances {
            if {$instance ni $seen} {
                lappend failures "no node for $rail of $instance"
            }
        }
    }
    return $failures
}

# With the substrate ties, vdd, iovdd and the joined grounds are three nets
proc ::qg::segment::judge_tied {extraction instances} {
    set failures [missing_rails $extraction $instances]
    if {[llength $failures]} {
        return $failures
    }
    set vdd [rail_nets $extraction vdd]
    set iovdd [rail_nets $extraction iovdd]
    set ground [dict merge [rail_nets $extraction vss] [rail_nets $extraction iovss]]
    foreach {name found} [list vdd $vdd iovdd $iovdd "vss with iovss" $ground] {
        if {[dict size $found] != 1} {
            lappend failures "$name is [dict size $found] nets, not one: [describe $found]"
        }
    }
    foreach {first second} [list vdd iovdd vdd ground iovdd ground] {
        set shared [lmap net [dict keys [set $first]] {
            if {![dict exists [set $second] $net]} continue
            set net
        }]
        if {[llength $shared]} {
            lappend failures "$first and [string map {ground {vss/iovss}} $second] share net $shared"
        }
    }
    return $failures
}

# Without the substrate ties, no two rails share a net
proc ::qg::segment::judge_untied {extraction instances} {
    variable rails
    set failures [missing_rails $extraction $instances]
    if {[llength $failures]} {
        return $failures
    }
    foreach first $rails {
        foreach second [lrange $rails [expr {[lsearch $rails $first] + 1}] end] {
            set left [rail_nets $extraction $first]
            set right [rail_nets $extraction $second]
            foreach net [dict keys $left] {
                if {[dict exists $right $net]} {
                    lappend failures "$first and $second meet in metal on one net:\
                        [describe [dict create $net [concat [dict get $left $net] [dict get $right $net]]]]"
                }
            }
        }
    }
    return $failures
}

# Rule counts of a DRC report, or an error when it cannot be read
proc ::qg::segment::read_drc {report} {
    variable root
    lassign [call assemble [pwd] [qg::python] [file join $root src segment.py] drc-report $report] code output
    if {$code ni {0 1}} {
        error "cannot judge the DRC report: [string trim $output]"
    }
    set counts [dict create]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^drc: (\S+) (\d+)$} $line -> rule count]} {
            dict set counts $rule $count
        } elseif {![regexp {^drc: \d+ rules checked} $line]} {
            error "cannot judge the DRC report: unparsed line: $line"
        }
    }
    if {($code == 1) != ([dict size $counts] > 0)} {
        error "cannot judge the DRC report: exit code $code with [dict size $counts] rules listed"
    }
    return $counts
}

# Magic batch script for one extraction
proc ::qg::segment::magic_script {gds top} {
    return [string map [list @GDS@ [list $gds] @TOP@ [list $top]] {# Magic extraction of a ring segment, written by src/segment.tcl
if {[catch {
    gds readonly true
    gds read @GDS@
    load @TOP@
    flatten @TOP@_flat
    load @TOP@_flat
    extract path [pwd]
    extract no capacitance
    extract no coupling
    extract no resistance
    extract no adjust
    extract do unique
    extract all
} message]} {
    puts "segment: Magic failed: $message"
    exit 1
}
puts "segment: Magic extracted @TOP@_flat"
quit -noprompt
}]
}

proc ::qg::segment::extract {folder gds top} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder extract.tcl] w]
    puts -nonewline $handle [magic_script $gds $top]
    close $handle
    lassign [call magic $folder magic -dnull -noconsole \
        -rcfile [kit libs.tech magic ihp-sg13g2.magicrc] extract.tcl] code output
    set log [open [file join $folder magic.log] w]
    puts -nonewline $log $output
    close $log
    if {$code != 0 || ![llength [lines $output "segment: Magic extracted*"]]} {
        error "Magic extraction of $gds failed (exit code $code, see [file join $folder magic.log])"
    }
    return [read_ext [file join $folder ${top}_flat.ext]]
}

proc ::qg::segment::say {tag message} {
    puts "$tag: $message"
    flush stdout
}

proc ::qg::segment::elapsed {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Resolve CELL or CELL.gds into the cell's name and files
proc ::qg::segment::resolve {spec} {
    variable root
    if {[file extension $spec] eq ".gds"} {
        set gds [file normalize $spec]
        return [list [file rootname [file tail $gds]] $gds [file rootname $gds].lef]
    }
    return [list $spec [file join $root build gds $spec.gds] [file join $root build lef $spec.lef]]
}

# Check one cell in one flip and return 1 when it passes
proc ::qg::segment::check {spec flip runs pads} {
    lassign [resolve $spec] cell gds lef
    set tag "segment $cell $flip"
    set folder [file join $runs $cell.$flip]
    file delete -force $folder
    file mkdir $folder
    set notes {}
    try {
        set steps [steps $tag $folder $gds $lef $flip $pads notes]
    } on error {message} {
        set steps [list [list check fail - [list "the check stopped: $message"]]]
    }

    # Report every step and the verdict
    set failed [lmap step $steps {
        if {[lindex $step 1] eq "pass"} continue
        lindex $step 0
    }]
    set passed [expr {![llength $failed] && [llength $steps] == 5}]
    set report [file join $folder report.txt]
    write_report $report $cell $flip $gds $lef $pads $steps $notes $passed
    foreach step $steps {
        foreach message [lindex $step 3] {
            say $tag "[lindex $step 0]: $message"
        }
    }
    if {$passed} {
        say $tag "PASS ($report)"
    } else {
        say $tag "FAIL ([join $failed {, }]) ($report)"
    }
    return $passed
}

# Run the steps, each as {name result seconds messages}
proc ::qg::segment::steps {tag folder gds lef flip pads notesName} {
    variable root
    variable filler
    variable roles
    upvar 1 $notesName notes
    set python [qg::python]
    set tool [file join $root src segment.py]
    set segment [file join $folder segment.gds]
    set layout [file join $folder segment.json]
    set steps {}

    # Assemble the segment and compare the rails at each abutment
    say $tag "assembling [join $pads { | }] around the cell"
    set start [clock milliseconds]
    if {[catch {spacing} spacing]} {
        lappend steps [list assemble fail [elapsed $start] [list "no wide-metal spacing: $spacing"]]
        return $steps
    }
    lappend notes "wide-metal spacing Mn.f: $spacing um"
    lassign [call assemble $folder $python $tool assemble --gds $gds --lef $lef --flip $flip \
        --kit-gds [kit libs.ref sg13g2_io gds sg13g2_io.gds] --kit-lef [kit libs.ref sg13g2_io lef sg13g2_io.lef] \
        --pads {*}$pads --filler $filler --spacing $spacing --out $folder] code output
    if {$code ni {0 1} || ![file isfile $segment] || ![file isfile $layout]} {
        set message [regsub -all -line {^segment: } [string trim $output] ""]
        lappend steps [list assemble fail [elapsed $start] [list "the segment was not built: $message"]]
        return $steps
    }
    lappend steps [list assemble pass [elapsed $start] {}]
    foreach line [lines $output "segment: pad_left*"] {
        lappend notes "placed: [string range $line 9 end]"
    }
    foreach line [lines $output "segment: freed at*"] {
        lappend notes [string range $line 9 end]
    }
    set failures [lmap line [lines $output "segment: edge check:*"] {string range $line 9 end}]
    if {$code == 1 && ![llength $failures]} {
        lappend failures "the edge check failed without naming an edge"
    }
    lappend steps [list edges [expr {$code == 0 && ![llength $failures] ? "pass" : "fail"}] - $failures]

    # Run the kit's DRC deck without its density rules. run_drc.py gives every deck
    # the thread count of --density_thr, nproc by default, so one thread is asked
    # for to keep a segment on one core, as -jobs counts them.
    say $tag "kit DRC without density"
    set drc [file join $folder drc]
    set start [clock milliseconds]
    lassign [call drc $folder $python [kit libs.tech klayout tech drc run_drc.py] \
        --path $segment --topcell segment --run_dir $drc --no_density --density_thr 1] code output
    set seconds [elapsed $start]
    set handle [open [file join $folder drc.log] w]
    puts -nonewline $handle $output
    close $handle
    try {
        set reports [glob -nocomplain -directory $drc *.lyrdb]
        if {$code ni {0 1}} {
            error "run_drc.py exited with $code (see [file join $folder drc.log])"
        }
        if {[llength $reports] != 1} {
            error "run_drc.py left [llength $reports] reports in $drc, not one"
        }
        set counts [read_drc [lindex $reports 0]]
        if {$code == 0 && [dict size $counts]} {
            error "run_drc.py passed, yet its report lists [dict keys $counts]"
        }
        if {$code == 1 && ![dict size $counts]} {
            error "run_drc.py failed, yet its report lists no violation (see [file join $folder drc.log])"
        }
        set messages [lmap {rule count} $counts {string cat "DRC $rule: $count"}]
        lappend steps [list drc [expr {[dict size $counts] ? "fail" : "pass"}] $seconds $messages]
    } on error {message} {
        lappend steps [list drc fail $seconds [list $message]]
    }

    # Extract with the substrate ties. Magic names the instances of a cell CELL_0, CELL_1 and so on.
    say $tag "Magic extraction with the substrate ties"
    set start [clock milliseconds]
    try {
        set instances {}
        foreach {name count} [cell_counts [read_segment $layout]] {
            for {set index 0} {$index < $count} {incr index} {
                lappend instances ${name}_$index
            }
        }
        set failures [judge_tied [extract [file join $folder tied] $segment segment] $instances]
        lappend steps [list tied [expr {[llength $failures] ? "fail" : "pass"}] [elapsed $start] $failures]
    } on error {message} {
        lappend steps [list tied fail [elapsed $start] [list $message]]
    }

    # Extract a flat copy without the contacts of any substrate tap
    say $tag "Magic extraction with the substrate ties left out"
    set start [clock milliseconds]
    set untied [file join $folder untied]
    file mkdir $untied
    set copy [file join $untied segment_untied.gds]
    try {
        lassign [call strip $folder $python $tool strip --gds $segment --json $layout --out $copy] code output
        if {$code != 0} {
            error "the copy without substrate ties was not built: [string trim $output]"
        }
        foreach line [lines $output "segment: removed*"] {
            lappend notes [string range $line 9 end]
        }
        set failures [judge_untied [extract [file join $untied magic] $copy segment_untied] $roles]

        # Name the place where the grounds meet
        if {[lsearch -glob $failures "vss and iovss meet*"] >= 0} {
            say $tag "looking for the place where vss meets iovss"
            lassign [call place $folder $python $tool place --gds $segment --json $layout] code output
            if {$code != 0} {
                lappend failures "the place was not found: [string trim $output]"
            } else {
                lappend failures {*}[lines $output "place: *"]
            }
        }
        lappend steps [list untied [expr {[llength $failures] ? "fail" : "pass"}] [elapsed $start] $failures]
    } on error {message} {
        lappend steps [list untied fail [elapsed $start] [list $message]]
    }
    return $steps
}

proc ::qg::segment::read_segment {path} {
    package require json
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [lmap instance [dict get [json::json2dict $text] instances] {dict get $instance cell}]
}

proc ::qg::segment::cell_counts {cells} {
    set counts [dict create]
    foreach cell $cells {
        dict incr counts $cell
    }
    return $counts
}

proc ::qg::segment::write_report {path cell flip gds lef pads steps notes passed} {
    set text "# Ring-segment check of $cell in flip $flip, written by src/segment.tcl\n\n"
    append text "cell: $cell\nflip: $flip\ngds: $gds\nlef: $lef\npads: [join $pads {, }]\n"
    foreach note $notes {
        append text "$note\n"
    }
    append text "\n[format {%-9s %-8s %8s} step result seconds]\n"
    set names {}
    foreach step $steps {
        lassign $step name result seconds
        lappend names $name
        append text "[format {%-9s %-8s %8s} $name $result $seconds]\n"
    }
    foreach name {assemble edges drc tied untied} {
        if {$name ni $names} {
            append text "[format {%-9s %-8s %8s} $name "not run" -]\n"
        }
    }
    append text "\nThe DRC step runs the kit's run_drc.py with --no_density. Density is judged on the filled chip\
        and not on a cell, because the kit's own pads and fillers fail the density rules on their own:\
        sg13g2_IOPadVdd alone fails M1.j, M2.j, M3.k, M4.k, M5.k and TM1.d, and sg13g2_Filler200 alone\
        fails AFil.g, GFil.g and M2.j.\n"
    foreach step $steps {
        if {[llength [lindex $step 3]]} {
            append text "\n[lindex $step 0]:\n"
            foreach message [lindex $step 3] {
                append text "  $message\n"
            }
        }
    }
    append text "\n[expr {$passed ? "PASS" : "FAIL"}]\n"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run segments as child processes, at most jobs at once
proc ::qg::segment::pool {jobs runs pads queue} {
    variable script
    variable rules
    variable running 0
    variable results {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue item]
            lassign $item spec flip
            set command [list [info nameofexecutable] $script -jobs 1 -run $runs -flips $flip -pads $pads -rules $rules $spec]
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0 -buffering line
            fileevent $channel readable [list ::qg::segment::relay $channel $item]
            incr running
        }
        vwait ::qg::segment::running
    }
    return $results
}

proc ::qg::segment::relay {channel item} {
    variable running
    variable results
    while {[gets $channel line] >= 0} {
        puts $line
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set passed [expr {![catch {close $channel}]}]
    lappend results [list {*}$item $passed]
    incr running -1
}

proc ::qg::segment::main {argv} {
    variable usage
    variable rules
    variable pads
    variable flips
    variable root
    set jobs [exec nproc]
    set runs [file join $root build segment]
    set chosen_pads $pads
    set chosen_flips $flips
    set specs {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            -jobs - -run - -flips - -pads - -rules {
                if {![llength $argv]} {
                    error "$word needs a value\n$usage"
                }
                set argv [lassign $argv value]
                switch -- $word {
                    -jobs {
                        if {![string is integer -strict $value] || $value < 1} {
                            error "-jobs takes a count, not $value"
                        }
                        set jobs [expr {min($value, [exec nproc])}]
                    }
                    -run { set runs [file normalize $value] }
                    -flips { set chosen_flips $value }
                    -pads { set chosen_pads $value }
                    -rules { set rules [file normalize $value] }
                }
            }
            -h - -help - --help {
                puts $usage
                return 0
            }
            -* {
                error "unknown option $word\n$usage"
            }
            default {
                lappend specs $word
            }
        }
    }
    if {![llength $specs]} {
        error "no cell given\n$usage"
    }
    foreach flip $chosen_flips {
        if {$flip ni {N FN}} {
            error "flip $flip is not a ring placement (N or FN)"
        }
    }
    if {[llength $chosen_pads] != 2} {
        error "-pads takes two kit pads, left and right, not: $chosen_pads"
    }
    file mkdir $runs

    set queue {}
    foreach spec $specs {
        foreach flip $chosen_flips {
            lappend queue [list $spec $flip]
        }
    }
    if {$jobs == 1 || [llength $queue] == 1} {
        set results [lmap item $queue {
            lassign $item spec flip
            list $spec $flip [check $spec $flip $runs $chosen_pads]
        }]
    } else {
        set results [pool $jobs $runs $chosen_pads $queue]
    }

    set failed [lmap result $results {
        lassign $result spec flip passed
        if {$passed} continue
        string cat [lindex [resolve $spec] 0] " " $flip
    }]
    if {[llength $results] > 1} {
        set summary "[llength $results] segments, [expr {[llength $results] - [llength $failed]}] pass"
        if {[llength $failed]} {
            append summary ", failed: [join $failed {, }]"
        }
        puts "segment: $summary"
    }
    return [expr {[llength $failed] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq $::qg::segment::script} {
    if {[catch {::qg::segment::main $argv} status]} {
        puts stderr "segment: $status"
        exit 2
    }
    exit $status
}
