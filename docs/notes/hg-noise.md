# High-gain noise over 20 e-: the bias reference's noise through the CSA's full bandwidth

**What failed.** benches/noise.sp (schematic, signoff sim with a development configuration,
one run per corner, 6 to 11 s wall each) on the committed blocks gives hg_erms over the 20 e-
row at two corners; with the 200 fF reservoir on SFO that lc_sf has in the working tree (not
committed when these ran; docs/notes/cmp-high-threshold-step.md) all three meet it, fast_hot by
0.6 %:

| corner | hg_erms | thermal_e | flicker_e | ktc_e | noise_gain_v_e (uV/e-) | OUT at the point (V) |
|---|---|---|---|---|---|---|
| tt | 20.70 | 18.77 | 8.66 | 1.03 | 280.8 | 0.947 |
| slow_cold | 18.13 | 16.35 | 7.77 | 0.94 | 257.8 | 0.938 |
| fast_hot | 22.28 | 20.44 | 8.81 | 1.04 | 308.7 | 0.884 |
| tt, SFO reservoir | 18.17 | 15.98 | 8.58 | 1.03 | 281.0 | 0.960 |
| slow_cold, SFO reservoir | 15.99 | 13.98 | 7.70 | 0.94 | 257.9 | 0.952 |
| fast_hot, SFO reservoir | 19.88 | 17.83 | 8.73 | 1.04 | 309.0 | 0.902 |

op_error_mv is under 0.001 at each corner. The gain to HS from the .ac (280.8 uV/e- at tt) is
1.2 % under the transient CDS gain of benches/hg_gain.sp (284.3 uV/e-, 600 e-, tt).

**Cause.** Split by source from the run's own per-source spectra (committed blocks, share of
the CDS variance of the spectrum at tt; with the SFO reservoir xmrefn gives 13.3 e-, 54 %):

| device | e- | share | parts (e-) |
|---|---|---|---|
| lc_bias xmrefn, the VBN reference diode | 14.4 | 49 % | channel 12.4, induced gate 5.7, flicker 4.5 |
| lc_csa xmamp, the input device | 10.7 | 27 % | channel 7.5, flicker 7.2, induced gate 2.4 |
| lc_csa xmload, the NMOS load | 7.8 | 14 % | channel 7.4 |
| the other devices of lc_bias | 6.1 | 9 % | the VCN, VCP, VBP and VBC branches |
| lc_fb xmrst, junction shot noise on DET | 1.0 (6.2 at fast_hot) | 0.3 % (7.6 %) | |

1. The reference diode's noise current is mirrored into the CSA's load with the load's gm over
   its own: at tt gm is 69.5 uS for the load and 7.1 uS for the diode (operating point of the
   bench), so the diode puts (69.5/7.1)^2 x 7.1 uS, about 680 uS, of 4kT-gm noise current into
   OUT, eleven times the input device's (gm 60.8 uS). VBN's own pole (7.1 uS into about 190 fF)
   is near 6 MHz, inside the band that reaches HS.
2. That white noise reaches HS through the whole high-gain closed loop: the gain to HS is down
   9 % at 10 MHz and 34 % at 20 MHz; nothing narrows it further.
3. The input device runs at gm/ID 4.8 (12.6 uA, gm 60.8 uS at tt), not the moderate inversion
   (gm/ID about 11 at 10 uA) that lc_csa's comment states.

No closed switch makes negative noise here: no noise vector of a run (2418 of them) is
negative at any of the three corners. SS's halves give 9.37e-17 and 2.60e-17 V^2/Hz at HS
(Vds 1e-11 V), within 1.3 % and 0.4 % of 4kT R of each half times (R_other / (R_n + R_p))^2,
with R = 1/gds (gds 109 uS and 30.6 uS).

**Fix (proposed; the blocks are not changed).** Runs of the same deck with one device added to
a copy of the cells, schematic, hg_erms in e- at tt / slow_cold / fast_hot:

| change | committed blocks | with the SFO reservoir | notes |
|---|---|---|---|
| none | 20.70 / 18.13 / 22.28 | 18.17 / 15.99 / 19.88 | |
| cap_cmim 10 x 10 um (about 150 fF) from OUT to VSS in lc_core | 13.42 / 11.83 / 15.15 | 13.11 / 11.56 / 14.87 | OUT at the point 1.04..1.07 V |
| cap_cmim 15 x 15 um (about 340 fF) from OUT to VSS | 11.30 / 9.97 / 13.14 | 11.19 / 9.88 / 13.05 | thermal 7.6 / 6.6 / 10.0, flicker 8.2 / 7.3 / 8.3 (reservoir) |
| cap_cmim 20 x 20 um (about 600 fF) on SFO to VDDA in lc_sf | 15.48 / 13.60 / 17.32 | - | OUT moves 15..22 mV only |
| cap_cmim 20 x 20 um on VBN (lc_bias xcdbn) | 17.07 / - / - | - | |
| the 340 fF on OUT and the 600 fF on VBN | 10.62 / - / - | - | |
| rhigh 300 kohm + 600 fF MIM between VBN and the load's gate | 17.48 / - / - | - | |

A capacitor on OUT narrows the CSA's high-gain loop (beta gm1 / C, beta = C1/Ct, about 0.06),
so it cuts every white source before the follower, the mirrored reference first; it is the
smallest change for the row. What it moves: hg_gain at tt with the 340 fF (committed blocks,
its signoff run folder rerun by hand with the capacitor added) gives v_lg0 0.900 V (0.887
without), v_hg0 1.092 V (0.949), gain 284.4 uV/e- (284.3), pedestal 0.24 mV (0.11). The gain
switch's charge now splits differently when GSW opens, so the GSW dummy
(docs/notes/gain-switch-dummy.md) must be sized again and the V_HG0 window against the
follower's ceiling at slow_cold checked; loop, supply_step and accept must run again. A
capacitor on SFO (the reservoir, or more) leaves the core alone but buys less per area: 200 fF
there takes 2.5 e- off at tt, 150 fF on OUT 7.3 e-.

**Still open.** With the OUT capacitor the flicker floor is about 8 e- (input device 6.8 e-,
gate area 1.2 um2, hv PMOS flicker exponent 1.15 in the kit; the reference diode's flicker
mirrored tenfold, 4.2 e-): the 10 e- stretch goal needs a larger input gate or a quieter
reference. The thermal/flicker split of lobe_charge/cds.py (a low-end fit of A/f + B) cannot
describe this kit's spectra (exponent 1.152 for hv PMOS flicker, and a 1/f^2 low end from the
junction shot noise on DET, 86 % of the spectrum at 1 Hz at tt); benches/noise_post.py now
takes the split from the per-source spectra that the bench writes.
