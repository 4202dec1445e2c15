"""Least-squares line and INL in % of full scale."""

from pathlib import Path

import numpy as np
import pytest

from lobe_charge.linefit import equally_spaced, fit_line, read_points
from lobe_charge.readers import InputError

CASES = Path(__file__).parent / "cases" / "lg"
Q = 10959.0


def bow_inl(n_points, gain_span, h):
    """INL (%) of v = v0 + gain_span x + h x^2 on x = i/n, i = 0..n, n = n_points - 1.

    x^2 = (x - 1/2)^2 + x - 1/4. On a grid symmetric about 1/2 the even term (x - 1/2)^2
    has no least-squares slope, so the line's slope is gain_span + h and the deviation is
    h [(x - 1/2)^2 - m], m = mean((x - 1/2)^2) = (n + 2) / (12 n). At the ends that is
    |h| (1/4 - m) = |h| (n - 1) / (6 n); at the point nearest the middle, (x - 1/2)^2 is 0
    (n even) or 1/(4 n^2) (n odd), so |h| (m - that). The ends are the worst from n = 4 on.
    Full scale is the line's span over x in [0, 1]: |gain_span + h|.
    """
    n = n_points - 1
    m = (n + 2) / (12 * n)
    ends = (n - 1) / (6 * n)
    middle = m - (0 if n % 2 == 0 else 1 / (4 * n * n))
    return abs(h) * max(ends, middle) / abs(gain_span + h) * 100


def test_straight_line_gives_zero():
    q = np.linspace(0, Q, 9)
    fit = fit_line(q, 0.3 + 50e-6 * q)
    assert fit.inl_pct_fs == pytest.approx(0, abs=1e-9)
    assert fit.slope == pytest.approx(50e-6, rel=1e-12)
    assert fit.full_scale == pytest.approx(50e-6 * Q, rel=1e-12)


@pytest.mark.parametrize("n_points", [3, 9, 10, 21])
@pytest.mark.parametrize("h", [-0.004, 0.02])
def test_parabola_against_closed_form(n_points, h):
    x = np.linspace(0, 1, n_points)
    gain_span = 50e-6 * Q
    fit = fit_line(x * Q, 0.3 + gain_span * x + h * x**2)
    assert fit.inl_pct_fs == pytest.approx(bow_inl(n_points, gain_span, h), rel=1e-2)
    if n_points >= 5:
        assert fit.worst in (0, n_points - 1)


def test_parabola_continuum_limit():
    # Many points: the line of x^2 on [0, 1] is x - 1/6, largest deviation 1/6 of a span of 1.
    x = np.linspace(0, 1, 2001)
    assert fit_line(x, x**2).inl_pct_fs == pytest.approx(100 / 6, rel=1e-2)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first, last, worst", [(3e-3, 1e-3, "first"), (1e-3, 3e-3, "last")])
def test_worst_point_found_at_either_end(first, last, worst, reverse):
    q = np.linspace(0, Q, 9)
    v = 0.3 + 50e-6 * q
    v[0] += first
    v[-1] += last
    if reverse:
        q, v = q[::-1], v[::-1]
    fit = fit_line(q, v)
    at = int(np.argmin(q)) if worst == "first" else int(np.argmax(q))
    assert fit.worst == at
    assert abs(fit.deviations[at]) == pytest.approx(max(map(abs, fit.deviations)))
    assert fit.inl_pct_fs == pytest.approx(abs(fit.deviations[at]) / (abs(fit.slope) * Q) * 100)


def test_falling_output_uses_the_span_not_the_sign():
    q = np.linspace(0, Q, 9)
    fit = fit_line(q, 1.5 - 50e-6 * q + 0.004 * (q / Q) ** 2)
    assert fit.slope < 0
    assert fit.inl_pct_fs == pytest.approx(bow_inl(9, -50e-6 * Q, 0.004), rel=1e-2)


def test_bow_case_file():
    q, v = read_points(CASES / "bow.txt")
    assert fit_line(q, v).inl_pct_fs == pytest.approx(bow_inl(9, 50e-6 * Q, -0.004), rel=1e-2)
    assert equally_spaced(q)


@pytest.mark.parametrize("q, v", [
    ([0, 1], [0, 1]),
    ([0, 1, 2], [0, 1, np.nan]),
    ([1, 1, 1], [0, 1, 2]),
    ([0, 1, 2], [5, 5, 5]),
])
def test_bad_points_fail(q, v):
    with pytest.raises(InputError):
        fit_line(q, v)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("garbled.txt", "not a number"),
    ("two_points.txt", "at least 3"),
    ("four_columns.txt", "expected 2 columns"),
])
def test_bad_point_files_fail(name, message):
    with pytest.raises(InputError, match=message):
        read_points(CASES / name)


def test_equal_spacing_check():
    assert not equally_spaced(np.loadtxt(CASES / "uneven.txt")[:, 0])
