// srr_model: real-number model of the shrsr9 front (tank, detectors, comparator)
// Envelope equations after Ayers, "Ultra-Low Power Receivers for Wireless Sensor Networks",
// section 5.3.1 (the parallel RLC with -gm, eq. 5.1 to 5.12) and section 5.3.2 (the BFSK
// time-to-oscillate comparison). Block figures from +model_par=FILE ("name = value" lines,
// written by the model bench, benches/model.tcl); the defaults are the tt figures of the model
// bench's run model_tt (its model_phys.par: the tank tuned as the circuit, without the 20 ps
// transient's shift). Noise: +noise=0 turns it off; +seed=N (default 1).

`timescale 1ns / 1ps

package srr_model_pkg;

  // figure NAME of the +model_par file, else DEFAULT; an unparsed line or a missing file stops
  function automatic real par(input string name, input real default_value);
    string file, line, key;
    int fd, n;
    real v, found;
    bit hit;
    found = default_value;
    hit = 0;
    if ($value$plusargs("model_par=%s", file)) begin
      fd = $fopen(file, "r");
      if (fd == 0) begin
        $display("srr_model: ERROR cannot open %s", file);
        $fatal(1);
      end
      while ($fgets(line, fd)) begin
        if (line.len() < 2 || line[0] == "#") continue;
        n = $sscanf(line, "%s = %f", key, v);
        if (n != 2) begin
          $display("srr_model: ERROR unparsed line in %s: %s", file, line);
          $fatal(1);
        end
        if (key == name) begin
          found = v;
          hit = 1;
        end
      end
      $fclose(fd);
      if (!hit) begin
        $display("srr_model: ERROR %s has no figure %s", file, name);
        $fatal(1);
      end
    end
    return found;
  endfunction

  function real clip01(input real x);
    return x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
  endfunction

  // integral of clip01 from 0 to x
  function real clip01_int(input real x);
    return x < 0.0 ? 0.0 : (x > 1.0 ? x - 0.5 : 0.5 * x * x);
  endfunction

  // mean of clip01(u) while u moves linearly from u0 to u1
  function real clip01_mean(input real u0, input real u1);
    if (u1 - u0 < 1e-9 && u0 - u1 < 1e-9) return clip01(0.5 * (u0 + u1));
    return (clip01_int(u1) - clip01_int(u0)) / (u1 - u0);
  endfunction

endpackage

// ------------------------------------------------------------------------------------------
// Tank envelope, complex, in the frame of the tone (v = Re{a exp(j w_rf t)}):
//   da/dt = (sigma (1 - |a|^2 / A_lim^2) - j (w_rf - w0)) a + K (V_src + n)
//   (the limit as a cubic -gm gives it, A_lim from the kicked frame at f1 and f2)
//   sigma = 1/tau(f0) while sampling, -1/tau_q in the quench, -1/tau_tank with the tail off;
//   the S2 step is inside tau at f2 (the trim pairs s2 with f2_code), and the tail code moves
//   1/tau by the trim's AC slope
//   K = |H(f0)| / tau_ac: the AC gain from the source to the tank over the AC tau, so that
//   the steady drive K V / |sigma - j dw| is the AC response: the 8 MHz spacing is filtered by
//   the tank as in the transistors. n: the tank's noise referred to the source (.noise).
// Integrated exactly over each step with the coefficients of its start.
module srr_model_tank (
  input  logic       quench, tail_en, s2, x2,
  input  logic [5:0] tc,
  input  logic [6:0] bank,
  input  real        rf_dbm,
  input  real        rf_mhz,
  output real        env         // |a|, differential peak, V
);
  import srr_model_pkg::*;
  localparam real PI = 3.141592653589793;

  // figures of the trim (AC), the kicked frame (transient) and .noise
  real code1, code2, fres1, fres2;          // bank codes and their resonance, MHz
  real tau1, tau2, tau1x, tau2x;            // build-up tau at f1 and f2, ns (x: 250 kb/s)
  real tc0, tc0x, dsig, dsigx;              // trimmed tail code, 1/tau per code (1/ns)
  real hin1, hin2, hq;                      // |v_tank / v_src| at resonance; in the quench
  real tac1, tac2;                          // AC tau of the trim, ns
  real decay_db, alim1, alim2, tau_tank;    // quench decay, limit at f1 and f2, tank alone
  real en1, en2, alim;                      // noise at f1 and f2, V/rtHz
  real dt_min, dt_max;                      // steps, ns
  int  seed, noise;

  initial begin
    code1    = par("f1_code", 37);
    code2    = par("f2_code", 28);
    fres1    = par("f1_res_mhz", 910.624);
    fres2    = par("f2_res_mhz", 918.187);
    tau1     = par("tau1_ns", 98.4768);
    tau2     = par("tau2_ns", 102.327);
    tau1x    = par("tau1_x2_ns", 187.009);
    tau2x    = par("tau2_x2_ns", 185.31);
    tc0      = par("tail_code", 28);
    tc0x     = par("tail_code_x2", 28);
    dsig     = par("dsig_code_per_ns", 0.000780515);
    dsigx    = par("dsig_code_x2_per_ns", 0.000819146);
    tac1     = par("tau1_ac_ns", 98.2388);
    tac2     = par("tau2_ac_ns", 101.079);
    hin1     = par("hin1", 41.3507);
    hin2     = par("hin2", 42.8549);
    hq       = par("hin_quench", 0.00221163);
    decay_db = par("decay_db", 150.58);
    alim1    = par("amp1_mv", 407.156) * 1e-3;
    alim2    = par("amp2_mv", 393.299) * 1e-3;
    tau_tank = par("tau_tank_ns", 8.40153);
    en1      = par("en1_nv", 3.92972) * 1e-9;
    en2      = par("en2_nv", 3.94762) * 1e-9;
    dt_min   = 0.5;
    dt_max   = 20.0;
    if ($value$plusargs("model_dt_max=%f", dt_max)) ;
    noise    = 1;
    if ($value$plusargs("noise=%d", noise)) ;
    seed     = 1;
    if ($value$plusargs("seed=%d", seed)) ;
  end

  real ar, ai;          // a, V
  real t_last, h;       // last update, next step (ns)
  initial begin ar = 0.0; ai = 0.0; env = 0.0; t_last = 0.0; h = 0.0; end

  // tuning: bank code to resonance, through the two trimmed codes
  function real f0_mhz(input real code);
    f0_mhz = fres1 + (code - code1) * (fres2 - fres1) / (code2 - code1);
  endfunction
  // a figure at f0, from its values at the two resonances
  function real at_f0(input real f, input real v1, input real v2);
    at_f0 = v1 + (f - fres1) * (v2 - v1) / (fres2 - fres1);
  endfunction

  // coefficients of the present controls
  bit  grow;            // sampling: sigma follows the limit
  real sig0, dw, k, vsrc, vn, f0;
  task coefficients;
    f0   = $isunknown(bank) ? fres1 : f0_mhz(bank);
    // open-circuit peak of the source: 2 sqrt(2 x 50 ohm x P)
    vsrc = rf_dbm < -190.0 ? 0.0 : 2.0 * $sqrt(100.0 * $pow(10.0, rf_dbm / 10.0 - 3.0));
    dw   = rf_dbm < -190.0 ? 0.0 : 2.0 * PI * (rf_mhz - f0) * 1e-3;     // rad/ns
    vn   = noise ? at_f0(f0, en1, en2) : 0.0;
    k    = at_f0(f0, hin1 / tac1, hin2 / tac2);                         // 1/ns
    alim = at_f0(f0, alim1, alim2);
    grow = 0;
    if ($isunknown({tail_en, quench, x2, tc}) || !tail_en) begin
      // tail off (or controls not yet driven): the tank alone
      sig0 = -1.0 / tau_tank;
      k    = 0.0;
    end else if (quench) begin
      // decay_db within the 100 ns quench; the rf shunt's drive gives the AC's |H| in it
      sig0 = -decay_db * $ln(10.0) / 20.0 / 100.0;
      k    = hq * (-sig0);
    end else begin
      grow = 1;
      sig0 = 1.0 / (x2 ? at_f0(f0, tau1x, tau2x) : at_f0(f0, tau1, tau2))
             + (tc - (x2 ? tc0x : tc0)) * (x2 ? dsigx : dsig);
    end
  endtask

  // one exact step of length dt with the coefficients of its start:
  //   a' = e^(l dt) a + (e^(l dt) - 1)/l K V + K w,   l = sigma - j dw
  //   w: the noise integrated with e^(l (dt - s)), each quadrature of variance
  //   vn^2 (e^(2 sigma dt) - 1) / (2 sigma)
  real sig, g, er, ei, cr, ci, den, var_w, nr, ni;
  task advance(input real dt);
    // the limit: |a| over the step as the undriven equation gives it exactly,
    //   |a'|^2 = |a|^2 e / (1 + |a|^2 / A_lim^2 (e - 1)),  e = e^(2 sigma dt)
    sig = sig0;
    if (grow) begin
      g   = $exp(2.0 * sig0 * dt);
      sig = 0.5 * $ln(g / (1.0 + (ar * ar + ai * ai) / (alim * alim) * (g - 1.0))) / dt;
    end
    g   = $exp(sig * dt);
    er  = g * $cos(dw * dt);
    ei  = -g * $sin(dw * dt);
    den = sig * sig + dw * dw;
    if (den * dt * dt < 1e-12) begin
      cr = dt;
      ci = 0.0;
    end else begin
      cr = ((er - 1.0) * sig - ei * dw) / den;
      ci = (ei * sig + (er - 1.0) * dw) / den;
    end
    nr = 0.0;
    ni = 0.0;
    if (vn > 0.0) begin
      var_w = (sig * sig * dt * dt < 1e-12) ? dt : (g * g - 1.0) / (2.0 * sig);
      var_w = vn * $sqrt(var_w * 1e9);
      nr = var_w * $dist_normal(seed, 0, 1000000) * 1e-6;
      ni = var_w * $dist_normal(seed, 0, 1000000) * 1e-6;
    end
    nr = er * ar - ei * ai + k * (cr * vsrc + nr);
    ai = ei * ar + er * ai + k * (ci * vsrc + ni);
    ar = nr;
    env = $sqrt(ar * ar + ai * ai);
  endtask

  logic [17:0] ctl;
  real dbm, mhz;
  initial begin ctl = 'x; dbm = 1.0; mhz = 0.0; end
  // steps of 5 % of the envelope's growth while sampling (at most dt_max), one step through a
  // quench; any control change ends the step at once
  always begin
    fork
      #(h);
      @(quench or tail_en or s2 or x2 or tc or bank or rf_dbm or rf_mhz);
    join_any
    disable fork;
    if ($realtime > t_last) advance($realtime - t_last);
    t_last = $realtime;
    if ({quench, tail_en, s2, x2, tc, bank} !== ctl || rf_dbm != dbm || rf_mhz != mhz) begin
      ctl = {quench, tail_en, s2, x2, tc, bank};
      dbm = rf_dbm;
      mhz = rf_mhz;
      coefficients;
    end
    h = grow ? 0.05 / (sig0 * (1.0 - env * env / (alim * alim)) + 1e-9) : 1000.0;
    if (h < 0.0) h = -h;
    if (h > dt_max) h = dt_max;
    if (h < dt_min) h = dt_min;
  end
endmodule

// ------------------------------------------------------------------------------------------
// Detector: the LVT pair's rectified current grows as A^2 (square law); once it passes the dead
// zone (about 6 I_q, so I_q never reaches h) the steering pair takes the clamp current from h.
// Each detector turns on at its own A_on, the envelope at its step-equivalent turn-on in its
// own sample of the kicked frame (det1 in S1, det2 in S2, the d node's lag in it); the width of
// the turn-on and the full rate are the det bench's envelope drive (10 and 90 % of the rate).
//   s         = clip(1/2 + 0.8 (A^2 - A_on^2) / (A_90^2 - A_10^2))
//   C_h dh/dt = -I_clamp s     (C_h doubled with x2; the clamp source leaves saturation below
//                               h_sat)
// rst puts h at vrst; with en low h holds.
module srr_model_det #(parameter string ON = "det1_on_mv") (
  input  logic en, rst, x2,
  input  real  env,
  output real  h
);
  import srr_model_pkg::*;
  real a_on, a_10, a_90, icl, ch, vrst, hsat;
  initial begin
    a_on = par(ON, ON == "det1_on_mv" ? 347.18 : 342.43) * 1e-3;
    a_10 = par("det_on10_mv", 338.849) * 1e-3;
    a_90 = par("det_on90_mv", 350.708) * 1e-3;
    icl  = par("det_iclamp_ua", 1.29029) * 1e-6;
    ch   = par("det_ch_pf", 3.00113) * 1e-12;
    vrst = par("vrst_v", 0.670947);
    hsat = 0.30;
    h    = vrst;
  end

  // discharge since the last update, A^2 taken as linear over it
  real u, u_last, t_last, rate;
  bit  en_was;
  initial begin u_last = 0.0; t_last = 0.0; en_was = 0; end
  always @(env or en or rst) begin
    u    = 0.5 + 0.8 * (env * env - a_on * a_on) / (a_90 * a_90 - a_10 * a_10);
    rate = icl * clip01(h / hsat) * 1e-9 / (ch * (x2 ? 2.0 : 1.0));       // V/ns at s = 1
    if (rst) h = vrst;
    else if (en_was) h = h - rate * clip01_mean(u_last, u) * ($realtime - t_last);
    t_last = $realtime;
    en_was = (en === 1'b1);
    u_last = u;
  end
endmodule

// ------------------------------------------------------------------------------------------
// Comparator: preamp with its input offset, latched at cmp_lat; out = 1 when h1 - h2 > V_os
module srr_model_cmp (
  input  logic cmp_en, cmp_lat,
  input  real  inp, inn,
  output logic out
);
  import srr_model_pkg::*;
  real vos, tdec;
  initial begin
    vos  = par("cmp_offset_mv", -0.0195312) * 1e-3;
    tdec = par("cmp_tdec_ns", 0.8635);
    out  = 1'b0;
  end
  always @(posedge cmp_lat) if (cmp_en) #(tdec) out = (inp - inn > vos);
  always @(negedge cmp_lat) out = 1'b0;
endmodule

// ------------------------------------------------------------------------------------------
module srr_model (
  input  logic       quench, tail_en, s2, x2, det_rst, det1_en, det2_en, cmp_en, cmp_lat,
  input  logic [5:0] tc,
  input  logic [6:0] bank,
  input  real        rf_dbm,   // available power of the 50 ohm source, dBm
  input  real        rf_mhz,   // tone frequency, MHz; rf_dbm < -190 means no tone
  output logic       cmp_out
);
  real env, h1, h2;
  srr_model_tank tank (.quench, .tail_en, .s2, .x2, .tc, .bank, .rf_dbm, .rf_mhz, .env);
  srr_model_det #("det1_on_mv") det1 (.en(det1_en), .rst(det_rst), .x2, .env, .h(h1));
  srr_model_det #("det2_on_mv") det2 (.en(det2_en), .rst(det_rst), .x2, .env, .h(h2));
  srr_model_cmp  cmp  (.cmp_en, .cmp_lat, .inp(h1), .inn(h2), .out(cmp_out));
endmodule
