accept: the main function on transistors: gains from small pulses, then 5.9 and 22.2 keV events
* The channel (benches/channel.inc) with the live sequencer, window 8 cycles, four frames in one
* transient; each frame starts with a release of rst_n (mode set while rst_n is low) and ends,
* after its held levels are read, with rst_n pulled low again:
*   F1  0.2 us   mode 01 fixed high gain   600 e- at edge 43   read HS - HRH at 6.68 us
*   F2  7.0 us   mode 10 fixed low gain   2000 e- at edge 43   read HS - HRL at 13.48 us
*   F3 13.8 us   mode 00 event            1617 e- (5.9 keV) at edge 42.5, read at 21.30 us
*   F4 21.6 us   mode 00 event            6086 e- (195 nA, 22.2 keV) at edge 42.5, read at 29.10 us
* Fixed frames sample a fixed count after arming (edges 59..64 with win 8, valid at 65), so the
* gain pulses need no window; the gain of each is CDS over the injected charge (the pedestal is
* left out here: it is 0.1 mV, under 0.5 e-, in benches/hg_gain.sp at tt).
* Charges: current drawn out of DET into VDDA, trapezoids of 1 ns edges and 4 ns top (5 ns at
* half height); each frame's charge is printed from the source's integral (q1_e .. q4_e).
* Prints: misses (each event without a flag or a valid sample, or in the wrong gain, and each
* gain frame without a valid sample; 0 expected), worst_err_pct (each event's CDS against its
* charge times the small-pulse gain of the gain that it took, worst of both), err59_pct,
* err222_pct, hg_uv_e, lg_uv_e, v_lg0 and v_hg0 (OUT before SRL and SRH close in F1),
* x_err_mv (|x - OUT| 1 us after GSW closes in F4: the low-gain switch conducts).
.param win=8
.include $ROOT/benches/channel.inc
vvdda vdda 0 {vdd}
vrstn rstn_s 0 pwl(0 0 0.2u 0 0.201u {vddl} 6.8u {vddl} 6.801u 0 7.0u 0 7.001u {vddl}
+ 13.6u {vddl} 13.601u 0 13.8u 0 13.801u {vddl} 21.4u {vddl} 21.401u 0 21.6u 0 21.601u {vddl})
vm1 m1_s 0 pwl(0 0 6.9u 0 6.901u {vddl} 13.7u {vddl} 13.701u 0)
vm0 m0_s 0 pwl(0 {vddl} 6.9u {vddl} 6.901u 0)
vrd rd_s 0 0
* edge 43 of F1: 4.4505 us; of F2: 11.2505 us; edge 42.5 of F3: 18.0 us, of F4: 25.8 us
idet det vdda pwl(0 0 4.45u 0 4.451u 19.22n 4.455u 19.22n 4.456u 0
+ 11.25u 0 11.251u 64.09n 11.255u 64.09n 11.256u 0
+ 18.0u 0 18.001u 51.81n 18.005u 51.81n 18.006u 0
+ 25.8u 0 25.801u 195n 25.805u 195n 25.806u 0)
.control
set num_threads=1
save v(hs) v(hrh) v(hrl) v(xch.out) v(xch.xcore.xfb.x) v(gsw) v(flag) v(gain) v(valid) @idet[current]
* uic: the run starts from power-up with rst_n low (docs/notes/op-with-open-switches.md)
tran 1n 29.2u 0 10n uic
let vh = 0.6
meas tran v_lg0 find v(xch.out) at=1.14u
meas tran v_hg0 find v(xch.out) at=2.24u
meas tran q1 integ @idet[current] from=4.4u to=4.5u
meas tran q2 integ @idet[current] from=11.2u to=11.3u
meas tran q3 integ @idet[current] from=17.95u to=18.05u
meas tran q4 integ @idet[current] from=25.75u to=25.85u
let q1_e = q1/1.602177e-19
let q2_e = q2/1.602177e-19
let q3_e = q3/1.602177e-19
let q4_e = q4/1.602177e-19
* held levels and logic outputs at each read
meas tran hs1 avg v(hs) from=6.68u to=6.70u
meas tran hrh1 avg v(hrh) from=6.68u to=6.70u
meas tran va1 find v(valid) at=6.70u
meas tran hs2 avg v(hs) from=13.48u to=13.50u
meas tran hrl2 avg v(hrl) from=13.48u to=13.50u
meas tran va2 find v(valid) at=13.50u
meas tran hs3 avg v(hs) from=21.28u to=21.30u
meas tran hrh3 avg v(hrh) from=21.28u to=21.30u
meas tran hrl3 avg v(hrl) from=21.28u to=21.30u
meas tran fl3 find v(flag) at=21.30u
meas tran ga3 find v(gain) at=21.30u
meas tran va3 find v(valid) at=21.30u
meas tran hs4 avg v(hs) from=29.08u to=29.10u
meas tran hrh4 avg v(hrh) from=29.08u to=29.10u
meas tran hrl4 avg v(hrl) from=29.08u to=29.10u
meas tran fl4 find v(flag) at=29.10u
meas tran ga4 find v(gain) at=29.10u
meas tran va4 find v(valid) at=29.10u
* x against OUT 1 us after GSW closes in F4
meas tran tg4 when v(gsw)=0.6 rise=1 td=25.8u
meas tran xo4 find v(xch.xcore.xfb.x) at={tg4+1u}
meas tran oo4 find v(xch.out) at={tg4+1u}
let x_err_mv = 1000*abs(xo4 - oo4)
let hg_uv_e = 1e6*(hs1 - hrh1)/q1_e
let lg_uv_e = 1e6*(hs2 - hrl2)/q2_e
* each event's CDS in the gain that the logic reports
let g3 = ga3 gt vh
let g4 = ga4 gt vh
let cds3 = g3*(hs3 - hrl3) + (1 - g3)*(hs3 - hrh3)
let cds4 = g4*(hs4 - hrl4) + (1 - g4)*(hs4 - hrh4)
let exp3 = q3_e*1e-6*(g3*lg_uv_e + (1 - g3)*hg_uv_e)
let exp4 = q4_e*1e-6*(g4*lg_uv_e + (1 - g4)*hg_uv_e)
let err59_pct = 100*abs(cds3 - exp3)/exp3
let err222_pct = 100*abs(cds4 - exp4)/exp4
let worst_err_pct = err59_pct
if err222_pct gt err59_pct
  let worst_err_pct = err222_pct
end
* misses: gain frames without valid; events without flag or valid, or in the wrong gain
let misses = (va1 lt vh) + (va2 lt vh) + (fl3 lt vh) + (va3 lt vh) + g3 + (fl4 lt vh) + (va4 lt vh) + (1 - g4)
let cds59_mv = 1000*cds3
let cds222_mv = 1000*cds4
print v_lg0 v_hg0 q1_e q2_e q3_e q4_e hg_uv_e lg_uv_e cds59_mv cds222_mv err59_pct err222_pct x_err_mv
print misses worst_err_pct
.endc
.end
