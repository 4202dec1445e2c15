* cells.spice of a run with lc_core extracted: DET-VSS 0.1 fF in two pieces, x-VSS 0.9 fF
.subckt lc_sh VDDA VSS SFO
C0 SFO VSS 1e-12
.ends lc_sh
.subckt lc_core VDDA VSS DET OUT SFO
Cw0 DET VSS 6e-17
Cw1 VSS DET 4e-17
Cw2 x VSS 9e-16
Cw3 DET OUT 6e-16
.ends lc_core
