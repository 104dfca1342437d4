"""Inverter leaf cell (also the diode-connected load: the tiler ties its A and Y)."""
from egtam.cells import assembly, devices


def draw(layout, sub, tpl=devices.DEFAULT_TEMPLATE):
    """Cell `sub.name` for a netlist.inv Subckt: g fingers each side, source strips on the rails."""
    if sub.kind != "inv":
        raise ValueError(f"{sub.name} is not an inverter")
    return stage(layout, sub, tpl, ("VDD", "Y"))


def stage(layout, sub, tpl, p_strips):
    """One nMOS and one pMOS on input A, output Y: nMOS strips alternate VSS / Y,
    pMOS strips alternate p_strips (VDD / Y for an inverter)."""
    p = sub.params
    g = devices.fingers(p["wn_um"], p["wp_um"], tpl)
    n = [assembly.Dev("nmos", p["wn_um"], p["l_um"], g, "A", assembly.alternate("VSS", "Y", g + 1))]
    pp = [assembly.Dev("pmos", p["wp_um"], p["l_um"], g, "A", assembly.alternate(*p_strips, g + 1))]
    return assembly.mos_cell(layout, sub.name, tpl, n, pp, "Y")
