"""Every cut of a drawn cell lies wholly inside the metals it joins.

The kit's rules want each via enclosed by the metal below and above it (up to TV1.d and TV2.d
for the top vias). The kit's KLayout deck, which signoff runs, measures an enclosure from the
via's edges that lie inside the metal: its TV1.d reports nothing for a TopVia1 that stands 60 nm
past its TopMetal1's edge. This check stands in for that part: it flattens the cell, merges
each metal and marks every piece of a cut outside the metal below or above it.

    python3 -m lobe_charge.vias GDS CELL      (exit 0 clean, 1 a cut outside or no result)
"""

import sys
from pathlib import Path

import gdstk

from lobe_charge.layers import CUTS, LY
from lobe_charge.readers import InputError

MIN_AREA = 1e-6   # um2: a piece smaller than 1 nm x 1 nm is the boolean's rounding


def polygons(cell, name):
    layer, datatype = LY[name]
    return cell.get_polygons(layer=layer, datatype=datatype)


def outside(cell):
    """[(cut, metal, x, y)]: each piece of a cut of CELL (a gdstk cell) that lies outside a
    metal it joins, at its bounding box's centre in um. Raises InputError when the cell has no
    cut at all (nothing would have been checked)."""
    found, n_cuts = [], 0
    for cut, metals in CUTS.items():
        vias = polygons(cell, cut)
        n_cuts += len(vias)
        if not vias:
            continue
        for metal in metals:
            out = gdstk.boolean(vias, polygons(cell, metal), "not")
            for p in out:
                if p.area() < MIN_AREA:
                    continue
                (x0, y0), (x1, y1) = p.bounding_box()
                found.append((cut, metal, round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
    if n_cuts == 0:
        raise InputError(f"{cell.name}: no cut on any layer")
    return sorted(found, key=lambda f: (f[0], f[1], f[3], f[2]))


def check(gds, cell):
    """Read CELL from GDS and return outside() of it. Raises InputError when the file is
    missing or unreadable or does not hold CELL."""
    path = Path(gds)
    if not path.is_file():
        raise InputError(f"{path}: no GDS")
    try:
        lib = gdstk.read_gds(str(path))
    except Exception as err:  # gdstk raises a bare RuntimeError or OSError on a bad file
        raise InputError(f"{path}: not a GDS file ({err})") from err
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise InputError(f"{path}: no cell {cell}")
    return outside(cells[cell])


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    gds, cell = argv
    try:
        found = check(gds, cell)
    except InputError as err:
        print(f"vias {cell}: cannot check: {err}", file=sys.stderr)
        return 1
    print(f"vias {cell}: {len(found)} cut pieces outside their metal")
    for cut, metal, x, y in found:
        print(f"  {cut} outside {metal} at ({x:.3f}, {y:.3f})")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
