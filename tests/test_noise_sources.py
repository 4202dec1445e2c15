"""The noise post step's thermal/flicker split from the simulator's per-source spectra.

Each case is a run folder made here: noise_onoise.txt (V/sqrt(Hz)), run.log and
noise_sources.raw, an ngspice binary raw file of the .noise spectra plot as `set sqrnoise`
writes it (device totals, then their sources as <device>_<label>, in V^2/Hz).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
K = 1.380649e-23
GAMMA = 0.5772156649015329  # Euler's constant
T = 1e-3
GAIN = 2.8e-4  # V/e-
HOLD = 100e-15  # F
FC = 1e6  # Hz: one pole on every source
F = np.logspace(0, 10, 201)  # 1 Hz .. 10 GHz, 20 points a decade
POLE = 1 / (1 + (F / FC) ** 2)
S_WHITE = 2e-13  # V^2/Hz of the white sources together (before the pole)
K_FLICKER = 8e-9  # V^2 of the flicker sources together: S = K/f (before the pole), a quarter of the white
# closed forms (tests/test_cds.py): white pi S0 fc (1 - exp(-2 pi fc T)), flicker 2K (ln(2 pi fc T) + gamma)
VAR_WHITE = math.pi * S_WHITE * FC * (1 - math.exp(-2 * math.pi * FC * T))
VAR_FLICKER = 2 * K_FLICKER * (math.log(2 * math.pi * FC * T) + GAMMA)


def sources():
    """[(name, V^2/Hz)]: a PSP MOS, an R3_CMC resistor and an ngspice resistor, unequal parts.

    White: MOS idid 50 %, igig 20 %, ibs 10 %; R3_CMC body (second) 10 %, end (second) 5 %;
    ngspice resistor thermal 5 %. Flicker: MOS flicker 50 % and 30 % (channel, edge);
    R3_CMC body (first) 10 %, end (first) 0; ngspice resistor 1overf 10 %.
    """
    w, fl = S_WHITE * POLE, K_FLICKER / F * POLE
    mos, r3, rs = "onoise_n.x1.xm.nsg13_hv_pmos", "onoise_n.x1.xr.nr1", "onoise_rb"
    parts = [
        (mos + "_flicker", 0.5 * fl), (mos + "_flicker", 0.3 * fl), (mos + "_idid", 0.5 * w),
        (mos + "_igig", 0.2 * w), (mos + "_ibs", 0.1 * w),
        (r3 + "_body", 0.1 * fl), (r3 + "_body", 0.1 * w), (r3 + "_end", 0 * w), (r3 + "_end", 0.05 * w),
        (rs + "_thermal", 0.05 * w), (rs + "_1overf", 0.1 * fl),
    ]
    totals = {}
    for name, s in parts:
        owner = name.rsplit("_", 1)[0]
        totals[owner] = totals.get(owner, 0) + s
    rows = []
    for owner, total in totals.items():
        rows.append((owner, total))
        rows += [(n, s) for n, s in parts if n.rsplit("_", 1)[0] == owner]
    return rows


def sum_of(rows):
    return sum(s for n, s in rows if n.count("_") >= 2 and n.rsplit("_", 1)[0] in dict(rows))


def write_raw(path, rows, flags="real", cut=0, total=None):
    """Writes the raw file; onoise_spectrum is the sum of the sources unless total is given."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + [n for n, _ in rows]
    total = sum_of(rows) if total is None else total
    data = np.column_stack([F, total * 1e10, total] + [s for _, s in rows])
    head = ["Title: * noise", "Date: today", "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz",
            f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(F)}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage^2-density" for i, n in enumerate(names)]
    blob = ("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    path.write_bytes(blob[:len(blob) - cut])
    return total


def folder(tmp_path, rows=None, spectrum=None, **raw):
    run = tmp_path / "run"
    run.mkdir()
    total = write_raw(run / "noise_sources.raw", sources() if rows is None else rows, **raw)
    s = total if spectrum is None else spectrum
    (run / "noise_onoise.txt").write_text("".join(f" {f:.10e}  {math.sqrt(v):.10e} \n" for f, v in zip(F, s)))
    (run / "run.log").write_text(f"noise_gain_v_e = {GAIN:e}\nhold_c_f = {HOLD:e}\ntemp_c = 27\n")
    return run


def post(run):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(run), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, "benches/noise_post.py"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)
    return done, {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_split_from_the_sources(tmp_path):
    done, figures = post(folder(tmp_path))
    assert done.returncode == 0, done.stderr
    ktc = 2 * K * 300.15 / HOLD
    assert figures["flicker_e"] == pytest.approx(math.sqrt(VAR_FLICKER) / GAIN, rel=2e-3)
    assert figures["thermal_e"] == pytest.approx(math.sqrt(VAR_WHITE) / GAIN, rel=2e-3)
    assert figures["ktc_e"] == pytest.approx(math.sqrt(ktc) / GAIN, rel=1e-5)
    assert figures["hg_erms"] == pytest.approx(math.sqrt(VAR_WHITE + VAR_FLICKER + ktc) / GAIN, rel=2e-3)
    # the two halves are far apart, so a swap of kinds or of the R3_CMC pair order shows
    assert figures["thermal_e"] > 1.5 * figures["flicker_e"]


def test_r3_cmc_pair_order_matters(tmp_path):
    # The same sources with the body pair swapped (white first): 10 % of the white moves into
    # the flicker and 10 % of the flicker out of it, so flicker_e must change.
    rows = sources()
    body = [i for i, (n, _) in enumerate(rows) if n.endswith("_body")]
    rows[body[0]], rows[body[1]] = rows[body[1]], rows[body[0]]
    _, swapped = post(folder(tmp_path, rows=rows))
    expected = (0.9 * VAR_FLICKER + 0.1 * VAR_WHITE)
    assert swapped["flicker_e"] == pytest.approx(math.sqrt(expected) / GAIN, rel=2e-3)


def test_unknown_label_leaves_no_split_but_the_total(tmp_path):
    rows = [(n.replace("_igig", "_newsource"), s) for n, s in sources()]
    done, figures = post(folder(tmp_path, rows=rows))
    assert done.returncode == 0, done.stderr
    assert "unknown kind" in done.stderr and "newsource" in done.stderr
    assert math.isnan(figures["thermal_e"]) and math.isnan(figures["flicker_e"])
    ktc = 2 * K * 300.15 / HOLD
    assert figures["hg_erms"] == pytest.approx(math.sqrt(VAR_WHITE + VAR_FLICKER + ktc) / GAIN, rel=2e-3)


@pytest.mark.parametrize("change, message", [
    ("missing source", "do not add up"),
    ("negative source", "negative"),
    ("other spectrum", "not the spectrum's"),
    ("other grid", "frequencies"),
    ("truncated", "data bytes"),
    ("complex", "expected real"),
])
def test_bad_sources_fail(tmp_path, change, message):
    rows = sources()
    raw = {}
    spectrum = None
    if change == "missing source":
        spectrum = raw["total"] = sum_of(rows)
        rows = [r for r in rows if not r[0].endswith("_ibs")]
    elif change == "negative source":
        spectrum = raw["total"] = sum_of(rows)
        rows = [(n, -s if n.endswith("_igig") else s) for n, s in rows]
    elif change == "other spectrum":
        spectrum = 1.01 * sum_of(rows)
    elif change == "truncated":
        raw["cut"] = 8
    elif change == "complex":
        raw["flags"] = "complex"
    run = folder(tmp_path, rows=rows, spectrum=spectrum, **raw)
    if change == "other grid":
        text = (run / "noise_onoise.txt").read_text().replace(" 1.0000000000e+00 ", " 1.0100000000e+00 ", 1)
        (run / "noise_onoise.txt").write_text(text)
    done, figures = post(run)
    assert done.returncode != 0 and message in done.stderr, done.stderr
    assert not figures
