"""MIM capacitor leaf cell: the kit's cmim PCell plus a TopMetal1 tab to a Metal5 island.

PLUS (TopMetal1 plate) leaves the cell as a Metal5 island above the plate, where
the tiler lands a Via4; MINUS is the Metal5 bottom plate, which the tiler ties
down to the VSS rail underneath.
"""
from egtam import netlist
from egtam.cells import devices, rules

ISLAND = 620        # Metal5 island: TopVia1 + 0.10 each side


def _half(v):
    """Half of v, down onto the grid: the middle of an odd number of grid
    steps lies between two grid points."""
    h = v // 2
    return h - h % rules.GRID_NM


def geometry(w_um, l_um):
    """Key coordinates (nm) of a unit with the MIM at (0, 0)..(w, l), all on the grid."""
    w, l = devices.nm(w_um), devices.nm(l_um)
    plate = (-rules.MIM_M5_ENC, -rules.MIM_M5_ENC, w + rules.MIM_M5_ENC, l + rules.MIM_M5_ENC)
    cx = _half(w)
    iy0 = plate[3] + rules.MN_SP
    island = (cx - ISLAND // 2, iy0, cx + ISLAND // 2, iy0 + ISLAND)
    iyc = iy0 + ISLAND // 2
    tv = (cx - rules.TV1 // 2, iyc - rules.TV1 // 2, cx + rules.TV1 // 2, iyc + rules.TV1 // 2)
    tab = (cx - rules.TM1_W // 2, _half(l), cx + rules.TM1_W // 2, tv[3] + rules.TV1_TM1_ENC)
    return dict(w=w, l=l, plate=plate, island=island, island_c=(cx, iyc), topvia=tv, tab=tab,
                bbox=(plate[0], plate[1], plate[2], tab[3]))


def draw(layout, sub):
    """Cell `sub.name` for a netlist.cmim Subckt."""
    if sub.kind != "cmim":
        raise ValueError(f"{sub.name} is not a cmim")
    existing = layout.cell(sub.name)
    if existing is not None:
        return existing
    p = sub.params
    g = geometry(p["w_um"], p["l_um"])
    cell = layout.create_cell(sub.name)
    d = devices.Drawer(layout, cell)
    pc = layout.create_cell("cmim", "SG13_dev",
                            dict(w=netlist.fmt_um(p["w_um"]), l=netlist.fmt_um(p["l_um"]), m="1"))
    if pc is None:
        raise RuntimeError("SG13_dev cmim PCell not available (KLAYOUT_PATH?)")
    mim = pc.bbox_per_layer(layout.layer(*rules.L["mim"]))
    if (mim.width(), mim.height()) != (g["w"], g["l"]):
        raise RuntimeError(f"cmim PCell drew {mim.width()} x {mim.height()} nm, wanted {g['w']} x {g['l']}")
    devices.place(cell, pc, -mim.left, -mim.bottom)
    d.rect("metal5", *g["island"])
    d.rect("topvia1", *g["topvia"])
    # On a side under 2.4 um the PCell's TopMetal1 plate holds one row of TopVia1
    # and is 1.26 um across, under TM1.a (1.64 um): the tab runs down over the
    # whole plate, and along a plate that is too short, so no part stays that thin.
    tm1 = pc.bbox_per_layer(layout.layer(*rules.L["topmetal1"])).moved(-mim.left, -mim.bottom)
    tab = list(g["tab"])
    tab[1] = min(tab[1], tm1.bottom)
    if tm1.height() < rules.TM1_W:
        tab[0], tab[2] = min(tab[0], tm1.left), max(tab[2], tm1.right)
    d.rect("topmetal1", *tab)
    cx, cy = g["island_c"]
    d.label("topmetal1", "PLUS", cx, _half(g["tab"][1] + g["topvia"][1]), g["tab"])
    d.label("metal5", "PLUS", cx, cy, g["island"])
    pl = g["plate"]
    d.label("metal5", "MINUS", pl[0] + 300, pl[1] + 300, (pl[0], pl[1], pl[0] + 600, pl[1] + 600))
    return cell
