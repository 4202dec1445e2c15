* lc_csa: PMOS-input cascoded common-source charge amplifier with a cascoded NMOS current-source load
*
* Supply VDDA 3.3 V +-10 %, 10.5 uA at tt (10 x the 1 uA reference through VBNS, the load's bias
* sampled while the reset is on: lc_bias).
* Open-loop gain A0 (bench loop, a0_db, at OUT = V_LG0): 72.8 to 74.0 dB over the corners with the
* load's gate held on VBNS (its Cgd feeds OUT back into the held gate); the four devices keep at
* least 92 mV of Vds - Vdsat (csa_vsat_min_mv). Schematic with the drawn metal at its extracted
* values (spice/lc_core_est.spice), 2026-12-23.
* Output swing: floor = n1 + Vdsat of the NMOS cascode, 0.44 to 0.50 V over the corners; the upper
* end is set by the follower that reads OUT, not by this stage.
* Input: IN rests at VDDA - Vsg(mamp), about 2.33 V at tt; every capacitance of IN is referred to
* VDDA (source, n-well and gate-source of mamp), so a supply step moves IN with VDDA.
* Operating point at V_LG0, tt: mamp 10.5 uA (the load's 10 x 1 uA); with 2.4u x 0.5u it ran at
* gm 55 uS (gm/ID 5.2, strong inversion; loop bench's low-gain op, schematic); the wider 4.8u
* device runs nearer moderate inversion.
* Stability: the dominant pole is at OUT (the 384 fF MIM below); the loop is closed by lc_fb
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
* input device: gate area 2.4 um2, W/L = 9.6 (two fingers of 2.4 um in the layout). Its flicker
* noise is the largest term of the channel's noise; with the sensor pad's 2.2 fF the input's
* other capacitance is about 12 fF, and the flicker term falls with the gate's area until the
* gate's own capacitance approaches that (the CSA noise expression and the optimum input-device
* area of the pinned-depleted-diode SOI pixel paper, its section 3, equation 4). 2.4u x 0.5u
* gave 11.3 e- at fast_hot with the pad (flicker 8.2 e- of it); 4.8u x 0.5u with the 384 fF below
* 8.9 e- (noise, fast_hot, extracted; 2.4u x 1.0u and 4.8u x 1.0u were worse: longer L loses gm)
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
* noise-bandwidth capacitor on OUT, MIM 16 x 16 um (about 384 fF): the dominant pole of the CSA,
* where its wide-band thermal noise arises (the input device's, the load's); 10 x 10 um (150 fF)
* left 7.4 e- of thermal noise at fast_hot with the pad, this one 5.0 e-. The high-gain rise
* then takes about 175 ns to 63 % (model bench, tau_hg_ns, tt), well inside the 2 us between the
* flag and SS; the margins rise (loop: pm_lg_deg 98.6 to 101.5, pm_reset_deg 71.7 to 77.4 deg)
xcout OUT VSS cap_cmim w=16u l=16u
.ends lc_csa
