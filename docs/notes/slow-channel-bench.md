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

**Third cause.** The live sequencer's clock entered through a kit sg13g2_buf_1 before the
bridge to the co-simulation. That buffer switched at every clock edge, 20 times a
microsecond, and its sub-100 ps internal edges set the time step around each edge, where the
channel itself was quiet. In a 7 us copy of the accept deck (frame 1 only) at tt, by hand in a
copy of the signoff run folder (schematic), 85 % of the time points lay within 6 ns after a
clock edge, 73 a cycle when nothing else moved:

| clock input of lc_seq_live | time points | wall | v_hg0 (V) | CDS of 600 e- (mV) |
|---|---|---|---|---|
| through the kit buffer | 8037 | 29.9 s | 0.93646 | 170.561 |
| the pin read by the bridge, loaded by 2.3 fF + 5 fF | 4658 | 13.4 s | 0.93756 | 170.657 |

**Fix.** The bridge reads the clock pin itself; the pin keeps the load of the logic's clock
input (2.3 fF, pin A of sg13g2_buf_1 in the kit's typical Liberty) and its 5 fF route, and is
still driven through 1 kohm with 1 ns edges. The gate-level twin (benches/lc_seq_gates.spice,
the power bench) keeps its clock buffer: there it is part of the logic whose power is measured.
The other inputs (reset, rd, COUT, modes) keep their buffers: they switch a few times a frame.
The accept bench also went from one channel in four frames (29 us) to two channels with two
live sequencers in two frames (14.55 us), each event judged against its own channel's
small-pulse gain. Wall times of `signoff sim signoff/lobe_charge.toml BENCH --corner tt`
(schematic, 2026-12-22, up to seven such runs at once on 8 cores):

| bench | before | after |
|---|---|---|
| hg_gain | 64 s | 27 s (gain 284.33 -> 284.45 uV/e-, v_hg0 0.9365 -> 0.9350 V) |
| accept | 123 s (29 us, one channel) | 56 s (14.55 us, two channels; worst error 0.46 -> 0.43 %) |
| supply_step | 124 s | 51 s (worst_e 0.9065 -> 0.9065 e-) |

**Still open.** The power bench (the sequencer as 2652 kit-cell transistors) stays far over two
minutes: docs/notes/power-bench.md.
