# Comparator referred to VDDA: what failed on the way, and why

All figures here are schematic runs of 2026-12-23: `signoff sim` on the configuration, or plain
ngspice on scratch copies of the benches in build/cmp_scratch/ (the kit's .spiceinit,
PDK=ihp-sg13g2), as each line says.

## 1. The event trigger was referred to ground

**What failed.** Stage 1 of lc_cmp was an NMOS common source with its source on VSS, and the
thresholds were fixed voltages from ground, while the signal (SFO, the hold capacitors, the
detector) is referred to VDDA. With no charge, a slow VDDA rise of 85 mV after arming raised a
flag, and 10 mV of VDDA moved each threshold by about 32 e-.

**Cause.** After the auto-zero, node a floats; SFO follows VDDA and drags a through Cc, while
the trip point of an NMOS stage stays at Vgs above VSS and the plate at a voltage from ground.

**Fix.** Stage 1 is a PMOS common source with source and well on VDDA (trip point VDDA - Vsg)
with a unit NMOS sink at VBN as its load, stage 2 likewise; the column gives the thresholds as
VDDA minus offsets (benches/thresholds.inc: d_r, d_l, d_h), and every bench's threshold sources
return to that bench's VDDA. What a VDDA step still leaves is a's wire load to VSS (4 of about
60 fF), about 1 mV at SFO per 10 mV. Bench supply_evt (`signoff sim`, drawn core, project at
d6e8de0): no false flag for +10 mV, -10 mV and a slow +100 mV ramp at tt, slow_cold and fast_hot;
the threshold shift per 10 mV is 10.9 / 12.0 / 12.0 e- (limit 20; see 5 for how it splits).

## 2. The NMOS auto-zero switch no longer conducts

With a at VDDA - Vsg (2.06 V at slow_cold, 2.91 V at fast_hot; cmp_az prints a_az), an NMOS
switch gated at VDDA has Vgs about 1 V against a Vt of about 1.3 V with body effect. The switch is
now a PMOS gated by AZB, and its dummy a PMOS clocked by dgb, an inverter of AZB whose pull-down
returns to AZ: dgb can fall only once AZB is high (switch open) and AZ low.

**What failed next.** With the dummy at half width (w=0.3u beside the 0.6u switch) the charge
left on a when AZ opened was +0.2, +1.2 and +3.4 mV at tt, slow_cold and fast_hot (cmp_blk,
scratch, plain ngspice): on the flag side, so COUT rose right after AZ opened at slow_cold and
fast_hot and stayed high until THL closed (the sequencer ignores COUT there, but a positive
offset also lowers both thresholds by a corner-dependent amount).

**Cause.** With sub-nanosecond lc_ls edges more than half of the switch's channel charge lands
on a (as with the gain switch, docs/notes/gain-switch-dummy.md).

**Fix.** Dummy w=0.4u: -3.2, -1.2 and -2.3 mV at tt, slow_cold, fast_hot (cmp_blk inj_mv,
scratch), on the no-flag side at every corner; the offset is part of each threshold's d_x.

## 3. Smaller coupling capacitors and the high-threshold plate step

Cc and Cth are now 4 + 1 units of 2.6 x 2.6 um cap_cmim (about 42 and 10.6 fF). The THH plate's
step (VTHL to VTHH, about 2.0 V) pushes about 16 fC onto SFO instead of about 80 fC. With SFO's reservoir at
96 fF (spice/lc_sf.spice) SFO falls by about 0.1 V and a stays at or above 1.66 V at every
corner (cmp_thr a_min_v, `signoff sim`, drawn core: 2.11, 1.66, 2.53 V at tt, slow_cold,
fast_hot), far from any junction: the PMOS switch's junctions sit in a VDDA well. The high
threshold no longer depends on what came before THH closed: cmp_thr's thr_hi_hist_e (one
channel, THH closed on an empty channel in frame 1, after the event threshold in frame 2) is
-0.1, -0.1 and +0.6 e- at tt, slow_cold, fast_hot, and -0.2 to +1.2 e- over 20 mismatch samples
at tt.

## 4. Bench traps met here

- cmp_az's operating point failed (gmin and source stepping) once lc_bias held the CSA load's
  bias VBNS on a capacitor with its reset switch open: VBNS floats at DC. The bench ties it to
  VBN through a bench-only inductor (1e9 H for .op, 1e15 H for .ac), as it does the open hold
  plates.
- cmp_thr first read the history of the high threshold from two channels in one transient;
  under mismatch their difference carried the two comparators' own offsets (sigma 11.5 e- over
  20 samples). It now takes both readings from one channel in two frames.
- A ramp of charge reads a threshold late by the channel's own lag; after the fast parts of a
  ramp the channel on one drawn core of the day was still moving when the slow part began (the
  event threshold read 435 e- at tt), so cmp_thr and supply_evt pause 0.5 us after each fast
  part. On the present core the pauses move the readings by under 2 e-.

## 5. Not met or open

- supply_evt's threshold shift, 10.9 / 12.0 / 12.0 e- per 10 mV (limit 20), is mostly the
  channel's: in the tt run folder, rerun with the z and p channels' nodes written out
  (scratch), +10 mV of VDDA moves SFO by +13.9 mV and node a by +11.7 mV, while the trip point
  moves +10 mV. The comparator alone (a's 4 fF wire to VSS) gives about -0.8 mV at a, about
  -4 e-; SFO's excess 3.9 mV gives about +15 e-. The channel's share changed with each core
  of the day: with the CSA of fdc3030 the drawn core gave 20.7 / 20.7 / 20.8 e- (SFO +16.4 mV
  per 10 mV) and the schematic core 1.3 / 1.4 / 1.1 e-; with d6e8de0 both give 10 to 12.5 e-.
- The thresholds are fixed in volts (the offsets d_x), so in electrons they follow the high
  gain: on the drawn core 272 / 254 / 262 e- (event) and 2177 / 2159 / 2165 e- (high) at tt /
  slow_cold / fast_hot (cmp_thr, `signoff sim`; the extracted core does not follow the cap
  corner); with the schematic core, whose fringe C1 follows the cap corner, 263 / 280 / 239 e-
  and 2178 / 2382 / 1965 e- (scratch). The offsets were set at tt on the drawn core; they must
  be set again whenever the core's gain moves.
- The scratch run of cmp_thr with the schematic core at tt stopped with 'timestep too small'
  at node vthr at 0.75 us under the configuration's reltol=1e-3; it ran with reltol=1e-4.
