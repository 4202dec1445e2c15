"""The checkers of tests/rtl/lc_seq_model_tb.sv catch known-bad sequencers.

Each planted fault in tests/faults/seq_*.patch is applied to a copy of rtl/lc_seq.sv; the bench,
built with it, the channel model and its tt parameters, must report failures, and the named
checker among them; the unpatched sequencer must pass with the same seeds.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/rtl/lc_seq_model_tb.sv"
MODEL = ROOT / "model/lc_channel.sv"
PARAMS = ROOT / "model/params_tt.txt"
SEEDS = ["+lc_seed=1", "+seed=1"]  # as the Makefile's logic-tb

needs_tools = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                 reason="Icarus Verilog is not installed")


def run_bench(tmp_path, patch=None):
    """Build and run the bench on a copy of the sequencer (patched if given); its output lines."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/lc_seq.sv", tmp_path / "rtl/lc_seq.sv")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults" / patch)], cwd=tmp_path,
                       check=True)
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "lc_seq_model_tb", "-o", str(vvp),
                    str(tmp_path / "rtl/lc_seq.sv"), str(MODEL), str(BENCH)], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+lc_params={PARAMS}", *SEEDS], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-2000:]
    lines = out.stdout.splitlines()
    figs = {}
    for name in ("checks", "failures"):
        m = [re.fullmatch(rf"{name} = (\d+)", ln) for ln in lines[-2:]]
        got = [int(x.group(1)) for x in m if x]
        assert len(got) == 1, f"no '{name} = N' in the last two lines: {lines[-2:]}"
        figs[name] = got[0]
    return figs, [ln for ln in lines if ln.startswith("FAIL ")]


@needs_tools
def test_clean_sequencer_passes(tmp_path):
    figs, fails = run_bench(tmp_path)
    assert figs["failures"] == 0 and not fails, fails[:5]
    assert figs["checks"] >= 20


@needs_tools
@pytest.mark.parametrize("patch, checkers", [
    # SRH and AZ open on one edge: the order rules, the arming edges, and the P2 photon flags
    ("seq_srh_az_same_edge.patch", ["order: ", "arming: ", "event: flag rose, the charge says none"]),
    # HRL sampled in high gain: the CDS comparison in low gain, and the fixed modes' gsw rule
    ("seq_hrl_in_high_gain.patch", ["cds: low gain", "fixed: gsw moved"]),
])
def test_fault_is_caught(tmp_path, patch, checkers):
    figs, fails = run_bench(tmp_path, patch)
    assert figs["failures"] > 0 and figs["failures"] == len(fails)
    for c in checkers:
        assert any(c in ln for ln in fails), f"{patch}: no failure of the checker '{c}'"
    assert all(re.search(r"case=\S+ pass=\d+ seed=1 t=[0-9.]+ ns: ", ln) for ln in fails)
