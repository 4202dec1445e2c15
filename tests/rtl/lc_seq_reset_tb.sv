// Reset bench of lc_seq (Icarus): every input driven, rst_n low for two
// cycles, then released; counts the output bits that are x or z right after
// reset and after each of the next 8 clock edges. Prints `unknowns = N`
// (12 outputs x 10 looks); exits non-zero ($fatal) if any bit was unknown.
// Run: make rtl-test (or gls-test, which loads the kit-cell netlist).
`timescale 1ns / 1ps
`default_nettype none

module lc_seq_reset_tb;

  logic clk = 1'b0, rst_n = 1'b0, rd = 1'b0, cout = 1'b0;
  logic [1:0] mode = 2'b00;
  logic [13:0] win = 14'd64;
  wire [11:0] o;
  int unknowns = 0, looks = 0;

  lc_seq dut (
      .clk  (clk),
      .rst_n(rst_n),
      .mode (mode),
      .win  (win),
      .rd   (rd),
      .cout (cout),
      .rst  (o[0]),
      .gsw  (o[1]),
      .srl  (o[2]),
      .srh  (o[3]),
      .ss   (o[4]),
      .az   (o[5]),
      .thr  (o[6]),
      .thl  (o[7]),
      .thh  (o[8]),
      .flag (o[9]),
      .gain (o[10]),
      .valid(o[11])
  );

  always #50 clk = ~clk;

  task automatic look;
    looks++;
    for (int b = 0; b < 12; b++) unknowns += (o[b] === 1'bx || o[b] === 1'bz);
  endtask

  initial begin
    #120 look;  // during reset
    @(negedge clk) rst_n = 1'b1;
    #1 look;
    repeat (8) begin
      @(negedge clk);
      look;
    end
    $display("looks = %0d", looks);
    $display("unknowns = %0d", unknowns);
    if (unknowns != 0 || looks != 10) $fatal(1);
    $finish(0);
  end

endmodule

`default_nettype wire
