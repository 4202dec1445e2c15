# lobe-charge datasheet

Dual-gain charge-sensitive readout channel for one pixel, IHP SG13G2. A detector charge
(electrons drawn out of DET into VDDA) becomes a held reset level and a held signal level in
one of two gains; the in-pixel two-threshold chopper comparator picks the gain for each event.

Where the figures come from:
- **extracted**: `signoff run signoff/lobe_charge.toml` in CI on a clean clone (2026-12-23,
  the run named in the README), in which every block (lc_core: the charge amplifier, its
  feedback network and the follower; lc_cmp, lc_sh, lc_ls, lc_bias) is simulated from its drawn
  and extracted layout (layout/CELL.py, Magic capacitance extraction at nominal); the wires
  between the blocks and the sensor pad on DET are estimates in spice/lc_front.spice (2.2 fF to
  VDDA and 16 aF to VSS for the pad) until the channel is drawn;
- **schematic**: `make estimates` (crossings/estimates.toml), the same benches with each block's
  schematic whose metal carries the extracted values (spice/CELL_est.spice);
- **crossed**: `signoff run signoff/lc_fringe.toml` in the same CI run (capacitance corner
  against the transistors, ff, 60 C, 2.97 V, and ss, 60 C, 2.97 V with the low capacitance
  corner) and `make crossings` (docs/crossings.md, of an earlier commit), schematic with the
  drawn metal;
- **model**: the real-number model model/lc_channel.sv with the parameters that the model bench
  (benches/model/run.py, the bench `model` of the same CI run) takes at each corner from block
  runs of the extracted blocks (lc_core with lc_bias; lc_sh; lc_cmp on the follower; a .noise
  run of lc_bias and lc_core); the spectra by `make spectrum` with model/params_tt.txt (of an
  earlier commit: the model bench's tt parameters then);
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
| power, one event cycle (uW) | 73.7 (3) | | | <= 120 | power |
| lc_core alone, high gain at SFO (uV/e-) | 261.5 | 261.5 | 261.4 | >= 150 | core (signoff/lc_core.toml) |

(1) CI runs the loop bench with lc_core built from its sub-blocks (the loop is broken at OUT
inside the core), with the drawn metal at its extracted values: schematic with the drawn metal.
(2) `signoff sim signoff/lobe_charge.toml cmp_thr --corner ... --samples 0`, extracted, this
commit; CI runs cmp_thr for its 20 mismatch samples at tt. The high threshold after an event
differs from the one on an empty channel by 0.1 e- at most (thr_hi_hist_e).
(3) analog 55.7 uW from VDDA with the 1 uA of IREF, level shifters 0.02 uW, logic 17.9 uW with
the sequencer as its routed kit cells at transistor level, each net's extracted capacitance with it (build/lc_seq_route.spice; 14.7 uW with the synthesised netlist before) (tt only, as the row asks; gear
integration; the solver's step collapse at clock edges and its cure are in
docs/notes/power-bench.md).

Crossed (signoff/lc_fringe.toml, CI): V_LG0 0.717 V (slow_cold_cbcs), 1.080 V (fast_hot_cwcs),
0.745 V (ff_hot_lov); A0 68.4, 71.6, 68.4 dB; misses 0; event errors under 0.12 %; INL under
0.12 % FS. `make crossings`: every row met at ss -40 C 3.63 V, ff 60 C 2.97 V and with the
passives against the transistors (docs/crossings.md).

## Every row

Each row of signoff/lobe_charge.toml (the locked rows and the project's own), with the
figures of the three netlists.

<!-- rows: begin -->
Generated by docs/rows.py from signoff's values.csv of CI on a clean clone (commit 37ed094, 2026-12-23) for the extracted, model, logic and flow columns, and `make estimates` of 2026-12-23 for the schematic column (the same circuits; its power row with the sequencer's synthesised netlist, before the routed one); not edited by hand.
Extracted (ext): signoff/lobe_charge.toml, lc_core from its drawn layout, the other blocks
as transistor netlists with wire-load estimates. Schematic (sch): crossings/estimates.toml
(`make estimates`), lc_core's schematic with its metal at the extracted values as the kit's
cparasitic, which follows the capacitance corner. Model: the real-number model
(model/lc_channel.sv) with the parameters that the model bench took at that corner; the
model rows compare it with the extracted channel, or judge a model figure alone. The
logic and flow rows are one run each (tt column). A dash: not run there.

Margin: the least distance of the judged figures (extracted, or the model's for a model
row; every corner and sample) from the limit, in the row's unit.

| row | limit | unit | margin | ext tt | ext slow_cold | ext fast_hot | sch tt | sch slow_cold | sch fast_hot | model tt | model slow_cold | model fast_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hg_gain | >= 150 | uV/e- | 113.9 | 264.2 | 263.9 | 264.4 | 263.1 | 239 | 292.4 | 264 | 263.1 | 264.5 |
| lg_linearity | <= 2 | % FS | 1.627 | 0.02935 | 0.01686 | 0.3733 | 0.09249 | 0.4642 | 0.07994 | - | - | - |
| hg_noise | <= 20 | e- rms | 9.697 | 8.766 | 7.594 | 10.3 | 9.684 | 8.78 | 10.75 | 8.72 | 7.552 | 10.26 |
| supply_step | <= 20 | e- | 3.813 | 15.75 | 15.4 | 16.19 | 15.36 | 16.83 | 13.92 | - | - | - |
| csa_pm_lg | >= 55 | deg | 36.12 | 91.48 | 91.12 | 91.88 | 91.48 | 91.12 | 91.88 | - | - | - |
| power | <= 120 | uW | 46.32 | 73.68 | - | - | 72.02 | - | - | - | - | - |
| model_gain | <= 3 | % | 2.699 | - | - | - | - | - | - | 0.06673 | 0.3015 | 0.0726 |
| csa_pm_reset | >= 45 | deg | 25.36 | 72.49 | 70.36 | 74.71 | 72.49 | 70.36 | 74.71 | - | - | - |
| cmp_az_pm | >= 45 | deg | 45.71 | 90.87 | 90.71 | 91.04 | 90.87 | 90.71 | 91.04 | - | - | - |
| function_tt | <= 0 |  | 0 | 0 | - | - | 0 | - | - | - | - | - |
| function_err_tt | <= 3 | % | 2.952 | 0.04845 | - | - | 0.05037 | - | - | - | - | - |
| function | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | - | - |
| function_err | <= 3 | % | 2.844 | 0.04845 | 0.1557 | 0.04209 | 0.05037 | 0.1034 | 0.04742 | - | - | - |
| function_mm | <= 0 |  | 0 | 0 .. 0 (8 samples) | - | - | 0 .. 0 (8 samples) | - | - | - | - | - |
| function_err_mm | <= 3 | % | 2.832 | 0.01337 .. 0.1685 (8 samples) | - | - | 0.02239 .. 0.1692 (8 samples) | - | - | - | - | - |
| logic_bench | <= 0 |  | 0 | 0 | - | - | - | - | - | - | - | - |
| logic_bench_checks | >= 20 |  | 12998 | 13018 | - | - | - | - | - | - | - | - |
| logic_reset | <= 0 |  | 0 | 0 | - | - | 0 | - | - | - | - | - |
| flow_route | <= 0 |  | 0 | 0 | - | - | - | - | - | - | - | - |
| flow_setup_slow | >= 0 | ns | 4.702 | 4.702 | - | - | - | - | - | - | - | - |
| flow_hold_slow | >= 0 | ns | 0.3765 | 0.3765 | - | - | - | - | - | - | - | - |
| flow_setup_fast | >= 0 | ns | 4.88 | 4.88 | - | - | - | - | - | - | - | - |
| flow_hold_fast | >= 0 | ns | 0.1254 | 0.1254 | - | - | - | - | - | - | - | - |
| hg_noise_stretch (goal) | <= 10 | e- rms | -0.3029 | 8.766 | 7.594 | 10.3 | 9.684 | 8.78 | 10.75 | - | - | - |
| cmp_spread (goal) | <= 30 | e- | 26.95 | 3.055 | - | - | 2.319 | - | - | - | - | - |
| model_fwhm59 | <= 160 | eV | 21.16 | - | - | - | - | - | - | 138.8 | - | - |
| window_misses | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | - | - |
| window_err | <= 3 | % | 2.41 | 0.5902 | 0.27 | 0.5232 | 0.5804 | 0.3192 | 0.658 | - | - | - |
| window_leak | >= -30 and <= 30 | e- | 21.36 | 8.6 | 6.886 | -8.642 | 8.016 | 6.537 | -10.24 | - | - | - |
| lg_evt_misses | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | - | - |
| lg_evt_err | <= 3 | % | 2.79 | 0.04106 | 0.2099 | 0.08168 | 0.07224 | 0.1644 | 0.08589 | - | - | - |
| az_edge_misses | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | - | - |
| az_edge_err | <= 3 | % | 2.79 | 0.21 | 0.1978 | 0.205 | 0.1901 | 0.1474 | 0.1277 | - | - | - |
| supply_evt_false_flags | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | - | - |
| supply_evt_thr_shift | <= 20 | e- | 8.419 | 11.58 | 10.92 | 11.46 | 10.74 | 11.85 | 9.62 | - | - | - |
| core_hg_gain (lc_core alone, signoff/lc_core.toml) | >= 150 | uV/e- | 111.4 | 261.5 | 261.5 | 261.4 | - | - | - | - | - | - |
<!-- rows: end -->

## Model and spectra

model/lc_channel.sv is an event-driven real-number model of one channel with lc_front's ports
(reals for the analog pins, logic for the controls), driven by rtl/lc_seq.sv as the transistors
are. Its equations are in its header: the CSA as an integrator into C1 or C1 + C2 with the loop
factor 1 / (1 + (C_in + Cf) / (A0 Cf)) and one settling pole (solved exactly between the changes
of DET's current), the reset levels, the gain switch's step, the follower's gain and shift, each
hold's gain and pedestal, the comparator (threshold = Cth/Cc times the plate's step, referred
to SFO's move since auto-zero, plus what the auto-zero leaves; its delay), clipping at the
measured floor and ceiling, the amplifier's thermal and 1/f noise (CDS-weighted for the frame's
own sample interval) and each hold's kT/C, seeded, and DET's leakage over the window.

The model bench (`model` in signoff/lobe_charge.toml, benches/model/run.py) takes the parameters
at each corner from block runs only, never from the gains that it is compared with: lc_core
(extracted) with lc_bias under charge steps of 300 and 1000 e- in each gain (C1, C1 + C2, A0,
settling, the reset levels, the range), lc_sh driven through lc_ls (the holds' gain and
pedestal), lc_cmp with SFO ramped through a source impedance (thresholds, delay), and a .noise
run of lc_bias and lc_core with the CDS weighting of lobe_charge/cds.py (the split). It then
runs the model in Icarus on 600 e- fixed-high-gain and 2000 e- fixed-low-gain frames and
compares the gains with the channel's own transistor runs of the same charges. CI, extracted
core:

| figure | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|
| model high gain / transistors (uV/e-) | 263.98 / 264.16 | 263.06 / 263.86 | 264.47 / 264.40 | model / chan_hg.sp |
| model low gain / transistors (uV/e-) | 53.888 / 53.881 | 53.692 / 53.846 | 53.992 / 53.953 | model / chan_lg.sp |
| model_gain: worst disagreement (%) (limit 3) | 0.067 | 0.30 | 0.073 | model bench |
| C1 / C2 from the core's steps (fF) | 0.609 / 2.386 | 0.609 / 2.386 | 0.609 / 2.386 | core_m.sp (extracted values 0.603 / 2.392) |
| A0 (dB) | 72.0 | 70.6 | 72.9 | core_m.sp, dOUT / dIN |
| settling time constant, high / low gain (ns) | 91 / 36 | 91 / 36 | 86 / 35 | core_m.sp, at SFO |
| V_LG0 (V), gain switch's step (mV) | 0.977, 24.6 | 0.801, 18.2 | 1.151, 22.2 | core_m.sp |
| follower gain, hold gain, hold pedestal (mV) | 0.9987, 1.0098, -2.2 | 0.9988, 1.0062, -0.5 | 0.9988, 1.0117, -4.5 | core_m.sp, sh_m.sp |
| comparator thresholds at SFO (mV), delay (ns) | 71.1 / 565, 20.3 | 66.9 / 561, 21.0 | 75.7 / 569, 19.7 | cmp_m.sp |
| model thresholds (e-), against cmp_thr's transistors | 272 / 2161 (272 / 2173) | 256 / 2146 (254 / 2155) | 290 / 2177 (261 / 2160) | model bench; cmp_thr |
| noise split thermal / flicker / kT/C (e-) | 4.97 / 7.08 / 1.09 | 4.16 / 6.23 / 0.92 | 7.05 / 7.35 / 1.21 | noise_m.sp (the noise bench: 5.0 / 7.0 / 1.1 at tt) |
| leakage drift (e- per ms) | +8.9 | +8.0 | -9.5 | core_m.sp (window bench: +8.6 / +6.9 / -8.6 e- over 990 us) |
| 5.9 keV FWHM, 2,000 model events, high / low gain (eV) | 138.8 / 148.5 | 132.7 / 141.6 | 146.8 / 159.8 | model bench (row model_fwhm59: <= 160 at tt) |

The model's event threshold at fast_hot (290 e-) is 29 e- above the transistors' (261 e-): the
model bench takes it from lc_cmp alone (SFO ramped from a source, 75.7 mV at SFO) and divides by
the model's gain at SFO, while cmp_thr measures it through the whole channel with its sequencer.
The cause of the difference at fast_hot (2 e- at tt and slow_cold) is not found yet; it moves no
row (the gain rows use fixed gains, and the model's events stay 10 % away from the thresholds).
Not modelled: the comparator's noise and offset spread, the hold switches' own settling, the
amplifier's slew, OUT's behaviour once clipped (benches/model/run.py and the model's header).

Spectra (`make spectrum`, model/spectrum.py: lc_seq driving lc_channel in Icarus with
model/params_tt.txt, seed 1; Mn K-alpha 5.899 keV and K-beta 6.490 keV at 0.13 of K-alpha,
Fano factor 0.115, 3.65 eV per electron, and a 22.2 keV line; 10,000 photons in event mode with
the product's 1 ms window, and 5,000 in fixed low gain; about 3 minutes):

| line | high gain (event mode) | low gain (fixed) |
|---|---|---|
| Mn K-alpha 5.9 keV FWHM (eV) | 137.6 | 147.1 |
| Mn K-beta 6.5 keV FWHM (eV) | 141.2 | |
| 22.2 keV FWHM (eV, event mode: low gain) | | 244.5 |
| events without their sample or in the wrong gain | 0 of 10,000 | |

The Fano limit at 5.9 keV is 2.355 sqrt(0.115 x 5899 x 3.65) = 117 eV; the channel's 8.8 e- adds
the rest. The K-alpha line sits at 5916 eV against 5899 eV: the leakage drift over the window
(on average half of 8.9 e- per ms, 16 eV) is not calibrated out here.

## Sequencer: bench around the model, flow, reset test

| figure | value | limit | run |
|---|---|---|---|
| logic_tb: checks / failures | 13,018 / 0 | >= 20 / 0 | tests/rtl/lc_seq_model_tb.sv around the model, `make logic-tb` (CI) |
| logic_reset: unknown outputs after reset | 0 | 0 | tests/rtl/lc_seq_reset_tb.sv (CI) |
| RTL stimulus bench: checks / failures | 305,892 / 0 | | tests/rtl/lc_seq_tb.sv, `make rtl-test` (CI) |
| flow: violations after detailed routing | 0 | 0 | flow/run.sh, the kit's stock OpenROAD flow (CI) |
| setup / hold slack at slow, 1.08 V 125 C, 5 % derate (ns) | 4.70 / 0.38 | >= 0 | flow/sta.tcl on the routed block (CI) |
| setup / hold slack at fast, 1.32 V -40 C, 5 % derate (ns) | 4.88 / 0.13 | >= 0 | flow/sta.tcl (CI) |
| cells / area | 412 (35 flip-flops, 9 clock-tree buffers) / 83.3 x 83.3 um, 81 % utilisation | | flow (CI) |
| logic power in the power bench, routed netlist at transistor level (uW) | 17.9 | | power (CI) |

The logic bench drives the model through every mode, with photons of seeded random charges
(100 to 10,000 e-, kept 10 % away from each threshold) and arrival times (in the window, in the
cycle between SRH and AZ opening, during auto-zero, before arming, during reset and the hold,
two in one window, none), rd early and late, and checks at every edge the order rules (an idle
cycle after SRL, SRH and AZ fall; THR opens before THL closes; no sampling switch between VALID
and rd; SRH falls exactly one edge before AZ; fixed modes sample at their count whatever COUT
does) and each event's flag, gain and CDS against the model's truth, within 5 sigma of the
model's noise (docs/notes/logic-bench-model.md). The setup slack is set by the 5 ns bound on the
asynchronous inputs' wires to their synchronisers (flop to flop: about 95 ns).

![lc_seq routed](img/lc_seq_layout.png)

## Planted faults

Each is a patch that signoff applies to a copy of the project; each must fail its row.

| patch | what it plants | caught by (CI) |
|---|---|---|
| tests/faults/gsw_swapped_shifter.patch | the gain switch and its dummy on the shifter's swapped outputs | hg_gain: 3.6 to 5.2 uV/e- at the corners |
| tests/faults/lc_core_lvs_dummy_on_out.patch (signoff/lc_core.toml) | the gain-switch dummy's source on OUT in the layout | LVS |
| tests/faults/seq_srh_az_same_edge.patch | SRH and AZ open on the same edge in rtl/lc_seq.sv | logic_bench: 1625 failures |
| tests/faults/bias_sample_switch_stuck.patch | lc_bias's load-bias sampling switch tied on, so the mirrored reference's noise stays | model_fwhm59: 182.3 eV at tt (138.8 without it) |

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

![High-gain conversion gain against corner, temperature and VDDA](img/gain_sweep.png)

![Low-gain transfer and INL](img/lg_transfer.png)

![High-gain noise, the CDS weight and the split by block](img/hg_noise.png)

![Reset levels at each corner](img/reset_levels.png)

![Mn K-alpha/K-beta spectra from the model](img/spectrum_59kev.png)

![lc_core layout](img/lc_core_layout.png)

docs/plots.py draws the gain, transfer, noise and reset-level plots from the CI run folders of
this commit (lobe_charge: extracted; lc_fringe's corners: schematic with the drawn metal) and
from `make sweeps` (hg_gain at tt over -40, 0, 27, 60 C and over VDDA 2.97 to 3.63 V,
extracted, 2026-12-23: 264.10 to 264.26 uV/e- over temperature and 263.95 to 264.27 over
VDDA). The noise plot's split takes each source's spectrum from the noise bench with the same
CDS weighting as its row (at tt: lc_core's flicker 7.0 e-, its thermal noise 4.8 e-, the holds'
kT/C 1.1 e-, every other block under 1.3 e-). The spectrum is `make spectrum`'s (model); the
layout pictures are layout/lc_core.py's (`make layout`) and flow/picture.py's (lc_seq, routed).

## Not yet met or not yet measured

- The noise goal of 10 e- is met at tt and slow_cold and missed at fast_hot (10.3 e-): the input
  device's flicker.
- DET's capacitance to VSS is 0.104 fF extracted, over the 0.05 fF budget: Magic's fringe to the
  substrate through the n-well (docs/extraction.md); the supply-step row holds (16.2 e- worst).
- The thresholds do not track the gain (above); the model's event threshold differs from the
  transistors' by 29 e- at fast_hot, cause not found (Model and spectra).
- The power bench runs about 16 minutes at tt with the routed sequencer (10 with the synthesised
  one), over the 2-minute aim for one bench at one corner (signoff/pending, power-bench-time).
- Signoff extracts once, at nominal: the extracted metal does not follow the capacitance corner
  (signoff/pending, extraction-nominal; the schematic with the drawn metal stands in).
- The routed sequencer has no LVS of its own and no timing simulation with the flow's delays;
  the flow's KLayout DRC leaves only the global density rules, which belong to the chip with its
  fill (docs/notes/seq-flow.md).
- The model leaves out the comparator's noise and offset spread, the holds' own settling and
  the amplifier's slew.
