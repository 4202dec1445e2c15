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

## Rework of the couplings (2026-12-23)

Each from `signoff extract signoff/lc_core.toml lc_core` or `signoff run signoff/lc_core.toml`
on the GDS of layout/lc_core.py; the values are in docs/extraction.md (extracted).

**Gain switch leaves 458 mV on OUT (extracted core, hg_gain): GSW-DET 0.082 fF, GSW-x
0.229 fF, dg-x 0.048 fF.** Cause: the fringe block sat above the TOP Metal3 channel, so the
Metal4 stubs of DET and x ran down across every track (GSW, VSS, OUT, RSTB ...); Magic gives
a crossing about 35 aF (overlap 67 aF/um2 and the side-overlap fringe) and couples wires up
to 8 um apart (sidehalo 8). Fix: DET and x have no track. The switches, the reset device and
the input device stand together (the cluster) with the block right above them; their DET
and x strips go up into a zone that holds nothing else, where one Metal2 line a net joins
them to the spines; their gates and OUT strips go down to the BOTTOM channel; OUT, RSTB and
VDDA leave the block to the right; mdgn (GSW gate) moved over 8 um away from x, and its GSW
joins the BOTTOM track by a Metal4 link of its own. Now no Cw between DET and GSW, GSWB or dg;
GSW-x 0.028 and dg-x 0.027 fF, the devices' own gates beside their x strips. V_HG0 - V_LG0
52 to 62 mV over the three corners.

**DET to VDDA 5.6 fF.** Cause: VDDA Metal4 lines beside DET's long Metal4 stubs, a Metal5 VDDA
plane over the whole block (Metal4 under Metal5 67 aF/um2), DET's track and walls. Fix: DET
is the zone line, the stubs and one spine; no Metal5 over DET (the x MIM stands left of the
block on its own plate). Now 1.86 fF.

**C1 0.755 fF with a wiring floor of 0.73.** Cause: DET's and OUT's stubs crossing and running
beside each other in the channel. Fix: DET meets OUT only in the block (an OUT finger under a
DET finger) and at the reset device's own strips. Floor now about 0.06 fF; C1 0.604 fF.

**A floating net coupling 0.22 fF to DET and 0.27 fF to x** (first extraction of the rework).
Cause: the walls were stacked Metal2-Metal4 with no vias, so their Metal2 and Metal3 floated.
Fix: walls drawn like the spines, with a via2 and via3 every 0.6 um.

**DRC, first run of the rework.** LU.a (P+ Activ of mdgp over 20 um from an n-tap: the tap had
moved to the well's left end), NBL.b (the nBuLay the deck grows 1 um inside the L-shaped
n-well left a 1.06 um notch to the tap's own nBuLay), M2.b (a zone stub 0.145 um past the zone
line beside the DET spine), V3.b (the VDDA track's via3 under the top wall's via row). Fix:
the tap back after the input device, zone stubs flush with the line, the VDDA track one slot
higher.

**Left open: DET to VSS 0.102 fF (aim 0.05).** Cause: Magic puts part of the fringe of every
wire edge with no close neighbour on the substrate node, even deep inside an n-well (a lone
3 um Metal2 line in a 40 x 40 um n-well: 0.047 fF to the substrate, 0.003 fF with neighbours at
0.42 um). The well reaching 3 um further down took 0.024 fF off; more well, an x guard line
beside the reset device's DET stub, or the block taken out changed it by 0.002 fF or less.
Flanking DET's stubs and zone line with VDDA would cost about 70 aF/um of DET-VDDA per side.
