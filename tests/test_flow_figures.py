"""flow/figures.py, the reader of the routed sequencer's figures, on stored flow outputs.

tests/cases/flow/good is a cut-down copy of a clean run of flow/run.sh (the stage logs down
to their last lines, the route log to its iteration lines, the timing reports to their head
and first path). Each bad case is that copy with one thing broken.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
BASE = Path("logs/ihp-sg13g2/lc_seq/base")
DRC = Path("reports/ihp-sg13g2/lc_seq/base/5_route_drc.rpt")
GOOD = {"route_violations": 0, "setup_slow_ns": 4.7018, "hold_slow_ns": 0.3765, "setup_fast_ns": 4.8805,
        "hold_fast_ns": 0.1254, "cells": 412, "area_um2": 6941.39, "utilisation": 0.8143}


def read(folder, *names):
    done = subprocess.run([sys.executable, "flow/figures.py", str(folder), *names], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "good", folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_known_run_gives_known_figures():
    done, figures = read(CASES / "good")
    assert done.returncode == 0, done.stderr
    assert list(figures) == list(GOOD)
    assert figures == pytest.approx(GOOD, abs=1e-4)


def test_named_figures_only():
    done, figures = read(CASES / "good", "hold_fast_ns", "route_violations")
    assert done.returncode == 0, done.stderr
    assert figures == {"hold_fast_ns": 0.1254, "route_violations": 0}


def test_negative_slack_is_read_negative(tmp_path):
    folder = copy(tmp_path)
    edit(folder / "sta_slow.rpt", "hold_ns = 0.3765", "hold_ns = -0.0421")
    edit(folder / "sta_fast.rpt", "setup_ns = 4.8805", "setup_ns = -1.2500")
    done, figures = read(folder)
    assert done.returncode == 0, done.stderr
    assert figures["hold_slow_ns"] == -0.0421
    assert figures["setup_fast_ns"] == -1.25
    assert figures["setup_slow_ns"] == 4.7018


def test_route_violations_are_counted(tmp_path):
    folder = copy(tmp_path)
    log = folder / BASE / "5_2_route.log"
    log.write_text(log.read_text() + "[INFO DRT-0199]   Number of violations = 2.\n")
    edit(folder / BASE / "5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2')
    shutil.copy(CASES / "drc_two.rpt", folder / DRC)
    done, figures = read(folder)
    assert done.returncode == 0, done.stderr
    assert figures["route_violations"] == 2


def swap(folder):
    slow, fast = folder / "sta_slow.rpt", folder / "sta_fast.rpt"
    text = slow.read_text()
    slow.write_text(fast.read_text())
    fast.write_text(text)


def swap_names(folder):
    # Files swapped and their corner lines edited to match the names: the Liberty still tells.
    swap(folder)
    edit(folder / "sta_slow.rpt", "corner = fast", "corner = slow")
    edit(folder / "sta_fast.rpt", "corner = slow", "corner = fast")


def no_file(name):
    return lambda folder: (folder / name).unlink()


def append(name, text):
    return lambda folder: (folder / name).write_text((folder / name).read_text() + text)


@pytest.mark.parametrize("breaks, message", [
    (swap, "made at fast"),
    (swap_names, "not at slow"),
    (lambda f: edit(f / "sta_fast.rpt", "c_scale = 0.88", "c_scale = 1.12"), "not at fast"),
    (no_file("sta_fast.rpt"), "missing: .*sta_fast.rpt"),
    (no_file("status"), "missing: .*status"),
    (no_file(BASE / "6_report.log"), "missing: .*6_report.log"),
    (no_file(BASE / "6_report.json"), "missing: .*6_report.json"),
    (no_file(DRC), "missing: .*5_route_drc.rpt"),
    (lambda f: edit(f / "sta_slow.rpt", "setup_ns = 4.7018", "setup_ns = 4.7O18"), "not a number"),
    (lambda f: edit(f / "sta_slow.rpt", "setup_ns = 4.7018", "setup_ns = INF"), "no finite figure"),
    (lambda f: edit(f / "sta_slow.rpt", "setup_ns = 4.7018", "setup_ns = 1e+30"), "no finite figure"),
    (lambda f: edit(f / "sta_slow.rpt", "hold_ns = 0.3765\n", ""), "no hold_ns"),
    (lambda f: edit(f / "sta_slow.rpt", "hold_ns = 0.3765", "hold_ns 0.3765"), "cannot read 'hold_ns 0.3765'"),
    (lambda f: edit(f / "sta_slow.rpt", "hold_ns = 0.3765", "hold_ns = 0.3765\nskew_ns = 0.2"), "unknown figure 'skew_ns'"),
    (lambda f: edit(f / "sta_slow.rpt", "hold_ns = 0.3765", "hold_ns = 0.3765\nhold_ns = 0.5"), "given twice"),
    (lambda f: (f / "sta_fast.rpt").write_text((f / "sta_fast.rpt").read_text().split("\nend\n")[0]), "no 'end' line"),
    (lambda f: (f / "sta_fast.rpt").write_text(""), "no 'end' line"),
    (lambda f: edit(f / "sta_slow.rpt", "unannotated_nets = 0", "unannotated_nets = 3"), "without extracted parasitics"),
    (lambda f: edit(f / "sta_fast.rpt", "check_setup_warnings = 0", "check_setup_warnings = 2"), "check_setup warns"),
    (lambda f: edit(f / "sta_fast.rpt", "drv_violations = 0", "drv_violations = 5"), "limits broken"),
    (lambda f: edit(f / "status", "sta_slow_rc = 0", "sta_slow_rc = 139"), "sta_slow_rc = 139: that step failed"),
    (lambda f: edit(f / "status", "flow_rc = 0\n", ""), "no flow_rc"),
    (lambda f: edit(f / "status", "flow_rc = 0", "flow_rc: 0"), "cannot read"),
    (append(BASE / "4_1_cts.log", "[ERROR CTS-0114] Clock net has two generated clocks.\n"), "ERROR CTS-0114"),
    (lambda f: edit(f / BASE / "5_2_route.log", "Number of violations = 0.", "Number of violations = O."), "not a number"),
    (lambda f: (f / BASE / "5_2_route.log").write_text("detailed_route\n"), "no 'Number of violations'"),
    (append(BASE / "5_2_route.log", "[INFO DRT-0199]   Number of violations = 2.\n"), "says 2 violations, 5_2_route.json 0"),
    (lambda f: shutil.copy(CASES / "drc_two.rpt", f / DRC), "lists 2 violations, the route log 0"),
    (lambda f: edit(f / BASE / "6_report.json", '"finish__design__die__area": 6941.39,', ""), "no finish__design__die__area"),
    (lambda f: edit(f / BASE / "6_report.json", '"finish__flow__errors__count": 0', '"finish__flow__errors__count": 1'), "counted 1 errors"),
    (lambda f: edit(f / BASE / "6_report.json", "0.814329", "null"), "is not a figure"),
    (lambda f: edit(f / BASE / "6_report.json", "{", "{{"), "6_report.json: Expecting"),
])
def test_broken_run_fails(tmp_path, breaks, message):
    folder = copy(tmp_path)
    breaks(folder)
    done, figures = read(folder)
    assert done.returncode != 0
    assert figures == {}
    assert re.search(message, done.stderr), done.stderr


def test_unknown_figure_fails():
    done, figures = read(CASES / "good", "setup_slow_ns", "setup_typ_ns")
    assert done.returncode != 0 and figures == {}
    assert "unknown figure setup_typ_ns" in done.stderr


def test_no_folder_fails(tmp_path):
    done, figures = read(tmp_path / "nothing")
    assert done.returncode != 0 and figures == {}
    assert "missing" in done.stderr
