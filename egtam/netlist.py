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


# rppd bend spacing: the PCell's default (rppd_defPS), the one the layout draws,
# and the ngspice model's default ps.
RPPD_PS_UM = 0.18
# What the rppd PCell adds round its contacts, for rppd_lvs_l_um: SalBlock
# beyond the poly (Sal.c) and the grid it rounds its segment cut to.
_RPPD_SAL_UM = 0.2
_RPPD_GRID_NM = 5


@dataclass(frozen=True)
class Res:
    """An rppd poly resistor: `b` bends join b + 1 segments of `l_um` each;
    `body` is the well under it (the substrate, VSS)."""
    name: str
    plus: str
    minus: str
    body: str
    w_um: float
    l_um: float
    b: int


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


def starved_inv(wn_um, wp_um, l_um, ls_um):
    """Inverter whose pull-down is starved: the input device NA (gate length
    l_um) over a starve device NS (gate VBN, length ls_um: a longer gate
    matches better) at VSS, both wn_um wide, so the falling edge follows the
    current VBN sets and the rising edge does not."""
    c = Subckt(f"sinv_n{tag(wn_um)}_p{tag(wp_um)}_l{tag(l_um)}_ls{tag(ls_um)}", ["A", "VBN", "Y", "VDD", "VSS"],
               "starved_inv", dict(wn_um=wn_um, wp_um=wp_um, l_um=l_um, ls_um=ls_um))
    c.devices = [Mos("P", "pmos", "Y", "A", "VDD", "VDD", wp_um, l_um),
                 Mos("NA", "nmos", "Y", "A", "X", "VSS", wn_um, l_um),
                 Mos("NS", "nmos", "X", "VBN", "VSS", "VSS", wn_um, ls_um)]
    return c


def dac_unit(wn_um, l_um, ls_um):
    """One unit of the starve-bias DAC: the starved inverter's nMOS pair alone,
    a diode NS (gate VBN, length ls_um, as the starve device) under a switch
    NA (gate A, length l_um). Wired with Y on VBN it is a diode-connected
    nMOS while A is high, and carries nothing while A is low."""
    c = Subckt(f"dacu_n{tag(wn_um)}_l{tag(l_um)}_ls{tag(ls_um)}", ["A", "VBN", "Y", "VDD", "VSS"], "dac_unit",
               dict(wn_um=wn_um, wp_um=None, l_um=l_um, ls_um=ls_um))
    c.devices = [Mos("NA", "nmos", "Y", "A", "X", "VSS", wn_um, l_um),
                 Mos("NS", "nmos", "X", "VBN", "VSS", "VSS", wn_um, ls_um)]
    return c


def cmim(w_um, l_um):
    c = Subckt(f"cmim_w{tag(w_um)}_l{tag(l_um)}", ["PLUS", "MINUS"], "cmim",
               dict(w_um=w_um, l_um=l_um))
    c.devices = [Cap("C", "PLUS", "MINUS", w_um, l_um)]
    return c


def rppd(w_um, l_um, b):
    """rppd resistor of b + 1 segments, each l_um long and w_um wide, over the
    substrate. A row leaf: it carries the VDD rail too, whose label is a port."""
    c = Subckt(f"rppd_w{tag(w_um)}_l{tag(l_um)}_b{b}", ["PLUS", "MINUS", "VDD", "VSS"], "rppd",
               dict(w_um=w_um, l_um=l_um, b=b))
    c.devices = [Res("R", "PLUS", "MINUS", "VSS", w_um, l_um, b)]
    return c


def rppd_lvs_l_um(w_um, l_um, b):
    """The `l` the kit's LVS extracts from the rppd PCell drawn at RPPD_PS_UM.

    The extractor takes the shortest poly edge running from a contact, plus w
    when there are bends. That edge is the first segment's inner one: l with
    one bend. With more than two segments at this spacing the PCell moves its
    contacts out of the resistor square by w + 0.2 um and cuts every segment
    by 2(w + 0.2)/(b + 1), rounded down to the grid, plus one grid step (the
    last segment gets the rest back, so the total stays (b + 1) * l).
    """
    if b == 0:
        return l_um
    if b == 1:
        return l_um + w_um
    push = round((w_um + _RPPD_SAL_UM) * 1000)
    cut = 2 * push // (b + 1) // _RPPD_GRID_NM * _RPPD_GRID_NM + _RPPD_GRID_NM
    return round(l_um + w_um + (push - cut) / 1000, 4)


def _res_line(p, d, style):
    """ngspice: the kit's model takes l per segment; LVS: the extractor's l
    and, with bends, the bend spacing, both compared exactly."""
    if style == "spice":
        l_um, ps = d.l_um, f" ps={fmt_um(RPPD_PS_UM)}"
    else:
        l_um, ps = rppd_lvs_l_um(d.w_um, d.l_um, d.b), f" ps={fmt_um(RPPD_PS_UM)}" if d.b else ""
    return (f"{p}{d.name} {d.plus} {d.minus} {d.body} rppd "
            f"w={fmt_um(d.w_um)} l={fmt_um(l_um)}{ps} b={d.b} m=1")


def inv_of(sec):
    return inv(sec["wn_um"], sec["wp_um"], sec["l_um"])


# ---------------------------------------------------------------- writers
def _subckt_lines(c, style):
    out = [f".subckt {c.name} {' '.join(c.pins)}"]
    for d in c.devices:
        p = "X" if style == "spice" else {Mos: "M", Cap: "C", Res: "R"}[type(d)]
        if isinstance(d, Res):
            out.append(_res_line(p, d, style))
        elif isinstance(d, Mos):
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
            k = d.model if isinstance(d, Mos) else "rppd" if isinstance(d, Res) else "cap_cmim"
            n[k] = n.get(k, 0) + 1
    return n
