cmp_thr: comparator thresholds in high-gain electrons, from a slow charge ramp after the auto-zero
* The channel's analog part (spice/lc_front.spice) with the bench's detector, bias and thresholds
* as in benches/channel.inc. The controls come from the bench, not from the live sequencer:
* a threshold needs a slow ramp of several microseconds after the auto-zero, and the clock and
* co-simulation of the live sequencer make a channel transient about three times slower (27 s
* for the 14.45 us of hg_gain against about 9 s here), too slow for 20 mismatch samples in CI. The bench keeps the sequencer's order and
* its 100 ns grid (rtl/lc_seq.sv), with at least one idle cycle between two changes.
* Each control: a 1.2 V PWL source with 1 ns edges through 1 kohm into a kit sg13g2_buf_1 on
* VDDL (as the sequencer's output buffers), then into lc_front's level shifter.
* SRL, SRH and SS stay open (the held levels do not enter the comparator's threshold).
* Sequence (us):  0 RST, GSW, THR closed (power-up, uic) | 0.7 RST opens (low gain, OUT settles
*   at V_LG0) | 1.2 GSW opens (high gain) | 1.7 AZ closes (THR selected) | 2.7 AZ opens
*   | 2.8 THR opens | 2.9 THL closes | 3.0 ramp starts | 8.0 THL opens | 8.1 THH closes
*   | 14.5 end
* Ramp: current drawn out of DET into VDDA, as a charge event is, slow where a threshold can
*   lie and fast between (charge at the end of each segment):
*     3.0 ..  3.2 us   600 e-/us  96.13 pA    120 e-
*     3.2 ..  8.0 us    50 e-/us   8.011 pA   360 e-   event threshold (THL)
*     8.0 ..  9.2 us  1000 e-/us 160.2 pA    1560 e-
*     9.2 .. 14.5 us   200 e-/us  32.04 pA   2620 e-   high threshold (THH)
*   The comparator lags the ramp by about 100 ns, so a ramp reads a threshold high by the rate
*   times 100 ns: 30 e- at 300 e-/us. At 50 e-/us the lag is about 5 e-: at tt this deck gives
*   268 e- (signoff sim, schematic) where 5 ns charge steps held for 4 us (scratch copies of
*   this deck, schematic) flag at 264 e- and not at 262 e-.
*   The high threshold depends on the state of node a when THH closes: the plate's 2.2 V step
*   drags SFO (lightly loaded: the hold switches are open) and node a below ground, and a's
*   n+ junctions conduct (docs/notes/cmp-high-threshold-step.md). thr_hi_e is the figure for
*   this sequence (event threshold crossed 1.9 us before THH closes, 360 e- at the switch).
* Prints (a failed measure stops the run with an error, so that no figure is printed):
*   thr_lo_e   charge in electrons, integral of the ramp current from its start to COUT's rise
*              through VDDL/2 with THL selected (the event threshold; target 274 e-)
*   thr_lo_mv  rise of SFO at that instant against its level at the ramp's start
*   thr_hi_e   charge at COUT's rise with THH selected (the high threshold; target 2192 e-)
*   Each is printed only if COUT was low when its threshold plate was armed (no false flag).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lc_front.spice
.include $ROOT/benches/column.inc
.include $ROOT/benches/thresholds.inc

vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
* detector model: 4 fF to VDDA (the detector returns to the analog supply)
cdet det vdda 4f
* bias current: the column source, 1 uA into the pin (benches/column.inc)
xcol vdda 0 iref col_iref
* thresholds through 10 kohm with 50 fF of line each
vtr tr0 0 {vthr}
rtr tr0 vthr 10k
ctr vthr 0 50f
vtl tl0 0 {vthl}
rtl tl0 vthl 10k
ctl vthl 0 50f
vth th0 0 {vthh}
rth th0 vthh 10k
cth vthh 0 50f

* controls: 1.2 V PWL, 1 ns edges, 1 kohm, kit buffer on VDDL, into lc_front's shifters
vrsts rsts 0 pwl(0 {vddl} 0.7u {vddl} 0.701u 0)
rrsts rsts rsta 1k
xbrst rst rsta vddl 0 sg13g2_buf_1
vgsws gsws 0 pwl(0 {vddl} 1.2u {vddl} 1.201u 0)
rgsws gsws gswa 1k
xbgsw gsw gswa vddl 0 sg13g2_buf_1
vazs azs 0 pwl(0 0 1.7u 0 1.701u {vddl} 2.7u {vddl} 2.701u 0)
razs azs aza 1k
xbaz az aza vddl 0 sg13g2_buf_1
vthrs thrs 0 pwl(0 {vddl} 2.8u {vddl} 2.801u 0)
rthrs thrs thra 1k
xbthr thr thra vddl 0 sg13g2_buf_1
vthls thls 0 pwl(0 0 2.9u 0 2.901u {vddl} 8.0u {vddl} 8.001u 0)
rthls thls thla 1k
xbthl thl thla vddl 0 sg13g2_buf_1
vthhs thhs 0 pwl(0 0 8.1u 0 8.101u {vddl})
rthhs thhs thha 1k
xbthh thh thha vddl 0 sg13g2_buf_1
* sampling controls held open
vsrls srls 0 0
rsrls srls srla 1k
xbsrl srl srla vddl 0 sg13g2_buf_1
vsrhs srhs 0 0
rsrhs srhs srha 1k
xbsrh srh srha vddl 0 sg13g2_buf_1
vsss sss 0 0
rsss sss ssa 1k
xbss ss ssa vddl 0 sg13g2_buf_1

xch vdda vddl 0 det iref vthr vthl vthh rst gsw srl srh ss az thr thl thh cout hrl hrh hs
+ lc_front
* readout lines of the held levels: 5 fF of wire each
xwhrl hrl 0 cparasitic c=5f
xwhrh hrh 0 cparasitic c=5f
xwhs hs 0 cparasitic c=5f
* COUT into a kit buffer input (the sequencer's first gate) plus wire
xbco cbuf cout vddl 0 sg13g2_buf_1
xcwc cout 0 cparasitic c=3f

* the charge ramp (1 ns edges)
idet det vdda pwl(0 0 3.0u 0 3.001u 96.13p 3.2u 96.13p 3.201u 8.011p 8.0u 8.011p 8.001u 160.2p
+ 9.2u 160.2p 9.201u 32.04p 14.5u 32.04p)

.control
set num_threads=1
save v(cout) v(xch.sfo) v(vddl) @idet[current] i(v.xcol.vmiref)
* uic: from power-up with RST and GSW closed (docs/notes/op-with-open-switches.md)
tran 1n 14.5u 0 10n uic
let vl = v(vddl)[0]
meas tran iref_a avg i(v.xcol.vmiref) from=2u to=4u
let iref_ua = 1e6*iref_a
print iref_ua
* COUT low once each plate is armed: its highest level from 50 ns after the plate closes
* to the ramp's start (THL) and for 250 ns (THH). While the plate floats between THR and THL,
* THR's opening charge lifts it by about 14 mV and COUT is high for about 70 ns (tt); the
* sequencer does not judge COUT there (its blanking after arming), nor does this check.
meas tran clo max v(cout) from=2.95u to=3.0u
meas tran chi max v(cout) from=8.15u to=8.4u
meas tran sf0 find v(xch.sfo) at=3.0u
meas tran tlo when v(cout)=vl/2 rise=1 td=3.0u
meas tran thi when v(cout)=vl/2 rise=1 td=8.15u
meas tran sflo find v(xch.sfo) at=tlo
meas tran qlo integ @idet[current] from=2.99u to=$&tlo
meas tran qhi integ @idet[current] from=2.99u to=$&thi
if clo lt vl/2
  let thr_lo_e = qlo/1.602177e-19
  let thr_lo_mv = 1000*(sflo - sf0)
  print thr_lo_e thr_lo_mv
end
if chi lt vl/2
  let thr_hi_e = qhi/1.602177e-19
  print thr_hi_e
end
.endc
.end
