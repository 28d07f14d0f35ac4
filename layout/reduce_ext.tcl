# reduce_ext.tcl: a flat C-only extraction of a drawn cell, for the receiver's benches
# Parallel MOS fingers with the same nets, W and L become one instance with m (their mean
# junction areas, so the totals stay); MIMs and capacitors stay as extracted. A back-annotation
# file puts calculated metal resistance in series where the resistance extraction is too large
# to simulate: lines "NET MODEL_GLOB OHMS" move NET's terminal of every matching device onto a
# node of its own, behind that resistor.
#   tclsh layout/reduce_ext.tcl CELL PORTS IN.spice BACK_ANNOTATION OUT.spice

proc die {msg} { puts stderr "reduce_ext: $msg"; exit 1 }
if {[llength $argv] != 5} { die "usage: tclsh layout/reduce_ext.tcl CELL PORTS IN BACK OUT" }
lassign $argv cell ports in back out

proc node {n} { return [string map {/ _ # _} $n] }

# a SPICE number with its scale suffix
proc spnum {v} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkgt])?$} $v -> x sfx]} { die "not a number: '$v'" }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $sfx]]
    return [expr {$x * $scale}]
}

# back-annotation rules
set rules {}
set f [open $back]
while {[gets $f line] >= 0} {
    set line [string trim [lindex [split $line ";"] 0]]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} { die "$back: unparsed line '$line'" }
    lappend rules $line
}
close $f

set f [open $in]
set text [read $f]
close $f
set groups [dict create]
set order {}
set other {}
set nmos 0
set ncap 0
foreach line [split $text \n] {
    set line [string trim [lindex [split $line $] 0]]
    if {$line eq "" || [string index $line 0] in {* .}} continue
    if {[string index $line 0] eq "+"} { die "$in: continuation lines are not expected: '$line'" }
    set w [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $w 0] {
        C* {
            if {[llength $w] != 4} { die "$in: unparsed capacitor '$line'" }
            lappend other [list C [node [lindex $w 1]] [node [lindex $w 2]] [lindex $w 3]]
            incr ncap
        }
        X* {
            if {[string match *cap_mim* [lindex $w 3]]} {
                lappend other [list X [node [lindex $w 1]] [node [lindex $w 2]] [lrange $w 3 end]]
                continue
            }
            if {[llength $w] != 12} { die "$in: unparsed device '$line'" }
            lassign $w name d g s b model
            set p [dict create]
            foreach kv [lrange $w 6 end] {
                lassign [split $kv =] k v
                dict set p $k [spnum $v]
            }
            foreach k {ad pd as ps w l} {
                if {![dict exists $p $k]} { die "$in: $name has no $k" }
            }
            set d [node $d]; set s [node $s]
            if {$d > $s} {
                lassign [list $s $d] d s
                lassign [list [dict get $p as] [dict get $p ad] [dict get $p ps] [dict get $p pd]] ad as pd ps
                dict set p ad $ad; dict set p as $as; dict set p pd $pd; dict set p ps $ps
            }
            set key [list $model $d [node $g] $s [node $b] [dict get $p w] [dict get $p l]]
            if {![dict exists $groups $key]} { lappend order $key; dict set groups $key {0 0 0 0 0} }
            lassign [dict get $groups $key] n ad pd as ps
            dict set groups $key [list [incr n] [expr {$ad + [dict get $p ad]}] [expr {$pd + [dict get $p pd]}] \
                [expr {$as + [dict get $p as]}] [expr {$ps + [dict get $p ps]}]]
            incr nmos
        }
        default { die "$in: unparsed line '$line'" }
    }
}
if {$nmos == 0} { die "$in holds no transistor" }

# a device's terminal list with the rules applied; adds the resistors once a node
set rcount 0
set resistors {}
set moved [dict create]
proc annotate {model nets} {
    global rules moved resistors rcount
    set outl {}
    foreach n $nets {
        foreach r $rules {
            lassign $r net glob ohms
            if {$n eq $net && [string match $glob $model]} {
                set k "$net,$glob"
                if {![dict exists $moved $k]} {
                    incr rcount
                    dict set moved $k "${net}_rb$rcount"
                    lappend resistors "Rrb$rcount $net ${net}_rb$rcount $ohms ; back-annotated metal"
                }
                set n [dict get $moved $k]
                break
            }
        }
        lappend outl $n
    }
    return $outl
}

set o [open $out w]
puts $o "* $cell: reduced from a Magic C-only extraction by layout/reduce_ext.tcl (generated; not committed)"
puts $o ".subckt $cell $ports"
set i 0
foreach key $order {
    lassign $key model d g s b w l
    lassign [dict get $groups $key] n ad pd as ps
    lassign [annotate $model [list $d $g $s]] d g s
    puts $o [format "XM%d %s %s %s %s %s w=%s l=%s m=%d ad=%.6g pd=%.6g as=%.6g ps=%.6g" [incr i] $d $g $s $b \
        $model $w $l $n [expr {$ad / $n}] [expr {$pd / $n}] [expr {$as / $n}] [expr {$ps / $n}]]
}
foreach e $other {
    lassign $e kind a b rest
    if {$kind eq "C"} {
        puts $o "C[incr i] $a $b $rest"
    } else {
        set model [lindex $rest 0]
        lassign [annotate $model [list $a $b]] a b
        puts $o "XC[incr i] $a $b [join $rest]"
    }
}
foreach r $resistors { puts $o $r }
puts $o ".ends $cell"
close $o
puts "reduce_ext: $cell: $nmos transistor fingers in [llength $order] instances, $ncap capacitors, $rcount resistors"
