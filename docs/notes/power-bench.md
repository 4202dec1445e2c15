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

**Still open.** The run takes about 14 minutes, far over the 2-minute aim for one bench: the
kit-cell netlist at transistor level is the bench's purpose (the co-simulated sequencer draws
no power), so the bench runs once, at tt, as its row asks.
