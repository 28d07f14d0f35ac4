# srr_osc layout: Magic batch script, drawn from the kit's device generators.
# make layout runs it: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/srr_osc.tcl
# Writes build/layout/srr_osc.mag (and its generated cells) and build/layout/srr_osc.gds.
# Coordinates in um. Rows from the top: PMOS pair, quench switch, NMOS pair, tail switch with
# the IA-drain dummy; tank_n and tank_p run down the middle as two wide m4+m5 spines that every
# row's m3 straps meet. Multi-finger generator devices: the extraction keeps each finger.

source layout/draw.tcl
set out build/layout
file mkdir $out
cd $out

# DRAWING HELPERS
# source/drain strip at x: m1 widened under a long via1, m2 from y1 to y2
proc sd {x vy1 vy2 y1 y2} {
    r metal1 [expr {$x-0.16}] $vy1 [expr {$x+0.16}] $vy2
    r via1 [expr {$x-0.13}] [expr {$vy1+0.03}] [expr {$x+0.13}] [expr {$vy2-0.03}]
    r metal2 [expr {$x-0.14}] $y1 [expr {$x+0.14}] $y2
}
# via2 from a strip's m2 to a strap at y1..y2
proc sv2 {x y1 y2} {
    r metal2 [expr {$x-0.14}] $y1 [expr {$x+0.14}] $y2
    r via2 [expr {$x-0.14}] $y1 [expr {$x+0.14}] $y2
}
# an unused gate pad grown to m1's minimum area, outwards (dir 1 up, -1 down)
proc pad {x y dir} {
    r metal1 [expr {$x-0.145}] [expr {$y-0.125*$dir}] [expr {$x+0.145}] [expr {$y+0.185*$dir}]
}
# substrate tap (VSS) and well tap (VDD), 0.6 x h, with m1
proc ptap {x y h} {
    set hh [expr {$h/2.0}]
    r psubdiff [expr {$x-0.3}] [expr {$y-$hh}] [expr {$x+0.3}] [expr {$y+$hh}]
    r psubdiffcont [expr {$x-0.085}] [expr {$y-$hh+0.2}] [expr {$x+0.085}] [expr {$y+$hh-0.2}]
    r locali [expr {$x-0.17}] [expr {$y-$hh+0.12}] [expr {$x+0.17}] [expr {$y+$hh-0.12}]
    r viali [expr {$x-0.085}] [expr {$y-$hh+0.2}] [expr {$x+0.085}] [expr {$y+$hh-0.2}]
    r metal1 [expr {$x-0.2}] [expr {$y-$hh+0.1}] [expr {$x+0.2}] [expr {$y+$hh-0.1}]
}
proc ntap {x y h} {
    set hh [expr {$h/2.0}]
    r nsubdiff [expr {$x-0.3}] [expr {$y-$hh}] [expr {$x+0.3}] [expr {$y+$hh}]
    r nsubdiffcont [expr {$x-0.085}] [expr {$y-$hh+0.2}] [expr {$x+0.085}] [expr {$y+$hh-0.2}]
    r locali [expr {$x-0.17}] [expr {$y-$hh+0.12}] [expr {$x+0.17}] [expr {$y+$hh-0.12}]
    r viali [expr {$x-0.085}] [expr {$y-$hh+0.2}] [expr {$x+0.085}] [expr {$y+$hh-0.2}]
    r metal1 [expr {$x-0.2}] [expr {$y-$hh+0.1}] [expr {$x+0.2}] [expr {$y+$hh-0.1}]
}

cellname create scratch
load scratch

# DEVICES (gate contacts top and bottom; l = 0.15 devices alternate them)
set dpn [gen sky130_fd_pr__nfet_01v8 {w 1 l 0.3 nf 6 guard 0 topc 1 botc 1}]
set dpp [gen sky130_fd_pr__pfet_01v8_lvt {w 3 l 0.35 nf 10 guard 0 topc 1 botc 1}]
set dqp [gen sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 nf 16 guard 0 topc 1 botc 1}]
set dqn [gen sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 4 guard 0 topc 1 botc 1}]
set dtl [gen sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 6 guard 0 topc 1 botc 1}]
set ddm [gen sky130_fd_pr__nfet_01v8 {w 8 l 0.3 nf 13 guard 0 topc 1 botc 1}]
set dip1 [gen sky130_fd_pr__pfet_01v8 {w 1.5 l 1 nf 1 guard 0 topc 1 botc 1}]
set din1 [gen sky130_fd_pr__nfet_01v8 {w 0.6 l 1 nf 1 guard 0 topc 1 botc 1}]
set dip2 [gen sky130_fd_pr__pfet_01v8 {w 0.42 l 1 nf 1 guard 0 topc 1 botc 1}]
set din2 [gen sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 1 guard 0 topc 1 botc 1}]
set dcc [gen sky130_fd_pr__cap_mim_m3_1 {w 7 l 7 wmin 1 lmin 1}]
set drb [gen sky130_fd_pr__res_high_po_0p35 {w 0.35 l 25 nx 4 snake 0 guard 0}]

cellname create srr_osc
load srr_osc

# row centres
set yP 8.5
set yQ 0.0
set yN -8.0
set yT -14.0
set xD -8.0
set xQn 7.6
set yC -2.5
set xC 14.8
set yR -4.05
set xR 21.8

# PMOS CROSS-COUPLED PAIR: dummy A B B A A B B A dummy, shared diffusion, source VDD
# strips 0..10 (x = (k-5) 0.64): tank_p 0 1 5 9 10, tank_n 3 7, VDD 2 4 6 8
place $dpp 0 $yP
set ppnet {p p v n v p v n v p p}
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {($k-5)*0.64}]
    sd $x [expr {$yP-1.4}] [expr {$yP+1.4}] [expr {$yP-1.4}] [expr {$yP+1.4}]
    switch [lindex $ppnet $k] {
        v {sv2 $x [expr {$yP+0.81}] [expr {$yP+1.09}]}
        n {sv2 $x [expr {$yP-0.14}] [expr {$yP+0.14}]}
        p {sv2 $x [expr {$yP-1.09}] [expr {$yP-0.81}]}
    }
}
# straps: VDD top, tank_n middle, tank_p bottom
r metal3 -4.8 [expr {$yP+0.7}] 4.8 [expr {$yP+1.2}]
r metal3 -5.5 [expr {$yP-0.25}] 3.4 [expr {$yP+0.25}]
r metal3 -3.4 [expr {$yP-1.2}] 5.5 [expr {$yP-0.7}]
# gates: A (tank_n) top pads on an m2 bar, B (tank_p) bottom pads on an m2 bar
foreach i {1 4 5 8} { v1 [expr {($i-4.5)*0.64}] [expr {$yP+1.82}] }
r metal2 -2.4 [expr {$yP+1.66}] 2.4 [expr {$yP+1.98}]
foreach i {2 3 6 7} { v1 [expr {($i-4.5)*0.64}] [expr {$yP-1.82}] }
r metal2 -1.76 [expr {$yP-1.98}] 2.4 [expr {$yP-1.66}]
v2 -2.2 [expr {$yP+1.82}]
v3 -2.2 [expr {$yP+1.82}]
v2 2.2 [expr {$yP-1.82}]
v3 2.2 [expr {$yP-1.82}]
foreach i {2 3 6 7} { pad [expr {($i-4.5)*0.64}] [expr {$yP+1.82}] 1 }
foreach i {0 1 4 5 8 9} { pad [expr {($i-4.5)*0.64}] [expr {$yP-1.82}] -1 }
# dummies: gate tied to the outer strip (tank_p): shorted, so lvs drops them
foreach s {-1 1} {
    set xp [expr {$s*2.88}]
    set xs [expr {$s*3.2}]
    r metal1 [expr {min($xs,$xp)-0.115}] [expr {$yP+1.69}] [expr {max($xs,$xp)+0.115}] [expr {$yP+1.95}]
    r metal1 [expr {$xs-0.115}] [expr {$yP+1.3}] [expr {$xs+0.115}] [expr {$yP+1.95}]
}
# well taps to the VDD strap, VDD up to the top rail
foreach s {-1 1} {
    set x [expr {$s*4.55}]
    ntap $x [expr {$yP+1.0}] 1.0
    v1 $x [expr {$yP+1.0}]
    v2 $x [expr {$yP+1.0}]
    r metal3 [expr {$x-0.25}] [expr {$yP+0.7}] [expr {$x+0.25}] 12.3
}

# QUENCH SWITCH: PMOS 16 fingers and NMOS 4 fingers side by side, even strips tank_p
place $dqp 0 $yQ
place $dqn $xQn $yQ
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {($k-8)*0.64}]
    sd $x -4.9 4.9 -4.9 4.9
    if {$k % 2 == 0} { sv2 $x 0.7 4.3 } else { sv2 $x -4.3 -0.7 }
}
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$xQn+($k-2)*0.48}]
    sd $x -4.9 4.9 -4.9 4.9
    if {$k % 2 == 0} { sv2 $x 0.7 4.3 } else { sv2 $x -4.3 -0.7 }
}
r metal3 -5.5 0.5 8.85 4.5
r metal3 -5.5 -4.5 8.85 -0.5
# PMOS gate (qb): bottom pads on an m1 bar, fed from the left
r metal1 -5.8 -5.44 4.96 -5.2
for {set i 0} {$i < 16} {incr i} { pad [expr {($i-7.5)*0.64}] 5.32 1 }
# NMOS gate (qd): top and bottom bars joined on the right
r metal1 [expr {$xQn-0.4}] 5.16 9.15 5.42
r metal1 [expr {$xQn-0.9}] -5.42 9.15 -5.16
r metal1 8.9 -5.42 9.15 5.42
r metal1 8.9 5.16 9.2 5.96
v1 9.04 5.8

# NMOS CROSS-COUPLED PAIR: dummy A B B A dummy, shared diffusion
# strips 0..6 (x = (k-3) 0.59): tank_p 0 1 5 6, tank_n 3, src 2 4; straps below
place $dpn 0 $yN
set pnnet {p p s n s p p}
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {($k-3)*0.59}]
    switch [lindex $pnnet $k] {
        p {sd $x [expr {$yN-0.4}] [expr {$yN+0.4}] [expr {$yN-1.5}] [expr {$yN+0.4}]
           sv2 $x [expr {$yN-1.39}] [expr {$yN-1.11}]}
        n {sd $x [expr {$yN-0.4}] [expr {$yN+0.4}] [expr {$yN-2.4}] [expr {$yN+0.4}]
           sv2 $x [expr {$yN-2.29}] [expr {$yN-2.01}]}
        s {sd $x [expr {$yN-0.4}] [expr {$yN+0.4}] [expr {$yN-3.3}] [expr {$yN+0.4}]
           sv2 $x [expr {$yN-3.19}] [expr {$yN-2.91}]}
    }
}
r metal3 -1.95 [expr {$yN-1.5}] 5.5 [expr {$yN-1.0}]
r metal3 -5.5 [expr {$yN-2.4}] 0.2 [expr {$yN-1.9}]
r metal3 -1.95 [expr {$yN-3.3}] 1.95 [expr {$yN-2.8}]
# gates: A (gn1) top pads on an m2 bar to the left; B (gn2) up on m1 stubs to an m2 bar to the right
foreach i {1 4} { v1 [expr {($i-2.5)*0.59}] [expr {$yN+0.85}] }
r metal2 -11.0 [expr {$yN+0.7}] 1.045 [expr {$yN+1.0}]
foreach i {2 3} {
    set x [expr {($i-2.5)*0.59}]
    r metal1 [expr {$x-0.145}] [expr {$yN+0.7}] [expr {$x+0.145}] [expr {$yN+1.75}]
    v1 $x [expr {$yN+1.6}]
}
r metal2 -0.455 [expr {$yN+1.45}] 20.6 [expr {$yN+1.75}]
for {set i 0} {$i < 6} {incr i} { pad [expr {($i-2.5)*0.59}] [expr {$yN-0.775}] -1 }
# dummies: gate tied to the outer strip (tank_p)
foreach s {-1 1} {
    set xp [expr {$s*1.475}]
    set xs [expr {$s*1.77}]
    r metal1 [expr {min($xs,$xp)-0.115}] [expr {$yN+0.64}] [expr {max($xs,$xp)+0.115}] [expr {$yN+0.89}]
    r metal1 [expr {$xs-0.115}] [expr {$yN+0.3}] [expr {$xs+0.115}] [expr {$yN+0.89}]
}

# TAIL SWITCH: 6 fingers, even strips src, odd strips tail
place $dtl 0 $yT
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {($k-3)*0.48}]
    sd $x [expr {$yT-1.85}] [expr {$yT+1.85}] [expr {$yT-1.85}] [expr {$yT+1.85}]
    if {$k % 2 == 0} { sv2 $x [expr {$yT+0.5}] [expr {$yT+1.5}] } else { sv2 $x [expr {$yT-1.5}] [expr {$yT-0.5}] }
}
r metal3 -1.75 [expr {$yT+0.3}] 1.75 [expr {$yT+1.7}]
r metal3 -1.75 [expr {$yT-1.7}] 1.75 [expr {$yT-0.3}]
r metal3 -1.0 [expr {$yT+1.7}] 1.0 [expr {$yN-2.8}]
# gate (tail_en): top and bottom bars joined on the right, down to the port
r metal1 -0.9 [expr {$yT+2.15}] 2.0 [expr {$yT+2.4}]
r metal1 -1.4 [expr {$yT-2.4}] 2.0 [expr {$yT-2.15}]
r metal1 1.75 -19.6 2.0 [expr {$yT+2.4}]

# IA-DRAIN DUMMY: 13 fingers; odd strips tank_n; even strips, gate and body VSS. A narrow
# tank_n strap at its top edge keeps tank_n's wiring to VSS small
place $ddm $xD $yT
for {set k 0} {$k <= 13} {incr k} {
    set x [expr {$xD+($k-6.5)*0.59}]
    sd $x [expr {$yT-3.85}] [expr {$yT+3.85}] [expr {$yT-3.85}] [expr {$yT+3.85}]
    if {$k % 2 == 1} { sv2 $x [expr {$yT+3.14}] [expr {$yT+3.56}] } else { sv2 $x [expr {$yT-3.5}] [expr {$yT-0.7}] }
}
r metal3 [expr {$xD-4.1}] [expr {$yT+3.0}] -3.85 [expr {$yT+3.7}]
r metal3 [expr {$xD-5.1}] -20.4 [expr {$xD+4.1}] [expr {$yT-0.5}]
r metal1 [expr {$xD-3.75}] [expr {$yT-4.44}] [expr {$xD+3.75}] [expr {$yT-4.2}]
for {set i 0} {$i < 13} {incr i} { pad [expr {$xD+($i-6)*0.59}] [expr {$yT+4.275}] 1 }
v1 $xD [expr {$yT-4.5}]
v2 $xD [expr {$yT-4.5}]
ptap [expr {$xD-4.8}] [expr {$yT-1.5}] 2.0
v1 [expr {$xD-4.8}] [expr {$yT-1.5}]
v2 [expr {$xD-4.8}] [expr {$yT-1.5}]

# WEAK INVERTERS, left of the quench switch: quench -> qb (PMOS switch), qb -> qd (NMOS switch)
set xi1 -9.0
set xi2 -7.0
set yip 4.0
set yin -0.5
place $dip1 $xi1 $yip
place $din1 $xi1 $yin
place $dip2 $xi2 $yip
place $din2 $xi2 $yin
r nwell -10.2 2.6 -5.3 5.5
foreach xi [list $xi1 $xi2] w {1.5 0.42} wn {0.6 0.42} gp {1.07 0.53} gn {0.575 0.485} {
    set hp [expr {max($w/2.0-0.08, 0.16)}]
    set hn [expr {max($wn/2.0-0.06, 0.16)}]
    # sources (left strips): PMOS up to VDD, NMOS up to the VSS bar
    sd [expr {$xi-0.645}] [expr {$yip-$hp}] [expr {$yip+$hp}] [expr {$yip-$hp}] 12.1
    v2 [expr {$xi-0.645}] 11.9
    sd [expr {$xi-0.645}] [expr {$yin-$hn}] [expr {$yin+$hn}] [expr {$yin-$hn}] 2.85
    v2 [expr {$xi-0.645}] 2.65
    # drains (right strips) joined on m2
    sd [expr {$xi+0.645}] [expr {$yip-$hp}] [expr {$yip+$hp}] [expr {$yip-$hp}] [expr {$yip+$hp}]
    sd [expr {$xi+0.645}] [expr {$yin-$hn}] [expr {$yin+$hn}] [expr {$yin-$hn}] [expr {$yin+$hn}]
    r metal2 [expr {$xi+0.645-0.14}] [expr {$yin-$hn}] [expr {$xi+0.645+0.14}] [expr {$yip+$hp}]
    # gates joined on m1, pad to pad
    r metal1 [expr {$xi-0.15}] [expr {$yin+$gn-0.05}] [expr {$xi+0.15}] [expr {$yip-$gp+0.05}]
}
# qb: first inverter's drains down to an m3 bar, to the PMOS switch's gate bar; and to the
# second inverter's gate
r metal2 [expr {$xi1+0.505}] -5.3 [expr {$xi1+0.785}] $yin
v2 [expr {$xi1+0.645}] -5.3
r metal3 [expr {$xi1+0.445}] -5.5 -5.4 -5.1
v2 -5.6 -5.3
v1 -5.6 -5.3
v1 [expr {$xi1+0.645}] 1.3
r metal1 [expr {$xi1+0.645}] 1.15 [expr {$xi2}] 1.45
# qd: second inverter's drains up to an m2 bar over the quench switch, to the NMOS switch
r metal2 [expr {$xi2+0.505}] [expr {$yip}] [expr {$xi2+0.785}] 5.95
r metal2 [expr {$xi2+0.505}] 5.65 9.2 5.95
# inverter taps: VSS link from the first NMOS source, VSS bar to the left rail
ptap [expr {$xi1-0.75}] [expr {$yin-1.4}] 0.8
r metal1 [expr {$xi1-1.0}] [expr {$yin-1.6}] [expr {$xi1-0.7}] [expr {$yin+0.1}]
r metal3 -20.8 2.4 [expr {$xi2-0.4}] 2.9
r metal3 -20.8 -20.4 -20.4 2.9

# AC-COUPLING MIMS: top plate on the tank (m4 to the spine), bottom plate to the gate bar
place $dcc [expr {-$xC}] $yC h
place $dcc $xC $yC
r metal4 -11.0 -4.5 -5.5 -0.5
r metal4 5.5 -4.5 11.0 -0.5
r metal3 -11.0 [expr {$yN+0.5}] -10.4 [expr {$yC-3.5}]
v2 -10.7 [expr {$yN+0.85}]
r metal3 10.4 [expr {$yN+1.3}] 11.0 [expr {$yC-3.5}]
v2 10.7 [expr {$yN+1.6}]

# BIAS RESISTORS: four 25 um segments in series each; inner end to the gate, outer to vcmn
place $drb [expr {-$xR}] $yR
place $drb $xR $yR
foreach xr [list [expr {-$xR}] $xR] {
    set s {-1.245 -0.415 0.415 1.245}
    foreach {a b} {0 1 2 3} {
        r metal1 [expr {$xr+[lindex $s $a]-0.125}] [expr {$yR+13.0}] [expr {$xr+[lindex $s $b]+0.125}] [expr {$yR+14.0}]
    }
    r metal1 [expr {$xr+[lindex $s 1]-0.125}] [expr {$yR-14.0}] [expr {$xr+[lindex $s 2]+0.125}] [expr {$yR-13.0}]
}
# gn1: inner (right) segment of the left resistor up to the A bar
v1 [expr {-$xR+1.245}] -17.6
r metal2 [expr {-$xR+1.245-0.14}] -17.6 [expr {-$xR+1.245+0.14}] [expr {$yN+1.0}]
r metal2 [expr {-$xR+1.1}] [expr {$yN+0.7}] -11.0 [expr {$yN+1.0}]
# gn2: inner (left) segment of the right resistor up to the B bar
v1 [expr {$xR-1.245}] -17.6
r metal2 [expr {$xR-1.245-0.14}] -17.6 [expr {$xR-1.245+0.14}] [expr {$yN+1.75}]
# vcmn: outer segments down to a bar along the bottom
foreach xv [list [expr {-$xR-1.245}] [expr {$xR+1.245}]] {
    v1 $xv -17.6
    r metal2 [expr {$xv-0.14}] -19.3 [expr {$xv+0.14}] -17.6
}
r metal2 [expr {-$xR-1.4}] -19.3 [expr {$xR+1.4}] -18.9

# SUBSTRATE TAPS: by the tail switch and under the NMOS quench switch
ptap 3.0 -16.0 1.2
v1 3.0 -16.0
v2 3.0 -16.0
r metal3 2.8 -20.4 3.2 -15.8

ptap 7.6 -7.4 0.8
r metal1 7.45 -20.2 7.75 -7.4
v1 7.6 -20.1
v2 7.6 -20.1

# RAILS: VDD (m3) along the top, VSS (m3) along the bottom
r metal3 [expr {-$xR-1.6}] 11.5 [expr {$xR+1.6}] 12.3
r metal3 [expr {-$xR-1.6}] -20.4 [expr {$xR+1.6}] -19.8
# wells: PMOS pair, quench PMOS and the bridge between them
r nwell -5.2 5.3 5.2 10.6

# TANK SPINES: tank_n left, tank_p right, m4 under m5, joined by via4 along their length
foreach {x1 x2} {-5.5 -1.0 1.0 5.5} {
    r metal4 $x1 -11.2 $x2 10.5
    r metal5 $x1 -11.2 $x2 10.5
    r via4 [expr {$x1+0.4}] -10.8 [expr {$x2-0.4}] 10.1
}
# via3 where each strap meets its spine
r via3 -5.3 [expr {$yP-0.17}] -1.2 [expr {$yP+0.17}]
r via3 1.2 [expr {$yP-1.12}] 5.3 [expr {$yP-0.78}]
r via3 1.2 0.7 5.3 4.3
r via3 -5.3 -4.3 -1.2 -0.7
r via3 1.2 [expr {$yN-1.42}] 5.3 [expr {$yN-1.08}]
r via3 -5.3 [expr {$yN-2.32}] -1.2 [expr {$yN-1.98}]
r via3 -5.3 [expr {$yT+3.18}] -4.3 [expr {$yT+3.52}]

# PORTS, in the schematic's order
lbl VDD metal3 -1.0 11.7 1.0 12.1
lbl VSS metal3 -1.0 -20.2 1.0 -19.9
lbl tank_p metal5 2.75 -0.5 3.75 0.5
lbl tank_n metal5 -3.75 -0.5 -2.75 0.5
lbl tail metal3 -0.5 [expr {$yT-1.2}] 0.5 [expr {$yT-0.8}]
lbl quench metal1 [expr {$xi1-0.15}] 1.5 [expr {$xi1+0.15}] 1.9
lbl tail_en metal1 1.75 -19.4 2.0 -19.0
lbl vcmn metal2 -15.0 -19.3 -14.0 -18.9

cellname delete scratch
catch {cellname delete "(UNNAMED)"}
select top cell
writeall force
gds write srr_osc.gds
puts "srr_osc: layout written"
