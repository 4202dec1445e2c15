# Supply step over its row on the extracted core

**What failed.** With lc_core extracted, a 10 mV VDDA step moved the high-gain CDS by 26.9 e-
and the low-gain one by 17 e- (supply_step, tt, 2026-12-23), against 20 e- allowed; on the
schematic with the first estimates, 13 and 12 e-.

**Cause.** Three terms, found by removing extracted capacitors one pair at a time in a copy of
the run's netlist and by probing each node's move against the unstepped channel:
- x floats in high gain; its capacitance to VSS (the gain switch's and the dummy's junctions,
  about 1.3 fF drawn, and 0.96 fF of wiring) makes it lag the step, and the lag reaches OUT
  through C2/C1: 7.5 e- for the wiring alone;
- DET to VSS, 0.10 fF extracted (budget 0.05): 6.4 e-;
- the held levels' readout wire, 5 fF to VSS on each hold node in the benches: a held level
  lagged the step by 0.55 mV, 10 e- in low gain.

**Fix.** x's VDDA shield went from 2 x 2 to 4 x 4 um (25 fF), which divides x's VSS share
down (26.9 -> 16.2 e- in high gain); the held levels' routes are drawn over the VDDA plane as
the hold capacitors' bottom plates are (4.5 fF to VDDA, 0.5 fF to VSS in the benches). Now 15.4
to 16.2 e- (CI, extracted). The gain switch's length was sized again for the larger x
(docs/notes/gain-switch-dummy.md). DET to VSS stays over its budget: Magic's fringe to the
substrate through the well (docs/extraction.md); supply_step prints it (det_vss_ff).
