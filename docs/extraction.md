# Drawn blocks: metal estimates against the extracted layouts

Run: `make metal-check` (for each drawn block CELL with a spice/CELL_est.spice: `signoff extract
signoff/CELL.toml CELL`, Magic, capacitance only, at nominal, on build/gds/CELL.gds from
layout/CELL.py; then `python3 -m lobe_charge.metal spice/CELL_est.spice
build/extracted/CELL.spice CELL_metal`), 2026-12-23, on the layouts of this commit.

## lc_core

The fringe block over the switch, reset and input devices (C2 4 fingers at 1.81 um overlap, C1
one OUT finger at 1.21 um, the reset coupling one RSTB finger at 0.97 um), the input device
4.8u x 0.5u in two fingers, x's shield MIM 12 x 12 um on a Metal5 VDDA apron, OUT's MIM
16 x 16 um, the NMOS cascode w=36u l=1.5u in 12 fingers.
The extraction writes the wiring as `Cw<n> A B value` between net pairs; each "extracted" value
is the sum of those between the two nets, in either order (the MIMs are cap_cmim devices and
are not in it). Extracted, not schematic.

The schematic's metal (spice/lc_core_est.spice, subcircuit lc_core_metal) started from the
first estimates in the third column; the fourth holds the extraction of the layout before its rework
for the sensor pad's estimate (input device 2.4u, x's shield 4 x 4 um, OUT's MIM 10 x 10 um); it now carries
the extracted values (last two columns), which
`make metal-check` (in CI) compares one by one within 2 %, so that the capacitance corner's
spread applies to the drawn values where the schematic is run (signoff/lc_fringe.toml,
crossings/crossings.toml, crossings/estimates.toml). Signoff's own extraction does not follow
the cap corner (signoff/pending: extraction-nominal).

| element | nets | first estimate (fF) | extracted, 4 x 4 um shield (fF) | extracted (fF) | schematic now (fF) |
|---|---|---|---|---|---|
| xc1 | DET - OUT | 0.55 | 0.6041 | 0.6044 | 0.604 |
| xc2 | DET - x | 2.35 | 2.391 | 2.402 | 2.4 |
| xccr | RSTB - DET | 0.6 | 0.7943 | 0.9674 | 0.967 |
| xcw_det_a | DET - VDDA | 0.5 | 1.853 | 2.109 | 2.11 |
| xcw_det_g | DET - VSS | 0.02 (budget 0.05) | 0.1018 | 0.1158 | 0.116 |
| xcw_det_d1 | DET - d1 | - | 0.05073 | 0.1066 | 0.107 |
| xcw_x_a | x - VDDA | 0.5 | 2.299 | 3.652 | 3.65 |
| xcw_x_g | x - VSS | 0.05 | 1.025 | 1.952 | 1.95 |
| xcw_x_out | x - OUT | - | 0.06143 | 0.06497 | 0.065 |
| xcw_x_gsw | x - GSW | - | 0.02527 | 0.0251 | 0.0251 |
| xcw_x_vcn | x - VCN | - | 0.02687 | 0.04536 | 0.0454 |
| xcw_x_n1 | x - n1 | - | 0.00479 | 0.00768 | 0.00768 |
| xcw_out_g | OUT - VSS | 1 | 7.86 | 9.248 | 9.25 |
| xcw_out_a | OUT - VDDA | - | 2.106 | 2.143 | 2.14 |
| xcw_out_rstb | OUT - RSTB | - | 2.814 | 2.781 | 2.78 |
| xcw_out_n1 | OUT - n1 | - | 3.654 | 3.654 | 3.65 |
| xcw_out_sfo | OUT - SFO | - | 1.799 | 1.734 | 1.73 |
| xcw_out_d1 | OUT - d1 | - | 0.9376 | 0.9536 | 0.954 |
| xcw_out_gsw | OUT - GSW | - | 0.8351 | 0.8351 | 0.835 |
| xcw_out_vcn | OUT - VCN | - | 1.381 | 1.381 | 1.38 |
| xcw_sfo_g | SFO - VSS | 3 | 4.078 | 4.101 | 4.1 |
| xcw_sfo_a | SFO - VDDA | - | 2.801 | 2.801 | 2.8 |
| xcw_d1_a | d1 - VDDA | 0.3 | 1.204 | 1.338 | 1.34 |
| xcw_n1_g | n1 - VSS | 0.3 | 6.021 | 6.021 | 6.02 |
| xcw_n1_vcn | n1 - VCN | - | 1.282 | 1.282 | 1.28 |
| xcw_n1_vbn | n1 - VBN | - | 0.5135 | 0.5135 | 0.513 |

Switching lines (no estimate; aims 0.005 fF to DET, 0.03 fF to x): GSW, GSWB and dg to DET 0
(no element); GSW to x 0.025, dg to x 0.030 (x - xfb_dg), GSWB to x 0.

History (same command, same day): the first layout (one Metal3 channel under the block, a Metal5
plane over it) gave C1 0.755 fF, GSW to DET 0.082 fF and to x 0.229 fF, DET to VDDA 5.6 fF and
DET to VSS 0.175 fF; its gain switch left 458 mV on OUT (hg_gain, hg0_step_mv, tt). The layout
was rerouted (docs/notes/lc-core-layout.md); then the reset finger grew from 0.69 to 0.97 um
(coupling 0.607 to 0.794 fF, V_LG0 1.09 to 0.88 V at tt), x's shield from 2 x 2 to 4 x 4 um
(supply_step 26.9 to 15.7 e-, tt) and the cascode to 36u x 1.5u (A0), each followed by a new
extraction and `make metal-check`.

What the table shows, and what is not met:

- Not met: DET to VSS, 0.116 fF against 0.05 (0.102 before the rework for the pad's estimate: the wider
  input device's second gate pad). It is not at the well's edges: taking the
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


## lc_sh

Three identical hold cells side by side in one orientation (layout/lc_sh.py, 42.9 x 19.5 um),
each top plate in a TopMetal1 VDDA ring over its own VDDA plate, SFO on a Metal3 bus with alike
taps. The schematic before the draw carried one estimate, 0.5 fF from each hold node to VSS
(budget 1 fF); extracted H to VSS 0.226 fF in each cell, the three cells alike within 1.5 aF.
VDDA - VSS (rail to rail) is left out.

| element | nets | extracted (fF) | schematic now (fF) |
|---|---|---|---|
| xcw_hrl_a | HRL - VDDA | 4.957 | 4.96 |
| xcw_hrl_g | HRL - VSS | 0.2262 | 0.226 |
| xcw_hrh_a | HRH - VDDA | 4.957 | 4.96 |
| xcw_hrh_g | HRH - VSS | 0.2262 | 0.226 |
| xcw_hs_a | HS - VDDA | 4.957 | 4.96 |
| xcw_hs_g | HS - VSS | 0.2262 | 0.226 |
| xcw_hrl_sfo | HRL - SFO | 0.06959 | 0.0696 |
| xcw_hrl_srl | HRL - SRL | 0.04167 | 0.0417 |
| xcw_hrl_srlb | HRL - SRLB | 0.01426 | 0.0143 |
| xcw_hrh_sfo | HRH - SFO | 0.06959 | 0.0696 |
| xcw_hrh_srh | HRH - SRH | 0.04167 | 0.0417 |
| xcw_hrh_srhb | HRH - SRHB | 0.01426 | 0.0143 |
| xcw_hs_sfo | HS - SFO | 0.06959 | 0.0696 |
| xcw_hs_ss | HS - SS | 0.04167 | 0.0417 |
| xcw_hs_ssb | HS - SSB | 0.01426 | 0.0143 |
| xcw_sfo_g | SFO - VSS | 2.633 | 2.63 |
| xcw_sfo_a | SFO - VDDA | 2.801 | 2.8 |
| xcw_sfo_srl | SFO - SRL | 0.08758 | 0.0876 |
| xcw_sfo_srlb | SFO - SRLB | 0.3114 | 0.311 |
| xcw_sfo_srh | SFO - SRH | 0.08758 | 0.0876 |
| xcw_sfo_srhb | SFO - SRHB | 0.3115 | 0.312 |
| xcw_sfo_ss | SFO - SS | 0.08758 | 0.0876 |
| xcw_sfo_ssb | SFO - SSB | 0.3115 | 0.312 |
| xcw_srl_srlb | SRL - SRLB | 0.06463 | 0.0646 |
| xcw_srl_g | SRL - VSS | 0.4585 | 0.458 |
| xcw_srl_a | SRL - VDDA | 0.0381 | 0.0381 |
| xcw_srlb_g | SRLB - VSS | 0.3271 | 0.327 |
| xcw_srlb_a | SRLB - VDDA | 0.2841 | 0.284 |
| xcw_srh_srhb | SRH - SRHB | 0.06463 | 0.0646 |
| xcw_srh_g | SRH - VSS | 0.4585 | 0.458 |
| xcw_srh_a | SRH - VDDA | 0.0381 | 0.0381 |
| xcw_srhb_g | SRHB - VSS | 0.3256 | 0.326 |
| xcw_srhb_a | SRHB - VDDA | 0.2856 | 0.286 |
| xcw_ss_ssb | SS - SSB | 0.06463 | 0.0646 |
| xcw_ss_g | SS - VSS | 0.4585 | 0.458 |
| xcw_ss_a | SS - VDDA | 0.0381 | 0.0381 |
| xcw_ssb_g | SSB - VSS | 0.3256 | 0.326 |
| xcw_ssb_a | SSB - VDDA | 0.2856 | 0.286 |

## lc_ls

One shifter tile (layout/lc_ls.py, 8.3 x 12.1 um), mirrored about its centre so that OUT and
OUTB are routed alike; rails through at the same heights on both sides. Estimates before the
draw: inb 1 fF, xb 1.5 fF, x 1.5 fF to VSS.

| element | nets | extracted (fF) | schematic now (fF) |
|---|---|---|---|
| xcw_inb_g | inb - VSS | 0.6557 | 0.656 |
| xcw_inb_l | inb - VDDL | 0.1695 | 0.17 |
| xcw_inb_in | inb - IN | 0.1399 | 0.14 |
| xcw_inb_x | inb - x | 0.0575 | 0.0575 |
| xcw_xb_g | xb - VSS | 0.617 | 0.617 |
| xcw_xb_a | xb - VDDA | 0.5899 | 0.59 |
| xcw_x_g | x - VSS | 0.656 | 0.656 |
| xcw_x_a | x - VDDA | 0.6163 | 0.616 |
| xcw_x_xb | x - xb | 0.6654 | 0.665 |
| xcw_xb_in | xb - IN | 0.05743 | 0.0574 |
| xcw_in_g | IN - VSS | 0.7622 | 0.762 |
| xcw_in_l | IN - VDDL | 0.2916 | 0.292 |
| xcw_out_g | OUT - VSS | 0.3124 | 0.312 |
| xcw_out_a | OUT - VDDA | 0.2709 | 0.271 |
| xcw_out_xb | OUT - xb | 0.07173 | 0.0717 |
| xcw_outb_g | OUTB - VSS | 0.3126 | 0.313 |
| xcw_outb_a | OUTB - VDDA | 0.2725 | 0.272 |
| xcw_outb_x | OUTB - x | 0.07224 | 0.0722 |
| xcw_out_outb | OUT - OUTB | 0.03098 | 0.031 |

## lc_bias

The NMOS and PMOS unit rows with shorted dummies at their ends, the long diodes beside them,
the sampled bias's switch beside its 12 x 12 um MIM (layout/lc_bias.py, 33.6 x 17.3 um). No
estimates before the draw. Each bias line to its own rail is left out (VBN - VSS 8.41 fF, VCN -
VSS 5.18 fF), and so is the rppd's body, which Magic writes as a floating net (60 aF to VSS).

| element | nets | extracted (fF) | schematic now (fF) |
|---|---|---|---|
| xcw_vbns_g | VBNS - VSS | 2.869 | 2.87 |
| xcw_vbns_vbn | VBNS - VBN | 0.8141 | 0.814 |
| xcw_vbns_vcn | VBNS - VCN | 0.2878 | 0.288 |
| xcw_vbns_vcp | VBNS - VCP | 0.2519 | 0.252 |
| xcw_vbns_a | VBNS - VDDA | 0.1106 | 0.111 |
| xcw_vbns_vbp | VBNS - VBP | 0.0143 | 0.0143 |
| xcw_rst_vbns | RST - VBNS | 0.01414 | 0.0141 |
| xcw_rst_g | RST - VSS | 0.4181 | 0.418 |
| xcw_rst_iref | RST - IREF | 0.1174 | 0.117 |
| xcw_rst_vbn | RST - VBN | 0.01142 | 0.0114 |
| xcw_iref_g | IREF - VSS | 0.3444 | 0.344 |
| xcw_vcp_g | VCP - VSS | 2.9 | 2.9 |
| xcw_vbp_g | VBP - VSS | 1.87 | 1.87 |
| xcw_vcn_a | VCN - VDDA | 0.1893 | 0.189 |
| xcw_vbn_a | VBN - VDDA | 0.03269 | 0.0327 |
| xcw_vbp_vcp | VBP - VCP | 1.655 | 1.65 |
| xcw_vbn_vcn | VBN - VCN | 1.563 | 1.56 |
| xcw_vbp_vcn | VBP - VCN | 0.7358 | 0.736 |
| xcw_vbn_vbp | VBN - VBP | 0.5246 | 0.525 |
| xcw_vcn_vcp | VCN - VCP | 0.3956 | 0.396 |
| xcw_vbn_vcp | VBN - VCP | 0.3099 | 0.31 |

## Between the blocks

The wires between the blocks (spice/lc_front.spice: SFO 3 fF, the bias lines 2 fF each, the
shifters' outputs 1.5 fF each, rst_h 1.5 fF, all to VSS) and the sensor pad on DET (2.2 fF to
VDDA, 16 aF to VSS) are still estimates: the channel's own layout draws them next.
