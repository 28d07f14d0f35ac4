# flow.tcl: srr_seq through the kit's stock OpenROAD flow (ORFS, sky130hd), then OpenSTA
# on the routed database at the slow and fast corners, one corner a session.
#   tclsh flow/flow.tcl [WORK]     (from the project root; make flow)
# WORK: $SIGNOFF_DIR/flow under signoff (the flow bench), else build/flow.
# The flow's own `make lvs` fails as installed; it is not run, and nothing here stands in.

set root [pwd]
if {[llength $argv]} {
    set work [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join $::env(SIGNOFF_DIR) flow]
} else {
    set work build/flow
}
set work [file normalize $work]

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

foreach v {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set hd_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
# the kit's slow and fast corners, as in flow/config.mk
set corners [list slow $hd_lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
                  fast $hd_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib]
foreach {c lib} $corners {
    if {![file exists $lib]} { fail "$lib is missing" }
}

# a fresh run every time
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set t0 [clock seconds]
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file normalize flow/config.mk] \
                WORK_HOME=$work finish >& $log}]} {
    set f [open $log]; set lines [split [read $f] \n]; close $f
    fail "ORFS stopped (see $log):\n[join [lrange $lines end-15 end] \n]"
}
puts "flow_minutes = [format %.1f [expr {([clock seconds] - $t0) / 60.0}]]"

set res [file join $work results sky130hd srr_seq base]
set logs [file join $work logs sky130hd srr_seq base]
foreach f [list $res/6_final.odb $res/6_final.spef $logs/5_2_route.json] {
    if {![file exists $f]} { fail "$f is missing" }
}

# VIOLATIONS: the detailed router's DRC count
set f [open $logs/5_2_route.json]; set text [read $f]; close $f
if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $text -> violations]} {
    fail "no DRC count in $logs/5_2_route.json"
}

# SLACK: the routed database with the flow's RC extraction, clocks propagated
set worst {}
foreach {c lib} $corners {
    set sta [file join $work sta_$c.tcl]
    set f [open $sta w]
    puts $f "read_liberty $lib
read_db $res/6_final.odb
read_sdc [file join $root flow srr_seq.sdc]
read_spef $res/6_final.spef
set_propagated_clock \[all_clocks\]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts \"slack_max \[sta::worst_slack -max\]\"
puts \"slack_min \[sta::worst_slack -min\]\""
    close $f
    set stalog [file join $work sta_$c.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $sta >& $stalog}]} {
        fail "openroad on $sta failed (see $stalog)"
    }
    set f [open $stalog]; set text [read $f]; close $f
    foreach kind {max min} {
        if {![regexp "\nslack_$kind (\[-+0-9.eE\]+)\n" $text -> s] || abs($s) > 1e6} {
            fail "no finite $kind slack in $stalog"
        }
        set name [expr {$kind eq "max" ? "setup" : "hold"}]
        puts "${name}_slack_${c}_ns = [format %.3f $s]"
        if {![dict exists $worst $name] || $s < [dict get $worst $name]} {
            dict set worst $name $s
        }
    }
}
puts "setup_slack_ns = [format %.3f [dict get $worst setup]]"
puts "hold_slack_ns = [format %.3f [dict get $worst hold]]"
puts "violations = $violations"
