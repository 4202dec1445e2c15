* two subcircuits: only lc_core's capacitors are read
.subckt other A B
C1 A B 5e-15
.ends other
.subckt lc_core VDDA VSS DET OUT
Cw0 DET VSS 6e-17
Cw1 VSS DET 4e-17
.ends lc_core
C9 DET VSS 1e-15
