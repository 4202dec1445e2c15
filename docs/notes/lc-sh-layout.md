# lc_sh layout: the failures of the first cuts

Each from `signoff run signoff/lc_sh.toml --only drc,lvs`, `signoff extract signoff/lc_sh.toml
lc_sh` or `signoff sim signoff/lc_sh.toml match` on the GDS of layout/lc_sh.py (2026-12-23), and
from Magic runs on variants of the script (the extraction that signoff uses: same tech file,
`extract all`, `ext2spice lvs`).

**Extraction, first cut: hold nodes coupled to each other, 0.32 fF between neighbours.** The
three MIMs stood at an 11 um pitch with only the kit's 0.6 um of Metal5 round each. Magic's
TopMetal1 sidewall term (162 aF/um over (space + 0.34 um)) coupled the top plates, 3.4 um
apart: HRH 0.32 fF to both HRL and HS, the outer cells to one neighbour only. A signal sample
moves HS by up to the signal swing; 0.32 fF of 106 fF carries 0.3 % of that move into the held
HRH (6 mV for a 1.9 V first sample from zero). Fix: a TopMetal1 VDDA ring round each top plate
(1.64 um space and width, TM1.a and TM1.b), open below for the tab, tied by TopVia1 rows to the
Metal5 VDDA plane under it; neighbouring cells share the strip between them (pitch 12.48 um).
H to H now 0.

**Extraction, first cut: H to VSS 0.75 to 1.08 fF (budget 1 fF, estimate 0.5 fF), and unlike
from cell to cell.** A variant without the MIM PCell gave 0.083 fF on each H: the rest was the
top plate's fringe, which Magic sends to the substrate past the edge of the MIM's own Metal5
(extending the Metal5 plane by 3 um round the block took off only 0.1 fF; the plane down over
the switches with a hole round the island 0.04 fF more). Fix: the VDDA ring above, whose
sidewall takes the plate's fringe on VDDA. H to VSS now 0.229 fF on each cell, H to VDDA
4.44 fF.

**Extraction, second cut: the left cell unlike the other two** (HRL 0.2395 fF to VSS against
0.229; HRL to VDDA 4.418 against 4.435 fF). Cause: within Magic's 8 um halo of its H column the
left cell had no neighbour's Metal5 plane or n-well, which the other two have. Fix: the first
cell stands 3.72 um in from the block's edge, with the plane and the well reaching there (OX0
in the script). Now alike to 0.5 aF.

**DRC, ring vias.** TopVia1 off the 5 nm grid (their centres at fractions of a strip's length),
TV1.d (0.42 um of TopMetal1 round a via: vias too near a piece's end), TV1.a and TV1.b (the
pieces below each plate overlapped the next cell's side strip, and their vias merged with its
vias). Fix: vias 0.63 um from a piece's ends on a 10 nm grid, 0.84 to 1.5 um apart; the pitch
made exactly three strip widths plus the plate so that two cells' side strips fall on each
other with the same vias; the pieces below and above a plate stop at the side strips.

**DRC, a via out of TopMetal1.** The ring's piece left of each tab is 0.29 um across and only
widens the left strip's foot; its one TopVia1, centred on it, stood 60 nm out of TopMetal1
(TV1.d), which the kit's KLayout deck and so signoff's DRC do not report. Fix: a piece under
1.26 um across gets no via; `make vias` (lobe_charge/vias.py) checks every cut of each drawn cell
inside its metals.

**Bench: figures at 7 digits.** The first bench took HS - HRH from two `.meas` results of about
1.9 V each; a `.meas` result keeps 7 digits, so differences came out as 0 or in steps of 1 uV.
Fix: the differences are vectors (`let`) and measured as such.

**Extraction, third cut: H to SFO 0.223 fF on each cell** (the switch's own IN and H strips,
and the cell's SFO tap beside its H column, 0.63 um apart). Alike in the three cells, so the row
(one DC level) did not see it; but a held reset level follows a later SFO step by 0.2 %, so the
CDS would read about 0.2 % low. Fix: a VDDA Metal2 guard between the two columns (0.215 um from
each), tied to the Metal5 plane by a via stack above the PMOS's gate. H to SFO now 0.0696 fF
(the devices' own strips), H to VDDA 4.96 fF, SFO to VDDA 2.80 fF (from 1.23).
