* lc_ls_est: lc_ls on the schematic, with its drawn metal at the extracted values
*
* The same devices as spice/lc_ls.spice (the drawn cell, devices only: lc_ls_dev in
* spice/lc_ls_parts.spice) and the metal that layout/lc_ls.py draws, as the kit's cparasitic
* (follows the cap corner). The first estimates, inb 1 fF, xb 1.5 fF and x 1.5 fF to VSS, are
* now the extracted layout's values, split by the net on the other side.
*
* Ports: VDDA VDDL VSS IN OUT OUTB (as lc_ls)
.include lc_ls_parts.spice
* The drawn metal of lc_ls at its extracted values (build/extracted/lc_ls.spice from
* `signoff extract signoff/lc_ls.toml lc_ls` on build/gds/lc_ls.gds, 2026-12-23: each value the
* sum of the extracted wiring capacitances between the two nets, 3 digits; `make metal-check`
* compares them one by one). Pairs on the inner nets inb, xb, x, on IN, OUT and OUTB and
* between them; couplings under 0.03 fF are left out.
.subckt lc_ls_metal VDDA VDDL VSS IN OUT OUTB inb xb x
* inb: the lv drains' Metal1, its jog and its Metal2 up to mdnb's gate over the VSS rail
xcw_inb_g inb VSS cparasitic c=0.656f
xcw_inb_l inb VDDL cparasitic c=0.17f
xcw_inb_in inb IN cparasitic c=0.14f
xcw_inb_x inb x cparasitic c=0.0575f
* the latch nodes: each drain line through the gap, its gate Metal1 and cross-coupling Metal2
xcw_xb_g xb VSS cparasitic c=0.617f
xcw_xb_a xb VDDA cparasitic c=0.59f
xcw_x_g x VSS cparasitic c=0.656f
xcw_x_a x VDDA cparasitic c=0.616f
xcw_x_xb x xb cparasitic c=0.665f
xcw_xb_in xb IN cparasitic c=0.0574f
* IN: its Metal2 from the pin over the rails to mdna's gate (the kit buffer's load)
xcw_in_g IN VSS cparasitic c=0.762f
xcw_in_l IN VDDL cparasitic c=0.292f
* OUT and OUTB: the Metal2 up the tile's edges (the route on to the switches is the channel's)
xcw_out_g OUT VSS cparasitic c=0.312f
xcw_out_a OUT VDDA cparasitic c=0.271f
xcw_out_xb OUT xb cparasitic c=0.0717f
xcw_outb_g OUTB VSS cparasitic c=0.313f
xcw_outb_a OUTB VDDA cparasitic c=0.272f
xcw_outb_x OUTB x cparasitic c=0.0722f
xcw_out_outb OUT OUTB cparasitic c=0.031f
.ends lc_ls_metal
.subckt lc_ls VDDA VDDL VSS IN OUT OUTB
xdev VDDA VDDL VSS IN OUT OUTB inb xb x lc_ls_dev
xmetal VDDA VDDL VSS IN OUT OUTB inb xb x lc_ls_metal
.ends lc_ls
