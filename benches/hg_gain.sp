hg_gain: high-gain conversion gain at the held output, from a 600 e- pulse against a pedestal
* The channel (benches/channel.inc) with the live sequencer in fixed high gain (mode 1, win 12):
* two frames in one transient, each sampled at the same count after arming (R4):
*   frame 1  no charge (pedestal)       armed at edge 39,  SS at edges 63..68, valid 69
*   frame 2  600 e- at edge R + 43      rd seen at edge 70, so RESET at R = 73; SS at R + 63
* The charge is drawn out of DET into VDDA, 19.22 nA for 5 ns at half height = 600 e-.
* CDS = HS - HRH, read at the edge where the hold ends (rd seen), over the same 20 ns.
* Prints iref_ua (the IREF pin's current, uA), gain_uv_e (uV/e-), v_lg0 and v_hg0 (OUT, V, before SRL and SRH close in frame 1),
* hg0_step_mv (v_hg0 - v_lg0, what the gain switch's opening leaves on OUT),
* cds_ped_mv, cds_sig_mv and q_e (the injected charge from the source's integral).
.param win=12
.include $ROOT/benches/channel.inc
vvdda vdda 0 {vdd}
* mode 01 (fixed high gain); rst_n released at 200 ns
vm1 m1_s 0 0
vm0 m0_s 0 {vddl}
vrstn rstn_s 0 pwl(0 0 200n 0 201n {vddl})
* edge 73 + 43 = 116: 11.7505 us
idet det vdda pulse(0 19.22n 11.75u 1n 1n 4n)
* rd: high for one cycle around edges 70 (frame 1) and 143 (frame 2)
vrd rd_s 0 pwl(0 0 7.1u 0 7.101u {vddl} 7.2u {vddl} 7.201u 0 14.4u 0 14.401u {vddl})
.control
set num_threads=1
save v(hs) v(hrh) v(hrl) v(xch.out) v(flag) v(gain) v(valid) @idet[current] v(xch.sfo) i(v.xcol.vmiref)
* uic: the run starts from power-up (all nodes at 0 V, supplies on), with rst_n low, so the
* sequencer's reset state (RST and GSW closed) sets the operating point; see
* docs/notes/op-with-open-switches.md
tran 1n 14.45u 0 10n uic
* edge n at 150.5n + n*100n; OUT levels just before SRL (edge 10) and SRH (edge 21) close
meas tran v_lg0 find v(xch.out) at=1.14u
meas tran v_hg0 find v(xch.out) at=2.24u
meas tran hs1 avg v(hs) from=7.15u to=7.17u
meas tran hrh1 avg v(hrh) from=7.15u to=7.17u
meas tran hs2 avg v(hs) from=14.42u to=14.44u
meas tran hrh2 avg v(hrh) from=14.42u to=14.44u
let cds1 = hs1 - hrh1
let cds2 = hs2 - hrh2
meas tran qdet integ @idet[current] from=11.7u to=11.8u
let q_e = qdet/1.602177e-19
let cds_ped_mv = 1000*cds1
let cds_sig_mv = 1000*cds2
let gain_uv_e = 1e6*(cds2 - cds1)/q_e
let hg0_step_mv = 1000*(v_hg0 - v_lg0)
* the bias pin's current from the column source (benches/column.inc), settled in frame 1
meas tran iref_a avg i(v.xcol.vmiref) from=5u to=7u
let iref_ua = 1e6*iref_a
print iref_ua
print v_lg0 v_hg0 hg0_step_mv cds_ped_mv cds_sig_mv q_e gain_uv_e
.endc
.end
