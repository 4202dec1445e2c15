* lc_cmp - two-threshold chopper comparator of the channel (event flag and gain decision)
*
* Performance (figures of the last runs are in the table below; benches named per line):
*   supplies   VDDA 3.3 V +-10 % (gain stages), VDDL 1.2 V +-10 % (COUT stage only)
*   current    1 uA (stage 1) + 0.5 uA (stage 2, resting) from VDDA, NMOS loads at VBN
*                                                                              - cmp_blk: cmp_ua
*   gain       stage 1: PMOS common source, unit NMOS load                    - cmp_az: t0_db
*              stage 2: half-width PMOS common source, unit NMOS load          - dc sweep, scratch
*   AZ loop    stage 1 closed through its AZ switch: pm_deg, ugf_mhz           - cmp_az
*   thresholds SFO rise = Cth/Cc * (VTHR - VTHx), Cth/Cc = 1/4 (unit caps)     - cmp_blk: thr_lo_mv,
*              thr_hi_mv; in high-gain electrons on the channel                - cmp_thr: thr_lo_e,
*              thr_hi_e; shift per 10 mV of VDDA                               - supply_evt
*   delay      SFO step 20 mV over the event threshold to COUT at VDDL/2       - cmp_blk: delay_ns
*   output     COUT 0 / VDDL logic, high when SFO has risen past the threshold
*
* Principle (after "Event-driven dual-gain SOI pixel", section 3, the in-pixel chopper
* comparator with two thresholds): SFO couples through Cc onto node a, a threshold plate p
* couples through Cth onto the same node. With AZ closed and THR selected, stage 1 is shorted
* input to output, so a stores its trip point while SFO sits at the reset level and p at
* VTHR. AZ opens, then THR opens and THL (or THH) closes: a steps down by
* Cth/Ctot*(VTHR-VTHx) and stage 1 flips back through its trip point when SFO has risen by
* Cth/Cc*(VTHR-VTHx); the parasitic of a does not enter this ratio.
*   Chain of polarities: SFO up -> a up -> o1 down -> o2 up -> n3 down -> COUT up.
*
* Supply reference: the channel's signal is referred to VDDA (the detector, the hold capacitors
* and the follower's source all return to it), so the comparator is too. Stage 1 is a PMOS with
* its source and well on VDDA: its trip point on a is VDDA - Vsg. The column gives the
* thresholds as VDDA minus offsets (VTHx = VDDA - d_x), and Cc, Cth, the gate of mamp and the
* junctions on a all sit between a and VDDA-referred nodes, so a VDDA step moves a, its trip
* point and the plate together. What is left is a's wire load to VSS: estimated at 4 of about
* 60 fF before the layout (a 10 mV step moving the threshold by about 1 mV at SFO, about 4 e-,
* against the step's sign); extracted from the drawn cell, 1.05 fF of the 9.8 fF of a's wiring
* (the rest on VDDA, SFO and p: spice/lc_cmp_est.spice), so by the same ratio about a quarter of
* that (supply_evt not rerun on the drawn cell). The rest of
* bench supply_evt's thr_shift_e is SFO's own move against VDDA.
* The loads are NMOS current sinks at VBN (lc_bias: 1 uA per w=1u l=4u), referred to VSS as a
* sink's current should be; the CSA's load takes a sampled copy (VBNS), so this block's
* switching does not reach it.
*
* Offset: stage 1's offset is stored on a by the auto-zero. Stage 2 uses half the stage-1
* input width on the same unit load, so at the auto-zero level of o1 it carries half the load's
* current and o2 sits low ('no flag'): it flips only when o1 has fallen about 25 mV
* (n*UT*ln2), about 0.1 mV at a. The AZ switch is a PMOS (a sits about 0.7 to 0.9 V under
* VDDA, where an NMOS would not conduct at slow_cold); its channel charge and gate step on a
* are taken back by a dummy PMOS that is clocked only after the switch has opened (below).
* The dummy is a little over half size, so that what is left moves a down (a few mV at a, the
* no-flag side) at every corner: the offset is then a fixed part of each threshold, in the
* bench's d_x.
*
* Leakage of node a (floats up to 1 ms in the event window): a sees the gate of mamp, the top
* plates of Cc and Cth and the p+ junctions of the AZ switch and its dummy in a VDDA n-well
* (about 0.4 um2 in all, reverse biased by 0.7 to 0.9 V). Their leakage pulls a towards VDDA,
* the flag side: at about 1 fA into about 60 fF a drifts about 17 uV/ms, about 0.1 e- of
* threshold per ms (bench window prints a_drift_mv).
*
* Layout (layout/lc_cmp.py, 63.6 x 44.3 um; signoff/lc_cmp.toml: DRC and LVS clean, SIGNOFF PASS):
* the five unit capacitors in one row in a ring of dummies (both plates on VDDA), Cth in the
* middle, every unit's leads drawn alike; node a with no track of its own, over the VDDA n-well;
* the mux above the array; the VDDL output stage in its own well. Its law on the block alone,
* extracted (bench benches/cmp/law.sp: two plate steps after their own auto-zeros, the real
* follower, 2.5 mV/us ramps), tt / slow_cold / fast_hot, 2026-12-23 (signoff run):
*   slope_err_pct   +0.053 / +0.051 / +0.073 % (slope against Cth/Cc = 1/4)
*   offset_mv       5.81 / 3.24 / 3.92 mV at SFO, of which the ramp's lag is 1.3 to 1.9 mV at tt
*                   (the bench's header); the auto-zero's residual at a -1.7 / -0.6 / -0.9 mV
*                   (scratch copies of the bench). The same bench on this schematic with no
*                   metal: 8.71 / 3.64 / 13.12 mV; with the drawn metal (lc_cmp_est.spice)
*                   8.38 mV at tt, as the schematic's devices keep the kit's pre-layout gate
*                   overlaps (docs/notes/lc-cmp-layout.md).
* The figures below are of the schematic with its former wire estimates (runs before the layout).
*
* Ports: VDDA VDDL VSS SFO VTHR VTHL VTHH AZ AZB THR THRB THL THLB THH THHB VBN COUT
*   AZ/AZB, THx/THxB: VDDA-level controls from lc_ls (AZ high = switch closed).
*   VBN: gate voltage of a diode-connected unit NMOS (w=1u l=4u, 1 uA) at VSS.
*   VTHR VTHL VTHH: VDDA - d_r, VDDA - d_l, VDDA - d_h from the column (benches/thresholds.inc).
*
* Figures of the last runs, tt / slow_cold / fast_hot, 2026-12-23 (project at d6e8de0 with this
* block's benches). lc_cmp is schematic in every run. cmp_thr, supply_evt and accept ran by
* `signoff sim` on the channel as configured (the drawn lc_core extracted, the rest schematic);
* cmp_az by `signoff sim`; cmp_blk and the dc sweep by plain ngspice (the kit's .spiceinit),
* as they are not in the configuration.
*   current        cmp_ua           1.54 / 1.51 / 1.59 uA  (cmp_blk; stage 2 at rest ~0.5 uA)
*   stage 1 gain   t0_db            49.6 / 50.6 / 47.1 dB  (cmp_az, loop gain at 10 Hz in AZ)
*                  peak, dc sweep   50.9 / 50.8 / 51.2 dB  (scratch)
*   stage 2 gain   peak, dc sweep   48.7 / 48.6 / 49.0 dB  (scratch)
*   AZ loop        pm_deg           91.0 / 90.9 / 91.2 deg, ugf_mhz 23.0 / 24.3 / 23.6 (cmp_az)
*   node a in AZ   a_below_vdda     0.80 / 0.91 / 0.72 V under VDDA (cmp_az)
*   AZ residual    inj_mv           -3.2 / -1.2 / -2.3 mV at a, no-flag side (cmp_blk)
*   thresholds     thr_lo_mv        73.3 / 68.3 / 70.9 mV at SFO  (cmp_blk, d_l - d_r = 0.242 V)
*                  thr_hi_mv        567 / 562 / 564 mV at SFO     (cmp_blk, d_h - d_r = 2.203 V)
*                  thr_lo_e         272 / 254 / 262 e-   (cmp_thr; 20 mismatch samples at tt:
*                  thr_hi_e         2177 / 2159 / 2165 e- sigma 2.7 and 10.4 e-)
*   history        thr_hi_hist_e    -0.1 / -0.1 / +0.6 e- (cmp_thr: THH after the event threshold
*                                   against THH on an empty channel)
*   supply         false_flags      0 / 0 / 0 (supply_evt: +10 mV, -10 mV, +100 mV ramp)
*                  thr_shift_e      10.9 / 12.0 / 12.0 e- per 10 mV (supply_evt, limit 20); of it
*                                   about -4 e- is this block (a's wire to VSS), the rest SFO's
*                                   own move, 1.39 x a VDDA step at tt
*   delay          delay_ns         27.5 / 27.0 / 26.7 ns at 20 mV overdrive (cmp_blk)
*   main function  accept misses 0 / 0 / 0, worst_err_pct 0.05 / 0.16 / 0.08 % (accept)

* ---------------------------------------------------------------------------------------
* The drawn cell (layout/lc_cmp.py): this file is its LVS schematic and holds devices only, in
* the sub-blocks of spice/lc_cmp_parts.spice. Its drawn metal is simulated from the extracted
* layout, or, on the schematic, from spice/lc_cmp_est.spice (the same cell with lc_cmp_metal).
.include lc_cmp_parts.spice
.subckt lc_cmp VDDA VDDL VSS SFO VTHR VTHL VTHH AZ AZB THR THRB THL THLB THH THHB VBN COUT
* coupling caps and threshold mux (plate p)
xin  VDDA VSS SFO a VTHR VTHL VTHH THR THRB THL THLB THH THHB p lc_cmp_in_p
* stage 1
xamp VDDA VSS a o1 VBN lc_cmp_amp
* auto-zero switch and dummy (dummy clock dgb)
xaz  VDDA VSS a o1 AZ AZB dgb lc_cmp_az_dg
* stage 2 (o2), down-shift (n3) and COUT
xout VDDA VDDL VSS o1 VBN COUT o2 n3 lc_cmp_out_n
.ends lc_cmp
