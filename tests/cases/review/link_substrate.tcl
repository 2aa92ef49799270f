# Link substrate probe
#   tclsh tests/cases/review/link_substrate.tcl    (make review runs it)

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach file {files spice corners} {
    source [file join $root src $file.tcl]
}
set folder [file join $root build review link_substrate]
file mkdir $folder

# Ten npn13G2 of Nx = 10 each way with ideal wires. Each variant gives the pins c b e bn of both sets:
# as built (base-collector diodes, substrate on vss), the substrate on iovss instead, and the diodes
# from vss made of base-emitter junctions with their collectors on vss.
set variants {
    built          {{iovss 0 0 0} {0 iovss iovss 0}}
    iovss_substrate {{iovss 0 0 iovss} {0 iovss iovss iovss}}
    base_emitter    {{0 0 iovss 0} {0 iovss iovss 0}}
}

proc deck {pins header offset} {
    set lines [list "link substrate probe" ".include $header"]
    lassign $pins forward backward
    for {set index 1} {$index <= 10} {incr index} {
        lappend lines "xf$index $forward npn13G2 Nx=10" "xr$index $backward npn13G2 Nx=10"
    }
    lappend lines "voff iovss 0 $offset" ".control" "op" "let leak = abs(i(voff)) * 1e9" \
        {echo "leak_na = $&leak"} ".endc" ".end"
    return [join $lines \n]\n
}

# leakage at both ground offsets, each corner that a leakage row names
foreach corner [qg::corners::read [file join $root signoff quellgen.limits.toml]] {
    set name [dict get $corner name]
    if {$name eq "slow_25"} {
        continue
    }
    set header [file join $folder $name.spice]
    qg::write_file [qg::corners::header $corner] $header
    dict for {variant pins} $variants {
        set figures {}
        foreach offset {-0.3 0.3} {
            set result [qg::spice::run [file join $folder ${name}_${variant}_$offset] [deck $pins $header $offset] {leak_na}]
            lappend figures [format "%.3g nA at %+.1f V" [dict get $result leak_na] $offset]
        }
        puts "link_substrate: $name, $variant: [join $figures {, }]"
    }
}
