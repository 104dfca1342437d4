"""Planted faults: each must make its check fail.

Layout faults, caught by sign-off:

missize: one latch NAND nMOS drawn wider than the schematic -> LVS mismatch
open:    one routed wire cut                                 -> LVS mismatch
spacing: two shapes pulled under minimum spacing             -> DRC violation
narrow:  two nMOS drawn below the kit's minimum width         -> DRC violation
The layouts come from the tiler's `variant=` argument, from the same
description as the clean tile, so only the planted fault differs.

The mission's circuit faults, caught by the specification check (netlist.VARIANTS):
nand_double: latch NAND 1a twice as wide -> the offset row (RMS about zero)
cut:         each in-loop chain cut to one stage -> the gain row
Their figures stand in the measurements as columns <column>_<fault>;
spec_caught() puts them in place of the design's and the row must miss.
"""
import copy
from pathlib import Path

from egtam import description, netlist, spec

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


# fault -> the spec row it must break (its columns: <column>_<fault>)
SPEC = {"nand_double": "offset", "cut": "gain_typ"}
FAULT_MC = {"tt_27": 8}


def spec_benches(desc, folder, workers):
    """The benches only a fault needs (the cut chain is swept with the design's
    variants): the offset Monte Carlo of the doubled NAND at tt, as a
    pre-layout bench result (flow.measurements reads it like the design's)."""
    from egtam.bench import core as bench, netlists_from_description
    duts = netlists_from_description(desc, folder, {"nand_double": "nand_double"})
    mc = bench.monte_carlo(duts, FAULT_MC, Path(folder), workers, netlist.out_edge(desc),
                           {v: bench.probes_for(*d) for v, d in duts.items()})
    return dict(corners={}, offset_mc=mc)


def spec_caught(measurements, rows=None):
    """{fault: (caught, what the row said)}: each fault's columns replace the
    design's, and its row must then miss."""
    out = {}
    for fault, row_id in SPEC.items():
        m = copy.deepcopy(measurements)
        seen = False
        for cols in m.values():
            for c in [c for c in cols if c.endswith(f"_{fault}")]:
                cols[c[: -len(fault) - 1]] = cols.pop(c)
                seen = True
        res = next(r for r in spec.evaluate(m, rows) if r["row"]["id"] == row_id)
        vals = ", ".join(f"{c}: {v}" for c, v in res["cols"].items())
        out[fault] = (seen and not res["met"],
                      f"row {row_id} {'met' if res['met'] else 'missed'} ({vals})" if seen
                      else f"no measurement of the fault {fault}")
    return out
