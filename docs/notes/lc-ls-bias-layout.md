# lc_ls and lc_bias layouts: failures of the first cuts

Each from `signoff run signoff/lc_ls.toml --only drc,lvs`, `signoff run signoff/lc_bias.toml
--only drc,lvs`, `signoff extract` or `signoff sim` on the GDS of layout/lc_ls.py and
layout/lc_bias.py (2026-12-23). LVS matched on the first run of each.

**lc_ls, DRC, first run: pSD.b (3) and M2.b (2).** The PMOS PCells of the VDDA row stand 0.4
and 0.6 um apart, and each draws its own pSD 0.18 um past its Activ: the boxes were 0.04 and
0.24 um apart (rule 0.31). The two cross-coupling Metal2 lines of the latch are 0.45 um apart
in y, and the Metal2 pads of their via1s were drawn 0.29 um tall (along y, as for the vertical
lines), 0.16 um apart. Fix: one pSD bar over the lower part of the PMOS row, stopping 0.05 um
under the VDDA tie's N+ (pSD.d1); via1 pads on a horizontal line extend along it.

**lc_ls, three tiles side by side.** The channel places nine shifters in a row, so a scratch
GDS of three abutted tiles went through the same three KLayout runs that signoff makes
(front, back, the maximal deck, one thread): no item. The PMOS PCells' own n-well and thick
oxide reach 0.62 um past their Activ, so the tile keeps 0.65 um from its side edges to any
Activ; rails, wells and thick oxide run edge to edge and merge with the neighbours'.

**lc_ls, the first bench run: every measure 'found nothing'.** The deck saved only v(in),
v(out) and v(outb), and read the supplies from v(vdda)[0] and v(vddl)[0] for the thresholds:
the thresholds failed and with them every .meas. Fix: save vdda and vddl too.

**lc_ls, operating point.** ngspice's gmin and source stepping fail on the latch and the
transient's own operating point takes over (signoff notes it). The state is set by IN = 0 at
the start (inb high, x pulled down), so the latch starts decided: the figures come from the
edges at 20 and 120 ns, after 20 ns of settling.

**lc_bias, DRC, first run: pSD.b (7).** The PMOS units, 0.6 um apart, and the long VCP diode
under them carry their own pSD boxes 0.24 and 0.2 um apart. The first fix, one pSD over both
rows from the long diode's left end, covered 0.18 um of the left VDDA tie's N+ Activ (pSD.e,
Cnt.g1, Cnt.g2). Fix: the pSD over the units' row and the gap to the long diode, starting at
the left dummy's own pSD edge, 0.42 um from the tie.

**lc_bias, extraction: a floating net at the rppd** (net_29_8_3_5, 60 aF to VSS, 10 aF to VBN
and IREF, 6 aF to VBNS, 2 aF to RST). It is the resistor's body: Magic writes the rppd as the
device X7 between VBN and IREF and keeps its body, the poly under the salicide block, as a node
of its own, which signoff ties to ground through 1e15 ohm. Nothing to mend; left out of
spice/lc_bias_est.spice.

**lc_bias, held VBNS.** With RST falling through 1 kohm with a 1 ns edge, VBNS steps down by
1.3 to 2.8 mV (vbns_step_mv, extracted) and the CSA's load current by 0.1 to 0.2 uA (0.9 to
1.6 %), the switch's channel charge and its gate's coupling (RST to VBNS 14 aF of wiring; the
rest is the device's own overlap), as lc_bias's header expects (about 1.5 mV).
