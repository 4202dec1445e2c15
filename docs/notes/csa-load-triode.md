# The CSA's NMOS load sat in triode (A0 55 dB)

**What failed.** The charge amplifier's open-loop gain was 55 to 59 dB at OUT = V_LG0, not the
66 dB of its budget: the NMOS current source's Vds (0.23 V) was under its Vdsat (0.26 V) at
every corner, so its output resistance fell to 1/7 uS and the high gain followed the load's
gds over the corners (about 4 % under q/C1).

**Cause.** VCN, from a weak NMOS diode (w=1u l=12u at 1 uA), and the cascode's Vgs at 10 uA
(w=4u l=1u: 0.9 V with its body effect) left n1 = VCN - Vgs at 0.22 to 0.23 V.

**Fix.** A wider NMOS cascode, w=24u l=1u: its Vgs at 10 uA falls by about 0.1 V and n1 rises
to 0.33 to 0.36 V, so the load has 84 to 86 mV of Vds - Vdsat; the floor (n1 plus the cascode's
Vdsat) moves only from 0.44 to 0.48 V. The load's W/L is kept (a wider load adds gm and
noise). A scratch op of lc_csa with lc_bias gave A0 68.6 to 69.6 dB (16u: 67.9 to 68.9); the
loop bench now prints a0_db and csa_vsat_min_mv (the least Vds - Vdsat of the four devices):
72.3 dB and 85.6 mV at tt on the schematic before the load's bias was sampled (see
docs/notes/mirrored-bias-noise.md, which costs 4 to 5 dB of it).
