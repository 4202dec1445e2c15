# The CSA railed when the reset opened 0.5 us after power-up

**What failed.** benches/window.sp at slow_cold: OUT fell to 0.03 V after the first reset
opened, and the frame's held levels read 0.93 V (err_pct 6280 %); tt and fast_hot held.

**Cause.** The CSA load's bias is now sampled on about 0.6 pF (VBNS, the load's gate and its
MIM), which the 1 uA reference charges in about 0.6 us from power-up; the bench opened the
reset at 0.5 us, before the load's bias and IN had settled.

**Fix.** The bench holds the reset 2 us from power-up (its times moved by 1.5 us); the
datasheet asks rst_n to stay low at least 2 us after VDDA is up. The channel benches with the
live sequencer open the reset at 0.7 us and held at every corner; the margin is small there.
