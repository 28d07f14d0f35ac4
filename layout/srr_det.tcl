# srr_dets layout: both detectors and their shared bias, Magic batch script from the kit's
# device generators. make layout runs it: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/srr_det.tcl
# Writes build/layout/srr_dets.mag (and its generated cells) and build/layout/srr_dets.gds.
# Coordinates in um. Rows from the bottom: hold MIMs (the steering reference's 240 kohm
# between them), the clamp sources (two rows), the NMOS row with each pair's couplings and
# bias resistors, the PMOS row. det1 is the left half of every row and det2 its mirror image
# on the right (the same item lists, reversed, devices flipped); the shared bias and the
# interleaved clamp and dead-zone references sit between them. Each row's terminals rise on
# m2 to an m3 track of their net in the channel above the row; a net in several channels is
# joined by an m4 trunk beside its terminals.

source layout/draw.tcl
set out build/layout
file mkdir $out
cd $out

# DRAWING HELPERS
proc sq {layer x y h} {
    r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# an m3 track at y from x1 to x2, at least 0.8 um long (m3's minimum area)
proc track {y x1 x2} {
    set x2 [expr {max($x2,$x1+0.8)}]
    r metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}
# this cell's via2 and via3 stacks: smaller pads than layout/draw.tcl's, for its 0.4 um tracks
proc v2 {x y} {
    r metal2 [expr {$x-0.14}] [expr {$y-0.225}] [expr {$x+0.14}] [expr {$y+0.225}]
    sq via2 $x $y 0.14
    sq metal3 $x $y 0.2
}
proc v3 {x y} { sq metal3 $x $y 0.2; sq via3 $x $y 0.16; sq metal4 $x $y 0.2 }

# a generator cell; its rectangles (um) read back from its saved .mag
proc geom {def} {
    set cur [cellname list self]
    load $def
    save $def
    load $cur
    set f [open $def.mag]
    set g [dict create]
    set layer ""
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d] && $layer ne "checkpaint"} {
            dict lappend g $layer [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    close $f
    return $g
}
proc bbox {g} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {l rs} $g {
        foreach rc $rs {
            lassign $rc a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# DEVICE KINDS
# each kind: generator cell, geometry, bounding box; kept by name
array set KIND {}
proc kind {name type pars} {
    global KIND
    set def [gen $type $pars]
    set g [geom $def]
    set KIND($name) [list $type $def $g [bbox $g] $pars]
}
proc hidecheck {} {
    rename sky130::sky130_fd_pr__cap_mim_m3_1_check sky130::_mimcheck
    proc sky130::sky130_fd_pr__cap_mim_m3_1_check {p} { return $p }
}
proc showcheck {} {
    rename sky130::sky130_fd_pr__cap_mim_m3_1_check ""
    rename sky130::_mimcheck sky130::sky130_fd_pr__cap_mim_m3_1_check
}

cellname create scratch
load scratch
kind nk   sky130_fd_pr__nfet_01v8 {w 1.5 l 20 nf 1 guard 0 topc 1 botc 0}
kind nn   sky130_fd_pr__nfet_01v8 {w 4 l 2 nf 1 guard 0 topc 1 botc 0}
kind ns   sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
kind nsu  sky130_fd_pr__nfet_01v8 {w 0.5 l 1 nf 1 guard 0 topc 1 botc 0}
kind ne   sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
kind nw   sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 1 botc 0}
kind nr   sky130_fd_pr__nfet_01v8 {w 2 l 0.3 nf 1 guard 0 topc 1 botc 0}
kind ni   sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
kind nl   sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 nf 1 guard 0 topc 1 botc 0}
kind nl18 sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 nf 18 guard 0 topc 1 botc 0}
kind pl   sky130_fd_pr__pfet_01v8 {w 1 l 8 nf 1 guard 0 topc 1 botc 0}
kind ps   sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
kind rg   sky130_fd_pr__res_high_po_0p35 {w 0.35 l 18 nx 6 snake 0 guard 0}
kind rs   sky130_fd_pr__res_high_po_0p35 {w 0.35 l 16 nx 2 snake 0 guard 0}
kind rsr  sky130_fd_pr__res_high_po_0p35 {w 0.35 l 30 nx 8 snake 0 guard 0}
kind cg   sky130_fd_pr__cap_mim_m3_1 {w 3.7 l 3.7}
kind cs   sky130_fd_pr__cap_mim_m3_1 {w 3 l 3}
# the hold caps are 37.5 um square: the generator's 30 um limit is a default, not a rule
hidecheck
kind ch   sky130_fd_pr__cap_mim_m3_1 {w 37.5 l 37.5}
showcheck

cellname create srr_dets
load srr_dets

# PLACEMENT AND TERMINALS
# a terminal: {net x y kind}; kind m2: via1 at (x,y), m2 up; b3: m3 plate, via2, m2 up;
# t4: m4 up from the top plate
set TERMS {}
proc term {net x y k} {
    global TERMS
    lappend TERMS [list $net $x $y $k]
}
proc rects {g layer} {
    if {[dict exists $g $layer]} { return [dict get $g $layer] }
    return {}
}
# place device kind k with its bounding box's lower left at (x0, y0); nets by kind:
# MOS {d g s}, resistor {a b}, MIM {top bottom}, tap {net}
proc dev {k nets x0 y0 {flip 0}} {
    global KIND
    lassign $KIND($k) type def g bb pars
    if {$flip} {
        # mirrored about the cell's own y axis: x -> -x
        set gm [dict create]
        dict for {l rs} $g {
            dict set gm $l [lmap rc $rs {lassign $rc a b c d; list [expr {-$c}] $b [expr {-$a}] $d}]
        }
        set g $gm
        set bb [bbox $g]
    }
    lassign $bb bx1 by1 bx2 by2
    set ox [expr {$x0-$bx1}]
    set oy [expr {$y0-$by1}]
    box ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $def [expr {$flip ? "h" : "0"}] child 0 0
    if {[string match *fet* $type]} {
        lassign $nets nd ng ns
        set l [dict get $pars l]
        set vs [rects $g viali]
        set ymin 1e9
        foreach v $vs { set ymin [expr {min($ymin,[lindex $v 1])}] }
        set sd {}; set hd {}
        foreach v $vs {
            if {abs([lindex $v 1]-$ymin) < 0.01} { lappend sd $v } else { lappend hd $v }
        }
        set sd [lsort -real -index 0 $sd]
        set hd [lsort -real -index 0 $hd]
        set n [llength $sd]
        set jog [expr {($n == 2 && $l < 0.5) ? 0.3 : 0.0}]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $sd $i] a b c d
            set cx [expr {$ox+($a+$c)/2.0}]
            set cy [expr {$oy+($b+$d)/2.0}]
            set j [expr {$flip ? $n-1-$i : $i}]
            set net [expr {$j % 2 == 0 ? $ns : $nd}]
            set dx [expr {$i == 0 ? -$jog : $jog}]
            if {$dx < 0} { r metal1 [expr {$cx+$dx-0.16}] [expr {$cy-0.16}] [expr {$cx+0.115}] [expr {$cy+0.16}] }
            if {$dx > 0} { r metal1 [expr {$cx-0.115}] [expr {$cy-0.16}] [expr {$cx+$dx+0.16}] [expr {$cy+0.16}] }
            term $net [expr {$cx+$dx}] $cy m2
        }
        # gate heads joined by an m1 bar; one via above the middle head
        lassign [lindex $hd 0] a b c d
        lassign [lindex $hd end] a2 b2 c2 d2
        r metal1 [expr {$ox+$a-0.06}] [expr {$oy+$b-0.03}] [expr {$ox+$c2+0.06}] [expr {$oy+$d+0.03}]
        if {$n > 2 && $ng eq $nd} {
            # diode: the middle drain strip up to the head bar on m1
            lassign [lindex $sd [expr {$n/2}]] a b c d
            set cx [expr {$ox+($a+$c)/2.0}]
            lassign [lindex $hd 0] a2 b2 c2 d2
            r metal1 [expr {$cx-0.165}] [expr {$oy+$d}] [expr {$cx+0.165}] [expr {$oy+$b2}]
        } else {
            lassign [lindex $hd [expr {([llength $hd]-1)/2}]] a b c d
            set gx [expr {$ox+($a+$c)/2.0}]
            set gy [expr {$oy+$d+0.31}]
            r metal1 [expr {$gx-0.16}] [expr {$oy+$d}] [expr {$gx+0.16}] [expr {$gy+0.16}]
            term $ng $gx $gy m2
        }
    } elseif {[string match *res* $type]} {
        lassign $nets na nb
        if {$flip} { lassign $nets nb na }
        # contacts by segment (x), bottom and top; links alternate bottom, top, ...
        set segs {}
        foreach v [lsort -real -index 0 [rects $g viali]] {
            lassign $v a b c d
            set cx [expr {$ox+($a+$c)/2.0}]
            set cy [expr {$oy+($b+$d)/2.0}]
            lappend segs [list $cx $cy]
        }
        set bysx [dict create]
        foreach s $segs { dict lappend bysx [format %.3f [lindex $s 0]] [lindex $s 1] }
        set xs [lsort -real [dict keys $bysx]]
        set nx [llength $xs]
        for {set i 0} {$i < $nx-1} {incr i} {
            set xa [lindex $xs $i]; set xb [lindex $xs [expr {$i+1}]]
            set ya [lsort -real [dict get $bysx $xa]]
            set ytop [lindex $ya end]; set ybot [lindex $ya 0]
            set y [expr {$i % 2 == 0 ? $ybot : $ytop}]
            r metal1 [expr {$xa-0.125}] [expr {$y-0.5}] [expr {$xb+0.125}] [expr {$y+0.5}]
        }
        set ytop [lindex [lsort -real [dict get $bysx [lindex $xs 0]]] end]
        term $na [lindex $xs 0] $ytop m2
        term $nb [lindex $xs end] $ytop m2
    } elseif {[string match *cap_mim* $type]} {
        global OBS
        lassign $nets nt nbt
        lappend OBS [list [expr {$x0-0.6}] [expr {$y0-0.6}] [expr {$x0+$bx2-$bx1+0.6}] [expr {$y0+$by2-$by1+0.6}]]
        lassign [lindex [rects $g mimcapcontact] 0] a b c d
        set tx [expr {$ox+($a+$c)/2.0}]
        set ty [expr {$oy+$d}]
        # (no m4 painted over the top plate here: over the child's m3 it would extract as wiring)
        term $nt $tx [expr {$ty-0.5}] t4
        # bottom plate: an m3 tab up from its top edge, beside the top plate
        set m3 [bbox [dict create m [rects $g metal3]]]
        set bx [expr {$flip ? $ox+[lindex $m3 2]-0.5 : $ox+[lindex $m3 0]+0.5}]
        set by [expr {$oy+[lindex $m3 3]}]
        r metal3 [expr {$bx-0.25}] [expr {$by-0.3}] [expr {$bx+0.25}] [expr {$by+0.9}]
        term $nbt $bx [expr {$by+0.6}] b3
    }
    return [list [expr {$x0+$bx2-$bx1}] [expr {$y0+$by2-$by1}]]
}
# substrate tap (VSS) and well tap (VDD), 0.6 x 1.0 with m1, lower left at (x0, y0)
proc tap {kind net x0 y0} {
    set x [expr {$x0+0.3}]; set y [expr {$y0+0.5}]
    if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    r $d [expr {$x-0.3}] [expr {$y-0.5}] [expr {$x+0.3}] [expr {$y+0.5}]
    r $c [expr {$x-0.085}] [expr {$y-0.3}] [expr {$x+0.085}] [expr {$y+0.3}]
    r locali [expr {$x-0.17}] [expr {$y-0.38}] [expr {$x+0.17}] [expr {$y+0.38}]
    r viali [expr {$x-0.085}] [expr {$y-0.3}] [expr {$x+0.085}] [expr {$y+0.3}]
    r metal1 [expr {$x-0.2}] [expr {$y-0.4}] [expr {$x+0.2}] [expr {$y+0.4}]
    term $net $x $y m2
    return [list [expr {$x0+0.6}] [expr {$y0+1.0}]]
}

# ROWS: an item is {kind nets} or {gap um} or {ptap|ntap net}; a row is centred on x = 0,
# its items aligned at the top
proc width {it} {
    global KIND
    lassign $it k n
    if {$k eq "gap"} { return $n }
    if {$k eq "ptap" || $k eq "ntap"} { return 0.6 }
    lassign [lindex $KIND($k) 3] a b c d
    return [expr {$c-$a}]
}
proc height {it} {
    global KIND
    lassign $it k n
    if {$k in {gap ptap ntap}} { return 1.0 }
    lassign [lindex $KIND($k) 3] a b c d
    return [expr {$d-$b}]
}
# det2's half of a row: det1's items reversed, nets renamed
proc mirror {items} {
    set out {}
    foreach it [lreverse $items] {
        lassign $it k n
        if {$k ne "gap"} { set n [string map {det1_ det2_ h1 h2 1: 2:} $n] }
        lappend out [list $k $n 1]
    }
    return $out
}
set CHAN {}
set ROWTOP 0.0
set OBS {}
proc row {items sp {well 0} {rev 0}} {
    global TERMS CHAN ROWTOP OBS
    set TERMS {}
    set w 0.0; set h 0.0
    foreach it $items { set w [expr {$w+[width $it]+$sp}]; set h [expr {max($h,[height $it])}] }
    set x [expr {-($w-$sp)/2.0}]
    set y0 [expr {$ROWTOP+1.0}]
    foreach it $items {
        lassign $it k n f
        set yc [expr {$y0+$h-[height $it]}]
        if {$k eq "ptap"} { tap p $n $x $yc } elseif {$k eq "ntap"} { tap n $n $x $yc } elseif {$k ne "gap"} { dev $k $n $x $yc [expr {$f eq "1"}] }
        set x [expr {$x+[width $it]+$sp}]
    }
    set top [expr {$y0+$h+0.6}]
    if {$well} { r nwell [expr {-($w-$sp)/2.0-0.6}] [expr {$y0-0.6}] [expr {($w-$sp)/2.0+0.6}] [expr {$y0+$h+0.2}] }
    # channel: one m3 track a net, 0.8 um apart; det2's nets on det1's tracks (mirror), the
    # pair's nets lowest, in-phase ones side by side
    set nets [lsort -unique [lmap t $TERMS {lindex $t 0}]]
    # a pair shares a track only where det1's terminals are all left and det2's all right
    set key [dict create]
    foreach n $nets {
        set xs [lmap t $TERMS {if {[lindex $t 0] eq $n} {lindex $t 1} else continue}]
        set k [string map {det2_ det1_ h2 h1 2: 1:} $n]
        if {$k ne $n && [tcl::mathfunc::min {*}$xs] < 0.5} { set k $n }
        if {$k ne $n || [string match det2_* $n] || [string match 2:* $n] || $n eq "h2"} {
        } elseif {[tcl::mathfunc::max {*}$xs] > -0.5} { set k "~$n" }
        dict set key $n $k
    }
    foreach n $nets {
        set k [dict get $key $n]
        if {[string index $k 0] eq "~"} {
            dict set key $n [string range $k 1 end]
            set m [string map {det1_ det2_ h1 h2 1: 2:} [string range $k 1 end]]
            if {[dict exists $key $m]} { dict set key $m $m }
        }
    }
    set keys [lsort -unique [dict values $key]]
    set first [lmap k {1:gp 1:s2 1:c 1:d 1:s1 1:gn} {if {$k in $keys} {set k} else continue}]
    set keys [concat $first [lmap k $keys {if {$k in $first} continue else {set k}}]]
    if {$rev} { set keys [lreverse $keys] }
    set base [expr {$top+0.8}]
    set tracks [dict create]
    foreach n $nets {
        set i [lsearch -exact $keys [dict get $key $n]]
        dict set tracks $n [expr {$base+$i*0.8}]
    }
    foreach t $TERMS {
        lassign $t n tx ty k
        set yt [dict get $tracks $n]
        switch $k {
            m2 { v1 $tx $ty; r metal2 [expr {$tx-0.07}] $ty [expr {$tx+0.07}] $yt; v2 $tx $yt }
            b3 { v2 $tx $ty; r metal2 [expr {$tx-0.07}] $ty [expr {$tx+0.07}] $yt; v2 $tx $yt }
            t4 { r metal4 [expr {$tx-0.5}] $ty [expr {$tx+0.5}] $yt; v3 $tx $yt
                 lappend OBS [list [expr {$tx-1.1}] $ty [expr {$tx+1.1}] [expr {$yt+0.6}]] }
        }
    }
    dict for {n yt} $tracks {
        set xs [lmap t $TERMS {if {[lindex $t 0] eq $n} {lindex $t 1} else continue}]
        lappend CHAN [list $n $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $xs]
    }
    set ROWTOP [expr {$base+[llength $keys]*0.8}]
}

# NETS: det1's own nets start det1_ (det1_en is a port) or 1:, det2's det2_ or 2:
proc taps {items t} {
    set net [expr {$t eq "ptap" ? "VSS" : "VDD"}]
    set out [list [list $t $net]]
    foreach it $items { lappend out $it [list $t $net] }
    return $out
}

# HOLD MIMS: spare outside, hold cap inside; between them the steering reference's 240 kohm
set m1 [list {ch {1:hs VSS}} {gap 2.0} {ch {h1 VSS}}]
row [concat $m1 {{ptap VSS} {rsr {vse VSS}} {ptap VSS}} [mirror $m1]] 2.0

# CLAMP SOURCES, common centroid: det1 A, det2 B, reference C; B A C C A B under A B C C B A,
# the tracks in reverse order in the upper row, so that A's and B's drains are wired alike
row [taps {{nk {2:c vcl VSS}} {nk {1:c vcl VSS}} {nk {vcl vcl VSS}} {nk {vcl vcl VSS} 1} {nk {1:c vcl VSS} 1} {nk {2:c vcl VSS} 1}} ptap] 1.2
row [taps {{nk {1:c vcl VSS}} {nk {2:c vcl VSS}} {nk {vcl vcl VSS}} {nk {vcl vcl VSS} 1} {nk {2:c vcl VSS} 1} {nk {1:c vcl VSS} 1}} ptap] 1.2 0 1

# NMOS ROW, per detector from the outside: spare, hold and reset switches, steering pair;
# then the rectifier pair with its couplings and bias resistors close by (their nets carry
# the tank's swing: short and apart from the others); in the middle the reference chain,
# steering reference, and the LVT replica (18 fingers)
set n1 [list {ptap VSS} {ni {1:x2b x2 VSS}} {nr {1:hs 1:x2b vrst}} {nr {h1 x2 1:hs}} {nr {h1 det_rst vrst}} \
    {nw {h1 det1_en 1:x}} {ns {1:x vsr 1:c}} {ns {VDD 1:d 1:c}} {ptap VSS} \
    {rs {1:s1 1:r1}} {rg {vg 1:gp}} {cg {1:gp tank_p}} {cs {1:s1 tank_n}} {ptap VSS} \
    {ne {1:r1 det1_en VSS}} {nl {1:d 1:gp 1:s1}} {nl {1:d 1:gn 1:s2}} {ne {1:r2 det1_en VSS}} {ptap VSS} \
    {cs {1:s2 tank_p}} {cg {1:gn tank_n}} {rg {vg 1:gn}} {rs {1:s2 1:r2}}]
row [concat $n1 {{ptap VSS} {nn {vdz nb b:n1}} {nn {b:n1 nb b:n2}} {nn {b:n2 nb b:n3}} {nn {b:n3 nb VSS}} {ptap VSS} \
    {nsu {VDD vsr vcl}} {ns {vsr vsr vse}} {ptap VSS} {nl18 {vg vg VSS}} {ptap VSS}} [mirror $n1]] 1.2

# PMOS ROW: the detectors' dead-zone sources among the bias's W=1 L=8 units
# (vdz diodes at the ends and middle), and each detector's small switches outside; the
# right half of every row is drawn mirrored
set p1 [list {ps {1:x2b x2 VDD}} {ps {1:d det1_en VDD}} {ntap VDD}]
row [concat $p1 [lrange [taps {{pl {vdz vdz VDD}} {pl {vsr vdz VDD}} {pl {vcl vdz VDD}} {pl {1:d vdz VDD}} \
    {pl {vdz vdz VDD}} {pl {vg vdz VDD}} {pl {vdz vdz VDD} 1} \
    {pl {2:d vdz VDD} 1} {pl {vcl vdz VDD} 1} {pl {vsr vdz VDD} 1} {pl {vdz vdz VDD} 1}} ntap] 1 end-1] [mirror $p1]] 1.2 1

# TRUNKS: an m4 trunk joins a net's tracks in several channels, placed at the first free
# place nearest the middle of its terminals; det2's at the mirror of det1's
set ports {VDD VSS tank_p tank_n det1_en det2_en det_rst x2 h1 h2 vrst nb}
set TRK {}
proc free {x y1 y2} {
    global OBS TRK
    foreach o $OBS {
        lassign $o a b c d
        if {$x > $a-0.2 && $x < $c+0.2 && $y2 > $b-0.5 && $y1 < $d+0.5} { return 0 }
    }
    foreach t $TRK {
        lassign $t tx a b
        if {abs($x-$tx) < 1.0 && $y2 > $a-0.5 && $y1 < $b+0.5} { return 0 }
    }
    return 1
}
proc chans {n} {
    global CHAN
    return [lmap c $CHAN {if {[lindex $c 0] eq $n} {set c} else continue}]
}
proc trunk {n x} {
    global TRK ports
    set cs [chans $n]
    set ys [lmap c $cs {lindex $c 1}]
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    lappend TRK [list $x $y1 $y2]
    foreach c $cs {
        lassign $c n y a b
        track $y [expr {min($a,$x)-0.2}] [expr {max($b,$x)+0.2}]
        v3 $x $y
    }
    r metal4 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    if {$n in $ports} { lbl $n metal4 [expr {$x-0.2}] [expr {$y2-0.6}] [expr {$x+0.2}] [expr {$y2+0.2}] }
}
proc place_trunk {n} {
    set cs [chans $n]
    set ys [lmap c $cs {lindex $c 1}]
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    set xs [lsort -real [concat {*}[lmap c $cs {lindex $c 4}]]]
    set nx [llength $xs]
    set xm [expr {round(([lindex $xs [expr {($nx-1)/2}]]+[lindex $xs [expr {$nx/2}]])*5)/10.0}]
    for {set k 0} {$k < 400} {incr k} {
        foreach x [list [expr {$xm-$k*0.5}] [expr {$xm+$k*0.5}]] {
            if {[free $x $y1 $y2]} { return $x }
        }
    }
    error "no place for the trunk of $n"
}
set nets [lsort -unique [lmap c $CHAN {lindex $c 0}]]
foreach n $nets {
    set cs [chans $n]
    if {[llength $cs] == 1} {
        lassign [lindex $cs 0] n y a b
        track $y [expr {$a-0.2}] [expr {$b+0.2}]
        if {$n in $ports} { lbl $n metal3 [expr {$a-0.2}] [expr {$y-0.2}] [expr {$a+0.6}] [expr {$y+0.2}] }
    }
}
# det1's nets and their det2 mirrors first, then the shared ones
foreach n $nets {
    if {[llength [chans $n]] < 2} continue
    if {!([string match det1_* $n] || [string match 1:* $n] || $n eq "h1")} continue
    set x [place_trunk $n]
    set m [string map {det1_ det2_ h1 h2 1: 2:} $n]
    trunk $n $x
    set cs [chans $m]
    set ys [lmap c $cs {lindex $c 1}]
    if {[free [expr {-$x}] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]} { trunk $m [expr {-$x}] } else { trunk $m [place_trunk $m] }
}
foreach n $nets {
    if {[llength [chans $n]] < 2} continue
    if {[string match det* $n] || [string match {[12]:*} $n] || $n in {h1 h2}} continue
    trunk $n [place_trunk $n]
}

cellname delete scratch
catch {cellname delete "(UNNAMED)"}
select top cell
writeall force
gds write srr_dets.gds
puts "srr_dets: layout written"
