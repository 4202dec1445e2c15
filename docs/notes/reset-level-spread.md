# Reset level V_LG0 railed once the reset switch was driven by its level shifter

**What failed.** With the reset switch's gate driven by lc_ls (edges under 1 ns) instead of
the slow pulse of the first core runs, OUT fell to the load's floor when RST opened: V_LG0 was
0.11 V at tt and 0.01 V at fast_hot, 0.52 V at slow_cold (reset PMOS w=2u l=1.3u; bench: a
short deck of lc_core, lc_bias and two lc_ls, plain ngspice, schematic).

**Cause.** Two things. The charge that the PMOS leaves on IN is larger with a fast gate edge.
And the reset charge made only by the channel grows with IN - |Vt|, about 3 times from
slow_cold to fast_hot, while the drop that V_LG0 needs, IN - V_LG0, grows only 1.8 times
(IN rests at 1.90 V at slow_cold and 2.75 V at fast_hot). A sweep of the width (0.6 to 1.2 um)
showed the drop proportional to W, with no width giving a usable V_LG0 at all three corners
(W = 1.0 um: 1.20 V at slow_cold, 0.60 V at fast_hot).

**Fix.** Half of the reset charge now comes from a drawn 0.6 fF coupling from the reset gate
line to IN, which scales with VDDA alone, and half from a smaller switch (w=0.55u). V_LG0 is
0.90, 0.89 and 0.80 V at slow_cold, tt and fast_hot (same deck). This is the second way that
the plan leaves open for centring V_LG0 (a drawn coupling from the reset gate). The coupling
is a fringe estimate; its spread moves V_LG0 by about 0.11 V per 0.1 fF (see docs/review.md,
fringe spread).
