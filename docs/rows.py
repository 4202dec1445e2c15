"""Writes the table of every row of the channel, its limit and its figures by netlist, into
docs/datasheet.md between the lines '<!-- rows: begin -->' and '<!-- rows: end -->'.

Usage (after CI's `make check` and `make estimates`):

    python3 docs/rows.py [BUILD] [LABEL]    # BUILD defaults to build/signoff; LABEL names the run

Reads the rows and limits from signoff/lobe_charge.toml and the limits file it includes, and the
figures from signoff's values.csv of three runs:
  BUILD/lobe_charge/spec/values.csv  channel benches with lc_core from its extracted layout
                                     (signoff prints 'schematic' there: lc_core's layout key
                                     makes it the extracted netlist), and the command benches
                                     (model against the extracted channel, logic, flow)
  BUILD/estimates/spec/values.csv    the same benches with lc_core's schematic and its metal
                                     at the extracted values (`make estimates`)
  BUILD/lc_core/spec/values.csv      lc_core alone, extracted (signoff/lc_core.toml)
  BUILD/lobe_charge/spec/model/CORNER/command.log
                                     the model bench's own figures: the model's high gain
                                     (model_hg_uv_e) and its noise (the split it took:
                                     noise_th_e, noise_fl_e, noise_ktc_e, added in quadrature)
A row with no figure in a run is printed as a dash; a missing or garbled file stops the script.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow_cold", "fast_hot"]
RUNS = [("extracted", "lobe_charge"), ("schematic", "estimates")]


class InputError(Exception):
    pass


def rows_of(config):
    """[(name, limit text, unit, stretch, corners, samples, (min, max))] in the files' order."""
    with open(config, "rb") as f:
        top = tomllib.load(f)
    specs = []
    if "include" in top:
        with open(ROOT / top["include"], "rb") as f:
            specs += tomllib.load(f).get("spec", [])
    specs += top.get("spec", [])
    out = []
    for s in specs:
        parts = []
        if "min" in s:
            parts.append(f">= {s['min']:g}")
        if "max" in s:
            parts.append(f"<= {s['max']:g}")
        if not parts:
            raise InputError(f"{config}: row {s.get('name')} has no limit")
        out.append((s["name"], " and ".join(parts), s.get("unit", ""), s.get("stretch", False),
                    s.get("corners"), s.get("samples"), (s.get("min"), s.get("max"))))
    return out


def values_of(path):
    """{row: {where: value}} from signoff's values.csv."""
    if not path.is_file():
        raise InputError(f"{path}: no such file (run signoff first)")
    table = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path}: not signoff's values.csv (row, where, value)")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise InputError(f"{path}: row {line['row']}: value '{line['value']}' is not a number") from None
            table.setdefault(line["row"], {})[line["where"]] = value
    return table


def model_figures(build):
    """{row: {corner: value}}: what the model predicts for a transistor row, per corner."""
    out = {"hg_gain": {}, "hg_noise": {}}
    for corner in CORNERS:
        log = build / "lobe_charge" / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise InputError(f"{log}: no such file (the model bench's run at {corner})")
        found = dict(re.findall(r"^([a-z0-9_]+) = ([-+0-9.eE]+)\s*$", log.read_text(), flags=re.M))
        try:
            out["hg_gain"][corner] = float(found["model_hg_uv_e"])
            out["hg_noise"][corner] = math.sqrt(sum(float(found[k]) ** 2 for k in
                                                    ("noise_th_e", "noise_fl_e", "noise_ktc_e")))
        except (KeyError, ValueError) as error:
            raise InputError(f"{log}: no figure {error}") from None
    return out


def margin(figures, bounds):
    """The least distance of any judged figure (every corner and sample) inside its limit;
    negative where one lies outside; a dash without figures."""
    if not figures:
        return "-"
    low, high = bounds
    room = [v - low for v in figures.values() if low is not None]
    room += [high - v for v in figures.values() if high is not None]
    return number(min(room))


def number(v):
    """A figure as the table prints it: whole numbers whole, the rest to four digits."""
    return f"{v:.0f}" if v == int(v) and abs(v) < 1e9 else f"{v:.4g}"


def cell(figures, corner, samples):
    """The figure at a corner; for a mismatch row, the worst of the samples named after it."""
    if figures is None:
        return "-"
    if corner in figures:
        return number(figures[corner])
    if samples and corner == "tt":
        taken = [v for w, v in figures.items() if w.startswith("tt")]
        if taken:
            return f"{number(min(taken))} .. {number(max(taken))} ({len(taken)} samples)" if len(taken) > 1 else number(taken[0])
    return "-"


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff"
    label = sys.argv[2] if len(sys.argv) > 2 else "the last local run"
    rows = rows_of(ROOT / "signoff" / "lobe_charge.toml")
    runs = [(name, values_of(build / config / "spec" / "values.csv")) for name, config in RUNS]
    core = values_of(build / "lc_core" / "spec" / "values.csv")
    model = model_figures(build)
    lines = [
        f"Generated by docs/rows.py from signoff's values.csv of {label}; not edited by hand.",
        "Extracted (ext): signoff/lobe_charge.toml, lc_core from its drawn layout, the other blocks",
        "as transistor netlists with wire-load estimates. Schematic (sch): crossings/estimates.toml",
        "(`make estimates`), lc_core's schematic with its metal at the extracted values as the kit's",
        "cparasitic, which follows the capacitance corner. Model: the real-number model",
        "(model/lc_channel.sv) with the parameters that the model bench took at that corner; the",
        "model rows compare it with the extracted channel, or judge a model figure alone. The",
        "logic and flow rows are one run each (tt column). A dash: not run there.",
        "",
        "Margin: the least distance of the judged figures (extracted, or the model's for a model",
        "row; every corner and sample) from the limit, in the row's unit.",
        "",
        "| row | limit | unit | margin | ext tt | ext slow_cold | ext fast_hot | sch tt | sch slow_cold | sch fast_hot | model tt | model slow_cold | model fast_hot |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, limit, unit, stretch, corners, samples, bounds in rows:
        shown = f"{name} (goal)" if stretch else name
        extracted, schematic = (table.get(name) for _, table in runs)
        predicted = model.get(name)
        if name.startswith("model_"):  # a model row: its figure is the model bench's
            extracted, predicted = None, runs[0][1].get(name)
        cells = [cell(t, c, samples) for t in (extracted, schematic, predicted) for c in CORNERS]
        judged = runs[0][1].get(name)
        lines.append(f"| {shown} | {limit} | {unit} | {margin(judged, bounds)} | " + " | ".join(cells) + " |")
    for name, limit, unit, _, _, _, bounds in rows_of(ROOT / "signoff" / "lc_core.toml"):
        cells = [cell(core.get(name), c, None) for c in CORNERS]
        lines.append(f"| {name} (lc_core alone, signoff/lc_core.toml) | {limit} | {unit} | {margin(core.get(name), bounds)} | "
                     + " | ".join(cells) + " | - | - | - | - | - | - |")
    sheet = ROOT / "docs" / "datasheet.md"
    text = sheet.read_text()
    begin, end = "<!-- rows: begin -->\n", "<!-- rows: end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise InputError(f"{sheet}: no single pair of rows markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    sheet.write_text(head + begin + "\n".join(lines) + "\n" + end + tail)


if __name__ == "__main__":
    try:
        main()
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"rows: {error}", file=sys.stderr)
        sys.exit(1)
