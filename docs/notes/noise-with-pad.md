# High-gain noise over its goal with the sensor pad's estimate on DET

**What failed.** With the sensor pad's estimate on DET (2.2 fF to VDDA, 16 aF to VSS, in
spice/lc_front.spice) the noise goal of 10 e- was missed at fast_hot by more than before:
11.3 e- (thermal 7.4, flicker 8.4, kT/C 1.2; noise, fast_hot, lc_core extracted, 2026-12-23),
10.3 e- without the pad.

**Cause.** Split by device from the run's per-source spectra with the row's CDS weighting
(fast_hot, schematic with the drawn metal): the input device's flicker 8.8 e-, DET's leakage shot
noise through the reset switch's junction 4.6 e-, the input device's thermal noise 3.7 e-, the
CSA load's 3.7 e- and its flicker 1.9 e-. The flicker term grows with the whole input
capacitance over the square root of the gate's area: the pad raised the other capacitance of
DET to about 12 fF against a gate of about 4 fF (1.2 um2), far from the optimum where the
gate's capacitance approaches the rest (the pinned-depleted-diode SOI pixel paper, section 3,
equation 4). The thermal terms follow the CSA's bandwidth at OUT.

**Attempts** (noise at fast_hot, schematic with the drawn metal, hg_erms in e-):

| input device | OUT's MIM | hg_erms | flicker of the input device |
|---|---|---|---|
| 2.4u x 0.5u | 10 x 10 um | 11.7 | 8.8 |
| 4.8u x 0.5u | 10 x 10 | 10.7 | 6.9 |
| 2.4u x 1.0u | 10 x 10 | 12.9 | 8.7 |
| 4.8u x 1.0u | 10 x 10 | 12.3 | 7.3 |
| 7.2u x 0.5u | 10 x 10 | 11.0 | 6.3 |
| 4.8u x 0.5u | 14 x 14 | 9.9 | 6.8 |
| 6.0u x 0.4u | 14 x 14 | 9.9 | 6.6 |
| 4.8u x 0.5u | 16 x 16 | 9.7 | 6.8 |
| 6.0u x 0.5u | 16 x 16 | 9.6 | 6.4 |
| 8.0u x 0.4u | 16 x 16 | 9.8 | 6.2 |

A longer gate loses more gm than it gains in area; a wider one at L = 0.5 um gains little past
4.8 um, as its own capacitance joins the input's. OUT's MIM at 20 x 20 um stopped the noise
bench (its checks failed), and slows the rise further.

**Fix.** The input device 4.8u x 0.5u (two fingers of 2.4 um, so that its gate pads keep the
height of the drawn core's zone; 6u in two 3 um fingers pushed the fringe block into the top
tracks) and 384 fF (16 x 16 um) on OUT. Extracted: 7.50 / 6.60 / 8.92 e- at tt / slow_cold /
fast_hot (noise, `signoff sim`, 2026-12-23). The goal of 10 e- is met at every corner; the aim
of 8 e- at tt and slow_cold, not at fast_hot, where what is left is the input device's flicker
(6.1 e-), the reset switch's junction leakage (4.3 e-), the input device's thermal noise
(2.9 e-) and the load's (2.5 e-).
