# lobe-charge datasheet (preliminary: schematic only)

Dual-gain charge-sensitive readout channel for one pixel, IHP SG13G2. A detector charge
(electrons drawn out of DET into VDDA) becomes a held reset level and a held signal level in
one of two gains; the in-pixel two-threshold chopper comparator picks the gain for each event.

Every figure below is from a schematic run (hand-written transistor netlists with wire-load
estimates; no layout is drawn or extracted yet) of `signoff run signoff/lobe_charge.toml` or
`signoff run signoff/lc_fringe.toml` in CI on a clean clone (2026-12-23), unless the line names
another run. Corners: tt (27 C, 3.3 V / 1.2 V), slow_cold (ss, -40 C, 2.97 V / 1.08 V, cap
and res wcs), fast_hot (ff, 60 C, 3.63 V / 1.32 V, cap and res bcs); slow_cold_cbcs and
fast_hot_cwcs cross the capacitance corner against the transistors (lc_fringe).

## Supplies and interface

| item | value |
|---|---|
| VDDA | 3.3 V +-10 %, sg13_hv devices |
| VDDL | 1.2 V +-10 %: level shifters' inputs, comparator output stage, sequencer |
| IREF | 1 uA into the pin (the column's reference) |
| controls | RST GSW SRL SRH SS AZ THR THL THH from lc_seq (rtl/lc_seq.sv), 10 MHz |
| outputs | HRL, HRH (reset levels, low and high gain), HS (signal level), on 100 fF MIM capacitors with their bottom plates on VDDA; FLAG, GAIN, VALID from lc_seq |
| thresholds | VTHR 2.7 V, VTHL 2.406 V (event, 1 keV), VTHH 0.24 V (high, 8 keV), benches/thresholds.inc |
| modes | 00 event (gain per event), 01 fixed high gain, 10 fixed low gain |

## Performance

| figure | tt | slow_cold | fast_hot | limit | bench |
|---|---|---|---|---|---|
| high-gain conversion gain at the hold (uV/e-) | 284.4 | 260.4 | 312.6 | >= 150 | hg_gain |
| low-gain conversion gain, small pulse (uV/e-) | 55.3 | 50.5 | 61.2 | | accept |
| low-gain INL, 0 to 40 keV (% FS) | 0.017 | 0.006 | 0.047 | <= 2 | lg_lin |
| high-gain noise, CDS at 1 ms (e- rms) | 15.5 | 13.6 | 17.3 | <= 20 (goal 10) | noise |
| supply step +-10 mV, worst (e-) | 0.91 | 2.20 | 1.79 | <= 20 | supply_step |
| CSA phase margin, low gain (deg) | 87.1 | 86.6 | 87.6 | >= 55 | loop |
| CSA phase margin, under reset (deg) | 54.4 | 50.5 | 59.2 | >= 45 | loop |
| comparator auto-zero phase margin (deg) | 102.8 | 104.7 | 101.8 | >= 45 | cmp_az |
| 5.9 and 22.2 keV events: misses | 0 | 0 | 0 | 0 | accept |
| event error against charge x gain (%) | 0.43 | 0.35 | 0.64 | <= 3 | accept |
| mismatch, 8 samples at tt: misses / worst error | 0 / 0.56 % | | | 0 / 3 % | accept |
| event threshold (e-) | 274.5 | 296.2 | 253.7 | target 274 | cmp_thr (1) |
| high threshold (e-) | 2205 | 2405 | 2003 | target 2192 | cmp_thr (1) |
| event threshold spread, 20 samples at tt (e-, sigma) | 2.61 | | | goal 30 | cmp_thr |
| 1 ms window: false flags, late 5.9 keV misses | 0 | 0 | 0 | 0 | window |
| 1 ms window: late 5.9 keV error (%) | 0.82 | 0.42 | 1.19 | <= 3 | window |
| 1 ms window: drift of the output (e-) | +7.4 | +7.0 | -24.8 | +-30 | window |
| V_LG0 / V_HG0 at OUT (V) | 0.888 / 0.935 | 0.885 / 0.926 | 0.801 / 0.860 | V_LG0 >= 0.65, V_HG0 - V_LG0 <= 0.1 | hg_gain |
| power, one event cycle (uW) | 90.2 (2) | | | <= 120 | power |

(1) signoff sim of the cmp_thr bench at each corner with the development configuration,
schematic, same netlists; CI runs this bench only for the 20 mismatch samples at tt.
(2) analog 75.64 uW from VDDA including the 1 uA reference, level shifters 0.02 uW, logic
14.53 uW with the sequencer as kit cells at transistor level (tt only, as the row asks; gear
integration). The kit's typical Liberty gives about 13 uW for the logic's clocking alone (35
flip-flops at 10 MHz and their clock net). The run is numerically fragile, and an earlier
trapezoidal run under-read the logic at 5.6 uW: docs/notes/power-bench.md.

With the capacitance corner crossed (lc_fringe): V_LG0 0.804 V (slow_cold_cbcs) and 1.009 V
(fast_hot_cwcs), V_HG0 - V_LG0 54 and 40 mV, misses 0, event error 0.28 % and 0.31 %, INL
0.007 % and 0.014 % FS.

## Curves

![Low-gain transfer and INL](img/lg_transfer.png)

![High-gain noise density](img/hg_noise.png)

![Reset levels at each corner](img/reset_levels.png)

Drawn by docs/plots.py from the CI run folders (schematic).

## Not yet met or not yet measured

- The hg_noise goal of 10 e- is missed (13.6 to 17.3 e-): flicker of the input device and of
  the bias reference, about 8 e-, and the input device's strong inversion
  (docs/notes/hg-noise.md).
- The power bench runs about 10 minutes at tt, over the 2-minute aim for one bench at one
  corner: the sequencer's 2652 kit-cell transistors at transistor level are its purpose
  (docs/notes/power-bench.md; signoff/pending, power-bench-time). Every other bench runs in
  about a minute or less at one corner (docs/notes/slow-channel-bench.md).
- Not built: the real-number model, the sequencer's bench around it and its OpenROAD flow, the
  drawn and extracted core (signoff/pending).
