shrsr9 tau: build-up constant against tail code, the trim's AC method at every code
* srr_front with the board; the shared trim (benches/trim.ctl) finds f1_code and f2_code; then,
* at the sample bias, tau = (d Im Y / d w) / (-Re Y) at the resonance for each of the 64 tail
* codes, at f1_code with s2 = 0 and at f2_code with s2 = 1 (the S2 step), as the trim judges it.
* Writes tau_codes.dat in the run folder (make plots): code, growth rate 1/tau (1/us) at f1
* and at f2; a code without growth has a rate <= 0.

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
Xb src rf_in tank_p tank_n 0 srr_board

* CONTROL
.control
set num_threads=1
.include benches/trim.ctl
setplot const
let tu_target = tr_taut*1e9
echo "# tau bench: f1_code $&f1_code f2_code $&f2_code tail_code $&tail_code target_ns $&tu_target" > tau_codes.dat
echo "# tail_code rate_f1_per_us rate_f2_per_us (1/tau; f1 with s2 = 0, f2 with s2 = 1)" >> tau_codes.dat
let tu_code = 0
let tu_k = 0
let tu_c = 0
let tu_l = 0
let tu_r1 = 0
let tu_r2 = 0
let tu_side = 0
let tu_bank = 0
let tu_n = 0
let u_cw = 0
let u_rate = 0
while tu_code < 64
  let tu_k = 0
  let tu_c = tu_code
  while tu_k < 6
    let tu_l = vddc*(tu_c - 2*floor(tu_c/2))
    alter vtc$&tu_k dc = $&tu_l
    let tu_c = floor(tu_c/2)
    let tu_k = tu_k + 1
  end
  * side 0: f1_code, s2 = 0; side 1: f2_code, s2 = 1
  let tu_side = 0
  while tu_side < 2
    let tu_bank = f1_code + tu_side*(f2_code - f1_code)
    let tu_k = 0
    let tu_c = tu_bank
    while tu_k < 7
      let tu_l = vddc*(tu_c - 2*floor(tu_c/2))
      alter vb$&tu_k dc = $&tu_l
      let tu_c = floor(tu_c/2)
      let tu_k = tu_k + 1
    end
    let tu_l = vddc*tu_side
    alter vs2 dc = $&tu_l
    ac lin 451 700meg 1150meg
    let u_y = 1/(v(tank_p) - v(tank_n))
    let u_yi = imag(u_y)
    let u_yr = real(u_y)
    let u_f = -1
    meas ac u_f when u_yi=0 rise=1
    if u_f < 0
      echo "tau: ERROR no resonance between 700 and 1150 MHz at tail code $&tu_code, bank code $&tu_bank"
      quit 1
    end
    let u_fl = u_f - 1e6
    let u_fh = u_f + 1e6
    let u_il = 0
    let u_ih = 0
    let u_rr = 0
    meas ac u_il find u_yi at=$&u_fl
    meas ac u_ih find u_yi at=$&u_fh
    meas ac u_rr find u_yr at=$&u_f
    let u_cw = (u_ih - u_il)/(2*pi*2e6)
    if u_cw <= 0
      echo "tau: ERROR no resonance slope at tail code $&tu_code, bank code $&tu_bank"
      quit 1
    end
    let u_rate = -u_rr/u_cw/1e6
    setplot const
    destroy all
    if tu_side = 0
      let tu_r1 = u_rate
    else
      let tu_r2 = u_rate
    end
    let tu_side = tu_side + 1
  end
  echo "$&tu_code $&tu_r1 $&tu_r2" >> tau_codes.dat
  let tu_n = tu_n + 1
  let tu_code = tu_code + 1
end
echo "tau_codes = $&tu_n"
.endc
.end
