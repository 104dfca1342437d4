"""rppd poly resistor leaf cell: the kit's SG13_dev rppd PCell laid on its
side in the p-substrate band of a row cell, between the VSS rail and the n-well.

The PCell draws its b + 1 segments vertically, side by side, with the
contact heads below (and above, for an even b). Mirrored about the diagonal
(x <-> y) the segments run horizontally and the serpentine stacks upwards,
so the cell height grows with b only, not with l; PLUS is the bottom
segment's head, on the left.

The whole device (SalBlock and EXTBlock, 0.20 um round the poly) stays
between the VSS tap and the n-well: its body is the substrate, which the
p+ tap under the VSS rail ties to VSS (the kit's LVS joins the resistor's
third terminal to whatever well lies under it, p-well or n-well: a body
reaching into the n-well would join VSS to VDD).
One pSD rectangle covers the device and the band up to the pSD strips of
the rail and of the pMOS: the EXTBlock keeps EXTB.c (0.31 um) from any pSD
edge and no pSD notch (pSD.b) is left between the strips.

Bend spacing is netlist.RPPD_PS_UM, the kit's default 0.18 um, which is
also the ngspice model's default ps. With more than two segments at that
spacing the PCell moves its contacts out of the resistor square and cuts
the segments, keeping the total length (b + 1) * l; the length the kit's
LVS measures on it is netlist.rppd_lvs_l_um. A wider spacing is no way out:
from 0.40 um the PCell raises a Python error for every even b >= 2 (and
below 0.67 um for an odd b >= 3), leaving a partial cell behind.
"""
import klayout.db as db

from egtam import netlist
from egtam.cells import devices, rules

HALO = 200          # SalBlock and EXTBlock beyond the poly (Sal.c, Rppd.d 0.18)
SAL_ACT = 200       # Sal.d: SalBlock to unrelated Activ (the VSS tap)
SIDE = 210          # cell edge to the device: half of Sal.b (0.42), so two
                    # resistor cells, mirrored or not, keep their SalBlocks apart
POLYRES = (128, 0)  # the PCell's resistor marker: its extent is the serpentine


def stack_nm(w_um, b):
    """Height of the poly serpentine on its side: b + 1 segments and b gaps."""
    return (b + 1) * devices.nm(w_um) + b * devices.nm(netlist.RPPD_PS_UM)


def band(tpl):
    """(lowest, highest) y of the poly stack that keeps the device in the
    p-substrate: SalBlock Sal.d clear of the tap Activ, and below the n-well."""
    return tpl.rail + SAL_ACT + HALO, tpl.nwell[0] - HALO


def fits(sub, tpl):
    lo, hi = band(tpl)
    return hi - lo >= stack_nm(sub.params["w_um"], sub.params["b"])


def template_for(sub, base=devices.DEFAULT_TEMPLATE):
    """Lowest template grown from `base` whose p-substrate band holds `sub`:
    the nMOS height grown in devices.template_for's 0.25 um steps (it lifts
    the n-well; the pMOS height would only add height above it)."""
    wn = base.wn_max
    while True:
        tpl = devices.Template(wn, base.wp_max, base.rail, base.p_bus)
        if fits(sub, tpl):
            return tpl
        wn += 250


def _pcell(layout, p):
    """The PCell variant and the Metal1 boxes of its two contact heads,
    refused unless whole: the PCell clamps sizes under its minimum and, on a
    Python error of its own, leaves the shapes drawn so far behind."""
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("SG13_dev library not found: run under klayout with "
                           "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    params = dict(w=netlist.fmt_um(p["w_um"]), l=netlist.fmt_um(p["l_um"]), b=str(p["b"]),
                  ps=netlist.fmt_um(netlist.RPPD_PS_UM), m="1")
    pc = layout.create_cell("rppd", "SG13_dev", params)
    if pc is None:
        raise RuntimeError(f"SG13_dev PCell rppd refused {params}")
    m1 = db.Region(pc.begin_shapes_rec(layout.layer(*rules.L["metal1"]))).merged()
    heads = [q.bbox() for q in m1.each()]
    poly = pc.bbox_per_layer(layout.layer(*POLYRES))
    if len(heads) != 2 or poly.width() != stack_nm(p["w_um"], p["b"]):
        raise RuntimeError(f"rppd PCell {params} drew {len(heads)} heads and a "
                           f"{poly.width()} nm wide serpentine: not the device asked for")
    return pc, heads


def _place(cell, pc, tpl):
    """Insert the PCell on its side, SIDE from the left edge and its poly at
    the bottom of the band; return the transformation and its bounding box."""
    box = pc.bbox().transformed(db.Trans.M45)        # x <-> y: segments horizontal
    t = db.Trans(SIDE - box.left, band(tpl)[0] - HALO - box.bottom) * db.Trans.M45
    cell.insert(db.CellInstArray(pc.cell_index(), t))
    return t, pc.bbox().transformed(t)


def _minus_pin(d, plus, minus):
    """MINUS landing point. With an odd b both heads sit at the left end, one
    above the other: the top head's Metal1 runs right over the body so that
    the two pins stand PIN_PITCH apart (the tiler's Metal2 stubs)."""
    px, mx = plus.center().x, minus.center().x
    if abs(mx - px) >= devices.PIN_PITCH:
        return minus.center()
    x = px + devices.PIN_PITCH
    d.rect("metal1", minus.left, minus.bottom, x + devices.PIN_M1_W // 2, minus.top)
    return db.Point(x, minus.center().y)


def _pins(d, heads, width, name):
    """PLUS on the bottom segment's head, MINUS on the other: labels on a
    Via1 landing each (the heads' own Metal1 holds a Via1)."""
    plus, minus = sorted(heads, key=lambda b: (b.bottom, b.left))
    pts = {"PLUS": plus.center(), "MINUS": _minus_pin(d, plus, minus)}
    if any(not devices.PIN_EDGE <= p.x <= width - devices.PIN_EDGE for p in pts.values()):
        raise ValueError(f"{name}: a pin is closer than {devices.PIN_EDGE} nm to the cell edge")
    h, v = devices.PIN_M1_W // 2, devices.PIN_M1_H // 2
    for net, p in pts.items():
        d.label("metal1", net, p.x, p.y, (p.x - h, p.y - v, p.x + h, p.y + v))


def draw(layout, sub, tpl=devices.DEFAULT_TEMPLATE):
    """Cell `sub.name` for a netlist.rppd Subckt, on row template `tpl`."""
    if sub.kind != "rppd":
        raise ValueError(f"{sub.name} is not an rppd resistor")
    existing = layout.cell(sub.name)
    if existing is not None:
        return existing
    if not fits(sub, tpl):
        need = template_for(sub, tpl)
        stack = stack_nm(sub.params["w_um"], sub.params["b"])
        raise ValueError(f"{sub.name}: a {stack} nm stack does not fit between the VSS tap and the "
                         f"n-well of a {tpl.height} nm row; it needs wn_max >= {need.wn_max} nm "
                         f"(row height {need.height} nm)")
    cell = layout.create_cell(sub.name)
    d = devices.Drawer(layout, cell)
    pc, heads = _pcell(layout, sub.params)
    t, box = _place(cell, pc, tpl)
    width = devices.up5(box.right + SIDE)           # SIDE on both sides: it may be mirrored
    _pins(d, [h.transformed(t) for h in heads], width, sub.name)
    # one pSD from the rail's strip to the pMOS strip over the whole device
    # (module docstring: EXTB.c, pSD.b)
    d.rect("psd", box.left, tpl.rail, box.right, tpl.psd_p[0])
    devices.rails_and_wells(d, tpl, width)
    cell.set_property("width_nm", width)
    return cell
