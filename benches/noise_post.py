"""Post step of the noise bench: CDS noise of the high-gain channel in electrons.

Run by signoff in the project root after benches/noise.sp, with SIGNOFF_DIR the run folder.
Reads $SIGNOFF_DIR/noise_onoise.txt (ngspice wrdata of onoise_spectrum: 'frequency value',
value in V/sqrt(Hz)) and from $SIGNOFF_DIR/run.log the lines noise_gain_v_e (V per electron
at the noise output node), hold_c_f (each hold capacitor, F) and temp_c (Celsius).
Prints hg_erms, thermal_e, flicker_e, ktc_e ('name = number'); the split is the one stated
in lobe_charge/cds.py. Exits non-zero with a message on any missing or garbled input.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lobe_charge.cds import noise_budget  # noqa: E402
from lobe_charge.readers import InputError, read_log_figures, read_spectrum  # noqa: E402

T_CDS = 1e-3  # s: reset-level sample to signal-level sample, the CDS interval of the noise row
GAIN_RANGE = (1e-7, 1e-2)  # V/e-: outside this the figure is in the wrong unit
HOLD_RANGE = (1e-16, 1e-9)  # F: outside this hold_c_f is not in farads


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("SIGNOFF_DIR is not set: run as the post step of the noise bench")
    folder = Path(folder)
    f, s = read_spectrum(folder / "noise_onoise.txt")
    log = read_log_figures(folder / "run.log", ["noise_gain_v_e", "hold_c_f", "temp_c"])
    gain, hold, temp = log["noise_gain_v_e"], log["hold_c_f"], log["temp_c"]
    if not GAIN_RANGE[0] <= abs(gain) <= GAIN_RANGE[1]:
        raise InputError(f"noise_gain_v_e = {gain:g} is not a gain in V/e- (expected {GAIN_RANGE[0]:g}..{GAIN_RANGE[1]:g})")
    if not HOLD_RANGE[0] <= hold <= HOLD_RANGE[1]:
        raise InputError(f"hold_c_f = {hold:g} is not a capacitance in F (expected {HOLD_RANGE[0]:g}..{HOLD_RANGE[1]:g})")
    told = os.environ.get("SIGNOFF_TEMP")
    if told is not None and abs(float(told) - temp) > 0.01:
        raise InputError(f"temp_c = {temp:g} in run.log, but the corner runs at {told} C")
    budget = noise_budget(f, s, T_CDS, gain, hold, temp)
    if math.isnan(budget.flicker):
        print(f"noise_post: no thermal/flicker split: {budget.why_no_split}", file=sys.stderr)
    print(f"hg_erms = {budget.total_e:.6g}")
    print(f"thermal_e = {budget.thermal_e:.6g}")
    print(f"flicker_e = {budget.flicker_e:.6g}")
    print(f"ktc_e = {budget.ktc_e:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (InputError, ValueError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
