"""Least-squares straight line through (charge, output) points, and its INL.

    v_fit(q) = intercept + slope * q          (ordinary least squares, all points weighted alike)
    deviation_i = v_i - v_fit(q_i)
    full scale = |slope| * (max q - min q)    (the fitted line's output span over the charge range)
    inl_pct_fs = max_i |deviation_i| / full scale * 100

The points may come in any order; the worst point is reported by its index in the input.
"""

import dataclasses
import math

import numpy as np

from .readers import InputError, read_columns


@dataclasses.dataclass(frozen=True)
class LineFit:
    slope: float  # output per unit charge (V/e- for charge in electrons)
    intercept: float
    deviations: tuple
    worst: int  # index, in the input order, of the point with the largest |deviation|
    full_scale: float
    inl_pct_fs: float


def fit_line(q, v):
    """LineFit of the points (q_i, v_i): at least 3, finite, with a non-zero fitted span."""
    q, v = np.asarray(q, dtype=float), np.asarray(v, dtype=float)
    if q.ndim != 1 or q.shape != v.shape:
        raise InputError("charges and outputs must be matching 1-D arrays")
    if len(q) < 3:
        raise InputError(f"{len(q)} points: a line fit with a deviation needs at least 3")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(v))):
        raise InputError("a point holds a NaN or an infinity")
    qm, vm = q.mean(), v.mean()
    sxx = np.sum((q - qm) ** 2)
    if sxx == 0:
        raise InputError("all charges are equal: no line")
    slope = np.sum((q - qm) * (v - vm)) / sxx
    intercept = vm - slope * qm
    deviations = v - (intercept + slope * q)
    full_scale = abs(slope) * (q.max() - q.min())
    if not full_scale > 0:
        raise InputError("the fitted line has no output span (slope 0): no full scale")
    worst = int(np.argmax(np.abs(deviations)))
    inl = abs(deviations[worst]) / full_scale * 100
    return LineFit(float(slope), float(intercept), tuple(map(float, deviations)), worst, float(full_scale), float(inl))


def read_points(path):
    """(charge, output) arrays from a file of lines 'charge_e cds_v' ('#' lines are comments)."""
    data = read_columns(path, 2)
    if len(data) < 3:
        raise InputError(f"{path}: {len(data)} points, at least 3 are needed")
    return data[:, 0], data[:, 1]


def equally_spaced(q, rel=0.01):
    """True if the sorted charges step by the same amount within rel of the mean step."""
    steps = np.diff(np.sort(np.asarray(q, dtype=float)))
    return len(steps) > 0 and bool(np.all(np.abs(steps - steps.mean()) <= rel * abs(steps.mean()))) and not math.isclose(steps.mean(), 0)
