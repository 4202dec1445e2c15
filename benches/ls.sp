* ls - lc_ls level shifter: delay, edges and idle current from VDDA
* IN of the shifter comes from a kit sg13g2_buf_1 on VDDL, which is driven from a 1.2 V
* source through 1 kohm with 1 ns edges. OUT and OUTB each carry 10 fF of switch gates
* plus 5 fF of wire. IN rises at 20 ns and falls at 120 ns.
* Prints ls_delay_ns (IN 50 % to OUT/OUTB 50 %), ls_rise_ns (10-90 % of OUT/OUTB),
* both worst of both IN edges and both outputs, and ls_idle_na (VDDA current after the
* edges have settled, worst of both states).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lc_ls.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vsrc src 0 pulse(0 {vddl} 20n 1n 1n 99n 1000n)
rsrc src a 1k
xbuf in a vddl 0 sg13g2_buf_1
xdut vdda vddl 0 in out outb lc_ls
cgo  out  0 10f
xcwo out  0 cparasitic c=5f
cgob outb 0 10f
xcwob outb 0 cparasitic c=5f

.control
set num_threads=1
tran 0.02n 200n
let vh = v(vdda)[0]
let vl = v(vddl)[0]
meas tran tin_r when v(in)=vl/2 rise=1
meas tran tin_f when v(in)=vl/2 fall=1
meas tran to_r  when v(out)=vh/2 rise=1
meas tran to_f  when v(out)=vh/2 fall=1
meas tran tob_f when v(outb)=vh/2 fall=1
meas tran tob_r when v(outb)=vh/2 rise=1
meas tran o_r10 when v(out)=0.1*vh rise=1
meas tran o_r90 when v(out)=0.9*vh rise=1
meas tran o_f90 when v(out)=0.9*vh fall=1
meas tran o_f10 when v(out)=0.1*vh fall=1
meas tran ob_r10 when v(outb)=0.1*vh rise=1
meas tran ob_r90 when v(outb)=0.9*vh rise=1
meas tran ob_f90 when v(outb)=0.9*vh fall=1
meas tran ob_f10 when v(outb)=0.1*vh fall=1
meas tran idle_hi avg i(vdda) from=90n to=115n
meas tran idle_lo avg i(vdda) from=180n to=200n
let d1 = to_r - tin_r
let d2 = tob_f - tin_r
let d3 = to_f - tin_f
let d4 = tob_r - tin_f
let ls_delay_ns = 1e9*max(max(d1,d2),max(d3,d4))
let e1 = o_r90 - o_r10
let e2 = o_f10 - o_f90
let e3 = ob_r90 - ob_r10
let e4 = ob_f10 - ob_f90
let ls_rise_ns = 1e9*max(max(e1,e2),max(e3,e4))
let ls_idle_na = 1e9*max(abs(idle_hi),abs(idle_lo))
print ls_delay_ns ls_rise_ns ls_idle_na
.endc
.end
