# srr_bank layout: Magic batch script, drawn from the kit's device generators.
# make layout runs it: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/srr_bank.tcl
# Writes build/layout/srr_bank.mag (and its generated cells) and build/layout/srr_bank.gds.
# Coordinates in um. A unit (two MIMs, switch, bias) is one cell; every bit is copies of it.

source layout/draw.tcl
set out build/layout
file mkdir $out
cd $out

# DRAWING HELPERS

cellname create scratch
load scratch

# DEVICES
set dmim [gen sky130_fd_pr__cap_mim_m3_1 {w 1.95 l 1.95 wmin 1 lmin 1}]
set dsw  [gen sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set dpd  [gen sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set dpf  [gen sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}]
set NF 33
set dfix [gen sky130_fd_pr__nfet_01v8_lvt [list w 1.0 l 0.3 nf $NF guard 0 topc 1 botc 1]]

# UNIT CELL: 8 x 13 um; MIM_n below, MIM_p above, devices between
set UW 8.0
set UH 13.0
cellname create srr_bank_unit
load srr_bank_unit
place $dmim 3.8 1.8
place $dmim 3.8 11.2
# top plates up to the m5 stripes: via4 beside the MIM contact, at the cell's edge, where the
# flipped neighbour's like plate faces it under one narrow stripe
r metal4 0.55 0.15 2.4 2.58
r via4 0.7 0.25 1.88 1.43
r metal5 0.2 0.0 2.4 1.85
r metal4 0.55 10.42 2.4 12.85
r via4 0.7 11.57 1.88 12.75
r metal5 0.2 11.15 2.4 13.0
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

# FIXED CAPACITOR BLOCK: two rows of NF LVT fingers at a 0.59 um pitch, each finger's gate
# contacted at both ends; gate rails top, middle (shared by the rows) and bottom up to an m5
# plate; each row's S/D to an m2 strap that the column's side bars (VSS) join, with a substrate
# tap each side. 1 um fingers: a finger's gate node sees half its poly from each end.
set H [expr {$NF*0.295}]
set YR 1.06
cellname create srr_bank_fix
load srr_bank_fix
place $dfix 0 $YR
place $dfix 0 -$YR
foreach s {1 -1} {
    r metal1 [expr {-$H+0.145}] [expr {$s*1.725}] [expr {$H-0.145}] [expr {$s*2.35}]
    r via1 [expr {-$H+0.245}] [expr {$s*1.8}] [expr {$H-0.245}] [expr {$s*2.06}]
    r metal2 [expr {-$H+0.045}] [expr {$s*1.725}] [expr {$H-0.045}] [expr {$s*2.6}]
    r via2 [expr {-$H+0.145}] [expr {$s*2.2}] [expr {$H-0.145}] [expr {$s*2.48}]
}
r metal1 [expr {-$H+0.145}] -0.4 [expr {$H-0.145}] 0.4
r via1 [expr {-$H+0.245}] -0.13 [expr {$H-0.245}] 0.13
r metal2 [expr {-$H+0.045}] -0.42 [expr {$H-0.045}] 0.42
r via2 [expr {-$H+0.145}] -0.14 [expr {$H-0.145}] 0.14
r metal3 [expr {-$H-0.155}] -2.55 [expr {$H+0.155}] 2.55
foreach y {-1.0 0 1.0} { r via3 [expr {-$H+0.145}] [expr {$y-0.16}] [expr {$H-0.145}] [expr {$y+0.16}] }
r metal4 [expr {-$H-0.155}] -2.55 [expr {$H+0.155}] 2.55
foreach y {-1.79 0 1.79} { r via4 [expr {-$H+0.245}] [expr {$y-0.59}] [expr {$H-0.245}] [expr {$y+0.59}] }
r metal5 [expr {-$H-0.155}] -2.7 [expr {$H+0.155}] 2.7
foreach yc [list $YR -$YR] {
    for {set i 0} {$i <= $NF} {incr i} {
        set x [expr {-$H + 0.59*$i}]
        r metal1 [expr {$x-0.16}] [expr {$yc-0.5}] [expr {$x+0.16}] [expr {$yc+0.5}]
        r via1 [expr {$x-0.13}] [expr {$yc-0.3}] [expr {$x+0.13}] [expr {$yc+0.3}]
    }
    r metal2 [expr {-$H-1.855}] [expr {$yc-0.4}] [expr {$H+1.855}] [expr {$yc+0.4}]
    foreach x [list [expr {-$H-0.905}] [expr {$H+0.905}]] {
        r psubdiffcont [expr {$x-0.085}] [expr {$yc-0.3}] [expr {$x+0.085}] [expr {$yc+0.3}]
        r viali [expr {$x-0.085}] [expr {$yc-0.3}] [expr {$x+0.085}] [expr {$yc+0.3}]
        r via1 [expr {$x-0.13}] [expr {$yc-0.3}] [expr {$x+0.13}] [expr {$yc+0.3}]
    }
}
# one tap a side for both rows, so that the block's VSS is one conductor (Magic's hierarchical
# extraction misnames two pieces joined only through the substrate)
foreach x [list [expr {-$H-0.905}] [expr {$H+0.905}]] {
    r psubdiff [expr {$x-0.3}] [expr {-$YR-0.5}] [expr {$x+0.3}] [expr {$YR+0.5}]
    r locali [expr {$x-0.17}] [expr {-$YR-0.38}] [expr {$x+0.17}] [expr {$YR+0.38}]
    r metal1 [expr {$x-0.2}] [expr {-$YR-0.4}] [expr {$x+0.2}] [expr {$YR+0.4}]
}
save srr_bank_fix

# TOP: 8 rows of 16 unit slots; rows 0-3 bit 6, 4-5 bit 5, 6 bit 4, row 7 bits 3 to 0 with
# 1 um gaps that cut the middle-node straps. Odd rows are flipped so that like MIM rows face
# each other under one m5 stripe; tank_p and tank_n stripes are fed from two spines on the
# left. The fixed capacitors sit in one column left of the units, tank_p blocks
# under tank_p stripes and tank_n blocks under tank_n stripes, so that their current returns
# through VSS within the column.
cellname create srr_bank
load srr_bank
set NR 8
for {set row 0} {$row < $NR} {incr row} {
    set y0 [expr {$row*$UH}]
    set xs {}
    if {$row < 7} {
        for {set c 0} {$c < 16} {incr c} { lappend xs [expr {$c*$UW}] }
    } else {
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
    if {$row % 2 == 0} {
        set yss [expr {$y0+3.1}] ; set ydd [expr {$y0+9.5}]
    } else {
        set yss [expr {$y0+9.6}] ; set ydd [expr {$y0+3.2}]
    }
    r metal2 -1.0 $yss 129.1 [expr {$yss+0.3}]
    r metal2 0 $ydd 130.0 [expr {$ydd+0.3}]
    v2 128.9 [expr {$yss+0.15}]
    v2 129.8 [expr {$ydd+0.15}]
}
# b rails (m2) to the right b lines (m3): bit 6 rows 0-3, bit 5 rows 4-5, bit 4 row 6
set bline {6 130.7 5 131.6 4 132.5}
foreach {row bit} {0 6 1 6 2 6 3 6 4 5 5 5 6 4} {
    set yb [expr {$row*$UH+6.35}]
    set xl [dict get $bline $bit]
    r metal2 0.2 $yb [expr {$xl+0.2}] [expr {$yb+0.3}]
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
# VSS and VDD lines (m3), right
r metal3 128.7 -1.0 129.1 104.0
r metal3 129.6 -1.0 130.0 104.0

# fixed capacitors: a column ending 2.7 um left of the units, joined by m2 side bars (VSS) that
# the rows' VSS rails meet
set XC [expr {-2.855 - $H}]
foreach y {10.3 15.7 36.3 41.7 62.3 67.7 88.3 93.7 2.85 23.3 28.7 49.3 54.7 75.3 80.7 101.15} {
    place srr_bank_fix $XC $y
}
foreach {y1 y2} {10.3 15.7 36.3 41.7 62.3 67.7 88.3 93.7 23.3 28.7 49.3 54.7 75.3 80.7} {
    r metal3 [expr {$XC-$H-0.155}] [expr {$y1-2.55}] [expr {$XC+$H+0.155}] [expr {$y2+2.55}]
    r metal4 [expr {$XC-$H-0.155}] [expr {$y1-2.55}] [expr {$XC+$H+0.155}] [expr {$y2+2.55}]
}
r metal2 [expr {$XC-$H-1.855}] 0.0 [expr {$XC-$H-0.355}] 104.0
r metal2 [expr {$XC+$H+0.355}] 0.0 [expr {$XC+$H+1.855}] 104.0

# m5: narrow stripes over facing MIM rows and over the column's blocks; both spines on the left,
# tank_n's reaching its stripes on m4 under the tank_p spine
foreach yc {13 39 65 91} {
    r metal5 -31.1 [expr {$yc-2.0}] 122.5 [expr {$yc+2.0}]
}
foreach {y1 y2} {0.0 2.0 24.0 28.0 50.0 54.0 76.0 80.0 102.0 104.0} {
    r metal5 -29.5 $y1 123.0 $y2
}
r metal5 -39.5 -1.0 -31.1 105.0
r metal5 -53.0 -1.0 -41.1 105.0
foreach {y1 y2} {0.3 5.4 20.75 31.25 46.75 57.25 72.75 83.25 98.6 103.7} {
    r metal4 -52.9 $y1 [expr {$XC-$H-0.155}] $y2
    r via4 -52.7 [expr {$y1+0.2}] -41.4 [expr {$y2-0.2}]
}

# PORTS, in the schematic's order
lbl VDD metal3 129.6 -1.0 130.0 -0.6
lbl VSS metal3 128.7 -1.0 129.1 -0.6
lbl tank_p metal5 -35.8 51.5 -34.8 52.5
lbl tank_n metal5 -47.5 51.5 -46.5 52.5
foreach {bit xs} {0 122.35 1 113.35 2 96.35 3 63.35} {
    lbl b$bit metal4 [expr {$xs-0.25}] 105.0 [expr {$xs+0.25}] 105.5
}
foreach bit {4 5 6} {
    set xl [dict get $bline $bit]
    lbl b$bit metal3 [expr {$xl-0.2}] -1.0 [expr {$xl+0.2}] -0.6
}

cellname delete scratch
catch {cellname delete "(UNNAMED)"}
select top cell
writeall force
gds write srr_bank.gds
puts "srr_bank: layout written"
