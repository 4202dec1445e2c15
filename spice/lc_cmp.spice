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
* point and the plate together. What is left is a's wire load to VSS (about 4 of about 60 fF):
* a 10 mV step moves the threshold by about 1 mV at SFO, about 4 e-, against the step's sign;
* the rest of bench supply_evt's thr_shift_e is SFO's own move against VDDA.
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
* Input network: Cc, Cth and the threshold mux onto the plate p. Node a = gain-stage input.
.subckt lc_cmp_in VDDA VSS SFO A VTHR VTHL VTHH THR THRB THL THLB THH THHB
* Cc = 4 unit cmim (2.6u x 2.6u, about 10.6 fF each) = about 42 fF; top plates on a. Small,
* so that the high-threshold plate's 2.0 V step (VTHL to VTHH) pushes only about 16 fC onto SFO
xcc1 A SFO cap_cmim w=2.6u l=2.6u
* Cc unit 2 of 4 (ratio by identical units: Cth/Cc = 1/4 without edge error)
xcc2 A SFO cap_cmim w=2.6u l=2.6u
* Cc unit 3 of 4
xcc3 A SFO cap_cmim w=2.6u l=2.6u
* Cc unit 4 of 4
xcc4 A SFO cap_cmim w=2.6u l=2.6u
* Cth = 1 unit: SFO threshold = (VTHR-VTHx)/4; the unit's area mismatch (1 % / sqrt(um2 of
* one unit)) is about 0.4 %
xcth A p cap_cmim w=2.6u l=2.6u
* THR gate, NMOS half: VTHR sits about 0.3 V under VDDA, where it hardly conducts; kept so that
* the gate passes any level the column may set
xmtrn p THR  VTHR VSS  sg13_hv_nmos w=0.6u l=0.45u
* THR gate, PMOS half: carries VTHR near the top of the range; Ron ~ 10 kohm into 15 fF
xmtrp p THRB VTHR VDDA sg13_hv_pmos w=0.6u l=0.4u
* THL gate, NMOS half: as THR
xmtln p THL  VTHL VSS  sg13_hv_nmos w=0.6u l=0.45u
* THL gate, PMOS half: VTHL sits about 0.54 V under VDDA, PMOS conducts it
xmtlp p THLB VTHL VDDA sg13_hv_pmos w=0.6u l=0.4u
* THH gate, NMOS half: VTHH sits 0.5 to 1.1 V over VSS, NMOS conducts it
xmthn p THH  VTHH VSS  sg13_hv_nmos w=0.6u l=0.45u
* THH gate, PMOS half: completes the gate for a VTHH set higher
xmthp p THHB VTHH VDDA sg13_hv_pmos w=0.6u l=0.4u
* wire load of a: gate lead of mamp, AZ switch and cap top plates (estimate); the one
* capacitance of a to VSS, so it sets what a VDDA step leaves on the threshold
xcwa A VSS cparasitic c=4f
* wire load of the plate p: three switches and the Cth bottom plate lead (estimate)
xcwp p VSS cparasitic c=3f
.ends lc_cmp_in

* ---------------------------------------------------------------------------------------
* Gain stage 1: common-source hv PMOS, source and well on VDDA, unit NMOS current-sink load.
.subckt lc_cmp_amp VDDA VSS A O1 VBN
* weak inversion at 1 uA (gm about 25 uS); L=1u for gain ~300 with the L=4u load; 2 um2 gate;
* own well on VDDA, so its trip point a = VDDA - Vsg follows VDDA
xmamp O1 A VDDA VDDA sg13_hv_pmos w=2u l=1u
* unit NMOS (w=1u l=4u) with gate at VBN: 1 uA, long for high output resistance
xmld O1 VBN VSS VSS sg13_hv_nmos w=1u l=4u
* wire load of o1: lead to the AZ switch and to stage 2 (estimate)
xcwo1 O1 VSS cparasitic c=2f
.ends lc_cmp_amp

* ---------------------------------------------------------------------------------------
* Auto-zero switch between o1 and a, with its charge-injection dummy on a.
* The switch is a PMOS gated by AZB (closed while AZB is low): a sits about 0.7 to 0.9 V under
* VDDA, where an NMOS gated at VDDA has Vgs about 1.0 V against a Vt of about 1.3 V (slow_cold,
* with body effect) and does not conduct. The dummy PMOS is clocked by dgb, which may fall
* only once AZB is high (switch open) and AZ is low: an inverter of AZB whose pull-down
* returns to AZ. lc_ls raises AZB about 0.7 ns before AZ falls, so dgb falls after the switch
* has opened, whatever the corner.
.subckt lc_cmp_az VDDA VSS A O1 AZ AZB
* PMOS switch: on with AZB low, Vsg = a (2.0 to 2.9 V); Ron well under 100 kohm at slow_cold
* (the loop's second pole stays far above its unity-gain frequency: bench cmp_az)
xmaz O1 AZB A VDDA sg13_hv_pmos w=0.6u l=0.4u
* dummy, drain and source on a, clocked by dgb: takes back the part of the switch's channel
* charge and its gate step that land on a when the switch opens; w=0.4u (not half, 0.3u) so
* that the rest moves a down at every corner (scratch runs of cmp_blk: +0.2 to +3.4 mV with
* 0.3u, -1.4 to -3.5 mV with 0.4u over tt, slow_cold, fast_hot)
xmazd A dgb A VDDA sg13_hv_pmos w=0.4u l=0.4u
* dummy clock pull-up: holds dgb at VDDA (dummy off) while AZB is low (switch closed)
xmdgp dgb AZB VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u
* dummy clock pull-down into AZ: conducts once AZB is high and pulls dgb low only as AZ falls;
* narrow and long, so dgb falls over about a nanosecond after AZ
xmdgn dgb AZB AZ VSS sg13_hv_nmos w=0.3u l=2u
* wire load of dgb (estimate)
xcwdg dgb VSS cparasitic c=1f
.ends lc_cmp_az

* ---------------------------------------------------------------------------------------
* Stage 2 and the down-shift to the 1.2 V COUT.
.subckt lc_cmp_out VDDA VDDL VSS O1 VBN COUT
* stage 2 input: half the width of mamp at the same L and Vsg, so at o1's auto-zero level it
* carries half the load's current and holds o2 low; it flips when o1 falls about n*UT*ln2
xmamp2 o2 O1 VDDA VDDA sg13_hv_pmos w=1u l=1u
* stage 2 load: unit NMOS at VBN, 1 uA
xmld2 o2 VBN VSS VSS sg13_hv_nmos w=1u l=4u
* down-shift inverter on VDDL with a VDDA-level gate (o2): hv devices, drains stay <= VDDL;
* PMOS source at VDDL: on at o2 = 0 (Vsg = VDDL), firmly off at o2 = VDDA (Vgs = +2 V)
xmdsp n3 o2 VDDL VDDL sg13_hv_pmos w=1u l=0.4u
* down-shift NMOS: trip about 0.5 V, far above o2's resting level (under 0.1 V)
xmdsn n3 o2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* COUT driver, lv on VDDL: gate n3 stays within 0..VDDL
xmop COUT n3 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u
* COUT driver NMOS: half the PMOS width
xmon COUT n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* wire load of o2: its route and the down-shift's two gates (estimate, 4 fF; at 2 fF one
* mismatch sample of cmp_thr stopped with 'timestep too small' at o2 as COUT fell)
xcwo2 o2 VSS cparasitic c=4f
* wire load of n3 (estimate)
xcwn3 n3 VSS cparasitic c=1f
.ends lc_cmp_out

* ---------------------------------------------------------------------------------------
.subckt lc_cmp VDDA VDDL VSS SFO VTHR VTHL VTHH AZ AZB THR THRB THL THLB THH THHB VBN COUT
* coupling caps and threshold mux
xin  VDDA VSS SFO a VTHR VTHL VTHH THR THRB THL THLB THH THHB lc_cmp_in
* stage 1
xamp VDDA VSS a o1 VBN lc_cmp_amp
* auto-zero switch and dummy
xaz  VDDA VSS a o1 AZ AZB lc_cmp_az
* stage 2, down-shift and COUT
xout VDDA VDDL VSS o1 VBN COUT lc_cmp_out
.ends lc_cmp
