"""Block nand2: the NAND2 leaf cell alone, with equal n and p gate lengths
and with unequal ones (a long nMOS, a short pMOS, as the core's latch), each
at the smallest size the description allows (one finger), a middle size
(four) and the largest (ten)."""
from egtam import description as dsc, netlist
from egtam.blocks import leaf
from egtam.blocks.leaf import SECTIONS, benches, cross_check, measurements, report_lines  # noqa: F401


def cells(desc):
    w0, w1, l0, l1 = dsc.MOS_MIN_W_UM, dsc.MOS_MAX_W_UM, dsc.MOS_MIN_L_UM, dsc.MOS_MAX_L_UM
    return [netlist.nand2(w0, w0, l0), netlist.nand2(2.0, 4.0, 0.5), netlist.nand2(w1, w1, l1),
            netlist.nand2(w0, w0, l1, l0), netlist.nand2(2.0, 4.0, 0.5, l0), netlist.nand2(w1, w1, l1, l0)]


draw, summary = leaf.functions(cells)
