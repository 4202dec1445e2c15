# The mirrored bias reference set the channel's noise

**What failed.** With the bias pin fed a true 1 uA (a PMOS cascode mirror as the column's
source, benches/column.inc) and the CSA's load in saturation, the high-gain noise rose to 19.7,
17.6 and 21.3 e- at tt, slow_cold and fast_hot (noise bench, schematic, 2026-12-23), over the
20 e- row at fast_hot. A split by device of the noise bench's per-source spectra (same CDS
weighting; a scratch script over noise_sources.raw) at slow_cold: lc_bias's reference diode
33 %, the column source's two mirror devices 45 %, the CSA's input device 16 %, its load 5 %.

**Cause.** The CSA's load mirrors the 1 uA diode 10x, so every noise current in the diode's
branch (its own, and the column source's, which enters through IREF) reaches the CSA's output
as 10x that current; the load's own noise is a tenth of it. A wider or longer load changes
nothing of this ratio.

**Fix.** The load's gate is sampled (spice/lc_bias.spice: VBNS, an NMOS switch from VBN driven
by RST at VDDA level, and a 12 x 12 um MIM): the switch follows VBN while the reset is on and
holds it from the moment the reset opens, so the diode's and the column's noise is frozen in
one sample that the CDS removes. Noise fell to 9.3 / 8.2 / 11.3 e-. Then the 600 fF on SFO
went to 96 fF and a 150 fF MIM went on OUT, the CSA's dominant pole, where its own wide-band
noise arises: 8.5 / 10.6 e- at tt / fast_hot on the schematic.

**Second failure.** A held gate follows the load's drain through its Cgd, which adds
gm Cgd / C(VBNS) to the load's output conductance: with the gate alone on VBNS (about 0.2 pF)
the CSA's A0 fell from 72 to 64 dB (loop bench, tt). **Fix.** The 12 x 12 um MIM on VBNS:
A0 67.2 to 68.1 dB over the corners (8 x 8 um gave 66.2 at tt).
