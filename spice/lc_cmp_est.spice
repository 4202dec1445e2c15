* lc_cmp_est: lc_cmp on the schematic, with its drawn metal as the kit's cparasitic
*
* The same four blocks as spice/lc_cmp.spice (the drawn cell, devices only, in
* spice/lc_cmp_parts.spice), and the metal that layout/lc_cmp.py draws, as the kit's cparasitic
* (follows the cap corner): one capacitor for each pair of nets, at the sum of Magic's wiring
* capacitances between the two nets in build/extracted/lc_cmp.spice (`signoff extract
* signoff/lc_cmp.toml lc_cmp` on the GDS of 2026-12-23), rounded to 3 digits; `make
* metal-check` compares them one by one. Left out: the supplies' and the bias and threshold
* lines' capacitance to their own rails (VDDA-VSS 7.79 fF, VDDL-VSS 0.97, VBN-VSS 3.08, VBN-VDDA
* 0.08, VTHR, VTHL and VTHH to VDDA 0.20, 0.07 and 0.08) and the pairs under 10 aF.
* The estimates that the blocks carried before the layout, and the extracted total of each net
* (wiring only, all pairs): a 4 fF to VSS (extracted 9.82 fF in all, 1.05 of it to VSS), p 3 fF
* (4.25), o1 2 fF (3.98), o2 4 fF (7.46), dgb 1 fF (3.77), n3 1 fF (6.09).
* A subcircuit of its own, so that the benches that build the comparator from its sub-blocks
* (cmp_az, loop) can load them with the same values.
*
* Ports of lc_cmp: VDDA VDDL VSS SFO VTHR VTHL VTHH AZ AZB THR THRB THL THLB THH THHB VBN COUT;
* of lc_cmp_metal: the same, then the inner nets a o1 p dgb o2 n3
.include lc_cmp_parts.spice
.subckt lc_cmp_metal VDDA VDDL VSS SFO VTHR VTHL VTHH AZ AZB THR THRB THL THLB THH THHB VBN COUT a o1 p dgb o2 n3
* node a (floats after the auto-zero): the top plates' tabs and islands, its Metal4 line, the
* zone and the devices' own strips; to VDDA over the frame and the n-well; to SFO and p beyond the
* unit capacitors in the units' ratio (2.135 : 0.539 = 3.96); to VSS the fringe that Magic puts
* on the substrate; the control lines only through the devices' own gates
xcw_a_vdda a VDDA cparasitic c=5.93f
xcw_a_sfo a SFO cparasitic c=2.14f
xcw_a_vss a VSS cparasitic c=1.05f
xcw_a_p a p cparasitic c=0.539f
xcw_a_o1 a o1 cparasitic c=0.116f
xcw_a_dgb a dgb cparasitic c=0.0271f
xcw_a_azb a AZB cparasitic c=0.0242f
* the plate p: its lead, the p zone and the mux's p strips; the mux's gates and the threshold lines
xcw_p_vdda p VDDA cparasitic c=1.9f
xcw_p_vss p VSS cparasitic c=0.746f
xcw_p_sfo p SFO cparasitic c=0.549f
xcw_p_vthl p VTHL cparasitic c=0.143f
xcw_p_vthr p VTHR cparasitic c=0.136f
xcw_p_vthh p VTHH cparasitic c=0.112f
xcw_p_thr p THR cparasitic c=0.0247f
xcw_p_thl p THL cparasitic c=0.0247f
xcw_p_thhb p THHB cparasitic c=0.0237f
xcw_p_thlb p THLB cparasitic c=0.0236f
xcw_p_thh p THH cparasitic c=0.0135f
xcw_p_thrb p THRB cparasitic c=0.0123f
* SFO: the four Cc leads, their bar, the plates' edges
xcw_sfo_vdda SFO VDDA cparasitic c=5.72f
xcw_sfo_vss SFO VSS cparasitic c=0.777f
xcw_sfo_vthr SFO VTHR cparasitic c=0.103f
xcw_sfo_vthl SFO VTHL cparasitic c=0.0226f
xcw_sfo_vthh SFO VTHH cparasitic c=0.0204f
* stage 1's output o1: the strap, one stub, a short track
xcw_o1_vss o1 VSS cparasitic c=1.92f
xcw_o1_vdda o1 VDDA cparasitic c=1.45f
xcw_o1_o2 o1 o2 cparasitic c=0.277f
xcw_o1_vbn o1 VBN cparasitic c=0.171f
xcw_o1_azb o1 AZB cparasitic c=0.0544f
* stage 2's output o2: its track to the loads and the down-shift
xcw_o2_vss o2 VSS cparasitic c=3.85f
xcw_o2_n3 o2 n3 cparasitic c=1.31f
xcw_o2_vddl o2 VDDL cparasitic c=1.23f
xcw_o2_vbn o2 VBN cparasitic c=0.621f
xcw_o2_vdda o2 VDDA cparasitic c=0.121f
xcw_o2_cout o2 COUT cparasitic c=0.0541f
* the down-shift's output n3
xcw_n3_vss n3 VSS cparasitic c=2.25f
xcw_n3_vddl n3 VDDL cparasitic c=1.96f
xcw_n3_cout n3 COUT cparasitic c=0.553f
* the dummy clock dgb: its track beside AZ, the gates of the dummy
xcw_dgb_vss dgb VSS cparasitic c=1.63f
xcw_dgb_azb dgb AZB cparasitic c=1.42f
xcw_dgb_vdda dgb VDDA cparasitic c=0.676f
xcw_dgb_az dgb AZ cparasitic c=0.0184f
* the auto-zero's control lines inside the cell (their edges set the auto-zero's residual)
xcw_azb_vss AZB VSS cparasitic c=2.57f
xcw_azb_vdda AZB VDDA cparasitic c=0.917f
xcw_azb_az AZB AZ cparasitic c=0.342f
xcw_az_vss AZ VSS cparasitic c=0.51f
xcw_az_vdda AZ VDDA cparasitic c=0.0147f
* COUT
xcw_cout_vddl COUT VDDL cparasitic c=1.39f
xcw_cout_vss COUT VSS cparasitic c=1.03f
* the mux's control lines and the threshold lines: couplings of each switching line to the held
* thresholds, and each line's load
xcw_thr_vss THR VSS cparasitic c=0.463f
xcw_thr_vthr THR VTHR cparasitic c=0.395f
xcw_thr_thl THR THL cparasitic c=0.109f
xcw_thr_vthh THR VTHH cparasitic c=0.0734f
xcw_thr_thhb THR THHB cparasitic c=0.029f
xcw_thr_vdda THR VDDA cparasitic c=0.0265f
xcw_thr_vthl THR VTHL cparasitic c=0.0235f
xcw_thrb_vthr THRB VTHR cparasitic c=0.359f
xcw_thrb_vdda THRB VDDA cparasitic c=0.343f
xcw_thrb_vss THRB VSS cparasitic c=0.186f
xcw_thrb_thlb THRB THLB cparasitic c=0.0457f
xcw_thl_vthl THL VTHL cparasitic c=0.572f
xcw_thl_vss THL VSS cparasitic c=0.448f
xcw_thl_thh THL THH cparasitic c=0.109f
xcw_thl_vthr THL VTHR cparasitic c=0.0432f
xcw_thl_vthh THL VTHH cparasitic c=0.0352f
xcw_thlb_vthl THLB VTHL cparasitic c=0.505f
xcw_thlb_vdda THLB VDDA cparasitic c=0.23f
xcw_thlb_vss THLB VSS cparasitic c=0.22f
xcw_thlb_vthr THLB VTHR cparasitic c=0.0644f
xcw_thlb_thhb THLB THHB cparasitic c=0.0457f
xcw_thh_vthh THH VTHH cparasitic c=0.76f
xcw_thh_vss THH VSS cparasitic c=0.589f
xcw_thh_vthl THH VTHL cparasitic c=0.0633f
xcw_thh_vdda THH VDDA cparasitic c=0.0134f
xcw_thhb_vthh THHB VTHH cparasitic c=0.654f
xcw_thhb_vss THHB VSS cparasitic c=0.256f
xcw_thhb_vdda THHB VDDA cparasitic c=0.222f
xcw_thhb_vthl THHB VTHL cparasitic c=0.0728f
xcw_thhb_vthr THHB VTHR cparasitic c=0.0259f
xcw_vthr_vthl VTHR VTHL cparasitic c=0.557f
xcw_vthr_vss VTHR VSS cparasitic c=0.256f
xcw_vthr_vthh VTHR VTHH cparasitic c=0.0293f
xcw_vthl_vthh VTHL VTHH cparasitic c=0.51f
xcw_vthl_vss VTHL VSS cparasitic c=0.294f
xcw_vthh_vss VTHH VSS cparasitic c=0.626f
.ends lc_cmp_metal
.subckt lc_cmp VDDA VDDL VSS SFO VTHR VTHL VTHH AZ AZB THR THRB THL THLB THH THHB VBN COUT
xin  VDDA VSS SFO a VTHR VTHL VTHH THR THRB THL THLB THH THHB p lc_cmp_in_p
xamp VDDA VSS a o1 VBN lc_cmp_amp
xaz  VDDA VSS a o1 AZ AZB dgb lc_cmp_az_dg
xout VDDA VDDL VSS o1 VBN COUT o2 n3 lc_cmp_out_n
xmetal VDDA VDDL VSS SFO VTHR VTHL VTHH AZ AZB THR THRB THL THLB THH THHB VBN COUT a o1 p dgb o2 n3 lc_cmp_metal
.ends lc_cmp
