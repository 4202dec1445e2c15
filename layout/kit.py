"""The kit's PCell call and drawing helpers, shared by the layout scripts (one script a block);
the layers come from lobe_charge/layers.py (kit.LY).

    import kit                        # from a script in layout/
    lib, top = kit.new("lc_sh")       # a gdstk library and its top cell
    g, shapes, box = kit.pcell(lib, "nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}, "mn")
    kit.rect(top, "Metal1", x0, y0, x1, y1)              # nm
    kit.label(top, "Metal2", "SFO", x0, y0, x1, y1)      # a port's pin shape and its text
    kit.write(lib, top, "build/gds/lc_sh.gds", "docs/img/lc_sh_layout.png")

Nothing here places or wires: each script draws its own floorplan by hand.
"""
import os
import shutil
import sys
import tempfile

import gdstk

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PDK_PY = os.path.join(PDK, "libs.tech/klayout/python")
sys.path += [PDK_PY, os.path.join(PDK_PY, "pycell4klayout-api/source/python")]
import pya  # noqa: E402

# The kit's PCell library writes each preprocessed module to tempfile.gettempdir() under a fixed
# name (via_stack_code_pre.py and others) and removes it once loaded, so two scripts that import
# it at once (signoff's fault builds, make -j) race on one file: this process loads it from a
# folder of its own (docs/notes/pcell-temp-race.md).
_KIT_TMP = tempfile.mkdtemp(prefix="lc_kit_")
tempfile.tempdir = _KIT_TMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)
finally:
    tempfile.tempdir = None
    shutil.rmtree(_KIT_TMP, ignore_errors=True)

# GDS (layer, datatype) of the kit's drawing layers (lobe_charge/layers.py, which the GDS
# checks read too); a pin shape is datatype 2 of its metal, a port's text datatype 25
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lobe_charge.layers import LY  # noqa: E402,F401  (kit.LY for the scripts)
# via (square, nm) between a metal and the one above it: (via layer, side)
VIA = {"Metal1": ("Via1", 190), "Metal2": ("Via2", 190), "Metal3": ("Via3", 190),
       "Metal4": ("Via4", 190)}


def nm(v):
    """um to nm"""
    return int(round(v * 1000))


def new(name):
    """a gdstk library in um with nm precision, and its top cell"""
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    return lib, lib.new_cell(name)


def rect(cell, layer, x0, y0, x1, y1):
    """a rectangle in nm on a named layer"""
    cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                             (max(x0, x1) / 1000, max(y0, y1) / 1000),
                             layer=LY[layer][0], datatype=LY[layer][1]))


def sq(cell, layer, xc, yc, half):
    rect(cell, layer, xc - half, yc - half, xc + half, yc + half)


def label(cell, layer, net, x0, y0, x1, y1):
    """a port: its pin shape on the metal and its text at the shape's centre"""
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=LY[layer][0], datatype=2))
    cell.add(gdstk.Label(net, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=LY[layer][0], texttype=25))


def pcell(lib, kind, params, name):
    """make one kit PCell through klayout (one at a time), flattened, into lib; return its gdstk
    cell, its merged shapes in nm by (layer, datatype), and its bounding box in nm"""
    ly = pya.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(kind, "SG13_dev", params)
    if c is None:
        raise SystemExit(f"PCell {kind} {params} failed")
    cell = ly.create_cell(name)
    cell.insert(pya.CellInstArray(c.cell_index(), pya.Trans()))
    cell.flatten(True)
    shapes = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        boxes = [(b.left, b.bottom, b.right, b.top) for b in pya.Region(cell.shapes(li)).merged().each()
                 for b in [b.bbox()]]
        if boxes:
            shapes[(info.layer, info.datatype)] = sorted(boxes)
    b = cell.bbox()
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, name + ".gds")
        opt = pya.SaveLayoutOptions()
        opt.select_cell(cell.cell_index())
        ly.write(path, opt)
        gcell = [g for g in gdstk.read_gds(path).cells if g.name == name][0]
    lib.add(gcell)
    return gcell, shapes, (b.left, b.bottom, b.right, b.top)


def write(lib, top, out, png=None, size=(900, 600)):
    """write the GDS (never committed), print its size, and with png a small picture of it
    (klayout's image export, the kit's layer colours)"""
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print(f"{out}: {bx1 - bx0:.1f} x {by1 - by0:.1f} um")
    if png:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(out)
        view.load_layer_props(os.path.join(PDK, "libs.tech/klayout/tech/sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, *size)
        print(png)


# ---------------------------------------------------------------------------------------------
# The abstract (LEF) of a drawn block: its size, each port as a pin on the labelled shape of its
# own net's metal, and every other shape of each metal under OBS.
# ---------------------------------------------------------------------------------------------
LEF_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def lef_pins(cell):
    """[(net, metal, (x0, y0, x1, y1) in um)]: each port label of the cell's own (text type 25)
    with the pin shape (datatype 2 of its metal) under it. A label with no pin shape, or whose
    pin shape has no drawn metal (datatype 0) under the label, is an error (ValueError)."""
    names = {LY[m][0]: m for m in LEF_METALS}
    flat = cell.copy(cell.name + "__flat").flatten()
    out = []
    for lb in cell.labels:
        if lb.texttype != 25:
            continue
        if lb.layer not in names:
            raise ValueError(f"port {lb.text}: label on layer {lb.layer}, not a metal")
        m = names[lb.layer]
        shapes = [p for p in cell.polygons if p.layer == lb.layer and p.datatype == 2
                  and gdstk.inside([lb.origin], [p])[0]]
        if not shapes:
            raise ValueError(f"port {lb.text}: no {m} pin shape under its label at {lb.origin}")
        metal = [p for p in flat.polygons if p.layer == lb.layer and p.datatype == LY[m][1]]
        if not metal or not gdstk.inside([lb.origin], metal)[0]:
            raise ValueError(f"port {lb.text}: no {m} metal under its label at {lb.origin}")
        (x0, y0), (x1, y1) = shapes[0].bounding_box()
        out.append((lb.text, m, (x0, y0, x1, y1)))
    return out


def write_lef(cell, path, size, kinds):
    """write the LEF of cell (a gdstk cell in um) to path: MACRO CLASS BLOCK of size (w, h) um,
    a PIN for each port label (kinds: net -> (DIRECTION, USE)), OBS over the rest of each metal
    (the merged metal less the pin shapes, as rectangles). Returns the pins."""
    pins = lef_pins(cell)
    missing = set(kinds) ^ {p[0] for p in pins}
    if missing:
        raise ValueError(f"ports without a label or labels without a kind: {sorted(missing)}")
    flat = cell.copy(cell.name + "__flat").flatten()
    f = lambda v: f"{v:.3f}"   # noqa: E731
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;",
             "  ORIGIN 0 0 ;", f"  SIZE {f(size[0])} BY {f(size[1])} ;"]
    for net in sorted({p[0] for p in pins}):
        d, use = kinds[net]
        lines += [f"  PIN {net}", f"    DIRECTION {d} ;", f"    USE {use} ;", "    PORT"]
        for n, m, (x0, y0, x1, y1) in pins:
            if n == net:
                lines += [f"      LAYER {m} ;", f"        RECT {f(x0)} {f(y0)} {f(x1)} {f(y1)} ;"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for m in LEF_METALS:
        reg = pya.Region()
        for p in flat.polygons:
            if (p.layer, p.datatype) == LY[m]:
                reg.insert(pya.Polygon([pya.Point(round(x * 1000), round(y * 1000)) for x, y in p.points]))
        for n, pm, (x0, y0, x1, y1) in pins:
            if pm == m:
                reg -= pya.Region(pya.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
        if reg.is_empty():
            continue
        lines.append(f"    LAYER {m} ;")
        for t in reg.merged().decompose_trapezoids_to_region(1).each():
            b = t.bbox()
            lines.append(f"      RECT {f(b.left / 1000)} {f(b.bottom / 1000)} {f(b.right / 1000)} {f(b.top / 1000)} ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as fh:
        fh.write("\n".join(lines))
    return pins
