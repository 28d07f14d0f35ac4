// srr_seq: frame sequencer of the shrsr9 super-regenerative BFSK receiver.
//
// One frame is 40 N cycles of clk (20 MHz, 50 ns): N = 1 at 500 kb/s (rate = 0),
// N = 2 at 250 kb/s (rate = 1). Cycle k of the frame, in units u = k / N:
//
//   u  0 .. 1   Q1  quench = 1, bank = f1, det_rst = 1 (both detectors)
//   u  2 .. 17  S1  quench = 0, s2 = 0, bank = f1, det1_en = 1
//   u 18 .. 19  Q2  quench = 1, s2 = 1, bank = f2, both detectors hold
//   u 20 .. 35  S2  quench = 0, s2 = 1 (S2 step, DR1), bank = f2, det2_en = 1
//   u 36 .. 39  C   quench = 1, bank = f1, cmp_en = 1 from 36 N,
//                   cmp_lat = 1 from 38 N, data and valid at cycle 39 N
//
// tail_en stays high while running: the tail flows through the quenches, so the DAC's
// drains and its reference never step at a frame edge (bias continuity).
//
// rate and the three codes are sampled at the clock edge that starts a frame and used
// only from there (DR8); the first frame after en rises or after the sampled rate
// differs from the last frame's gives no valid. Every output is a flip-flop loaded with
// the value for the cycle that its clock edge starts (next state computed one cycle
// ahead), so the analog blocks see one clean edge a change. en = 0 resets at once
// (asynchronous assert) to the safe state: quench = 1, tail_en = 0, det_rst = 1, all
// else 0. Release is synchronised by two flip-flops; cycle 0 of the first frame begins
// at the third rising clk edge after en rises.

`timescale 1ns / 1ps

module srr_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       rate,       // 0: 500 kb/s (N = 1), 1: 250 kb/s (N = 2)
    input  logic [6:0] f1_code,    // bank code for f1 (bit 0 of data)
    input  logic [6:0] f2_code,    // bank code for f2 (bit 1 of data)
    input  logic [5:0] tail_code,  // tail DAC code
    input  logic       cmp_out,    // comparator: 1 when h1 > h2 (tone at f2)
    output logic       quench,     // quench switch and rf shunt, one signal
    output logic       tail_en,
    output logic [5:0] tc,
    output logic       s2,
    output logic [6:0] bank,
    output logic       det_rst,
    output logic       det1_en,
    output logic       det2_en,
    output logic       x2,         // registered rate: spare hold caps at 250 kb/s
    output logic       cmp_en,
    output logic       cmp_lat,
    output logic       data,
    output logic       valid
);

  // Phase boundaries in units of N cycles.
  localparam int unsigned U_S1 = 2;
  localparam int unsigned U_Q2 = 18;
  localparam int unsigned U_S2 = 20;
  localparam int unsigned U_C  = 36;
  localparam int unsigned U_LAT = 38;
  localparam int unsigned U_DEC = 39;   // data and valid
  localparam int unsigned U_END = 39;   // last unit of the frame

  // Reset release synchroniser: en is asynchronous to clk.
  logic en_s1, run;
  always_ff @(posedge clk or negedge en)
    if (!en) {run, en_s1} <= 2'b00;
    else     {run, en_s1} <= {en_s1, 1'b1};

  // Frame position: unit u (0..39) and sub-cycle sub (0..N-1).
  logic [5:0] u;
  logic       sub;
  logic       active;    // a frame is running (0: idle after reset)
  logic       ok;        // this frame may give valid
  logic [6:0] f1_r, f2_r;
  logic       gclk;      // clock of the code registers, gated to frame starts

  // Next cycle's position, rate and codes.
  logic       last_sub, frame_end, start;
  logic [5:0] u_n;
  logic       sub_n, ok_n;
  logic [6:0] f1_n, f2_n;

  always_comb begin
    last_sub  = (sub == x2);                   // sub = N - 1
    frame_end = last_sub && (u >= 6'(U_END));  // >=: leaves any upset state
    start     = run && (!active || frame_end); // next edge starts cycle 0
    if (start) begin
      u_n = '0; sub_n = 1'b0;
      f1_n = f1_code; f2_n = f2_code;
      ok_n   = active && (rate == x2);         // not the first frame, same rate
    end else begin
      u_n   = last_sub ? u + 6'd1 : u;
      sub_n = last_sub ? 1'b0 : sub + 1'b1;
      f1_n = f1_r; f2_n = f2_r;
      ok_n   = ok;
    end
  end

  // Phase decode of the next cycle.
  logic in_s1, in_q2, in_s2, in_c;
  always_comb begin
    in_s1 = (u_n >= 6'(U_S1)) && (u_n < 6'(U_Q2));
    in_q2 = (u_n >= 6'(U_Q2)) && (u_n < 6'(U_S2));
    in_s2 = (u_n >= 6'(U_S2)) && (u_n < 6'(U_C));
    in_c  = (u_n >= 6'(U_C));
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      active <= 1'b0;  ok <= 1'b0;
      u <= '0;         sub <= 1'b0;
      quench <= 1'b1;  tail_en <= 1'b0;  s2 <= 1'b0;  bank <= '0;
      det_rst <= 1'b1; det1_en <= 1'b0;  det2_en <= 1'b0;
      cmp_en <= 1'b0;  cmp_lat <= 1'b0;  data <= 1'b0;  valid <= 1'b0;
    end else if (run) begin
      // (while run = 0 every flop keeps the safe value that en = 0 gave it)
      active <= 1'b1;  ok <= ok_n;
      u <= u_n;        sub <= sub_n;
      quench  <= !(in_s1 || in_s2);
      tail_en <= 1'b1;
      s2      <= in_q2 || in_s2;
      bank    <= (in_q2 || in_s2) ? f2_n : f1_n;
      det_rst <= (u_n < 6'(U_S1));
      det1_en <= in_s1;
      det2_en <= in_s2;
      cmp_en  <= in_c;
      cmp_lat <= (u_n >= 6'(U_LAT));
      // The comparator latched at 38 N; its output is sampled one cycle later.
      valid   <= ok_n && (u_n == 6'(U_DEC)) && !sub_n;
      if (ok_n && (u_n == 6'(U_DEC)) && !sub_n) data <= cmp_out;
    end
  end

  // CODE REGISTERS: rate and the codes change only at a frame start, so their 21 flip-flops
  // are clocked by a gate that opens for that one edge.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_cg (.CLK(clk), .GATE(start), .GCLK(gclk));
`else
  logic start_l;
  always_latch if (!clk) start_l = start;
  assign gclk = clk & start_l;
`endif

  always_ff @(posedge gclk or negedge en)
    if (!en) begin
      f1_r <= '0;  f2_r <= '0;  x2 <= 1'b0;  tc <= '0;
    end else begin
      f1_r <= f1_code;  f2_r <= f2_code;  x2 <= rate;  tc <= tail_code;
    end

endmodule
