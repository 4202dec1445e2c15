# lobe-charge datasheet

Dual-gain charge-sensitive readout channel for one pixel, IHP SG13G2. A detector charge
(electrons collected on DET, a current drawn out of DET into VDDA) becomes a held reset level
and a held signal level in one of two gains; the in-pixel two-threshold chopper comparator
picks the gain for each event.

Where the figures come from:
- **extracted**: `signoff run signoff/lobe_charge.toml` in CI on a clean clone (2026-12-23,
  the run named in the README), in which every block (lc_core: the charge amplifier, its
  feedback network and the follower; lc_cmp, lc_sh, lc_ls, lc_bias) is simulated from its drawn
  and extracted layout (layout/CELL.py, Magic capacitance extraction at nominal), placed in the
  drawn channel lc_front (layout/lc_front.py: the routes between the blocks, the mesh and the
  sensor's pad), which signoff extracts flat: every channel bench simulates the whole extracted
  channel;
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
| thresholds | given by the column as VDDA minus an offset: VTHR = VDDA - 0.100 V, VTHL = VDDA - 0.310 V (event: at most 1 keV at every corner), VTHH = VDDA - 2.697 V (high: at least 8 keV at every corner, inside the high gain's range); benches/thresholds.inc |
| modes | 00 event (gain per event), 01 fixed high gain, 10 fixed low gain |
| power-up | hold rst_n low for at least 2 us after VDDA is up: the 1 uA reference charges the CSA load's held bias (about 0.6 pF) in about 0.6 us; with 0.5 us the CSA railed at slow_cold (benches/window.sp's header). Bring VDDL up no later than VDDA. With VDDL later, node x rises with VDDA and RESET does not clear it, so the first event after power-up lands low, outside its 3 % acceptance |
| MIM area | 875 um2 of working MIM a channel: holds 3 x 66, OUT 256, bias 180 (of which 144 hold the CSA load's sampled bias), x 144, SFO 64, comparator 34; and 108 um2 of dummy units round the comparator's array (983 um2 drawn) |
| drawn blocks | lc_core 119.5 x 40.5 um (4833 um2, signoff's LVS area), lc_cmp 63.6 x 44.3 (2820), lc_sh 42.9 x 19.5 (837), lc_ls 8.3 x 12.1 (101; nine in a channel: 906), lc_bias 33.6 x 17.3 (581): 9976 um2 of blocks; each DRC and LVS clean with its own row (signoff/CELL.toml), every cut inside its metals (`make vias`) |
| channel | lc_front 142.68 x 90.50 um (12,913 um2), DRC, LVS and LEF clean with its own row (signoff/lc_front.toml), every cut inside its metals (`make vias`); its LEF build/lef/lc_front.lef (CLASS BLOCK, pins on their nets' metal at the edge, obstructions over the rest); the nine controls and COUT on the south edge, VSS, VTHR/L/H and IREF on the west, VDDA, VDDL, HRL, HRH and HS on the east |
| sensor pad | DET: TopMetal2 only, 5 x 5 um (a fine-pitch bump site), no TopMetal1 under it, over a Metal5 VDDA shield 8 um past its edge, with a TopMetal2 VDDA ring 7.5 um round it; with DET's route, 3.01 fF to VDDA and 37 aF to VSS extracted (budgets 2.2 fF and 16 aF: not met, signoff/pending); 10 x 15 um kept free beside DET for a calibration capacitor and its test line |
| pixel | lc_front with the sequencer's routed strip under it (142.68 x 38.64 um, 10 rows): 142.68 x 129.14 um, 18,426 um2, square pitch 142.68 um (budget 130 um, not met: signoff/pending pixel-pitch); docs/img/pixel.png (`make pixel`) |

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

CI at commit 3000a7a on a clean clone, the whole channel extracted from its layout (lc_front
flat with its five blocks, its routes, mesh and pad); the decks of one block run that block's
extraction, and the rows marked (1) the schematic with the drawn metal.

| figure | tt | slow_cold | fast_hot | limit | bench |
|---|---|---|---|---|---|
| high-gain conversion gain at the hold (uV/e-) | 261.1 | 260.0 | 261.7 | >= 150 | hg_gain |
| low-gain conversion gain, 2000 e- (uV/e-) | 53.4 | 53.2 | 53.5 | | accept |
| low-gain INL, 0 to 40 keV (% FS) | 0.45 | 0.24 | 0.47 | <= 2 | lg_lin |
| high-gain noise, CDS at 1 ms (e- rms) | 7.75 | 6.77 | 9.21 | <= 20 (goal 10) | noise |
| supply step +-10 mV, worst (e-) | 10.50 | 10.54 | 10.63 | <= 20 (own bar 12) | supply_step |
| CSA open-loop gain at V_LG0 (dB) (1) | 73.6 | 72.8 | 74.0 | >= 66 (budget) | loop |
| CSA phase margin, low gain (deg) (1) | 111.7 | 109.8 | 111.8 | >= 55 | loop |
| CSA phase margin, under reset (deg) (1) | 75.6 | 72.2 | 77.7 | >= 45 | loop |
| comparator auto-zero phase margin (deg) (1) | 91.0 | 90.8 | 91.2 | >= 45 | cmp_az |
| 5.9 and 22.2 keV events: misses | 0 | 0 | 0 | 0 | accept |
| event error against charge x gain (%) | 0.12 | 0.19 | 0.05 | <= 3 | accept |
| mismatch, 8 samples at tt: misses / worst error | 0 / 0.19 % | | | 0 / 3 % | accept |
| 30 and 40 keV in event mode: misses / worst error (%) | 0 / 0.16 | 0 / 0.14 | 0 / 0.13 | 0 / 3 | lg_evt |
| photons on both sides of AZ's end: misses / worst error (%) | 0 / 0.26 | 0 / 0.20 | 0 / 0.29 | 0 / 3 | az_edge |
| event mode, +-10 mV and +100 mV ramp of VDDA: false flags | 0 | 0 | 0 | 0 | supply_evt |
| threshold shift per 10 mV of VDDA (e-) | 9.2 | 10.7 | 9.7 | <= 20 | supply_evt |
| event threshold (e-) | 230.7 | 226.5 | 226.7 | <= 274 (own) | cmp_thr |
| high threshold (e-) | 2574 | 2570 | 2568 | >= 2192 (own) | cmp_thr |
| the high gain's range over the high threshold | 2.26 | 1.83 | 2.53 | >= 1.1 (own) | cmp_thr |
| event threshold spread, 20 samples at tt (e-, sigma) | 1.47 | | | goal 30 | cmp_thr |
| 1 ms window: false flags, late 5.9 keV misses | 0 | 0 | 0 | 0 | window |
| 1 ms window: late 5.9 keV error (%) | 0.60 | 0.70 | 0.39 | <= 3 | window |
| 1 ms window: drift of the output (e-) | +10.8 | +8.8 | -4.0 | +-30 | window |
| V_LG0 / V_HG0 at OUT (V) | 0.907 / 0.930 | 0.766 / 0.786 | 1.041 / 1.069 | V_LG0 >= 0.65 | hg_gain |
| V_HG0 - V_LG0 (mV) | 23.1 | 19.9 | 27.8 | <= 100 | hg_gain |
| power, one event cycle (uW) | 78.0 (2) | | | <= 120 | power |
| charge coupled by the channel's lines into DET, in the CDS (e-) | 0.004 | 0.019 | 0.037 | <= 2 (own) | coupling |
| the same through x and C2 (e-) | 0.019 | 0.019 | 0.019 | <= 2 (own) | coupling |
| crosstalk into a neighbour, 5.9 keV hit (e-) | 0.084 | 0.054 | 0.096 | <= 3.2 (own) | row3 |
| crosstalk into a neighbour, 22.2 keV hit (e-) | 0.180 | 0.162 | 0.172 | <= 12 (own) | row3 |
| false flags in the neighbours | 0 | 0 | 0 | 0 (own) | row3 |
| lc_front alone with its bench: high gain at SFO (uV/e-) | 257.1 | 257.1 | 257.8 | >= 150 | front (signoff/lc_front.toml) |
| lc_core alone, high gain at SFO (uV/e-) | 261.0 | 261.0 | 261.4 | >= 150 | core (signoff/lc_core.toml) |
| lc_cmp alone: law slope against Cth/Cc (%) / offset at SFO (mV) | +0.06 / 5.89 | +0.05 / 3.89 | +0.07 / 4.67 | +-5 / -6 to 10 | law (signoff/lc_cmp.toml) |
| lc_sh alone: HS - HRH for one level on SFO (mV) | 0.0001 | 0.0002 | -0.0008 | +-0.5 | match (signoff/lc_sh.toml) |
| lc_ls alone: delay (ns) / OUTB ahead of OUT on a falling IN (ns) | 0.99 / 0.66 | 1.23 / 0.69 | 0.84 / 0.61 | <= 10 / 0.2 to 2 | delay (signoff/lc_ls.toml) |
| lc_bias alone: worst delivered current's error (%) | 4.8 | 3.5 | 5.5 | <= 10 | currents (signoff/lc_bias.toml) |

(1) CI runs the loop bench with lc_core and lc_cmp built from their sub-blocks (the loop is
broken at OUT inside the core, and cmp_az breaks the comparator at o1), with their drawn metal at
the extracted values (spice/lc_core_est.spice, lc_cmp_est.spice): schematic with the drawn metal.
(2) analog 55.9 uW from VDDA with the 1 uA of IREF, logic 22.1 uW with the sequencer as its
routed strip's kit cells at transistor level, each net's extracted capacitance with it
(build/lc_seq_route.spice) (tt only, as the row asks; gear integration; the solver's step
collapse at clock edges and its cure are in docs/notes/power-bench.md).

Crossed (signoff/lc_fringe.toml, CI at commit 3000a7a, schematic with the drawn metal): V_LG0
0.701 V (slow_cold_cbcs), 1.042 V (fast_hot_cwcs), 0.738 V (ff_hot_lov), 0.725 V
(ss_hot_lov_cbcs); A0 71.7 to 74.9 dB; misses 0; event errors under 0.14 %; INL under 0.55 % FS;
event threshold 215.7 to 261.7 e-, high threshold 2348 to 2856 e-, the high gain's range 2.00 to
2.55 times the high threshold. `make crossings` (docs/crossings.md) was last run on an earlier commit.

## Every row

Each row of signoff/lobe_charge.toml (the locked rows and the project's own), with the
figures of the three netlists.
This table is from a run before lc_front and the other blocks were drawn (its own first line
says which); the drawn channel's figures are in the performance table above. Generating it
again needs `make estimates` for its schematic column, which waits on the inner names of the
schematic runs (signoff/pending schematic-inner-names).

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
pedestal), lc_cmp on the channel's follower with its controls through kit buffers and level
shifters, SFO ramped at cmp_thr's rates (thresholds, delay), and a .noise
run of lc_bias and lc_core with the CDS weighting of lobe_charge/cds.py (the split). It then
runs the model in Icarus on 600 e- fixed-high-gain and 2000 e- fixed-low-gain frames and
compares the gains with the channel's own transistor runs of the same charges, and its own
thresholds with cmp_thr run on the same netlist. CI at commit 3000a7a, every block and lc_front
extracted (the figures of the transistors from the drawn channel):

| figure | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|
| model high gain / transistors (uV/e-) | 262.67 / 261.10 | 262.56 / 259.98 | 263.68 / 261.73 | model / chan_hg.sp |
| model low gain / transistors (uV/e-) | 53.278 / 53.369 | 53.288 / 53.177 | 53.482 / 53.489 | model / chan_lg.sp |
| model_gain: worst disagreement (%) (limit 3) | 0.60 | 0.99 | 0.74 | model bench |
| C1 / C2 from the core's steps (fF) | 0.607 / 2.400 | 0.607 / 2.399 | 0.607 / 2.399 | core_m.sp (extracted values 0.604 / 2.402) |
| A0 (dB) | 73.2 | 72.0 | 74.4 | core_m.sp, dOUT / dIN |
| settling time constant, high / low gain (ns) | 175 / 66 | 175 / 66 | 165 / 62 | core_m.sp, at SFO (OUT's 384 fF) |
| V_LG0 (V), gain switch's step (mV) | 0.960, 23.1 | 0.809, 19.5 | 1.091, 27.3 | core_m.sp |
| follower gain, hold gain, hold pedestal (mV) | 0.9985, 1.0028, -0.19 | 0.9985, 1.0029, -0.22 | 0.9986, 1.0063, -1.39 | core_m.sp, sh_m.sp |
| comparator thresholds at SFO (mV), delay (ns) | 58.4 / 659.8, 23.7 | 57.9 / 659.1, 23.7 | 59.9 / 661.1, 24.2 | cmp_m.sp |
| model thresholds (e-), against cmp_thr's transistors | 222.9 / 2519 (230.7 / 2574) | 221.1 / 2518 (226.5 / 2570) | 228.5 / 2523 (226.7 / 2568) | model bench; cmp_thr on the same netlist |
| model_thr: the worse threshold's disagreement (%) (own limit 3) | 3.39 (unmet) | 2.41 | 1.77 | model bench |
| noise split thermal / flicker / kT/C (e-) | 3.74 / 5.52 / 1.10 | 3.08 / 4.91 / 0.92 | 5.91 / 5.73 / 1.21 | noise_m.sp (the noise bench: 4.0 / 6.2 / 1.1 at tt) |
| leakage drift (e- per ms) | +9.3 | +8.1 | -6.4 | core_m.sp (window bench: +10.8 / +8.8 / -4.0 e- over 990 us) |
| 5.9 keV FWHM, 2,000 model events, high / low gain (eV) | 130.0 / 139.9 | 125.9 / 134.6 | 135.3 / 149.0 | model bench (row model_fwhm59: <= 145 at tt) |

The model's thresholds were once 29 e- off the transistors' at fast_hot: lc_cmp alone had been
driven from sources, not by the follower and kit buffers as in the channel, and ramped faster
than cmp_thr ramps the channel; the comparator's offset after auto-zero depends on both
(docs/notes/model-thresholds.md). Before lc_front was drawn they agreed within 1.2 % at every
corner; on the drawn channel the event threshold is 3.39 % off at tt, over the row's 3 %
(signoff/pending). Of the 7.8 e-, about 8.8 e- is the amplifier's lag behind cmp_thr's ramp
(50 e-/us times tau_hg), which the model's threshold for a step leaves out, and the rest, of
either sign by corner, is the step of the comparator's node a when its plate steps, which
differs between the channel and lc_cmp alone by -0.8 to +0.5 mV (the same note, attempt 4).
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
| logic_tb: checks / failures | 13,508 / 0 | >= 20 / 0 | tests/rtl/lc_seq_model_tb.sv around the model with model/params_tt.txt of the drawn blocks, `make logic-tb` (seed 1; the CI run named in the README) |
| logic_reset: unknown outputs after reset | 0 | 0 | tests/rtl/lc_seq_reset_tb.sv (CI) |
| RTL stimulus bench: checks / failures | 305,892 / 0 | | tests/rtl/lc_seq_tb.sv, `make rtl-test` (CI) |
| flow: violations after detailed routing | 0 | 0 | flow/run.sh, the kit's stock OpenROAD flow (CI) |
| setup / hold slack at slow, 1.08 V 125 C, 5 % derate (ns) | 4.70 / 0.38 | >= 0 | flow/sta.tcl on the routed block (CI) |
| setup / hold slack at fast, 1.32 V -40 C, 5 % derate (ns) | 4.88 / 0.13 | >= 0 | flow/sta.tcl (CI) |
| cells / area | 413 (35 flip-flops) / a strip 142.68 x 38.64 um under lc_front (10 rows), its ten pins to lc_front on its north edge; 92.7 % final utilisation | | flow (CI) |
| logic power in the power bench, routed netlist at transistor level (uW) | 22.1 (17.9 with the square block: the strip's nets are longer, 2050 against 1057 fF of wire) | | power (CI) |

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
| tests/faults/gsw_swapped_shifter.patch | the gain switch and its dummy on the shifter's swapped outputs | hg_gain: 4.8 to 8.9 uV/e- at the corners (CI) |
| tests/faults/lc_core_lvs_dummy_on_out.patch (signoff/lc_core.toml) | the gain-switch dummy's source on OUT in the layout | LVS |
| tests/faults/lc_cmp_lvs_cth_on_sfo.patch (signoff/lc_cmp.toml) | the threshold unit's bottom plate on SFO instead of the plate p in the layout | LVS |
| tests/faults/seq_srh_az_same_edge.patch | SRH and AZ open on the same edge in rtl/lc_seq.sv | logic_bench: 1630 failures (`make logic-tb` on a patched copy) |
| tests/faults/bias_sample_switch_stuck.patch | lc_bias's load-bias sampling switch with its gate on VDDA, in the schematic and the layout alike, so the mirrored reference's noise stays | model_fwhm59: 157.3 eV at tt (CI; 130.0 without it; the bar now 145 eV, docs/notes/fault-fwhm-bar.md) |

Each patch applies to a clean copy with no fuzz (tests/test_faults.py).

## Noise

| term (e- rms) | tt | fast_hot | source |
|---|---|---|---|
| hg_erms (the row: .noise with CDS weighting at 1 ms, plus the holds' kT/C) | 7.50 | 8.92 | noise (CI) |
| of which thermal | 4.0 | 6.1 | noise |
| of which flicker | 6.2 | 6.4 | noise |
| of which the two holds' kT/C | 1.1 | 1.2 | noise |
| window drift's rms over a uniform arrival in 1 ms (drift / sqrt(12)) | 2.9 | 1.5 | window (CI): +10.2 and -5.1 e- |
| line width estimate, both in quadrature | 8.0 | 9.0 | |

The drawn sensor pad (3.01 fF to VDDA with DET's route) is in every run. Split by device at fast_hot
(the noise bench's per-source spectra of the CI run with the row's CDS weighting, extracted):

| device | e- rms |
|---|---|
| input device (4.8u x 0.5u, two fingers), flicker | 6.14 |
| reset switch, DET's junction leakage (shot noise over the 1 ms CDS) | 4.31 |
| input device, thermal | 2.90 |
| CSA load (four fingers), thermal / flicker | 2.52 / 1.58 |
| signal hold's sampling switch, thermal | 0.80 |
| lc_bias, each device | under 0.75 |

The goal of 10 e- is met at every corner; the aim of 8 e- at tt and slow_cold, not at fast_hot,
where the input device's flicker and the reset switch's junction leakage stay. The input gate
went from 1.2 to 2.4 um2 against about 12 fF of other input capacitance (the optimum input
area of the pinned-depleted-diode SOI pixel paper, section 3), and OUT's MIM from 150 to
384 fF for the thermal terms' bandwidth (docs/notes/noise-with-pad.md). The bias reference
mirrored into the CSA's load is under 1 e- (its sample, taken while the reset is on, falls out
of the CDS; docs/notes/mirrored-bias-noise.md).

## Thresholds in electrons

The thresholds are given in volts below VDDA, so in electrons they follow the channel's high
gain. One set of column offsets serves every corner: the high threshold is set from the highest
gain and the event threshold from the lowest (docs/notes/thresholds-in-electrons.md).

| | locked corners (extracted, CI) | crossed corners (lc_fringe, CI) | bound |
|---|---|---|---|
| event threshold (e-) | 226.5 to 230.7 | 215.7 to 261.7 | <= 274 (1 keV) |
| high threshold (e-) | 2568 to 2574 | 2348 to 2856 | >= 2192 (8 keV) |
| the high gain's range over the high threshold | 1.83 to 2.53 | 2.00 to 2.55 | >= 1.1 |

Mismatch: event threshold sigma 1.47 e- at tt (CI, 20 samples); 9.2 to 10.7 e- per 10 mV of VDDA
(supply_evt). Figures of CI at commit 3000a7a, the channel extracted from its layout.

cmp_thr reads each threshold as the charge of a slow ramp at COUT's rise (50 e-/us through the
event threshold, 200 e-/us through the high one), and OUT lags a ramp by its rate times the
amplifier's settling time constant (175 ns at tt): a step of charge, as a photon gives, meets
thresholds lower by about 9 e- and 35 e-. This is an estimate from the model's tau_hg and the
waveforms of one run at tt and fast_hot (docs/notes/model-thresholds.md, attempt 4), not a bench
of steps; the high threshold's bound holds with it (2348 - 35 e- at the crossed corners). So the iron K lines (6.4 to 7.0 keV, at most 1918 e-) stay in high gain at every
corner, and no high-gain event clips before its gain is chosen. The high gain's range is SFO's
ceiling less its level at V_HG0, in electrons at the small-signal gain at SFO (cmp_thr); near
the ceiling the gain compresses, so the figure overstates the linear range by that part.

## Reset levels

V_LG0 (OUT after the reset opens, low gain) and V_HG0 (after the gain switch opens) from
hg_gain at each corner: the window is V_LG0 >= 0.65 V (the CSA's floor, 0.44 to 0.50 V, plus
0.15 V) and V_HG0 - V_LG0 <= 100 mV. Extracted: 0.77 to 1.04 V and 19.9 to 27.5 mV (CI);
crossed: 0.71 to 1.04 V and -0.02 to 3.6 mV (lc_fringe); earlier, with x's 4 x 4 um shield and
the 0.55u reset switch, 8 mismatch samples at tt gave V_HG0 - V_LG0 16 to 23 mV (`signoff sim ...
hg_gain --corner tt --samples 8`).

## Curves

![High-gain conversion gain against corner, temperature and VDDA](img/gain_sweep.png)

![Low-gain transfer and INL](img/lg_transfer.png)

![High-gain noise, the CDS weight and the split by block](img/hg_noise.png)

![Reset levels at each corner](img/reset_levels.png)

![Mn K-alpha/K-beta spectra from the model](img/spectrum_59kev.png)

![lc_core layout](img/lc_core_layout.png)

![lc_cmp layout](img/lc_cmp_layout.png)

![lc_sh layout](img/lc_sh_layout.png)

![lc_ls layout](img/lc_ls_layout.png)

![lc_bias layout](img/lc_bias_layout.png)

docs/plots.py draws the gain, transfer, noise and reset-level plots from the CI run folders of
this commit (lobe_charge: extracted; lc_fringe's corners: schematic with the drawn metal) and
from `make sweeps` (hg_gain at tt over -40, 0, 27, 60 C and over VDDA 2.97 to 3.63 V,
extracted, 2026-12-23: 264.10 to 264.26 uV/e- over temperature and 263.95 to 264.27 over
VDDA). The noise plot's split takes each source's spectrum from the noise bench with the same
CDS weighting as its row (at tt: lc_core's flicker 7.0 e-, its thermal noise 4.8 e-, the holds'
kT/C 1.1 e-, every other block under 1.3 e-). The spectrum is `make spectrum`'s (model); the
layout pictures are layout/lc_core.py's (`make layout`) and flow/picture.py's (lc_seq, routed).

## Not yet met or not yet measured

- The noise aim of 8 e- is missed at fast_hot (8.92 e-; the goal of 10 e- is met at every
  corner): the input device's flicker and the reset switch's junction leakage.
- DET's capacitance to VSS is 0.116 fF extracted, over the 0.05 fF budget: Magic's fringe to the
  substrate beside the n-well (docs/extraction.md); the supply step holds at 9.5 e-.
- The sensor pad with DET's route: 3.01 fF to VDDA and 37 aF to VSS against budgets of 2.2 fF
  and 16 aF (signoff/pending pad-det-vdda, pad-det-vss; docs/notes/lc-front-layout.md).
- The pixel's pitch is 142.68 um against the budget of 130 um (signoff/pending pixel-pitch).
- The model's thresholds are 3.39 % from the transistors' at tt on the drawn channel, over the
  own 3 % (signoff/pending lobe_charge:spec:model_thr).
- lc_front's pins are 8.32 um apart, off the sequencer strip's 0.48 um track grid: each strip
  pin lands 0.055 to 0.22 um off its partner, so the pixel needs a short jog on each.
- The drawn comparator's flip in the idle cycle before THL closes falls again 49 to 55 ns after
  THL closes at the fast corners, 45 ns before the sequencer's first window sample
  (docs/notes/thresholds-in-electrons.md).
- The schematic with the drawn metal runs its devices with the kit's pre-layout parasitics,
  the extracted netlists without (signoff/pending, est-pre-layout).
- The power bench runs 19 minutes at tt in CI on 2026-12-25's machine, 22 to 25 on
  2026-12-23's and 34 to 40 on 2026-12-24's, with the routed sequencer and the channel drawn, over the 2-minute aim for one
  bench at one corner (signoff/pending, power-bench-time).
- Signoff extracts once, at nominal: the extracted metal does not follow the capacitance corner
  (signoff/pending, extraction-nominal; the schematic with the drawn metal stands in).
- The routed sequencer has no LVS of its own and no timing simulation with the flow's delays;
  the flow's KLayout DRC leaves only the global density rules, which belong to the chip with its
  fill (docs/notes/seq-flow.md).
- The model leaves out the comparator's noise and offset spread, the holds' own settling and
  the amplifier's slew.
