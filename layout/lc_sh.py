"""lc_sh layout: the three sample-and-hold cells of one channel.

    $PYTHON_EXE layout/lc_sh.py build/gds/lc_sh.gds [docs/img/lc_sh_layout.png]

gdstk places the kit's device PCells, each made one at a time through the klayout module, and
draws the wires and vias by hand. LVS schematic: spice/lc_sh.spice (cells from lc_sh_parts.spice).

Floorplan (one hold cell drawn once as the gdstk cell sh_unit and placed three times, side by
side, one orientation, PITCH apart; 42.9 x 19.5 um):

    y ^      +=============+=============+=============+   TopMetal1 VDDA ring round each top
      |      ||  MIM HRL  ||  MIM HRH  ||  MIM HS   ||   plate (8.1 um cap_cmim), open below
      |      ||  (xsrl)   ||  (xsrh)   ||  (xss)    ||   for the tab; neighbours share a strip
      |      +===+tab+=====+===+tab+=====+===+tab+=====+   H: TopMetal1 tab down to a Metal5 island
      |  Metal5 VDDA plane over all of it, down to the well's edge, a hole round each island
      |  VDDA n-well: mp (PMOS), the H column, the ntap and the cell's VDDA stack to the plane
      |  ----------------------- well edge ------------------------------------------------
      |  p-substrate: mn (NMOS)
      |  SFO bus (Metal3) ===== a Metal2 tap up into each cell at the same place ===========
      |  VSS rail (Metal1 on one ptap a cell)
      |  S and SB of each cell: Metal2 from the gates straight down to the bottom edge (ports)
      +-----------------------------------------------------------------------------------> x
      ^ OX0: the first cell's margin

- Inside a cell the two switches stand one above the other with the same x, their strips in
  three columns: IN (SFO) left, the gate, H right. The IN column is a Metal2 line from the SFO
  bus up to both IN strips (the cell's SFO tap); the H column a Metal2 line from the NMOS's H
  strip up through the PMOS's to the island. The NMOS's gate (S) leaves on Metal1 to the right,
  below the device, and goes down on Metal2; the PMOS's gate (SB) leaves on Metal1 to the left,
  between the devices, and goes down on Metal2 left of the IN column. A VDDA Metal2 guard
  stands between the IN and H columns. So no control line and no SFO wire runs beside the H
  column, and only the NMOS's H strip and 0.7 um of the column lie over the
  substrate: the rest of H is over the VDDA n-well, under the VDDA plane, and its top plate
  over its own bottom plate inside its VDDA ring.
- Magic couples a wire to every other net within 8 um (its side halo), and TopMetal1's fringe
  reaches the substrate past the MIM's own 0.6 um of Metal5: the ring and the plane under it
  take that fringe on VDDA and keep each top plate from seeing the next (0.32 fF between two
  plates 3.4 um apart without them). PITCH keeps every wire of a neighbour (its controls, its
  VDDA stack) over 8 um from a cell's H and its SFO tap, and the first cell stands OX0 in from
  the block's edge with the plane and the well that a neighbour would give it, so the three
  cells extract alike.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402  (the kit's layers and the PCell call)

# ---------------------------------------------------------------------------------------------
# Device table: every size of the cell, as in spice/lc_sh_parts.spice (lc_sh_cell). A size
# change is made here only. MOS: PCell, W, L (um), fingers, nets of (left strip, gate, right
# strip), and where the gate's contact sits (below the device, its Metal1 going to the side).
# ---------------------------------------------------------------------------------------------
MOS = {
    # xmn: NMOS half, minimum size, in the p-substrate; gate S leaves to the right
    "mn": ("nmosHV", 0.5, 0.45, 1, ("IN", "S", "H"), "right"),
    # xmp: PMOS half, same W and L, in the VDDA n-well; gate SB leaves to the left
    "mp": ("pmosHV", 0.5, 0.45, 1, ("IN", "SB", "H"), "left"),
}
# xch: the hold capacitor, cap_cmim W x L (um); top plate (TopMetal1) H, bottom plate (Metal5) VDDA
MIM = ("cmim", 8.1, 8.1)
# well and substrate ties, one of each a cell: PCell, W, L, net (ntap1 1 um wide for its nBuLay)
TAPS = {"tvss": ("ptap1", 1.0, 1.0, "VSS"), "tvdda": ("ntap1", 1.0, 1.0, "VDDA")}
# the three cells, left to right: instance, the nets of S and SB, the hold node
CELLS = [("xsrl", "SRL", "SRLB", "HRL"), ("xsrh", "SRH", "SRHB", "HRH"), ("xss", "SS", "SSB", "HS")]

# ---------------------------------------------------------------------------------------------
# Places in a cell (nm, the cell's lower left at 0, 0). Columns: X0 is the devices' Activ left
# edge; the PCells' strips and gate are at X0 + 150, 565 and 980.
# ---------------------------------------------------------------------------------------------
PITCH = 12480                 # cell pitch: two rings' strips fall on each other between the plates
MIM_X = 2500                  # the MIM's Metal5 plate, left edge (its ring's strip to the left)
X0 = MIM_X + 1000
X_IN, X_G, X_H = X0 + 150, X0 + 565, X0 + 980
X_SB = X0 - 600               # SB's Metal2 down, left of the IN column
X_S = X0 + 1600               # S's Metal2 down, right of the H column's foot
X_NTAP = X0 + 1900            # the VDDA tie's Activ, right of the PMOS
X_PTAP = X0                   # the VSS tie's Activ, under the devices
Y_PTAP = 600                  # VSS tie's Activ bottom; the rail's Metal1 over it
Y_RAIL = (800, 1400)
Y_BUS = (2200, 2500)          # SFO bus, Metal3
Y_N = 3300                    # NMOS Activ bottom (0.5 um tall)
Y_WELL = Y_N + 500 + 700      # VDDA n-well's lower edge: 0.7 um above the NMOS's N+ (NW.d1 0.62)
Y_P = Y_WELL + 700            # PMOS Activ bottom: 0.7 um inside the well
Y_ISL = 6600                  # H's Metal5 island (and its via stack) above the PMOS's H strip
Y_MIM = 7800                  # the MIM's Metal5 plate, lower edge (0.8 um over the island)
GATE_DOWN = 450               # gate contact this far below Activ
RING_S, RING_W = 1640, 1640  # the VDDA ring on TopMetal1: its space to the plate and width (TM1)
HOLE = 310 + 500              # the Metal5 plane's clearance round H's island

lib, top = kit.new("lc_sh")
unit = lib.new_cell("sh_unit")


def rect(cell, layer, x0, y0, x1, y1):
    kit.rect(cell, layer, x0, y0, x1, y1)


def sq(cell, layer, xc, yc, half):
    kit.sq(cell, layer, xc, yc, half)


def stack(cell, xc, yc, lo, hi):
    """vias from metal lo up to metal hi at one point, a 0.4 um pad on each metal between"""
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    a, b = names.index(lo), names.index(hi)
    for m in names[a:b]:
        via, side = kit.VIA[m]
        sq(cell, via, xc, yc, side // 2)
    for m in names[a + 1:b]:
        sq(cell, m, xc, yc, 200)


# ---------------------------------------------------------------------------------------------
# 1. One cell (sh_unit): the two switches, their ties, the MIM, and the cell's own wires
# ---------------------------------------------------------------------------------------------
ys = {"mn": Y_N, "mp": Y_P}
for name, (kind, w, l, ng, nets, gside) in MOS.items():
    g, sh, bb = kit.pcell(lib, kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, name)
    act = sh[kit.LY["Activ"]][0]
    y0 = ys[name]
    unit.add(gdstk.Reference(g, ((X0 - act[0]) / 1000, (y0 - act[1]) / 1000)))
    h = act[3] - act[1]
    # strips: a via1 at mid height on a 0.21 x 0.45 um Metal1 pad (M1.d)
    for xs in (X_IN, X_H):
        rect(unit, "Metal1", xs - 105, y0 + h // 2 - 225, xs + 105, y0 + h // 2 + 225)
        sq(unit, "Via1", xs, y0 + h // 2, 95)
    # gate: poly down to a contact GATE_DOWN below Activ, Metal1 to the side, via1 at its end
    pg = sh[kit.LY["GatPoly"]][0]
    yc = y0 - GATE_DOWN
    rect(unit, "GatPoly", X0 + pg[0] - act[0], yc - 150, X0 + pg[2] - act[0], y0 + pg[1] - act[1] + 10)
    sq(unit, "Cont", X_G, yc, 80)
    xe = X_S if gside == "right" else X_SB
    rect(unit, "Metal1", min(X_G, xe) - 105, yc - 145, max(X_G, xe) + 105, yc + 145)
    sq(unit, "Via1", xe, yc, 95)
    # the control's Metal2, straight down to the bottom edge (its port)
    rect(unit, "Metal2", xe - 100, 0, xe + 100, yc + 145)

# ties
for name, (kind, w, l, net) in TAPS.items():
    g, sh, bb = kit.pcell(lib, kind, {"w": f"{w}u", "l": f"{l}u"}, name)
    act = sh[kit.LY["Activ"]][0]
    x0, y0 = (X_PTAP, Y_PTAP) if net == "VSS" else (X_NTAP, Y_P)
    unit.add(gdstk.Reference(g, ((x0 - act[0]) / 1000, (y0 - act[1]) / 1000)))
    if net == "VDDA":
        # the cell's VDDA stack from the tie up to a Metal5 tab of the plate
        xc, yc = x0 + 500, y0 + 500
        stack(unit, xc, yc, "Metal1", "Metal5")
        rect(unit, "Metal5", xc - 310, yc - 310, xc + 310, Y_MIM + 10)

# IN column: the cell's SFO tap, from the bus (via2) up to both IN strips
yb = (Y_BUS[0] + Y_BUS[1]) // 2
rect(unit, "Metal2", X_IN - 100, yb - 145, X_IN + 100, Y_P + 250 + 145)
sq(unit, "Via2", X_IN, yb, 95)
# VDDA guard between the IN and H columns (0.215 um from each), down to the NMOS and tied to the
# plane above the PMOS's gate: the cell's SFO tap does not see its H column
Y_GUARD = Y_P - GATE_DOWN + 250
rect(unit, "Metal2", X_G - 100, Y_N, X_G + 100, Y_P + 500)
stack(unit, X_G, Y_GUARD, "Metal2", "Metal5")
# H column: from the NMOS's H strip up through the PMOS's to the island
rect(unit, "Metal2", X_H - 100, Y_N + 250 - 145, X_H + 100, Y_ISL + 145)
stack(unit, X_H, Y_ISL, "Metal2", "Metal5")
sq(unit, "Metal5", X_H, Y_ISL, 310)
sq(unit, "TopVia1", X_H, Y_ISL, 210)

# the MIM: its Metal5 plate from (MIM_X, Y_MIM); the TopMetal1 tab from the island onto its plate
kind, w, l = MIM
g, sh, bb = kit.pcell(lib, kind, {"w": f"{w}u", "l": f"{l}u"}, "ch")
unit.add(gdstk.Reference(g, ((MIM_X - bb[0]) / 1000, (Y_MIM - bb[1]) / 1000)))
tm = sh[kit.LY["TopMetal1"]][0]
y_tm0 = Y_MIM - bb[1] + tm[1]                     # the top plate's lower edge
rect(unit, "TopMetal1", X_H - 820, Y_ISL - 630, X_H + 820, y_tm0 + 1000)   # TM1.a 1.64
TM = (MIM_X - bb[0] + tm[0], y_tm0, MIM_X - bb[0] + tm[2], Y_MIM - bb[1] + tm[3])
# the VDDA ring round the top plate on TopMetal1, open below for the tab: the plate's fringe
# ends on VDDA, not on the substrate, and no plate sees another cell's plate. Neighbouring
# cells' strips fall on each other. TopVia1 rows tie it to the Metal5 plane under it.
R0 = (TM[0] - RING_S - RING_W, TM[1] - RING_S - RING_W, TM[2] + RING_S + RING_W, TM[3] + RING_S + RING_W)
ring = [(R0[0], R0[1], TM[0] - RING_S, R0[3]), (TM[2] + RING_S, R0[1], R0[2], R0[3]),   # sides
        (TM[0] - RING_S, TM[3] + RING_S, TM[2] + RING_S, R0[3]),                      # top
        (TM[0] - RING_S, R0[1], X_H - 820 - RING_S, TM[1] - RING_S),                 # below,
        (X_H + 820 + RING_S, R0[1], TM[2] + RING_S, TM[1] - RING_S)]                 # each side of the tab
for x0, y0, x1, y1 in ring:
    rect(unit, "TopMetal1", x0, y0, x1, y1)
    # vias 0.63 um from the piece's ends (TV1.d 0.42 enclosure), 0.84 to 1.5 um apart, 5 nm grid.
    # A piece under 1.26 um across (the one left of the tab, 0.29 um, which only widens the left
    # strip's foot) gets none: a via there stands out of TopMetal1.
    if min(x1 - x0, y1 - y0) < 420 + 2 * 420:
        continue
    horiz = x1 - x0 > y1 - y0
    a, b = (x0, x1) if horiz else (y0, y1)
    span = b - a - 1260
    n = -(-span // 1500) if span >= 840 else 0
    for k in range(n + 1 if span >= 0 else 0):
        p = (a + 630 + (k * span // n if n else span // 2)) // 10 * 10
        xc, yc = (p, (y0 + y1) // 2 // 10 * 10) if horiz else ((x0 + x1) // 2 // 10 * 10, p)
        sq(unit, "TopVia1", xc, yc, 210)
# the cell's part of the VDDA Metal5 plane: under its plate and ring, and down over the switches
# to the well's edge, round a hole for H's island
for x0, y0, x1, y1 in ((R0[0], Y_WELL, X_H - HOLE, R0[3]), (X_H + HOLE, Y_WELL, R0[2], R0[3]),
                       (X_H - HOLE, Y_WELL, X_H + HOLE, Y_ISL - HOLE), (X_H - HOLE, Y_ISL + HOLE, X_H + HOLE, R0[3])):
    rect(unit, "Metal5", x0, y0, x1, y1)

# ---------------------------------------------------------------------------------------------
# 2. Three cells, side by side, one orientation
# ---------------------------------------------------------------------------------------------
# The first cell stands OX0 in from the block's left edge, so that within Magic's 8 um halo of
# its H column it has what its neighbours give the other two (the left cell's plane and well);
# right of the last cell's H column its own ring and plane already reach over 8 um.
HALO = 8000
OX0 = HALO + 200 - X_H
for i in range(len(CELLS)):
    top.add(gdstk.Reference(unit, ((OX0 + i * PITCH) / 1000, 0)))
W = OX0 + (len(CELLS) - 1) * PITCH + R0[2]        # the block's width, to the last ring's edge
H_TOP = R0[3]

# ---------------------------------------------------------------------------------------------
# 3. Shared wires: the SFO bus, the VSS rail, the VDDA plane; wells and thick gate oxide
# ---------------------------------------------------------------------------------------------
rect(top, "Metal3", 0, Y_BUS[0], W, Y_BUS[1])     # SFO bus under the three cells
rect(top, "Metal1", 0, Y_RAIL[0], W, Y_RAIL[1])   # VSS rail over the three ptaps
rect(top, "Metal5", 0, Y_WELL, OX0 + R0[0], H_TOP)   # the plane's left end, as a neighbour's
rect(top, "NWell", 0, Y_WELL, W, H_TOP)    # VDDA n-well under the PMOS, H and the MIMs
rect(top, "ThickGateOx", 0, Y_N - GATE_DOWN - 600, W, Y_P + 1500)

# ---------------------------------------------------------------------------------------------
# 4. Ports, on metal in the top cell
# ---------------------------------------------------------------------------------------------
kit.label(top, "Metal3", "SFO", 0, Y_BUS[0], 600, Y_BUS[1])
kit.label(top, "Metal1", "VSS", 0, Y_RAIL[0], 600, Y_RAIL[1])
kit.label(top, "Metal5", "VDDA", 0, Y_WELL, 1000, Y_WELL + 1000)
for i, (inst, s, sb, hnet) in enumerate(CELLS):
    ox = OX0 + i * PITCH
    kit.label(top, "Metal2", s, ox + X_S - 100, 0, ox + X_S + 100, 400)
    kit.label(top, "Metal2", sb, ox + X_SB - 100, 0, ox + X_SB + 100, 400)
    xc, yc = ox + (TM[0] + TM[2]) // 2, (TM[1] + TM[3]) // 2
    kit.label(top, "TopMetal1", hnet, xc - 500, yc - 500, xc + 500, yc + 500)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lc_sh.gds"
kit.write(lib, top, out, sys.argv[2] if len(sys.argv) > 2 else None)
