cmp_az - lc_cmp gain stage 1 in auto-zero, loop gain through its AZ switch, on the real follower
* The block is built here from its own sub-blocks (lc_cmp_in, lc_cmp_amp, lc_cmp_az,
* lc_cmp_out, wired as inside lc_cmp) with the loop broken at o1 between the stage-1
* output and everything it drives (AZ switch and stage 2), and a probe inserted there:
* Middlebrook's double injection, a 0 V series source vz (voltage run) and a current
* source iz into the load side (current run); T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Its drawn metal comes from spice/lc_cmp_est.spice (lc_cmp_metal at the extracted values): the
* comparator here is its schematic with the drawn metal, not its extraction.
* Surroundings as in the channel (spice/lc_front.spice): lc_bias fed by the column source
* (benches/column.inc) gives VBN to the comparator and VBP to the follower; SFO comes from the
* real follower lc_sf (its gate, the CSA's OUT, from a 0.8 V level through 10 kohm, the CSA's
* output as seen at low frequency), loaded by lc_sh and the SFO wire of lc_core and lc_front;
* thresholds VDDA - d through 10 kohm with 50 fF of line (benches/thresholds.inc); every
* control from an lc_ls driven at 1.2 V through 1 kohm, AZ and THR closed.
* The auto-zero holds SRH closed for part of its time (edges 31..36 of rtl/lc_seq.sv): the loop
* is measured with SRH closed (a 100 fF hold capacitor on SFO) and with it open; each figure is
* the worse of the two.
* Pins (bench only): the open hold plates HRL, HS (and HRH when SRH is open) float at DC, as
* does lc_bias's sampled VBNS with its reset switch open; each is tied (to SFO, to VBN) through
* an inductor, 1e9 H for the operating point, 1e15 H (open at every
* analysed frequency) for the .ac runs.
* Prints pm_deg, ugf_mhz and t0_db (loop gain at 10 Hz), the worse of both loads, and a_az
* (node a's auto-zero level, V), a_below_vdda (VDDA - a); a failed measure leaves no figure.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lc_bias.spice
.include $ROOT/benches/column.inc
.include $ROOT/spice/lc_sf.spice
.include $ROOT/spice/lc_sh.spice
.include $ROOT/spice/lc_cmp_est.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/benches/thresholds.inc

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
* bias: the column's 1 uA into lc_bias (reset control low: its sampled branch holds)
xcol vdda 0 iref col_iref
xbias vdda 0 iref rsth vbn vbns vcn vcp vbp lc_bias
* the CSA's output at its high-gain reset level, through 10 kohm, 1 fF of wire
vout o0 0 0.8
rout o0 out 10k
xcwout out 0 cparasitic c=1f
* the follower and its load: the three sampling switches and holds, the SFO wires of
* lc_core and lc_front (3 fF each)
xsf vdda 0 out sfo vbp lc_sf
xcwsf sfo 0 cparasitic c=6f
xsh vdda 0 sfo srl srlb srh srhb ss ssb hrl hrh hs lc_sh
xwhrl hrl 0 cparasitic c=5f
xwhrh hrh 0 cparasitic c=5f
xwhs hs 0 cparasitic c=5f
* thresholds: VDDA - d through 10 kohm with 50 fF of line each
xthr vdda 0 vthr vthl vthh col_thr
* controls, 1.2 V logic through 1 kohm into the level shifters (1 = switch closed): AZ and THR
* closed, SRH altered per load, the others open
vazi azs 0 {vddl}
razi azs azi 1k
vtri trs 0 {vddl}
rtri trs tri 1k
vtli tls 0 0
rtli tls tli 1k
vthi ths 0 0
rthi ths thi 1k
vsrhi srhs 0 {vddl}
rsrhi srhs srhi 1k
vsrli srls 0 0
rsrli srls srli 1k
vssi sss 0 0
rssi sss ssi 1k
vrsti rsts 0 0
rrsti rsts rsti 1k
xlsaz vdda vddl 0 azi az azb lc_ls
xlstr vdda vddl 0 tri thr thrb lc_ls
xlstl vdda vddl 0 tli thl thlb lc_ls
xlsth vdda vddl 0 thi thh thhb lc_ls
xlssrh vdda vddl 0 srhi srh srhb lc_ls
xlssrl vdda vddl 0 srli srl srlb lc_ls
xlsss vdda vddl 0 ssi ss ssb lc_ls
xlsrst vdda vddl 0 rsti rsth rstb lc_ls
* pins of the open hold plates (bench only, see the header)
lpl hrl sfo 1e9
lph hrh sfo 1e9
lps hs sfo 1e9
* lc_bias's sampled output VBNS (held while the reset is open; it feeds the CSA, absent here)
lpb vbns vbn 1e9

* the comparator, broken at o1, with its drawn metal at the extracted values
* (spice/lc_cmp_est.spice: schematic with the drawn metal; o1's metal on the o1y side)
xin  vdda 0 sfo a vthr vthl vthh thr thrb thl thlb thh thhb p lc_cmp_in_p
xamp vdda 0 a o1 vbn lc_cmp_amp
vz o1 o1y dc 0 ac 0
iz 0 o1y dc 0 ac 0
xaz  vdda 0 a o1y az azb dgb lc_cmp_az_dg
xout vdda vddl 0 o1y vbn cout o2 n3 lc_cmp_out_n
xcmetal vdda vddl 0 sfo vthr vthl vthh az azb thr thrb thl thlb thh thhb vbn cout a o1y p dgb o2 n3
+ lc_cmp_metal
* COUT into a kit buffer input (the sequencer's first gate) plus wire
xbco cbuf cout vddl 0 sg13g2_buf_1
xcwc cout 0 cparasitic c=3f

.control
set num_threads=1
let pm_worst = 1000
let ugf_worst = 0
let t0_worst = 1000
let nok = 0
* first SRH closed (the netlist's level), then open
foreach srhv 1 0
  alter @lpl[inductance]=1e9
  alter @lph[inductance]=1e9
  alter @lps[inductance]=1e9
  alter @lpb[inductance]=1e9
  if $srhv = 0
    alter @vsrhi[dc]=0
  end
  op
  let a_az = v(a)
  let a_below_vdda = v(vdda) - v(a)
  print a_az a_below_vdda v(o1) v(o2) v(cout) v(sfo) v(vbn)
  alter @lpl[inductance]=1e15
  alter @lph[inductance]=1e15
  alter @lps[inductance]=1e15
  alter @lpb[inductance]=1e15
  alter @vz[acmag]=1
  alter @iz[acmag]=0
  ac dec 40 10 10g
  set pv = $curplot
  alter @vz[acmag]=0
  alter @iz[acmag]=1
  ac dec 40 10 10g
  let tv = -{$pv}.v(o1)/{$pv}.v(o1y)
  let ti = -i(vz)/(i(vz)+1)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac t0 find tdb at=10
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let pm = 180 + phu
  print pm ugf t0
  let nok = nok + 1
  if pm < pm_worst
    let pm_worst = pm
  end
  if t0 < t0_worst
    let t0_worst = t0
  end
  if ugf > ugf_worst
    let ugf_worst = ugf
  end
end
if nok = 2
  let pm_deg = pm_worst
  let ugf_mhz = ugf_worst/1e6
  let t0_db = t0_worst
  print pm_deg ugf_mhz t0_db
end
.endc
.end
