"""Post step of the noise bench: CDS noise of the high-gain channel in electrons.

Run by signoff in the project root after benches/noise.sp, with SIGNOFF_DIR the run folder.
Reads $SIGNOFF_DIR/noise_onoise.txt (ngspice wrdata of onoise_spectrum: 'frequency value',
value in V/sqrt(Hz)) and from $SIGNOFF_DIR/run.log the lines noise_gain_v_e (V per electron
at the noise output node), hold_c_f (each hold capacitor, F) and temp_c (Celsius).
Prints hg_erms, thermal_e, flicker_e, ktc_e ('name = number'). Exits non-zero with a message
on any missing or garbled input.

The thermal/flicker split: when the run also left $SIGNOFF_DIR/noise_sources.raw (ngspice's
binary raw file of the .noise spectra plot under `set sqrnoise`: every noise source of every
device, V^2/Hz at the output), the split is taken from the simulator's own sources: flicker_e
is the CDS integral of the sum of the flicker sources, thermal_e that of all the others (channel
thermal and induced gate noise, terminal and resistor thermal noise, junction and gate-current
shot noise). The sources must add up to the spectrum, none may be negative (a fully-on switch
can make negative thermal noise in some kits), and the grid must be the spectrum's. A source
whose label is not known here leaves the split unprinted (nan) with the reason; the total
stands. Without that file the split is the low-end fit stated in lobe_charge/cds.py, which
assumes a flicker of exactly 1/f and no 1/f^2 term at the low end.
"""

import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lobe_charge.cds import cds_variance, noise_budget  # noqa: E402
from lobe_charge.readers import InputError, read_log_figures, read_spectrum  # noqa: E402

T_CDS = 1e-3  # s: reset-level sample to signal-level sample, the CDS interval of the noise row
GAIN_RANGE = (1e-7, 1e-2)  # V/e-: outside this the figure is in the wrong unit
HOLD_RANGE = (1e-16, 1e-9)  # F: outside this hold_c_f is not in farads
SOURCES = "noise_sources.raw"
SUM_TOL = 1e-6  # largest relative difference between the sum of the sources and the spectrum
GRID_TOL = 1e-7  # largest relative difference between the two files' frequencies (9 or more digits)

# Noise source labels of the kit's models, as ngspice names them ('onoise_<device>_<label>').
# PSP 103 (the kit's MOS): flicker (twice: channel and edge transistor) and white sources.
# ngspice's own resistor: thermal, 1overf. R3_CMC (the kit's rppd, rhigh, rsil): each of
# body and end comes as a pair, the flicker source first and the white one second.
FLICKER_LABELS = {"flicker", "1overf"}
WHITE_LABELS = {"idid", "ididedge", "igig", "igs", "igd", "ibs", "ibd", "rgate", "rbulk", "rwell",
                "rjund", "rjuns", "rsource", "rdrain", "thermal"}
PAIRED_LABELS = {"body", "end"}


class NoSplit(Exception):
    """The sources are sound, but one of them is of a kind that is not known here."""


def read_raw(path):
    """(names, data[points, variables]) of a real ngspice binary raw file (one plot)."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise InputError(f"{path}: not an ngspice binary raw file (no 'Binary:' line)")
    head = blob[:mark].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in head if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise InputError(f"{path}: the header has no variable or point count") from None
    if fields.get("Flags", "").split() != ["real"]:
        raise InputError(f"{path}: flags '{fields.get('Flags')}', expected real data")
    at = head.index("Variables:") + 1 if "Variables:" in head else len(head)
    names = [line.split()[1] for line in head[at:at + count] if len(line.split()) >= 2]
    if len(names) != count:
        raise InputError(f"{path}: {len(names)} variable names, the header says {count}")
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise InputError(f"{path}: {len(body)} data bytes, {count} x {points} doubles need {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: the data hold a NaN or an infinity")
    return names, data


def source_spectra(path, f, s):
    """(flicker, white) output spectra in V^2/Hz on the grid f, from the per-source raw file.

    f, s: the spectrum of noise_onoise.txt (Hz, V^2/Hz), which the file must reproduce.
    Raises InputError on a file that does not fit the spectrum, NoSplit on an unknown label.
    """
    names, data = read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise InputError(f"{path}: no frequency or onoise_spectrum vector: not the .noise spectra plot")
    freq, total = data[:, 0], data[:, names.index("onoise_spectrum")]
    if len(freq) != len(f) or not np.allclose(freq, f, rtol=GRID_TOL, atol=0):
        raise InputError(f"{path}: its frequencies are not those of the spectrum")
    if not np.allclose(total, s, rtol=SUM_TOL, atol=0):
        raise InputError(f"{path}: its onoise_spectrum is not the spectrum's (another run, or not set sqrnoise)")
    noise = [(i, n[len("onoise_"):]) for i, n in enumerate(names) if n.startswith("onoise_") and n != "onoise_spectrum"]
    known = {n for _, n in noise}

    def owner_of(name):  # the longest other vector name that is name's prefix up to an '_'
        cuts = [j for j, c in enumerate(name) if c == "_" and name[:j] in known]
        return name[:cuts[-1]] if cuts else None

    owner = {n: owner_of(n) for _, n in noise}
    devices = {o for o in owner.values() if o is not None}
    flicker, white, unknown, seen = np.zeros_like(f), np.zeros_like(f), [], {}
    for i, name in noise:
        if name in devices:
            continue  # a device's own total: its sources follow under <device>_<label>
        if owner[name] is None:
            unknown.append((i, name))  # a lone vector: a device whose sources are not named
            continue
        label = name[len(owner[name]) + 1:]
        if np.any(data[:, i] < 0):
            raise InputError(f"{path}: the source onoise_{name} is negative at some frequency")
        if label in FLICKER_LABELS:
            flicker += data[:, i]
        elif label in WHITE_LABELS:
            white += data[:, i]
        elif label in PAIRED_LABELS:
            k = seen.get((owner[name], label), 0)
            seen[(owner[name], label)] = k + 1
            (flicker if k % 2 == 0 else white)[:] += data[:, i]
        else:
            unknown.append((i, name))
    other = data[:, [i for i, _ in unknown]].sum(axis=1)
    if not np.allclose(flicker + white + other, total, rtol=SUM_TOL, atol=0):
        raise InputError(f"{path}: the sources do not add up to onoise_spectrum")
    if unknown:
        raise NoSplit(f"{len(unknown)} noise sources of an unknown kind, e.g. onoise_{unknown[0][1]}")
    return flicker, white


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
    if (folder / SOURCES).exists():
        total = budget.thermal + (0.0 if math.isnan(budget.flicker) else budget.flicker)
        try:
            flicker_s, _ = source_spectra(folder / SOURCES, f, s)
        except NoSplit as why:
            budget = dataclasses.replace(budget, thermal=total, flicker=math.nan, why_no_split=str(why))
        else:
            share = flicker_s / s
            flicker = cds_variance(f, s, T_CDS, share=lambda x: np.interp(np.log(x), np.log(f), share))
            budget = dataclasses.replace(budget, thermal=total - flicker, flicker=flicker, why_no_split="")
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
