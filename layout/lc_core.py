"""lc_core layout: the charge amplifier, its feedback network and the source follower.

    $PYTHON_EXE layout/lc_core.py build/gds/lc_core.gds [docs/img/lc_core_layout.png]

gdstk places the kit's device PCells, each made one at a time through the klayout module, and
draws the wires, vias, fringe fingers and shields by hand. LVS schematic: spice/lc_core.spice.

Floorplan (all in um; every place follows from the tables below and the PCells' boxes):

    y ^                          fringe block over the cluster |  TOP tracks  |  MIM row
      |   TOPL tracks (VBN VCN GSW) |  x and DET on Metal2    |  (no DET, x) |
      |   device row: p-substrate ... [mgswd mgsw] | VDDA n-well [tvdda mrst mamp] ... | SFO well
      |   ---- BOTTOM channel (gates of the switches, their OUT strips, every other strip) ----
      +------------------------------------------------------------------------------> x

- Magic couples a wire to every other net within 8 um (its side halo), and a DET or x wire that
  crosses a Metal3 track picks up about 35 aF a crossing. So DET and x have no track: the
  switches and the reset device (the cluster) send only their x and DET terminals up, straight
  into a zone above them that holds nothing else, where one Metal2 line a net joins them to the
  fringe block right above. Gates and OUT strips of the cluster go down to the BOTTOM channel.
- Every other device terminal gets a via1 and a Metal2 stub to its net's Metal3 track: TOPL
  left of the cluster, TOP right of the block, BOTTOM below the row. Nets in two channels are
  joined by Metal4 links.
- The fringe block: VDDA left wall | x spine | C2 fingers | DET spine | C1 fingers below and
  reset-coupling fingers above | OUT spine below, RSTB spine above; a VDDA top wall. OUT, RSTB
  and VDDA leave the block to the right, so nothing crosses DET or x. The VDDA n-well reaches
  over the switches under the zone and the block: DET and x see VDDA there, not the substrate.
- The shield MIM of x sits left of the x spine; its own Metal5 plate is VDDA (vias to the left
  wall) and its top plate reaches the x spine on TopMetal1. No Metal5 over DET.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402  (the kit's layers and the PCell call)
from kit import LY, nm  # noqa: E402

# ---------------------------------------------------------------------------------------------
# Device table: every size of the cell, as in spice/lc_csa.spice, lc_fb.spice and lc_sf.spice.
# A size change is made here only. MOS: PCell, W (um, total), L (um), fingers, the nets of
# (source strips, gate, drain strips), and the side of the gate contact. The strips alternate
# source, drain, source ... left to right. A strip on DET or x goes up into the zone under the
# fringe block, every other strip down to the BOTTOM channel; a gate contact goes to the side
# given. The switches and the reset device have their gates "down", so no gate stub or track of
# theirs comes near their DET or x strips.
# ---------------------------------------------------------------------------------------------
MOS = {
    # lc_csa xmamp: PMOS input device, gate area 2.4 um2 (flicker noise against the input's
    # capacitance); two fingers of 2.4 um, the drain d1 between two VDDA source strips
    "mamp": ("pmosHV", 4.8, 0.5, 2, ("VDDA", "DET", "d1"), "up"),
    # lc_csa xmcas: PMOS cascode, holds mamp's drain (d1) about 0.4 V below VDDA
    "mcas": ("pmosHV", 2.0, 0.5, 1, ("d1", "VCP", "OUT"), "up"),
    # lc_csa xmcasn: NMOS cascode of the load, w=36u l=1.5u; twelve fingers of 3 um (row height)
    "mcasn": ("nmosHV", 36.0, 1.5, 12, ("n1", "VCN", "OUT"), "up"),
    # lc_csa xmload: NMOS current source, 10 x lc_bias's unit; four fingers of 2.5 um
    "mload": ("nmosHV", 10.0, 4.0, 4, ("VSS", "VBN", "n1"), "up"),
    # lc_fb xmrst: PMOS reset switch in the VDDA well (gate RSTB, low = reset)
    # (OUT strip left, DET strip right: towards the input device and the DET spine above)
    "mrst": ("pmosHV", 0.3, 1.3, 1, ("OUT", "RSTB", "DET"), "down"),
    # lc_fb xmgsw: NMOS gain switch, twice the minimum width (a half-size dummy exists)
    "mgsw": ("nmosHV", 0.6, 0.55, 1, ("x", "GSW", "OUT"), "down"),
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
    "tvss3": ("ptap1", 1.0, 1.0, "VSS"),   # a third, after the wide cascode, for the switches (LU.b)
    "tvdda": ("ntap1", 1.0, 1.0, "VDDA"),
    "tsfo": ("ntap1", 1.0, 1.0, "SFO"),
}
# MIM capacitors (cap_cmim): W, L (um), top plate net, bottom plate net. The MIM on x stands left
# of the fringe block, its Metal5 plate on the VDDA left wall; the others stand in the MIM row.
MIM = {
    # lc_fb xcsh: shield of x to VDDA, 12 x 12 um (about 220 fF)
    "csh": (12.0, 12.0, "x", "VDDA"),
    # lc_sf xcres: SFO reservoir to VDDA, 8 x 8 um (about 96 fF)
    "cres": (8.0, 8.0, "SFO", "VDDA"),
    # lc_csa xcout: noise-bandwidth capacitor from OUT to VSS, 16 x 16 um (about 380 fF)
    "cout": (16.0, 16.0, "OUT", "VSS"),
}
# Fringe block. Fingers and spines are stacked Metal2, Metal3 and Metal4 of one net each (vias
# along the spines), 0.2 um wide at 0.42 um space: Magic's sidewall coupling is k / (s + offset)
# per um and layer (k about 41, 38 and 50 aF for Metal2, 3 and 4), about 320 aF per um of
# stacked finger gap. Each overlap was trimmed so that the extracted total, wiring and the
# devices' own strips included, meets its aim (docs/extraction.md).
C2_FINGERS, C2_OV = 4, 1.81   # x | DET field, fingers from x and DET in turn: C1 + C2 = 3.0 fF
C1_OV = 1.21                  # one OUT finger under a DET finger: C1, DET to OUT, 0.6 fF
CCR_OV = 1.18                 # one RSTB finger between two DET fingers: RSTB to DET, 0.94 fF (V_LG0)
# Channels: Metal3 tracks, one a net, from the row outward. TOP right of the block (OUT and
# RSTB lowest: they leave the block below the top wall), TOPL left of the cluster, BOTTOM below.
TOP = ["OUT", "RSTB", "SFO", "VDDA", "VSS", "GSW", "VCP", "VBP"]
TOPL = ["VBN", "VCN", "GSW"]
BOTTOM = ["VDDA", "SFO", "d1", "OUT", "n1", "VSS", "RSTB", "GSW", "GSWB", "dg"]
ZONE = ("x", "DET")   # nets with no track: joined in the zone under the block
# Metal4 links between two channels of a net: (net, from, to); the BOTTOM-TOP ones stand in the
# gap between the VDDA and SFO wells, the TOPL one beside mdgn
LINKS = [(n, "down", "up") for n in ("OUT", "RSTB", "VDDA", "SFO", "VSS", "GSW")]
LINKS_L = [("GSW", "down", "upl")]
PORTS = ["VDDA", "VSS", "DET", "OUT", "SFO", "RSTB", "GSW", "GSWB", "VBN", "VCN", "VCP", "VBP"]
# Device row, left to right, by region: p-substrate, VDDA n-well, SFO n-well. The cluster (the
# switches, then in the well the reset device and the input device) stands together under the
# block; mdgn (GSW gate) stays over 8 um away from x.
ROW = [["tvss", "mdgn", "mload", "tvss2", "mcasn", "tvss3", "mgswd", "mgsw"],
       ["mrst", "mamp", "tvdda", "mcas", "msfb", "mdgp"],
       ["msf", "tsfo"]]
CLUSTER = ["mgswd", "mgsw", "mrst", "mamp"]

# ---------------------------------------------------------------------------------------------
# Spacings the script keeps, in nm (layers: lobe_charge/layers.py)
# ---------------------------------------------------------------------------------------------
DEV_GAP = 600         # between device boxes in a region
GAPS = [1600, 7000]   # p-substrate to VDDA well; VDDA well to SFO well (PWell 1.8 um, the links)
WELL_MARGIN = 700     # n-well beyond the PCells' own boxes
WELL_DOWN = 3000      # the VDDA well's further reach down, under the BOTTOM channel
NW_NPLUS = 700        # n-well over the switches: this far above their N+ Activ (NW.d1 0.62)
TRACK_PITCH = 800     # Metal3 tracks, 0.2 wide
FW, FS, FE = 200, 420, 400   # finger width, finger space, finger end gap
SW = 300              # spine and wall width
WALL_GAP = 600        # walls to the signal spines
PITCH = FW + FS


lib, top = kit.new("lc_core")


def rect(layer, x0, y0, x1, y1):
    kit.rect(top, layer, x0, y0, x1, y1)


def sq(layer, xc, yc, half):
    kit.sq(top, layer, xc, yc, half)


def stack(x0, y0, x1, y1):
    """a Metal2-Metal4 stack (spine, wall or finger)"""
    for m in ("Metal2", "Metal3", "Metal4"):
        rect(m, x0, y0, x1, y1)


def spine(x0, y0, x1, y1):
    """a stacked spine or wall with via2 and via3 every 0.6 um along it"""
    stack(x0, y0, x1, y1)
    xc, yc = (x0 + x1) // 2, (y0 + y1) // 2
    for p in range(250, max(x1 - x0, y1 - y0) - 250 + 1, 600):
        xv, yv = (x0 + p, yc) if x1 - x0 > y1 - y0 else (xc, y0 + p)
        sq("Via2", xv, yv, 95)
        sq("Via3", xv, yv, 95)


def pcell(kind, params, name):
    return kit.pcell(lib, kind, params, name)


# ---------------------------------------------------------------------------------------------
# 1. Device row: PCells placed left to right, Activ bottoms at y = 0. Each terminal gets a via1
#    and a Metal2 stub: DET and x strips up into the zone, other strips down, gates to their side.
# ---------------------------------------------------------------------------------------------
stubs = []      # (net, x, y_end, "up" or "down"): Metal2 from y_end to the net's track or zone
m4stubs = []    # (net, x, y_end): Metal4 from y_end to the net's TOP track
dev_box, dev_top = {}, {}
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
        dev_top[name] = bb[3]
        act_top = max(b[3] for b in sh[LY["Activ"]])
        if name in TAPS:
            m1 = sh[LY["Metal1"]][0]
            xc, yc = ox + (m1[0] + m1[2]) // 2, (m1[1] + m1[3]) // 2
            sq("Via1", xc, yc, 95)
            stubs.append((net, xc, yc + 145, "down"))
        else:
            # strips: a via1 near the end that faces the strip's side, a 0.45 um Metal1 pad
            for i, st in enumerate(sh[LY["Metal1"]]):
                xc = ox + (st[0] + st[2]) // 2
                snet = nd if i % 2 else ns
                sd = "up" if snet in ZONE else "down"
                if act_top < 400:
                    ys = act_top // 2
                else:
                    ys = act_top - 200 if sd == "up" else 200
                if sd == "up":
                    rect("Metal1", xc - 105, ys - 305, xc + 105, ys + 145)
                    stubs.append((snet, xc, ys - 145, "up"))
                else:
                    rect("Metal1", xc - 105, ys - 145, xc + 105, ys + 305)
                    stubs.append((snet, xc, ys + 145, "down"))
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
                    dev_top[name] = max(dev_top[name], yc + 305)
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
        if name == CLUSTER[-1]:
            # the block's columns follow the reset device's DET strip (XH): x spine left of it,
            # DET spine between it and the input device's gate, OUT and RSTB spines beyond
            XH = [s[1] for s in stubs if s[0] == "DET" and s[3] == "up"][0]
            xs_x = XH - 100 - FS - SW               # x spine (its Metal2 line ends FS short of DET's)
            xw = xs_x - WALL_GAP - SW               # VDDA left wall
            xs_d = xs_x + SW + nm(C2_OV) + 2 * FE   # DET spine
            xs_r = xs_d + SW + nm(max(C1_OV, CCR_OV)) + 2 * FE   # OUT spine below, RSTB above
            # exits, clear of the input device's far gate pad (DET) by over 1 um
            x_e = max(xs_r + SW + 600, dev_box["mamp"][2] + 1200)
            x_o, x_r, x_v = x_e, x_e + 800, x_e + 1600
            x = max(x, x_v + 150 + 2 * DEV_GAP)     # the next device's stubs clear the exits
    regions.append((rx0, x - DEV_GAP))
    if r < len(GAPS):
        x += GAPS[r] - DEV_GAP

# ---------------------------------------------------------------------------------------------
# 2. Channels: one Metal3 track a net; the zone's Metal2 lines for x and DET
# ---------------------------------------------------------------------------------------------
track_y = {}
for side, names, y0, step in (("up", TOP, y_hi + 1000, TRACK_PITCH), ("upl", TOPL, y_hi + 1000, TRACK_PITCH),
                              ("down", BOTTOM, y_lo - 1000, -TRACK_PITCH)):
    for i, net in enumerate(names):
        track_y[(side, net)] = y0 + i * step
y_fb = y_hi + 1000 + len(TOP) * TRACK_PITCH     # the MIM row's reference
x_cl = dev_box[CLUSTER[0]][0]
stubs = [(n, xs, ye, "zone" if n in ZONE else "upl" if sd == "up" and xs < x_cl else sd)
         for n, xs, ye, sd in stubs]
y_z = max(dev_top[n] for n in CLUSTER) + 500    # the zone's lines, over every cluster pad

# ---------------------------------------------------------------------------------------------
# 3. Fringe block right above the zone
# ---------------------------------------------------------------------------------------------
nrow = max(C2_FINGERS, 4)
ys0 = y_z + 400                                 # fingers from ys0 + 200, one a PITCH
ytop = ys0 + nrow * PITCH - FS + 400            # signal spines' top
yt = ytop + WALL_GAP                            # top wall's bottom
spine(xs_x, y_z - 100, xs_x + SW, ytop)         # x, down to its zone line
spine(xs_d, y_z - 100, xs_d + SW, ytop)         # DET, down to its zone line
spine(xw, ys0, xw + SW, yt + SW)                # left wall (VDDA), clear of x's zone line
spine(xw, yt, x_v + 150, yt + SW)               # top wall, out to the VDDA exit
for i in range(C2_FINGERS):                     # C2: x and DET fingers in turn
    yf = ys0 + 200 + i * PITCH
    if i % 2 == 0:
        stack(xs_x + SW, yf, xs_d - FE, yf + FW)
    else:
        stack(xs_x + SW + FE, yf, xs_d, yf + FW)
xl, xr = xs_d + SW, xs_r                        # right field: OUT, DET, RSTB, DET fingers upward
for i, (x0, x1) in enumerate([(xr - FE - nm(C1_OV), xr), (xl, xr - FE), (xr - FE - nm(CCR_OV), xr), (xl, xr - FE)]):
    yf = ys0 + 200 + i * PITCH
    stack(x0, yf, x1, yf + FW)
y_o1, y_r0 = ys0 + 200 + FW + FS // 2, ys0 + 200 + 2 * PITCH - FS // 2
spine(xs_r, ys0, xs_r + SW, y_o1)               # OUT spine, beside the OUT finger
spine(xs_r, y_r0, xs_r + SW, ytop)              # RSTB spine, beside the RSTB finger
# exits to the right on Metal4, then down or up to the TOP tracks
for net, xe, ye in (("OUT", x_o, ys0 + 300), ("RSTB", x_r, ytop - 250)):
    rect("Metal4", xs_r, ye - 100, xe + 100, ye + 100)
    m4stubs.append((net, xe, ye))
m4stubs.append(("VDDA", x_v, yt + SW // 2))

# MIM on x: left of the x spine, its own Metal5 plate tied to the left wall by via4s, its top
# plate out to an island on the x spine on TopMetal1
w, l, tnet, bnet = MIM["csh"]
g, sh, bb = pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, "csh")
xsc = xs_x + SW // 2
mx0, my0 = xsc - 310 - 300 - 600 - nm(w), y_z + 200     # plate 0.3 um left of the island
top.add(gdstk.Reference(g, (mx0 / 1000, my0 / 1000)))
# an apron of its VDDA Metal5 plate, 2 um out on the three sides away from the island, under the
# fringe of x's TopMetal1 and MIM plate, which would otherwise reach the substrate (VSS)
pb = [b for b in sh[LY["Metal5"]]][0]
rect("Metal5", mx0 + pb[0] - 2000, my0 + pb[1] - 2000, mx0 + pb[2], my0 + pb[3] + 2000)
yi = min(my0 + nm(l) // 2, (y_z + ytop) // 2)   # the island on the x spine, whatever the MIM's height
sq("Via4", xsc, yi, 95)
sq("Metal5", xsc, yi, 310)
sq("TopVia1", xsc, yi, 210)
rect("TopMetal1", mx0 + 370, yi - 820, xsc + 820, yi + 820)   # TM1.a 1.64
for yv in range(max(my0 - 600, ys0) + 300, min(my0 + nm(l) + 600, yt + SW) - 300 + 1, 600):   # on the wall
    sq("Via4", xw + SW // 2, yv, 95)

# ---------------------------------------------------------------------------------------------
# 4. MIM row: right of the links; bottom plate down through a Metal5 tab, top plate through a
#    TopMetal1 tab to a Metal5 island; Metal4 stubs down to the TOP tracks
# ---------------------------------------------------------------------------------------------
xl0 = regions[1][1] + WELL_MARGIN + 600      # Metal4 links between the channels (section 5)
x = max(x_v, xl0 + len(LINKS) * TRACK_PITCH) + 2000
for name, (w, l, tnet, bnet) in MIM.items():
    if name == "csh":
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

# ---------------------------------------------------------------------------------------------
# 5. Stubs, links, tracks and the zone's lines
# ---------------------------------------------------------------------------------------------
span = {}
for net, xs, ye, side in stubs:
    ty = y_z if side == "zone" else track_y[(side, net)]
    rect("Metal2", xs - 100, min(ye, ty - 145), xs + 100, max(ye, ty + (100 if side == "zone" else 145)))
    if side != "zone":
        sq("Via2", xs, ty, 95)
    span.setdefault((side, net), []).append(xs)
for net, xs, ye in m4stubs:
    ty = track_y[("up", net)]
    rect("Metal4", xs - 100, min(ye, ty) - 145, xs + 100, max(ye, ty) + 145)
    sq("Via3", xs, ty, 95)
    span.setdefault(("up", net), []).append(xs)
links = [(n, s0, s1, xl0 + i * TRACK_PITCH) for i, (n, s0, s1) in enumerate(LINKS)]
links += [(n, s0, s1, dev_box["mdgn"][0] - DEV_GAP // 2) for n, s0, s1 in LINKS_L]
for net, s0, s1, xs in links:
    yb, yu = track_y[(s0, net)], track_y[(s1, net)]
    rect("Metal4", xs - 100, yb - 145, xs + 100, yu + 145)
    sq("Via3", xs, yb, 95)
    sq("Via3", xs, yu, 95)
    span[(s0, net)].append(xs)
    span[(s1, net)].append(xs)
    m4stubs.append((net, xs, yu))
span[("zone", "x")].append(xs_x + SW - 100)
span[("zone", "DET")].append(xs_d + 100)
labelled = set()
for (side, net), xs in sorted(span.items()):
    x0, x1 = min(xs) - 100, max(xs) + 100
    if side != "zone":
        x0, x1 = x0 - 50, max(x1 + 50, x0 + 750)   # Metal3 area 0.144 um2
    ty, m = (y_z, 10) if side == "zone" else (track_y[(side, net)], 30)
    top.add(gdstk.rectangle((x0 / 1000, (ty - 100) / 1000), (x1 / 1000, (ty + 100) / 1000), layer=m))
    if net in PORTS and net not in labelled and (side in ("down", "zone") or ("down", net) not in span):
        labelled.add(net)
        top.add(gdstk.rectangle((x0 / 1000, (ty - 100) / 1000), ((x0 + 400) / 1000, (ty + 100) / 1000),
                                layer=m, datatype=2))
        top.add(gdstk.Label(net, ((x0 + 200) / 1000, ty / 1000), layer=m, texttype=25))
missing = set(PORTS) - labelled
if missing or set(k for k in span if k[0] != "zone") != set(k for k in track_y if k in span) or \
        any(k not in span for k in track_y):
    raise SystemExit(f"ports or tracks without a connection: {missing}")

# ---------------------------------------------------------------------------------------------
# 6. Wells and thick gate oxide
# ---------------------------------------------------------------------------------------------
def boxes(names):
    bs = [dev_box[n] for n in names]
    return min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs)


v = boxes(ROW[1])
# VDDA well under its devices and the block, and over the switches (from NW_NPLUS above their
# N+ Activ) under the zone and the block: DET and x see VDDA, not the substrate
rect("NWell", v[0] - WELL_MARGIN, v[1] - WELL_MARGIN - WELL_DOWN, max(v[2], x_v + 150) + WELL_MARGIN,
     yt + SW + WELL_MARGIN)
rect("NWell", min(x_cl, xsc - 310 - 300 - 600 - 4000 - 600), max(MOS[n][1] / MOS[n][3] for n in CLUSTER[:2]) * 1000 + NW_NPLUS,
     v[0], yt + SW + WELL_MARGIN)
s = boxes(ROW[2])
rect("NWell", s[0] - WELL_MARGIN, s[1] - WELL_MARGIN, s[2] + WELL_MARGIN, s[3] + WELL_MARGIN)
a = boxes(sum(ROW, []))
rect("ThickGateOx", a[0] - 300, min(a[1], y_lo) - 300, a[2] + 300, max(a[3], y_hi) + 300)


# the script's own check: Metal2 stubs of different nets on one side, and Metal4 stubs, apart
for lst in [[t for t in stubs if t[3] == sd] for sd in ("up", "upl", "down", "zone")] + [m4stubs]:
    for i, t1 in enumerate(lst):
        for t2 in lst[i + 1:]:
            if t1[0] != t2[0] and abs(t1[1] - t2[1]) < 410:
                raise SystemExit(f"stubs of {t1[0]} and {t2[0]} too close at x = {t1[1] / 1000} um")

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lc_core.gds"
kit.write(lib, top, out, sys.argv[2] if len(sys.argv) > 2 else None)
