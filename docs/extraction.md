# lc_core: metal estimates against the extracted layout

Run: `signoff extract signoff/lc_core.toml lc_core` (Magic, capacitance only, at nominal) on
build/gds/lc_core.gds as made by `make layout` from layout/lc_core.py, 2026-12-23 (the layout
with the fringe block over the switch, reset and input devices: C2 4 fingers at 1.81 um overlap,
C1 one OUT finger at 1.48 um, reset coupling one RSTB finger at 0.69 um). Output:
build/extracted/lc_core.spice (not committed), flat, with the wiring capacitances as
`Cw<n> A B value` between net pairs; the MIMs are cap_cmim devices and are not in the table.
Each "extracted" value below is the sum of the Cw elements between the named nets (A-B in
either order); "total" sums every Cw element on the net. Extracted, not schematic. The earlier
values are from the same command on the previous layout (the block above a shared Metal3
channel), the same day.

| estimate in spice/lc_core_est.spice | estimate | extracted | earlier | how it was read |
|---|---|---|---|---|
| C1, DET-OUT (xc1) | 0.55 fF | 0.604 fF | 0.755 | Cw DET-OUT: the OUT finger (1.48 um overlap), the OUT spine, the reset device's own strips |
| C2, DET-x (xc2) | 2.35 fF | 2.396 fF | 2.277 | Cw DET-x: the C2 fingers (4, 1.81 um overlap), spines, the x TopMetal1 tab; C1 + C2 = 3.000 fF |
| reset coupling, RSTB-DET (xccr) | 0.6 fF | 0.607 fF | 0.553 | Cw DET-RSTB: the RSTB finger (0.69 um overlap) between two DET fingers, the spines, the reset device's gate beside its DET strip |
| DET to VSS (xcw_in_g) | 0.02 fF (aim at most 0.05) | 0.102 fF | 0.175 | Cw DET-VSS (see below); DET to other nets: d1 0.051, VCP 0.001, GSW, GSWB, dg none |
| DET to VDDA (xcw_in_a) | 0.5 fF (aim at most 2) | 1.858 fF | 5.610 | Cw DET-VDDA: the DET spine and fingers over the VDDA n-well, the zone line and stubs; DET total 5.62 fF (9.55 before) |
| switching lines to DET (no estimate; aim 0.005 each) | - | GSW 0, GSWB 0, dg 0 | GSW 0.082 | no Cw element between them |
| switching lines to x (no estimate; aim 0.03 each) | - | GSW 0.028, dg 0.027, GSWB 0 | 0.229, 0.048, 0 | Cw GSW-x, dg-x: the switch's and the dummy's own gate poly beside their x strips (Metal1) |
| x to VSS (xcw_x_g) | 0.05 fF | 0.702 fF | 0.743 | Cw x-VSS: x's strips and stubs over the substrate at the switches; plus x-OUT 0.054, x-VCN 0.053, x-n1 0.039, x-RSTB 0.024 |
| x to VDDA (xcw_x_a) | 0.5 fF | 2.038 fF | 4.422 | Cw x-VDDA: x's zone line over the n-well, its TopMetal1 tab over the MIM's VDDA plate, the left wall (besides the 2 x 2 um MIM, a device); x total 5.36 fF (8.08) |
| OUT to VSS (xcw_out) | 1 fF | 7.042 fF | 8.619 | Cw OUT-VSS (besides xcout); OUT total 19.73 fF (23.83), with OUT-RSTB 2.81, OUT-n1 2.77, OUT-VDDA 2.10, OUT-SFO 1.80, OUT-d1 0.94 |
| SFO to VSS (xcw_sfo) | 3 fF | 4.078 fF | 4.782 | Cw SFO-VSS (besides xcres); SFO total 9.10 fF (9.34), with SFO-VDDA 2.80, SFO-OUT 1.80 |
| d1 (xcw_d1, to VDDA) | 0.3 fF | 1.204 fF to VDDA | 0.809 | Cw d1-VDDA (the VDDA well reaches 3 um further down under the BOTTOM channel); d1 total 2.31 fF |
| n1 (xcw_n1, to VSS) | 0.3 fF | 4.469 fF to VSS | 4.661 | Cw n1-VSS (mload's and mcasn's interleaved strips and stubs); n1 total 8.68 fF |

What the table shows, and what is not met:

- Met: every switching line against DET (none extracted), GSW, GSWB and dg against x (0.028,
  0.027, 0 fF, under 0.03), DET to VDDA under 2 fF (1.86), C1 0.604 fF, C1 + C2 = 3.000 fF,
  the reset coupling 0.607 fF, x, OUT and SFO totals smaller than before.
- C1 can go lower: with no OUT finger at all the block and the reset device leave 0.06 fF
  between DET and OUT (a run with the right field's fingers left out, same command); the OUT
  finger's overlap sets C1 at about 0.32 fF per um above that.
- Not met: DET to VSS, 0.102 fF against 0.05. It is not at the well's edges: taking the
  VDDA n-well 3 um further down took 0.024 fF off (kept); taking it further left over the
  switches or 6 um further up, or taking the whole fringe block out, changed it by 0.002 fF or
  less (runs of Magic on the GDS and on cut-outs of it). It comes from Magic's model: part of
  the fringe of every wire edge with no close neighbour goes to the substrate node even deep
  inside an n-well. A lone 3 um Metal2 line in the middle of a 40 x 40 um n-well extracts
  0.187 fF to the well and 0.047 fF to the substrate; with a neighbour 0.42 um away on each
  side, 0.003 fF. DET's isolated pieces: the reset device's DET stub with its end of the zone
  line (about 0.04 fF), the other end of the zone line with the input device's gate stub
  (about 0.05 fF), the input device's gate poly and pad (about 0.015 fF). An x guard line
  beside the reset device's DET stub took only 0.002 fF off and was not kept.
- On this extracted core the channel's gain switch leaves V_HG0 - V_LG0 = 61.5, 51.6 and
  57.3 mV at tt, slow_cold and fast_hot (`signoff sim signoff/lobe_charge.toml hg_gain
  --corner ...`, hg0_step_mv; 458 mV on the earlier layout, +21, +25, -13 mV on the
  schematic); high gain 261.2, 260.0, 261.3 uV/e- at the hold, V_LG0 1.085, 0.992,
  1.147 V. The core bench reads 258.3 to 258.6 uV/e- high gain over the three corners
  (`signoff run signoff/lc_core.toml`, row core_hg_gain, limit 150; 196 to 197 before).
- Magic's sidewall coupling is k / (s + offset) per um of facing edge (the extract section's
  defaultsidewall k = 40.98 aF for Metal2, 37.68 for Metal3, 49.53 for Metal4), about 230 aF/um
  a layer at the minimum 0.21 um space, and reaches 8 um (sidehalo 8): a wire 2 um from
  another still couples about 20 aF/um on the same layer. A crossing of a Metal2 or Metal4
  wire over a Metal3 track is about 35 aF (overlap 67 aF/um2 and the side-overlap fringe).
- Signoff extracts once, at nominal: these values do not follow the cap corner.
