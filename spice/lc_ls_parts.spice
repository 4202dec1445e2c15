* lc_ls_parts: the devices of lc_ls, the 1.2 V to VDDA level shifter (devices only)
*
* Included by spice/lc_ls.spice (the drawn cell's LVS schematic) and spice/lc_ls_est.spice (the
* same devices with the drawn metal at its extracted values). Sizes and their reasons: the
* header of spice/lc_ls.spice. The inner nets inb, xb and x are ports of lc_ls_dev so that
* lc_ls_est can load them with their metal.
*
* Ports: VDDA VDDL VSS IN OUT OUTB inb xb x
.subckt lc_ls_dev VDDA VDDL VSS IN OUT OUTB inb xb x
* --- complement of IN on the 1.2 V side (lv only: its gate and drains see at most VDDL)
* lv: 1.2 V node; 2x the NMOS for a centred trip point
xminvp inb IN VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u
* lv: 1.2 V node; drives only the gate of mdnb
xminvn inb IN VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
* --- hv pull-downs, gates at 1.2 V logic levels
* wide, min L: at Vgs 1.08 V (ss, -40 C) it beats mupa
xmdna xb IN  VSS VSS sg13_hv_nmos w=2u l=0.45u
* same as mdna, symmetric latch
xmdnb x  inb VSS VSS sg13_hv_nmos w=2u l=0.45u
* --- cross-coupled hv PMOS latch on VDDA
* narrow and long: weak against mdna, still pulls xb to VDDA
xmupa xb x  VDDA VDDA sg13_hv_pmos w=0.3u l=1u
* same as mupa
xmupb x  xb VDDA VDDA sg13_hv_pmos w=0.3u l=1u
* --- output inverters on VDDA: clean edges into the switch gates
* edge below 10 ns into 15 fF at ss with margin
xmopp OUT  xb VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u
* ~half the PMOS width (hv mobility ratio ~2.5)
xmopn OUT  xb VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
* as mopp
xmobp OUTB x  VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u
* as mopn
xmobn OUTB x  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
.ends lc_ls_dev
