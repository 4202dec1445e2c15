# lc_core redrawn for the wider input device and the larger MIMs

Each from `signoff run signoff/lc_core.toml --only drc,lvs` and `signoff extract` on the GDS of
layout/lc_core.py (2026-12-23), after the input device went to 4.8u, OUT's MIM to 16 x 16 um and
x's shield to 8 x 8, then 12 x 12 um.

**LVS: x's shield unconnected; DRC V4.c1.** The island that takes the shield's top plate to the
x spine sat at the MIM's middle height, which for 8 x 8 um lay above the spine's top: the via4
met no Metal4. Fix: the island at the middle of the spine's height whatever the MIM's size.

**DRC NW.d1 and NW.f1.** The n-well over the switches starts at the shield MIM's left edge; the
larger MIM drew it over the NMOS cascode and the third substrate tie. Fix: the well's left edge
no longer follows the MIM's size (the MIM's own Metal5 plate shields x from below).

**LVS: ports OUT and RSTB shorted; DRC M3.b, M4.b, V3.b.** With 6u in two 3 um fingers the
input device's gate pads rose by 1 um, and with them the zone and the fringe block: the RSTB
exit crossed OUT's Metal4 stub and the block's top wall came within 60 nm of the RSTB track.
Fix: two fingers of 2.4 um (4.8u), which keep the zone's height.

**Extraction: C1 0.69 fF, not 0.60.** The exits of OUT, RSTB and VDDA sat over the input
device's far gate pad (DET). Moving them 1.2 um clear of the device left C1 at 0.689 fF: the
extra coupling was the DET zone line under OUT's exit, now longer with the wider device. Fix:
the C1 finger's overlap 1.48 -> 1.21 um: C1 0.604 fF.
