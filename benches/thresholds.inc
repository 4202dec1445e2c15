* Bench thresholds of the comparator lc_cmp: the voltages of the threshold mux inputs.
* The comparator flips when SFO has risen by Cth/Cc * (VTHR - VTHx); lc_cmp has
* Cth/Cc = 1/4 (one unit cmim against four). With the high-gain SFO gain of about
* 0.23 mV/e-:
*   event threshold  274 e- -> 274 * 0.23 mV =  63.0 mV at SFO -> VTHR - VTHL = 4 *  63.0 mV = 0.252 V
*   high threshold  2192 e- -> 2192 * 0.23 mV = 504 mV at SFO  -> VTHR - VTHH = 4 * 504 mV  = 2.016 V
* VTHR = 2.5 V stays 0.47 V under the lowest VDDA (2.97 V) and puts VTHH = 0.484 V above
* VSS, so each level passes a transmission gate of the mux at every corner.
.param vthr=2.5 vthl=2.248 vthh=0.484
