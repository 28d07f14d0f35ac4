# seq.tcl: the sequencer's bench (signoff command bench seq, no corners): srr_seq around the
# real-number model in Icarus, benches/seq_tb.sv.
#   tclsh benches/seq.tcl [DIR]     (from the project root; DIR: $SIGNOFF_DIR, else build/seq)
# Prints failures = N; a bench that does not compile, run or finish exits non-zero.

if {[llength $argv]} {
    set dir [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir build/seq
}
file mkdir $dir

proc fail {msg} {
    puts stderr "seq: $msg"
    exit 1
}

set srcs {rtl/srr_seq.sv model/srr_model.sv benches/seq_tb.sv}
foreach f $srcs {
    if {![file exists $f]} { fail "$f is missing" }
}
set vvp [file join $dir seq_tb.vvp]
set log [file join $dir seq_tb.log]
if {[catch {exec iverilog -g2012 -Wall -s seq_tb -o $vvp {*}$srcs >& [file join $dir iverilog.log]}]} {
    fail "iverilog failed (see [file join $dir iverilog.log])"
}
# fixed seed: the bit stream, the stimulus times and the model's noise
if {[catch {exec vvp -n $vvp +seed=1 > $log 2>@1}]} {
    fail "vvp failed (see $log)"
}
set f [open $log]; set text [read $f]; close $f
foreach line [split $text \n] {
    if {[string match "FAIL*" $line] || [string match "frames*" $line]} { puts $line }
}
if {![regexp {\nseq_tb: ([0-9]+) checks, ([0-9]+) failures\n} $text -> checks failures]} {
    fail "no summary in $log"
}
if {$checks < 1000} { fail "only $checks checks in $log" }
puts "checks = $checks"
puts "failures = $failures"
