lg_lin: low-gain linearity, a staircase of nine equally spaced charges from 0 to 40 keV in one frame
* The channel (benches/channel.inc) with the live sequencer in fixed low gain (mode 10, win 15):
* after arming (edge 39, 4.05 us) eight equal charges of 1369.875 e- (10959 e- / 8, 40 keV in
* silicon in all) arrive 300 ns apart from edge 41 (4.25 us); the follower's output SFO, which the
* sampling switches take, is read 50 ns before the first charge and 250 ns after each one (20 ns
* averages), so the nine points are 0, 1369.875, ..., 10959 e-. The channel's CDS of a point is
* SFO there minus SFO before the first charge (the reset level that CRL holds is SFO's level
* then). SS then samples the last point (edges 66..71) and the frame's held CDS HS - HRL is read
* after valid (7.40 us): held_cds_mv against sfo_cds_mv, the same step through the hold.
* Why one frame: nine frames would take 60 us of transient; the staircase holds the CSA and the
* follower at each of the nine levels for 250 ns, far longer than their settling (tens of ns).
* Writes lg_points.txt (charge_e cds_v, nine lines) into the run folder for
* benches/lg_lin_post.py, which prints inl_pct_fs and lg_gain_uv_e.
* Prints q_total_e (the source's integral over the staircase, against 10959 e-), sfo_cds_mv,
* held_cds_mv, v_out_top (OUT at the last point, V).
* Charges: current drawn out of DET into VDDA, 43.895 nA for 5 ns at half height (1 ns edges).
.param win=15
.include $ROOT/benches/channel.inc
vvdda vdda 0 {vdd}
* mode 10 (fixed low gain); rst_n released at 200 ns; rd stays low (the hold keeps the samples)
vm1 m1_s 0 {vddl}
vm0 m0_s 0 0
vrstn rstn_s 0 pwl(0 0 200n 0 201n {vddl})
vrd rd_s 0 0
.param ia=43.895n
idet det vdda pwl(0 0
+ 4.250u 0 4.251u {ia} 4.255u {ia} 4.256u 0
+ 4.550u 0 4.551u {ia} 4.555u {ia} 4.556u 0
+ 4.850u 0 4.851u {ia} 4.855u {ia} 4.856u 0
+ 5.150u 0 5.151u {ia} 5.155u {ia} 5.156u 0
+ 5.450u 0 5.451u {ia} 5.455u {ia} 5.456u 0
+ 5.750u 0 5.751u {ia} 5.755u {ia} 5.756u 0
+ 6.050u 0 6.051u {ia} 6.055u {ia} 6.056u 0
+ 6.350u 0 6.351u {ia} 6.355u {ia} 6.356u 0)
.control
set num_threads=1
* the sequencer's d_cosim sets trtol to 1; 7 is ngspice's own default for analog circuits
* (docs/notes/slow-channel-bench.md: differences of levels agree within 0.03 %)
set xtrtol=7
save v(xch.sfo) v(xch.out) v(hs) v(hrl) v(valid) v(gain) @idet[current]
+ i(v.xcol.vmiref)
* uic: the run starts from power-up with rst_n low (docs/notes/op-with-open-switches.md)
tran 1n 7.45u 0 10n uic
meas tran qtot integ @idet[current] from=4.2u to=6.6u
let q_total_e = qtot/1.602177e-19
meas tran s0 avg v(xch.sfo) from=4.18u to=4.20u
meas tran s1 avg v(xch.sfo) from=4.48u to=4.50u
meas tran s2 avg v(xch.sfo) from=4.78u to=4.80u
meas tran s3 avg v(xch.sfo) from=5.08u to=5.10u
meas tran s4 avg v(xch.sfo) from=5.38u to=5.40u
meas tran s5 avg v(xch.sfo) from=5.68u to=5.70u
meas tran s6 avg v(xch.sfo) from=5.98u to=6.00u
meas tran s7 avg v(xch.sfo) from=6.28u to=6.30u
meas tran s8 avg v(xch.sfo) from=6.58u to=6.60u
meas tran v_out_top avg v(xch.out) from=6.58u to=6.60u
meas tran hs9 avg v(hs) from=7.38u to=7.40u
meas tran hrl9 avg v(hrl) from=7.38u to=7.40u
meas tran va9 find v(valid) at=7.40u
meas tran ga9 find v(gain) at=7.40u
let sfo_cds_mv = 1000*(s8 - s0)
let held_cds_mv = 1000*(hs9 - hrl9)
meas tran iref_a avg i(v.xcol.vmiref) from=2u to=4u
let iref_ua = 1e6*iref_a
print iref_ua
print q_total_e v_out_top va9 ga9
* a frame that did not end with valid in low gain leaves no points and no figures
if va9 < 0.6 | ga9 < 0.6
  echo lg_lin: the frame did not end with valid in low gain: no points written
else
  let dq = 10959/8
  echo "# lg_lin: charge_e cds_v (SFO minus SFO before the first charge), written by benches/lg_lin.sp" > lg_points.txt
  let q = 0
  let c = s0 - s0
  echo "$&q $&c" >> lg_points.txt
  let q = dq
  let c = s1 - s0
  echo "$&q $&c" >> lg_points.txt
  let q = 2*dq
  let c = s2 - s0
  echo "$&q $&c" >> lg_points.txt
  let q = 3*dq
  let c = s3 - s0
  echo "$&q $&c" >> lg_points.txt
  let q = 4*dq
  let c = s4 - s0
  echo "$&q $&c" >> lg_points.txt
  let q = 5*dq
  let c = s5 - s0
  echo "$&q $&c" >> lg_points.txt
  let q = 6*dq
  let c = s6 - s0
  echo "$&q $&c" >> lg_points.txt
  let q = 7*dq
  let c = s7 - s0
  echo "$&q $&c" >> lg_points.txt
  let q = 8*dq
  let c = s8 - s0
  echo "$&q $&c" >> lg_points.txt
  print sfo_cds_mv held_cds_mv
end
.endc
.end
