"""lc_cmp layout: the two-threshold chopper comparator (threshold mux, Cc | Cth, two auto-zeroed
PMOS stages on VDDA, the down-shift to the 1.2 V COUT).

    $PYTHON_EXE layout/lc_cmp.py build/gds/lc_cmp.gds [docs/img/lc_cmp_layout.png]

gdstk places the kit's device PCells, each made one at a time through the klayout module
(layout/kit.py), and draws the wires, vias and the capacitor array's leads by hand. LVS
schematic: spice/lc_cmp.spice (devices in spice/lc_cmp_parts.spice).

Floorplan (every place follows from the tables below and the PCells' boxes):

    y ^   TOP tracks: VTHR VTHL VTHH THRB THLB THHB THR THL THH VDDA VSS
      |   mux row:   VDDA well [tvdda2 mtrp mtlp mthp] | p-substrate [mtrn mtln mthn tvss3]
      |   p zone (Metal2, p only) ........ SFO bar (Metal3), the SFO port
      |   MIM array, 7 x 3 units at 6.2 um in a VDDA Metal5 frame:   D  D  D  D  D  D  D
      |                                                              D cc1 cc2 cth cc3 cc4 D
      |                                                              D  D  D  D  D  D  D
      |     each active unit: bottom plate (SFO, or p for cth) up on Metal4; top plate (a)
      |     down on a TopMetal1 tab to an island, and a Metal4 line under the islands
      |   a zone (Metal2, a only), fed down from the array's centre
      |   device row: p-substrate [tvss0 mdgn] | VDDA well [mdgp tvdda1 ... mazd maz mamp tvdda
      |               mamp2] | p-substrate [tvss mld mld2 mdsn tvss2 mon] | VDDL well [mop tvddl mdsp]
      |   BOTTOM tracks: VDDA o1 VSS o2 VBN n3 COUT AZ dgb VDDL AZB
      +------------------------------------------------------------------------------> x

- Node a floats (up to 1 ms in the event window), and Magic couples a wire to every other net
  within 8 um (its side halo). So a has no track: the devices on a (the AZ switch, its dummy
  and the input device: the cluster) send only their a terminals up into a zone that holds
  nothing else, where one Metal2 line joins them; one Metal4 line comes down to it from the
  array's centre. Their gates and other strips go down to the BOTTOM channel, where AZ, dgb
  and AZB are the tracks farthest from the row (VDDL between dgb and AZB). The dummy clock's
  devices (mdgp, mdgn) stand over 8 um left of the cluster, so AZ, dgb and AZB end there; the
  stage loads stand right after stage 2, so o1 and o2 stay short (their capacitance moves the
  auto-zero's residual: docs/notes/lc-cmp-layout.md). Threshold lines and their switches are
  above the array, over 10 um from a.
- The capacitor array: the five units in one row with Cth in the middle, a ring of dummies
  round them (both plates on VDDA: shorted, so LVS drops them), one pitch in x and y. Every
  active unit is drawn alike: the same top-plate tab and island below it, the same bottom-plate
  via and Metal4 lead up, so that the wiring's share on a keeps the ratio Cth/Cc = 1/4 (the
  plate p's lead is SFO's, continued to the p zone). The a line under the islands runs half a
  gap past the end units, as the gaps between units. The frame and the VDDA n-well under the
  whole array keep a's wiring on VDDA, not VSS.
- The VDDA well reaches from the device row's PMOS over the zone and the array to the mux's
  PMOS; the NMOS of both rows stand clear of it (under the array's edge, above it); the VDDL
  output stage has its own well (the lv pair outside thick oxide). Metal4 links join VDDA (under the frame's left side, with via4 to the
  frame) and VSS (right of the array) between the two channels.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402  (the kit's layers and the PCell call)
from kit import LY, nm  # noqa: E402

# ---------------------------------------------------------------------------------------------
# Device table: every size of the cell, as in spice/lc_cmp_parts.spice. A size change is made
# here only. MOS: PCell, W (um), L (um), fingers, the nets of (source strip, gate, drain strip)
# left to right, and the side of the gate contact. A strip on a goes up into the a zone, one on
# p down into the p zone; every other strip goes to its row's channel (device row: down, mux
# row: up).
# ---------------------------------------------------------------------------------------------
MOS = {
    # lc_cmp_amp xmamp: stage-1 input, gate on a (up into the zone), o1 strip beside the switch
    "mamp": ("pmosHV", 2.0, 1.0, 1, ("o1", "a", "VDDA"), "up"),
    # lc_cmp_amp xmld: stage-1 load, unit NMOS at VBN
    "mld": ("nmosHV", 1.0, 4.0, 1, ("VSS", "VBN", "o1"), "down"),
    # lc_cmp_az xmaz: PMOS auto-zero switch (gate AZB), its a strip beside the dummy
    "maz": ("pmosHV", 0.6, 0.4, 1, ("a", "AZB", "o1"), "down"),
    # lc_cmp_az xmazd: its dummy, both strips on a, clocked by dgb; beside the switch, same
    # orientation
    "mazd": ("pmosHV", 0.4, 0.4, 1, ("a", "dgb", "a"), "down"),
    # lc_cmp_az xmdgp: dummy clock pull-up from VDDA (gate AZB)
    "mdgp": ("pmosHV", 0.6, 0.4, 1, ("VDDA", "AZB", "dgb"), "down"),
    # lc_cmp_az xmdgn: dummy clock pull-down into AZ, narrow and long
    "mdgn": ("nmosHV", 0.3, 2.0, 1, ("AZ", "AZB", "dgb"), "down"),
    # lc_cmp_out xmamp2: stage 2, half the input width
    "mamp2": ("pmosHV", 1.0, 1.0, 1, ("VDDA", "o1", "o2"), "down"),
    # lc_cmp_out xmld2: stage-2 load, unit NMOS at VBN
    "mld2": ("nmosHV", 1.0, 4.0, 1, ("VSS", "VBN", "o2"), "down"),
    # lc_cmp_out xmdsp: down-shift PMOS, source and well on VDDL (hv: its gate sees VDDA)
    "mdsp": ("pmosHV", 1.0, 0.4, 1, ("VDDL", "o2", "n3"), "down"),
    # lc_cmp_out xmdsn: down-shift NMOS
    "mdsn": ("nmosHV", 0.3, 0.45, 1, ("VSS", "o2", "n3"), "down"),
    # lc_cmp_out xmop, xmon: the lv COUT inverter on VDDL
    "mop": ("pmos", 0.6, 0.13, 1, ("VDDL", "n3", "COUT"), "down"),
    "mon": ("nmos", 0.3, 0.13, 1, ("VSS", "n3", "COUT"), "down"),
    # lc_cmp_in: the threshold mux, a transmission gate a threshold onto p
    "mtrp": ("pmosHV", 0.6, 0.4, 1, ("VTHR", "THRB", "p"), "up"),
    "mtlp": ("pmosHV", 0.6, 0.4, 1, ("VTHL", "THLB", "p"), "up"),
    "mthp": ("pmosHV", 0.6, 0.4, 1, ("VTHH", "THHB", "p"), "up"),
    "mtrn": ("nmosHV", 0.6, 0.45, 1, ("p", "THR", "VTHR"), "up"),
    "mtln": ("nmosHV", 0.6, 0.45, 1, ("p", "THL", "VTHL"), "up"),
    "mthn": ("nmosHV", 0.6, 0.45, 1, ("p", "THH", "VTHH"), "up"),
}
# well and substrate ties: PCell, W, L, net (ntap1 1 um wide for the nBuLay it draws)
TAPS = {
    "tvdda1": ("ntap1", 1.0, 1.0, "VDDA"),   # for mdgp (LU.a, 20 um)
    "tvdda": ("ntap1", 1.0, 1.0, "VDDA"),    # for the cluster and stage 2
    "tvdda2": ("ntap1", 1.0, 1.0, "VDDA"),   # for the mux PMOS
    "tvss0": ("ptap1", 1.0, 1.0, "VSS"),     # for mdgn
    "tvss": ("ptap1", 1.0, 1.0, "VSS"),
    "tvss2": ("ptap1", 1.0, 1.0, "VSS"),     # second tie of the row's NMOS (LU.b, 20 um)
    "tvss3": ("ptap1", 1.0, 1.0, "VSS"),     # the mux NMOS
    "tvddl": ("ntap1", 1.0, 1.0, "VDDL"),
}
LV = ("mop", "mon")   # thin-oxide devices: outside ThickGateOx
# a gate via that must leave its device's side (a strip stub of its own side within STUB_MIN)
# goes left of the device on a Metal1 jog
# Metal1 straps between the strips of two neighbours, (device, strip) to (device, strip): the
# first strip gets no stub of its own. The AZ switch's o1 strip joins the input device's o1
# strip, so that its gate (AZB) keeps its via and stub beside it with no o1 stub within 0.4 um
# (AZB to o1 coupling moves the auto-zero's residual on a: docs/notes/lc-cmp-layout.md)
STRAPS = [(("maz", 1), ("mamp", 0))]
# Capacitor array: unit cap_cmim W = L (um), the pitch (um) in x and y, the active units of the
# middle row from left to right with their bottom-plate nets (top plates all on a)
UNIT = 2.6
PITCH_C = 6.2
ACTIVE = [("cc1", "SFO"), ("cc2", "SFO"), ("cth", "p"), ("cc3", "SFO"), ("cc4", "SFO")]
NCOL, NROW = len(ACTIVE) + 2, 3
# Channels: Metal3 tracks, one a net, from the row outward
BOTTOM = ["VDDA", "o1", "VSS", "o2", "VBN", "n3", "COUT", "AZ", "dgb", "VDDL", "AZB"]
TOP = ["VTHR", "VTHL", "VTHH", "THRB", "THLB", "THHB", "THR", "THL", "THH", "VDDA", "VSS"]
PORTS = ["VDDA", "VDDL", "VSS", "SFO", "VTHR", "VTHL", "VTHH", "AZ", "AZB", "THR", "THRB", "THL",
         "THLB", "THH", "THHB", "VBN", "COUT"]
# Rows, left to right by region. Device row: p-substrate (the dummy clock's pull-down), VDDA well
# (its pull-up and tie; A_GAP; the cluster and stage 2), p-substrate (the loads, the down-shift),
# VDDL well. Mux row: VDDA well, p-substrate, split at p's lead.
ROW = [["tvss0", "mdgn"], ["mdgp", "tvdda1"], ["mazd", "maz", "mamp", "tvdda", "mamp2"],
       ["tvss", "mld", "mld2", "mdsn", "tvss2", "mon"], ["mop", "tvddl", "mdsp"]]
CLUSTER = ["mazd", "maz", "mamp"]
MUX = [["tvdda2", "mtrp", "mtlp", "mthp"], ["mtrn", "mtln", "mthn", "tvss3"]]

# ---------------------------------------------------------------------------------------------
# Spacings the script keeps, in nm (layers: lobe_charge/layers.py)
# ---------------------------------------------------------------------------------------------
DEV_GAP = 600         # between device boxes in a region
LV_GAP = 1200         # around a thin-oxide device (TGO.b)
A_GAP = 8500          # mdgp (AZB, dgb) to the cluster: beyond Magic's 8 um halo
REGION_GAP = 1600     # between a well's and the substrate's devices (boxes)
WELL_MARGIN = 700     # n-well beyond the PCells' own boxes
TRACK_PITCH = 800     # Metal3 tracks, 0.2 wide
STUB_MIN = 410        # Metal2 stubs of different nets on one side, centre to centre
P = nm(PITCH_C)       # array pitch
U = nm(UNIT)          # unit MIM side
PL = 600              # the PCell's Metal5 plate beyond its MIM
ISL = 1150            # a's island centre below its unit's MIM
TAB_V = 700           # a dummy's TopVia1 centre beyond its MIM edge
FRAME = 1200          # the frame's Metal5 beyond the outer MIM edges
LEAD_W = 300          # Metal4 leads


lib, top = kit.new("lc_cmp")


def rect(layer, x0, y0, x1, y1):
    kit.rect(top, layer, x0, y0, x1, y1)


def sq(layer, xc, yc, half):
    kit.sq(top, layer, xc, yc, half)


def pcell(kind, params, name):
    return kit.pcell(lib, kind, params, name)


def via_stack(x, y, lo, hi):
    """vias and square pads from metal lo up to metal hi (Metal2 .. Metal4 here)"""
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for m in order[order.index(lo):order.index(hi)]:
        sq(kit.VIA[m][0], x, y, 95)
    for m in order[order.index(lo) + 1:order.index(hi)]:
        sq(m, x, y, 200)        # Metal3 pad 0.4 x 0.4 (area 0.16 um2)


# ---------------------------------------------------------------------------------------------
# 1. Rows: PCells placed left to right, Activ bottoms at y = y0. Each terminal gets a via1 and
#    a Metal2 stub towards its side: "up" or "down". A gate that would stand within STUB_MIN of
#    a strip stub on its own side takes its via to the left of the device on a Metal1 jog.
# ---------------------------------------------------------------------------------------------
made = {}       # name: (gdstk cell, shapes, box), each PCell made once
for name in [n for region in ROW + MUX for n in region]:
    if name in MOS:
        kind, w, l, ng = MOS[name][:4]
        made[name] = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, name)
    else:
        kind, w, l, _ = TAPS[name]
        made[name] = pcell(kind, {"w": f"{w}u", "l": f"{l}u"}, name)
dev_box = {}
strip_x = {}    # (device, strip index): (x centre, row's y0)


def gap(prev, name):
    return LV_GAP if prev in LV or name in LV else DEV_GAP


def width(region):
    """the x extent of a region's boxes as placed"""
    bbs = [made[n][2] for n in region]
    return sum(b[2] - b[0] for b in bbs) + sum(gap(a, b) for a, b in zip(region, region[1:]))


def place(region, x, y0, side_of):
    """place one region's devices from x (box edge); side_of(net) gives a terminal's side.
    Returns the stubs (net, x, y_end, side) and the lowest and highest pads."""
    stubs = []
    y_lo, y_hi = y0, y0
    for k, name in enumerate(region):
        if k:
            x += gap(region[k - 1], name)
        g, sh, bb = made[name]
        ox = x - bb[0]
        top.add(gdstk.Reference(g, (ox / 1000, y0 / 1000)))
        dev_box[name] = (x, y0 + bb[1], x + bb[2] - bb[0], y0 + bb[3])
        x = dev_box[name][2]
        act_top = max(b[3] for b in sh[LY["Activ"]])
        y_hi = max(y_hi, y0 + act_top)
        if name in TAPS:
            net = TAPS[name][3]
            m1 = sh[LY["Metal1"]][0]
            xc, yc = ox + (m1[0] + m1[2]) // 2, y0 + (m1[1] + m1[3]) // 2
            sq("Via1", xc, yc, 95)
            sd = side_of(net)
            stubs.append((net, xc, yc + (145 if sd == "down" else -145), sd))
            continue
        ns, ngate, nd = MOS[name][4]
        gside = MOS[name][5]
        # strips: a via1 near the end that faces the strip's side, a 0.45 um Metal1 pad
        strips = []
        for i, st in enumerate(sh[LY["Metal1"]]):
            xc = ox + (st[0] + st[2]) // 2
            snet = nd if i % 2 else ns
            sd = side_of(snet)
            strip_x[(name, i)] = (xc, y0)
            if (name, i) in [a for a, _ in STRAPS]:
                continue                    # strapped to a neighbour's strip: no stub
            strips.append((xc, sd))
            ys = act_top // 2 if act_top < 400 else act_top - 200 if sd == "up" else 200
            if sd == "up":
                rect("Metal1", xc - 105, y0 + ys - 305, xc + 105, y0 + ys + 145)
            else:
                rect("Metal1", xc - 105, y0 + ys - 145, xc + 105, y0 + ys + 305)
            sq("Via1", xc, y0 + ys, 95)
            stubs.append((snet, xc, y0 + ys + (145 if sd == "down" else -145), sd))
        # gate: poly on to a contact 0.45 um beyond Activ (a pad on a thin gate), Metal1, via1
        for pg in sh[LY["GatPoly"]]:
            xc = ox + (pg[0] + pg[2]) // 2
            yc = y0 + (act_top + 450 if gside == "up" else -450)
            if gside == "up":
                rect("GatPoly", ox + pg[0], y0 + pg[3] - 10, ox + pg[2], yc + 150)
            else:
                rect("GatPoly", ox + pg[0], yc - 150, ox + pg[2], y0 + pg[1] + 10)
            if pg[2] - pg[0] < 300:
                rect("GatPoly", xc - 150, yc - 150, xc + 150, yc + 150)
            sq("Cont", xc, yc, 80)
            if any(sd == gside and abs(sx - xc) < STUB_MIN for sx, sd in strips):
                xv = min(sx for sx, _ in strips) - 450       # Metal1 jog left of the device
                rect("Metal1", xv - 145, yc - 105, xc + 145, yc + 105)
            else:
                xv = xc
                if gside == "up":
                    rect("Metal1", xc - 105, yc - 145, xc + 105, yc + 305)
                else:
                    rect("Metal1", xc - 105, yc - 305, xc + 105, yc + 145)
            sq("Via1", xv, yc, 95)
            stubs.append((ngate, xv, yc + (145 if gside == "down" else -145), gside))
            y_hi, y_lo = max(y_hi, yc + 305), min(y_lo, yc - 305)
    return stubs, y_lo, y_hi


def row_side(net):
    return "up" if net == "a" else "down"


def mux_side(net):
    return "down" if net == "p" else "up"


# the device row's VDDA well: mdgp and its tie, A_GAP, then the cluster and stage 2
row_stubs, ylo_d, yhi_d = [], 0, 0
x = 0
for r, region in enumerate(ROW[:3]):
    s, lo, hi = place(region, x, 0, row_side)
    row_stubs += s
    ylo_d, yhi_d = min(ylo_d, lo), max(yhi_d, hi)
    x = dev_box[region[-1]][2] + (A_GAP if r == 1 else REGION_GAP)
for (d0, i0), (d1, i1) in STRAPS:       # the straps, on Metal1 along the strips' lower ends
    (xa, ya), (xb, _) = strip_x[(d0, i0)], strip_x[(d1, i1)]
    rect("Metal1", min(xa, xb) - 80, ya, max(xa, xb) + 80, ya + 200)
a_x = [t[1] for t in row_stubs if t[0] == "a"]
x_exit = (min(a_x) + max(a_x)) // 2            # the a line comes down here: the array's centre
y_z = max(dev_box[n][3] for n in CLUSTER) + 500     # a's zone line, over every cluster pad

# ---------------------------------------------------------------------------------------------
# 2. The capacitor array above the zone; unit (i, j) has its MIM's lower left at
#    (X0 + i P, Y0 + j P); the middle row's units 1 .. 5 are active, the rest dummies
# ---------------------------------------------------------------------------------------------
X0 = x_exit - 3 * P - U // 2
Y0 = y_z + 800 + FRAME
fx0, fy0 = X0 - FRAME, Y0 - FRAME                               # frame, outer box
fx1, fy1 = X0 + (NCOL - 1) * P + U + FRAME, Y0 + (NROW - 1) * P + U + FRAME
hx0, hy0 = X0 + U + PL, Y0 + U + PL                             # frame, inner hole
hx1, hy1 = X0 + (NCOL - 1) * P - PL, Y0 + (NROW - 1) * P - PL
for x0, y0, x1, y1 in ((fx0, fy0, fx1, hy0), (fx0, hy1, fx1, fy1), (fx0, hy0, hx0, hy1), (hx1, hy0, fx1, hy1)):
    rect("Metal5", x0, y0, x1, y1)
g, sh, bb = pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, "cunit")
y_a = Y0 + P - ISL                  # a's islands and Metal4 line
lead_top = {}                       # active units' bottom-plate leads: x -> net
for i in range(NCOL):
    for j in range(NROW):
        mx, my = X0 + i * P, Y0 + j * P
        top.add(gdstk.Reference(g, (mx / 1000, my / 1000)))
        xc, yc = mx + U // 2, my + U // 2
        if j == 1 and 1 <= i <= len(ACTIVE):
            # top plate (a): TopMetal1 tab down over its plate's edge to an island below
            rect("TopMetal1", xc - 820, y_a - 630, xc + 820, yc)
            sq("TopVia1", xc, y_a, 210)
            sq("Metal5", xc, y_a, 310)
            sq("Via4", xc, y_a, 95)
            # bottom plate: via4 in its margin above the MIM, Metal4 lead up
            sq("Via4", xc, my + U + PL // 2, 95)
            lead_top[xc] = ACTIVE[i - 1][1]
        else:
            # dummy: its top plate on a TopMetal1 tab outward to a TopVia1 on the frame
            dx = -1 if (i == 0 and j == 1) else 1 if (i == NCOL - 1 and j == 1) else 0
            dy = 0 if dx else (-1 if j == 0 else 1)
            vx, vy = xc + dx * (U // 2 + TAB_V), yc + dy * (U // 2 + TAB_V)
            rect("TopMetal1", min(xc, vx - 630) if dx else xc - 820, min(yc, vy - 630) if dy else yc - 820,
                 max(xc, vx + 630) if dx else xc + 820, max(yc, vy + 630) if dy else yc + 820)
            sq("TopVia1", vx, vy, 210)
xa0, xa1 = X0 + P + U // 2 - P // 2, X0 + len(ACTIVE) * P + U // 2 + P // 2
rect("Metal4", xa0, y_a - LEAD_W // 2, xa1, y_a + LEAD_W // 2)     # a's line under the islands
# a comes down from the line to the zone at the array's centre
rect("Metal4", x_exit - LEAD_W // 2, y_z - 200, x_exit + LEAD_W // 2, y_a)
via_stack(x_exit, y_z, "Metal2", "Metal4")

# ---------------------------------------------------------------------------------------------
# 3. Above the array: SFO bar, p zone, the mux row split at p's lead (its VDDA well's PMOS
#    end left of the lead, the NMOS start right of it)
# ---------------------------------------------------------------------------------------------
y_sfo = fy1 + 800
y_pz = y_sfo + 800
y_mux = y_pz + 1000
for xc, net in lead_top.items():
    ye = y_sfo if net == "SFO" else y_pz
    rect("Metal4", xc - LEAD_W // 2, Y0 + P + U + PL // 2 - 150, xc + LEAD_W // 2, ye + 150)
    if net == "SFO":
        sq("Via3", xc, y_sfo, 95)
    else:
        via_stack(xc, y_pz, "Metal2", "Metal4")
sfo_x = [x for x, n in lead_top.items() if n == "SFO"]
rect("Metal3", min(sfo_x) - 150, y_sfo - 150, max(sfo_x) + 150, y_sfo + 150)
kit.label(top, "Metal3", "SFO", min(sfo_x) - 150, y_sfo - 150, min(sfo_x) + 250, y_sfo + 150)
x_p = X0 + ([n for n, _ in ACTIVE].index("cth") + 1) * P + U // 2     # Cth's column: p's lead
mux_stubs, ylo_m, yhi_m = place(MUX[0], x_p - 800 - width(MUX[0]), y_mux, mux_side)
s, lo, hi = place(MUX[1], x_p + 800, y_mux, mux_side)
mux_stubs += s
ylo_m, yhi_m = min(ylo_m, lo), max(yhi_m, hi)

# ---------------------------------------------------------------------------------------------
# 4. The device row's p-substrate and VDDL regions, right of the VDDA well (which covers the
#    array)
# ---------------------------------------------------------------------------------------------
for r, region in enumerate(ROW[3:]):
    if r == 1:      # the VDDL well clear of the array's VDDA well (NW.b1, NBL.d)
        x = max(x, fx1 + WELL_MARGIN + 3000)
    s, lo, hi = place(region, x, 0, row_side)
    row_stubs += s
    ylo_d, yhi_d = min(ylo_d, lo), max(yhi_d, hi)
    x = dev_box[region[-1]][2] + REGION_GAP

# ---------------------------------------------------------------------------------------------
# 5. Channels, links, the zones' lines
# ---------------------------------------------------------------------------------------------
track_y = {}
for i, net in enumerate(BOTTOM):
    track_y[("down", net)] = ylo_d - 1000 - i * TRACK_PITCH
for i, net in enumerate(TOP):
    track_y[("up", net)] = yhi_m + 1000 + i * TRACK_PITCH
x_vl = fx0 + 600                    # VDDA link under the frame's left side
x_sl = fx1 + 3000                   # VSS link right of the array, over 8 um from a's line
links = [("VDDA", x_vl), ("VSS", x_sl)]
span = {}
stubs_all = [(n, x, y, "down" if sd == "down" else "zone") for n, x, y, sd in row_stubs] + \
            [(n, x, y, "pzone" if sd == "down" else "up") for n, x, y, sd in mux_stubs]
for net, xs, ye, side in stubs_all:
    if side == "zone":
        ty = y_z
    elif side == "pzone":
        ty = y_pz
    else:
        ty = track_y[(side, net)]
    zone = side in ("zone", "pzone")
    rect("Metal2", xs - 100, min(ye, ty - (100 if zone else 145)), xs + 100, max(ye, ty + (100 if zone else 145)))
    if not zone:
        sq("Via2", xs, ty, 95)
    span.setdefault((side, net), []).append(xs)
for net, xs in links:
    yb, yu = track_y[("down", net)], track_y[("up", net)]
    rect("Metal4", xs - 150, yb - 150, xs + 150, yu + 150)
    sq("Via3", xs, yb, 95)
    sq("Via3", xs, yu, 95)
    span[("down", net)].append(xs)
    span[("up", net)].append(xs)
for yv in range(fy0 + 400, fy1 - 400 + 1, 2000):      # the frame onto the VDDA link
    sq("Via4", x_vl, yv, 95)
span[("zone", "a")].append(x_exit)
span[("pzone", "p")].append(x_p)
labelled = {"SFO"}
for (side, net), xs in sorted(span.items()):
    x0, x1 = min(xs) - 100, max(xs) + 100
    if side in ("zone", "pzone"):
        rect("Metal2", x0, (y_z if side == "zone" else y_pz) - 100, x1, (y_z if side == "zone" else y_pz) + 100)
        continue
    x0, x1 = x0 - 50, max(x1 + 50, x0 + 750)   # Metal3 area 0.144 um2
    ty = track_y[(side, net)]
    rect("Metal3", x0, ty - 100, x1, ty + 100)
    if net in PORTS and net not in labelled:
        labelled.add(net)
        kit.label(top, "Metal3", net, x0, ty - 100, x0 + 400, ty + 100)
missing = set(PORTS) - labelled
if missing or any(k not in span for k in track_y):
    raise SystemExit(f"ports or tracks without a connection: {missing} "
                     f"{[k for k in track_y if k not in span]}")

# ---------------------------------------------------------------------------------------------
# 6. Wells and thick gate oxide
# ---------------------------------------------------------------------------------------------
def boxes(names):
    bs = [dev_box[n] for n in names]
    return min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs)


v = boxes(ROW[1] + ROW[2])
# VDDA well: the device row's PMOS up to the zone; the zone and the whole array above the
# row's NMOS (whose Activ tops stay 0.62 um under it, NW.d1)
rect("NWell", v[0] - WELL_MARGIN, v[1] - WELL_MARGIN, v[2] + WELL_MARGIN, y_z)
rect("NWell", fx0 - WELL_MARGIN, y_z - 300, fx1 + WELL_MARGIN, fy1 + WELL_MARGIN)
m = boxes(MUX[0])
rect("NWell", m[0] - WELL_MARGIN, fy1, m[2] + WELL_MARGIN, m[3] + WELL_MARGIN)
d = boxes(ROW[4])
rect("NWell", d[0] - WELL_MARGIN, d[1] - WELL_MARGIN, d[2] + WELL_MARGIN, d[3] + WELL_MARGIN)
# thick oxide over every hv device: the device row up to the lv pair, mdsp, the mux row
for group, (ylo, yhi) in ((ROW[0] + ROW[1] + ROW[2] + ROW[3][:-1], (ylo_d, yhi_d)), (["mdsp"], (ylo_d, yhi_d)),
                          (MUX[0] + MUX[1], (ylo_m, yhi_m))):
    b = boxes(group)
    rect("ThickGateOx", b[0] - 300, min(b[1], ylo) - 300, b[2] + 300, max(b[3], yhi) + 300)


# the script's own checks: Metal2 stubs of different nets on one side apart; the VSS link
# beyond Magic's 8 um halo from a's Metal4 line
for lst in [[t for t in stubs_all if t[3] == sd] for sd in ("up", "down", "zone", "pzone")]:
    for i, t1 in enumerate(lst):
        for t2 in lst[i + 1:]:
            if t1[0] != t2[0] and abs(t1[1] - t2[1]) < STUB_MIN:
                raise SystemExit(f"stubs of {t1[0]} and {t2[0]} too close at x = {t1[1] / 1000} um")
if x_sl - xa1 < 8000:
    raise SystemExit("the VSS link within 8 um of a's line")

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lc_cmp.gds"
kit.write(lib, top, out, sys.argv[2] if len(sys.argv) > 2 else None)
