# Thresholds in electrons across the capacitance corner

**What failed.** The thresholds are fixed in volts at SFO (the column gives VDDA - d), so in
electrons they follow C1. With the low capacitance corner (cap bcs: the highest high gain) at
ss, 2.97 V, 60 C a 7.0 keV event (1918 e-) crossed the high threshold and took low gain: the
iron K lines (6.4 to 7.0 keV) would cross the gain boundary. At fast_hot with the high
capacitance corner the event threshold read 293 e-, over 1 keV (274 e-).

**Cause.** The high gain spreads from 244 to 293 uV/e- at SFO over the locked corners and the
crossed ones (cmp_thr's g_sfo_uv_e, schematic with the drawn metal: signoff/lc_fringe.toml,
which follows the cap corner); the old offsets (d_r 0.3, d_l 0.542, d_h 2.503 V) put the high
threshold at 566 mV and the event threshold at 72 mV at SFO, both at the middle of that spread.

**Fix.** One set of column offsets for every corner, each threshold set from the end of the
spread that binds it: the high threshold at 665 mV at SFO (at least 2192 e- at the highest gain),
the event threshold at 64.7 mV (at most 274 e- at the lowest gain), with d_r lowered to 0.1 V so
that VTHH = VDDA - d_h stays 0.27 V above VSS at 2.97 V (d_r 0.1, d_l 0.310, d_h 2.697 V in
benches/thresholds.inc). The high gain's range (SFO's ceiling less its level at V_HG0, in
electrons) stays at least 1.87 times the high threshold, so no high-gain event clips before its
gain is chosen. The failing case is kept as lc_fringe's corner ss_hot_lov_cbcs.

Rows: thr_hi_e, thr_lo_e and hg_range (signoff/lobe_charge.toml) and their fringe_ twins
(signoff/lc_fringe.toml). Figures (cmp_thr, `signoff sim`, 2026-12-23; the locked corners with
the drawn blocks extracted, the crossed ones on the schematic with the drawn metal):

| corner | event (e-) | high (e-) | range / high | gain at SFO (uV/e-) |
|---|---|---|---|---|
| tt | 248.0 | 2566 | 2.31 | 260.7 |
| slow_cold | 228.2 | 2549 | 1.87 | 263.0 |
| fast_hot | 256.2 | 2571 | 2.63 | 269.8 |
| slow_cold_cbcs | 209.6 | 2317 | 1.98 | 292.8 |
| fast_hot_cwcs | 259.2 | 2826 | 2.62 | 245.6 |
| ff_hot_lov | 214.2 | 2332 | 2.19 | 293.1 |
| ss_hot_lov_cbcs | 220.6 | 2339 | 2.09 | 286.8 |

**A second failure on the way.** With the new offsets, fast_hot_cwcs first read a high
threshold of 3616 e- and a history of 956 e-: cmp_thr's slow ramps ended at 2660 e-, under that
corner's threshold (2826 e-), so COUT rose only in the fast ramp that followed. The slow ramps
now span 2100 to 3000 e- (the fast parts end at 2100 e-), and the bench's header gives the
thresholds that they must span.

**A third failure: the idle cycle's flip outlasts the bench's check.** With lc_cmp drawn and
its metal extracted (o2 7.5 fF and n3 6.1 fF against the 4 and 1 fF estimates), COUT, which
flips while the plate floats in the idle cycle before THL closes (docs/notes/lc-cmp-layout.md),
fell again 54.6 ns after THL closed at fast_hot_cwcs and 51.3 ns at fast_hot (cmp_thr with the
fall time measured, `signoff sim`, 2026-12-23), past the 50 ns after which the bench took COUT
to be low; it then printed no event threshold at fast_hot_cwcs, and lc_fringe failed in CI.
With d_r back at 0.3 V (d_l 0.510, d_h 2.897) it fell after 49.0 to 50.3 ns: no cure. Cause: stage
2's 1 uA sink slews the larger o2. The sequencer takes its first window sample one edge after
THL closes, 100 ns later; the bench now checks COUT from 80 ns after THL closes (from 50 ns after
THH closes, as before), and the window, accept and supply_evt benches count false flags with the
live sequencer. A faster stage 2 (more than 1 uA in its sink) would restore the margin; it is
not made here.
