"""Netlister: one object model of the time amplifier, two writers.

The same Subckt tree gives the ngspice netlist (kit devices are subcircuits:
X... sg13_lv_nmos) and the KLayout LVS netlist (M.../C... device lines), and
the tiler draws from it, so schematic and layout share one source.

Topology (Lee & Abidi TA with an in-loop chain, see reference 000):
  A -> input buffer -> a0 -> T_off chain -> a_d        (same for B)
  latch 1: NAND(a0,  fb) -> q1a,  NAND(b_d, fb) -> q1b
  latch 2: NAND(a_d, fb) -> q2a,  NAND(b0,  fb) -> q2b
  each latch output reaches the opposite NAND through a T_d chain,
  carries c_load cmim units to VSS and drives one output-stage inverter.
  OUTA = not q1a (A won latch 1), OUTB = not q2b (B won latch 2).
  T_out = t(OUTB) - t(OUTA) grows with T_in = t(B) - t(A).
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


def nand2(wn_um, wp_um, l_um):
    """A drives the nMOS next to the output, B the one at VSS."""
    c = Subckt(f"nand2_n{tag(wn_um)}_p{tag(wp_um)}_l{tag(l_um)}", ["A", "B", "Y", "VDD", "VSS"],
               "nand2", dict(wn_um=wn_um, wp_um=wp_um, l_um=l_um))
    c.devices = [Mos("PA", "pmos", "Y", "A", "VDD", "VDD", wp_um, l_um),
                 Mos("PB", "pmos", "Y", "B", "VDD", "VDD", wp_um, l_um),
                 Mos("NA", "nmos", "Y", "A", "X", "VSS", wn_um, l_um),
                 Mos("NB", "nmos", "X", "B", "VSS", "VSS", wn_um, l_um)]
    return c


def cmim(w_um, l_um):
    c = Subckt(f"cmim_w{tag(w_um)}_l{tag(l_um)}", ["PLUS", "MINUS"], "cmim",
               dict(w_um=w_um, l_um=l_um))
    c.devices = [Cap("C", "PLUS", "MINUS", w_um, l_um)]
    return c


def _inv_of(sec):
    return inv(sec["wn_um"], sec["wp_um"], sec["l_um"])


# ---------------------------------------------------------------- the core
TOP_PINS = ["A", "B", "OUTA", "OUTB", "VDD", "VSS"]


def ta_core(desc, bypass_td=False):
    """The time-amplifier core as one Subckt.

    bypass_td builds the same core with the in-loop chains removed (the
    feedback taken straight from the latch output), so the benches measure the
    T_d contribution instead of assuming it.
    """
    name = desc["tile"]["name"] + ("_notd" if bypass_td else "")
    top = Subckt(name, list(TOP_PINS))
    pw = dict(VDD="VDD", VSS="VSS")

    def chain(prefix, cell, n, src, dst):
        nodes = [src] + [f"{prefix}_{k}" for k in range(1, n)] + [dst]
        for k in range(n):
            top.add(f"{prefix}{k}", cell, A=nodes[k], Y=nodes[k + 1], **pw)

    ib = _inv_of(desc["input_buffer"])
    toff = _inv_of(desc["t_off_chain"])
    for s in "ab":
        chain(f"ibuf_{s}", ib, desc["input_buffer"]["stages"], s.upper(), f"{s}0")
        chain(f"toff_{s}", toff, desc["t_off_chain"]["stages"], f"{s}0", f"{s}_d")

    nd = nand2(desc["latch_nand"]["wn_um"], desc["latch_nand"]["wp_um"], desc["latch_nand"]["l_um"])
    td = desc["t_d_chain"]
    drv, load = _inv_of(td["driver"]), _inv_of(td["load"])
    n_td = 0 if bypass_td else td["stages"]
    cl = desc["c_load"]
    cap = cmim(cl["unit_w_um"], cl["unit_l_um"]) if cl["units"] else None
    ost = _inv_of(desc["output_stage"])
    outs = {"q1a": "OUTA", "q2b": "OUTB", "q1b": "dum1b", "q2a": "dum2a"}
    inputs = {"q1a": "a0", "q1b": "b_d", "q2a": "a_d", "q2b": "b0"}

    for lat in "12":
        for side, other in (("a", "b"), ("b", "a")):
            q = f"q{lat}{side}"
            fb = f"fb{lat}{side}"        # feedback into this NAND, from the other output
            top.add(f"nand{lat}{side}", nd, B=inputs[q], A=fb, Y=q, **pw)
            # chain from this output to the other NAND's feedback input
            src, dst = q, f"fb{lat}{other}"
            nodes = [src] + [f"td{lat}{side}_{k}" for k in range(1, n_td)] + [dst]
            if n_td == 0:
                nodes = [src]
            for k in range(n_td):
                top.add(f"td{lat}{side}_drv{k}", drv, A=nodes[k], Y=nodes[k + 1], **pw)
                top.add(f"td{lat}{side}_load{k}", load, A=nodes[k + 1], Y=nodes[k + 1], **pw)
            for u in range(cl["units"]):
                top.add(f"c{lat}{side}_{u}", cap, PLUS=q, MINUS="VSS")
            top.add(f"out{lat}{side}", ost, A=q, Y=outs[q], **pw)
    if n_td == 0:
        # bypass: rename the feedback nets to the latch outputs they come from
        ren = {f"fb{lat}{o}": f"q{lat}{s}" for lat in "12" for s, o in (("a", "b"), ("b", "a"))}
        for i in top.insts:
            i.nets = {p: ren.get(n, n) for p, n in i.nets.items()}
    return top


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


def device_count(top):
    n = {}
    for i in top.insts:
        for d in i.cell.devices:
            k = d.model if isinstance(d, Mos) else "cap_cmim"
            n[k] = n.get(k, 0) + 1
    return n
