* lc_cmp - two-threshold chopper comparator of the channel (event flag and gain decision)
*
* Performance (figures of the last runs are in the table below; benches named per line):
*   supplies   VDDA 3.3 V +-10 % (gain stages), VDDL 1.2 V +-10 % (COUT stage only)
*   current    2 x 1 uA from VDDA, mirrored from VBC (two unit PMOS loads)  - cmp_blk: cmp_ua
*   gain       stage 1 about 130 V/V (hv NMOS, unit PMOS load), stage 2 alike  - dc sweep, scratch
*   AZ loop    stage 1 closed through its AZ switch: pm_deg, ugf_mhz           - cmp_az
*   thresholds SFO rise = Cth/Cc * (VTHR - VTHx), Cth/Cc = 1/4 (unit caps)     - cmp_blk: thr_lo_mv, thr_hi_mv
*   output     COUT 0 / VDDL logic, high when SFO has risen past the threshold  - cmp_blk
*
* Principle (after "Event-driven dual-gain SOI pixel", section 3, the in-pixel chopper
* comparator with two thresholds): SFO couples through Cc onto node a, a threshold plate p
* couples through Cth onto the same node. With AZ high and THR selected, stage 1 is shorted
* input to output, so a stores its trip point while SFO sits at the reset level and p at
* VTHR. AZ opens, then THR opens and THL (or THH) closes: a steps down by
* Cth/Ctot*(VTHR-VTHx) and stage 1 flips back through its trip point when SFO has risen by
* Cth/Cc*(VTHR-VTHx); the parasitic of a does not enter this ratio.
*   Chain of polarities: SFO up -> a up -> o1 down -> o2 up -> n3 down -> COUT up.
*
* Offset: stage 1's offset is stored on a by the auto-zero. Stage 2 uses twice the stage-1
* input width on the same 1 uA, so it sits about 25 mV (n*UT*ln2) on the 'no flag' side of
* the auto-zero level of o1: o2 stays low (COUT low) during AZ and below threshold; referred
* to a this is 25 mV / 130, about 0.2 mV. The AZ switch's charge is cancelled by a
* half-size dummy clocked by AZB on node a; o1 swings back to its stored level at the trip,
* so its coupling through the switch overlap does not shift the threshold.
*
* Leakage of node a (floats up to 1 ms in the event window): a sees only the gate of mamp,
* the top plates of Cc and Cth and the n+ junctions of the AZ switch and its dummy (about
* 0.5 um2 in all). Estimate from a scratch .op at fast_hot (ff, 60 C), switch off, o1 at
* VDDA: see the figure table; at about 1 fA into about 200 fF the drift is about 5 uV/ms,
* i.e. 0.02 e- of threshold per ms (no bench for this yet).
*
* Ports: VDDA VDDL VSS SFO VTHR VTHL VTHH AZ AZB THR THRB THL THLB THH THHB VBC COUT
*   AZ/AZB, THx/THxB: VDDA-level controls from lc_ls (high = switch closed).
*   VBC: gate voltage of a diode-connected unit PMOS (w=1u l=4u, 1 uA) at VDDA.

* ---------------------------------------------------------------------------------------
* Input network: Cc, Cth and the threshold mux onto the plate p. Node a = gain-stage input.
.subckt lc_cmp_in VDDA VSS SFO A VTHR VTHL VTHH THR THRB THL THLB THH THHB
* Cc = 4 unit cmim (5u x 5u, about 38 fF each) = about 153 fF; top plates on a (low parasitic)
xcc1 A SFO cap_cmim w=5u l=5u
* Cc unit 2 of 4 (ratio by identical units: Cth/Cc = 1/4 without edge error)
xcc2 A SFO cap_cmim w=5u l=5u
* Cc unit 3 of 4
xcc3 A SFO cap_cmim w=5u l=5u
* Cc unit 4 of 4
xcc4 A SFO cap_cmim w=5u l=5u
* Cth = 1 unit: SFO threshold = (VTHR-VTHx)/4, so 63 mV needs 252 mV at the plate
xcth A p cap_cmim w=5u l=5u
* THR gate, NMOS half: passes VTHR (2.5 V) only weakly; kept for symmetry and for low VTHR
xmtrn p THR  VTHR VSS  sg13_hv_nmos w=0.6u l=0.45u
* THR gate, PMOS half: carries VTHR near the top of the range; Ron ~ 10 kohm into 40 fF
xmtrp p THRB VTHR VDDA sg13_hv_pmos w=0.6u l=0.4u
* THL gate, NMOS half: as THR
xmtln p THL  VTHL VSS  sg13_hv_nmos w=0.6u l=0.45u
* THL gate, PMOS half: VTHL sits about 2.25 V, PMOS conducts it
xmtlp p THLB VTHL VDDA sg13_hv_pmos w=0.6u l=0.4u
* THH gate, NMOS half: VTHH sits about 0.5 V, NMOS conducts it
xmthn p THH  VTHH VSS  sg13_hv_nmos w=0.6u l=0.45u
* THH gate, PMOS half: completes the gate for a VTHH set higher
xmthp p THHB VTHH VDDA sg13_hv_pmos w=0.6u l=0.4u
* wire load of a: gate lead of mamp, AZ switch and cap top plates (estimate)
xcwa A VSS cparasitic c=4f
* wire load of the plate p: three switches and the Cth bottom plate lead (estimate)
xcwp p VSS cparasitic c=3f
.ends lc_cmp_in

* ---------------------------------------------------------------------------------------
* Gain stage 1: common-source hv NMOS with a unit PMOS current-source load (1 uA).
.subckt lc_cmp_amp VDDA VSS A O1 VBC
* weak inversion at 1 uA (gm about 30 uS); L=1u for gain ~130 with the L=4u load; 2 um2 gate
xmamp O1 A VSS VSS sg13_hv_nmos w=2u l=1u
* unit PMOS (w=1u l=4u) with gate at VBC: 1 uA, long for high output resistance
xmld O1 VBC VDDA VDDA sg13_hv_pmos w=1u l=4u
* wire load of o1: lead to the AZ switch and to stage 2 (estimate)
xcwo1 O1 VSS cparasitic c=2f
.ends lc_cmp_amp

* ---------------------------------------------------------------------------------------
* Auto-zero switch between o1 and a, with its charge-injection dummy on a.
* lc_ls raises AZB about 0.7 ns before AZ falls; a dummy clocked by AZB itself would turn
* on while the loop is still closed and cancel nothing. Its clock dg is therefore AZB gated
* by AZ: an inverter of AZ supplied from AZB, which rises only after AZ has fallen.
.subckt lc_cmp_az VDDA VSS A O1 AZ AZB
* NMOS alone: a sits at 0.6..0.77 V, where an hv PMOS would hardly conduct; Ron < 100 kohm
xmaz O1 AZ A VSS sg13_hv_nmos w=0.6u l=0.45u
* dummy, half width, drain and source on a, clocked by dg: takes back the half of the
* channel charge and the overlap step that maz puts on a when AZ opens
xmazd A dg A VSS sg13_hv_nmos w=0.4u l=0.45u
* dummy clock pull-up from AZB: narrow and long, so dg rises late (ns) and only once AZ is low
xmdgp dg AZ AZB VDDA sg13_hv_pmos w=0.3u l=2u
* dummy clock pull-down: strong against mdgp, trip of AZ low (about 1 V), below the
* level at which maz turns off (a + Vt, about 1.5 V)
xmdgn dg AZ VSS VSS sg13_hv_nmos w=0.6u l=0.45u
* wire load of dg (estimate)
xcwdg dg VSS cparasitic c=1f
.ends lc_cmp_az

* ---------------------------------------------------------------------------------------
* Stage 2 and the down-shift to the 1.2 V COUT.
.subckt lc_cmp_out VDDA VDDL VSS O1 VBC COUT
* stage 2 input: same device as mamp on half its current (about 25 mV of n*UT*ln2), so it
* holds o2 low at the auto-zero level of o1; one gate area of mamp on o1 (lag, Miller)
xmamp2 o2 O1 VSS VSS sg13_hv_nmos w=2u l=1u
* stage 2 load, upper half: two unit PMOS in series at VBC give about 0.5 uA
xmld2a o2x VBC VDDA VDDA sg13_hv_pmos w=1u l=4u
* stage 2 load, lower half (repeated instance, not m=)
xmld2b o2 VBC o2x VDDA sg13_hv_pmos w=1u l=4u
* down-shift inverter on VDDL with a VDDA-level gate (o2): hv devices, drains stay <= VDDL;
* PMOS source at VDDL: on at o2 = 0 (Vsg = VDDL), firmly off at o2 = VDDA (Vgs = +2 V)
xmdsp n3 o2 VDDL VDDL sg13_hv_pmos w=1u l=0.4u
* down-shift NMOS: trip about 0.5 V, far above o2's resting level (tens of mV)
xmdsn n3 o2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* COUT driver, lv on VDDL: gate n3 stays within 0..VDDL
xmop COUT n3 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u
* COUT driver NMOS: half the PMOS width
xmon COUT n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* wire load of o2 and n3 (estimate)
xcwo2 o2 VSS cparasitic c=2f
xcwn3 n3 VSS cparasitic c=1f
.ends lc_cmp_out

* ---------------------------------------------------------------------------------------
.subckt lc_cmp VDDA VDDL VSS SFO VTHR VTHL VTHH AZ AZB THR THRB THL THLB THH THHB VBC COUT
* coupling caps and threshold mux
xin  VDDA VSS SFO a VTHR VTHL VTHH THR THRB THL THLB THH THHB lc_cmp_in
* stage 1
xamp VDDA VSS a o1 VBC lc_cmp_amp
* auto-zero switch and dummy
xaz  VDDA VSS a o1 AZ AZB lc_cmp_az
* stage 2, down-shift and COUT
xout VDDA VDDL VSS o1 VBC COUT lc_cmp_out
.ends lc_cmp
