# seq: the smoke bench's edge counting miscounted

**What failed.** With the live sequencer working, benches/seq_smoke.sp still reported
seq_errors = 21, then 2.3e-15.

**Causes.**
1. `compose e_rst values 5 81 86 -1` gave three values, the last 85: compose reads
   `86 -1` as one expression. The lists now end in 0.
2. At t = 0 the bridges' outputs start at 0 V and the reset levels (rst, gsw, thr = 1)
   arrive 1 ns later, one crossing more than the table. Crossings now count from 150 ns on
   (rst_n is low from t = 0 and released at 200 ns); the level just after release is
   checked on its own.
3. The count of crossings, `mean(abs(dif))*length(dif)`, is not an exact integer; it is
   rounded now.

**Check that the bench catches errors.** A copy of the RTL with T_THH = 4 instead of 3,
compiled into the live model and run with the same deck (scratch, not committed), gave
seq_errors = 6 (gsw, ss, valid and gain off by a cycle or missing).
