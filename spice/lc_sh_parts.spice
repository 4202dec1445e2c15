* lc_sh_parts: the sample-and-hold cell of lc_sh, devices only
*
* Included by spice/lc_sh.spice (the drawn block's LVS schematic) and spice/lc_sh_est.spice (the
* same block with its drawn metal at the extracted values), so that the devices are written once.
* The cell's wire load, 0.5 fF from H to VSS in the first estimate, is now the layout's metal
* (layout/lc_sh.py: H over its own VDDA plate and the VDDA n-well).
*
* one sampling switch and its hold capacitor; the three cells are identical so that their
* charge injection is the same and cancels in the CDS difference
* Ports: VDDA VSS IN S SB H
.subckt lc_sh_cell VDDA VSS IN S SB H
* NMOS half: minimum size, passes the lower part of the SFO range
xmn IN S H VSS sg13_hv_nmos w=0.5u l=0.45u
* PMOS half: same W, in a VDDA n-well, passes the upper part of the range
xmp IN SB H VDDA sg13_hv_pmos w=0.5u l=0.45u
* hold capacitor: 8.1 x 8.1 um cap_cmim, about 100 fF; top plate (PLUS) on H, bottom on VDDA
xch H VDDA cap_cmim w=8.1u l=8.1u
.ends lc_sh_cell
