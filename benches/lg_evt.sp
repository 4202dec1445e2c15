lg_evt: event mode above the high gain's range: 30 and 40 keV events, each against its own low gain
* Two channels in one transient (benches/bench_chan.inc), each with its own live sequencer
* (benches/lc_seq_live_pair.spice), window 8 cycles, two frames, as benches/accept.sp:
*   frame 1  0.2 us   A and B: mode 10 fixed low gain, 2000 e- at edge 43 (each one's low gain)
*                     read HS - HRL at 6.68 us
*   frame 2  7.0 us   A: mode 00 event,  8219 e- (30 keV at 3.65 eV/e-) at edge 42.5
*                     B: mode 00 event, 10959 e- (40 keV) at edge 42.5
*                     read at 14.50 us
* In event mode the high gain saturates on such a charge (OUT runs to the CSA's upper limit
* and DET leaves its virtual ground); the high-threshold check closes the gain switch, C2 takes
* its share, the loop closes again and OUT settles to the charge over C1 + C2. The charge on
* DET's node is kept meanwhile (no junction or switch conducts), so each event must land, in
* low gain, within 3 % of its charge times its own channel's low gain.
* Charges: current drawn out of DET into VDDA, trapezoids of 1 ns edges and 4 ns top (5 ns at
* half height); each charge is printed from the source's integral (q1_e .. q4_e).
* Prints: misses (a gain frame without valid; an event without flag or valid, or in high gain;
* 0 expected), worst_err_pct (the worse of err30_pct and err40_pct: each event's low-gain CDS
* against its charge times its own channel's low gain), lga_uv_e, lgb_uv_e, cds30_mv,
* cds40_mv, out_max_v (A's highest OUT in frame 2: how far the high gain ran), iref_ua.
.param win=8
.include $ROOT/benches/pair.inc
* modes: A and B 10 then 00 (changed at 6.9 us, while rst_n is low)
vm1a m1a_s 0 pwl(0 {vddl} 6.9u {vddl} 6.901u 0)
vm0a m0a_s 0 0
vm1b m1b_s 0 pwl(0 {vddl} 6.9u {vddl} 6.901u 0)
vm0b m0b_s 0 0
* frame 1, edge 43: 4.4505 us (2000 e- each); frame 2, edge 42.5: 11.2005 us
* (A 30 keV = 8219 e-: 263.3 nA; B 40 keV = 10959 e-: 351.1 nA, 5 ns at half height)
ideta deta vdda pwl(0 0 4.45u 0 4.451u 64.09n 4.455u 64.09n 4.456u 0
+ 11.2u 0 11.201u 263.3n 11.205u 263.3n 11.206u 0)
idetb detb vdda pwl(0 0 4.45u 0 4.451u 64.09n 4.455u 64.09n 4.456u 0
+ 11.2u 0 11.201u 351.1n 11.205u 351.1n 11.206u 0)
.control
set num_threads=1
save v(hsa) v(hrla) v(hsb) v(hrlb) v(xa.xch.out) v(flaga) v(gaina) v(valida) v(flagb) v(gainb)
+ v(validb) @ideta[current] @idetb[current] i(v.xa.xcol.vmiref) i(v.xb.xcol.vmiref)
* uic: the run starts from power-up with rst_n low (docs/notes/op-with-open-switches.md)
tran 1n 14.55u 0 10n uic
let vh = 0.6
meas tran q1 integ @ideta[current] from=4.4u to=4.5u
meas tran q2 integ @idetb[current] from=4.4u to=4.5u
meas tran q3 integ @ideta[current] from=11.15u to=11.25u
meas tran q4 integ @idetb[current] from=11.15u to=11.25u
let q1_e = q1/1.602177e-19
let q2_e = q2/1.602177e-19
let q3_e = q3/1.602177e-19
let q4_e = q4/1.602177e-19
meas tran hs1 avg v(hsa) from=6.68u to=6.70u
meas tran hrl1 avg v(hrla) from=6.68u to=6.70u
meas tran va1 find v(valida) at=6.70u
meas tran hs2 avg v(hsb) from=6.68u to=6.70u
meas tran hrl2 avg v(hrlb) from=6.68u to=6.70u
meas tran va2 find v(validb) at=6.70u
meas tran hs3 avg v(hsa) from=14.48u to=14.50u
meas tran hrl3 avg v(hrla) from=14.48u to=14.50u
meas tran fl3 find v(flaga) at=14.50u
meas tran ga3 find v(gaina) at=14.50u
meas tran va3 find v(valida) at=14.50u
meas tran hs4 avg v(hsb) from=14.48u to=14.50u
meas tran hrl4 avg v(hrlb) from=14.48u to=14.50u
meas tran fl4 find v(flagb) at=14.50u
meas tran ga4 find v(gainb) at=14.50u
meas tran va4 find v(validb) at=14.50u
meas tran out_max_v max v(xa.xch.out) from=11.2u to=14.5u
meas tran ia_a avg i(v.xa.xcol.vmiref) from=2u to=4u
let iref_ua = 1e6*ia_a
let lga_uv_e = 1e6*(hs1 - hrl1)/q1_e
let lgb_uv_e = 1e6*(hs2 - hrl2)/q2_e
let cds3 = hs3 - hrl3
let cds4 = hs4 - hrl4
let exp3 = q3_e*1e-6*lga_uv_e
let exp4 = q4_e*1e-6*lgb_uv_e
let err30_pct = 100*abs(cds3 - exp3)/exp3
let err40_pct = 100*abs(cds4 - exp4)/exp4
let worst_err_pct = err30_pct
if err40_pct gt err30_pct
  let worst_err_pct = err40_pct
end
* misses: gain frames without valid; events without flag or valid, or in high gain (gain low)
let misses = (va1 lt vh) + (va2 lt vh) + (fl3 lt vh) + (va3 lt vh) + (ga3 lt vh) + (fl4 lt vh) + (va4 lt vh) + (ga4 lt vh)
let cds30_mv = 1000*cds3
let cds40_mv = 1000*cds4
print iref_ua q1_e q2_e q3_e q4_e lga_uv_e lgb_uv_e cds30_mv cds40_mv out_max_v err30_pct err40_pct
print misses worst_err_pct
.endc
.end
