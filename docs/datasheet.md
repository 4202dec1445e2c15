# lobe-charge datasheet (drawn core; model, logic bench and flow not yet built)

Dual-gain charge-sensitive readout channel for one pixel, IHP SG13G2. A detector charge
(electrons drawn out of DET into VDDA) becomes a held reset level and a held signal level in
one of two gains; the in-pixel two-threshold chopper comparator picks the gain for each event.

Where the figures come from:
- **extracted**: `signoff run signoff/lobe_charge.toml` in CI on a clean clone (2026-12-23,
  CI runs of 11 min 49 s, 13 min 36 s and 15 min 13 s with the same figures), in which lc_core (the charge
  amplifier, its feedback network and the follower) is simulated from its drawn and extracted
  layout (layout/lc_core.py, Magic capacitance extraction at nominal) and the other blocks
  from their hand-written transistor netlists with wire-load estimates;
- **schematic**: `make estimates` (crossings/estimates.toml), the same benches with lc_core's
  schematic whose metal carries the extracted values (spice/lc_core_est.spice);
- **crossed**: `signoff run signoff/lc_fringe.toml` in the same CI run (capacitance corner
  against the transistors, and ff, 60 C, 2.97 V) and `make crossings` (docs/crossings.md),
  schematic with the drawn metal;
- a line that names another run (`signoff sim ... --corner`) says so.

Corners: tt (27 C, 3.3 V / 1.2 V), slow_cold (ss, -40 C, 2.97 V / 1.08 V, cap and res wcs),
fast_hot (ff, 60 C, 3.63 V / 1.32 V, cap and res bcs).

## Supplies and interface

| item | value |
|---|---|
| VDDA | 3.3 V +-10 %, sg13_hv devices; about 18 uA static (CSA 10.5, follower 2, comparator 1.5, bias 4 with IREF) |
| VDDL | 1.2 V +-10 %: level shifters' inputs, comparator output stage, sequencer |
| IREF | 1 uA into the pin from the column's source (benches: a PMOS cascode mirror, benches/column.inc; iref_ua 1.000 at every corner) |
| controls | RST GSW SRL SRH SS AZ THR THL THH from lc_seq (rtl/lc_seq.sv), 10 MHz |
| outputs | HRL, HRH (reset levels, low and high gain), HS (signal level), on 100 fF MIM capacitors with their bottom plates on VDDA; their routes to the readout switch run over VDDA; FLAG, GAIN, VALID from lc_seq |
| thresholds | given by the column as VDDA minus an offset: VTHR = VDDA - 0.300 V, VTHL = VDDA - 0.542 V (event, about 1 keV), VTHH = VDDA - 2.503 V (high, about 8 keV); benches/thresholds.inc |
| modes | 00 event (gain per event), 01 fixed high gain, 10 fixed low gain |
| power-up | hold rst_n low for at least 2 us after VDDA is up: the 1 uA reference charges the CSA load's held bias (about 0.6 pF) in about 0.6 us; with 0.5 us the CSA railed at slow_cold (benches/window.sp's header) |
| MIM area | 591 um2 a channel: holds 3 x 66, bias 180 (of which 144 hold the CSA load's sampled bias), OUT 100, SFO 64, x 16, comparator 34 (it was about 770 um2 with the 400 um2 reservoir on SFO) |
| drawn core | lc_core 113 x 35 um (3899 um2 by signoff's LVS), DRC and LVS clean (signoff/lc_core.toml) |

## Frame timing

Edges of the 10 MHz clock after the release of rst_n (rtl/lc_seq.sv, event mode):

```
edge   0    5    10   15   16   21        31   36 37 38 39   e+2  e+8  e+11  e+21 e+26 e+27
rst    ~~~~~\___________________________________________________________________________/~ (r+3)
gsw    ~~~~~~~~~~~~~~~~~~~~\____________________________________________/~~~~~~~~~~~~~~~  (if > THH)
srl    __________/~~~~\_____________________________________________________________________
az     _________________________/~~~~~~~~~~~~~~~~~~~~~~\____________________________________
srh    ___________________________________/~~~~~\___________________________________________
thr    ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________________/~ (r+3)
thl    ___________________________________________________/~~~~~~~\_________________________
thh    ____________________________________________________________________/~~~~~~~~~~~\___
ss     _________________________________________________________________________/~~~~\______
flag   ________________________________________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~
valid  _____________________________________________________________________________/~~~~~~
```

Armed at edge 39; the window takes the comparator's samples from edge 40 for `win` cycles
(10,000 in the product: 1 ms). A frame from the release of rst_n to VALID for an event at
edge e lasts e + 27 cycles; the held levels stay until rd, and RESET follows three edges after.

Dead time and pile-up:
- From the end of the hold (rd) to arming: 42 cycles (4.2 us); the channel cannot see a photon.
- A photon after SRH has opened (edge 36) and before arming is in the CDS. One that arrives
  after AZ opens (edge 37) is flagged with its full charge (az_edge, extracted: within 0.2 %).
  One that arrives in the cycle between SRH and AZ opening is auto-zeroed where SFO has
  settled; the part not yet settled (time constant about 60 to 100 ns in high gain) may still
  flag it (at slow_cold and fast_hot it did for 600 e- 95 ns before AZ opened). Unflagged, it
  adds to the next event's CDS with no mark (az_edge: 600 e- then 1000 e-, CDS of 1600 e-
  within 0.2 %).
- A second photon after the flag and before SS (e+21) adds to the CDS with no pile-up mark.

## Performance

| figure | tt | slow_cold | fast_hot | limit | bench |
|---|---|---|---|---|---|
| high-gain conversion gain at the hold (uV/e-) | 264.2 | 263.9 | 264.4 | >= 150 | hg_gain |
| low-gain conversion gain, 2000 e- (uV/e-) | 53.9 | 53.8 | 54.0 | | accept |
| low-gain INL, 0 to 40 keV (% FS) | 0.029 | 0.017 | 0.373 | <= 2 | lg_lin |
| high-gain noise, CDS at 1 ms (e- rms) | 8.77 | 7.59 | 10.30 | <= 20 (goal 10) | noise |
| supply step +-10 mV, worst (e-) | 15.8 | 15.4 | 16.2 | <= 20 | supply_step |
| CSA open-loop gain at V_LG0 (dB) (1) | 70.2 | 69.2 | 70.7 | >= 66 (budget) | loop |
| CSA phase margin, low gain (deg) | 91.5 | 91.1 | 91.9 | >= 55 | loop |
| CSA phase margin, under reset (deg) | 72.5 | 70.4 | 74.7 | >= 45 | loop |
| comparator auto-zero phase margin (deg) | 90.9 | 90.7 | 91.0 | >= 45 | cmp_az |
| 5.9 and 22.2 keV events: misses | 0 | 0 | 0 | 0 | accept |
| event error against charge x gain (%) | 0.05 | 0.16 | 0.04 | <= 3 | accept |
| mismatch, 8 samples at tt: misses / worst error | 0 / 0.17 % | | | 0 / 3 % | accept |
| 30 and 40 keV in event mode: misses / worst error (%) | 0 / 0.04 | 0 / 0.21 | 0 / 0.08 | 0 / 3 | lg_evt |
| photons on both sides of AZ's end: misses / worst error (%) | 0 / 0.21 | 0 / 0.20 | 0 / 0.21 | 0 / 3 | az_edge |
| event mode, +-10 mV and +100 mV ramp of VDDA: false flags | 0 | 0 | 0 | 0 | supply_evt |
| threshold shift per 10 mV of VDDA (e-) | 11.6 | 10.9 | 11.5 | <= 20 | supply_evt |
| event threshold (e-) (2) | 272.0 | 253.7 | 261.0 | target 274 | cmp_thr |
| high threshold (e-) (2) | 2173 | 2155 | 2160 | target 2192 | cmp_thr |
| event threshold spread, 20 samples at tt (e-, sigma) | 3.05 | | | goal 30 | cmp_thr |
| 1 ms window: false flags, late 5.9 keV misses | 0 | 0 | 0 | 0 | window |
| 1 ms window: late 5.9 keV error (%) | 0.59 | 0.27 | 0.52 | <= 3 | window |
| 1 ms window: drift of the output (e-) | +8.6 | +6.9 | -8.6 | +-30 | window |
| V_LG0 / V_HG0 at OUT (V) | 0.974 / 0.994 | 0.798 / 0.815 | 1.126 / 1.146 | V_LG0 >= 0.65 | hg_gain |
| V_HG0 - V_LG0 (mV) | 20.6 | 17.5 | 20.1 | <= 100 | hg_gain |
| power, one event cycle (uW) | 70.5 (3) | | | <= 120 | power |
| lc_core alone, high gain at SFO (uV/e-) | 261.5 | 261.5 | 261.4 | >= 150 | core (signoff/lc_core.toml) |

(1) CI runs the loop bench with lc_core built from its sub-blocks (the loop is broken at OUT
inside the core), with the drawn metal at its extracted values: schematic with the drawn metal.
(2) `signoff sim signoff/lobe_charge.toml cmp_thr --corner ... --samples 0`, extracted, this
commit; CI runs cmp_thr for its 20 mismatch samples at tt. The high threshold after an event
differs from the one on an empty channel by 0.1 e- at most (thr_hi_hist_e).
(3) analog 55.7 uW from VDDA with the 1 uA of IREF, level shifters 0.02 uW, logic 14.7 uW with
the sequencer as its synthesised kit cells at transistor level (tt only, as the row asks; gear
integration; the solver's step collapse at clock edges and its cure are in
docs/notes/power-bench.md).

Crossed (signoff/lc_fringe.toml, CI): V_LG0 0.717 V (slow_cold_cbcs), 1.080 V (fast_hot_cwcs),
0.745 V (ff_hot_lov); A0 68.4, 71.6, 68.4 dB; misses 0; event errors under 0.12 %; INL under
0.12 % FS. `make crossings`: every row met at ss -40 C 3.63 V, ff 60 C 2.97 V and with the
passives against the transistors (docs/crossings.md).

## Noise

| term (e- rms) | tt | fast_hot | source |
|---|---|---|---|
| hg_erms (the row: .noise with CDS weighting at 1 ms, plus the holds' kT/C) | 8.77 | 10.30 | noise (CI) |
| of which thermal | 5.0 | 7.1 | noise |
| of which flicker | 7.0 | 7.4 | noise |
| of which the two holds' kT/C | 1.1 | 1.2 | noise |
| window drift's rms over a uniform arrival in 1 ms (drift / sqrt(12)) | 2.5 | 2.5 | window (CI): +8.6 and -8.6 e- |
| line width estimate, both in quadrature | 9.1 | 10.6 | |

Split by device (noise bench's per-source spectra with the same CDS weighting, extracted,
`signoff sim ... noise`, this layout with the earlier 0.55u reset switch at tt, and this
commit at fast_hot): the input device 7.6 e- at tt (77 % of the power, mostly its flicker:
gate area 1.2 um2 in strong inversion); the CSA's load 3.6 e- (its four fingers); at fast_hot
the input device 8.0 e- and DET's leakage shot noise through the reset switch's junction 6.0 e-
before that switch went to its minimum width (then 10.9 e- in all, now 10.3). The bias
reference mirrored into the CSA's load, 80 % of the noise before the load's bias was sampled,
is under 1 e- now (the sample taken while the reset is on falls out of the CDS;
docs/notes/mirrored-bias-noise.md). The first plan's budget (thermal 10, flicker 5 e-) is
replaced by these measured terms: flicker of the input device is the largest.

## Thresholds: spread and budget

The thresholds are fixed in volts below VDDA, so in electrons they follow the channel's high
gain. Event threshold (target 274 e-): 254 to 272 e- over the locked corners (extracted),
231 to 294 e- in the crossings (passives against the transistors, schematic with the drawn
metal); mismatch sigma 3.05 e- at tt (CI, 20 samples), 9.2 e- at 3 sigma; 11 to 12 e- per
10 mV of VDDA (supply_evt). High threshold (target 2192 e-): 2155 to 2173 e- over the corners,
1957 to 2392 e- in the crossings, mismatch 10.4 e- sigma (cmp_thr, 20 samples at tt, a
`signoff sim` run during the comparator's design on the drawn core of that time). Budget for the event threshold: 274 e- +- 45 e- (corners and
passives), +- 10 e- (3 sigma mismatch), +- 12 e- per 10 mV of supply. They do not track the
gain; making them do so (a threshold given as charge at DET) is open.

## Reset levels

V_LG0 (OUT after the reset opens, low gain) and V_HG0 (after the gain switch opens) from
hg_gain at each corner: the window is V_LG0 >= 0.65 V (the CSA's floor, 0.44 to 0.50 V, plus
0.15 V) and V_HG0 - V_LG0 <= 100 mV. Extracted: 0.80 to 1.13 V and 17 to 21 mV (CI); crossed:
0.72 to 1.08 V and 4 to 11 mV (lc_fringe); 8 mismatch samples at tt: V_HG0 - V_LG0 16 to 23 mV
(`signoff sim ... hg_gain --corner tt --samples 8`, with the earlier 0.55u reset switch).

## Curves

![Low-gain transfer and INL](img/lg_transfer.png)

![High-gain noise density](img/hg_noise.png)

![Reset levels at each corner](img/reset_levels.png)

![lc_core layout](img/lc_core_layout.png)

The first three are drawn by docs/plots.py from the CI run folders of this commit (lobe_charge:
extracted; lc_fringe's corners: schematic with the drawn metal); the layout picture by
layout/lc_core.py (`make layout`).

## Not yet met or not yet measured

- The noise goal of 10 e- is met at tt and slow_cold and missed at fast_hot (10.3 e-): the input
  device's flicker.
- DET's capacitance to VSS is 0.104 fF extracted, over the 0.05 fF budget: Magic's fringe to the
  substrate through the n-well (docs/extraction.md); the supply-step row holds (16.2 e- worst).
- The thresholds do not track the gain (above).
- The power bench runs about 10 minutes at tt, over the 2-minute aim for one bench at one
  corner (signoff/pending, power-bench-time).
- Signoff extracts once, at nominal: the extracted metal does not follow the capacitance corner
  (signoff/pending, extraction-nominal; the schematic with the drawn metal stands in).
- Not built: the real-number model, the sequencer's bench around it and its OpenROAD flow, the
  last faults (signoff/pending).
