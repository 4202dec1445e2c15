# Review table

One line for each finding of the design review of the plan (R1 to R9), of the second review
(C1 to C3), of the review of the first cut (F1 to F11) and of the review of the revised plan
(P1 to P5), with the bench, test or run that answers it and its result now. Unless a line says
otherwise, figures are from `signoff sim signoff/lobe_charge.toml BENCH --corner ...` runs on
2026-12-23 with lc_core simulated from its extracted layout (signoff/lobe_charge.toml sets its
layout key); the CI run of the same commit is in the README.

| id | finding | answered by | result now |
|---|---|---|---|
| R1 | a PMOS gain switch cannot pass V_LG0 | spice/lc_fb.spice: NMOS switch with a dummy on GSWB; accept prints x_err_mv | both events land within 0.05 / 0.16 / 0.04 % at tt / slow_cold / fast_hot (accept, CI, extracted); 30 and 40 keV within 0.21 % (lg_evt) |
| R2 | charge left on x by GSW eats the high-gain range | hg_gain and accept print v_lg0 and v_hg0; lc_fringe's rows fringe_v_lg0 and fringe_hg0_step; the dummy clocked after the switch opens (F6) | V_HG0 - V_LG0 = 20.6 / 17.5 / 20.1 mV at tt / slow_cold / fast_hot (hg_gain, CI, extracted), 4 to 11 mV crossed (lc_fringe); V_LG0 0.80 to 1.13 V |
| R3 | charge sign and size; COUT polarity | accept: current drawn out of DET into VDDA, charge printed from the source's integral, COUT through a kit buffer | q4_e = 6085 e- for 195 nA; both events flag at every corner |
| R4 | fixed modes and the window; gain pulse sizes | rtl/lc_seq.sv win input; tests/rtl/lc_seq_tb.sv; gain pulses 600 and 2000 e- in accept and supply_step | fixed modes sample at a fixed count whatever COUT does (lc_seq_tb, 0 failures; and around the model: logic_tb, 13,018 checks, 0 failures, CI); accept runs two channels with two live sequencers in two frames (14.55 us, 56 s at tt by `signoff sim`), each event against its own channel's small-pulse gain; every channel bench is under 15 us and about a minute at one corner |
| R5 | AC benches without an operating point | benches/noise.sp and benches/loop.sp: a transient sets the level, a bench-only DC servo through a very large inductor holds it (open at every analysed frequency), op_error_mv fails the bench above 10 mV | op_error_mv under 0.005 mV at every corner (CI) |
| R6 | next frame overwrote CRL before readout | hold state until rd in rtl/lc_seq.sv; lc_seq_tb checks no sampling switch closes between valid and rd | held in the RTL bench and in the bench around the model (logic_tb: no sampling switch closes from VALID until rd is seen; 0 failures, CI); accept reads each frame's levels in the hold state |
| R7 | supply-step budget | supply_step: six channels in one frame, +10, -10 and 0 mV in each gain; it prints the extracted DET and x capacitance to VSS beside worst_e (benches/supply_step_post.py) | worst 16.2 e- (fast_hot), 20 allowed (CI, extracted); DET to VSS 0.104 fF extracted, over the 0.05 fF budget (Magic's fringe to the substrate through the well); x to VSS 1.02 fF, diluted by x's 4 x 4 um shield (27 -> 16 e-); the held levels' routes over VDDA (10 e- in low gain with them to VSS) |
| R8 | noise budget and input capacitance | noise bench (.noise with the servo; CDS weighting and the split from the per-source spectra in benches/noise_post.py) | 8.8 / 7.6 / 10.3 e- at tt / slow_cold / fast_hot (CI, extracted); thermal_e 5.0 and flicker_e 7.0 at tt; the input device's flicker is the largest source (datasheet, Noise) |
| R9 | d_cosim draws no power | benches/power.sp: the channel with the sequencer at transistor level, one event cycle; since the flow, its routed netlist with each net's extracted capacitance (build/lc_seq_route.spice, flow/route2spice.py) | 73.7 uW at tt (analog 55.7, logic 17.9 routed; 14.7 synthesised before; CI), gear, 1 ns clock edges; the step collapse is explained and cured (F's power line below); about 16 min at tt (signoff/pending) |
| C1 | a 1 ms window lets DET, x and the comparator's node a drift by leakage | benches/window.sp: event mode with the product's 1 ms window (controls from the bench, since the live sequencer's clock makes 1 ms too slow), gmin 1e-18 S, a late 5.9 keV event; own rows window_misses, window_err, window_leak (+-30 e-) | no false flag at any corner; late event within 0.6 %; drift +8.6 / +6.9 / -8.6 e- at tt / slow_cold / fast_hot (CI, extracted), after the reset switch went to its minimum width (was -22 e- at fast_hot) |
| C2 | idle clock after SRL, SRH and AZ fall; THR/THL break-before-make; outputs straight from flip-flops | tests/rtl/lc_seq_tb.sv (Icarus, 305,894 checks, 0 failures); rtl/synth.tcl maps every output onto a flip-flop (docs/notes/seq-reset-high-flops.md) | held. In cmp_blk the comparator's COUT glitches in the 100 ns gap between THR opening and THL closing (the plate floats at the trip point); the sequencer ignores cout until two edges after arming, so the glitch is never sampled |
| C3 | spread of the fringe capacitors C1, C2 (and the reset coupling) moves V_LG0 and V_HG0 | signoff/lc_fringe.toml: the cap corner moves every cparasitic of spice/lc_core_est.spice (the drawn metal at its extracted values) and the MIMs; crossed against the transistor extremes, plus ff 60 C 2.97 V | held: V_LG0 0.72 / 1.08 / 0.74 V, misses 0, errors under 0.12 %, INL under 0.12 % FS, A0 68.4 dB at least (CI) |


Review of the first cut and of the revised plan:

| id | finding | answered by | result now |
|---|---|---|---|
| F1 | the benches biased at 1.24 uA (10 Mohm beside the 1 uA source) | benches/column.inc: a PMOS cascode mirror copies a 1 uA bench reference into IREF; every channel bench prints iref_ua; every row rerun | iref_ua 1.000 at every corner (hg_gain, accept, loop, noise, window, power, lg_lin, cmp_thr, supply_step); with the true 1 uA the noise rose to 17.6 to 21.3 e- (schematic) before the repair of P1 |
| F2 | the CSA's NMOS load in triode, A0 55 dB | spice/lc_csa.spice: NMOS cascode w=36u l=1.5u (load W/L kept); loop prints a0_db and csa_vsat_min_mv | A0 70.2 / 69.2 / 70.7 dB (tt / slow_cold / fast_hot, loop in CI: schematic with the drawn metal), least Vds - Vdsat 92 mV; floor 0.44 to 0.50 V against V_LG0 0.80 to 1.13 V; 68.4 dB at least with the capacitance corner crossed and at ff, 2.97 V, 60 C (lc_fringe, CI) (docs/notes/csa-load-triode.md) |
| F3 | the trigger referred to ground | spice/lc_cmp.spice: PMOS first and second stages on VDDA, PMOS auto-zero switch, thresholds VDDA - d from the column (benches/thresholds.inc); benches/supply_evt.sp with own rows supply_evt_false_flags and supply_evt_thr_shift (<= 20 e-) | no false flag for +-10 mV steps and a +100 mV ramp at any corner; threshold shift 11.6 / 10.9 / 11.5 e- per 10 mV (tt / slow_cold / fast_hot, CI, extracted) (docs/notes/cmp-vdda-reference.md) |
| F4 | a 600 fF reservoir on SFO patched two causes | Cc 42 fF, Cth 10.6 fF (identical units); the noise cured where it arises (P1); SFO's MIM 96 fF (8 x 8 um) | cmp_thr's high threshold independent of history within 0.6 e- and node a stays above 1.6 V; noise at fast_hot 10.3 e- (CI); the channel's MIM area is in the datasheet |
| F5 | the window's drift left out of the line width | window bench (leak_e); the datasheet's noise table adds its rms over a uniform arrival, leak_e / sqrt(12) | drift +8.6 / +6.9 / -8.6 e- (tt / slow_cold / fast_hot, CI), rms 2.5 / 2.0 / 2.5 e-; DET's junction leakage cut by the reset switch at minimum width (was -22.2 e- at fast_hot) |
| F6 | the gain-switch dummy tuned to the GSW/GSWB skew | spice/lc_fb.spice: the dummy's gate dg rises only after GSW has fallen (as lc_cmp_az); sized by simulation (docs/notes/gain-switch-dummy.md) | V_HG0 - V_LG0 = 20.6 / 17.5 / 20.1 mV at tt / slow_cold / fast_hot (CI, extracted), 16 to 23 mV over 8 mismatch samples at tt (signoff sim, before the reset switch's last change) |
| F7 | comments against the operating point | each block's header states what a named bench prints (lc_csa, lc_sf, lc_core, lc_fb, lc_front, lc_sh, lc_cmp, lc_bias) | rewritten with this commit's runs; lc_sh states that no bench prints the hold's own time constant; not read again by a second reader |
| F8 | comparator benches driven by an ideal source | cmp_az, cmp_blk and cmp_thr drive the comparator from lc_sf with its real load | cmp_az margin 90.5 to 91.2 deg; cmp_thr thresholds as F9 |
| F9 | thresholds fixed in volts spread with the gain | cmp_thr prints thr_lo_e and thr_hi_e at every corner; the budget is in the datasheet (corners, capacitance crossings, mismatch, supply) | event 272 / 254 / 261 e-, high 2173 / 2155 / 2160 e- (tt / slow_cold / fast_hot, signoff sim, extracted); 231 to 294 and 1957 to 2392 e- in the crossings; mismatch sigma 3.05 e- (event, CI); they do not track the gain (open: a threshold injected as charge at DET) |
| F10 | no event-mode bench above 22.2 keV | benches/lg_evt.sp: 30 and 40 keV in event mode, own rows lg_evt_misses and lg_evt_err | misses 0, errors 0.04 / 0.21 / 0.08 % (CI, extracted) |
| F11 | a photon between SRH's end and arming never flagged | rtl/lc_seq.sv: AZ 21..37, SRH 31..36, one edge before AZ opens; tests/rtl/lc_seq_tb.sv checks the new table; benches/az_edge.sp (photons on both sides of the edge, own rows); cmp_thr with SRH inside AZ | 305,892 RTL checks, 0 failures; logic_tb around the model checks that SRH falls exactly one edge before AZ at every frame (0 failures, CI; the fault seq_srh_az_same_edge.patch gives 1625); az_edge misses 0, CDS within 0.21 % (CI, extracted); a photon in the last cycle before arming may also flag by its unsettled part (docs/notes/az-edge-settling.md) |
| power | the step collapse at a clock edge | docs/notes/power-bench.md: a Newton failure across a kit buffer's switching ends in NaN, and ngspice retries OSDI devices from that NaN; breakpoints along each 1 ns source edge | runs with 1 ns edges and the event at 4.23 us, and after the sequencer's netlist changed (284 cells); about 10 min at tt (signoff/pending) |
| P1 | F1, F2 and F4 together push the noise over 20 e- | noise split by device (the noise bench's per-source spectra); lc_bias samples the CSA load's bias (VBNS) while the reset is on, so the mirrored reference and column noise fall out of the CDS; 150 fF on OUT | 8.8 / 7.6 / 10.3 e- (tt / slow_cold / fast_hot, CI, extracted), the stretch goal of 10 e- met at tt and slow_cold only; largest source: the input device's flicker (docs/notes/mirrored-bias-noise.md) |
| P2 | "within a cycle" and the idle cycle cannot both hold | the cycle table of F11; az_edge's truth: a photon between SRH and AZ opening is in the CDS, one after AZ opens is flagged with its full charge | as F11; logic_tb's truth around the model: a photon between SRH and AZ opening is in the CDS with no flag of its own, one after AZ opens flags with its full charge (0 failures, CI) |
| P3 | signoff extracts once, at nominal | signoff/pending 'tool:' row extraction-nominal; spice/lc_core_est.spice carries the extracted values, `make metal-check` compares them (in CI); lc_fringe and the crossings apply the cap corner to them | 26 of 26 values within 2 % (docs/extraction.md) |
| P4 | a model fed its compared gains cannot miss | benches/model/run.py takes C1, C2, A0 and settling from lc_core alone (charge steps of 300 and 1000 e-), the follower and holds from their own runs, the comparator from lc_cmp alone, the noise split from a .noise run, and compares the gains that the model predicts with the channel's 600 and 2000 e- transistor runs (model_gain); own row model_fwhm59 (5.9 keV FWHM <= 160 eV at tt) with the circuit fault bias_sample_switch_stuck.patch | model_gain 0.07 / 0.30 / 0.07 % (CI); the fault moves fwhm59_ev from 138.8 to 182.3 eV and is caught; the gain row alone would not catch it (0.49 %) |
| P5 | a shield's missing via passes DRC and LVS | the layout fault tests/faults/lc_core_lvs_dummy_on_out.patch (the dummy's source on OUT), fails = "lvs" in signoff/lc_core.toml | caught by LVS |
| X1 | crossings: V_LG0 0.57 V and A0 62.9 dB at ff, 2.97 V, 60 C | reset coupling 0.79 -> 0.67 fF (then 0.94 fF with the reset switch at minimum width); the case kept as lc_fringe's corner ff_hot_lov | 0.745 V and 68.4 dB (lc_fringe, CI; docs/crossings.md) |

Found while building the benches (not in either review):

| id | finding | answered by | result now |
|---|---|---|---|
| N1 | the THH plate's 2.2 V step pulled the bare SFO to 0.8 V and the comparator's node a to -0.5 V; its junctions conducted and moved the high threshold with the history | cmp_thr; the comparator's coupling capacitors cut to 42 and 10.6 fF and referred to VDDA (F3, F4); SFO's reservoir 96 fF | high threshold 2173 / 2155 / 2160 e-, within 0.1 e- of the empty channel's after an event; node a stays above 1.6 V |
| N2 | the input device runs at gm/ID 4.8 (12.6 uA), not the planned moderate inversion | noise bench operating point | gm/ID 5.2 at 10.5 uA (loop bench's op); its flicker is the largest noise term (7 e-) |
| N3 | the CSA's own DC gain is 54.5 to 59.4 dB at V_LG0 (loop bench, a0_lg_db), under the plan's 66 dB (2000) budget | F2: the wide, long NMOS cascode | A0 67.7 to 69.1 dB (loop, CI), budget met |
| N4 | the live sequencer's clock entered through a kit buffer that switched every 50 ns and set the time step where the channel was quiet: channel benches of 1 to 2 minutes at one corner, accept (29 us) about 2 to 4 | benches/lc_seq_live.spice and lc_seq_live_pair.spice: the bridge reads the clock pin, loaded by the buffer's 2.3 fF input and its route; accept in two channels and two frames | hg_gain 64 -> 27 s, accept 123 -> 56 s, supply_step 124 -> 51 s at tt, figures within 0.06 % (docs/notes/slow-channel-bench.md) |
| N5 | trapezoidal integration in the power bench under-read the logic's energy by 2.6x and scattered 6x with the tolerances | benches/power.sp with gear; hand runs of the deck with damped trap and gear; the kit's Liberty clock power | logic 14.5 uW (CI), damped trap 14.2, Liberty about 13 for the clocking alone; total 90.2 uW against 120 (docs/notes/power-bench.md) |
| N6 | the flow's setup slack is set by the asynchronous inputs, not by the logic | flow/lc_seq.sdc: rd and cout bounded by 5 ns of wire to their synchronisers, mode and win static, rst_n's release timed | 4.70 / 4.88 ns setup and 0.38 / 0.13 ns hold at slow / fast with 5 % derate, 0 violations (flow, CI); flop to flop about 95 ns |
| N7 | the model's event threshold at fast_hot is 29 e- above the transistors' (290 against 261 e-) | model bench (lc_cmp alone) against cmp_thr (the channel) | cause found and put right (G2 below) |

## Review of the built specification (G1 to G9) and of the plan beyond it (Q1 to Q5)

Figures from `signoff sim signoff/lobe_charge.toml BENCH --corner ...` and from CI (the blocks
from their extracted layouts; since the channel is drawn, the channel benches run lc_front
extracted flat)
and `signoff sim signoff/lc_fringe.toml ...` (the crossed corners, schematic with the drawn
metal), 2026-12-23; the CI run of the same commit is in the README.

| id | finding | answered by | result now |
|---|---|---|---|
| G1 | the thresholds fixed in volts follow C1 in electrons: a 7.0 keV event took low gain at ss, 2.97 V, 60 C, cap bcs | one set of column offsets set from the ends of the gain's spread (benches/thresholds.inc: d_r 0.1, d_l 0.310, d_h 2.697 V); cmp_thr prints the high gain's range (SFO's ceiling less V_HG0, in electrons); rows thr_hi_e, thr_lo_e, hg_range and their fringe_ twins; the failing case kept as lc_fringe's corner ss_hot_lov_cbcs (docs/notes/thresholds-in-electrons.md) | high threshold 2327 to 2834 e- (at least 2192), event threshold 214.7 to 262.2 e- (at most 274), range at least 1.81 times the high threshold, over the three locked and four crossed corners (CI) |
| G2 | the model's event threshold 29 e- above the transistors' at fast_hot | the model bench runs cmp_thr on its own netlist and compares both of the model's thresholds (row model_thr, at most 3 %); the cause: lc_cmp alone was driven from sources, not by the follower and kit buffers as in the channel (docs/notes/model-thresholds.md) | model_thr 1.15 / 1.12 / 1.00 % at tt / slow_cold / fast_hot (CI before lc_front was drawn; was 10.1 %, and 12.1 % with lc_ls and lc_bias extracted, before the comparator was driven and ramped as in the channel); on the drawn channel 3.39 / 2.41 / 1.77 % (CI at 5995512), over the row at tt and open in signoff/pending: the amplifier's lag behind cmp_thr's ramp and the step of the comparator's node a, by hand runs (docs/notes/model-thresholds.md, attempt 4) |
| G3 | the noise goal missed at fast_hot (10.3 e-) | input device 4.8u x 0.5u (gate area 2.4 um2 against about 12 fF of other input capacitance), 384 fF on OUT for the thermal terms' bandwidth; the split by device in the datasheet (docs/notes/noise-with-pad.md) | 7.50 / 6.60 / 8.92 e- at tt / slow_cold / fast_hot with the pad's estimate (noise, extracted): goal 10 e- met at every corner, aim 8 e- missed at fast_hot (input device's flicker 6.1, the reset switch's junction leakage 4.3 e-) |
| G4 | supply step 16.2 e- of 20 | x's shield 12 x 12 um (220 fF) on a Metal5 VDDA apron; own row supply_step_own at most 12 e- (docs/notes/supply-step-pad.md) | 9.5 e- at tt, slow_cold and fast_hot with the pad's estimate (supply_step, extracted): bar and aim met |
| G5 | CI rested on whichever python3 came first | .ci/run picks a python that imports klayout (the EDA install's, then PATH's), installs gdstk there, checks both and exports PYTHON_EXE; stops with a message naming what is missing | CI green with PYTHON_EXE unset and set (README) |
| G6 | the layout fault's patch applied only by fuzz | patches regenerated against the present files; tests/test_faults.py applies each under tests/faults/ to a copy with patch -F0 and fails on fuzz or offset | every patch applies with no fuzz (pytest) |
| G7 | pending's stderr-figures row said "not reproduced" | reproduced with a two-line command bench in a throw-away project; the row says how | signoff/pending, stderr-figures |
| G8 | only lc_core drawn; couplings into DET and x unknown; no pixel | every block drawn, then the channel lc_front (layout/lc_front.py) around them: the routes in channels, the VDDA and VSS mesh, the sensor's pad, DET and x kept from every line that switches; extracted flat into every channel bench; the coupling table (docs/extraction.md, docs/coupling_table.py) and the coupling bench (benches/coupling/run.py: accept's frames with the suspect lines' capacitors to DET or x moved to VSS); the pixel with the sequencer as a strip (layout/pixel.py) | no switching line has a capacitor to DET or x in the extraction; coupling_det 0.004 to 0.037 e- and coupling_x 0.019 e- (at most 2 each, tt, slow_cold and fast_hot, CI at 3000a7a); lc_front SIGNOFF PASS (DRC, LVS, LEF, front_hg_gain 257.1 to 257.8 uV/e-); pixel 142.68 x 129.14 um, pitch 142.68 um against 130 (pending pixel-pitch) |
| G9 | `make sim` placed and routed the sequencer and printed flags as volts | `make sim` builds the co-simulation and the drawn blocks only, checks PYTHON_EXE for klayout and gdstk and names the install command, and prints each event as flagged or not, its gain, its CDS and its error | `make sim` prints each event as described (work tree, tt, about 70 s); not yet timed on a fresh clone; .ci/run now prints the time of `make check` on its clean clone |
| Q1 | the sensor pad had no budget | its estimate on DET until the channel was drawn; now drawn: TopMetal2 only, 5 x 5 um, no TopMetal1 under it, over a Metal5 VDDA shield 8 um past its edge, a TopMetal2 VDDA ring 7.5 um round it and a TopMetal1 one round DET's via stack (Magic gives a TopMetal edge its substrate fringe whatever shield lies under it: the first 8 um pad put 0.7 fF on VSS and the supply step read 59 e-) | extracted: 3.01 fF to VDDA and 37 aF to VSS (budgets 2.2 fF and 16 aF: pending pad-det-vdda, and pad-det-vss as 'tool:'); with it noise 7.75 / 6.77 / 9.21 e- at tt / slow_cold / fast_hot (goal 10) and supply step 10.5 to 10.6 e- (own bar 12) |
| Q2 | lc_front as the one listed leaf would fail met rows | lc_front gets its layout key in signoff/lobe_charge.toml beside the five blocks, each keeping its own; decks that include lc_front run it flat, the decks of one block that block's extraction; the model bench's cell list names lc_front too (it reads lc_core's C1 and C2 and lc_front's pad and DET route from SIGNOFF_NETLIST) | the model bench at tt reads its blocks: model_gain 0.60 %, model_fwhm59 130.0 eV, model_thr 3.39 % over its 3 % (pending lobe_charge:spec:model_thr, attempt 1 recorded); CI: model_gain 0.60 to 0.99 %, model_thr 3.39 / 2.41 / 1.77 % at tt / slow_cold / fast_hot, model_fwhm59 130.0 eV |
| Q3 | the schematic runs lose the drawn metal | each drawn block: spice/BLOCK.spice devices only (with BLOCK_parts.spice), spice/BLOCK_est.spice with its metal at the extracted values, `make metal-check` for every block with an _est file; lc_front, lc_fringe and the crossings use the _est files | metal-check: lc_core 26 of 26, lc_cmp 85 of 85, lc_sh 38 of 38, lc_ls 19 of 19, lc_bias 21 of 21, lc_front 168 of 168 (its own metal: the flat extraction less the blocks', lobe_charge/routes.py) within 2 % (CI) |
| Q4 | the crosstalk row could not be measured: an idle neighbour in event mode never samples | benches/row3.sp: three extracted channels in a row with their own sequencers, shared supplies through 10 ohm, thresholds and bias reference; the middle one in event mode hit with 5.9 and 22.2 keV, the neighbours in fixed high gain on the same clock, their SS after the hit's; each neighbour's CDS with the hit less the same frame without it; the pad-to-pad coupling estimated from the pad's geometry (docs/extraction.md) | xtalk_59 0.054 to 0.096 e- and xtalk_222 0.162 to 0.180 e- (at most 3.2 and 12), no neighbour flag, at every corner (CI at 3000a7a); pad to pad at most 16.6 aF at 145 um by Magic's law, 0.21 aF over the shields |
| Q5 | the proposed lc_cmp row fails by the fixed offset | lc_cmp's row as its law from two plate steps, driven by the real follower: slope within 5 % of Cth/Cc, offset within a budget from G1's bounds (signoff/lc_cmp.toml) | slope +0.05 to +0.07 %, offset 3.9 to 5.9 mV against -6 to 10 mV (CI, extracted); SIGNOFF PASS with its LVS fault caught |
| D1 | datasheet: charge's sign backwards; no supply order at power-up | docs/datasheet.md: electrons collected on DET; VDDL up no later than VDDA, else node x rises with VDDA and RESET leaves it | stated; no circuit change |
| D2 | lc_sh's TopVia1 under the piece left of each tab stood 60 nm out of TopMetal1 (TV1.d), three in lc_sh and the same three in lc_front; signoff's DRC passed them | layout/lc_sh.py: a ring piece under 1.26 um across gets no via; `make vias` (lobe_charge/vias.py, in make check) fails on any cut of a drawn cell outside the metal below or above it (tests/test_vias.py) | make vias: no cut outside its metals in lc_bias, lc_cmp, lc_core, lc_front, lc_ls, lc_sh, and, run by hand, none in the pixel (work tree, 2026-12-25); CI in the README |
