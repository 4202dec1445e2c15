seq_smoke_gates: the gate-level sequencer lc_seq_gates (kit cells as transistors), event mode, win 64
* Runs under `signoff sim signoff/lobe_charge.toml seq_smoke_gates` once listed, or plainly:
* `make seq-smoke-gates` (ROOT and PDK_ROOT set; ngspice in build/seq_smoke_gates/). Needs
* `make rtl` first. The same stimulus and checks as benches/seq_smoke.sp, and logic_uw, the
* average VDDL power over one whole sequence.
* Stimulus: 10 MHz clock (1 ns edges) through 1 kohm; rst_n released at 200 ns (mid-cycle), so
* edge n of the cycle table is the clock's rising crossing at 150.5 ns + n x 100 ns (edge 1 at
* 250.5 ns). cout rises at 4.93 us, first sampled at edge 48 (e = 48, armed at edge 39), and
* stays high over the high-threshold check (cout(57)), so the channel goes to low gain; rd is
* high for one cycle at 7.93 us (sampled at edge 78, valid at 75). The run ends after the second
* arming (edge 120; this gate-level deck ends at 8.4 us, after edge 81). Each output drives a kit inverter (stand-in for the level shifter's input,
* on its own supply) and a 5 fF wire estimate.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/lc_seq_gates.spice
.param vddl=1.2
* About 3000 transistors: reltol 1e-3 (this deck's own, after the project's 1e-4) halves the
* run time, to about 10 minutes at tt; a step of at most 5 ns between edges.
.option method=gear reltol=1e-3
vdl vddl 0 {vddl}
vld vload 0 {vddl}
* Each 1 ns edge of the sources is four equal, collinear PWL segments: the same straight ramp,
* with a breakpoint at every vertex, so that no time step spans the switching of an input
* buffer at mid-edge (one step of 0.4 ns there could run Newton off to NaN, and ngspice then
* retried every smaller step from that NaN: "Timestep too small", docs/notes/power-bench.md).
vclk clk_s 0 pwl(0 0 50n 0 50.25n {0.25*vddl} 50.5n {0.5*vddl} 50.75n {0.75*vddl} 51n {vddl}
+ 100n {vddl} 100.25n {0.75*vddl} 100.5n {0.5*vddl} 100.75n {0.25*vddl} 101n 0 150n 0) r=50n
vrstn rstn_s 0 pwl(0 0 200n 0 200.25n {0.25*vddl} 200.5n {0.5*vddl} 200.75n {0.75*vddl} 201n {vddl})
vcout cout_s 0 pwl(0 0 4930n 0 4930.25n {0.25*vddl} 4930.5n {0.5*vddl} 4930.75n {0.75*vddl}
+ 4931n {vddl} 5930n {vddl} 5930.25n {0.75*vddl} 5930.5n {0.5*vddl} 5930.75n {0.25*vddl} 5931n 0)
vrd rd_s 0 pwl(0 0 7930n 0 7930.25n {0.25*vddl} 7930.5n {0.5*vddl} 7930.75n {0.75*vddl}
+ 7931n {vddl} 8030n {vddl} 8030.25n {0.75*vddl} 8030.5n {0.5*vddl} 8030.75n {0.25*vddl} 8031n 0)
rclk clk_s clk 1k
rrstn rstn_s rstn 1k
rcout cout_s cout 1k
rrd rd_s rd 1k
xseq vddl 0 clk rstn rd cout rst gsw srl srh ss az thr thl thh flag gain valid lc_seq_gates mode=0 win=64
xlrst lrst rst vload 0 sg13g2_inv_1
xwrst rst 0 cparasitic c=5f
xlgsw lgsw gsw vload 0 sg13g2_inv_1
xwgsw gsw 0 cparasitic c=5f
xlsrl lsrl srl vload 0 sg13g2_inv_1
xwsrl srl 0 cparasitic c=5f
xlsrh lsrh srh vload 0 sg13g2_inv_1
xwsrh srh 0 cparasitic c=5f
xlss lss ss vload 0 sg13g2_inv_1
xwss ss 0 cparasitic c=5f
xlaz laz az vload 0 sg13g2_inv_1
xwaz az 0 cparasitic c=5f
xlthr lthr thr vload 0 sg13g2_inv_1
xwthr thr 0 cparasitic c=5f
xlthl lthl thl vload 0 sg13g2_inv_1
xwthl thl 0 cparasitic c=5f
xlthh lthh thh vload 0 sg13g2_inv_1
xwthh thh 0 cparasitic c=5f
xlflag lflag flag vload 0 sg13g2_inv_1
xwflag flag 0 cparasitic c=5f
xlgain lgain gain vload 0 sg13g2_inv_1
xwgain gain 0 cparasitic c=5f
xlvalid lvalid valid vload 0 sg13g2_inv_1
xwvalid valid 0 cparasitic c=5f
.control
set num_threads=1
tran 1n 8.4u 0 5n
* Edge n of the cycle table (rtl/lc_seq.sv) is at tck0 + n x tck; an output must cross VDDL/2
* within 10 ns after its edge. Each signal: its level after release, then every crossing in
* order (meas cross=k), then the number of crossings over the whole run (no extra edges).
* Each list ends in 0, which only marks its end. Crossings count from 150 ns on: before that
* the outputs start from 0 V and settle to their reset levels (rst_n is low from t = 0).
let tck0 = 150.5n
let tck = 100n
let vh = 0.5*v(vddl)[0]
let n1 = length(time) - 1
let n2 = length(time) - 2
let late = time gt 150n
let errs = 0
compose e_rst values 5 81 0
compose e_gsw values 16 59 0
compose e_srl values 10 15 0
compose e_srh values 31 36 0
compose e_az values 21 37 0
compose e_thr values 38 81 0
compose e_thl values 39 55 0
compose e_thh values 56 80 0
compose e_ss values 69 74 0
compose e_flag values 50 80 0
compose e_valid values 75 80 0
compose e_gain values 75 0
compose lvl0 values 1 1 0 0 0 1 0 0 0 0 0 0
let i = 0
foreach sig rst gsw srl srh az thr thl thh ss flag valid gain
  let ev = e_$sig
  let lvl = -1
  meas tran lvl find v($sig) at=240n
  let errs = errs + ((lvl gt vh) ne lvl0[i])
  let k = 0
  let nexp = length(ev) - 1
  while k lt nexp
    let kk = k + 1
    let tn = tck0 + ev[k]*tck
    let t = -1
    meas tran t when v($sig)=$&vh cross=$&kk td=150n
    if (t lt tn) or (t gt tn + 10n)
      echo "edge error: $sig crossing $&kk at $&t s, table edge at $&tn s"
      let errs = errs + 1
    end
    let k = k + 1
  end
  let b = v($sig) gt vh
  let dif = (b[1,$&n1] - b[0,$&n2])*late[1,$&n1]
  let nx = floor(mean(abs(dif))*length(dif) + 0.5)
  if nx ne nexp
    echo "edge error: $sig crosses $&nx times, the table says $&nexp"
    let errs = errs + abs(nx - nexp)
  end
  let i = i + 1
end
let seq_errors = errs
print seq_errors
let t_thl = -1
meas tran t_thl when v(thl)=$&vh rise=1
let t_armed_us = t_thl*1e6
print t_armed_us
* VDDL power of lc_seq_gates (buffers included, the load inverters are on vload) over one
* whole sequence: edges 1 to 81 (reset, arming, event, low-gain sample, hold, rd), 80 cycles.
meas tran i_vddl avg i(vdl) from=250n to=8250n
let logic_uw = -i_vddl*v(vddl)[0]*1e6
print logic_uw
.endc
.end
