* lc_cmp_parts: the sub-blocks of the comparator lc_cmp, devices only
*
* Included by spice/lc_cmp.spice (the drawn cell's LVS schematic) and spice/lc_cmp_est.spice
* (the same cell with its drawn metal as the kit's cparasitic), so that the devices are written
* once. The sizes and the reasons for them are those of spice/lc_cmp.spice's header and the
* comments beside each device. The wire-load estimates that these blocks carried (a 4 fF to
* VSS, p 3 fF, o1 2 fF, o2 4 fF, dgb 1 fF, n3 1 fF) have left: the drawn metal replaces them,
* extracted from layout/lc_cmp.py's GDS under signoff, or at its extracted values in
* lc_cmp_metal (spice/lc_cmp_est.spice) for a run on the schematic.
*
* lc_cmp instantiates lc_cmp_in_p, lc_cmp_amp, lc_cmp_az_dg and lc_cmp_out_n, which bring
* the inner nets p, dgb, o2 and n3 out as ports, so that lc_cmp_metal reaches them. The
* benches that build the comparator from its sub-blocks (cmp_az, loop) use lc_cmp_in,
* lc_cmp_az and lc_cmp_out, kept at the end with their ports unchanged: each wraps its
* block and names the inner nets as before (v(xout.o2) still reads o2).

* ---------------------------------------------------------------------------------------
* Input network: Cc, Cth and the threshold mux onto the plate p. Node a = gain-stage input.
.subckt lc_cmp_in_p VDDA VSS SFO A VTHR VTHL VTHH THR THRB THL THLB THH THHB p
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
.ends lc_cmp_in_p

* ---------------------------------------------------------------------------------------
* Gain stage 1: common-source hv PMOS, source and well on VDDA, unit NMOS current-sink load.
.subckt lc_cmp_amp VDDA VSS A O1 VBN
* weak inversion at 1 uA (gm about 25 uS); L=1u for gain ~300 with the L=4u load; 2 um2 gate;
* own well on VDDA, so its trip point a = VDDA - Vsg follows VDDA
xmamp O1 A VDDA VDDA sg13_hv_pmos w=2u l=1u
* unit NMOS (w=1u l=4u) with gate at VBN: 1 uA, long for high output resistance
xmld O1 VBN VSS VSS sg13_hv_nmos w=1u l=4u
.ends lc_cmp_amp

* ---------------------------------------------------------------------------------------
* Auto-zero switch between o1 and a, with its charge-injection dummy on a.
* The switch is a PMOS gated by AZB (closed while AZB is low): a sits about 0.7 to 0.9 V under
* VDDA, where an NMOS gated at VDDA has Vgs about 1.0 V against a Vt of about 1.3 V (slow_cold,
* with body effect) and does not conduct. The dummy PMOS is clocked by dgb, which may fall
* only once AZB is high (switch open) and AZ is low: an inverter of AZB whose pull-down
* returns to AZ. lc_ls raises AZB about 0.7 ns before AZ falls, so dgb falls after the switch
* has opened, whatever the corner.
.subckt lc_cmp_az_dg VDDA VSS A O1 AZ AZB dgb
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
.ends lc_cmp_az_dg

* ---------------------------------------------------------------------------------------
* Stage 2 and the down-shift to the 1.2 V COUT.
.subckt lc_cmp_out_n VDDA VDDL VSS O1 VBN COUT o2 n3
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
.ends lc_cmp_out_n

* ---------------------------------------------------------------------------------------
* The sub-blocks under their former names and ports, for the benches that build lc_cmp from
* its parts; each holds one instance of its block (no devices of its own).
.subckt lc_cmp_in VDDA VSS SFO A VTHR VTHL VTHH THR THRB THL THLB THH THHB
xb VDDA VSS SFO A VTHR VTHL VTHH THR THRB THL THLB THH THHB p lc_cmp_in_p
.ends lc_cmp_in
.subckt lc_cmp_az VDDA VSS A O1 AZ AZB
xb VDDA VSS A O1 AZ AZB dgb lc_cmp_az_dg
.ends lc_cmp_az
.subckt lc_cmp_out VDDA VDDL VSS O1 VBN COUT
xb VDDA VDDL VSS O1 VBN COUT o2 n3 lc_cmp_out_n
.ends lc_cmp_out
