# Supply step with the sensor pad's estimate: 17 e-

**What failed.** With the pad's estimate on DET, a 10 mV VDDA step moved the high-gain CDS by
17.1 e- and the low-gain one by 10.3 e- at fast_hot (supply_step, lc_core extracted,
2026-12-23): under the row's 20 e-, over the project's own bar of 12 e-.

**Cause.** Two terms carry most of it. DET's capacitance to VSS (0.10 fF of wiring fringe to the
substrate through the well's edge, and the pad's 16 aF) takes C dV through C1: about 7 e- in
either gain. In high gain x floats; its capacitance to VSS (the gain switch's and its dummy's
junctions, about 1.3 fF, and about 1 fF of wiring) against its 25 fF shield to VDDA makes it lag
the step by about 8 %, and the lag reaches DET through C2 (2.4 fF): about 10 e-.

**Fix.** x's shield to VDDA grown so that x follows VDDA: 4 x 4 um (25 fF) -> 8 x 8 -> 10 x 10
-> 12 x 12 um (220 fF), with a Metal5 VDDA apron 2 um round the MIM's plate on the sides away
from x's island (the MIM's TopMetal1 fringe otherwise reached the substrate: x to VSS 1.56 ->
1.47 fF at 8 x 8). The high-gain worst: 12.3 e- (8 x 8, fast_hot), 11.4 (10 x 10), 9.5 e- with
12 x 12 um at tt, slow_cold and fast_hot (supply_step, extracted): the row and the aim of 10 e-
are met. The larger x also shrinks the gain switch's step on OUT (hg_gain, hg0_step_mv 20.6 to
27.4 mV). DET to VSS (0.116 fF extracted) is left: it is the wiring's fringe onto the substrate
beside the VDDA well, within Magic's 8 um halo of the switches' p-substrate.
