// Self-checking bench of srr_seq (Icarus: iverilog -g2012).
//
// A reference model, written from the frame table (absolute cycle k of a frame of
// 40 N cycles, not the unit counter of the design), predicts every output for every
// cycle; the bench compares at mid-cycle. Stimulus changes only away from clk's
// rising edge (en, rate and codes at odd times, cmp_out at the falling edge). Each
// named test passes when it saw no mismatch and its own checks held. The last line is
// "N passed, N failed"; the exit status is non-zero on any failure.

`timescale 1ns / 1ps

module srr_seq_tb;

  localparam real TCLK = 50.0;   // 20 MHz

  logic       clk = 1'b0, en = 1'b0, rate = 1'b0, cmp_out = 1'b0;
  logic [6:0] f1_code = 7'd0, f2_code = 7'd0;
  logic [5:0] tail_code = 6'd0;
  logic       quench, tail_en, s2, det_rst, det1_en, det2_en, x2, cmp_en, cmp_lat;
  logic       data, valid;
  logic [5:0] tc;
  logic [6:0] bank;

  srr_seq dut (.*);

  always #(TCLK / 2) clk = ~clk;

  // ---------------------------------------------------------------- reference model
  int        m_edges;             // rising edges with en high since en rose
  bit        m_run;               // a frame is running
  int        m_k, m_n;            // cycle in frame, N of this frame
  bit        m_rate;              // rate of this frame
  bit        m_ok;                // this frame gives valid
  bit  [6:0] m_f1, m_f2;
  bit  [5:0] m_tc;
  bit        m_data;
  // expected outputs of the present cycle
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

  int n, k;
  always @(posedge clk) if (en) begin
    m_edges++;
    if (m_run) m_k++;
    if ((!m_run && m_edges >= 3) || (m_run && m_k == 40 * m_n)) begin
      // frame start: sample rate and codes
      m_ok   = m_run && (rate == m_rate);
      m_run  = 1;
      m_k    = 0;
      m_rate = rate;
      m_n    = rate ? 2 : 1;
      m_f1 = f1_code; m_f2 = f2_code; m_tc = tail_code;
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
      if (e_valid) m_data = cmp_out;
    end else m_safe();
  end

  // ---------------------------------------------------------------- checking
  int n_pass = 0, n_fail = 0;
  int t_err;                 // mismatches in the present test
  int n_valid;               // valid pulses seen in the present test
  string t_name;

  function automatic void mismatch(string what);
    if (t_err < 5) $display("  %0t ns: %s", $time / 1000, what);
    t_err++;
  endfunction

  task automatic compare();
    if (quench  !== e_quench)  mismatch($sformatf("quench %b, expected %b", quench, e_quench));
    if (tail_en !== e_tail_en) mismatch($sformatf("tail_en %b, expected %b", tail_en, e_tail_en));
    if (s2      !== e_s2)      mismatch($sformatf("s2 %b, expected %b", s2, e_s2));
    if (det_rst !== e_det_rst) mismatch($sformatf("det_rst %b, expected %b", det_rst, e_det_rst));
    if (det1_en !== e_det1)    mismatch($sformatf("det1_en %b, expected %b", det1_en, e_det1));
    if (det2_en !== e_det2)    mismatch($sformatf("det2_en %b, expected %b", det2_en, e_det2));
    if (x2      !== e_x2)      mismatch($sformatf("x2 %b, expected %b", x2, e_x2));
    if (cmp_en  !== e_cmp_en)  mismatch($sformatf("cmp_en %b, expected %b", cmp_en, e_cmp_en));
    if (cmp_lat !== e_cmp_lat) mismatch($sformatf("cmp_lat %b, expected %b", cmp_lat, e_cmp_lat));
    if (valid   !== e_valid)   mismatch($sformatf("valid %b, expected %b (k = %0d, N = %0d)", valid, e_valid, m_k, m_n));
    if (data    !== m_data)    mismatch($sformatf("data %b, expected %b", data, m_data));
    if (tc      !== e_tc)      mismatch($sformatf("tc %0d, expected %0d", tc, e_tc));
    if (bank    !== e_bank)    mismatch($sformatf("bank %0d, expected %0d", bank, e_bank));
  endtask

  // compare in the middle of every cycle (clk falls)
  always @(negedge clk) begin
    compare();
    if (valid) n_valid++;
  end

  // glitch-free: an output may change only at clk's rising edge, or at once when en falls
  realtime t_pos = -1.0, t_enf = -1.0;
  int      n_glitch = 0;
  always @(posedge clk) t_pos = $realtime;
  always @(negedge en)  t_enf = $realtime;
  always @(quench, tail_en, tc, s2, bank, det_rst, det1_en, det2_en, x2, cmp_en, cmp_lat,
           data, valid)
    if ($realtime > 0 && $realtime != t_pos && $realtime != t_enf) begin
      n_glitch++;
      if (n_glitch < 5) $display("  %0t ns: output changed away from a clock edge", $time / 1000);
    end

  task automatic begin_test(string name);
    t_name = name; t_err = 0; n_valid = 0;
    $display("test: %s", name);
  endtask

  task automatic end_test(bit extra_ok, string why = "");
    if (t_err == 0 && extra_ok) begin
      n_pass++;
      $display("PASS %s", t_name);
    end else begin
      n_fail++;
      if (extra_ok) $display("FAIL %s (%0d mismatches)", t_name, t_err);
      else          $display("FAIL %s (%0d mismatches) %s", t_name, t_err, why);
    end
  endtask

  // ---------------------------------------------------------------- stimulus helpers
  // time of the rising edge that starts cycle 0 of the present frame
  realtime t_frame;

  // The model updates at the rising edge; these helpers look 1 ns after it.
  task automatic to_frame_start();   // return 5 ns after the edge that starts cycle 0
    do begin @(posedge clk); #1; end while (!(m_run && m_k == 0));
    t_frame = t_pos;
    #4;
  endtask

  task automatic to_cycle(int k);    // return 5 ns after the edge that starts cycle k
    do begin @(posedge clk); #1; end while (!(m_run && m_k == k));
    #4;
  endtask

  task automatic frames(int nf);     // whole frames: to the start of the nf-th next one
    repeat (nf) to_frame_start();
  endtask

  // cmp_out: a fixed pattern, new value each frame at the falling edge of cycle 38 N
  int pat_i = 0;
  bit [15:0] pattern = 16'b1011_0010_1110_0100;
  always @(negedge clk) if (m_run && m_k == 38 * m_n) begin
    cmp_out = pattern[pat_i % 16];
    pat_i++;
  end

  // ---------------------------------------------------------------- edge timing at one rate
  // Times of the controls' edges from the frame start, in cycles, against the table.
  task automatic check_edges(int n, output bit ok, output string why);
    realtime t0, tq_fall1, tq_rise1, tq_fall2, tq_rise2, tv, tl, tc0;
    ok = 1; why = "";
    to_frame_start();
    t0 = t_frame;
    @(negedge quench);  tq_fall1 = $realtime - t0;
    @(posedge quench);  tq_rise1 = $realtime - t0;
    @(negedge quench);  tq_fall2 = $realtime - t0;
    @(posedge quench);  tq_rise2 = $realtime - t0;
    @(posedge cmp_lat); tl = $realtime - t0;
    @(posedge valid);   tv = $realtime - t0;
    if (tq_fall1 != 2*n*TCLK || tq_rise1 != 18*n*TCLK || tq_fall2 != 20*n*TCLK ||
        tq_rise2 != 36*n*TCLK || tl != 38*n*TCLK || tv != 39*n*TCLK) begin
      ok = 0;
      why = $sformatf("quench edges %0.0f %0.0f %0.0f %0.0f, lat %0.0f, valid %0.0f ns",
                      tq_fall1, tq_rise1, tq_fall2, tq_rise2, tl, tv);
    end
    $display("  N = %0d: quench falls %0.0f ns, rises %0.0f ns, falls %0.0f ns, rises %0.0f ns; cmp_lat %0.0f ns; valid %0.0f ns",
             n, tq_fall1, tq_rise1, tq_fall2, tq_rise2, tl, tv);
  endtask

  // ---------------------------------------------------------------- tests
  bit    ok;
  string why;
  bit [6:0] old_f2;

  initial begin
    f1_code = 7'd37; f2_code = 7'd81; tail_code = 6'd29;

    begin_test("safe state while en = 0");
    #(3 * TCLK + 7);
    end_test(quench && !tail_en && det_rst && bank == 0 && tc == 0 && !valid && !cmp_en,
             "outputs not safe");

    begin_test("500 kb/s: first frame after en gives no valid, then one valid a frame");
    #(0.3 * TCLK) en = 1;
    to_frame_start();
    if (!(bank == 37 && tc == 29 && x2 == 0)) mismatch("codes not loaded at frame start");
    frames(4);
    end_test(n_valid == 3, $sformatf("%0d valid pulses in 4 frames, expected 3", n_valid));

    begin_test("500 kb/s: control edges at 2, 18, 20, 36, 38, 39 cycles");
    check_edges(1, ok, why);
    end_test(ok, why);

    begin_test("codes changed mid-frame take effect at the next frame start");
    to_cycle(10);
    old_f2 = f2_code;
    f1_code = 7'd5; f2_code = 7'd120; tail_code = 6'd60;
    to_cycle(25);
    if (bank != old_f2 || tc != 29) mismatch("codes applied before the frame start");
    to_frame_start();
    if (bank != 5 || tc != 60) mismatch("codes not applied at the frame start");
    to_cycle(25);
    if (bank != 120) mismatch("new f2 code not used in S2");
    end_test(1);

    begin_test("rate changed mid-frame: 250 kb/s from the next frame, whose valid is suppressed");
    to_cycle(12);
    rate = 1;
    to_frame_start();
    n_valid = 0;
    if (x2 != 1) mismatch("x2 not set at the frame start");
    frames(1);
    end_test(n_valid == 0, "valid in the first frame after the rate change");

    begin_test("250 kb/s: control edges at 4, 36, 40, 72, 76, 78 cycles");
    check_edges(2, ok, why);
    end_test(ok, why);

    begin_test("250 kb/s: one valid a frame, data = cmp_out");
    to_frame_start();
    n_valid = 0;
    frames(3);
    end_test(n_valid == 3, $sformatf("%0d valid pulses in 3 frames, expected 3", n_valid));

    begin_test("rate toggled and restored within a frame changes nothing");
    to_cycle(30);
    rate = 0;
    #(7 * TCLK + 3) rate = 1;
    to_frame_start();
    n_valid = 0;
    frames(1);
    end_test(n_valid == 1 && x2 == 1, "valid lost or rate taken mid-frame");

    begin_test("en dropped mid-frame: safe outputs at once, no valid in the first frame after");
    to_cycle(50);
    #7 en = 0;
    #1;
    if (!(quench && !tail_en && det_rst && !det1_en && !det2_en && !s2 && bank == 0 &&
          tc == 0 && !x2 && !cmp_en && !cmp_lat && !valid))
      mismatch("outputs not safe 1 ns after en fell");
    #(2 * TCLK) en = 1;
    n_valid = 0;
    frames(2);
    end_test(n_valid == 0, "valid in the first frame after en rose");

    begin_test("en pulsed low within a cycle, then 250 to 500 kb/s");
    to_cycle(60);
    #3 en = 0;
    #10 en = 1;
    rate = 0;
    n_valid = 0;
    frames(2);
    if (n_valid != 0) mismatch("valid in the first frame after en");
    n_valid = 0;
    frames(2);
    end_test(n_valid == 2, $sformatf("%0d valid pulses in 2 frames, expected 2", n_valid));

    begin_test("500 to 250 kb/s at the last cycle of a frame");
    to_cycle(39);
    #10 rate = 1;
    to_frame_start();
    n_valid = 0;
    frames(1);
    if (n_valid != 0) mismatch("valid in the first 250 kb/s frame");
    n_valid = 0;
    frames(1);
    end_test(n_valid == 1, "no valid in the second 250 kb/s frame");

    begin_test("outputs change only at clk's rising edge or when en falls");
    end_test(n_glitch == 0, $sformatf("%0d changes away from an edge", n_glitch));

    if (n_fail != 0) $fatal(0);
    $finish(0);
  end

  // the summary is the last line, also after $fatal
  final $display("%0d passed, %0d failed", n_pass, n_fail);

  // watchdog
  initial begin
    #(200_000);
    $display("FAIL watchdog");
    n_fail++;
    $fatal(0);
  end

endmodule
