shrsr9 bank: tuning range and step of the 7-bit bank with the 20 nH coil
* srr_front with the board; the shared trim (benches/trim.ctl) sets the tail code (the bank's
* frequencies barely depend on it); then, at the sample bias (the tail flows, as through the
* whole frame), a small-signal AC of the tank admittance for each of the 128 bank codes gives
* its resonance (Im Y = 0).
* Prints: fmin_mhz, fmax_mhz (over all codes), step_mhz: the largest gap between
* neighbouring code frequencies (sorted) anywhere in 902 .. 928 MHz.

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/srr_bias.spice
.include spice/srr_ia.spice
.include spice/srr_osc.spice
.include spice/srr_bank.spice
.include spice/srr_tail.spice
.include spice/srr_dets.spice
.include spice/srr_front.spice
.include benches/board.inc

* PARAMETERS
.csparam vddc = {vdd}
* series metal at each tank node (0 as drawn; 0.5 and 1 ohm for the tail range's margin)
.param rmetal = 0

* FORCE
Vdd VDD 0 {vdd}
Iib VDD ibias dc 10u
Ven en 0 {vdd}
vq quench 0 dc 0
vten tail_en 0 dc {vdd}
vs2 s2 0 dc 0
vdrst det_rst 0 dc 0
vd1en det1_en 0 dc 0
vd2en det2_en 0 dc 0
vx2 x2 0 dc 0
vtc0 tc0 0 dc 0
vtc1 tc1 0 dc 0
vtc2 tc2 0 dc 0
vtc3 tc3 0 dc 0
vtc4 tc4 0 dc 0
vtc5 tc5 0 dc 0
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vb5 b5 0 dc 0
vb6 b6 0 dc 0
Rsrc srcv src 50
vrf srcv 0 dc 0 ac 0
iinj tank_n tank_p dc 0 ac 1

* DUT
Xf VDD 0 rf_in tank_p tank_n ibias en quench tail_en s2 tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 b4 b5 b6
+ det_rst det1_en det2_en x2 h1 h2 nbc srr_front
Xb src rf_in coil_p coil_n 0 srr_board
Rm_p coil_p tank_p {max(rmetal, 1m)}
Rm_n coil_n tank_n {max(rmetal, 1m)}

* CONTROL
.control
set num_threads=1
.include benches/trim.ctl
* the trimmed tail: supply current with the tail on, less with it off (a DC difference)
dc vten 0 $&vddc $&vddc
let bk_it = (i(vdd)[0] - i(vdd)[1])*1e6
let bk_hi = 63 - tail_code
echo "bank: trimmed tail $&bk_it uA at tail code $&tail_code, spare codes $&tail_code below and $&bk_hi above"
setplot const
destroy all
* resonance of every code, at the trimmed tail code and s2 = 0
setplot const
let bk_f = vector(128)
let bk_code = 0
let bk_k = 0
let bk_c = 0
let bk_l = 0
let bk_fr = 0
while bk_code < 128
  let bk_k = 0
  let bk_c = bk_code
  while bk_k < 7
    let bk_l = vddc*(bk_c - 2*floor(bk_c/2))
    alter vb$&bk_k dc = $&bk_l
    let bk_c = floor(bk_c/2)
    let bk_k = bk_k + 1
  end
  ac lin 451 700meg 1150meg
  let b_y = 1/(v(tank_p) - v(tank_n))
  let b_yi = imag(b_y)
  let b_f = -1
  meas ac b_f when b_yi=0 rise=1
  if b_f < 0
    echo "bank: ERROR no resonance between 700 and 1150 MHz at code $&bk_code"
    quit 1
  end
  let bk_fr = b_f/1e6
  setplot const
  destroy all
  let bk_f[bk_code] = bk_fr
  let bk_code = bk_code + 1
end
let fmin_mhz = vecmin(bk_f)
let fmax_mhz = vecmax(bk_f)
* largest gap to the next higher code frequency, over gaps that reach into 902 .. 928 MHz
let step_mhz = 0
let bk_i = 0
while bk_i < 128
  let bk_d = bk_f - bk_f[bk_i]
  let bk_d = bk_d + 1e6*(bk_d <= 0)
  let bk_g = vecmin(bk_d)
  if bk_g < 1e5
    if bk_f[bk_i] < 928 & bk_f[bk_i] + bk_g > 902
      let step_mhz = max(step_mhz, bk_g)
    end
  end
  let bk_i = bk_i + 1
end
let bk_nonmono = 0
let bk_i = 1
while bk_i < 128
  if bk_f[bk_i] >= bk_f[bk_i - 1]
    let bk_nonmono = bk_nonmono + 1
  end
  let bk_i = bk_i + 1
end
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "step_mhz = $&step_mhz"
echo "bank: $&bk_nonmono codes whose frequency does not fall below the previous code's"
print bk_f > bank_codes.txt
.endc
.end
