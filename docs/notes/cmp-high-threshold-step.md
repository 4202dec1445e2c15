# High threshold shifted by the plate step: node a of the comparator goes below ground

**What failed.** In benches/cmp_thr.sp (lc_front, controls from the bench, schematic) the high
threshold depends on what came before the THH plate closes. At tt, 5 ns charge steps held for
3 us flag between 2020 and 2040 e- when THH closes on an empty channel, and between 2100 and
2140 e- when the event threshold was crossed first (360 e- on DET when THL opens). Both
values are below the 2192 e- that benches/thresholds.inc aims at. The bench's ramp reads
2163 e- at tt, 2395 e- at slow_cold and 1887 e- at fast_hot. The step runs are scratch
copies of the deck.

**Cause.** When THL opens and THH closes, the plate p falls from VTHL to VTHH (2.17 V) in
about 1 ns. The plate drives Cth (38 fF) in series with Cc (153 fF) into SFO, and nothing
holds SFO up at that moment: the hold switches are open, and a PMOS follower pulled down only
turns off, leaving its 2 uA source to restore SFO. SFO falls from about 1.8 V to between 0.72
and 0.83 V, and node a falls about 1.2 V with it, to between -0.47 and -0.50 V at all three
corners. The n+ junctions on a (the AZ switch and its dummy) then conduct and bring charge
onto a. How much comes depends on a's level and on the temperature, so the threshold moves
with the history and the corner. The event threshold's plate step (VTHR to VTHL, 0.29 V)
leaves a well above ground, so thr_lo_e is clean. benches/cmp_blk.sp does not show this
because its SFO has 100 fF to ground.

**Evidence for the fix.** The same
deck with 200 fF from SFO to VDDA (a scratch cparasitic, standing in for a cap_cmim) keeps a
above ground: its minimum is 0.15, 0.22 and 0.10 V at tt, slow_cold and fast_hot. SFO's
minimum is then 1.69, 1.76 and 1.56 V, and the high threshold is 2201, 2401 and 1999 e-, moved
by +38, +6 and +112 e-. With 200 fF from SFO to ground, the step tests at tt flag between 2180
and 2200 e- with or without the earlier crossing. The event threshold moves by +5, +4 and +7 e-.
The smallest capacitance that holds a above about -0.2 V has not been searched. The cost to
the follower (2 uA into about 0.2 pF, 10 V/us) has not been run on hg_gain or accept, nor have
the other ways out: a slower THH edge, or a Cth of its own for the high threshold.

**Fix (applied).** spice/lc_sf.spice: a 200 fF MIM reservoir (11.5 x 11.5 um) from SFO to VDDA.
Then cmp_thr (signoff sim, schematic): thr_lo_e 273.1 / 294.7 / 252.2 e-, thr_hi_e 2200.6 /
2400.6 / 1998.6 e- at tt / slow_cold / fast_hot.

**Still open.** The 5.9 keV event of the accept bench has to stay in high gain. Its margin
under the shifted high threshold has not been run at fast_hot with mismatch.
