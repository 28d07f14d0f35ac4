# netlist.test: the blocks of spice/ are transistor level on the kit's devices (signoff's kind
# models does not check this; the project does): each leaf file holds its own subcircuit, only
# kit devices (sky130_fd_pr) or subcircuits of the same file, junction areas on every MOSFET, no
# m= (matched devices are separate instances, and copies made with m share one mismatch draw),
# and no ideal element but a marked wire-load estimate capacitor. The levels instantiate only
# project blocks and kit cells.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set leaves {srr_bias srr_ia srr_osc srr_bank srr_tail srr_det srr_cmp}
set levels {srr_front srr_dets shrsr9}
# matched devices: separate instances, never m copies (m copies share one mismatch draw)
set matched {
    srr_osc {XMn1a XMn1b XMn2a XMn2b XMp1a XMp1b XMp1c XMp1d XMp2a XMp2b XMp2c XMp2d}
    srr_det {Xm1 Xm2 XMk1 XMk2 XMk3 XMk4 XMz1 XMsh XMdp}
    srr_cmp {Xm1 Xm2 Xm3 Xm4}
}

# joins continuation lines, drops comments; returns a list of {lineno text comment}
proc cards {file} {
    set f [open $file]; set raw [split [read $f] \n]; close $f
    set out {}
    set n 0
    foreach l $raw {
        incr n
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set comment ""
        if {[set i [string first ";" $t]] >= 0} {
            set comment [string range $t $i+1 end]
            set t [string trim [string range $t 0 $i-1]]
        }
        if {[string index $t 0] eq "+"} {
            if {[llength $out]} {
                lset out end 1 "[lindex $out end 1] [string range $t 1 end]"
                lset out end 2 "[lindex $out end 2] $comment"
            }
            continue
        }
        lappend out [list $n $t $comment]
    }
    return $out
}

# the problems of one file, as a list of strings
proc problems {file name leaf} {
    set probs {}
    set subckts {}
    foreach c [cards $file] {
        lassign $c n t
        if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> s]} { lappend subckts [string tolower $s] }
    }
    if {[string tolower $name] ni $subckts} { lappend probs "no .subckt $name" }
    foreach c [cards $file] {
        lassign $c n t comment
        set w [regexp -all -inline {\S+} $t]
        set first [string tolower [string index $t 0]]
        if {$first eq "."} {
            if {!$leaf && [regexp -nocase {^\.include\s+(srr_\S+\.spice)$} $t]} continue
            if {![regexp -nocase {^\.(subckt|ends|param)\M} $t]} { lappend probs "line $n: control card '$t'" }
            continue
        }
        switch -- $first {
            x {
                # the model is the last word that is not a parameter
                set model ""
                foreach word $w { if {[string first = $word] < 0} { set model [string tolower $word] } }
                if {$leaf} {
                    if {![string match sky130_fd_pr__* $model] && $model ni $subckts} {
                        lappend probs "line $n: '$model' is neither a kit device nor a subcircuit of this file"
                    }
                } elseif {![string match sky130_fd_sc_hd__* $model] && ![string match srr_* $model]} {
                    lappend probs "line $n: '$model' is neither a project block nor a kit cell"
                }
                if {[string match sky130_fd_pr__*fet* $model]} {
                    foreach p {as ad ps pd} {
                        if {![regexp -nocase "\\m$p=" $t]} { lappend probs "line $n: MOSFET without $p" }
                    }
                }
            }
            c {
                if {![string match "*wire-load estimate*" $comment]} {
                    lappend probs "line $n: an ideal capacitor that is not a marked wire-load estimate"
                }
            }
            default { lappend probs "line $n: ideal element '[lindex $w 0]'" }
        }
    }
    return $probs
}

foreach b $leaves {
    test leaf-$b "spice/$b.spice is transistor level on the kit's devices" -body {
        set f [file join $root spice $b.spice]
        if {![file exists $f]} { return "missing" }
        join [problems $f $b 1] \n
    } -result {}
}
foreach b $levels {
    test level-$b "spice/$b.spice wires project blocks and kit cells only" -body {
        set f [file join $root spice $b.spice]
        if {![file exists $f]} { return "missing" }
        join [problems $f $b 0] \n
    } -result {}
}

foreach {b names} $matched {
    test matched-$b "spice/$b.spice: its matched devices are separate instances with no m" -body {
        set f [open [file join $root spice $b.spice]]; set text [read $f]; close $f
        set probs {}
        foreach name $names {
            set lines [regexp -all -inline -line "^$name\\s.*$" $text]
            if {[llength $lines] != 1} { lappend probs "$name: [llength $lines] instances"; continue }
            if {[regexp -nocase {\mm=\s*([0-9.]+)} [lindex $lines 0] -> m] && $m != 1} { lappend probs "$name: m=$m" }
        }
        join $probs \n
    } -result {}
}

cleanupTests
