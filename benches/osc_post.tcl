# osc_post.tcl: the osc bench's build-up figures, from its own run folder only.
#   tclsh benches/osc_post.tcl RUN_DIR
# Reads RUN_DIR/osc_tank.dat (the differential tank voltage) and RUN_DIR/osc_trim.txt (the
# trim's AC tau at f1 and at f2, seconds). Frame 2 (no tone, kicked) gives tau; frame 1
# (the -60 dBm tone at f1) gives the TTO of the f1 and the f2 sample.

source meas/tto.tcl

proc osc_post {dir} {
    if {$dir eq "" || [file pathtype $dir] ne "absolute" || ![file isdirectory $dir]} {
        error "osc_post: give the run folder as an absolute path (got '$dir')"
    }
    lassign [tto::read_wave [file join $dir osc_tank.dat]] ts vs
    set f [open [file join $dir osc_trim.txt] r]
    set ac [regexp -all -inline {\S+} [read $f]]
    close $f
    if {[llength $ac] != 2 || ![string is double -strict [lindex $ac 0]] \
            || ![string is double -strict [lindex $ac 1]]} {
        error "osc_post: osc_trim.txt does not hold the two AC taus: '$ac'"
    }
    set out {}
    # frame 2: S1 2100-2900 ns at f1, S2 3000-3800 ns at f2
    set taus {}
    foreach {t0 t1} {2100e-9 2900e-9 3000e-9 3800e-9} {
        set env [tto::envelope $ts $vs $t0 $t1]
        set tau [tto::tau $env $t0 $t1]
        lappend taus $tau
        lappend out "tau_ns = [tto::fmt_ns $tau]"
    }
    foreach tau $taus tac $ac {
        lappend out [format "tau_err_pct = %.2f" [expr {100.0 * ($tau - $tac) / $tac}]]
    }
    lappend out [format "tau_ratio = %.4f" [expr {[lindex $taus 1] / [lindex $taus 0]}]]
    # frame 1: S1 100-900 ns at f1, S2 1000-1800 ns at f2, the tone at f1 throughout
    set ttos {}
    foreach {t0 t1} {100e-9 900e-9 1000e-9 1800e-9} {
        set env [tto::envelope $ts $vs $t0 $t1]
        set d [tto::tto $env $t0 $t1]
        lappend ttos $d
        lappend out "tto_ns = [tto::fmt_ns $d]"
    }
    lappend out "dtto_ns = [tto::fmt_ns [expr {[lindex $ttos 1] - [lindex $ttos 0]}]]"
    return $out
}

if {[catch {osc_post [lindex $argv 0]} lines]} {
    puts stderr $lines
    exit 1
}
puts [join $lines \n]
