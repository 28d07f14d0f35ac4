// srr_model: real-number model of the shrsr9 front (tank, detectors, comparator)
// Envelope equations after Ayers, "Ultra-Low Power Receivers for Wireless Sensor Networks",
// section 5.3.1 (the parallel RLC with -gm, eq. 5.1 to 5.12) and section 5.3.2 (the BFSK
// time-to-oscillate comparison). Block figures from +model_par=FILE ("name = value" lines,
// written by the model bench, benches/model.tcl); the defaults are the tt figures of the model
// bench at tt on 7cd2a1e (run build/runs/model_tt).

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

endpackage

// ------------------------------------------------------------------------------------------
// Tank envelope, complex, in the frame of the tone (v = Re{a exp(j w_rf t)}):
//   da/dt = (sigma (1 - |a|^2 / A_lim^2) - j (w_rf - w0)) a + K (V_src + n)
//   sigma = 1/tau(f0) while sampling, -1/tau_q in the quench, -1/tau_tank with the tail off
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
  real decay_db, alim, tau_tank, en1, en2;  // quench decay, limit, tank alone, noise V/rtHz
  real dt;                                  // step, ns
  int  seed;

  initial begin
    code1    = par("f1_code", 28);
    code2    = par("f2_code", 16);
    fres1    = par("f1_res_mhz", 911.0);
    fres2    = par("f2_res_mhz", 919.0);
    tau1     = par("tau1_ns", 101.4);
    tau2     = par("tau2_ns", 102.0);
    tau1x    = par("tau1_x2_ns", 200.0);
    tau2x    = par("tau2_x2_ns", 200.0);
    tc0      = par("tail_code", 28);
    tc0x     = par("tail_code_x2", 28);
    dsig     = par("dsig_code_per_ns", 0.0006);
    dsigx    = par("dsig_code_x2_per_ns", 0.0006);
    tac1     = par("tau1_ac_ns", 98.0);
    tac2     = par("tau2_ac_ns", 98.0);
    hin1     = par("hin1", 50.0);
    hin2     = par("hin2", 50.0);
    hq       = par("hin_quench", 0.05);
    decay_db = par("decay_db", 150.0);
    alim     = par("amp_mv", 400.0) * 1e-3;
    tau_tank = par("tau_tank_ns", 6.96);
    en1      = par("en1_nv", 5.0) * 1e-9;
    en2      = par("en2_nv", 5.0) * 1e-9;
    dt       = 1.0;
    if ($value$plusargs("model_dt=%f", dt)) ;
    seed     = 1;
    if ($value$plusargs("seed=%d", seed)) ;
  end

  real ar, ai;      // a, V
  initial begin ar = 0.0; ai = 0.0; env = 0.0; end

  // tuning: bank code to resonance, through the two trimmed codes
  function real f0_mhz(input real code);
    return fres1 + (code - code1) * (fres2 - fres1) / (code2 - code1);
  endfunction
  // a figure at f0, from its values at the two resonances
  function real at_f0(input real f, input real v1, input real v2);
    return v1 + (f - fres1) * (v2 - v1) / (fres2 - fres1);
  endfunction

  real f0, sig, dw, k, vsrc, srn, g, lr, li, er, ei, cr, ci, nr, ni, m2, tq_ns, vn, den;
  always begin
    #(dt);
    f0   = $isunknown(bank) ? fres1 : f0_mhz(bank);
    // open-circuit peak of the source: 2 sqrt(2 x 50 ohm x P)
    vsrc = rf_dbm < -190.0 ? 0.0 : 2.0 * $sqrt(100.0 * $pow(10.0, rf_dbm / 10.0 - 3.0));
    dw   = rf_dbm < -190.0 ? 0.0 : 2.0 * PI * (rf_mhz - f0) * 1e-3;      // rad/ns
    vn   = at_f0(f0, en1, en2);
    k    = at_f0(f0, hin1 / tac1, hin2 / tac2);                          // 1/ns
    m2   = (ar * ar + ai * ai) / (alim * alim);
    if ($isunknown({tail_en, quench, x2, tc, bank}) || !tail_en) begin
      // tail off (or controls not yet driven): the tank alone
      sig = -1.0 / tau_tank;
      k   = 0.0;
    end else if (quench) begin
      // decay_db within the 2N-cycle quench; the rf shunt's drive gives the AC's |H| in it
      tq_ns = x2 ? 200.0 : 100.0;
      sig = -decay_db * $ln(10.0) / 20.0 / 100.0;
      k   = hq * (-sig);
    end else begin
      sig = 1.0 / (x2 ? at_f0(f0, tau1x, tau2x) : at_f0(f0, tau1, tau2))
            + (tc - (x2 ? tc0x : tc0)) * (x2 ? dsigx : dsig);
      sig = sig * (1.0 - m2);
    end
    // exact step: a' = e^(l dt) a + (e^(l dt) - 1)/l K V + K w,  l = sig - j dw
    lr = sig;
    li = -dw;
    g  = $exp(lr * dt);
    er = g * $cos(li * dt);
    ei = g * $sin(li * dt);
    den = lr * lr + li * li;
    // (e - 1)/l
    cr = ((er - 1.0) * lr + ei * li) / den;
    ci = (ei * lr - (er - 1.0) * li) / den;
    // noise: each quadrature of the source's noise, integrated over the step (V ns)
    srn = vn * $sqrt(dt * 1e-9) * 1e9;
    nr  = srn * $dist_normal(seed, 0, 1000000) / 1.0e6;
    ni  = srn * $dist_normal(seed, 0, 1000000) / 1.0e6;
    nr = er * ar - ei * ai + k * (cr * vsrc + nr);
    ai = ei * ar + er * ai + k * (ci * vsrc + ni);
    ar = nr;
    env = $sqrt(ar * ar + ai * ai);
  end
endmodule

// ------------------------------------------------------------------------------------------
// Detector: the LVT pair's current is square-law in the envelope above its quiescent I_q;
// once it passes the dead zone I_dz the steering pair takes the clamp current from h:
//   i_pair = I_q (1 + (A / A_sq)^2)
//   s      = clip(1/2 + (i_pair - I_dz) / I_w)
//   C_h dh/dt = -I_clamp s     (C_h doubled with x2; the clamp source leaves saturation below
//                               h_sat)
// rst puts h at vrst; with en low h holds.
module srr_model_det (
  input  logic en, rst, x2,
  input  real  env,
  output real  h
);
  import srr_model_pkg::*;
  real iq, idz, iw, asq, icl, ch, vrst, hsat;
  initial begin
    iq   = par("det_iq_ua", 0.09) * 1e-6;
    idz  = par("det_idz_ua", 0.5) * 1e-6;
    iw   = par("det_iw_ua", 0.05) * 1e-6;
    asq  = par("det_asq_mv", 60.0) * 1e-3;
    icl  = par("det_iclamp_ua", 1.0) * 1e-6;
    ch   = par("det_ch_pf", 2.85) * 1e-12;
    vrst = par("vrst_v", 0.68);
    hsat = 0.30;
    h    = vrst;
  end

  real s, t_last, ipair;
  initial begin s = 0.0; t_last = 0.0; end
  always @(env or en or rst) begin
    // discharge since the last update at its rate then, then the new rate
    if (rst) h = vrst;
    else if (en) h = h - icl * s * clip01(h / hsat) * ($realtime - t_last) * 1e-9 / (ch * (x2 ? 2.0 : 1.0));
    t_last = $realtime;
    ipair = iq * (1.0 + (env / asq) * (env / asq));
    s = en ? clip01(0.5 + (ipair - idz) / iw) : 0.0;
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
    vos  = par("cmp_offset_mv", 0.0) * 1e-3;
    tdec = par("cmp_tdec_ns", 2.0);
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
  srr_model_det  det1 (.en(det1_en), .rst(det_rst), .x2, .env, .h(h1));
  srr_model_det  det2 (.en(det2_en), .rst(det_rst), .x2, .env, .h(h2));
  srr_model_cmp  cmp  (.cmp_en, .cmp_lat, .inp(h1), .inn(h2), .out(cmp_out));
endmodule
