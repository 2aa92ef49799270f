# Whole sign-off run
set config [lindex $argv 0]
puts "signoff: signoff run $config"
set status [catch {exec signoff run $config >@ stdout 2>@ stderr} message options]
set report build/signoff/[file rootname [file tail $config]]/report.json
if {![file readable $report]} {
    puts "signoff: no report at $report"
    exit 1
}

# only PASS, or OPEN with every failure pending, lets the build go on
set handle [open $report]
set text [read $handle]
close $handle
if {![regexp {"verdict"\s*:\s*"([A-Z]+)"} $text -> verdict]} {
    puts "signoff: no verdict in $report"
    exit 1
}
puts "signoff: verdict $verdict"
exit [expr {$verdict in {PASS OPEN} ? 0 : 1}]
