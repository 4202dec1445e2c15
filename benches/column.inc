* column.inc: the column's bias source for one channel's IREF pin (bench side; the column's
* circuits are not part of this IP). A PMOS cascode mirror on VDDA copies a 1 uA bench
* reference into the pin: the mirror's output device sits at the reference diode's own Vsd,
* so the copy does not depend on the pin's voltage, and its output resistance (cascode) keeps
* the pin's current within a few nA while the pin sits anywhere from VSS to about VDDA - 2 V.
* The reference itself is the one ideal element: an ideal 1 uA sink in the mirror's input leg,
* the stand-in for the column's band-gap current. Every device of the mirror makes noise.
* vmiref measures the pin's current: decks print iref_ua from i(v.<inst>.vmiref) (F1).
* Ports: VDDA VSS IREF
.subckt col_iref VDDA VSS IREF
* bench reference current, 1 uA out of the cascode diode's drain
iref0 rc VSS 1u
* mirror diode: unit-like PMOS, long L so that its current copies well (Vsg about 1.1 V)
xmd rm rm VDDA VDDA sg13_hv_pmos w=1u l=4u
* cascode diode: short, stacks one Vsg on the mirror diode and biases the output cascode
xmdc rc rc rm VDDA sg13_hv_pmos w=1u l=1u
* output device: the same as xmd at the same Vsd (its cascode holds its drain at rm's level)
xmo om rm VDDA VDDA sg13_hv_pmos w=1u l=4u
* output cascode: the same as xmdc, raises the output resistance by its gm ro
xmoc oc rc om VDDA sg13_hv_pmos w=1u l=1u
* the pin's ammeter (0 V)
vmiref oc IREF 0
.ends col_iref
