* lc_core: the drawn part of the channel: charge amplifier, feedback network, follower
*
* Supply VDDA 3.3 V +-10 %, 12.5 uA at tt (CSA 10.5, follower 2.0: loop bench's operating point).
* High gain 263 uV/e- at the held CDS at every corner, low gain 53 uV/e- at tt (benches hg_gain
* and lg_lin on the extracted layout, 2026-12-23); SFO follows OUT with gain about 0.98. The
* drawn cell: 119.5 x 40.5 um (build/gds/lc_core.gds), MIMs 384 fF on OUT, 96 fF on SFO, 220 fF on x.
*
* This file is the layout's LVS schematic and holds devices only (layout/lc_core.py draws it).
* What the layout adds as metal, the fringe capacitors C1 and C2, the reset-gate coupling and
* the wire loads, is simulated from the extracted layout (signoff/lobe_charge.toml, lc_core's
* layout key), or, for a run on the schematic, from the estimates in spice/lc_core_est.spice,
* which defines lc_core again with the same three blocks and those capacitors.
*
* Ports: VDDA VSS DET OUT SFO RSTB GSW GSWB VBN VCN VCP VBP
.include lc_csa.spice
.include lc_fb.spice
.include lc_sf.spice
.subckt lc_core VDDA VSS DET OUT SFO RSTB GSW GSWB VBN VCN VCP VBP
xcsa VDDA VSS DET OUT VBN VCN VCP d1 n1 lc_csa
xfb VDDA VSS DET OUT RSTB GSW GSWB x lc_fb
xsf VDDA VSS OUT SFO VBP lc_sf
.ends lc_core
