"""Planted faults: each must make its check fail.

Layout faults, caught by sign-off (each one grid step, 5 nm, past its limit
where it has a size):

missize:   one latch NAND nMOS finger drawn 5 nm wider (4.005 um) -> LVS mismatch
cmim_area: one load cmim drawn 5 nm longer on one side              -> LVS mismatch
extra:     one cmim unit more than the schematic, on latch output q1b -> LVS mismatch
open:      one routed wire cut                                        -> LVS mismatch
short:     a Metal3 bridge joining two tracks of two nets             -> LVS mismatch
spacing:   two shapes pulled under minimum spacing                    -> DRC violation
narrow:    two nMOS drawn below the kit's minimum width               -> DRC violation
The layouts come from the tiler's `variant=` argument, from the same
description as the clean tile, so only the planted fault differs; each is
checked against the schematic beside it (tiler.fault_schematic). extra,
open and short are drawn to the rules (DRC clean): only LVS can see them.

The mission's circuit faults, caught by the specification check (netlist.VARIANTS):
nand_double: latch NAND 1a twice as wide -> the offset row (RMS about zero)
cut:         each in-loop chain cut to one stage -> the gain row
Their figures stand in the measurements as columns <column>_<fault>;
spec_caught() puts them in place of the design's and the row must miss.
"""
import copy
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from egtam import description, kit, netlist, spec

CHECK = {"missize": "lvs", "cmim_area": "lvs", "extra": "lvs", "open": "lvs", "short": "lvs",
         "spacing": "drc", "narrow": "drc"}
# all that the kit's DRC finds on a DRC fault, rule -> count (tests/test_signoff_gates.py)
DRC_EXPECTED = {"spacing": {"M3.b": 1}}


def plant(desc_path, out, fault):
    """Draw one layout fault into `out` and run its check: one KLayout, then
    one DRC or LVS process. Caught means the check ran and refused it (an LVS
    run that gave no verdict is not a catch). Returns dict(caught, said,
    check, detail: DRC {rule: count} or the LVS summary, result: the DrcResult
    or LvsResult, seconds: drawing and check, wall)."""
    from egtam import tiler
    from egtam.signoff import drc, lvs

    t0 = time.monotonic()
    out = Path(out)
    top = netlist.ta_core(description.load(desc_path)).name
    gds = tiler.build_layout(desc_path, out, variant=fault)
    if CHECK[fault] == "lvs":
        r = lvs.run(gds, gds.with_suffix(".cdl"), top, out / f"lvs_{fault}")
        # caught: the run gave a verdict (log_match not None) and refused on either term
        return dict(caught=r.log_match is not None and not r.match, said=f"LVS {'match' if r.match else 'mismatch'}: "
                    f"{r.summary}", check="lvs", detail=r.summary, result=r, seconds=time.monotonic() - t0)
    r = drc.run(gds, top, out / f"drc_{fault}")
    return dict(caught=not r.clean, said=r.summary(), check="drc", detail=dict(r.violations), result=r,
                seconds=time.monotonic() - t0)


def run(desc_path, out, workers=None):
    """Plant every layout fault, `workers` (default: this process's cores) at
    a time; print one line per fault as it ends; return {fault: plant's dict}
    in CHECK order."""
    workers = workers or kit.cores()
    t0 = time.monotonic()
    verdicts = {}
    with ThreadPoolExecutor(max_workers=min(workers, len(CHECK))) as ex:
        jobs = {ex.submit(plant, desc_path, out, fault): fault for fault in CHECK}
        for job in as_completed(jobs):
            fault, v = jobs[job], job.result()
            verdicts[fault] = v
            print(f"[egtam] fault {fault}: {'caught' if v['caught'] else 'NOT CAUGHT'} by {v['check']} "
                  f"({v['said']}) [{v['seconds']:.0f} s]", flush=True)
    own_s = sum(v["seconds"] for v in verdicts.values())
    print(f"[egtam] faults: {len(CHECK)} planted in {time.monotonic() - t0:.0f} s wall, "
          f"{min(workers, len(CHECK))} at a time (their own wall times add up to {own_s:.0f} s)", flush=True)
    return {fault: verdicts[fault] for fault in CHECK}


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
    design's, and its row must then miss; caught is None when the build has
    no measurement of the fault (not planted)."""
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
        out[fault] = (not res["met"] if seen else None,
                      f"row {row_id} {'met' if res['met'] else 'missed'} ({vals})" if seen
                      else f"no measurement of the fault {fault}")
    return out
