"""Current-starved inverter leaf cell, and the starve-bias DAC unit (its nMOS pair alone).

nMOS row as the NAND2's: NS (gate VBN, VSS / X strips; its own gate length)
then NA (gate A, X / Y strips), sharing one X strip, X joined over NS in the high band and under NA
in the low band. pMOS row: P (gate A), strips alternating VDD / Y; the DAC
unit has none.
"""
from egtam.cells import assembly, devices


def draw(layout, sub, tpl=devices.DEFAULT_TEMPLATE):
    """Cell `sub.name` for a netlist.starved_inv or netlist.dac_unit Subckt."""
    if sub.kind not in ("starved_inv", "dac_unit"):
        raise ValueError(f"{sub.name} is neither a starved inverter nor a DAC unit")
    p = sub.params
    g = devices.fingers(p["wn_um"], p["wp_um"] or p["wn_um"], tpl)
    ns = assembly.alternate("VSS", "X", g + 1) if g % 2 else assembly.alternate("X", "VSS", g + 1)
    n = [assembly.Dev("nmos", p["wn_um"], p["ls_um"], g, "VBN", ns),
         assembly.Dev("nmos", p["wn_um"], p["l_um"], g, "A", assembly.alternate("X", "Y", g + 1))]
    pp = [] if p["wp_um"] is None else \
        [assembly.Dev("pmos", p["wp_um"], p["l_um"], g, "A", assembly.alternate("VDD", "Y", g + 1))]
    return assembly.mos_cell(layout, sub.name, tpl, n, pp, "Y")
