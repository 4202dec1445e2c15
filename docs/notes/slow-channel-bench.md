# Channel transients took over 3 minutes

**What failed.** hg_gain (14.5 us of transient) took 3 min 24 s at reltol=1e-4, over the
2-minute aim for one bench at one corner.

**Cause.** The clock and the kit buffers' sub-nanosecond edges, every 50 ns, hold the time step
small; at reltol=1e-4 the run averaged 0.65 ns a step.

**Fix.** reltol=1e-3 (with method=gear) in every run: about 1.5 minutes for hg_gain at tt. The
accept bench (29 us, four frames) still takes about 4 minutes a run; it is to be split.

**Second cause.** Any XSPICE device (the sequencer's d_cosim and its bridges) makes ngspice
lower trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), so the truncation-error
control takes about 1.6 times as many steps as for the same circuit without the sequencer.
`set xtrtol=7` restores ngspice's own analog value. Its effect, hg_gain at tt by hand in the
signoff run folder (schematic):

| run | steps | wall | gain_uv_e | v_hg0 (V) | cds_ped_mv |
|---|---|---|---|---|---|
| trtol 1 (as forced), reltol 1e-3 | 12534 | 97 s | 284.27 | 0.9486 | 0.109 |
| xtrtol 7, reltol 1e-3 | 7621 | 56 s | 284.36 | 0.9574 | 0.118 |
| xtrtol 7, reltol 1e-4 | 13336 | 97 s | 284.33 | 0.9491 | 0.122 |

Differences of held levels (gain, CDS) agree within 0.03 %; the absolute level left by the gain
switch's charge (v_hg0) moves by 9 mV with xtrtol 7 at reltol 1e-3. So xtrtol 7 is used only in
benches whose judged figures are differences of channels or of levels that share the same time
steps (lg_lin, supply_step: there, worst_e 1.254 against 1.261 e- with trtol 1, at tt), and not
in hg_gain or accept, which print v_lg0 and v_hg0.

**Still open.** accept (about 4 minutes) and supply_step (six channels in one 6.75 us frame,
about 2.6 minutes with xtrtol 7) are over the 2-minute aim; power (the sequencer as kit cells at
transistor level) takes far longer (see benches/power.sp's run time in the README).
