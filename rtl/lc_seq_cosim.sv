// lc_seq_cosim: lc_seq with one input vector and one output vector, for
// ngspice's d_cosim (Icarus, simulation="ivlng"), used by
// benches/lc_seq_live.spice. d_cosim maps a node list MSB first, so the deck's
// input list [clk rstn rd cout m1 m0 w13 .. w0] and output list
// [rst gsw srl srh ss az thr thl thh flag gain valid] follow the bit order below.
// Built by `make rtl` into build/lc_seq_cosim.vvp.
`timescale 1ns / 1ps
`default_nettype none

module lc_seq_cosim (
    input  wire [19:0] i,  // {clk, rst_n, rd, cout, mode[1:0], win[13:0]}
    output wire [11:0] o   // {rst, gsw, srl, srh, ss, az, thr, thl, thh, flag, gain, valid}
);

  lc_seq seq (
      .clk  (i[19]),
      .rst_n(i[18]),
      .rd   (i[17]),
      .cout (i[16]),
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
