currents: lc_bias alone, the currents that its outputs set in their loads
* lc_bias (extracted under signoff) fed by the column's source (benches/column.inc, 1 uA into
* IREF). Each output drives the device that it biases in the channel, with that device's size:
*   VBNS  the CSA's NMOS load, w=10u l=4u, under its NMOS cascode w=36u l=1.5u at VCN
*         (spice/lc_csa.spice); the cascode's drain held at 1.0 V, OUT's level in the channel
*   VBP   the follower's PMOS source, w=2u l=4u (spice/lc_sf.spice), drain held at 1.6 V (SFO)
*   VBN   one comparator stage's NMOS load, w=1u l=4u (spice/lc_cmp.spice), drain held at 1.0 V
*   VCP   the CSA's PMOS cascode, w=2u l=0.5u: its gate only (source and drain held together at
*         VDDA - 0.4 V, d1's level, so it carries no current here)
* Each drain current is read by a 0 V source in series with the drain (an ammeter).
* RST at VDDA level from a source with 1 ns edges through 1 kohm: high (reset on, the
* sampling switch conducts, VBNS follows VBN) from the start, falling at 10 us (reset off,
* VBNS held on its 12 x 12 um MIM and the load's gate).
* Prints (uA, %):
*   csa_ua, sf_ua, cmp_ua   the delivered currents with the reset on, averaged 8..10 us
*   csa_held_ua             the CSA load's current with VBNS held, averaged 18..20 us
*   iref_ua                 the pin's current
*   err_pct                 the worst |error| of csa_ua and csa_held_ua against 10 uA, sf_ua
*                           against 2 uA and cmp_ua against 1 uA, in %
.include $ROOT/spice/lc_bias.spice
.include $ROOT/benches/column.inc
vvdda vdda 0 {vdd}
xcol vdda 0 iref col_iref
* reset control at VDDA level: high, then low from 10 us
vrst rst_s 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rrst rst_s rst 1k
xbias vdda 0 iref rst vbn vbns vcn vcp vbp lc_bias
* the CSA's load and its NMOS cascode, drain at OUT's level through the ammeter
xmload n1 vbns 0 0 sg13_hv_nmos w=10u l=4u
xmcasn dcsa vcn n1 0 sg13_hv_nmos w=36u l=1.5u
vacsa vout dcsa 0
vout vout 0 1.0
* the follower's current source, drain at SFO's level through the ammeter
xmsfb dsf vbp vdda vdda sg13_hv_pmos w=2u l=4u
vasf dsf vsfo 0
vsfo vsfo 0 1.6
* one comparator stage's load, drain at o1's level through the ammeter
xmld dcmp vbn 0 0 sg13_hv_nmos w=1u l=4u
vacmp vo1 dcmp 0
vo1 vo1 0 1.0
* the CSA's PMOS cascode: its gate on VCP
vd1 d1 0 {vdd - 0.4}
xmcas d1 vcp d1 vdda sg13_hv_pmos w=2u l=0.5u
.control
set num_threads=1
save v(vbn) v(vbns) i(vacsa) i(vasf) i(vacmp) i(v.xcol.vmiref)
tran 10n 20u
meas tran icsa avg i(vacsa) from=8u to=10u
meas tran icsah avg i(vacsa) from=18u to=20u
meas tran isf avg i(vasf) from=8u to=10u
meas tran icmp avg i(vacmp) from=8u to=10u
meas tran iref_a avg i(v.xcol.vmiref) from=8u to=10u
meas tran vbns_on avg v(vbns) from=8u to=10u
meas tran vbns_held avg v(vbns) from=18u to=20u
let csa_ua = 1e6*icsa
let csa_held_ua = 1e6*icsah
let sf_ua = 1e6*isf
let cmp_ua = 1e6*icmp
let iref_ua = 1e6*iref_a
let vbns_step_mv = 1e3*(vbns_held - vbns_on)
let e1 = abs(csa_ua/10 - 1)
let e2 = abs(csa_held_ua/10 - 1)
let e3 = abs(sf_ua/2 - 1)
let e4 = abs(cmp_ua - 1)
let err_pct = 100*max(max(e1,e2),max(e3,e4))
print csa_ua csa_held_ua sf_ua cmp_ua iref_ua vbns_step_mv err_pct
.endc
.end
