* trim.ctl -- the shrsr9 trim search (DR6), one ngspice control script shared by the benches.
* No stored table: every run searches its codes on the netlist it simulates.
*
* The deck that includes this file (inside .control, `.include benches/trim.ctl`) defines:
*   vb0 .. vb6    DC sources of the bank bits b0 .. b6 (b0 LSB; vdd = unit caps connected)
*   vtc0 .. vtc5  DC sources of the tail bits tc0 .. tc5 (tc0 LSB)
*   vs2           s2 (vdd = S2 step: a fixed fraction of the selected tail steered off)
*   vq            quench;  vten  tail_en (high through every frame while en is high)
*   iinj          a current source from tank_n into tank_p with "ac 1"
*   .csparam vddc = {vdd}
* Optional, set before the include:  set trim_rate = 250  (tau target 200 ns; default
* 500 kb/s, tau target 100 ns).
*
* Method, at the sample bias (quench 0, tail on): an AC sweep of the tank admittance
* Y = 1 / v(tank_p, tank_n) gives the resonance (Im Y = 0, rising) and the build-up constant
*   tau = (d Im Y / d w) / (-Re Y)    at the resonance.
* Binary searches:  f1_code: resonance nearest 911 MHz;  tail_code: tau nearest the target at
* f1 (s2 = 0);  f1_code once more with that tail;  f2_code: nearest 919 MHz with s2 = 1;
* then tau at f2 with s2 = 1 is checked against tau at f1 (+-10 %).
* A search that finds no code is an error: ngspice exits with status 1 after an "ERROR" line
* (resonance outside the sweep, target frequency outside the bank's range, tail range that
* does not reach the target, or no growth at all). Nothing falls back to a default.
*
* Output: lines f1_code = N, f2_code = N, tail_code = N, tau_ac_ns = X (f1), tau_ac_ns = X
* (f2 with the S2 step); the file trim.codes (one line: f1_code f2_code tail_code) in the
* current folder; and the circuit left at the sample bias at f1 (vb*, vtc* altered to
* f1_code and tail_code, vq = 0, vten = vdd, vs2 = 0) for the bench's following analyses.
* Vectors left in the const plot: f1_code f2_code tail_code tau_f1 tau_f2 (seconds).

setplot const
let tr_vdd = vddc
let tr_taut = 100e-9
if $?trim_rate
  if $trim_rate = 250
    let tr_taut = 200e-9
  end
end
let tr_rt = 1/tr_taut
* sweep: wide enough for every code at every corner
let tr_fa = 700e6
let tr_fb = 1150e6
* state
let tr_phase = 1
let tr_step = 0
let tr_bc = 0
let tr_tc = 32
let tr_s2 = 0
let tr_lo = 0
let tr_hi = 127
let tr_blo = 0
let tr_bhi = 127
let tr_vlo = 0
let tr_vhi = 0
let tr_ft = 911e6
let tr_code = 0
let tr_fres = 0
let tr_rate = 0
let tr_cw = 0
let tr_mid = 0
let tr_rounds = 0
let tr_k = 0
let tr_c = 0
let tr_lvl = 0
let tr_n = 0
let f1_code = -1
let f2_code = -1
let tail_code = -1
let tau_f1 = 0
let tau_f2 = 0
alter vq dc = 0
alter vten dc = $&tr_vdd

while tr_phase < 7
  let tr_n = tr_n + 1
  if tr_n > 80
    echo "trim: ERROR the search did not converge in 80 steps"
    quit 1
  end
  * --- apply the codes under test ---
  let tr_k = 0
  let tr_c = tr_bc
  while tr_k < 7
    let tr_lvl = tr_vdd*(tr_c - 2*floor(tr_c/2))
    alter vb$&tr_k dc = $&tr_lvl
    let tr_c = floor(tr_c/2)
    let tr_k = tr_k + 1
  end
  let tr_k = 0
  let tr_c = tr_tc
  while tr_k < 6
    let tr_lvl = tr_vdd*(tr_c - 2*floor(tr_c/2))
    alter vtc$&tr_k dc = $&tr_lvl
    let tr_c = floor(tr_c/2)
    let tr_k = tr_k + 1
  end
  let tr_lvl = tr_vdd*tr_s2
  alter vs2 dc = $&tr_lvl
  * --- small-signal tank admittance, 1 MHz steps ---
  ac lin 451 $&tr_fa $&tr_fb
  let a_y = 1/(v(tank_p) - v(tank_n))
  let a_yi = imag(a_y)
  let a_yr = real(a_y)
  let m_f = -1
  meas ac m_f when a_yi=0 rise=1
  if m_f < 0
    echo "trim: ERROR no resonance between 700 and 1150 MHz (bank code $&tr_bc, tail code $&tr_tc)"
    quit 1
  end
  if m_f < 702e6
    echo "trim: ERROR resonance at the sweep's edge (bank code $&tr_bc)"
    quit 1
  end
  if m_f > 1148e6
    echo "trim: ERROR resonance at the sweep's edge (bank code $&tr_bc)"
    quit 1
  end
  let m_fl = m_f - 1e6
  let m_fh = m_f + 1e6
  let m_yl = 0
  let m_yh = 0
  let m_yr = 0
  meas ac m_yl find a_yi at=$&m_fl
  meas ac m_yh find a_yi at=$&m_fh
  meas ac m_yr find a_yr at=$&m_f
  let tr_fres = m_f
  let tr_cw = (m_yh - m_yl)/(2*pi*2e6)
  if tr_cw <= 0
    echo "trim: ERROR no resonance slope at bank code $&tr_bc"
    quit 1
  end
  let tr_rate = -m_yr/tr_cw
  setplot const
  destroy all

  * --- phases 1, 3, 4: bank search for the resonance nearest tr_ft (fres falls with code) ---
  if tr_phase = 1 | tr_phase = 3 | tr_phase = 4
    if tr_step = 0
      * lower end of the bracket: needs fres >= target
      if tr_fres < tr_ft
        if tr_blo = 0
          echo "trim: ERROR the bank's highest frequency is below the target (code 0)"
          quit 1
        end
        * a narrowed bracket missed: widen to the whole bank
        let tr_blo = 0
        let tr_bhi = 127
        let tr_bc = 0
      else
        let tr_lo = tr_blo
        let tr_vlo = tr_fres
        let tr_bc = tr_bhi
        let tr_step = 1
      end
    else
      if tr_step = 1
        * upper end of the bracket: needs fres < target
        if tr_fres >= tr_ft
          if tr_bhi = 127
            echo "trim: ERROR the bank's lowest frequency is above the target (code 127)"
            quit 1
          end
          let tr_blo = 0
          let tr_bhi = 127
          let tr_bc = 0
          let tr_step = 0
        else
          let tr_hi = tr_bhi
          let tr_vhi = tr_fres
          let tr_step = 2
        end
      else
        * bisection step at tr_mid
        if tr_fres >= tr_ft
          let tr_lo = tr_mid
          let tr_vlo = tr_fres
        else
          let tr_hi = tr_mid
          let tr_vhi = tr_fres
        end
      end
      if tr_step = 2
        if tr_hi - tr_lo > 1
          let tr_mid = floor((tr_lo + tr_hi)/2)
          let tr_bc = tr_mid
        else
          * found: the nearer of the two neighbours
          if tr_vlo - tr_ft <= tr_ft - tr_vhi
            let tr_code = tr_lo
          else
            let tr_code = tr_hi
          end
          let tr_step = 0
          if tr_phase = 4
            let f2_code = tr_code
            let tr_phase = 5
            let tr_bc = f2_code
            let tr_s2 = 1
          else
            if tr_phase = 1
              let f1_code = tr_code
              let tr_phase = 2
            else
              * phase 3: the tail search is redone once if the f1 code moved
              if tr_code = f1_code | tr_rounds >= 1
                let f1_code = tr_code
                let tr_phase = 4
                let tr_ft = 919e6
                let tr_s2 = 1
                let tr_blo = max(f1_code - 16, 0)
                let tr_bhi = f1_code
                let tr_bc = tr_blo
              else
                let f1_code = tr_code
                let tr_rounds = tr_rounds + 1
                let tr_phase = 2
              end
            end
            if tr_phase = 2
              let tr_bc = f1_code
              let tr_s2 = 0
              let tr_tc = 0
              let tr_lo = 0
              let tr_hi = 63
            end
          end
        end
      end
    end
  else
    * --- phase 2: tail search; growth rate 1/tau rises with the code ---
    if tr_phase = 2
      if tr_step = 0
        if tr_rate >= tr_rt
          echo "trim: ERROR tail code 0 already gives tau below the target"
          quit 1
        end
        let tr_vlo = tr_rate
        let tr_tc = 63
        let tr_step = 1
      else
        if tr_step = 1
          if tr_rate < tr_rt
            echo "trim: ERROR no tail code gives the target growth (tail code 63)"
            quit 1
          end
          let tr_vhi = tr_rate
          let tr_step = 2
        else
          if tr_rate < tr_rt
            let tr_lo = tr_mid
            let tr_vlo = tr_rate
          else
            let tr_hi = tr_mid
            let tr_vhi = tr_rate
          end
        end
        if tr_hi - tr_lo > 1
          let tr_mid = floor((tr_lo + tr_hi)/2)
          let tr_tc = tr_mid
        else
          * the nearer tau; a code without growth is never chosen
          let tail_code = tr_hi
          if tr_vlo > 0
            if 1/tr_vlo - tr_taut < tr_taut - 1/tr_vhi
              let tail_code = tr_lo
            end
          end
          let tr_tc = tail_code
          let tr_step = 0
          let tr_phase = 3
          let tr_ft = 911e6
          let tr_blo = max(f1_code - 4, 0)
          let tr_bhi = min(f1_code + 4, 127)
          let tr_bc = tr_blo
        end
      end
    else
      * --- phase 5: tau at f2 with the S2 step; phase 6: tau at f1, the final sample bias ---
      if tr_phase = 5
        let tau_f2 = 1/tr_rate
        let tr_phase = 6
        let tr_bc = f1_code
        let tr_s2 = 0
      else
        let tau_f1 = 1/tr_rate
        let tr_phase = 7
      end
    end
  end
end

if tr_rate <= 0
  echo "trim: ERROR no growth at f1 with the chosen tail code"
  quit 1
end
let tr_tau1 = tau_f1*1e9
let tr_tau2 = tau_f2*1e9
let tr_ratio = tau_f2/tau_f1
echo "f1_code = $&f1_code"
echo "f2_code = $&f2_code"
echo "tail_code = $&tail_code"
echo "tau_ac_ns = $&tr_tau1"
echo "tau_ac_ns = $&tr_tau2"
echo "trim: tau(f2, s2=1) / tau(f1) = $&tr_ratio  ($&tr_n AC runs)"
* at 250 kb/s the balance is a figure of its own (the rx250 bench re-prints this line)
if $?trim_rate
  if $trim_rate = 250
    echo "tau_ratio = $&tr_ratio"
  end
end
if tau_f2 < 0 | abs(tr_ratio - 1) > 0.1
  echo "trim: CHECK FAILED tau at f2 with the S2 step is not within 10 % of tau at f1"
end
echo "$&f1_code $&f2_code $&tail_code" > trim.codes
