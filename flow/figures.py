#!/usr/bin/env python3
"""Figures of the routed lc_seq from a run of flow/run.sh OUTDIR, one "name = number" a line.

Usage: figures.py OUTDIR [NAME ...]      (all figures, in the order below, when no NAME is given)

  route_violations  detailed routing's violations at its end (5_2_route.log, checked against
                    the flow's metrics and its DRC report)
  setup_slow_ns     worst setup-side slack (setup, recovery, maximum delay) at the slow corner,
  hold_slow_ns      worst hold-side slack (hold, removal) at the slow corner: sg13g2 slow,
                    1.08 V 125 C; from flow/sta.tcl on the routed layout, extracted, one corner
                    loaded, the SDC's 5 % derates (OUTDIR/sta_slow.rpt)
  setup_fast_ns     the same at the fast corner: 1.32 V -40 C (OUTDIR/sta_fast.rpt)
  hold_fast_ns
  cells             the block's cells, fill left out (the flow's final metrics)
  area_um2          the block's whole area, die outline (the flow's final metrics)
  utilisation       cell area over core area, 0 to 1 (the flow's final metrics)

Fails (exit 1, with the reason) on a missing report or log, a line it cannot read, a flow
step that failed or logged an error, reports that disagree, a corner report made at another
corner, a timing report with unannotated nets, unconstrained paths or broken slew,
capacitance or fanout limits, or an unknown figure.
No figure ever falls back to a default.
"""
import json
import math
import re
import sys
from pathlib import Path

PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "lc_seq", "base"
FIGURES = ("route_violations", "setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns",
           "cells", "area_um2", "utilisation")
# Every step that the flow's make runs, by its log; a missing one means the flow stopped there.
STEPS = ("1_2_yosys", "2_1_floorplan", "2_4_floorplan_pdn", "3_3_place_gp", "3_4_place_resized",
         "3_5_place_dp", "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_fill", "6_report")
# What each corner's report must say of itself: Liberty, voltage, temperature, capacitance scale.
CORNERS = {"slow": ("sg13g2_stdcell_slow_1p08V_125C", 1.08, 125.0, 1.12),
           "fast": ("sg13g2_stdcell_fast_1p32V_m40C", 1.32, -40.0, 0.88)}
STA_KEYS = {"corner": str, "liberty": str, "voltage_v": float, "temperature_c": float, "c_scale": float,
            "unannotated_nets": int, "check_setup_warnings": int, "drv_violations": int, "setup_ns": float, "hold_ns": float}
METRICS = {"cells": "finish__design__instance__count__stdcell", "area_um2": "finish__design__die__area",
           "utilisation": "finish__design__instance__utilization"}


class Failure(Exception):
    pass


def read(path):
    if not path.is_file():
        raise Failure(f"missing: {path}")
    return path.read_text(errors="replace")


def number(text, kind, where):
    try:
        value = kind(text)
    except ValueError:
        raise Failure(f"{where}: '{text}' is not a number") from None
    if isinstance(value, float) and (not math.isfinite(value) or abs(value) >= 1e20):
        raise Failure(f"{where}: '{text}' is no finite figure (unconstrained?)")
    return value


def status(out):
    """The run's own record: flow_rc, sta_slow_rc, sta_fast_rc (and its time)."""
    path = out / "status"
    found = {}
    for n, line in enumerate(read(path).splitlines(), 1):
        m = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if not m:
            raise Failure(f"{path}:{n}: cannot read '{line.strip()}'")
        found[m[1]] = int(m[2])
    for step in ("flow_rc", "sta_slow_rc", "sta_fast_rc"):
        if step not in found:
            raise Failure(f"{path}: no {step}: the run stopped before it")
        if found[step] != 0:
            raise Failure(f"{path}: {step} = {found[step]}: that step failed")
    return found


def flow_logs(out):
    logs = out / "logs" / PLATFORM / DESIGN / VARIANT
    for step in STEPS:
        text = read(logs / f"{step}.log")
        error = re.search(r"^.*\[ERROR [^\]]*\].*$", text, re.M)
        if error:
            raise Failure(f"{logs / step}.log: {error[0].strip()}")
    return logs


def route_violations(out, logs):
    log = logs / "5_2_route.log"
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", read(log), re.M)
    if not counts:
        raise Failure(f"{log}: no 'Number of violations' line: detailed routing did not finish")
    last = counts[-1].strip().rstrip(".")
    violations = number(last, int, str(log))
    metrics = json.loads(read(logs / "5_2_route.json"))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise Failure(f"{logs / '5_2_route.json'}: no {key}")
    if metrics[key] != violations:
        raise Failure(f"{log} says {violations} violations, 5_2_route.json {metrics[key]}")
    rpt = out / "reports" / PLATFORM / DESIGN / VARIANT / "5_route_drc.rpt"
    listed = len(re.findall(r"^\s*violation type:", read(rpt), re.M))
    if listed != violations:
        raise Failure(f"{rpt} lists {listed} violations, the route log {violations}")
    return violations


def sta_report(out, corner):
    path = out / f"sta_{corner}.rpt"
    values = {}
    for n, line in enumerate(read(path).splitlines(), 1):
        line = line.strip()
        if line == "end":
            break
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        if not m:
            raise Failure(f"{path}:{n}: cannot read '{line}'")
        if m[1] not in STA_KEYS:
            raise Failure(f"{path}:{n}: unknown figure '{m[1]}'")
        if m[1] in values:
            raise Failure(f"{path}:{n}: {m[1]} given twice")
        values[m[1]] = number(m[2], STA_KEYS[m[1]], f"{path}:{n}")
    else:
        raise Failure(f"{path}: no 'end' line: the report is cut short")
    missing = [key for key in STA_KEYS if key not in values]
    if missing:
        raise Failure(f"{path}: no {', '.join(missing)}")
    liberty, volts, celsius, scale = CORNERS[corner]
    seen = (values["corner"], values["liberty"], values["voltage_v"], values["temperature_c"], values["c_scale"])
    if seen != (corner, liberty, volts, celsius, scale):
        raise Failure(f"{path}: made at {seen[0]} ({seen[1]}, {seen[2]} V, {seen[3]} C, C x {seen[4]}),"
                      f" not at {corner} ({liberty}, {volts} V, {celsius} C, C x {scale})")
    if values["unannotated_nets"]:
        raise Failure(f"{path}: {values['unannotated_nets']} nets without extracted parasitics")
    if values["check_setup_warnings"]:
        raise Failure(f"{path}: check_setup warns {values['check_setup_warnings']} times (see the report)")
    if values["drv_violations"]:
        raise Failure(f"{path}: {values['drv_violations']} slew, capacitance or fanout limits broken (see the report)")
    return values["setup_ns"], values["hold_ns"]


def final_metrics(logs):
    path = logs / "6_report.json"
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise Failure(f"{path}: {error}") from None
    if metrics.get("finish__flow__errors__count", 0):
        raise Failure(f"{path}: the flow counted {metrics['finish__flow__errors__count']} errors")
    found = {}
    for name, key in METRICS.items():
        if key not in metrics:
            raise Failure(f"{path}: no {key}")
        value = metrics[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise Failure(f"{path}: {key} = {value!r} is not a figure")
        found[name] = value
    if found["utilisation"] > 1:
        raise Failure(f"{path}: utilisation {found['utilisation']} above 1")
    return found


def figures(out):
    out = Path(out)
    status(out)
    logs = flow_logs(out)
    found = {"route_violations": route_violations(out, logs)}
    for corner in ("slow", "fast"):
        found[f"setup_{corner}_ns"], found[f"hold_{corner}_ns"] = sta_report(out, corner)
    found.update(final_metrics(logs))
    return found


def main(args):
    if not args:
        sys.exit(__doc__.split("\n")[2])
    unknown = [name for name in args[1:] if name not in FIGURES]
    if unknown:
        sys.exit(f"figures.py: unknown figure {', '.join(unknown)} (known: {', '.join(FIGURES)})")
    try:
        found = figures(args[0])
    except Failure as failure:
        sys.exit(f"figures.py: {failure}")
    for name in args[1:] or FIGURES:
        value = found[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
