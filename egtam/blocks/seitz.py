"""Block seitz: the Seitz filter half alone at the smallest size the
description allows (one finger), a middle size (four) and the largest (ten, its
pMOS source strips joined by a bus over the pMOS)."""
from egtam import description as dsc, netlist
from egtam.blocks import leaf
from egtam.blocks.leaf import SECTIONS, benches, cross_check, measurements, report_lines  # noqa: F401


def cells(desc):
    w0, w1, l0, l1 = dsc.MOS_MIN_W_UM, dsc.MOS_MAX_W_UM, dsc.MOS_MIN_L_UM, dsc.MOS_MAX_L_UM
    return [netlist.seitz_half(w0, w0, l0), netlist.seitz_half(2.0, 4.0, 0.5), netlist.seitz_half(w1, w1, l1)]


draw, summary = leaf.functions(cells)
