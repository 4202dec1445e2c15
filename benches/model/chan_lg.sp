chan_lg: the channel in mode 10 (fixed low gain), a pedestal frame and a 2000 e- frame (model bench)
* Written as benches/hg_gain.sp: the channel (benches/channel.inc, lc_front as transistors with
* the live sequencer rtl/lc_seq.sv) in mode 10 (fixed low gain), win 12, two frames in one transient, each
* sampled at the same count after arming:
*   frame 1  no charge (pedestal)       armed at edge 39,  SS at edges 63..68, valid 69
*   frame 2  2000 e- at edge R + 43      rd seen at edge 70, so RESET at R = 73; SS at R + 63
* The charge is drawn out of DET into VDDA, 64.087n for 5 ns at half height = 2000 e-.
* CDS = HS - HRL, read at the edge where the hold ends (rd seen), over the same 20 ns.
* This is the figure that the model is compared with: no parameter of the model comes from it.
* Prints q_e (the injected charge from the source's integral), cds_ped_mv, cds_sig_mv and
* gain_uv_e = (cds_sig - cds_ped) / q_e in uV/e-.
.param win=12
.include $ROOT/benches/channel.inc
vvdda vdda 0 {vdd}
vm1 m1_s 0 {vddl}
vm0 m0_s 0 0
vrstn rstn_s 0 pwl(0 0 200n 0 201n {vddl})
* edge 73 + 43 = 116: 11.7505 us
idet det vdda pulse(0 64.087n 11.75u 1n 1n 4n)
* rd: high for one cycle around edges 70 (frame 1) and 143 (frame 2)
vrd rd_s 0 pwl(0 0 7.1u 0 7.101u {vddl} 7.2u {vddl} 7.201u 0 14.4u 0 14.401u {vddl})
.control
set num_threads=1
save v(hs) v(hrh) v(hrl) v(gain) v(valid) @idet[current]
* uic: from power-up with rst_n low (docs/notes/op-with-open-switches.md)
tran 1n 14.45u 0 10n uic
meas tran hs1 avg v(hs) from=7.15u to=7.17u
meas tran hr1 avg v(hrl) from=7.15u to=7.17u
meas tran hs2 avg v(hs) from=14.42u to=14.44u
meas tran hr2 avg v(hrl) from=14.42u to=14.44u
meas tran gain1 find v(gain) at=7.16u
meas tran gain2 find v(gain) at=14.43u
let cds1 = hs1 - hr1
let cds2 = hs2 - hr2
meas tran qdet integ @idet[current] from=11.7u to=11.8u
let q_e = qdet/1.602176634e-19
let cds_ped_mv = 1000*cds1
let cds_sig_mv = 1000*cds2
let gain_uv_e = 1e6*(cds2 - cds1)/q_e
print gain1 gain2 q_e cds_ped_mv cds_sig_mv gain_uv_e
.endc
.end
