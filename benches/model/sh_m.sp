sh_m: lc_sh alone, each hold's gain and pedestal for the channel model (model bench)
* lc_sh with its three switches driven through lc_ls level shifters (controls at 1.2 V levels, 1 ns
* edges, through 1 kohm, 1.5 fF of line on each shifter output as in lc_front). SFO comes from a
* source through 50 kohm (about the follower's output resistance, 1/gm at 19 uS) with the
* follower's 96 fF reservoir (kit MIM 8 x 8 um on VDDA) and 3 fF of wire, so that each closing
* switch takes its charge from a real impedance. Each held node carries its 5 fF of readout wire
* (4.5 fF to VDDA, 0.5 fF to VSS) as in the channel benches.
* Sequence (us): SFO at 1.8 V; SRL 1.0..1.5, SRH 2.0..2.5, SS 3.0..3.5; SFO ramps to 2.3 V over
* 4.0..4.01; SRL 5.0..5.5, SRH 6.0..6.5, SS 7.0..7.5; end 8.
* Prints, for each hold H in hrl hrh hs: H_a, H_b (the held level at 3.9 and 7.9 us) and sfo_H_a,
* sfo_H_b (SFO averaged over the last 50 ns before that switch opened). The hold capacitor's
* value at the corner is printed by noise_m.sp (an operating point here fails at slow_cold: the
* open hold nodes float).
.include $ROOT/spice/lc_sh.spice
.include $ROOT/spice/lc_ls.spice
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vsf sf0 0 pwl(0 1.8 4u 1.8 4.01u 2.3)
rsf sf0 sfo 50k
xres sfo vdda cap_cmim w=8u l=8u
xwsfo sfo 0 cparasitic c=3f
.param hi={vddl}
vcsrl srl_s 0 pwl(0 0 1u 0 1.001u {hi} 1.5u {hi} 1.501u 0 5u 0 5.001u {hi} 5.5u {hi} 5.501u 0)
vcsrh srh_s 0 pwl(0 0 2u 0 2.001u {hi} 2.5u {hi} 2.501u 0 6u 0 6.001u {hi} 6.5u {hi} 6.501u 0)
vcss ss_s 0 pwl(0 0 3u 0 3.001u {hi} 3.5u {hi} 3.501u 0 7u 0 7.001u {hi} 7.5u {hi} 7.501u 0)
rsrl srl_s srl 1k
rsrh srh_s srh 1k
rss ss_s ss 1k
xlssrl vdda vddl 0 srl srl_h srl_b lc_ls
xlssrh vdda vddl 0 srh srh_h srh_b lc_ls
xlsss vdda vddl 0 ss ss_h ss_b lc_ls
xw1 srl_h 0 cparasitic c=1.5f
xw2 srl_b 0 cparasitic c=1.5f
xw3 srh_h 0 cparasitic c=1.5f
xw4 srh_b 0 cparasitic c=1.5f
xw5 ss_h 0 cparasitic c=1.5f
xw6 ss_b 0 cparasitic c=1.5f
xsh vdda 0 sfo srl_h srl_b srh_h srh_b ss_h ss_b hrl hrh hs lc_sh
xwhrl_a hrl vdda cparasitic c=4.5f
xwhrl_g hrl 0 cparasitic c=0.5f
xwhrh_a hrh vdda cparasitic c=4.5f
xwhrh_g hrh 0 cparasitic c=0.5f
xwhs_a hs vdda cparasitic c=4.5f
xwhs_g hs 0 cparasitic c=0.5f
.control
set num_threads=1
save v(sfo) v(hrl) v(hrh) v(hs)
tran 0.5n 8u 0 5n uic
meas tran sfo_hrl_a avg v(sfo) from=1.45u to=1.5u
meas tran sfo_hrh_a avg v(sfo) from=2.45u to=2.5u
meas tran sfo_hs_a avg v(sfo) from=3.45u to=3.5u
meas tran sfo_hrl_b avg v(sfo) from=5.45u to=5.5u
meas tran sfo_hrh_b avg v(sfo) from=6.45u to=6.5u
meas tran sfo_hs_b avg v(sfo) from=7.45u to=7.5u
meas tran hrl_a find v(hrl) at=3.9u
meas tran hrh_a find v(hrh) at=3.9u
meas tran hs_a find v(hs) at=3.9u
meas tran hrl_b find v(hrl) at=7.9u
meas tran hrh_b find v(hrh) at=7.9u
meas tran hs_b find v(hs) at=7.9u
.endc
.end
