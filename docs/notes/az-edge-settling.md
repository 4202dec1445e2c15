# A photon in the last cycle before arming flagged by its unsettled part

**What failed.** benches/az_edge.sp puts 600 e- 5 ns after SRH opens (edge 36.05), 95 ns before
AZ opens, and expected no flag from it: the auto-zero should store it. At tt it did not flag;
at slow_cold and fast_hot it did (extracted core, 2026-12-23). Placed 50 ns before AZ opens it
flagged at tt too.

**Cause.** In high gain the channel's SFO settles with a time constant of about 60 to 100 ns
(the CSA's loop gain is small in high gain, C1 over the input's total capacitance, and the
150 fF on OUT sets its bandwidth, for noise). The auto-zero stores the level SFO has reached
when AZ opens; the rest of the step arrives after arming and crosses the event threshold
(254 to 272 e-) when it is large enough. The idea that "a photon between SRH and AZ opening is
in the CDS and never flagged" holds only for one that has settled.

**Fix.** Not a circuit change: the channel is right either way, since the photon is after the
high-gain reset sample and therefore in the CDS, flagged or not. The bench now checks what
must hold, the CDS of both photons in A within 3 % and the flags, and prints fla_early (1 when
the first photon flagged by its unsettled part). The datasheet states the behaviour with the
dead time and pile-up.
