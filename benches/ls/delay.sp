delay: lc_ls alone, delay IN to OUT/OUTB and the order of the complementary outputs
* The shifter (extracted under signoff) between its channel neighbours: IN from a kit
* sg13g2_buf_1 on VDDL, which a 1.2 V source drives through 1 kohm with 1 ns edges (as the
* sequencer's buffers drive the channel's nine shifters). Each output drives the gates of six
* sampling transmission gates, two lc_sh blocks with all three switches on this shifter
* (OUT on the six hv NMOS gates, OUTB on the six hv PMOS gates, w=0.5u l=0.45u; about 7 fF of
* gate on each output at tt), and 5 fF of wire (kit cparasitic), about the 10 fF of gates and
* 5 fF of wire that the channel's heaviest control line carries (the gain and reset lines).
* The switches pass SFO held at 2.0 V through 50 kohm, as the follower holds it.
* IN rises at 20 ns and falls at 120 ns.
* Prints, in ns:
*   delay_ns      IN 50 % to OUT/OUTB 50 %, worst of both outputs and both edges
*   skew_fall_ns  IN falling: t(OUT falls through VDDA/2) - t(OUTB rises through VDDA/2);
*                 positive when OUTB rises first, the order that the comparator's auto-zero
*                 dummy (lc_cmp_az) and the gain switch's dummy (lc_fb) rely on
*   skew_rise_ns  IN rising: t(OUTB falls through VDDA/2) - t(OUT rises through VDDA/2)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lc_sh.spice
.include $ROOT/spice/lc_ls.spice
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
* the sequencer's control through its kit buffer
vsrc src 0 pulse(0 {vddl} 20n 1n 1n 99n 1000n)
rsrc src a 1k
xbuf in a vddl 0 sg13g2_buf_1
xdut vdda vddl 0 in out outb lc_ls
* the loads: six sampling switches (two lc_sh), the control wires
vsfo sfo_s 0 2.0
rsfo sfo_s sfo 50k
xsh1 vdda 0 sfo out outb out outb out outb h1 h2 h3 lc_sh
xsh2 vdda 0 sfo out outb out outb out outb h4 h5 h6 lc_sh
xwo out 0 cparasitic c=5f
xwob outb 0 cparasitic c=5f
.control
set num_threads=1
save v(vdda) v(vddl) v(in) v(out) v(outb)
tran 0.02n 200n
let vh = v(vdda)[0]
let vl = v(vddl)[0]
meas tran tin_r when v(in)=vl/2 rise=1
meas tran tin_f when v(in)=vl/2 fall=1
meas tran to_r  when v(out)=vh/2 rise=1
meas tran to_f  when v(out)=vh/2 fall=1
meas tran tob_f when v(outb)=vh/2 fall=1
meas tran tob_r when v(outb)=vh/2 rise=1
let d1 = to_r - tin_r
let d2 = tob_f - tin_r
let d3 = to_f - tin_f
let d4 = tob_r - tin_f
let delay_ns = 1e9*max(max(d1,d2),max(d3,d4))
let skew_fall_ns = 1e9*(to_f - tob_r)
let skew_rise_ns = 1e9*(tob_f - to_r)
print delay_ns skew_fall_ns skew_rise_ns
.endc
.end
