# sweep.tcl: the table of make sweep (rx500 at tt over the input power)
# usage: tclsh meas/sweep.tcl build/sweep -80 -70 ...
# Writes DIR/table.md (rows for doc/sweep.md) and DIR/sweep.dat (for make plots). A point whose
# bench failed stays in both, with the reason; a point that did not run at all fails this script.

proc die {msg} {
    puts stderr "sweep: $msg"
    exit 1
}
if {[llength $argv] < 2} { die "usage: tclsh meas/sweep.tcl DIR DBM ..." }
set dir [lindex $argv 0]
set points [lsort -real [lrange $argv 1 end]]

proc slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# figures and the failure reason of one point
proc point {dir dbm} {
    set rcf [file join $dir p$dbm.rc]
    if {![file exists $rcf]} { die "$rcf is missing: the point $dbm dBm did not run" }
    set rc [string trim [slurp $rcf]]
    set logs [glob -nocomplain [file join $dir p$dbm spec rx500 * command.log]]
    if {[llength $logs] != 1} {
        die "[llength $logs] command.log files for $dbm dBm under [file join $dir p$dbm] (one due)"
    }
    set log [lindex $logs 0]
    set run [file dirname $log]
    set d [dict create rc $rc run $run diff {} margin {} errors "" power "" reason ""]
    foreach line [split [slurp $log] \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> k v]} {
            switch $k {
                diff_mv        { dict lappend d diff $v }
                hold_margin_mv { dict lappend d margin $v }
                errors         { dict set d errors $v }
                power_mw       { dict set d power $v }
            }
        } elseif {[string match "rx: *" $line] && ![string match "rx: tone *" $line]} {
            dict set d reason [string range $line 4 end]
        }
    }
    # complete: errors and power printed, two data frames
    if {[dict get $d errors] eq "" || [dict get $d power] eq "" || [llength [dict get $d diff]] != 2} {
        if {[dict get $d reason] eq ""} {
            set out [split [string trim [slurp [file join $dir p$dbm.log]]] \n]
            dict set d reason "no figures (exit $rc): [lindex $out end]"
        }
        dict set d status failed
    } else {
        dict set d status ok
    }
    return $d
}

set md [open [file join $dir table.md] w]
set dat [open [file join $dir sweep.dat] w]
puts $md "| P_in (dBm) | errors | held difference bit 0 / bit 1 (mV) | least hold margin (mV) | power (mW) | result |"
puts $md "|---|---|---|---|---|---|"
puts $dat "# make sweep: rx500 at tt, 27 C, 1.8 V; pin_dbm errors diff0_mv diff1_mv (bit 0, bit 1)"
foreach p $points {
    set d [point $dir $p]
    if {[dict get $d status] eq "failed"} {
        puts $md "| $p | | | | | run failed: [dict get $d reason] |"
        puts $dat "# $p failed: [dict get $d reason]"
        continue
    }
    lassign [dict get $d diff] d0 d1
    set e [dict get $d errors]
    set m [tcl::mathfunc::min {*}[dict get $d margin]]
    # 30 mV: the held_difference row's limit at -60 dBm
    set res [expr {$e == 0 ? "decoded" : $e == 1 ? "1 error" : "$e errors"}]
    if {min($d0, $d1) < 30} { append res ", held difference under 30 mV" }
    puts $md [format "| %s | %s | %.2f / %.2f | %.1f | %.4f | %s |" $p $e $d0 $d1 $m [dict get $d power] $res]
    puts $dat "$p $e $d0 $d1"
}
close $md
close $dat
puts [slurp [file join $dir table.md]]
