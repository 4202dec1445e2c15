# logic bench around the model: forked photons, padded messages, and what P2 means in low gain

**What failed (1).** In the first version of tests/rtl/lc_seq_model_tb.sv, each photon was
started by `fork ... join_none` from an automatic task that took the photon's time and charge
as arguments. In a short Icarus 13 test, the children fired at the wrong times, all with
the charge of the last call.

**Cause.** Icarus reads a forked child's references to the parent task's automatic variables
only when the child first runs. By then the parent has returned or been called again, so the
child reads whatever is in that storage at that moment.

**Fix.** No forked photons: each process that drives photons (the ones planned before the
pass, the ones timed from flag, the one in the hold) injects its photons in line, one after
the other. `inject` blocks for the pulse's 5 ns and is automatic, so photons from different
processes can overlap.

**What failed (2).** The failure lines read `event: flag         rose`. The pytest that looks
for a given checker's lines did not match them.

**Cause.** Icarus treats a ternary of two string literals (`c ? "rose" : "did not rise"`) as a
bit vector as wide as the longer literal, and `%s` prints its leading zero bytes as spaces.

**Fix.** A small function `pick(c, a, b)` that returns a `string`.

**Reading of P2 in low gain (a choice, open to review).** The low-gain reset level HRL is
sampled at edges 10 to 15, before the gain switch opens at 16. So a photon that arrives between
SRL opening (15) and SRH closing (31) is removed from the high-gain CDS but stays in the
low-gain one, as the charge on the capacitors says. The bench expects exactly that: the CDS
holds the charge from the gain's own reset-level sample to the signal sample. It uses such
photons only with a later photon in the window.

**Settling and the photon between SRH and AZ.** SFO settles with a time constant of 60 to
100 ns, so part of a photon that arrives in the cycle before AZ opens is still unsettled when
the comparator takes its reference. The bench limits that photon's charge so that even the
largest possible unsettled part (100 ns time constant, at least 65 ns before AZ opens) stays
below 90 % of the event threshold. With a later photon in the window, it lets the gain decision
see the later photon plus at most that part. benches/az_edge.sp describes the same effect on the
transistors.
