# The power bench did not finish

**What failed.** benches/power.sp (lc_front with the sequencer as its synthesised kit-cell
netlist, one event cycle at tt) and the logic-only benches/seq_smoke_gates.sp stopped on
"Timestep too small" a few tenths of a nanosecond into a clock edge, whatever the integration
method (trap, damped trap, gear, backward Euler), solver (KLU or the default), gmin, itl4, cshunt
or event time; the node named moved with each change (clk, xseq.clk_b, xseq.xiclk.net1, rstn).
Earlier weak fixes (wire loads on the clock, trap, 0.2 ns clock edges, the event moved from 4.40
to 4.43 us) each held for one netlist only; with the lead's new cycle table (284 cells, `make
rtl`), seq_smoke_gates with 1 ns edges stopped at 0.30 us (by hand, plain ngspice at tt).

**Cause.** Not a time-step (truncation-error) collapse and not a model discontinuity: one
Newton solve runs off to NaN, and every retry starts from that NaN.
1. Along a linear source ramp the truncation-error control doubles the step (0.1, 0.2, 0.4 ns):
   nothing in the circuit moves on a straight ramp. The input buffer behind the 1 kohm (the
   clock's xiclk, or the reset's) switches at mid-edge, in tens of picoseconds, with 35
   flip-flops' clock inverters behind it, and one step of 0.39 ns from edge + 0.496 ns spans that
   whole switching.
2. Newton on that step fails. The kit's MOS is PSP 103.6 compiled to OSDI, with no voltage
   limiting, so the iterates can run off to kilovolts; there the gate-tunnelling and junction
   exponentials overflow, and the solution turns NaN.
3. ngspice rejects the step and retries with a step 8 times smaller. Built-in models predict
   their terminal voltages from the state vector at the first iteration of a step; an OSDI
   device is evaluated at the last iterate (CKTrhsOld, ngspice 45 src/osdi/osdiload.c), which
   is the NaN left by the failed solve. Every retry fails at its first iteration, down to the
   minimum step. The "trouble with node" is only the first node of the convergence test, which
   reads NaN.
Mostly the failed attempt stays finite and the retry recovers: a "near miss". Whether a given
edge ends in NaN depends on the flip-flops' states and on rounding, so the stop moved with any
change of netlist, event, method or model build, and no tolerance or gmin could move it away.
The 1 kohm matters because a clock pin driven straight from the source is pinned to it, and
0.1 or 0.2 ns edges help because the edge's own breakpoints then keep the steps short across the
switching (but 0.2 ns still stopped in seq_smoke_gates at 4.05 us).

**Experiments** (build/stepdbg/, plain ngspice 45 at tt, seq_smoke_gates with the new netlist:
1 ns edges through 1 kohm; each step decision logged through ngspice's shared-library sync
callback, build/stepdbg/tracer/steptrace.c; schematic):

| run | result |
|---|---|
| as it was, kit psp103.osdi | stop at 0.300496 us: step 3.92e-10 s, then 4.9e-11 ... 5e-20, each cut by 8 (Newton failures), no truncation reject; 10 Newton failures, all at that point |
| the same with `set ngdebug` | "non-convergence, node clk is nan" at every retry |
| PSP recompiled from the kit's Verilog-A (OpenVAF) | no stop to 2.3 us, but Newton failures ("near misses") at 1.1005, 1.3005, 1.4005, 1.6005, 1.7005 us: each at edge + 0.496 ns with a step of 3.92e-10 s |
| recompiled with the induced-gate-noise node NOI removed | the same near misses: NOI is not the cause |
| recompiled with a NaN check on the currents, charges and their derivatives | stop at 1.7005 us; no NaN at sane voltages: the first NaN appears at iterates of 1e7 V, after the linear solve had run off |
| single kit NMOS and PMOS, DC sweep of Vds through 0 in 1 uV steps, Vgs 0 to 1.2 V | no NaN, no failure (no discontinuity at Vds = 0) |
| each 1 ns source edge as four collinear PWL segments (the fix) | to 2.3 us with 0 Newton failures: steps of about 0.1 ns at most across mid-edge; the point at edge + 0.496 ns no longer occurs |
| as it was, clock 0.37 ns later | stop at 1.100866 us (edge + 0.496 ns), the same signature |
| the fix, clock 0.37 ns later | to 2.3 us, 0 Newton failures |
| as it was, clock 1.13 ns later | to 2.3 us; 3 Newton failures (1.1016, 1.6016, 1.7016 us, each edge + 0.496 ns, step 3.92e-10 s), recovered |
| the fix, clock 1.13 ns later | to 2.3 us, 0 Newton failures |
| as it was, clock 2.71 ns later | to 2.3 us; 5 Newton failures (one at the reset release, four at falling clock edges), recovered |
| the fix, clock 2.71 ns later | to 2.3 us, 0 Newton failures |

Without the vertices the failing attempt recurs at falling edges, always from edge + 0.496 ns
with the same step, and two of the four clock phases stopped; with them no Newton solve failed
in 4 x 2.3 us (about 180 clock edges). That count, not a run that happens to finish, is the
measure of survival.

**Fix.** The waveform is not changed: each 1 ns edge of the clock, reset, rd and cout sources
is written as four equal collinear PWL segments (`pwl(...) r=50n` for the clock), so that ngspice
puts a breakpoint every 0.25 ns along the ramp; after each it restarts at first order with a step
of at most a tenth of the segment, and no step spans the input buffer's switching. Done in
benches/power.sp (clock back to 1 ns edges, the event at 4.23 us) and
benches/seq_smoke_gates.sp. Gear and reltol 1e-3 stay (the energy, below). The root, a retry that
starts from the failed iterate, is ngspice's handling of OSDI devices and cannot be changed in a
deck; a bench that drives a kit cell from a linear source ramp through a resistor needs the
vertices.

**The logic's energy under trap was wrong.** The trapezoidal runs that went through (before the
cause above was found) read logic_uw = 5.6 uW. Copies of the deck run by hand at tt (schematic, signoff's run folder,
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
current rings from point to point, and its integral depends on where the points fall. An
earlier comparison of two solvers (9 % apart) had only compared two trapezoidal runs.

**Run time.** `signoff sim signoff/lobe_charge.toml power --corner tt` with the fix, 1 ns
edges and the event at 4.23 us ran through in 10.0 min (7393 time points, 2026-12-23, with up to
three other simulations on the machine; schematic): analog_uw 58.865, shifter_uw 0.023,
logic_uw 14.691, total_uw 73.579 (analog_uw was 75.6 before the channel's repairs committed the same day;
the deck was not rerun without this fix to separate the two). What limits the step, from the step log of a 2 us copy of the same deck
(build/stepdbg/pw, plain ngspice with the default solver, 0.5 to 2 us): 94 time points a clock
cycle, of which 63 % lie within 2 ns after a clock edge (about 30 an edge: the kit cells'
internal nodes switch in tens of picoseconds at reltol 1e-3, and the ramp's breakpoints restart
the step four times an edge: about 10 of the 30, against 17 an edge without them in
seq_smoke_gates), 82 % within 10 ns, and 15 % are steps at
the 5 ns maximum between edges. The analog channel sets almost none. A maximum step of 20 ns
instead of 5 ns cut the points by 10 % and moved the logic's energy by 0.08 % and the analog
energy by 0.007 %, but not the run time (192 s against 194 s: the quiet points cost one or two
iterations each), so it was not taken. Two minutes would need about a fifth of the points, and
looser tolerances move the logic's energy (the table above): not met.

With the fix, `make seq-smoke-gates` (plain ngspice at tt, 1 ns edges, the new cycle table in its
edge list: srh 31/36, az 21/37) ran the whole 8.4 us: seq_errors 0, t_armed_us 4.0515,
logic_uw 14.456 (schematic, 13.7 min with other runs on the machine).

**Still open.** The run time, over the 2-minute aim (signoff/pending lists it). The fix was
checked at tt only, on the new cycle table, with the event at 4.23 us and the clock moved by
0.37, 1.13 and 2.71 ns in seq_smoke_gates; not at slow_cold or fast_hot. The runs logged
through the shared library (build/stepdbg/tracer) end with "Timestep too small" at the final
time (a last step of 7e-24 s, after all data); the plain ngspice runs of the same decks do not.
