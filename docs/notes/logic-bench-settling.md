# The logic bench's photon-before-AZ bound after OUT's capacitor grew

**What failed.** With model/params_tt.txt taken again from the model bench on the drawn blocks
(tau_hg 175 ns at tt, with OUT's 384 fF; about 60 to 100 ns before), the sequencer's bench
around the model (`make logic-tb`, seed 1) ended with 11 failures: a photon between SRH opening
and AZ opening flagged by itself, and with a later photon the gain was decided early and the
CDS read far off.

**Cause.** The bench drew such photons up to the charge whose part left unsettled when AZ opens
cannot flag, with the settling time constant fixed at TAU_MAX_NS = 100 ns. With the model's
175 ns the unsettled part was larger than the bench allowed for, and the model flagged as the
transistors do (benches/az_edge.sp accepts that flag).

**Fix.** The bound takes the model's own tau_hg (read from the model instance, as the bench
reads its thresholds) with 20 % more: 0 failures of 13,508 checks (seed 1), and the planted
fault seq_srh_az_same_edge.patch still gives 1,630 failures.
