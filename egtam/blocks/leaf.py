"""What the leaf-cell blocks share: each draws one leaf cell at a small grid
of its sizes (its module's cells()), every grid point signed off alone.
A leaf-cell block has no section of the tile description and no benches.
"""
SECTIONS = {}


def cross_check(d, faults):
    """A leaf-cell block has no fields of its own."""


def draw(cells, layout, name):
    """Grid point `name` of `cells` drawn alone on the template of all of them."""
    from egtam import tiler
    from egtam.cells import devices
    sub, tpl = {c.name: c for c in cells}[name], devices.template_for(cells)
    return tiler.draw_leaf(layout, sub, tpl), dict(top=name, pins=list(sub.pins), template=dict(
        wn_max_um=tpl.wn_max / 1000, wp_max_um=tpl.wp_max / 1000, p_bus=tpl.p_bus))


def functions(cells):
    """draw and summary of the block whose grid is cells(desc): the block
    module's own, bound to its grid."""
    def draw_(layout, desc, name):
        return draw(cells(desc), layout, name)

    def summary(desc, results):
        return {}

    return draw_, summary


def report_lines(block_summary):
    """The grid with each point's sign-off."""
    from egtam.signoff import cells
    return cells.table(block_summary.get("cells") or {})


def benches(desc, signed, folder, workers, short, step, resign):
    return {}


def measurements(results):
    return {}
