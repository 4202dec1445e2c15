# lc_cmp layout: the failures of the first cuts

Each from `signoff run signoff/lc_cmp.toml`, `signoff extract signoff/lc_cmp.toml lc_cmp` or
`signoff sim signoff/lc_cmp.toml law` on the GDS of layout/lc_cmp.py, or from scratch copies of
the law bench's run folder (the extracted cell, plain ngspice with the kit's .spiceinit),
2026-12-23. DRC and LVS were clean from the first GDS (23 devices, the 16 dummy units shorted
and dropped); what failed was the law.

**The first bench read its own lag, not the offset.** With the slow part of each ramp at
20 mV/us, the offset came out 4.84, 4.91 and 4.82 mV at tt, slow_cold and fast_hot, the same
within 0.1 mV although the auto-zero's residual differs by corner. Cause: the comparator lags a
ramp near its threshold by a few tenths of a microsecond (stages 1 and 2 are both linear there;
which node sets the lag was not separated), so a threshold reads high by the rate times that
lag, the same in both frames: it cancels in the slope and sits in the offset. Scratch ramps
at slow_cold on the first layout read the event threshold at 65.44, 61.86 and 61.49 mV at 20, 5
and 1.25 mV/us. On the final layout at tt, SFO held in a step 64.44 mV over its reset level
does not flag in 6 us and held about 0.5 mV higher flags within 0.31 us, where a 5 mV/us ramp
reads 66.87 mV and a 2.5 mV/us ramp 66.34. Fix: the slow parts at 2.5 mV/us over 25 mV (5 mV
under each nominal threshold to 20 mV over), 24 us simulated, about 10 s a corner; the offset
still reads 1.3 to 1.9 mV high at tt (benches/cmp/law.sp says so).

**The auto-zero's residual moved to the flag side.** On the first layouts (the stage loads and
the down-shift right of the array, the AZ switch's AZB via jogged left, then right of it) the
5 mV/us bench read an offset of -2.81 mV at tt and -0.12 at slow_cold, and at fast_hot no figure
(COUT still high 50 ns after THL closed); the schematic with no metal reads +8.84 mV at tt. In a
scratch run at tt node a rose 5.1 mV when AZ opened, where the schematic's fell 4 mV. Cause,
found by taking the extracted capacitors out of scratch copies a group at a time: mostly not
a's own couplings but the metal of o1 and of the auto-zero lines. o1 ran 35 um to its load
right of the array (5.3 fF); without o1's capacitors the residual was -0.4 mV. With the loads
moved beside the cluster the residual was +2.0 mV, and the AZB via jogged right stood between
the AZ switch's o1 strip and the input device's (AZB-o1 0.58 fF): without that one capacitor
the residual was -2.3 mV, without a-AZB (0.023 fF) +0.8 mV. dgb and AZB had been neighbouring
tracks over 60 um (AZB-dgb 4.4 fF), which kicked dgb 0.7 V over VDDA as AZB rose (worth
1.0 mV of residual there). Fix: the stage loads, the down-shift and the dummy clock's devices beside
the cluster (p-substrate regions under the array's edges, clear of the VDDA well, which now
stops above the row's NMOS), so that o1 is 4.0 fF and o2 7.5 fF; the AZ switch's o1 strip
strapped on Metal1 to the input device's o1 strip, so that its AZB via needs no jog (AZB-o1
0.054 fF, a-AZB 0.024 fF); VDDL between the dgb and AZB tracks (AZB-dgb 1.42 fF). The residual
at a after the auto-zero is now -1.69, -0.59 and -0.86 mV at tt, slow_cold and fast_hot (the
no-flag side), and the offset 5.81, 3.24 and 3.92 mV at 2.5 mV/us.

**Left as it is: a flag in the idle cycle.** Between THR opening and THL closing the plate p
floats, and THR's switches leave it 32 to 45 mV higher, which lifts a by 9 to 14 mV over its
trip point: COUT goes high there at every corner and falls 26 to 46 ns after THL closes. The
schematic with no metal does the same at tt and fast_hot (a lifted 26 and 31 mV, COUT falls 17
and 20 ns after THL closes). The sequencer blanks COUT after arming (rtl/lc_seq.sv, S_BLANK), so it reaches no
figure; the law bench checks COUT only from 50 ns after each plate closes.

**The schematic with the drawn metal reads the offset 2.5 mV higher than the extraction.**
spice/lc_cmp_est.spice (the extracted wiring as cparasitic, `make metal-check` equal within
2 %) reads an offset of 8.38 mV at tt in the law bench, the extracted cell 5.81 mV. Cause: the
kit's MOS models take pre_layout=1 by default and Magic writes pre_layout=0 on every extracted
device, which shortens the gate overlap (lov less 10 nm) and drops the outer fringe (cfrw) that
the extraction now carries; the AZ switch's and its dummy's overlaps set the residual on a. The
extracted netlist with pre_layout=1 on every device reads 8.34 mV. Not fixed here: a schematic
run of this block (and of lc_core's estimates) carries the pre-layout overlaps.
