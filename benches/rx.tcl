# rx.tcl: the receiver benches rx500 and rx250 (signoff command benches)
# 500 kb/s: frame 0 a 1 (no valid due), then 0 and 1. 250 kb/s: frame 0 a 0, then a 1, so that
# data must leave its reset value; a held difference of the wrong sign counts as an error (DR12).

set rate_kbps [lindex $argv 0]
if {$rate_kbps ni {500 250}} {
    puts stderr "rx: usage: tclsh benches/rx.tcl 500|250"
    exit 1
}
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($v)]} {
        puts stderr "rx: $v is not set: run through signoff (make sim BENCH=rx$rate_kbps CORNER=tt)"
        exit 1
    }
}
set root [pwd]
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set hd [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach f [list build/logic/srr_seq.vvp build/logic/srr_seq_syn.spice $hd] {
    if {![file exists $f]} {
        puts stderr "rx: $f is missing (make logic builds the sequencer's views)"
        exit 1
    }
}

# Start-up: the operating point is the settled off state (en = 0: every bias off, srr_seq in
# reset); en rises at 40 ns, so that the bias must settle within the first frame, which gives no
# valid, and the first valid bit checks the start-up at every corner (second review, case 1).
# Frame: 40 N cycles of 50 ns; frame 0 starts at the third rising clock edge after en (175 ns),
# see rtl/srr_seq.sv.
set N [expr {$rate_kbps == 500 ? 1 : 2}]
set rate_bit [expr {$N - 1}]
set tclk 50e-9
set tframe [expr {40 * $N * $tclk}]
set ten 40e-9
set t0 175e-9
set bits [expr {$rate_kbps == 500 ? {1 0 1} : {0 1}}]
set nframes [llength $bits]
set tstop [expr {$t0 + $nframes * $tframe + 2 * $tclk}]
set f1 911e6
set f2 919e6
# available input power: -60 dBm unless signoff sets the parameter pin_dbm (make sweep); the
# 50 ohm source's open-circuit peak 2 sqrt(100 P), four figures (-60 dBm: 632.5e-6 V)
set pin_dbm -60
if {[info exists ::env(SIGNOFF_PIN_DBM)]} { set pin_dbm $::env(SIGNOFF_PIN_DBM) }
if {![string is double -strict $pin_dbm]} {
    puts stderr "rx: pin_dbm '$pin_dbm' is not a number"
    exit 1
}
proc eng {v} {
    set e [expr {3 * int(floor(log10($v) / 3.0))}]
    return "[format %.4g [expr {$v / pow(10, $e)}]]e$e"
}
set amp [eng [expr {2 * sqrt(100 * pow(10, $pin_dbm / 10.0 - 3))}]]
set started [clock milliseconds]
puts "rx: tone of $pin_dbm dBm available, $amp V open-circuit peak"

set bench rx
source [file join [file dirname [info script]] front.tcl]

# ---- 1. trim -------------------------------------------------------------------------------
set deck [open [file join $dir trim.sp] w]
puts $deck [front_deck "rx$rate_kbps trim" $rate_bit "[code_sources tc 0 6][code_sources b 0 7]" \
    "[expr {$rate_kbps == 250 ? "set trim_rate = 250" : ""}]\n.include benches/trim.ctl"]
close $deck
set trim [figures [ngspice trim]]
set f1_code [need $trim f1_code]
set f2_code [need $trim f2_code]
set tail_code [need $trim tail_code]
set tau_ac [dict get $trim tau_ac_ns]
puts "f1_code = $f1_code"
puts "f2_code = $f2_code"
puts "tail_code = $tail_code"
foreach t $tau_ac { puts "tau_ac_ns = $t" }
# the trim's AC balance tau(f2)/tau(f1) at 250 kb/s (own row tau_balance_250k)
if {$rate_kbps == 250} { puts "tau_ratio = [need $trim tau_ratio]" }

# ---- 2. the receiver -----------------------------------------------------------------------
# the tone: frame k carries bit k (0: f1, 1: f2); tones change in the quench at a frame start
set gates {}
for {set k 0} {$k < $nframes} {incr k} {
    set ta [expr {$k == 0 ? 0 : $t0 + $k * $tframe}]
    set tb [expr {$k == $nframes - 1 ? 1 : $t0 + ($k + 1) * $tframe}]
    set f [expr {[lindex $bits $k] ? $f2 : $f1}]
    lappend gates "((time >= $ta) && (time < $tb) ? sin(6.283185307179586 * $f * time) : 0)"
}
set ports "f1_code0 f1_code1 f1_code2 f1_code3 f1_code4 f1_code5 f1_code6\n+ f2_code0 f2_code1 f2_code2 f2_code3 f2_code4 f2_code5 f2_code6\n+ tail_code0 tail_code1 tail_code2 tail_code3 tail_code4 tail_code5"
# supply current early in S1 (small swing: tail, IA and bias) of frames 1 and 2: how far the
# bias still was from settled in the first data frame after en rose (three frames only)
proc settle_meas {} {
    global t0 tframe N tclk nframes
    if {$nframes < 3} { return "" }
    set m ""
    foreach k {1 2} {
        set a [expr {$t0 + $k * $tframe + 2 * $N * $tclk + 20e-9}]
        set b [expr {$t0 + $k * $tframe + 4 * $N * $tclk}]
        append m "meas tran is$k avg i(vdd) from=$a to=$b\necho \"rx_is${k}_a = \$&is$k\"\n"
    }
    return $m
}
proc rx_deck {maxstep} {
    global dir hd ports amp gates f1_code f2_code tail_code rate_bit rate_kbps root t0 tframe nframes tstop ten N tclk
    set deck [open [file join $dir rx.sp] w]
    puts $deck "* rx$rate_kbps: shrsr9 with srr_seq in d_cosim at $::env(SIGNOFF_CORNER)
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $hd
.include spice/srr_front.spice
.include spice/shrsr9.spice
.include benches/srr_seq_cosim.spice
.include benches/board.inc
Vdd VDD 0 {vdd}
* ibias drawn from the supply, so that the reference is in the power
Iref VDD ibias 10u
Vclk clk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
Ven en 0 pwl(0 0 $ten 0 [expr {$ten + 1e-10}] {vdd})
Vrate rate 0 [expr {$rate_bit ? "{vdd}" : 0}]
[code_sources f1_code $f1_code 7][code_sources f2_code $f2_code 7][code_sources tail_code $tail_code 6]
xdut VDD 0 rf_in tank_p tank_n ibias clk en rate
+ $ports data valid shrsr9
xboard src rf_in tank_p tank_n 0 srr_board
Rsrc tone src 50
Btone tone 0 V = $amp * ([join $gates " + "])
* KLU: 15 % faster than Sparse on this netlist; max step $maxstep (about 55 points a cycle)
.options klu
.control
set num_threads=1
save v(valid) v(data) v(xdut.h1) v(xdut.h2) v(xdut.cmp_out) i(vdd) v(tank_p) v(tank_n)
cd $root
tran 1n $tstop 0 $maxstep
meas tran iavg avg i(vdd) from=[expr {$t0 + $tframe}] to=[expr {$t0 + $nframes * $tframe}]
echo \"rx_iavg_a = \$&iavg\"
[settle_meas]
let vtank = v(tank_p) - v(tank_n)
wrdata [file join $dir rx_tank.dat] vtank
linearize v(valid) v(data) v(xdut.h1) v(xdut.h2) v(xdut.cmp_out)
wrdata [file join $dir rx_slow.dat] v(valid) v(data) v(xdut.h1) v(xdut.h2)
.endc
.end"
    close $deck
}
# ngspice can stop with "Timestep too small" at an event of the d_cosim view (an output event
# a hair after an analog breakpoint; docs/failures.md): such a run is simulated once more with
# the maximum step moved from 20 to 19 ps, and says so. Any other failure, or a second one,
# fails the bench.
rx_deck 20p
if {[catch {ngspice rx 1} text]} {
    if {![string match "*Timestep too small*" $text]} { fail $text }
    puts "rx: retried with a 19 ps maximum step after: [string map {= :} $text]"
    file rename -force [file join $dir rx.log] [file join $dir rx_first.log]
    rx_deck 19p
    set text [ngspice rx]
}
set rx [figures $text]
set iavg [need $rx rx_iavg_a]
if {$nframes >= 3} {
    set is1 [need $rx rx_is1_a]
    set is2 [need $rx rx_is2_a]
    puts [format "settle_pct = %.3f" [expr {100.0 * ($is1 - $is2) / $is2}]]
}

# the slow signals, 1 ns apart: columns t valid t data t h1 t h2
set f [open [file join $dir rx_slow.dat]]
set rows {}
while {[gets $f line] >= 0} {
    set c [regexp -all -inline {\S+} $line]
    if {[llength $c] == 0} continue
    if {[llength $c] != 8} { close $f; fail "rx_slow.dat: unparsed line '$line'" }
    lappend rows [list [lindex $c 0] [lindex $c 1] [lindex $c 3] [lindex $c 5] [lindex $c 7]]
}
close $f
if {[llength $rows] < 100 || [lindex $rows end 0] < $tstop - 5e-9} { fail "rx_slow.dat is short" }

# the tank's envelope for the datasheet (make plots): differential peak in each 2 ns, with the
# slow signals at the window's end; rx_env.dat columns t_ns tank_mv h1 h2 valid data (V). The
# full-step record is deleted.
set f [open [file join $dir rx_tank.dat]]
set pk_list {}
set w 2e-9
set wend $w
set pk 0.0
while {[gets $f line] >= 0} {
    if {[scan $line "%g %g" t v] != 2} {
        if {[string trim $line] eq ""} continue
        close $f
        fail "rx_tank.dat: unparsed line '$line'"
    }
    while {$t >= $wend} {
        lappend pk_list [list $wend $pk]
        set wend [expr {$wend + $w}]
        set pk 0.0
    }
    if {abs($v) > $pk} { set pk [expr {abs($v)}] }
}
close $f
if {[llength $pk_list] < 0.9 * $tstop / $w} { fail "rx_tank.dat is short" }
set f [open [file join $dir rx_env.dat] w]
puts $f "# rx$rate_kbps at $::env(SIGNOFF_CORNER), $pin_dbm dBm: t_ns tank_mv h1_v h2_v valid_v data_v"
set i 0
set n [llength $rows]
foreach e $pk_list {
    lassign $e te pk
    while {$i < $n - 1 && [lindex $rows $i 0] < $te} { incr i }
    lassign [lindex $rows $i] -> va da h1 h2
    puts $f [format "%.1f %.2f %.4f %.4f %.3f %.3f" [expr {$te * 1e9}] [expr {$pk * 1e3}] $h1 $h2 $va $da]
}
close $f
file delete [file join $dir rx_tank.dat]

proc at {rows t col} {
    foreach r $rows { if {[lindex $r 0] >= $t} { return [lindex $r $col] } }
    fail "no sample at [expr {$t * 1e9}] ns"
}

set errors 0
set thr [expr {$vdd / 2}]
# every rising edge of valid in the record (a pulse belongs to the frame its edge falls in)
set edges {}
set prev 0
foreach r $rows {
    lassign $r t v
    set hi [expr {$v > $thr}]
    if {$hi && !$prev} { lappend edges $t }
    set prev $hi
}
# a valid pulse before the first frame or after the last is an extra one
set outside 0
foreach e $edges {
    if {$e < $t0 || $e >= $t0 + $nframes * $tframe} { incr outside }
}
if {$outside} {
    incr errors $outside
    puts "$outside valid pulses outside the frames"
}
for {set k 0} {$k < $nframes} {incr k} {
    set ta [expr {$t0 + $k * $tframe}]
    set tb [expr {$ta + $tframe}]
    # valid pulses in this frame, and data 20 ns into each
    set pulses {}
    foreach e $edges {
        if {$e >= $ta && $e < $tb} { lappend pulses [expr {$e + 20e-9}] }
    }
    set want [expr {$k == 0 ? 0 : 1}]
    set got [llength $pulses]
    if {$got != $want} {
        incr errors [expr {abs($got - $want)}]
        puts "frame $k: $got valid pulses, $want due"
    }
    # the held difference just before the latch (cycle 38 N), with the bit's right sign
    set th [expr {$ta + (38 * $N * $tclk) - 5e-9}]
    set h1 [at $rows $th 3]
    set h2 [at $rows $th 4]
    set bit [lindex $bits $k]
    set diff [expr {($bit ? $h1 - $h2 : $h2 - $h1) * 1e3}]
    if {$rate_kbps == 250 && $diff <= 0} {
        incr errors
        puts "frame $k: held difference of the wrong sign"
    }
    if {$k == 0} {
        puts [format "frame 0 (a %d, no valid due): held difference %.1f mV" $bit $diff]
        continue
    }
    puts [format "diff_mv = %.2f" $diff]
    # least distance of either hold node from a rail over the frame
    set margin $vdd
    foreach r $rows {
        set t [lindex $r 0]
        if {$t < $ta || $t >= $tb} continue
        foreach h [lrange $r 3 4] {
            set m [expr {min($h, $vdd - $h)}]
            if {$m < $margin} { set margin $m }
        }
    }
    puts [format "hold_margin_mv = %.1f" [expr {$margin * 1e3}]]
    foreach tp $pulses {
        set d [expr {[at $rows $tp 2] > $thr}]
        puts "data_bit = $d"
        if {$d != $bit} {
            incr errors
            puts "frame $k: data $d, $bit sent"
        }
    }
}
puts "errors = $errors"

# ---- 3. the logic alone, at transistor level ---------------------------------------------------
# en rises at 40 ns, as in the receiver, so that the flip-flops start from their reset; the first
# frame starts at 175 ns. One whole frame is simulated and averaged: every
# control moves in it as in a data frame, and the one valid pulse a data frame adds is a few gate
# toggles against the 20 MHz clock into 48 flip-flops. cmp_out is high through the compare phase,
# as for a 1. Each output drives 5 fF (a kit buffer's input and a short wire, as at the top
# level). Max step 1 ns: 0.65 % from a 100 ps run of benches/seq_power.sp, 5.5 times faster.
set tl0 $t0
set cmp "pwl(0 0 [expr {$tl0 + 37 * $N * $tclk}] 0 [expr {$tl0 + 37 * $N * $tclk + 1e-10}] {vdd})"
set tstop_l [expr {$tl0 + $tframe + 2 * $tclk}]
set deck [open [file join $dir logic.sp] w]
puts $deck "* rx$rate_kbps: the synthesised srr_seq alone at $::env(SIGNOFF_CORNER)
.include $::env(SIGNOFF_HEADER)
.include $hd
.include build/logic/srr_seq_syn.spice
Vdd VDD 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
Ven en 0 pwl(0 0 $ten 0 [expr {$ten + 1e-10}] {vdd})
Vrate rate 0 [expr {$rate_bit ? "{vdd}" : 0}]
Vcmp cmp_out 0 $cmp
[code_sources f1_code $f1_code 7][code_sources f2_code $f2_code 7][code_sources tail_code $tail_code 6]
xseq VDD 0 clk en rate
+ $ports cmp_out
+ quench tail_en tc0 tc1 tc2 tc3 tc4 tc5 s2 bank0 bank1 bank2 bank3 bank4 bank5 bank6
+ det_rst det1_en det2_en x2 cmp_en cmp_lat data valid srr_seq
[set c ""; foreach o {quench tail_en tc0 tc1 tc2 tc3 tc4 tc5 s2 bank0 bank1 bank2 bank3 bank4 bank5 bank6 det_rst det1_en det2_en x2 cmp_en cmp_lat data valid} { append c "Cl_$o $o 0 5f\n" }; set c]
.options klu
.control
set num_threads=1
save i(vdd) v(quench)
tran 1n $tstop_l 0 1n
meas tran iavg avg i(vdd) from=$tl0 to=[expr {$tl0 + $tframe}]
meas tran qmin min v(quench) from=$tl0 to=[expr {$tl0 + $tframe}]
echo \"logic_iavg_a = \$&iavg\"
echo \"logic_quench_min_v = \$&qmin\"
.endc
.end"
close $deck
set lg [figures [ngspice logic]]
set ilogic [need $lg logic_iavg_a]
# the frame ran: quench fell for the samples
if {[need $lg logic_quench_min_v] > $thr} { fail "the synthesised logic ran no frame in the logic run" }

# supply currents are negative out of the source's + terminal
set p_front [expr {-$iavg * $vdd * 1e3}]
set p_logic [expr {-$ilogic * $vdd * 1e3}]
set power [expr {$p_front + $p_logic}]
puts [format "logic_mw = %.4f" $p_logic]
puts [format "power_mw = %.4f" $power]
if {$rate_kbps == 500} {
    # nJ per bit: mW x us per bit
    puts [format "energy_nj = %.4f" [expr {$power * $tframe * 1e6}]]
}
puts [format "run_s = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]
