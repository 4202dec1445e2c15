"""The channel model model/lc_channel.sv in Icarus: its parameter file, its gains, its comparator.

Known answers come from the parameter file tests/cases/model/good.txt and the model's equations
(stated in the model's header). Benches: benches/model/model_tb.sv (the sequencer rtl/lc_seq.sv
driving the model) and tests/cases/model/cmp_timing_tb.sv (controls by hand).
"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
QE = 1.602176634e-19
D = (0.3, 0.542, 2.503)

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def params(path=CASES / "good.txt"):
    out = {}
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if w and not w[0].startswith("#"):
            out[w[0]] = float(w[1])
    return out


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    seq = folder / "seq.vvp"
    hand = folder / "hand.vvp"
    for out, files, top in ((seq, [ROOT / "rtl/lc_seq.sv", ROOT / "model/lc_channel.sv", ROOT / "benches/model/model_tb.sv"], "model_tb"),
                            (hand, [ROOT / "model/lc_channel.sv", CASES / "cmp_timing_tb.sv"], "cmp_timing_tb")):
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(out)] + [str(f) for f in files], check=True)
    return folder, seq, hand


def run_seq(build, frames, mode, win=12, par=CASES / "good.txt", seed=1, extra=()):
    folder, seq, _ = build
    stim = folder / "stim.txt"
    stim.write_text("".join(f"{q} {t}\n" for q, t in frames))
    out = folder / "frames.txt"
    if out.exists():
        out.unlink()
    args = ["vvp", "-n", str(seq), f"+stim={stim}", f"+out={out}", f"+mode={mode}", f"+win={win}",
            "+vdda=3.3", "+vddl=1.2", f"+d_r={D[0]}", f"+d_l={D[1]}", f"+d_h={D[2]}"]
    if par is not None:
        args.append(f"+lc_params={par}")
    if seed is not None:
        args.append(f"+lc_seed={seed}")
    proc = subprocess.run(args + list(extra), capture_output=True, text=True, timeout=300)
    rows, truth = [], {}
    if out.exists():
        for line in out.read_text().splitlines():
            w = line.split()
            if w[0] == "#":
                if len(w) == 4 and w[1] == "truth":
                    truth[w[2]] = float(w[3])
            else:
                rows.append([float(x) for x in w])
    return proc, np.array(rows), truth


def failed(proc):
    return proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr


@pytest.mark.parametrize("name", ["missing_name.txt", "garbled.txt", "unknown_name.txt", "twice.txt", "no_such_file.txt"])
def test_bad_parameter_file_stops(build, name):
    proc, rows, _ = run_seq(build, [(0, 400)], 1, par=CASES / name)
    assert failed(proc)
    assert len(rows) == 0


def test_no_parameter_file_or_seed_stops(build):
    assert failed(run_seq(build, [(0, 400)], 1, par=None)[0])
    assert failed(run_seq(build, [(0, 400)], 1, seed=None)[0])


def test_truth_follows_the_equations(build):
    p = params()
    proc, _, truth = run_seq(build, [(0, 400)], 1)
    assert not failed(proc)

    def lf(cf):
        return 1 / (1 + (p["c_in"] + cf) / (p["a0"] * cf))

    g_hg = p["hs_gain"] * p["sf_gain"] * QE / p["c1"] * lf(p["c1"])
    g_lg = p["hs_gain"] * p["sf_gain"] * QE / (p["c1"] + p["c2"]) * lf(p["c1"] + p["c2"])
    assert truth["g_hg_v_e"] == pytest.approx(g_hg, rel=1e-6)
    assert truth["g_lg_v_e"] == pytest.approx(g_lg, rel=1e-6)
    thl = (p["th_k"] * (D[1] - D[0]) + p["th_off"]) / (p["sf_gain"] * QE / p["c1"] * lf(p["c1"]))
    assert truth["thl_e"] == pytest.approx(thl, rel=1e-4)
    assert truth["t_cmp_ns"] == pytest.approx(p["tcmp"] * 1e9, rel=1e-6)


@pytest.mark.parametrize("mode,q,gain", [(1, 600, 0), (2, 2000, 1)])
def test_fixed_gain_frames_without_noise(build, mode, q, gain):
    """Pedestal and charge frames: the CDS step is q times the model's gain, plus the leakage."""
    p = params()
    proc, rows, truth = run_seq(build, [(0, 400), (q, 400)], mode, extra=["+lc_noise=0"])
    assert not failed(proc)
    assert np.all(rows[:, 4] == 1) and np.all(rows[:, 5] == gain)
    assert rows[1, 2] == pytest.approx(q, rel=1e-6)
    g = truth["g_lg_v_e"] if gain else truth["g_hg_v_e"]
    assert (rows[1, 6] - rows[0, 6]) / q == pytest.approx(g, rel=0.005)


def test_noise_of_the_pedestal(build):
    """400 empty high-gain frames: the CDS spread is the amplifier's noise and two kT/C."""
    p = params()
    proc, rows, truth = run_seq(build, [(0, 400)] * 400, 1, seed=3)
    assert not failed(proc)
    g = truth["g_hg_v_e"]
    # the CDS interval here is about 2.6 us: the flicker part scales as the model states
    t = 2.6e-6
    fl = (math.log(2 * math.pi * p["noise_fc"] * t) + 0.5772156649) / (math.log(2 * math.pi * p["noise_fc"] * p["noise_t_cds"]) + 0.5772156649)
    csa = math.sqrt(p["noise_th_e"] ** 2 + p["noise_fl_e"] ** 2 * fl)
    ktc = math.sqrt(2 * 1.380649e-23 * p["temp_k"] / p["c_hold"]) / g
    want = math.sqrt(csa ** 2 + ktc ** 2)
    got = np.std(rows[:, 6], ddof=1) / g
    # 400 samples: the sample sigma is within about 3.5 % (1 sigma); 12 % is over three of them
    assert got == pytest.approx(want, rel=0.12)


def test_same_seed_same_frames(build):
    a = run_seq(build, [(1616, 300)] * 5, 0, win=100, seed=9)[1]
    b = run_seq(build, [(1616, 300)] * 5, 0, win=100, seed=9)[1]
    c = run_seq(build, [(1616, 300)] * 5, 0, win=100, seed=10)[1]
    assert np.array_equal(a, b)
    assert not np.array_equal(a[:, 6], c[:, 6])


def test_event_mode_gain_decision(build):
    """5.9 keV stays in high gain, 22.2 keV goes to low gain, 100 e- (under the event threshold)
    gives no sample."""
    proc, rows, truth = run_seq(build, [(1616, 300), (6082, 300), (100, 300)], 0, win=100, extra=["+lc_noise=0"])
    assert not failed(proc)
    assert truth["thl_e"] > 100
    assert rows[0, 3] == 1 and rows[0, 4] == 1 and rows[0, 5] == 0
    assert rows[1, 3] == 1 and rows[1, 4] == 1 and rows[1, 5] == 1
    assert rows[2, 4] == 0
    assert rows[0, 6] == pytest.approx(1616 * truth["g_hg_v_e"], rel=0.01)
    assert rows[1, 6] == pytest.approx(6082 * truth["g_lg_v_e"], rel=0.01)


@pytest.mark.parametrize("q", [400, 1616])
def test_comparator_fires_at_the_crossing(build, q):
    """COUT rises TCMP after SFO's first-order rise crosses the event threshold."""
    p = params()
    folder, _, hand = build
    proc = subprocess.run(["vvp", "-n", str(hand), f"+lc_params={CASES / 'good.txt'}", "+lc_seed=1",
                           "+lc_noise=0", f"+q={q}"], capture_output=True, text=True, timeout=60)
    assert not failed(proc)
    got = {l.split()[0]: float(l.split()[1]) for l in proc.stdout.splitlines() if len(l.split()) == 2}
    lf = 1 / (1 + (p["c_in"] + p["c1"]) / (p["a0"] * p["c1"]))
    step = p["sf_gain"] * QE / p["c1"] * lf * (q + p["leak_e_per_s"] * 4e-6)
    thr = p["th_k"] * (D[1] - D[0]) + p["th_off"]
    # the 5 ns pulse as a step at its middle (5002.5 ns); the leakage's own slope is neglected
    t_cross = 5002.5 - p["tau_hg"] * 1e9 * math.log(1 - thr / step)
    assert got["t_cout_ns"] == pytest.approx(t_cross + p["tcmp"] * 1e9, abs=2.0)


def test_no_crossing_no_cout(build):
    folder, _, hand = build
    proc = subprocess.run(["vvp", "-n", str(hand), f"+lc_params={CASES / 'good.txt'}", "+lc_seed=1",
                           "+lc_noise=0", "+q=100"], capture_output=True, text=True, timeout=60)
    assert not failed(proc)
    assert "t_cout_ns" not in proc.stdout
