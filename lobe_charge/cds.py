"""Noise after correlated double sampling (CDS), from a one-sided output noise spectrum.

Two samples T apart of a stationary noise v(t) with one-sided PSD S(f) differ by a noise
of variance

    var_cds = integral_0^inf S(f) * 2 * (1 - cos(2 pi f T)) df.

The spectrum is known on a grid f_0 < ... < f_N (ngspice .noise, log-spaced) and taken
as log-log linear between grid points (a power law on each interval). Each interval is
cut into geometric sub-intervals of ratio at most SUB_RATIO, on which S is replaced by
its straight chord (relative error at most 3e-6 for slopes down to f^-2); the product with
the weight is then integrated exactly (trapezoid for the 1, Filon for the cosine), so the
oscillating weight costs no accuracy however many periods an interval holds.

Split into parts (the model, stated): at the low end the output spectrum is one shaping
|H(f)|^2, flat there, of an input source B + A/f, i.e. S(f) = |H(f)|^2 (B + A/f). A and B
are fitted (relative least squares) on the lowest grid points, the band growing from
the bottom while every point stays within FIT_TOL of the fit. The flicker part of S at
any frequency is then S(f) * A / (A + B f) (the share of A/f in the source, independent
of H); the flicker variance is its CDS integral; the thermal variance is the rest of the
CDS integral. The hold capacitors add k T / C each (two of them). In electrons each part
is sqrt(variance) / |gain|, and the squares add: hg^2 = thermal^2 + flicker^2 + ktc^2.

Expected forms (tests/test_cds.py checks each): a white S0 with one pole fc gives
pi S0 fc (1 - exp(-2 pi fc T)); a flicker K/f with one pole fc >> 1/T gives
2 K (ln(2 pi fc T) + gamma), gamma = Euler's constant, the form of the flicker term in
the CSA noise expression of "A Silicon-on-Insulator-Based Dual-Gain Charge-Sensitive
Pixel Detector for Low-Noise X-ray Imaging for Future Astronomical Satellite Missions"
(section 4) and of "A Low-Noise X-ray Astronomical Silicon-on-Insulator Pixel Detector
Using a Pinned Depleted Diode Structure" (section 3).
"""

import dataclasses
import math

import numpy as np

from .readers import InputError

BOLTZMANN = 1.380649e-23  # J/K, exact in SI
KELVIN = 273.15
SUB_RATIO = 1.002  # largest f_(k+1)/f_k of a sub-interval of the integration grid
FIT_TOL = 0.005  # largest relative residual of a point in the low-end A/f + B fit
FIT_MIN_POINTS = 4
TAIL_TOL = 0.01  # largest share of the variance that may lie outside the swept band


class SplitError(ValueError):
    """The low end of the spectrum does not follow A/f + B, so no thermal/flicker split."""


def _check(f, s, t):
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise InputError("the spectrum needs matching 1-D frequency and PSD arrays of 2 or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise InputError("the spectrum holds a NaN or an infinity")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise InputError("frequencies must be positive and strictly increasing")
    if np.any(s <= 0):
        raise InputError("the PSD must be positive at every frequency")
    if not (math.isfinite(t) and t > 0):
        raise InputError(f"the CDS interval must be positive, not {t}")
    return f, s


def fine_grid(f, s):
    """The integration grid: each interval cut geometrically, S log-log interpolated on it."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    steps = np.maximum(1, np.ceil(np.log(f[1:] / f[:-1]) / math.log(SUB_RATIO)).astype(int))
    parts = []
    for i, n in enumerate(steps):
        u = np.arange(n) / n  # position within the interval on the log scale, end excluded
        parts.append((np.exp(np.log(f[i]) + u * np.log(f[i + 1] / f[i])), np.exp(np.log(s[i]) + u * np.log(s[i + 1] / s[i]))))
    x = np.concatenate([p[0] for p in parts] + [f[-1:]])
    y = np.concatenate([p[1] for p in parts] + [s[-1:]])
    return x, y


def _weighted_integral(x, g, t):
    """integral of g(x) * 2 (1 - cos(2 pi x t)) dx for g linear between the nodes x."""
    w = 2 * math.pi * t
    h = np.diff(x)
    plain = np.sum(h * (g[1:] + g[:-1]) / 2)
    q = np.diff(g) / h
    # Filon: integral of (g_a + q (x - a)) cos(w x) from a to b, summed; the g sin terms telescope.
    ends = (g[-1] * math.sin(w * x[-1]) - g[0] * math.sin(w * x[0])) / w
    chords = np.sum(q * (-2 * np.sin(w * (x[1:] + x[:-1]) / 2) * np.sin(w * h / 2))) / w**2
    return 2 * (plain - ends - chords)


def cds_variance(f, s, t, share=None):
    """CDS variance (V^2) of the PSD s (V^2/Hz) on the grid f (Hz) for the interval t (s).

    Only the swept band f[0]..f[-1] is integrated (see band_leak for what lies outside).
    share, if given, is a function of frequency (array) that scales S before weighting.
    """
    f, s = _check(f, s, t)
    x, y = fine_grid(f, s)
    if share is not None:
        y = y * share(x)
    return _weighted_integral(x, y, t)


def band_leak(f, s, t):
    """(below, above): estimates of the CDS variance outside the swept band, in V^2.

    Below f[0] the weight is (2 pi f T)^2 and S continues the slope of its first interval;
    above f[-1] the weight averages 2 and S continues the slope of its last interval. A
    slope that does not make the integral converge gives infinity.
    """
    f, s = _check(f, s, t)
    a0 = math.log(s[1] / s[0]) / math.log(f[1] / f[0])
    a1 = math.log(s[-1] / s[-2]) / math.log(f[-1] / f[-2])
    w = 2 * math.pi * t
    below = s[0] * w * w * f[0] ** 3 / (a0 + 3) if a0 > -3 else math.inf
    above = 2 * s[-1] * f[-1] / (-a1 - 1) if a1 < -1 else math.inf
    return below, above


def ktc_variance(c, temp_c):
    """k T / C of one capacitor c (F) at temp_c (Celsius), in V^2."""
    if not (math.isfinite(c) and c > 0):
        raise InputError(f"a capacitance must be positive, not {c}")
    if not (math.isfinite(temp_c) and temp_c > -KELVIN):
        raise InputError(f"temperature {temp_c} C is below absolute zero or not finite")
    return BOLTZMANN * (temp_c + KELVIN) / c


def fit_low_end(f, s, tol=FIT_TOL, least=FIT_MIN_POINTS):
    """(A, B, f_top): S(f) ~ A/f + B (A, B >= 0) on the lowest points up to f_top.

    The fit minimises the sum of squared relative residuals. The band starts with the
    lowest `least` points and grows while every point in it stays within tol of the fit.
    """
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if len(f) < least:
        raise SplitError(f"{len(f)} points, the low-end fit needs {least}")

    def fit(n):
        rows = np.column_stack([1 / (f[:n] * s[:n]), 1 / s[:n]])
        best = None
        for use in ([0, 1], [0], [1]):
            coef = np.zeros(2)
            coef[use] = np.linalg.lstsq(rows[:, use], np.ones(n), rcond=None)[0]
            if np.all(coef >= 0):
                worst = np.max(np.abs(rows @ coef - 1))
                if best is None or worst < best[1]:
                    best = (coef, worst)
        return best

    good = None
    for n in range(least, len(f) + 1):
        coef, worst = fit(n)
        if worst > tol:
            break
        good = (coef[0], coef[1], f[n - 1])
    if good is None:
        raise SplitError(f"the lowest {least} points do not follow A/f + B within {tol:.1%}")
    return good


@dataclasses.dataclass(frozen=True)
class NoiseBudget:
    """Variances in V^2 at the noise output node and the gain there in V/e-."""

    thermal: float
    flicker: float  # nan when the spectrum's low end does not allow the split
    ktc: float
    gain: float
    a: float = math.nan  # fitted flicker coefficient, V^2 (S = A/f + B at the low end)
    b: float = math.nan  # fitted white level, V^2/Hz
    fit_top_hz: float = math.nan
    leak: float = 0.0  # estimated share of the CDS variance outside the swept band
    why_no_split: str = ""

    def electrons(self, variance):
        return math.sqrt(variance) / abs(self.gain)

    @property
    def total_e(self):
        return self.electrons(self.thermal + (0.0 if math.isnan(self.flicker) else self.flicker) + self.ktc)

    @property
    def thermal_e(self):
        return math.nan if math.isnan(self.flicker) else self.electrons(self.thermal)

    @property
    def flicker_e(self):
        return self.electrons(self.flicker)

    @property
    def ktc_e(self):
        return self.electrons(self.ktc)


def noise_budget(f, s, t, gain, hold_c, temp_c, holds=2, tail_tol=TAIL_TOL):
    """The CDS noise budget of a spectrum plus `holds` hold capacitors of hold_c each.

    Raises InputError on bad input, or when the estimated variance outside the swept band
    exceeds tail_tol of the total (extend the .noise sweep then). When the low end does
    not follow A/f + B, the total still stands and flicker is nan (thermal then holds the
    whole CDS variance and thermal_e is nan too), with the reason in why_no_split.
    """
    f, s = _check(f, s, t)
    if not (math.isfinite(gain) and gain != 0):
        raise InputError(f"the gain must be a finite non-zero V/e-, not {gain}")
    total = cds_variance(f, s, t)
    below, above = band_leak(f, s, t)
    leak = (below + above) / total
    if not leak <= tail_tol:
        raise InputError(
            f"about {leak:.2%} of the CDS variance lies outside {f[0]:g}..{f[-1]:g} Hz "
            f"(below {below:.3g}, above {above:.3g} V^2): widen the .noise sweep")
    ktc = holds * ktc_variance(hold_c, temp_c)
    try:
        a, b, top = fit_low_end(f, s)
    except SplitError as error:
        return NoiseBudget(total, math.nan, ktc, gain, leak=leak, why_no_split=str(error))
    if a == 0:
        flicker = 0.0
    else:
        flicker = cds_variance(f, s, t, share=lambda x: a / (a + b * x))
    return NoiseBudget(total - flicker, flicker, ktc, gain, a, b, top, leak)
