"""Draws the datasheet's plots (docs/img/*.png) from the run folders of `signoff run`.

Usage (after `make check`, or after `signoff run` on both configurations):

    python3 docs/plots.py [BUILD]        # BUILD defaults to build/signoff

Reads, for each corner of each configuration, files that the benches write in their run
folders BUILD/<config>/spec/<bench>/<corner>/:
  lg_lin/lg_points.txt      (charge_e cds_v)            -> docs/img/lg_transfer.png
  noise/noise_onoise.txt    (frequency, V/sqrt(Hz))     -> docs/img/hg_noise.png
  hg_gain/run.log           (v_lg0 = ..., v_hg0 = ...)  -> docs/img/reset_levels.png
The channel's runs (lobe_charge) simulate lc_core from its extracted layout; lc_fringe's run
lc_core's schematic with the drawn metal at its extracted values. A missing or garbled file stops the script with a message;
nothing is drawn from a partial set. Needs matplotlib (requirements-docs.txt).
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lobe_charge.linefit import fit_line, read_points  # noqa: E402
from lobe_charge.readers import InputError, read_spectrum  # noqa: E402

EV_PER_E = 3.65  # eV per electron-hole pair in silicon
MAIN = ("lobe_charge", ["tt", "slow_cold", "fast_hot"])
CROSSED = ("lc_fringe", ["slow_cold_cbcs", "fast_hot_cwcs", "ff_hot_lov"])
OUT = Path(__file__).resolve().parent / "img"
FIGURE = {"figsize": (6.0, 4.0), "dpi": 80}


def run_folder(build, config, bench, corner):
    folder = build / config / "spec" / bench / corner
    if not folder.is_dir():
        raise InputError(f"{folder}: no run folder (run signoff on {config} first)")
    return folder


def log_figure(path, name):
    text = path.read_text(errors="replace")
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.M)
    if not found:
        raise InputError(f"{path}: no line '{name} = number'")
    return float(found[-1])


def lg_transfer(build, plt):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, **FIGURE,
                                      gridspec_kw={"height_ratios": [2, 1]})
    config, corners = MAIN
    for corner in corners:
        q, v = read_points(run_folder(build, config, "lg_lin", corner) / "lg_points.txt")
        fit = fit_line(q, v)
        kev = q * EV_PER_E / 1000
        top.plot(kev, v * 1000, "o-", ms=3, label=f"{corner} ({fit.slope * 1e6:.1f} uV/e-)")
        bottom.plot(kev, np.asarray(fit.deviations) / fit.full_scale * 100, "o-", ms=3,
                    label=f"{corner} (INL {fit.inl_pct_fs:.3f} % FS)")
    top.set_ylabel("CDS at SFO (mV)")
    top.set_title("Low gain: transfer and deviation from the line (lg_lin, extracted core)")
    top.legend(fontsize=7)
    bottom.set_xlabel("charge (keV in silicon)")
    bottom.set_ylabel("deviation (% FS)")
    bottom.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "lg_transfer.png")


def hg_noise(build, plt):
    fig, ax = plt.subplots(**FIGURE)
    config, corners = MAIN
    for corner in corners:
        folder = run_folder(build, config, "noise", corner)
        f, s = read_spectrum(folder / "noise_onoise.txt")
        gain = log_figure(folder / "run.log", "noise_gain_v_e")
        ax.loglog(f, np.sqrt(s) / abs(gain), label=corner)  # read_spectrum gives V^2/Hz
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise density at HS / gain (e-/sqrt(Hz))")
    ax.set_title("High-gain noise before CDS weighting (noise, extracted core)")
    ax.grid(True, which="major", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "hg_noise.png")


def reset_levels(build, plt):
    names, lg0, hg0 = [], [], []
    for config, corners in (MAIN, CROSSED):
        for corner in corners:
            log = run_folder(build, config, "hg_gain", corner) / "run.log"
            names.append(corner)
            lg0.append(log_figure(log, "v_lg0"))
            hg0.append(log_figure(log, "v_hg0"))
    fig, ax = plt.subplots(**FIGURE)
    x = np.arange(len(names))
    ax.plot(x, lg0, "o", label="V_LG0 (OUT after reset)")
    ax.plot(x, hg0, "s", label="V_HG0 (OUT after the gain switch opens)")
    ax.axhline(0.65, color="k", lw=0.8, ls="--", label="floor + 0.15 V")
    ax.set_xticks(x)
    ax.set_xticklabels(names, fontsize=7, rotation=15)
    ax.set_ylabel("OUT (V)")
    ax.set_title("Reset levels (hg_gain; lc_fringe corners: schematic + drawn metal)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "reset_levels.png")


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff")
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    OUT.mkdir(exist_ok=True)
    for draw in (lg_transfer, hg_noise, reset_levels):
        draw(build, plt)
        plt.close("all")


if __name__ == "__main__":
    try:
        main()
    except (InputError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
