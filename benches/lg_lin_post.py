"""Post step of the low-gain linearity bench: INL against the least-squares line, and the gain.

Run by signoff in the project root after benches/lg_lin.sp, with SIGNOFF_DIR the run folder.
Reads $SIGNOFF_DIR/lg_points.txt: lines 'charge_e cds_v' (exactly two numbers; lines
starting with '#' are comments; anything else is an error). The points must be at least
9, equally spaced, from 0 to 10959 e- (40 keV), as the low-gain linearity row asks.
Prints inl_pct_fs (largest deviation from the least-squares line over the line's output
span across the charge range, in percent) and lg_gain_uv_e (the line's slope, uV/e-).
Exits non-zero with a message on any missing or garbled input.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lobe_charge.linefit import equally_spaced, fit_line, read_points  # noqa: E402
from lobe_charge.readers import InputError  # noqa: E402

LEAST_POINTS = 9
Q_FULL_E = 10959  # 40 keV in silicon at 3.65 eV per electron-hole pair
Q_TOL_E = 1.0  # the first and last charge may miss 0 and Q_FULL_E by this much


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("SIGNOFF_DIR is not set: run as the post step of the lg_lin bench")
    path = Path(folder) / "lg_points.txt"
    q, v = read_points(path)
    if len(q) < LEAST_POINTS:
        raise InputError(f"{path}: {len(q)} points, the row asks for at least {LEAST_POINTS}")
    if abs(q.min()) > Q_TOL_E or abs(q.max() - Q_FULL_E) > Q_TOL_E:
        raise InputError(f"{path}: charges span {q.min():g}..{q.max():g} e-, the row asks for 0..{Q_FULL_E} e-")
    if not equally_spaced(q):
        raise InputError(f"{path}: the charges are not equally spaced")
    fit = fit_line(q, v)
    print(f"inl_pct_fs = {fit.inl_pct_fs:.6g}")
    print(f"lg_gain_uv_e = {fit.slope * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (InputError, ValueError, OSError) as error:
        print(f"lg_lin_post: {error}", file=sys.stderr)
        sys.exit(1)
