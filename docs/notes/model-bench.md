# The channel model's bench: what failed on the way

**1. The hold's operating point at slow_cold.** The first `sh_m.sp` (lc_sh driven through lc_ls)
ended with an `op` to print the hold capacitor's value at the corner. At tt it passed; at
slow_cold ngspice stopped with "Timestep too small; trouble with node sfo" and the bench failed.
Cause: with every sampling switch open the three hold nodes float, and the operating point has
nothing to hold them (as in docs/notes/op-with-open-switches.md). Fix: the hold capacitor's value
is printed by `noise_m.sp`, whose operating point has no floating node (the 8.1 x 8.1 um MIM on
SFO there is lc_sh's hold capacitor); `sh_m.sp` has no operating point.

**2. C1 and the input capacitance cannot be told apart by charge steps.** The plan was to take
C1, the input capacitance C_in and A0 from the core's charge steps alone. A charge Q gives
Q = C1 (dOUT - dIN) - C_in dIN with dIN = -dOUT / A0, i.e. Q / dOUT = C1 (1 + 1/A0) + C_in / A0:
C1 and C_in enter only in that sum, and a second step with another detector capacitance moves
only A0's share. Using the extracted C1 (0.603 fF) there made C_in come out at 36 fF, because
the core's feedback is not C1 alone: the gain switch's off-state capacitance from OUT to x,
through C2 over x's 25 fF shield, adds about 0.006 fF. Fix: A0 is measured (dOUT / dIN, both
gains), C_in is an estimate stated in `benches/model/run.py` (the detector's 4 fF, DET's
extracted wiring, the input device's gate, C2 through x's shield; about 11 fF), and C1 and
C1 + C2 follow from the steps with it. An error of 3 fF in the estimate moves the model's high
gain by under 0.1 %. The extracted C1 and C2 are printed beside the model's (c1_netlist_ff,
c2_netlist_ff): 0.603 / 2.392 fF against 0.609 / 2.386 fF at tt (model bench by `signoff sim`
at tt, lc_core extracted, 2026-12-23).

**3. A COUT at power-up.** The first comparator test of the model (tests/cases/model/
cmp_timing_tb.sv) saw COUT rise 27.5 ns after time 0 with no charge. Cause: before its first
auto-zero the model's comparator has no reference (SFO_az = 0) and SFO sits high in reset, so
it decides "high", as the transistor comparator may; the sequencer does not look at COUT then.
Fix: the test looks at COUT after arming only; the model is unchanged.
