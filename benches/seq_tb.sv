// seq_tb: srr_seq around the real-number model (Icarus -g2012; run by benches/seq.tcl)
//
// The reference counts the frame table's absolute cycles, not the design's units (DR8);
// each frame's bit goes out as a tone, and data must be the bit that was sent.

`timescale 1ns / 1ps

module seq_tb;

  localparam real TCLK = 50.0;      // 20 MHz
  localparam real F1_MHZ = 911.0;   // bit 0
  localparam real F2_MHZ = 919.0;   // bit 1
  localparam real PIN_DBM = -60.0;

  logic       clk = 1'b0, en, rate = 1'b0;
  logic [6:0] f1_code, f2_code;
  logic [5:0] tail_code;
  logic       cmp_out;
  logic       quench, tail_en, s2, det_rst, det1_en, det2_en, x2, cmp_en, cmp_lat;
  logic       data, valid;
  logic [5:0] tc;
  logic [6:0] bank;
  real        rf_dbm = PIN_DBM, rf_mhz = F1_MHZ;

  srr_seq dut (
    .clk, .en, .rate, .f1_code, .f2_code, .tail_code, .cmp_out,
    .quench, .tail_en, .tc, .s2, .bank, .det_rst, .det1_en, .det2_en, .x2,
    .cmp_en, .cmp_lat, .data, .valid
  );

  srr_model rx (
    .quench, .tail_en, .s2, .x2, .det_rst, .det1_en, .det2_en, .cmp_en, .cmp_lat,
    .tc, .bank, .rf_dbm, .rf_mhz, .cmp_out
  );

  always #(TCLK / 2) clk = ~clk;

  // fixed seeds: bit stream and stimulus times
  integer seed_bits = 1, seed_time = 7;
  initial begin
    void'($value$plusargs("seed=%d", seed_bits));
    seed_time = seed_bits + 6;
  end

  function automatic int urand(int lo, int hi);   // lo .. hi
    urand = lo + (($random(seed_time) & 32'h7fff_ffff) % (hi - lo + 1));
  endfunction

  // ---------------------------------------------------------------- reference
  int        m_edges;             // rising edges with en high since en rose
  bit        m_run;               // a frame is running
  int        m_k, m_n;            // cycle in frame, N of this frame
  bit        m_rate, m_ok;
  bit  [6:0] m_f1, m_f2;
  bit  [5:0] m_tc;
  bit        m_bit;               // bit sent in this frame
  bit        m_data;
  bit        e_quench, e_tail_en, e_s2, e_det_rst, e_det1, e_det2, e_x2;
  bit        e_cmp_en, e_cmp_lat, e_valid;
  bit  [5:0] e_tc;
  bit  [6:0] e_bank;

  task automatic m_safe();
    e_quench = 1; e_tail_en = 0; e_s2 = 0; e_det_rst = 1; e_det1 = 0; e_det2 = 0;
    e_x2 = 0; e_cmp_en = 0; e_cmp_lat = 0; e_valid = 0; e_tc = 0; e_bank = 0;
  endtask

  task automatic m_reset();
    m_edges = 0; m_run = 0; m_k = 0; m_n = 1; m_rate = 0; m_ok = 0;
    m_f1 = 0; m_f2 = 0; m_tc = 0; m_data = 0;
    m_safe();
  endtask

  initial m_reset();
  always @(negedge en) m_reset();

  // decisions checked, by rate and bit
  int n_bits [2][2];
  int n_frames = 0;

  int n, k;
  always @(posedge clk) if (en === 1'b1) begin
    m_edges++;
    if (m_run) m_k++;
    if ((!m_run && m_edges >= 3) || (m_run && m_k == 40 * m_n)) begin
      // frame start: rate and codes sampled, the next bit's tone on
      m_ok   = m_run && (rate == m_rate);
      m_run  = 1;
      m_k    = 0;
      m_rate = rate;
      m_n    = rate ? 2 : 1;
      m_f1 = f1_code; m_f2 = f2_code; m_tc = tail_code;
      m_bit  = $random(seed_bits) & 1;
      rf_mhz = m_bit ? F2_MHZ : F1_MHZ;
      n_frames++;
    end
    if (m_run) begin
      n = m_n; k = m_k;
      e_quench  = !((k >= 2*n && k < 18*n) || (k >= 20*n && k < 36*n));
      e_tail_en = 1;
      e_s2      = (k >= 18*n && k < 36*n);
      e_det_rst = (k < 2*n);
      e_det1    = (k >= 2*n && k < 18*n);
      e_det2    = (k >= 20*n && k < 36*n);
      e_bank    = (k >= 18*n && k < 36*n) ? m_f2 : m_f1;
      e_tc      = m_tc;
      e_x2      = m_rate;
      e_cmp_en  = (k >= 36*n);
      e_cmp_lat = (k >= 38*n);
      e_valid   = m_ok && (k == 39*n);
      if (e_valid) begin
        m_data = m_bit;
        n_bits[m_rate][m_bit]++;
      end
    end else m_safe();
  end

  // ---------------------------------------------------------------- checks
  int n_checks = 0, n_fail = 0;
  bit x_armed = 0;       // from 1 ns after the first en = 0

  function automatic void failure(string what);
    if (n_fail < 20) $display("FAIL %0.1f ns: %s", $realtime, what);
    n_fail++;
  endfunction

  function automatic void check(bit ok, string what);
    n_checks++;
    if (!ok) failure(what);
  endfunction

  // every output, the middle of every cycle
  always @(negedge clk) if (x_armed) begin
    check(quench  === e_quench,  $sformatf("quench %b, expected %b", quench, e_quench));
    check(tail_en === e_tail_en, $sformatf("tail_en %b, expected %b", tail_en, e_tail_en));
    check(s2      === e_s2,      $sformatf("s2 %b, expected %b", s2, e_s2));
    check(det_rst === e_det_rst, $sformatf("det_rst %b, expected %b", det_rst, e_det_rst));
    check(det1_en === e_det1,    $sformatf("det1_en %b, expected %b", det1_en, e_det1));
    check(det2_en === e_det2,    $sformatf("det2_en %b, expected %b", det2_en, e_det2));
    check(x2      === e_x2,      $sformatf("x2 %b, expected %b", x2, e_x2));
    check(cmp_en  === e_cmp_en,  $sformatf("cmp_en %b, expected %b", cmp_en, e_cmp_en));
    check(cmp_lat === e_cmp_lat, $sformatf("cmp_lat %b, expected %b", cmp_lat, e_cmp_lat));
    check(tc      === e_tc,      $sformatf("tc %0d, expected %0d", tc, e_tc));
    check(bank    === e_bank,    $sformatf("bank %0d, expected %0d", bank, e_bank));
    check(valid   === e_valid,   $sformatf("valid %b, expected %b (k = %0d, N = %0d)",
                                           valid, e_valid, m_k, m_n));
    check(data    === m_data,    $sformatf("data %b, sent %b (k = %0d, N = %0d)",
                                           data, m_data, m_k, m_n));
  end

  // RESET TEST: no output unknown at any time once en has been low, and none changes
  // away from a rising clk edge except when en falls
  realtime t_pos = -1.0, t_enf = -1.0;
  always @(posedge clk) t_pos = $realtime;
  always @(negedge en)  t_enf = $realtime;
  always @(quench, tail_en, tc, s2, bank, det_rst, det1_en, det2_en, x2, cmp_en, cmp_lat,
           data, valid) if (x_armed) begin
    #0;   // the values of this time step
    // (Icarus's $isunknown of a concatenation is wrong: the XOR of all bits is x)
    check((^{quench, tail_en, tc, s2, bank, det_rst, det1_en, det2_en, x2, cmp_en, cmp_lat,
             data, valid}) !== 1'bx, "an output is unknown");
    check($realtime == t_pos || $realtime == t_enf, "an output changed away from a clock edge");
  end

  // ---------------------------------------------------------------- stimulus
  task automatic to_cycle(int kk);   // 1 ns after the edge that starts cycle kk
    do begin @(posedge clk); #1; end while (!(m_run && m_k == kk));
  endtask

  task automatic frames(int nf);     // 1 ns after the nf-th next frame start
    repeat (nf) to_cycle(0);
  endtask

  task automatic mid_frame();        // a random time within the present frame
    to_cycle(urand(0, 40 * m_n - 1));
    #(urand(2, 47));
  endtask

  int i, act, rest;

  // the tail code follows the rate, as the trim sets it per speed
  always @(rate) if ($realtime > 0)
    tail_code = 6'($rtoi(rate ? rx.tank.tc0x : rx.tank.tc0));

  initial begin
    // the codes that the model's trim gave, the tail's for the present rate
    #1;
    f1_code = 7'($rtoi(rx.tank.code1));
    f2_code = 7'($rtoi(rx.tank.code2));
    tail_code = 6'($rtoi(rx.tank.tc0));

    // power-up: en unknown, then low
    en = 1'bx;
    #(0.4 * TCLK) en = 1'b0;
    #1 x_armed = 1;
    check(quench && !tail_en && det_rst && bank == 0 && tc == 0 && !valid && !cmp_en,
          "outputs not safe 1 ns after en fell");
    #(3 * TCLK) en = 1'b1;

    // 500 kb/s, then 250 kb/s from a rate change mid-frame
    frames(48);
    mid_frame(); rate = 1'b1;
    frames(32);

    // en and rate toggled at random points of random frames
    for (i = 0; i < 40; i++) begin
      mid_frame();
      act = urand(0, 3);
      case (act)
        0: rate = !rate;                               // new rate from the next frame
        1: begin                                       // toggled, restored in the frame
             rate = !rate;
             rest = 40 * m_n - 1 - m_k;
             if (rest > 0) #(urand(1, rest) * TCLK);
             rate = !rate;
           end
        2: begin                                       // en low for 1 to 5 edges
             en = 1'b0;
             repeat (urand(1, 5)) @(posedge clk);
             #(urand(2, 47)) en = 1'b1;
           end
        3: begin                                       // en low within a cycle, rate changed
             @(posedge clk);
             #(urand(2, 20)) en = 1'b0;
             #(urand(2, 12)) rate = !rate;
             #(urand(2, 12)) en = 1'b1;
           end
      endcase
      frames(urand(2, 4));
    end
    // a last stream at each rate
    mid_frame(); rate = 1'b0;
    frames(20);
    mid_frame(); rate = 1'b1;
    frames(12);

    $display("frames %0d; decisions at 500 kb/s: %0d zeros, %0d ones; at 250 kb/s: %0d zeros, %0d ones",
             n_frames, n_bits[0][0], n_bits[0][1], n_bits[1][0], n_bits[1][1]);
    // at least 20 of each bit at each rate
    check(n_bits[0][0] >= 20 && n_bits[0][1] >= 20 && n_bits[1][0] >= 20 && n_bits[1][1] >= 20,
          "too few decisions checked");
    $display("seq_tb: %0d checks, %0d failures", n_checks, n_fail);
    $finish(0);
  end

  // watchdog
  initial begin
    #(2_000_000);
    failure("watchdog: the stimulus did not finish");
    $display("seq_tb: %0d checks, %0d failures", n_checks, n_fail);
    $finish(0);
  end

endmodule
