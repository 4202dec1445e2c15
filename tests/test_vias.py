"""lobe_charge.vias on small cells drawn here with known answers: a cut inside both metals, one
that stands 60 nm past its upper metal's edge (as lc_sh's TopVia1 did), one over two pieces
that abut and over two with a gap, one outside its lower metal only, one in a placed subcell;
and inputs that must fail."""

from pathlib import Path

import gdstk
import pytest

from lobe_charge.layers import LY
from lobe_charge.readers import InputError
from lobe_charge.vias import check, main, outside

CASES = Path(__file__).parent / "cases" / "vias"


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


M1, M2, M5, TM1 = LY["Metal1"], LY["Metal2"], LY["Metal5"], LY["TopMetal1"]
V1, TV1 = LY["Via1"], LY["TopVia1"]


def tv1_cell(name, tm1_pieces, m5=(3.0, 4.0, 8.0, 9.0)):
    """a 0.42 um TopVia1 at (5.38, 6.0)-(5.80, 6.42) on Metal5 m5 under TopMetal1 pieces"""
    c = gdstk.Cell(name)
    rect(c, TV1, 5.38, 6.0, 5.80, 6.42)
    rect(c, M5, *m5)
    for p in tm1_pieces:
        rect(c, TM1, *p)
    return c


def test_cut_inside_both_metals_is_clean():
    c = gdstk.Cell("ok")
    rect(c, V1, 1.0, 1.0, 1.19, 1.19)
    rect(c, M1, 0.9, 0.9, 1.29, 1.29)
    rect(c, M2, 0.5, 0.5, 2.0, 2.0)
    assert outside(c) == []


def test_cut_past_the_upper_metals_edge_is_found_where_it_stands_out():
    # TopMetal1 ends at x = 5.74: the cut's 60 nm sliver 5.74 to 5.80 is outside
    c = tv1_cell("edge", [(3.81, 5.39, 5.74, 7.03)])
    assert outside(c) == [("TopVia1", "TopMetal1", 5.77, 6.21)]


def test_two_abutting_pieces_hold_the_cut():
    c = tv1_cell("abut", [(3.81, 5.39, 5.45, 7.03), (5.45, 5.39, 7.0, 7.03)])
    assert outside(c) == []


def test_a_gap_between_two_pieces_under_the_cut_is_found():
    c = tv1_cell("gap", [(3.81, 5.39, 5.50, 7.03), (5.60, 5.39, 7.0, 7.03)])
    assert outside(c) == [("TopVia1", "TopMetal1", 5.55, 6.21)]


def test_a_cut_outside_its_lower_metal_names_that_metal():
    c = tv1_cell("low", [(3.0, 4.0, 8.0, 9.0)], m5=(5.50, 4.0, 8.0, 9.0))
    assert outside(c) == [("TopVia1", "Metal5", 5.44, 6.21)]


def test_a_cut_in_a_placed_subcell_is_found_at_the_top_cells_place():
    sub = tv1_cell("sub", [(3.81, 5.39, 5.74, 7.03)])
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(sub, (10.0, 20.0)))
    assert outside(top) == [("TopVia1", "TopMetal1", 15.77, 26.21)]


def test_main_passes_a_clean_cell_and_fails_one_with_a_cut_outside(tmp_path):
    lib = gdstk.Library()
    lib.add(tv1_cell("good", [(3.81, 5.39, 7.0, 7.03)]), tv1_cell("bad", [(3.81, 5.39, 5.74, 7.03)]))
    gds = tmp_path / "two.gds"
    lib.write_gds(str(gds))
    assert main([str(gds), "good"]) == 0
    assert main([str(gds), "bad"]) == 1
    assert check(gds, "bad") == [("TopVia1", "TopMetal1", 5.77, 6.21)]


def test_missing_garbled_or_wrong_inputs_fail(tmp_path):
    with pytest.raises(InputError):
        check(tmp_path / "none.gds", "none")
    with pytest.raises(InputError):
        check(CASES / "garbled.gds", "lc_sh")
    lib = gdstk.Library()
    empty = gdstk.Cell("metal_only")
    rect(empty, M1, 0, 0, 1, 1)
    lib.add(empty)
    gds = tmp_path / "metal_only.gds"
    lib.write_gds(str(gds))
    with pytest.raises(InputError):
        check(gds, "lc_sh")            # no such cell
    with pytest.raises(InputError):
        check(gds, "metal_only")       # no cut: nothing checked
    assert main([str(gds), "metal_only"]) == 1
    assert main([str(CASES / "garbled.gds"), "lc_sh"]) == 1
