* lc_core: the part of the channel that will be drawn: charge amplifier, feedback network, follower
*
* Supply VDDA 3.3 V +-10 %, 12 uA (CSA 10, follower 2). High gain about 265 uV/e- at OUT,
* low gain about 53 uV/e- at OUT; SFO follows OUT with gain about 0.98 (benches hg_gain, lg_lin).
*
* Ports: VDDA VSS DET OUT SFO RSTB GSW GSWB VBN VCN VCP VBP
.include lc_csa.spice
.include lc_fb.spice
.include lc_sf.spice
.subckt lc_core VDDA VSS DET OUT SFO RSTB GSW GSWB VBN VCN VCP VBP
xcsa VDDA VSS DET OUT VBN VCN VCP lc_csa
xfb VDDA VSS DET OUT RSTB GSW GSWB lc_fb
xsf VDDA VSS OUT SFO VBP lc_sf
* OUT wiring to the follower's gate and the feedback network: 1 fF to ground
xcw_out OUT VSS cparasitic c=1f
.ends lc_core
