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
channel lc_front (spice/lc_front.spice for LVS, spice/lc_front_est.spice with its drawn metal for
the benches); the sequencer rtl/lc_seq.sv and its place and route by the kit's
stock OpenROAD flow (flow/); the channel's real-number model model/lc_channel.sv; one layout
script a block in layout/ (with layout/kit.py, the PCell call, and lobe_charge/layers.py, the
kit's layers); benches in benches/ (a block's own in benches/cmp/, sh/, ls/, bias/, the model's
in benches/model/), the sequencer's in tests/rtl/; measurement code in lobe_charge/.

## Layout

Every block is drawn by its own short script (`make layout`: the kit's PCells placed and wired
by hand with gdstk), is DRC and LVS clean and meets its own row on its extracted layout
(signoff/CELL.toml, SIGNOFF PASS in CI). The channel lc_front (layout/lc_front.py) places the
five blocks as cells, routes them by hand, draws the VDDA and VSS mesh and the sensor's pad on
DET, and writes its LEF (build/lef/lc_front.lef, checked by signoff's lef check); signoff
extracts it flat, so every channel bench simulates the whole extracted channel.
docs/extraction.md sets each block's metal beside its extracted values, and holds the channel's
coupling table into DET and x.

The pixel (`make pixel`, layout/pixel.py): lc_front with the sequencer's routed strip under it,
its ten control and COUT pins under lc_front's: **142.68 x 129.14 um, 18,426 um2, square pitch
142.68 um**, over the budget of 130 um (signoff/pending pixel-pitch; docs/notes/seq-strip.md
has the attempts and what the column could take over).

![pixel](docs/img/pixel.png)

| block | size (um) | matching | its own row (signoff/CELL.toml) |
|---|---|---|---|
| lc_core | 119.5 x 40.5 | C1 and C2 as Metal2 to Metal4 fingers in one style; DET and x kept from every switching line; the gain switch beside its dummy | high gain at SFO from a small charge, at least 150 uV/e- |
| lc_cmp | 63.6 x 44.3 | four Cc units and Cth in one 7 x 3 array with Cth in the middle and dummies round them; the mux beside the plate; the auto-zero switch beside its dummy | the law from two plate steps: slope within 5 % of Cth/Cc, offset -6 to 10 mV |
| lc_sh | 42.9 x 19.5 | three identical hold cells in one orientation, SFO fed to them alike, each plate in its own VDDA ring | HS - HRH for one level on SFO within 0.5 mV |
| lc_ls | 8.3 x 12.1 | one tile, mirrored so that OUT and OUTB are routed alike; the channel places it nine times | delay at most 10 ns; OUTB rises 0.2 to 2 ns before OUT falls |
| lc_bias | 33.6 x 17.3 | unit rows with dummies at both ends; the sampled bias's switch beside its MIM | delivered currents within 10 % of 10, 2 and 1 uA |
| lc_front | 142.68 x 90.50 | the channel: lc_bias in lc_core's free corner, lc_cmp and the nine shifters in the south row, lc_sh over the shifters; DET and x kept from every switching line; the pad 5 x 5 um of TopMetal2 over a Metal5 VDDA shield 8 um past its edge, 10 x 15 um free beside DET | high gain at SFO from 600 e-, at least 150 uV/e- (front_hg_gain) |

![lc_front layout](docs/img/lc_front_layout.png)

![lc_core layout](docs/img/lc_core_layout.png)

![lc_cmp layout](docs/img/lc_cmp_layout.png)

![lc_sh layout](docs/img/lc_sh_layout.png)

![lc_ls layout](docs/img/lc_ls_layout.png) ![lc_bias layout](docs/img/lc_bias_layout.png)

## Results

Worst of the corners tt, slow_cold and fast_hot unless a corner is named. **Extracted**:
`signoff run signoff/lobe_charge.toml` in CI on a clean clone (2026-12-25, commit 3000a7a),
the whole channel simulated from its drawn layout: lc_front extracted flat (the five blocks, the
routes between them, the mesh and the sensor's pad); the decks of one block run that block's
own extraction. The full table, the model column, the curves and what is still open are in
docs/datasheet.md.

| figure | extracted (CI) | limit | bench |
|---|---|---|---|
| high-gain conversion gain at the hold (uV/e-) | 260.0 (slow_cold) to 261.7 | >= 150 | hg_gain |
| low-gain INL, 0 to 40 keV (% FS) | 0.47 | <= 2 | lg_lin |
| high-gain noise, CDS at 1 ms, with the drawn pad (e- rms) | 9.21 (fast_hot); 7.75 at tt, 6.77 at slow_cold | <= 20 (goal 10 met at every corner; aim 8 missed at fast_hot) | noise |
| supply step +-10 mV (e-) | 10.63 (fast_hot) | <= 20 (own bar 12) | supply_step |
| CSA phase margin, low gain / under reset (deg) (1) | 109.8 / 72.2 | >= 55 / >= 45 | loop |
| comparator auto-zero phase margin (deg) (1) | 90.8 | >= 45 | cmp_az |
| 5.9 and 22.2 keV events: misses / worst error (%) | 0 / 0.19; 0 / 0.19 in 8 mismatch samples | 0 / 3 | accept |
| 30 and 40 keV in event mode: misses / error (%) | 0 / 0.16 | 0 / 3 | lg_evt |
| photons on both sides of the auto-zero's end: misses / error (%) | 0 / 0.29 | 0 / 3 | az_edge |
| event mode under VDDA steps and ramp: false flags / threshold shift (e- per 10 mV) | 0 / 10.7 | 0 / 20 | supply_evt |
| event threshold / high threshold (e-) | 226.5 to 230.7 / 2568 to 2574 (crossed: 215.7 to 261.7 / 2348 to 2856) | <= 274 / >= 2192 (own) | cmp_thr (lc_fringe) |
| the high gain's range over the high threshold | 1.83 (crossed: 2.00) | >= 1.1 (own) | cmp_thr |
| event threshold spread, 20 mismatch samples (e- sigma) | 1.47 | goal 30 | cmp_thr |
| 1 ms event window: false flags / late event error / drift | 0 / 0.70 % / +10.8 e- (tt) and -4.0 e- (fast_hot) | 0 / 3 % / +-30 e- | window |
| power, one event cycle at tt (uW) | 78.0 (the sequencer as its routed strip, kit cells at transistor level) | <= 120 | power |
| charge coupled by the channel's lines into DET / through x, in the CDS (e-) | 0.037 / 0.019 | <= 2 / <= 2 (own) | coupling |
| crosstalk into a neighbour in a row of three, 5.9 / 22.2 keV hit (e-); neighbour flags | 0.096 / 0.180 (fast_hot, tt); 0 | <= 3.2 / <= 12; 0 (own) | row3 |
| model against the transistors: gains / thresholds (%) | 0.99 / 3.39 (tt; 2.41 slow_cold, 1.77 fast_hot): thresholds over the own 3 %, in signoff/pending | <= 3 / <= 3 (own) | model |
| model: 5.9 keV FWHM in high gain, 2,000 events at tt (eV) | 130.0 | <= 145 (own) | model |
| sequencer routed by the stock OpenROAD flow as a strip under lc_front: violations / worst setup, hold slack slow and fast (ns) | 0 / 4.66, 0.37 and 4.87, 0.13 | 0 / >= 0 | flow |
| each drawn cell's own row | lc_front 257.1 to 257.8 uV/e-; lc_core 261.0 uV/e-; lc_cmp slope +0.07 %, offset 3.9 to 5.9 mV; lc_sh 0.8 uV; lc_ls 1.23 ns, 0.61 to 0.69 ns; lc_bias 5.5 % | see Layout | signoff/CELL.toml |

(1) The loop and cmp_az benches break the loop inside lc_core or lc_cmp, so they build that block
from its sub-blocks with its drawn metal at the extracted values (schematic with the drawn
metal).

Listed in signoff/pending: the model's thresholds against the transistors' on the drawn
channel (3.39 % at tt, over the own 3 %), the sensor pad's capacitance (3.01 fF to VDDA against
2.2, and 37 aF to VSS against 16, the latter a 'tool:' item of Magic's extraction), the pixel's
pitch (142.68 um against 130), the schematic runs outside CI (crossings, estimates) that name x
and a as the hierarchy does, the power bench's run time (19 minutes at tt on 2026-12-25's machine,
22 to 25 on 2026-12-23's, 34 to 40 on 2026-12-24's), the _est schematics' pre-layout device
parasitics, and 'tool:' items of signoff (the antenna rules among them, for which `make antenna`
stands in). Every part of the specification is built.

## Commands

    make sim     # one 5.9 keV and one 22.2 keV event through the channel at typical: each
                 # flagged or not, its gain, CDS and error (the accept bench, the extracted channel);
                 # needs PYTHON_EXE with klayout and gdstk (it names the install command)
    make check   # the tests: pytest, the sequencer's Icarus benches, then signoff run on
                 # each configuration in signoff/ (the blocks' layouts first), then
                 # make metal-check (each block's _est metal against its extraction),
                 # then make antenna (the kit's antenna deck on each drawn cell),
                 # then make vias (every cut of each drawn cell inside its metals)
    make layout  # build/gds/CELL.gds for every drawn block and lc_front (never committed),
                 # docs/img/CELL_layout.png, and build/lef/lc_front.lef
    make pixel   # lc_front with the routed sequencer: build/gds/pixel.gds, docs/img/pixel.png
    make antenna # the kit's KLayout antenna deck on each drawn cell (in make check)
    make vias    # every cut of each drawn cell inside the metal below and above it, which
                 # the kit's deck does not check for a via partly out of its metal (in make check)
    make front-est   # spice/lc_front_est.spice's metal from the extraction (lobe_charge/routes.py)
    make logic-tb    # the sequencer's self-checking bench around the channel model (Icarus)
    make flow-check  # lc_seq through the stock OpenROAD flow into build/flow/, then its figures
    make spectrum    # outside CI: Mn K-alpha/K-beta and 22.2 keV spectra from the model
    make sweeps      # outside CI: hg_gain over temperature and VDDA (docs/img/gain_sweep.png)
    make crossings, make estimates   # outside CI: docs/crossings.md, the schematic column

The project needs `signoff`, its sign-off tool, besides ngspice 45, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. `signoff run` ends in one verdict line; only SIGNOFF PASS is
signed off. A failure whose row stands in signoff/pending ends SIGNOFF OPEN; of the items listed
there now, one is a failing row (model_thr, the model's thresholds, in signoff/lobe_charge.toml)
and the rest are the project's own (run time, the pad's budget, the pitch, 'tool:'), under which
nothing else fails: signoff/lobe_charge.toml ends SIGNOFF OPEN, every other configuration in
signoff/ SIGNOFF PASS.
CI (.ci/run) installs what it uses, builds the co-simulation and the synthesised sequencer from
source, runs `make check` and prints signoff/pending; the time it took is printed at its end and
recorded below.

CI time: 23 min 45 s (make check 21 min 51 s of it; the power bench 18.8 min, row3 5.6 to 5.9
min a corner) on a clean clone beside the shared folder with an empty HOME and PYTHON_EXE unset
(CI took the EDA install's python), on 2026-12-25's machine (8 cores, AMD EPYC), commit 3000a7a:
within the 30-minute aim. SIGNOFF PASS on lc_bias, lc_cmp, lc_core, lc_fringe, lc_front, lc_ls
and lc_sh; SIGNOFF OPEN on lobe_charge, whose one failing row, model_thr, stands in
signoff/pending; make metal-check, make antenna and make vias clean. The results table and the
datasheet give this run's figures. With PYTHON_EXE set to the same python, at commit 8d5d5b1
(README and docs only after 3000a7a): green, 23 min 19 s (make check 21 min 25 s; the power
bench 18.5 min, row3 5.6 to 5.7 min a corner), the same verdicts and the same figures in every
row of signoff/lobe_charge.toml. At commit fa9f164 (the layers in one table, every GDS the same
geometry): green with PYTHON_EXE unset, 25 min 55 s (the power bench 20.9 min), and set, 28 min
45 s (22.6 min, row3 8.0 to 9.3 min a corner), again the same verdicts and figures.

Earlier runs. On 2026-12-24's machine (8 cores of a 2.0 GHz Xeon): 395c573 with PYTHON_EXE
unset 51 min 13 s (the power bench 39 min 45 s, row3 15.5 to 15.9 min a corner) and a0414d1
with it set 45 min 33 s (34 min 14 s; 12.6 to 13.1 min), both green; there CI at 567a4f0 failed
with row3 past its 10-minute time-out, and at be69b16 with the power bench past its 40 minutes;
they are now 30 and 80 minutes (docs/notes/row3-bench.md). On 2026-12-23's machine: d552c45
29 min 48 s with PYTHON_EXE set (the power bench 23 min 46 s) and 31 min 34 s unset (25 min 11
s). `make signoff` starts lobe_charge first, beside the other configurations; before that
change, at commit ffd7eb0 with PYTHON_EXE unset, CI took 34 min 7 s (its power bench 24 min 5 s,
started 7.5 min in). Before that: 5995512 29 min 2 s and b8799df 28 min 31 s, both with
PYTHON_EXE set; f14790d failed, a fault build racing another on the kit's PCell library's
temporary file (docs/notes/pcell-temp-race.md).
`make sim` builds only the two-sequencer co-simulation and the drawn blocks' GDS (about 70 s at
tt in the work tree; not yet timed on a fresh clone).