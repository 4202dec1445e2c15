cmp_blk - lc_cmp on the real follower: event and high thresholds, current, false flags, delay
* The comparator with its surroundings as in the channel (spice/lc_front.spice): lc_bias fed
* by the column source (benches/column.inc) gives VBN to the comparator and VBP to the
* follower; SFO comes from the real follower lc_sf (a PMOS source follower on 2 uA with its
* reservoir, which pulls SFO up through its current source and only lets it fall as fast as
* the follower's own PMOS turns off), loaded by lc_sh (three sampling switches and 100 fF
* holds) and the SFO wires of lc_core and lc_front (3 fF each). The follower's gate, the CSA's
* OUT, is driven from a PWL level through 10 kohm with 1 fF of wire (OUT = 0.8 V at rest, SFO
* about 1 V above it). Thresholds VDDA - d (benches/thresholds.inc) through 10 kohm with 50 fF
* of line. AZ, SRH, THR, THL, THH: 1.2 V PWL sources (1 ns edges) through 1 kohm into a kit
* sg13g2_buf_1 on VDDL each, then into an lc_ls each; SRL and SS held open the same way.
* COUT into a kit buffer input plus wire. Not in the sign-off configuration: run it with plain
* ngspice (the kit's .spiceinit, PDK=ihp-sg13g2) and a corner header.
* Sequence (us), on the sequencer's 100 ns grid (rtl/lc_seq.sv: AZ closes, SRH inside it, AZ
* opens one edge after SRH, THR opens, THL closes):
*   0 THR closed | 0.3 AZ closes | 1.3..1.8 SRH | 1.9 AZ opens | 2.0 THR opens | 2.1 THL closes
*   | 2.5..7.5 OUT +155 mV (SFO about +150 mV) | 7.5..8.0 OUT back | 8.2 THL opens
*   | 8.3 THR closes | 8.4 AZ closes | 9.4 AZ opens | 9.5 THR opens | 9.6 THH closes
*   | 10.0..20.0 OUT +770 mV | 20.0..20.5 OUT back | 20.6 THH opens | 20.7 THR closes
*   | 20.8 AZ closes | 21.8 AZ opens | 21.9 THR opens | 22.0 THL closes
*   | 22.5 OUT steps (1 ns) so that SFO ends 20 mV over the event threshold found above | 23.5 end
* Prints
*   thr_lo_mv, thr_hi_mv  SFO rise above its level before the ramp when COUT crosses VDDL/2
*   cmp_ua     average VDDA current of the block during the first ramp (resting, no flag)
*   false_flags  windows in which COUT went above VDDL/2 while it must stay low: from 50 ns after
*              each auto-zero closes to its end, and from 50 ns after each plate closes to the
*              ramp or step (must be 0)
*   inj_mv     move of node a as AZ opens (a 60 ns after against 10 ns before; the auto-zero
*              switch's charge left on a; negative = no-flag side)
*   delay_ns   from SFO crossing the event threshold (its level at 22.45 us plus thr_lo_mv)
*              on the 20 mV overdrive step to COUT's rise through VDDL/2
*   a_min_v, a_max_v  range of node a after the first auto-zero
* A failed measure stops the run with an error, so that no figure rests on it.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lc_bias.spice
.include $ROOT/benches/column.inc
.include $ROOT/spice/lc_sf.spice
.include $ROOT/spice/lc_sh.spice
.include $ROOT/spice/lc_cmp.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/benches/thresholds.inc

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
* the block's own VDDA, for cmp_ua
vcmp vdc 0 {vdd}
* bias: the column's 1 uA into lc_bias; its reset control low (the CSA's sampled bias VBNS,
* absent here, holds)
xcol vdda 0 iref col_iref
xbias vdda 0 iref rsth vbn vbns vcn vcp vbp lc_bias
vrsti rsts 0 0
rrsti rsts rsti 1k
xlsrst vdda vddl 0 rsti rsth rstb lc_ls
* the CSA's output: PWL level through 10 kohm, 1 fF of wire; the last step is 20 mV over the
* event threshold at SFO (the follower's gain, about 0.98, is in the 0.105 V)
vout o0 0 pwl(0 0.8 2.5u 0.8 7.5u 0.955 8.0u 0.8 10.0u 0.8 20.0u 1.57 20.5u 0.8
+ 22.5u 0.8 22.501u {0.8 + 0.105})
rout o0 out 10k
xcwout out 0 cparasitic c=1f
* the follower and its load
xsf vdda 0 out sfo vbp lc_sf
xcwsf sfo 0 cparasitic c=6f
xsh vdda 0 sfo srl srlb srh srhb ss ssb hrl hrh hs lc_sh
xwhrl hrl 0 cparasitic c=5f
xwhrh hrh 0 cparasitic c=5f
xwhs hs 0 cparasitic c=5f
* thresholds: VDDA - d through 10 kohm with 50 fF of line each
xthr vdda 0 vthr vthl vthh col_thr
* controls: 1.2 V sources with 1 ns edges, 1 kohm, kit buffer, level shifter
.param hi={vddl}
vazs azs 0 pwl(0 0 0.3u 0 0.301u {hi} 1.9u {hi} 1.901u 0 8.4u 0 8.401u {hi} 9.4u {hi} 9.401u 0
+ 20.8u 0 20.801u {hi} 21.8u {hi} 21.801u 0)
vsrhs srhs 0 pwl(0 0 1.3u 0 1.301u {hi} 1.8u {hi} 1.801u 0)
vtrs trs 0 pwl(0 {hi} 2.0u {hi} 2.001u 0 8.3u 0 8.301u {hi} 9.5u {hi} 9.501u 0 20.7u 0
+ 20.701u {hi} 21.9u {hi} 21.901u 0)
vtls tls 0 pwl(0 0 2.1u 0 2.101u {hi} 8.2u {hi} 8.201u 0 22.0u 0 22.001u {hi})
vths ths 0 pwl(0 0 9.6u 0 9.601u {hi} 20.6u {hi} 20.601u 0)
vsrls srls 0 0
vsss sss 0 0
razs azs aza 1k
rsrhs srhs srha 1k
rtrs trs tra 1k
rtls tls tla 1k
rths ths tha 1k
rsrls srls srla 1k
rsss sss ssa 1k
xbaz azi aza vddl 0 sg13g2_buf_1
xbsrh srhi srha vddl 0 sg13g2_buf_1
xbtr tri tra vddl 0 sg13g2_buf_1
xbtl tli tla vddl 0 sg13g2_buf_1
xbth thi tha vddl 0 sg13g2_buf_1
xbsrl srli srla vddl 0 sg13g2_buf_1
xbss ssi ssa vddl 0 sg13g2_buf_1
xlsaz vdda vddl 0 azi az azb lc_ls
xlssrh vdda vddl 0 srhi srh srhb lc_ls
xlstr vdda vddl 0 tri thr thrb lc_ls
xlstl vdda vddl 0 tli thl thlb lc_ls
xlsth vdda vddl 0 thi thh thhb lc_ls
xlssrl vdda vddl 0 srli srl srlb lc_ls
xlsss vdda vddl 0 ssi ss ssb lc_ls

xdut vdc vddl 0 sfo vthr vthl vthh az azb thr thrb thl thlb thh thhb vbn cout lc_cmp
* COUT into a kit buffer input (the sequencer's first gate) plus wire
xbco cbuf cout vddl 0 sg13g2_buf_1
xcwc cout 0 cparasitic c=3f

.control
set num_threads=1
save v(sfo) v(cout) v(vddl) v(xdut.a) i(vcmp)
* uic: from power-up (the floating hold plates and the sampled bias have no operating point)
tran 1n 23.5u 0 5n uic
let vl = v(vddl)[0]
meas tran sf0 find v(sfo) at=2.45u
meas tran tlo when v(cout)=vl/2 rise=1 td=2.5u
meas tran sflo find v(sfo) at=tlo
meas tran sf1 find v(sfo) at=9.95u
meas tran thi when v(cout)=vl/2 rise=1 td=10.0u
meas tran sfhi find v(sfo) at=thi
meas tran icmp avg i(vcmp) from=2.5u to=7.5u
meas tran cm1 max v(cout) from=0.35u to=1.9u
meas tran cm2 max v(cout) from=2.15u to=2.5u
meas tran cm3 max v(cout) from=8.45u to=9.4u
meas tran cm4 max v(cout) from=9.65u to=10.0u
meas tran cm5 max v(cout) from=20.85u to=21.8u
meas tran cm6 max v(cout) from=22.05u to=22.5u
meas tran ab find v(xdut.a) at=1.89u
meas tran aa find v(xdut.a) at=1.96u
meas tran amin min v(xdut.a) from=0.35u to=23.5u
meas tran amax max v(xdut.a) from=0.35u to=23.5u
meas tran sf2 find v(sfo) at=22.45u
let thr_lo_mv = 1000*(sflo - sf0)
let thr_hi_mv = 1000*(sfhi - sf1)
let sfx = sf2 + (sflo - sf0)
meas tran tx when v(sfo)=sfx rise=1 td=22.45u
meas tran td when v(cout)=vl/2 rise=1 td=22.45u
let delay_ns = 1e9*(td - tx)
let cmp_ua = -1e6*icmp
let inj_mv = 1000*(aa - ab)
let false_flags = (cm1 gt vl/2) + (cm2 gt vl/2) + (cm3 gt vl/2) + (cm4 gt vl/2) + (cm5 gt vl/2)
+ + (cm6 gt vl/2)
let a_min_v = amin
let a_max_v = amax
print thr_lo_mv thr_hi_mv cmp_ua false_flags inj_mv delay_ns a_min_v a_max_v
.endc
.end
