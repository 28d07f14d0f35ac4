# nglog.test: which ngspice log lines void a bench run (benches/ngspice_log.tcl)
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches ngspice_log.tcl]
set cases [file join $here cases]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

test gmin-recovered {dynamic gmin stepping failed, then true gmin stepping completed: no failure} -body {
    nglog::failures [slurp [file join $cases ngspice_gmin_recovered.log]]
} -result {}

test op-failed {every operating-point method failed: the run is void} -body {
    set bad [nglog::failures [slurp [file join $cases ngspice_op_failed.log]]]
    list [expr {[lsearch -glob $bad {Error: Transient op failed*}] >= 0}] \
         [expr {[lsearch -glob $bad {*simulation(s) aborted*}] >= 0}]
} -result {1 1}

test step-failed-last {a stepping method that failed with nothing after it stands as a failure} -body {
    nglog::failures "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
} -result {{Warning: Dynamic gmin stepping failed}}

test step-recovered-then-failed {a later operating point that fails is not covered by an earlier one's success} -body {
    nglog::failures "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nWarning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
} -result {{Warning: Dynamic gmin stepping failed} {Warning: source stepping failed}}

test trim-error {the trim's own ERROR line voids the run} -body {
    nglog::failures "trim: ERROR the tail range does not reach the target\n"
} -result {{trim: ERROR the tail range does not reach the target}}

test timestep {Timestep too small voids the run} -body {
    nglog::failures "doAnalyses: TRAN:  Timestep too small; trouble with node \"x\"\n"
} -result {{doAnalyses: TRAN:  Timestep too small; trouble with node "x"}}

cleanupTests
