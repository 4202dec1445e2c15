# Channel benches: no operating point with the sequencer's outputs at 0

**What failed.** The first channel transient (hg_gain) stopped before it started: "Transient op
failed, timestep too small", every analog node nan.

**Cause.** At the operating point the d_cosim bridges drive every control at 0 V: the reset and
gain switches are open, so DET, x and the hold capacitors' top plates float on junction
leakage and gmin alone, and the solver finds no point. The sequencer's reset state, which
closes RST and GSW, only arrives once the transient runs.

**Fix.** The channel benches start with `uic`: from power-up, supplies on and rst_n low, so the
sequencer's reset state sets the circuit's point in the first 200 ns; the bench measures only
after the sequence has moved on (rst_n is released at 200 ns, RST opens 500 ns later).
