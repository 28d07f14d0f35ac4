// srr_model_tb: srr_seq driving the real-number model, one tone a frame (Icarus); plusargs
// bits, rate, dbm, f1_code, f2_code, tail_code (default tt at 500 kb/s), pattern=01 or random
// bits from bseed, held=K (held differences of the first K frames). Prints bits and errors.

`timescale 1ns / 1ps

module srr_model_tb;
  localparam real F1_MHZ = 911.0;
  localparam real F2_MHZ = 919.0;

  logic       clk = 1'b0, en = 1'b0, rate = 1'b0;
  logic [6:0] f1_code, f2_code;
  logic [5:0] tail_code;
  logic       quench, tail_en, s2, det_rst, det1_en, det2_en, x2, cmp_en, cmp_lat;
  logic       cmp_out, data, valid;
  logic [5:0] tc;
  logic [6:0] bank;
  real        rf_dbm, rf_mhz;

  srr_seq   seq (.*);
  srr_model dut (.*);

  always #25 clk = ~clk;

  int nbits, held, bseed, frame, errors, nvalid, r, code;
  bit alt;
  string pattern;
  bit bits[$];

  function bit bit_of(input int k);
    if (alt) return k[0];
    while (bits.size() <= k) bits.push_back(($random(bseed) >>> 12) & 1);
    return bits[k];
  endfunction

  initial begin
    nbits = 2;    r = $value$plusargs("bits=%d", nbits);
    held = 0;     r = $value$plusargs("held=%d", held);
    bseed = 1;    r = $value$plusargs("bseed=%d", bseed);
    rf_dbm = -60; r = $value$plusargs("dbm=%f", rf_dbm);
    code = 0;     r = $value$plusargs("rate=%d", code);  rate = code[0];
    code = 37;    r = $value$plusargs("f1_code=%d", code); f1_code = code[6:0];
    code = 28;    r = $value$plusargs("f2_code=%d", code); f2_code = code[6:0];
    code = 28;    r = $value$plusargs("tail_code=%d", code); tail_code = code[5:0];
    pattern = "";  r = $value$plusargs("pattern=%s", pattern);
    alt = (pattern == "01");
    frame = -1;
    errors = 0;
    nvalid = 0;
    rf_mhz = bit_of(0) ? F2_MHZ : F1_MHZ;
    #40 en = 1'b1;
  end

  // frame k starts with det_rst (Q1; the first with tail_en): its tone from then
  always @(posedge det_rst or posedge tail_en) if (en) begin
    frame++;
    rf_mhz = bit_of(frame) ? F2_MHZ : F1_MHZ;
    if (frame > nbits) begin
      $display("bits = %0d", nbits);
      $display("errors = %0d", errors + (nbits - nvalid));
      $finish;
    end
  end
  // the held difference before the latch
  always @(posedge cmp_lat) if (frame >= 0 && frame < held)
    $display("held_mv %0d %0d %.4f", frame, bit_of(frame),
             (bit_of(frame) ? dut.h1 - dut.h2 : dut.h2 - dut.h1) * 1e3);

  // data is new at valid; the first frame gives none
  always @(posedge valid) begin
    #1;
    if (frame < 1) errors++;
    else begin
      nvalid++;
      if (data !== bit_of(frame)) errors++;
    end
  end
endmodule
