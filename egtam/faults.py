"""Planted faults: each must make its check fail.

Layout faults, caught by sign-off: each block names its own
(LAYOUT_FAULTS: fault -> "drc" or "lvs"), planted in one of its cells
(fault_cell) by its draw(variant=fault), from the same description as the
clean block, so only the planted fault differs; each is checked against the
schematic its block gives for it (fault_schematic). Each one grid step,
5 nm, past its limit where it has a size.

Circuit faults, caught by the specification check: each block's
SPEC_FAULTS (fault -> the row it must break), benched by its
spec_fault_benches; spec.faults_caught() judges them.
"""
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from egtam import blocks, description, kit


def plant(desc_path, out, block, fault):
    """Draw one layout fault of `block` into `out` and run its check: one
    KLayout, then one DRC or LVS process. Caught means the check ran and
    refused it (an LVS run that gave no verdict is not a catch). Returns
    dict(caught, said, check, detail: DRC {rule: count} or the LVS summary,
    result: the DrcResult or LvsResult, seconds: drawing and check, wall)."""
    from egtam import tiler
    from egtam.signoff import drc, lvs

    t0 = time.monotonic()
    out = Path(out)
    mod = blocks.module(block)
    top = mod.fault_cell(description.load(desc_path))
    gds = tiler.build_layout(desc_path, out, block, [top], variant=fault)[top]
    if mod.LAYOUT_FAULTS[fault] == "lvs":
        r = lvs.run(gds, gds.with_suffix(".cdl"), top, out / f"lvs_{fault}")
        # caught: the run gave a verdict (log_match not None) and refused on either term
        return dict(caught=r.log_match is not None and not r.match, said=f"LVS {'match' if r.match else 'mismatch'}: "
                    f"{r.summary}", check="lvs", detail=r.summary, result=r, seconds=time.monotonic() - t0)
    r = drc.run(gds, top, out / f"drc_{fault}")
    return dict(caught=not r.clean, said=r.summary(), check="drc", detail=dict(r.violations), result=r,
                seconds=time.monotonic() - t0)


def run(desc_path, out, names, workers=None):
    """Plant every layout fault of the blocks `names`, `workers` (default:
    this process's cores) at a time, each block's in out/<block>/; print one
    line per fault as it ends; return {block: {fault: plant's dict}} in the
    blocks' and their LAYOUT_FAULTS' order."""
    workers = workers or kit.cores()
    todo = [(b, f) for b in names for f in blocks.module(b).LAYOUT_FAULTS]
    t0 = time.monotonic()
    verdicts = {}
    n = max(1, min(workers, len(todo)))
    with ThreadPoolExecutor(max_workers=n) as ex:
        jobs = {ex.submit(plant, desc_path, Path(out) / b, b, f): (b, f) for b, f in todo}
        for job in as_completed(jobs):
            (b, f), v = jobs[job], job.result()
            verdicts[b, f] = v
            print(f"[egtam] fault {b}/{f}: {'caught' if v['caught'] else 'NOT CAUGHT'} by {v['check']} "
                  f"({v['said']}) [{v['seconds']:.0f} s]", flush=True)
    own_s = sum(v["seconds"] for v in verdicts.values())
    print(f"[egtam] faults: {len(todo)} planted in {time.monotonic() - t0:.0f} s wall, "
          f"{n} at a time (their own wall times add up to {own_s:.0f} s)", flush=True)
    return {b: {f: verdicts[b, f] for bb, f in todo if bb == b} for b in names}
