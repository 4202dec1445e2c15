"""CDS noise: known spectra against closed forms, kT/C, the thermal/flicker split, bad input."""

import math
from pathlib import Path

import numpy as np
import pytest

from lobe_charge.cds import (BOLTZMANN, SplitError, band_leak, cds_variance, fit_low_end, ktc_variance,
                             noise_budget)
from lobe_charge.readers import InputError, read_spectrum

CASES = Path(__file__).parent / "cases"
GAMMA = 0.5772156649015329  # Euler's constant
T = 1e-3


def grid(lo, hi, per_decade):
    return np.logspace(math.log10(lo), math.log10(hi), int(round(math.log10(hi / lo) * per_decade)) + 1)


def ci(x):
    """The cosine integral Ci(x): power series for x <= 4, auxiliary-function asymptotics for x >= 50."""
    if x <= 4:
        total, term, k = GAMMA + math.log(x), 1.0, 0
        while True:
            k += 1
            term *= -x * x / ((2 * k - 1) * (2 * k))  # (-x^2)^k / (2k)!
            total += term / (2 * k)
            if abs(term) < 1e-18:
                return total
    if x >= 50:
        f = (1 - 2 / x**2 + 24 / x**4 - 720 / x**6) / x
        g = (1 - 6 / x**2 + 120 / x**4 - 5040 / x**6) / x**2
        return f * math.sin(x) - g * math.cos(x)
    raise ValueError("ci: no accurate form for 4 < x < 50 here")


def test_ci_helper_known_values():
    assert ci(1.0) == pytest.approx(0.3374039229009681, rel=1e-12)  # Ci(1)
    assert ci(100.0) == pytest.approx(-0.00514882514261049, rel=1e-6)  # Ci(100)


@pytest.mark.parametrize("per_decade, rel", [(10, 5e-3), (20, 1.5e-3), (50, 3e-4)])
def test_white_single_pole(per_decade, rel):
    # S = S0 / (1 + (f/fc)^2): integral S 2 (1 - cos 2 pi f T) df = pi S0 fc (1 - exp(-2 pi fc T)),
    # which is 2 S0 (pi/2) fc for fc T >> 1. The grid runs 1e4 fc high (tail 2/(pi 1e4) = 6e-5);
    # what is left is the log-log interpolation across the pole, falling as 1/per_decade^2.
    s0, fc = 1e-14, 1e6
    f = grid(0.1, 1e4 * fc, per_decade)
    exact = math.pi * s0 * fc * (1 - math.exp(-2 * math.pi * fc * T))
    assert exact == pytest.approx(2 * s0 * (math.pi / 2) * fc, rel=1e-12)
    assert cds_variance(f, s0 / (1 + (f / fc) ** 2), T) == pytest.approx(exact, rel=rel)


def test_white_single_pole_short_interval():
    # fc T = 0.1: the exact form's exp term matters (1 - exp(-0.628) = 0.466), no fc T >> 1 here.
    s0, fc = 1e-14, 100.0
    f = grid(1e-3, 1e8, 40)
    exact = math.pi * s0 * fc * (1 - math.exp(-2 * math.pi * fc * T))
    assert cds_variance(f, s0 / (1 + (f / fc) ** 2), T) == pytest.approx(exact, rel=1e-3)


def test_flicker_sharp_band_exact_with_ci():
    # S = K/f on [f1, f2], nothing outside. The exact CDS variance is
    #   2K [ln(f2/f1) - Ci(2 pi f2 T) + Ci(2 pi f1 T)],
    # which is 2K [ln(2 pi f2 T) + gamma] up to Ci(2 pi f2 T) (~ 1/(2 pi f2 T)) and
    # (2 pi f1 T)^2 / 4 terms. We compare with the exact form so that the tolerance can be
    # tight (the grid is a pure power law, so only the sub-interval chords remain), and with
    # the short form at the size of its neglected terms.
    k, f1, f2 = 1e-12, 1e-3 / T, 1e4 / T
    f = grid(f1, f2, 10)
    got = cds_variance(f, k / f, T)
    exact = 2 * k * (math.log(f2 / f1) - ci(2 * math.pi * f2 * T) + ci(2 * math.pi * f1 * T))
    assert got == pytest.approx(exact, rel=1e-5)
    short = 2 * k * (math.log(2 * math.pi * f2 * T) + GAMMA)
    assert got == pytest.approx(short, rel=2e-4)
    assert got != pytest.approx(2 * short, rel=0.1) and got != pytest.approx(short / 2, rel=0.1)


def test_flicker_single_pole():
    # S = K/f / (1 + (f/fc)^2) on (0, inf): 2K [ln(2 pi fc T) + gamma] + O(1/(2 pi fc T)^2)
    # (write 1/(1+x^2) as the Laplace integral of cos and apply Frullani's integral).
    k, fc = 1e-12, 1e7
    f = grid(1e-2, 1e4 * fc, 20)
    expected = 2 * k * (math.log(2 * math.pi * fc * T) + GAMMA)
    assert cds_variance(f, k / f / (1 + (f / fc) ** 2), T) == pytest.approx(expected, rel=1e-3)


def test_ktc_100ff_300k():
    # sqrt(1.380649e-23 * 300 / 100e-15) = sqrt(4.1419e-8) V = 203.52 uV rms
    rms = math.sqrt(ktc_variance(100e-15, 300 - 273.15))
    assert rms == pytest.approx(203.5e-6, abs=0.1e-6)
    assert ktc_variance(100e-15, 27) == pytest.approx(BOLTZMANN * 300.15 / 100e-15, rel=1e-12)


def test_split_white_plus_flicker_through_a_pole():
    # S = (B + A/f) / (1 + (f/fc)^2): thermal = pi B fc (1 - exp(-2 pi fc T)),
    # flicker = 2A [ln(2 pi fc T) + gamma]; corner A/B = 10 kHz, pole 10 MHz.
    b, fk, fc = 1e-15, 1e4, 1e7
    a = b * fk
    f = grid(0.1, 1e4 * fc, 20)
    s = (b + a / f) / (1 + (f / fc) ** 2)
    budget = noise_budget(f, s, T, gain=230e-6, hold_c=100e-15, temp_c=27)
    assert budget.a == pytest.approx(a, rel=5e-3) and budget.b == pytest.approx(b, rel=5e-3)
    thermal = math.pi * b * fc * (1 - math.exp(-2 * math.pi * fc * T))
    flicker = 2 * a * (math.log(2 * math.pi * fc * T) + GAMMA)
    assert budget.thermal == pytest.approx(thermal, rel=1e-2)
    assert budget.flicker == pytest.approx(flicker, rel=1e-2)
    assert budget.ktc == pytest.approx(2 * BOLTZMANN * 300.15 / 100e-15, rel=1e-12)
    parts = budget.thermal_e**2 + budget.flicker_e**2 + budget.ktc_e**2
    assert budget.total_e**2 == pytest.approx(parts, rel=1e-12)
    assert budget.total_e == pytest.approx(math.sqrt(thermal + flicker + budget.ktc) / 230e-6, rel=5e-3)


def test_split_pure_white_has_no_flicker_to_speak_of():
    b, fc = 1e-15, 1e7
    f = grid(0.1, 1e4 * fc, 20)
    budget = noise_budget(f, b / (1 + (f / fc) ** 2), T, gain=230e-6, hold_c=100e-15, temp_c=27)
    assert budget.flicker <= 1e-3 * budget.thermal


def test_split_low_end_not_a_over_f_plus_b():
    # A 1/f^2 low end (charge leaking into a capacitor) is no A/f + B: the total stands,
    # the split is nan with a reason, never a zero.
    fc = 1e7
    f = grid(1.0, 1e4 * fc, 20)
    s = (1e-15 + 1e-9 / f**2) / (1 + (f / fc) ** 2)
    budget = noise_budget(f, s, T, gain=230e-6, hold_c=100e-15, temp_c=27)
    assert math.isnan(budget.flicker) and math.isnan(budget.thermal_e) and math.isnan(budget.flicker_e)
    assert "A/f + B" in budget.why_no_split
    assert budget.total_e == pytest.approx(math.sqrt(cds_variance(f, s, T) + budget.ktc) / 230e-6, rel=1e-12)
    with pytest.raises(SplitError):
        fit_low_end(f, s)


def test_band_leak_refuses_a_spectrum_cut_while_flat():
    f = grid(1.0, 1e6, 10)
    s = np.full_like(f, 1e-15)  # still white at the top: most of the variance is above 1 MHz
    assert band_leak(f, s, T)[1] == math.inf
    with pytest.raises(InputError, match="widen the .noise sweep"):
        noise_budget(f, s, T, gain=230e-6, hold_c=100e-15, temp_c=27)


def test_band_leak_refuses_a_sweep_starting_too_high():
    fc = 1e7
    f = grid(2e3, 1e4 * fc, 20)  # starts above 1/T: the weight's rise is cut off
    with pytest.raises(InputError, match="outside"):
        noise_budget(f, 1e-12 / f / (1 + (f / fc) ** 2), T, gain=230e-6, hold_c=100e-15, temp_c=27)


def test_rc_case_from_ngspice():
    # tests/cases/rc_noise: ngspice .noise of 1 Gohm into 100 fF at 27 C (tau = 100 us).
    # Its CDS variance is 2 k T / C (1 - exp(-T/tau)), exp(-10) = 4.5e-5.
    f, s = read_spectrum(CASES / "rc_noise" / "noise_onoise.txt")
    expected = 2 * BOLTZMANN * 300.15 / 100e-15 * (1 - math.exp(-10))
    assert cds_variance(f, s, T) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("comments_only.txt", "no numeric lines"),
    ("garbled.txt", "not a number"),
    ("short_line.txt", "expected 2 columns"),
    ("four_columns.txt", "expected 2 columns"),
    ("zero_freq.txt", "zero or negative"),
    ("negative_freq.txt", "zero or negative"),
    ("nan_value.txt", "not a number"),
    ("nan_freq.txt", "not a number"),
    ("inf_value.txt", "not a number"),
    ("unsorted.txt", "not strictly increasing"),
    ("zero_value.txt", "zero or negative"),
])
def test_bad_spectrum_files_fail(name, message):
    with pytest.raises(InputError, match=message):
        read_spectrum(CASES / "noise_bad" / name)


def test_bad_arrays_fail():
    f = grid(1, 1e6, 10)
    s = 1e-15 / (1 + (f / 1e3) ** 2)
    with pytest.raises(InputError):
        cds_variance(f, np.where(f > 100, np.nan, s), T)
    with pytest.raises(InputError):
        cds_variance(-f, s, T)
    with pytest.raises(InputError):
        cds_variance(f, s, 0.0)
    with pytest.raises(InputError):
        noise_budget(f, s, T, gain=0.0, hold_c=100e-15, temp_c=27)
    with pytest.raises(InputError):
        noise_budget(f, s, T, gain=230e-6, hold_c=-1.0, temp_c=27)
    with pytest.raises(InputError):
        ktc_variance(100e-15, -300)
