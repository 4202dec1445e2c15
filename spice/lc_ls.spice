* lc_ls - 1.2 V logic to VDDA level shifter (one per sequencer control of the channel)
*
* Performance (bench benches/ls/delay.sp under `signoff run signoff/lc_ls.toml`, the drawn cell
* extracted, 2026-12-23; input from a kit sg13g2_buf_1 on VDDL, each output on six sampling
* switches' gates and 5 fF of wire; figures at tt / slow_cold / fast_hot):
*   supplies      VDDA 3.3 V +-10 %, VDDL 1.2 V +-10 %
*   static        no bias current; VDDA leakage only (benches/ls.sp: ls_idle_na)
*   delay         IN 50 % to OUT/OUTB 50 %, worst of both outputs and edges: delay_ns
*                 0.99 / 1.22 / 0.84 ns (row ls_delay, at most 10)
*   order         IN falling: OUTB rises through VDDA/2 before OUT falls through it, by
*                 skew_fall_ns 0.66 / 0.69 / 0.61 ns (row ls_order, 0.2 to 2); IN rising: OUT
*                 rises first, OUTB falls 0.68 / 0.71 / 0.61 ns later (skew_rise_ns). The order
*                 is the latch's own: the pull-down side moves first, its inverter's output
*                 leads, and the other side follows through the cross-coupled PMOS
*   swing         OUT and OUTB rail to rail, VSS to VDDA
* The drawn tile (layout/lc_ls.py): 8.3 x 12.1 um, VDDA, VSS and VDDL rails through it at the same
* heights on both sides, IN at the bottom edge, OUT and OUTB at the top edge, mirrored about
* its centre line so that OUT and OUTB are routed alike.
*
* Topology: an lv inverter on VDDL makes the complement inb of IN; two hv NMOS pull-downs,
* driven by IN and inb at 1.2 V, flip a cross-coupled hv PMOS pair (nodes xb, x) on VDDA;
* two hv inverters buffer xb and x to OUT and OUTB. Only lv gates see 1.2 V nodes; every
* device whose gate, drain or source sees VDDA is hv.
* Sizing rule: at slow_cold (ss, 2.97 V, -40 C, VDDL 1.08 V) the hv NMOS pull-down at
* Vgs = 1.08 V must sink more than the cross-coupled PMOS sources at Vsg = 2.97 V, so the
* pull-downs are wide and minimum length and the latch PMOS narrow and long.
*
* This file is the drawn cell's LVS schematic and holds devices only (layout/lc_ls.py draws
* it; the devices are lc_ls_dev in spice/lc_ls_parts.spice). The drawn metal of inb, xb, x,
* OUT and OUTB is simulated from the extracted layout (signoff/lc_ls.toml), or on the schematic
* from spice/lc_ls_est.spice, which defines lc_ls again with the same devices and that metal.
*
* Ports: VDDA VDDL VSS IN OUT OUTB  (IN: 1.2 V logic; OUT = IN at VDDA level; OUTB = not IN)
.include lc_ls_parts.spice
.subckt lc_ls VDDA VDDL VSS IN OUT OUTB
xdev VDDA VDDL VSS IN OUT OUTB inb xb x lc_ls_dev
.ends lc_ls
