// cmp_timing_tb: lc_channel driven by hand (no sequencer), for tests/test_model.py.
// Controls as the sequencer's order: reset opens at 1 us (low gain), GSW opens at 2 us, AZ
// closes 3..4 us, THR opens 4.1 us, THL closes 4.2 us; a charge of +q=N electrons arrives at
// 5 us (5 ns pulse). Prints "t_cout_ns <time>" when COUT rises after arming, "out_v", "sfo_v" at 7 us and
// the truth lines. Thresholds VDDA - 0.3 / 0.542 / 2.503 V.
`timescale 1ns / 1ps
`default_nettype none
module cmp_timing_tb;
  real vdda = 3.3, vddl = 1.2, vss = 0, det = 0, iref = 1e-6;
  real vthr, vthl, vthh, hrl, hrh, hs, q;
  logic rst = 1, gsw = 1, srl = 0, srh = 0, ss = 0, az = 0, thr = 1, thl = 0, thh = 0, cout;
  lc_channel ch (.*);
  initial begin
    vthr = vdda - 0.3; vthl = vdda - 0.542; vthh = vdda - 2.503;
    if (!$value$plusargs("q=%g", q)) $fatal(1, "no +q=");
    #1000 rst = 0;
    #1000 gsw = 0;
    #1000 az = 1;
    #1000 az = 0;
    #100 thr = 0;
    #100 thl = 1;
    #800 det = q * 1.602176634e-19 / 5e-9;
    #5 det = 0;
    #1995;
    $display("out_v %.9g", ch.out_v);
    $display("sfo_v %.9g", ch.sfo_v);
    $display("thl_e %.9g", ch.thl_e);
    $display("g_hg_v_e %.9g", ch.g_hg_v_e);
    $finish;
  end
  // COUT after arming only: before the first auto-zero the comparator has no reference
  always @(posedge cout) if ($realtime > 4200) $display("t_cout_ns %.4f", $realtime);
endmodule
`default_nettype wire
