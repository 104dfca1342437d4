"""Block seitz: the Seitz filter half alone at the smallest size the
description allows (one finger), a middle size (four) and the largest (ten, its
pMOS source strips joined by a bus over the pMOS)."""
from egtam import description as dsc, netlist
from egtam.blocks import leaf
from egtam.blocks.leaf import (LAYOUT_FAULTS, SECTIONS, SPEC_FAULTS, benches, cross_check,  # noqa: F401
                               measurements, report_lines, spec_fault_benches)


def cells(desc):
    w0, w1, l0, l1 = dsc.MOS_MIN_W_UM, dsc.MOS_MAX_W_UM, dsc.MOS_MIN_L_UM, dsc.MOS_MAX_L_UM
    return [netlist.seitz_half(w0, w0, l0), netlist.seitz_half(2.0, 4.0, 0.5), netlist.seitz_half(w1, w1, l1)]


draw, fault_cell, fault_schematic, summary = leaf.functions(cells)
