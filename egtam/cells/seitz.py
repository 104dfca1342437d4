"""Seitz filter half: an inverter whose pMOS source is a pin (S), not VDD.

nMOS strips alternate VSS / Y as in the inverter. pMOS strips alternate
Y / S starting with Y, so S takes the fewest strips: one for one or two
fingers (Y S Y), which needs no bus; the S pin sits on that strip, over the
pMOS. The n-well stays on the VDD rail (the pMOS bulk is VDD, not S).
"""
from egtam.cells import devices, inverter


def draw(layout, sub, tpl=devices.DEFAULT_TEMPLATE):
    """Cell `sub.name` for a netlist.seitz_half Subckt."""
    if sub.kind != "seitz":
        raise ValueError(f"{sub.name} is not a Seitz filter half")
    return inverter.stage(layout, sub, tpl, ("Y", "S"))
