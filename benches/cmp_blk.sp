* cmp_blk - lc_cmp alone with its real controls: event and high thresholds, current, false flags
* AZ, THR, THL, THH: 1.2 V PWL sources (1 ns edges) through 1 kohm into a kit sg13g2_buf_1
* on VDDL each, then into an lc_ls each, which gives the VDDA-level pair to the block.
* SFO: from 1.8 V through 30 kohm with 100 fF (follower and hold caps). VBC from a unit
* PMOS diode fed by 1 uA. COUT into a kit buffer input plus wire. Thresholds: thresholds.inc.
* Sequence (us):  0 AZ+THR | 1.0 AZ off | 1.1 THR off | 1.2 THL on | 1.5..6.5 SFO +150 mV
*   | 6.5..7.0 SFO back | 7.5 AZ on | 7.6 THL off | 7.7 THR on | 8.7 AZ off | 8.8 THR off
*   | 8.9 THH on | 9.2..19.2 SFO +750 mV | 19.5 end
* Prints thr_lo_mv and thr_hi_mv (SFO rise above its level before the ramp when COUT
* crosses VDDL/2 rising), cmp_ua (average VDDA current of the block during the first ramp)
* and false_flags (windows 0..1.5 us and 7.2..9.2 us in which COUT went above VDDL/2;
* must be 0). A failed measure leaves its figure unprinted.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lc_cmp.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/benches/thresholds.inc

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
* the block's own VDDA, for cmp_ua
vcmp vdc 0 {vdd}
* VBC: diode-connected unit PMOS fed by 1 uA (stands in for lc_bias)
ibc vbc 0 1u
xmbc vbc vbc vdda vdda sg13_hv_pmos w=1u l=4u
* SFO
vsf s0 0 pwl(0 1.8 1.5u 1.8 6.5u 1.95 7.0u 1.8 9.2u 1.8 19.2u 2.55 19.5u 2.55)
rsf s0 sfo 30k
csf sfo 0 100f
* thresholds through 10 kohm
vtr tr0 0 {vthr}
rtr tr0 vthr 10k
vtl tl0 0 {vthl}
rtl tl0 vthl 10k
vth th0 0 {vthh}
rth th0 vthh 10k
* controls: 1.2 V sources with 1 ns edges, 1 kohm, kit buffer, level shifter
vazs azs 0 pwl(0 {vddl} 1.0u {vddl} 1.001u 0 7.5u 0 7.501u {vddl} 8.7u {vddl} 8.701u 0)
razs azs aza 1k
xbaz azi aza vddl 0 sg13g2_buf_1
xlsaz vdda vddl 0 azi az azb lc_ls
vtrs trs 0 pwl(0 {vddl} 1.1u {vddl} 1.101u 0 7.7u 0 7.701u {vddl} 8.8u {vddl} 8.801u 0)
rtrs trs tra 1k
xbtr tri tra vddl 0 sg13g2_buf_1
xlstr vdda vddl 0 tri thr thrb lc_ls
vtls tls 0 pwl(0 0 1.2u 0 1.201u {vddl} 7.6u {vddl} 7.601u 0)
rtls tls tla 1k
xbtl tli tla vddl 0 sg13g2_buf_1
xlstl vdda vddl 0 tli thl thlb lc_ls
vths ths 0 pwl(0 0 8.9u 0 8.901u {vddl})
rths ths tha 1k
xbth thi tha vddl 0 sg13g2_buf_1
xlsth vdda vddl 0 thi thh thhb lc_ls

xdut vdc vddl 0 sfo vthr vthl vthh az azb thr thrb thl thlb thh thhb vbc cout lc_cmp
* COUT into a kit buffer input (the sequencer's first gate) plus wire
xbco cbuf cout vddl 0 sg13g2_buf_1
xcwc cout 0 cparasitic c=3f

.control
set num_threads=1
tran 1n 19.5u 0 5n
let vl = v(vddl)[0]
meas tran sf0 find v(sfo) at=1.45u
meas tran tlo when v(cout)=vl/2 rise=1 td=1.5u
meas tran sflo find v(sfo) at=tlo
meas tran sf1 find v(sfo) at=9.15u
meas tran thi when v(cout)=vl/2 rise=1 td=9.2u
meas tran sfhi find v(sfo) at=thi
meas tran icmp avg i(vcmp) from=1.5u to=6.5u
meas tran cmax1 max v(cout) from=0 to=1.5u
meas tran cmax2 max v(cout) from=7.2u to=9.2u
let thr_lo_mv = 1000*(sflo - sf0)
let thr_hi_mv = 1000*(sfhi - sf1)
let cmp_ua = -1e6*icmp
let false_flags = (cmax1 gt vl/2) + (cmax2 gt vl/2)
print thr_lo_mv thr_hi_mv cmp_ua false_flags
.endc
.end
