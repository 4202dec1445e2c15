* lc_fb: dual-gain feedback network of the charge amplifier
*
* C1 (high gain) and C2 (added in low gain) are drawn metal fringe capacitors; here they are the
* kit's cparasitic with the stated fringe estimate (extraction replaces them once drawn).
*   high gain (GSW open):   OUT moves q/C1      = about 270 uV/e- (C1 effective 0.6 fF with switch overlaps)
*   low gain  (GSW closed): OUT moves q/(C1+C2) = about 53 uV/e-  (C1 + C2 = 3.0 fF)
* Reset level: the PMOS reset switch's channel charge and gate step, released when RSTB rises to VDDA,
* push OUT from VDDA - Vsg (about 2.36 V) down to V_LG0 (about 0.9 V at tt): the charge-injection
* level shift of the dual-gain SOI charge-sensitive pixel (its section 3, equations 3 to 5). The
* charge grows with VDDA, so V_LG0 rises only about 0.5 V per volt of VDDA and the follower's
* ceiling, which rises one for one, keeps its margin at low supply (bench hg_gain prints v_lg0).
* Gain switch: NMOS-led, since a PMOS on a VDDA n-well cannot conduct at x = V_LG0 (about 0.9 V).
* Its dummy, driven by GSWB, takes back the channel charge that the switch leaves on x
* when it opens; what remains moves OUT by C2/(C2+Cx) * q_x / C1, about 0.4 V per fC with the
* 6 fF shield on x; with the dummy V_HG0 stays 40 to 60 mV above V_LG0 (bench hg_gain, hg0_step_mv).
* Supply referencing: every capacitance of IN and x goes to VDDA where it can (reset switch well
* and off-state gate at VDDA, x's MIM shield on VDDA), so a VDDA step moves IN and x together
* (bench supply_step).
*
* Ports: VDDA VSS IN OUT RSTB GSW GSWB
*   RSTB  reset gate, VDDA-level, low = reset on (from lc_ls OUTB)
*   GSW   gain switch gate, VDDA-level, high = low gain; GSWB its complement
.subckt lc_fb VDDA VSS IN OUT RSTB GSW GSWB
* C1: high-gain feedback, interdigitated Metal2-Metal4 fringe fingers, estimate 0.55 fF
xc1 IN OUT cparasitic c=0.55f
* C2: the low-gain addition, same finger style, estimate 2.35 fF, so that C1 + C2 = 3.0 fF
xc2 IN x cparasitic c=2.35f
* reset switch: PMOS in a VDDA n-well (its junction and off-state gate are VDDA-referred).
* Its channel charge grows with IN - |Vt| (3x from slow_cold to fast_hot), faster than the drop
* that V_LG0 needs (IN - V_LG0, 1.8x), so it supplies only half of the reset charge:
* w=0.55u l=1.3u, about 1.2 fC at tt (docs/notes/reset-level-spread.md)
xmrst OUT RSTB IN VDDA sg13_hv_pmos w=0.55u l=1.3u
* drawn coupling from the reset gate line to IN (a Metal2 finger beside the IN wire, fringe
* estimate 0.6 fF): the other half of the reset charge, 0.6 fF x VDDA, which scales with VDDA
* alone. Together: V_LG0 0.80 to 0.90 V over the three corners (lc_ls-driven bench, schematic)
xccr RSTB IN cparasitic c=0.6f
* gain switch: minimum NMOS, so that its channel charge (about 0.4 fC at x = 0.9 V) is small;
* on-resistance about 30 kohm, x settles in well under 1 ns
xmgsw OUT GSW x VSS sg13_hv_nmos w=0.3u l=0.45u
* dummy: source and drain on x, gate on GSWB: takes up the switch's channel charge and gate step
* left on x. With the lc_ls edges (under 1 ns) the switch leaves more than half its charge on x,
* so the dummy is sized by simulation, not at half width: w=0.4u gives V_HG0 - V_LG0 = 48, 40
* and 59 mV at tt, slow_cold, fast_hot in the channel with its 600 fF SFO reservoir (hg_gain,
* schematic; 0.35u gave 78 to 101 mV; 0.15u 200 to 270 mV; docs/notes/gain-switch-dummy.md).
* When on (high gain) its gate capacitance ties x to the VDDA-level GSWB
xmgswd x GSWB x VSS sg13_hv_nmos w=0.4u l=0.45u
* shield of x: MIM 2 x 2 um to VDDA (about 6.3 fF); x follows VDDA in a supply step and the
* switch charge is divided down (see above)
xcsh x VDDA cap_cmim w=2u l=2u
* wire-load estimates (replaced by extraction once drawn)
* IN wiring runs over a VDDA-tied n-well plate: 0.5 fF to VDDA, 0.02 fF left to ground
xcw_in_a IN VDDA cparasitic c=0.5f
xcw_in_g IN VSS cparasitic c=0.02f
* x wiring inside its VDDA shield: 0.5 fF to VDDA, 0.05 fF to ground
xcw_x_a x VDDA cparasitic c=0.5f
xcw_x_g x VSS cparasitic c=0.05f
.ends lc_fb
