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
