* lc_sf: PMOS source follower that reads the charge amplifier's OUT
*
* Supply VDDA 3.3 V +-10 %, 2 uA (2 x the 1 uA unit through VBP). The follower is in its own
* n-well tied to SFO, so it has no body effect: gain about 0.98 (gm/gds above 100 with L = 1 um).
* SFO = OUT + Vsg, about 1.0 V above OUT; the current source needs about 0.25 V, so the ceiling of
* OUT is about VDDA - 1.3 V (bench hg_gain prints v_hg0; the datasheet lists the window).
* The current source's gate is VDDA-referred (VBP), so SFO - OUT does not move in a supply step.
* Load: a 96 fF reservoir, three 100 fF hold capacitors (one at a time) and the comparator's
* input capacitor. Operating point at V_LG0, tt (loop bench's low-gain op, schematic): 1.97 uA,
* gm 19 uS (gm/ID 9.6), Vsg 0.80 V.
*
* Devices only (the drawn core's LVS schematic): its wire load is in spice/lc_core_est.spice.
*
* Ports: VDDA VSS IN SFO VBP
.subckt lc_sf VDDA VSS IN SFO VBP
* follower: w=4u l=1u, moderate inversion at 2 uA (gm 19 uS, Vsg 0.80 V at tt), a low Vsg for a
* high ceiling; n-well on SFO (own well)
xmsf VSS IN SFO SFO sg13_hv_pmos w=4u l=1u
* current source: 2 x the unit w=1u l=4u of lc_bias, same L for matching
xmsfb SFO VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
* reservoir: MIM 8 x 8 um to VDDA (about 96 fF), what is left of a 600 fF one: the comparator's
* smaller coupling capacitors push less charge onto SFO when its high-threshold plate steps,
* and the noise bandwidth is now set on OUT (lc_csa) where the noise arises. With the follower's
* 2 uA it slews SFO at about 10 V/us. On VDDA, as the hold capacitors, so that a supply step
* moves SFO's surroundings together (benches cmp_thr, noise)
xcres SFO VDDA cap_cmim w=8u l=8u
.ends lc_sf
