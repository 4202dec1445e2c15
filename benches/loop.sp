loop - charge amplifier loop gain in low gain and under reset, with its real load
* lc_core is built here from its sub-blocks (lc_csa, lc_fb, lc_sf and lc_core_metal, the drawn metal,
* wired as inside lc_core) with the loop broken at OUT between lc_csa's output (node o) and
* everything it drives (node oy: lc_fb, lc_sf, the wire), and a probe inserted there, as
* benches/cmp_az.sp does: Middlebrook's double injection, a 0 V series source vz (voltage run)
* and a current source iz into the load side (current run); T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Around it, the channel as in lc_front: lc_bias from the column source (benches/column.inc), the
* detector's 4 fF from DET to VDDA, lc_sh, lc_cmp with THR closed and AZ open (its state while
* the reset is on and while SRL samples), built from its sub-blocks so that its node a can be
* pinned (below), COUT into a kit buffer, thresholds through 10 kohm with 50 fF of line, nine
* lc_ls driven at 1.2 V logic levels through 1 kohm, and the wire loads of lc_front.
* Follower loads: each loop is measured with SRL closed (one 100 fF hold capacitor through its
* sampling switch) and with all three sampling switches open (the sequence's reset state, and
* low gain before SRL and before SS); the lighter load gives the smaller margin (the
* follower's input looks less capacitive to OUT). Each figure is the worse of the two.
* Sequence of the run:
*   1. transient with SRL closed: reset on (RST and GSW closed), RST released at 0.5 us with
*      a 1 ns edge, as in the channel; OUT is read under reset at 0.45 us (v_rst) and in low
*      gain at 1.5 us (v_lg0)
*   2. reset loop: RSTB low, GSW closed; the operating point is set by the closed reset switch
*   3. low-gain loop: RSTB high, GSW closed; IN floats at DC, so a bench-only servo holds OUT
*      at v_lg0 (below)
* op_error_mv = 1000 * |OUT(op) - OUT(transient)|, worst of the four operating points; above
* 10 mV the run prints no phase margin.
* DC servo (bench only): esin and esv make v(m) = v(det) + g * (v(oy) - v(tgt)), which drives
* DET (the CSA's input IN) through an inductor lsv and 1 Mohm. At DC the inductor is a short,
* so the servo carries the input's leakage with an error of 1 Mohm * I_leak / g, about 1 uV
* per fA (through 1e15 ohm, 1 fA would cost 1 V at IN), and 1 Mohm keeps it from forcing the
* input junctions: a 1 uA wrong point would need 1000 V of OUT error. For the transient and
* the reset loop g = 0: v(m) follows DET and the servo carries no current at DC or AC. In
* low gain g = 1e-3: its own loop gain, about g / (w^2 * L * (C1 + C2)), is about -140 dB at
* 10 Hz with L = 1e15 H (it crosses 0 dB near 3 mHz); a further low-gain run injects at vsv
* and prints it (servo_db, at the lowest analysed frequency, 10 Hz); at -40 dB or above the
* run prints no low-gain margin.
* Pins (bench only): node a of the comparator floats with AZ open, the hold plates with their
* switches open; each is tied at DC through an inductor to the level it last took (a to o1,
* the trip point that the auto-zero stores; HRL, HRH and HS to SFO). Without them these
* nodes float on sub-fA leakage and gmin stepping fails.
* Inductors: 1e9 H in the netlist, for the transient (at 1e12 H its first step fails at
* fast_hot); altered to 1e15 H before the operating points and the .ac runs, where they are
* open at every analysed frequency (1e15 H is 6e16 ohm at 10 Hz).
* Prints: pm_reset_deg and ugf_reset_mhz (the worse of both loads), pm_reset_hold_deg and
* pm_reset_open_deg (each load), t0_reset_db (loop gain at 10 Hz) and a0_reset_db (lc_csa's
* own gain v(o)/v(det) at 10 Hz, from the voltage run), both with SRL closed; the same for low
* gain (pm_lg_deg, ugf_lg_mhz, pm_lg_hold_deg, pm_lg_open_deg, t0_lg_db, a0_lg_db); v_rst,
* v_lg0 (V), op_error_mv, servo_db; a0_db (lc_csa's own gain in low gain at 10 Hz, = a0_lg_db)
* and csa_vsat_min_mv (the least Vds - Vdsat of the CSA's four devices at OUT = V_LG0). A failed measure leaves no margin: every printed margin
* rests on vectors that the lines before it made, and the conditions that gate it are false
* when one of those is missing.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lc_bias.spice
.include $ROOT/benches/column.inc
.include $ROOT/spice/lc_core_est.spice
.include $ROOT/spice/lc_sh.spice
.include $ROOT/spice/lc_cmp_est.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/benches/thresholds.inc

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
* bias current and the detector
xcol vdda 0 iref col_iref
xbias vdda 0 iref rst_h vbn vbns vcn vcp vbp lc_bias
cdet det vdda 4f
* thresholds VDDA - d (benches/thresholds.inc) through 10 kohm, 50 fF of line each
xthr vdda 0 vthr vthl vthh col_thr

* controls, 1.2 V logic through 1 kohm into the level shifters (1 = switch closed).
* RST: the transient uses the pwl (on, released at 0.5 us); .op and .ac use the dc value,
* on for the reset loop and altered to 0 for the low-gain loop. SRL: altered per load.
vrst rst_s 0 dc {vddl} pwl(0 {vddl} 0.5u {vddl} 0.501u 0)
rrst rst_s rst 1k
vgsw gsw_s 0 {vddl}
rgsw gsw_s gsw 1k
vsrl srl_s 0 {vddl}
rsrl srl_s srl 1k
vsrh srh_s 0 0
rsrh srh_s srh 1k
vss ss_s 0 0
rss ss_s ss 1k
vaz az_s 0 0
raz az_s az 1k
vthr thr_s 0 {vddl}
rthr thr_s thr 1k
vthl thl_s 0 0
rthl thl_s thl 1k
vthh thh_s 0 0
rthh thh_s thh 1k
xlsrst vdda vddl 0 rst rst_h rst_b lc_ls
xlsgsw vdda vddl 0 gsw gsw_h gsw_b lc_ls
xlssrl vdda vddl 0 srl srl_h srl_b lc_ls
xlssrh vdda vddl 0 srh srh_h srh_b lc_ls
xlsss vdda vddl 0 ss ss_h ss_b lc_ls
xlsaz vdda vddl 0 az az_h az_b lc_ls
xlsthr vdda vddl 0 thr thr_h thr_b lc_ls
xlsthl vdda vddl 0 thl thl_h thl_b lc_ls
xlsthh vdda vddl 0 thh thh_h thh_b lc_ls

* lc_core, broken at OUT
xcsa vdda 0 det o vbns vcn vcp d1 n1 lc_csa
vz o oy dc 0 ac 0
iz 0 oy dc 0 ac 0
xfb vdda 0 det oy rst_b gsw_h gsw_b x lc_fb
xsf vdda 0 oy sfo vbp lc_sf
* the core's drawn metal (spice/lc_core_est.spice: C1, C2, the reset coupling, wire loads),
* on the load side of the break
xmetal vdda 0 det oy sfo rst_b gsw_h vbns vcn x d1 n1 lc_core_metal

* the follower's load: the three sampling switches and hold capacitors
xsh vdda 0 sfo srl_h srl_b srh_h srh_b ss_h ss_b hrl hrh hs lc_sh
* the comparator, from its sub-blocks as inside lc_cmp, with its drawn metal at the extracted
* values (spice/lc_cmp_est.spice: schematic with the drawn metal)
xcin vdda 0 sfo a vthr vthl vthh thr_h thr_b thl_h thl_b thh_h thh_b cp lc_cmp_in_p
xcamp vdda 0 a o1 vbn lc_cmp_amp
xcaz vdda 0 a o1 az_h az_b cdgb lc_cmp_az_dg
xcout vdda vddl 0 o1 vbn cout co2 cn3 lc_cmp_out_n
xcmetal vdda vddl 0 sfo vthr vthl vthh az_h az_b thr_h thr_b thl_h thl_b thh_h thh_b vbn cout a o1 cp
+ cdgb co2 cn3 lc_cmp_metal
* pins, bench only (see the header): a at the auto-zero level, the hold plates at SFO
lpa o1 a 1e9
lpl hrl sfo 1e9
lph hrh sfo 1e9
lps hs sfo 1e9
* the CSA load's sampled bias VBNS (lc_bias), held once the reset opens: tied to VBN
lpb vbns vbn 1e9
* COUT into a kit buffer (the sequencer's input) plus wire
xbco cbuf cout vddl 0 sg13g2_buf_1
xcwc cout 0 cparasitic c=5f

* wire loads between the blocks, as in lc_front
xcwsfo sfo 0 cparasitic c=3f
xcwvbn vbn 0 cparasitic c=2f
xcwvcn vcn 0 cparasitic c=2f
xcwvcp vcp 0 cparasitic c=2f
xcwvbp vbp 0 cparasitic c=2f
xcwrsth rst_h 0 cparasitic c=1.5f
xcwvbns vbns 0 cparasitic c=2f
xcwrstb rst_b 0 cparasitic c=1.5f
xcwgswh gsw_h 0 cparasitic c=1.5f
xcwgswb gsw_b 0 cparasitic c=1.5f
xcwsrlh srl_h 0 cparasitic c=1.5f
xcwsrlb srl_b 0 cparasitic c=1.5f
xcwsrhh srh_h 0 cparasitic c=1.5f
xcwsrhb srh_b 0 cparasitic c=1.5f
xcwssh ss_h 0 cparasitic c=1.5f
xcwssb ss_b 0 cparasitic c=1.5f
xcwazh az_h 0 cparasitic c=1.5f
xcwazb az_b 0 cparasitic c=1.5f
xcwthrh thr_h 0 cparasitic c=1.5f
xcwthrb thr_b 0 cparasitic c=1.5f
xcwthlh thl_h 0 cparasitic c=1.5f
xcwthlb thl_b 0 cparasitic c=1.5f
xcwthhh thh_h 0 cparasitic c=1.5f
xcwthhb thh_b 0 cparasitic c=1.5f

* bench-only DC servo of OUT (see the header); g = 0 until the low-gain loop
vtgt tgt 0 dc 0
esin m1 0 det 0 1
esv m m1 oy tgt 0
vsv m m2 dc 0 ac 0
lsv m2 k 1e9
rsv k det 1meg

.control
set num_threads=1
save v(o) v(oy) v(det) v(m2) i(vz) i(v.xcol.vmiref)
* Each analysis makes a plot; its name is kept in a variable ($curplot) and its vectors are
* read back as {$name}.vector.
* 1. transient from the reset state's operating point, SRL closed; a 1 ns print step (the
*    solver's first step follows it): with 0.1 ns the run stopped at 2 ps with 'timestep too
*    small' at fast_hot once lc_bias was extracted (at the floating body net of its rppd)
tran 1n 1.5u 0 2n
meas tran v_rst find v(o) at=0.45u
meas tran v_lg0 find v(o) at=1.5u
set p_tran = $curplot
* the servo's and the pins' inductors, open at every analysed frequency from here on
alter @lsv[inductance]=1e15
alter @lpa[inductance]=1e15
alter @lpl[inductance]=1e15
alter @lph[inductance]=1e15
alter @lps[inductance]=1e15
alter @lpb[inductance]=1e15

* 2a. reset loop, SRL closed
op
let op_err_mv = 1000*abs(v(o) - {$p_tran}.v_rst)
set p_op_rh = $curplot
let iref_ua = 1e6*i(v.xcol.vmiref)
print iref_ua
alter @vz[acmag]=1
alter @iz[acmag]=0
ac dec 40 10 10g
let tv = -v(o)/v(oy)
let adb = db(v(o)/v(det))
meas ac a0_reset_db find adb at=10
set p_v = $curplot
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 40 10 10g
let ti = -i(vz)/(i(vz)+1)
let tl = ({$p_v}.tv*ti - 1)/({$p_v}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac t0_reset_db find tdb at=10
meas ac ugf_rh when tdb=0 fall=1
meas ac ph_rh find tph when tdb=0 fall=1
set p_rh = $curplot

* 2b. reset loop, all sampling switches open
alter @iz[acmag]=0
alter @vsrl[dc]=0
op
let op_err_mv = 1000*abs(v(o) - {$p_tran}.v_rst)
set p_op_ro = $curplot
alter @vz[acmag]=1
ac dec 40 10 10g
let tv = -v(o)/v(oy)
set p_v = $curplot
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 40 10 10g
let ti = -i(vz)/(i(vz)+1)
let tl = ({$p_v}.tv*ti - 1)/({$p_v}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_ro when tdb=0 fall=1
meas ac ph_ro find tph when tdb=0 fall=1
set p_ro = $curplot

* 3a. low-gain loop, all sampling switches open: reset released, servo on at the
* transient's level
alter @iz[acmag]=0
alter @vrst[dc]=0
alter @vtgt[dc]={$p_tran}.v_lg0
set gservo = 1e-3
alter @esv[gain]=$gservo
op
let op_err_mv = 1000*abs(v(o) - {$p_tran}.v_lg0)
set p_op_lo = $curplot
alter @vz[acmag]=1
ac dec 40 10 10g
let tv = -v(o)/v(oy)
set p_v = $curplot
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 40 10 10g
let ti = -i(vz)/(i(vz)+1)
let tl = ({$p_v}.tv*ti - 1)/({$p_v}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_lo when tdb=0 fall=1
meas ac ph_lo find tph when tdb=0 fall=1
set p_lo = $curplot

* 3b. low-gain loop, SRL closed
alter @iz[acmag]=0
let vlogic = @vddl[dc]
alter @vsrl[dc]=vlogic
op
let op_err_mv = 1000*abs(v(o) - {$p_tran}.v_lg0)
set p_op_lh = $curplot
* saturation margins of the four CSA devices at OUT = V_LG0, the lowest OUT of operation
* (PSP's vsat = Vds - Vdsat, by magnitude for the PMOS), and the least of them
let vs_amp = @n.xcsa.xmamp.nsg13_hv_pmos[vsat]
let vs_cas = @n.xcsa.xmcas.nsg13_hv_pmos[vsat]
let vs_casn = @n.xcsa.xmcasn.nsg13_hv_nmos[vsat]
let vs_load = @n.xcsa.xmload.nsg13_hv_nmos[vsat]
let va = (vs_amp + vs_cas - abs(vs_amp - vs_cas))/2
let vb = (vs_casn + vs_load - abs(vs_casn - vs_load))/2
let csa_vsat_min_mv = 1000*(va + vb - abs(va - vb))/2
alter @vz[acmag]=1
ac dec 40 10 10g
let tv = -v(o)/v(oy)
let adb = db(v(o)/v(det))
meas ac a0_lg_db find adb at=10
set p_v = $curplot
set p_a0 = $curplot
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 40 10 10g
let ti = -i(vz)/(i(vz)+1)
let tl = ({$p_v}.tv*ti - 1)/({$p_v}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac t0_lg_db find tdb at=10
meas ac ugf_lh when tdb=0 fall=1
meas ac ph_lh find tph when tdb=0 fall=1
set p_lh = $curplot

* 3c. the servo's own loop gain, voltage injection at vsv: the returned signal v(m) - v(det)
* is g * v(oy) exactly (esin and esv are ideal), taken so because the difference of v(m) and
* v(det) falls under the solver's precision. It falls as 1/f^2, so 10 Hz is its largest in
* the band.
alter @iz[acmag]=0
alter @vsv[acmag]=1
ac dec 10 10 1k
let ts = mag($gservo*v(oy)/(v(m2) - v(det)))
meas ac servo_mag find ts at=10
let servo_db = 20*log10(servo_mag)

* figures: a measure that failed above left its vector undefined; a line that uses it gives an
* ngspice error (which voids the run) and a condition on it is false, so no margin is printed.
* max(a, b) = (a + b + |a - b|)/2 and min(a, b) = (a + b - |a - b|)/2 are undefined unless both
* a and b are.
let ea = {$p_op_rh}.op_err_mv
let eb = {$p_op_ro}.op_err_mv
let ec = {$p_op_lo}.op_err_mv
let ed = {$p_op_lh}.op_err_mv
let eab = (ea + eb + abs(ea - eb))/2
let ecd = (ec + ed + abs(ec - ed))/2
let op_error_mv = (eab + ecd + abs(eab - ecd))/2
* each margin taken into -180 .. 180 deg: cph starts from the loop gain's angle at 10 Hz, which
* lies near +-180 deg when the loop gain is nearly real there, so that the same crossover could
* read 360 deg apart (the comparator's drawn metal with the bench's 1e9 H pins did it: -248.3
* for 111.7 deg)
let pm_reset_hold_deg = 180 + {$p_rh}.ph_rh
let pm_reset_open_deg = 180 + {$p_ro}.ph_ro
let pm_lg_hold_deg = 180 + {$p_lh}.ph_lh
let pm_lg_open_deg = 180 + {$p_lo}.ph_lo
let pm_reset_hold_deg = pm_reset_hold_deg - 360*floor((pm_reset_hold_deg + 180)/360)
let pm_reset_open_deg = pm_reset_open_deg - 360*floor((pm_reset_open_deg + 180)/360)
let pm_lg_hold_deg = pm_lg_hold_deg - 360*floor((pm_lg_hold_deg + 180)/360)
let pm_lg_open_deg = pm_lg_open_deg - 360*floor((pm_lg_open_deg + 180)/360)
let pa = pm_reset_hold_deg
let pb = pm_reset_open_deg
let pm_reset_deg = (pa + pb - abs(pa - pb))/2
let pa = pm_lg_hold_deg
let pb = pm_lg_open_deg
let pm_lg_deg = (pa + pb - abs(pa - pb))/2
* the crossover of the load that gives the smaller margin
let ugf_reset_mhz = {$p_rh}.ugf_rh/1e6
if pm_reset_open_deg < pm_reset_hold_deg
  let ugf_reset_mhz = {$p_ro}.ugf_ro/1e6
end
let ugf_lg_mhz = {$p_lh}.ugf_lh/1e6
if pm_lg_open_deg < pm_lg_hold_deg
  let ugf_lg_mhz = {$p_lo}.ugf_lo/1e6
end
let a0_db = {$p_a0}.a0_lg_db
let csa_vsat_min_mv = {$p_op_lh}.csa_vsat_min_mv
print a0_db csa_vsat_min_mv
print op_error_mv servo_db
if op_error_mv <= 10
  print pm_reset_deg ugf_reset_mhz pm_reset_hold_deg pm_reset_open_deg
  if servo_db < -40
    print pm_lg_deg ugf_lg_mhz pm_lg_hold_deg pm_lg_open_deg
  else
    echo "loop: no low-gain margin, the servo's own loop gain is not under -40 dB at 10 Hz"
  end
else
  echo "loop: no margin, an operating point is not within 10 mV of the transient's level"
end
.endc
.end
