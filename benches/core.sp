core: lc_core alone, high-gain step on SFO per electron (the drawn core, extracted under signoff)
* lc_core with lc_bias, biased from the column source (benches/column.inc, 1 uA at the pin);
* a 4 fF detector from DET to VDDA; RST and GSW at 1.2 V logic levels, 1 ns edges, through
* 1 kohm into two lc_ls level shifters as in the channel (RSTB from the reset shifter's
* complement, GSW and GSWB from the gain shifter's pair; the reset shifter's true output drives
* lc_bias's sampling switch of the load's bias, VBNS, as in lc_front). SFO is loaded as in the channel: lc_sh with its
* signal switch closed (SS high, its hold capacitor on SFO) and the two reset-level switches
* open, about 150 fF of the kit's MIM for the comparator's coupling capacitor, 3 fF of SFO wire.
* Sequence (from power-up, uic):
*    0 .. 0.7 us  reset closed, low gain       1.8 us  GSW opens (high gain)
*    3.0 us       600 e- drawn out of DET into VDDA (19.22 nA for 5 ns at half height)
*    4.0 us       end
* Prints iref_ua, q_e (the charge from the source's integral, e-), sfo_pre and sfo_post (V,
* SFO averaged over 2.80..2.95 us and 3.80..3.95 us) and hg_gain_uv_e = (sfo_post -
* sfo_pre) / q_e in uV/e- (DET falls, OUT and SFO rise: positive).
.include $ROOT/spice/lc_bias.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/spice/lc_sh.spice
.include $ROOT/benches/column.inc
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
* detector: returns to the analog supply
cdet det vdda 4f
* bias current of the column
xcol vdda 0 iref col_iref
xbias vdda 0 iref rst_h vbn vbns vcn vcp vbp lc_bias
* controls: 1.2 V sources, 1 ns edges, 1 kohm, into the level shifters
vcrst rst_s 0 pwl(0 {vddl} 0.7u {vddl} 0.701u 0)
vcgsw gsw_s 0 pwl(0 {vddl} 1.8u {vddl} 1.801u 0)
rrst rst_s rst 1k
rgsw gsw_s gsw 1k
xlsrst vdda vddl 0 rst rst_h rst_b lc_ls
xlsgsw vdda vddl 0 gsw gsw_h gsw_b lc_ls
* control lines, as in lc_front
xwrsth rst_h 0 cparasitic c=1.5f
xwrstb rst_b 0 cparasitic c=1.5f
xwgswh gsw_h 0 cparasitic c=1.5f
xwgswb gsw_b 0 cparasitic c=1.5f
* the drawn core
xcore vdda 0 det out sfo rst_b gsw_h gsw_b vbns vcn vcp vbp lc_core
* SFO's load: the hold cells (signal switch closed, reset-level switches open), the
* comparator's coupling capacitor (MIM 10 x 10 um, about 150 fF) and the SFO wire
xsh vdda 0 sfo 0 vdda 0 vdda vdda 0 hrl hrh hs lc_sh
xccmp sfo 0 cap_cmim w=10u l=10u
xwsfo sfo 0 cparasitic c=3f
* the charge: drawn out of DET into VDDA
idet det vdda pulse(0 19.22n 3u 1n 1n 4n)
.control
set num_threads=1
save v(sfo) v(out) v(det) @idet[current] i(v.xcol.vmiref)
tran 1n 4u 0 10n uic
meas tran qdet integ @idet[current] from=2.9u to=3.1u
meas tran sfo_pre avg v(sfo) from=2.8u to=2.95u
meas tran sfo_post avg v(sfo) from=3.8u to=3.95u
meas tran iref_a avg i(v.xcol.vmiref) from=2.5u to=2.9u
let q_e = qdet/1.602177e-19
let iref_ua = 1e6*iref_a
let hg_gain_uv_e = 1e6*(sfo_post - sfo_pre)/q_e
print iref_ua q_e sfo_pre sfo_post hg_gain_uv_e
.endc
.end
