* cmp_az - lc_cmp gain stage 1 in auto-zero, loop gain through its AZ switch
* The block is built here from its own sub-blocks (lc_cmp_in, lc_cmp_amp, lc_cmp_az,
* lc_cmp_out, wired as inside lc_cmp) with the loop broken at o1 between the stage-1
* output and everything it drives (AZ switch and stage 2), and a probe inserted there:
* Middlebrook's double injection, a 0 V series source vz (voltage run) and a current
* source iz into the load side (current run); T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Loading as in the channel: SFO from 1.8 V through 30 kohm with 100 fF (follower and
* hold caps), thresholds through 10 kohm, controls from lc_ls at AZ = THR = 1.
* Prints pm_deg, ugf_mhz and t0_db (loop gain at 10 Hz); a failed measure leaves no figure.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lc_cmp.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/benches/thresholds.inc

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
* VBC: diode-connected unit PMOS fed by 1 uA (stands in for lc_bias)
ibc vbc 0 1u
xmbc vbc vbc vdda vdda sg13_hv_pmos w=1u l=4u
* SFO at the reset level, through the follower's output resistance and the hold caps
vsf s0 0 1.8
rsf s0 sfo 30k
csf sfo 0 100f
* threshold sources through 10 kohm
vtr tr0 0 {vthr}
rtr tr0 vthr 10k
vtl tl0 0 {vthl}
rtl tl0 vthl 10k
vth th0 0 {vthh}
rth th0 vthh 10k
* controls at their auto-zero state, 1.2 V logic through 1 kohm into the level shifters
vazi azs 0 {vddl}
razi azs azi 1k
vtri trs 0 {vddl}
rtri trs tri 1k
vtli tli 0 0
vthi thi 0 0
xlsaz vdda vddl 0 azi az  azb  lc_ls
xlstr vdda vddl 0 tri thr thrb lc_ls
xlstl vdda vddl 0 tli thl thlb lc_ls
xlsth vdda vddl 0 thi thh thhb lc_ls

* the comparator, broken at o1
xin  vdda 0 sfo a vthr vthl vthh thr thrb thl thlb thh thhb lc_cmp_in
xamp vdda 0 a o1 vbc lc_cmp_amp
vz o1 o1y dc 0 ac 0
iz 0 o1y dc 0 ac 0
xaz  vdda 0 a o1y az azb lc_cmp_az
xout vdda vddl 0 o1y vbc cout lc_cmp_out
* COUT into a kit buffer input (the sequencer's first gate) plus wire
xbco cbuf cout vddl 0 sg13g2_buf_1
xcwc cout 0 cparasitic c=3f

.control
set num_threads=1
op
print v(a) v(o1) v(xout.o2) v(cout)
alter @vz[acmag]=1
alter @iz[acmag]=0
ac dec 40 10 10g
let vx = v(o1)
let vy = v(o1y)
setplot new
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 40 10 10g
let tv = -ac1.vx/ac1.vy
let ti = -i(vz)/(i(vz)+1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac t0_db find tdb at=10
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz t0_db
.endc
.end
