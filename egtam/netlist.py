"""Netlister: one object model of every block, two writers.

The same Subckt tree gives the ngspice netlist (kit devices are subcircuits:
X... sg13_lv_nmos) and the KLayout LVS netlist (M.../C... device lines), and
the layout is drawn from it, so schematic and layout share one source. The
leaf cells are here; each block builds its own Subckt from them
(egtam.blocks).
"""
from dataclasses import dataclass, field


def fmt_um(v):
    """Size in microns as the kit's LVS compares it: exact, no float tail."""
    s = f"{round(v, 4):.4f}".rstrip("0").rstrip(".")
    return s + "u"


def tag(v):
    return f"{round(v, 4):g}".replace(".", "p")


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str            # "nmos" or "pmos"
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"


@dataclass(frozen=True)
class Cap:
    name: str
    plus: str            # TopMetal1 plate
    minus: str           # Metal5 plate
    w_um: float
    l_um: float


@dataclass
class Inst:
    name: str
    cell: "Subckt"
    nets: dict           # cell pin -> net in the parent


@dataclass
class Subckt:
    name: str
    pins: list
    kind: str = "top"    # leaf kind ("inv", "nand2", "cmim") or "top"
    params: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    insts: list = field(default_factory=list)

    def add(self, name, cell, **nets):
        missing = set(cell.pins) - set(nets)
        if missing:
            raise ValueError(f"{self.name}.{name}: pins {sorted(missing)} of {cell.name} unconnected")
        self.insts.append(Inst(name, cell, nets))

    def cells(self):
        """Every distinct subcircuit below this one, leaves first."""
        seen = {}
        for i in self.insts:
            for c in i.cell.cells():
                seen.setdefault(c.name, c)
            seen.setdefault(i.cell.name, i.cell)
        return list(seen.values())

    def nets(self):
        out = []
        for i in self.insts:
            for n in i.nets.values():
                if n not in out:
                    out.append(n)
        return out


# ---------------------------------------------------------------- leaf cells
def inv(wn_um, wp_um, l_um):
    c = Subckt(f"inv_n{tag(wn_um)}_p{tag(wp_um)}_l{tag(l_um)}", ["A", "Y", "VDD", "VSS"], "inv",
               dict(wn_um=wn_um, wp_um=wp_um, l_um=l_um))
    c.devices = [Mos("P", "pmos", "Y", "A", "VDD", "VDD", wp_um, l_um),
                 Mos("N", "nmos", "Y", "A", "VSS", "VSS", wn_um, l_um)]
    return c


def nand2(wn_um, wp_um, ln_um, lp_um=None):
    """A drives the nMOS next to the output, B the one at VSS."""
    lp_um = ln_um if lp_um is None else lp_um
    ls = f"l{tag(ln_um)}" if lp_um == ln_um else f"ln{tag(ln_um)}_lp{tag(lp_um)}"
    c = Subckt(f"nand2_n{tag(wn_um)}_p{tag(wp_um)}_{ls}", ["A", "B", "Y", "VDD", "VSS"],
               "nand2", dict(wn_um=wn_um, wp_um=wp_um, ln_um=ln_um, lp_um=lp_um))
    c.devices = [Mos("PA", "pmos", "Y", "A", "VDD", "VDD", wp_um, lp_um),
                 Mos("PB", "pmos", "Y", "B", "VDD", "VDD", wp_um, lp_um),
                 Mos("NA", "nmos", "Y", "A", "X", "VSS", wn_um, ln_um),
                 Mos("NB", "nmos", "X", "B", "VSS", "VSS", wn_um, ln_um)]
    return c


def seitz_half(wn_um, wp_um, l_um):
    """One side of a Seitz filter: an inverter whose pMOS source is the other
    latch output S, so Y rises only once A sits a threshold below S."""
    c = Subckt(f"seitz_n{tag(wn_um)}_p{tag(wp_um)}_l{tag(l_um)}", ["A", "S", "Y", "VDD", "VSS"],
               "seitz", dict(wn_um=wn_um, wp_um=wp_um, l_um=l_um))
    c.devices = [Mos("P", "pmos", "Y", "A", "S", "VDD", wp_um, l_um),
                 Mos("N", "nmos", "Y", "A", "VSS", "VSS", wn_um, l_um)]
    return c


def cmim(w_um, l_um):
    c = Subckt(f"cmim_w{tag(w_um)}_l{tag(l_um)}", ["PLUS", "MINUS"], "cmim",
               dict(w_um=w_um, l_um=l_um))
    c.devices = [Cap("C", "PLUS", "MINUS", w_um, l_um)]
    return c


def inv_of(sec):
    return inv(sec["wn_um"], sec["wp_um"], sec["l_um"])


# ---------------------------------------------------------------- writers
def _subckt_lines(c, style):
    out = [f".subckt {c.name} {' '.join(c.pins)}"]
    for d in c.devices:
        p = "X" if style == "spice" else ("M" if isinstance(d, Mos) else "C")
        if isinstance(d, Mos):
            out.append(f"{p}{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} "
                       f"w={fmt_um(d.w_um)} l={fmt_um(d.l_um)} ng=1 m=1")
        else:
            out.append(f"{p}{d.name} {d.plus} {d.minus} cap_cmim "
                       f"w={fmt_um(d.w_um)} l={fmt_um(d.l_um)} m=1")
    for i in c.insts:
        out.append(f"X{i.name} {' '.join(i.nets[p] for p in i.cell.pins)} {i.cell.name}")
    out.append(f".ends {c.name}")
    return out


def write(top, style, header=""):
    """Text of the netlist: style 'spice' for ngspice, 'cdl' for KLayout LVS."""
    lines = [f"* {top.name}: {'ngspice' if style == 'spice' else 'LVS (CDL)'} netlist written by egtam"]
    if header:
        lines.append(header)
    for c in top.cells() + [top]:
        lines += [""] + _subckt_lines(c, style)
    return "\n".join(lines) + "\n"


def gate_width(top):
    """Total gate width (um) per model and gate length, as extraction reports it."""
    out = {}
    for i in top.insts:
        for d in i.cell.devices:
            if isinstance(d, Mos):
                k = f"{d.model} l={d.l_um:g}"
                out[k] = round(out.get(k, 0.0) + d.w_um, 4)
    return out


def device_count(top):
    n = {}
    for i in top.insts:
        for d in i.cell.devices:
            k = d.model if isinstance(d, Mos) else "cap_cmim"
            n[k] = n.get(k, 0) + 1
    return n
