* lc_sf: PMOS source follower that reads the charge amplifier's OUT
*
* Supply VDDA 3.3 V +-10 %, 2 uA (2 x the 1 uA unit through VBP). The follower is in its own
* n-well tied to SFO, so it has no body effect: gain about 0.98 (gm/gds above 100 with L = 1 um).
* SFO = OUT + Vsg, about 1.0 V above OUT; the current source needs about 0.25 V, so the ceiling of
* OUT is about VDDA - 1.3 V (bench hg_gain prints v_hg0; the datasheet lists the window).
* The current source's gate is VDDA-referred (VBP), so SFO - OUT does not move in a supply step.
* Load: the 600 fF reservoir, three 100 fF hold capacitors (one at a time) and the comparator's
* input capacitor; noise bandwidth gm/(2 pi C) about 12 MHz at the hold (bench noise).
*
* Devices only (the drawn core's LVS schematic): its wire load is in spice/lc_core_est.spice.
*
* Ports: VDDA VSS IN SFO VBP
.subckt lc_sf VDDA VSS IN SFO VBP
* follower: w=4u l=1u in weak inversion at 2 uA (gm about 55 uS), low Vsg for a high ceiling;
* n-well on SFO (own well)
xmsf VSS IN SFO SFO sg13_hv_pmos w=4u l=1u
* current source: 2 x the unit w=1u l=4u of lc_bias, same L for matching
xmsfb SFO VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
* reservoir: MIM 20 x 20 um to VDDA (about 600 fF), for two reasons (benches cmp_thr, noise):
* - when THH closes, the comparator's plate falls 2.2 V and pushes about 80 fC through Cth and
*   Cc onto SFO; a PMOS follower pulled down only turns off, so with SFO bare it fell to about
*   0.8 V and node a to -0.5 V, whose junctions then conducted and moved the high threshold by
*   the history (docs/notes/cmp-high-threshold-step.md; 200 fF already keeps a above ground);
* - it sets the noise bandwidth at the hold to gm/(2 pi C), about 12 MHz with the 100 fF hold
*   capacitor, which cuts the CSA's wide-band white noise (mostly the bias reference mirrored
*   into the CSA's load): hg_erms 20.7 -> 15.5 e- at tt (docs/notes/hg-noise.md).
* On VDDA, as the hold capacitors, so that a supply step moves SFO's surroundings together.
* The 2 uA source slews it at about 3 V/us: a 0.6 V low-gain step settles within about 0.25 us,
* inside the 0.5 us samples and 2.1 us after an event
xcres SFO VDDA cap_cmim w=20u l=20u
.ends lc_sf
