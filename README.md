# lobe-charge

lobe-charge is a dual-gain charge-sensitive readout channel in IHP SG13G2, hard IP for the pixel
readout chip of an X-ray imaging spectrometer. A detector charge becomes correlated-double-sampled
reset and signal levels, held on three capacitors, in one of two conversion gains; an in-pixel
two-threshold chopper comparator picks the gain for each event. Analog at VDDA 3.3 V +-10 %
(sg13_hv devices), logic at 1.2 V +-10 %, -40 to 60 C.

```
 DET --+-- C1 (HG fringe) ----------+                       SFO -[SRL]-> HRL
       +-- C2 -- x --[GSW, NMOS]----+                       SFO -[SRH]-> HRH
       +--[RST, PMOS + gate coupling]+                       SFO -[SS ]-> HS   (caps on VDDA)
       +--> lc_csa (PMOS in, cascodes, 384 fF on OUT) --> OUT --> lc_sf (PMOS follower) --> SFO
 VDDA-d -> lc_cmp (threshold mux, Cth | Cc, auto-zeroed PMOS stages on VDDA) -> COUT (1.2 V)
 IREF -> lc_bias -> VBN VCN VCP VBP, and VBNS (the CSA load's bias, sampled while RST is on)
 lc_seq (rtl/lc_seq.sv, 10 MHz, 1.2 V) -> kit buffers -> 9 x lc_ls -> RST GSW SRL SRH SS AZ THR THL THH
```

Blocks: spice/lc_csa, lc_fb, lc_sf (together lc_core), lc_sh, lc_cmp, lc_ls, lc_bias, and the
channel spice/lc_front.spice; the sequencer rtl/lc_seq.sv and its place and route by the kit's
stock OpenROAD flow (flow/); the channel's real-number model model/lc_channel.sv; one layout
script a block in layout/ (with layout/kit.py, the kit's layers and the PCell call); benches in
benches/ (a block's own in benches/cmp/, sh/, ls/, bias/, the model's in benches/model/), the
sequencer's in tests/rtl/; measurement code in lobe_charge/.

## Layout

Every block is drawn by its own short script (`make layout`: the kit's PCells placed and wired
by hand with gdstk), is DRC and LVS clean and meets its own row on its extracted layout
(signoff/CELL.toml, SIGNOFF PASS in CI). Every channel bench simulates the five extracted blocks;
the wires between them and the sensor pad on DET are still estimates in spice/lc_front.spice
until the channel itself is drawn. docs/extraction.md sets each block's metal estimates beside
their extracted values.

| block | size (um) | matching | its own row (signoff/CELL.toml) |
|---|---|---|---|
| lc_core | 119.5 x 40.5 | C1 and C2 as Metal2 to Metal4 fingers in one style; DET and x kept from every switching line; the gain switch beside its dummy | high gain at SFO from a small charge, at least 150 uV/e- |
| lc_cmp | 63.6 x 44.3 | four Cc units and Cth in one 7 x 3 array with Cth in the middle and dummies round them; the mux beside the plate; the auto-zero switch beside its dummy | the law from two plate steps: slope within 5 % of Cth/Cc, offset -6 to 10 mV |
| lc_sh | 42.9 x 19.5 | three identical hold cells in one orientation, SFO fed to them alike, each plate in its own VDDA ring | HS - HRH for one level on SFO within 0.5 mV |
| lc_ls | 8.3 x 12.1 | one tile, mirrored so that OUT and OUTB are routed alike; the channel places it nine times | delay at most 10 ns; OUTB rises 0.2 to 2 ns before OUT falls |
| lc_bias | 33.6 x 17.3 | unit rows with dummies at both ends; the sampled bias's switch beside its MIM | delivered currents within 10 % of 10, 2 and 1 uA |

![lc_core layout](docs/img/lc_core_layout.png)

![lc_cmp layout](docs/img/lc_cmp_layout.png)

![lc_sh layout](docs/img/lc_sh_layout.png)

![lc_ls layout](docs/img/lc_ls_layout.png) ![lc_bias layout](docs/img/lc_bias_layout.png)

## Results

Worst of the corners tt, slow_cold and fast_hot unless a corner is named. **Extracted**:
`signoff run signoff/lobe_charge.toml` in CI on a clean clone (2026-12-23), lc_core from its
extracted layout. **Schematic**: `make estimates` (crossings/estimates.toml, the same benches,
outside CI, same day), lc_core's schematic with its drawn metal at the extracted values as the
kit's cparasitic, which follows the capacitance corner (so the high gain spreads there and
not in the extracted column, whose extraction is made once, at nominal). The full table, the
curves and what is still open are in docs/datasheet.md.

| figure | schematic | extracted | limit | bench |
|---|---|---|---|---|
| high-gain conversion gain at the hold (uV/e-) | 239 (slow_cold) to 292 | 263.9 (slow_cold) to 264.4 | >= 150 | hg_gain |
| low-gain INL, 0 to 40 keV (% FS) | 0.46 | 0.37 | <= 2 | lg_lin |
| high-gain noise, CDS at 1 ms (e- rms) | 10.75 (fast_hot); 9.7 at tt | 10.30 (fast_hot); 8.8 at tt | <= 20 (goal 10: missed at fast_hot) | noise |
| supply step +-10 mV (e-) | 16.8 (slow_cold) | 16.2 (fast_hot) | <= 20 | supply_step |
| CSA phase margin, low gain / under reset (deg) | 91.1 / 70.4 | 91.1 / 70.4 (1) | >= 55 / >= 45 | loop |
| comparator auto-zero phase margin (deg) | 90.7 | 90.7 | >= 45 | cmp_az |
| 5.9 and 22.2 keV events: misses | 0, and in 8 mismatch samples | 0, and in 8 mismatch samples | 0 | accept |
| worst event error against charge x gain (%) | 0.10; 0.13 of 8 mismatch samples | 0.16; 0.17 of 8 mismatch samples | <= 3 | accept |
| 30 and 40 keV in event mode: misses / error (%) | 0 / 0.16 | 0 / 0.21 | 0 / 3 | lg_evt |
| photons on both sides of the auto-zero's end: misses / error (%) | 0 / 0.19 | 0 / 0.21 | 0 / 3 | az_edge |
| event mode under VDDA steps and ramp: false flags / threshold shift (e- per 10 mV) | 0 / 11.9 | 0 / 11.6 | 0 / 20 | supply_evt |
| event threshold spread, 20 mismatch samples (e- sigma) | 2.3 | 3.05 | goal 30 | cmp_thr |
| 1 ms event window: false flags / late event error / drift | 0 / 0.66 % / -10.2 e- (fast_hot) | 0 / 0.59 % / +8.6 e- (tt) and -8.6 e- (fast_hot) | 0 / 3 % / +-30 e- | window |
| power, one event cycle at tt (uW) | 72.0 (synthesised sequencer) | 73.7 (analog 55.7, logic 17.9 with the routed sequencer as kit cells) | <= 120 | power |
| lc_core alone: high gain at SFO (uV/e-) | | 261.4 | >= 150 | core (signoff/lc_core.toml) |
| capacitance corner crossed and ff 60 C 2.97 V: misses / error / V_LG0 / A0 | 0 / 0.12 % / 0.72 V / 68.4 dB | | 0 / 3 % / >= 0.65 V / >= 66 dB | lc_fringe (CI, schematic with the drawn metal) |
| sequencer: unknown outputs after reset | 0 | | 0 | logic_reset (Icarus) |
| model against the transistors: worst gain disagreement, both gains (%) | | 0.30 (slow_cold); 0.07 at tt | <= 3 | model (model) |
| model: 5.9 keV FWHM in high gain, 2,000 events at tt (eV) | | 138.8 | <= 160 (own row) | model (model) |
| sequencer around the model: checks / failures | | 13,018 / 0 | >= 20 / 0 | logic_tb (Icarus) |
| sequencer routed by the stock OpenROAD flow: violations / worst setup, hold slack slow and fast (ns) | | 0 / 4.70, 0.38 and 4.88, 0.13 | 0 / >= 0 | flow (routed, 5 % derate) |

(1) The loop bench breaks the loop at OUT inside the core, so it builds lc_core from its
sub-blocks with the drawn metal at its extracted values in both columns.

`make estimates` (run before the model, logic bench and flow were built) ended SIGNOFF FAIL on
the rows whose benches it does not hold: the model, logic and flow rows, which
signoff/lobe_charge.toml runs.

The model column: the real-number model with the parameters that the model bench takes from
block runs at each corner (CI). Spectra from the model (`make spectrum`, 10,000 events at tt):
5.9 keV FWHM 137.6 eV in high gain and 147.1 eV in fixed low gain, 22.2 keV 244.5 eV
(docs/datasheet.md, Model and spectra).

Listed in signoff/pending: the power bench takes about 16 minutes at tt with the routed
sequencer, over the 2-minute aim for one bench at one corner (docs/notes/power-bench.md), and
three 'tool:' items of signoff. Every part of the specification is built.

## Commands

    make sim     # one 5.9 keV and one 22.2 keV event through the channel at typical:
                 # flag, gain and CDS of each (the accept bench, extracted core)
    make check   # the tests: pytest, the sequencer's Icarus benches, then signoff run on
                 # each configuration in signoff/ (the core's layout first), then
                 # make metal-check (the schematic's metal against the extraction)
    make layout  # build/gds/lc_core.gds (never committed) and docs/img/lc_core_layout.png
    make logic-tb    # the sequencer's self-checking bench around the channel model (Icarus)
    make flow-check  # lc_seq through the stock OpenROAD flow into build/flow/, then its figures
    make spectrum    # outside CI: Mn K-alpha/K-beta and 22.2 keV spectra from the model
    make sweeps      # outside CI: hg_gain over temperature and VDDA (docs/img/gain_sweep.png)
    make crossings, make estimates   # outside CI: docs/crossings.md, the schematic column

The project needs `signoff`, its sign-off tool, besides ngspice 45, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. `signoff run` ends in one verdict line; only SIGNOFF PASS is
signed off. A failure whose row stands in signoff/pending ends SIGNOFF OPEN; the items listed
there now are the project's own (run time, 'tool:'), under which nothing fails, and each
configuration in signoff/ ends SIGNOFF PASS.
CI (.ci/run) installs what it uses, builds the co-simulation and the synthesised sequencer from
source, runs `make check` and prints signoff/pending; the time it took is printed at its end and
recorded below.

CI time: 21 min 44 s (commit 850eb52) and 21 min 8 s (commit 37ed094) on a
clean clone beside the shared folder with an empty HOME (8 cores, 2026-12-23, the same figures, with the model, the logic bench and the flow; SIGNOFF PASS on all
three configurations). The power bench alone takes about 16 minutes of it, in parallel with the
others; the flow about 2 minutes before signoff starts. The three runs before, without the
model, logic bench and flow: 15 min 13 s, 13 min 36 s and 11 min 49 s.
