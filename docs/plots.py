"""Draws the datasheet's plots (docs/img/*.png) from the run folders of `signoff run`.

Usage (after `make check`, or after `signoff run` on both configurations):

    python3 docs/plots.py [BUILD [SWEEPS]]   # defaults build/signoff and build/sweeps (make sweeps)

Reads, for each corner of each configuration, files that the benches write in their run
folders BUILD/<config>/spec/<bench>/<corner>/:
  lg_lin/lg_points.txt      (charge_e cds_v)            -> docs/img/lg_transfer.png
  noise/noise_onoise.txt    (frequency, V/sqrt(Hz))     -> docs/img/hg_noise.png
  hg_gain/run.log           (v_lg0 = ..., v_hg0 = ...)  -> docs/img/reset_levels.png
  noise/noise_sources.raw   (each source's spectrum)    -> the split in docs/img/hg_noise.png
  hg_gain/run.log           (gain_uv_e), with SWEEPS/{temp,vdd}/spec/hg_gain/tt_*/run.log
                            (`make sweeps`)             -> docs/img/gain_sweep.png
The channel's runs (lobe_charge) simulate lc_core from its extracted layout; lc_fringe's run
lc_core's schematic with the drawn metal at its extracted values. A missing or garbled file stops the script with a message;
nothing is drawn from a partial set. Needs matplotlib (requirements-docs.txt).
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lobe_charge.cds import cds_variance  # noqa: E402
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


BLOCKS = {"xcore": "lc_core", "xbias": "lc_bias", "xsh": "lc_sh", "xcmp": "lc_cmp",
          "xls": "lc_ls"}


def block_split(raw, f, s, t):
    """{block: (flicker_e2, white_e2 as V^2)}: CDS variance of each block's sources at the output.

    Uses the per-source spectra of the noise bench (noise_sources.raw) and the same label
    classes as its post step; a source outside the channel's blocks counts as 'bench'.
    """
    from noise_post import FLICKER_LABELS, PAIRED_LABELS, WHITE_LABELS, read_raw

    names, data = read_raw(raw)
    freq = data[:, 0]
    if len(freq) != len(f) or not np.allclose(freq, f, rtol=1e-7, atol=0):
        raise InputError(f"{raw}: its frequencies are not those of the spectrum")
    known = {n[len("onoise_"):] for n in names if n.startswith("onoise_")}
    parts, seen = {}, {}
    for i, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        name = name[len("onoise_"):]
        cuts = [j for j, c in enumerate(name) if c == "_" and name[:j] in known]
        if not cuts:
            continue  # a device's own total
        owner, label = name[:cuts[-1]], name[cuts[-1] + 1:]
        if label in FLICKER_LABELS:
            kind = 0
        elif label in WHITE_LABELS:
            kind = 1
        elif label in PAIRED_LABELS:
            k = seen.get((owner, label), 0)
            seen[(owner, label)] = k + 1
            kind = k % 2
        else:
            raise InputError(f"{raw}: source onoise_{name} of an unknown kind")
        path = owner.split(".")
        block = "bench"
        if len(path) > 2 and path[1] == "xch":
            block = next((v for k, v in BLOCKS.items() if path[2].startswith(k)), block)
        share = data[:, i] / s
        var = cds_variance(f, s, t, share=lambda x, sh=share: np.interp(np.log(x), np.log(f), sh))
        pair = parts.setdefault(block, [0.0, 0.0])
        pair[kind] += var
    return parts


def hg_noise(build, plt):
    """Density before CDS, the CDS weight, and the CDS noise split by block and kind at tt."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 6.0), dpi=80,
                                      gridspec_kw={"height_ratios": [3, 2]})
    config, corners = MAIN
    t_cds = 1e-3
    for corner in corners:
        folder = run_folder(build, config, "noise", corner)
        f, s = read_spectrum(folder / "noise_onoise.txt")
        gain = log_figure(folder / "run.log", "noise_gain_v_e")
        total = log_figure(folder / "post.log", "hg_erms")
        top.loglog(f, np.sqrt(s) / abs(gain), label=f"{corner}: {total:.2f} e- rms after CDS")
        if corner == "tt":
            tt = (folder, f, s, gain)
    # the CDS weight 2 (1 - cos 2 pi f T) drawn as its envelope: (2 pi f T)^2 below 1/(2 pi T), 2 above
    weight = np.minimum((2 * np.pi * tt[1] * t_cds) ** 2, 2.0)
    right = top.twinx()
    right.loglog(tt[1], np.maximum(weight, 1e-6), "k:", lw=0.8)
    right.set_ylabel("CDS weight (envelope), T = 1 ms", fontsize=7)
    right.set_ylim(1e-6, 1e1)
    top.set_xlabel("frequency (Hz)")
    top.set_ylabel("noise at HS / gain (e-/sqrt(Hz))")
    top.set_title("High-gain noise (noise, extracted core); dotted: CDS weight", fontsize=9)
    top.grid(True, which="major", lw=0.3)
    top.legend(fontsize=7, loc="lower left")
    folder, f, s, gain = tt
    parts = block_split(folder / "noise_sources.raw", f, s, t_cds)
    names = sorted(parts, key=lambda b: -sum(parts[b]))
    x = np.arange(len(names))
    flick = [np.sqrt(parts[b][0]) / abs(gain) for b in names]
    white = [np.sqrt(parts[b][1]) / abs(gain) for b in names]
    bottom.bar(x - 0.2, flick, 0.4, label="flicker")
    bottom.bar(x + 0.2, white, 0.4, label="thermal and shot")
    ktc = log_figure(folder / "post.log", "ktc_e")
    bottom.bar([len(names)], [ktc], 0.4, color="grey", label="hold kT/C")
    bottom.set_xticks(list(x) + [len(names)])
    bottom.set_xticklabels(names + ["hold kT/C"], fontsize=7, rotation=12)
    bottom.set_ylabel("CDS noise (e- rms)")
    bottom.set_title("Split by block and kind at tt (each bar alone; squares add)", fontsize=9)
    bottom.legend(fontsize=7)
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


def sweep_points(sweeps, name):
    """[(value, gain_uv_e)] of `make sweeps`' hg_gain runs at tt over one parameter, sorted."""
    folder = sweeps / name / "spec" / "hg_gain"
    runs = sorted(folder.glob(f"tt_{name}_*")) if folder.is_dir() else []
    if not runs:
        raise InputError(f"{folder}: no tt_{name}_* runs (make sweeps first)")
    points = [(float(run.name.split("_")[-1]), log_figure(run / "run.log", "gain_uv_e")) for run in runs]
    return sorted(points)


def gain_sweep(build, plt, sweeps):
    fig, (corner_ax, temp_ax, vdd_ax) = plt.subplots(1, 3, figsize=(7.5, 3.0), dpi=80, sharey=True)
    names, gains = [], []
    for config, corners in (MAIN, CROSSED):
        for corner in corners:
            names.append(corner)
            gains.append(log_figure(run_folder(build, config, "hg_gain", corner) / "run.log", "gain_uv_e"))
    corner_ax.plot(range(len(names)), gains, "o")
    corner_ax.set_xticks(range(len(names)))
    corner_ax.set_xticklabels(names, fontsize=6, rotation=40, ha="right")
    corner_ax.set_ylabel("high gain at the hold (uV/e-)")
    corner_ax.set_title("corner", fontsize=9)
    for ax, name, unit in ((temp_ax, "temp", "temperature (C), tt, 3.3 V"), (vdd_ax, "vdd", "VDDA (V), tt, 27 C")):
        x, g = zip(*sweep_points(sweeps, name))
        ax.plot(x, g, "o-")
        ax.set_xlabel(unit, fontsize=8)
        ax.set_title(name, fontsize=9)
    for ax in (corner_ax, temp_ax, vdd_ax):
        ax.grid(True, lw=0.3)
    corner_ax.set_ylim(230, 300)
    fig.suptitle("High-gain conversion gain (hg_gain, extracted core; lc_fringe: schematic + drawn metal)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "gain_sweep.png")


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff")
    sweeps = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("build/sweeps")
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    OUT.mkdir(exist_ok=True)
    for draw in (lg_transfer, hg_noise, reset_levels):
        draw(build, plt)
        plt.close("all")
    gain_sweep(build, plt, sweeps)
    plt.close("all")


if __name__ == "__main__":
    try:
        main()
    except (InputError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
