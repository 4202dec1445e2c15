# V_LG0 under the CSA's floor margin at fast, hot and low supply

**What failed.** `make crossings` at ff, 60 C, VDDA 2.97 V (ff_hot_lov): V_LG0 0.573 V against
the 0.65 V window, and the CSA's A0 62.9 dB against 66 (schematic with the drawn metal).

**Cause.** V_LG0 is VDDA - Vsg of the input device minus the reset charge over C1 + C2. With
fast devices the reset switch's channel charge is largest, and with the low supply IN sits
lowest: OUT came to 0.1 V above the floor, where the NMOS cascode leaves the load's gain.

**Fix.** The reset gate's coupling finger was shortened (0.79 -> 0.67 fF): every corner's V_LG0
rose by about 0.12 V. When the reset switch later went to its minimum width (DET's leakage) the
finger was lengthened to 0.94 fF, so that the coupling, which scales with VDDA alone, carries
more of the reset charge and the process carries less: V_LG0 0.745 V at ff_hot_lov, 0.80 to
1.13 V over the locked corners (CI). The case is a corner of signoff/lc_fringe.toml, in CI.
