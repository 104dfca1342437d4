"""Two-input NAND leaf cell.

Gate order left to right is B then A, in both rows, so the poly runs straight.
nMOS: NB (VSS / X strips) then NA (X / Y strips), sharing one X strip; the
stack node X is joined over NB in the high band and under NA in the low band,
which also gives it the Metal1 area (M1.d) a lone 0.5 um strip lacks.
pMOS: PB then PA, strips alternating VDD / Y. With one gate length the two
rows abut alike; with longer nMOS than pMOS gates (the core's 0.52 / 0.26)
each pMOS stands centred over its nMOS partner on its own Activ, so the B
and A gates of both rows stay apart (assembly._row_offsets).
"""
from egtam.cells import assembly, devices


def draw(layout, sub, tpl=devices.DEFAULT_TEMPLATE):
    """Cell `sub.name` for a netlist.nand2 Subckt (A drives the nMOS at the output)."""
    if sub.kind != "nand2":
        raise ValueError(f"{sub.name} is not a nand2")
    p = sub.params
    g = devices.fingers(p["wn_um"], p["wp_um"], tpl)
    # NB must end on X: start on VSS when g is odd, on X when even.
    nb = assembly.alternate("VSS", "X", g + 1) if g % 2 else assembly.alternate("X", "VSS", g + 1)
    na = assembly.alternate("X", "Y", g + 1)
    pb = assembly.alternate("VDD", "Y", g + 1)
    pa = assembly.alternate(pb[-1], "Y" if pb[-1] == "VDD" else "VDD", g + 1)
    n = [assembly.Dev("nmos", p["wn_um"], p["ln_um"], g, "B", nb),
         assembly.Dev("nmos", p["wn_um"], p["ln_um"], g, "A", na)]
    pp = [assembly.Dev("pmos", p["wp_um"], p["lp_um"], g, "B", pb),
          assembly.Dev("pmos", p["wp_um"], p["lp_um"], g, "A", pa)]
    return assembly.mos_cell(layout, sub.name, tpl, n, pp, "Y")
