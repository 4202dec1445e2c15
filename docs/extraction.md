# lc_core: metal estimates against the extracted layout

Run: `signoff extract signoff/lc_core.toml lc_core` (Magic, capacitance only, at nominal) on
build/gds/lc_core.gds as made by `make layout` from layout/lc_core.py, 2026-12-23 (layout with
mcasn w=24u in 8 fingers, the gain switch w=0.6u l=0.8u, its dummy w=0.3u clocked by dg, xcres
8 x 8 um, xcout 10 x 10 um). Output: build/extracted/lc_core.spice (not committed), flat, with
the wiring capacitances as `Cw<n> A B value` between net pairs; the MIMs are cap_cmim devices
and are not in the table. Each "extracted" value below is the sum of the Cw elements between
the named nets (A-B in either order); "total" sums every Cw element on the net. Extracted,
not schematic.

| estimate in spice/lc_core_est.spice | estimate | extracted | how it was read |
|---|---|---|---|
| C1, DET-OUT (xc1) | 0.55 fF | 0.755 fF | Cw DET-OUT: the C1 fingers (2, 0.1 um overlap) and their spines, the reset switch's DET and OUT stubs, crossings |
| C2, DET-x (xc2) | 2.35 fF | 2.277 fF | Cw DET-x: the C2 fingers (4, 1.85 um overlap), spines, the x and DET tracks side by side |
| reset coupling, RSTB-DET (xccr) | 0.6 fF | 0.553 fF | Cw DET-RSTB: the CCR fingers (2, 1.0 um overlap) and spines |
| DET to VSS (xcw_in_g) | 0.02 fF (aim at most 0.05) | 0.175 fF | Cw DET-VSS; plus DET-GSW 0.082, DET-d1 0.050, DET-VCP 0.043 to other nets |
| DET to VDDA (xcw_in_a) | 0.5 fF | 5.610 fF | Cw DET-VDDA: the DET track, stubs and spines over the VDDA n-well, the VDDA walls, track and Metal5 plane |
| x to VSS (xcw_x_g) | 0.05 fF | 0.743 fF | Cw x-VSS; plus x-OUT 0.353, x-GSW 0.229, x-dg 0.048 |
| x to VDDA (xcw_x_a) | 0.5 fF | 4.422 fF | Cw x-VDDA: x's TopMetal1 tab over the VDDA Metal5 plane, the walls, the Metal1 plate under x's wiring over the substrate (besides the 2 x 2 um MIM, a device) |
| OUT to VSS (xcw_out) | 1 fF | 8.619 fF | Cw OUT-VSS (besides the 10 x 10 um xcout, a device; part of it is the TopMetal1 tab and plate edges of that MIM); OUT total 23.8 fF, with OUT-VDDA 6.33, OUT-n1 2.77, OUT-RSTB 1.62, OUT-SFO 1.38 |
| SFO to VSS (xcw_sfo) | 3 fF | 4.782 fF | Cw SFO-VSS (besides xcres, a device); SFO total 9.34 fF, with SFO-VDDA 2.49, SFO-OUT 1.38 |
| d1 (xcw_d1, to VDDA) | 0.3 fF | 0.809 fF to VDDA | Cw d1-VDDA; d1 total 1.80 fF, with d1-OUT 0.649, d1-VSS 0.233 |
| n1 (xcw_n1, to VSS) | 0.3 fF | 4.661 fF to VSS | Cw n1-VSS (mload's and mcasn's interleaved strips and stubs); n1 total 8.69 fF, with n1-OUT 2.77, n1-VCN 0.72, n1-VBN 0.51 |

What the table shows, and what is not met:

- C2 and the reset coupling are within 8 % of their estimates. C1 is 37 % over (0.755 fF against
  0.55): with no C1 fingers at all the wiring alone gave 0.73 fF, so the fingers cannot trim it
  down; the rest sits in the DET and OUT stubs and spines. The core bench reads 196 to 197
  uV/e- high gain at tt, slow_cold and fast_hot on this extracted core (`signoff run
  signoff/lc_core.toml`, row core_hg_gain, limit 150), against about 280 uV/e- planned.
- DET to VSS is 0.175 fF, over the 0.05 fF aim, although DET's track, stubs and spines lie
  over the VDDA n-well; where it arises was not found in the time given.
- DET to VDDA (5.6 fF) and x to VDDA (4.4 fF) are an order above the estimates: DET's wiring
  runs about 20 um over the well and beside VDDA walls. This adds to the CSA's input
  capacitance (noise) and to x's total (the gain switch's charge is divided down more); the
  channel benches have not been rerun with it.
- Magic's sidewall coupling is k / (s + offset) per um of facing edge (the extract section's
  defaultsidewall k = 40.98 aF for Metal2, 37.68 for Metal3, 49.53 for Metal4), about 230 aF/um
  a layer at the minimum 0.21 um space, not 41: the first cut sized from 41 aF/um came out 5x
  too large (C2 12.3 fF). The fingers are now 0.2 um wide at 0.42 um space.
- Signoff extracts once, at nominal: these values do not follow the cap corner.
