"""Periphery of the Lipsa core, drawn from the IHP SG13G2 kit's PCells (library SG13_dev).

draw_bias(layout, em) -> (cell, pins)       cells/bias.spice: the bias network, as a subcell "bias"
draw_bias_test(layout, em) -> (cell, pins)  cells/bias.spice's test-mode devices (the branches'
                                            references, the RFOUT replica), as a subcell
                                            "bias_test"
draw_tmux(layout, em) -> (cell, pins)       cells/tmux.spice: the DC test mux, six channels and the
                                            test-mode shifter, as a subcell named "tmux"

em (an EmRecord, optional) receives the block's conductors that carry DC, under the schematic's
device names; the record and the source/drain strap (Column) are shared with layout/lipsa_core.py.
Every MOS unit is drawn with its schematic instance name (Sketch.mos), and its columns are entered
once the block is drawn (Sketch.record_devices).

pins maps each port of the subcircuit to (layer, pya.DBox): Metal1 to Metal4 at the block's edge, in
the subcell's own coordinates (origin at its lower left), large enough to land a via stack on. The
subcells hold no labels; the level above labels its own ports and wires bias_test's pb, iref, tmh,
tmhb and rep to the other two blocks.

Stand-alone, for checks of one block:  $PYTHON_EXE layout/periphery.py {bias|bias_test|tmux} OUT.gds
writes the block as the top cell with its port labels.

Every device is its own PCell with the schematic's w, l, ng (b for resistors). The MOS PCells draw no
gate contact and no straps: each unit's Metal1 source/drain columns and poly fingers are found in the
PCell and strapped here. Placement and wires are plain coordinates in um. A cmim larger than the kit
allows for one MIM (MIM.g, 5625 um2) is drawn as equal parts in parallel, which LVS merges.
"""
import atexit
import os
import shutil
import sys
import tempfile

import pya

# The kit's cell library, loaded here for both layout scripts. It writes its preprocessed via-stack
# code to a fixed name in the temp folder and deletes it once imported: two drawings at once (the
# sign-off redraws the GDS for each planted fault, in parallel) race on that file, so each run
# imports the library from a temp folder of its own.
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(TECH, "python"))
sys.path.append(os.path.join(TECH, "python/pycell4klayout-api/source/python"))
tempfile.tempdir = tempfile.mkdtemp(prefix="lipsa_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# GDS layers (layer, datatype)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
MIM = (36, 0)
MIM_MAX_UM2 = 5625.0   # MIM.g: largest MIM device
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
VIA1 = (19, 0)


# ----------------------------------------------------------------------------------------------------
# Electromigration: the record of every conductor that carries DC, and the source/drain column strap.
# Both layout scripts draw through these, so that the record holds what was drawn.
# ----------------------------------------------------------------------------------------------------
EM_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
EM_CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class EmRecord:
    """The conductors that carry DC, as drawn. Each entry names where it is, and holds either its metal
    layers in parallel with their widths across the current (um) or a cut layer with its number of
    cuts, and the device currents that flow through it, each with its share of that device's drain
    current (a negative share flows against the others, as along a bus between sources and sinks).
    Devices are named as in the schematic, "block.instance" ("cs_inv.XMn2a", "tmux.Xc0.Xls.XMnx").
    lipsa/em.py judges it against the operating point's currents and the kit's limits; parallel layers
    share a current by their sheet conductance."""

    def __init__(self):
        self.items = []

    @staticmethod
    def _currents(currents):
        out = [[str(d), float(s)] for d, s in currents]
        if not out or any(s == 0 for _, s in out):
            raise RuntimeError(f"em record: no device current or a zero share in {currents}")
        return out

    def wire(self, where, layers, currents):
        """A conductor on one or more metal layers in parallel: layers = [(layer, width um), ...]."""
        if not layers or any(l not in EM_METALS or w <= 0 for l, w in layers):
            raise RuntimeError(f"em record: {where}: bad layers {layers}")
        self.items.append({"where": where, "layers": [[l, round(w, 4)] for l, w in layers],
                           "currents": self._currents(currents)})

    def cuts(self, where, layer, n, currents):
        """n cuts of one cut layer side by side, sharing the current."""
        if layer not in EM_CUTS or int(n) < 1:
            raise RuntimeError(f"em record: {where}: {n} cuts of {layer}")
        self.items.append({"where": where, "cut": layer, "cuts": int(n),
                           "currents": self._currents(currents)})

    def stack(self, where, counts, currents):
        """A via stack: {cut layer: number of cuts}, each level carrying the whole current."""
        for layer, n in counts.items():
            self.cuts(f"{where}, {layer}", layer, n, currents)

    def merge(self, other, rename, prefix=""):
        """Copy another cell's entries in: device names through rename() ("XMTp" -> "tmux.Xc3.XMTp"),
        places prefixed and led by the device's name within its block ("Xc3.Xls.XMpx drain bar")."""
        for item in other.items:
            where = item["where"]
            for d, _ in item["currents"]:
                if where.startswith(d + " "):
                    where = rename(d).split(".", 1)[-1] + where[len(d):]
            copy = dict(item, where=prefix + where)
            copy["currents"] = [[rename(d), s] for d, s in item["currents"]]
            self.items.append(copy)


def column_shares(ng):
    """Share of a unit's drain current in each of its ng + 1 source/drain columns, left to right: an end
    column serves one finger, an inner column two."""
    return [(1.0 if k in (0, ng) else 2.0) / ng for k in range(ng + 1)]


class Column:
    """One source/drain column of a MOS PCell as a conductor: the kit's Metal1 column (0.16 um), and
    where strap() draws it, Metal1 widened (at least 0.21 um: 0.01 um beside a Via1 cut) with Metal2
    over it and Via1 cuts along it. Its whole current has gathered where it leaves the Activ; a
    strap that stops short of the far end leaves that end to the PCell's Metal1, which there carries
    what the finger gathers over the bare length. record() enters it as it is."""

    CUT, SPACE, END = 0.19, 0.29, 0.05   # Via1 cut, its space, its Metal1/Metal2 end enclosure

    def __init__(self, box):
        self.box = box
        self.layers = {"Metal1": box.width()}
        self.n_cuts = self.n_land = 0
        self.bare = 0.0           # the fraction of the column's length beyond its strap

    def _cuts(self, rect, xc, y1, y2):
        """A line of Via1 cuts centred in y1..y2 at x = xc; returns their number."""
        pitch = self.CUT + self.SPACE
        n = int((y2 - y1 - 2 * self.END - self.CUT + 1e-6) // pitch) + 1
        y0 = round(round(((y1 + y2) / 2 - (n * self.CUT + (n - 1) * self.SPACE) / 2) / 0.005) * 0.005, 4)
        xa = round(round((xc - self.CUT / 2) / 0.005) * 0.005, 4)
        for k in range(n):
            rect("Via1", xa, y0 + k * pitch, xa + self.CUT, y0 + k * pitch + self.CUT)
        return n

    def strap(self, rect, y1, y2, m1, m2, m2_to=None, land=None):
        """Metal1 widened to m1 and Metal2 of width m2 over the column from y1 to y2 (the Activ) and
        on to m2_to (beyond the Activ, to its bar), Via1 cuts all along y1..y2, and where `land` (a
        y span beyond the Activ) is given, cuts there too onto a Metal1 bar. rect(layer name, x1,
        y1, x2, y2) draws. Returns the column."""
        if m1 < self.CUT + 0.02 or m2 < 0.2:
            raise RuntimeError(f"strap {m1} / {m2} um: too narrow for Via1 (0.21 / 0.20 um)")
        xc = (self.box.left + self.box.right) / 2
        lo, hi = (y1, y2) if m2_to is None else (min(y1, m2_to), max(y2, m2_to))
        rect("Metal1", xc - m1 / 2, lo, xc + m1 / 2, hi)
        rect("Metal2", xc - m2 / 2, lo, xc + m2 / 2, hi)
        self.n_cuts = self._cuts(rect, xc, y1, y2)
        if self.n_cuts < 2:
            raise RuntimeError(f"strap over a {y2 - y1:.2f} um column: fewer than two Via1 cuts")
        if land is not None:
            self.n_land = self._cuts(rect, xc, min(land), max(land))
        self.bare = round(1 - (y2 - y1) / self.box.height(), 4)
        self.layers = {"Metal1": max(self.layers["Metal1"], m1), "Metal2": m2}
        return self

    def record(self, em, where, currents):
        em.wire(where, sorted(self.layers.items()), currents)
        if self.bare > 0:
            em.wire(f"{where}, its far end beyond the strap ({100 * self.bare:.0f}% of it)",
                    [("Metal1", self.box.width())], [(d, s * self.bare) for d, s in currents])
        if self.n_cuts:
            em.cuts(f"{where}, Via1 along it", "Via1", self.n_cuts, currents)
        if self.n_land:
            em.cuts(f"{where}, Via1 onto its bar", "Via1", self.n_land, currents)
class Sketch:
    """One cell being drawn: rectangles, PCells, vias and strapped MOS units, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}
        self.em = EmRecord()     # the conductors that carry DC, device names local to the block
        self.devices = []

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def draw(self, layer, x1, y1, x2, y2):
        """rect() by layer name, for the shared column strap (Column.strap)."""
        return self.rect({"Metal1": METAL1, "Metal2": METAL2, "Via1": VIA1}[layer], x1, y1, x2, y2)

    def pin(self, name, layer, x1, y1, x2, y2):
        self.pins[name] = (layer, self.rect(layer, x1, y1, x2, y2))

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        # A PCell that raises inside KLayout still returns a partial cell: count what it drew.
        ng = int(params.get("ng", 1))
        wanted = {"nmosHV": ng + 1, "pmosHV": ng + 1, "rppd": 2, "ptap1": 1, "ntap1": 1}.get(name)
        if wanted is not None:
            drawn = self._boxes(cell, METAL1, pya.DTrans())
            if len(drawn) != wanted:
                raise RuntimeError(f"{name} {params} drew {len(drawn)} Metal1 terminals, not {wanted}")
        if name == "cmim" and not self._boxes(cell, MIM, pya.DTrans()):
            raise RuntimeError(f"cmim {params} drew no MIM")
        return cell

    def place(self, name, x, y, rot=0, **params):
        """A PCell with its origin (a MOS unit's Activ lower left) at (x, y), turned rot x 90 degrees."""
        cell = self.pcell(name, **params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, x, y)))
        return cell

    def resistor(self, x, y, w, l, b, rot=0):
        """An rppd with its body's origin at (x, y); returns its two contact heads (Metal1), in order
        of (x, y)."""
        cell = self.place("rppd", x, y, rot=rot, w=f"{w:g}u", l=f"{l:g}u", b=b)
        return self._boxes(cell, METAL1, pya.DTrans(rot, False, x, y))

    def via(self, bottom, top, x, y, columns=1, rows=1, **params):
        """Via stack from layer name `bottom` to `top` centred on (x, y)."""
        self.place("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows, **params)

    def via_pad(self, bottom, top, x, y):
        """One-cut via stack with 0.4 um square pads on its metals (a lone cut's pads miss the area rules)."""
        self.via(bottom, top, x, y)
        names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for layer in (METAL1, METAL2, METAL3, METAL4, METAL5)[names.index(bottom):names.index(top) + 1]:
            self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def cmim(self, x, y, w, l):
        """A cap_cmim of w x l um with its MIM's lower left at (x, y); returns the MIM outline. The kit
        allows 5625 um2 per MIM (MIM.g): a larger one is drawn as equal parts stacked in y, 2.2 um
        apart, in parallel (plates joined on TopMetal1 and Metal5)."""
        parts = -(-w * l // MIM_MAX_UM2)
        part = round(l / parts, 2)
        for k in range(int(parts)):
            self.place("cmim", x, y + k * (part + 2.2), w=f"{w:g}u", l=f"{part:g}u")
            if k:
                self.rect(TOPMETAL1, x + 0.5, y + k * (part + 2.2) - 2.7, x + w - 0.5, y + k * (part + 2.2) + 0.5)
        top = y + parts * part + (parts - 1) * 2.2
        self.rect(METAL5, x - 0.6, y - 0.6, x + w + 0.6, top + 0.6)
        return pya.DBox(x, y, x + w, top)

    def gate_contact(self, x, y, top):
        """Poly contact stacked up to layer name `top`, with metal pads large enough for the area rules."""
        self.via("GatPoly", top, x, y)
        self.rect(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)       # M1.d: 0.09 um2
        if top == "Metal3":
            self.rect(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)       # M2.d: 0.144 um2

    def _boxes(self, cell, layer, trans):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((trans * b.to_dtype(self.layout.dbu) for b in (p.bbox() for p in region.each())),
                      key=lambda b: (b.left, b.bottom))

    def mos(self, kind, x, y, w, l, ng, up, name, part=1.0, label=None):
        """One MOS unit with its Activ's lower left at (x, y); `up`: its gap side (drain, gate) is above.
        name: its instance in the block's schematic, for the electromigration record; part: the share of
        that instance's current this unit carries, and label its name in the record ("XMnbe, outer
        half"), for a device drawn as several units in parallel."""
        cell = self.place(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        m = Mos(self, x, y, w / ng, self._boxes(cell, METAL1, pya.DTrans(x, y)),
                self._boxes(cell, GATPOLY, pya.DTrans(x, y)), up, name, part, label)
        self.devices.append(m)
        return m

    def record_devices(self):
        """Enter every MOS unit's source/drain columns in the record, strapped or not (call once, when
        the block is drawn)."""
        for m in self.devices:
            for k, (col, share) in enumerate(zip(m.cols, column_shares(len(m.cols) - 1))):
                kind = "source" if k % 2 == 0 else "drain"
                col.record(self.em, f"{m.label} {kind} column {k}", [(m.name, share * m.part)])

    def finish(self):
        """Move the drawing so that its bounding box starts at (0, 0); the pins move with it."""
        box = self.cell.dbbox()
        shift = pya.DTrans(-box.left, -box.bottom)
        self.cell.transform(shift)
        self.pins = {name: (layer, shift * b) for name, (layer, b) in self.pins.items()}
        return self.cell, self.pins


class Mos:
    """A placed MOS unit. Columns alternate source, drain, source... from the left, as the PCell draws them.

    The gap side (drain straps, gate bar) faces the other row; sources leave on the outer side."""

    DRAIN = (0.35, 0.75)  # drain bar, from the Activ's gap-side edge
    GATE = (1.05, 1.45)   # gate bar, from the same edge, beyond the drain bar

    def __init__(self, sketch, x, y, height, columns, fingers, up, name, part=1.0, label=None):
        self.s, self.x, self.up, self.name, self.part = sketch, x, up, name, part
        self.label = label or name
        self.sources, self.drains = columns[0::2], columns[1::2]
        self.cols = [Column(c) for c in columns]
        self.y1, self.y2 = y, y + height
        self.fingers = fingers
        self.edge = y + height if up else y    # Activ edge that faces the gap
        self.outer = y if up else y + height   # Activ edge on the supply side
        self.sign = 1 if up else -1
        self.right = max(c.right for c in columns)

    def at(self, d):
        """y at distance d from the gap-side edge, into the gap."""
        return self.edge + self.sign * d

    def drain_strap(self, left=None, right=None):
        """Drain columns into the gap and a bar over them; returns the bar."""
        for c in self.drains:
            self.s.rect(METAL1, c.left, self.edge, c.right, self.at(self.DRAIN[1]))
        x1 = self.drains[0].left if left is None else left
        x2 = self.drains[-1].right if right is None else right
        self.s.em.wire(f"{self.label} drain bar", [("Metal1", self.DRAIN[1] - self.DRAIN[0])],
                       [(self.name, self.part)])
        return self.s.rect(METAL1, x1, self.at(self.DRAIN[0]), x2, self.at(self.DRAIN[1]))

    def strap_drains(self, m1=0.21, m2=0.3):
        """Metal2 over each drain column with Via1 cuts along it, on to the drain bar's far edge: for a
        unit whose drain column carries more than Metal1's 1 mA/um."""
        self.strap_columns("drain", m1, m2, to=self.at(self.DRAIN[1]),
                           land=(self.at(self.DRAIN[0]), self.at(self.DRAIN[1])))

    def strap_columns(self, which, m1, m2, to=None, land=None):
        """Strap (Column.strap) each "source" or "drain" column over the whole Activ: Metal1 widened to
        m1, Metal2 of m2 over it with Via1 cuts along it, both on to y=to beyond the Activ (a bar or
        a rail), and where `land` (a y span) is given, cuts there too onto a Metal1 bar."""
        for k in range(0 if which == "source" else 1, len(self.cols), 2):
            self.cols[k].strap(self.s.draw, self.y1, self.y2, m1, m2, m2_to=to, land=land)

    def gate_bar(self, left, right=None):
        """Poly fingers into the gap, joined by a bar that runs from x=left to the last finger (or right)."""
        for f in self.fingers:
            self.s.rect(GATPOLY, f.left, self.edge, f.right, self.at(self.GATE[1]))
        x2 = self.fingers[-1].right if right is None else right
        return self.s.rect(GATPOLY, left, self.at(self.GATE[0]), x2, self.at(self.GATE[1]))

    def gate_y(self):
        return self.at(sum(self.GATE) / 2)

    def source_strap(self, to, left=None, right=None, bar=0.4):
        """Source columns out to y=to on the supply side, with a bar of height `bar` there; returns it."""
        for c in self.sources:
            self.s.rect(METAL1, c.left, self.outer, c.right, to)
        if bar:
            x1 = self.sources[0].left if left is None else left
            x2 = self.sources[-1].right if right is None else right
            self.s.em.wire(f"{self.label} source bar", [("Metal1", bar)], [(self.name, self.part)])
            return self.s.rect(METAL1, x1, to, x2, to - self.sign * bar)


# ----------------------------------------------------------------------------------------------------
# tmux: six identical channels (R_iso, level shifter, thick-oxide TG) as three pairs of mirror images,
# each pair's tmon on its centre line, and the test-mode shifter (Xlst) at the left end. Each channel,
# bottom to top: tn wire, vdd rail over the n-tap row, PMOS row in one NWell, a routing gap (Metal2
# tracks), NMOS row, vss rail over the p-tap row, the power-up cmim; R_iso runs the full height on the
# outer edge. The bottom edge is the logic side: Metal4 tracks over the cells take each select line
# and tmon to the block's right edge. The top edge holds the sensed nodes (R_iso's far heads).
# ----------------------------------------------------------------------------------------------------

def _tmux_channel(layout, shifter=False):
    """One channel (drawn at the left of its pair's centre line x = WC); with shifter=True the level
    shifter alone (tmux_ls, no R_iso and no TG), its outputs on Metal3 down to the bottom edge."""
    # sizes, as in cells/tmux.spice
    R_ISO = dict(w=1.0, l=24.0, b=0)            # XR, rppd
    N_PULL = dict(w=3.0, l=0.45, ng=1)          # XMnx, XMny
    P_LATCH = dict(w=0.3, l=2.0, ng=1)          # XMpx, XMpy
    N_BUF = dict(w=1.0, l=0.45, ng=1)           # XMnb1, XMnb2
    P_BUF = dict(w=2.0, l=0.4, ng=1)            # XMpb1, XMpb2
    N_TG = dict(w=4.0, l=0.45, ng=2)            # XMTn
    P_TG = dict(w=8.0, l=0.4, ng=2)             # XMTp
    C_PU = dict(w=6.0, l=6.0)                   # XCpu, cmim

    s = Sketch(layout, "tmux_shifter" if shifter else "tmux_channel")
    # columns, outer edge to centre: R_iso | buffer 1 | latch x | latch y | buffer 2 | TG | centre
    XR, XC, XA, XB, XD, XE = 0.6, 3.5, 5.7, 9.4, 13.1, 15.5
    WC = XE + 3.4                               # centre line of the pair
    YP, YN = 8.0, 13.0                          # gap-side Activ edges of the PMOS and NMOS rows
    Y_VDD, Y_VSS = (1.9, 3.1), (16.8, 18.0)     # Metal2 rails over the n-tap and p-tap rows
    Y_TOP = 26.2                                # top edge: R_iso's far head and the pins
    # Metal2 tracks in the gap (centres); 0.3 um wide
    T_X, T_Y, T_ON, T_ONB, T_TMON = 9.25, 9.95, 10.65, 11.35, 12.05
    X_ON, X_ONB = XE + 0.4, XE + 1.6            # the shifter's outputs: Metal3 to the bottom edge

    def track(y, x1, x2):
        s.rect(METAL2, x1, y - 0.15, x2, y + 0.15)

    # PMOS row: Activ tops on YP, sources down to the n-tap row
    pc = s.mos("pmosHV", XC, YP - P_BUF["w"], **P_BUF, up=True, name="XMpb1")        # on  = not x
    pa = s.mos("pmosHV", XA, YP - P_LATCH["w"], **P_LATCH, up=True, name="XMpx")     # x, gate y
    pb = s.mos("pmosHV", XB, YP - P_LATCH["w"], **P_LATCH, up=True, name="XMpy")     # y, gate x
    pd = s.mos("pmosHV", XD, YP - P_BUF["w"], **P_BUF, up=True, name="XMpb2")        # onb = not y
    # NMOS row: Activ bottoms on YN, sources up to the p-tap row
    nc = s.mos("nmosHV", XC, YN, **N_BUF, up=False, name="XMnb1")
    na = s.mos("nmosHV", XA, YN, **N_PULL, up=False, name="XMnx")     # x, gate in (sel)
    nb = s.mos("nmosHV", XB, YN, **N_PULL, up=False, name="XMny")     # y, gate inb (selb)
    nd = s.mos("nmosHV", XD, YN, **N_BUF, up=False, name="XMnb2")
    if not shifter:
        pe = s.mos("pmosHV", XE, YP - P_TG["w"] / P_TG["ng"], **P_TG, up=True, name="XMTp")  # t-tmon, gate onb
        ne = s.mos("nmosHV", XE, YN, **N_TG, up=False, name="XMTn")                          # t-tmon, gate on

    # taps and rails: n-tap row (vdd) under the PMOS row, p-tap row (vss) over the NMOS row,
    # each under a Metal2 rail that runs to the centre line
    y_ntap, y_ptap = Y_VDD[0] + 0.1, Y_VSS[0] + 0.1
    tap_w = (XD + 1.43) - (XC - 0.3)
    s.place("ntap1", XC - 0.3, y_ntap, w=f"{tap_w:.2f}u", l="1u")
    s.place("ptap1", XC - 0.3, y_ptap, w=f"{tap_w:.2f}u", l="1u")
    s.rect(METAL2, 0.0, Y_VDD[0], WC, Y_VDD[1])   # vdd
    s.rect(METAL2, 0.0, Y_VSS[0], WC, Y_VSS[1])   # vss
    for x in (XC + 1.2, XA + 1.9, XB + 1.9, XD + 0.7):
        s.via("Metal1", "Metal2", x, y_ntap + 0.5, columns=3, rows=2)
        s.via("Metal1", "Metal2", x, y_ptap + 0.5, columns=3, rows=2)
    for m in (pc, pa, pb, pd):
        m.source_strap(y_ntap + 0.9, bar=0)     # vdd: columns land on the n-tap's Metal1
    for m in (nc, na, nb, nd):
        m.source_strap(y_ptap + 0.1, bar=0)     # vss: columns land on the p-tap's Metal1

    # one NWell over the PMOS row and the n-tap row (TG PMOS bulk at vdd too); one thick-oxide
    # marker over both rows and their gate bars; both run to the centre line and merge with the
    # mirrored channel's
    s.rect(NWELL, XC - 0.8, y_ntap - 0.4, WC, YP + 0.7)
    s.rect(THICK_OXIDE, XC - 0.8, YP - P_TG["w"] / P_TG["ng"] - 0.62, WC, YN + N_PULL["w"] + 0.52)

    # the two buffers, (C) x -> on and (D) y -> onb: each an inverter whose gates are joined by a
    # poly strip left of the pair, its input on a Metal2 track, its drains joined by Metal1
    for pm, nm, xb, t_in, t_out in ((pc, nc, XC, T_X, T_ON), (pd, nd, XD, T_Y, T_ONB)):
        pm.gate_bar(xb - 0.35)
        nm.gate_bar(xb - 0.35)
        s.rect(GATPOLY, xb - 0.35, pm.at(1.05), xb - 0.05, nm.at(1.05))
        s.gate_contact(xb - 0.2, t_in, "Metal2")
        pm.drain_strap()
        nm.drain_strap()
        s.rect(METAL1, xb + 0.85, YP, xb + 1.06, YN)
        s.via("Metal1", "Metal2", xb + 0.955, t_out)

    # each latch side's drains, XMpx with XMnx on x (A) and XMpy with XMny on y (B), joined by a
    # Metal1 jog through their node's track
    for pm, nm, t_node, x_via in ((pa, na, T_X, XA + 1.7), (pb, nb, T_Y, XB + 1.4)):
        pm.drain_strap()
        nm.drain_strap()
        s.rect(METAL1, pm.drains[0].left, YP, pm.drains[0].right, t_node + 0.15)
        s.rect(METAL1, nm.drains[0].left, t_node - 0.15, pm.drains[0].right, t_node + 0.15)
        s.rect(METAL1, nm.drains[0].left, t_node - 0.15, nm.drains[0].right, YN)
        s.via("Metal1", "Metal2", x_via, t_node)
    # latch side x (A): the gate of XMpx on y
    pa.gate_bar(XA - 0.35)
    s.gate_contact(XA - 0.2, pa.gate_y(), "Metal1")
    s.rect(METAL1, XA - 0.28, pa.gate_y(), XA - 0.12, T_Y)
    s.via("Metal1", "Metal2", XA - 0.2, T_Y)                           # y
    na.gate_bar(XA - 0.35)
    s.gate_contact(XA - 0.2, na.gate_y(), "Metal3")                   # sel, from the bottom edge
    # latch side y (B): the gate of XMpy on x
    pb.gate_bar(XB - 0.35)
    s.gate_contact(XB - 0.2, T_X, "Metal2")                           # x (the bar is on T_X)
    nb.gate_bar(XB - 0.35)
    s.gate_contact(XB - 0.2, nb.gate_y(), "Metal3")                   # selb, from the bottom edge

    if shifter:
        # the outputs leave on Metal3 to the bottom edge, where the TG would stand
        track(T_ON, XC + 0.8, X_ON + 0.15)
        track(T_ONB, XD + 0.8, X_ONB + 0.15)
        for x, y in ((X_ON, T_ON), (X_ONB, T_ONB)):
            s.via("Metal2", "Metal3", x, y)
            s.rect(METAL3, x - 0.2, 0.0, x + 0.2, y + 0.2)
    else:
        # TG (E): drains (middle column) on tmon, sources on t
        pe.drain_strap()
        ne.drain_strap()
        s.rect(METAL1, XE + 0.85, YP, XE + 1.06, YN)                       # tmon
        s.via("Metal1", "Metal2", XE + 0.955, T_TMON)
        pe.gate_bar(XE - 0.9)
        s.gate_contact(XE - 0.75, pe.gate_y(), "Metal1")
        s.rect(METAL1, XE - 0.83, pe.gate_y(), XE - 0.67, T_ONB)
        s.via("Metal1", "Metal2", XE - 0.75, T_ONB)                        # onb
        ne.gate_bar(XE - 0.35)
        s.gate_contact(XE - 0.2, ne.gate_y(), "Metal1")
        s.rect(METAL1, XE - 0.28, T_ON, XE - 0.12, ne.gate_y())
        s.via("Metal1", "Metal2", XE - 0.2, T_ON)                          # on
        x_tn = XE + 2.26                                                   # t: Metal1 up the TG's right side
        pe.source_strap(pe.outer - 0.35, right=x_tn + 0.3)
        ne.source_strap(ne.outer + 0.35, right=x_tn + 0.3)
        s.rect(METAL1, x_tn, 0.77, x_tn + 0.3, ne.outer + 0.75)
        track(T_ON, XC + 0.8, XE - 0.05)
        track(T_ONB, XD + 0.8, XE - 0.6)
        track(T_TMON, XE + 0.8, WC)

        # R_iso: bottom end t, top end the sensed node (pin at the top edge)
        y_r = 1.2
        s.place("rppd", XR, y_r, w=f"{R_ISO['w']:g}u", l=f"{R_ISO['l']:g}u", b=R_ISO["b"])
        s.via("Metal1", "Metal2", XR + 0.5, y_r - 0.28, columns=2)
        s.rect(METAL2, XR, y_r - 0.43, x_tn + 0.3, y_r - 0.13)             # t, under the rows
        s.via("Metal1", "Metal2", x_tn + 0.15, y_r - 0.28)
        y_node = y_r + R_ISO["l"] + 0.28
        s.via("Metal1", "Metal2", XR + 0.5, y_node, columns=2)
        s.rect(METAL2, XR, y_node - 0.25, XR + 1.0, Y_TOP)                 # node pin

    # Metal2 tracks in the gap
    track(T_X, XC - 0.35, XB)
    track(T_Y, XA - 0.35, XD)

    # power-up cap over the NMOS row's rail, beside R_iso: bottom plate (Metal5) down to the vss
    # rail, top plate (TopMetal1) across to a stack and Metal3 down to the y track
    x_cap, y_cap = 3.2, Y_VSS[1] + 1.2
    s.cmim(x_cap, y_cap, C_PU["w"], C_PU["l"])
    s.rect(METAL5, x_cap - 0.2, Y_VSS[0] + 0.2, x_cap + C_PU["w"] + 0.2, y_cap)
    for x in (x_cap + 1.0, x_cap + 3.0, x_cap + 5.0):
        s.via("Metal2", "Metal5", x, Y_VSS[0] + 0.6, columns=2, rows=2)
    x_top, y_stack = 11.5, y_cap + C_PU["l"] / 2
    s.rect(TOPMETAL1, x_cap + C_PU["w"] - 1.2, y_stack - 0.9, x_top + 1.05, y_stack + 0.95)
    s.via("Metal3", "TopMetal1", x_top, y_stack, columns=2, rows=2, vt1_columns=2, vt1_rows=2)
    s.rect(METAL3, x_top - 0.2, T_Y - 0.15, x_top + 0.2, y_stack)
    s.via("Metal2", "Metal3", x_top, T_Y)

    # sel and selb: Metal3 from the bottom edge up to the pull-down gates
    s.rect(METAL3, XA - 0.4, 0.0, XA, na.gate_y())
    s.rect(METAL3, XB - 0.4, 0.0, XB, nb.gate_y())
    s.record_devices()
    return s.cell, dict(em=s.em, WC=WC, T_TMON=T_TMON, sel=XA - 0.2, selb=XB - 0.2, node=XR + 0.5,
                        top=Y_TOP, vdd=Y_VDD, vss=Y_VSS, sel_top=na.gate_y(), on=X_ON, onb=X_ONB)


# the mux's physical order, left to right after the shifter: (schematic channel, sensed node), as
# pairs of mirror images. The replica's channel stands next to the shifter, nearest the lines that
# come down from the bias block's test band; RFOUT's channel at the right end, its R_iso's far head
# under the RFOUT bus.
TMUX_ORDER = ((5, "rep"), (0, "sn"), (1, "rn"), (2, "sp"), (3, "rp"), (4, "rfout"))
TMUX_GAP = 3.0          # between the shifter and the pairs, and between pairs (supply stubs)
TMUX_TRACK = 0.75       # pitch of the Metal4 logic tracks over the cells' bottom strip (0.35 wide)


def tmux_name(device, channel=None):
    """The schematic name (cells/tmux.spice) of a device drawn in a channel cell or in the shifter
    cell: the TG of channel k is "tmux.Xc<k>.XMTn", its shifter's devices "tmux.Xc<k>.Xls.XMnx";
    the test-mode shifter's (channel None) "tmux.Xlst.XMnx"."""
    if channel is None:
        return f"tmux.Xlst.{device}"
    return f"tmux.Xc{channel}.{device}" if device in ("XMTn", "XMTp") else f"tmux.Xc{channel}.Xls.{device}"


def draw_tmux(layout, em=None):
    """cells/tmux.spice drawn as the subcell "tmux"; returns (cell, pins). The sensed nodes' pins
    stand on the top edge, the select lines, tm/tmb and tmon on Metal4 at the right edge, tmh/tmhb
    (the shifter's outputs) on Metal3 at the bottom edge; vdd and vss are Metal2 stubs off the rails
    in two gaps (vdd to the bottom edge, vss to the top edge). Its DC conductors join `em` (an
    EmRecord) under their schematic names, once for each drawn channel (TMUX_ORDER) and once for the
    test-mode shifter."""
    channel, at = _tmux_channel(layout)
    shifter, at_ls = _tmux_channel(layout, shifter=True)
    if em is not None:
        em.merge(at_ls["em"], tmux_name, "tmux shifter Xlst: ")
        for k, node in TMUX_ORDER:
            em.merge(at["em"], lambda d, k=k: tmux_name(d, k), f"tmux channel {k} ({node}): ")
    s = Sketch(layout, "tmux")
    wc, top = at["WC"], at["top"]
    s.cell.insert(pya.DCellInstArray(shifter.cell_index(), pya.DTrans(0, 0)))
    lines = [(at["sel"], "tm"), (at["selb"], "tmb")]        # Metal3 lines that the tracks take
    pairs = [wc + TMUX_GAP + k * (2 * wc + TMUX_GAP) for k in range(3)]
    for k, xp in enumerate(pairs):
        s.cell.insert(pya.DCellInstArray(channel.cell_index(), pya.DTrans(xp, 0)))
        s.cell.insert(pya.DCellInstArray(channel.cell_index(), pya.DTrans(pya.DTrans.M90, xp + 2 * wc, 0)))
        (ia, node_a), (ib, node_b) = TMUX_ORDER[2 * k], TMUX_ORDER[2 * k + 1]
        lines += [(xp + at["sel"], f"sel{ia}"), (xp + at["selb"], f"selb{ia}"),
                  (xp + 2 * wc - at["selb"], f"selb{ib}"), (xp + 2 * wc - at["sel"], f"sel{ib}")]
        s.pin(node_a, METAL2, xp + at["node"] - 0.5, top - 0.8, xp + at["node"] + 0.5, top)
        s.pin(node_b, METAL2, xp + 2 * wc - at["node"] - 0.5, top - 0.8, xp + 2 * wc - at["node"] + 0.5, top)
    right = pairs[-1] + 2 * wc
    # rails across the gaps
    s.rect(METAL2, 0.0, at["vdd"][0], right, at["vdd"][1])
    s.rect(METAL2, 0.0, at["vss"][0], right, at["vss"][1])

    # logic tracks: Metal4 over the cells' bottom strip (below the pull-down gates, where the cells
    # hold no Metal4), from each line to the right edge; tmon on the top one, through the pairs'
    # centre lines (each pair's two TG drains meet there on its tmon track)
    y_track = [0.6 + TMUX_TRACK * k for k in range(len(lines) + 1)]
    if y_track[-1] + 0.2 > at["sel_top"] - 0.3 or y_track[-1] + 0.2 > at["T_TMON"] - 0.3:
        raise RuntimeError("tmux: the logic tracks no longer fit under the pull-down gates")
    for (x, net), y in zip(sorted(lines), y_track):
        s.via("Metal3", "Metal4", x, y)
        s.rect(METAL4, x - 0.2, y - 0.175, right, y + 0.175)
        s.pin(net, METAL4, right - 0.8, y - 0.175, right, y + 0.175)
    y = y_track[-1]
    for xp in pairs:
        s.via("Metal2", "Metal3", xp + wc, at["T_TMON"], columns=2)
        s.rect(METAL3, xp + wc - 0.4, y - 0.2, xp + wc + 0.4, at["T_TMON"] + 0.2)
        s.via("Metal3", "Metal4", xp + wc, y)
    s.rect(METAL4, pairs[0] + wc - 0.2, y - 0.175, right, y + 0.175)
    s.pin("tmon", METAL4, right - 0.8, y - 0.175, right, y + 0.175)

    # the shifter's outputs, and the supply stubs: vdd down to the bottom edge in the last gap, vss
    # up to the top edge in the first
    s.pin("tmh", METAL3, at["on"] - 0.2, 0.0, at["on"] + 0.2, 0.8)
    s.pin("tmhb", METAL3, at["onb"] - 0.2, 0.0, at["onb"] + 0.2, 0.8)
    x_vdd, x_vss = pairs[-1] - TMUX_GAP / 2, pairs[0] - TMUX_GAP / 2
    s.rect(METAL2, x_vdd - 0.3, 0.0, x_vdd + 0.3, at["vdd"][1])
    s.pin("vdd", METAL2, x_vdd - 0.3, 0.0, x_vdd + 0.3, 0.8)
    s.rect(METAL2, x_vss - 0.3, at["vss"][0], x_vss + 0.3, top)
    s.pin("vss", METAL2, x_vss - 0.3, top - 0.8, x_vss + 0.3, top)
    return s.finish()


# ----------------------------------------------------------------------------------------------------
# bias: the five bypass cmims as a bank along the bottom edge (bottom plates on vdd: XCcp, XCb2; on
# vss: XCcn, XCbn, XCbp); above the three 58 um caps, a band of devices: NMOS row (vss rail and p-taps
# below it), a gap of Metal2 tracks (one per bias line), PMOS row (n-taps and vdd rail above it).
# The mirrors sit side by side with one orientation, each diode between its outputs, on one poly gate
# bar each; the replicas at the band's right end under their PMOS partners; the rppd together, lying
# above the 82 um caps. The bias lines leave on Metal3 at the top edge.
# ----------------------------------------------------------------------------------------------------

# the bias devices whose drain currents the block's supplies carry (IREF adds XMnr's to vss)
BIAS_FROM_VDD = ("XMpbr", "XMpbd", "XMpbc", "XMp2r", "XMp3r")
BIAS_TO_VSS = ("XMnbe", "XMnba", "XMnr", "XMnbc", "XMnbp", "XMn3r", "XMn5r")


def mos_width(l, ng):
    """Activ width of an hv MOS PCell: a contacted column (0.38 um with its spacing) per finger, plus one."""
    return ng * (l + 0.38) + 0.3


def draw_bias(layout, em=None):
    """cells/bias.spice drawn as the subcell "bias"; returns (cell, pins). Its DC conductors join `em`
    (an EmRecord) as "bias.<instance>"."""
    # sizes, as in cells/bias.spice
    N_REF = dict(w=80.0, l=4.0, ng=4)       # XMnr, reference diode (iref)
    N_PB = dict(w=80.0, l=4.0, ng=4)        # XMnba -> pb
    N_VCP = dict(w=80.0, l=4.0, ng=4)       # XMnbc -> vcp
    N_VBP2 = dict(w=280.0, l=4.0, ng=14)    # XMnbe -> vbp2
    N_VBP = dict(w=40.0, l=4.0, ng=2)       # XMnbp -> vbp
    P_REF = dict(w=160.0, l=1.0, ng=16)     # XMpbd, PMOS reference diode (pb)
    P_VBN = dict(w=160.0, l=1.0, ng=16)     # XMpbr -> vbn
    P_VCN = dict(w=160.0, l=1.0, ng=16)     # XMpbc -> vcn
    N_1R = dict(w=2.25, l=0.45, ng=1)       # XMn1r, vbn diode over inr
    P_1R = dict(w=4.3, l=0.4, ng=1)         # XMp1r, vbp diode from inr, bulk inr
    N_3R = dict(w=2.1, l=0.45, ng=1)        # XMn3r, gnr diode to vss
    N_5R = dict(w=5.0, l=0.45, ng=1)        # XMn5r, vcn diode over cnr
    P_3R = dict(w=5.1, l=0.4, ng=1)         # XMp3r, cpr diode from vdd
    P_5R = dict(w=10.0, l=0.4, ng=1)        # XMp5r, vcp diode from cpr
    P_2R = dict(w=10.0, l=0.4, ng=2)        # XMp2r, vbp2 diode
    R_IN = dict(w=1.0, l=64.0, b=0)         # XRin, inr to gnr
    R_CN = dict(w=1.0, l=40.0, b=0)         # XRcn, cnr to vss
    C_BN = dict(w=82.0, l=82.0)             # XCbn, vbn to vss
    C_BP = dict(w=82.0, l=82.0)             # XCbp, vbp to vss
    C_CN = dict(w=58.0, l=58.0)             # XCcn, vcn to vss
    C_CP = dict(w=58.0, l=58.0)             # XCcp, vcp to vdd
    C_B2 = dict(w=58.0, l=58.0)             # XCb2, vbp2 to vdd

    s = Sketch(layout, "bias")

    # ---- cap bank, left to right: the vdd-plate pair, then the vss-plate three; plates of one net
    # share their Metal5 (2.2 um between MIMs), the two nets' plates stand 2 um apart
    caps = {}
    x = 0.0
    for name, size, gap in (("vcp", C_CP, 0), ("vbp2", C_B2, 1.0), ("vcn", C_CN, 2.0),
                            ("vbn", C_BN, 1.0), ("vbp", C_BP, 1.0)):
        x += gap
        caps[name] = s.cmim(x + 0.6, 0.6, size["w"], size["l"])   # the MIM's outline
        x += size["w"] + 1.2
    for a, b in (("vcp", "vbp2"), ("vcn", "vbn"), ("vbn", "vbp")):             # shared bottom plates
        s.rect(METAL5, caps[a].right, 0.0, caps[b].left, min(caps[a].top, caps[b].top) + 0.6)
    band_right = caps["vcn"].right + 0.6    # the device band stands over the three 58 um caps

    # ---- band rows (y)
    Y_VSS = (60.6, 62.6)                    # vss rail (Metal2), 1.4 um above the 58 um plates
    Y_PTAP = 61.1
    # the NMOS mirror's units, outer end first: (size, instance, share of its current, name in the record).
    # XMnbe's 14 fingers would make one 61.6 um unit whose far top corners lie over 20 um from every
    # p-tie (LU.b): it is drawn as two units of 7 fingers in parallel, a p-tap strip between them
    N_VBP2_HALF = dict(w=N_VBP2["w"] / 2, l=N_VBP2["l"], ng=N_VBP2["ng"] // 2)
    n_units = ((N_VBP2_HALF, "XMnbe", 0.5, "XMnbe, outer half"), (N_VBP2_HALF, "XMnbe", 0.5, "XMnbe, inner half"),
               (N_PB, "XMnba", 1.0, None), (N_REF, "XMnr", 1.0, None), (N_VCP, "XMnbc", 1.0, None),
               (N_VBP, "XMnbp", 1.0, None))
    X_GAP = 1.5                             # between the mirror's units (a p-tap strip), and at its outer end
    p_all = (P_REF, P_VBN, P_VCN, P_1R, P_3R, P_5R, P_2R)
    h_n = max(d["w"] / d["ng"] for d, *_ in n_units)
    h_p = max(d["w"] / d["ng"] for d in p_all)
    # the NMOS mirror stands on a common bottom 0.9 um over the p-tap row, so each unit's far end is
    # as close to the taps as its length allows; the replicas hang from the row's top edge
    Y_B = Y_PTAP + 1.9
    YN = max(Y_B + h_n, 82.0)               # gap-side Activ edges: NMOS row's top ...
    YP = YN + 7.0                           # ... and PMOS bottoms
    # six Metal2 tracks between the two rows' diode blocks (1.45 um into the gap from each row):
    # a drop to a track never reaches the other row's straps
    T_PB, T_VCP, T_VBP2, T_VCN, T_VBN, T_VBP = (YN + 1.75 + 0.7 * k for k in range(6))
    y_ntap = YP + h_p + 1.0                 # n-tap row over the PMOS row, under the vdd rail
    y_top = y_ntap + 1.7                    # top edge: NWell 0.7 um over the n-taps

    # the device whose drain current each line carries between its drops (the electromigration record)
    LINE_CURRENT = {"pb": "XMnba", "vcp": "XMnbc", "vbp2": "XMnbe", "vbp": "XMnbp", "vcn": "XMpbc",
                    "vbn": "XMpbr"}

    def track(y, *xs, net=None):
        """A Metal2 track at y through the drops at xs (net: the line whose current it carries)."""
        s.rect(METAL2, min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
        if net:
            s.em.wire(f"{net} track", [("Metal2", 0.3)], [(LINE_CURRENT[net], 1)])

    stubs = []                              # (x, y1, y2, net, width): Metal1 drops from straps to tracks

    def stub(x, y1, y2, net, w=0.2):
        """Metal1 of width w from a strap at y1 to a track at y2, with its via."""
        s.rect(METAL1, x - w / 2, y1, x + w / 2, y2)
        s.via("Metal1", "Metal2", x, y2)
        stubs.append((x, min(y1, y2) - 0.1, max(y1, y2) + 0.1, net, w))
        s.em.wire(f"{net} drop at x = {x:.2f}", [("Metal1", w)], [(LINE_CURRENT[net], 1)])
        s.em.cuts(f"{net} drop at x = {x:.2f}, its via", "Via1", 1, [(LINE_CURRENT[net], 1)])

    def diode(m):
        """Drain to gate: a Metal1 block over the drain bar and the gate bar, poly contacts under it."""
        s.rect(METAL1, m.x, m.at(Mos.DRAIN[0]), m.right + 0.07, m.at(Mos.GATE[1]))
        s.em.wire(f"{m.name} diode block", [("Metal1", Mos.GATE[1] - Mos.DRAIN[0])], [(m.name, 1)])
        for f in m.fingers:
            s.via("GatPoly", "Metal1", (f.left + f.right) / 2, m.gate_y())

    def width(d):
        return mos_width(d["l"], d["ng"])

    # ---- x positions. PMOS row from the band's right end leftwards: XMp1r alone in its NWell (inr),
    # 3 um of PWell, then in the vdd NWell the replicas XMp3r, XMp5r, XMp2r and the mirror XMpbc,
    # XMpbd (diode), XMpbr. NMOS row: the replicas XMn5r, XMn3r, XMn1r under their PMOS partners, then
    # the mirror leftwards, XMnr between its 1:1 outputs (XMnbe, XMnba | XMnbc, XMnbp).
    x_p1 = band_right - 10.4
    x_p3 = x_p1 - 4.6 - width(P_3R)
    x_p5 = x_p3 - 2.6 - width(P_5R)
    x_p2 = x_p5 - 2.6 - width(P_2R)
    x_pc = x_p2 - 2.5 - width(P_VCN)
    x_pd = x_pc - 2.0 - width(P_REF)
    x_pr = x_pd - 2.0 - width(P_VBN)
    n_width = sum(width(d) for d, *_ in n_units) + X_GAP * len(n_units)          # the outer strip too
    x_n = x_p5 - 3.0 - n_width
    if min(x_n, x_pr) < 3.0:
        raise RuntimeError(f"bias: the mirrors no longer fit the band ({x_n:.1f}, {x_pr:.1f})")

    def pmos(x, d, name):                   # gap side down, sources up to the n-taps
        return s.mos("pmosHV", x, YP, d["w"], d["l"], d["ng"], up=False, name=name)

    def nmos(x, d, name, y=None, part=1.0, label=None):     # gap side up, sources down to the p-taps
        return s.mos("nmosHV", x, YN - d["w"] / d["ng"] if y is None else y, d["w"], d["l"], d["ng"], up=True,
                     name=name, part=part, label=label)

    p_vbn, p_ref, p_vcn = pmos(x_pr, P_VBN, "XMpbr"), pmos(x_pd, P_REF, "XMpbd"), pmos(x_pc, P_VCN, "XMpbc")
    p_2r, p_5r = pmos(x_p2, P_2R, "XMp2r"), pmos(x_p5, P_5R, "XMp5r")
    p_3r, p_1r = pmos(x_p3, P_3R, "XMp3r"), pmos(x_p1, P_1R, "XMp1r")
    n_mirror = []
    x_n += X_GAP                            # the outer end's p-tap strip
    for d, name, part, label in n_units:
        n_mirror.append(nmos(x_n, d, name, Y_B, part, label))
        x_n += width(d) + X_GAP
    n_be_out, n_be_in, n_pb, n_ref, n_vcp, n_vbp = n_mirror
    n_5r, n_3r, n_1r = nmos(x_p5, N_5R, "XMn5r"), nmos(x_p3, N_3R, "XMn3r"), nmos(x_p1, N_1R, "XMn1r")
    for m, d in ((p_vbn, P_VBN), (n_be_out, N_VBP2_HALF), (p_1r, P_1R), (n_1r, N_1R)):
        if abs(m.right + 0.07 - m.x - width(d)) > 0.01:   # the width formula placed the rest
            raise RuntimeError("bias: MOS PCell width differs from mos_width()")

    # ---- taps and rails
    x_tap = n_mirror[0].x - X_GAP - 0.5
    s.place("ptap1", x_tap, Y_PTAP, w=f"{x_p1 + 1.5 - x_tap:.2f}u", l="1u")
    s.rect(METAL2, 0.0, Y_VSS[0], band_right, Y_VSS[1])                       # vss rail
    for xv in range(int(x_tap) + 2, int(x_p1), 6):
        s.via("Metal1", "Metal2", xv, Y_PTAP + 0.5, columns=3, rows=2)
    to_vss = [(d, 1) for d in BIAS_TO_VSS if d != "XMn5r"]          # XMn5r's reaches vss through XRcn
    s.em.wire("p-tap row (the NMOS sources)", [("Metal1", 1.0)], to_vss)
    s.em.cuts("each p-tap row to vss rail via (3 x 2)", "Via1", 6, to_vss)
    s.em.wire("vss rail", [("Metal2", Y_VSS[1] - Y_VSS[0])], to_vss + [("XMn5r", 1)])
    s.place("ntap1", x_pr - 0.3, y_ntap, w=f"{x_p3 + 1.08 - (x_pr - 0.3):.2f}u", l="1u")
    s.place("ntap1", x_p1, y_ntap, w="2u", l="1u")                             # inr well's tap
    s.rect(METAL2, 0.0, y_ntap - 0.4, band_right, y_top)                       # vdd rail
    for xv in range(int(x_pr) + 1, int(x_p3), 6):
        s.via("Metal1", "Metal2", xv, y_ntap + 0.5, columns=3, rows=2)
    from_vdd = [(d, 1) for d in BIAS_FROM_VDD]
    s.em.wire("n-tap row (the PMOS sources)", [("Metal1", 1.0)], from_vdd)
    s.em.cuts("each n-tap row to vdd rail via (3 x 2)", "Via1", 6, from_vdd)
    s.em.wire("vdd rail", [("Metal2", y_top - y_ntap + 0.4)], from_vdd)
    # wells and thick oxide: one NWell (vdd) over the mirror and the vdd-bulk replicas; XMp1r in its
    # own NWell on inr (its bulk), 3 um away; one ThickGateOx over the whole band, taps included
    s.rect(NWELL, x_pr - 1.0, YP - 0.8, x_p3 + 1.88, y_top)
    s.rect(NWELL, x_p1 - 0.8, YP - 0.8, x_p1 + 2.8, y_top)
    s.rect(THICK_OXIDE, min(x_pr, x_tap) - 1.2, Y_PTAP - 0.3, x_p1 + 2.9, y_ntap + 1.4)

    # ---- sources
    for m in n_mirror:
        m.source_strap(Y_PTAP + 0.9, bar=0)                                    # vss, onto the p-taps
    for m in (p_vbn, p_ref, p_vcn, p_2r, p_3r):
        m.source_strap(y_ntap + 0.1, bar=0)                                    # vdd, onto the n-taps
    cnr_bar = n_5r.source_strap(n_5r.outer - 0.35, right=x_p5 + 1.1)           # cnr
    n_1r.source_strap(n_1r.outer - 0.35, right=x_p1 + 1.8)                     # inr
    cpr_bar = p_5r.source_strap(p_5r.outer + 0.35, right=x_p5 + 2.6)           # cpr
    p_1r.source_strap(p_1r.outer + 0.35, right=x_p1 + 1.8)                     # inr
    x_inr = x_p1 + 1.65                                                        # inr: Metal1 riser
    s.rect(METAL1, x_inr - 0.15, n_1r.outer - 0.75, x_inr + 0.15, y_ntap + 0.5)
    s.em.wire("inr riser", [("Metal1", 0.3)], [("XMn1r", 1)])
    # latch-up (LU.b: every part of an N+ Activ within 20 um of a p-tie): a p-tap strip in each space
    # between the mirror's units and at its outer end, tied to the p-tap row below. The units' top
    # edges stand over 20 um above the row, so no point of a unit may lie 20 um or more (in x) from a
    # strip.
    x_strips = [n_mirror[0].x - X_GAP / 2] + [(m_l.right + 0.07 + m_r.x) / 2 for m_l, m_r in zip(n_mirror, n_mirror[1:])]
    for xc in x_strips:
        s.place("ptap1", xc - 0.39, Y_PTAP + 1.5, w="0.78u", l=f"{YN - 0.3 - (Y_PTAP + 1.5):.2f}u")
        s.rect(METAL1, xc - 0.31, Y_PTAP + 0.9, xc + 0.31, Y_PTAP + 1.6)
    for m in n_mirror:                      # the Activ's farthest x from a strip: an end, or midway between two
        xs = [m.x, m.right + 0.07] + [(a + b) / 2 for a, b in zip(x_strips, x_strips[1:]) if m.x < (a + b) / 2 < m.right]
        if max(min(abs(x - xc) for xc in x_strips) for x in xs) > 19.5:
            raise RuntimeError(f"bias: part of {m.label} lies over 20 um from a p-tap strip (LU.b)")
    # local p-tap under the replicas, tied to the p-tap row;
    # XMn3r's source lands on it
    y_lt = cnr_bar.bottom - 1.5
    s.place("ptap1", x_p5 - 0.3, y_lt, w=f"{x_p1 + 1.3 - x_p5:.2f}u", l="1u")
    s.rect(METAL1, x_p5 + 2.4, Y_PTAP + 0.5, x_p5 + 2.8, y_lt + 0.5)
    s.em.wire("local p-tap to the p-tap row", [("Metal1", 0.4)], [("XMn3r", 1)])
    n_3r.source_strap(y_lt + 0.9, bar=0)

    # ---- gates: one poly bar along each mirror; the replicas' own bars
    devices = n_mirror + [p_vbn, p_ref, p_vcn, p_2r, p_5r, p_3r, p_1r, n_5r, n_3r, n_1r]
    for m in devices[len(n_mirror):]:
        m.gate_bar(m.fingers[0].left)
    for m in n_mirror:                      # fingers of the shorter units reach up to the common bar
        for f in m.fingers:
            s.rect(GATPOLY, f.left, m.edge, f.right, YN + Mos.GATE[1])
    s.rect(GATPOLY, n_mirror[0].fingers[0].left, YN + Mos.GATE[0], n_mirror[-1].fingers[-1].right, YN + Mos.GATE[1])
    s.rect(GATPOLY, p_vbn.fingers[0].left, YP - Mos.GATE[1], p_vcn.fingers[-1].right, YP - Mos.GATE[0])

    # ---- drains, diodes, and the lines' tracks
    # XMnbe's halves: the outer half's drain bar runs on over the strip to the inner half's, and the
    # drop leaves from over the strip
    for m in devices:
        m.drain_strap(right=n_be_in.drains[0].left if m is n_be_out else None)
    x_be = (n_be_out.right + 0.07 + n_be_in.x) / 2
    p_2r.strap_drains()     # its one drain column carries ~0.19 mA: 1.2 mA/um on the column's Metal1 alone
    diodes = (n_ref, p_ref, p_2r, p_5r, p_3r, p_1r, n_5r, n_3r, n_1r)
    for m in diodes:
        diode(m)

    def mid(m):
        c = m.drains[len(m.drains) // 2]
        return (c.left + c.right) / 2

    stub(mid(n_pb), n_pb.at(0.75), T_PB, "pb")            # XMnba
    stub(mid(p_ref), YP - 0.35, T_PB, "pb")               # XMpbd's block
    stub(mid(n_vcp), n_vcp.at(0.75), T_VCP, "vcp")        # XMnbc
    stub(x_be, n_be_out.at(0.75), T_VBP2, "vbp2", w=0.4)    # XMnbe: ~0.19 mA, wide for Metal1
    stub(mid(n_vbp), n_vbp.at(0.75), T_VBP, "vbp")        # XMnbp
    stub(x_p5 + 0.95, YN + 0.35, T_VCN, "vcn")            # XMn5r's block
    stub(x_p1 + 0.2, YN + 0.35, T_VBN, "vbn")             # XMn1r's block
    stub(x_p5 + 0.2, YP - 0.35, T_VCP, "vcp")             # XMp5r's block
    x_2r = (p_2r.x + p_2r.right) / 2
    stub(x_2r, YP - 0.35, T_VBP2, "vbp2", w=0.4)          # XMp2r's block
    stub(x_p1 + 0.6, YP - 0.35, T_VBP, "vbp")             # XMp1r's block

    def clear(cols, net, y1, y2):
        """The drain column farthest from other nets' drops in the same span of y."""
        others = [x for x, a, b, n, _ in stubs if n != net and a < y2 and b > y1] or [-1e9]
        return max(((c.left + c.right) / 2 for c in cols), key=lambda xc: min(abs(xc - o) for o in others))

    x_vcn = clear(p_vcn.drains, "vcn", T_VCN, YP)
    stub(x_vcn, YP - 0.35, T_VCN, "vcn")                  # XMpbc
    x_vbn_d = clear(p_vbn.drains, "vbn", T_VBN, YP)
    stub(x_vbn_d, YP - 0.35, T_VBN, "vbn")                # XMpbr
    # no drop may touch another net's drop, nor reach into another net's diode block
    blocks = ((p_ref, "pb"), (p_2r, "vbp2"), (p_5r, "vcp"), (p_3r, "cpr"), (p_1r, "vbp"),
              (n_ref, "iref"), (n_5r, "vcn"), (n_3r, "gnr"), (n_1r, "vbn"))
    for i, (xa, a1, a2, na, wa) in enumerate(stubs):
        for xb, b1, b2, nb, wb in stubs[i + 1:]:
            if na != nb and abs(xa - xb) < 0.3 + (wa + wb) / 2 and a1 < b2 and b1 < a2:
                raise RuntimeError(f"bias: drops of {na} and {nb} meet at x = {xa:.2f}")
        for m, nb in blocks:
            y1, y2 = sorted((m.at(Mos.DRAIN[0]), m.at(Mos.GATE[1])))
            if na != nb and m.x - 0.3 < xa < m.right + 0.4 and a1 < y2 + 0.2 and y1 - 0.2 < a2:
                raise RuntimeError(f"bias: the {na} drop at x = {xa:.2f} runs into the {nb} diode")

    track(T_PB, mid(n_pb), mid(p_ref), net="pb")
    # cpr: XMp5r's source bar over to XMp3r's diode block, Metal1 down between them
    x_cpr = x_p5 + width(P_5R) + 1.3
    s.rect(METAL1, x_cpr - 0.2, YP - 0.75, x_cpr + 0.2, cpr_bar.top)
    s.rect(METAL1, x_cpr - 0.2, YP - 0.75, x_p3 + 0.5, YP - 0.35)
    s.em.wire("cpr line", [("Metal1", 0.4)], [("XMp5r", 1)])

    # ---- the 58 um caps' top plates: TopMetal1 up past the plate's edge to a stack down to Metal3,
    # then Metal3 up to the line's track and on to the top edge (the line's pin)
    y_stack = Y_VSS[0] + 1.0
    x_cap_line = {"vcp": caps["vcp"].right - 2.0, "vbp2": caps["vbp2"].left + 2.0,
                  "vcn": caps["vcn"].left + 2.0}
    for name, xl in x_cap_line.items():
        s.rect(TOPMETAL1, xl - 1.05, caps[name].top - 1.0, xl + 1.05, y_stack)
        s.via("Metal3", "TopMetal1", xl, y_stack, columns=2, rows=2, vt1_columns=2, vt1_rows=2)
        s.rect(METAL3, xl - 0.2, y_stack, xl + 0.2, y_top)
    s.via("Metal2", "Metal3", x_cap_line["vcp"], T_VCP)
    track(T_VCP, x_cap_line["vcp"], mid(n_vcp), x_p5 + 0.2, net="vcp")
    s.via("Metal2", "Metal3", x_cap_line["vbp2"], T_VBP2)
    track(T_VBP2, x_cap_line["vbp2"], x_be, x_2r, net="vbp2")
    s.via("Metal2", "Metal3", x_cap_line["vcn"], T_VCN)
    track(T_VCN, x_cap_line["vcn"], x_vcn, x_p5 + 0.95, net="vcn")

    # ---- bottom plates: vdd by a Metal3 strap from the vdd rail down to the vdd pair's Metal5;
    # vss by stacks from the vss rail onto the vss three's Metal5
    x_vdd = caps["vbp2"].right - 8.0
    s.rect(METAL5, x_vdd - 1.4, caps["vbp2"].top, x_vdd + 1.4, Y_VSS[0] + 0.4)
    s.via("Metal3", "Metal5", x_vdd, Y_VSS[0], columns=2, rows=2)
    s.rect(METAL3, x_vdd - 0.6, Y_VSS[0] - 0.3, x_vdd + 0.6, y_top)
    s.via("Metal2", "Metal3", x_vdd, y_top - 1.0, columns=2, rows=2)
    x_vss = x_p5 - 8.0
    s.rect(METAL5, x_vss - 1.0, caps["vcn"].top, x_p1, Y_VSS[1] - 0.2)
    for xv in (x_vss, x_vss + 4.0, x_vss + 8.0, x_vss + 12.0):
        s.via("Metal2", "Metal5", xv, (Y_VSS[0] + Y_VSS[1]) / 2, columns=2, rows=2)
    s.em.stack("vss plate to the vss rail (4 stacks of 2 x 2)", {"Via2": 16, "Via3": 16, "Via4": 16},
               [("XMn5r", 1)])

    # ---- resistors: together, lying above the 82 um caps at a 2 um pitch. XRcn: cnr at the left head,
    # vss at the right (a Metal5 tongue of the 82 um plates). XRin: inr at the left head, gnr at the
    # right, which a Metal2 line above the rows brings back to XMn3r.
    XR0 = caps["vbn"].left + 8.0
    rows = {}
    for name, d, yb in (("cnr", R_CN, T_VBP + 1.5), ("inr", R_IN, T_VBP + 3.5)):
        rows[name] = s.resistor(XR0, yb + d["w"], d["w"], d["l"], d["b"], rot=3)   # [left, right]
    left = {k: v[0] for k, v in rows.items()}
    right = {k: v[1] for k, v in rows.items()}
    x_cnr, x_gnr = band_right - 3.4, (n_3r.x + n_3r.right) / 2
    # cnr: XMn5r's source bar -> Metal3 east past the band, up -> Metal2 to the head
    y_c, y_hc = cnr_bar.center().y, left["cnr"].center().y
    s.via_pad("Metal1", "Metal3", x_p5 + 0.6, y_c)
    s.rect(METAL3, x_p5 + 0.3, y_c - 0.2, x_cnr + 0.2, y_c + 0.2)
    s.rect(METAL3, x_cnr - 0.2, y_c - 0.2, x_cnr + 0.2, y_hc)
    s.via("Metal2", "Metal3", x_cnr, y_hc)
    s.rect(METAL2, x_cnr, y_hc - 0.15, left["cnr"].right, y_hc + 0.15)
    s.via("Metal1", "Metal2", left["cnr"].center().x, y_hc, rows=2)
    s.em.stack("cnr, XMn5r's source up to Metal3", {"Via1": 1, "Via2": 1}, [("XMn5r", 1)])
    s.em.wire("cnr line", [("Metal3", 0.4)], [("XMn5r", 1)])
    s.em.wire("cnr line to XRcn", [("Metal2", 0.3)], [("XMn5r", 1)])
    s.em.stack("cnr line's vias", {"Via2": 1, "Via1": 2}, [("XMn5r", 1)])
    # inr: the riser -> Metal2 east to the head
    y_hi = left["inr"].center().y
    s.via("Metal1", "Metal2", x_inr, y_hi)
    s.rect(METAL2, x_inr, y_hi - 0.15, left["inr"].right, y_hi + 0.15)
    s.via("Metal1", "Metal2", left["inr"].center().x, y_hi, rows=2)
    s.em.wire("inr line to XRin", [("Metal2", 0.3)], [("XMn1r", 1)])
    s.em.cuts("inr riser's via", "Via1", 1, [("XMn1r", 1)])
    # gnr: the far head up to a Metal2 line back west, Metal3 down onto XMn3r's block
    y_g = T_VBP + 6.0
    rg = right["inr"]
    s.rect(METAL1, rg.left, rg.center().y, rg.right, y_g + 0.15)
    s.via("Metal1", "Metal2", rg.center().x, y_g)
    s.rect(METAL2, x_gnr, y_g - 0.15, rg.right, y_g + 0.15)
    s.via("Metal2", "Metal3", x_gnr, y_g)
    s.rect(METAL3, x_gnr - 0.2, YN + 0.7, x_gnr + 0.2, y_g)
    s.via_pad("Metal1", "Metal3", x_gnr, YN + 0.7)
    s.em.wire("gnr line", [("Metal2", 0.3)], [("XMn3r", 1)])
    s.em.wire("gnr drop", [("Metal3", 0.4)], [("XMn3r", 1)])
    s.em.stack("gnr line's vias", {"Via1": 1, "Via2": 1}, [("XMn3r", 1)])
    # vss head: a stack down to a Metal5 tongue of the 82 um plates
    c = right["cnr"].center()
    s.rect(METAL1, right["cnr"].left, c.y - 0.35, c.x + 1.2, c.y + 0.35)
    s.via("Metal1", "Metal5", c.x + 0.8, c.y, columns=2, rows=2)
    s.rect(METAL5, right["cnr"].left - 0.6, caps["vbn"].top + 0.4, c.x + 1.6, right["cnr"].top + 0.2)
    s.em.stack("XRcn's vss head down to Metal5", {"Via1": 4, "Via2": 4, "Via3": 4, "Via4": 4}, [("XMn5r", 1)])
    s.em.wire("XRcn's vss head", [("Metal1", 0.7)], [("XMn5r", 1)])

    # ---- the 82 um caps' top plates: stacks to Metal2 on their lines' tracks, Metal3 up to the pins
    x_line = {"vbn": caps["vbn"].left + 2.0, "vbp": caps["vbp"].right - 2.0}   # either side of the rppd
    if rg.right + 4.0 > x_line["vbp"]:
        raise RuntimeError("bias: the rppd run into the vbp line; shorten or bend them")
    for name, yt in (("vbn", T_VBN), ("vbp", T_VBP)):
        xl = x_line[name]
        s.rect(TOPMETAL1, xl - 1.05, caps[name].top - 1.0, xl + 1.05, yt + 1.05)
        s.via("Metal2", "TopMetal1", xl, yt, columns=2, rows=2, vt1_columns=2, vt1_rows=2)
        s.rect(METAL3, xl - 0.2, yt, xl + 0.2, y_top)
    track(T_VBN, x_vbn_d, x_p1 + 0.2, x_line["vbn"], net="vbn")
    track(T_VBP, mid(n_vbp), x_p1 + 0.6, x_line["vbp"], net="vbp")

    # ---- iref: Metal3 from the reference diode's block up to the top edge, at the point of the block
    # farthest from the other Metal3 lines
    others = list(x_cap_line.values()) + [x_vdd, x_cnr, x_gnr]
    x_iref = max((n_ref.x + 0.4 + 0.1 * k for k in range(int((n_ref.right - n_ref.x - 0.8) / 0.1) + 1)),
                 key=lambda xc: min(abs(xc - o) for o in others))
    s.via_pad("Metal1", "Metal3", x_iref, n_ref.at(0.55))
    s.rect(METAL3, x_iref - 0.2, n_ref.at(0.55), x_iref + 0.2, y_top)
    s.em.stack("iref onto XMnr's block", {"Via1": 1, "Via2": 1}, [("XMnr", 1)])
    s.em.wire("iref line", [("Metal3", 0.4)], [("XMnr", 1)])

    # ---- pins: the Metal3 lines end on the top edge; vdd along the top, vss from the left edge
    lines = {"vcp": x_cap_line["vcp"], "vbp2": x_cap_line["vbp2"], "vcn": x_cap_line["vcn"],
             "iref": x_iref, "vbn": x_line["vbn"], "vbp": x_line["vbp"]}
    near = sorted(list(lines.values()) + [x_vdd, x_cnr, x_gnr])
    if min(b - a for a, b in zip(near, near[1:])) < 2.0:
        raise RuntimeError(f"bias: Metal3 lines too close after a size change: {near}")
    for name, xp in lines.items():
        s.pin(name, METAL3, xp - 0.4, y_top - 0.8, xp + 0.4, y_top)
    s.pin("vdd", METAL2, 0.0, y_ntap - 0.4, band_right, y_top)
    s.pin("vss", METAL2, 0.0, Y_VSS[0], band_right, Y_VSS[1])
    s.record_devices()
    if em is not None:
        em.merge(s.em, lambda d: "bias." + d, "bias: ")
    return s.finish()


# ----------------------------------------------------------------------------------------------------
# bias_test: cells/bias.spice's test-mode devices as their own band, which the core places beside the
# mux (the bias block's own band is full). PMOS row at the bottom over the vdd rail, NMOS row at the
# top under the vss rail, Metal2 tracks in the gap between. Left to right: the RFOUT replica (XMpg2,
# XMpu2, XMp2s over XMn2r, its hold-down XMqre), the PMOS reference XMp5t over the NMOS reference
# XMn5t, pdt's diode XMn2t and the hold-downs XMqrp and XMqpd, the stack's own references (XMpbt,
# XMpnt over XMnpt, XMnnt) and its switch XMswn, then its mirror units (XMpcsa-d over XMnpsa-b).
# Electromigration: these devices carry current in test mode only (tmh high); their conductors are
# sized for it: the replica's ~1.3 mA runs in strapped columns (Column: Metal1 widened, Metal2 over
# it, Via1 cuts along it) and in bars sized for it, the references' 0.2 mA in 0.4 um Metal1. Every
# conductor that carries their DC is entered in the record as drawn, under the schematic's names
# ("bias.XMp2s").
# ----------------------------------------------------------------------------------------------------

# the test-mode devices whose drain currents the test band's rails carry (the RFOUT replica, the
# references' stack: in at XMpcsa-d, out at XMnpsa-b and XMn2t)
BIAS_TEST_FROM_VDD = ("XMp2s", "XMpcsa", "XMpcsb", "XMpcsc", "XMpcsd", "XMpbt", "XMpnt")
BIAS_TEST_TO_VSS = ("XMn2r", "XMnpsa", "XMnpsb", "XMn2t", "XMnpt", "XMnnt")
# their test-mode currents (mA, highest corner), for which the straps are sized
I_REP, I_LEG = 1.3, 0.25


def draw_bias_test(layout, em=None):
    """The test-mode part of cells/bias.spice drawn as the subcell "bias_test"; returns (cell, pins).
    iref, vcp, vcn, rp, rn (Metal2 tracks), rep (Metal2 bar) and vbp2 (Metal1) end on the left
    edge, tmh and tmhb on Metal3 at the bottom edge; vdd and vss are the bottom and top rails
    (Metal2). Its DC conductors join `em` (an EmRecord) as "bias.<instance>"."""
    # sizes, as in cells/bias.spice
    P_PG2 = dict(w=2.0, l=0.4, ng=1)        # XMpg2: g2s - vbp2, gate tmhb (on in test mode)
    P_PU2 = dict(w=1.0, l=0.4, ng=1)        # XMpu2: g2s - vdd, gate tmh (on outside it)
    P_2S = dict(w=60.0, l=0.4, ng=6)        # XMp2s: one Mp2 unit, rep <- vdd, gate g2s
    N_2R = dict(w=30.0, l=0.45, ng=3)       # XMn2r: one Mn2 unit, diode on rep
    N_Q = dict(w=1.0, l=0.45, ng=1)         # XMqre, XMqrp, XMqpd: rep, rp, pdt to vss, gate tmhb
    P_5T = dict(w=16.0, l=0.4, ng=2)        # XMp5t: rp (source) - pdt, gate vcp
    N_5T = dict(w=10.0, l=0.45, ng=1)       # XMn5t: pdt - rn (source), gate vcn
    N_2T = dict(w=2.7, l=0.45, ng=1)        # XMn2t: diode on pdt
    P_SWN = dict(w=10.0, l=0.4, ng=2)       # XMswn: rp - vcd, gate tmhb
    P_CS = dict(w=160.0, l=1.0, ng=16)      # XMpcsa-d: vcd <- vdd, gate pbt
    N_PS = dict(w=80.0, l=4.0, ng=4)        # XMnpsa-b: rn -> vss, gate nbt
    P_BT = dict(w=40.0, l=1.0, ng=4)        # XMpbt: diode on pbt; XMpnt: nbt <- vdd, gate pbt
    N_BT = dict(w=20.0, l=4.0, ng=1)        # XMnpt: pbt -> vss, gate iref; XMnnt: diode on nbt

    s = Sketch(layout, "bias_test")
    Y_VDD, Y_NTAP = (0.3, 2.7), 1.0          # vdd rail (Metal2) over the n-tap row
    YP = 13.5                                # PMOS Activ tops (the tallest, 10 um, stands 1.5 over the taps)
    T = [YP + 1.9 + 0.7 * k for k in range(9)]   # Metal2 tracks in the gap, 0.3 um wide
    T_TMHB, T_PBT, T_VCP, T_RP, T_PDT, T_VCN, T_RN, T_IREF, T_TMH = T
    T_NBT = T_TMH                            # nbt on tmh's level, right of where tmh ends
    YN = T[-1] + 1.9                         # NMOS Activ bottoms
    Y_PTAP = YN + N_PS["w"] / N_PS["ng"] + 1.0
    Y_VSS = (Y_PTAP - 0.4, Y_PTAP + 1.4)     # vss rail (Metal2) over the p-tap row
    X_TMH, X_TMHB = 12.0, 13.2               # tmh, tmhb: Metal3 up from the bottom edge

    def track(y, *xs):
        s.rect(METAL2, min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)

    def pmos(x, d, name):
        return s.mos("pmosHV", x, YP - d["w"] / d["ng"], d["w"], d["l"], d["ng"], up=True, name=name)

    def nmos(x, d, name):
        return s.mos("nmosHV", x, YN, d["w"], d["l"], d["ng"], up=False, name=name)

    def stub(x, y1, y2, w=0.2):
        """Metal1 from a bar or contact at y1 to a track at y2, with its via."""
        s.rect(METAL1, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))
        s.via("Metal1", "Metal2", x, y2)

    def diode(m):
        """Drain to gate: a Metal1 block over the drain bar and the gate bar, poly contacts under it."""
        s.rect(METAL1, m.x, m.at(Mos.DRAIN[0]), m.right + 0.07, m.at(Mos.GATE[1]))
        s.em.wire(f"{m.name} diode block", [("Metal1", Mos.GATE[1] - Mos.DRAIN[0])], [(m.name, 1)])
        for f in m.fingers:
            s.via("GatPoly", "Metal1", (f.left + f.right) / 2, m.gate_y())

    # ---- the replica: XMpg2 and XMpu2 make g2s (vbp2 in test mode, vdd outside it), XMp2s over XMn2r
    pg2 = pmos(1.0, P_PG2, "XMpg2")
    pu2 = pmos(3.28, P_PU2, "XMpu2")
    p2s = pmos(6.3, P_2S, "XMp2s")
    n2r = nmos(6.3 + (mos_width(0.4, 6) - mos_width(0.45, 3)) / 2, N_2R, "XMn2r")
    vbp2_bar = pg2.source_strap(pg2.outer - 0.35, left=0.0)          # vbp2, to the left edge
    s.rect(METAL1, 0.0, vbp2_bar.center().y - 0.4, 0.8, vbp2_bar.center().y + 0.4)
    s.pin("vbp2", METAL1, 0.0, vbp2_bar.center().y - 0.4, 0.8, vbp2_bar.center().y + 0.4)
    pu2.source_strap(Y_NTAP + 0.9, bar=0)                             # vdd
    g2s = pg2.drain_strap(right=p2s.x - 0.29)                         # g2s: both drains ...
    pu2.drain_strap()
    pg2.gate_bar(pg2.x - 0.35)
    s.gate_contact(pg2.x - 0.2, pg2.gate_y(), "Metal1")
    stub(pg2.x - 0.2, pg2.gate_y(), T_TMHB)                          # tmhb
    pu2.gate_bar(pu2.x - 0.35)
    s.gate_contact(pu2.x - 0.2, pu2.gate_y(), "Metal1")
    stub(pu2.x - 0.2, pu2.gate_y(), T_TMH)                           # tmh
    p2s.gate_bar(p2s.x - 0.6)                                         # ... and XMp2s's gate
    s.gate_contact(p2s.x - 0.45, p2s.gate_y(), "Metal1")
    s.rect(METAL1, p2s.x - 0.61, g2s.bottom, p2s.x - 0.29, p2s.gate_y())
    # XMp2s: sources strapped (Metal1 0.36 um, Metal2 0.5 um: an inner column's 2/6 of 1.3 mA) down
    # to the vdd rail, drains strapped up to a Metal2 bar
    p2s.strap_columns("source", 0.36, 0.5, to=Y_VDD[0] + 0.1)
    p2s.strap_columns("drain", 0.36, 0.5, to=YP + 1.3)
    rep_p = s.rect(METAL2, p2s.drains[0].left - 0.17, YP + 0.3, p2s.drains[-1].right + 0.17, YP + 1.3)
    s.em.wire("XMp2s drain bar (Metal2)", [("Metal2", 1.0)], [("XMp2s", 1)])
    # XMn2r: sources strapped (Metal1 0.36, Metal2 0.55 um: an inner column's 2/3 of 1.3 mA) up to
    # the vss rail, drains down to a Metal2 bar, which runs on to the left edge (rep) and takes the
    # gate (a diode)
    n2r.strap_columns("source", 0.36, 0.55, to=Y_VSS[1] - 0.1)
    n2r.strap_columns("drain", 0.36, 0.55, to=YN - 1.3)
    rep_n = s.rect(METAL2, 0.0, YN - 1.3, n2r.drains[-1].right + 0.19, YN - 0.3)
    s.em.wire("XMn2r drain bar (Metal2)", [("Metal2", 1.0)], [("XMn2r", 1)])
    n2r.gate_bar(n2r.x - 0.6)
    s.gate_contact(n2r.x - 0.45, n2r.gate_y(), "Metal2")
    s.pin("rep", METAL2, 0.0, YN - 1.3, 0.8, YN - 0.3)
    # rep across the gap on Metal3, 1.2 um (2.4 mA), six Via2 at each end (0.4 mA a cut)
    x_rep = (rep_p.left + rep_p.right) / 2
    s.rect(METAL3, x_rep - 0.6, rep_p.bottom, x_rep + 0.6, rep_n.top)
    s.em.wire("rep across the gap", [("Metal3", 1.2)], [("XMp2s", 1)])
    for b, end in ((rep_p, "XMp2s"), (rep_n, "XMn2r")):
        s.via("Metal2", "Metal3", x_rep, b.center().y, columns=3, rows=2)
        s.em.cuts(f"rep across the gap, its Via2 at the {end} bar (3 x 2)", "Via2", 6, [(end, 1)])

    # the replica's hold-down: XMqre right of XMn2r, its drain under rep's bar (extended onto it)
    qre = nmos(n2r.right + 2.0, N_Q, "XMqre")
    qre.drain_strap()
    x_qre = (qre.drains[0].left + qre.drains[0].right) / 2
    s.rect(METAL2, rep_n.right - 0.2, YN - 1.3, x_qre + 0.3, YN - 0.3)
    s.via("Metal1", "Metal2", x_qre, YN - 0.55)
    qre.source_strap(Y_PTAP + 0.1, bar=0)                             # vss

    def gate_down(m, y_track):
        """An NMOS's gate bar, a contact left of it and a Metal1 stub down to its track."""
        m.gate_bar(m.x - 0.35)
        s.gate_contact(m.x - 0.2, m.gate_y(), "Metal1")
        stub(m.x - 0.2, m.gate_y(), y_track)
        return m.x - 0.2

    def drain_to(m, y_track, w=0.4):
        """A drain bar and a Metal1 stub from it to a track at the drain column; returns its x."""
        m.drain_strap()
        x = (m.drains[0].left + m.drains[0].right) / 2
        stub(x, m.at(Mos.DRAIN[0]), y_track, w=w)
        return x

    x_qre_g = gate_down(qre, T_TMHB)

    # ---- the references: XMp5t (PMOS row) and XMn5t, XMn2t, XMqrp, XMqpd (NMOS row)
    p5t = pmos(14.6, P_5T, "XMp5t")
    x_p5t_d = drain_to(p5t, T_PDT)                                    # pdt
    # its middle (drain) column carries all 0.21 mA: 1.3 mA/um on the PCell's 0.16 um alone (the em
    # bench), so strapped as XMswn's
    p5t.strap_columns("drain", 0.36, 0.28, to=p5t.at(Mos.DRAIN[1]),
                      land=(p5t.at(Mos.DRAIN[0]), p5t.at(Mos.DRAIN[1])))
    s.em.wire("XMp5t drain stub to pdt", [("Metal1", 0.4)], [("XMp5t", 1)])
    s.em.cuts("XMp5t drain stub's via onto pdt", "Via1", 1, [("XMp5t", 1)])
    p5t.gate_bar(p5t.x - 0.35)
    s.gate_contact(p5t.x - 0.2, p5t.gate_y(), "Metal1")
    stub(p5t.x - 0.2, p5t.gate_y(), T_VCP)                           # vcp
    x_rp = p5t.right + 0.9                                            # rp: its source bar round to
    p5t.source_strap(p5t.outer - 0.35, right=x_rp + 0.2)              # a riser up to the rp track
    s.rect(METAL1, x_rp - 0.2, p5t.outer - 0.75, x_rp + 0.2, T_RP + 0.2)
    s.via("Metal1", "Metal2", x_rp, T_RP)
    s.em.wire("XMp5t source riser (rp)", [("Metal1", 0.4)], [("XMp5t", 1)])
    s.em.cuts("XMp5t source riser's via onto rp", "Via1", 1, [("XMp5t", 1)])

    n5t = nmos(qre.right + 2.2, N_5T, "XMn5t")
    x_n5t_d = drain_to(n5t, T_PDT)                                    # pdt
    s.em.wire("XMn5t drain stub from pdt", [("Metal1", 0.4)], [("XMn5t", 1)])
    s.em.cuts("XMn5t drain stub's via onto pdt", "Via1", 1, [("XMn5t", 1)])
    x_n5t_g = gate_down(n5t, T_VCN)                                  # vcn
    x_rn = n5t.right + 0.6                                            # rn: its source bar round to
    n5t.source_strap(n5t.outer + 0.35, right=x_rn + 0.2)              # a riser down to the rn track
    s.rect(METAL1, x_rn - 0.2, T_RN - 0.2, x_rn + 0.2, n5t.outer + 0.75)
    s.via("Metal1", "Metal2", x_rn, T_RN)
    s.em.wire("XMn5t source riser (rn)", [("Metal1", 0.4)], [("XMn5t", 1)])
    s.em.cuts("XMn5t source riser's via onto rn", "Via1", 1, [("XMn5t", 1)])

    n2t = nmos(n5t.right + 1.6, N_2T, "XMn2t")
    n2t.drain_strap()
    n2t.gate_bar(n2t.fingers[0].left)
    diode(n2t)
    x_n2t_d = (n2t.drains[0].left + n2t.drains[0].right) / 2
    stub(x_n2t_d, n2t.at(Mos.DRAIN[0]), T_PDT, w=0.4)
    s.em.wire("XMn2t drain stub from pdt", [("Metal1", 0.4)], [("XMn2t", 1)])
    s.em.cuts("XMn2t drain stub's via onto pdt", "Via1", 1, [("XMn2t", 1)])
    n2t.source_strap(Y_PTAP + 0.1, bar=0)                             # vss

    qrp = nmos(n2t.right + 2.2, N_Q, "XMqrp")
    x_qrp_d = drain_to(qrp, T_RP, w=0.2)                              # rp
    x_qrp_g = gate_down(qrp, T_TMHB)
    qrp.source_strap(Y_PTAP + 0.1, bar=0)
    qpd = nmos(qrp.right + 1.2, N_Q, "XMqpd")
    x_qpd_d = drain_to(qpd, T_PDT, w=0.2)                             # pdt
    x_qpd_g = gate_down(qpd, T_TMHB)
    qpd.source_strap(Y_PTAP + 0.1, bar=0)

    # ---- the stack's switch: XMswn (middle column rp, outer columns vcd)
    swn = pmos(34.4, P_SWN, "XMswn")
    swn.drain_strap()
    swn.strap_columns("drain", 0.36, 0.28, to=swn.at(Mos.DRAIN[1]),
                      land=(swn.at(Mos.DRAIN[0]), swn.at(Mos.DRAIN[1])))
    swn.strap_columns("source", 0.36, 0.28, to=swn.outer - 0.75, land=(swn.outer - 0.75, swn.outer - 0.35))
    x_swd = (swn.drains[0].left + swn.drains[0].right) / 2
    s.rect(METAL1, x_swd - 0.2, YP + 0.35, x_swd + 0.2, T_RP + 0.2)   # rp
    s.via("Metal1", "Metal2", x_swd, T_RP)
    s.em.wire("XMswn drain riser (rp)", [("Metal1", 0.4)], [("XMswn", 1)])
    s.em.cuts("XMswn drain riser's via onto rp", "Via1", 1, [("XMswn", 1)])
    s.em.wire("rp track", [("Metal2", 0.3)], [("XMswn", 1)])
    x_vcd = swn.right + 0.6
    swn.source_strap(swn.outer - 0.35, right=x_vcd + 0.2)
    s.rect(METAL1, x_vcd - 0.2, swn.outer - 0.75, x_vcd + 0.2, YP + 0.75)
    s.em.wire("vcd riser", [("Metal1", 0.4)], [("XMswn", 1)])
    swn.gate_bar(swn.x - 0.9)
    s.gate_contact(swn.x - 0.75, swn.gate_y(), "Metal1")
    stub(swn.x - 0.75, swn.gate_y(), T_TMHB)                         # tmhb
    s.em.wire("pdt track", [("Metal2", 0.3)], [("XMp5t", 1)])

    # ---- the stack's own references: XMpbt and XMpnt (PMOS row), XMnpt and XMnnt (NMOS row)
    pbt = pmos(18.6, P_BT, "XMpbt")
    pbt.source_strap(Y_NTAP + 0.9, bar=0)                             # vdd
    pbt.drain_strap()
    pbt.gate_bar(pbt.fingers[0].left)
    diode(pbt)
    x_pbt = pbt.x + 0.2
    stub(x_pbt, pbt.at(Mos.GATE[1]), T_PBT)                          # pbt
    pnt = pmos(25.6, P_BT, "XMpnt")
    pnt.source_strap(Y_NTAP + 0.9, bar=0)                             # vdd
    pnt.drain_strap()
    x_pnt_d = (pnt.drains[-1].left + pnt.drains[-1].right) / 2
    stub(x_pnt_d, pnt.at(Mos.DRAIN[0]), T_NBT)                        # nbt
    pnt.gate_bar(pnt.x - 0.35)
    s.gate_contact(pnt.x - 0.2, pnt.gate_y(), "Metal1")
    stub(pnt.x - 0.2, pnt.gate_y(), T_PBT)                           # pbt
    npt = nmos(33.0, N_BT, "XMnpt")
    x_npt_d = drain_to(npt, T_PBT, w=0.2)                             # pbt
    x_npt_g = gate_down(npt, T_IREF)                                  # iref
    npt.source_strap(Y_PTAP + 0.1, bar=0)
    nnt = nmos(39.2, N_BT, "XMnnt")
    nnt.drain_strap()
    nnt.gate_bar(nnt.fingers[0].left)
    diode(nnt)
    x_nnt_d = (nnt.drains[0].left + nnt.drains[0].right) / 2
    stub(x_nnt_d, nnt.at(Mos.DRAIN[0]), T_NBT)                        # nbt
    nnt.source_strap(Y_PTAP + 0.1, bar=0)

    # ---- the stack's mirror units: XMpcsa-d on one poly bar (pbt), XMnpsa-b on another (nbt)
    pcs = [pmos(39.0 + k * (mos_width(1.0, 16) + 1.2), P_CS, f"XMpcs{u}") for k, u in enumerate("abcd")]
    nps = [nmos(45.4 + k * (mos_width(4.0, 4) + 1.5), N_PS, f"XMnps{u}") for k, u in enumerate("ab")]
    for m in pcs:
        m.source_strap(Y_NTAP + 0.9, bar=0)                           # vdd
        m.drain_strap()
    for m in nps:
        m.source_strap(Y_PTAP + 0.1, bar=0)                           # vss
        m.drain_strap()
    s.rect(METAL1, x_vcd - 0.2, YP + 0.35, pcs[-1].drains[-1].right, YP + 0.75)   # vcd
    s.em.wire("vcd bar", [("Metal1", 0.4)], [(m.name, 1) for m in pcs])
    s.rect(METAL1, nps[0].drains[0].left, YN - 0.75, nps[-1].drains[-1].right, YN - 0.35)  # rn
    s.em.wire("rn bar", [("Metal1", 0.4)], [(m.name, 1) for m in nps])
    x_rnd = (nps[0].drains[0].left + nps[0].drains[0].right) / 2
    stub(x_rnd, YN - 0.35, T_RN, w=0.4)                               # the sinks' current
    s.em.wire("rn drop to its track", [("Metal1", 0.4)], [("XMn5t", 1)])
    s.em.cuts("rn drop's via", "Via1", 1, [("XMn5t", 1)])
    s.em.wire("rn track", [("Metal2", 0.3)], [("XMn5t", 1)])
    for row, y_bar in ((pcs, YP + 1.05), (nps, YN - 1.45)):
        for m in row:
            for f in m.fingers:
                s.rect(GATPOLY, f.left, min(m.edge, y_bar), f.right, max(m.edge, y_bar + 0.4))
        s.rect(GATPOLY, row[0].fingers[0].left, y_bar, row[-1].fingers[-1].right, y_bar + 0.4)
    for a, b in zip(pcs, pcs[1:]):                                    # pbt: a contact in each space
        xc = (a.right + b.x) / 2
        s.gate_contact(xc, YP + 1.25, "Metal1")
        stub(xc, YP + 1.25, T_PBT)
    for a, b in zip(nps, nps[1:]):                                    # nbt likewise
        xc = (a.right + b.x) / 2
        s.gate_contact(xc, YN - 1.25, "Metal1")
        stub(xc, YN - 1.25, T_NBT)

    # ---- tracks
    track(T_TMHB, pg2.x - 0.2, X_TMHB, swn.x - 0.75, x_qre_g, x_qrp_g, x_qpd_g)
    track(T_TMH, pu2.x - 0.2, X_TMH)
    track(T_PBT, x_pbt, pnt.x - 0.2, x_npt_d, (pcs[-2].right + pcs[-1].x) / 2)
    track(T_IREF, 0.0, x_npt_g)
    track(T_NBT, x_pnt_d, x_nnt_d, (nps[-2].right + nps[-1].x) / 2)
    track(T_VCP, 0.0, p5t.x - 0.2)
    track(T_VCN, 0.0, x_n5t_g)
    track(T_RP, 0.0, x_rp, x_qrp_d, x_swd)
    track(T_PDT, x_p5t_d, x_n5t_d, x_n2t_d, x_qpd_d)
    track(T_RN, 0.0, x_rn, x_rnd)
    for x, y, name in ((X_TMH, T_TMH, "tmh"), (X_TMHB, T_TMHB, "tmhb")):
        s.via("Metal2", "Metal3", x, y)
        s.rect(METAL3, x - 0.2, 0.0, x + 0.2, y)
        s.pin(name, METAL3, x - 0.2, 0.0, x + 0.2, 0.8)
    for name, y in (("iref", T_IREF), ("vcp", T_VCP), ("vcn", T_VCN), ("rp", T_RP),
                    ("rn", T_RN)):
        s.pin(name, METAL2, 0.0, y - 0.15, 0.8, y + 0.15)

    # ---- taps, rails, wells
    x_right = pcs[-1].right + 0.07
    s.place("ntap1", 0.7, Y_NTAP, w=f"{x_right + 0.3 - 0.7:.2f}u", l="1u")
    s.rect(METAL2, 0.0, Y_VDD[0], x_right + 0.6, Y_VDD[1])
    for xv in [x for x in range(15, int(x_right) - 1, 6)] + [3.9]:
        s.via("Metal1", "Metal2", xv, Y_NTAP + 0.5, columns=3, rows=2)
    s.place("ptap1", 0.5, Y_PTAP, w=f"{nps[-1].right + 1.5 - 0.5:.2f}u", l="1u")
    s.rect(METAL2, 0.0, Y_VSS[0], nps[-1].right + 1.5, Y_VSS[1])
    for xv in range(3, int(nps[-1].right), 6):
        s.via("Metal1", "Metal2", xv, Y_PTAP + 0.5, columns=3, rows=2)
    # the rails' currents: the PMOS sources that land on the n-tap row (XMp2s's straps land on the
    # rail itself), the NMOS sources on the p-tap row (XMn2r's on the rail)
    on_ntap = [(m.name, 1) for m in pcs + [pbt, pnt]]
    on_ptap = [(m.name, 1) for m in nps + [npt, nnt]] + [("XMn2t", 1)]
    s.em.wire("n-tap row (the PMOS sources)", [("Metal1", 1.0)], on_ntap)
    s.em.cuts("each n-tap row to vdd rail via (3 x 2)", "Via1", 6, on_ntap)
    s.em.wire("vdd rail", [("Metal2", Y_VDD[1] - Y_VDD[0])], [(d, 1) for d in BIAS_TEST_FROM_VDD])
    s.em.wire("p-tap row (the NMOS sources)", [("Metal1", 1.0)], on_ptap)
    s.em.cuts("each p-tap row to vss rail via (3 x 2)", "Via1", 6, on_ptap)
    s.em.wire("vss rail", [("Metal2", Y_VSS[1] - Y_VSS[0])], [(d, 1) for d in BIAS_TEST_TO_VSS])
    # latch-up (LU.b): p-tap strips from the p-tap row down between the NMOS units
    strips = [(n2r.right + qre.x) / 2, (qre.right + n5t.x) / 2, (n2t.right + qrp.x) / 2,
              (qpd.right + npt.x) / 2, (npt.right + nnt.x) / 2, (nnt.right + nps[0].x) / 2]
    strips += [(a.right + b.x) / 2 for a, b in zip(nps, nps[1:])] + [nps[-1].right + 0.9]
    for xc in (round(x, 2) for x in strips):
        s.place("ptap1", xc - 0.39, YN + 0.5, w="0.78u", l=f"{Y_PTAP - 0.6 - YN - 0.5:.2f}u")
        s.rect(METAL1, xc - 0.31, Y_PTAP - 1.0, xc + 0.31, Y_PTAP + 0.5)     # onto the p-tap row
    s.rect(NWELL, -0.2, 0.0, x_right + 1.0, YP + 0.7)
    s.rect(THICK_OXIDE, -0.2, 0.0, x_right + 1.0, Y_PTAP + 1.3)

    s.pin("vdd", METAL2, 0.0, Y_VDD[0], x_right + 0.6, Y_VDD[1])
    s.pin("vss", METAL2, 0.0, Y_VSS[0], nps[-1].right + 1.5, Y_VSS[1])
    s.record_devices()
    if em is not None:
        em.merge(s.em, lambda d: "bias." + d, "bias test band: ")
    return s.finish()


def write_alone(which, path):
    """Draw one block as the top cell of its own GDS, with its port labels."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell, pins = {"bias": draw_bias, "bias_test": draw_bias_test, "tmux": draw_tmux}[which](layout)
    for name, (layer, box) in pins.items():
        cell.shapes(layout.layer(*LABEL[layer])).insert(pya.DText(name, box.center().x, box.center().y))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    box = cell.dbbox()
    print(f"wrote {path}: {which} {box.width():.2f} x {box.height():.2f} um")
    for name, (layer, b) in pins.items():
        print(f"  {name:6s} {layer} ({b.left:.2f}, {b.bottom:.2f}; {b.right:.2f}, {b.top:.2f})")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("bias", "bias_test", "tmux"):
        raise SystemExit("usage: periphery.py {bias|bias_test|tmux} OUT.gds")
    write_alone(sys.argv[1], sys.argv[2])
