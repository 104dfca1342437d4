"""What the leaf-cell blocks share: each draws one leaf cell at a small grid
of its sizes (its module's cells()), every grid point signed off alone, and
plants one device a grid step off at its middle point, which LVS must refuse.
A leaf-cell block has no section of the tile description and no benches.
"""
from egtam import netlist

SECTIONS = {}
LAYOUT_FAULTS = {"missize": "lvs"}
SPEC_FAULTS = {}
MISSIZE_NM = 5          # one grid step: LVS compares W, and a cmim's area and perimeter, exactly


def cross_check(d, faults):
    """A leaf-cell block has no fields of its own."""


def middle(cells):
    """The grid point a block's layout fault is planted in: its middle size."""
    return cells[1]


def draw(cells, layout, name, variant=None):
    """Grid point `name` of `cells` drawn alone on the template of all of them;
    with variant "missize" one device a grid step wider (a MOS cell's
    rightmost nMOS finger) or longer (a cmim unit's one side)."""
    from egtam import tiler
    from egtam.cells import devices, misdraw
    if variant not in (None, *LAYOUT_FAULTS):
        raise ValueError(f"unknown variant {variant!r} (one of {sorted(LAYOUT_FAULTS)})")
    subs = {c.name: c for c in cells}
    sub, tpl = subs[name], devices.template_for(cells)
    if variant == "missize" and sub.kind == "cmim":
        twin = netlist.cmim(sub.params["w_um"], round(sub.params["l_um"] + MISSIZE_NM / 1000, 3))
        twin.name = sub.name
        return tiler.draw_leaf(layout, twin, tpl), dict(top=name, pins=list(twin.pins), missize_nm=MISSIZE_NM)
    cell = tiler.draw_leaf(layout, sub, tpl)
    if variant == "missize":
        misdraw.wider_nmos(layout, cell, tpl, MISSIZE_NM)
    return cell, dict(top=name, pins=list(sub.pins), template=dict(wn_max_um=tpl.wn_max / 1000, wp_max_um=tpl.wp_max / 1000,
                                              p_bus=tpl.p_bus))


def functions(cells):
    """draw, fault_cell, fault_schematic and summary of the block whose grid
    is cells(desc): the block module's own, bound to its grid."""
    def draw_(layout, desc, name, variant=None):
        return draw(cells(desc), layout, name, variant)

    def fault_cell(desc):
        return middle(cells(desc)).name

    def fault_schematic(desc, variant):
        return middle(cells(desc))

    def summary(desc, results):
        return {}

    return draw_, fault_cell, fault_schematic, summary


def report_lines(block_summary):
    """The grid with each point's sign-off."""
    from egtam.signoff import cells
    return cells.table(block_summary.get("cells") or {})


def benches(desc, signed, folder, workers, short, step, resign):
    return {}


def measurements(results):
    return {}


def spec_fault_benches(desc, results, folder, workers):
    return None
