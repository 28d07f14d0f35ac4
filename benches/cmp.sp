cmp: srr_cmp input offset by bisection, strobed as in the frame
* srr_cmp alone, inputs from ideal sources around a common mode of 0.5 V.
* Each strobe is one short transient in the frame's order: en rises at 10 ns (36N), lat at
* 110 ns (38N), out read at 160 ns (one 50 ns clock later, as the sequencer does).
* Bisection of the differential input vid = inp - inn over +-20 mV, 10 strobes: the offset is
* the vid at which out flips (resolution 40 mV / 2^10 = 0.04 mV). Prints offset_mv once.
* Then two strobes at offset +-1 mV check both decisions and their delay from lat (tdec_*_ns,
* lat at 50 % to the latch's winning node at 50 %), and give the preamp's gain (before lat)
* and the comparator's supply current with en = 1 and en = 0 (the nb stand-in has its own).
* Bias stand-in: nb = ideal 10 uA into the diode of srr_bias.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include spice/srr_cmp.spice

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Iref vddb nb 10u
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

Vinp inp 0 DC 0.5
Vinn inn 0 DC 0.5
Ven en 0 PWL(0 0 10n 0 10.1n {vdd})
Vlat lat 0 PWL(0 0 110n 0 110.1n {vdd})
Cout out 0 2f ; a sky130_fd_sc_hd input

xdut vdd 0 inp inn en lat out nb srr_cmp

.options method=gear reltol=1e-4
.control
set num_threads=1
save out xdut.qp xdut.qn xdut.oa2 xdut.ob2 i(vdd)
* loop state lives in control variables (set), since each tran makes a new current plot
set lo = -0.02
set hi = 0.02
let k = 0
repeat 10
  let mid = ($lo + $hi)/2
  let vpv = 0.5 + mid/2
  let vnv = 0.5 - mid/2
  alter @vinp[dc] = vpv
  alter @vinn[dc] = vnv
  tran 50p 170n
  meas tran vo find v(out) at=160n
  let midv = ($lo + $hi)/2
  if vo > 0.9
    set hi = $&midv
  else
    set lo = $&midv
  end
end
let offset_mv = ($lo + $hi)/2*1000
print offset_mv
* both decisions at offset +-1 mV
let vos = ($lo + $hi)/2
set vos = $&vos
let vpv = 0.5 + ($vos + 1m)/2
let vnv = 0.5 - ($vos + 1m)/2
alter @vinp[dc] = vpv
alter @vinn[dc] = vnv
tran 50p 170n
meas tran vo_p find v(out) at=160n
meas tran tq_p when v(xdut.qp)=0.9 rise=1
meas tran da_p find v(xdut.oa2) at=109n
meas tran db_p find v(xdut.ob2) at=109n
meas tran idd_on avg i(vdd) from=80n to=108n
meas tran idd_off avg i(vdd) from=1n to=9n
let tdec_p_ns = (tq_p - 110.05n)*1e9
let dp = da_p - db_p
set dp = $&dp
set tdp = $&tdec_p_ns
set vop = $&vo_p
let idd_en_ua = -idd_on*1e6
let idd_off_ua = -idd_off*1e6
set ion = $&idd_en_ua
set ioff = $&idd_off_ua
let vpv = 0.5 + ($vos - 1m)/2
let vnv = 0.5 - ($vos - 1m)/2
alter @vinp[dc] = vpv
alter @vinn[dc] = vnv
tran 50p 170n
meas tran vo_n find v(out) at=160n
meas tran tq_n when v(xdut.qn)=0.9 rise=1
meas tran da_n find v(xdut.oa2) at=109n
meas tran db_n find v(xdut.ob2) at=109n
let tdec_n_ns = (tq_n - 110.05n)*1e9
let dn = da_n - db_n
let gain_pre = ($dp - dn)/2e-3
let tdec_p_ns = $tdp
let out_p = $vop
let out_n = vo_n
let idd_en_ua = $ion
let idd_off_ua = $ioff
print tdec_p_ns tdec_n_ns out_p out_n gain_pre idd_en_ua idd_off_ua
.endc
.end
