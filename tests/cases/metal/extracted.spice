* a hand-written extraction: DET-OUT split over two elements in both orders, one x-VSS
.subckt lc_core VDDA VSS DET OUT x
Cw0 DET OUT 4.0e-16
Cw1 OUT DET 2.0e-16
Cw2 x VSS 9.0e-16
Cw3 DET DET 1.0e-15
X0 OUT DET x VSS sg13_hv_nmos w=0.6u l=0.55u
.ends lc_core
