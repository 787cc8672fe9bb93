#!/usr/bin/env python3
"""Write the controller's gate netlist as a SPICE subcircuit of the kit's standard cells.

    python3 rtl/ctrl_spice.py build/ctrl/lipsa_ctrl.json build/ctrl/lipsa_ctrl.spice

Reads yosys's JSON netlist (rtl/lipsa_ctrl_synth.tcl; or the routed netlist of flow/ctrl, read
back by yosys: `make ctrl-netlist-routed`) and the port order of every cell from
the kit's $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, and writes

    .subckt lipsa_ctrl clk rst_n test_en test_sel0 test_sel1 test_sel2 tm tmb
    +   sel0 selb0 sel1 selb1 sel2 selb2 sel3 selb3 sel4 selb4 sel5 selb5 vddd vss

(on one line: bus bits flattened, test_sel[0] -> test_sel0, each sel[k] beside its selb[k])
with one X line per cell in the kit's own port order (VDD -> vddd, VSS -> vss). The cells are
not copied in: a deck gets them from the kit's file. Each net carries an estimated wire load
(a plain capacitor: a parasitic, not a device), as the project's schematics do before layout.

It refuses (exit 1) a netlist that it cannot write faithfully: a cell or pin that the kit's
SPICE lacks, a bare constant, an input pin left open, a port wired straight to another port,
or an output port not driven by a flop's Q or Q_N pin (outputs must come straight from flops).
"""

import json
import os
import re
import sys

TOP = "lipsa_ctrl"
# The module's ports and their widths (rtl/lipsa_ctrl.sv), and the subcircuit's pins in order:
# (SPICE pin, port, bit). cells/lipsa.spice and the decks instantiate lipsa_ctrl in this order.
WIDTHS = {"clk": 1, "rst_n": 1, "test_en": 1, "test_sel": 3,
          "tm": 1, "tmb": 1, "sel": 6, "selb": 6}
INPUTS = [("clk", "clk", 0), ("rst_n", "rst_n", 0), ("test_en", "test_en", 0),
          *((f"test_sel{k}", "test_sel", k) for k in range(3))]
OUTPUTS = [("tm", "tm", 0), ("tmb", "tmb", 0),
           *((f"{p}{k}", p, k) for k in range(6) for p in ("sel", "selb"))]
PORTS = INPUTS + OUTPUTS
PINS = [pin for pin, _, _ in PORTS]
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
FLOP = re.compile(r"^sg13g2_(dfrbp|dfrbpq|sdfrbp|sdfrbpq|sdfbbp)_\d+$")
FLOP_OUT = {"Q", "Q_N"}

# Estimated wire load per net before layout: a short local route in a block of ~20 cells
# (about 15 um of Metal1/Metal2 at ~0.1 fF/um) plus ~1 fF of via and pin metal per sink.
C_WIRE_BASE_F = 1.5e-15
C_WIRE_PER_SINK_F = 1.0e-15


def die(msg):
    sys.stderr.write(f"ctrl_spice: {msg}\n")
    sys.exit(1)


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        die("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")


def read_port_orders(path):
    """Port order of every .subckt in the kit's SPICE, continuation lines included."""
    orders = {}
    try:
        text = open(path).read()
    except OSError as e:
        die(f"cannot read the kit's cells: {e}")
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if words and words[0].lower() == ".subckt":
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            orders[words[1]] = [w for w in words[2:] if "=" not in w]
        i += 1
    if not orders:
        die(f"no .subckt in {path}")
    return orders


def net_name(name):
    """A yosys net name as a SPICE node name: want_q[0] -> want_q_0, _05_ -> w05."""
    name = name.lstrip("\\")
    m = re.fullmatch(r"_(\d+)_", name)
    if m:
        return f"w{m.group(1)}"
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def main():
    if len(sys.argv) != 3:
        die("usage: ctrl_spice.py NETLIST.json OUT.spice")
    src, dst = sys.argv[1], sys.argv[2]
    kit = kit_spice()
    orders = read_port_orders(kit)
    try:
        modules = json.load(open(src))["modules"]
        mod = modules[TOP]
    except (OSError, KeyError, ValueError) as e:
        die(f"cannot read module {TOP} from {src}: {e}")

    # Port bits and their names.
    names = {}
    if sorted(mod["ports"]) != sorted(WIDTHS):
        die(f"ports {list(mod['ports'])} differ from {list(WIDTHS)}")
    for p, width in WIDTHS.items():
        info = mod["ports"][p]
        if len(info["bits"]) != width or info.get("offset", 0) != 0 or info.get("upto", 0):
            die(f"port {p} is not [{width - 1}:0]: {info}")
    pin_bit = {}                                # SPICE pin -> its net
    for pin, p, k in PORTS:
        bit = mod["ports"][p]["bits"][k]        # yosys lists a port's bits LSB first
        if not isinstance(bit, int):
            die(f"port {p}[{k}] is not a plain net: {bit}")
        if bit in names:
            die(f"port bit {pin} is wired straight to port bit {names[bit]}")
        names[bit] = pin
        pin_bit[pin] = bit
    # Other nets: the shortest public (RTL) name, else n1, n2, ... in yosys's order.
    hidden = 0
    for nname, info in sorted(mod["netnames"].items(),
                              key=lambda kv: (kv[1].get("hide_name", 0), len(kv[0]), kv[0])):
        for k, b in enumerate(info["bits"]):
            if isinstance(b, int) and b not in names:
                if info.get("hide_name", 0):
                    hidden += 1
                    names[b] = f"n{hidden}"
                else:
                    names[b] = net_name(nname if len(info["bits"]) == 1 else f"{nname}[{k}]")
    used = set(names.values())
    if len(used) != len(names):
        die("two nets map to one SPICE name")

    drivers, sinks = {}, {}
    xlines = []
    nc = 0
    for iname, cell in sorted(mod["cells"].items()):
        ctype = cell["type"]
        if ctype not in orders:
            die(f"cell {iname} of type {ctype} is not in {kit}")
        conns = cell["connections"]
        # Pin directions: the instance's, else the cell's (yosys lists only connected pins).
        dirs = {p: d["direction"] for p, d in modules.get(ctype, {}).get("ports", {}).items()}
        dirs.update(cell.get("port_directions", {}))
        nodes = []
        for pin in orders[ctype]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])     # a supply: a literal node name
                continue
            bits = conns.get(pin)
            direction = dirs.get(pin)
            if direction is None:
                die(f"{iname} ({ctype}): pin {pin} has no direction (read the Liberty with -lib)")
            if bits is None:
                if direction == "output":
                    nc += 1
                    nodes.append(f"nc{nc}")     # an output pin left open
                    continue
                die(f"{iname} ({ctype}): input pin {pin} is open")
            if len(bits) != 1 or not isinstance(bits[0], int):
                die(f"{iname} ({ctype}): pin {pin} is tied to constant {bits}; use tie cells")
            b = bits[0]
            if direction == "output":
                if b in drivers:
                    die(f"net {names[b]} has two drivers")
                drivers[b] = (iname, ctype, pin)
            else:
                sinks[b] = sinks.get(b, 0) + 1
            nodes.append(b)                     # a net: named below
        for pin in conns:
            if pin not in orders[ctype]:
                die(f"{iname} ({ctype}): pin {pin} is not in the kit's subcircuit")
        # Instance named after the first net it drives: Xsel0, Xen_meta, Xn4.
        outs = [conns[p][0] for p in orders[ctype]
                if dirs.get(p) == "output" and conns.get(p) and isinstance(conns[p][0], int)]
        xlines.append((outs[0] if outs else None, iname, nodes, ctype))

    # Outputs straight from flops; every used net driven.
    in_pins = {pin for pin, _, _ in INPUTS}
    for pin, _, _ in OUTPUTS:
        drv = drivers.get(pin_bit[pin])
        if drv is None or not FLOP.match(drv[1]) or drv[2] not in FLOP_OUT:
            die(f"output {pin} is not driven by a flop's Q or Q_N pin (driver: {drv})")
    for pin in in_pins:
        if pin_bit[pin] in drivers:
            die(f"input {pin} is driven inside the block")
    for b in sinks:
        if b not in drivers and names[b] not in in_pins:
            die(f"net {names[b]} has sinks but no driver")

    # Nets that nothing reads (an unused Q_N) are stubs: named nc*, no wire load.
    for b in drivers:
        if b not in sinks and names[b] not in PINS:
            nc += 1
            names[b] = f"nc{nc}"
    xlines = [f"X{names[o] if o is not None else net_name(i)} "
              f"{' '.join(names[n] if isinstance(n, int) else n for n in nodes)} {t}"
              for o, i, nodes, t in xlines]
    # Estimated wire loads on every net that reaches a pin (ports: the level above adds its own).
    caps = []
    for b in sorted(set(sinks) | set(pin_bit.values())):
        c = C_WIRE_BASE_F + C_WIRE_PER_SINK_F * sinks.get(b, 0)
        caps.append(f"Cw_{names[b]} {names[b]} vss {c * 1e15:.1f}f")

    ncells = len(xlines)
    nflops = sum(1 for x in xlines if FLOP.match(x.split()[-1]))
    out = [
        "* lipsa_ctrl: the test controller's gate netlist, kit standard cells as transistors.",
        f"* GENERATED by rtl/ctrl_spice.py from {src} (yosys netlist of",
        "* rtl/lipsa_ctrl.sv). Do not edit; remade by the targets of rtl/ctrl.mk.",
        "* Cells: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice (not",
        "* included here), sg13_lv MOS models from cornerMOSlv.lib. Supply vddd 1.2 V nominal.",
        f"* {ncells} cells, {nflops} flops. Cw_*: estimated wire loads (parasitics, not devices),",
        f"* {C_WIRE_BASE_F * 1e15:.1f} fF + {C_WIRE_PER_SINK_F * 1e15:.1f} fF per sink.",
        "",
        f".subckt {TOP} {' '.join(PINS)} vddd vss",
        *xlines,
        *caps,
        f".ends {TOP}",
        "",
    ]
    os.makedirs(os.path.dirname(dst) or ".", exist_ok=True)
    tmp = dst + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(out))
    os.replace(tmp, dst)
    print(f"ctrl_spice: wrote {dst}: {ncells} cells, {nflops} flops, {len(caps)} nets")


if __name__ == "__main__":
    main()
