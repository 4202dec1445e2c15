* lc_sh: the three sample-and-hold cells of one channel
*
* Supply VDDA 3.3 V +-10 %; no static current. Each cell is a transmission gate (hv NMOS + hv PMOS,
* so that it passes SFO anywhere from 1.3 to 2.8 V) into a 100 fF cap_cmim whose bottom plate is
* on VDDA: the held difference ignores a supply move that SFO follows one for one.
* kT/C of one hold capacitor: 0.20 mV rms at 300 K, about 1 e- in high gain.
* Settling: the 0.5 us samples settle to the figure's accuracy: the held CDS agrees with SFO's own
* step within 1 % (bench lg_lin: held_cds_mv against sfo_cds_mv) and events land within 0.2 %
* of charge x gain (bench accept). benches/sh/match.sp prints the hold's tracking error at the
* end of its sample and its pedestal against SFO.
*   HRL  low-gain reset level  (SRL)
*   HRH  high-gain reset level (SRH)
*   HS   signal level          (SS)
*
* This file is the layout's LVS schematic and holds devices only (layout/lc_sh.py draws it: three
* identical cells side by side, one orientation, SFO fed to the three alike, each hold node over
* its own VDDA plate). The drawn metal is simulated from the extracted layout, or on the
* schematic from spice/lc_sh_est.spice, which defines lc_sh again with the same cells and the
* metal at its extracted values. Row: signoff/lc_sh.toml (HS - HRH for one DC level on SFO).
*
* Ports: VDDA VSS SFO SRL SRLB SRH SRHB SS SSB HRL HRH HS
.include lc_sh_parts.spice
.subckt lc_sh VDDA VSS SFO SRL SRLB SRH SRHB SS SSB HRL HRH HS
xsrl VDDA VSS SFO SRL SRLB HRL lc_sh_cell
xsrh VDDA VSS SFO SRH SRHB HRH lc_sh_cell
xss VDDA VSS SFO SS SSB HS lc_sh_cell
.ends lc_sh
