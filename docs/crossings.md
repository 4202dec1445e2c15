# Crossings

`make crossings` runs `signoff run crossings/crossings.toml` (outside CI): each block's shortest
bench once (ls for lc_ls; cmp_az and cmp_thr for lc_cmp; loop and noise for lc_csa with lc_bias;
hg_gain for the channel) at the corners that the locked ones do not pair:

| corner | process | VDDA, VDDL | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_hiv | ss | 3.63 V, 1.32 V | -40 C | wcs, wcs |
| ff_hot_lov | ff | 2.97 V, 1.08 V | 60 C | bcs, bcs |
| ss_cold_pbcs | ss | 2.97 V, 1.08 V | -40 C | bcs, bcs (passives against the transistors) |
| ff_hot_pwcs | ff | 3.63 V, 1.32 V | 60 C | wcs, wcs (passives against the transistors) |

lc_core runs there as its schematic with its metal at the extracted values
(spice/lc_core_est.spice, checked by `make metal-check`), so that the capacitance corner applies
its spread to the fringe capacitors; signoff's extraction is made once, at nominal. All figures
are schematic runs with the drawn metal, 2026-12-23.

## First run: two rows missed

On the layout with the reset coupling at 0.79 fF (`make crossings`, SIGNOFF FAIL):

| row | limit | worst | where | all four |
|---|---|---|---|---|
| x_v_lg0 (V_LG0 at OUT) | at least 0.65 V | 0.573 V | ff_hot_lov | 0.573 to 0.917 V |
| x_csa_a0 (CSA A0 at 10 Hz) | at least 66 dB | 62.9 dB | ff_hot_lov | 62.9 to 70.8 dB |

Every other row held. Cause: with fast transistors the reset switch's channel charge is largest
and with the low supply IN sits lowest, so the reset level fell to 0.57 V, 0.1 V above the CSA's
floor, where the NMOS cascode leaves the load's gain. Mended: the reset gate's coupling finger
shortened (layout/lc_core.py, CCR_OV 0.97 -> 0.78 um: 0.794 -> 0.667 fF extracted), which lifts
V_LG0 by about 0.12 V at every corner; the case is kept as a corner of signoff/lc_fringe.toml
(ff_hot_lov) with the rows fringe_v_lg0 and fringe_csa_a0, in CI.

## Second run: all rows met

With the coupling at 0.67 fF and the reset switch w=0.55u, `make crossings` ended SIGNOFF PASS:
V_LG0 0.697 to 1.069 V (least at ff_hot_lov), A0 67.7 to 71.5 dB, every other row as below.

## Third run (this commit): all rows met

The reset switch then went to its minimum width (w=0.3u: DET's junction leakage, see
spice/lc_fb.spice) and the coupling finger to 0.94 fF, which keeps V_LG0 centred.
`make crossings`, SIGNOFF PASS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lc_ls: IN to OUT/OUTB delay, worst edge (the sequencer's cycle is 100 ns) | at most 10 | 1.3581 | ns | ss_cold_pbcs | 0.9443 | 1.3581 | met on the schematic |
| Comparator auto-zero loop's phase margin | at least 45 | 90.504 | deg | ss_cold_pbcs | 90.504 | 91.164 | met on the schematic |
| CSA loop in low gain | at least 55 | 90.815 | deg | ss_cold_hiv | 90.815 | 92.046 | met on the schematic |
| CSA loop under reset | at least 45 | 68.825 | deg | ss_cold_pbcs | 68.825 | 75.831 | met on the schematic |
| CSA open-loop gain in low gain at 10 Hz | at least 66 | 68.349 | dB | ss_cold_pbcs | 68.349 | 71.589 | met on the schematic |
| High-gain noise | at most 20 | 11.399 | e- rms | ff_hot_pwcs | 8.1685 | 11.399 | met on the schematic |
| High-gain conversion gain | at least 150 | 239.36 | uV/e- | ss_cold_hiv | 239.36 | 292.1 | met on the schematic |
| Low-gain reset level at OUT: the CSA's floor (about 0.5 V) plus 0.15 V | at least 0.65 | 0.71734 | V | ss_cold_pbcs | 0.71734 | 1.0801 | met on the schematic |
| High-gain reset level against the low-gain one (what the gain switch leaves on OUT) | at least -100, at most 100 | 10.596 | mV | ff_hot_pwcs | 4.2765 | 10.596 | met on the schematic |
| Event threshold in high-gain electrons (about 274 e- planned; the datasheet's budget) | at least 200, at most 350 | 231.21 | e- | ss_cold_pbcs | 231.21 | 293.95 | met on the schematic |
| High threshold in high-gain electrons (about 2192 e-, 8 keV, planned; the datasheet's budget) | at least 1800, at most 2600 | 1954.2 | e- | ss_cold_pbcs | 1954.2 | 2388.5 | met on the schematic |

The thresholds in electrons spread most with the passives against the transistors: the
datasheet's threshold budget takes these.
