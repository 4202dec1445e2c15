// lc_channel: real-number model of one lobe-charge channel (spice/lc_front.spice), event-driven.
//
// Ports are those of lc_front in the same order, in lower case: reals for the analog pins,
// logic for the sequencer's controls (1 = switch closed). Nothing here is synthesised.
//
// Parameters: read at time 0 from the text file named by +lc_params=FILE, one "name value"
// per line in SI units, '#' starts a comment. A missing file, a missing or unknown name, a
// name given twice or an unparsed line stops the run ($fatal): there are no defaults. The
// files are written by the model bench (benches/model/run.py) from block runs of the
// transistors at one corner; model/params_tt.txt is the typical corner's.
// Noise: seeded by +lc_seed=N ($fatal if absent), drawn with $dist_normal from that seed;
// +lc_noise=0 sets every noise draw to zero (the model bench's gain runs, which compare with
// noiseless transistor transients); the draws are still made, so the seed's sequence is the same.
//
// The equations (q = 1.602e-19 C, n electrons integrated since RST opened):
//   charge amplifier, an integrator into C1 (GSW open, high gain) or C1 + C2 (GSW closed),
//   with finite open-loop gain A0 and input capacitance C_in (the detector's included):
//       LF(Cf)  = 1 / (1 + (C_in + Cf) / (A0 Cf))                      loop factor
//       low gain:   OUT* = V_LG0 + n q / (C1 + C2) * LF(C1 + C2)
//       high gain:  OUT* = V_LG0 + (n - n2 + n_inj) q / C1 * LF(C1)
//     n2 is the charge that C2 keeps when GSW opens (its node x floats: n2 = n C2/(C1+C2));
//     n_inj is the gain switch's charge left on C1 as it opens, HG0_STEP = n_inj q LF / C1;
//     closing GSW takes it back and shares C1's and C2's charges again.
//   During RST, OUT* = VDDA - OUT_RST_BELOW_VDDA and n = 0.
//   OUT follows OUT* as one pole, tau_hg in high gain and tau_lg otherwise (SFO's measured
//   settling: the follower's own lag is lumped into it and SFO follows OUT at once), solved exactly
//   for a target that is a ramp between input changes (DET is piecewise constant):
//       OUT(t) = X0 + s dt - s tau + (Y0 - X0 + s tau) exp(-dt / tau)
//   clipped to OUT_MIN .. VDDA - OUT_MAX_BELOW_VDDA (the CSA's floor, the follower's ceiling).
//   follower: SFO = V_LG0 + SF_SHIFT + SF_GAIN (OUT - V_LG0), at most VDDA - SFO_MAX_BELOW_VDDA.
//   holds: each of HRL, HRH, HS follows SFO while its switch is closed and keeps, when it
//       opens, H = SFO + PED + (GAIN - 1)(SFO - HOLD_VREF) plus sqrt(k T / C_HOLD) of noise
//       (HS also the amplifier's CDS noise, below).
//   comparator: when AZ opens it keeps SFO_az and the plate's voltage p_az (VTHR); then it
//       decides high when SFO - SFO_az > TH_K (p_az - V_plate) + TH_OFF, V_plate the selected
//       threshold (THR: VTHR, THL: VTHL, THH: VTHH; none: the last one, the plate floats).
//       TH_K is Cth/Cc, TH_OFF what the auto-zero leaves; COUT follows the decision TCMP later,
//       the crossing time found on the analytic OUT(t). COUT is low while AZ is closed.
//   leakage: a constant current LEAK_E_PER_S (electrons per second, high-gain electrons, the
//       sign of a photon's charge positive) adds to DET's from the moment RST opens.
//   noise of the amplifier: one draw a frame, added to HS when SS opens, in electrons
//       sigma^2 = r^2 (NOISE_TH_E^2 + NOISE_FL_E^2 (ln(2 pi FC T) + g) / (ln(2 pi FC T_CDS) + g))
//     with T the time from the reset level's sample (SRH in high gain, SRL in low gain) to the
//     signal's, g Euler's constant (the flicker term of a CDS, as in lobe_charge/cds.py), and
//     r = (C_in + Cf) / (C_in + C1): the same input voltage noise in the other gain's electrons.
//     NOISE_TH_E, NOISE_FL_E: the CDS split at T_CDS (1 ms) in high gain; FC the band's edge
//     (the model bench gives 1 / (2 pi tau_hg)).
//
// Truth for benches (plain variables, read hierarchically): g_hg_v_e, g_lg_v_e (CDS volts per
// electron), thl_e, thh_e (event and high thresholds in high-gain electrons at the present
// vthr/vthl/vthh), t_cmp_ns, q_e (charge from DET since RST last opened, electrons); also
// q_leak_e, out_v, sfo_v, n_frames. tests/rtl/lc_seq_model_tb.sv also reads csa_noise_e(), c1,
// c2, c_hold and temp_k: keep those names.
//
// Not modelled: the comparator's noise and its offset spread; the hold switches' own settling
// (they take SFO's value at the opening); the amplifier's slew; OUT's behaviour once clipped
// (the model clips what it shows, it does not break the loop); IREF other than checked.
`timescale 1ns / 1ps
`default_nettype none

module lc_channel (
    input  real  vdda,
    input  real  vddl,
    input  real  vss,
    input  real  det,
    input  real  iref,
    input  real  vthr,
    input  real  vthl,
    input  real  vthh,
    input  logic rst,
    input  logic gsw,
    input  logic srl,
    input  logic srh,
    input  logic ss,
    input  logic az,
    input  logic thr,
    input  logic thl,
    input  logic thh,
    output logic cout,
    output real  hrl,
    output real  hrh,
    output real  hs
);

  localparam real QE = 1.602176634e-19;  // C
  localparam real KB = 1.380649e-23;  // J/K
  localparam real EULER = 0.5772156649;
  localparam real PI = 3.14159265358979;
  localparam real TOL_V = 1e-9;  // V: hysteresis of the comparator's decision (numerical only)

  // ---- parameters (file) ----------------------------------------------------------------
  real c1, c2, c_in, a0, tau_hg, tau_lg;
  real v_lg0, hg0_step, out_rst_below_vdda, out_min, out_max_below_vdda;
  real sf_gain, sf_shift, sfo_max_below_vdda;
  real hold_vref, hrl_gain, hrl_ped, hrh_gain, hrh_ped, hs_gain, hs_ped, c_hold, temp_k;
  real th_k, th_off, tcmp;
  real noise_th_e, noise_fl_e, noise_t_cds, noise_fc;
  real leak_e_per_s, iref_nom;
  localparam int NPAR = 33;
  bit  seen[NPAR];
  string pname[NPAR];
  initial begin
    pname[0] = "c1";  pname[1] = "c2";  pname[2] = "c_in";  pname[3] = "a0";
    pname[4] = "tau_hg";  pname[5] = "tau_lg";  pname[6] = "v_lg0";  pname[7] = "hg0_step";
    pname[8] = "out_rst_below_vdda";  pname[9] = "out_min";  pname[10] = "out_max_below_vdda";
    pname[11] = "sf_gain";  pname[12] = "sf_shift";  pname[13] = "sfo_max_below_vdda";
    pname[14] = "hold_vref";  pname[15] = "hrl_gain";  pname[16] = "hrl_ped";
    pname[17] = "hrh_gain";  pname[18] = "hrh_ped";  pname[19] = "hs_gain";  pname[20] = "hs_ped";
    pname[21] = "c_hold";  pname[22] = "temp_k";  pname[23] = "th_k";  pname[24] = "th_off";
    pname[25] = "tcmp";  pname[26] = "noise_th_e";  pname[27] = "noise_fl_e";
    pname[28] = "noise_t_cds";  pname[29] = "noise_fc";  pname[30] = "leak_e_per_s";
    pname[31] = "iref_nom";  pname[32] = "vdda_ref";
  end
  real vdda_ref;

  task automatic set_param(input string name, input real v, input string where);
    int k;
    k = -1;
    for (int i = 0; i < NPAR; i++) if (pname[i] == name) k = i;
    if (k < 0) $fatal(1, "lc_channel: %s: unknown parameter '%s'", where, name);
    if (seen[k]) $fatal(1, "lc_channel: %s: parameter '%s' given twice", where, name);
    seen[k] = 1;
    case (k)
      0: c1 = v;  1: c2 = v;  2: c_in = v;  3: a0 = v;  4: tau_hg = v;  5: tau_lg = v;
      6: v_lg0 = v;  7: hg0_step = v;  8: out_rst_below_vdda = v;  9: out_min = v;
      10: out_max_below_vdda = v;  11: sf_gain = v;  12: sf_shift = v;
      13: sfo_max_below_vdda = v;  14: hold_vref = v;  15: hrl_gain = v;  16: hrl_ped = v;
      17: hrh_gain = v;  18: hrh_ped = v;  19: hs_gain = v;  20: hs_ped = v;  21: c_hold = v;
      22: temp_k = v;  23: th_k = v;  24: th_off = v;  25: tcmp = v;  26: noise_th_e = v;
      27: noise_fl_e = v;  28: noise_t_cds = v;  29: noise_fc = v;  30: leak_e_per_s = v;
      31: iref_nom = v;  32: vdda_ref = v;
      default: ;
    endcase
  endtask

  task automatic read_params();
    string fname, line, name, extra, where;
    real v;
    int fd, r, n, lineno;
    if (!$value$plusargs("lc_params=%s", fname))
      $fatal(1, "lc_channel: no +lc_params=FILE (the model has no default parameters)");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "lc_channel: cannot open the parameter file '%s'", fname);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0) break;
      lineno++;
      where = $sformatf("%s:%0d", fname, lineno);
      name = "";
      extra = "";
      n = $sscanf(line, "%s %g %s", name, v, extra);
      if (n <= 0 || name.len() == 0 || name[0] == "#") continue;  // blank or comment
      if (n < 2 || (n == 3 && extra[0] != "#"))
        $fatal(1, "lc_channel: %s: not 'name value': '%s'", where, line);
      set_param(name, v, where);
    end
    $fclose(fd);
    for (int i = 0; i < NPAR; i++)
      if (!seen[i]) $fatal(1, "lc_channel: %s: parameter '%s' missing", fname, pname[i]);
    if (c1 <= 0 || c2 <= 0 || c_in < 0 || a0 <= 1 || tau_hg <= 0 || tau_lg <= 0 || sf_gain <= 0
        || c_hold <= 0 || temp_k <= 0 || th_k <= 0 || tcmp < 0 || noise_t_cds <= 0
        || noise_fc <= 0 || noise_th_e < 0 || noise_fl_e < 0)
      $fatal(1, "lc_channel: %s: a parameter is out of its physical range", fname);
  endtask

  // ---- truth for benches ------------------------------------------------------------------
  real g_hg_v_e, g_lg_v_e, thl_e, thh_e, t_cmp_ns, q_e, q_leak_e, out_v, sfo_v;
  integer n_frames;

  // ---- state --------------------------------------------------------------------------------
  integer seed;
  bit ready = 0;
  real t_last;  // s: time of the last evaluation
  real n_tot;  // electrons integrated (DET and leakage) since RST opened, at t_last
  real n_det;  // of which from DET
  real n2;  // electrons kept on C2 while GSW is open
  real n_inj;  // gain switch's charge on C1 while GSW is open, electrons
  real y0;  // OUT (unclipped) at t_last
  real x0, s_x, tau_now;  // target at t_last, its slope (V/s), the pole now
  real i_det;  // A, DET's current since t_last
  real sfo_az, p_az, v_plate;
  bit dec;  // the comparator's decision (before its delay)
  real t_srl, t_srh;  // s: when the reset levels were last sampled
  real n_frame_e;  // this frame's amplifier noise draw, unit normal
  logic p_rst, p_gsw, p_srl, p_srh, p_ss, p_azc;
  integer gen = 0;  // generation of the scheduled crossing: a newer evaluation cancels it

  function automatic real lf(input real cf);
    return 1.0 / (1.0 + (c_in + cf) / (a0 * cf));
  endfunction

  bit noise_on;
  function automatic real gauss();  // unit normal from the seed (zero with +lc_noise=0)
    real g;
    g = $dist_normal(seed, 0, 1000000) / 1.0e6;
    return noise_on ? g : 0.0;
  endfunction

  // OUT's target, V, for n electrons in the present gain (reset: the reset level)
  function automatic real target(input real n);
    if (rst === 1'b1) return vdda - out_rst_below_vdda;
    if (gsw === 1'b1) return v_lg0 + n * QE / (c1 + c2) * lf(c1 + c2);
    return v_lg0 + (n - n2 + n_inj) * QE / c1 * lf(c1);
  endfunction

  function automatic real out_at(input real dt);  // unclipped OUT at t_last + dt
    return x0 + s_x * dt - s_x * tau_now + (y0 - x0 + s_x * tau_now) * $exp(-dt / tau_now);
  endfunction

  function automatic real clip_out(input real y);
    real top;
    top = vdda - out_max_below_vdda;
    return (y > top) ? top : ((y < out_min) ? out_min : y);
  endfunction

  function automatic real sfo_of(input real y);
    real s, top;
    s = v_lg0 + sf_shift + sf_gain * (clip_out(y) - v_lg0);
    top = vdda - sfo_max_below_vdda;
    return (s > top) ? top : s;
  endfunction

  function automatic real held(input real s, input real g, input real ped);
    return s + ped + (g - 1.0) * (s - hold_vref);
  endfunction

  function automatic real cmp_f(input real dt);  // > 0: above the threshold
    return sfo_of(out_at(dt)) - sfo_az - (th_k * (p_az - v_plate) + th_off);
  endfunction

  // Electrons of this frame's amplifier CDS noise for a CDS interval t (s) in gain cf.
  function automatic real csa_noise_e(input real t, input real cf);
    real r, fl;
    r  = (c_in + cf) / (c_in + c1);
    fl = (t > 0) ? ($ln(2 * PI * noise_fc * t) + EULER) / ($ln(2 * PI * noise_fc * noise_t_cds) + EULER) : 0;
    if (fl < 0) fl = 0;
    return r * $sqrt(noise_th_e * noise_th_e + noise_fl_e * noise_fl_e * fl);
  endfunction

  // First time in (lo, hi] at which want * cmp_f passes TOL_V, cmp_f monotone there and past it at hi.
  function automatic real bisect(input real lo, input real hi, input real want);
    real mid;
    while (hi - lo > 1e-13) begin
      mid = 0.5 * (lo + hi);
      if (want * cmp_f(mid) > TOL_V) hi = mid;
      else lo = mid;
    end
    return hi;
  endfunction

  // The next time (s after t_last) at which the decision flips, or -1 if none on this segment.
  // OUT(dt) = X0 - s tau + s dt + b exp(-dt / tau), b = Y0 - X0 + s tau, has at most one
  // extremum, at dt* = -tau ln(s tau / b); SFO and the comparison are monotone in OUT, so the
  // comparison is monotone on [0, dt*] and on [dt*, infinity): one look at each end and a
  // bisection where it flips.
  function automatic real next_flip();
    real want, b, r, lo, hi;
    if (az === 1'b1) return -1;
    want = dec ? -1.0 : 1.0;  // sign that the flip reaches
    b = y0 - x0 + s_x * tau_now;
    lo = 0;
    if (s_x != 0 && b != 0) begin
      r = s_x * tau_now / b;
      if (r > 0 && r < 1) begin
        hi = -tau_now * $ln(r);
        if (want * cmp_f(hi) > TOL_V) return bisect(0, hi, want);
        lo = hi;
      end
    end
    hi = lo + 40 * tau_now;  // settled: only the ramp moves OUT beyond this
    if (want * cmp_f(hi) > TOL_V) return bisect(lo, hi, want);
    if (s_x == 0 || (s_x > 0) != (want > 0)) return -1;
    while (hi < 1.0) begin  // the ramp leads there: look further, doubling
      lo = hi;
      hi = 2 * hi;
      if (want * cmp_f(hi) > TOL_V) return bisect(lo, hi, want);
    end
    return -1;
  endfunction

  task automatic fire_at(input real delay_ns, input integer g);
    #(delay_ns) if (g == gen) begin
      dec = !dec;
      cout <= #(tcmp * 1e9) dec;
      evaluate();
    end
  endtask

  function automatic real plate();
    if (thr === 1'b1) return vthr;
    if (thl === 1'b1) return vthl;
    if (thh === 1'b1) return vthh;
    return v_plate;  // floating plate keeps its voltage
  endfunction

  // Brings the state to now, applies the control edges, sets the new segment and reschedules.
  task automatic evaluate();
    real t, dt, y, s_now, f, tf, g_hg;
    bit d_now;
    if (!ready) return;
    t  = $realtime * 1e-9;
    dt = t - t_last;
    // 1. advance under the old segment
    y = (dt > 0) ? out_at(dt) : y0;
    if (p_rst !== 1'b1) begin  // the reset was open over the segment
      n_tot = n_tot + (i_det / QE + leak_e_per_s) * dt;
      n_det = n_det + i_det / QE * dt;
    end
    t_last = t;
    y0 = y;
    s_now = sfo_of(y);
    // 2. control edges (the samples take SFO as it is at the opening)
    if (p_srl === 1'b1 && srl !== 1'b1) begin
      hrl = held(s_now, hrl_gain, hrl_ped) + gauss() * $sqrt(KB * temp_k / c_hold);
      t_srl = t;
    end
    if (p_srh === 1'b1 && srh !== 1'b1) begin
      hrh = held(s_now, hrh_gain, hrh_ped) + gauss() * $sqrt(KB * temp_k / c_hold);
      t_srh = t;
    end
    if (p_ss === 1'b1 && ss !== 1'b1) begin
      if (gsw === 1'b1)
        hs = held(s_now, hs_gain, hs_ped) + n_frame_e * csa_noise_e(t - t_srl, c1 + c2)
             * hs_gain * sf_gain * QE / (c1 + c2) * lf(c1 + c2);
      else
        hs = held(s_now, hs_gain, hs_ped) + n_frame_e * csa_noise_e(t - t_srh, c1)
             * hs_gain * sf_gain * QE / c1 * lf(c1);
      hs = hs + gauss() * $sqrt(KB * temp_k / c_hold);
    end
    if (rst === 1'b1 && p_rst !== 1'b1) begin  // reset closes
      n_tot = 0; n_det = 0; n2 = 0; n_inj = 0;
    end
    if (rst !== 1'b1 && p_rst === 1'b1) begin  // reset opens: a new frame
      n_tot = 0; n_det = 0; n2 = 0; n_inj = 0;
      n_frame_e = gauss();
      n_frames = n_frames + 1;
    end
    if (gsw !== 1'b1 && p_gsw === 1'b1 && rst !== 1'b1) begin  // gain switch opens: high gain
      n2 = n_tot * c2 / (c1 + c2);
      n_inj = hg0_step * c1 / (QE * lf(c1));
    end
    if (gsw === 1'b1 && p_gsw !== 1'b1) begin  // closes: C2 shares again, the injection returns
      n2 = 0; n_inj = 0;
    end
    v_plate = plate();
    if (az !== 1'b1 && p_azc === 1'b1) begin  // auto-zero opens: the comparator's references
      sfo_az = s_now;
      p_az = v_plate;
    end
    p_rst = rst; p_gsw = gsw; p_srl = srl; p_srh = srh; p_ss = ss; p_azc = az;
    // 3. the new segment
    i_det = det;
    tau_now = (rst !== 1'b1 && gsw !== 1'b1) ? tau_hg : tau_lg;
    x0 = target(n_tot);
    s_x = (rst === 1'b1) ? 0.0 : (target(n_tot + 1.0) - x0) * (i_det / QE + leak_e_per_s);
    // 4. outputs and truth
    out_v = clip_out(y);
    sfo_v = s_now;
    if (srl === 1'b1) hrl = held(s_now, hrl_gain, hrl_ped);
    if (srh === 1'b1) hrh = held(s_now, hrh_gain, hrh_ped);
    if (ss === 1'b1) hs = held(s_now, hs_gain, hs_ped);
    q_e = n_det;
    q_leak_e = n_tot - n_det;
    g_hg = sf_gain * QE / c1 * lf(c1);
    g_hg_v_e = hs_gain * g_hg;
    g_lg_v_e = hs_gain * sf_gain * QE / (c1 + c2) * lf(c1 + c2);
    thl_e = (th_k * (vthr - vthl) + th_off) / g_hg;
    thh_e = (th_k * (vthr - vthh) + th_off) / g_hg;
    // 5. the comparator: a jump of the decision now, then the next crossing on this segment
    if (az === 1'b1) d_now = 0;
    else begin
      f = cmp_f(0);
      d_now = dec ? (f > -TOL_V) : (f > TOL_V);
    end
    if (d_now != dec) begin
      dec = d_now;
      cout <= #(tcmp * 1e9) dec;
    end
    gen = gen + 1;
    tf = next_flip();
    if (tf >= 0) fork fire_at($ceil(tf * 1e12) * 1e-3 + 0.001, gen); join_none
  endtask

  initial begin
    int k;
    if (!$value$plusargs("lc_seed=%d", seed)) $fatal(1, "lc_channel: no +lc_seed=N");
    noise_on = 1;
    if ($value$plusargs("lc_noise=%d", k)) noise_on = (k != 0);
    read_params();
    t_cmp_ns = tcmp * 1e9;
    n_frames = 0;
    t_last = 0; n_tot = 0; n_det = 0; n2 = 0; n_inj = 0;
    y0 = vdda_ref - out_rst_below_vdda;
    i_det = 0; sfo_az = 0; p_az = 0; v_plate = 0; dec = 0; cout = 0;
    t_srl = 0; t_srh = 0; n_frame_e = 0;
    hrl = 0; hrh = 0; hs = 0;
    p_rst = 1'b1; p_gsw = 1'b1; p_srl = 0; p_srh = 0; p_ss = 0; p_azc = 0;
    tau_now = tau_lg; x0 = y0; s_x = 0;
    ready = 1;
    #0 evaluate();
  end

  bit iref_warned = 0;
  always @(det or vdda or vthr or vthl or vthh or rst or gsw or srl or srh or ss or az or thr
           or thl or thh) evaluate();

  always @(iref)
    if (!iref_warned && ready && $realtime > 0 && (iref < 0.8 * iref_nom || iref > 1.2 * iref_nom)) begin
      $warning("lc_channel: IREF = %g A, the model's parameters hold for %g A", iref, iref_nom);
      iref_warned = 1;
    end

endmodule

`default_nettype wire
