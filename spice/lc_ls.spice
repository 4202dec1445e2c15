* lc_ls - 1.2 V logic to VDDA level shifter (one per sequencer control of the channel)
*
* Performance (bench benches/ls.sp, input from a kit sg13g2_buf_1 on VDDL, each output
* loaded with 10 fF of switch gates plus 5 fF of wire; figures at tt / slow_cold / fast_hot):
*   supplies      VDDA 3.3 V +-10 %, VDDL 1.2 V +-10 %
*   static        no bias current; VDDA leakage only (ls_idle_na)
*   delay         IN 50 % to OUT/OUTB 50 %, worst of both edges (ls_delay_ns)
*   edges         10-90 % of OUT and OUTB, worst of both edges (ls_rise_ns)
*   swing         OUT and OUTB rail to rail, VSS to VDDA
*   See the figures table at the end of this header for the numbers of the last run.
*
* Topology: an lv inverter on VDDL makes the complement inb of IN; two hv NMOS pull-downs,
* driven by IN and inb at 1.2 V, flip a cross-coupled hv PMOS pair (nodes xb, x) on VDDA;
* two hv inverters buffer xb and x to OUT and OUTB. Only lv gates see 1.2 V nodes; every
* device whose gate, drain or source sees VDDA is hv.
* Sizing rule: at slow_cold (ss, 2.97 V, -40 C, VDDL 1.08 V) the hv NMOS pull-down at
* Vgs = 1.08 V must sink more than the cross-coupled PMOS sources at Vsg = 2.97 V, so the
* pull-downs are wide and minimum length and the latch PMOS narrow and long.
*
* Ports: VDDA VDDL VSS IN OUT OUTB  (IN: 1.2 V logic; OUT = IN at VDDA level; OUTB = not IN)

.subckt lc_ls VDDA VDDL VSS IN OUT OUTB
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
* --- wire-load estimates on the internal nodes
* short local wire
xcinb inb VSS cparasitic c=1f
* latch node wire
xcxb  xb  VSS cparasitic c=1.5f
* latch node wire
xcx   x   VSS cparasitic c=1.5f
.ends lc_ls
