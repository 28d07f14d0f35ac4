# model.tcl: the model bench (signoff command bench): the real-number model's figures from the
# transistors at the corner, then model/srr_model.sv under srr_seq against a short transistor run
# of the same stimulus (held_error_pct), its long records and sens_dbm (doc/model.md).

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($v)]} {
        puts stderr "model: $v is not set: run through signoff (make sim BENCH=model CORNER=tt)"
        exit 1
    }
}
set root [pwd]
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set started [clock milliseconds]
foreach f {model/srr_model.sv model/srr_model_tb.sv rtl/srr_seq.sv benches/trim.ctl benches/cmp.sp
           benches/board.inc spice/srr_front.spice meas/tto.tcl} {
    if {![file exists $f]} {
        puts stderr "model: $f is missing"
        exit 1
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "model: $tool is not on the path"
        exit 1
    }
}
set bench model
source benches/front.tcl
source meas/tto.tcl

set f1 911e6
set f2 919e6
set amp60 632.5e-6      ;# V, open-circuit peak of a 50 ohm source with -60 dBm available
set pi 3.141592653589793

# alter lines that set a code's DC sources
proc code_alter {name code width} {
    global vdd
    set s ""
    for {set b 0} {$b < $width} {incr b} {
        append s "alter v${name}$b dc = [expr {($code >> $b) & 1 ? $vdd : 0}]\n"
    }
    return $s
}

# ---- 1. trims ------------------------------------------------------------------------------
set trims {}
foreach rate {500 250} {
    set x2 [expr {$rate == 250}]
    set d [open [file join $dir trim$rate.sp] w]
    puts $d [front_deck "model: trim at $rate kb/s" $x2 "[code_sources tc 0 6][code_sources b 0 7]" \
        "[expr {$x2 ? "set trim_rate = 250" : ""}]\n.include benches/trim.ctl"]
    close $d
    set t [figures [ngspice trim$rate]]
    dict set trims $rate [list [need $t f1_code] [need $t f2_code] [need $t tail_code] \
        [lindex [dict get $t tau_ac_ns] 0] [lindex [dict get $t tau_ac_ns] 1]]
}
lassign [dict get $trims 500] f1_code f2_code tail_code tau1_ac tau2_ac
lassign [dict get $trims 250] f1_code_x2 f2_code_x2 tail_code_x2 tau1_ac_x2 tau2_ac_x2
foreach n {f1_code f2_code tail_code tau1_ac tau2_ac f1_code_x2 f2_code_x2 tail_code_x2
           tau1_ac_x2 tau2_ac_x2} {
    puts "$n = [set $n]"
}

# ---- 2. AC and .noise at the trimmed samples ------------------------------------------------
# resonance (Im Y = 0) and tau = (d Im Y / d w) / (-Re Y) as the trim computes them; the drive
# |v_tank / v_src| at the resonance; the noise at the tank referred to the source (inoise)
proc ac_meas {tag} {
    return "
ac lin 401 880e6 950e6
let a_y = 1/(v(tank_p) - v(tank_n))
let a_yi = imag(a_y)
let a_yr = real(a_y)
meas ac m_f when a_yi=0 rise=1
let m_fl = m_f - 1e6
let m_fh = m_f + 1e6
meas ac m_yl find a_yi at=\$&m_fl
meas ac m_yh find a_yi at=\$&m_fh
meas ac m_yr find a_yr at=\$&m_f
let m_tau = (m_yh - m_yl)/(2*pi*2e6)/(-m_yr)*1e9
let m_fmhz = m_f/1e6
set fres_${tag} = \$&m_f
echo \"fres_${tag}_mhz = \$&m_fmhz\"
echo \"tau_${tag}_ns = \$&m_tau\"
"
}
proc drive_meas {tag at} {
    return "
alter @iinj\[acmag\] = 0
alter @vrf\[acmag\] = 1
ac lin 401 880e6 950e6
let a_h = abs(v(tank_p) - v(tank_n))
meas ac m_h find a_h at=$at
echo \"hin_${tag} = \$&m_h\"
alter @iinj\[acmag\] = 1
alter @vrf\[acmag\] = 0
"
}
# at the resonance of the last ac_meas (its plot current)
proc noise_meas {tag} {
    return "
let m_na = m_f - 2e6
let m_nb = m_f + 2e6
noise v(tank_p,tank_n) vrf lin 41 \$&m_na \$&m_nb
setplot previous
let m_en = inoise_spectrum\[20\]*1e9
echo \"en_${tag}_nv = \$&m_en\"
"
}

proc ac_deck {rate x2 c1 c2 tc} {
    global dir vdd
    set s2on "alter vs2 dc = $vdd\n"
    set s2off "alter vs2 dc = 0\n"
    set ctl "set num_threads=1\n"
    if {!$x2} {
        # f1 sample; the tail one code up; quenched; tail off; f2 sample, and the f1 tone on it
        append ctl [ac_meas f1] [noise_meas f1] [drive_meas f1 {$fres_f1}]
        append ctl [code_alter tc [expr {$tc + 1}] 6] [ac_meas f1up] [code_alter tc $tc 6]
        append ctl "op\nlet m_vrst = v(xf.vrst)\nlet m_cm = (v(tank_p) + v(tank_n))/2\n"
        append ctl "echo \"vrst_v = \$&m_vrst\"\necho \"tank_cm_v = \$&m_cm\"\n"
        append ctl "alter vq dc = $vdd\n" [drive_meas quench {$fres_f1}] "alter vq dc = 0\n"
        append ctl "alter vten dc = 0\n" [ac_meas tankoff] "alter vten dc = $vdd\n"
        append ctl [code_alter b $c2 7] $s2on [ac_meas f2] [noise_meas f2] [drive_meas f2 {$fres_f2}]
        append ctl [drive_meas f1off 911e6]
    } else {
        append ctl [ac_meas f1] [code_alter tc [expr {$tc + 1}] 6] [ac_meas f1up] [code_alter tc $tc 6]
        append ctl [code_alter b $c2 7] $s2on [ac_meas f2]
    }
    set d [open [file join $dir ac$rate.sp] w]
    puts $d [front_deck "model: AC and noise at $rate kb/s" $x2 \
        "[code_sources tc $tc 6][code_sources b $c1 7]" $ctl]
    close $d
    return [figures [ngspice ac$rate]]
}
set ac [ac_deck 500 0 $f1_code $f2_code $tail_code]
set acx [ac_deck 250 1 $f1_code_x2 $f2_code_x2 $tail_code_x2]
set fres1 [need $ac fres_f1_mhz]
set fres2 [need $ac fres_f2_mhz]
set dsig [expr {1.0 / [need $ac tau_f1up_ns] - 1.0 / [need $ac tau_f1_ns]}]
set dsig_x2 [expr {1.0 / [need $acx tau_f1up_ns] - 1.0 / [need $acx tau_f1_ns]}]
set hin1 [need $ac hin_f1]
set hin2 [need $ac hin_f2]
set hq [need $ac hin_quench]
set en1 [need $ac en_f1_nv]
set en2 [need $ac en_f2_nv]
set vrst [need $ac vrst_v]
# the tank with the tail off decays: its tau comes out negative
set tau_tank [expr {-[need $ac tau_tankoff_ns]}]
set tank_cm [need $ac tank_cm_v]
foreach n {fres1 fres2 hin1 hin2 hq en1 en2 vrst tank_cm tau_tank} { puts "$n = [set $n]" }
puts [format "dsig_per_code_per_us = %.4f" [expr {$dsig * 1e3}]]
# the tank's rejection of the f1 tone in the f2 sample, as the transistors resolve it
puts [format "reject_db = %.2f" [expr {20 * log10($hin2 / [need $ac hin_f1off])}]]

# ---- 3. the transistors: two tone frames and a kicked frame ---------------------------------
# frame k: Q1 0-100, S1 100-900 (f1), Q2 900-1000, S2 1000-1800 (f2), C 1800-2000 ns
set tf 2000e-9
# PWL of a control high over the intervals (seconds), 0.1 ns edges
proc pwl {ivals} {
    set p "0 0"
    foreach {a b} $ivals {
        append p " [expr {$a}] 0 [expr {$a + 1e-10}] {vdd} [expr {$b}] {vdd} [expr {$b + 1e-10}] 0"
    }
    return "pwl($p)"
}
proc frame_ivals {nfr a b} {
    global tf
    set iv {}
    for {set k 0} {$k < $nfr} {incr k} {
        lappend iv [expr {$k * $tf + $a}] [expr {$k * $tf + $b}]
    }
    return $iv
}
set nfr 3
set tstop [expr {2 * $tf + 1800e-9 + 10e-9}]
# quench: high but in the samples, from the operating point
set q "pwl(0 {vdd}"
for {set k 0} {$k < $nfr} {incr k} {
    set t0 [expr {$k * $tf}]
    foreach {a b} {100e-9 900e-9 1000e-9 1800e-9} {
        set ta [expr {$t0 + $a}]
        set tb [expr {$t0 + $b}]
        append q " $ta {vdd} [expr {$ta + 1e-10}] 0 $tb 0 [expr {$tb + 1e-10}] {vdd}"
    }
}
append q ")"
set rst "pwl(0 {vdd}"
for {set k 0} {$k < $nfr} {incr k} {
    set t0 [expr {$k * $tf}]
    if {$k > 0} { append rst " $t0 0 [expr {$t0 + 1e-10}] {vdd}" }
    append rst " [expr {$t0 + 100e-9}] {vdd} [expr {$t0 + 100.1e-9}] 0"
}
append rst ")"
set s2pwl [pwl [frame_ivals $nfr 900e-9 1800e-9]]
set d1pwl [pwl [frame_ivals $nfr 100e-9 900e-9]]
set d2pwl [pwl [frame_ivals $nfr 1000e-9 1800e-9]]
# bank bits: f1_code, f2_code over Q2 and S2
set banks ""
for {set b 0} {$b < 7} {incr b} {
    set l1 [expr {($f1_code >> $b) & 1 ? "{vdd}" : 0}]
    set l2 [expr {($f2_code >> $b) & 1 ? "{vdd}" : 0}]
    set p "pwl(0 $l1"
    for {set k 0} {$k < $nfr} {incr k} {
        set ta [expr {$k * $tf + 900e-9}]
        set tb [expr {$k * $tf + 1800e-9}]
        append p " $ta $l1 [expr {$ta + 1e-10}] $l2 $tb $l2 [expr {$tb + 1e-10}] $l1"
    }
    append banks "vb$b b$b 0 dc $l1 $p)\n"
}
# tones: frame 0 at f1, frame 1 at f2, then none
set tone "$amp60 * ((time < $tf ? sin(2*$pi*$f1*time) : 0) + (time >= $tf && time < [expr {2 * $tf}] ? sin(2*$pi*$f2*time) : 0))"
# kicks of frame 2: 16 uA for 0.2 ns (about 2 mV on the tank) 15 ns into each sample
set kick "pwl(0 0"
foreach a [list [expr {2 * $tf + 115e-9}] [expr {2 * $tf + 1015e-9}]] {
    append kick " $a 0 [expr {$a + 5e-11}] 16u [expr {$a + 2.5e-10}] 16u [expr {$a + 3e-10}] 0"
}
append kick ")"
set t2 [expr {2 * $tf}]
set d [open [file join $dir frames.sp] w]
puts $d "* model: srr_front, two tone frames and a kicked frame at $::env(SIGNOFF_CORNER)
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include spice/srr_front.spice
.include benches/board.inc
Vdd VDD 0 {vdd}
Iib VDD ibias dc 10u
Ven en 0 {vdd}
vten tail_en 0 dc {vdd}
vq quench 0 dc {vdd} $q
vs2 s2 0 dc 0 $s2pwl
vdrst det_rst 0 dc {vdd} $rst
vd1en det1_en 0 dc 0 $d1pwl
vd2en det2_en 0 dc 0 $d2pwl
vx2 x2 0 dc 0
[code_sources tc $tail_code 6]$banks
Xf VDD 0 rf_in tank_p tank_n ibias en quench tail_en s2 tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 b4 b5 b6
+ det_rst det1_en det2_en x2 h1 h2 nbc srr_front
Xb src rf_in tank_p tank_n 0 srr_board
Rsrc tone src 50
Btone tone 0 V = $tone
iinj tank_n tank_p dc 0 $kick
* KLU as in the receiver's benches; max step 20 ps as rx500 (about 55 points a cycle)
.options klu
.control
set num_threads=1
save v(tank_p) v(tank_n) v(h1) v(h2) l.xb.lcoil#branch
tran 1n $tstop 0 20p
foreach k 0 1
  let m_t = \$k*$tf + 1895e-9
  meas tran m_h1 find v(h1) at=\$&m_t
  meas tran m_h2 find v(h2) at=\$&m_t
  echo \"h1_v = \$&m_h1\"
  echo \"h2_v = \$&m_h2\"
end
let vd = v(tank_p) - v(tank_n)
let va = abs(vd)
* quench decay in frame 2's Q2 (no tone), as the osc bench: residual with the coil current
let wl = 2*pi*911e6*20e-9
meas tran os_pk max va from=[expr {$t2 + 100e-9}] to=[expr {$t2 + 900e-9}]
meas tran os_vm avg vd from=[expr {$t2 + 989.9e-9}] to=[expr {$t2 + 999.9e-9}]
meas tran os_im avg l.xb.lcoil#branch from=[expr {$t2 + 989.9e-9}] to=[expr {$t2 + 999.9e-9}]
let os_res = sqrt((vd - os_vm)^2 + (wl*(l.xb.lcoil#branch - os_im))^2)
meas tran os_rs max os_res from=[expr {$t2 + 994.9e-9}] to=[expr {$t2 + 999.9e-9}]
let decay_db = 20*log10(os_pk/os_rs)
echo \"decay_db = \$&decay_db\"
wrdata frames_tank.dat vd
linearize v(h1) v(h2)
wrdata frames_h.dat v(h1) v(h2)
.endc
.end"
close $d
set fr [figures [ngspice frames]]
set h1s [dict get $fr h1_v]
set h2s [dict get $fr h2_v]
if {[llength $h1s] != 2 || [llength $h2s] != 2} { fail "frames.sp: the held values are missing" }
# the held difference with the bit's sign: bit 0 (tone f1) h2 - h1, bit 1 h1 - h2
set tr0 [expr {([lindex $h2s 0] - [lindex $h1s 0]) * 1e3}]
set tr1 [expr {([lindex $h1s 1] - [lindex $h2s 1]) * 1e3}]
puts [format "tr_held_mv = %.3f" $tr0]
puts [format "tr_held_mv = %.3f" $tr1]
set decay_db [need $fr decay_db]
lassign [tto::read_wave [file join $dir frames_tank.dat]] ts vs
# frame 2, the kicked samples: tau (meas/tto.tcl), the limit, the frequency while the envelope
# grows from 5 to 40 mV (the tank's tuning in the transient), the envelope for the turn-on
set taus {}
set lims {}
set freqs {}
set envs {}
foreach {a b} {100e-9 900e-9 1000e-9 1800e-9} {
    set ta [expr {$t2 + $a}]
    set tb [expr {$t2 + $b}]
    set ev [tto::envelope $ts $vs $ta $tb]
    lappend envs $ev
    lappend taus [expr {[tto::tau $ev $ta $tb] * 1e9}]
    lappend lims [tto::limit $ev $ta $tb]
    set tlo ""
    set thi ""
    foreach pt $ev {
        lassign $pt t e
        if {$tlo eq "" && $e >= 0.005} { set tlo $t }
        if {$thi eq "" && $e >= 0.040} { set thi $t }
    }
    if {$tlo eq "" || $thi eq "" || $thi - $tlo < 50e-9} { fail "frames: no growth from 5 to 40 mV in [expr {$ta * 1e9}] ns" }
    set z {}
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set t [lindex $ts $i]
        if {$t < $tlo} continue
        if {$t > $thi} break
        set v0 [lindex $vs [expr {$i - 1}]]
        set v1 [lindex $vs $i]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $ts [expr {$i - 1}]]
            lappend z [expr {$t0 + ($t - $t0) * (-$v0) / ($v1 - $v0)}]
        }
    }
    if {[llength $z] < 20} { fail "frames: too few cycles to measure the frequency" }
    lappend freqs [expr {([llength $z] - 1) / ([lindex $z end] - [lindex $z 0]) / 1e6}]
}
unset ts vs
lassign $taus tau1 tau2
lassign $freqs ftr1 ftr2
set alim [expr {1e3 * [lindex $lims 0]}]
puts [format "tau_ns = %.3f" $tau1]
puts [format "tau_ns = %.3f" $tau2]
puts [format "amp_mv = %.2f" $alim]
puts [format "amp_mv = %.2f" [expr {1e3 * [lindex $lims 1]}]]
puts "decay_db = $decay_db"
puts [format "ftr1_mhz = %.3f" $ftr1]
puts [format "ftr2_mhz = %.3f" $ftr2]
# the envelope at time t of a sample's half-cycle peaks (linear between peaks)
proc env_of {ev t} {
    set prev ""
    foreach pt $ev {
        if {[lindex $pt 0] >= $t} {
            if {$prev eq ""} { return [lindex $pt 1] }
            lassign $prev ta ea
            lassign $pt tb eb
            return [expr {$ea + ($eb - $ea) * ($t - $ta) / ($tb - $ta)}]
        }
        set prev $pt
    }
    fail "frames: no envelope at [expr {$t * 1e9}] ns"
}
# the held values of the frames, 1 ns apart: columns t h1 t h2
set f [open [file join $dir frames_h.dat]]
set fh {}
while {[gets $f line] >= 0} {
    set c [regexp -all -inline {\S+} $line]
    if {[llength $c] == 0} continue
    if {[llength $c] != 4} { close $f; fail "frames_h.dat: unparsed line '$line'" }
    lappend fh [list [lindex $c 0] [lindex $c 1] [lindex $c 3]]
}
close $f
if {[lindex $fh end 0] < $tstop - 20e-9} { fail "frames_h.dat is short" }
set fstep [expr {([lindex $fh end 0] - [lindex $fh 0 0]) / ([llength $fh] - 1)}]
proc fh_at {t col} {
    global fh fstep
    set i [expr {int(round(($t - [lindex $fh 0 0]) / $fstep))}]
    if {$i < 0 || $i >= [llength $fh]} { fail "frames: no held value at $t" }
    return [lindex $fh $i $col]
}

# ---- 4. the detectors: the envelope drive ----------------------------------------------------
# srr_dets fed by srr_bias as in srr_front (nbc, vrst), from a tank stand-in: det1 (S1, 100-900
# ns) sees an envelope that grows at the kicked frame's tau to its limit by the model's law,
# A = A_lim / sqrt(1 + e^(-2 (t - tx) / tau)); its discharge gives the full rate I_clamp / C_h
# and the width of the turn-on (10 and 90 % of the full rate). det2 (S2, 1000-1800 ns) has h2
# held at vrst and the tank at its limit: I_clamp.
set tx 450e-9
proc env_at {t} {
    global alim tx tau1
    return [expr {$alim * 1e-3 / sqrt(1 + exp(-2 * ($t - $tx) / ($tau1 * 1e-9)))}]
}
set d [open [file join $dir det.sp] w]
puts $d "* model: srr_dets, the envelope drive at $::env(SIGNOFF_CORNER)
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
Vdd VDD 0 {vdd}
Iib VDD ibias dc 10u
Ven en 0 {vdd}
Xb VDD 0 ibias en nb nbc vrst vbia vcmn srr_bias
Vh2 h2 0 $vrst
Btp tp 0 V = $tank_cm + 0.5*(time < 950e-9 ? [expr {$alim * 1e-3}]/sqrt(1 + exp(-2*(time - $tx)/[expr {$tau1 * 1e-9}])) : [expr {$alim * 1e-3}])*sin(2*$pi*$f1*time)
Btn tn 0 V = [expr {2 * $tank_cm}] - v(tp)
Vrs rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Ve1 en1 0 pwl(0 0 100n 0 100.1n {vdd} 900n {vdd} 900.1n 0)
Ve2 en2 0 pwl(0 0 1000n 0 1000.1n {vdd} 1800n {vdd} 1800.1n 0)
Vx2 x2 0 0
Xd VDD 0 tp tn en1 en2 rst x2 h1 h2 vrst nbc srr_dets
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(h1) i(vh2)
tran 200p 1800n 0 200p
meas tran m_icl avg i(vh2) from=1300n to=1790n
let m_icl = -m_icl*1e6
echo \"det_iclamp_ua = \$&m_icl\"
linearize v(h1)
wrdata det_h1.dat v(h1)
.endc
.end"
close $d
set dt [figures [ngspice det]]
set icl [expr {[need $dt det_iclamp_ua] * 1e-6}]
lassign [tto::read_wave [file join $dir det_h1.dat]] ts hs
if {[lindex $ts end] < 1790e-9} { fail "det_h1.dat is short" }
# the samples are evenly spaced (linearize)
set hstep [expr {([lindex $ts end] - [lindex $ts 0]) / ([llength $ts] - 1)}]
proc h_at {t} {
    global ts hs hstep
    set i [expr {int(round(($t - [lindex $ts 0]) / $hstep))}]
    if {$i < 0 || $i >= [llength $hs]} { fail "det: no sample at $t" }
    return [lindex $hs $i]
}
set h_start [h_at 95e-9]
set h_end [h_at 899e-9]
set rate_full [expr {-([h_at 890e-9] - [h_at 800e-9]) / 90e-9}]
if {$icl <= 0 || $rate_full <= 0} {
    fail [format "det: no clamp current or no discharge (I_clamp %.3g A, rate %.3g V/s)" $icl $rate_full]
}
set ch [expr {$icl / $rate_full}]
# the step-equivalent turn-on: the time from which the full rate gives the held value
set t50 [expr {899e-9 - ($h_start - $h_end) / $rate_full}]
set tq {}
foreach frac {0.1 0.9} {
    set hit ""
    for {set t 150e-9} {$t < 890e-9} {set t [expr {$t + 1e-9}]} {
        set r [expr {-([h_at [expr {$t + 2e-9}]] - [h_at [expr {$t - 2e-9}]]) / 4e-9}]
        if {$r >= $frac * $rate_full} { set hit $t; break }
    }
    if {$hit eq ""} { fail "det: the discharge never reaches [expr {$frac * 100}] % of its full rate" }
    lappend tq $hit
}
lassign $tq t10 t90
set a10 [env_at $t10]
set a50 [env_at $t50]
set a90 [env_at $t90]
if {!($a10 < $a50 && $a50 < $a90) || $t10 < 200e-9 || $a90 >= 0.999 * $alim * 1e-3} {
    fail [format "det: no turn-on below the limit (10 / 50 / 90 %% at %.1f / %.1f / %.1f mV)" \
              [expr {$a10 * 1e3}] [expr {$a50 * 1e3}] [expr {$a90 * 1e3}]]
}
unset ts hs
puts [format "det_iclamp_ua = %.5f" [expr {$icl * 1e6}]]
puts [format "det_ch_pf = %.4f" [expr {$ch * 1e12}]]
puts [format "det_on_mv = %.2f" [expr {$a50 * 1e3}]]
puts [format "det_on10_mv = %.2f" [expr {$a10 * 1e3}]]
puts [format "det_on90_mv = %.2f" [expr {$a90 * 1e3}]]
# each detector's turn-on in its own kicked sample (frame 2): the envelope at the step-equivalent
# time that the full rate gives for its held value
set dons {}
foreach {a b} {100e-9 900e-9 1000e-9 1800e-9} col {1 2} ev $envs {
    set hs0 [fh_at [expr {$t2 + $a - 5e-9}] $col]
    set hs1 [fh_at [expr {$t2 + $b - 1e-9}] $col]
    set teq [expr {$t2 + $b - 1e-9 - ($hs0 - $hs1) / $rate_full}]
    if {$teq <= $t2 + $a + 50e-9} { fail "frames: detector $col turns on at its sample's start" }
    lappend dons [expr {[env_of $ev $teq] * 1e3}]
}
unset fh envs
lassign $dons det1_on det2_on
puts [format "det1_on_mv = %.2f" $det1_on]
puts [format "det2_on_mv = %.2f" $det2_on]

# ---- 5. the comparator's offset ------------------------------------------------------------
set f [open benches/cmp.sp]
set cmp [read $f]
close $f
foreach {from to} [list {.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt} \
                       ".include $::env(SIGNOFF_HEADER)" \
                       {.include spice/srr_cmp.spice} ".include $::env(SIGNOFF_NETLIST)" \
                       {.param vdd=1.8} {}] {
    if {[string first $from $cmp] < 0} { fail "benches/cmp.sp has no line '$from'" }
    set cmp [string map [list $from $to] $cmp]
}
set d [open [file join $dir cmp.sp] w]
puts $d $cmp
close $d
set cm [figures [ngspice cmp]]
set vos [need $cm offset_mv]
set tdec [need $cm tdec_p_ns]
puts "cmp_offset_mv = $vos"

# ---- 6. the model -------------------------------------------------------------------------
set par [file join $dir model.par]
set f [open $par w]
puts $f "# model figures at $::env(SIGNOFF_CORNER) (benches/model.tcl)"
foreach {k v} [list f1_code $f1_code f2_code $f2_code f1_res_mhz $ftr1 f2_res_mhz $ftr2 \
                   tau1_ns $tau1 tau2_ns $tau2 tau1_x2_ns [need $acx tau_f1_ns] \
                   tau2_x2_ns [need $acx tau_f2_ns] tail_code $tail_code tail_code_x2 $tail_code_x2 \
                   f1_code_x2 $f1_code_x2 f2_code_x2 $f2_code_x2 \
                   dsig_code_per_ns $dsig dsig_code_x2_per_ns $dsig_x2 \
                   tau1_ac_ns [need $ac tau_f1_ns] tau2_ac_ns [need $ac tau_f2_ns] \
                   hin1 $hin1 hin2 $hin2 hin_quench $hq decay_db $decay_db tau_tank_ns $tau_tank \
                   amp1_mv [expr {1e3 * [lindex $lims 0]}] amp2_mv [expr {1e3 * [lindex $lims 1]}] \
                   en1_nv $en1 en2_nv $en2 \
                   det1_on_mv $det1_on det2_on_mv $det2_on det_on10_mv [expr {$a10 * 1e3}] \
                   det_on90_mv [expr {$a90 * 1e3}] \
                   det_iclamp_ua [expr {$icl * 1e6}] det_ch_pf [expr {$ch * 1e12}] vrst_v $vrst \
                   cmp_offset_mv $vos cmp_tdec_ns $tdec] {
    puts $f "$k = $v"
}
close $f
# The transistors' runs (20 ps steps, trapezoidal) put an LC tank low by about 1 MHz: trap maps
# a resonance f to atan(pi f h) / (pi h); an LC alone gives 909.68 MHz at 20 ps against 910.67
# (10 ps: 910.43, 5 ps: 910.61). held_error_pct compares with them, so the model takes the
# kicked frame's tuning there; the records and sens_dbm take it less the integration's shift.
set trap_h 20e-12
set fphys1 [expr {tan($pi * $ftr1 * 1e6 * $trap_h) / ($pi * $trap_h) / 1e6}]
set fphys2 [expr {tan($pi * $ftr2 * 1e6 * $trap_h) / ($pi * $trap_h) / 1e6}]
puts [format "fphys1_mhz = %.3f" $fphys1]
puts [format "fphys2_mhz = %.3f" $fphys2]
set f [open $par]
set ptext [read $f]
close $f
set parp [file join $dir model_phys.par]
set f [open $parp w]
puts -nonewline $f [regsub -line {^f2_res_mhz = .*$} [regsub -line {^f1_res_mhz = .*$} $ptext \
    "f1_res_mhz = $fphys1"] "f2_res_mhz = $fphys2"]
close $f
set vvp [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -o $vvp model/srr_model.sv rtl/srr_seq.sv model/srr_model_tb.sv 2>@1} out]} {
    fail "iverilog: $out"
}
# runs the model; its output. Codes of the rate, the parameters of this run.
proc model_run {p args} {
    global vvp f1_code f2_code tail_code f1_code_x2 f2_code_x2 tail_code_x2
    set x2 [expr {"+rate=1" in $args}]
    set codes [expr {$x2 ? "+f1_code=$f1_code_x2 +f2_code=$f2_code_x2 +tail_code=$tail_code_x2" \
                         : "+f1_code=$f1_code +f2_code=$f2_code +tail_code=$tail_code"}]
    if {[catch {exec vvp -n $vvp +model_par=$p {*}$codes {*}$args 2>@1} out]} {
        fail "vvp $args: $out"
    }
    if {[string match "*ERROR*" $out] || ![regexp {errors = (\d+)} $out -> e]} {
        fail "vvp $args: no error count: $out"
    }
    return $out
}
proc errors_of {out} {
    regexp {errors = (\d+)} $out -> e
    regexp {bits = (\d+)} $out -> n
    return [list $e $n]
}

# the same two frames as the transistors: -60 dBm at f1, then at f2, without noise (the
# transistors' transient has none), steps of at most 1 ns
set out [model_run $par +pattern=01 +bits=1 +held=2 +noise=0 +dbm=-60 +model_dt_max=1]
set mh {}
foreach line [split $out \n] {
    if {[regexp {^held_mv (\d+) (\d+) (\S+)} $line -> k b v]} { lappend mh $v }
}
if {[llength $mh] != 2} { fail "the model printed no held differences: $out" }
foreach m $mh t [list $tr0 $tr1] b {0 1} {
    puts [format "model_held_mv = %.3f" $m]
    puts [format "held_error_pct = %.2f" [expr {100.0 * abs($m - $t) / abs($t)}]]
}

# long records with noise, fixed seeds
foreach rate {500 250} {
    set t0 [clock milliseconds]
    lassign [errors_of [model_run $parp +rate=[expr {$rate == 250}] +bits=10000 +dbm=-60 +seed=7 +bseed=11]] e n
    puts "record_${rate}k_bits = $n"
    puts "record_${rate}k_errors = $e"
    puts [format "model: the %s kb/s record ran in %.0f s" $rate [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# sensitivity at 250 kb/s, an estimate: bit error rate over input power with the noise from
# .noise (fixed seeds); 5 dB steps down from -70 dBm with 1,000 bits until 10 errors, then 1 dB
# steps with 2,000 bits over that last 5 dB; a least-squares line of log10(rate) over power
# through the points with at least 2 errors, solved for 1e-3
proc ber {p n} {
    global parp
    lassign [errors_of [model_run $parp +rate=1 +bits=$n +dbm=$p +seed=3 +bseed=5]] e bits
    puts [format "model: %.1f dBm, %d bits, %d errors" $p $bits $e]
    return [list $e $bits]
}
set p -70.0
while {1} {
    lassign [ber $p 1000] e n
    if {$e >= 10} break
    set p [expr {$p - 5}]
    if {$p < -130} { fail "sens: no errors down to -130 dBm" }
}
set pts {}
for {set q [expr {$p + 5}]} {$q >= $p} {set q [expr {$q - 1}]} {
    lassign [ber $q 2000] e n
    if {$e >= 2} { lappend pts [list $q [expr {log10(double($e) / $n)}]] }
}
if {[llength $pts] < 2} { fail "sens: fewer than two points with errors: $pts" }
set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
foreach pt $pts {
    lassign $pt x y
    set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
}
set np [llength $pts]
set slope [expr {($np * $sxy - $sx * $sy) / ($np * $sxx - $sx * $sx)}]
if {$slope >= 0} { fail "sens: the error rate does not fall with power: $pts" }
set sens [expr {(-3.0 - ($sy - $slope * $sx) / $np) / $slope}]
puts "model: sens_dbm is an estimate (model, noise from .noise, $np points of 2,000 bits)"
puts [format "sens_dbm = %.1f" $sens]
puts [format "run_s = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]
