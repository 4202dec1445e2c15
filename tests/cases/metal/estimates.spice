* estimates that equal the extraction above
.subckt lc_core_metal VDDA VSS DET OUT x
xc1 DET OUT cparasitic c=0.6f
xcw_x_g x VSS cparasitic c=0.9f
.ends lc_core_metal
.subckt other A B
xc A B cparasitic c=9f
.ends other
