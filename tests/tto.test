# tto.test: tcltest cases for meas/tto.tcl on the synthetic envelopes of tests/cases/
# (written by tests/gen_cases.tcl; the known taus and TTOs are in each file's header).
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas tto.tcl]
set cases [file join $here cases]

# runs the program part and returns its lines, or the error
proc run_tto {args} { return [tto::main $args] }
proc figure {lines name} {
    set out {}
    foreach l $lines { if {[regexp "^$name = (\\S+)$" $l -> v]} { lappend out $v } }
    return $out
}
proc near {x want tol} { return [expr {abs($x - $want) <= $tol}] }

set f1 [file join $cases buildup_f1_faster.dat]
set f2 [file join $cases buildup_f2_faster.dat]
set S1 {100e-9 900e-9}
set S2 {1000e-9 1800e-9}

test tau-f1-faster {tau of both samples, f1 first: 100 and 110 ns within 3 %} -body {
    lassign [figure [run_tto $f1 tau {*}$S1 tau {*}$S2] tau_ns] a b
    list [near $a 100 3] [near $b 110 3.3]
} -result {1 1}

test tto-f1-faster {TTO 420 and 540 ns within 2 ns; dTTO positive (f1 built up first)} -body {
    set l [run_tto $f1 tto {*}$S1 tto {*}$S2]
    lassign [figure $l tto_ns] a b
    set d [figure $l dtto_ns]
    list [near $a 420 2] [near $b 540 2] [near $d 120 3] [expr {$d > 0}]
} -result {1 1 1 1}

test both-f2-faster {the other order: tau 90 and 100 ns, TTO 560 and 400 ns, dTTO negative} -body {
    set l [run_tto $f2 both {*}$S1 both {*}$S2]
    lassign [figure $l tau_ns] ta tb
    lassign [figure $l tto_ns] a b
    set d [figure $l dtto_ns]
    list [near $ta 90 2.7] [near $tb 100 3] [near $a 560 2] [near $b 400 2] [expr {$d < 0}]
} -result {1 1 1 1 1}

test truncated-file {a waveform that ends inside the window fails with a clear error} -body {
    run_tto [file join $cases buildup_truncated.dat] tau {*}$S1
} -returnCodes error -match glob -result {*before the window end*truncated*}

test truncated-growth {a window that ends before the envelope reaches its limit fails} -body {
    run_tto [file join $cases buildup_truncated.dat] tau 100e-9 550e-9
} -returnCodes error -match glob -result {*has not reached its limit*}

test truncated-tto {TTO too needs the limit} -body {
    run_tto [file join $cases buildup_truncated.dat] tto 100e-9 550e-9
} -returnCodes error -match glob -result {*has not reached its limit*}

test driven-subcritical {a driven sub-critical envelope 1 - e^(-t/tau) gives no tau (DR2)} -body {
    run_tto [file join $cases driven_subcritical.dat] tau {*}$S1
} -returnCodes error -match glob -result {*forced response*}

test driven-not-exponential {the log-slope test alone also refuses the driven envelope} -setup {
    set keep $tto::BELOW
    set tto::BELOW 0
} -body {
    run_tto [file join $cases driven_subcritical.dat] tau {*}$S1
} -cleanup {
    set tto::BELOW $keep
} -returnCodes error -match glob -result {*not exponential*}

test unparsed-line {an unparsed line is an error, never skipped} -setup {
    set bad [makeFile "0 0\n1e-9 oops\n2e-9 0\n" bad.dat]
} -body {
    run_tto $bad tau 0 2e-9
} -returnCodes error -match glob -result {*is not 'time value'*}

test missing-file {a missing file is an error} -body {
    run_tto [file join $cases no_such_file.dat] tau {*}$S1
} -returnCodes error -match glob -result {*cannot read*}

test program-exit {the program's exit status is 1 on an error, not only its message} -body {
    set rc [catch {exec [info nameofexecutable] [file join $root meas tto.tcl] \
        [file join $cases driven_subcritical.dat] tau {*}$S1} msg opts]
    set code [dict get $opts -errorcode]
    list $rc [lrange $code 0 0] [lindex $code end] [string match *forced* $msg]
} -result {1 CHILDSTATUS 1 1}

# a file of the same name in the current folder (a hand run's) must never be read
proc in_folder {cwd sdir args} {
    set keep [pwd]
    set had [info exists ::env(SIGNOFF_DIR)]
    if {$had} { set old $::env(SIGNOFF_DIR) }
    cd $cwd
    if {$sdir eq ""} { unset -nocomplain ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $sdir }
    set rc [catch {tto::main $args} res]
    cd $keep
    if {$had} { set ::env(SIGNOFF_DIR) $old } else { unset -nocomplain ::env(SIGNOFF_DIR) }
    return [list $rc $res]
}

test run-folder-only {a relative file is read from SIGNOFF_DIR, not from the current folder} -setup {
    set cwd [makeDirectory hand_run]
    set run [makeDirectory run_folder]
    file copy -force $f1 [file join $cwd osc_tank.dat]
    file copy -force $f2 [file join $run osc_tank.dat]
} -body {
    lassign [in_folder $cwd $run osc_tank.dat tau {*}$S1] rc lines
    list $rc [near [figure $lines tau_ns] 90 2.7]
} -cleanup {
    removeDirectory hand_run
    removeDirectory run_folder
} -result {0 1}

test run-folder-missing {with no file in the run folder, the current folder's is not read} -setup {
    set cwd [makeDirectory hand_run]
    set run [makeDirectory run_folder]
    file copy -force $f1 [file join $cwd osc_tank.dat]
} -body {
    lassign [in_folder $cwd $run osc_tank.dat tau {*}$S1] rc msg
    list $rc [string match *cannot\ read* $msg]
} -cleanup {
    removeDirectory hand_run
    removeDirectory run_folder
} -result {1 1}

test run-folder-unset {a relative file with no SIGNOFF_DIR is an error} -setup {
    set cwd [makeDirectory hand_run]
    file copy -force $f1 [file join $cwd osc_tank.dat]
} -body {
    lassign [in_folder $cwd "" osc_tank.dat tau {*}$S1] rc msg
    list $rc [string match *SIGNOFF_DIR* $msg]
} -cleanup {
    removeDirectory hand_run
} -result {1 1}

test program-prints {the program prints name = number lines} -body {
    set out [exec [info nameofexecutable] [file join $root meas tto.tcl] $f1 tau {*}$S1]
    regexp {^tau_ns = [0-9.]+$} $out
} -result 1

cleanupTests
