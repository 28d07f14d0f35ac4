shrsr9 bank_q: Q and tuning range of srr_bank alone with an ideal 20 nH coil
* The tank nodes sit at a common mode of 0.6 VDD (the oscillator's, 0.85 to 1.5 V over
* corners) through two ideal 10 nH halves. A differential AC current gives the admittance
* Y = G + jB; resonance where B = 0, and Q = f dB/df / (2 G) there (the lossless coil adds
* its own slope, equal to the capacitor's at resonance). Codes 0 (all off), 1, 64 and 127.
* KLU: the RC-extracted bank (about 68,000 resistors) takes 5 to 7 minutes a corner.
* Prints: q_min (lowest Q of the four codes), f_hi_mhz (code 0), f_lo_mhz (code 127).

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/srr_bank.spice

* OPTIONS
.option method=trap klu

* PARAMETERS
.csparam vddc = {vdd}

* FORCE
Vdd VDD 0 {vdd}
Vcm cm 0 {0.6*vdd}
L1 tank_p cm 10n
L2 cm tank_n 10n
iinj tank_n tank_p dc 0 ac 1
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vb5 b5 0 dc 0
vb6 b6 0 dc 0

* DUT
Xbank VDD 0 tank_p tank_n b0 b1 b2 b3 b4 b5 b6 srr_bank

* PROBE
.save v(tank_p) v(tank_n)

* CONTROL
.control
set num_threads=1
setplot const
let q_min = 1e6
let f_hi_mhz = 0
let f_lo_mhz = 0
let bq_qv = 0
let bq_fv = 0
let bq_c = 0
let bq_k = 0
let bq_l = 0
foreach code 0 1 64 127
  let bq_c = $code
  let bq_k = 0
  while bq_k < 7
    let bq_l = vddc*(bq_c - 2*floor(bq_c/2))
    alter vb$&bq_k dc = $&bq_l
    let bq_c = floor(bq_c/2)
    let bq_k = bq_k + 1
  end
  ac lin 271 700meg 1150meg
  let bq_y = 1/(v(tank_p) - v(tank_n))
  let bq_b = imag(bq_y)
  let bq_g = real(bq_y)
  let bq_s = deriv(bq_b)
  meas ac bq_f0 when bq_b=0 rise=1
  meas ac bq_g0 find bq_g at=bq_f0
  meas ac bq_s0 find bq_s at=bq_f0
  let bq_q = bq_f0*bq_s0/(2*bq_g0)
  echo "bank_q: code $code f0 = $&bq_f0 Hz, Q = $&bq_q"
  let bq_qv = bq_q
  let bq_fv = bq_f0/1e6
  setplot const
  if bq_qv < q_min
    let q_min = bq_qv
  end
  if $code = 0
    let f_hi_mhz = bq_fv
  end
  if $code = 127
    let f_lo_mhz = bq_fv
  end
  destroy all
end
echo "q_min = $&q_min"
echo "f_hi_mhz = $&f_hi_mhz"
echo "f_lo_mhz = $&f_lo_mhz"
.endc
.end
