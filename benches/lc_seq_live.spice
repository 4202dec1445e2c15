* lc_seq_live: the sequencer lc_seq (rtl/lc_seq.sv) running live inside the analog
* simulator, through ngspice's d_cosim and Icarus (build/lc_seq_cosim.vvp, `make rtl`).
*
* Performance note: 1.2 V logic supply VDDL; every port but the clock enters and leaves
* through a kit sg13g2_buf_1 on VDDL, so the channel sees real cell edges (about 0.1 ns into 10 fF,
* benches/seq_smoke.sp); the sequence itself and its cycle table are those of
* rtl/lc_seq.sv (tests/rtl/lc_seq_tb.sv; benches/seq_smoke.sp prints seq_errors).
* Logic power is not modelled here: the gate-level twin lc_seq_gates
* (benches/lc_seq_gates.spice, benches/seq_smoke_gates.sp: logic_uw) gives it.
*
* Parameters: mode (0 event, 1 fixed high gain, 2 fixed low gain, 3 as 1) and win
* (0..16383 cycles; 0 wraps round to 16384), made into constant digital inputs here.
* The deck must define .param vddl (the bridges' logic level), include the kit's
* standard cells (sg13g2_stdcell.spice) and the kit capacitor models (cparasitic), and
* build build/lc_seq_cosim.vvp first. One instance per ngspice run: Icarus (libvvp) runs
* one simulation in a process.
* Inputs CLK, RSTN, RD, COUT: 1.2 V logic, asynchronous (RD, COUT pass two flip-flops).
* Outputs: RST GSW SRL SRH SS AZ THR THL THH (1 = switch closed), FLAG GAIN VALID.
.subckt lc_seq_live VDDL VSS CLK RSTN RD COUT RST GSW SRL SRH SS AZ THR THL THH FLAG GAIN VALID
+ mode=0 win=64
* Inputs but the clock: a kit buffer each (the logic's real input load and edge), then a bridge.
* clock: the bridge reads the pin itself, loaded as the logic's clock input (a kit
* sg13g2_buf_1's pin A, 2.3 fF in the kit's typical Liberty) and its route; a kit buffer
* here switched every 50 ns and took over half of a channel bench's run time while it
* drove only the bridge (docs/notes/slow-channel-bench.md). The gate-level twin keeps it.
xlclk CLK VSS cparasitic c=2.3f
xirstn rstn_b RSTN VDDL VSS sg13g2_buf_1 $ asynchronous reset, active low
xird rd_b RD VDDL VSS sg13g2_buf_1 $ readout done (level)
xicout cout_b COUT VDDL VSS sg13g2_buf_1 $ comparator decision
xwclk CLK VSS cparasitic c=5f $ wire to the bridge: short local route (estimate)
xwrstn rstn_b VSS cparasitic c=5f
xwrd rd_b VSS cparasitic c=5f
xwcout cout_b VSS cparasitic c=5f
aadc [CLK rstn_b rd_b cout_b] [dclk drstn drd dcout] seqadc
.model seqadc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p
* Configuration: constant digital inputs from the parameters (digital pull cells, no
* analog node). An out-of-range value names a model that does not exist, so the
* run stops with an error instead of running another configuration.
.model seqhi d_pullup
.model seqlo d_pulldown
.if (mode < 0 || mode > 3 || win < 0 || win > 16383)
rbad VDDL VSS 1g lc_seq_live_parameter_out_of_range
.endif
.if (floor(mode/2) % 2 == 1)
adm1 dm1 seqhi
.else
adm1 dm1 seqlo
.endif
.if (mode % 2 == 1)
adm0 dm0 seqhi
.else
adm0 dm0 seqlo
.endif
.if (floor(win/8192) % 2 == 1)
adw13 dw13 seqhi
.else
adw13 dw13 seqlo
.endif
.if (floor(win/4096) % 2 == 1)
adw12 dw12 seqhi
.else
adw12 dw12 seqlo
.endif
.if (floor(win/2048) % 2 == 1)
adw11 dw11 seqhi
.else
adw11 dw11 seqlo
.endif
.if (floor(win/1024) % 2 == 1)
adw10 dw10 seqhi
.else
adw10 dw10 seqlo
.endif
.if (floor(win/512) % 2 == 1)
adw9 dw9 seqhi
.else
adw9 dw9 seqlo
.endif
.if (floor(win/256) % 2 == 1)
adw8 dw8 seqhi
.else
adw8 dw8 seqlo
.endif
.if (floor(win/128) % 2 == 1)
adw7 dw7 seqhi
.else
adw7 dw7 seqlo
.endif
.if (floor(win/64) % 2 == 1)
adw6 dw6 seqhi
.else
adw6 dw6 seqlo
.endif
.if (floor(win/32) % 2 == 1)
adw5 dw5 seqhi
.else
adw5 dw5 seqlo
.endif
.if (floor(win/16) % 2 == 1)
adw4 dw4 seqhi
.else
adw4 dw4 seqlo
.endif
.if (floor(win/8) % 2 == 1)
adw3 dw3 seqhi
.else
adw3 dw3 seqlo
.endif
.if (floor(win/4) % 2 == 1)
adw2 dw2 seqhi
.else
adw2 dw2 seqlo
.endif
.if (floor(win/2) % 2 == 1)
adw1 dw1 seqhi
.else
adw1 dw1 seqlo
.endif
.if (win % 2 == 1)
adw0 dw0 seqhi
.else
adw0 dw0 seqlo
.endif
* The sequencer: one input vector {clk, rst_n, rd, cout, mode[1:0], win[13:0]} and one
* output vector {rst, gsw, srl, srh, ss, az, thr, thl, thh, flag, gain, valid}, MSB first.
acosim [dclk drstn drd dcout dm1 dm0 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [drst dgsw dsrl dsrh dss daz dthr dthl dthh dflag dgain dvalid] seqvl
.model seqvl d_cosim simulation="ivlng" sim_args=["$ROOT/build/lc_seq_cosim.vvp"]
* Outputs: a bridge at VDDL levels, then a kit buffer each, whose output is the port.
adac [drst dgsw dsrl dsrh dss daz dthr dthl dthh dflag dgain dvalid]
+ [rst_a gsw_a srl_a srh_a ss_a az_a thr_a thl_a thh_a flag_a gain_a valid_a] seqdac
.model seqdac dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=50p t_fall=50p
xorst RST rst_a VDDL VSS sg13g2_buf_1 $ each output: one kit buffer drives the level shifter
xogsw GSW gsw_a VDDL VSS sg13g2_buf_1
xosrl SRL srl_a VDDL VSS sg13g2_buf_1
xosrh SRH srh_a VDDL VSS sg13g2_buf_1
xoss SS ss_a VDDL VSS sg13g2_buf_1
xoaz AZ az_a VDDL VSS sg13g2_buf_1
xothr THR thr_a VDDL VSS sg13g2_buf_1
xothl THL thl_a VDDL VSS sg13g2_buf_1
xothh THH thh_a VDDL VSS sg13g2_buf_1
xoflag FLAG flag_a VDDL VSS sg13g2_buf_1
xogain GAIN gain_a VDDL VSS sg13g2_buf_1
xovalid VALID valid_a VDDL VSS sg13g2_buf_1
.ends lc_seq_live

* lc_seq_live_pins: lc_seq_live with mode[1:0] taken from two 1.2 V pins M1 M0 instead of a
* parameter, for benches that run several modes in one transient (change the mode only while
* RSTN is low, as rtl/lc_seq.sv asks). Everything else as lc_seq_live above.
.subckt lc_seq_live_pins VDDL VSS CLK RSTN RD COUT M1 M0 RST GSW SRL SRH SS AZ THR THL THH FLAG GAIN VALID
+ win=64
* Inputs but the clock: a kit buffer each (the logic's real input load and edge), then a bridge.
* clock: the bridge reads the pin itself, loaded as the logic's clock input (a kit
* sg13g2_buf_1's pin A, 2.3 fF in the kit's typical Liberty) and its route; a kit buffer
* here switched every 50 ns and took over half of a channel bench's run time while it
* drove only the bridge (docs/notes/slow-channel-bench.md). The gate-level twin keeps it.
xlclk CLK VSS cparasitic c=2.3f
xirstn rstn_b RSTN VDDL VSS sg13g2_buf_1 $ asynchronous reset, active low
xird rd_b RD VDDL VSS sg13g2_buf_1 $ readout done (level)
xicout cout_b COUT VDDL VSS sg13g2_buf_1 $ comparator decision
xwclk CLK VSS cparasitic c=5f $ wire to the bridge: short local route (estimate)
xwrstn rstn_b VSS cparasitic c=5f
xwrd rd_b VSS cparasitic c=5f
xwcout cout_b VSS cparasitic c=5f
aadc [CLK rstn_b rd_b cout_b] [dclk drstn drd dcout] seqadc
.model seqadc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p
* Configuration: constant digital inputs from the parameters (digital pull cells, no
* analog node). An out-of-range value names a model that does not exist, so the
* run stops with an error instead of running another configuration.
.model seqhi d_pullup
.model seqlo d_pulldown
.if (win < 0 || win > 16383)
rbad VDDL VSS 1g lc_seq_live_parameter_out_of_range
.endif
* mode[1:0] from the pins M1 M0 (1.2 V logic, through a kit buffer each)
xim1 m1_b M1 VDDL VSS sg13g2_buf_1
xim0 m0_b M0 VDDL VSS sg13g2_buf_1
aadcm [m1_b m0_b] [dm1 dm0] seqadc
.if (floor(win/8192) % 2 == 1)
adw13 dw13 seqhi
.else
adw13 dw13 seqlo
.endif
.if (floor(win/4096) % 2 == 1)
adw12 dw12 seqhi
.else
adw12 dw12 seqlo
.endif
.if (floor(win/2048) % 2 == 1)
adw11 dw11 seqhi
.else
adw11 dw11 seqlo
.endif
.if (floor(win/1024) % 2 == 1)
adw10 dw10 seqhi
.else
adw10 dw10 seqlo
.endif
.if (floor(win/512) % 2 == 1)
adw9 dw9 seqhi
.else
adw9 dw9 seqlo
.endif
.if (floor(win/256) % 2 == 1)
adw8 dw8 seqhi
.else
adw8 dw8 seqlo
.endif
.if (floor(win/128) % 2 == 1)
adw7 dw7 seqhi
.else
adw7 dw7 seqlo
.endif
.if (floor(win/64) % 2 == 1)
adw6 dw6 seqhi
.else
adw6 dw6 seqlo
.endif
.if (floor(win/32) % 2 == 1)
adw5 dw5 seqhi
.else
adw5 dw5 seqlo
.endif
.if (floor(win/16) % 2 == 1)
adw4 dw4 seqhi
.else
adw4 dw4 seqlo
.endif
.if (floor(win/8) % 2 == 1)
adw3 dw3 seqhi
.else
adw3 dw3 seqlo
.endif
.if (floor(win/4) % 2 == 1)
adw2 dw2 seqhi
.else
adw2 dw2 seqlo
.endif
.if (floor(win/2) % 2 == 1)
adw1 dw1 seqhi
.else
adw1 dw1 seqlo
.endif
.if (win % 2 == 1)
adw0 dw0 seqhi
.else
adw0 dw0 seqlo
.endif
* The sequencer: one input vector {clk, rst_n, rd, cout, mode[1:0], win[13:0]} and one
* output vector {rst, gsw, srl, srh, ss, az, thr, thl, thh, flag, gain, valid}, MSB first.
acosim [dclk drstn drd dcout dm1 dm0 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [drst dgsw dsrl dsrh dss daz dthr dthl dthh dflag dgain dvalid] seqvl
.model seqvl d_cosim simulation="ivlng" sim_args=["$ROOT/build/lc_seq_cosim.vvp"]
* Outputs: a bridge at VDDL levels, then a kit buffer each, whose output is the port.
adac [drst dgsw dsrl dsrh dss daz dthr dthl dthh dflag dgain dvalid]
+ [rst_a gsw_a srl_a srh_a ss_a az_a thr_a thl_a thh_a flag_a gain_a valid_a] seqdac
.model seqdac dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=50p t_fall=50p
xorst RST rst_a VDDL VSS sg13g2_buf_1 $ each output: one kit buffer drives the level shifter
xogsw GSW gsw_a VDDL VSS sg13g2_buf_1
xosrl SRL srl_a VDDL VSS sg13g2_buf_1
xosrh SRH srh_a VDDL VSS sg13g2_buf_1
xoss SS ss_a VDDL VSS sg13g2_buf_1
xoaz AZ az_a VDDL VSS sg13g2_buf_1
xothr THR thr_a VDDL VSS sg13g2_buf_1
xothl THL thl_a VDDL VSS sg13g2_buf_1
xothh THH thh_a VDDL VSS sg13g2_buf_1
xoflag FLAG flag_a VDDL VSS sg13g2_buf_1
xogain GAIN gain_a VDDL VSS sg13g2_buf_1
xovalid VALID valid_a VDDL VSS sg13g2_buf_1
.ends lc_seq_live_pins
