# ngspice_log.tcl: which lines of an ngspice log void a run (sourced by the bench drivers)

namespace eval nglog {
    # lines that fail a run
    variable FATAL {{*error*} {*timestep too small*} {*aborted*} {*iteration limit*} {*failed*}}
    # an operating-point method that failed, and the later line that says another one
    # succeeded: ngspice goes from dynamic gmin to true gmin to source stepping
    variable STEP_FAILED {{*gmin stepping failed*} {*source stepping failed*}}
    variable STEP_DONE {{*gmin stepping completed*} {*source stepping completed*}}
}

# The lines of TEXT that void the run. A stepping method that failed is a warning only when a
# later line says that a following method completed; the last failed method stands otherwise.
proc nglog::failures {text} {
    variable FATAL
    variable STEP_FAILED
    variable STEP_DONE
    set bad {}
    set pending {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "trim: CHECK*" $line]} continue
        set step 0
        foreach pat $STEP_FAILED {
            if {[string match -nocase $pat $line]} { set step 1; break }
        }
        if {$step} { lappend pending $line; continue }
        set done 0
        foreach pat $STEP_DONE {
            if {[string match -nocase $pat $line]} { set done 1; break }
        }
        if {$done} { set pending {}; continue }
        foreach pat $FATAL {
            if {[string match -nocase $pat $line]} { lappend bad $line; break }
        }
    }
    return [concat $bad $pending]
}
