# Channel transients took over 3 minutes

**What failed.** hg_gain (14.5 us of transient) took 3 min 24 s at reltol=1e-4, over the
2-minute aim for one bench at one corner.

**Cause.** The clock and the kit buffers' sub-nanosecond edges, every 50 ns, hold the time step
small; at reltol=1e-4 the run averaged 0.65 ns a step.

**Fix.** reltol=1e-3 (with method=gear) in every run: about 1.5 minutes for hg_gain at tt. The
accept bench (29 us, four frames) still takes about 4 minutes a run; it is to be split.
