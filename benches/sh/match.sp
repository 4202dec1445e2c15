match: lc_sh alone, the signal hold against the high-gain reset hold for one DC level on SFO
* SFO comes from the real follower (spice/lc_sf.spice), biased from lc_bias (spice/lc_bias.spice)
* with IREF from the column source (benches/column.inc); the follower's input is a DC source
* through 20 kohm into a 150 fF kit MIM to VSS (the CSA's output capacitor in the channel), so
* that it holds against the kick of the follower's gate. SFO carries the comparator's coupling
* capacitor (kit MIM 10 x 10 um) and 3 fF of wire, as in lc_front and benches/core.sp.
* The three switches are driven as in lc_front: 1.2 V sources with 1 ns edges, through 1 kohm,
* into three lc_ls level shifters (spice/lc_ls.spice), 1.5 fF of line on each shifter output.
* Each held node carries its readout route as in the channel (benches/bench_chan.inc): 4.5 fF to
* VDDA and 0.5 fF to VSS.
* Sequence (us, from power-up, uic), as the sequencer's cycle table at 10 MHz (edges 10, 15, 31,
* 36 and e+21, e+26 with the earliest event edge e = 40):
*    1.0 .. 1.5  SRL closed      3.1 .. 3.6  SRH closed      6.1 .. 6.6  SS closed     7.0 end
* The follower's input is vin until 4.0 us and vin + dvs after it (dvs = 0 for the row). Known
* answer, `signoff sim signoff/lc_sh.toml match --corner tt --at dvs=0.01` on the extracted
* layout: SFO steps by 10.0 mV (the follower in its own well) and hs_hrh_mv reads 10.05 (the
* pedestal moves with the level by 0.06 mV); with dvs = 0 it reads 0.0001 mV.
* Prints, in mV: hs_hrh_mv = HS - HRH at 6.95 us (after SS has opened), hrh_hrl_mv = HRH - HRL
* at the same time; hs_sfo_mv = HS - SFO at 6.95 us (SFO is DC: the pedestal that the switch's
* opening left on the hold); hs_track_uv = HS - SFO at 6.595 us, while SS is still closed (the
* settling residue, uV); sfo_v, SFO's level at 6.95 us (V).
.include $ROOT/spice/lc_sh.spice
.include $ROOT/spice/lc_sf.spice
.include $ROOT/spice/lc_bias.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/benches/column.inc
.param vin=1.1 dvs=0
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
* bias: the column's 1 uA into lc_bias, its sampling switch held on
xcol vdda 0 iref col_iref
xbias vdda 0 iref vdda vbn vbns vcn vcp vbp lc_bias
* the follower's input: DC through 20 kohm into 150 fF, as the CSA's output node
vin in0 0 pwl(0 {vin} 4u {vin} 4.001u {vin+dvs})
rin in0 in 20k
xcin in 0 cap_cmim w=10u l=10u
xsf vdda 0 in sfo vbp lc_sf
* SFO's other loads in the channel: the comparator's coupling capacitor and the SFO wire
xccmp sfo 0 cap_cmim w=10u l=10u
xwsfo sfo 0 cparasitic c=3f
* controls: 1.2 V, 1 ns edges, 1 kohm, into the level shifters
vcsrl srl_s 0 pwl(0 0 1u 0 1.001u {vddl} 1.5u {vddl} 1.501u 0)
vcsrh srh_s 0 pwl(0 0 3.1u 0 3.101u {vddl} 3.6u {vddl} 3.601u 0)
vcss ss_s 0 pwl(0 0 6.1u 0 6.101u {vddl} 6.6u {vddl} 6.601u 0)
rsrl srl_s srl 1k
rsrh srh_s srh 1k
rss ss_s ss 1k
xlssrl vdda vddl 0 srl srl_h srl_b lc_ls
xlssrh vdda vddl 0 srh srh_h srh_b lc_ls
xlsss vdda vddl 0 ss ss_h ss_b lc_ls
xw1 srl_h 0 cparasitic c=1.5f
xw2 srl_b 0 cparasitic c=1.5f
xw3 srh_h 0 cparasitic c=1.5f
xw4 srh_b 0 cparasitic c=1.5f
xw5 ss_h 0 cparasitic c=1.5f
xw6 ss_b 0 cparasitic c=1.5f
* the block
xsh vdda 0 sfo srl_h srl_b srh_h srh_b ss_h ss_b hrl hrh hs lc_sh
* readout routes of the held levels
xwhrl_a hrl vdda cparasitic c=4.5f
xwhrl_g hrl 0 cparasitic c=0.5f
xwhrh_a hrh vdda cparasitic c=4.5f
xwhrh_g hrh 0 cparasitic c=0.5f
xwhs_a hs vdda cparasitic c=4.5f
xwhs_g hs 0 cparasitic c=0.5f
.control
set num_threads=1
save v(sfo) v(hrl) v(hrh) v(hs)
tran 1n 7u 0 5n uic
* differences as vectors first: a .meas result keeps 7 digits, 2 uV at SFO's level
let d_hs_hrh = v(hs) - v(hrh)
let d_hrh_hrl = v(hrh) - v(hrl)
let d_hs_sfo = v(hs) - v(sfo)
meas tran hs_hrh_v find d_hs_hrh at=6.95u
meas tran hrh_hrl_v find d_hrh_hrl at=6.95u
meas tran hs_track_v find d_hs_sfo at=6.595u
meas tran hs_sfo_v find d_hs_sfo at=6.95u
meas tran sfo_e find v(sfo) at=6.95u
let hs_hrh_mv = 1e3*hs_hrh_v
let hrh_hrl_mv = 1e3*hrh_hrl_v
let hs_track_uv = 1e6*hs_track_v
let hs_sfo_mv = 1e3*hs_sfo_v
let sfo_v = sfo_e
print hs_hrh_mv hrh_hrl_mv hs_sfo_mv hs_track_uv sfo_v
.endc
.end
