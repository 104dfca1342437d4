"""Block cmim: the cmim unit leaf cell alone at the smallest size the
description allows (Mim.a on each side, Mim.f on the area), a middle size
and the largest (75 um a side)."""
import math

from egtam import description as dsc, netlist
from egtam.blocks import leaf
from egtam.blocks.leaf import SECTIONS, benches, cross_check, measurements, report_lines  # noqa: F401


def cells(desc):
    s0, s1 = dsc.CMIM_MIN_SIDE_UM, dsc.CMIM_MAX_SIDE_UM
    # the smallest area over Mim.f with both sides on Mim.a: one grid step longer
    l0 = math.ceil(dsc.CMIM_MIN_AREA_UM2 / s0 / dsc.GRID_UM) * dsc.GRID_UM
    return [netlist.cmim(s0, round(l0, 3)), netlist.cmim(10.0, 10.0), netlist.cmim(s1, s1)]


draw, summary = leaf.functions(cells)
