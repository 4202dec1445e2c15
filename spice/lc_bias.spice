* lc_bias: bias voltages of one channel from a 1 uA reference current
*
* Supply VDDA 3.3 V +-10 %, 5 uA in all (IREF 1 uA + four 1 uA branches). Fed by a current, so it
* has no self-biased loop and no start-up state to lose. Every PMOS gate voltage is made by a PMOS
* diode from VDDA, so VCP, VBP and VBC move with VDDA one for one (supply referencing).
*
* Ports: VDDA VSS IREF VBN VCN VCP VBP VBC
*   IREF  1 uA flowing into the pin (bench or column bias)
*   VBN   NMOS unit gate: w=1u l=4u carries 1 uA (CSA load)
*   VCN   NMOS cascode gate, about 1.0 V
*   VCP   PMOS cascode gate, about VDDA - 1.4 V
*   VBP   PMOS unit gate: w=1u l=4u carries 1 uA (follower source)
*   VBC   PMOS unit gate: w=1u l=4u carries 1 uA (comparator), a branch of its own so that the
*         comparator's switching does not reach the follower's bias
.subckt lc_bias VDDA VSS IREF VBN VCN VCP VBP VBC
* reference diode: the NMOS unit, long L for matching with the CSA load (w=10u l=4u)
xmrefn VBN VBN VSS VSS sg13_hv_nmos w=1u l=4u
* IREF enters the diode through the kit's rppd (about 2 kohm), the pin's series element
xriref IREF VBN VSS rppd w=0.5u l=0.5u
* three NMOS unit sinks, 1 uA each, feed the PMOS diodes below
xmsnp VBP VBN VSS VSS sg13_hv_nmos w=1u l=4u
xmsnc VBC VBN VSS VSS sg13_hv_nmos w=1u l=4u
xmsncp VCP VBN VSS VSS sg13_hv_nmos w=1u l=4u
* PMOS unit diodes w=1u l=4u (Vsg about 1.1 V at 1 uA)
xmdp VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=4u
xmdc VBC VBC VDDA VDDA sg13_hv_pmos w=1u l=4u
* VCP: a weak PMOS diode, w=1u l=20u, Vsg about 1.4 V at 1 uA: the PMOS cascode's gate, so that the
* input device keeps a Vsd of about 0.4 V
xmdcp VCP VCP VDDA VDDA sg13_hv_pmos w=1u l=20u
* VCN: 1 uA from a PMOS unit into a weak NMOS diode, w=1u l=12u, Vgs about 1.0 V
xmscn VCN VBP VDDA VDDA sg13_hv_pmos w=1u l=4u
xmdcn VCN VCN VSS VSS sg13_hv_nmos w=1u l=12u
* decoupling, MIM 3 x 3 um (about 14 fF) each: PMOS gates to VDDA (they must follow VDDA),
* NMOS gates to VSS; they also take up the kick of the switching channel
xcdbp VBP VDDA cap_cmim w=3u l=3u
xcdbc VBC VDDA cap_cmim w=3u l=3u
xcdcp VCP VDDA cap_cmim w=3u l=3u
xcdbn VBN VSS cap_cmim w=3u l=3u
xcdcn VCN VSS cap_cmim w=3u l=3u
.ends lc_bias
