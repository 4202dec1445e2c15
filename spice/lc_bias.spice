* lc_bias: bias voltages of one channel from a 1 uA reference current
*
* Supply VDDA 3.3 V +-10 %, 4 uA in all (IREF 1 uA + three 1 uA branches). Fed by a current, so it
* has no self-biased loop and no start-up state to lose. Every PMOS gate voltage is made by a PMOS
* diode from VDDA, so VCP and VBP move with VDDA one for one (supply referencing). The comparator
* takes VBN (its loads are NMOS unit sinks).
*
* Delivered currents (bench benches/bias/currents.sp under `signoff run signoff/lc_bias.toml`,
* the drawn cell extracted, 2026-12-23; IREF from the column source, each output loaded by the
* device that it biases in the channel; tt / slow_cold / fast_hot):
*   CSA load at VBNS, reset on   csa_ua       10.48 / 10.34 / 10.55 uA
*   the same, VBNS held          csa_held_ua  10.35 / 10.25 / 10.38 uA (vbns_step_mv -2.0 /
*                                             -1.3 / -2.8 mV: the switch's charge as it opens)
*   follower source at VBP       sf_ua        1.97 / 1.93 / 2.00 uA
*   comparator stage at VBN      cmp_ua       1.003 / 1.001 / 1.005 uA
*   worst error against 10, 2, 1 uA: err_pct 4.8 / 3.5 / 5.5 % (row bias_currents, at most 10);
*   the schematic (devices only) gives the same to 0.03 uA
* The drawn cell (layout/lc_bias.py): 33.6 x 17.3 um, the MIMs over the channel of tracks.
*
* This file is the drawn cell's LVS schematic and holds devices only (layout/lc_bias.py draws
* it; the devices are lc_bias_dev in spice/lc_bias_parts.spice). The drawn metal is simulated
* from the extracted layout (signoff/lc_bias.toml), or on the schematic from
* spice/lc_bias_est.spice, which defines lc_bias again with the same devices and that metal.
*
* Ports: VDDA VSS IREF RST VBN VBNS VCN VCP VBP
*   IREF  1 uA flowing into the pin (bench or column bias)
*   RST   the reset control at VDDA level (lc_ls OUT, high = reset on)
*   VBN   NMOS unit gate: w=1u l=4u carries 1 uA (the comparator's and this block's sinks)
*   VBNS  VBN sampled for the CSA's load: follows VBN while RST is high, held from the moment
*         the reset opens until the next reset (see the sampling switch below)
*   VCN   NMOS cascode gate, about 1.0 V
*   VCP   PMOS cascode gate, about VDDA - 1.4 V
*   VBP   PMOS unit gate: w=1u l=4u carries 1 uA (follower source)
.include lc_bias_parts.spice
.subckt lc_bias VDDA VSS IREF RST VBN VBNS VCN VCP VBP
xdev VDDA VSS IREF RST VBN VBNS VCN VCP VBP lc_bias_dev
.ends lc_bias
