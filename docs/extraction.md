# lc_core: metal estimates against the extracted layout

Run: `make metal-check` (`signoff extract signoff/lc_core.toml lc_core`: Magic, capacitance
only, at nominal, on build/gds/lc_core.gds from layout/lc_core.py; then
`python3 -m lobe_charge.metal spice/lc_core_est.spice build/extracted/lc_core.spice`),
2026-12-23, on the layout of this commit: the fringe block over the switch, reset and input
devices (C2 4 fingers at 1.81 um overlap, C1 one OUT finger at 1.48 um, the reset coupling one
RSTB finger at 0.97 um), x's shield MIM 4 x 4 um, the NMOS cascode w=36u l=1.5u in 12 fingers.
The extraction writes the wiring as `Cw<n> A B value` between net pairs; each "extracted" value
is the sum of those between the two nets, in either order (the MIMs are cap_cmim devices and
are not in it). Extracted, not schematic.

The schematic's metal (spice/lc_core_est.spice, subcircuit lc_core_metal) started from the
first estimates in the third column; it now carries the extracted values (last column), which
`make metal-check` (in CI) compares one by one within 2 %, so that the capacitance corner's
spread applies to the drawn values where the schematic is run (signoff/lc_fringe.toml,
crossings/crossings.toml, crossings/estimates.toml). Signoff's own extraction does not follow
the cap corner (signoff/pending: extraction-nominal).

| element | nets | first estimate (fF) | extracted (fF) | schematic now (fF) |
|---|---|---|---|---|
| xc1 | DET - OUT | 0.55 | 0.6041 | 0.604 |
| xc2 | DET - x | 2.35 | 2.391 | 2.39 |
| xccr | RSTB - DET | 0.6 | 0.7943 | 0.794 |
| xcw_det_a | DET - VDDA | 0.5 | 1.853 | 1.85 |
| xcw_det_g | DET - VSS | 0.02 (budget 0.05) | 0.1018 | 0.102 |
| xcw_det_d1 | DET - d1 | - | 0.05073 | 0.0507 |
| xcw_x_a | x - VDDA | 0.5 | 2.299 | 2.3 |
| xcw_x_g | x - VSS | 0.05 | 1.025 | 1.03 |
| xcw_x_out | x - OUT | - | 0.06143 | 0.0614 |
| xcw_x_gsw | x - GSW | - | 0.02527 | 0.0253 |
| xcw_x_vcn | x - VCN | - | 0.02687 | 0.0269 |
| xcw_x_n1 | x - n1 | - | 0.00479 | 0.00479 |
| xcw_out_g | OUT - VSS | 1 | 7.86 | 7.86 |
| xcw_out_a | OUT - VDDA | - | 2.106 | 2.11 |
| xcw_out_rstb | OUT - RSTB | - | 2.814 | 2.81 |
| xcw_out_n1 | OUT - n1 | - | 3.654 | 3.65 |
| xcw_out_sfo | OUT - SFO | - | 1.799 | 1.8 |
| xcw_out_d1 | OUT - d1 | - | 0.9376 | 0.938 |
| xcw_out_gsw | OUT - GSW | - | 0.8351 | 0.835 |
| xcw_out_vcn | OUT - VCN | - | 1.381 | 1.38 |
| xcw_sfo_g | SFO - VSS | 3 | 4.078 | 4.08 |
| xcw_sfo_a | SFO - VDDA | - | 2.801 | 2.8 |
| xcw_d1_a | d1 - VDDA | 0.3 | 1.204 | 1.2 |
| xcw_n1_g | n1 - VSS | 0.3 | 6.021 | 6.02 |
| xcw_n1_vcn | n1 - VCN | - | 1.282 | 1.28 |
| xcw_n1_vbn | n1 - VBN | - | 0.5135 | 0.513 |

Switching lines (no estimate; aims 0.005 fF to DET, 0.03 fF to x): GSW, GSWB and dg to DET 0
(no element); GSW to x 0.025, dg to x 0.027, GSWB to x 0. Totals of wiring: DET 5.80 fF, x 5.89,
OUT 22.3, SFO 9.10 fF.

History (same command, same day): the first layout (one Metal3 channel under the block, a Metal5
plane over it) gave C1 0.755 fF, GSW to DET 0.082 fF and to x 0.229 fF, DET to VDDA 5.6 fF and
DET to VSS 0.175 fF; its gain switch left 458 mV on OUT (hg_gain, hg0_step_mv, tt). The layout
was rerouted (docs/notes/lc-core-layout.md); then the reset finger grew from 0.69 to 0.97 um
(coupling 0.607 to 0.794 fF, V_LG0 1.09 to 0.88 V at tt), x's shield from 2 x 2 to 4 x 4 um
(supply_step 26.9 to 15.7 e-, tt) and the cascode to 36u x 1.5u (A0), each followed by a new
extraction and `make metal-check`.

What the table shows, and what is not met:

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
- Magic's sidewall coupling is k / (s + offset) per um of facing edge (the extract section's
  defaultsidewall k = 40.98 aF for Metal2, 37.68 for Metal3, 49.53 for Metal4), about 230 aF/um
  a layer at the minimum 0.21 um space, and reaches 8 um (sidehalo 8): a wire 2 um from
  another still couples about 20 aF/um on the same layer. A crossing of a Metal2 or Metal4
  wire over a Metal3 track is about 35 aF (overlap 67 aF/um2 and the side-overlap fringe).
- Signoff extracts once, at nominal: these values do not follow the cap corner.
