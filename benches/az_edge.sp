az_edge: photons on both sides of the auto-zero's end, in event mode (SRH opens one edge before AZ)
* Two channels in one transient (benches/bench_chan.inc), each with its own live sequencer
* (benches/lc_seq_live_pair.spice), window 8 cycles, two frames, as benches/accept.sp:
*   frame 1  0.2 us  A and B: mode 01 fixed high gain, 600 e- at edge 43 (each one's high gain)
*                    read HS - HRH at 6.68 us
*   frame 2  7.0 us  event mode (rtl/lc_seq.sv: SRH opens at edge 36, AZ at 37, THL arms at 39)
*                    A: 600 e- at edge 36.05, 5 ns after SRH opens and 95 ns before AZ opens:
*                       in the CDS (after the high-gain reset sample). The auto-zero stores
*                       what SFO has reached when AZ opens; SFO settles in high gain with a
*                       time constant of about 60 to 100 ns, so the part not yet settled may
*                       still cross the event threshold after arming: at tt it does not, at
*                       slow_cold and fast_hot it does (fla_early = 1). Either way the photon
*                       is in the CDS, which is what is checked; then
*                       1000 e- at edge 44.5, in the armed window: flagged, and the CDS holds
*                       both (1600 e-, high gain: the pile-up is not marked)
*                    B: 1617 e- (5.9 keV) at edge 37.5, just after AZ opens and before arming:
*                       flagged at the first judged sample with its full charge
*                    read at 14.50 us
* Edge n after a release of rst_n at T is at T - 49.5 ns + n x 100 ns (frame 2: T = 7.0 us).
* Charges: current drawn out of DET into VDDA, trapezoids of 1 ns edges and 4 ns top (5 ns at
* half height); each charge is printed from the source's integral.
* Prints: misses (a gain frame without valid; A or B without flag; an event without valid or in
* low gain; 0 expected),
* worst_err_pct (A's CDS against 1600 e- and B's against 1617 e-, each times its own
* channel's high gain, the worse), erra_pct, errb_pct, hga_uv_e, hgb_uv_e, fla_early (A's flag
* just before its second photon: 1 if the first photon's unsettled part flagged it), iref_ua.
.param win=8
.include $ROOT/benches/pair.inc
* modes: A and B 01 then 00 (changed at 6.9 us, while rst_n is low)
vm1a m1a_s 0 0
vm0a m0a_s 0 pwl(0 {vddl} 6.9u {vddl} 6.901u 0)
vm1b m1b_s 0 0
vm0b m0b_s 0 pwl(0 {vddl} 6.9u {vddl} 6.901u 0)
* frame 1, edge 43: 4.4505 us (600 e- each: 19.22 nA for 5 ns at half height)
* frame 2: A 600 e- at edge 36.05 (10.5555 us) and 1000 e- (32.04 nA) at edge 44.5 (11.4005 us);
* B 1617 e- (51.81 nA) at edge 37.5 (10.7005 us)
ideta deta vdda pwl(0 0 4.45u 0 4.451u 19.22n 4.455u 19.22n 4.456u 0
+ 10.555u 0 10.556u 19.22n 10.56u 19.22n 10.561u 0 11.4u 0 11.401u 32.04n 11.405u 32.04n 11.406u 0)
idetb detb vdda pwl(0 0 4.45u 0 4.451u 19.22n 4.455u 19.22n 4.456u 0
+ 10.7u 0 10.701u 51.81n 10.705u 51.81n 10.706u 0)
.control
set num_threads=1
save v(hsa) v(hrha) v(hsb) v(hrhb) v(flaga) v(gaina) v(valida) v(flagb) v(gainb) v(validb)
+ @ideta[current] @idetb[current] i(v.xa.xcol.vmiref)
* uic: the run starts from power-up with rst_n low (docs/notes/op-with-open-switches.md)
tran 1n 14.55u 0 10n uic
let vh = 0.6
meas tran q1 integ @ideta[current] from=4.4u to=4.5u
meas tran q2 integ @idetb[current] from=4.4u to=4.5u
meas tran q3 integ @ideta[current] from=10.5u to=11.5u
meas tran q4 integ @idetb[current] from=10.65u to=10.75u
let q1_e = q1/1.602177e-19
let q2_e = q2/1.602177e-19
let q3_e = q3/1.602177e-19
let q4_e = q4/1.602177e-19
meas tran hs1 avg v(hsa) from=6.68u to=6.70u
meas tran hrh1 avg v(hrha) from=6.68u to=6.70u
meas tran va1 find v(valida) at=6.70u
meas tran hs2 avg v(hsb) from=6.68u to=6.70u
meas tran hrh2 avg v(hrhb) from=6.68u to=6.70u
meas tran va2 find v(validb) at=6.70u
* A's flag just before its second photon (edge 44.5), and at the read
meas tran fla_early find v(flaga) at=11.39u
meas tran hs3 avg v(hsa) from=14.48u to=14.50u
meas tran hrh3 avg v(hrha) from=14.48u to=14.50u
meas tran fl3 find v(flaga) at=14.50u
meas tran ga3 find v(gaina) at=14.50u
meas tran va3 find v(valida) at=14.50u
meas tran hs4 avg v(hsb) from=14.48u to=14.50u
meas tran hrh4 avg v(hrhb) from=14.48u to=14.50u
meas tran fl4 find v(flagb) at=14.50u
meas tran ga4 find v(gainb) at=14.50u
meas tran va4 find v(validb) at=14.50u
meas tran ia_a avg i(v.xa.xcol.vmiref) from=2u to=4u
let iref_ua = 1e6*ia_a
let hga_uv_e = 1e6*(hs1 - hrh1)/q1_e
let hgb_uv_e = 1e6*(hs2 - hrh2)/q2_e
let cds3 = hs3 - hrh3
let cds4 = hs4 - hrh4
let exp3 = q3_e*1e-6*hga_uv_e
let exp4 = q4_e*1e-6*hgb_uv_e
let erra_pct = 100*abs(cds3 - exp3)/exp3
let errb_pct = 100*abs(cds4 - exp4)/exp4
let worst_err_pct = erra_pct
if errb_pct gt erra_pct
  let worst_err_pct = errb_pct
end
let misses = (va1 lt vh) + (va2 lt vh) + (fl3 lt vh) + (va3 lt vh) + (ga3 gt vh) + (fl4 lt vh) + (va4 lt vh) + (ga4 gt vh)
let cdsa_mv = 1000*cds3
let cdsb_mv = 1000*cds4
let fla_early = fla_early gt vh
print iref_ua q1_e q2_e q3_e q4_e hga_uv_e hgb_uv_e cdsa_mv cdsb_mv fla_early erra_pct errb_pct
print misses worst_err_pct
.endc
.end
