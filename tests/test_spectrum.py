"""Known answers for lobe_charge/spectrum.py: the FWHM of a line from event energies."""

import math
from pathlib import Path

import numpy as np
import pytest

from lobe_charge.readers import InputError
from lobe_charge.spectrum import FWHM_PER_SIGMA, fwhm, line_fit, read_energies, truncation_factor

CASES = Path(__file__).parent / "cases" / "spectrum"
KA, KB = 5899.0, 6490.0


def test_fwhm_per_sigma():
    assert FWHM_PER_SIGMA == pytest.approx(2.3548, abs=1e-4)


def test_truncation_factor_at_three_sigma():
    # sigma of a normal law cut at +-3 sigma: sqrt(1 - 6 phi(3) / (2 Phi(3) - 1)) = 0.98658
    assert truncation_factor(3.0) == pytest.approx(0.98658, abs=1e-5)


def test_gaussian_line_of_known_sigma():
    # 20,000 events: the sigma of the fitted sigma is about 0.6 %; 2 % is over three of them
    e = np.random.default_rng(1).normal(KA, 60.0, 20000)
    assert fwhm(e, KA, 400.0) == pytest.approx(2.3548 * 60.0, rel=0.02)
    centre, sigma, n = line_fit(e, KA, 400.0)
    assert centre == pytest.approx(KA, abs=2.0)
    assert n > 19800


def test_line_from_file():
    e = read_energies(CASES / "line_sigma60.txt")
    assert len(e) == 400
    # 400 events: the fitted sigma is within about 4 % (1 sigma); 12 % is three of them
    assert fwhm(e, KA, 400.0) == pytest.approx(141.29, rel=0.12)


def test_k_alpha_and_k_beta_separated():
    rng = np.random.default_rng(2)
    e = np.concatenate([rng.normal(KA, 60.0, 20000), rng.normal(KB, 62.0, 2600)])
    rng.shuffle(e)
    assert fwhm(e, KA, 400.0) == pytest.approx(2.3548 * 60.0, rel=0.02)
    assert fwhm(e, KB, 300.0) == pytest.approx(2.3548 * 62.0, rel=0.05)
    assert line_fit(e, KB, 300.0)[0] == pytest.approx(KB, abs=5.0)


def test_factor_two_caught():
    rng = np.random.default_rng(3)
    narrow = fwhm(rng.normal(KA, 50.0, 20000), KA, 400.0)
    wide = fwhm(rng.normal(KA, 100.0, 20000), KA, 600.0)
    assert wide / narrow == pytest.approx(2.0, rel=0.03)
    assert not narrow == pytest.approx(2.3548 * 100.0, rel=0.2)


def test_too_few_events():
    with pytest.raises(InputError):
        fwhm(np.random.default_rng(4).normal(KA, 60.0, 10), KA, 400.0)


def test_no_events_or_line_far_away():
    with pytest.raises(InputError):
        fwhm([], KA, 400.0)
    with pytest.raises(InputError):
        fwhm(np.random.default_rng(5).normal(8000.0, 60.0, 1000), KA, 400.0)


def test_non_finite_inputs():
    e = np.random.default_rng(6).normal(KA, 60.0, 1000)
    e[10] = math.nan
    with pytest.raises(InputError):
        fwhm(e, KA, 400.0)
    with pytest.raises(InputError):
        fwhm(np.random.default_rng(6).normal(KA, 60.0, 1000), KA, -1.0)


def test_all_equal():
    with pytest.raises(InputError):
        fwhm(np.full(100, KA), KA, 400.0)


@pytest.mark.parametrize("name", ["garbled.txt", "comments_only.txt", "nan_value.txt", "two_columns.txt", "missing.txt"])
def test_bad_files(name):
    with pytest.raises(InputError):
        read_energies(CASES / name)
