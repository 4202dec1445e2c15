* C1 written twice its extracted value (a factor of 2 must be caught)
.subckt lc_core_metal VDDA VSS DET OUT x
xc1 DET OUT cparasitic c=1.2f
xcw_x_g x VSS cparasitic c=0.9f
.ends lc_core_metal
