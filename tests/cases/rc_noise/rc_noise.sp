* RC noise case for the CDS post step: 1 Gohm into 100 fF (tau = 100 us), 27 C.
* Its CDS variance at T = 1 ms is 2 k T / C (1 - exp(-T/tau)); made by
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . ; PDK=ihp-sg13g2 ngspice -b rc_noise.sp > run.log 2>&1
* (no kit models are used; the .spiceinit only loads the kit's OSDI libraries).
vin in 0 dc 0 ac 1
rser in out 1g
cload out 0 100f
.control
set num_threads=1
set wr_singlescale
noise v(out) vin dec 20 1 1g
setplot noise1
wrdata noise_onoise.txt onoise_spectrum
let noise_gain_v_e = 2.3e-4
let hold_c_f = 100e-15
let temp_c = 27
print noise_gain_v_e hold_c_f temp_c
.endc
.end
