* lc_bias_est: lc_bias on the schematic, with its drawn metal at the extracted values
*
* The same devices as spice/lc_bias.spice (the drawn cell, devices only: lc_bias_dev in
* spice/lc_bias_parts.spice) and the metal that layout/lc_bias.py draws, as the kit's cparasitic
* (follows the cap corner). The schematic carried no estimate of this block's own metal (the
* channel's lines between the blocks are lc_front's).
*
* Ports: VDDA VSS IREF RST VBN VBNS VCN VCP VBP (as lc_bias)
.include lc_bias_parts.spice
* The drawn metal of lc_bias at its extracted values (build/extracted/lc_bias.spice from
* `signoff extract signoff/lc_bias.toml lc_bias` on build/gds/lc_bias.gds, 2026-12-23: each value
* the sum of the extracted wiring capacitances between the two nets, 3 digits; `make
* metal-check` compares them one by one). Kept: every pair of the held node VBNS and of the
* switching RST, IREF's, the bias lines' capacitance to the other rail (what a supply step
* moves) and between each other. Left out: each bias line to its own rail (beside its MIM),
* VDDA to VSS, and the rppd body's own node (60 aF to VSS, which Magic writes as a floating net).
.subckt lc_bias_metal VDDA VSS IREF RST VBN VBNS VCN VCP VBP
* VBNS, held from the reset's end: its track, the switch's stub and the MIM's island
xcw_vbns_g VBNS VSS cparasitic c=2.87f
xcw_vbns_vbn VBNS VBN cparasitic c=0.814f
xcw_vbns_vcn VBNS VCN cparasitic c=0.288f
xcw_vbns_vcp VBNS VCP cparasitic c=0.252f
xcw_vbns_a VBNS VDDA cparasitic c=0.111f
xcw_vbns_vbp VBNS VBP cparasitic c=0.0143f
* RST: from its pin at the bottom edge up to the switch's gate (beside the switch only)
xcw_rst_vbns RST VBNS cparasitic c=0.0141f
xcw_rst_g RST VSS cparasitic c=0.418f
xcw_rst_iref RST IREF cparasitic c=0.117f
xcw_rst_vbn RST VBN cparasitic c=0.0114f
* IREF: from its pin to the rppd's lower head
xcw_iref_g IREF VSS cparasitic c=0.344f
* the bias lines to the other rail
xcw_vcp_g VCP VSS cparasitic c=2.9f
xcw_vbp_g VBP VSS cparasitic c=1.87f
xcw_vcn_a VCN VDDA cparasitic c=0.189f
xcw_vbn_a VBN VDDA cparasitic c=0.0327f
* between the bias lines (neighbouring tracks and crossings)
xcw_vbp_vcp VBP VCP cparasitic c=1.65f
xcw_vbn_vcn VBN VCN cparasitic c=1.56f
xcw_vbp_vcn VBP VCN cparasitic c=0.736f
xcw_vbn_vbp VBN VBP cparasitic c=0.525f
xcw_vcn_vcp VCN VCP cparasitic c=0.396f
xcw_vbn_vcp VBN VCP cparasitic c=0.31f
.ends lc_bias_metal
.subckt lc_bias VDDA VSS IREF RST VBN VBNS VCN VCP VBP
xdev VDDA VSS IREF RST VBN VBNS VCN VCP VBP lc_bias_dev
xmetal VDDA VSS IREF RST VBN VBNS VCN VCP VBP lc_bias_metal
.ends lc_bias
