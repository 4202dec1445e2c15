// lc_seq_cosim2: two lc_seq sequencers in one d_cosim instance, for benches that run two
// channels in different modes in one transient (Icarus runs one simulation in a process,
// so one ngspice run has one d_cosim). Both share clk, rst_n, rd and win; each has its own
// cout and mode. Input vector {clk, rst_n, rd, cout_a, cout_b, mode_a[1:0], mode_b[1:0],
// win[13:0]}, output vector {outputs of a, outputs of b}, each in lc_seq_cosim's order, MSB
// first, as benches/lc_seq_live_pair.spice maps them. Each half is an lc_seq_cosim.
// Built by `make rtl` into build/lc_seq_cosim2.vvp.
`timescale 1ns / 1ps
`default_nettype none

module lc_seq_cosim2 (
    input  wire [22:0] i,  // {clk, rst_n, rd, cout_a, cout_b, mode_a, mode_b, win}
    output wire [23:0] o   // {outputs of a, outputs of b}
);

  // lc_seq_cosim's input vector is {clk, rst_n, rd, cout, mode[1:0], win[13:0]}
  lc_seq_cosim seq_a (
      .i({i[22:20], i[19], i[17:16], i[13:0]}),
      .o(o[23:12])
  );

  lc_seq_cosim seq_b (
      .i({i[22:20], i[18], i[15:14], i[13:0]}),
      .o(o[11:0])
  );

endmodule

`default_nettype wire
