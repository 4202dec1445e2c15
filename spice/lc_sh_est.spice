* lc_sh_est: lc_sh on the schematic, with its drawn metal at the extracted values
*
* The same three cells as spice/lc_sh.spice (the drawn block, devices only: lc_sh_cell from
* spice/lc_sh_parts.spice), and the metal that layout/lc_sh.py draws, as the kit's cparasitic
* (follows the cap corner). The first estimate was one wire load a cell, 0.5 fF from H to VSS.
* Signoff's extraction is made once, at nominal: the extracted netlist does not follow the cap
* corner, this file does.
*
* Ports: VDDA VSS SFO SRL SRLB SRH SRHB SS SSB HRL HRH HS (as lc_sh)
.include lc_sh_parts.spice
* The drawn metal of lc_sh at its extracted values (build/extracted/lc_sh.spice from
* `signoff extract signoff/lc_sh.toml lc_sh`: each value the sum of the extracted wiring
* capacitances between the two nets, rounded to 3 digits; `make metal-check` compares them one
* by one). The three cells read alike: no H couples to another cell's control or hold node.
* Left out: VDDA to VSS (6.3 fF, rail to rail).
.subckt lc_sh_metal VDDA VSS SFO SRL SRLB SRH SRHB SS SSB HRL HRH HS
* the hold nodes: each over its own VDDA plate (the MIM's bottom plate, a TopMetal1 VDDA ring
* round its top plate, the Metal5 plane and the n-well under its column); to VSS, what is left
* of its switches' strips and column over the substrate (budget 1 fF, first estimate 0.5 fF)
xcw_hrl_a HRL VDDA cparasitic c=4.96f
xcw_hrl_g HRL VSS cparasitic c=0.226f
xcw_hrh_a HRH VDDA cparasitic c=4.96f
xcw_hrh_g HRH VSS cparasitic c=0.226f
xcw_hs_a HS VDDA cparasitic c=4.96f
xcw_hs_g HS VSS cparasitic c=0.226f
* HRL: its own switch's input strips (a VDDA guard stands between the cell's SFO tap and H
* column), its own gates (no other cell's)
xcw_hrl_sfo HRL SFO cparasitic c=0.0696f
xcw_hrl_srl HRL SRL cparasitic c=0.0417f
xcw_hrl_srlb HRL SRLB cparasitic c=0.0143f
* HRH: as HRL
xcw_hrh_sfo HRH SFO cparasitic c=0.0696f
xcw_hrh_srh HRH SRH cparasitic c=0.0417f
xcw_hrh_srhb HRH SRHB cparasitic c=0.0143f
* HS: as HRL
xcw_hs_sfo HS SFO cparasitic c=0.0696f
xcw_hs_ss HS SS cparasitic c=0.0417f
xcw_hs_ssb HS SSB cparasitic c=0.0143f
* SFO: the Metal3 bus under the three cells and their taps (the route to lc_core is lc_front's)
xcw_sfo_g SFO VSS cparasitic c=2.63f
xcw_sfo_a SFO VDDA cparasitic c=2.8f
* the controls: their crossings of the SFO bus and the gates' pads, one another, and the rails
xcw_sfo_srl SFO SRL cparasitic c=0.0876f
xcw_sfo_srlb SFO SRLB cparasitic c=0.311f
xcw_sfo_srh SFO SRH cparasitic c=0.0876f
xcw_sfo_srhb SFO SRHB cparasitic c=0.312f
xcw_sfo_ss SFO SS cparasitic c=0.0876f
xcw_sfo_ssb SFO SSB cparasitic c=0.312f
xcw_srl_srlb SRL SRLB cparasitic c=0.0646f
xcw_srl_g SRL VSS cparasitic c=0.458f
xcw_srl_a SRL VDDA cparasitic c=0.0381f
xcw_srlb_g SRLB VSS cparasitic c=0.327f
xcw_srlb_a SRLB VDDA cparasitic c=0.284f
xcw_srh_srhb SRH SRHB cparasitic c=0.0646f
xcw_srh_g SRH VSS cparasitic c=0.458f
xcw_srh_a SRH VDDA cparasitic c=0.0381f
xcw_srhb_g SRHB VSS cparasitic c=0.326f
xcw_srhb_a SRHB VDDA cparasitic c=0.286f
xcw_ss_ssb SS SSB cparasitic c=0.0646f
xcw_ss_g SS VSS cparasitic c=0.458f
xcw_ss_a SS VDDA cparasitic c=0.0381f
xcw_ssb_g SSB VSS cparasitic c=0.326f
xcw_ssb_a SSB VDDA cparasitic c=0.286f
.ends lc_sh_metal
.subckt lc_sh VDDA VSS SFO SRL SRLB SRH SRHB SS SSB HRL HRH HS
xsrl VDDA VSS SFO SRL SRLB HRL lc_sh_cell
xsrh VDDA VSS SFO SRH SRHB HRH lc_sh_cell
xss VDDA VSS SFO SS SSB HS lc_sh_cell
xmetal VDDA VSS SFO SRL SRLB SRH SRHB SS SSB HRL HRH HS lc_sh_metal
.ends lc_sh
