"""Planted layout faults: each must make its sign-off check fail.

missize: one latch NAND nMOS drawn wider than the schematic -> LVS mismatch
open:    one routed wire cut                                 -> LVS mismatch
spacing: two shapes pulled under minimum spacing             -> DRC violation
narrow:  two nMOS drawn below the kit's minimum width         -> DRC violation
The layouts come from the tiler's `variant=` argument, from the same
description as the clean tile, so only the planted fault differs.
"""
from pathlib import Path

from egtam import description, netlist

CHECK = {"missize": "lvs", "open": "lvs", "spacing": "drc", "narrow": "drc"}


def run(desc_path, out):
    """Plant every fault; return {fault: (caught, what the check said)}."""
    from egtam import tiler
    from egtam.signoff import drc, lvs

    desc = description.load(desc_path)
    top = netlist.ta_core(desc).name
    out = Path(out)
    verdicts = {}
    for fault, check in CHECK.items():
        gds = tiler.build_layout(desc_path, out, variant=fault)
        if check == "lvs":
            r = lvs.run(gds, out / f"{top}.cdl", top, out / f"lvs_{fault}")
            verdicts[fault] = (not r.match, f"LVS {'match' if r.match else 'mismatch'}: {r.summary}")
        else:
            r = drc.run(gds, top, out / f"drc_{fault}")
            verdicts[fault] = (not r.clean, r.summary())
        print(f"[egtam] fault {fault}: {'caught' if verdicts[fault][0] else 'NOT CAUGHT'} by {check} "
              f"({verdicts[fault][1]})", flush=True)
    return verdicts
