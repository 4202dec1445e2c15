// model_tb: the sequencer rtl/lc_seq.sv driving the channel model model/lc_channel.sv.
//
// One frame a line of the stimulus file (+stim=FILE): "q_e delay_ns", the photon's charge in
// electrons and its arrival after the channel is armed (THL closes), as a 5 ns current pulse
// out of DET; q_e = 0 is an empty frame (no pulse). '#' lines are comments.
// The bench runs the sequencer in +mode=N (0 event, 1 fixed high gain, 2 fixed low gain) with
// a window of +win=N cycles, from a 10 MHz clock, and raises rd for two cycles after each
// valid. It writes one line a frame to +out=FILE:
//   frame q_in_e q_model_e flag valid gain cds_v hs_v hrh_v hrl_v
// (cds_v = HS - HRH in high gain, HS - HRL in low gain; valid 0: the frame ended without a
// sample, as an event-mode frame with no crossing does) and, at the end, the model's truth
// (g_hg_v_e, g_lg_v_e, thl_e, thh_e, t_cmp_ns) as "# truth name value" lines.
// A frame that does not end within its window plus 100 cycles stops the run ($fatal).
// Analog inputs: VDDA +vdda=V (the corner's), VDDL +vddl=V, IREF 1 uA, thresholds
// VDDA - d with d_r d_l d_h from +d_r= +d_l= +d_h= (benches/thresholds.inc's values).
`timescale 1ns / 1ps
`default_nettype none

module model_tb;
  localparam real QE = 1.602176634e-19;
  localparam real T_PULSE = 5e-9;  // s: the photon's current pulse, as in the transistor decks

  logic clk = 0, rst_n = 0, rd = 0;
  logic [1:0] mode;
  logic [13:0] win;
  logic cout, rst, gsw, srl, srh, ss, az, thr, thl, thh, flag, gain, valid;
  real vdda, vddl, vss, det, iref, vthr, vthl, vthh, hrl, hrh, hs;
  real d_r, d_l, d_h;

  lc_seq seq (.clk, .rst_n, .mode, .win, .rd, .cout, .rst, .gsw, .srl, .srh, .ss, .az, .thr,
              .thl, .thh, .flag, .gain, .valid);
  lc_channel ch (.vdda, .vddl, .vss, .det, .iref, .vthr, .vthl, .vthh, .rst, .gsw, .srl, .srh,
                 .ss, .az, .thr, .thl, .thh, .cout, .hrl, .hrh, .hs);

  always #50 clk = ~clk;

  string stim, outf, line;
  integer fd_in, fd_out, r, n, frame, m, w;
  real q, delay, cds;
  bit got_valid;

  initial begin
    if (!$value$plusargs("stim=%s", stim)) $fatal(1, "model_tb: no +stim=FILE");
    if (!$value$plusargs("out=%s", outf)) $fatal(1, "model_tb: no +out=FILE");
    if (!$value$plusargs("mode=%d", m)) $fatal(1, "model_tb: no +mode=N");
    if (!$value$plusargs("win=%d", w)) $fatal(1, "model_tb: no +win=N");
    if (!$value$plusargs("vdda=%g", vdda)) $fatal(1, "model_tb: no +vdda=V");
    if (!$value$plusargs("vddl=%g", vddl)) $fatal(1, "model_tb: no +vddl=V");
    if (!$value$plusargs("d_r=%g", d_r) || !$value$plusargs("d_l=%g", d_l)
        || !$value$plusargs("d_h=%g", d_h)) $fatal(1, "model_tb: no +d_r= +d_l= +d_h=");
    mode = m[1:0];
    win = w[13:0];
    vss = 0; det = 0; iref = 1e-6;
    vthr = vdda - d_r; vthl = vdda - d_l; vthh = vdda - d_h;
    fd_in = $fopen(stim, "r");
    if (fd_in == 0) $fatal(1, "model_tb: cannot open %s", stim);
    fd_out = $fopen(outf, "w");
    if (fd_out == 0) $fatal(1, "model_tb: cannot write %s", outf);
    $fdisplay(fd_out, "# model_tb: frame q_in_e q_model_e flag valid gain cds_v hs_v hrh_v hrl_v");
    #200 rst_n = 1;
    frame = 0;
    while (!$feof(fd_in)) begin
      line = "";
      r = $fgets(line, fd_in);
      if (r == 0) break;
      n = $sscanf(line, "%g %g", q, delay);
      if (n <= 0 || line[0] == "#") continue;
      if (n != 2) $fatal(1, "model_tb: %s: not 'q_e delay_ns': '%s'", stim, line);
      // armed: THL closes (the sequencer's edge 39 after RESET)
      @(posedge thl);
      got_valid = 0;
      fork
        begin
          #(delay);
          if (q > 0) begin
            det = q * QE / T_PULSE;
            #(T_PULSE * 1e9) det = 0;
          end
        end
        begin : wait_valid
          fork
            begin @(posedge valid); got_valid = 1; end
            begin @(posedge rst); end  // event mode with no crossing: RESET again, no valid
            begin #((w + 100) * 100.0); $fatal(1, "model_tb: frame %0d did not end", frame); end
          join_any
          disable fork;
        end
      join
      #1;
      if (got_valid) begin
        cds = gain ? (hs - hrl) : (hs - hrh);
        $fdisplay(fd_out, "%0d %.6g %.6g %0d %0d %0d %.9g %.9g %.9g %.9g", frame, q, ch.q_e, flag,
                  1, gain, cds, hs, hrh, hrl);
        #150 rd = 1;
        #200 rd = 0;
      end else begin
        $fdisplay(fd_out, "%0d %.6g %.6g %0d %0d %0d nan nan nan nan", frame, q, ch.q_e, flag, 0,
                  gain);
      end
      frame++;
    end
    $fdisplay(fd_out, "# truth g_hg_v_e %.9g", ch.g_hg_v_e);
    $fdisplay(fd_out, "# truth g_lg_v_e %.9g", ch.g_lg_v_e);
    $fdisplay(fd_out, "# truth thl_e %.6g", ch.thl_e);
    $fdisplay(fd_out, "# truth thh_e %.6g", ch.thh_e);
    $fdisplay(fd_out, "# truth t_cmp_ns %.6g", ch.t_cmp_ns);
    $fdisplay(fd_out, "# frames %0d", frame);
    $fclose(fd_out);
    $finish;
  end
endmodule

`default_nettype wire
