* cells.spice of a run on the schematic: the estimates in lc_core_metal
.subckt lc_core_metal VDDA VSS DET OUT SFO RSTB GSW VBN VCN x d1 n1
xc1 DET OUT cparasitic c=0.604f
xcw_det_g DET VSS cparasitic c=0.3f
xcw_x_g x VSS cparasitic c=0.05f
.ends lc_core_metal
.subckt lc_core VDDA VSS DET OUT SFO RSTB GSW GSWB VBN VCN VCP VBP
xmetal VDDA VSS DET OUT SFO RSTB GSW VBN VCN x d1 n1 lc_core_metal
.ends lc_core
