# srr_bank layout: Magic batch script, drawn from the kit's device generators.
# make layout runs it: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/srr_bank.tcl
# Writes build/layout/srr_bank.mag (and its generated cells) and build/layout/srr_bank.gds.
# Coordinates in um. A unit (two MIMs, switch, bias) is one cell; every bit is copies of it.

set out build/layout
file mkdir $out
cd $out

# DRAWING HELPERS
proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc lbl {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}
proc gen {type pars} {
    box values 0 0 0 0
    set inst [magic::gencell_create $type sky130 $pars]
    set def [instance list celldef $inst]
    select cell $inst
    delete
    select clear
    return $def
}
proc place {def x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def $orient child 0 0
}
# m1 pad, via1 at (x, y)
proc v1 {x y} {
    r metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# via2 at (x, y) with m2 and m3 pads
proc v2 {x y} {
    r metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    r metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

cellname create scratch
load scratch

# DEVICES
set dmim [gen sky130_fd_pr__cap_mim_m3_1 {w 1.95 l 1.95 wmin 1 lmin 1}]
set dsw  [gen sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set dpd  [gen sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set dpf  [gen sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}]
set dfix [gen sky130_fd_pr__nfet_01v8_lvt {w 3.1 l 0.3 nf 25 guard 1 topc 1 botc 1 viagl 100 viagr 100}]

# UNIT CELL: 8 x 13 um; MIM_n below, MIM_p above, devices between
set UW 8.0
set UH 13.0
cellname create srr_bank_unit
load srr_bank_unit
place $dmim 3.8 1.8
place $dmim 3.8 11.2
# top plates up to the m5 stripes: via4 beside the MIM contact
foreach y {1.8 11.2} {
    r metal4 0.55 [expr {$y-0.78}] 2.4 [expr {$y+0.78}]
    r via4 0.7 [expr {$y-0.59}] 1.88 [expr {$y+0.59}]
    r metal5 0.2 [expr {$y-1.1}] 2.4 [expr {$y+1.1}]
}
# rails (m2) VSS and VDD; middle nodes mp, mn (m3) and u (m2) shared along a row; the row
# draws b (m2, y 6.35..6.65), cut between bits
r metal2 0 3.1 $UW 3.4
r metal2 0 9.5 $UW 9.8
r metal3 0 1.2 $UW 2.4
r metal3 0 10.6 $UW 11.8
r metal2 0 5.3 $UW 5.6
# switch: left strip mp, right strip mn, gate pad on top
place $dsw 6.0 6.0
r metal1 5.3 7.2 5.895 7.845
v1 5.48 7.38
r metal2 5.3 7.2 5.7 7.95
v2 5.5 7.74
r metal3 5.3 7.55 5.7 10.4
r metal3 4.0 9.9 5.7 10.4
r metal1 6.105 3.845 6.7 4.4
v1 6.48 4.1
r metal2 6.3 3.85 6.7 4.6
v2 6.5 4.4
r metal3 6.3 2.3 6.7 4.6
r metal3 4.0 2.3 6.7 2.775
r metal1 5.855 8.005 6.8 8.4
v1 6.58 8.2
r metal2 6.42 6.5 6.74 8.36
# pull-down: S to VSS, D to mp, G to b
place $dpd 1.6 4.3
r metal1 1.265 3.05 1.495 4.355
v1 1.38 3.25
r metal1 1.455 4.515 1.745 6.7
v1 1.6 6.5
r metal1 1.705 3.935 2.55 4.3
v1 2.35 4.12
r metal2 2.15 3.96 2.55 4.9
v2 2.35 4.7
r metal3 2.1 4.5 2.5 10.4
# PMOS: pull-up (VDD, b, u), Dp (u, mp, mp), Dn (u, mn, mn); gate pads below
set yp 8.4
place $dpf 1.6 $yp
place $dpf 2.7 $yp
place $dpf 3.8 $yp
r nwell 0.1 [expr {$yp-0.8}] 4.5 [expr {$yp+0.9}]
# u: li bridge above the three
r locali 1.735 [expr {$yp+0.3}] 1.905 [expr {$yp+0.75}]
r locali 2.395 [expr {$yp+0.3}] 2.565 [expr {$yp+0.75}]
r locali 3.495 [expr {$yp+0.3}] 3.665 [expr {$yp+0.75}]
r locali 1.735 [expr {$yp+0.58}] 3.665 [expr {$yp+0.75}]
# u down to its row strap
r metal1 3.18 5.3 3.32 [expr {$yp+0.39}]
r metal1 3.18 [expr {$yp-0.03}] 3.695 [expr {$yp+0.39}]
v1 3.25 5.45
# pull-up source to VDD, gate to b
r metal1 1.265 [expr {$yp-0.03}] 1.495 9.85
v1 1.38 9.65
r metal1 1.455 6.3 1.745 [expr {$yp-0.235}]
v1 1.6 6.5
# Dp: gate and right strip to mp (m3 at x 2.1..2.5)
r metal1 2.805 [expr {$yp-0.465}] 3.035 [expr {$yp+0.1}]
r metal1 2.2 [expr {$yp-0.465}] 3.035 [expr {$yp-0.235}]
r metal1 2.2 7.2 2.5 [expr {$yp-0.235}]
v1 2.35 7.36
v2 2.3 7.36
# Dn: gate and right strip to mn (m3 from MIM_n's plate at x 3.95..4.35)
r metal1 3.905 [expr {$yp-0.465}] 4.135 [expr {$yp+0.1}]
r metal1 3.655 [expr {$yp-0.465}] 4.4 [expr {$yp-0.235}]
r metal1 4.1 7.2 4.4 [expr {$yp-0.235}]
v1 4.25 7.36
v2 4.15 7.36
r metal3 3.95 2.7 4.35 7.56
# taps: VSS under the rail, VDD in the well
r psubdiff 0.3 2.95 0.9 3.55
r psubdiffcont 0.515 3.165 0.685 3.335
r locali 0.43 3.08 0.77 3.42
r viali 0.515 3.165 0.685 3.335
v1 0.6 3.25
r nsubdiff 0.3 [expr {$yp-0.3}] 0.9 [expr {$yp+0.3}]
r nsubdiffcont 0.515 [expr {$yp-0.085}] 0.685 [expr {$yp+0.085}]
r locali 0.43 [expr {$yp-0.17}] 0.77 [expr {$yp+0.17}]
r viali 0.515 [expr {$yp-0.085}] 0.685 [expr {$yp+0.085}]
r metal1 0.45 [expr {$yp-0.17}] 0.75 9.85
v1 0.6 9.65

save srr_bank_unit

# FIXED CAPACITOR BLOCK: 25 LVT fingers; gate rails top and bottom up to m5, S/D to VSS by an
# m2 strap through the guard ring
cellname create srr_bank_fix
load srr_bank_fix
place $dfix 0 0
foreach s {1 -1} {
    r metal1 -7.3 [expr {$s*1.71}] 7.3 [expr {$s*2.35}]
    r via1 -7.2 [expr {$s*1.78}] 7.2 [expr {$s*2.04}]
    r metal2 -7.3 [expr {$s*1.71}] 7.3 [expr {$s*2.6}]
    r via2 -7.2 [expr {$s*2.27}] 7.2 [expr {$s*2.55}]
}
r metal3 -7.4 -2.7 7.4 2.7
foreach y {-1.0 0 1.0} { r via3 -7.2 [expr {$y-0.16}] 7.2 [expr {$y+0.16}] }
r metal4 -7.4 -2.7 7.4 2.7
foreach y {-1.79 0 1.79} { r via4 -7.1 [expr {$y-0.59}] 7.1 [expr {$y+0.59}] }
r metal5 -7.4 -2.7 7.4 2.7
for {set i 0} {$i <= 25} {incr i} {
    set x [expr {-7.375 + 0.59*$i}]
    r metal1 [expr {$x-0.16}] -0.2 [expr {$x+0.16}] 0.2
    r via1 [expr {$x-0.13}] -0.13 [expr {$x+0.13}] 0.13
}
foreach x {-7.945 7.945} {
    r metal1 [expr {$x-0.16}] -0.2 [expr {$x+0.16}] 0.2
    r via1 [expr {$x-0.13}] -0.13 [expr {$x+0.13}] 0.13
}
r metal2 -8.11 -0.3 8.11 0.3
save srr_bank_fix

# TOP: 8 rows of 16 unit slots; rows 0-3 bit 6, 4-5 bit 5, 6 bit 4, row 7 bits 3 to 0 with
# 1 um gaps that cut the middle-node straps. Odd rows are flipped so that like MIM rows face
# each other under one wide m5 stripe: tank_p stripes fed from the left spine, tank_n from
# the right one.
cellname create srr_bank
load srr_bank
set NR 8
for {set row 0} {$row < $NR} {incr row} {
    set y0 [expr {$row*$UH}]
    if {$row < 7} {
        set xs {}
        for {set c 0} {$c < 16} {incr c} { lappend xs [expr {$c*$UW}] }
    } else {
        set xs {}
        foreach {x n} {0 8 65 4 98 2 115 1} {
            for {set c 0} {$c < $n} {incr c} { lappend xs [expr {$x + $c*$UW}] }
        }
    }
    foreach x $xs {
        if {$row % 2 == 0} {
            place srr_bank_unit $x $y0
        } else {
            place srr_bank_unit $x [expr {$y0+$UH}] v
        }
    }
    # rails: y of VSS and VDD in this orientation
    if {$row % 2 == 0} {
        set yss [expr {$y0+3.1}] ; set ydd [expr {$y0+9.5}]
    } else {
        set yss [expr {$y0+9.6}] ; set ydd [expr {$y0+3.2}]
    }
    r metal2 -1.2 $yss 129.1 [expr {$yss+0.3}]
    r metal2 0 $ydd 130.0 [expr {$ydd+0.3}]
    v2 -1.0 [expr {$yss+0.15}]
    v2 128.9 [expr {$yss+0.15}]
    v2 129.8 [expr {$ydd+0.15}]
}
# b rails (m2) and left b lines (m3): bit 6 rows 0-3, bit 5 rows 4-5, bit 4 row 6
set bline {6 -1.8 5 -2.6 4 -3.4}
foreach {row bit} {0 6 1 6 2 6 3 6 4 5 5 5 6 4} {
    set yb [expr {$row*$UH+6.35}]
    set xl [dict get $bline $bit]
    r metal2 [expr {$xl-0.2}] $yb 127.8 [expr {$yb+0.3}]
    v2 $xl [expr {$yb+0.15}]
}
foreach {bit top} {6 45.65 5 71.65 4 84.65} {
    set xl [dict get $bline $bit]
    r metal3 [expr {$xl-0.2}] -1.0 [expr {$xl+0.2}] $top
}
# row 7: one b segment a bit, each up to the top edge on m4
set yb [expr {7*$UH+6.35}]
foreach {bit x1 x2 xs} {3 0.2 63.8 63.35 2 65.2 96.8 96.35 1 98.2 113.8 113.35 0 115.2 122.8 122.35} {
    r metal2 $x1 $yb $x2 [expr {$yb+0.3}]
    v2 $xs [expr {$yb+0.15}]
    r metal3 [expr {$xs-0.2}] [expr {$yb-0.05}] [expr {$xs+0.2}] [expr {$yb+1.0}]
    r via3 [expr {$xs-0.16}] [expr {$yb+0.6}] [expr {$xs+0.16}] [expr {$yb+0.92}]
    r metal4 [expr {$xs-0.25}] [expr {$yb+0.55}] [expr {$xs+0.25}] 105.5
}
# VSS lines left and right, VDD line right (m3)
r metal3 -1.2 -1.0 -0.8 104.0
r metal3 128.7 -1.0 129.1 104.0
r metal3 129.6 -1.0 130.0 104.0

# m5: stripes over facing MIM rows and the two spines
foreach yc {13 39 65 91} {
    r metal5 -1.4 [expr {$yc-5.5}] 122.5 [expr {$yc+5.5}]
}
foreach {y1 y2} {0.2 5.5 20.5 31.5 46.5 57.5 72.5 83.5 98.5 103.8} {
    r metal5 0.2 $y1 124.1 $y2
}
r metal5 -21.5 -1.0 -1.4 104.5
r metal5 124.1 -1.0 147.5 104.5

# fixed capacitors: ten blocks under each spine, guard rings joined on m1; S/D straps to the
# VSS lines where no b or VDD rail crosses
proc clear_of {y ys} {
    foreach yr $ys { if {abs($y - $yr) < 0.8} { return 0 } }
    return 1
}
set yb_all {} ; set ydd_all {} ; set yss_all {}
for {set row 0} {$row < $NR} {incr row} {
    lappend yb_all [expr {$row*$UH+6.5}]
    lappend ydd_all [expr {$row*$UH + (($row % 2) ? 3.35 : 9.65)}]
    lappend yss_all [expr {$row*$UH + (($row % 2) ? 9.75 : 3.25)}]
}
for {set i 0} {$i < 10} {incr i} {
    set yc [expr {27.7 + 5.4*$i}]
    place srr_bank_fix -12.4 $yc
    place srr_bank_fix 138.8 $yc
    if {[clear_of $yc [concat $yb_all $yss_all]]} {
        r metal2 -12.0 [expr {$yc-0.3}] -0.8 [expr {$yc+0.3}]
        v2 -1.0 $yc
    }
    if {[clear_of $yc [concat $ydd_all $yss_all]]} {
        r metal2 128.7 [expr {$yc-0.3}] 138.0 [expr {$yc+0.3}]
        v2 128.9 $yc
    }
}
foreach xc {-12.4 138.8} {
    foreach dx {-7.945 7.945} {
        set x [expr {$xc+$dx}]
        r metal1 [expr {$x-0.115}] 25.0 [expr {$x+0.115}] 79.0
    }
}

# PORTS, in the schematic's order
lbl VDD metal3 129.6 -1.0 130.0 -0.6
lbl VSS metal3 -1.2 -1.0 -0.8 -0.6
lbl tank_p metal5 -12.0 51.5 -11.0 52.5
lbl tank_n metal5 135.0 51.5 136.0 52.5
foreach {bit xs} {0 122.35 1 113.35 2 96.35 3 63.35} {
    lbl b$bit metal4 [expr {$xs-0.25}] 105.0 [expr {$xs+0.25}] 105.5
}
foreach bit {4 5 6} {
    set xl [dict get $bline $bit]
    lbl b$bit metal3 [expr {$xl-0.2}] -1.0 [expr {$xl+0.2}] -0.6
}

select top cell
writeall force
gds write srr_bank.gds
puts "srr_bank: layout written"
