"""Netlister: one object model of the time amplifier, two writers.

The same Subckt tree gives the ngspice netlist (kit devices are subcircuits:
X... sg13_lv_nmos) and the KLayout LVS netlist (M.../C... device lines), and
the tiler draws from it, so schematic and layout share one source.

Topology: the SR-latch TA with an inverter delay chain in its loops (the paper
"High Gain and Wide Range Time Amplifier Using Inverter Delay Chain in SR
Latches", section 2, Design, Fig. 1(b)):
  A -> input buffer -> a0 -> T_off path -> a_d        (same for B)
  latch 1: NAND(a0,  fb1a) -> q1a,  NAND(b_d, fb1b) -> q1b
  latch 2: NAND(a_d, fb2a) -> q2a,  NAND(b0,  fb2b) -> q2b
  The T_d chain runs from a latch output to the other NAND's feedback input:
  in both cross paths, or (one_sided) only from the early input's output
  (q1a -> fb1b, q2b -> fb2a) with the other path a wire (fb1a is q1b).
  Each latch output carries c_load cmim units to VSS and drives, through an
  optional Seitz filter, one output-stage inverter.
  OUTA follows q1a (A won latch 1), OUTB follows q2b (B won latch 2);
  T_out = t(OUTB) - t(OUTA) grows with T_in = t(B) - t(A).
The two latches are mirror images (side a <-> b, latch 1 <-> 2): mirror_pairs().
"""
import re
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


# ---------------------------------------------------------------- the core
TOP_PINS = ["A", "B", "OUTA", "OUTB", "VDD", "VSS"]
# Schematic variants the benches and the planted faults use; None is the design.
#   notd:        the in-loop chains removed, feedback straight from the latch output
#   cut:         each in-loop chain cut to its first stage (planted fault: gain row)
#   nand_double: latch NAND 1a drawn twice as wide, n and p (planted fault: offset row)
VARIANTS = (None, "notd", "cut", "nand_double")
OTHER = {"a": "b", "b": "a"}


def mirror_name(name):
    """The name of an instance's or net's mirror image: side a <-> b, latch 1 <-> 2.

    Names are built so that this is a plain swap: top pins A/B and OUTA/OUTB,
    sides as the letter after a latch digit or after '_' ('nand1a', 'a0',
    'toff_a1', 'td1a_drv0'), latch digits right before the side letter.
    """
    if name in ("VDD", "VSS"):
        return name
    swap = {"A": "B", "B": "A", "OUTA": "OUTB", "OUTB": "OUTA"}
    if name in swap:
        return swap[name]
    m = re.fullmatch(r"([a-z]+)([12])([ab])(_\w*)?", name)       # nand1a, td1a_drv0, c2b_0
    if m:
        pre, lat, side, rest = m.groups()
        return f"{pre}{3 - int(lat)}{OTHER[side]}{rest or ''}"
    m = re.fullmatch(r"([a-z]+_)?([ab])(\d*)(_\w*)?", name)       # a0, a_d, ibuf_a1, toff_a_nand
    if m:
        pre, side, k, rest = m.groups()
        return f"{pre or ''}{OTHER[side]}{k}{rest or ''}"
    raise ValueError(f"{name}: no side in the name, cannot mirror it")


def ta_core(desc, variant=None):
    """The time-amplifier core as one Subckt (see the module text for the topology).

    `variant` (VARIANTS) builds the same core with one change, so the benches
    measure what the chain contributes and the planted faults break their rows.
    """
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant!r} (one of {VARIANTS[1:]})")
    name = desc["tile"]["name"] + (f"_{variant}" if variant else "")
    top = Subckt(name, list(TOP_PINS))
    pw = dict(VDD="VDD", VSS="VSS")

    def chain(prefix, cell, n, src, dst):
        nodes = [src] + [f"{prefix}_{k}" for k in range(1, n)] + [dst]
        for k in range(n):
            top.add(f"{prefix}{k}", cell, A=nodes[k], Y=nodes[k + 1], **pw)

    ib = inv_of(desc["input_buffer"])
    for s in "ab":
        chain(f"ibuf_{s}", ib, desc["input_buffer"]["stages"], s.upper(), f"{s}0")
        _t_off_path(top, desc, s, chain, pw)
    for lat in "12":
        _latch(top, desc, lat, variant, pw)
    return top


def _t_off_path(top, desc, s, chain, pw):
    t = desc["t_off_chain"]
    cell = inv_of(t)
    if t["kind"] == "inverters":
        chain(f"toff_{s}", cell, t["stages"], f"{s}0", f"{s}_d")
        return
    # replica: the latch NAND's start (set input rising, feedback input high)
    # ramping its own cmim, then inverters like the in-loop chain's
    n = t["nand"]
    top.add(f"toff_{s}_nand", nand2(n["wn_um"], n["wp_um"], n["ln_um"], n["lp_um"]),
            B=f"{s}0", A="VDD", Y=f"{s}_r", **pw)
    rc = t["ramp_cap"]
    top.add(f"toff_{s}_c", cmim(rc["w_um"], rc["l_um"]), PLUS=f"{s}_r", MINUS="VSS")
    chain(f"toff_{s}", cell, t["stages"], f"{s}_r", f"{s}_d")


def _latch(top, desc, lat, variant, pw):
    """Latch `lat` ('1': A early, set by a0 and b_d; '2': B early, a_d and b0)."""
    ln = desc["latch_nand"]
    nd = nand2(ln["wn_um"], ln["wp_um"], ln["ln_um"], ln["lp_um"])
    td = desc["t_d_chain"]
    drv = inv_of(td["driver"])
    load = inv_of(td["load"]) if td["kind"] == "diode_loaded" else None
    n_td = {None: td["stages"], "nand_double": td["stages"], "notd": 0, "cut": min(1, td["stages"])}[variant]
    early = "a" if lat == "1" else "b"
    cl = desc["c_load"]
    cap = cmim(cl["unit_w_um"], cl["unit_l_um"])
    flt = desc["output_filter"]
    inputs = {"1a": "a0", "1b": "b_d", "2a": "a_d", "2b": "b0"}
    outs = {"1a": "OUTA", "2b": "OUTB", "1b": "dum1b", "2a": "dum2a"}
    for side in "ab":
        q, other = f"q{lat}{side}", f"q{lat}{OTHER[side]}"
        # feedback into this NAND: the other output, through a chain when that
        # output carries one (both sides, or the early side only)
        chained = td["placement"] == "both" or OTHER[side] == early
        fb = f"fb{lat}{side}" if chained and n_td else other
        cell = nd
        if variant == "nand_double" and f"{lat}{side}" == "1a":
            cell = nand2(2 * ln["wn_um"], 2 * ln["wp_um"], ln["ln_um"], ln["lp_um"])
        top.add(f"nand{lat}{side}", cell, B=inputs[f"{lat}{side}"], A=fb, Y=q, **pw)
        if (td["placement"] == "both" or side == early) and n_td:
            dst = f"fb{lat}{OTHER[side]}"
            nodes = [q] + [f"td{lat}{side}_{k}" for k in range(1, n_td)] + [dst]
            for k in range(n_td):
                top.add(f"td{lat}{side}_drv{k}", drv, A=nodes[k], Y=nodes[k + 1], **pw)
                if load is not None:
                    top.add(f"td{lat}{side}_load{k}", load, A=nodes[k + 1], Y=nodes[k + 1], **pw)
        for u in range(cl["units"]):
            top.add(f"c{lat}{side}_{u}", cap, PLUS=q, MINUS="VSS")
        src = q
        if flt["kind"] == "seitz":
            src = f"g{lat}{side}"
            top.add(f"seitz{lat}{side}", seitz_half(flt["wn_um"], flt["wp_um"], flt["l_um"]),
                    A=q, S=other, Y=src, **pw)
        top.add(f"out{lat}{side}", inv_of(desc["output_stage"]), A=src, Y=outs[f"{lat}{side}"], **pw)


def out_edge(desc):
    """Direction of OUTA/OUTB when their latch decides: +1 rising, -1 falling.

    Without a filter the output stage inverts the falling latch output; a
    Seitz filter inverts once more."""
    return -1 if desc["output_filter"]["kind"] == "seitz" else +1


def mirror_pairs(top):
    """{net: its mirror net} over the core's nets, checked instance by instance.

    Every instance must have a mirror instance of the same cell, and each pin
    must see the mirror of the net its twin sees: the schematic itself is
    symmetric, so a layout drawn symmetric from it can be held to it.
    """
    insts = {i.name: i for i in top.insts}
    pairs = {}
    for i in top.insts:
        twin = insts.get(mirror_name(i.name))
        if twin is None or twin.cell.name != i.cell.name:
            raise ValueError(f"{top.name}: {i.name} has no mirror instance of cell {i.cell.name}")
        for pin, net in i.nets.items():
            m = twin.nets[pin]
            if mirror_name(net) != m or pairs.get(net, m) != m:
                raise ValueError(f"{top.name}: {i.name}.{pin} on {net}, its mirror on {m}")
            pairs[net] = m
    return pairs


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
