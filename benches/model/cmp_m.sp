cmp_m: lc_cmp alone, its thresholds and delay for the channel model (model bench)
* The comparator with VBN from lc_bias (fed by the column source, benches/column.inc), its
* thresholds VDDA - d from benches/thresholds.inc (10 kohm and 50 fF of line each), its controls
* at 1.2 V levels (1 ns edges) through 1 kohm and a kit sg13g2_buf_1 into lc_ls level shifters
* (1.5 fF of line on each output), COUT into a kit buffer plus 3 fF of wire. SFO comes from a PWL source through 50 kohm
* (about the follower's output resistance) with the follower's 96 fF reservoir (kit MIM 8 x 8 um
* on VDDA) and 3 fF of wire; SFO rests at 1.8 V.
* Sequence (us, the sequencer's order: AZ closes, AZ opens, THR opens, the plate's switch closes):
*   0 THR closed | 0.3 AZ closes | 1.9 AZ opens | 2.0 THR opens | 2.1 THL closes
*   | 2.5..2.6 SFO +40 mV, 2.6..7.5 +64 mV more (13 mV/us) | 7.5..8.0 back | 8.2 THL opens
*   | 8.3 THR closes | 8.4 AZ closes | 9.4 AZ opens | 9.5 THR opens | 9.6 THH closes
*   | 10.0..10.2 SFO +600 mV, 10.2..12.2 +104 mV more (52 mV/us), held to 20.0 | 20.0..20.5 back
*   | 20.6 THH opens | 20.7 THR closes | 20.8 AZ closes | 21.8 AZ opens | 21.9 THR opens
*   | 22.0 THL closes | 22.5 SFO rises 400 mV in 100 ns (a photon's edge, about 4 mV/ns) | 23.0 end
* Prints thr_lo_v, thr_hi_v (SFO's rise from its level before the ramp when COUT crosses VDDL/2),
* delay_s (from SFO crossing its level before the edge plus thr_lo_v to COUT at VDDL/2 on the
* photon-like edge; the slow ramps read each threshold high by the comparator's lag times their
* rate, as benches/cmp_thr.sp's ramps do in the channel), vthr_v, vthl_v, vthh_v
* (the threshold inputs, averaged over the run).
.include $ROOT/spice/lc_bias.spice
.include $ROOT/spice/lc_cmp.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/spice/lc_sf.spice
.include $ROOT/benches/column.inc
.include $ROOT/benches/thresholds.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
xcol vdda 0 iref col_iref
xbias vdda 0 iref 0 vbn vbns vcn vcp vbp lc_bias
xthr vdda 0 vthr vthl vthh col_thr
* SFO from the channel's own follower (lc_sf, biased by lc_bias's VBP, its 96 fF reservoir), its
* input OUT driven from a PWL source through 10 kohm with OUT's 384 fF MIM to VSS: SFO rests about
* 0.8 V above OUT, at about 1.8 V; its ramps are the source's times the follower's gain
* each threshold's ramp at the channel's rate in benches/cmp_thr.sp (a comparator lags a ramp by
* a time near its threshold, so it reads high by the rate times that lag): a fast part to under
* the threshold, then 13 mV/us (the channel's 50 e-/us) through the event threshold and
* 52 mV/us (200 e-/us) through the high one
vsf sf0 0 pwl(0 1.0 2.5u 1.0 2.6u 1.040 7.5u 1.1037 8.0u 1.0 10.0u 1.0 10.2u 1.600 12.2u 1.704
+ 20.0u 1.704 20.5u 1.0 22.5u 1.0 22.6u 1.4)
rsf sf0 out 10k
xcout out 0 cap_cmim w=16u l=16u
xsf vdda 0 out sfo vbp lc_sf
xwsfo sfo 0 cparasitic c=3f
.param hi={vddl}
vazs azs 0 pwl(0 0 0.3u 0 0.301u {hi} 1.9u {hi} 1.901u 0 8.4u 0 8.401u {hi} 9.4u {hi} 9.401u 0
+ 20.8u 0 20.801u {hi} 21.8u {hi} 21.801u 0)
vtrs trs 0 pwl(0 {hi} 2.0u {hi} 2.001u 0 8.3u 0 8.301u {hi} 9.5u {hi} 9.501u 0 20.7u 0
+ 20.701u {hi} 21.9u {hi} 21.901u 0)
vtls tls 0 pwl(0 0 2.1u 0 2.101u {hi} 8.2u {hi} 8.201u 0 22.0u 0 22.001u {hi})
vths ths 0 pwl(0 0 9.6u 0 9.601u {hi} 20.6u {hi} 20.601u 0)
* each control through 1 kohm into a kit buffer on VDDL, as the sequencer's outputs reach the
* channel's level shifters (benches/channel.inc): the shifters' edges, and so the auto-zero
* switch's and its dummy's timing, are then the channel's
razs azs aza 1k
xbaz az aza vddl 0 sg13g2_buf_1
rtrs trs tra 1k
xbtr tr tra vddl 0 sg13g2_buf_1
rtls tls tla 1k
xbtl tl tla vddl 0 sg13g2_buf_1
rths ths tha 1k
xbth th tha vddl 0 sg13g2_buf_1
xlsaz vdda vddl 0 az az_h az_b lc_ls
xlstr vdda vddl 0 tr thr_h thr_b lc_ls
xlstl vdda vddl 0 tl thl_h thl_b lc_ls
xlsth vdda vddl 0 th thh_h thh_b lc_ls
xw1 az_h 0 cparasitic c=1.5f
xw2 az_b 0 cparasitic c=1.5f
xw3 thr_h 0 cparasitic c=1.5f
xw4 thr_b 0 cparasitic c=1.5f
xw5 thl_h 0 cparasitic c=1.5f
xw6 thl_b 0 cparasitic c=1.5f
xw7 thh_h 0 cparasitic c=1.5f
xw8 thh_b 0 cparasitic c=1.5f
xdut vdda vddl 0 sfo vthr vthl vthh az_h az_b thr_h thr_b thl_h thl_b thh_h thh_b vbn cout lc_cmp
xbco cbuf cout vddl 0 sg13g2_buf_1
xwc cout 0 cparasitic c=3f
.control
set num_threads=1
save v(sfo) v(cout) v(vddl) v(vthr) v(vthl) v(vthh)
tran 1n 23u 0 5n uic
let vl = v(vddl)[0]
meas tran sf0 find v(sfo) at=2.45u
meas tran tlo when v(cout)=vl/2 rise=1 td=2.5u
meas tran sflo find v(sfo) at=tlo
meas tran sf1 find v(sfo) at=9.95u
meas tran thi when v(cout)=vl/2 rise=1 td=10.0u
meas tran sfhi find v(sfo) at=thi
meas tran sf2 find v(sfo) at=22.45u
let thr_lo_v = sflo - sf0
let thr_hi_v = sfhi - sf1
let sfx = sf2 + thr_lo_v
meas tran tx when v(sfo)=sfx rise=1 td=22.45u
meas tran td when v(cout)=vl/2 rise=1 td=22.45u
let delay_s = td - tx
meas tran vthr_v avg v(vthr) from=1u to=23u
meas tran vthl_v avg v(vthl) from=1u to=23u
meas tran vthh_v avg v(vthh) from=1u to=23u
print thr_lo_v thr_hi_v delay_s
.endc
.end
