"""lc_core layout: the charge amplifier, its feedback network and the source follower.

    $PYTHON_EXE layout/lc_core.py build/gds/lc_core.gds [docs/img/lc_core_layout.png]

gdstk places the kit's device PCells, each made one at a time through the klayout module, and
draws the wires, vias, fringe fingers and shields by hand. LVS schematic: spice/lc_core.spice.

Floorplan (all in um; every place follows from the tables below and the PCells' boxes):

    y ^   M5 VDDA plane over the fringe block, with the x MIM   |  MIM row (SFO, OUT)
      |   fringe block: M2..M4 spines and fingers, VDDA walls   |
      |   ---- TOP channel: one Metal3 track a net (x and DET lowest) ----
      |   device row: p-substrate | VDDA n-well | links | SFO n-well
      |   ---- BOTTOM channel ----
      +------------------------------------------------------------------------------> x

- Every device terminal gets a via1 and a Metal2 stub to its net's Metal3 track: gates up and
  strips down, or, for the switches, gates down and strips up, so that no gate stub runs beside
  its own device's strips. The fringe block and the MIMs come down to the TOP tracks on Metal4
  stubs; nets in both channels are joined by Metal4 links between the VDDA and SFO wells.
- DET is wired over the VDDA n-well only (its track, the block's spines). The block has VDDA
  side walls, a VDDA top wall, VDDA Metal4 lines between the spines' stubs and a Metal5 VDDA
  plane above; node x lives inside it, its MIM shield hangs from the plane (bottom plate VDDA),
  and its wiring over the substrate runs over a Metal1 VDDA plate.
- The gain switch and its dummy sit side by side in the same orientation.
"""
import os
import sys
import tempfile

import gdstk

PDK_PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PY, os.path.join(PDK_PY, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

# ---------------------------------------------------------------------------------------------
# Device table: every size of the cell, as in spice/lc_csa.spice, lc_fb.spice and lc_sf.spice.
# A size change is made here only. MOS: PCell, W (um, total), L (um), fingers, the nets of
# (source strips, gate, drain strips), and the side of the gate contact. The strips alternate
# source, drain, source ... left to right. A device with its gate contact "down" has its
# gate wired to the channel below the row and its strips to the channel above, so that no gate
# stub runs beside a strip stub of its own device (the switches, whose gate edges must not
# reach DET, x or OUT through the wiring).
# ---------------------------------------------------------------------------------------------
MOS = {
    # lc_csa xmamp: PMOS input device, gate area 1.2 um2 (Cgs near the 4 fF detector)
    "mamp": ("pmosHV", 2.4, 0.5, 1, ("VDDA", "DET", "d1"), "up"),
    # lc_csa xmcas: PMOS cascode, holds mamp's drain (d1) about 0.4 V below VDDA
    "mcas": ("pmosHV", 2.0, 0.5, 1, ("d1", "VCP", "OUT"), "up"),
    # lc_csa xmcasn: NMOS cascode of the load, w=24u l=1u; eight fingers of 3 um (row height)
    "mcasn": ("nmosHV", 24.0, 1.0, 8, ("n1", "VCN", "OUT"), "up"),
    # lc_csa xmload: NMOS current source, 10 x lc_bias's unit; four fingers of 2.5 um
    "mload": ("nmosHV", 10.0, 4.0, 4, ("VSS", "VBN", "n1"), "up"),
    # lc_fb xmrst: PMOS reset switch in the VDDA well (gate RSTB, low = reset)
    "mrst": ("pmosHV", 0.55, 1.3, 1, ("DET", "RSTB", "OUT"), "down"),
    # lc_fb xmgsw: NMOS gain switch, twice the minimum width (a half-size dummy exists)
    "mgsw": ("nmosHV", 0.6, 0.8, 1, ("x", "GSW", "OUT"), "down"),
    # lc_fb xmgswd: its dummy, half the switch, source and drain on x, clocked by dg; beside the
    # switch, same orientation
    "mgswd": ("nmosHV", 0.3, 0.45, 1, ("x", "dg", "x"), "down"),
    # lc_fb xmdgp: the dummy clock's slow pull-up from GSWB (narrow and long), in the VDDA well
    "mdgp": ("pmosHV", 0.3, 2.0, 1, ("GSWB", "GSW", "dg"), "up"),
    # lc_fb xmdgn: the dummy clock's pull-down, strong against the pull-up
    "mdgn": ("nmosHV", 0.6, 0.45, 1, ("VSS", "GSW", "dg"), "up"),
    # lc_sf xmsf: PMOS follower in its own n-well tied to SFO
    "msf": ("pmosHV", 4.0, 1.0, 1, ("SFO", "OUT", "VSS"), "up"),
    # lc_sf xmsfb: PMOS current source, 2 x lc_bias's unit
    "msfb": ("pmosHV", 2.0, 4.0, 1, ("VDDA", "VBP", "SFO"), "up"),
}
# well and substrate ties: PCell, W, L, net (ntap1 1 um wide for the nBuLay it draws)
TAPS = {
    "tvss": ("ptap1", 1.0, 1.0, "VSS"),
    "tvss2": ("ptap1", 1.0, 1.0, "VSS"),   # a second tie: no N+ Activ over 20 um from one (LU.b)
    "tvdda": ("ntap1", 1.0, 1.0, "VDDA"),
    "tsfo": ("ntap1", 1.0, 1.0, "SFO"),
}
# MIM capacitors (cap_cmim): W, L (um), top plate net, bottom plate net. A MIM on x hangs from
# the fringe block's VDDA plane over the x spine; the others stand in the MIM row.
MIM = {
    # lc_fb xcsh: shield of x to VDDA, 2 x 2 um (about 6.3 fF)
    "csh": (2.0, 2.0, "x", "VDDA"),
    # lc_sf xcres: SFO reservoir to VDDA, 8 x 8 um (about 96 fF)
    "cres": (8.0, 8.0, "SFO", "VDDA"),
    # lc_csa xcout: noise-bandwidth capacitor from OUT to VSS, 10 x 10 um (about 150 fF)
    "cout": (10.0, 10.0, "OUT", "VSS"),
}
# Fringe block, spines left to right. After each spine: a finger field to the next spine
# (name, fingers, overlap um) or a plain gap (um). Fingers and spines are stacked Metal2, Metal3
# and Metal4 of one net each (no vias in the fingers; vias along the spines), 0.2 um wide at
# 0.42 um space. Magic's sidewall coupling is k / (s + offset) per um and layer (k about 41, 38
# and 50 aF for Metal2, 3 and 4): about 320 aF per um of stacked finger gap at 0.42 um. Each
# field was then trimmed so that the extracted total, wiring included, meets the estimate
# (docs/extraction.md).
FRINGE = [
    ("VDDA", 0.6),             # side wall of the shield
    ("x", ("C2", 4, 1.85)),    # C2, DET to x: 2.35 fF
    ("DET", ("C1", 2, 0.1)),   # C1, DET to OUT: 0.55 fF
    ("OUT", 0.6),
    ("VDDA", 1.0),             # wall between C1 and the reset coupling
    ("DET", ("CCR", 2, 1.0)),  # reset gate coupling RSTB to DET: 0.6 fF
    ("RSTB", 0.6),
    ("VDDA", None),            # side wall
]
# Channels: Metal3 tracks, one a net ("" an empty slot). TOP from the row upward (gates of the
# "up" devices, strips of the "down" ones, the block and the MIMs): x and DET first, so that
# their stubs from the row are short, then VDDA; no control line beside OUT or DET. BOTTOM
# from the row downward.
TOP = ["x", "DET", "", "VDDA", "OUT", "VSS", "RSTB", "SFO", "GSW", "VBN", "VCN", "VBP", "VCP"]
BOTTOM = ["VDDA", "SFO", "d1", "OUT", "n1", "VSS", "RSTB", "GSW", "GSWB", "dg"]
# nets in both channels, joined by Metal4 links in the gap between the VDDA and SFO wells
LINKS = ["OUT", "RSTB", "VDDA", "SFO", "VSS", "GSW"]
PORTS = ["VDDA", "VSS", "DET", "OUT", "SFO", "RSTB", "GSW", "GSWB", "VBN", "VCN", "VCP", "VBP"]
# Device row, left to right, by region: p-substrate, VDDA n-well, SFO n-well. The switches stand
# at the VDDA well's edge, next to the fringe block that holds x.
ROW = [["tvss", "mload", "tvss2", "mcasn", "mdgn", "mgswd", "mgsw"],
       ["mrst", "mamp", "tvdda", "mcas", "msfb", "mdgp"],
       ["msf", "tsfo"]]

# ---------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype) and the spacings the script keeps, in nm
# ---------------------------------------------------------------------------------------------
LY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
      "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
      "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
      "NWell": (31, 0), "ThickGateOx": (44, 0)}
DEV_GAP = 600         # between device boxes in a region
GAPS = [1600, 7000]   # p-substrate to VDDA well; VDDA well to SFO well (PWell 1.8 um, the links)
WELL_MARGIN = 700     # n-well beyond the PCells' own boxes
TRACK_PITCH = 800     # Metal3 tracks, 0.2 wide
FW, FS, FE = 200, 420, 400   # finger width, finger space, finger end gap
SW = 300              # spine and wall width
WALL_GAP = 500        # top wall to the signal spines' ends

def nm(v):
    return int(round(v * 1000))


lib = gdstk.Library("lc_core", unit=1e-6, precision=1e-9)
# width of the fringe block (spines, finger fields, gaps), which the VDDA region must hold
FB_W = sum(SW + (nm(a[2]) + 2 * FE if isinstance(a, tuple) else nm(a) if a else 0) for _, a in FRINGE)
top = lib.new_cell("lc_core")


def rect(layer, x0, y0, x1, y1):
    """a rectangle in nm on a named layer"""
    top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                            layer=LY[layer][0], datatype=LY[layer][1]))


def sq(layer, xc, yc, half):
    rect(layer, xc - half, yc - half, xc + half, yc + half)


def pcell(kind, params, name):
    """make one kit PCell through klayout, flattened; return its gdstk cell and its shapes in nm"""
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


# ---------------------------------------------------------------------------------------------
# 1. Device row: PCells placed left to right, Activ bottoms at y = 0. Each terminal gets a via1
#    and a Metal2 stub, up to the TOP channel or down to the BOTTOM one.
# ---------------------------------------------------------------------------------------------
stubs = []      # (net, x, y_end, "up" or "down"): Metal2 from y_end to the net's track
m4stubs = []    # (net, x, y_top): Metal4 from the block or a MIM down to the net's TOP track
dev_box = {}
regions = []
x = 0
y_hi, y_lo = 0, 0   # highest and lowest gate pads
for r, region in enumerate(ROW):
    rx0 = x
    for name in region:
        if name in MOS:
            kind, w, l, ng, (ns, ngate, nd), gside = MOS[name]
            g, sh, bb = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, name)
        else:
            kind, w, l, net = TAPS[name]
            g, sh, bb = pcell(kind, {"w": f"{w}u", "l": f"{l}u"}, name)
        ox = x - bb[0]
        top.add(gdstk.Reference(g, (ox / 1000, 0)))
        dev_box[name] = (x, bb[1], x + bb[2] - bb[0], bb[3])
        act_top = max(b[3] for b in sh[LY["Activ"]])
        if name in TAPS:
            m1 = sh[LY["Metal1"]][0]
            xc, yc = ox + (m1[0] + m1[2]) // 2, (m1[1] + m1[3]) // 2
            sq("Via1", xc, yc, 95)
            stubs.append((net, xc, yc + 145, "down"))
        else:
            sd = "down" if gside == "up" else "up"
            # strips: a via1 near the end that faces the strips' channel, a 0.45 um Metal1 pad
            for i, st in enumerate(sh[LY["Metal1"]]):
                xc = ox + (st[0] + st[2]) // 2
                if act_top < 400:
                    ys = act_top // 2
                else:
                    ys = act_top - 200 if sd == "up" else 200
                if sd == "up":
                    rect("Metal1", xc - 105, ys - 305, xc + 105, ys + 145)
                    stubs.append((nd if i % 2 else ns, xc, ys - 145, "up"))
                else:
                    rect("Metal1", xc - 105, ys - 145, xc + 105, ys + 305)
                    stubs.append((nd if i % 2 else ns, xc, ys + 145, "down"))
                sq("Via1", xc, ys, 95)
            # gates: poly on to a contact 0.45 um beyond Activ, Metal1 pad, via1, Metal2 stub
            for pg in sh[LY["GatPoly"]]:
                xc = ox + (pg[0] + pg[2]) // 2
                if gside == "up":
                    yc = act_top + 450
                    rect("GatPoly", ox + pg[0], pg[3] - 10, ox + pg[2], yc + 150)
                    rect("Metal1", xc - 105, yc - 145, xc + 105, yc + 305)
                    stubs.append((ngate, xc, yc - 145, "up"))
                    y_hi = max(y_hi, yc + 305)
                else:
                    yc = -450
                    rect("GatPoly", ox + pg[0], yc - 150, ox + pg[2], pg[1] + 10)
                    rect("Metal1", xc - 105, yc - 305, xc + 105, yc + 145)
                    stubs.append((ngate, xc, yc + 145, "down"))
                    y_lo = min(y_lo, yc - 305)
                sq("Cont", xc, yc, 80)
                sq("Via1", xc, yc, 95)
        y_hi = max(y_hi, act_top)
        x = dev_box[name][2] + DEV_GAP
    if r == 1:
        x = max(x, rx0 + FB_W + DEV_GAP)       # the VDDA region holds the fringe block
    regions.append((rx0, x - DEV_GAP))
    if r < len(GAPS):
        x += GAPS[r] - DEV_GAP

# ---------------------------------------------------------------------------------------------
# 2. Channels: one Metal3 track a net
# ---------------------------------------------------------------------------------------------
track_y = {}
for i, net in enumerate(TOP):
    if net:
        track_y[("up", net)] = y_hi + 1000 + i * TRACK_PITCH
for i, net in enumerate(BOTTOM):
    if net:
        track_y[("down", net)] = y_lo - 1000 - i * TRACK_PITCH
y_fb = y_hi + 1000 + len(TOP) * TRACK_PITCH     # the fringe block's bottom

# ---------------------------------------------------------------------------------------------
# 3. Fringe block over the VDDA n-well, left-aligned with the well's devices
# ---------------------------------------------------------------------------------------------
METALS = ("Metal2", "Metal3", "Metal4")
nf_max = max(f[1] for _, f in FRINGE if isinstance(f, tuple))
ys0 = y_fb                                 # signal spines' bottom
ys1 = ys0 + nf_max * (FW + FS) - FS + 400  # signal spines' top
yt = ys1 + WALL_GAP                        # top wall's bottom
bx = regions[1][0]
spine_x = []
x = bx
for net, after in FRINGE:
    spine_x.append((net, x))
    x += SW
    if isinstance(after, tuple):
        _, nf, ov = after
        xl, xr = x, x + nm(ov) + 2 * FE
        # a VDDA Metal4 line down the field's middle to the VDDA track: keeps the two spines'
        # Metal4 stubs, which run down side by side, from coupling outside the field
        m4stubs.append(("VDDA", (xl + xr) // 2, ys0 - 300))
        for i in range(nf):
            yf = ys0 + 200 + i * (FW + FS)
            x0, x1 = (xl, xr - FE) if i % 2 == 0 else (xl + FE, xr)
            for m in METALS:
                rect(m, x0, yf, x1, yf + FW)
        x = xr
    elif after is not None:
        x += nm(after)
bx1 = x
for k, (net, sx) in enumerate(spine_x):
    # a signal spine is as tall as the fingers of its fields (less facing length to the next)
    nfk = max([FRINGE[j][1][1] for j in (k - 1, k) if 0 <= j < len(FRINGE) and
               isinstance(FRINGE[j][1], tuple)] or [1])
    y1 = yt + SW if net == "VDDA" else ys0 + nfk * (FW + FS) - FS + 400
    for m in METALS:
        rect(m, sx, ys0, sx + SW, y1)
    for yv in range(ys0 + 250, y1 - 250 + 1, 600):
        sq("Via2", sx + SW // 2, yv, 95)
        sq("Via3", sx + SW // 2, yv, 95)
    m4stubs.append((net, sx + SW // 2, ys0 + 200))
for m in METALS:
    rect(m, bx, yt, bx1, yt + SW)           # top wall

# MIM on x over the x spine, with a via stack from the spine through a hole in the VDDA plane
plane = [bx - 200, ys0, bx1 + 200, yt + SW + 200]
holes = []
xs_spine = [sx for net, sx in spine_x if net == "x"][0] + SW // 2
for name, (w, l, tnet, bnet) in MIM.items():
    if tnet != "x":
        continue
    g, sh, bb = pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, name)
    yi = ys1 - 400                                    # island centre, on the x spine
    sq("Via4", xs_spine, yi, 95)
    sq("Metal5", xs_spine, yi, 310)
    sq("TopVia1", xs_spine, yi, 210)
    holes.append((xs_spine - 910, yi - 910, xs_spine + 910, yi + 910))
    mx0, my0 = xs_spine - nm(w) // 2, yi + 910 + 600  # MIM box: 0.6 um inside the plane
    top.add(gdstk.Reference(g, (mx0 / 1000, my0 / 1000)))
    rect("TopMetal1", xs_spine - 820, yi - 630, xs_spine + 820, my0 + nm(l) - 370)  # TM1.a 1.64
    plane = [min(plane[0], mx0 - 600), plane[1], max(plane[2], mx0 + nm(w) + 600),
             max(plane[3], my0 + nm(l) + 600)]
pl = [gdstk.rectangle((plane[0] / 1000, plane[1] / 1000), (plane[2] / 1000, plane[3] / 1000))]
for h in holes:
    pl = gdstk.boolean(pl, gdstk.rectangle((h[0] / 1000, h[1] / 1000), (h[2] / 1000, h[3] / 1000)),
                       "not")
for p in pl:
    p.layer, p.datatype = LY["Metal5"]
    top.add(p)
for xv in range(bx + 300, bx1 - 300, 800):   # plane to the top wall
    if not any(h[0] - 200 <= xv <= h[2] + 200 for h in holes):
        sq("Via4", xv, yt + SW // 2, 95)

# ---------------------------------------------------------------------------------------------
# 4. MIM row: right of the fringe block; bottom plate down through a Metal5 tab, top plate
#    through a TopMetal1 tab to a Metal5 island; Metal4 stubs down to the TOP tracks
# ---------------------------------------------------------------------------------------------
xl0 = regions[1][1] + WELL_MARGIN + 600      # Metal4 links between the channels (section 5)
x = max(bx1, plane[2], xl0 + len(LINKS) * TRACK_PITCH) + 2000
for name, (w, l, tnet, bnet) in MIM.items():
    if tnet == "x":
        continue
    g, sh, bb = pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, name)
    px0, py0 = x, y_fb + 2000                  # the PCell's Metal5 plate, lower left
    top.add(gdstk.Reference(g, ((px0 - bb[0]) / 1000, (py0 - bb[1]) / 1000)))
    mx1, my0 = px0 + 600 + nm(w), py0 + 600
    rect("Metal5", px0, py0 - 1000, px0 + 620, py0 + 10)
    sq("Via4", px0 + 310, py0 - 690, 95)
    m4stubs.append((bnet, px0 + 310, py0 - 690 + 145))
    xt, yi = mx1 - 620, py0 - 600 - 310 - 200
    sq("Metal5", xt, yi, 310)
    sq("TopVia1", xt, yi, 210)
    sq("Via4", xt, yi, 95)
    rect("TopMetal1", xt - 820, yi - 630, xt + 820, my0 + nm(l) // 2)
    m4stubs.append((tnet, xt, yi + 145))
    x = px0 + (bb[2] - bb[0]) + 2000
x_right = x

# ---------------------------------------------------------------------------------------------
# 5. Stubs, links and tracks
# ---------------------------------------------------------------------------------------------
span = {}
for net, xs, ye, side in stubs:
    ty = track_y[(side, net)]
    if side == "up":
        rect("Metal2", xs - 100, ye, xs + 100, ty + 145)
    else:
        rect("Metal2", xs - 100, ty - 145, xs + 100, ye)
    sq("Via2", xs, ty, 95)
    span.setdefault((side, net), []).append(xs)
for net, xs, yt_ in m4stubs:
    ty = track_y[("up", net)]
    rect("Metal4", xs - 100, ty - 145, xs + 100, yt_)
    sq("Via3", xs, ty, 95)
    span.setdefault(("up", net), []).append(xs)
for i, net in enumerate(LINKS):
    xs = xl0 + i * TRACK_PITCH
    yb, yu = track_y[("down", net)], track_y[("up", net)]
    rect("Metal4", xs - 100, yb - 145, xs + 100, yu + 145)
    sq("Via3", xs, yb, 95)
    sq("Via3", xs, yu, 95)
    span[("down", net)].append(xs)
    span[("up", net)].append(xs)
    m4stubs.append((net, xs, yu))
# x over the p-substrate (from the switches to the VDDA well) runs over a Metal1 VDDA plate,
# tied to the VDDA track by a via stack in the gap before the well: x sees VDDA, not VSS
sw = dev_box["mgswd"]
act_sw = max(MOS[n][1] / MOS[n][3] for n in ("mgswd", "mgsw"))
xr = regions[1][0] - 200
rect("Metal1", sw[0], nm(act_sw) + 450, xr, track_y[("up", "x")] + 400)
xv = xr - 300
sq("Via1", xv, track_y[("up", "x")] + 200, 95)
rect("Metal2", xv - 100, track_y[("up", "x")] + 55, xv + 100, track_y[("up", "VDDA")] + 145)
sq("Via2", xv, track_y[("up", "VDDA")], 95)
span[("up", "VDDA")].append(xv)
labelled = set()
for (side, net), xs in sorted(span.items()):
    x0, x1 = min(xs) - 150, max(xs) + 150
    x1 = max(x1, x0 + 800)                      # Metal3 area 0.144 um2
    ty = track_y[(side, net)]
    rect("Metal3", x0, ty - 100, x1, ty + 100)
    if net in PORTS and net not in labelled and (side == "down" or ("down", net) not in span):
        labelled.add(net)
        top.add(gdstk.rectangle((x0 / 1000, (ty - 100) / 1000), ((x0 + 400) / 1000, (ty + 100) / 1000),
                                layer=30, datatype=2))
        top.add(gdstk.Label(net, ((x0 + 200) / 1000, ty / 1000), layer=30, texttype=25))
missing = set(PORTS) - labelled
if missing or set(n for s_, n in span) != set(n for s_, n in track_y):
    raise SystemExit(f"ports or tracks without a connection: {missing}")

# ---------------------------------------------------------------------------------------------
# 6. Wells and thick gate oxide
# ---------------------------------------------------------------------------------------------
def boxes(names):
    bs = [dev_box[n] for n in names]
    return min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs)


v = boxes(ROW[1])
# one VDDA well under the devices, the TOP channel and the fringe block (DET and x over VDDA)
rect("NWell", v[0] - WELL_MARGIN, v[1] - WELL_MARGIN, max(v[2], bx1) + WELL_MARGIN,
     plane[3] + WELL_MARGIN)
s = boxes(ROW[2])
rect("NWell", s[0] - WELL_MARGIN, s[1] - WELL_MARGIN, s[2] + WELL_MARGIN, s[3] + WELL_MARGIN)
a = boxes(sum(ROW, []))
rect("ThickGateOx", a[0] - 300, min(a[1], y_lo) - 300, a[2] + 300, max(a[3], y_hi) + 300)


# the script's own check: Metal2 stubs of different nets on one side, and Metal4 stubs, apart
for lst in ([t for t in stubs if t[3] == "up"], [t for t in stubs if t[3] == "down"], m4stubs):
    for i, t1 in enumerate(lst):
        for t2 in lst[i + 1:]:
            if t1[0] != t2[0] and abs(t1[1] - t2[1]) < 410:
                raise SystemExit(f"stubs of {t1[0]} and {t2[0]} too close at x = {t1[1] / 1000} um")

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lc_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
lib.write_gds(out)
print(f"{out}: {x_right / 1000:.1f} x {(plane[3] - track_y[('down', BOTTOM[-1])]) / 1000:.1f} um")

# ---------------------------------------------------------------------------------------------
# 7. A small picture for the docs (klayout's own image export, the kit's layer colours)
# ---------------------------------------------------------------------------------------------
if len(sys.argv) > 2:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(out)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], 900, 600)
    print(sys.argv[2])
