# seq: outputs that reset to 1 came from an inverter, not a flip-flop

**What failed.** rst, gsw and thr reset to 1. The kit has no flip-flop with an asynchronous
set (only sg13g2_dfrbp/dfrbpq with RESET_B, and a scan flop), so Yosys's dfflibmap mapped
each onto a reset-to-0 sg13g2_dfrbpq_1 holding the inverted value, with an inverter after Q:
those three outputs were no longer straight from a flip-flop.

**Cause.** sg13g2_dfrbpq_1 has only Q; dfflibmap picked it as the smallest match.

**Fix.** rtl/synth.tcl maps with `-dont_use sg13g2_dfrbpq_*`, so every flop is an
sg13g2_dfrbp_1 and the three set-type outputs leave from its Q_N (checked in
build/lc_seq_syn.v: `.Q_N(thr)`, `.Q_N(rst)`, `.Q_N(gsw)`). Cost: 35 dfrbp_1 instead of
dfrbpq_1, about 7% more flop area.
