# Review table

One line for each finding of the design review of the plan (R1 to R9) and for each case of the
second review (C1 to C3), with the bench or test that answers it and its result now. All
figures are schematic runs of `signoff sim signoff/lobe_charge.toml BENCH` on 2026-12-22.

| id | finding | answered by | result now |
|---|---|---|---|
| R1 | a PMOS gain switch cannot pass V_LG0 | spice/lc_fb.spice: NMOS switch with a dummy on GSWB; accept prints x_err_mv | x within 0.012 mV of OUT 1 us after GSW closes (accept, tt); 22.2 keV lands within 0.07 % at tt, 0.27 % slow_cold, 0.43 % fast_hot |
| R2 | charge left on x by GSW eats the high-gain range | hg_gain and accept print v_lg0 and v_hg0 | V_HG0 - V_LG0 = 62 mV at tt in the channel (hg_gain); 20 mV at all corners in the short core deck (docs/notes/gain-switch-dummy.md); held |
| R3 | charge sign and size; COUT polarity | accept: current drawn out of DET into VDDA, charge printed from the source's integral, COUT through a kit buffer | q4_e = 6085 e- for 195 nA; both events flag at every corner |
| R4 | fixed modes and the window; gain pulse sizes | rtl/lc_seq.sv win input; tests/rtl/lc_seq_tb.sv; gain pulses 600 and 2000 e- in accept | fixed modes sample at a fixed count (lc_seq_tb, 0 failures); accept simulates 29 us in four frames, over the 15 us aim (open: split into shorter runs) |
| R5 | AC benches without an operating point | noise and loop benches with a DC servo | not built yet (signoff/pending); every transient starts at power-up in the reset state (docs/notes/op-with-open-switches.md) |
| R6 | next frame overwrote CRL before readout | hold state until rd in rtl/lc_seq.sv; lc_seq_tb checks no sampling switch closes between valid and rd | held in the RTL bench; accept reads each frame's levels in the hold state |
| R7 | supply-step budget | supply_step bench | not built yet (signoff/pending) |
| R8 | noise budget and input capacitance | noise bench with thermal_e and flicker_e | not built yet; the CDS weighting (lobe_charge/cds.py) is tested |
| R9 | d_cosim draws no power | power bench with the synthesised netlist | not built yet; build/lc_seq_syn.spice is built in CI and benches/seq_smoke_gates.sp gives logic_uw alone |
| C1 | a 1 ms window lets DET, x and the comparator's node a drift by leakage; gmin of 1e-12 S alone gave about 9 mV/us at OUT | [spice] options gmin=1e-15 in every run (docs/notes/gmin-leakage.md) | the fast_hot run with win 10000 is not simulated yet (signoff/pending: review-case-1) |
| C2 | idle clock after SRL, SRH and AZ fall; THR/THL break-before-make; outputs straight from flip-flops | tests/rtl/lc_seq_tb.sv (Icarus, 305,894 checks, 0 failures); rtl/synth.tcl maps every output onto a flip-flop (docs/notes/seq-reset-high-flops.md) | held. In cmp_blk the comparator's COUT glitches in the 100 ns gap between THR opening and THL closing (the plate floats at the trip point); the sequencer ignores cout until two edges after arming, so the glitch is never sampled |
| C3 | spread of the fringe capacitors C1, C2 (and now the reset coupling) moves V_LG0 and V_HG0 | a sweep of the fringe estimates at the three corners | not simulated yet (signoff/pending: review-case-3); by hand, +-15 % on C1 + C2 moves V_LG0 by about +-0.2 V |
