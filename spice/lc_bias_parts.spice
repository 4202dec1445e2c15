* lc_bias_parts: the devices of lc_bias, the channel's bias block (devices only)
*
* Included by spice/lc_bias.spice (the drawn cell's LVS schematic) and spice/lc_bias_est.spice
* (the same devices with the drawn metal at its extracted values). The header of
* spice/lc_bias.spice holds the block's performance and ports; each size's reason is beside it.
* Layout (layout/lc_bias.py): the NMOS units xmsnp, xmrefn, xmsncp in one row with a shorted
* dummy unit at each end (the reference in the middle), the long NMOS diode xmdcn beside them;
* the PMOS units xmdp, xmscn in one row with a dummy at each end, the long PMOS diode xmdcp
* beside them; the dummies (gate, drain and source on their rail) are left out here.
*
* Ports: VDDA VSS IREF RST VBN VBNS VCN VCP VBP (as lc_bias)
.subckt lc_bias_dev VDDA VSS IREF RST VBN VBNS VCN VCP VBP
* reference diode: the NMOS unit, long L for matching with the CSA load (w=10u l=4u)
xmrefn VBN VBN VSS VSS sg13_hv_nmos w=1u l=4u
* IREF enters the diode through the kit's rppd (about 0.4 kohm: 260 ohm/sq, one square and its
* heads), the pin's series element
xriref IREF VBN VSS rppd w=0.5u l=0.5u
* two NMOS unit sinks, 1 uA each, feed the PMOS diodes below
xmsnp VBP VBN VSS VSS sg13_hv_nmos w=1u l=4u
xmsncp VCP VBN VSS VSS sg13_hv_nmos w=1u l=4u
* PMOS unit diodes w=1u l=4u (Vsg about 1.1 V at 1 uA)
xmdp VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=4u
* VCP: a weak PMOS diode, w=1u l=20u, Vsg about 1.4 V at 1 uA: the PMOS cascode's gate, so that the
* input device keeps a Vsd of about 0.4 V
xmdcp VCP VCP VDDA VDDA sg13_hv_pmos w=1u l=20u
* VCN: 1 uA from a PMOS unit into a weak NMOS diode, w=1u l=12u, Vgs about 1.0 V
xmscn VCN VBP VDDA VDDA sg13_hv_pmos w=1u l=4u
xmdcn VCN VCN VSS VSS sg13_hv_nmos w=1u l=12u
* decoupling, MIM 3 x 3 um (about 14 fF) each: PMOS gates to VDDA (they must follow VDDA),
* NMOS gates to VSS; they also take up the kick of the switching channel
xcdbp VBP VDDA cap_cmim w=3u l=3u
xcdcp VCP VDDA cap_cmim w=3u l=3u
xcdbn VBN VSS cap_cmim w=3u l=3u
xcdcn VCN VSS cap_cmim w=3u l=3u
* Sampled load bias. The CSA's load mirrors VBN 10x, so the noise of the reference diode and of
* the column's source that feeds IREF reaches the CSA's output as 10x their current noise: with
* a true 1 uA this was 80 % of the channel's noise, 17.6 to 21.3 e- in all (bench noise's split
* by device). The load's gate is therefore sampled: the switch conducts while the reset is on
* and opens with it, so from V_LG0 to the signal sample the load's gate holds one value and its
* noise sample, frozen, falls out of the CDS (bench noise: 9.3 e- at tt, from 19.7). Hold
* capacitance: the load's own gate (40 um2, about 0.2 pF) and the MIM below. Droop: the switch's junction leakage, about 1 fA at 60 C,
* moves VBNS by about 5 uV in the 1 ms window (bench window prints the drift).
* switch: minimum NMOS, its channel charge (about 0.3 fC) moves VBNS by about 1.5 mV once per
* frame, a fixed offset of the load current that the reset level absorbs
xmsbn VBNS RST VBN VSS sg13_hv_nmos w=0.3u l=0.45u
* hold capacitor on VSS (the load's source), MIM 12 x 12 um (about 215 fF). A held gate follows
* the load's drain through its Cgd, which adds gm * Cgd / C(VBNS) to the load's output
* conductance: with the gate alone (about 0.2 pF) the CSA's A0 fell from 72 to 64 dB; with this
* MIM and the CSA's long cascode it is 69.2 to 70.7 dB over the corners (bench loop, a0_db;
* 8 x 8 um gave 66.2 at tt; 16 x 16 um with the short cascode 65.9 at fast_hot)
xcdbns VBNS VSS cap_cmim w=12u l=12u
.ends lc_bias_dev
