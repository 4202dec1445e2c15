* Bench thresholds of the comparator lc_cmp: the offsets of the threshold mux inputs below VDDA.
* The column gives each threshold as VDDA minus an offset, VTHx = VDDA - d_x, so that the
* thresholds move with VDDA as the comparator's stage 1 (source on VDDA) and the signal do. In
* the benches each threshold source returns to the bench's VDDA node, through 10 kohm and 50 fF
* of line to the channel's VTHR (VTHL, VTHH alike): subcircuit col_thr below, one instance for
* each set of thresholds (xthr VDDA VSS VTHR VTHL VTHH col_thr).
* The comparator flips when SFO has risen by k * (VTHR - VTHx) = k * (d_x - d_r), k = Cth/Cc =
* 1/4 by the unit capacitors, plus the part of the auto-zero switch's charge that is left on its
* node a (a few mV at a, on the no-flag side), which the offsets below include.
* Targets in high-gain electrons: event threshold 274 e-, high threshold 2192 e- (8 keV at
* 3.65 eV/e-); set at tt by benches/cmp_thr.sp (thr_lo_e, thr_hi_e) on the channel as the
* configuration simulates it, with the drawn core extracted (build/gds/lc_core.gds of
* 2026-12-23). Each offset moves its threshold at SFO by about k = 0.25 mV per mV; in electrons
* divide by the high gain at SFO (about 0.26 mV/e- on the drawn core at tt, 0.29 on the
* schematic core), so the offsets must be set again whenever the core's gain moves.
* d_r = 0.3 V keeps VTHR where the mux's PMOS conducts it; VTHH = VDDA - d_h is then 0.47 V at
* the lowest VDDA (2.97 V) and 1.13 V at the highest (3.63 V), where the mux's NMOS conducts it.
* The thresholds are fixed in volts: in electrons they follow the channel's high gain, which
* spreads about +-10 % over the corners (benches/cmp_thr.sp prints both at every corner).
.param d_r=0.1 d_l=0.310 d_h=2.697
* The column's three threshold sources for one channel (or a set of channels on one VDDA):
* VDDA minus each offset, through 10 kohm, with 50 fF of line on the threshold node.
.subckt col_thr VDDA VSS VTHR VTHL VTHH
vtr VDDA tr0 {d_r}
rtr tr0 VTHR 10k
ctr VTHR VSS 50f
vtl VDDA tl0 {d_l}
rtl tl0 VTHL 10k
ctl VTHL VSS 50f
vth VDDA th0 {d_h}
rth th0 VTHH 10k
cth VTHH VSS 50f
.ends col_thr
