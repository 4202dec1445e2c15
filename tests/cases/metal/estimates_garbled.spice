* a value that is not a capacitance
.subckt lc_core_metal VDDA VSS DET OUT x
xc1 DET OUT cparasitic c=0.6ff
.ends lc_core_metal
