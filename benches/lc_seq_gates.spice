* lc_seq_gates: the sequencer lc_seq as transistors: the routed netlist of kit standard
* cells (build/lc_seq_route.spice, `make rtl`: flow/config.mk, flow/route2spice.py, each net's
* extracted capacitance as cparasitic) with the same ports, parameters and input/output
* buffers as lc_seq_live.
*
* Performance note: 1.2 V logic supply VDDL; 412 kit cells, of which 35 flip-flops and 9
* clock-tree buffers (build/lc_seq_route.spice; fill cells left out); VDDL power over one event cycle at tt in the channel from
* benches/power.sp (logic_uw); the sequence itself from benches/seq_smoke_gates.sp (seq_errors).
* Benches that drive CLK, RSTN, RD or COUT from a source ramp through a resistor put breakpoints
* along the ramp (collinear PWL vertices): a time step across the switching of the input buffer
* at mid-edge could end in "Timestep too small" (docs/notes/power-bench.md).
*
* Parameters: mode (0 event, 1 fixed high gain, 2 fixed low gain, 3 as 1) and win
* (0..16383 cycles; 0 wraps round to 16384), tied by kit tie cells chosen here.
* The deck must include the kit's standard cells (sg13g2_stdcell.spice), the kit
* capacitor models (cparasitic) and build/lc_seq_route.spice is included below.
.include $ROOT/build/lc_seq_route.spice
.subckt lc_seq_gates VDDL VSS CLK RSTN RD COUT RST GSW SRL SRH SS AZ THR THL THH FLAG GAIN VALID
+ mode=0 win=64
xiclk clk_b CLK VDDL VSS sg13g2_buf_1 $ clock: one buffer drives the block's clock-tree root (sg13g2_buf_4)
xirstn rstn_b RSTN VDDL VSS sg13g2_buf_1 $ asynchronous reset, active low, to every flop
xird rd_b RD VDDL VSS sg13g2_buf_1 $ readout done (level), into its synchroniser
xicout cout_b COUT VDDL VSS sg13g2_buf_1 $ comparator decision, into its synchroniser
xwclk clk_b VSS cparasitic c=5f $ route from the pin to the block (estimate)
xwrstn rstn_b VSS cparasitic c=5f
xwrd rd_b VSS cparasitic c=5f
xwcout cout_b VSS cparasitic c=5f
* Configuration: a kit tie cell for each bit. An out-of-range value names a
* model that does not exist, so the run stops with an error.
.if (mode < 0 || mode > 3 || win < 0 || win > 16383)
rbad VDDL VSS 1g lc_seq_gates_parameter_out_of_range
.endif
.if (floor(mode/2) % 2 == 1)
xtdm1 dm1 VDDL VSS sg13g2_tiehi
.else
xtdm1 dm1 VDDL VSS sg13g2_tielo
.endif
.if (mode % 2 == 1)
xtdm0 dm0 VDDL VSS sg13g2_tiehi
.else
xtdm0 dm0 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/8192) % 2 == 1)
xtdw13 dw13 VDDL VSS sg13g2_tiehi
.else
xtdw13 dw13 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/4096) % 2 == 1)
xtdw12 dw12 VDDL VSS sg13g2_tiehi
.else
xtdw12 dw12 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/2048) % 2 == 1)
xtdw11 dw11 VDDL VSS sg13g2_tiehi
.else
xtdw11 dw11 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/1024) % 2 == 1)
xtdw10 dw10 VDDL VSS sg13g2_tiehi
.else
xtdw10 dw10 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/512) % 2 == 1)
xtdw9 dw9 VDDL VSS sg13g2_tiehi
.else
xtdw9 dw9 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/256) % 2 == 1)
xtdw8 dw8 VDDL VSS sg13g2_tiehi
.else
xtdw8 dw8 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/128) % 2 == 1)
xtdw7 dw7 VDDL VSS sg13g2_tiehi
.else
xtdw7 dw7 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/64) % 2 == 1)
xtdw6 dw6 VDDL VSS sg13g2_tiehi
.else
xtdw6 dw6 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/32) % 2 == 1)
xtdw5 dw5 VDDL VSS sg13g2_tiehi
.else
xtdw5 dw5 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/16) % 2 == 1)
xtdw4 dw4 VDDL VSS sg13g2_tiehi
.else
xtdw4 dw4 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/8) % 2 == 1)
xtdw3 dw3 VDDL VSS sg13g2_tiehi
.else
xtdw3 dw3 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/4) % 2 == 1)
xtdw2 dw2 VDDL VSS sg13g2_tiehi
.else
xtdw2 dw2 VDDL VSS sg13g2_tielo
.endif
.if (floor(win/2) % 2 == 1)
xtdw1 dw1 VDDL VSS sg13g2_tiehi
.else
xtdw1 dw1 VDDL VSS sg13g2_tielo
.endif
.if (win % 2 == 1)
xtdw0 dw0 VDDL VSS sg13g2_tiehi
.else
xtdw0 dw0 VDDL VSS sg13g2_tielo
.endif
xlogic VDDL VSS clk_b rstn_b dm1 dm0 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0
+ rd_b cout_b rst_a gsw_a srl_a srh_a ss_a az_a thr_a thl_a thh_a flag_a gain_a valid_a lc_seq_syn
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
.ends lc_seq_gates
