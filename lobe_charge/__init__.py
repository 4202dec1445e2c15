"""lobe-charge measurements: what the bench post steps compute from ngspice output.

cds      CDS-weighted noise of an output spectrum, kT/C of the holds, thermal/flicker split
linefit  least-squares line and INL in % of full scale (low-gain linearity)
readers  strict readers of wrdata files and ngspice logs (every fault raises InputError)
sizing   look-ups in the gm/ID tables of sizing/
"""
