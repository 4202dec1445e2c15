# lc_core layout: DRC, LVS and extraction failures of the first cuts

Each from `signoff run signoff/lc_core.toml --only drc,lvs` or `signoff extract` on the GDS of
layout/lc_core.py (2026-12-23).

**DRC, first run.** NW.e1 (NWell enclosure of the SFO well's tie 0.44 um, rule 0.62), M1.d
(Metal1 area under 0.09 um2 on the via pads of the 0.3 and 0.4 um wide switches' strips),
TM1.a (the 2 x 2 um MIM's own TopMetal1 is 1.26 um wide, under 1.64, where my tab did not
cover it). Cause: well margins taken from the PCell box; via pads sized for the via only; the
TopMetal1 tab stopped at the MIM's centre. Fix: 0.7 um of well around every well's devices
(and 3.6 um, later more, between the VDDA and SFO wells for the 1.8 um PWell rule), Metal1
pads 0.45 um long, the tab over the whole MIM top plate.

**DRC, LU.b.** N+ Activ of the switches was more than 20 um from the only substrate tie.
Fix: a second ptap1 in the substrate row.

**LVS, shorted ports VSS and SFO.** A MIM row's Metal4 stub landed on the Metal4 link of
another net between the two channels. Cause: the links were placed after the MIM row was
laid, and the script's own spacing check did not list the links. Fix: the MIM row starts
right of the links, and the check includes them.

**LVS, size mismatches** (mcasn w=4u against 24u; the gain switch's l and its new dummy clock
devices): the schematic changed while the layout was drawn. Fix: the device table at the top
of the script, rerun.

**Extraction, first cut: couplings 3 to 5x the estimates** (C1 2.8 fF, C2 12.3 fF, reset
coupling 3.8 fF, GSWB-x 4.5 fF). Cause: the fingers were sized from 41 aF/um for Metal2 at
minimum space, but Magic's sidewall term is 41 aF/um divided by (space + offset), about
230 aF/um a layer at 0.21 um; and every gate stub ran beside its own device's strip stubs
at 0.215 um up to one channel. Fix: fingers at 0.42 um space and sized down; the switches'
gates wired to a second channel below the row, their strips to the one above, so no gate stub
runs beside its own device's strips; x and DET as the lowest tracks (short stubs); VDDA
Metal4 lines between the spines' stubs; x's wiring over the substrate on a Metal1 VDDA plate.
Left open: C1 0.755 fF (0.55 planned), DET-VSS 0.175 fF (0.05), DET-VDDA 5.6 fF and x-VDDA
4.4 fF (0.5 each): docs/extraction.md.
