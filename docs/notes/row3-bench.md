# row3: three live sequencers in one d_cosim hung the run

**What failed.** The first run of benches/row3.sp (three channels in a row, the three
sequencers in one d_cosim instance, build/lc_seq_cosim3.vvp) at tt ran for 22 minutes of CPU
without finishing; a copy stopped at 3 us of the 42 us transient did not finish in 10 minutes
either, with or without the column line's 10 ohm in the supplies. The sequencers alone (no
channel: the trio, a clock and rst_n) did not finish 1 us in 2 minutes, where the two-sequencer
pair (benches/lc_seq_live_pair.spice) runs the same 1 us in 1 s. Nothing in the log: no warning,
no error.

**Cause.** The width of the co-simulated module's output port. The first lc_seq_cosim3 had one
output vector of 36 bits (12 outputs of each of three sequencers). The same trio with that
vector cut to its first 32 bits ran 1 us in 1.4 s; with the 36 bits split into two output ports
of 24 and 12 bits it ran 6 us in 6 s. So ngspice's Icarus bridge (d_cosim, simulation="ivlng")
does not serve an output port wider than 32 bits here: it neither stops nor warns, it stalls.

**Fix.** rtl/lc_seq_cosim3.sv has two output ports, o (24 bits: the left neighbour's and the
middle's outputs) and p (12 bits: the right neighbour's); d_cosim maps them in their order, so
benches/lc_seq_live_trio.spice keeps one output list A, M, B. The input vector is 26 bits.
A later co-simulated module keeps each port at 32 bits or under.

## Time step too small at fast_hot on the drawn channel

The first CI run with the drawn channel (lc_front extracted flat, three of them in the row) stopped
row3 at fast_hot: "Timestep too small; time = 20.98 us" (tt and slow_cold ran: 0.134 / 0.192 e-
and 0.077 / 0.162 e-). The time is 25 ns after a clock edge, inside frame 3's setup, before the
hit. Cause not isolated; the step collapses in ngspice's gear integration with the project's
reltol 1e-3. Tried on that run's own netlist (ngspice in a copy of its folder): reltol 1e-4 ran
past the point, slowly (about 2.5 times); a largest step of 5 ns instead of 10 ns ran the whole
frame set in about 7 minutes. Fix: the 5 ns largest step in benches/row3.sp.

## Time-out on a slower machine

CI on a fresh clone at 567a4f0 (2026-12-24, a machine of eight 2.0 GHz Xeon cores) ended SIGNOFF
FAIL on lobe_charge: row3 gave no value at any corner, "ngspice had not finished after 10
minutes". Its deck and the channel were the same as in the green runs of 2026-12-23, where row3
took 275 to 286 s a corner. Cause: run time, not a hang: the same deck, run by hand alone at tt in
a copy of its folder, finished in 860 s (844 s of transient, 27,917 accepted points of 33,108,
92,805 iterations, 644 s of it in the devices' load), the points spread evenly over the 42 us
(390 to 830 a microsecond, no collapsed step), and printed the figures of the
earlier runs at tt (crosstalk 0.077 and 0.173 e-, no neighbour flag, no miss). The power bench of
the same CI run took 30.4 min against 22 to 25 min before, so this machine is slower on every
deck, and row3 more than the rest. Fix: row3's time-out raised to 30 minutes; the deck is
unchanged. In the next CI run row3 took 15.5 to 16.7 min a corner, and the power bench beside it
ran past its 40-minute time-out, so that time-out is now 80 minutes (signoff/pending,
power-bench-time).
