"""Block trim: the starve bias of the core's T_d chain, a 4-bit current DAC.

The last stage of each in-loop chain is a current-starved inverter
(egtam.cells.starved_inv): its pull-down, which drives the loser's NAND
feedback input low, runs through a starve nMOS whose gate is the bias net
VBN. The reset edge is not starved. This block makes VBN:

  VDD -> rppd (the reference) -> VBN -> DAC units to VSS

Each DAC unit is the starved inverter's own nMOS pair: a diode (gate VBN,
source VSS) under a switch (gate: a code bit, or VDD for the base units),
drain on VBN. `base_units` are always on; code bit k switches 2**k more.
The starve device mirrors the diode units, so its current is about

  I_starve = I_ref * W_starve / (W_unit * (base_units + code))

falling with the code, as 1/(base + code): the gain follows about 1/I, so
equal steps of gain need current steps that shrink as the current does
(the kit notes, "The in-loop chain"). I_ref = (VDD - V_BN) / R rises as
the code adds units (V_BN falls), which compresses the ends of that law.

No ideal element: the reference is the kit's rppd into MOS diodes. The code
pins D0.. are static pins; VBN is a named pin the core's starved stages take.
"""
from egtam import description as dsc, netlist, tiler

NAME = "trim"
TOP = "starve_bias"

SECTIONS = {
    "trim": {
        # the specification's 4 bits; the DAC grows as 2**bits units
        "bits": "int>=1<=6",
        # the chain's last stage in each latch, its pull-down starved (wn_um: the input
        # device and the starve device alike; ls_um: the starve device's length)
        "starved": {**dsc.MOS, "ls_um": "l"},
        # the rppd reference: bends + 1 segments of l_um
        "reference": {"w_um": "rw", "l_um": "rl", "bends": "int>=0<=9"},
        # the DAC's units, each the starved stage's nMOS pair at unit_wn_um and the
        # starved stage's gate lengths (its diode a mirror of the starve device)
        "dac": {"base_units": "int>=1<=8", "unit_wn_um": "w"},
    },
}


def cross_check(d, faults):
    """The trim starves a chain that must be there."""
    td = d.get("t_d_chain")
    if td is not None and td["stages"] < 1:
        dsc.need(faults, "trim", "starved", d["trim"]["starved"],
                 "starves the in-loop chain's last stage: t_d_chain.stages must be >= 1")


def code_pins(desc):
    return [f"D{k}" for k in range(desc["trim"]["bits"])]


def starved_stage(desc):
    s = desc["trim"]["starved"]
    return netlist.starved_inv(s["wn_um"], s["wp_um"], s["l_um"], s["ls_um"])


def schematic(desc):
    """The starve bias as one Subckt: pins D0.., VBN, VDD, VSS."""
    t = desc["trim"]
    top = netlist.Subckt(TOP, code_pins(desc) + ["VBN", "VDD", "VSS"])
    r = t["reference"]
    top.add("ref", netlist.rppd(r["w_um"], r["l_um"], r["bends"]), PLUS="VDD", MINUS="VBN",
            VDD="VDD", VSS="VSS")
    unit = netlist.dac_unit(t["dac"]["unit_wn_um"], t["starved"]["l_um"], t["starved"]["ls_um"])
    pw = dict(VBN="VBN", Y="VBN", VDD="VDD", VSS="VSS")
    for k in range(t["dac"]["base_units"]):
        top.add(f"base{k}", unit, A="VDD", **pw)
    for b in range(t["bits"]):
        for m in range(2 ** b):
            top.add(f"bit{b}_{m}", unit, A=f"D{b}", **pw)
    return top


def cells(desc):
    """The bias, then its leaf cells (the rppd and the DAC unit), each signed off alone."""
    top = schematic(desc)
    return [top] + [c for c in top.cells() if not c.insts]


# ---------------------------------------------------------------- layout (inside KLayout)
def draw(layout, desc, name):
    """The bias, or one of its leaf cells alone."""
    from egtam.cells import devices
    subs = {c.name: c for c in cells(desc)}
    tpl = devices.template_for(list(subs.values()))
    if name != TOP:
        return tiler.draw_leaf(layout, subs[name], tpl), dict(top=name, pins=list(subs[name].pins))
    top_sub = subs[TOP]
    leaves = list({i.cell.name: i.cell for i in top_sub.insts}.values())
    return _row(layout, top_sub, {s.name: tiler.draw_leaf(layout, s, tpl) for s in leaves}, tpl)


def _row(layout, top_sub, drawn, tpl):
    """The reference then the units in one row, routed over it; (cell, report)."""
    from egtam.cells import devices
    top = layout.create_cell(top_sub.name)
    d = devices.Drawer(layout, top)
    byname = {i.name: i for i in top_sub.insts}
    cell_of = {i.name: i.cell for i in top_sub.insts}
    order = [(i.name, False) for i in top_sub.insts]
    place, nets, ties, row_w = tiler.place_row(layout, top, order, cell_of, drawn, byname)
    tiler.rails(d, row_w, tpl)
    pins = [p for p in top_sub.pins if p not in ("VDD", "VSS")]
    routed = tiler.routed_nets(nets, pins)
    n_tracks = tiler.left_edge(routed)
    tiler.draw_routes(d, routed, row_w, pins)
    tiler.draw_ties(d, ties, tpl)
    bbox = top.bbox()
    return top, dict(top=top_sub.name, pins=list(top_sub.pins), row_length_um=row_w / 1000, tracks=n_tracks,
                     cells={n: (p[0] / 1000, p[1] / 1000, p[2]) for n, p in place.items()},
                     area_um2=round(bbox.width() * bbox.height() / 1e6, 1))


# ---------------------------------------------------------------- benches
CI_CORNERS = ["tt_27", "ff_m40", "ss_125"]
FULL_CORNERS = [f"{m}/{t}" for m in ("tt", "ff", "ss", "sf", "fs") for t in (-40, 27, 125)]
# the rppd's own corners at tt/27: its spread, reported beside the MOS corners'
RES_CORNERS = ("res_bcs", "res_wcs")


def probe(desc):
    """(w, l) of the starve device the bias drives in the core."""
    s = desc["trim"]["starved"]
    return s["wn_um"], s["ls_um"]


def benches(desc, signed, folder, workers, short, step, resign):
    """Starve current per code: the schematic at the form's corners (and the
    rppd's corners at tt/27), the extracted bias at the CI corners."""
    from egtam.bench import starve
    folder.mkdir(parents=True, exist_ok=True)
    top = schematic(desc)
    dut = folder / f"{TOP}.spice"
    dut.write_text(netlist.write(top, "spice"))
    bits, pr = desc["trim"]["bits"], probe(desc)
    pre = step("starve_pre", starve.run, dut, TOP, bits, pr, CI_CORNERS if short else FULL_CORNERS,
               folder / "pre", workers)
    res = {r: starve.run(dut, TOP, bits, pr, ["tt_27"], folder / r, workers, r)["tt_27"] for r in RES_CORNERS}
    pex = signed[TOP]["pex"]["netlist"]
    post = step("starve_post", starve.run, pex, f"{TOP}_pex", bits, pr, CI_CORNERS, folder / "post", workers)
    return dict(pre=pre, post=post, res=res)


def measurements(results):
    from egtam.bench import starve
    steps = {f"{c}_{tag}": starve.step_min_pct(i) for tag in ("pre", "post") for c, i in results[tag].items()}
    return {"starve_step_min_pct": steps}


def spread(currents):
    """Per code: the largest over the smallest starve current of the corners, in %."""
    cols = [i for i in currents.values() if i and None not in i]
    if not cols:
        return []
    return [round(100 * (max(c[k] for c in cols) / min(c[k] for c in cols) - 1), 1) for k in range(len(cols[0]))]


def summary(desc, results):
    return dict(starve_ua=dict(pre=results["pre"], post=results["post"], res_tt_27=results["res"]),
                spread_pct=dict(pre=spread(results["pre"]), post=spread(results["post"])))


def report_lines(sb):
    from egtam.signoff import cells as signoff
    lines = signoff.table(sb.get("cells") or {})
    cur = sb.get("starve_ua")
    if not cur:
        return lines
    cols = [(f"{c} {tag}", i) for tag in ("pre", "post") for c, i in cur[tag].items()]
    cols += [(f"tt_27 {r}", i) for r, i in cur["res_tt_27"].items()]
    lines += ["", "starve current per code (uA), the starve device's drain at mid-supply:", "",
              "| code | " + " | ".join(n for n, _ in cols) + " |", "|---" * (len(cols) + 1) + "|"]
    n = max(len(i or []) for _, i in cols)
    for k in range(n):
        lines.append(f"| {k} | " + " | ".join("-" if not i or i[k] is None else f"{i[k]:.0f}" for _, i in cols) + " |")
    lines.append("")
    for tag, s in sb["spread_pct"].items():
        lines.append(f"spread over the {tag}-layout corners (largest / smallest - 1), per code: "
                     + ", ".join(f"{v:g} %" for v in s))
    return lines
