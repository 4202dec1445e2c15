* Bench thresholds of the comparator lc_cmp: the voltages of the threshold mux inputs.
* The comparator flips when SFO has risen by k * (VTHR - VTHx); k = Cth/Cc = 1/4 by the unit
* capacitors, and k measured by benches/cmp_blk.sp at tt: 0.265 at the event threshold (66.9 mV
* for 252 mV) and 0.254 at the high threshold (511 mV for 2.016 V), schematic.
* The channel's high-gain SFO gain is about 0.285 mV/e- (core transient at tt, schematic):
*   event threshold  274 e-  -> 78 mV at SFO  -> VTHR - VTHL = 78 / 0.265  = 0.294 V
*   high threshold  2192 e-  -> 625 mV at SFO -> VTHR - VTHH = 625 / 0.254 = 2.46 V
* VTHR = 2.7 V stays 0.27 V under the lowest VDDA (2.97 V), and VTHH = 0.24 V lies where the
* mux's NMOS conducts fully, so each level passes a transmission gate at every corner.
.param vthr=2.7 vthl=2.406 vthh=0.24
