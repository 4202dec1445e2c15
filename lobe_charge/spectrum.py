"""The width of one line of a spectrum, from a list of event energies.

A line is taken as Gaussian. Its centre and sigma are found by iterated clipping: start with
the events within a window about the nominal energy, take their mean and standard deviation,
keep the events within K_CLIP standard deviations of that mean, and repeat until the kept set
no longer changes. The standard deviation of a normal law truncated at +-k sigma is
sigma * sqrt(1 - 2 k phi(k) / (2 Phi(k) - 1)) (phi, Phi: the standard normal density and
distribution); the clipped value is divided by that factor. FWHM = 2 sqrt(2 ln 2) sigma
(2.3548 sigma).

A neighbouring line (Mn K-beta 591 eV above K-alpha) stays out when it lies more than K_CLIP
sigma of the line being measured away, and out of the first window (the caller's half_window).
Every reader and function raises InputError on missing, empty, garbled or unusable input.
"""

import math
from pathlib import Path

import numpy as np

from .readers import InputError, read_columns

FWHM_PER_SIGMA = 2.0 * math.sqrt(2.0 * math.log(2.0))  # 2.3548
K_CLIP = 3.0
MIN_EVENTS = 30
MAX_ROUNDS = 100


def truncation_factor(k):
    """sigma of a normal law truncated at +-k sigma, over its sigma."""
    phi = math.exp(-0.5 * k * k) / math.sqrt(2.0 * math.pi)
    inside = math.erf(k / math.sqrt(2.0))
    return math.sqrt(1.0 - 2.0 * k * phi / inside)


def line_fit(energies, nominal, half_window):
    """(centre, sigma, count) of the line near `nominal` (same unit as the energies)."""
    e = np.asarray(energies, dtype=float)
    if e.ndim != 1 or len(e) == 0:
        raise InputError("no events")
    if not np.all(np.isfinite(e)):
        raise InputError("an event energy is NaN or infinite")
    if not (math.isfinite(nominal) and math.isfinite(half_window) and half_window > 0):
        raise InputError(f"a line needs a finite nominal energy and a positive half window, not {nominal}, {half_window}")
    keep = np.abs(e - nominal) <= half_window
    factor = truncation_factor(K_CLIP)
    for _ in range(MAX_ROUNDS):
        n = int(keep.sum())
        if n < MIN_EVENTS:
            raise InputError(f"{n} events in the line near {nominal:g}, at least {MIN_EVENTS} are needed")
        centre = float(e[keep].mean())
        sigma = float(e[keep].std(ddof=1)) / factor
        if sigma <= 0:
            raise InputError(f"the line near {nominal:g} has no width (all events equal)")
        new = np.abs(e - centre) <= K_CLIP * sigma
        if np.array_equal(new, keep):
            return centre, sigma, n
        keep = new
    raise InputError(f"the line near {nominal:g} did not settle in {MAX_ROUNDS} rounds of clipping")


def fwhm(energies, nominal, half_window):
    """FWHM of the line near `nominal`, in the energies' unit."""
    return FWHM_PER_SIGMA * line_fit(energies, nominal, half_window)[1]


def read_energies(path):
    """Event energies from a file of one number a line ('#' lines are comments)."""
    data = read_columns(Path(path), 1)
    return data[:, 0]
