# gmin as a leakage path on DET

**What failed.** With RST and GSW open, OUT of the first core runs drifted by about 9 mV/us.

**Cause.** ngspice's default gmin (1e-12 S) sits across every junction; on the floating DET it
drew about 5 pA, far more than the devices' own leakage.

**Fix.** Every run sets gmin=1e-15 ([spice] options in signoff/lobe_charge.toml).
