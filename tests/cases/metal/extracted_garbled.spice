* a capacitor line with no value
.subckt lc_core VDDA VSS DET OUT x
Cw0 DET OUT
.ends lc_core
