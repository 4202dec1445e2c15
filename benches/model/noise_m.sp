noise_m: lc_bias + lc_core, high-gain noise at SFO for the channel model's noise split (model bench)
* lc_core (the drawn core, extracted under signoff) with lc_bias, biased from the column source
* (benches/column.inc, 1 uA at the pin); a 4 fF detector from DET to VDDA; RST and GSW at 1.2 V
* levels (1 ns edges) through 1 kohm into two lc_ls as in the channel. SFO carries what it drives
* in the channel while the signal is sampled: the signal hold capacitor (kit MIM 8.1 x 8.1 um on
* VDDA, as in lc_sh), the comparator's 42 fF Cc (kit MIM 5.2 x 5.2 um on VDDA) and 3 fF of wire.
* 1. Transient from power-up (uic): RST opens at 2 us, GSW at 3 us; the levels of OUT, DET, x
*    and VBNS are averaged over 4.8..5.0 us.
* 2. Operating point in that state, with DET held by a DC servo on OUT and x and VBNS pinned at
*    their transient levels, each through 1e26 H (a short at DC, an open at every analysed
*    frequency), as benches/noise.sp does and for the same reasons.
* 3. .noise at SFO under `set sqrnoise`, 1 Hz .. 10 GHz, 20 points a decade; written for the
*    bench's script: noise_m_onoise.txt (V/sqrt(Hz)) and noise_m_sources.raw (every source).
* 4. Gain to SFO: .ac of a unit current out of DET; gain_v_e = |v(sfo)| 2 pi f q at 3.16 kHz.
* Prints op_error_mv (at most 10, else no figures), gain_v_e, gain_flat_pct, temp_c and
* hold_c_f (the signal hold's cap_cmim at the corner, F, as lc_sh's: 8.1 x 8.1 um).
.include $ROOT/spice/lc_bias.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/benches/column.inc
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
cdet det vdda 4f
xcol vdda 0 iref col_iref
xbias vdda 0 iref rst_h vbn vbns vcn vcp vbp lc_bias
vcrst rst_s 0 dc 0 pwl(0 {vddl} 2u {vddl} 2.001u 0)
vcgsw gsw_s 0 dc 0 pwl(0 {vddl} 3u {vddl} 3.001u 0)
rrst rst_s rst 1k
rgsw gsw_s gsw 1k
xlsrst vdda vddl 0 rst rst_h rst_b lc_ls
xlsgsw vdda vddl 0 gsw gsw_h gsw_b lc_ls
xwrsth rst_h 0 cparasitic c=1.5f
xwrstb rst_b 0 cparasitic c=1.5f
xwgswh gsw_h 0 cparasitic c=1.5f
xwgswb gsw_b 0 cparasitic c=1.5f
xcore vdda 0 det out sfo rst_b gsw_h gsw_b vbns vcn vcp vbp lc_core
xhold sfo vdda cap_cmim w=8.1u l=8.1u
xccmp sfo vdda cap_cmim w=5.2u l=5.2u
xwsfo sfo 0 cparasitic c=3f
idet det vdda dc 0 ac 1
vtgt tgt 0 dc 0.9 ac 0
vdet0 det0 0 dc 2.3
eservo es det0 out tgt 0.5
lservo es det 1e26
vpx px 0 dc 0.9
lpx px xcore.x 1e26
vpbs pbs 0 dc 0.6
lpbs pbs vbns 1e26
btemp ptemp 0 v=temper
.control
set num_threads=1
set ok = 1
save v(out) v(det) v(xcore.x) v(vbns)
tran 1n 5u 0 10n uic
set tranplot = $curplot
meas tran out_t avg v(out) from=4.8u to=5u
meas tran det_t avg v(det) from=4.8u to=5u
meas tran x_t avg v(xcore.x) from=4.8u to=5u
meas tran vbns_t avg v(vbns) from=4.8u to=5u
alter vtgt dc = out_t
alter vdet0 dc = det_t
alter vpx dc = x_t
alter vpbs dc = vbns_t
save all
op
set opplot = $curplot
let op_error_mv = 1000*abs(v(out) - {$tranplot}.out_t)
let temp_c = v(ptemp)
let hold_c_f = @c.xhold.c1[capacitance]
print op_error_mv
if op_error_mv > 10
  echo "noise_m: OUT at the operating point is more than 10 mV from the transient's level: no figures"
  set ok = 0
end
set sqrnoise
noise v(sfo) idet dec 20 1 10g 1
setplot previous
set noiseplot = $curplot
let onoise_rt = sqrt(abs(onoise_spectrum))
ac dec 20 100 100k
set acplot = $curplot
let gq = mag(v(sfo))*2*pi*frequency*1.602176634e-19
meas ac g_mid find gq at=3162.28
meas ac g_lo find gq at=316.228
meas ac g_hi find gq at=31622.8
let gain_flat_pct = 100*max(abs(g_lo - g_mid), abs(g_hi - g_mid))/g_mid
let gain_v_e = g_mid
if gain_flat_pct > 0.1
  echo "noise_m: the gain to SFO is not that of an integrator between 316 Hz and 31.6 kHz: no figures"
  set ok = 0
end
if $ok = 1
  setplot $noiseplot
  set wr_singlescale
  wrdata noise_m_onoise.txt onoise_rt
  unlet onoise_rt
  set filetype=binary
  write noise_m_sources.raw
  setplot $acplot
  print gain_v_e gain_flat_pct
  setplot $opplot
  print temp_c hold_c_f
end
.endc
.end
