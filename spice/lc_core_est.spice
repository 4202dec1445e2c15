* lc_core_est: lc_core on the schematic, with its drawn metal as estimates
*
* The same three blocks as spice/lc_core.spice (the drawn cell, devices only), and the metal
* that the layout draws, as the kit's cparasitic (follows the cap corner): the fringe
* capacitors C1 and C2, the reset gate's coupling finger and the wire loads. The first
* estimates (C1 0.55, C2 2.35, the coupling 0.6 fF, IN 0.5 fF to VDDA and 0.02 to VSS, x 0.5
* and 0.05, OUT 1 fF, SFO 3 fF) are now the extracted layout's values (docs/extraction.md holds
* both), so that a schematic run with the cap corner crossed (signoff/lc_fringe.toml, make
* crossings) applies the corner's spread to the drawn values. Signoff's extraction is made
* once, at nominal: the extracted netlist does not follow the cap corner.
*
* Ports: VDDA VSS DET OUT SFO RSTB GSW GSWB VBN VCN VCP VBP (as lc_core)
.include lc_csa.spice
.include lc_fb.spice
.include lc_sf.spice
* The drawn metal of lc_core at its extracted values (build/extracted/lc_core.spice of the layout
* of 2026-12-23: each value the sum of the extracted wiring capacitances between the two nets,
* rounded to 3 digits; `make metal-check` compares them one by one, docs/extraction.md holds the
* table). Pairs on DET, x, OUT, SFO and the CSA's inner nets; the bias lines' capacitances to
* their rails (decoupling) are left out. A subcircuit of its own so that benches/loop.sp, which
* breaks the loop at OUT inside the core, loads the broken core with the same values.
.subckt lc_core_metal VDDA VSS DET OUT SFO RSTB GSW VBN VCN x d1 n1
* C1, high gain: the OUT finger under a DET finger, the reset switch's strips and the stubs
xc1 DET OUT cparasitic c=0.604f
* C2, added in low gain: the x and DET fingers of the fringe block (C1 + C2 = 3.0 fF)
xc2 DET x cparasitic c=2.4f
* the reset gate's coupling finger to IN, its spine, and the reset device's gate beside its DET
* strip: with the reset switch's channel charge it sets V_LG0 (lc_fb's header)
xccr RSTB DET cparasitic c=0.967f
* IN (DET): its lines over the VDDA n-well; what is left to VSS is fringe to the substrate
* through the well (Magic's model), over the 0.05 fF budget
xcw_det_a DET VDDA cparasitic c=2.11f
xcw_det_g DET VSS cparasitic c=0.116f
xcw_det_d1 DET d1 cparasitic c=0.107f
* x: its spine and the shield MIM's plate; to VSS, the wiring over the substrate
xcw_x_a x VDDA cparasitic c=3.65f
xcw_x_g x VSS cparasitic c=1.95f
xcw_x_out x OUT cparasitic c=0.065f
xcw_x_gsw x GSW cparasitic c=0.0251f
xcw_x_vcn x VCN cparasitic c=0.0454f
xcw_x_n1 x n1 cparasitic c=0.00768f
* OUT: its stubs, the channels' tracks and the OUT MIM's plate edges
xcw_out_g OUT VSS cparasitic c=9.25f
xcw_out_a OUT VDDA cparasitic c=2.14f
xcw_out_rstb OUT RSTB cparasitic c=2.78f
xcw_out_n1 OUT n1 cparasitic c=3.65f
xcw_out_sfo OUT SFO cparasitic c=1.73f
xcw_out_d1 OUT d1 cparasitic c=0.954f
xcw_out_gsw OUT GSW cparasitic c=0.835f
xcw_out_vcn OUT VCN cparasitic c=1.38f
* SFO: the follower's stubs and the reservoir MIM's plate edges (the route to the holds and
* the comparator is lc_front's)
xcw_sfo_g SFO VSS cparasitic c=4.1f
xcw_sfo_a SFO VDDA cparasitic c=2.8f
* CSA inner nets: the input device's drain d1, the load's drain n1
xcw_d1_a d1 VDDA cparasitic c=1.34f
xcw_n1_g n1 VSS cparasitic c=6.02f
xcw_n1_vcn n1 VCN cparasitic c=1.28f
xcw_n1_vbn n1 VBN cparasitic c=0.513f
.ends lc_core_metal
.subckt lc_core VDDA VSS DET OUT SFO RSTB GSW GSWB VBN VCN VCP VBP
xcsa VDDA VSS DET OUT VBN VCN VCP d1 n1 lc_csa
xfb VDDA VSS DET OUT RSTB GSW GSWB x lc_fb
xsf VDDA VSS OUT SFO VBP lc_sf
xmetal VDDA VSS DET OUT SFO RSTB GSW VBN VCN x d1 n1 lc_core_metal
.ends lc_core
