// Self-checking Icarus bench of lc_seq: every output, every cycle, in every mode,
// against a reference written from the cycle table in the header of rtl/lc_seq.sv
// (not from the RTL's states), plus rules that hold whatever the table says:
// one plate at a time with an idle edge between plates (break-before-make), one
// control per edge except the entry to RESET, an idle edge after srl, srh and az
// fall, no switch moving while valid is high, fixed modes deaf to cout, hold
// until rd. Prints `checks = N` and `failures = N` last; exits non-zero
// ($fatal) on any failure.
// Run: make rtl-test   (iverilog -g2012; the same bench runs on the kit-cell
// netlist with +define+GATES, see the Makefile target gls-test).
`timescale 1ns / 1ps
`default_nettype none

module lc_seq_tb;

  localparam int MAXC = 40000;  // cycles of one scenario at most
  localparam int NSIG = 12;
  // Signal index, also the order of the output vector `o`.
  localparam int RST = 0, GSW = 1, SRL = 2, SRH = 3, SS = 4, AZ = 5, THR = 6, THL = 7, THH = 8;
  localparam int FLAG = 9, GAIN = 10, VALID = 11;
  localparam int NCTRL = 9;  // RST..THH are the analog controls

  logic clk = 1'b0, rst_n = 1'b0, rd = 1'b0, cout = 1'b0;
  logic [1:0] mode = 2'b00;
  logic [13:0] win = 14'd64;
  logic rst, gsw, srl, srh, ss, az, thr, thl, thh, flag, gain, valid;
  wire [NSIG-1:0] o = {valid, gain, flag, thh, thl, thr, az, ss, srh, srl, gsw, rst};

`ifdef GATES
  lc_seq dut (  // the kit-cell netlist, by name
`else
  lc_seq dut (
`endif
      .clk  (clk),
      .rst_n(rst_n),
      .mode (mode),
      .win  (win),
      .rd   (rd),
      .cout (cout),
      .rst  (rst),
      .gsw  (gsw),
      .srl  (srl),
      .srh  (srh),
      .ss   (ss),
      .az   (az),
      .thr  (thr),
      .thl  (thl),
      .thh  (thh),
      .flag (flag),
      .gain (gain),
      .valid(valid)
  );

  always #50 clk = ~clk;  // 10 MHz: rising edges at 50, 150, ... ns

  int checks = 0, failures = 0, shown = 0;
  bit cout_at[0:MAXC+20];  // cout as present at edge n
  bit rd_at[0:MAXC+20];  // rd as present at edge n
  bit expct[NSIG][0:MAXC+20];  // expected output after edge n (n = 0: after release)
  logic [NSIG-1:0] seen[0:MAXC+20];
  string name[NSIG] = '{"rst", "gsw", "srl", "srh", "ss", "az", "thr", "thl", "thh", "flag", "gain", "valid"};

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (shown < 30) begin
        shown++;
        $display("FAIL: %s", what);
      end
    end
  endtask

  // The value from edge n on.
  int lim = MAXC + 20;  // last edge that the running scenario looks at
  task automatic set_from(input int sig, input int n, input bit v);
    for (int k = n; k <= lim; k++) expct[sig][k] = v;
  endtask

  // Reference: the cycle table of the header, pass after pass.
  task automatic build_ref(input logic [1:0] m, input int w, input int ncyc);
    int R, W, e, r, nextr;
    for (int s = 0; s < NSIG; s++) set_from(s, 0, (s == RST || s == GSW || s == THR));
    W = (w == 0) ? 16384 : w;
    R = 0;
    while (R < ncyc) begin
      set_from(RST, R + 5, 0);
      set_from(SRL, R + 10, 1);
      set_from(SRL, R + 15, 0);
      if (m != 2'b10) set_from(GSW, R + 16, 0);
      set_from(AZ, R + 21, 1);
      set_from(SRH, R + 31, 1);
      set_from(SRH, R + 36, 0);
      set_from(AZ, R + 37, 0);
      set_from(THR, R + 38, 0);
      set_from(THL, R + 39, 1);
      e = -1;
      for (int k = R + 40; k <= R + 39 + W && k <= MAXC; k++)
      if (cout_at[k]) begin
        e = k;
        break;
      end
      if (m == 2'b00) begin
        if (e < 0) begin
          set_from(THL, R + 41 + W, 0);
          nextr = R + 42 + W;
        end else begin
          set_from(FLAG, e + 2, 1);
          set_from(THL, e + 7, 0);
          set_from(THH, e + 8, 1);
          if (cout_at[e+9]) set_from(GSW, e + 11, 1);
          set_from(SS, e + 21, 1);
          set_from(SS, e + 26, 0);
          set_from(VALID, e + 27, 1);
          set_from(GAIN, e + 27, expct[GSW][e+27]);
          r = e + 26;
          while (r <= MAXC && !rd_at[r]) r++;
          set_from(VALID, r + 2, 0);
          set_from(FLAG, r + 2, 0);
          set_from(THH, r + 2, 0);
          nextr = r + 3;
        end
      end else begin
        if (e >= 0) set_from(FLAG, e + 2, 1);
        set_from(SS, R + 51 + W, 1);
        set_from(SS, R + 56 + W, 0);
        set_from(VALID, R + 57 + W, 1);
        set_from(GAIN, R + 57 + W, expct[GSW][R+57+W]);
        r = R + 56 + W;
        while (r <= MAXC && !rd_at[r]) r++;
        set_from(VALID, r + 2, 0);
        set_from(FLAG, r + 2, 0);
        set_from(THL, r + 2, 0);
        nextr = r + 3;
      end
      if (nextr > MAXC) break;
      set_from(RST, nextr, 1);
      set_from(GSW, nextr, 1);
      set_from(THR, nextr, 1);
      R = nextr;
    end
  endtask

  // Drive one scenario from reset for ncyc edges, record the outputs after each edge.
  task automatic run(input logic [1:0] m, input int w, input int ncyc);
    @(negedge clk);
    rst_n = 1'b0;
    mode  = m;
    win   = w[13:0];
    #10;
    cout = cout_at[1];
    rd   = rd_at[1];
    @(negedge clk);
    rst_n = 1'b1;  // release mid-cycle: edge 1 is the next rising edge
    #1 seen[0] = o;
    for (int n = 1; n <= ncyc; n++) begin
      @(negedge clk);
      seen[n] = o;
      cout = cout_at[n+1];
      rd   = rd_at[n+1];
    end
  endtask

  // Compare against the reference and apply the rules.
  task automatic judge(input string tag, input logic [1:0] m, input int ncyc);
    int changed;
    bit thr_seen_rise;
    for (int n = 0; n <= ncyc; n++)
    for (int s = 0; s < NSIG; s++)
    check(seen[n][s] === expct[s][n], $sformatf(
          "%s: %s = %b after edge %0d, table says %b", tag, name[s], seen[n][s], n, expct[s][n]));
    for (int n = 0; n <= ncyc; n++) begin
      check(seen[n][THR] + seen[n][THL] + seen[n][THH] <= 1, $sformatf(
            "%s: two plates closed after edge %0d", tag, n));
      if (n == 0) continue;
      changed = 0;
      for (int s = 0; s < NCTRL; s++) changed += (seen[n][s] !== seen[n-1][s]);
      // Several controls move together only on the entry to RESET (rst, thr rise; gsw may).
      if (changed > 1)
        check(seen[n][RST] && !seen[n-1][RST] && seen[n][THR] && !seen[n-1][THR] && seen[n][GSW] &&
              changed == 2 + !seen[n-1][GSW], $sformatf(
              "%s: %0d controls moved at edge %0d", tag, changed, n));
      else check(1'b1, "");
      for (int s = THR; s <= THH; s++)
      if (seen[n][s] && !seen[n-1][s])
        check(!seen[n-1][THR] && !seen[n-1][THL] && !seen[n-1][THH], $sformatf(
              "%s: %s closed at edge %0d with a plate still closed before", tag, name[s], n));
      // srl, srh and az fall alone; the next control moves one idle clock later at the earliest.
      for (int s = SRL; s <= AZ; s++)
      if ((s == SRL || s == SRH || s == AZ) && seen[n-1][s] && !seen[n][s]) begin
        changed = 0;
        for (int c = 0; c < NCTRL; c++) changed += (seen[n][c] !== seen[n-1][c]);
        check(changed == 1, $sformatf("%s: %s fell at edge %0d together with another control", tag, name[s], n));
      end
      if (seen[n-1][VALID] && seen[n][VALID]) begin
        changed = 0;
        for (int c = 0; c < NCTRL; c++) changed += (seen[n][c] !== seen[n-1][c]);
        check(changed == 0, $sformatf("%s: a control moved during hold at edge %0d", tag, n));
      end
      if (seen[n][VALID]) check(!seen[n][SRL] && !seen[n][SRH] && !seen[n][SS], $sformatf(
            "%s: a sampling switch closed during hold at edge %0d", tag, n));
    end
  endtask

  task automatic clear_stim;
    for (int k = 0; k <= MAXC + 20; k++) begin
      cout_at[k] = 1'b0;
      rd_at[k]   = 1'b0;
    end
  endtask

  task automatic scenario(input string tag, input logic [1:0] m, input int w, input int ncyc);
    lim = ncyc + 20;
    build_ref(m, w, ncyc);
    run(m, w, ncyc);
    judge(tag, m, ncyc);
  endtask

  logic [NSIG-1:0] fixed_trace[0:400];

  initial begin
    // 1. Event mode, win 64. Pass 1 (R = 0): cout from edge 50 to 62, still high
    //    at the high-threshold check (e+9 = 59): low gain; rd one cycle at 90, so
    //    the next pass starts at R = 93. Pass 2 (R = 93): cout only before arming
    //    (edges R+30..R+39, blanked) and one cycle after the window (R+104):
    //    time-out, next pass at R = 93+106 = 199. Pass 3 (R = 199): cout at the first
    //    window sample only (R+40): stays in high gain; rd stuck high from 250 on,
    //    which ends the hold at once (next pass at 268, which times out).
    clear_stim();
    for (int k = 50; k <= 62; k++) cout_at[k] = 1'b1;
    rd_at[90] = 1'b1;
    for (int k = 93 + 30; k <= 93 + 39; k++) cout_at[k] = 1'b1;
    cout_at[93+104] = 1'b1;
    cout_at[199+40] = 1'b1;
    for (int k = 250; k <= 400; k++) rd_at[k] = 1'b1;
    scenario("event", 2'b00, 64, 330);

    // 2. Event mode, cout on the last window sample (edge 39 + win) only.
    clear_stim();
    cout_at[39+16] = 1'b1;
    rd_at[39+16+30] = 1'b1;
    scenario("event-last", 2'b00, 16, 120);

    // 3. Event mode, win 1: time-out after one sample, several passes.
    clear_stim();
    scenario("event-win1", 2'b00, 1, 200);

    // 4. Fixed high gain (01), win 20: cout toggling everywhere; then the same
    //    with cout never high: the controls must be the same.
    clear_stim();
    for (int k = 0; k <= MAXC; k++) cout_at[k] = k[1];
    rd_at[100] = 1'b1;
    scenario("fixed-hg", 2'b01, 20, 300);
    for (int n = 0; n <= 300; n++) fixed_trace[n] = seen[n];
    clear_stim();
    rd_at[100] = 1'b1;
    scenario("fixed-hg-quiet", 2'b01, 20, 300);
    for (int n = 0; n <= 300; n++)
    check(fixed_trace[n][NCTRL-1:0] === seen[n][NCTRL-1:0], $sformatf(
          "fixed-hg: controls after edge %0d depend on cout", n));

    // 5. Fixed low gain (10), win 5: gsw never opens; cout in the window sets flag.
    clear_stim();
    cout_at[42] = 1'b1;
    rd_at[70] = 1'b1;
    scenario("fixed-lg", 2'b10, 5, 200);
    for (int n = 0; n <= 200; n++) check(seen[n][GSW] === 1'b1, $sformatf("fixed-lg: gsw low after edge %0d", n));

    // 6. Mode 11 behaves as 01 (fixed high gain).
    clear_stim();
    rd_at[80] = 1'b1;
    cout_at[44] = 1'b1;
    scenario("mode11", 2'b11, 7, 200);

    // 7. Hold until rd: nothing for 3000 cycles, then rd.
    clear_stim();
    rd_at[3100] = 1'b1;
    scenario("hold", 2'b01, 3, 3120);

    // 8. win = 0 wraps round to 16384 cycles (fixed high gain).
    clear_stim();
    rd_at[16500] = 1'b1;
    scenario("win0", 2'b01, 0, 16520);

    // 9. rst_n pulled low mid-sequence (between edges): reset values at once.
    clear_stim();
    lim = 50;
    build_ref(2'b00, 8, 30);
    run(2'b00, 8, 30);
    #7 rst_n = 1'b0;
    #1 check(o === 12'b0000_0100_0011, $sformatf("async reset: outputs %b", o));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1);
    $finish(0);
  end

endmodule

`default_nettype wire
