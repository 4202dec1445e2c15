* lc_sh: the three sample-and-hold cells of one channel
*
* Supply VDDA 3.3 V +-10 %; no static current. Each cell is a transmission gate (hv NMOS + hv PMOS,
* so that it passes SFO anywhere from 1.3 to 2.8 V) into a 100 fF cap_cmim whose bottom plate is
* on VDDA: the held difference ignores a supply move that SFO follows one for one.
* kT/C of one hold capacitor: 0.20 mV rms at 300 K, about 1 e- in high gain.
* Settling: the 0.5 us samples settle to the figure's accuracy: the held CDS agrees with SFO's own
* step within 1 % (bench lg_lin: held_cds_mv against sfo_cds_mv) and events land within 0.2 %
* of charge x gain (bench accept). No bench prints the hold's own time constant.
*   HRL  low-gain reset level  (SRL)
*   HRH  high-gain reset level (SRH)
*   HS   signal level          (SS)
*
* Ports: VDDA VSS SFO SRL SRLB SRH SRHB SS SSB HRL HRH HS
.subckt lc_sh VDDA VSS SFO SRL SRLB SRH SRHB SS SSB HRL HRH HS
xsrl VDDA VSS SFO SRL SRLB HRL lc_sh_cell
xsrh VDDA VSS SFO SRH SRHB HRH lc_sh_cell
xss VDDA VSS SFO SS SSB HS lc_sh_cell
.ends lc_sh

* one sampling switch and its hold capacitor; the three cells are identical so that their
* charge injection is the same and cancels in the CDS difference
.subckt lc_sh_cell VDDA VSS IN S SB H
* NMOS half: minimum size, passes the lower part of the SFO range
xmn IN S H VSS sg13_hv_nmos w=0.5u l=0.45u
* PMOS half: same W, in a VDDA n-well, passes the upper part of the range
xmp IN SB H VDDA sg13_hv_pmos w=0.5u l=0.45u
* hold capacitor: 8.1 x 8.1 um cap_cmim, about 100 fF; top plate (PLUS) on H, bottom on VDDA
xch H VDDA cap_cmim w=8.1u l=8.1u
* top-plate wire load to ground (kept under 1 fF by routing H over the VDDA bottom plate)
xcw_h H VSS cparasitic c=0.5f
.ends lc_sh_cell
