law: lc_cmp alone on the real follower, its law from two plate steps (the drawn block, extracted under signoff)
* The comparator's threshold at SFO is k * (VTHR - VTHx) + offset = k * (d_x - d_r) + offset,
* k = Cth/Cc = 1/4 by the unit capacitors. Two plate steps, each after its own auto-zero, give
* two thresholds and so the law: THL (d_l - d_r = 0.210 V) and THH (d_h - d_r = 2.597 V,
* benches/thresholds.inc).
* Surroundings as in the channel (spice/lc_front.spice): lc_bias, fed by the column source
* (benches/column.inc), gives VBN to the comparator and VBP to the follower. SFO comes from the
* real follower lc_sf (its reservoir on VDDA inside), loaded by the three hold cells lc_sh (SRH
* closes inside the auto-zero, as in the channel; SRL and SS stay open), the SFO wires of
* lc_core and lc_front (6 fF) and the comparator. The follower's gate, the CSA's OUT, is
* driven from a PWL level through 10 kohm with the CSA's 150 fF output capacitor (cap_cmim
* 10 x 10 um to VSS, as lc_csa's xcout); OUT = 0.8 V at rest (the high-gain reset level).
* Thresholds VDDA - d through 10 kohm with 50 fF of line each (col_thr). AZ, THR, THL, THH,
* SRH and the held-open SRL, SS and RST: 1.2 V PWL sources with 1 ns edges through 1 kohm
* into an lc_ls each, its outputs with lc_front's 1.5 fF of line; COUT into a kit buffer input
* (the sequencer's first gate) plus 3 fF of wire.
* Sequence (us), on the sequencer's 100 ns grid (rtl/lc_seq.sv: SRH inside the auto-zero, AZ
* opens one edge after SRH, one idle cycle, THR opens, THL or THH closes):
*   frame 1  0 THR closed (power-up, uic) | 0.3 AZ closes | 0.7..1.2 SRH | 1.3 AZ opens
*            | 1.4 THR opens | 1.5 THL closes | 1.9..2.0 OUT +47.5 mV | 2.0..12.0 OUT +25 mV
*            more (2.5 mV/us) | 12.0..12.2 OUT back | 12.3 THL opens | 12.4 THR closes
*   frame 2  12.5 AZ closes | 12.9..13.4 SRH | 13.5 AZ opens | 13.6 THR opens | 13.7 THH closes
*            | 14.1..14.3 OUT +644.25 mV | 14.3..24.3 OUT +25 mV more (2.5 mV/us) | 24.3 end
*   SFO follows OUT with a gain of about 1.0 here, so the slow parts span about 47.5..72.5 mV
*   and 644.25..669.25 mV at SFO: the nominal thresholds 52.5 and 649.25 mV (k (d_x - d_r),
*   from the offsets of benches/thresholds.inc), from 5 mV under them to 20 mV over. The comparator lags a ramp by a few tenths of a microsecond near its
*   threshold (stages 1 and 2 both linear there), so a threshold reads high by that lag times
*   the rate: on the extracted cell at tt a 5 mV/us ramp read the event threshold at 66.87 mV
*   and this deck's 2.5 mV/us ramp at 66.34 mV, where SFO held in a step 64.44 mV over its
*   reset level does not flag in 6 us and held about 0.5 mV higher flags within 0.31 us
*   (scratch copies of this deck). So the offset reads 1.3 to 1.9 mV high at tt; the lag
*   cancels in the slope. Simulated: 24 us, about 10 s a corner.
* Prints
*   thr_lo_mv, thr_hi_mv  SFO at COUT's rise through VDDL/2 (THL, THH selected) less SFO's
*              level at the end of the same frame's auto-zero (the reset level that the
*              auto-zero stores; SFO stands still from there to the ramp's start: sfo_move_mv)
*   slope_ratio    slope / (1/4), slope = (thr_hi_mv - thr_lo_mv) / ((d_h - d_r) - (d_l - d_r))
*   slope_err_pct  100 * (slope_ratio - 1)
*   offset_mv      thr_lo_mv - slope * (d_l - d_r): the threshold at a zero plate step
*   sfo_move_mv    the larger move of SFO from the end of an auto-zero to its ramp's start
* Nothing is printed unless COUT stayed below VDDL/2 from 50 ns after each plate closed to its
* ramp's start (no false flag) and rose within the slow part of each ramp; a failed measure
* stops the run with an error. So a comparator that never flips, or flips early, prints no
* figure and its rows fail.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lc_bias.spice
.include $ROOT/benches/column.inc
.include $ROOT/spice/lc_sf.spice
.include $ROOT/spice/lc_sh.spice
.include $ROOT/spice/lc_ls.spice
.include $ROOT/benches/thresholds.inc

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
* the plate steps d_x - d_r in V, read back by the control block
vdlr dlr 0 {d_l - d_r}
vdhr dhr 0 {d_h - d_r}
* bias: the column's 1 uA into lc_bias; its reset control held low (the sampled VBNS, which
* feeds only the CSA, holds)
xcol vdda 0 iref col_iref
xbias vdda 0 iref rst_h vbn vbns vcn vcp vbp lc_bias
xwvbn vbn 0 cparasitic c=2f
* the CSA's output: PWL level through 10 kohm onto its 150 fF output capacitor
* OUT's steps follow the offsets of benches/thresholds.inc: each slow part from 5 mV under the
* threshold's nominal k * (d_x - d_r) to 20 mV over it
.param tlo_n={0.25*(d_l - d_r)} thi_n={0.25*(d_h - d_r)}
vout o0 0 pwl(0 0.8 1.9u 0.8 2.0u {0.8 + tlo_n - 0.005} 12.0u {0.8 + tlo_n + 0.020} 12.2u 0.8
+ 14.1u 0.8 14.3u {0.8 + thi_n - 0.005} 24.3u {0.8 + thi_n + 0.020})
rout o0 out 10k
xcout out 0 cap_cmim w=10u l=10u
* the follower and its load
xsf vdda 0 out sfo vbp lc_sf
xcwsf sfo 0 cparasitic c=6f
xsh vdda 0 sfo srl_h srl_b srh_h srh_b ss_h ss_b hrl hrh hs lc_sh
xwhrl hrl 0 cparasitic c=5f
xwhrh hrh 0 cparasitic c=5f
xwhs hs 0 cparasitic c=5f
* thresholds: VDDA - d through 10 kohm with 50 fF of line each
xthr vdda 0 vthr vthl vthh col_thr
* controls: 1.2 V sources with 1 ns edges, 1 kohm, level shifter, 1.5 fF of line an output
.param hi={vddl}
vazs azs 0 pwl(0 0 0.3u 0 0.301u {hi} 1.3u {hi} 1.301u 0 12.5u 0 12.501u {hi} 13.5u {hi} 13.501u 0)
vsrhs srhs 0 pwl(0 0 0.7u 0 0.701u {hi} 1.2u {hi} 1.201u 0 12.9u 0 12.901u {hi} 13.4u {hi} 13.401u 0)
vtrs trs 0 pwl(0 {hi} 1.4u {hi} 1.401u 0 12.4u 0 12.401u {hi} 13.6u {hi} 13.601u 0)
vtls tls 0 pwl(0 0 1.5u 0 1.501u {hi} 12.3u {hi} 12.301u 0)
vths ths 0 pwl(0 0 13.7u 0 13.701u {hi})
vsrls srls 0 0
vsss sss 0 0
vrsts rsts 0 0
razs azs azi 1k
rsrhs srhs srhi 1k
rtrs trs tri 1k
rtls tls tli 1k
rths ths thi 1k
rsrls srls srli 1k
rsss sss ssi 1k
rrsts rsts rsti 1k
xlsaz vdda vddl 0 azi az azb lc_ls
xlstr vdda vddl 0 tri thr thrb lc_ls
xlstl vdda vddl 0 tli thl thlb lc_ls
xlsth vdda vddl 0 thi thh thhb lc_ls
xlssrh vdda vddl 0 srhi srh_h srh_b lc_ls
xlssrl vdda vddl 0 srli srl_h srl_b lc_ls
xlsss vdda vddl 0 ssi ss_h ss_b lc_ls
xlsrst vdda vddl 0 rsti rst_h rst_b lc_ls
xwazh az 0 cparasitic c=1.5f
xwazb azb 0 cparasitic c=1.5f
xwthrh thr 0 cparasitic c=1.5f
xwthrb thrb 0 cparasitic c=1.5f
xwthlh thl 0 cparasitic c=1.5f
xwthlb thlb 0 cparasitic c=1.5f
xwthhh thh 0 cparasitic c=1.5f
xwthhb thhb 0 cparasitic c=1.5f
xwsrhh srh_h 0 cparasitic c=1.5f
xwsrhb srh_b 0 cparasitic c=1.5f

* the comparator (the drawn cell)
xdut vdda vddl 0 sfo vthr vthl vthh az azb thr thrb thl thlb thh thhb vbn cout lc_cmp
* COUT into a kit buffer input (the sequencer's first gate) plus wire
xbco cbuf cout vddl 0 sg13g2_buf_1
xcwc cout 0 cparasitic c=3f

.control
set num_threads=1
save v(sfo) v(cout) v(vddl) v(dlr) v(dhr)
* uic: from power-up (the floating hold plates and the sampled bias have no operating point)
tran 1n 24.3u 0 5n uic
let vl = v(vddl)[0]
let dl_mv = 1000*v(dlr)[0]
let dh_mv = 1000*v(dhr)[0]
* frame 1, THL: SFO at the end of the auto-zero and at the ramp's start, COUT before the ramp
meas tran sfz1 avg v(sfo) from=1.22u to=1.29u
meas tran sfr1 avg v(sfo) from=1.82u to=1.89u
meas tran cm1 max v(cout) from=1.55u to=1.9u
meas tran tlo when v(cout)=vl/2 rise=1 td=1.9u
meas tran sflo find v(sfo) at=tlo
* frame 2, THH
meas tran sfz2 avg v(sfo) from=13.42u to=13.49u
meas tran sfr2 avg v(sfo) from=14.02u to=14.09u
meas tran cm2 max v(cout) from=13.75u to=14.1u
meas tran thi when v(cout)=vl/2 rise=1 td=14.1u
meas tran sfhi find v(sfo) at=thi
let thr_lo_mv = 1000*(sflo - sfz1)
let thr_hi_mv = 1000*(sfhi - sfz2)
let slope = (thr_hi_mv - thr_lo_mv)/(dh_mv - dl_mv)
let slope_ratio = slope/0.25
let slope_err_pct = 100*(slope_ratio - 1)
let offset_mv = thr_lo_mv - slope*dl_mv
let sfo_move_mv = 1000*max(abs(sfr1 - sfz1), abs(sfr2 - sfz2))
let ok = (cm1 lt vl/2) * (cm2 lt vl/2) * (tlo gt 2.0u) * (tlo lt 12.0u) * (thi gt 14.3u) * (thi lt 24.3u)
if ok > 0.5
  print thr_lo_mv thr_hi_mv slope_ratio slope_err_pct offset_mv sfo_move_mv
else
  echo "law: no figure: a false flag before a ramp or a threshold outside the ramp's slow part"
  echo "law: cm1 $&cm1 cm2 $&cm2 tlo $&tlo thi $&thi"
end
.endc
.end
