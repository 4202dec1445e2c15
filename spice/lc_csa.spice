* lc_csa: PMOS-input cascoded common-source charge amplifier with a cascoded NMOS current-source load
*
* Supply VDDA 3.3 V +-10 %, 10.5 uA at tt (10 x the 1 uA reference through VBNS, the load's bias
* sampled while the reset is on: lc_bias).
* Open-loop gain A0 (bench loop, a0_db, at OUT = V_LG0): 69.2 to 70.7 dB over the corners with the
* load's gate held on VBNS (its Cgd feeds OUT back into the held gate); the four devices keep at
* least 92 mV of Vds - Vdsat (csa_vsat_min_mv). Schematic with the drawn metal at its extracted
* values (spice/lc_core_est.spice), 2026-12-23.
* Output swing: floor = n1 + Vdsat of the NMOS cascode, 0.44 to 0.50 V over the corners; the upper
* end is set by the follower that reads OUT, not by this stage.
* Input: IN rests at VDDA - Vsg(mamp), about 2.33 V at tt; every capacitance of IN is referred to
* VDDA (source, n-well and gate-source of mamp), so a supply step moves IN with VDDA.
* Operating point at V_LG0, tt (loop bench's low-gain op, schematic): mamp 10.5 uA, gm 55 uS
* (gm/ID 5.2, strong inversion), gds 0.8 uS; load gm 66 uS.
* Stability: the dominant pole is at OUT (the 150 fF MIM below); the loop is closed by lc_fb
* (bench loop, pm_lg_deg and pm_reset_deg).
*
* Devices only (the drawn core's LVS schematic): its wire loads are in spice/lc_core_est.spice.
*
* Ports: VDDA VSS IN OUT VBN VCN VCP D1 N1
*   VBN  gate of the NMOS load, unit w=1u l=4u diode at 1 uA in lc_bias
*   VCN  NMOS cascode gate, about 1.0 V, from lc_bias
*   VCP  PMOS cascode gate, about VDDA - 1.4 V, referred to VDDA in lc_bias
*   D1   input device's drain (PMOS cascode's source), N1 the NMOS load's drain: inner nets,
*        ports so that lc_core_est can load them with their wire estimates
.subckt lc_csa VDDA VSS IN OUT VBN VCN VCP d1 n1
* input device: gate area 1.2 um2 (Cgs about 4 fF, near the 4 fF detector, the thermal-noise optimum);
* W/L = 4.8, gm/ID 5.2 at 10.5 uA (gm 55 uS, tt): strong inversion; its flicker noise, about 7 e-,
* is the largest single term of the channel's noise (bench noise, flicker_e)
xmamp d1 IN VDDA VDDA sg13_hv_pmos w=4.8u l=0.5u
* PMOS cascode: gate at VCP (VDDA-referred) holds mamp's drain 0.4 V below VDDA, so mamp's Vsd and
* its Miller capacitance do not move with OUT or with a supply step
xmcas OUT VCP d1 VDDA sg13_hv_pmos w=2u l=0.5u
* NMOS cascode: wide, so that its Vgs at 10 uA is small and n1 = VCN - Vgs sits above the load's
* Vdsat (w=4u l=1u left the load in triode, -18 to -39 mV, A0 55 to 59 dB); long, so that its
* gm ro lifts the load's output resistance, which the held gate (VBNS) lowers. w=36u l=1.5u: the
* four devices keep 92 to 95 mV of Vds - Vdsat and A0 is 69.2 to 70.7 dB over the corners with
* the drawn metal (bench loop: csa_vsat_min_mv, a0_db; w=24u l=1u gave 83 to 85 mV and 64.9 to
* 66.8 dB); the floor, n1 plus this device's Vdsat, is 0.44 to 0.50 V
xmcasn OUT VCN n1 VSS sg13_hv_nmos w=36u l=1.5u
* NMOS current source: 10 x the unit w=1u l=4u of lc_bias (same L for matching), Vdsat about 0.26 V;
* its W/L is kept: a wider load has more gm and more noise
xmload n1 VBN VSS VSS sg13_hv_nmos w=10u l=4u
* noise-bandwidth capacitor on OUT, MIM 10 x 10 um (about 150 fF): the dominant pole of the CSA,
* where its wide-band thermal noise arises; it takes over from the 600 fF that sat on SFO
* (bench noise: 8.5 / 10.6 e- at tt / fast_hot with 96 fF left on SFO, against 11.4 / 13.1
* without it) and raises the reset loop's margin (bench loop, pm_reset_deg 59 -> 79 at tt)
xcout OUT VSS cap_cmim w=16u l=16u
.ends lc_csa
