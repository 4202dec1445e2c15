* an estimate for a pair that the extraction does not hold
.subckt lc_core_metal VDDA VSS DET OUT x
xc1 DET OUT cparasitic c=0.6f
xcw_det_g DET VSS cparasitic c=0.1f
.ends lc_core_metal
