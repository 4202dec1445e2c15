"""lc_bias layout: the channel's bias block.

    $PYTHON_EXE layout/lc_bias.py build/gds/lc_bias.gds [docs/img/lc_bias_layout.png]

gdstk places the kit's device PCells, each made one at a time through the klayout module
(layout/kit.py), and draws the wires, vias and the capacitors' tabs by hand. LVS schematic:
spice/lc_bias.spice (devices: spice/lc_bias_parts.spice).

Floorplan (um, y up; every place follows from the tables below and the PCells' boxes):

    y ^  ==================== VDDA rail (Metal1) ================================
      |  VDDA n-well:  [nt] Dp  mdp   mscn  Dp [nt]          (units w=1u l=4u)
      |                     mdcp (w=1u l=20u, the long diode)
      |  -- channel: Metal3 tracks VDDA VCP VBP VCN VBN VBNS VSS (top to bottom) -----
      |                mdcn (w=1u l=12u, the long diode)              msbn  rppd
      |  substrate:  [pt] Dn  msnp  mrefn  msncp  Dn [pt]    (units w=1u l=4u)
      |  ==================== VSS rail (Metal1) =================================
      |                                                               RST   IREF (pins)
      +------------------------------------------------------------------------> x
    Over the channel (Metal5 and TopMetal1): the four 3 x 3 um decoupling MIMs in two columns
    (VBP, VCP to VDDA above the channel; VBN, VCN to VSS below it) and the 12 x 12 um hold MIM
    of VBNS, whose top plate comes down at its right edge straight onto the VBNS track, beside
    the sampling switch msbn.

- Matching: each row's units are one PCell each, the same orientation (source left), 0.6 um
  apart, with a shorted dummy unit at each end (gate, drain and source on the row's rail); the
  NMOS reference diode mrefn stands in the middle of its mirror's outputs msnp and msncp.
- Every terminal that is no rail gets a via1 and a Metal2 stub straight to its net's track;
  the units' sources and the dummies go on Metal1 to their rail. The long diodes stand between
  the units and the channel, placed so that no stub of theirs meets a unit's stub.
- RST does not enter the channel: it comes up from its pin at the bottom edge to msbn's gate
  beside the units' row, well away from VBNS's track and its MIM.
- VSS and VDDA have a track each (the long diodes' sources, the MIMs' bottom plates) joined to
  their rails by Metal2 links at the left edge.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402  (the kit's layers and the PCell call)
from kit import LY  # noqa: E402

# ---------------------------------------------------------------------------------------------
# Device table: every size of the cell, as in spice/lc_bias_parts.spice (a size change is made
# here only). MOS: PCell, W, L (um), nets of (left strip, gate, right strip), row, x of the
# Activ's left edge (nm), and what the gate does: "track" (contact on the channel side, a stub),
# "rail" (a dummy: contact on the rail side, on the rail), "diode" (contact on the channel side
# joined to the right strip), "pin" (contact on the rail side, Metal2 down to the bottom edge).
# A strip on the row's rail net goes on Metal1 to the rail; every other strip gets a stub.
# ---------------------------------------------------------------------------------------------
U = 4680 + 600   # pitch of the units: Activ of w=1u l=4u, 0.6 um apart
MOS = {
    # NMOS units row, dummies at both ends, the reference diode in the middle
    "dn_l": ("nmosHV", 1.0, 4.0, ("VSS", "VSS", "VSS"), "nu", 0 * U, "rail"),
    "msnp": ("nmosHV", 1.0, 4.0, ("VSS", "VBN", "VBP"), "nu", 1 * U, "track"),    # xmsnp
    "mrefn": ("nmosHV", 1.0, 4.0, ("VSS", "VBN", "VBN"), "nu", 2 * U, "track"),   # xmrefn
    "msncp": ("nmosHV", 1.0, 4.0, ("VSS", "VBN", "VCP"), "nu", 3 * U, "track"),   # xmsncp
    "dn_r": ("nmosHV", 1.0, 4.0, ("VSS", "VSS", "VSS"), "nu", 4 * U, "rail"),
    # beside them: the VCN diode (xmdcn), the sampling switch (xmsbn)
    "mdcn": ("nmosHV", 1.0, 12.0, ("VSS", "VCN", "VCN"), "nl", -600, "diode"),
    "msbn": ("nmosHV", 0.3, 0.45, ("VBN", "RST", "VBNS"), "nl", 28000, "pin"),
    # PMOS units row, dummies at both ends
    "dp_l": ("pmosHV", 1.0, 4.0, ("VDDA", "VDDA", "VDDA"), "pu", 0 * U, "rail"),
    "mdp": ("pmosHV", 1.0, 4.0, ("VDDA", "VBP", "VBP"), "pu", 1 * U, "track"),    # xmdp
    "mscn": ("pmosHV", 1.0, 4.0, ("VDDA", "VBP", "VCN"), "pu", 2 * U, "track"),   # xmscn
    "dp_r": ("pmosHV", 1.0, 4.0, ("VDDA", "VDDA", "VDDA"), "pu", 3 * U, "rail"),
    # beside them: the VCP diode (xmdcp)
    "mdcp": ("pmosHV", 1.0, 20.0, ("VDDA", "VCP", "VCP"), "pl", -600, "diode"),
}
# xriref: rppd w=0.5u l=0.5u (one square, no bend: b=0), its body's lower left (nm); the lower
# head is IREF (Metal2 down to the pin), the upper head VBN (a stub to the track)
RPPD = (0.5, 0.5, (29800, 3500))
# ties: PCell, net, Activ's lower left (nm), in the units' rows beyond the dummies
TAPS = {"tn_l": ("ptap1", "VSS", (-1600, "nu")), "tn_r": ("ptap1", "VSS", (5 * U, "nu")),
        "tp_l": ("ntap1", "VDDA", (-1600, "pu")), "tp_r": ("ntap1", "VDDA", (4 * U, "pu"))}
# MIM capacitors (cap_cmim): W, L (um), top plate net, bottom plate net, the plate's lower left
# (nm; the PCell's Metal5 plate reaches 0.6 um past the MIM), and where the top plate comes
# down: "up" or "down" (an island above or below, a Metal4 line to the track) or "right" (an
# island right of the plate, straight on the track). The bottom plate comes down at the
# plate's left band straight onto its net's track.
MIM = {
    "cdbn": (3.0, 3.0, "VBN", "VSS", (-600, 4800), "down"),     # xcdbn
    "cdbp": (3.0, 3.0, "VBP", "VDDA", (-600, 9600), "up"),      # xcdbp
    "cdcn": (3.0, 3.0, "VCN", "VSS", (4200, 4800), "down"),     # xcdcn
    "cdcp": (3.0, 3.0, "VCP", "VDDA", (4200, 9600), "up"),      # xcdcp
    "cdbns": (12.0, 12.0, "VBNS", "VSS", (9000, 2200), "right"),   # xcdbns, beside msbn
}
PORTS = ["VDDA", "VSS", "IREF", "RST", "VBN", "VBNS", "VCN", "VCP", "VBP"]

# ---------------------------------------------------------------------------------------------
# Rows, rails, tracks (nm)
# ---------------------------------------------------------------------------------------------
Y_ACT = {"nu": 1500, "nl": 3500, "pl": 12800, "pu": 14800}   # Activ bottoms
RAILS = {"VSS": (0, 1200), "VDDA": (16100, 17300)}
ROW_RAIL = {"nu": "VSS", "pu": "VDDA"}   # the long rows' sources take stubs to the rails' tracks
TRACKS = ["VSS", "VBNS", "VBN", "VCN", "VBP", "VCP", "VDDA"]   # bottom to top
Y_TRACK0, TRACK_PITCH = 5800, 1000
X_LINK = -2400            # Metal2 links of the VSS and VDDA tracks to their rails
X0, X1 = -2900, 30700     # the cell's left and right edges (rails, well, oxide)
WELL = (12100, 16500)     # VDDA n-well: 0.62 um round the P+ Activ and the ties
GATE_GAP = 450            # Activ edge to a gate contact's centre

track_y = {n: Y_TRACK0 + i * TRACK_PITCH for i, n in enumerate(TRACKS)}
lib, top = kit.new("lc_bias")


def rect(layer, x0, y0, x1, y1):
    kit.rect(top, layer, x0, y0, x1, y1)


def sq(layer, xc, yc, half):
    kit.sq(top, layer, xc, yc, half)


stubs = []     # (net, x, y_from): Metal2 from y_from to the net's track
m4 = []        # (net, x, y_from): Metal4 from y_from to the net's track
span = {n: [] for n in TRACKS}   # x of everything that lands on each track


def m1_via1(xc, yc):
    """a Metal1 pad 0.21 x 0.45 um with a via1"""
    rect("Metal1", xc - 105, yc - 225, xc + 105, yc + 225)
    sq("Via1", xc, yc, 95)


# ---------------------------------------------------------------------------------------------
# 1. Devices, their strips and gates
# ---------------------------------------------------------------------------------------------
for name, (kind, w, l, (ns, ng, nd), row, ax, gmode) in MOS.items():
    g, sh, bb = kit.pcell(lib, kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, name)
    act = sh[LY["Activ"]][0]
    ay = Y_ACT[row]
    ox, oy = ax - act[0], ay - act[1]
    top.add(gdstk.Reference(g, (ox / 1000, oy / 1000)))
    a0, a1 = ay, ay + act[3] - act[1]
    up = row in ("nu", "nl")          # the channel is above the NMOS rows, below the PMOS rows
    rail = ROW_RAIL.get(row)
    r0, r1 = RAILS.get(rail, (0, 0))
    strips = [(s[0] + ox, s[1] + oy, s[2] + ox, s[3] + oy) for s in sh[LY["Metal1"]]]
    for i, s in enumerate(strips):
        net = ns if i == 0 else nd
        xc = (s[0] + s[2]) // 2
        if net == rail:
            rect("Metal1", s[0], min(s[1], r1), s[2], max(s[3], r0))
        elif not (gmode == "diode" and i == 1):
            ys = (a0 + a1) // 2 if a1 - a0 < 600 else (a1 - 200 if up else a0 + 200)
            m1_via1(xc, ys)
            stubs.append((net, xc, ys))
    p = sh[LY["GatPoly"]][0]
    px0, px1, pb, pt = p[0] + ox, p[2] + ox, p[1] + oy, p[3] + oy
    above = up if gmode in ("track", "diode") else not up   # the channel's side, or the rail's
    yc = a1 + GATE_GAP if above else a0 - GATE_GAP
    xc = (px0 + px1) // 2 if gmode != "diode" else px1 - 300
    if yc > a1:
        rect("GatPoly", px0, pt - 10, px1, yc + 150)
    else:
        rect("GatPoly", px0, yc - 150, px1, pb + 10)
    sq("Cont", xc, yc, 80)
    rect("Metal1", xc - 105, yc - 225, xc + 105, yc + 225)
    if gmode == "track":
        sq("Via1", xc, yc, 95)
        stubs.append((ng, xc, yc))
    elif gmode == "diode":   # the gate's pad joined to the right strip, one stub from there
        s = strips[1]
        xs = (s[0] + s[2]) // 2
        rect("Metal1", xc - 105, yc - 100, s[2], yc + 100)
        rect("Metal1", s[0], min(yc, s[1]), s[2], max(yc, s[3]))
        sq("Via1", xs, yc, 95)
        rect("Metal1", xs - 105, yc - 225, xs + 105, yc + 225)
        stubs.append((nd, xs, yc))
    elif gmode == "pin":     # RST: Metal2 down to the bottom edge
        sq("Via1", xc, yc, 95)
        rect("Metal2", xc - 100, 0, xc + 100, yc + 145)
        kit.label(top, "Metal2", ng, xc - 100, 0, xc + 100, 400)
    # gmode "rail": the pad reaches into the rail

for name, (kind, net, (tx, row)) in TAPS.items():
    g, sh, bb = kit.pcell(lib, kind, {"w": "1u", "l": "1u"}, name)
    act = sh[LY["Activ"]][0]
    ty = Y_ACT[row]
    top.add(gdstk.Reference(g, ((tx - act[0]) / 1000, (ty - act[1]) / 1000)))
    m = sh[LY["Metal1"]][0]
    m = (m[0] - act[0] + tx, m[1] - act[1] + ty, m[2] - act[0] + tx, m[3] - act[1] + ty)
    r0, r1 = RAILS[net]
    rect("Metal1", m[0], min(m[1], r1), m[2], max(m[3], r0))

# the rppd: upper head a stub to VBN, lower head Metal2 down to the IREF pin
w, l, (rx, ry) = RPPD
g, sh, bb = kit.pcell(lib, "rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, "riref")
top.add(gdstk.Reference(g, (rx / 1000, ry / 1000)))   # the PCell's origin: the body's lower left
heads = sorted(sh[LY["Metal1"]], key=lambda b: b[1])
for (hx0, hy0, hx1, hy1), net in zip(heads, ("IREF", "VBN")):
    xc, yc = rx + (hx0 + hx1) // 2, ry + (hy0 + hy1) // 2
    sq("Via1", xc, yc, 95)
    if net == "VBN":
        stubs.append((net, xc, yc))
    else:
        rect("Metal2", xc - 100, 0, xc + 100, yc + 145)
        kit.label(top, "Metal2", net, xc - 100, 0, xc + 100, 400)

# ---------------------------------------------------------------------------------------------
# 2. MIMs over the channel: bottom plate at its left band onto its track, top plate through a
#    TopMetal1 tab to a Metal5 island, then onto its track
# ---------------------------------------------------------------------------------------------
def stack34(x, y):
    """via3 and via4 on one Metal4 pad over a track"""
    sq("Via3", x, y, 95)
    sq("Metal4", x, y, 200)
    sq("Via4", x, y, 95)


for name, (w, l, tnet, bnet, (px0, py0), side) in MIM.items():
    g, sh, bb = kit.pcell(lib, "cmim", {"w": f"{w}u", "l": f"{l}u"}, name)
    top.add(gdstk.Reference(g, ((px0 - bb[0]) / 1000, (py0 - bb[1]) / 1000)))
    mx0, my0 = px0 + 600, py0 + 600                 # the MIM itself
    mx1, my1 = mx0 + kit.nm(w), my0 + kit.nm(l)
    px1, py1 = mx1 + 600, my1 + 600
    xb = px0 + 300
    stack34(xb, track_y[bnet])
    span[bnet].append(xb)
    if side == "right":
        xt, yi = px1 + 600, track_y[tnet]
        rect("TopMetal1", mx1 - 1500, yi - 820, xt + 820, yi + 820)
    else:
        xt = (px0 + px1) // 2
        yi = py1 + 600 if side == "up" else py0 - 600
        y_in = my1 - 1500 if side == "up" else my0 + 1500
        rect("TopMetal1", xt - 820, min(yi - 820, y_in), xt + 820, max(yi + 820, y_in))
    sq("Metal5", xt, yi, 310)
    sq("TopVia1", xt, yi, 210)
    sq("Via4", xt, yi, 95)
    if side == "right":
        sq("Via3", xt, yi, 95)
        sq("Metal4", xt, yi, 200)
        span[tnet].append(xt)
    else:
        m4.append((tnet, xt, yi))

# ---------------------------------------------------------------------------------------------
# 3. Rails, links, stubs and tracks
# ---------------------------------------------------------------------------------------------
for net, (y0, y1) in RAILS.items():
    rect("Metal1", X0, y0, X1, y1)
    kit.label(top, "Metal1", net, X0, y0, X0 + 600, y1)
for net in ("VSS", "VDDA"):
    r0, r1 = RAILS[net]
    yr, yt = (r0 + r1) // 2, track_y[net]
    m1_via1(X_LINK, yr)
    rect("Metal2", X_LINK - 100, min(yr, yt) - 145, X_LINK + 100, max(yr, yt) + 145)
    sq("Via2", X_LINK, yt, 95)
    span[net].append(X_LINK)
for net, xs, ys in stubs:
    yt = track_y[net]
    rect("Metal2", xs - 100, min(ys, yt) - 145, xs + 100, max(ys, yt) + 145)
    sq("Via2", xs, yt, 95)
    span[net].append(xs)
for net, xs, ys in m4:
    yt = track_y[net]
    rect("Metal4", xs - 100, min(ys, yt) - 145, xs + 100, max(ys, yt) + 145)
    sq("Via3", xs, yt, 95)
    span[net].append(xs)
for net in TRACKS:
    x0, x1 = min(span[net]) - 250, max(span[net]) + 250
    x1 = max(x1, x0 + 750)
    y = track_y[net]
    rect("Metal3", x0, y - 100, x1, y + 100)
    if net in PORTS and net not in RAILS:
        kit.label(top, "Metal3", net, x0, y - 100, x0 + 400, y + 100)

# the script's own check: vertical stubs of different nets on one layer must not meet
for lst, name in (([(n, x, min(y, track_y[n]), max(y, track_y[n])) for n, x, y in stubs]
                   + [(n, X_LINK, min(y, track_y[n]), max(y, track_y[n]))
                      for n, y in (("VSS", 600), ("VDDA", 16700))], "Metal2"),
                  ([(n, x, min(y, track_y[n]), max(y, track_y[n])) for n, x, y in m4], "Metal4")):
    for i, a in enumerate(lst):
        for b in lst[i + 1:]:
            if a[0] != b[0] and abs(a[1] - b[1]) < 410 and a[2] < b[3] + 400 and b[2] < a[3] + 400:
                raise SystemExit(f"{name} stubs of {a[0]} and {b[0]} meet at x = {a[1] / 1000} um")

# ---------------------------------------------------------------------------------------------
# 4. Well and thick gate oxide
# ---------------------------------------------------------------------------------------------
rect("NWell", -1600 - 700, WELL[0], 4 * U + 1000 + 700, WELL[1])
# one pSD over the PMOS units' row and the gap to the long diode's: the units' own pSD boxes
# stand 0.24 um apart, and 0.2 um from the long diode's (pSD.b 0.31); 0.42 um from the ties' N+
rect("pSD", -180, Y_ACT["pu"] - 400, 3 * U + 4680 + 180, Y_ACT["pu"] + 1000 + 400)
rect("pSD", -180, Y_ACT["pl"] + 1000, 20680 - 600 + 180, Y_ACT["pu"])
rect("ThickGateOx", X0, 0, X1, RAILS["VDDA"][1])

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lc_bias.gds"
kit.write(lib, top, out, sys.argv[2] if len(sys.argv) > 2 else None)
