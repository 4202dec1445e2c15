* lc_fb: dual-gain feedback network of the charge amplifier
*
* C1 (high gain) and C2 (added in low gain) are drawn metal fringe capacitors (layout/lc_core.py):
* extracted C1 0.60 fF, C2 2.39 fF (docs/extraction.md).
*   high gain (GSW open):   263 uV/e- at the held CDS, every corner (bench hg_gain, extracted)
*   low gain  (GSW closed): 53 uV/e- at tt (bench lg_lin, extracted)
* Reset level: the PMOS reset switch's channel charge and the reset gate's drawn coupling to IN
* (0.94 fF extracted), released when RSTB rises to VDDA, push OUT from VDDA - Vsg (about 2.33 V at tt) down
* to V_LG0: the charge-injection level shift of the dual-gain SOI charge-sensitive pixel (its
* section 3, equations 3 to 5). The coupling's share scales with VDDA alone, so V_LG0 rises less
* than VDDA and the follower's ceiling, which rises one for one, keeps its margin at low supply:
* V_LG0 0.80 / 0.97 / 1.13 V at slow_cold / tt / fast_hot, 0.74 V at the crossing ff, 60 C,
* 2.97 V (bench hg_gain, extracted; signoff/lc_fringe.toml, schematic with the drawn metal).
* Gain switch: NMOS-led, since a PMOS on a VDDA n-well cannot conduct at x = V_LG0 (about 1 V).
* Its dummy, clocked after the switch has opened, takes back the charge that the switch leaves
* on x when it opens; what is left moves OUT by C2/(C2+Cx) * q_x / C1 (Cx: the 220 fF shield and
* the wiring): V_HG0 - V_LG0 = 21 to 27 mV over the corners (x's 12 x 12 um shield; 17 to 21 mV with the
* earlier 4 x 4 um one), 16 to 23 mV over 8 mismatch
* samples at tt (with the earlier 0.55u reset switch) (bench hg_gain, hg0_step_mv, extracted).
* Supply referencing: every capacitance of IN and x goes to VDDA where it can (reset switch well
* and off-state gate at VDDA, x's MIM shield on VDDA), so a VDDA step moves IN and x together
* (bench supply_step; what is left is x's and IN's capacitance to VSS, printed beside worst_e).
*
* Devices only (the drawn core's LVS schematic): C1, C2 and the reset coupling are drawn metal,
* so they and the wire loads are in spice/lc_core_est.spice, the schematic's estimates.
*
* Ports: VDDA VSS IN OUT RSTB GSW GSWB X
*   RSTB  reset gate, VDDA-level, low = reset on (from lc_ls OUTB)
*   GSW   gain switch gate, VDDA-level, high = low gain; GSWB its complement
*   X     node x, between the gain switch and C2 (an inner net of lc_core)
.subckt lc_fb VDDA VSS IN OUT RSTB GSW GSWB x
* reset switch: PMOS in a VDDA n-well (its junction and off-state gate are VDDA-referred).
* Its channel charge grows with IN - |Vt| (3x from slow_cold to fast_hot), faster than the drop
* that V_LG0 needs (IN - V_LG0, 1.8x), so the drawn coupling supplies most of the reset charge
* (docs/notes/reset-level-spread.md). Minimum width, w=0.3u l=1.3u: its DET-side junction is
* DET's leakage, whose shot noise over the 1 ms CDS was 6 e- at fast_hot with w=0.55u (the noise
* bench's split by device) and whose drift over the window was -22 e-; with w=0.3u -8.6 e-
* (bench window, extracted)
xmrst OUT RSTB IN VDDA sg13_hv_pmos w=0.3u l=1.3u
* drawn coupling from the reset gate line to IN (a Metal2 finger beside the IN wire, fringe
* estimate 0.6 fF): the other half of the reset charge, 0.6 fF x VDDA, which scales with VDDA
* alone. Together: V_LG0 0.80 to 0.90 V over the three corners (lc_ls-driven bench, schematic)
* gain switch: NMOS w=0.6u (twice the minimum width). With sub-ns edges from lc_ls most of its
* channel charge leaves through OUT, which the loop holds, so its length sets the share that
* lands on x against what the gated dummy below takes back: l=0.55u gives V_HG0 - V_LG0 = 20,
* 18, 18 mV at tt, slow_cold, fast_hot on the extracted core with x's 4 x 4 um shield, 20.6 /
* 24.2 / 27.4 mV with the 12 x 12 um one and the wider input device (bench hg_gain; 0.7u gave 50
* to 58 mV, 0.8u 56 to 87 with 4 x 4). On-resistance about 25 kohm
xmgsw OUT GSW x VSS sg13_hv_nmos w=0.6u l=0.55u
* dummy: minimum NMOS w=0.3u l=0.45u, source and drain on x, clocked by dg, which rises only after
* GSW has fallen (below): the charge that the opening switch leaves on floating x (its channel's
* share and its gate step) is taken back by the dummy's channel as it forms, whatever the skew
* between GSW and GSWB (bench hg_gain prints hg0_step_mv, V_HG0 - V_LG0)
xmgswd x dg x VSS sg13_hv_nmos w=0.3u l=0.45u
* dummy clock dg: GSW inverted, supplied from GSWB. lc_ls raises GSWB about 0.7 ns before GSW
* falls, so a dummy on GSWB itself turned on while the switch still conducted and cancelled
* nothing that landed on x. Pull-up from GSWB: narrow and long, so dg rises late (ns)
xmdgp dg GSW GSWB VDDA sg13_hv_pmos w=0.3u l=2u
* pull-down: strong against the pull-up, so dg stays low until GSW is under about 1 V, below the
* level at which the switch turns off (x + Vt, about 2 V)
xmdgn dg GSW VSS VSS sg13_hv_nmos w=0.6u l=0.45u
* shield of x: MIM 12 x 12 um to VDDA (about 220 fF), on a Metal5 VDDA apron. In high gain x
* floats, and its capacitance to VSS (the switch's and the dummy's junctions, about 1.3 fF drawn,
* and about 2 fF of wiring and plate fringe) makes it lag a VDDA step; the lag reaches OUT through
* C2 / C1. With 2 x 2 um (6.3 fF) a 10 mV step moved the high-gain CDS by 27 e- on the extracted
* core, 16 e- with 4 x 4 um; with the sensor pad's estimate on DET 17.1 e- with 4 x 4, 11.4 with
* 10 x 10 and 9.5 with 12 x 12 um (supply_step, extracted, every corner). A larger x also takes
* the gain switch's left-over charge with a smaller step on OUT (hg_gain, hg0_step_mv)
xcsh x VDDA cap_cmim w=12u l=12u
.ends lc_fb
