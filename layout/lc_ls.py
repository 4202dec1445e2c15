"""lc_ls layout: the 1.2 V to VDDA level shifter, one narrow tile.

    $PYTHON_EXE layout/lc_ls.py build/gds/lc_ls.gds [docs/img/lc_ls_layout.png]

gdstk places the kit's device PCells, each made one at a time through the klayout module
(layout/kit.py), and draws the wires and vias by hand. LVS schematic: spice/lc_ls.spice.

The channel places nine of these side by side: the rails VDDA, VSS and VDDL run through the
tile from edge to edge at the same heights, and so do the wells and the thick-oxide layer
(neighbours merge); IN enters at the bottom edge, OUT and OUTB leave at the top edge. Nothing
else comes within 0.3 um of the side edges.

Floorplan (um, y up; every place follows from the tables below and the PCells' boxes):

    y ^ OUT                                                     OUTB   (Metal2 pins, top edge)
      |  ======================= VDDA rail (Metal1) ===========================
      |  VDDA n-well, thick oxide:  mopp   mupa   [ntap]   mupb   mobp
      |  gap: col1 gate (xb), mupa gate -> x, mupb gate -> xb (Metal2), col4 gate (x)
      |  substrate, thick oxide:    mopn   mdna    |  |    mdnb   mobn
      |                                    IN gate xb x  inb gate
      |  [ptap] ================== VSS rail (Metal1) ============================
      |  substrate, thin oxide:                 minvn
      |  VDDL n-well: [ntap]                    minvp
      |  ======================= VDDL rail (Metal1) ===========================
      |                                    IN (Metal2 pin, bottom edge)
      +--------------------------------------------------------------------------> x
        col1 (OUT inverter) | col2 (xb: mdna, mupa) | col3 (x: mdnb, mupb) | col4 (OUTB)

- The tile is mirrored about its centre line: col4 is col1's image and col3 col2's, so OUT and
  OUTB are routed alike (OUT on Metal2 up the left edge, OUTB up the right edge). Only the two
  cross-coupling Metal2 lines of the latch sit at different heights.
- Each column's N and P devices share one x: the latch node's drains are one vertical Metal1
  line (xb, x) through the gap; the output inverters' gates are one poly line through the gap.
- The lv inverter sits under col2-col3: IN's Metal2 runs straight up from the pin over the
  inverter's gate contact to mdna's gate, inb's Metal2 from the inverter's drains to mdnb's.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402  (the kit's layers and the PCell call)
from kit import LY  # noqa: E402

# ---------------------------------------------------------------------------------------------
# Device table: every size of the cell, as in spice/lc_ls_parts.spice (a size change is made
# here only). MOS: PCell, W, L (um), nets of the (left strip, gate, right strip), column and the
# alignment of its Activ in the column ("l" or "r"), row.
# ---------------------------------------------------------------------------------------------
MOS = {
    # xmopn / xmopp: OUT inverter (gate xb), drains on the tile's outer side
    "mopn": ("nmosHV", 0.6, 0.45, ("OUT", "xb", "VSS"), 1, "l", "n"),
    "mopp": ("pmosHV", 1.5, 0.4, ("OUT", "xb", "VDDA"), 1, "l", "p"),
    # xmdna pull-down (gate IN) and xmupa latch PMOS (gate x): drains xb on the inner side
    "mdna": ("nmosHV", 2.0, 0.45, ("VSS", "IN", "xb"), 2, "r", "n"),
    "mupa": ("pmosHV", 0.3, 1.0, ("VDDA", "x", "xb"), 2, "r", "p"),
    # xmdnb pull-down (gate inb) and xmupb latch PMOS (gate xb): drains x on the inner side
    "mdnb": ("nmosHV", 2.0, 0.45, ("x", "inb", "VSS"), 3, "l", "n"),
    "mupb": ("pmosHV", 0.3, 1.0, ("x", "xb", "VDDA"), 3, "l", "p"),
    # xmobn / xmobp: OUTB inverter (gate x)
    "mobn": ("nmosHV", 0.6, 0.45, ("VSS", "x", "OUTB"), 4, "r", "n"),
    "mobp": ("pmosHV", 1.5, 0.4, ("VDDA", "x", "OUTB"), 4, "r", "p"),
    # xminvn / xminvp: the lv inverter on VDDL (gate IN, drains inb on the right)
    "minvn": ("nmos", 0.3, 0.13, ("VSS", "IN", "inb"), 0, "l", "ln"),
    "minvp": ("pmos", 0.6, 0.13, ("VDDL", "IN", "inb"), 0, "l", "lp"),
}
TAPS = {  # PCell, W, L, net, (x, y) of the Activ's lower left in nm (x None: the tile's centre)
    "tvss": ("ptap1", 1.0, 1.0, "VSS", (650, 3200)),
    "tvddl": ("ntap1", 1.0, 1.0, "VDDL", (650, 1100)),
    "tvdda": ("ntap1", 1.0, 1.0, "VDDA", (None, 9950)),
}
PORTS = ["VDDA", "VDDL", "VSS", "IN", "OUT", "OUTB"]

# ---------------------------------------------------------------------------------------------
# Placement (nm): columns in x, rows in y
# ---------------------------------------------------------------------------------------------
MARGIN = 650           # side edge to Activ: the PMOS PCells' own well and oxide reach 620
COL_W = {1: 1130, 2: 1680, 3: 1680, 4: 1130}   # widest Activ of each column
COL_GAP = {1: 400, 2: 600, 3: 400}             # Activ gap after columns 1, 2, 3
Y_ACT = {"lp": 1300, "ln": 2750, "n": 5300, "p": 9200}   # Activ bottoms of the rows
N_TOP = 7300           # the hv NMOS row's Activ top: mopn and mobn are aligned to it
RAILS = {"VDDL": (300, 900), "VSS": (3400, 4000), "VDDA": (11200, 11800)}
Y_IN = 2325            # IN's gate contact and inb's jog, between the lv devices
Y_G0 = 4850            # gate contacts of mdna (IN) and mdnb (inb) under the NMOS row
Y_G1 = 7850            # output inverters' gate contacts and the xb and x Metal1 to the centre
Y_G2 = (8400, 8850)    # mupa's gate (to x) and mupb's gate (to xb): Metal2 at two heights
WELL_VDDL = (800, 2400)     # lv n-well (VDDL): ntap enclosure 0.24, 0.31 under minvn's N+
WELL_VDDA = (8300, 12100)   # hv n-well (VDDA): 0.62 over mdna's N+, 0.62 round the P+ and ntap
TGO_Y0 = 4500               # thick oxide from here up: 0.3 um over the ptap (TGO.b 0.27)
HEIGHT = 12100

cx = {}
x = MARGIN
for c in (1, 2, 3, 4):
    cx[c] = x
    x += COL_W[c] + COL_GAP.get(c, 0)
WIDTH = x + MARGIN
XC = WIDTH // 2

lib, top = kit.new("lc_ls")


def rect(layer, x0, y0, x1, y1):
    kit.rect(top, layer, x0, y0, x1, y1)


def sq(layer, xc, yc, half):
    kit.sq(top, layer, xc, yc, half)


def via1(xc, yc, along="y"):
    """a via1 on a Metal1 pad 0.21 x 0.45 um (M1.d with the strip) and a Metal2 pad that
    extends along its Metal2 line (M2.c1 endcap)"""
    rect("Metal1", xc - 105, yc - 225, xc + 105, yc + 225)
    sq("Via1", xc, yc, 95)
    if along == "y":
        rect("Metal2", xc - 100, yc - 145, xc + 100, yc + 145)
    else:
        rect("Metal2", xc - 145, yc - 100, xc + 145, yc + 100)


def gate_contact(xc, yc, poly_x0, poly_x1, poly_y0, poly_y1):
    """poly from the device's gate (x0..x1) to a contact at (xc, yc), a Metal1 pad over it"""
    rect("GatPoly", poly_x0, poly_y0, poly_x1, poly_y1)
    sq("Cont", xc, yc, 80)
    rect("Metal1", xc - 105, yc - 225, xc + 105, yc + 225)


# ---------------------------------------------------------------------------------------------
# 1. Devices: PCells at their Activ's lower left; strips and gate of each in tile coordinates
# ---------------------------------------------------------------------------------------------
strip, gate = {}, {}    # name -> [(x0, y0, x1, y1) of the left and right strips]; poly box
for name, (kind, w, l, nets, col, align, row) in MOS.items():
    g, sh, bb = kit.pcell(lib, kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, name)
    act = sh[LY["Activ"]][0]
    aw, ah = act[2] - act[0], act[3] - act[1]
    if col:
        ax = cx[col] if align == "l" else cx[col] + COL_W[col] - aw
    else:            # the lv inverter: Activ 0.4 um right of IN's contact under mdna's gate
        ax = X2 + 400
    ay = N_TOP - ah if name in ("mopn", "mobn") else Y_ACT[row]
    ox, oy = ax - act[0], ay - act[1]
    top.add(gdstk.Reference(g, (ox / 1000, oy / 1000)))
    strip[name] = [(s[0] + ox, s[1] + oy, s[2] + ox, s[3] + oy) for s in sh[LY["Metal1"]]]
    p = sh[LY["GatPoly"]][0]
    gate[name] = (p[0] + ox, p[1] + oy, p[2] + ox, p[3] + oy)
    if name == "mdna":
        X2 = (gate[name][0] + gate[name][2]) // 2   # IN's vertical Metal2
    if name == "mdnb":
        X3 = (gate[name][0] + gate[name][2]) // 2   # inb's vertical Metal2
for name, (kind, w, l, net, (tx, ty)) in TAPS.items():
    g, sh, bb = kit.pcell(lib, kind, {"w": f"{w}u", "l": f"{l}u"}, name)
    act = sh[LY["Activ"]][0]
    tx = XC - (act[2] - act[0]) // 2 if tx is None else tx
    top.add(gdstk.Reference(g, ((tx - act[0]) / 1000, (ty - act[1]) / 1000)))
    m1 = sh[LY["Metal1"]][0]
    m1 = (m1[0] - act[0] + tx, m1[1] - act[1] + ty, m1[2] - act[0] + tx, m1[3] - act[1] + ty)
    r0, r1 = RAILS[net]
    rect("Metal1", m1[0], min(m1[1], r0), m1[2], max(m1[3], r1))   # the tie up or down to its rail


def net_of(name, i):
    return MOS[name][3][0 if i == 0 else 2]


# ---------------------------------------------------------------------------------------------
# 2. Rails, and every supply strip straight to its rail
# ---------------------------------------------------------------------------------------------
for net, (y0, y1) in RAILS.items():
    rect("Metal1", 0, y0, WIDTH, y1)
for name in MOS:
    for i, s in enumerate(strip[name]):
        net = net_of(name, i)
        if net in RAILS:
            y0, y1 = RAILS[net]
            rect("Metal1", s[0], min(s[1], y1), s[2], max(s[3], y0))

# ---------------------------------------------------------------------------------------------
# 3. Gates
# ---------------------------------------------------------------------------------------------
# output inverters: one poly line from the N gate to the P gate (the P gate's width), contact
# at Y_G1
for n, p in (("mopn", "mopp"), ("mobn", "mobp")):
    x0, x1 = max(gate[n][0], gate[p][0]), min(gate[n][2], gate[p][2])
    gate_contact((x0 + x1) // 2, Y_G1, x0, x1, gate[n][3] - 10, gate[p][1] + 10)
# pull-downs: contact under the NMOS row
for n, xg in (("mdna", X2), ("mdnb", X3)):
    gate_contact(xg, Y_G0, gate[n][0], gate[n][2], Y_G0 - 150, gate[n][1] + 10)
    sq("Via1", xg, Y_G0, 95)
# latch PMOS: contacts in the gap under the PMOS row
for p, yg in zip(("mupa", "mupb"), Y_G2):
    xg = (gate[p][0] + gate[p][2]) // 2
    gate_contact(xg, yg, gate[p][0], gate[p][2], yg - 150, gate[p][1] + 10)
# lv inverter: one poly line from N to P, a stub left to IN's contact at X2
gn, gp = gate["minvn"], gate["minvp"]
rect("GatPoly", gn[0], gp[3] - 10, gn[2], gn[1] + 10)
rect("GatPoly", X2 - 150, Y_IN - 100, gn[2], Y_IN + 100)
rect("GatPoly", X2 - 150, Y_IN - 150, X2 + 150, Y_IN + 150)
sq("Cont", X2, Y_IN, 80)
via1(X2, Y_IN)

# ---------------------------------------------------------------------------------------------
# 4. Signal wires
# ---------------------------------------------------------------------------------------------
def xc_of(s):
    return (s[0] + s[2]) // 2


# latch nodes: the inner drains of col2 (xb) and col3 (x), one Metal1 line each from N to P
xb_x = xc_of(strip["mdna"][1])
x_x = xc_of(strip["mdnb"][0])
for n, p, i in (("mdna", "mupa", 1), ("mdnb", "mupb", 0)):
    s = strip[n][i]
    rect("Metal1", s[0], s[3], s[2], strip[p][i][1])
# output inverters' gates to the latch nodes (Metal1 at Y_G1)
g1 = (gate["mopp"][0] + gate["mopp"][2]) // 2
g4 = (max(gate["mobn"][0], gate["mobp"][0]) + min(gate["mobn"][2], gate["mobp"][2])) // 2
rect("Metal1", g1 - 105, Y_G1 - 100, xb_x + 80, Y_G1 + 100)
rect("Metal1", x_x - 80, Y_G1 - 100, g4 + 105, Y_G1 + 100)
# cross-coupling: mupa's gate to x, mupb's gate to xb (Metal2 at two heights)
for p, yg, xt in (("mupa", Y_G2[0], x_x), ("mupb", Y_G2[1], xb_x)):
    xg = (gate[p][0] + gate[p][2]) // 2
    via1(xg, yg, "x")
    via1(xt, yg, "x")
    rect("Metal2", min(xg, xt) - 145, yg - 100, max(xg, xt) + 145, yg + 100)
# OUT and OUTB: Metal2 from the N drain over the P drain to the top edge
for n, p, i in (("mopn", "mopp", 0), ("mobn", "mobp", 1)):
    xo = xc_of(strip[n][i])
    yn, yp = (strip[n][i][1] + strip[n][i][3]) // 2, (strip[p][i][1] + strip[p][i][3]) // 2
    via1(xo, yn)
    via1(xo, yp)
    rect("Metal2", xo - 100, yn - 145, xo + 100, HEIGHT)
    net = MOS[n][3][2 * i]
    kit.label(top, "Metal2", net, xo - 100, HEIGHT - 400, xo + 100, HEIGHT)
# IN: Metal2 from the bottom edge over its lv gate contact to mdna's gate
rect("Metal2", X2 - 100, 0, X2 + 100, Y_G0 + 145)
kit.label(top, "Metal2", "IN", X2 - 100, 0, X2 + 100, 400)
# inb: the lv drains joined on Metal1, a jog right at Y_IN, Metal2 up to mdnb's gate
sn, sp = strip["minvn"][1], strip["minvp"][1]
rect("Metal1", sn[0], sp[3], sn[2], sn[1])
rect("Metal1", sn[0], Y_IN - 100, X3 + 105, Y_IN + 100)
via1(X3, Y_IN)
rect("Metal2", X3 - 100, Y_IN - 145, X3 + 100, Y_G0 + 145)
# rails' pins at the left edge
for net, (y0, y1) in RAILS.items():
    kit.label(top, "Metal1", net, 0, y0, 600, y1)

# ---------------------------------------------------------------------------------------------
# 5. Wells, implant and thick gate oxide, edge to edge
# ---------------------------------------------------------------------------------------------
# one pSD bar over the PMOS row's lower part: the PCells' own pSD boxes stand 0.04 to 0.24 um
# apart (pSD.b 0.31); it stops under the VDDA tie's N+ (pSD.d1)
rect("pSD", cx[1] + 500, Y_ACT["p"] - 400, cx[4] + COL_W[4] - 500, Y_ACT["p"] + 700)
rect("NWell", 0, WELL_VDDL[0], WIDTH, WELL_VDDL[1])
rect("NWell", 0, WELL_VDDA[0], WIDTH, WELL_VDDA[1])
rect("ThickGateOx", 0, TGO_Y0, WIDTH, HEIGHT)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lc_ls.gds"
kit.write(lib, top, out, sys.argv[2] if len(sys.argv) > 2 else None)
