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

| figure | value | limit | run |
|---|---|---|---|
| high-gain conversion gain at the hold | 284 uV/e- | >= 150 | hg_gain, tt, schematic |
| V_LG0 / V_HG0 (OUT) | 0.887 / 0.949 V | window 0.6 to 1.15 V | hg_gain, tt, schematic |
| 5.9 and 22.2 keV events: misses | 0 at tt, slow_cold, fast_hot and 8 mismatch samples | 0 | accept, schematic |
| worst event error against charge x gain | 0.07 % tt, 0.27 % slow_cold, 0.43 % fast_hot, 0.21 % worst of 8 mismatch samples | <= 3 % | accept, schematic |
| small-pulse gains at tt | 284.5 uV/e- (HG), 55.4 uV/e- (LG) | | accept, tt, schematic |
| comparator auto-zero phase margin | 102.8 deg | >= 45 | cmp_az, tt, schematic |
| sequencer: unknown outputs after reset | 0 | 0 | logic_reset (Icarus) |

Not measured yet, and listed in signoff/pending: low-gain linearity, noise, supply step, CSA
phase margins, power, the comparator's threshold spread, the real-number model, the logic's
bench around the model and its OpenROAD flow, and the drawn core.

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

CI time: not yet recorded on a clean clone.
