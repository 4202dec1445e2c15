# Gain-switch dummy at half width left 0.2 V of high-gain offset

**What failed.** With lc_ls driving the gain switch, V_HG0 - V_LG0 was 0.20 V at tt, 0.15 V
at slow_cold and 0.27 V at fast_hot (dummy w=0.15u beside a w=0.3u switch), above the 0.1 V
window of the plan.

**Cause.** The half-width rule assumes the switch's channel charge splits evenly between its
two sides. With sub-nanosecond gate edges and OUT the lower-impedance side only for slow
edges, more than half lands on x; each fC on x moves OUT by about 0.47 V.

**Fix.** The dummy width was found by simulation: 0.22u gave 0.14 V, 0.3u 0.07 V and 0.35u
0.02 V at every corner (short deck of lc_core, lc_bias and two lc_ls, schematic). The dummy
is now w=0.35u.

**Second failure.** In the whole channel (hg_gain, schematic, CI) V_HG0 - V_LG0 with the 0.35u
dummy was 78 mV at tt, 62 at slow_cold and 101 at fast_hot once the 600 fF reservoir sat on SFO
(docs/notes/hg-noise.md): over the 0.1 V window at fast_hot. The short deck's 20 mV did not
carry over to the channel, whose lc_ls edges and loads differ.

**Fix.** Dummy w=0.4u: 48, 40 and 59 mV at tt, slow_cold, fast_hot (hg_gain, signoff sim,
schematic).

**Third failure (review of the first cut).** GSWB, the dummy's clock, crossed mid-rail about
0.7 ns before GSW fell, so the dummy's channel formed while the switch still conducted and drew
its charge from OUT, not from x: the 0.4u dummy had been tuned to that skew, and 3 fF more on
one control line moved V_HG0 - V_LG0 by 10 to 17 mV.

**Fix.** The dummy's gate is now dg, GSW inverted by a ratioed pair supplied from GSWB
(spice/lc_fb.spice: a narrow, long PMOS pull-up from GSWB and a strong NMOS pull-down), which
rises only after GSW is under about 1 V, when the switch is off. Sized again by simulation
(hg_gain, signoff sim, schematic, 2026-12-23): a half-width dummy (0.3u beside a 0.6u x 0.45u
switch) took back too much, -186 mV, since with sub-ns edges most of the switch's channel
charge leaves through OUT, which the loop holds; the switch's length sets the share that
lands on x: l=0.7u gave -39 / -17 / -98 mV, l=0.8u +21 / +25 / -13 mV at tt / slow_cold /
fast_hot. A time step of 0.01 ns in place of the bench's moved the figure by about 30 mV at
tt, so the figure is known to about that.
