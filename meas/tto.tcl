# tto.tcl: time-to-oscillate and build-up time constant from a tank waveform
# tau is the log-slope of the half-cycle peak envelope between LO and HI; a driven tank that
# never regenerates, or an envelope that never reaches its limit, gives an error, not a tau
# (design review DR2). A relative waveform name is read from $SIGNOFF_DIR alone.

namespace eval tto {
    variable LO 0.005        ;# V, lower bound of the log-slope fit
    variable HI 0.040        ;# V, upper bound of the log-slope fit
    variable FLAT 0.05       ;# allowed spread of the envelope over the last 10 % of the window
    variable LIN 0.20        ;# allowed disagreement of the two half-range slopes
    variable BELOW 3         ;# half cycles below LO before the fit range
}

# Reads ngspice wrdata text: returns {times values}. Any line that is not two or more numbers is
# an error (an unparsed line is never skipped silently); blank lines and lines starting with * or #
# are comments.
proc tto::read_wave {file} {
    if {![file readable $file]} { error "tto: cannot read waveform file '$file'" }
    set f [open $file r]
    set ts {}
    set vs {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* #}} continue
        set cols [regexp -all -inline {\S+} $line]
        if {[llength $cols] < 2 || ![string is double -strict [lindex $cols 0]] \
                || ![string is double -strict [lindex $cols 1]]} {
            close $f
            error "tto: $file line $n is not 'time value': '$line'"
        }
        lappend ts [lindex $cols 0]
        lappend vs [lindex $cols 1]
    }
    close $f
    if {[llength $ts] < 3} { error "tto: $file holds fewer than three samples" }
    return [list $ts $vs]
}

# Half-cycle peak envelope of v over [t0, t1]: a list of {t |v|} pairs.
proc tto::envelope {ts vs t0 t1} {
    set tlast [lindex $ts end]
    if {$tlast < $t1} {
        error "tto: waveform ends at [fmt_ns $tlast] ns, before the window end [fmt_ns $t1] ns (truncated)"
    }
    if {[lindex $ts 0] > $t0} {
        error "tto: waveform starts at [fmt_ns [lindex $ts 0]] ns, after the window start [fmt_ns $t0] ns"
    }
    set env {}
    set n [llength $ts]
    set best -1
    set sign 0
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $ts $i]
        if {$t < $t0} continue
        if {$t > $t1} break
        set v [lindex $vs $i]
        set s [expr {$v > 0 ? 1 : ($v < 0 ? -1 : 0)}]
        if {$s == 0} continue
        if {$sign == 0} {
            set sign $s
            set best $i
            continue
        }
        if {$s != $sign} {
            # a zero crossing closes the half cycle before it
            lappend env [peak $ts $vs $best]
            set sign $s
            set best $i
            continue
        }
        if {abs($v) > abs([lindex $vs $best])} { set best $i }
    }
    # the first and the last closed half cycle may be cut by the window's edges (a quench can
    # end a half cycle early): drop both (the one still open at the end is never added)
    return [lrange $env 1 end-1]
}

# Parabolic refinement of the peak at sample i: returns {t |v|}.
proc tto::peak {ts vs i} {
    set n [llength $ts]
    set ti [lindex $ts $i]
    set yi [expr {abs([lindex $vs $i])}]
    if {$i == 0 || $i >= $n - 1} { return [list $ti $yi] }
    set v0 [lindex $vs [expr {$i - 1}]]; set vi [lindex $vs $i]; set v2 [lindex $vs [expr {$i + 1}]]
    # refine only inside one half cycle: a neighbour across a zero (or a cut) would bend the parabola
    if {$v0 * $vi <= 0 || $v2 * $vi <= 0} { return [list $ti $yi] }
    set t0 [lindex $ts [expr {$i - 1}]]; set y0 [expr {abs($v0)}]
    set t2 [lindex $ts [expr {$i + 1}]]; set y2 [expr {abs($v2)}]
    # parabola through three points (unequal spacing)
    set d0 [expr {($t0 - $ti) * ($t0 - $t2)}]
    set d1 [expr {($ti - $t0) * ($ti - $t2)}]
    set d2 [expr {($t2 - $t0) * ($t2 - $ti)}]
    if {$d0 == 0 || $d1 == 0 || $d2 == 0} { return [list $ti $yi] }
    set a [expr {$y0 / $d0 + $yi / $d1 + $y2 / $d2}]
    set b [expr {-$y0 * ($ti + $t2) / $d0 - $yi * ($t0 + $t2) / $d1 - $y2 * ($t0 + $ti) / $d2}]
    set c [expr {$y0 * $ti * $t2 / $d0 + $yi * $t0 * $t2 / $d1 + $y2 * $t0 * $ti / $d2}]
    if {$a >= 0} { return [list $ti $yi] }
    set tp [expr {-$b / (2.0 * $a)}]
    if {$tp < $t0 || $tp > $t2} { return [list $ti $yi] }
    return [list $tp [expr {$c - $b * $b / (4.0 * $a)}]]
}

# The limit the envelope settles to over the last 10 % of the window; an error where it still moves.
proc tto::limit {env t0 t1} {
    variable FLAT
    set tail [expr {$t1 - 0.1 * ($t1 - $t0)}]
    set amps {}
    foreach p $env {
        if {[lindex $p 0] >= $tail} { lappend amps [lindex $p 1] }
    }
    if {[llength $amps] < 4} {
        error "tto: fewer than four envelope peaks in the last 10 % of the window (no oscillation, or truncated)"
    }
    set hi [tcl::mathfunc::max {*}$amps]
    set lo [tcl::mathfunc::min {*}$amps]
    set mid [expr {0.5 * ($hi + $lo)}]
    if {$mid <= 0 || ($hi - $lo) / $mid > $FLAT} {
        error [format "tto: the envelope has not reached its limit: it spans %.1f to %.1f mV over the last 10 %% of the window (truncated or still growing)" \
                   [expr {$lo * 1e3}] [expr {$hi * 1e3}]]
    }
    return $mid
}

# Least-squares slope of ln(a) against t over a list of {t a}.
proc tto::log_slope {pts} {
    set n [llength $pts]
    set st 0.0; set sy 0.0; set stt 0.0; set sty 0.0
    foreach p $pts {
        lassign $p t a
        set y [expr {log($a)}]
        set st [expr {$st + $t}]; set sy [expr {$sy + $y}]
        set stt [expr {$stt + $t * $t}]; set sty [expr {$sty + $t * $y}]
    }
    set den [expr {$n * $stt - $st * $st}]
    if {$den == 0} { error "tto: degenerate fit" }
    return [expr {($n * $sty - $st * $sy) / $den}]
}

# tau in seconds from an envelope; errors for anything but exponential growth to a limit.
proc tto::tau {env t0 t1} {
    variable LO; variable HI; variable LIN; variable BELOW
    set lim [limit $env $t0 $t1]
    if {$lim < 1.5 * $HI} {
        error [format "tto: the limit %.1f mV is too small for a log-slope fit up to %.0f mV" [expr {$lim * 1e3}] [expr {$HI * 1e3}]]
    }
    set below 0
    set fit {}
    foreach p $env {
        set a [lindex $p 1]
        if {$a > $HI} break
        if {$a < $LO} {
            if {[llength $fit] == 0} { incr below } else { set fit {} }
            continue
        }
        lappend fit $p
    }
    if {$below < $BELOW} {
        error [format "tto: the envelope starts above %.0f mV (%d half cycles below it): a forced response, not a build-up" [expr {$LO * 1e3}] $below]
    }
    set mid [expr {sqrt($LO * $HI)}]
    set lower {}; set upper {}
    foreach p $fit {
        if {[lindex $p 1] < $mid} { lappend lower $p } else { lappend upper $p }
    }
    if {[llength $lower] < 4 || [llength $upper] < 4} {
        error "tto: too few envelope peaks between [expr {$LO * 1e3}] and [expr {$HI * 1e3}] mV for a log-slope ([llength $lower] + [llength $upper])"
    }
    set s [log_slope $fit]
    set sl [log_slope $lower]
    set su [log_slope $upper]
    if {$s <= 0} { error "tto: the envelope does not grow between the fit bounds" }
    if {abs($sl - $su) / $s > $LIN} {
        error [format "tto: the growth is not exponential: log-slopes %.3g and %.3g 1/ns in the lower and upper half of the fit range (a driven, sub-critical tank?)" [expr {$sl * 1e-9}] [expr {$su * 1e-9}]]
    }
    return [expr {1.0 / $s}]
}

# TTO in seconds from the window start: first crossing of half the limit.
proc tto::tto {env t0 t1} {
    set lim [limit $env $t0 $t1]
    set thr [expr {0.5 * $lim}]
    set prev {}
    foreach p $env {
        lassign $p t a
        if {$a >= $thr} {
            if {$prev eq ""} { return [expr {$t - $t0}] }
            lassign $prev tp ap
            return [expr {$tp + ($thr - $ap) * ($t - $tp) / ($a - $ap) - $t0}]
        }
        set prev $p
    }
    error "tto: the envelope never reaches half its limit"
}

proc tto::fmt_ns {t} { return [format %.3f [expr {$t * 1e9}]] }

# tclsh meas/tto.tcl FILE (tau|tto|both) T0 T1 ...: returns the lines to print
proc tto::main {argv} {
    if {[llength $argv] < 4 || ([llength $argv] - 1) % 3 != 0} {
        error "usage: tclsh meas/tto.tcl FILE (tau|tto|both) T0 T1 \[(tau|tto|both) T0 T1 ...\]"
    }
    set file [lindex $argv 0]
    # a relative name is the run folder's only, never the current folder's (a hand run's file)
    if {[file pathtype $file] eq "relative"} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "tto: '$file' is relative and SIGNOFF_DIR is not set: give the run folder's path"
        }
        set file [file join $::env(SIGNOFF_DIR) $file]
    }
    lassign [read_wave $file] ts vs
    set out {}
    set ttos {}
    foreach {what t0 t1} [lrange $argv 1 end] {
        if {$what ni {tau tto both}} { error "tto: unknown measure '$what' (tau, tto or both)" }
        if {![string is double -strict $t0] || ![string is double -strict $t1] || $t1 <= $t0} {
            error "tto: bad window '$t0' '$t1'"
        }
        set env [envelope $ts $vs $t0 $t1]
        if {$what in {tau both}} {
            lappend out "tau_ns = [fmt_ns [tau $env $t0 $t1]]"
        }
        if {$what in {tto both}} {
            set d [tto $env $t0 $t1]
            lappend ttos $d
            lappend out "tto_ns = [fmt_ns $d]"
        }
    }
    if {[llength $ttos] == 2} {
        lappend out "dtto_ns = [fmt_ns [expr {[lindex $ttos 1] - [lindex $ttos 0]}]]"
    }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tto::main $::argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
