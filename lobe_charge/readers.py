"""Readers for what the benches leave behind: numeric column files and ngspice logs.

Every reader either returns clean finite numbers or raises InputError naming the file
and the line. Nothing here returns a zero or an empty result in place of a failure.
"""

import math
import re
from pathlib import Path

import numpy as np


class InputError(ValueError):
    """A bench file is missing, empty or garbled, or holds a value that cannot be used."""


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise InputError(f"{path}: the file is empty")
    return text


def _number(word, where):
    """A finite float from one word; 'nan', 'inf' and anything that is not a number fail."""
    if not re.fullmatch(_NUMBER, word):
        raise InputError(f"{where}: '{word}' is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise InputError(f"{where}: '{word}' is not finite")
    return value


def read_columns(path, columns=2, header=None):
    """The numeric lines of a whitespace-separated file as an array of shape (rows, columns).

    Lines that are blank or start with '#' are skipped. Every other line must hold exactly
    `columns` finite numbers. `header`, if given, is a regular expression that the first
    non-comment line may match instead (ngspice's `wrdata` writes the vector names there
    when `wr_vecnames` is set); no other line may be anything but numbers.
    """
    path = Path(path)
    rows, first = [], True
    for number, line in enumerate(_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if first and header and re.fullmatch(header, line.strip()):
            first = False
            continue
        first = False
        if len(words) != columns:
            raise InputError(f"{where}: expected {columns} columns, found {len(words)}: '{line.strip()}'")
        rows.append([_number(word, where) for word in words])
    if not rows:
        raise InputError(f"{path}: no numeric lines")
    return np.array(rows, dtype=float)


def read_spectrum(path):
    """(frequency in Hz, one-sided PSD in V^2/Hz) from an ngspice `wrdata` of onoise_spectrum.

    The file holds lines 'frequency value' with the value in V/sqrt(Hz); it is squared here.
    Frequencies must be positive and strictly increasing, values positive, at least 3 rows.
    """
    data = read_columns(path, 2, header=r"frequency\s+\S+")
    f, v = data[:, 0], data[:, 1]
    if len(f) < 3:
        raise InputError(f"{path}: {len(f)} frequencies, at least 3 are needed")
    if np.any(f <= 0):
        raise InputError(f"{path}: a frequency is zero or negative ({f[f <= 0][0]:g} Hz)")
    if np.any(np.diff(f) <= 0):
        at = int(np.argmax(np.diff(f) <= 0))
        raise InputError(f"{path}: frequencies not strictly increasing at {f[at]:g} -> {f[at + 1]:g} Hz")
    if np.any(v <= 0):
        raise InputError(f"{path}: a noise density is zero or negative at {f[v <= 0][0]:g} Hz")
    return f, v * v


def read_log_figures(path, names):
    """{name: value} for lines 'name = number' in an ngspice log (print/echo/meas output).

    Each name must appear at least once with a finite number; a name that appears more than
    once must carry the same value each time; a name whose measure failed is an error.
    """
    path = Path(path)
    lines = _text(path).splitlines()
    found = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)(.*)$", re.I)
        failed = re.compile(rf"(?i)^\s*(?:error:\s*measure\s+{re.escape(name)}\b|\.?meas\w*\s+\w+\s+{re.escape(name)}\b.*failed)")
        values = []
        for number, line in enumerate(lines, 1):
            if failed.match(line):
                raise InputError(f"{path}:{number}: the measure {name} failed: '{line.strip()}'")
            match = pattern.match(line)
            if match:
                values.append(_number(match[1], f"{path}:{number} ({name})"))
        if not values:
            raise InputError(f"{path}: no line '{name} = number'")
        if any(value != values[0] for value in values):
            raise InputError(f"{path}: {name} appears {len(values)} times with different values {values}")
        found[name] = values[0]
    return found
