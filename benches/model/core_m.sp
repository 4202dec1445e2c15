core_m: lc_core alone, for the model's amplifier and follower parameters (model bench)
* lc_core (the drawn core, extracted under signoff) with lc_bias, biased from the column source
* (benches/column.inc, 1 uA at the pin); a 4 fF detector from DET to VDDA; RST and GSW at 1.2 V
* logic levels, 1 ns edges, through 1 kohm into two lc_ls level shifters as in the channel (the
* reset shifter's true output drives lc_bias's sampling switch of the load's bias, VBNS). SFO is
* loaded as in the channel: lc_sh with its signal switch closed (one 100 fF hold on SFO) and the
* two reset-level switches open, a kit MIM of 42 fF for the comparator's Cc, 3 fF of SFO wire.
* Charges: current drawn out of DET into VDDA, 5 ns at half height (1 ns edges). None of them
* is the 600 e- or 2000 e- of the compared channel runs.
* Sequence (us, from power-up, uic):
*    0 .. 2.0   reset closed, low gain (2 us: the 1 uA reference charges VBNS's 0.6 pF)
*    3.0        GSW opens (high gain)
*    4.0        300 e- (high gain): dout_hg, ddet_hg, dsfo_hg; SFO's 63 % time (tau_hg)
*    5.0 .. 205 high gain, no charge: OUT's drift (the leakage of DET and x)
*    205        GSW closes (low gain; C1 and C2 share)
*    206        1000 e- (low gain): dout_lg, ddet_lg, dsfo_lg; SFO's 63 % time (tau_lg)
*    207        60000 e- (low gain): OUT and SFO at their ceiling
*    207.7      -120000 e- (current into DET): OUT at its floor
*    208.5      RST closes
*    209        end
* gmin 1e-18 S: the project's 1e-15 S would leak fA into DET and x and make the drift.
* Prints v_lg0, v_hg0 (OUT, V), q_hg_e, q_lg_e, dout_hg, ddet_hg, dsfo_hg, dout_lg, ddet_lg,
* dsfo_lg (V), t63_hg, t63_lg (s, from the pulse's middle to 63 % of SFO's step), drift_v
* (OUT's move over 193 us of high gain), out_top, sfo_top (V, the ceiling), out_bot (the
* floor), out_rst (OUT in reset, before 2 us), sfo_lg0 (SFO at V_LG0), vdda_v.
.include $ROOT/spice/lc_bias.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/spice/lc_sh.spice
.include $ROOT/benches/column.inc
.option gmin=1e-18
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
cdet det vdda 4f
xcol vdda 0 iref col_iref
xbias vdda 0 iref rst_h vbn vbns vcn vcp vbp lc_bias
vcrst rst_s 0 pwl(0 {vddl} 2u {vddl} 2.001u 0 208.5u 0 208.501u {vddl})
vcgsw gsw_s 0 pwl(0 {vddl} 3u {vddl} 3.001u 0 205u 0 205.001u {vddl})
rrst rst_s rst 1k
rgsw gsw_s gsw 1k
xlsrst vdda vddl 0 rst rst_h rst_b lc_ls
xlsgsw vdda vddl 0 gsw gsw_h gsw_b lc_ls
xwrsth rst_h 0 cparasitic c=1.5f
xwrstb rst_b 0 cparasitic c=1.5f
xwgswh gsw_h 0 cparasitic c=1.5f
xwgswb gsw_b 0 cparasitic c=1.5f
xcore vdda 0 det out sfo rst_b gsw_h gsw_b vbns vcn vcp vbp lc_core
xsh vdda 0 sfo 0 vdda 0 vdda vdda 0 hrl hrh hs lc_sh
xccmp sfo vdda cap_cmim w=5.2u l=5.2u
xwsfo sfo 0 cparasitic c=3f
* 300 e- at 4 us (9.6132 nA), 1000 e- at 206 us (32.044 nA), 60000 e- at 207 us (1.92264 uA)
idet det vdda pwl(0 0 4u 0 4.001u 9.6132n 4.005u 9.6132n 4.006u 0
+ 206u 0 206.001u 32.044n 206.005u 32.044n 206.006u 0
+ 207u 0 207.001u 1.92264u 207.005u 1.92264u 207.006u 0
+ 207.7u 0 207.701u -3.84528u 207.705u -3.84528u 207.706u 0)
.control
set num_threads=1
save v(sfo) v(out) v(det) @idet[current] v(vdda)
tran 1n 209u 0 20n uic
meas tran vdda_v avg v(vdda) from=1u to=2u
meas tran out_rst avg v(out) from=1.8u to=1.98u
meas tran v_lg0 avg v(out) from=2.8u to=2.98u
meas tran sfo_lg0 avg v(sfo) from=2.8u to=2.98u
meas tran v_hg0 avg v(out) from=3.8u to=3.98u
meas tran qh integ @idet[current] from=3.9u to=4.1u
meas tran o1 avg v(out) from=3.85u to=3.98u
meas tran o2 avg v(out) from=4.85u to=4.98u
meas tran d1 avg v(det) from=3.85u to=3.98u
meas tran d2 avg v(det) from=4.85u to=4.98u
meas tran s1 avg v(sfo) from=3.85u to=3.98u
meas tran s2 avg v(sfo) from=4.85u to=4.98u
let s63h = s1 + 0.632*(s2 - s1)
meas tran th63 when v(sfo)=s63h rise=1 td=4u
meas tran od1 avg v(out) from=10u to=11u
meas tran od2 avg v(out) from=203u to=204u
meas tran ql integ @idet[current] from=205.9u to=206.1u
meas tran o3 avg v(out) from=205.85u to=205.98u
meas tran o4 avg v(out) from=206.85u to=206.98u
meas tran d3 avg v(det) from=205.85u to=205.98u
meas tran d4 avg v(det) from=206.85u to=206.98u
meas tran s3 avg v(sfo) from=205.85u to=205.98u
meas tran s4 avg v(sfo) from=206.85u to=206.98u
let s63l = s3 + 0.632*(s4 - s3)
meas tran tl63 when v(sfo)=s63l rise=1 td=206u
meas tran out_top avg v(out) from=207.5u to=207.65u
meas tran sfo_top avg v(sfo) from=207.5u to=207.65u
meas tran out_bot avg v(out) from=208.3u to=208.45u
let q_hg_e = qh/1.602176634e-19
let q_lg_e = ql/1.602176634e-19
let dout_hg = o2 - o1
let ddet_hg = d2 - d1
let dsfo_hg = s2 - s1
let dout_lg = o4 - o3
let ddet_lg = d4 - d3
let dsfo_lg = s4 - s3
let t63_hg = th63 - 4.003u
let t63_lg = tl63 - 206.003u
let drift_v = od2 - od1
print vdda_v out_rst v_lg0 sfo_lg0 v_hg0 q_hg_e q_lg_e
print dout_hg ddet_hg dsfo_hg dout_lg ddet_lg dsfo_lg t63_hg t63_lg drift_v out_top sfo_top out_bot
.endc
.end
