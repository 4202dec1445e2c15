"""Generate the sizing tables from ngspice sweeps of the kit's MOS devices.

    python3 sizing/gmid.py            (make tables)

Writes, beside this file:
  hv_nmos.csv hv_pmos.csv lv_nmos.csv lv_pmos.csv
      W = 1 um, L in {Lmin, 1, 2, 4} um, |VDS| = 1 V, source and bulk tied, |VGS| swept;
      columns l_um, vgs, id_a_per_um, gm_id, gm_gds, ft_hz, cgg_f_per_um
      (vgs is |VGS|, id_a_per_um is |ID|/W, ft_hz = gm / (2 pi cgg), cgg from the model).
  switch.csv
      hv switches at L = 0.45 um, W = 1 um, drain = source = vs (VDS = 0), NMOS gate at
      VDDA and bulk at VSS, PMOS gate at VSS and bulk at VDDA; on-resistance 1/gds times W
      (ohm um), gate capacitance per um, and their product (the switch's own RC, which no
      width changes), at typical 3.3 V 27 C and at the slow/fast corners of the project.

Op-point values come from the PSP instance inside the kit's subcircuit, e.g.
@n.xm1.nsg13_hv_nmos[gm]. Each ngspice run is batch, one thread, in a temporary folder
with the kit's .spiceinit and PDK=ihp-sg13g2. The files carry no date, so a second run on
the same kit and ngspice gives the same bytes.
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"

# name: (kit device, family lib, polarity, lengths um, vgs start, stop, step)
DEVICES = {
    "hv_nmos": ("sg13_hv_nmos", "cornerMOShv.lib", +1, (0.45, 1, 2, 4), 0.2, 2.0, 0.025),
    "hv_pmos": ("sg13_hv_pmos", "cornerMOShv.lib", -1, (0.45, 1, 2, 4), 0.2, 2.0, 0.025),
    "lv_nmos": ("sg13_lv_nmos", "cornerMOSlv.lib", +1, (0.13, 1, 2, 4), 0.1, 1.2, 0.02),
    "lv_pmos": ("sg13_lv_pmos", "cornerMOSlv.lib", -1, (0.13, 1, 2, 4), 0.1, 1.2, 0.02),
}
VDS = 1.0
TEMP_C = 27
# Switch corners: (name, model section, VDDA, temperature), as the project's corners.
SWITCH_CORNERS = (("tt", "mos_tt", 3.3, 27), ("slow_cold", "mos_ss", 2.97, -40), ("fast_hot", "mos_ff", 3.63, 60))
SWITCH_L = 0.45
SWITCH_VS = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT / MODELS).is_dir():
        sys.exit(f"gmid.py: PDK_ROOT ({root}) holds no {KIT}/{MODELS}")
    return Path(root)


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    found = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    return found[0] if found else "ngspice (version unknown)"


def run(deck, data_names):
    """Run a deck in a fresh folder; return {file: (names, rows)} of its wrdata files."""
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        folder = Path(folder)
        shutil.copy(pdk_root() / KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck)
        env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=600, check=False)
        log = done.stdout + done.stderr
        bad = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|too small|aborted|unknown model", line)]
        if done.returncode or bad:
            sys.exit(f"gmid.py: ngspice failed (exit {done.returncode}): {bad[:3]}\n{log[-2000:]}")
        out = {}
        for name in data_names:
            lines = (folder / name).read_text().split("\n")
            names = lines[0].split()
            rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
            if not rows or any(len(row) != len(names) for row in rows):
                sys.exit(f"gmid.py: {name} is empty or ragged")
            out[name] = (names, rows)
        return out


def gmid_table(name):
    device, lib, sign, lengths, start, stop, step = DEVICES[name]
    kind = device.split("_", 1)[1]  # hv_nmos
    inner = f"n{device}"
    lines = [f"* gm/ID sweep of {device}",
             f".lib $PDK_ROOT/{KIT}/{MODELS}/{lib} mos_tt",
             f".temp {TEMP_C}",
             f"vd d 0 {sign * VDS}",
             "vg g 0 0"]
    saves = []
    for i, l in enumerate(lengths):
        lines.append(f"xm{i} d g 0 0 {device} w=1u l={l}u")
        saves += [f"@n.xm{i}.{inner}[{what}]" for what in ("ids", "gm", "gds", "cgg")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc vg {sign * start} {sign * (stop + step / 2)} {sign * step}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    names, rows = run("\n".join(lines) + "\n", ["sweep.txt"])["sweep.txt"]
    table = []
    for row in rows:
        vgs = abs(row[0])
        for i, l in enumerate(lengths):
            ids, gm, gds, cgg = (abs(row[1 + 4 * i + k]) for k in range(4))
            if ids <= 0 or gds <= 0 or cgg <= 0:
                sys.exit(f"gmid.py: {kind} L={l} vgs={vgs}: a zero op-point value")
            table.append((l, vgs, ids, gm / ids, gm / gds, gm / (2 * math.pi * cgg), cgg))
    table.sort()
    return table, f"{lib} section mos_tt at {TEMP_C} C"


def switch_table():
    table = []
    for corner, section, vdda, temp in SWITCH_CORNERS:
        lines = [f"* hv switches at {corner}",
                 f".lib $PDK_ROOT/{KIT}/{MODELS}/cornerMOShv.lib {section}",
                 f".temp {temp}", f"va a 0 {vdda}", "vx x 0 1",
                 f"xn x a x 0 sg13_hv_nmos w=1u l={SWITCH_L}u",
                 f"xp x 0 x a sg13_hv_pmos w=1u l={SWITCH_L}u"]
        saves = [f"@n.x{t}.nsg13_hv_{m}mos[{what}]" for t, m in (("n", "n"), ("p", "p")) for what in ("gds", "cgg")]
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "save " + " ".join(saves),
                  f"dc vx {SWITCH_VS[0]} {SWITCH_VS[-1] + 0.125} 0.25",
                  "wrdata sw.txt " + " ".join(saves), ".endc", ".end"]
        names, rows = run("\n".join(lines) + "\n", ["sw.txt"])["sw.txt"]
        for row in rows:
            vs = round(row[0], 6)
            if not any(math.isclose(vs, want) for want in SWITCH_VS):
                sys.exit(f"gmid.py: unexpected sweep point {vs}")
            for k, device in enumerate(("hv_nmos", "hv_pmos")):
                gds, cgg = abs(row[1 + 2 * k]), abs(row[2 + 2 * k])
                ron = 1 / gds  # ohm for W = 1 um, i.e. ohm um
                table.append((device, corner, vdda, temp, SWITCH_L, vs, ron, cgg, ron * cgg))
    return table


def write(path, comment, header, rows):
    with open(path, "w", newline="") as out:
        out.write(f"# {comment}\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])


def main():
    version = ngspice_version()
    for name in DEVICES:
        rows, models = gmid_table(name)
        write(HERE / f"{name}.csv",
              f"generated by `python3 sizing/gmid.py` with {version} from {KIT} {MODELS}/{models}; "
              f"W = 1 um, |VDS| = {VDS:g} V, source = bulk; vgs is |VGS|; do not edit",
              ["l_um", "vgs", "id_a_per_um", "gm_id", "gm_gds", "ft_hz", "cgg_f_per_um"], rows)
    write(HERE / "switch.csv",
          f"generated by `python3 sizing/gmid.py` with {version} from {KIT} {MODELS}/cornerMOShv.lib "
          f"sections mos_tt/mos_ss/mos_ff; W = 1 um, VDS = 0, NMOS gate VDDA bulk 0, PMOS gate 0 bulk VDDA; "
          f"ron = 1/gds times W; do not edit",
          ["device", "corner", "vdda", "temp_c", "l_um", "vs", "ron_ohm_um", "cgg_f_per_um", "ron_cgg_s"],
          switch_table())


if __name__ == "__main__":
    main()
