* cells.spice with no lc_core wiring and no estimates
.subckt lc_core VDDA VSS DET OUT
X0 OUT DET VDDA VDDA sg13_hv_pmos w=1u l=1u
.ends lc_core
