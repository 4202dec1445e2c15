# seq: what "one idle cycle" means

**What failed.** The first run of tests/rtl/lc_seq_tb.sv reported 61 failures, all of one
rule: after srl, srh or az fell, the bench wanted an edge at which nothing moved before the
next control, while the RTL (and the bench's own cycle table) moved the next control at the
very next edge (srl 1->0 at edge 15, gsw 1->0 at 16; az 1->0 at 37, thr 1->0 at 38).

**Cause.** Two readings of "srl=0; one idle cycle; gsw=0". Read as durations, like "srl=1 for
5 cycles" (srl high from edge 10 to 15), the state in which only srl has fallen lasts one
cycle, so gsw moves 100 ns after srl. Read as an extra empty edge, gsw would move 200 ns after.

**Fix (a choice, open to review).** The RTL keeps the first reading, the one that matches the
way every other duration in the sequence counts: the next control moves one clock period
(100 ns) after srl, srh or az fall, or after a plate opens, and never on the same edge. The
bench's rule now checks that srl, srh and az fall alone; the cycle table in rtl/lc_seq.sv
says which edge each control moves at, and the bench checks every output against it. Should
the analog blocks need two cycles, the idle states S_IDL1..S_IDL3, S_THROFF and S_THLOFF are
the places to lengthen.
