// lc_seq_cosim2: two lc_seq sequencers in one d_cosim instance, for benches that run two
// channels in different modes in one transient (Icarus runs one simulation in a process,
// so one ngspice run has one d_cosim). Both share clk, rst_n, rd and win; each has its own
// cout and mode. Input vector {clk, rst_n, rd, cout_a, cout_b, mode_a[1:0], mode_b[1:0],
// win[13:0]}, output vector {a: rst gsw srl srh ss az thr thl thh flag gain valid, b: the
// same}, MSB first, as benches/lc_seq_live_pair.spice maps them.
// Built by `make rtl` into build/lc_seq_cosim2.vvp.
`timescale 1ns / 1ps
`default_nettype none

module lc_seq_cosim2 (
    input  wire [22:0] i,  // {clk, rst_n, rd, cout_a, cout_b, mode_a, mode_b, win}
    output wire [23:0] o   // {outputs of a, outputs of b}
);

  lc_seq seq_a (
      .clk  (i[22]),
      .rst_n(i[21]),
      .rd   (i[20]),
      .cout (i[19]),
      .mode (i[17:16]),
      .win  (i[13:0]),
      .rst  (o[23]),
      .gsw  (o[22]),
      .srl  (o[21]),
      .srh  (o[20]),
      .ss   (o[19]),
      .az   (o[18]),
      .thr  (o[17]),
      .thl  (o[16]),
      .thh  (o[15]),
      .flag (o[14]),
      .gain (o[13]),
      .valid(o[12])
  );

  lc_seq seq_b (
      .clk  (i[22]),
      .rst_n(i[21]),
      .rd   (i[20]),
      .cout (i[18]),
      .mode (i[15:14]),
      .win  (i[13:0]),
      .rst  (o[11]),
      .gsw  (o[10]),
      .srl  (o[9]),
      .srh  (o[8]),
      .ss   (o[7]),
      .az   (o[6]),
      .thr  (o[5]),
      .thl  (o[4]),
      .thh  (o[3]),
      .flag (o[2]),
      .gain (o[1]),
      .valid(o[0])
  );

endmodule

`default_nettype wire
