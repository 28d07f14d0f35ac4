# all.tcl: runs every tests/*.test with tcltest and ends on one line 'tcltest: N passed, N failed'.
# Exits 1 where a test failed that is not listed as a known miss in tests/misses (one test name a
# line, with its reason after a #); known misses are printed and don't fail the run.
set here [file dirname [file normalize [info script]]]
set misses {}
set mfile [file join $here misses]
if {[file exists $mfile]} {
    foreach line [split [string trim [read [set fh [open $mfile]]]] \n] {
        set name [string trim [lindex [split $line #] 0]]
        if {$name ne ""} { lappend misses $name }
    }
    close $fh
}
# run the tests in a child interpreter and read tcltest's own report lines
set out [open |[list [info nameofexecutable] << "
package require tcltest
file mkdir /tmp/shrsr9-tcltest
::tcltest::configure -testdir [list $here] -tmpdir /tmp/shrsr9-tcltest -file *.test -singleproc 1 -verbose {pass error}
::tcltest::runAllTests
"] r]
set passed 0
set failed 0
set unexpected {}
while {[gets $out line] >= 0} {
    puts $line
    if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
        incr failed
        if {$name ni $misses} { lappend unexpected $name } else { puts "known miss: $name" }
    }
    if {[regexp {^\+\+\+\+ (\S+) PASSED} $line]} { incr passed }
}
if {[catch {close $out} err]} { puts $err }
puts "tcltest: $passed passed, $failed failed"
if {[llength $unexpected]} {
    puts "unexpected failures: $unexpected"
    exit 1
}
if {$passed == 0} { puts "no test ran"; exit 1 }
