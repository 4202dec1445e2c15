# The power bench did not finish

**What failed.** benches/power.sp (lc_front with the sequencer as its synthesised kit-cell
netlist, about 3000 transistors, one event cycle of 7.15 us at tt) stopped three ways:
- with an operating point first: "Transient op failed, timestep too small" (the channel's
  floating switch nodes, as in docs/notes/op-with-open-switches.md);
- from power-up (uic) with the project's gmin of 1e-15 S: "Timestep too small ... trouble with
  node clk" at 0.40 us;
- the same with gmin 1e-12 S: the same stop at a falling clock edge, 1.0005 us, node
  xseq.clk_b (the clock input buffer of the kit-cell netlist).

**Cause.** Gear integration (the project's method) with the kit cells' sub-nanosecond edges on
the large netlist: the step is cut to 1e-20 s at a clock edge and the run gives up. Not seen in
benches/seq_smoke_gates.sp, which starts from an operating point (no floating switch nodes
without the channel).

**Fix.** The clock, reset and rd lines carry their wire estimates (10, 5 and 5 fF; before,
the clock node was 1 kohm into a bare cell input), and trapezoidal integration for this deck (`option method=trap` before its tran), uic,
gmin 1e-12 S (3 pA a node: nothing against the supplies' microamperes). Trap without the
line loads ended once (analog_uw 75.4, logic_uw 3.92, total_uw 79.4, before the SFO reservoir)
and failed once with KLU at 4.5 us (signoff sim and CI, node clk). With the line loads, by hand
in copies of the signoff run folder at tt (schematic, 600 fF reservoir on SFO):

| solver | result | wall |
|---|---|---|
| trap, KLU | analog_uw 75.65, shifter_uw 0.019, logic_uw 6.27, total_uw 81.94 | 13.7 min |
| trap, default solver | analog_uw 75.65, shifter_uw 0.019, logic_uw 5.74, total_uw 81.41 | 15.3 min |
| gear, KLU | step collapsed at 6.0 us, node clk | |

The deck uses trap with KLU. The two solvers differ by 9 % in logic_uw (0.5 uW), under 1 % of
the total; the row's limit is 120 uW. KLU is slower than the default solver on the one-channel
benches (hg_gain 113 s against 97 s), so only this deck uses it.

**Third failure.** After the gain-switch dummy went from 0.35u to 0.4u the same deck stopped
again (CI and by hand, copies of the signoff run folder at tt): "Timestep too small ... trouble
with node clk" at 4.50 us (trap, KLU), node rstn at 4.65 us (trap, default solver), node clk at
6.00 us (gear, KLU), node xseq.xirstn.net1 at 6.40 us (trap, KLU, step of at most 1 ns). The
stop time did not move with itl4=50, gmin 1e-10 S or cshunt=1e-16 F; starting from an
operating point (floating nodes pinned through 1e26 H) stopped at the first time point on a
NAND4 stack node. rshunt=1e10 ohm ran through but lets DET leak 0.2 nA, which drives the CSA
off its point: not used. The stops sit at clock edges shortly after the event.

**Fix (weak).** The event moved from 4.40 to 4.43 us after the start (the time of a photon in
the window is arbitrary): trap with KLU then runs through, analog_uw 75.66, shifter_uw 0.017,
logic_uw 5.56, total_uw 81.24 at tt (schematic, by hand in the signoff run folder, 14 min). At
4.37 us it stopped at 5.10 us. The run is deterministic, so CI repeats it, but any change of
the netlist can bring the stop back: the cause inside the solver is not found.

**Fourth failure: the logic's energy was wrong.** The trapezoidal runs that went through read
logic_uw = 5.6 uW. Copies of the deck run by hand at tt (schematic, signoff's run folder,
2026-12-22) for 2 us, the logic's energy integrated from 0.5 to 2.0 us (no event yet):

| integration | time points | logic energy, 0.5 to 2.0 us | as power |
|---|---|---|---|
| trap, reltol 1e-3 (the deck as it was) | 1237 | 4.97 pJ | 3.3 uW |
| trap, abstol 1e-10, vntol 1e-5 | 1237 | 6.08 pJ | 4.1 uW |
| trap, trtol 20 | 972 | 10.1 pJ | 6.7 uW |
| trap, reltol 1e-2 | 862 | 32.3 pJ | 21.5 uW |
| trap damped (xmu 0.4), reltol 1e-3 | 1274 | 22.2 pJ | 14.8 uW |
| trap damped (xmu 0.4), reltol 3e-3 | 941 | 21.8 pJ | 14.5 uW |
| gear, reltol 1e-3 | 1692 | 21.2 pJ | 14.1 uW |

Plain trapezoidal integration scatters by a factor of 6 with the tolerances; the damped and
gear runs agree within 5 %. The kit's typical Liberty agrees with them: the clock pin of
sg13g2_dfrbp_1 takes 0.011 pJ rising and 0.021 pJ falling, so 35 flip-flops at 10 MHz draw
11.2 uW, and the clock net (35 pins of 2.8 fF and about 24 fF of wire estimate, at 1.2 V)
about 1.8 uW more.
benches/seq_smoke_gates.sp (gear, the logic alone) read 14.0 uW up to its own stop. So the
logic draws about 14.5 uW, not 5.6, and the channel about 90 uW, not 81 (still under 120).

**Cause.** Trapezoidal integration does not damp a mode much faster than its step (it is not
L-stable); the kit cells' internal nodes switch in tens of picoseconds, the sampled supply
current rings from point to point, and its integral depends on where the points fall. The
earlier two-solver comparison (above: 9 % apart) had only compared two trapezoidal runs.

**Fifth look at the step collapse.** With gear or damped trap, every full run stopped at some
clock edge: gear at 6.00 us (node clk), damped trap (xmu 0.4) at 4.20 us (clk) whatever the event
time (4.40, 4.43, 4.46, 4.49 us), xmu 0.35 at 1.00 us, xmu 0.45 at 1.90 us, backward Euler
(gear, maxord 1) at 3.80 us; a clock edge of 2 ns at 0.70 us (xseq.xiclk.net1). The stops sit a
few tenths of a nanosecond into a clock edge, most on its falling side, and name the clock
input node or the first node after it. A small deck repeats it: the clock through 1 kohm into
one sg13g2_buf_1 that clocks 35 sg13g2_dfrbp_1 (gear, reltol 1e-3) stopped at 3.70 us on node
clk; the same deck ran 8 us with the clock pin driven straight from the source, and also with
0.1 ns source edges; with the kit's PSP gate parameter rint set to 0 in a copy of the model
cards it stopped at the same point. But in the full deck the node named moves with what is
changed: with the clock, reset and rd fed by a kit sg13g2_buf_4 from the source, the stop came
at 0.30 us (xclkdrv.net1, damped trap) and 3.25 us (gear); with 0.2 ns edges and damped trap
and the event at 4.40 us, at 4.65 us on rstn, a node that no longer moves. The mechanism is not
found.

**Fix (weak, as before).** Gear, as every other bench, with 0.2 ns clock edges (a kit cell's own
edges are about 0.1 ns) runs through: analog_uw 75.64, shifter_uw 0.019, logic_uw 14.53,
total_uw 90.18 at tt (by hand in a copy of the signoff run folder, 10 min with seven other runs
at once); damped trap with the same edges gave 75.68 / 0.019 / 14.21 / 89.92. The run is
deterministic, so CI repeats it, but a change of the netlist can bring the stop back: the
logic-only benches/seq_smoke_gates.sp (gear, `make seq-smoke-gates`, not in CI) stops at 2.1 us
with 1 ns clock edges and at 4.05 us (node xseq.clk_b) with 0.2 ns edges.

**Still open.** The cause of the collapse. And the run takes about 8 to 10 minutes, far over
the 2-minute aim for one bench at one corner: a Newton iteration loads the sequencer's 2652
kit-cell transistors (16 ms an iteration), and one event cycle (7.25 us) needs about 5000 to
6700 time points at reltol 1e-3. Looser tolerances cut the points by up to a third but either
stopped on a collapsed step or moved the logic's energy (table above), and the kit-cell
netlist at transistor level is the bench's purpose (the co-simulated sequencer draws no
power), so the bench runs once, at tt, as its row asks; signoff/pending lists its time.
