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

**Fix.** Trapezoidal integration for this deck (`option method=trap` before its tran), uic,
gmin 1e-12 S (3 pA a node: nothing against the supplies' microamperes). The run then ends:
analog_uw 75.4, shifter_uw 0.018, logic_uw 3.92, total_uw 79.4 at tt (schematic, by hand in
the signoff run folder, 22 minutes). KLU (`option klu`) halves the run time of this deck (about
12 minutes); it is slower than the default solver on the one-channel benches (hg_gain 113 s
against 97 s), so only this deck uses it.

**Still open.** The run takes about 12 minutes, far over the 2-minute aim for one bench: the
kit-cell netlist at transistor level is the bench's purpose (the co-simulated sequencer draws
no power), so the bench runs once, at tt, as its row asks.
