// Self-checking Icarus bench of the sequencer lc_seq driving the channel's real-number model
// lc_channel, as it drives the transistor channel: its nine controls into the model's, the
// model's COUT into its cout. The 10 MHz clock is a plain toggle; rd, rst_n and the detector
// are driven at random times off the clock edges.
//
// Stimulus (seeded by +seed=N): passes in every mode (00 event, 01 fixed high, 10 fixed low,
// 11 as 01) with short windows, each pass one case: a photon (rectangular 5 ns current pulse
// out of DET) of a random charge, log-uniform from 100 e- to 10,000 e- and kept at least 10 %
// away from the model's event and high thresholds, or the Mn K-alpha 5.9 keV (1616 e-) and
// 22.2 keV (6082 e-) lines; photons in the window, between the auto-zero's end and arming,
// between SRH opening and AZ opening, during AZ before SRH closes, after RST opens and before
// SRL, during reset, after the window, during the hold, two in one window (before and after
// the high-threshold check, and two below the event threshold whose sum is above it), and
// none; rd early (held from before valid, or a short pulse long before valid) or late.
//
// Checks, each counted:
//   order rules at every edge: one control moves at an edge but on the entry to RESET (rst,
//   thr, gsw); srl, srh and az fall alone (the next control one clock later at
//   the earliest); a plate closes only with every plate open at the edge before (thr opens
//   before thl closes) and thr closes exactly one edge after thl or thh opens; srh closes
//   only inside az and falls exactly one edge before az falls; no control moves and no
//   sampling switch closes from valid rising until the edge at which valid falls, and valid
//   falls two edges after the first rd sampled high from the edge before valid rose (the two
//   synchroniser flops); in the fixed modes thh never closes and gsw moves only at edge 16
//   and on the entry to RESET; ss closes 19 edges after flag rises (event mode) or at edge
//   51 + win whatever cout does (fixed modes, R4); no x or z on any output after release;
//   each pass's arming edges (rst 5, srl 10..15, az 21..37, srh 31..36, thr 38, thl 39);
//   physics against the model's truth (u_ch.g_hg_v_e, g_lg_v_e, thl_e, thh_e, q_e):
//   flag and valid in event mode iff the charge seen since AZ opened crossed thl_e within the
//   window; the gain bit low iff the charge seen by the high-threshold check (edge e + 9) is
//   above thh_e; fixed modes: gain bit as the mode says, flag iff COUT was high at an edge of
//   the window, and, from the charge, iff above the event threshold in that gain; the CDS
//   (hs - hrh in high gain, hs - hrl in low) against the charge integrated between the
//   reset level's sample (SRH opening, edge 36; SRL opening, edge 15, in low gain) and the
//   signal's (SS opening) times the model's gain, within TOL_SIGMA times the CDS noise that
//   the model states (below); held levels unmoved by a photon during the hold; the model's
//   q_e against the bench's own sum of the charge since RST opened; over the whole run, the
//   rms of the CDS errors in noise units near 1 in each gain (the tolerance means what it
//   says).
// Noise: the tolerance is TOL_SIGMA = 5 standard deviations of the CDS noise that the model
//   draws: its amplifier's CDS noise for the pass's CDS interval (u_ch.csa_noise_e, in the
//   gain's electrons, times the gain) and the kT/C of both hold capacitors.
//   Charges at least 10 % from a threshold keep the noise (8.8 e- rms at tt, 3 % of the event
//   threshold) from deciding a flag or a gain.
// P2, as the checks read it: a photon after SRH opens and before AZ opens is in the CDS and is
//   not in the trigger (no flag by itself: its charge is kept below the level at which the part
//   that SFO has not settled when AZ opens, with the model's settling time constant tau_hg plus TAU_MARGIN,
//   could flag; with a later photon in the window, the CDS holds both and the gain decision
//   sees the later one plus at most that part); a photon before SRH closes is removed by the
//   high gain's reset level, and one before SRL opens (during reset, or after RST opens) by
//   both; a photon between SRL opening and SRH closing stays in the low-gain CDS, as the
//   charge there is (hrl was sampled before it).
// Two photons: the gain decision sees the charge integrated up to the check at edge e + 9
//   (e the first window edge with COUT high): a second photon 0.2 to 2 cycles after flag
//   rises (e + 2) is in it, one 8 to 13 cycles after flag rises is not; the CDS holds both.
//
// Prints the truth it read, one line per failure (`FAIL case=... pass=... seed=... t=... ns:
// what`), a summary, and last `checks = N` and `failures = N`. Ends with $finish even with
// failures; $fatal only when it cannot run (no +seed, no +lc_params through the model).
// Run: make -s logic-tb  (iverilog -g2012 -Wall; vvp -n ... +lc_params=model/params_tt.txt
// +lc_seed=N +seed=N).
`timescale 1ns / 1ps
`default_nettype none

module lc_seq_model_tb;

  localparam real QE = 1.602176634e-19;  // C
  localparam real KB = 1.380649e-23;  // J/K
  localparam real TCLK = 100.0;  // ns, 10 MHz
  localparam real PW = 5.0;  // ns, a photon's current pulse (the transistor benches' 5 ns)
  localparam real TOL_SIGMA = 5.0;  // CDS tolerance in standard deviations of the model's noise
  localparam real TAU_MARGIN = 1.2;  // the model's high-gain settling time constant, with 20 % more
  localparam real Q_LO = 100.0, Q_HI = 10000.0;  // electrons: the charges drawn
  localparam real Q_MN = 1616.0, Q_222 = 6082.0;  // 5.9 keV and 22.2 keV at 3.65 eV/e-
  localparam int MAXE = 400000;  // edges recorded at most
  localparam int HOLD_MAX = 400;  // edges a pass may wait for its next RESET after rd at most

  // Signal index, also the bit order of the output vector o.
  localparam int RST = 0, GSW = 1, SRL = 2, SRH = 3, SS = 4, AZ = 5, THR = 6, THL = 7, THH = 8;
  localparam int FLAG = 9, GAIN = 10, VALID = 11, NSIG = 12, NCTRL = 9;

  // ---- the channel: supplies, thresholds as the column sets them (benches/thresholds.inc) ----
  real vdda = 3.3, vddl = 1.2, vss = 0.0, iref = 1.0e-6;
  real vthr = 3.3 - 0.1, vthl = 3.3 - 0.310, vthh = 3.3 - 2.697;
  real det = 0.0;  // A, current drawn out of DET
  logic clk = 1'b0, rst_n = 1'b0, rd = 1'b0;
  logic [1:0] mode = 2'b00;
  logic [13:0] win = 14'd20;
  logic rst, gsw, srl, srh, ss, az, thr, thl, thh, flag, gain, valid, cout;
  real hrl, hrh, hs;
  wire [NSIG-1:0] o = {valid, gain, flag, thh, thl, thr, az, ss, srh, srl, gsw, rst};

  lc_seq u_seq (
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

  lc_channel u_ch (
      .vdda(vdda),
      .vddl(vddl),
      .vss (vss),
      .det (det),
      .iref(iref),
      .vthr(vthr),
      .vthl(vthl),
      .vthh(vthh),
      .rst (rst),
      .gsw (gsw),
      .srl (srl),
      .srh (srh),
      .ss  (ss),
      .az  (az),
      .thr (thr),
      .thl (thl),
      .thh (thh),
      .cout(cout),
      .hrl (hrl),
      .hrh (hrh),
      .hs  (hs)
  );

  always #(TCLK / 2) clk = ~clk;  // rising edge k (k = 1, 2, ...) at k x 100 - 50 ns

  // ---- counting ----------------------------------------------------------------------------
  int checks = 0, failures = 0;
  integer seed0, bseed;
  string case_name = "start";
  int pass_no = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL case=%s pass=%0d seed=%0d t=%0.1f ns: %s", case_name, pass_no, seed0,
               $realtime, what);
    end
  endtask

  function automatic string pick(input bit c, input string a, input string b);
    string r;
    if (c) r = a;
    else r = b;
    return r;
  endfunction

  // ---- seeded draws --------------------------------------------------------------------------
  function automatic real urand(input real lo, input real hi);
    return lo + (hi - lo) * ($dist_uniform(bseed, 0, 1000000) / 1.0e6);
  endfunction
  function automatic int irand(input int lo, input int hi);
    return $dist_uniform(bseed, lo, hi);
  endfunction
  function automatic bit near(input real q, input real th);  // within 10 % of a threshold
    return q > 0.9 * th && q < 1.1 * th;
  endfunction
  // log-uniform charge in [lo, hi], at least 10 % away from both thresholds (and from the
  // threshold tl2, the event threshold in low-gain electrons, when it is not 0)
  function automatic real qdraw(input real lo, input real hi, input real tl2);
    real q;
    for (int i = 0; i < 1000; i++) begin
      q = lo * $pow(hi / lo, urand(0.0, 1.0));
      if (!near(q, u_ch.thl_e) && !near(q, u_ch.thh_e) && !(tl2 > 0 && near(q, tl2))) return q;
    end
    $fatal(1, "lc_seq_model_tb: no charge in %g..%g clear of the thresholds", lo, hi);
  endfunction

  // ---- photons: rectangular pulses out of DET, recorded for the bench's own charge sums ------
  real ph_t[$], ph_q[$];
  int n_active = 0;
  task automatic inject(input real q);  // q electrons from now, over PW
    real i;
    i = q * QE / (PW * 1.0e-9);
    ph_t.push_back($realtime);
    ph_q.push_back(q);
    n_active++;
    det = det + i;
    #(PW);
    n_active--;
    det = (n_active == 0) ? 0.0 : det - i;
  endtask
  // charge (electrons) of the recorded photons that arrived between ta and tb (ns)
  function automatic real qin(input real ta, input real tb);
    real s, a, b;
    s = 0.0;
    for (int i = 0; i < ph_t.size(); i++) begin
      a = (ph_t[i] > ta) ? ph_t[i] : ta;
      b = (ph_t[i] + PW < tb) ? ph_t[i] + PW : tb;
      if (b > a) s = s + ph_q[i] * (b - a) / PW;
    end
    return s;
  endfunction

  // ---- the edge monitor: order rules at every edge, and each pass's record -------------------
  int k_abs = 0;  // rising edges since time 0
  bit rd_at[0:MAXE], cout_at[0:MAXE];  // rd and COUT as present at edge k
  logic [NSIG-1:0] o_prev, o_pprev;
  bit mon_on = 0;  // rst_n high and the pass's R known
  int R = 0;  // absolute edge of this pass's entry into RESET (or the release of rst_n)
  int rise_e[NSIG], fall_e[NSIG];  // this pass: first rise and fall (edges after R)
  int v_abs;  // absolute edge at which valid rose, -1 none
  int x_edge;  // first edge after R with an unknown output, -1 none
  real t_ss_fall, t_rst_fall;  // ns
  bit cout_win;  // COUT high at an edge of the window (R+40 .. R+39+win)
  int newR_count = 0;  // RESET entries seen
  // the last finished pass's record, copied when RESET is entered again
  int d_rise[NSIG], d_fall[NSIG], d_x_edge, d_R;
  bit d_cout_win;
  real d_t_ss, d_t_rst;

  function automatic real t_edge(input int kabs);  // ns, time of absolute edge kabs
    return kabs * TCLK - TCLK / 2;
  endfunction
  function automatic int nchanged(input logic [NSIG-1:0] a, input logic [NSIG-1:0] b);
    int n;
    n = 0;
    for (int s = 0; s < NCTRL; s++) n += (a[s] !== b[s]);
    return n;
  endfunction
  function automatic int first_rd_from(input int k0, input int k1);  // first k in k0..k1, rd high
    for (int k = k0; k <= k1; k++) if (rd_at[k]) return k;
    return -1;
  endfunction

  task automatic clear_record();
    for (int s = 0; s < NSIG; s++) begin
      rise_e[s] = -1;
      fall_e[s] = -1;
    end
    v_abs = -1;
    x_edge = -1;
    cout_win = 0;
    t_ss_fall = -1.0;
    t_rst_fall = -1.0;
  endtask

  // Order rules at absolute edge k: p = outputs after edge k-1, pp after k-2, c after k.
  task automatic rules(input int k, input logic [NSIG-1:0] pp, input logic [NSIG-1:0] p,
                       input logic [NSIG-1:0] c);
    int n, rd_k;
    n = nchanged(p, c);
    // one control moves at an edge, but on the entry to RESET (rst and thr close, gsw closes
    // unless it is closed)
    if (n > 0)
      check(n == 1 || (p[RST] === 1'b0 && c[RST] === 1'b1 && p[THR] === 1'b0 &&
                       c[THR] === 1'b1 && c[GSW] === 1'b1 && n == 2 + (p[GSW] === 1'b0)),
            $sformatf("order: %0d controls moved at edge R+%0d (%b to %b)", n, k - R,
                      p[NCTRL-1:0], c[NCTRL-1:0]));
    // srl, srh and az fall alone
    for (int s = SRL; s <= AZ; s++)
    if ((s == SRL || s == SRH || s == AZ) && p[s] === 1'b1 && c[s] === 1'b0)
      check(n == 1, $sformatf("order: %0d controls moved at edge R+%0d with the fall of %s", n,
                              k - R, pick(s == SRL, "srl", pick(s == SRH, "srh", "az"))));
    // break-before-make: a plate closes only with every plate open at the edge before
    for (int s = THR; s <= THH; s++)
    if (p[s] === 1'b0 && c[s] === 1'b1)
      check(p[THR] === 1'b0 && p[THL] === 1'b0 && p[THH] === 1'b0, $sformatf(
            "order: plate %0d closed at edge R+%0d with a plate closed before (thr=%b thl=%b thh=%b)",
            s - THR, k - R, p[THR], p[THL], p[THH]));
    // thr closes exactly one edge after thl or thh opens
    if (p[THR] === 1'b0 && c[THR] === 1'b1)
      check((pp[THL] === 1'b1 || pp[THH] === 1'b1) && p[THL] === 1'b0 && p[THH] === 1'b0,
            $sformatf("order: thr closed at edge R+%0d, not one edge after a plate opened", k - R));
    // srh closes only inside az; srh falls exactly one edge before az falls
    if (p[SRH] === 1'b0 && c[SRH] === 1'b1)
      check(p[AZ] === 1'b1 && c[AZ] === 1'b1, $sformatf(
            "order: srh closed at edge R+%0d outside az", k - R));
    if (p[AZ] === 1'b1 && c[AZ] === 1'b0)
      check(pp[SRH] === 1'b1 && p[SRH] === 1'b0, $sformatf(
            "order: az fell at edge R+%0d, not one edge after srh fell", k - R));
    if (pp[SRH] === 1'b1 && p[SRH] === 1'b0)
      check(p[AZ] === 1'b1 && c[AZ] === 1'b0, $sformatf(
            "order: srh fell at edge R+%0d and az did not fall at the next edge", k - 1 - R));
    // the hold: from valid rising to the edge at which valid falls, no control moves and no
    // sampling switch closes; valid falls two edges after the first rd seen from the edge
    // before valid rose
    if (p[VALID] === 1'b1) begin
      if (c[VALID] === 1'b1)
        check(n == 0, $sformatf("hold: %0d controls moved at edge R+%0d while valid", n, k - R));
      else
        check(!(p[SRL] === 1'b0 && c[SRL] === 1'b1) && !(p[SRH] === 1'b0 && c[SRH] === 1'b1) &&
              !(p[SS] === 1'b0 && c[SS] === 1'b1), $sformatf(
              "hold: a sampling switch closed at edge R+%0d as valid fell", k - R));
      if (c[VALID] === 1'b0) begin
        rd_k = first_rd_from(v_abs - 1, k);
        check(rd_k >= 0 && rd_k == k - 2, $sformatf(
              "hold: valid fell at edge R+%0d; first rd seen from the edge before valid: R+%0d (R-1: none)",
              k - R, (rd_k < 0 ? R - 1 : rd_k) - R));
      end
    end
    // ss: 19 edges after flag rises (event), at R+51+win whatever cout does (fixed)
    if (p[SS] === 1'b0 && c[SS] === 1'b1) begin
      if (mode == 2'b00)
        check(rise_e[FLAG] >= 0 && k - R == rise_e[FLAG] + 19, $sformatf(
              "event: ss closed at edge R+%0d, flag rose at R+%0d (e+2; ss is due at e+21)",
              k - R, rise_e[FLAG]));
      else
        check(k - R == 51 + win, $sformatf(
              "fixed: ss closed at edge R+%0d, due at R+%0d (51 + win)", k - R, 51 + win));
    end
    // fixed modes: no high threshold, gsw only at edge 16 (opening, not in 10) and on RESET
    if (mode != 2'b00) begin
      if (p[THH] === 1'b0 && c[THH] === 1'b1)
        check(1'b0, $sformatf("fixed: thh closed at edge R+%0d", k - R));
      if (p[GSW] !== c[GSW])
        check((c[GSW] === 1'b0 && k - R == 16 && mode != 2'b10) ||
              (c[GSW] === 1'b1 && c[RST] === 1'b1 && p[RST] === 1'b0), $sformatf(
              "fixed: gsw moved to %b at edge R+%0d", c[GSW], k - R));
    end
  endtask

  always @(posedge clk) begin
    k_abs++;
    if (k_abs <= MAXE) begin
      rd_at[k_abs]   = rd;
      cout_at[k_abs] = cout;
    end
    #1;
    if (mon_on && rst_n === 1'b1) begin
      if ($isunknown(o) && x_edge < 0) x_edge = k_abs - R;
      if (k_abs - R >= 40 && k_abs - R <= 39 + win && cout_at[k_abs] === 1'b1) cout_win = 1;
      rules(k_abs, o_pprev, o_prev, o);
      if (o_prev[RST] === 1'b0 && o[RST] === 1'b1) begin  // RESET again: a new pass
        for (int s = 0; s < NSIG; s++) begin
          d_rise[s] = rise_e[s];
          d_fall[s] = fall_e[s];
        end
        d_x_edge = x_edge;
        d_R = R;
        d_cout_win = cout_win;
        d_t_ss = t_ss_fall;
        d_t_rst = t_rst_fall;
        R = k_abs;
        clear_record();
        newR_count++;
      end else begin
        for (int s = 0; s < NSIG; s++) begin
          if (o_prev[s] === 1'b0 && o[s] === 1'b1 && rise_e[s] < 0) rise_e[s] = k_abs - R;
          if (o_prev[s] === 1'b1 && o[s] === 1'b0 && fall_e[s] < 0) fall_e[s] = k_abs - R;
        end
        if (o_prev[VALID] === 1'b0 && o[VALID] === 1'b1) v_abs = k_abs;
        if (o_prev[SS] === 1'b1 && o[SS] === 1'b0) t_ss_fall = $realtime - 1.0;
        if (o_prev[RST] === 1'b1 && o[RST] === 1'b0) t_rst_fall = $realtime - 1.0;
      end
    end
    o_pprev = o_prev;
    o_prev  = o;
  end

  // ---- truth and noise ------------------------------------------------------------------------
  // Standard deviation (V) of the CDS noise that the model draws for a CDS interval t_ns in the
  // given gain: its amplifier's frame noise (electrons of that gain) times the gain, and kT/C
  // of the reset level's and the signal's hold capacitors.
  function automatic real cds_sigma_v(input bit low, input real t_ns);
    real e, g, ktc;
    e = low ? u_ch.csa_noise_e(t_ns * 1.0e-9, u_ch.c1 + u_ch.c2)
            : u_ch.csa_noise_e(t_ns * 1.0e-9, u_ch.c1);
    g = low ? u_ch.g_lg_v_e : u_ch.g_hg_v_e;
    ktc = KB * u_ch.temp_k / u_ch.c_hold;
    return $sqrt(e * e * g * g + 2.0 * ktc);
  endfunction

  // CDS errors in noise units, each gain: sum of squares and count
  real z2[2];
  int nz[2];
  string case_names[$];
  int case_count[$];

  // ---- one pass -----------------------------------------------------------------------------
  // Photons fixed before the pass (absolute times), photons relative to flag rising, rd plan.
  real up_t[$], up_q[$];  // absolute times (ns) and charges
  real rel_c[$], rel_q[$];  // cycles after flag rises, charges
  real hold_q;  // > 0: a photon during the hold, after the first read
  int rd_plan;  // 0 late, 1 held from before valid, 2 short pulse long before valid, then late
  real rd_late_cyc;  // cycles after valid rises (plans 0 and 2)
  // expectations (event mode): flag (and valid), gain (-1: any), trigger charges
  int x_flag, x_gain;
  bit pass_over;

  task automatic plan_at(input int n, input real frac, input real q);  // photon at edge R+n+frac
    up_t.push_back(t_edge(R + n) + frac * TCLK);
    up_q.push_back(q);
  endtask

  task automatic photons_up();
    for (int i = 0; i < up_t.size(); i++) begin
      if (up_t[i] > $realtime) #(up_t[i] - $realtime);
      inject(up_q[i]);
    end
  endtask

  task automatic photons_rel();
    real tf;
    if (rel_c.size() == 0) return;
    wait (flag === 1'b1 || pass_over);
    if (pass_over) return;
    tf = $realtime;
    for (int i = 0; i < rel_c.size(); i++) begin
      if (tf + rel_c[i] * TCLK > $realtime) #(tf + rel_c[i] * TCLK - $realtime);
      inject(rel_q[i]);
    end
  endtask

  // rd plan 1 and 2 before valid (plan 1 raises rd 10 to 22 cycles after flag: before valid)
  task automatic rd_early();
    real tf;
    if (rd_plan == 0) return;
    wait (flag === 1'b1 || valid === 1'b1 || pass_over);
    if (pass_over) return;
    tf = $realtime;
    if (rd_plan == 1) begin
      #(urand(10.0, 22.0) * TCLK + urand(10.0, 80.0));
      if (!pass_over && valid !== 1'b1) rd = 1'b1;
    end else begin
      #(urand(5.0, 9.0) * TCLK + urand(10.0, 80.0));
      if (!pass_over && valid !== 1'b1) begin
        rd = 1'b1;
        #(urand(1.2, 2.5) * TCLK);
        rd = 1'b0;
      end
    end
  endtask

  // The readout: wait for valid (or the next RESET), read, drive rd, wait for the next RESET.
  real r_hrl, r_hrh, r_hs, r_q_e, t_read, t_valid;
  bit got_valid, r_gain, r_flag, timed_out;
  int r_new;  // newR_count at the start

  task automatic readout();
    int k0;
    k0 = k_abs;
    got_valid = 0;
    timed_out = 0;
    while (newR_count == r_new) begin
      @(posedge clk);
      #3;
      if (valid === 1'b1 && !got_valid) begin
        got_valid = 1;
        t_valid = $realtime;
        #(urand(20.0, 40.0));  // read off the edge
        t_read = $realtime;
        r_hrl = hrl;
        r_hrh = hrh;
        r_hs = hs;
        r_gain = gain;
        r_flag = flag;
        r_q_e = u_ch.q_e;
        if (hold_q > 0 && valid === 1'b1) begin
          #(urand(20.0, 40.0));
          inject(hold_q);
          #(urand(200.0, 450.0));
          check(valid === 1'b1 && hrl == r_hrl && hrh == r_hrh && hs == r_hs, $sformatf(
                "hold: held levels moved by a %0.0f e- photon during the hold (dhs %g V)", hold_q,
                hs - r_hs));
        end
        if (rd_plan != 1 || rd !== 1'b1) begin  // late (also plan 1 when valid came first)
          if (valid === 1'b1) #(rd_late_cyc * TCLK);
          rd = 1'b1;
          #(urand(1.2, 3.0) * TCLK);
          rd = 1'b0;
        end else begin
          wait (valid === 1'b0 || newR_count != r_new);
          #(urand(10.0, 60.0));
          rd = 1'b0;
        end
      end
      if (k_abs - k0 > 120 + win + HOLD_MAX + (got_valid ? 0 : 200)) begin
        check(1'b0, $sformatf("pass: no RESET again within %0d edges (valid %b)", k_abs - k0,
                              got_valid));
        timed_out = 1;
        return;
      end
    end
  endtask

  // Judge the finished pass (its record is in d_*).
  task automatic judge();
    real tsrl, tsrh, q_hg, q_lg, q_x, cds, want, sig, tol, z;
    bit low;
    check(d_x_edge < 0, $sformatf("x/z on an output of lc_seq at edge R+%0d", d_x_edge));
    check(d_fall[RST] == 5 && d_rise[SRL] == 10 && d_fall[SRL] == 15 && d_rise[AZ] == 21 &&
          d_rise[SRH] == 31 && d_fall[SRH] == 36 && d_fall[AZ] == 37 && d_fall[THR] == 38 &&
          d_rise[THL] == 39, $sformatf(
          "arming: rst fell %0d, srl %0d..%0d, az %0d..%0d, srh %0d..%0d, thr fell %0d, thl rose %0d (edges after R)",
          d_fall[RST], d_rise[SRL], d_fall[SRL], d_rise[AZ], d_fall[AZ], d_rise[SRH],
          d_fall[SRH], d_fall[THR], d_rise[THL]));
    if (mode == 2'b00) begin
      check((d_rise[FLAG] >= 0) == (x_flag == 1), $sformatf(
            "event: flag %s, the charge says %s", pick(d_rise[FLAG] >= 0, "rose", "did not rise"),
            pick(x_flag, "an event", "none")));
      check(got_valid == (x_flag == 1), $sformatf(
            "event: valid %s, the charge says %s", pick(got_valid, "rose", "did not rise"),
            pick(x_flag, "an event", "none")));
      if (x_flag == 0)
        check(d_rise[SS] < 0 && d_fall[THL] == 41 + win && newR_count > 0 && R - d_R == 42 + win,
              $sformatf("event: no event, but ss rose %0d, thl fell %0d, next RESET at R+%0d",
                        d_rise[SS], d_fall[THL], R - d_R));
    end else begin
      check(got_valid, "fixed: no valid sample");
      if (got_valid)
        check(r_flag == d_cout_win, $sformatf("fixed: flag %b, COUT high at a window edge: %b",
                                              r_flag, d_cout_win));
      if (got_valid && x_flag >= 0)
        check(r_flag == x_flag, $sformatf("fixed: flag %b, the charge says %b", r_flag, x_flag));
    end
    if (!got_valid) return;
    // gain
    if (mode == 2'b00) begin
      if (x_gain >= 0)
        check(r_gain == x_gain, $sformatf("event: gain %s, the charge says %s",
                                          pick(r_gain, "low", "high"), pick(x_gain, "low", "high")));
    end else
      check(r_gain == (mode == 2'b10), $sformatf("fixed: gain bit %b in mode %b", r_gain, mode));
    // CDS against the charge between the reset level's sample and the signal's
    tsrl = t_edge(d_R + 15);
    tsrh = t_edge(d_R + 36);
    q_hg = qin(tsrh, d_t_ss);
    q_lg = qin(tsrl, d_t_ss);
    low = r_gain;
    cds = low ? r_hs - r_hrl : r_hs - r_hrh;
    want = low ? q_lg * u_ch.g_lg_v_e : q_hg * u_ch.g_hg_v_e;
    sig = cds_sigma_v(low, d_t_ss - (low ? tsrl : tsrh));
    tol = TOL_SIGMA * sig;
    z = (cds - want) / sig;
    z2[low] += z * z;
    nz[low]++;
    check(cds - want <= tol && want - cds <= tol, $sformatf(
          "cds: %s gain CDS %0.3f mV, charge %0.1f e- x gain = %0.3f mV (%0.2f sigma; tolerance %0.3f mV)",
          pick(low, "low", "high"), cds * 1e3, low ? q_lg : q_hg, want * 1e3, z, tol * 1e3));
    // the model's own charge since RST opened, at the read
    q_x = qin(d_t_rst, t_read);
    check(r_q_e - q_x <= 0.01 + 1e-9 * q_x && q_x - r_q_e <= 0.01 + 1e-9 * q_x, $sformatf(
          "model q_e %0.3f e-, bench's charge since RST opened %0.3f e-", r_q_e, q_x));
  endtask

  task automatic run_pass(input string name);
    case_name = name;
    pass_no++;
    begin
      int j;
      j = -1;
      for (int i = 0; i < case_names.size(); i++) if (case_names[i] == name) j = i;
      if (j < 0) begin
        case_names.push_back(name);
        case_count.push_back(1);
      end else case_count[j] = case_count[j] + 1;
    end
    ph_t.delete();
    ph_q.delete();
    pass_over = 0;
    r_new = newR_count;
    fork
      photons_up();
      photons_rel();
      rd_early();
      begin
        readout();
        pass_over = 1;
      end
    join
    if (timed_out) start(mode, win);  // a new release: the next pass starts from it
    else judge();
    up_t.delete();
    up_q.delete();
    rel_c.delete();
    rel_q.delete();
    hold_q = 0.0;
    rd = 1'b0;
  endtask

  // ---- cases ----------------------------------------------------------------------------------
  real th_l, th_h;  // model's thresholds, high-gain electrons
  real th_l_lg;  // event threshold in low-gain electrons (fixed low gain)
  real q1_p2max;  // largest photon between SRH and AZ whose unsettled part cannot flag
  real tau_max_ns;  // slowest high-gain settling of SFO allowed for: the model's, with a margin

  // a random fraction of a cycle that keeps a photon off the edges
  function automatic real ff();
    return urand(0.1, 0.6);
  endfunction

  task automatic ev_case(input int kind, input int w);
    real q1, q2, t;
    int n;
    x_flag = 0;
    x_gain = -1;
    hold_q = 0.0;
    rd_plan = irand(0, 2);
    rd_late_cyc = (irand(0, 3) == 0) ? urand(40.0, 150.0) : urand(1.5, 8.0);
    case (kind)
      0: begin  // one photon in the window (or between AZ opening and arming)
        q1 = (irand(0, 3) == 0) ? ((irand(0, 1) == 0) ? Q_MN : Q_222) : qdraw(Q_LO, Q_HI, 0);
        plan_at(37, urand(0.1, w - 2.0), q1);
        x_flag = q1 > th_l;
        x_gain = q1 > th_h;
        run_pass(pick(q1 < th_l, "event_below_threshold", "event_one"));
      end
      1: begin  // between AZ opening (edge 37) and arming (39)
        q1 = qdraw(1.1 * th_l, Q_HI, 0);
        plan_at(37, urand(0.05, 2.5), q1);
        x_flag = 1;
        x_gain = q1 > th_h;
        run_pass("event_az_to_arming");
      end
      2: begin  // none
        run_pass("event_none");
      end
      3: begin  // during reset, then one in the window
        q1 = qdraw(Q_LO, Q_HI, 0);
        q2 = qdraw(1.1 * th_l, Q_HI, 0);
        plan_at(1, urand(0.1, 2.5), q1);
        plan_at(37, urand(1.0, w - 2.0), q2);
        x_flag = 1;
        x_gain = q2 > th_h;
        run_pass("event_during_reset");
      end
      4: begin  // after RST opens, before SRL closes: removed in both gains
        q1 = qdraw(Q_LO, 3000.0, 0);
        q2 = qdraw(1.1 * th_l, Q_HI, 0);
        plan_at(5, urand(0.1, 3.5), q1);
        plan_at(37, urand(1.0, w - 2.0), q2);
        x_flag = 1;
        x_gain = q2 > th_h;
        run_pass("event_before_srl");
      end
      5: begin  // during AZ, before SRH closes: removed from the high-gain CDS
        q1 = qdraw(Q_LO, 1000.0, 0);
        q2 = qdraw(1.1 * th_l, Q_HI, 0);
        plan_at(22, urand(0.1, 7.5), q1);
        plan_at(37, urand(1.0, w - 2.0), q2);
        x_flag = 1;
        x_gain = q2 > th_h;
        run_pass("event_before_srh");
      end
      6: begin  // P2: between SRH opening (36) and AZ opening (37), nothing later
        q1 = urand(1.1 * th_l, q1_p2max);
        plan_at(36, urand(0.05, 0.3), q1);
        x_flag = 0;
        run_pass("event_srh_to_az_alone");
      end
      7: begin  // P2 with a later photon: the CDS holds both; the decision sees the later one
        q1 = urand(1.1 * th_l, q1_p2max);
        for (n = 0; n < 1000; n++) begin
          q2 = qdraw(1.1 * th_l, Q_HI, 0);
          if (q2 > 1.1 * th_h || q2 + 0.9 * th_l < 0.9 * th_h) break;
        end
        plan_at(36, urand(0.05, 0.3), q1);
        plan_at(37, urand(2.0, w - 2.0), q2);
        x_flag = 1;
        x_gain = q2 > th_h;
        run_pass("event_srh_to_az_and_later");
      end
      8: begin  // two in the window, the second before the high-threshold check
        for (n = 0; n < 1000; n++) begin
          q1 = qdraw(1.1 * th_l, Q_HI, 0);
          q2 = qdraw(Q_LO, Q_HI, 0);
          if (!near(q1 + q2, th_h) && q1 + q2 < 1.1 * Q_HI) break;
        end
        plan_at(37, urand(1.0, w - 4.0), q1);
        rel_c.push_back(urand(0.2, 2.0));
        rel_q.push_back(q2);
        x_flag = 1;
        x_gain = q1 + q2 > th_h;
        run_pass("event_two_second_in_decision");
      end
      9: begin  // two in the window, the second after the check: in the CDS, not in the gain
        for (n = 0; n < 1000; n++) begin
          q1 = qdraw(1.1 * th_l, Q_HI, 0);
          q2 = qdraw(Q_LO, Q_HI, 0);
          if ((q1 < th_h && q1 + q2 < 0.9 * th_h) || (q1 > th_h && q1 + q2 < 1.1 * Q_HI)) break;
        end
        plan_at(37, urand(1.0, w - 4.0), q1);
        rel_c.push_back(urand(8.2, 13.0));
        rel_q.push_back(q2);
        x_flag = 1;
        x_gain = q1 > th_h;
        run_pass("event_two_second_after_decision");
      end
      10: begin  // two below the event threshold whose sum is above it: flags at the second
        for (n = 0; n < 1000; n++) begin
          q1 = urand(0.55 * th_l, 0.85 * th_l);
          q2 = urand(0.55 * th_l, 0.85 * th_l);
          if (q1 + q2 > 1.15 * th_l) break;
        end
        t = urand(0.5, w - 8.0);
        plan_at(37, t, q1);
        plan_at(37, t + urand(3.0, 5.0), q2);
        x_flag = 1;
        x_gain = 0;
        run_pass("event_two_below_threshold");
      end
      11: begin  // after the window's last edge: no event
        q1 = qdraw(1.1 * th_l, Q_HI, 0);
        plan_at(39 + w, urand(0.1, 1.6), q1);
        x_flag = 0;
        run_pass("event_after_window");
      end
      12: begin  // an event, then a photon during the hold: the held levels stay
        q1 = qdraw(1.1 * th_l, Q_HI, 0);
        plan_at(37, urand(1.0, w - 2.0), q1);
        hold_q = qdraw(Q_LO, Q_HI, 0);
        rd_plan = 0;
        x_flag = 1;
        x_gain = q1 > th_h;
        run_pass("event_photon_in_hold");
      end
      default: $fatal(1, "lc_seq_model_tb: no case %0d", kind);
    endcase
  endtask

  task automatic fx_case(input int kind, input int w);
    real q1, q2, qmax, tl;
    bit low;
    low = (mode == 2'b10);
    // high gain keeps its CDS below the high threshold (its range ends some way above it)
    qmax = low ? Q_HI : 0.9 * th_h;
    tl = low ? th_l_lg : th_l;
    x_flag = -1;
    hold_q = 0.0;
    rd_plan = irand(0, 2);
    rd_late_cyc = (irand(0, 3) == 0) ? urand(40.0, 150.0) : urand(1.5, 8.0);
    case (kind)
      0: begin  // one photon in the window
        q1 = qdraw(Q_LO, qmax, low ? th_l_lg : 0);
        plan_at(37, urand(0.1, w - 2.0), q1);
        x_flag = q1 > tl;
        run_pass("fixed_one");
      end
      1: begin
        x_flag = 0;
        run_pass("fixed_none");
      end
      2: begin  // after the window, before SS: in the CDS, no flag from it
        q1 = qdraw(Q_LO, qmax, low ? th_l_lg : 0);
        plan_at(39 + w, urand(0.1, 5.0), q1);
        x_flag = 0;
        run_pass("fixed_after_window");
      end
      3: begin  // between SRH and AZ opening: in the CDS
        q1 = urand(Q_LO, q1_p2max);
        plan_at(36, urand(0.05, 0.3), q1);
        run_pass("fixed_srh_to_az");
      end
      4: begin  // during reset, then one in the window
        q1 = qdraw(Q_LO, Q_HI, 0);
        q2 = qdraw(Q_LO, qmax, low ? th_l_lg : 0);
        plan_at(2, urand(0.1, 1.5), q1);
        plan_at(37, urand(0.5, w - 2.0), q2);
        x_flag = q2 > tl;
        run_pass("fixed_during_reset");
      end
      5: begin  // two in the window
        q1 = qdraw(Q_LO, qmax / 2, 0);
        q2 = qdraw(Q_LO, qmax / 2, 0);
        plan_at(37, urand(0.5, w / 2.0), q1);
        plan_at(37, urand(w / 2.0 + 1.0, w - 2.0), q2);
        run_pass("fixed_two");
      end
      default: $fatal(1, "lc_seq_model_tb: no case %0d", kind);
    endcase
  endtask

  // rst_n low, mode and window set, release at a random time off the edges
  task automatic start(input logic [1:0] m, input int w);
    @(negedge clk);
    #(urand(5.0, 40.0));
    rst_n = 1'b0;
    mon_on = 0;
    rd = 1'b0;
    #(urand(120.0, 180.0));
    mode = m;
    win = w[13:0];
    @(negedge clk);
    #(urand(5.0, 40.0));
    rst_n = 1'b1;  // edge 1 is the next rising edge, R = the last edge before the release
    R = k_abs;
    clear_record();
    o_prev = o;
    o_pprev = o;
    mon_on = 1;
  endtask

  // ---- the run ---------------------------------------------------------------------------------
  initial begin
    int w;
    if (!$value$plusargs("seed=%d", seed0)) $fatal(1, "lc_seq_model_tb: no +seed=N");
    bseed = seed0;
    hold_q = 0.0;
    z2[0] = 0; z2[1] = 0; nz[0] = 0; nz[1] = 0;
    #1;  // the model has read its parameters and set its truth
    th_l = u_ch.thl_e;
    th_h = u_ch.thh_e;
    th_l_lg = th_l * u_ch.g_hg_v_e / u_ch.g_lg_v_e;
    tau_max_ns = TAU_MARGIN * u_ch.tau_hg * 1e9;
    q1_p2max = 0.9 * th_l * $exp((0.7 * TCLK - PW) / tau_max_ns);
    $display("lc_seq_model_tb: seed %0d; model truth: g_hg %0.2f uV/e-, g_lg %0.2f uV/e-, th_l %0.1f e-, th_h %0.1f e-, t_cmp %0.1f ns",
             seed0, u_ch.g_hg_v_e * 1e6, u_ch.g_lg_v_e * 1e6, th_l, th_h, u_ch.t_cmp_ns);
    $display("lc_seq_model_tb: CDS tolerance %0.0f sigma: %0.3f mV high gain, %0.3f mV low gain (3 us CDS)",
             TOL_SIGMA, TOL_SIGMA * cds_sigma_v(0, 3000.0) * 1e3, TOL_SIGMA * cds_sigma_v(1, 3000.0) * 1e3);
    if (!(th_l > 0 && th_h > 1.3 * th_l && u_ch.g_hg_v_e > 0 && u_ch.g_lg_v_e > 0))
      $fatal(1, "lc_seq_model_tb: the model's truth is not usable");

    // fixed high gain (01), then 11 (as 01), then fixed low gain (10)
    w = 20;
    start(2'b01, w);
    for (int i = 0; i < 36; i++) fx_case(i % 6, w);
    w = 12;
    start(2'b11, w);
    for (int i = 0; i < 12; i++) fx_case(i % 6, w);
    w = 20;
    start(2'b10, w);
    for (int i = 0; i < 36; i++) fx_case(i % 6, w);
    // event mode, two windows; every case in turn, then at random
    w = 24;
    start(2'b00, w);
    for (int i = 0; i < 13 * 6; i++) ev_case(i % 13, w);
    for (int i = 0; i < 60; i++) ev_case(irand(0, 12), w);
    w = 40;
    start(2'b00, w);
    for (int i = 0; i < 13 * 2; i++) ev_case(i % 13, w);

    // the noise: rms of the CDS errors in units of the model's stated sigma, each gain
    for (int g = 0; g < 2; g++)
    if (nz[g] >= 20)
      check($sqrt(z2[g] / nz[g]) > 0.7 && $sqrt(z2[g] / nz[g]) < 1.3, $sformatf(
            "noise: %s gain CDS errors %0.2f sigma rms over %0d events (0.7 to 1.3)",
            pick(g, "low", "high"), $sqrt(z2[g] / nz[g]), nz[g]));
    case_name = "end";
    for (int i = 0; i < case_names.size(); i++)
    $display("lc_seq_model_tb: case %s: %0d passes", case_names[i], case_count[i]);
    for (int g = 0; g < 2; g++)
    $display("lc_seq_model_tb: %s gain: %0d CDS, error %0.2f sigma rms", pick(g, "low", "high"),
             nz[g], nz[g] ? $sqrt(z2[g] / nz[g]) : 0.0);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

`default_nettype wire
