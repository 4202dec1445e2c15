# sizing: gm/ID and switch tables of the kit's MOS devices

Made by `python3 sizing/gmid.py` (`make tables`) from ngspice sweeps of the IHP SG13G2
models (`libs.tech/ngspice/models/cornerMOShv.lib`, `cornerMOSlv.lib`), one thread, the
kit's `.spiceinit` in a temporary folder, `PDK=ihp-sg13g2`. The first line of each table
says how it was made. The files carry no date: a rerun on the same kit and ngspice gives
the same bytes. Do not edit them by hand.

## gm/ID tables: hv_nmos.csv, hv_pmos.csv, lv_nmos.csv, lv_pmos.csv

Typical models (section `mos_tt`), 27 C, W = 1 um, source and bulk tied, |VDS| = 1 V,
L = 0.45 (hv) or 0.13 (lv), 1, 2, 4 um; |VGS| from 0.2 to 2.0 V in 25 mV steps (hv) or
0.1 to 1.2 V in 20 mV steps (lv).

| column | meaning |
| --- | --- |
| l_um | drawn channel length, um |
| vgs | \|VGS\|, V |
| id_a_per_um | \|ID\| / W, A per um of width |
| gm_id | gm / ID, 1/V |
| gm_gds | intrinsic gain gm / gds at \|VDS\| = 1 V |
| ft_hz | gm / (2 pi cgg), Hz |
| cgg_f_per_um | total gate capacitance cgg / W, F per um |

gm, gds, cgg and ids are the PSP op-point values of the instance inside the kit's
subcircuit (`@n.xm1.nsg13_hv_nmos[gm]` and so on), read in a DC sweep.

Look-up (`lobe_charge/sizing.py`): `at_gm_id(read_table("sizing/hv_pmos.csv"), 1, 15)`
returns vgs, id_a_per_um, gm_gds, ft_hz, cgg_f_per_um on the branch above the gm/ID peak,
linear in gm/ID (the current and fT on a log scale); it fails outside the table. Width
for a wanted current: W [um] = ID / id_a_per_um.

Samples (typical, 27 C, |VDS| = 1 V), from that look-up:

| device | L | gm/ID | vgs | ID/W | gm/gds | fT |
| --- | --- | --- | --- | --- | --- | --- |
| hv_pmos | 1 um | 15 | 0.690 V | 0.143 uA/um | 810 | 133 MHz |
| hv_pmos | 4 um | 15 | 0.706 V | 32.5 nA/um | 4280 | 7.4 MHz |
| hv_nmos | 1 um | 15 | 0.681 V | 0.712 uA/um | 100 | 791 MHz |
| hv_nmos | 0.45 um | 15 | 0.687 V | 1.87 uA/um | 41 | 5.4 GHz |

## Switch table: switch.csv

hv devices at L = 0.45 um, W = 1 um, drain = source = vs (VDS = 0), vs from 0.5 to 2.5 V
in 0.25 V steps. NMOS: gate at VDDA, bulk at VSS. PMOS: gate at VSS, bulk at VDDA. At
the project's three corners: tt (mos_tt, 3.3 V, 27 C), slow_cold (mos_ss, 2.97 V, -40 C),
fast_hot (mos_ff, 3.63 V, 60 C).

| column | meaning |
| --- | --- |
| device, corner, vdda, temp_c, l_um, vs | the point |
| ron_ohm_um | on-resistance 1/gds at VDS = 0 times W: a switch of W um has ron_ohm_um / W ohm |
| cgg_f_per_um | gate capacitance per um of width at that point (the charge that moves on a gate edge) |
| ron_cgg_s | their product, the switch's own RC, the same for any width |

One point was checked by a finite difference (tt, NMOS, vs = 1.5 V, VDS = 1 mV):
3070 ohm against 3068 ohm um from gds. Only single-device switches are tabulated; a
complementary pair is the parallel of an NMOS and a PMOS row at the same vs.
