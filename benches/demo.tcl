# demo.tcl: the main job. Runs the receiver bench rx500 at the typical corner through signoff
# (trim, then shrsr9 with srr_seq in d_cosim, pattern 01 at -60 dBm), then prints the codes found,
# the decoded bits and the held differences from that run. Exits 1 when the run fails.
#   tclsh benches/demo.tcl [signoff/shrsr9.toml]
set config [expr {[llength $argv] ? [lindex $argv 0] : "signoff/shrsr9.toml"}]
if {[catch {exec signoff sim $config rx500 --corner tt 2>@1} out]} {
    puts $out
    puts stderr "demo: the rx500 run failed"
    exit 1
}
set log build/signoff/[file rootname [file tail $config]].sim.rx500/spec/rx500/tt/command.log
if {![file exists $log]} {
    puts stderr "demo: $log is missing"
    exit 1
}
set f [open $log]; set text [read $f]; close $f
set bits {}; set diffs {}; set codes {}; set other {}
foreach line [split $text \n] {
    if {[regexp {^data_bit = (\d)} $line -> b]} { lappend bits $b }
    if {[regexp {^diff_mv = (\S+)} $line -> d]} { lappend diffs $d }
    if {[regexp {^(f1_code|f2_code|tail_code) = (\S+)} $line -> k v]} { lappend codes "$k $v" }
    if {[regexp {^(errors|power_mw|energy_nj|run_s) = (\S+)} $line -> k v]} { lappend other "$k $v" }
}
if {![llength $bits]} {
    puts stderr "demo: no decoded bit in $log"
    exit 1
}
puts "shrsr9 at 500 kb/s, typical corner, -60 dBm, pattern 01 sent"
puts "  trim codes:       [join $codes {, }]"
puts "  decoded bits:     [join $bits {}]"
puts "  held differences: [join $diffs { mV, }] mV (right sign for each bit)"
puts "  [join $other {, }]"
puts "  run folder:       [file dirname $log]"
