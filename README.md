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
       +--> lc_csa (PMOS in, cascodes) --> OUT --> lc_sf (PMOS follower) --> SFO
 VTHR VTHL VTHH -> lc_cmp (threshold mux, Cth | Cc, auto-zeroed gain stage) -> COUT (1.2 V)
 IREF -> lc_bias -> VBN VCN VCP VBP VBC
 lc_seq (rtl/lc_seq.sv, 10 MHz, 1.2 V) -> kit buffers -> 9 x lc_ls -> RST GSW SRL SRH SS AZ THR THL THH
```

Blocks: spice/lc_csa, lc_fb, lc_sf (together lc_core), lc_sh, lc_cmp, lc_ls, lc_bias, and the
channel spice/lc_front.spice; the sequencer rtl/lc_seq.sv; benches in benches/; measurement
code in lobe_charge/.

## Results (schematic: hand-written transistor netlists with wire-load estimates; no layout yet)

Worst of the corners tt, slow_cold and fast_hot unless a corner is named; every figure is from
`signoff run` in CI on a clean clone (2026-12-23), schematic. The full table, the curves and
what is still open are in docs/datasheet.md.

| figure | value | limit | bench |
|---|---|---|---|
| high-gain conversion gain at the hold | 260 uV/e- (slow_cold) to 313 (fast_hot) | >= 150 | hg_gain |
| low-gain INL, 0 to 40 keV | 0.047 % FS | <= 2 | lg_lin |
| high-gain noise, CDS at 1 ms | 17.3 e- rms (fast_hot); 15.5 at tt | <= 20 (goal 10: missed) | noise |
| supply step +-10 mV | 2.2 e- (slow_cold) | <= 20 | supply_step |
| CSA phase margin, low gain / under reset | 86.6 / 50.5 deg | >= 55 / >= 45 | loop |
| comparator auto-zero phase margin | 101.8 deg | >= 45 | cmp_az |
| 5.9 and 22.2 keV events: misses | 0 at every corner and in 8 mismatch samples | 0 | accept |
| worst event error against charge x gain | 0.64 % (fast_hot); 0.56 % worst of 8 mismatch samples | <= 3 % | accept |
| event threshold spread, 20 mismatch samples | 2.6 e- sigma | goal 30 | cmp_thr |
| 1 ms event window: false flags / late event error / drift | 0 / 1.2 % / -24.8 e- (fast_hot) | 0 / 3 % / +-30 e- | window |
| capacitance corner crossed: misses / error / V_LG0 | 0 / 0.31 % / 0.80 V | 0 / 3 % / >= 0.65 V | lc_fringe: accept, hg_gain |
| power, one event cycle at tt | 90.2 uW (analog 75.6, logic 14.5 with the sequencer as kit cells) | <= 120 | power |
| sequencer: unknown outputs after reset | 0 | 0 | logic_reset (Icarus) |

Not built yet, and listed in signoff/pending: the real-number model, the logic's bench around
the model and its OpenROAD flow, and the drawn core. Also listed there: the power bench takes
about 10 minutes at tt, over the 2-minute aim for one bench at one corner
(docs/notes/power-bench.md).

## Commands

    make sim     # one 5.9 keV and one 22.2 keV event through the channel at typical:
                 # flag, gain and CDS of each (the accept bench, schematic)
    make check   # the tests: pytest, the sequencer's Icarus benches, then signoff run on
                 # each configuration in signoff/

The project needs `signoff`, its sign-off tool, besides ngspice 45, Icarus Verilog, Yosys and
the IHP SG13G2 kit under PDK_ROOT. `signoff run` ends in one verdict line; only SIGNOFF PASS is
signed off. While open items stand in signoff/pending, the verdict is SIGNOFF OPEN.
CI (.ci/run) installs what it uses, builds the co-simulation and the synthesised sequencer from
source, runs `make check` and prints signoff/pending; the time it took is printed at its end and
recorded below.

CI time: 12 min 6 s and 12 min 53 s over the last two runs on a clean clone (8 cores,
2026-12-23), after the channel benches dropped the clock's kit buffer
(docs/notes/slow-channel-bench.md); 16 to 21 min over the three runs before. The power bench alone takes about 10 minutes of it, in parallel with the others; every
other bench runs in about a minute or less at one corner.
