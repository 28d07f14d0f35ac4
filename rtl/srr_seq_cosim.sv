// srr_seq_cosim: srr_seq behind one input and one output vector, for ngspice's d_cosim
// (Icarus, simulation="ivlng"). d_cosim hands a vector over MSB first: the first node
// of the instance's list is bit 23. The concatenations below therefore list the signals
// in the order of the SPICE subcircuit srr_seq (benches/srr_seq_cosim.spice), buses
// LSB first, so the node lists there read in port order.
//
// Power-up: a Verilog flip-flop starts at x, and a bench may hold en high from the
// operating point. The wrapper therefore gives the sequencer one short reset pulse
// (0.1 to 1 ns) at the start, as silicon would get from en low at power-up; it then
// starts its first frame at the third rising clk edge.

`timescale 1ns / 1ps

module srr_seq_cosim (
    input  logic [23:0] din,
    output logic [23:0] dout
);

  logic       clk, en, rate, cmp_out;
  logic [6:0] f1_code, f2_code;
  logic [5:0] tail_code;
  logic       quench, tail_en, s2, det_rst, det1_en, det2_en, x2, cmp_en, cmp_lat;
  logic       data, valid;
  logic [5:0] tc;
  logic [6:0] bank;

  assign {clk, en, rate,
          f1_code[0], f1_code[1], f1_code[2], f1_code[3], f1_code[4], f1_code[5], f1_code[6],
          f2_code[0], f2_code[1], f2_code[2], f2_code[3], f2_code[4], f2_code[5], f2_code[6],
          tail_code[0], tail_code[1], tail_code[2], tail_code[3], tail_code[4], tail_code[5],
          cmp_out} = din;

  assign dout = {quench, tail_en,
                 tc[0], tc[1], tc[2], tc[3], tc[4], tc[5],
                 s2,
                 bank[0], bank[1], bank[2], bank[3], bank[4], bank[5], bank[6],
                 det_rst, det1_en, det2_en, x2, cmp_en, cmp_lat, data, valid};

  logic por_n, en_q;
  initial begin
    por_n = 1'b1;
    #0.1 por_n = 1'b0;
    #0.9 por_n = 1'b1;
  end
  assign en_q = en & por_n;

  srr_seq u_seq (.en(en_q), .*);

endmodule
