"""lipsa_core layout: the Lipsa LNA core drawn from the IHP SG13G2 kit's PCells (library SG13_dev).

Draws cg_pair, mirrors and cs_inv device by device, places the bias block, its test band and the
test mux drawn by layout/periphery.py, wires the five blocks as cells/lipsa_core.spice and labels
the core's ports (vdd vss vddd rfin rfout iref tmon tm tmb sel0..sel5 selb0..selb5) on metal in
the top cell.

    $PYTHON_EXE layout/lipsa_core.py           writes build/layout/lipsa_core.gds (cell lipsa_core),
                                               its electromigration record lipsa_core.em.json and
                                               the macro's abstract lipsa_core.lef beside it
    $PYTHON_EXE layout/lipsa_core.py --png     also writes doc/lipsa_core_layout.png

Every conductor that carries DC is entered in the record by the call that draws it (its layers and
widths, or its cuts, and the device currents through it; lipsa/em.py judges it). Source/drain
columns are strapped as far as their current needs (STRAPS).

Floorplan (x to the right, y up):

    +-----------+---------------------------------+----------------------------+
    |           |  C2 (top plate x, bottom gp2)   Rb   bias test band          |
    |   C1      |  vdd ======================================== vdd pin ->     |
    |  TM1 = in |  [Mp1 | Mp2 x12 | P mirror row | Mp5]       | shifter, mux   -> logic pins
    |  M5 = x   |   channel: gp sp | out bus, RF | gn sn  -> snubber |  6 ch. -> rfout
    |  RFIN on  |  [Mn1 | Mn2 x12 | N mirror row | Mn5]       node tracks      |
    |  the left |  vss ======================================== vss pin ->     |
    |  edge     |  bias lines (Metal3 tracks)                                   |
    |           |  bias block (mirrored), pins on its top edge        -> iref   |
    +-----------+---------------------------------------------------------------+

The input's two paths leave C1 side by side: in (TopMetal1) to the common-gate column, x (Metal5)
to the inverter's gates and on to C2. The output collects on one Metal3 bus in the channel, where
every inverter unit pair and both cascodes meet it, and leaves on TopMetal2 to the right edge,
away from the input. The test mux stands at that edge beside the snubber, its sensed nodes' R_iso
heads along its lower edge just under the RFOUT bus (RFOUT's own channel takes the bus straight
down); its logic pins leave at the right edge over it, and the bias block's test band (the
branches' references and the RFOUT replica) stands over it across the vdd strap.

Each schematic device is its own PCell instance with the schematic's w, l and ng (the kit's PSP
card carries a fixed gate resistance per instance; LVS merges the parallel units again). A MIM
larger than the kit's 5625 um2 (MIM.g) would be drawn as equal parallel parts.
"""
import os
import re
import sys
from collections import namedtuple

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import periphery as blocks  # noqa: E402  the bias and mux blocks; loads the kit's library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = blocks.TECH

GDS = os.path.join(ROOT, "build/layout/lipsa_core.gds")
PNG = os.path.join(ROOT, "doc/lipsa_core_layout.png")


# ---------------------------------------------------------------------------------------------
# Device sizes: each line mirrors the cell file named beside it (w and l in um, n instances)
# ---------------------------------------------------------------------------------------------
Mos = namedtuple("Mos", "pcell n w l ng")
Cap = namedtuple("Cap", "n w l")
Res = namedtuple("Res", "pcell w l")

# cells/cg_pair.spice
MN1 = Mos("nmosHV", 3, 22.5, 0.45, 3)  # XMn1a-c    CG NMOS, gp <- in
MP1 = Mos("pmosHV", 4, 60, 0.40, 6)     # XMp1a-d    CG PMOS, gn <- in, own n-well on in
MP3 = Mos("pmosHV", 4, 36, 0.40, 3)     # XMp3a-d    P mirror reference (diode on gp)
MN3 = Mos("nmosHV", 4, 30, 0.45, 3)     # XMn3a-d    N mirror reference (diode on gn)
# cells/mirrors.spice
MP4 = Mos("pmosHV", 8, 36, 0.40, 3)     # XMp4a-h    P mirror output, sp
MP5 = Mos("pmosHV", 1, 192, 0.40, 24)   # XMp5       P cascode, sp -> out
MN4 = Mos("nmosHV", 8, 30, 0.45, 3)     # XMn4a-h    N mirror output, sn
MN5 = Mos("nmosHV", 1, 240, 0.45, 24)   # XMn5       N cascode, out -> sn
# cells/cs_inv.spice
MN2 = Mos("nmosHV", 12, 30, 0.45, 3)    # XMn2a-l    inverter NMOS, gate x
MP2 = Mos("pmosHV", 12, 60, 0.40, 6)    # XMp2a-l    inverter PMOS, gate gp2
# Source/drain straps: Metal1 width, Metal2 width (um) and the unit's design current (mA: the
# highest of the specification's ranges, ff, 3.6 V, 105 C, op bench). A column gathers its
# current along the finger, so its strap runs from the edge where the current leaves only as far
# in as the PCell's 0.16 um of Metal1 cannot carry it alone (FAR_END); each strap is as narrow as
# the current at that edge allows with margin. A strap's Metal2 beside the next column's adds
# drain-source capacitance: 0.57 um straps over every whole finger put 0.34 pF more on out and
# 70 fF more on in and cost 0.25 dB of gain at 880 MHz. Mp1's columns (0.12 mA at most) need none,
# nor the cascodes' end columns. Dummies carry no current.
STRAPS = {"XMn2": (0.36, 0.57, 1.2),   # inner columns 0.8 mA
          "XMp2": (0.21, 0.28, 1.2),   # 0.4 mA
          "XMn1": (0.21, 0.20, 0.48),  # 0.32 mA
          "XMp1": (0.21, 0.20, 0.36),
          "XMp3": (0.21, 0.20, 0.36), "XMp4": (0.21, 0.20, 0.36),     # 0.24 mA
          "XMn3": (0.21, 0.20, 0.36), "XMn4": (0.21, 0.20, 0.36),
          "XMp5": (0.21, 0.20, 2.85), "XMn5": (0.21, 0.20, 2.85)}     # 0.24 mA
FAR_END = 0.12              # mA that a PCell column carries alone where its strap stops (Metal1:
                            # 0.75 of 1 mA/um over 0.16 um)
C1 = Cap(6, 74, 74)                     # XC1a-f     in (top plate) -> x
C2 = Cap(3, 66, 66)                     # XC2a-c     x (top plate) -> gp2
RF = Res("rppd", 2, 8.2)                # XRF        out -> x
RB = Res("rhigh", 0.5, 5)               # XRb        vbp2 -> gp2
RSN = Res("rppd", 4, 1.2)               # XRsn       out -> sn1
CSN = Cap(1, 19, 19)                # XCsn       sn1 (top plate) -> vss

# ---------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype) and the kit's rules used for drawn vias
# ---------------------------------------------------------------------------------------------
LY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
      "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
      "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
      "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
      "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut between METALS[i] and METALS[i+1]: (layer, size, space, enclosure below, enclosure above)
CUTS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05),
        ("Via3", 0.19, 0.29, 0.05, 0.05), ("Via4", 0.19, 0.29, 0.05, 0.05),
        ("TopVia1", 0.42, 0.42, 0.10, 0.42), ("TopVia2", 0.90, 1.06, 0.50, 0.50)]

layout = pya.Layout()
layout.dbu = 0.001


# ---------------------------------------------------------------------------------------------
# Drawing functions
# ---------------------------------------------------------------------------------------------
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LY[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(LY[layer][0], 25)).insert(pya.DText(text, x, y))


TERMINALS = {"nmosHV": lambda p: p["ng"] + 1, "pmosHV": lambda p: p["ng"] + 1, "rppd": lambda p: 2,
             "rhigh": lambda p: 2, "ptap1": lambda p: 1, "ntap1": lambda p: 1, "cmim": lambda p: 0}


def pcell(parent, name, x, y, rot=0, **params):
    """Place one kit PCell with its origin at (x, y); a PCell that failed inside KLayout still
    returns a partial cell, so its Metal1 terminals are counted (raise, never sys.exit)."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev")
    terminals = pya.Region(cell.begin_shapes_rec(layout.layer(*LY["Metal1"]))).merged().count()
    wanted = TERMINALS[name](params)
    if terminals < wanted:
        raise RuntimeError(f"{name} {params} drew {terminals} Metal1 terminals, not {wanted}")
    if name == "cmim" and pya.Region(cell.begin_shapes_rec(layout.layer(*LY["TopMetal1"]))).is_empty():
        raise RuntimeError(f"cmim {params} drew no top plate")
    parent.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, x, y)))
    return cell


def shapes_of(cell, layer, dx, dy):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LY[layer]))).merged()
    boxes = [p.bbox().to_dtype(layout.dbu).moved(dx, dy) for p in region.each()]
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


def cut_array(cell, layer, size, space, x1, y1, x2, y2):
    """Fill a box with square cuts on a 5 nm grid, centred; at least one cut. Returns the cuts' lower
    left corners."""
    nx = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    ny = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        raise RuntimeError(f"{layer}: box {x2 - x1:.3f} x {y2 - y1:.3f} is smaller than one cut")
    x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
    corners = []
    for i in range(nx):
        for j in range(ny):
            xa, ya = x0 + i * (size + space), y0 + j * (size + space)
            box(cell, layer, xa, ya, xa + size, ya + size)
            corners.append((xa, ya))
    return corners


def snap(v, grid=0.005):
    return round(round(v / grid) * grid, 4)


def via(cell, x1, y1, x2, y2, bottom, top):
    """A via stack over one box from metal `bottom` to metal `top`: every metal between drawn over
    the box, and each cut level filled, kept inside its metals' enclosures. Returns the cuts drawn,
    {cut layer: [lower left corners]}, for the electromigration record."""
    i, j = METALS.index(bottom), METALS.index(top)
    for k in range(i, j + 1):
        box(cell, METALS[k], x1, y1, x2, y2)
    drawn = {}
    for k in range(i, j):
        layer, size, space, enc_lo, enc_hi = CUTS[k]
        enc = max(enc_lo, enc_hi)
        drawn[layer] = cut_array(cell, layer, size, space, x1 + enc, y1 + enc, x2 - enc, y2 - enc)
    return drawn


def counts(drawn, x1=None, x2=None):
    """{cut layer: number of cuts} of a via() stack, or of those of its cuts whose corner lies from
    x1 to x2 (the cuts under one unit of a long rail)."""
    lo = -1e9 if x1 is None else x1
    hi = 1e9 if x2 is None else x2
    out = {layer: sum(1 for xa, _ in cuts if lo <= xa < hi) for layer, cuts in drawn.items()}
    if not all(out.values()):
        raise RuntimeError(f"via stack: no cut of {[k for k, v in out.items() if not v]} from {x1} to {x2}")
    return out


# ---------------------------------------------------------------------------------------------
# Electromigration record (layout/periphery.py): every conductor that carries DC, as it is drawn,
# with the device currents through it; written beside the GDS (build/layout/lipsa_core.em.json)
# for the em bench (lipsa/em.py)
# ---------------------------------------------------------------------------------------------
EM = blocks.EmRecord()
EM_JSON = os.path.join(ROOT, "build/layout/lipsa_core.em.json")



# ---------------------------------------------------------------------------------------------
# One MOS unit with its straps
# ---------------------------------------------------------------------------------------------
# Offsets outward from the Activ edge (um). Source side: straps and a source bar; drain side:
# straps, a drain bar, then the poly bar joining the fingers with its contacts under a Metal1
# gate strip. A column carries up to 2/ng of its unit's current (Mn2's inner columns ~0.78 mA at
# 3.6 V): the PCell's 0.16 um of Metal1 alone would carry ~4.9 mA/um against the kit's 1 mA/um.
# So the columns are strapped (STRAPS): Metal1 widened, Metal2 over it, Via1 cuts all along the
# finger, on to the bars (Metal1 and Metal2 with Via1 along them), which carry the unit's current.
SRC_BAR = (0.30, 1.10)
DRN_BAR = (0.30, 1.10)
POLY_BAR = (1.45, 1.85)
GATE_STRIP = (1.50, 1.80)
TAP = (1.40, 2.40)           # a tap row beyond a source rail (Activ of ptap1/ntap1)
STRAP_SPACE = 0.26           # Metal2 strap to strap (M2 0.24 um beside a line wider than 0.39 um)
Unit = namedtuple("Unit", "x1 x2 y1 y2 src sbar dbar gstrip fingers name")


def span(edge, direction, a, b):
    """The y interval from a to b outward of an edge (direction +1 up, -1 down)."""
    return (edge + a, edge + b) if direction > 0 else (edge - b, edge - a)


def hbox(cell, layer, x1, x2, ys):
    box(cell, layer, x1, ys[0], x2, ys[1])
    return pya.DBox(x1, ys[0], x2, ys[1])


def mos(cell, m, x, y, src, name, reach=0.0, dbar=DRN_BAR):
    """One unit of size m with its Activ's lower left at (x, y); src = "bottom" or "top" is the side
    of the source straps (reach: how much farther out its source bar reaches, to meet a row's rail);
    drains and gate go to the other side, the drain bar at dbar, the poly bar and gate strip beyond.
    name: the unit's instance in the schematic ("cs_inv.XMn2a") for the electromigration record, or
    None for a dummy (no current)."""
    sb = (SRC_BAR[0], SRC_BAR[1] + reach)
    pb = (dbar[1] + POLY_BAR[0] - DRN_BAR[1], dbar[1] + POLY_BAR[1] - DRN_BAR[1])
    gs = (dbar[1] + GATE_STRIP[0] - DRN_BAR[1], dbar[1] + GATE_STRIP[1] - DRN_BAR[1])
    dev = pcell(cell, m.pcell, x, y, w=f"{m.w:g}u", l=f"{m.l:g}u", ng=m.ng)
    activ = shapes_of(dev, "Activ", x, y)[0]
    if abs(activ.width() - act_width(m)) > 0.001:
        raise RuntimeError(f"{m}: Activ {activ.width():.3f} um wide, placement assumed {act_width(m):.3f}")
    cols = shapes_of(dev, "Metal1", x, y)
    if len(cols) != m.ng + 1:
        raise RuntimeError(f"{m}: {len(cols)} Metal1 columns")
    fingers = shapes_of(dev, "GatPoly", x, y)
    sources, drains = cols[0::2], cols[1::2]
    s_edge, s_dir = (activ.bottom, -1) if src == "bottom" else (activ.top, 1)
    d_edge, d_dir = (activ.top, 1) if src == "bottom" else (activ.bottom, -1)
    strap = STRAPS.get(re.sub(r"[a-z]?$", "", name.split(".")[-1])) if name else None
    if strap and strap[1] > cols[1].left - cols[0].left - STRAP_SPACE + 1e-6:
        raise RuntimeError(f"{name}: a {strap[1]} um strap leaves less than {STRAP_SPACE} um to the next")
    shares = blocks.column_shares(m.ng)
    for k, c in enumerate(cols):
        edge, direction, far = (s_edge, s_dir, sb[1]) if k % 2 == 0 else (d_edge, d_dir, dbar[1])
        hbox(cell, "Metal1", c.left - 0.1, c.right + 0.1, span(edge, direction, 0, far))
        col = blocks.Column(c)
        # the strap: from the edge where the column's current leaves, in to where Metal1 alone
        # carries what the finger has gathered (the far end, `bare` um, Metal1 alone)
        bare = activ.height() * FAR_END / (strap[2] * shares[k]) if strap else activ.height()
        if bare < activ.height() - 0.8:
            y1, y2 = activ.bottom, activ.top
            y1, y2 = (y1, y2 - bare) if edge == activ.bottom else (y1 + bare, y2)
            col.strap(lambda layer, *b: box(cell, layer, *b), snap(y1), snap(y2), *strap[:2],
                      m2_to=edge + direction * far)
        if name:
            col.record(EM, f"{name} {('source', 'drain')[k % 2]} column {k}", [(name, shares[k])])
    # the bars: Metal1 and Metal2 with Via1 along them, each carrying its unit's whole current
    sbar = hbox(cell, "Metal1", sources[0].left - 0.1, sources[-1].right + 0.1, span(s_edge, s_dir, *sb))
    via(cell, sbar.left, sbar.bottom, sbar.right, sbar.top, "Metal1", "Metal2")
    ys = span(d_edge, d_dir, *dbar)
    dbar = hbox(cell, "Metal1", drains[0].left - 0.1, drains[-1].right + 0.1, ys)
    via(cell, dbar.left, dbar.bottom, dbar.right, dbar.top, "Metal1", "Metal2")
    if name:
        for kind, b in (("source", sbar), ("drain", dbar)):
            EM.wire(f"{name} {kind} bar", [("Metal1", b.height()), ("Metal2", b.height())], [(name, 1)])
    # gate: the fingers run on past the drain bar (under it, no contact) into one poly bar,
    # contacted all along under a Metal1 gate strip
    for f in fingers:
        hbox(cell, "GatPoly", f.left, f.right, span(d_edge, d_dir, 0, pb[1]))
    pbar = hbox(cell, "GatPoly", fingers[0].left, fingers[-1].right, span(d_edge, d_dir, *pb))
    gstrip = hbox(cell, "Metal1", pbar.left, pbar.right, span(d_edge, d_dir, *gs))
    cut_array(cell, "Cont", 0.16, 0.20, pbar.left + 0.07, pbar.bottom + 0.07,
              pbar.right - 0.07, pbar.top - 0.07)
    return Unit(activ.left, activ.right, activ.bottom, activ.top, src, sbar, dbar, gstrip, fingers, name)


def tie_dummy(cell, u, outer):
    """Dummy unit: gate, drain and source joined by Metal1 on its outer side (to the rail), so LVS
    sees a shorted device and drops it; it keeps the array's edge conditions for the end units."""
    x1, x2 = (u.x1 - 0.9, u.x1 - 0.35) if outer == "left" else (u.x2 + 0.35, u.x2 + 0.9)
    ys = [u.sbar.bottom, u.sbar.top, u.dbar.bottom, u.dbar.top, u.gstrip.bottom, u.gstrip.top]
    box(cell, "Metal1", x1, min(ys), x2, max(ys))
    for b in (u.sbar, u.dbar, u.gstrip):
        box(cell, "Metal1", min(b.left, x1), b.bottom, max(b.right, x2), b.top)


def centroid_order(n_ref, n_out):
    """1-D common-centroid order of a mirror's reference (R) and output (O) units, mirror-symmetric
    about the row's centre, references spread evenly: first-order gradients along the row cancel
    in the ratio. 4 + 12 gives O O R O O O R O | O R O O O R O O."""
    n = n_ref + n_out
    if n % 2 or n_ref % 2:
        raise RuntimeError(f"mirror row {n_ref} + {n_out}: even counts needed for a symmetric row")
    half, r = n // 2, n_ref // 2
    left = ["O"] * half
    for k in range(r):
        left[int((k + 0.5) * half / r)] = "R"
    return left + left[::-1]


def bridge(cell, layer, a, b):
    """Join two boxes in a row (same y band) by a box between them."""
    box(cell, layer, a.right - 0.01, max(a.bottom, b.bottom), b.left + 0.01, min(a.top, b.top))


def jog(cell, b, y_to, width=1.0, x=None):
    """A Metal2 jog from a unit's drain bar b (Metal1 and Metal2) to height y_to; returns its box."""
    xc = (b.left + b.right) / 2 if x is None else x
    x1, x2 = snap(xc - width / 2), snap(xc + width / 2)
    box(cell, "Metal2", x1, min(b.bottom, y_to), x2, max(b.top, y_to))
    return pya.DBox(x1, min(b.bottom, y_to), x2, max(b.top, y_to))


# ---------------------------------------------------------------------------------------------
# The transistor band: P band over N band with the routing channel between (y = 0 at the N
# actives' drain edge, y = CH at the P actives' drain edge). Every unit turns its drains and gate
# to the channel and its source to the rail on the band's outer side.
# ---------------------------------------------------------------------------------------------
CH = max(15.0, snap(RF.l + 6.6))   # channel height: RF stands in it, between x and the out bus
N_TRK = (2.3, 3.5)          # N side: sn (mirror region), gn (CG and CS regions)
OUT_BUS = (4.1, CH - 4.1)   # out: Metal3, 6.8 um (Mp2/Mn2 drains meet it unit by unit)
P_TRK = (CH - 3.5, CH - 2.3)  # P side: sp (mirror region), gp (CG and CS regions)
RAIL_M1 = (0.30, 5.0)       # a source rail's Metal1, outward of the rail edge; its tap under it
RAIL_UP = (4.0, 8.4)        # the supply strap above it, Metal2 + Metal3 (17 mA), via1 on the overlap
CASC_DBAR = (0.30, 2.30)    # cascode drain bars: 2 um of Metal1..Metal4 carry the cascode current
GP_LINE = (CH - 1.25, CH - 0.2)   # gp's Metal3 line over the P mirror row's drain bars (reference units)
GN_LINE = (0.2, 1.25)             # gn's over the N row's
JOG_CS = (1.2, 1.7)         # inverter drain jogs: 1.2 um of Metal2, landing 1.7 um deep on the bus
                            # (6 Via2 cuts for ~1.2 mA)
UNIT_GAP = 1.2              # Activ to Activ inside a row


def tap_row(cell, kind, x1, x2, y1):
    """A ptap1/ntap1 strip (1 um tall: ntap1 >= 1 um, NBL.a) from x1 to x2, Activ bottom at y1."""
    pcell(cell, kind, x1, y1, w=f"{snap(x2 - x1):g}u", l="1u")


def merged(cell, layer, boxes, close=0.45):
    """Draw the union of boxes on one layer, closing gaps under 2 x close (TGO.e: 0.86 um)."""
    region = pya.Region()
    for b in boxes:
        region.insert(b.to_itype(layout.dbu))
    c = int(round(close / layout.dbu))
    cell.shapes(layout.layer(*LY[layer])).insert(region.sized(c).sized(-c).merged())


def row_tgo(units):
    """ThickGateOx over neighbouring units and their gate bars (the PCell's own marker stops at
    the device): one rectangle from the units' markers to just past the poly bars."""
    x1 = min(u.x1 for u in units) - 0.62
    x2 = max(u.x2 for u in units) + 0.62
    ys = [u.y1 - 0.62 for u in units] + [u.y2 + 0.62 for u in units]
    ys += [u.gstrip.bottom - 0.1 for u in units] + [u.gstrip.top + 0.1 for u in units]
    return pya.DBox(x1, min(ys), x2, max(ys))


def height(m):
    return m.w / m.ng


def act_width(m):
    """Activ width of the kit's MOS PCell: 0.38 um of contact column per finger beside the gate."""
    return (m.l + 0.38) * m.ng + 0.3


def names(block, inst, n):
    """The schematic's unit names, left to right: cg_pair, XMn1, 3 -> cg_pair.XMn1a .. XMn1c."""
    return [f"{block}.{inst}{chr(ord('a') + i)}" for i in range(n)]


def on(units):
    """Each unit's whole current, for the record."""
    return [(u.name, 1) for u in units]


def draw_band():
    """All MOS units of cg_pair, mirrors and cs_inv, RF, and their channel wiring. Returns the cell,
    its ports {net: (layer, DBox)} in the cell's own coordinates, and the units whose sources feed
    each supply rail {net: [(name, x1, x2)]}, for the record of the rails' stacks in the top cell."""
    cell = layout.create_cell("lipsa_band")
    ports = {}
    tgo = []
    on_rail = {"vdd": [], "vss": []}
    # rails lie beyond the tallest unit of each band; shorter units reach them with longer straps
    edge_p = max(height(m) for m in (MP1, MP2, MP3, MP4, MP5))
    edge_n = max(height(m) for m in (MN1, MN2, MN3, MN4, MN5))
    eP, eN = CH + edge_p, -edge_n

    def row(m, xs, band, unit_names):
        if band == "P":
            return [mos(cell, m, x, CH, "top", n, reach=edge_p - height(m)) for x, n in zip(xs, unit_names)]
        return [mos(cell, m, x, -height(m), "bottom", n, reach=edge_n - height(m))
                for x, n in zip(xs, unit_names)]

    def join_gates(units):
        for a, b in zip(units, units[1:]):
            bridge(cell, "Metal1", a.gstrip, b.gstrip)

    def drain_jog(u, y_to, trk, width=1.0, x=None):
        """A unit's drain jog (Metal2) down or up to a Metal3 track or bus, Via2 where it lands."""
        j = jog(cell, u.dbar, y_to, width=width, x=x)
        v = via(cell, j.left, trk[0], j.right, trk[1], "Metal2", "Metal3")
        EM.wire(f"{u.name} drain jog", [("Metal2", width)], on([u]))
        EM.stack(f"{u.name} drain jog's landing", counts(v), on([u]))
        return j

    # ---- CG column -------------------------------------------------------------------------
    # Mp1 (P band) over Mn1 (N band), beside in's TopMetal1 strip. Mp1's n-well is on in: it holds
    # only Mp1's units and their ntap, since its capacitance loads the input. Both drains face the
    # channel: Mn1's rise to gp on the P side, Mp1's fall to gn on the N side, between each other.
    X_VBN, X_VBP = (0.0, 1.0), (2.0, 3.0)   # Metal4 bias lines down to the bias block
    X_IN = (3.6, 6.6)                       # in: TopMetal1 strip and its stacks
    x_cg = X_IN[1] + 0.8
    pitch1 = act_width(MP1) + UNIT_GAP
    mp1 = row(MP1, [x_cg + i * pitch1 for i in range(MP1.n)], "P", names("cg_pair", "XMp1", MP1.n))
    if MN1.n > MP1.n - 1:
        raise RuntimeError("Mn1's drains rise between Mp1's: at most MP1.n - 1 units")
    x_jp1 = [(u.dbar.left + u.dbar.right) / 2 for u in mp1]
    x_jn1 = [(a + b) / 2 for a, b in zip(x_jp1, x_jp1[1:])][:MN1.n]
    mn1 = row(MN1, [snap(x - act_width(MN1) / 2 - 0.4) for x in x_jn1], "N", names("cg_pair", "XMn1", MN1.n))
    join_gates(mp1)
    join_gates(mn1)
    tgo += [row_tgo(mp1), row_tgo(mn1)]
    # in: Mp1's source rail with its ntap, Mn1's source bars joined over their whole height, both
    # Metal1 and Metal2 (joined by the units' bars), run left to in's stacks; each carries I1
    rail = hbox(cell, "Metal1", X_IN[0], mp1[-1].sbar.right, (eP + RAIL_M1[0], eP + 2.37))
    box(cell, "Metal2", rail.left, rail.bottom, rail.right, rail.top)
    EM.wire("in: Mp1's source rail", [("Metal1", rail.height()), ("Metal2", rail.height())], on(mp1))
    tap_row(cell, "ntap1", mp1[0].x1, mp1[-1].x2, eP + TAP[0])
    box(cell, "NWell", mp1[0].x1 - 0.62, CH - 0.62, mp1[-1].x2 + 0.62, eP + TAP[1] + 0.24)
    sb = mn1[0].sbar
    box(cell, "Metal1", X_IN[0], sb.bottom, mn1[-1].sbar.right, sb.top)
    box(cell, "Metal2", X_IN[0], sb.bottom, mn1[-1].sbar.right, sb.top)
    EM.wire("in: Mn1's source bars joined", [("Metal1", sb.height()), ("Metal2", sb.height())], on(mn1))
    v = via(cell, X_IN[0], eP + 0.3, X_IN[1], eP + 3.3, "Metal1", "TopMetal1")
    EM.stack("in: stack onto Mp1's source rail", counts(v), on(mp1))
    v = via(cell, X_IN[0], sb.bottom, X_IN[1], sb.bottom + 3.0, "Metal1", "TopMetal1")
    EM.stack("in: stack onto Mn1's source bars", counts(v), on(mn1))
    ports["in"] = ("TopMetal1", hbox(cell, "TopMetal1", X_IN[0], X_IN[1], (sb.bottom, eP + 3.3)))
    EM.wire("in: TopMetal1 strip from Mn1 to Mp1", [("TopMetal1", X_IN[1] - X_IN[0])], on(mn1))
    # drains: Mp1 -> gn (Metal3 track on the N side), Mn1 -> gp (Metal3 track on the P side)
    jp1 = [drain_jog(u, N_TRK[0], N_TRK, x=x) for u, x in zip(mp1, x_jp1)]
    jn1 = [drain_jog(u, P_TRK[1], P_TRK, x=x) for u, x in zip(mn1, x_jn1)]
    # gates: vbp (Mp1) and vbn (Mn1) strips run left to their Metal4 lines
    g = mp1[0].gstrip
    hbox(cell, "Metal1", X_VBP[0], g.left, (g.bottom, g.top))
    via(cell, X_VBP[0], CH - 2.0, X_VBP[1], CH - 1.0, "Metal1", "Metal4")
    g = mn1[0].gstrip
    hbox(cell, "Metal1", X_VBN[0], g.left, (g.bottom, g.top))
    via(cell, X_VBN[0], 1.0, X_VBN[1], 2.0, "Metal1", "Metal4")

    # ---- CS region: Mp2 units over Mn2 units, column by column -------------------------------
    # Each Mp2 unit's drain falls, and the Mn2 unit's under it rises, to the out bus: each pair's
    # current crosses the bus where it enters, so the bus carries little DC along its length.
    X_RF = mp1[-1].x2 + 1.5                  # RF stands in the channel, left of the units
    x_cs = X_RF + RF.w + 3.4
    pitch2 = max(act_width(MP2), act_width(MN2)) + UNIT_GAP
    mp2 = row(MP2, [x_cs + i * pitch2 + (pitch2 - act_width(MP2)) / 2 for i in range(MP2.n)], "P",
              names("cs_inv", "XMp2", MP2.n))
    mn2 = row(MN2, [x_cs + i * pitch2 + (pitch2 - act_width(MN2)) / 2 for i in range(MN2.n)], "N",
              names("cs_inv", "XMn2", MN2.n))
    join_gates(mp2)
    join_gates(mn2)
    tgo += [row_tgo(mp2), row_tgo(mn2)]
    bus_h = OUT_BUS[1] - OUT_BUS[0]
    for k, (up, dn) in enumerate(zip(mp2, mn2)):
        drain_jog(up, OUT_BUS[1] - JOG_CS[1], (OUT_BUS[1] - JOG_CS[1], OUT_BUS[1]), width=JOG_CS[0])
        drain_jog(dn, OUT_BUS[0] + JOG_CS[1], (OUT_BUS[0], OUT_BUS[0] + JOG_CS[1]), width=JOG_CS[0])
        # across the bus from the P unit's landing to the N unit's, and along it: the running sum
        # of the P units' currents less the N units' (each pair nearly cancels)
        for u in (up, dn):
            EM.wire(f"out bus across, at {u.name}", [("Metal3", JOG_CS[0])], on([u]))
        EM.wire(f"out bus along, right of CS column {k + 1}", [("Metal3", bus_h)],
                [(u.name, 1) for u in mp2[:k + 1]] + [(u.name, -1) for u in mn2[:k + 1]])
    # RF (out -> x): its lower head on Mn2's gate strip, its upper head on the out bus
    y_rf = 2.0
    if y_rf + RF.l + 0.43 > OUT_BUS[1]:
        raise RuntimeError(f"RF {RF.l} um does not fit the channel")
    lo, hi = res(cell, RF, X_RF, y_rf)
    g = mn2[0].gstrip
    hbox(cell, "Metal1", X_RF, g.left, (g.bottom, g.top))
    hbox(cell, "Metal1", lo.left, lo.right, (g.bottom, lo.top))
    via(cell, hi.left, hi.bottom, hi.right, hi.top, "Metal1", "Metal3")
    hbox(cell, "Metal3", X_RF, x_cs, (min(OUT_BUS[0], hi.bottom), max(OUT_BUS[1], hi.top)))
    # x lands on Metal5 (from C1's bottom plate) beside RF; gp2 likewise on Mp2's strip (from C2)
    via(cell, X_RF + RF.w + 0.3, 1.0, x_cs + 0.3, 2.0, "Metal1", "Metal5")
    ports["x"] = ("Metal5", hbox(cell, "Metal5", -2.0, x_cs + 0.3, (0.5, 2.5)))
    g = mp2[0].gstrip
    hbox(cell, "Metal1", X_RF + 1.0, g.left, (g.bottom, g.top))
    via(cell, X_RF + 1.0, CH - 2.0, x_cs - 0.6, CH - 1.0, "Metal1", "Metal5")
    ports["gp2"] = ("Metal5", hbox(cell, "Metal5", X_RF + 1.0, x_cs - 0.6, (CH - 2.0, eP + RAIL_UP[1])))

    # ---- mirror rows: reference and output units interleaved, dummies at the ends --------------
    # One row per mirror, in the centroid order; the P and N rows share one pitch so that their
    # units stand in columns. A dummy at each end gives the end units the same neighbourhood.
    x_m = mp2[-1].x2 + 3.0
    pitch_m = max(act_width(m) for m in (MP3, MP4, MN3, MN4)) + UNIT_GAP + 0.2
    order = ["D"] + centroid_order(MP3.n, MP4.n) + ["D"]
    if centroid_order(MN3.n, MN4.n) != order[1:-1]:
        raise RuntimeError("the N mirror's counts differ from the P mirror's")
    unit_names = {("P", "R"): iter(names("cg_pair", "XMp3", MP3.n)),
                  ("P", "O"): iter(names("mirrors", "XMp4", MP4.n)),
                  ("N", "R"): iter(names("cg_pair", "XMn3", MN3.n)),
                  ("N", "O"): iter(names("mirrors", "XMn4", MN4.n))}
    prow, nrow = [], []
    for i, kind in enumerate(order):
        mp, mn = (MP3, MN3) if kind == "R" else (MP4, MN4)
        pn = None if kind == "D" else next(unit_names["P", kind])
        nn = None if kind == "D" else next(unit_names["N", kind])
        prow += [(kind, row(mp, [x_m + i * pitch_m + (pitch_m - act_width(mp)) / 2], "P", [pn])[0])]
        nrow += [(kind, row(mn, [x_m + i * pitch_m + (pitch_m - act_width(mn)) / 2], "N", [nn])[0])]
    tgo += [row_tgo([u for _, u in prow]), row_tgo([u for _, u in nrow])]
    first_out = {}
    outs = {}
    for units, trk, gate_net, arrive, line in ((prow, P_TRK, "gp", jn1[0].left, GP_LINE),
                                               (nrow, N_TRK, "gn", jp1[0].left, GN_LINE)):
        active = [u for k, u in units if k != "D"]
        join_gates(active)
        tie_dummy(cell, units[0][1], "left")
        tie_dummy(cell, units[-1][1], "right")
        jogs, refs = [], []
        for k, u in units:
            if k == "R":
                d = u.dbar
                refs.append((u, via(cell, d.left, d.bottom, d.right, d.top, "Metal2", "Metal3")))
            elif k == "O":
                jogs.append(drain_jog(u, trk[0] if trk is P_TRK else trk[1], trk))
        first_out[gate_net] = jogs[0].left
        outs[gate_net] = [u for k, u in units if k == "O"]
        # gp/gn arrive on Metal3 from the CG column: a drop onto the gate strip after the dummy (the
        # gates' one tie to their net), and on up into a Metal3 line over the row's drain bars that
        # meets each reference unit's drain bar (Via2): the diodes' current never runs in a gate
        # strip, which would carry ~4 mA/um of Metal1
        g = active[0].gstrip
        drop = hbox(cell, "Metal1", g.left - 1.2, g.left, (g.bottom, g.top))
        via(cell, drop.left, drop.bottom, drop.right, drop.top, "Metal1", "Metal3")
        hbox(cell, "Metal3", drop.left, drop.right,
             (min(drop.bottom, trk[0], line[0]), max(drop.top, trk[1], line[1])))
        hbox(cell, "Metal3", arrive, drop.right, trk)
        hbox(cell, "Metal3", drop.left, refs[-1][0].dbar.right, line)
        feeders = mn1 if gate_net == "gp" else mp1
        EM.wire(f"{gate_net} track from the CG column", [("Metal3", trk[1] - trk[0])], on(feeders))
        EM.wire(f"{gate_net} drop to the reference units' line", [("Metal3", drop.width())], on(feeders))
        for i, (u, v) in enumerate(refs):
            EM.wire(f"{gate_net} line up to {u.name}", [("Metal3", line[1] - line[0])],
                    on([r for r, _ in refs[i:]]))
            EM.stack(f"{gate_net} line onto {u.name}'s drain bar", counts(v), on([u]))

    # ---- cascodes beside their arrays ------------------------------------------------------
    # Source faces the channel: its bar (Metal1 and Metal2) reaches over the sp/sn track, where
    # Via2 joins the track's Metal3; the drain bar (Metal1..Metal4, 2 um) on the far side returns to
    # the out bus on Metal4 straps over the device; the gate strip beyond it, then its own tap.
    x_mir_end = x_m + len(order) * pitch_m
    x_c = x_mir_end + 3.0
    reach = CH - P_TRK[0] - SRC_BAR[1]
    if abs(N_TRK[1] - SRC_BAR[1] - reach) > 1e-6:
        raise RuntimeError("the sp and sn tracks stand at different distances from their rows")
    mp5 = mos(cell, MP5, x_c, CH, "bottom", "mirrors.XMp5", reach=reach, dbar=CASC_DBAR)
    mn5 = mos(cell, MN5, x_c, -height(MN5), "top", "mirrors.XMn5", reach=reach, dbar=CASC_DBAR)
    tgo += [row_tgo([mp5]), row_tgo([mn5])]
    x_end = max(mp5.x2, mn5.x2) + 6.0
    for u, trk, net, first, units in ((mp5, P_TRK, "sp", first_out["gp"], outs["gp"]),
                                      (mn5, N_TRK, "sn", first_out["gn"], outs["gn"])):
        v = via(cell, u.sbar.left, trk[0], u.sbar.right, trk[1], "Metal2", "Metal3")
        hbox(cell, "Metal2", first, x_end, trk)
        hbox(cell, "Metal3", first, u.sbar.right, trk)
        ports[net] = ("Metal2", pya.DBox(x_end - 1.0, trk[0], x_end, trk[1]))
        EM.wire(f"{net} track (Metal2 and Metal3) to {u.name}",
                [("Metal2", trk[1] - trk[0]), ("Metal3", trk[1] - trk[0])], on(units))
        EM.stack(f"{u.name} source onto the {net} track", counts(v), on([u]))
        d = u.dbar
        v = via(cell, d.left, d.bottom, d.right, d.top, "Metal1", "Metal4")
        EM.wire(f"{u.name} drain bar (Metal1 to Metal4)", [(m, d.height()) for m in METALS[:4]], on([u]))
        n_straps = 4
        for k in range(n_straps):
            xs = snap(d.left + (k + 0.5) * (d.right - d.left) / n_straps)
            yb = OUT_BUS[1] - 2.0 if net == "sp" else OUT_BUS[0]
            hbox(cell, "Metal4", xs - 1.5, xs + 1.5, (min(d.bottom, yb), max(d.top, yb + 2.0)))
            v = via(cell, xs - 1.5, yb, xs + 1.5, yb + 2.0, "Metal3", "Metal4")
            # each strap counted as if it carried the whole current
            EM.wire(f"{u.name} drain strap {k + 1} (Metal4)", [("Metal4", 3.0)], on([u]))
            EM.stack(f"{u.name} drain strap {k + 1} onto the out bus", counts(v), on([u]))
            EM.wire(f"out bus across, at {u.name}'s strap {k + 1}", [("Metal3", 3.0)], on([u]))
        EM.wire(f"out bus along, at {u.name}'s straps", [("Metal3", bus_h)], on([u]))
    # cascode gates: vcp and vcn leave on Metal4 to the right
    for u, net in ((mp5, "vcp"), (mn5, "vcn")):
        g = u.gstrip
        yc = (g.bottom + g.top) / 2
        hbox(cell, "Metal1", g.right - 0.1, u.x2 + 1.5, (g.bottom, g.top))
        via(cell, u.x2 + 0.5, yc - 0.5, u.x2 + 1.5, yc + 0.5, "Metal1", "Metal4")
        ports[net] = ("Metal4", hbox(cell, "Metal4", u.x2 + 0.5, x_end, (yc - 0.5, yc + 0.5)))
    ports["out"] = ("Metal3", hbox(cell, "Metal3", X_RF, x_end, OUT_BUS))

    # ---- rails, taps and wells ---------------------------------------------------------------
    # P band: vdd rail over the Mp2 and mirror sources with one ntap row; Mp5 its own ntap beyond
    # its gate strip, joined to the rail. N band likewise with vss and ptaps (Mn1 included). Each
    # unit's source bar meets the rail's Metal1, Via1 and Via2 over it (the record counts the cuts
    # over the unit's own width) lift its current to the Metal2 and Metal3 rail.
    tap_row(cell, "ntap1", mp2[0].x1, x_mir_end, eP + TAP[0])
    t5 = mp5.gstrip.top + 0.65
    if mp5.gstrip.top + 0.65 > eP + RAIL_UP[0] - 0.3:     # its gate's via pad under the vdd strap
        raise RuntimeError("Mp5 is too tall for the P band's rail")
    tap_row(cell, "ntap1", mp5.x1, mp5.x2, t5)
    hbox(cell, "Metal1", mp2[0].sbar.left, x_mir_end, (eP + RAIL_M1[0], eP + RAIL_M1[1]))
    hbox(cell, "Metal1", x_mir_end, mp5.x2, (t5 + 0.03, eP + RAIL_M1[1]))
    vdd = hbox(cell, "Metal3", mp2[0].sbar.left, x_end, (eP + RAIL_UP[0], eP + RAIL_UP[1]))
    v1 = via(cell, mp2[0].sbar.left, eP + RAIL_UP[0], mp5.x2, eP + RAIL_M1[1], "Metal1", "Metal2")
    v2 = via(cell, mp2[0].sbar.left, eP + RAIL_UP[0], x_end, eP + RAIL_UP[1], "Metal2", "Metal3")
    ports["vdd"] = ("Metal3", vdd)
    box(cell, "NWell", mp2[0].x1 - 0.62, CH - 0.62, mp5.x2 + 0.62, max(eP + TAP[1], t5 + 1.0) + 0.24)
    tap_row(cell, "ptap1", mn1[0].x1 - 0.5, x_mir_end, eN - TAP[1])
    t5 = mn5.gstrip.bottom - 0.65
    if mn5.gstrip.bottom - 0.65 < eN - RAIL_UP[0] + 0.3:
        raise RuntimeError("Mn5 is too tall for the N band's rail")
    tap_row(cell, "ptap1", mn5.x1, mn5.x2, t5 - 1.0)
    hbox(cell, "Metal1", X_IN[0], x_mir_end, (eN - RAIL_M1[1], eN - TAP[0] - 0.03))
    hbox(cell, "Metal1", mn2[0].sbar.left, x_mir_end, (eN - RAIL_M1[1], eN - RAIL_M1[0]))
    hbox(cell, "Metal1", x_mir_end, mn5.x2, (eN - RAIL_M1[1], t5 - 0.03))
    vss = hbox(cell, "Metal3", X_IN[0], x_end, (eN - RAIL_UP[1], eN - RAIL_UP[0]))
    w1 = via(cell, X_IN[0], eN - RAIL_M1[1], mn5.x2, eN - RAIL_UP[0], "Metal1", "Metal2")
    w2 = via(cell, X_IN[0], eN - RAIL_UP[1], x_end, eN - RAIL_UP[0], "Metal2", "Metal3")
    ports["vss"] = ("Metal3", vss)
    for net, units, c1, c2 in (("vdd", mp2 + [u for k, u in prow if k != "D"], v1, v2),
                               ("vss", mn2 + [u for k, u in nrow if k != "D"], w1, w2)):
        for u in units:
            EM.wire(f"{u.name} source into the {net} rail (Metal1)", [("Metal1", u.sbar.width())], on([u]))
            cuts = {**counts(c1, u.sbar.left, u.sbar.right), **counts(c2, u.sbar.left, u.sbar.right)}
            EM.stack(f"{u.name} source up to the {net} rail", cuts, on([u]))
            on_rail[net].append((u.name, u.sbar.left, u.sbar.right))
    merged(cell, "ThickGateOx", tgo)
    ports["vbn"] = ("Metal4", hbox(cell, "Metal4", X_VBN[0], X_VBN[1], (eN - RAIL_UP[1], 2.0)))
    ports["vbp"] = ("Metal4", hbox(cell, "Metal4", X_VBP[0], X_VBP[1], (eN - RAIL_UP[1], CH - 1.0)))
    return cell, ports, on_rail


# ---------------------------------------------------------------------------------------------
# Capacitor banks: units side by side, bottom plates (Metal5) merged, top plates (TopMetal1) joined
# ---------------------------------------------------------------------------------------------
MIM_GAP = 2.0               # MIM to MIM inside a bank (Mim.b 0.6); the gap is Metal5 and TopMetal1
MIM_MAX_UM2 = 5625.0        # MIM.g: the largest MIM device the kit allows


def mim_parts(c):
    """A schematic cap_cmim of c.w x c.l larger than MIM.g allows is drawn as equal parts in
    parallel (LVS merges parallel capacitors): (parts, length of each part)."""
    parts = int(-(-c.w * c.l // MIM_MAX_UM2))
    return parts, snap(c.l / parts)


def cap_bank(cell, c, x, y, cols):
    """c.n schematic capacitors on a grid of `cols` columns, each a column of its MIM parts, the
    lower left MIM at (x, y). The bottom plates (Metal5) are one merged plate, the top plates
    (TopMetal1) are joined across the gaps. Returns (top, bottom): TopMetal1 and Metal5 boxes."""
    parts, lp = mim_parts(c)
    rows = -(-c.n // cols)
    px, py = c.w + MIM_GAP, parts * (lp + MIM_GAP)
    plates = {}
    for k in range(c.n):
        for q in range(parts):
            i, j = k % cols, (k // cols) * parts + q
            xu, yu = x + i * px, y + (k // cols) * py + q * (lp + MIM_GAP)
            unit = pcell(cell, "cmim", xu, yu, w=f"{c.w:g}u", l=f"{lp:g}u")
            plates[i, j] = shapes_of(unit, "TopMetal1", xu, yu)[0]
    for (i, j), a in plates.items():
        if (i + 1, j) in plates:
            bridge(cell, "TopMetal1", a, plates[i + 1, j])
        if (i, j + 1) in plates:
            b = plates[i, j + 1]
            box(cell, "TopMetal1", a.left, a.top - 0.01, a.right, b.bottom + 0.01)
    n_cols = min(cols, c.n)
    bottom = hbox(cell, "Metal5", x - 0.6, x + (n_cols - 1) * px + c.w + 0.6,
                  (y - 0.6, y + (rows - 1) * py + parts * lp + (parts - 1) * MIM_GAP + 0.6))
    top = pya.DBox(min(p.left for p in plates.values()), min(p.bottom for p in plates.values()),
                   max(p.right for p in plates.values()), max(p.top for p in plates.values()))
    return top, bottom


def res(cell, r, x, y):
    """A resistor PCell (b = 0: no bends, CntB.h1), origin at (x, y). Returns its two Metal1 heads,
    lower first."""
    dev = pcell(cell, r.pcell, x, y, w=f"{r.w:g}u", l=f"{r.l:g}u", b=0)
    return sorted(shapes_of(dev, "Metal1", x, y), key=lambda b: b.bottom)


# ---------------------------------------------------------------------------------------------
# Bias and test mux: layout/periphery.py draws them; each pin is (layer, DBox) at the block's edge
# ---------------------------------------------------------------------------------------------
def periphery():
    return blocks.draw_bias(layout, EM), blocks.draw_tmux(layout, EM), blocks.draw_bias_test(layout, EM)


def block_size(cell):
    b = cell.dbbox()
    if b.left < -1e-6 or b.bottom < -1e-6:
        raise RuntimeError(f"{cell.name}: origin not at its lower left ({b})")
    return b.right, b.top


def layer_name(layer):
    if isinstance(layer, str):
        return layer
    for name, ld in LY.items():
        if tuple(ld) == tuple(layer[:2]):
            return name
    raise RuntimeError(f"unknown pin layer {layer}")


# ---------------------------------------------------------------------------------------------
# The core: floorplan and the wiring between the blocks
# ---------------------------------------------------------------------------------------------
def wire(cell, layer, pts, width):
    """A Manhattan wire through the points (um): one box per segment, corners squared."""
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        if x1 != x2 and y1 != y2:
            raise RuntimeError(f"wire {pts}: segment not Manhattan")
        box(cell, layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
            max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def draw_core():
    """The core: floorplan, the blocks and the wiring between them. Returns the top cell."""
    top = layout.create_cell("lipsa_core")
    band, bp, on_rail = draw_band()
    (bias, bias_pins), (tmux, tmux_pins), (btest, btest_pins) = periphery()
    bias_w, bias_h = block_size(bias)
    tmux_w, tmux_h = block_size(tmux)

    # ---- C1 on the left edge: its TopMetal1 plates are in (RFIN), its merged Metal5 bottom plate
    # is x; in and x go straight right into the band's CG column.
    c1_top, c1_bot = cap_bank(top, C1, 0.6, 0.6, cols=-(-C1.n // 3))   # columns of three
    XB = c1_bot.right + 5.8             # the band's origin (x: its CG column beside C1)
    YB = bias_h + 28.0                  # (y: over the bias block and the channel of its lines)
    top.insert(pya.DCellInstArray(band.cell_index(), pya.DTrans(XB, YB)))

    def port(net):
        return bp[net][1].moved(XB, YB)

    p = port("in")
    box(top, "TopMetal1", c1_top.right - 2.0, YB + 5.0, p.right, YB + 9.0)
    p = port("x")
    box(top, "Metal5", c1_bot.right - 1.0, p.bottom, p.left + 0.1, p.top)

    # ---- C2 over the band: top plate x (Metal5 up the band's left side, then TopMetal1 onto the
    # plate), bottom plate gp2 (down onto Mp2's gate strip). Rb on its right: gp2 to vbp2.
    y_c2 = port("vdd").top + 3.8
    c2_top, c2_bot = cap_bank(top, C2, XB + 0.2, y_c2, cols=C2.n)
    box(top, "Metal5", XB - 4.2, p.bottom, XB - 1.2, y_c2 + 6.0)
    via(top, XB - 4.2, y_c2 + 3.0, XB - 1.2, y_c2 + 6.0, "Metal5", "TopMetal1")
    box(top, "TopMetal1", XB - 4.2, y_c2 + 3.0, c2_top.left + 2.0, y_c2 + 6.0)
    p = port("gp2")
    box(top, "Metal5", p.left, p.bottom, p.right, c2_bot.bottom + 1.0)

    # ---- the band's right end, left to right: the out bus's stack up to TopMetal2 (RFOUT), vcp's
    # and vbp2's drops (Metal4), the snubber in the bus's height (Rsn turned a quarter, Csn beside
    # it), then the test mux. Rb stands over the band's end, just right of C2.
    p = port("out")
    x_end = p.right
    via(top, x_end - 5.0, p.bottom, x_end, p.top, "Metal3", "TopMetal2")
    x_rb = x_end + 3.25
    lo, hi = res(top, RB, x_rb, y_c2 + 4.0)
    box(top, "Metal1", hi.left, hi.bottom, hi.right, hi.top + 1.5)
    via(top, x_rb - 1.0, hi.top + 0.5, x_rb + 1.5, hi.top + 2.5, "Metal1", "Metal5")
    box(top, "Metal5", c2_bot.right - 1.0, hi.top + 0.5, x_rb + 1.5, hi.top + 2.5)
    box(top, "Metal1", lo.left, lo.bottom - 1.5, lo.right, lo.top)
    via(top, x_rb - 0.25, lo.bottom - 2.5, x_rb + 0.75, lo.bottom - 1.0, "Metal1", "Metal4")
    rb_vbp2 = (x_rb + 0.25, lo.bottom - 1.75)
    # snubber: Rsn turned a quarter in the bus's height, its left head on the out bus (extended),
    # its right head to sn1 on TopMetal1, which runs onto Csn's top plate beside it; Csn's bottom
    # plate drops on Metal5 to the vss strap
    yc = (p.bottom + p.top) / 2
    box(top, "Metal3", x_end - 1.0, p.bottom, x_end + 3.0, p.top)
    rsn = pcell(top, RSN.pcell, x_end + 4.6, yc - RSN.w / 2, rot=1, w=f"{RSN.w:g}u", l=f"{RSN.l:g}u", b=0)
    left, right = shapes_of(rsn, "Metal1", 0, 0)              # in the PCell's frame: bottom, top
    left, right = [pya.DTrans(1, False, x_end + 4.6, yc - RSN.w / 2) * h for h in (right, left)]
    box(top, "Metal1", x_end + 1.0, left.bottom, left.right, left.top)
    via(top, x_end + 1.0, left.bottom + 0.2, x_end + 3.0, left.top - 0.2, "Metal1", "Metal3")
    box(top, "Metal1", right.left, right.bottom, x_end + 9.0, right.top)
    via(top, x_end + 6.0, right.bottom, x_end + 9.0, right.top, "Metal1", "TopMetal1")
    csn_top, csn_bot = cap_bank(top, CSN, x_end + 11.0, yc - CSN.l / 2, cols=1)
    box(top, "TopMetal1", x_end + 6.0, right.bottom, csn_top.left + 2.0, right.top)
    vss = port("vss")
    x5 = x_end + 14.0
    box(top, "Metal5", x5, vss.bottom, x5 + 3.0, csn_bot.bottom + 1.0)
    via(top, x5, vss.bottom + 0.5, x5 + 3.0, vss.top - 0.5, "Metal5", "TopMetal2")
    x_tmux = csn_bot.right + 9.4            # a corridor of vertical lines between Csn and the mux
    x_edge = max(XB + bias_w + 9.0, x_tmux + tmux_w + 6.5)
    rfout = hbox(top, "TopMetal2", x_end - 5.0, x_edge, (p.bottom, p.top))

    # ---- supplies: TopMetal2 straps (16 mA/um) over the band's vdd and vss straps, on to the
    # right edge (the vdd and vss pins); stacks down to the Metal3 straps every 12 um
    straps = {}
    bias_supply = {"vdd": [("bias." + d, 1) for d in blocks.BIAS_FROM_VDD],
                   "vss": [("bias." + d, 1) for d in blocks.BIAS_TO_VSS]}
    test_supply = {"vdd": [("bias." + d, 1) for d in blocks.BIAS_TEST_FROM_VDD],     # the test band's
                   "vss": [("bias." + d, 1) for d in blocks.BIAS_TEST_TO_VSS]}      # (test mode only)
    for net in ("vdd", "vss"):
        p = port(net)
        ys = (p.top - 2.3, p.top - 0.1) if net == "vdd" else (p.bottom + 0.2, p.bottom + 2.4)
        straps[net] = hbox(top, "TopMetal2", XB, x_edge, (p.bottom, p.top))
        x = XB + 40.0                            # clear of in's, x's and gp2's stacks at the left
        stacks = []
        while x + 6.0 < x_end - 2.0:
            stacks.append((x, via(top, x, ys[0], x + 6.0, ys[1], "Metal3", "TopMetal2")))
            x += 12.0
        # each unit's current runs along the band's rail (Metal2 and Metal3) to its nearest stack;
        # the record counts every unit of a stack as if it came from one side
        near = {}
        for name, x1, x2 in on_rail[net]:
            xc = XB + (x1 + x2) / 2
            near.setdefault(min(stacks, key=lambda st: abs(st[0] + 3.0 - xc))[0], []).append((name, 1))
        for x, v in stacks:
            if x in near:
                EM.wire(f"{net} rail (Metal2, Metal3) into the stack at x = {x:.0f}",
                        [("Metal2", p.height()), ("Metal3", p.height())], near[x])
                EM.stack(f"{net} stack at x = {x:.0f}", counts(v), near[x])
        EM.wire(f"{net} strap (TopMetal2) at its pin", [("TopMetal2", p.height())],
                [(name, 1) for name, _, _ in on_rail[net]] + bias_supply[net] + test_supply[net])

    # ---- bias block under the band, mirrored so that its vbp pin stands under the band's vbp
    # line and its cascode pins under the band's right end; its lines run in a channel of Metal3
    # tracks (vertical drops on Metal4) between its top edge and the band.
    bias_at = pya.DTrans(pya.DTrans.M90, XB + bias_w, 0.0)
    top.insert(pya.DCellInstArray(bias.cell_index(), bias_at))
    bpin = {k: (layer_name(v[0]), bias_at * v[1]) for k, v in bias_pins.items()}
    track = {"iref": bias_h + 2.0, "vbp2": bias_h + 4.0, "vcp": bias_h + 6.0, "vbn": bias_h + 8.0,
             "vcn": bias_h + 8.0}

    def drop(net, x_from, y_from):
        """From (x_from, y_from) down on Metal4 to the net's track, along it on Metal3, and down
        on Metal4 into the bias pin (Metal3)."""
        pin = bpin[net][1]
        xp, yt = pin.center().x, track[net]
        wire(top, "Metal4", [(x_from, y_from), (x_from, yt)], 1.0)
        via(top, x_from - 0.5, yt - 0.5, x_from + 0.5, yt + 0.5, "Metal3", "Metal4")
        wire(top, "Metal3", [(x_from, yt), (xp, yt)], 1.0)
        via(top, xp - 0.5, yt - 0.5, xp + 0.5, yt + 0.5, "Metal3", "Metal4")
        wire(top, "Metal4", [(xp, yt), (xp, pin.top - 0.4)], 0.8)
        via(top, pin.left, pin.bottom, pin.right, pin.top, "Metal3", "Metal4")

    p = port("vbp")
    pin = bpin["vbp"][1]
    wire(top, "Metal4", [(pin.center().x, p.bottom), (pin.center().x, pin.top - 0.4)], 0.8)
    via(top, pin.left, pin.bottom, pin.right, pin.top, "Metal3", "Metal4")
    p = port("vbn")
    drop("vbn", p.center().x, p.bottom)
    p = port("vcn")
    drop("vcn", x_end - 0.5, p.center().y)
    p = port("vcp")
    box(top, "Metal4", p.left, p.bottom, x_end + 2.0, p.top)
    drop("vcp", x_end + 1.5, p.center().y)
    drop("vbp2", *rb_vbp2)
    pin = bpin["iref"][1]
    v = via(top, pin.left, pin.bottom, pin.right, pin.top, "Metal3", "Metal4")
    EM.stack("iref: into the bias pin", counts(v), [("bias.XMnr", 1)])
    wire(top, "Metal4", [(pin.center().x, pin.top - 0.4), (pin.center().x, track["iref"])], 0.8)
    EM.wire("iref: drop to the bias pin", [("Metal4", 0.8)], [("bias.XMnr", 1)])
    v = via(top, pin.center().x - 0.5, track["iref"] - 0.5, pin.center().x + 0.5, track["iref"] + 0.5,
            "Metal3", "Metal4")
    EM.stack("iref: track to its drop", counts(v), [("bias.XMnr", 1)])
    iref = hbox(top, "Metal3", pin.center().x - 0.5, x_edge, (track["iref"] - 0.5, track["iref"] + 0.5))
    EM.wire("iref: track from the pin", [("Metal3", 1.0)], [("bias.XMnr", 1)])
    # bias supplies: its vdd and vss strips reach its right edge; Metal2 stubs beyond it, then
    # TopMetal1 (vdd, past the mux's right end) and TopMetal2 (vss) up to the straps
    xr = XB + bias_w
    for net, layer, x1 in (("vdd", "TopMetal1", x_tmux + tmux_w + 1.8), ("vss", "TopMetal2", xr + 5.0)):
        b = bpin[net][1]
        box(top, "Metal2", b.right - 1.0, b.bottom, x1 + 3.0, b.top)
        v = via(top, x1, b.bottom, x1 + 3.0, b.top, "Metal2", layer)
        s_ = straps[net]
        box(top, layer, x1, b.bottom, x1 + 3.0, s_.top)
        EM.wire(f"bias {net}: Metal2 out of the block", [("Metal2", b.height())], bias_supply[net])
        EM.stack(f"bias {net}: stack up to {layer}", counts(v), bias_supply[net])
        EM.wire(f"bias {net}: {layer} to the strap", [(layer, 3.0)], bias_supply[net])
        if layer == "TopMetal1":
            v = via(top, x1, s_.bottom, x1 + 3.0, s_.top, "TopMetal1", "TopMetal2")
            EM.stack(f"bias {net}: onto the strap", counts(v), bias_supply[net])

    # ---- test mux beside the band's end, flipped: its bottom edge, where the sensed nodes' R_iso
    # heads stand, lies just under the RFOUT bus (RFOUT's own channel takes the bus straight down
    # at the right end); the nodes arrive on Metal3 tracks under the mux. Its logic strip is on
    # top: select lines, tm/tmb and tmon leave on Metal4 to the right edge. The bias block's test
    # band stands over it, across the vdd strap, fed through a corridor of vertical lines between
    # Csn and the mux (Metal5: pb, iref, vcn, vcp up, rn, rp down; Metal4: rep down; Metal2: sp down;
    # TopMetal1: vss up).
    y_mux = rfout.bottom + 0.5
    mux_at = pya.DTrans(pya.DTrans.M0, x_tmux, y_mux + tmux_h)
    top.insert(pya.DCellInstArray(tmux.cell_index(), mux_at))
    mpin = {k: (layer_name(v[0]), mux_at * v[1]) for k, v in tmux_pins.items()}
    x_pb = bpin["pb"][1].center().x
    x_iref, x_vcn, x_vcp, x_rep = x_pb + 1.1, x_pb + 2.2, x_pb + 3.3, x_pb + 4.6
    x_rn, x_rp = x_rep + 1.1, x_rep + 2.2       # the references, down from the test band
    x_sp = x_pb
    if x_pb - 0.25 < x_tmux - 8.9 or x_rp + 0.3 > x_tmux - 0.5:
        raise RuntimeError(f"core: the corridor's lines no longer fit between Csn and the mux ({x_pb:.2f})")
    # the nodes' Metal3 tracks under the mux, each with a Metal2 drop into its pin
    y_node = {"vcn": port("vcn").center().y + 1.6, "rep": 0.0, "sp": 0.0, "vcp": 0.0,
              "sn": port("sn").center().y}
    for k, net in enumerate(("rep", "sp", "vcp")):
        y_node[net] = y_node["vcn"] + 2.1 * (k + 1)
    if y_node["vcp"] + 1.0 > y_node["sn"]:
        raise RuntimeError("core: the node tracks under the mux overlap")
    # the mux's channels 1 and 3 read the references rn and rp (down the corridor from the test
    # band onto the levels of vcn's and vcp's tracks, right of where those end)
    track_from = {"vcn": x_rn - 0.3, "sn": x_end - 0.8, "sp": x_sp - 0.3, "vcp": x_rp - 0.3,
                  "rep": x_rep - 0.3}
    mux_net = {"vcn": "rn", "vcp": "rp"}
    for net, y in y_node.items():
        pin = mpin[mux_net.get(net, net)][1]
        box(top, "Metal3", track_from[net], y - 0.3, pin.center().x + 0.3, y + 0.3)
        via(top, pin.center().x - 0.3, y - 0.3, pin.center().x + 0.3, y + 0.3, "Metal2", "Metal3")
        box(top, "Metal2", pin.center().x - 0.3, y - 0.3, pin.center().x + 0.3, pin.bottom + 0.4)
    # vcn's own track, from the band's port to its corridor line only
    box(top, "Metal3", x_end - 0.8, y_node["vcn"] - 0.3, x_vcn + 0.3, y_node["vcn"] + 0.3)
    # vcn: the band's Metal4 port (its drop to the bias block stays) up onto its track; sn: the
    # band's Metal2 port onto its track
    p = port("vcn")
    box(top, "Metal4", x_end - 1.0, p.center().y, x_end, y_node["vcn"] + 0.3)
    via(top, x_end - 0.8, y_node["vcn"] - 0.3, x_end - 0.2, y_node["vcn"] + 0.3, "Metal3", "Metal4")
    p = port("sn")
    via(top, x_end - 0.8, p.bottom, x_end, p.top, "Metal2", "Metal3")
    # sp: the band's Metal2 port on to the corridor, then down to its track
    p = port("sp")
    box(top, "Metal2", p.left, p.center().y - 0.3, x_sp + 0.3, p.center().y + 0.3)
    box(top, "Metal2", x_sp - 0.3, y_node["sp"] - 0.3, x_sp + 0.3, p.center().y + 0.3)
    via(top, x_sp - 0.3, y_node["sp"] - 0.3, x_sp + 0.3, y_node["sp"] + 0.3, "Metal2", "Metal3")
    # vcp: the band's Metal4 port onto Metal3 at the band's end, across to the corridor, down on
    # Metal2 to its track (and up on Metal5, below)
    p = port("vcp")
    y_vcp = p.center().y
    via(top, x_end - 0.8, y_vcp - 0.3, x_end - 0.2, y_vcp + 0.3, "Metal3", "Metal4")
    box(top, "Metal3", x_end - 0.8, y_vcp - 0.3, x_vcp + 0.3, y_vcp + 0.3)
    via(top, x_vcp - 0.3, y_vcp - 0.3, x_vcp + 0.3, y_vcp + 0.3, "Metal2", "Metal5")
    # rfout: its channel's pin straight under the bus, a stack up to TopMetal2 beside it
    pin = mpin["rfout"][1]
    xc = pin.center().x
    via(top, xc - 1.2, pin.bottom - 3.8, xc + 1.2, pin.bottom - 0.8, "Metal2", "TopMetal2")
    box(top, "TopMetal2", xc - 1.2, pin.bottom - 1.5, xc + 1.2, rfout.bottom + 0.5)
    box(top, "Metal2", xc - 0.5, pin.bottom - 1.5, xc + 0.5, pin.bottom + 0.4)
    # the mux's supplies: vss down its stub to a stack on the vss strap; vdd up its stub into the
    # test band's vdd rail (below)
    pin = mpin["vss"][1]
    s_ = straps["vss"]
    box(top, "Metal2", pin.left, s_.top - 1.0, pin.right, pin.top)
    via(top, pin.center().x - 1.2, s_.bottom + 0.3, pin.center().x + 1.2, s_.top - 0.3, "Metal2", "TopMetal2")
    # logic pins: the mux's Metal4 tracks on to the right edge
    edge_pins = {"iref": ("Metal3", iref)}
    for net in ["tm", "tmb", "tmon", "vddd"] + [f"{s}{k}" for k in range(6) for s in ("sel", "selb")]:
        layer, pin = mpin[net]
        edge_pins[net] = (layer, hbox(top, layer, pin.left, x_edge, (pin.bottom, pin.top)))

    # ---- the bias block's test band over the mux: its vdd rail inside the vdd strap, its tmh/tmhb
    # pins straight over the shifter's outputs
    s_ = straps["vdd"]
    x_bt = x_tmux + mpin["tmh"][1].center().x - x_tmux - btest_pins["tmh"][1].center().x
    bt_at = pya.DTrans(x_bt, s_.bottom + 0.1)
    top.insert(pya.DCellInstArray(btest.cell_index(), bt_at))
    tpin = {k: (layer_name(v[0]), bt_at * v[1]) for k, v in btest_pins.items()}
    if x_bt < x_rep + 1.5 or tpin["vdd"][1].top > s_.top - 0.2:
        raise RuntimeError("core: the test band no longer fits over the mux")
    for net in ("tmh", "tmhb"):
        a, b = mpin[net][1], tpin[net][1]
        box(top, "Metal3", b.left, a.top - 0.3, b.right, b.bottom + 0.3)
    pin = mpin["vdd"][1]
    box(top, "Metal2", pin.left, pin.bottom, pin.right, tpin["vdd"][1].bottom + 0.3)
    # its vdd rail onto the strap: stacks clear of its tmh/tmhb lines
    rail = tpin["vdd"][1]
    x_clear = tpin["tmh"][1].left - 0.6
    rail_stacks = []
    for x1 in [x_bt + 5.8] + [x_bt + 18.0 + 24.0 * k for k in range(5)]:
        x2 = min(x1 + 4.0, x_clear) if x1 < x_clear else x1 + 4.0
        if x2 > rail.right - 0.5:
            break
        rail_stacks.append(counts(via(top, x1, rail.bottom + 0.1, x2, rail.top - 0.1, "Metal2", "TopMetal2")))
    # the record counts the band's whole current through its smallest stack
    EM.stack("test band vdd: its smallest stack onto the strap",
             min(rail_stacks, key=lambda c: min(c.values())), test_supply["vdd"])
    # vss: a TopMetal1 riser from the vss strap up the corridor and across onto its vss rail
    rail = tpin["vss"][1]
    xv = (x_pb + x_vcp) / 2 - 1.0
    v = via(top, xv, straps["vss"].bottom + 0.3, xv + 2.0, straps["vss"].top - 0.3, "TopMetal1", "TopMetal2")
    EM.stack("test band vss: the riser onto the strap", counts(v), test_supply["vss"])
    box(top, "TopMetal1", xv, straps["vss"].bottom + 0.3, xv + 2.0, rail.top)
    box(top, "TopMetal1", xv, rail.bottom, rail.left + 3.0, rail.top)
    EM.wire("test band vss: its riser (TopMetal1)", [("TopMetal1", 2.0)], test_supply["vss"])
    v = via(top, rail.left + 0.2, rail.bottom, rail.left + 3.0, rail.top, "Metal2", "TopMetal1")
    EM.stack("test band vss: its rail up to the riser", counts(v), test_supply["vss"])
    # pb, iref, vcn, vcp up the corridor on Metal5 to its left-edge tracks, rn and rp down from it
    pin = bpin["pb"][1]
    via(top, pin.left, pin.bottom, pin.right, pin.top, "Metal3", "Metal5")
    ys = {"pb": pin.bottom}
    via(top, x_iref - 0.25, iref.bottom + 0.25, x_iref + 0.25, iref.top - 0.25, "Metal3", "Metal5")
    ys["iref"] = iref.bottom + 0.25
    via(top, x_vcn - 0.25, y_node["vcn"] - 0.25, x_vcn + 0.25, y_node["vcn"] + 0.25, "Metal3", "Metal5")
    ys["vcn"] = y_node["vcn"] - 0.25
    ys["vcp"] = y_vcp - 0.3
    # rn and rp down the corridor on Metal5 from the band's left-edge tracks to their node tracks
    via(top, x_rn - 0.25, y_node["vcn"] - 0.25, x_rn + 0.25, y_node["vcn"] + 0.25, "Metal3", "Metal5")
    ys["rn"] = y_node["vcn"] - 0.25
    via(top, x_rp - 0.25, y_node["vcp"] - 0.25, x_rp + 0.25, y_node["vcp"] + 0.25, "Metal3", "Metal5")
    ys["rp"] = y_node["vcp"] - 0.25
    for net, x in (("pb", x_pb), ("iref", x_iref), ("vcn", x_vcn), ("vcp", x_vcp), ("rn", x_rn),
                   ("rp", x_rp)):
        b = tpin[net][1]
        yc = b.center().y
        box(top, "Metal5", x - 0.25, ys[net], x + 0.25, yc + 0.25)
        via(top, x - 0.25, yc - 0.25, x + 0.25, yc + 0.25, "Metal2", "Metal5")
        box(top, "Metal2", x - 0.25, b.bottom, b.right, b.top)
    # rep: from its left-edge bar down the corridor on Metal4 to its track under the mux
    b = tpin["rep"][1]
    box(top, "Metal2", x_rep - 0.4, b.bottom, b.right, b.top)
    via(top, x_rep - 0.4, b.bottom, x_rep + 0.4, b.top, "Metal2", "Metal4")
    box(top, "Metal4", x_rep - 0.3, y_node["rep"] - 0.3, x_rep + 0.3, b.top)
    via(top, x_rep - 0.3, y_node["rep"] - 0.3, x_rep + 0.3, y_node["rep"] + 0.3, "Metal3", "Metal4")
    # vbp2 for the replica's gate pass: Metal3 from Rb's vbp2 stack across to its left-edge pin
    b = tpin["vbp2"][1]
    yc = b.center().y
    box(top, "Metal3", rb_vbp2[0] - 0.5, rb_vbp2[1], rb_vbp2[0] + 0.5, yc + 0.25)
    box(top, "Metal3", rb_vbp2[0] - 0.25, yc - 0.25, b.right, yc + 0.25)
    via(top, b.left, b.bottom, b.right, b.top, "Metal1", "Metal3")

    # ---- port labels on the pins' metal, in the top cell
    label(top, "TopMetal1", "rfin", c1_top.left + 1.0, (c1_top.bottom + c1_top.top) / 2)
    label(top, "TopMetal2", "rfout", x_edge - 1.0, (rfout.bottom + rfout.top) / 2)
    for net, b in straps.items():
        label(top, "TopMetal2", net, x_edge - 1.0, (b.bottom + b.top) / 2)
    for net, (layer, b) in edge_pins.items():
        label(top, layer, net, b.right - 0.5, (b.bottom + b.top) / 2)
    return top


def write_png(path, width=900):
    """A small picture of the drawn core (doc/lipsa_core_layout.png) with the kit's layer colours."""
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, False)
    lyp = os.path.join(TECH, "tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    bb = view.cellview(index).layout().top_cell().dbbox()
    height = int(width * bb.height() / bb.width())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    view.save_image(path, width, height)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def write_em(path):
    """The electromigration record of the drawing (generated with the GDS, read by lipsa/em.py)."""
    import json
    with open(path, "w") as f:
        json.dump({"generator": "layout/lipsa_core.py", "cell": "lipsa_core",
                   "about": "every conductor that carries DC as drawn: metal layers in parallel with "
                            "their widths across the current (um), or a cut layer and its number of "
                            "cuts; the device drain currents through it with their shares",
                   "conductors": EM.items}, f, indent=1)
    print(f"wrote {path}: {len(EM.items)} conductors")


# ---------------------------------------------------------------------------------------------
# The macro's abstract (LEF): its size, a PIN for every port label of the top cell on the metal
# under the label, and an obstruction over the rest of every metal layer
# ---------------------------------------------------------------------------------------------
LEF = os.path.join(ROOT, "build/layout/lipsa_core.lef")
PIN_USE = {"vdd": ("INOUT", "POWER"), "vddd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
           "rfin": ("INPUT", "ANALOG"), "rfout": ("OUTPUT", "ANALOG"), "iref": ("INPUT", "ANALOG"),
           "tmon": ("OUTPUT", "ANALOG")}        # any other port: a logic input (the test selects)


def write_lef(top, path):
    """LEF of the top cell: every text on a metal's label purpose (x/25) in the top cell is a port;
    its PIN is the merged metal under the text. OBS covers the rest of each metal layer, the macro
    outline less the pins' own shapes."""
    bb = top.dbbox()
    if abs(bb.left) > 1e-6 or abs(bb.bottom) > 1e-6:
        raise RuntimeError(f"lipsa_core's outline does not start at (0, 0): {bb}")
    dbu = layout.dbu
    pins = {}
    for name in METALS:
        ly, dt = LY[name]
        texts = [t for t in top.shapes(layout.layer(ly, 25)).each() if t.is_text()]
        if not texts:
            continue
        metal = pya.Region(top.begin_shapes_rec(layout.layer(ly, dt))).merged()
        for t in texts:
            at = pya.Region(pya.Box(t.text.x - 1, t.text.y - 1, t.text.x + 1, t.text.y + 1))
            under = metal.interacting(at)
            if under.is_empty():
                raise RuntimeError(f"port label {t.text.string} on {name} lies on no {name}")
            pins.setdefault(t.text.string, []).append((name, under))
    if not pins:
        raise RuntimeError("no port label in the top cell")

    def rects(region):
        out = []
        for poly in region.decompose_trapezoids_to_region().each():
            b = poly.bbox()
            if poly.num_points() != 4 or poly.area() != b.area():
                raise RuntimeError("an obstruction or pin shape is not Manhattan")
            out.append(f"{b.left * dbu:.3f} {b.bottom * dbu:.3f} {b.right * dbu:.3f} {b.top * dbu:.3f}")
        return out

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "# generated by layout/lipsa_core.py with build/layout/lipsa_core.gds", "",
             "MACRO lipsa_core", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {bb.width():.3f} BY {bb.height():.3f} ;"]
    for name in sorted(pins):
        direction, use = PIN_USE.get(name, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in pins[name]:
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {r} ;" for r in rects(region)]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    outline = pya.Region(top.bbox())
    for layer in METALS:
        ly, dt = LY[layer]
        region = outline.dup()
        for name, shapes in pins.items():
            for lay, r in shapes:
                if lay == layer:
                    region -= r
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      RECT {r} ;" for r in rects(region)]
    lines += ["  END", "END lipsa_core", "", "END LIBRARY", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))
    print(f"wrote {path}: {len(pins)} pins ({', '.join(sorted(pins))})")


def main(argv):
    top = draw_core()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())      # the core's tree only
    layout.write(GDS, options)
    bb = top.dbbox()
    print(f"wrote {GDS}: {bb.width():.1f} x {bb.height():.1f} um")
    write_em(EM_JSON)
    write_lef(top, LEF)
    if "--png" in argv:
        write_png(PNG)


if __name__ == "__main__":
    main(sys.argv[1:])
