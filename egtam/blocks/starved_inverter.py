"""Block starved_inverter: the current-starved inverter leaf cell alone at the
smallest size the description allows (one finger), a middle size and the
largest, one with a longer starve device than input device (as the core's),
and the starve-bias DAC unit (its nMOS pair alone) at the smallest and with
unequal lengths."""
from egtam import description as dsc, netlist
from egtam.blocks import leaf
from egtam.blocks.leaf import SECTIONS, benches, cross_check, measurements, report_lines  # noqa: F401


def cells(desc):
    w0, w1, l0, l1 = dsc.MOS_MIN_W_UM, dsc.MOS_MAX_W_UM, dsc.MOS_MIN_L_UM, dsc.MOS_MAX_L_UM
    return [netlist.starved_inv(w0, w0, l0, l0), netlist.starved_inv(2.0, 4.0, 0.5, 0.5),
            netlist.starved_inv(w1, w1, l1, l1), netlist.starved_inv(2.0, 1.0, l0, 0.52),
            netlist.dac_unit(w0, l0, l0), netlist.dac_unit(0.33, l0, 0.52)]


draw, summary = leaf.functions(cells)
