* lc_core_est: lc_core on the schematic, with its drawn metal as estimates
*
* The same three blocks as spice/lc_core.spice (the drawn cell, devices only), and the metal
* that the layout draws, as the kit's cparasitic (follows the cap corner): the fringe
* capacitors C1 and C2, the reset gate's coupling finger and the wire loads. Each value is set
* to the extracted layout's (docs/extraction.md holds the table: estimate, extracted, this
* file), so that a schematic run with the cap corner crossed (signoff/lc_fringe.toml, make
* crossings) applies the corner's spread to the drawn values. Signoff's extraction is made
* once, at nominal: the extracted netlist does not follow the cap corner.
*
* Ports: VDDA VSS DET OUT SFO RSTB GSW GSWB VBN VCN VCP VBP (as lc_core)
.include lc_csa.spice
.include lc_fb.spice
.include lc_sf.spice
* the drawn metal of lc_core, as estimates; a subcircuit of its own so that benches/loop.sp,
* which breaks the loop at OUT inside the core, loads the broken core with the same values
.subckt lc_core_metal VDDA VSS DET OUT SFO RSTB x d1 n1
* C1, high gain: interdigitated Metal2 to Metal4 fringe fingers (effective 0.6 fF with the
* switches' overlaps: about 285 uV/e- held)
xc1 DET OUT cparasitic c=0.55f
* C2, added in low gain, same finger style: C1 + C2 = 3.0 fF
xc2 DET x cparasitic c=2.35f
* reset gate's coupling finger to IN: with the reset switch's channel charge it sets V_LG0
* (lc_fb's header)
xccr RSTB DET cparasitic c=0.6f
* IN wiring over a VDDA-tied n-well plate: 0.5 fF to VDDA, 0.02 fF left to ground
xcw_in_a DET VDDA cparasitic c=0.5f
xcw_in_g DET VSS cparasitic c=0.02f
* x wiring inside its VDDA shield: 0.5 fF to VDDA, 0.05 fF to ground
xcw_x_a x VDDA cparasitic c=0.5f
xcw_x_g x VSS cparasitic c=0.05f
* CSA inner nets: the input device's drain, the load's drain
xcw_d1 d1 VDDA cparasitic c=0.3f
xcw_n1 n1 VSS cparasitic c=0.3f
* OUT wiring to the follower's gate and the feedback network: 1 fF to ground
xcw_out OUT VSS cparasitic c=1f
* SFO: follower to the core's edge (the route to the holds and the comparator is lc_front's)
xcw_sfo SFO VSS cparasitic c=3f
.ends lc_core_metal
.subckt lc_core VDDA VSS DET OUT SFO RSTB GSW GSWB VBN VCN VCP VBP
xcsa VDDA VSS DET OUT VBN VCN VCP d1 n1 lc_csa
xfb VDDA VSS DET OUT RSTB GSW GSWB x lc_fb
xsf VDDA VSS OUT SFO VBP lc_sf
xmetal VDDA VSS DET OUT SFO RSTB x d1 n1 lc_core_metal
.ends lc_core
