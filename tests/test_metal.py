"""lobe_charge.metal: estimates against a hand-written extraction with known sums."""

from pathlib import Path

import pytest

from lobe_charge.metal import compare, main, read_estimates, read_extracted
from lobe_charge.readers import InputError

CASES = Path(__file__).parent / "cases" / "metal"


def test_sums_elements_of_one_pair_in_either_order():
    ext = read_extracted(CASES / "extracted.spice")
    assert ext[frozenset(("DET", "OUT"))] == pytest.approx(0.6e-15, rel=1e-9)
    assert ext[frozenset(("VSS", "x"))] == pytest.approx(0.9e-15, rel=1e-9)
    assert frozenset(("DET",)) not in ext  # a capacitor on one net is not a pair


def test_reads_only_the_metal_subcircuit():
    rows = read_estimates(CASES / "estimates.spice")
    assert [(r[0], r[1], r[2]) for r in rows] == [("xc1", "DET", "OUT"), ("xcw_x_g", "x", "VSS")]
    assert rows[0][3] == pytest.approx(0.6e-15)


def test_equal_values_pass():
    rows = compare(read_estimates(CASES / "estimates.spice"), read_extracted(CASES / "extracted.spice"))
    assert all(r[5] for r in rows)
    assert main(["metal", str(CASES / "estimates.spice"), str(CASES / "extracted.spice")]) == 0


def test_factor_of_two_fails():
    rows = compare(read_estimates(CASES / "estimates_double.spice"), read_extracted(CASES / "extracted.spice"))
    assert [r[5] for r in rows] == [False, True]
    assert main(["metal", str(CASES / "estimates_double.spice"), str(CASES / "extracted.spice")]) == 1


def test_pair_missing_from_extraction_fails():
    rows = compare(read_estimates(CASES / "estimates_missing_pair.spice"), read_extracted(CASES / "extracted.spice"))
    assert rows[1][4] == 0.0 and not rows[1][5]


@pytest.mark.parametrize("est, ext", [
    ("estimates_garbled.spice", "extracted.spice"),
    ("estimates.spice", "extracted_garbled.spice"),
    ("no_such_file.spice", "extracted.spice"),
    ("estimates.spice", "no_such_file.spice"),
])
def test_garbled_or_missing_input_fails(est, ext):
    with pytest.raises(InputError):
        compare(read_estimates(CASES / est), read_extracted(CASES / ext))
    assert main(["metal", str(CASES / est), str(CASES / ext)]) == 1


def test_one_subcircuit_only():
    ext = read_extracted(CASES / "extracted_two_cells.spice", subckt="lc_core")
    assert ext == {frozenset(("DET", "VSS")): pytest.approx(1.0e-16)}
    with pytest.raises(InputError):
        read_extracted(CASES / "extracted_two_cells.spice", subckt="lc_none")
