"""Planted layout faults drawn into a leaf cell: a device a grid step off
its schematic, which LVS (W, L, cmim area and perimeter compared exactly)
must refuse."""


def wider_nmos(layout, cell, tpl, grow_nm):
    """A planted fault: the cell's rightmost nMOS finger `grow_nm` wider than
    its schematic (through the PCell every finger grows: 20 nm at least on the core's 4).
    Its Activ grows grow_nm past the gate's end, over the gate and 0.1 um
    of source and drain, so the gate's edges on both sides touch diffusion
    over the extra 5 nm: on the core, 4.005 um of nMOS against 4 um."""
    import klayout.db as db
    from egtam.cells import devices, rules

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*rules.L[name])))

    gates = [p.bbox() for p in (region("activ") & region("gatpoly")).each()]
    g = max((b for b in gates if b.top <= tpl.nt), key=lambda b: b.left)
    devices.Drawer(layout, cell).rect("activ", g.left - 100, g.top, g.right + 100, g.top + grow_nm)
