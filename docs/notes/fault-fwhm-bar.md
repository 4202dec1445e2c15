# The planted bias fault no longer caught by model_fwhm59

**What failed.** tests/faults/bias_sample_switch_stuck.patch (the CSA load's bias sampling switch
with its gate on VDDA: the mirrored reference's noise is no longer frozen in the CDS) changed
spice/lc_bias.spice, which lc_bias's split into lc_bias_parts.spice and its layout left stale;
and with lc_bias simulated from its layout a schematic patch would not reach the run at all.
Once applied to the schematic and the layout alike, the model's 5.9 keV line came out at
157.3 eV at tt (model bench, 2026-12-23), under the row's 160 eV: the fault was not caught.

**Cause.** The wider input device and OUT's 384 fF cut the channel's own noise (the clean line
is 130.0 eV at tt), so the fault's added noise no longer carried the line over a bar that had
been set for the noisier core.

**Fix.** The patch changes spice/lc_bias_parts.spice and layout/lc_bias.py together (LVS still
matches; RST's pin is left joined to nothing), with build = "make -s build/gds/lc_bias.gds";
model_fwhm59 tightened from 160 to 145 eV (the clean line 130.0 eV at tt, the fault's 157.3).
