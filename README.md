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
`signoff run signoff/lobe_charge.toml` in CI on a clean clone (2026-12-23, commit a433616),
every block (lc_core, lc_cmp, lc_sh, lc_ls, lc_bias) simulated from its extracted layout; the
wires between the blocks and the sensor pad on DET (2.2 fF to VDDA, 16 aF to VSS) are estimates
in spice/lc_front.spice until the channel is drawn. The full table, the schematic and model
columns, the curves and what is still open are in docs/datasheet.md.

| figure | extracted (CI) | limit | bench |
|---|---|---|---|
| high-gain conversion gain at the hold (uV/e-) | 262.7 (slow_cold) to 264.3 | >= 150 | hg_gain |
| low-gain INL, 0 to 40 keV (% FS) | 0.53 | <= 2 | lg_lin |
| high-gain noise, CDS at 1 ms, with the pad's estimate (e- rms) | 8.92 (fast_hot); 7.50 at tt, 6.59 at slow_cold | <= 20 (goal 10 met at every corner; aim 8 missed at fast_hot) | noise |
| supply step +-10 mV (e-) | 9.54 (slow_cold) | <= 20 (own bar 12) | supply_step |
| CSA phase margin, low gain / under reset (deg) (1) | 109.8 / 72.2 | >= 55 / >= 45 | loop |
| comparator auto-zero phase margin (deg) (1) | 90.8 | >= 45 | cmp_az |
| 5.9 and 22.2 keV events: misses / worst error (%) | 0 / 0.13; 0 / 0.13 in 8 mismatch samples | 0 / 3 | accept |
| 30 and 40 keV in event mode: misses / error (%) | 0 / 0.09 | 0 / 3 | lg_evt |
| photons on both sides of the auto-zero's end: misses / error (%) | 0 / 0.30 | 0 / 3 | az_edge |
| event mode under VDDA steps and ramp: false flags / threshold shift (e- per 10 mV) | 0 / 8.5 | 0 / 20 | supply_evt |
| event threshold / high threshold (e-) | 223.0 to 229.2 / 2546 to 2548 (crossed: 214.7 to 262.2 / 2327 to 2834) | <= 274 / >= 2192 (own) | cmp_thr (lc_fringe) |
| the high gain's range over the high threshold | 1.81 (crossed: 1.96) | >= 1.1 (own) | cmp_thr |
| event threshold spread, 20 mismatch samples (e- sigma) | 2.27 | goal 30 | cmp_thr |
| 1 ms event window: false flags / late event error / drift | 0 / 0.56 % / +10.2 e- (tt) and -5.1 e- (fast_hot) | 0 / 3 % / +-30 e- | window |
| power, one event cycle at tt (uW) | 73.8 (analog 55.8, logic 17.9 with the routed sequencer as kit cells) | <= 120 | power |
| model against the transistors: gains / thresholds (%) | 0.39 / 1.15 | <= 3 / <= 3 (own) | model |
| model: 5.9 keV FWHM in high gain, 2,000 events at tt (eV) | 130.0 | <= 145 (own) | model |
| sequencer routed by the stock OpenROAD flow: violations / worst setup, hold slack slow and fast (ns) | 0 / 4.70, 0.38 and 4.88, 0.13 | 0 / >= 0 | flow |
| each drawn block's own row | lc_core 261.0 uV/e-; lc_cmp slope +0.07 %, offset 3.9 to 5.9 mV; lc_sh 0.8 uV; lc_ls 1.23 ns, 0.61 to 0.69 ns; lc_bias 5.5 % | see Layout | signoff/CELL.toml |

(1) The loop and cmp_az benches break the loop inside lc_core or lc_cmp, so they build that block
from its sub-blocks with its drawn metal at the extracted values (schematic with the drawn
metal).

Listed in signoff/pending: the power bench's run time (about 16 minutes at tt), the _est
schematics' pre-layout device parasitics, and three 'tool:' items of signoff. Every part of the
specification is built.

## Commands

    make sim     # one 5.9 keV and one 22.2 keV event through the channel at typical: each
                 # flagged or not, its gain, CDS and error (the accept bench, extracted blocks);
                 # needs PYTHON_EXE with klayout and gdstk (it names the install command)
    make check   # the tests: pytest, the sequencer's Icarus benches, then signoff run on
                 # each configuration in signoff/ (the blocks' layouts first), then
                 # make metal-check (each block's _est metal against its extraction)
    make layout  # build/gds/CELL.gds for every drawn block (never committed) and docs/img/CELL_layout.png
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

CI time: 17 min 32 s (make check 16 min 7 s of it) on a clean clone beside the shared folder
with an empty HOME and PYTHON_EXE unset (8 cores, 2026-12-23, commit 38ee4b0; SIGNOFF PASS on all
seven configurations); 18 min 50 s at commit a433616, whose figures the results table gives.
`make sim` builds only the two-sequencer co-simulation and the drawn blocks' GDS (about 70 s at
tt in the work tree; not yet timed on a fresh clone).