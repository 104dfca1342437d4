"""Sign-off of each leaf cell alone: DRC, LVS with sizes, and R+C extraction.

A leaf cell counts as built only when it passes on its own, not merely as a
part of a core that passes: the kit's DRC finds nothing on it, the kit's LVS
matches it against its schematic (W and L exactly, cmim area and perimeter:
a match is a match of sizes), and Magic extracts it with resistors and
capacitors, one MOS per drawn finger and the schematic's gate width and cmim
count (checks.extraction_misses).

Each leaf is drawn alone by tiler.build_layout(leaf=...) on the row template
of the whole design, as the core draws it.

What Magic gives a cmim unit alone: the MIM device, resistors on its plates
(the Metal5 plate to its MINUS label, the TopMetal1 tab, TopVia1 and Metal5
island to PLUS) and capacitors, among them each plate to the substrate
under it. That substrate is a node of its own, tied to nothing, since the
unit has no substrate tap: the row under it ties it to VSS in the core,
so that node does not fail the unit. A MOS leaf carries its own taps on
its rails: its bulks land on VSS and VDD, never on a floating node.
"""
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from egtam import checks, description, kit, netlist, scope


def leaf_cells(desc):
    """The distinct leaf cells of the design's core, in the netlister's order."""
    return [c for c in netlist.ta_core(desc).cells() if not c.insts]


@dataclass
class _Alone(netlist.Subckt):
    """A leaf as the one instance of a top, as checks.extraction_misses wants
    it. Its cells() are the whole design's, so that checks.mos_fingers counts
    fingers on the row template the leaf was drawn on (tiler.build_leaf):
    a wide device elsewhere in the design grows that template for every leaf."""
    design_cells: list = field(default_factory=list)

    def cells(self):
        return self.design_cells


def alone(sub, design_cells):
    top = _Alone(f"{sub.name}_alone", list(sub.pins), design_cells=list(design_cells))
    top.add("X0", sub, **{p: p for p in sub.pins})
    return top


def run_drc(gds, top, run_dir):
    from egtam.signoff import drc
    try:
        r = drc.run(gds, top, run_dir)
    except kit.NoKit:
        raise
    except RuntimeError as e:
        return dict(clean=False, violations={}, error=str(e))
    return dict(clean=r.clean, violations=dict(r.violations))


def run_lvs(gds, cdl, top, run_dir):
    from egtam.signoff import lvs
    try:
        r = lvs.run(gds, cdl, top, run_dir)
    except kit.NoKit:
        raise
    except RuntimeError as e:
        return dict(match=False, summary=f"LVS run failed: {e}")
    return dict(match=r.match, summary=r.summary)


def run_pex(gds, sub, design_cells, run_dir):
    """R+C extraction of the leaf, held to its schematic. When extraction
    refuses the netlist, the counts are read from what Magic wrote, so that
    the verdict names a missing R or C itself; any other refusal (ports
    other than the pins) is a miss of its own."""
    from egtam.signoff import pex
    try:
        path, counts = pex.extract(gds, sub.name, sub.pins, run_dir)
    except kit.NoKit:
        raise
    except RuntimeError as e:
        raw = Path(run_dir) / f"{sub.name}_flat.pex.spice"
        counts = pex.read_counts(raw.read_text()) if raw.exists() else dict(r=0, c=0, mos=0, cmim=0)
        return dict(r=counts["r"], c=counts["c"], mos=counts["mos"], cmim=counts["cmim"],
                    misses=[str(e)] if counts["r"] and counts["c"] else [], netlist=None)
    misses = checks.extraction_misses(counts, alone(sub, design_cells), pex.SETTINGS)
    return dict(r=counts["r"], c=counts["c"], mos=counts["mos"], cmim=counts["cmim"],
                misses=misses, netlist=str(path))


def verdict(res):
    """(signed_off, reasons) of one leaf's result: the one sign-off verdict
    of blocks and leaves alike (scope.signoff_misses)."""
    reasons = scope.signoff_misses(res)
    return not reasons, reasons


def draw(desc_path, out, sub):
    """(GDS path, None) of the leaf drawn alone into `out`, or (None, why not)."""
    from egtam import tiler
    try:
        return tiler.build_layout(desc_path, out, leaf=sub.name), None
    except kit.NoKit:
        raise
    except RuntimeError as e:
        return None, str(e).splitlines()[0]


def _timed(fn, *args):
    t0 = time.monotonic()
    return fn(*args), time.monotonic() - t0


def _no_layout():
    return dict(drc=dict(clean=False, violations={}, error="no layout"),
                lvs=dict(match=False, summary="no layout"),
                pex=dict(r=0, c=0, mos=0, cmim=0, misses=["no layout"]))


def _checks(gds, sub, design_cells, out):
    """The three sign-off runs of a drawn leaf: {term: (function, its arguments)}."""
    return dict(drc=(run_drc, gds, sub.name, out / "drc"),
                lvs=(run_lvs, gds, gds.with_suffix(".cdl"), sub.name, out / "lvs"),
                pex=(run_pex, gds, sub, design_cells, out / "pex"))


def line(name, res):
    """One progress line: each term as it came out, and the verdict when it failed."""
    d, lv, p = res["drc"], res["lvs"], res["pex"]
    n_drc = sum(d["violations"].values())
    drc_said = "DRC clean" if d["clean"] and not n_drc else \
        f"DRC {n_drc} violation{'s' * (n_drc != 1)}" if n_drc else "DRC no verdict"
    said = [drc_said,
            "LVS match" if lv["match"] else "LVS mismatch",
            f"R+C {p['r']} R {p['c']} C"]
    tail = "" if res["signed_off"] else f": NOT SIGNED OFF ({'; '.join(res['reasons'])})"
    return f"[egtam] leaf {name}: {', '.join(said)} [{res['seconds']:.0f} s]{tail}"


def signoff(desc_path, folder, workers, names=None):
    """Sign off every distinct leaf cell of the core (or only `names`) in
    folder/<name>/. Each leaf's layout, DRC, LVS and extraction are jobs of
    their own on `workers` threads, each job one tool process: the long DRC
    runs do not wait for a whole leaf before them. A line is printed per
    leaf as it ends. Returns {cell name: dict(kind, params, drc=dict(clean,
    violations), lvs=dict(match, summary), pex=dict(r, c, mos, cmim, misses,
    netlist), signed_off, reasons, seconds: its jobs' own, step_s: each
    job's, gds)} in the netlister's order."""
    t0 = time.monotonic()
    folder = Path(folder).resolve()
    cells = leaf_cells(description.load(desc_path))
    todo = {c.name: c for c in cells if names is None or c.name in names}
    unknown = set(names or ()) - {c.name for c in cells}
    if unknown:
        raise ValueError(f"no leaf cell {sorted(unknown)}; the design has {[c.name for c in cells]}")
    res = {n: dict(kind=c.kind, params=dict(c.params), seconds=0.0, step_s={}) for n, c in todo.items()}
    n_workers = max(1, min(workers, 3 * len(todo)))
    with ThreadPoolExecutor(max_workers=n_workers) as ex:
        pending = {ex.submit(_timed, draw, desc_path, folder / n, c): (n, "layout") for n, c in todo.items()}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for job in done:
                name, term = pending.pop(job)
                value, seconds = job.result()
                r = res[name]
                r["seconds"] += seconds
                r["step_s"][term] = round(seconds, 1)
                if term == "layout":
                    _after_layout(ex, pending, r, name, value, todo[name], cells, folder / name)
                else:
                    r[term] = value
                if all(t in r for t in ("drc", "lvs", "pex")) and "signed_off" not in r:
                    r["signed_off"], r["reasons"] = verdict(r)
                    r["seconds"] = round(r["seconds"], 1)
                    print(line(name, r), flush=True)
    _summary_line(res, t0, n_workers)
    return {n: res[n] for n in todo}


def _after_layout(ex, pending, r, name, drawn, sub, design_cells, out):
    """Queue a drawn leaf's three runs, or fail all three when it was not drawn."""
    gds, why = drawn
    if gds is None:
        r.update(_no_layout(), layout_error=why)
        return
    r["gds"] = str(gds)
    for term, (fn, *args) in _checks(gds, sub, design_cells, out).items():
        pending[ex.submit(_timed, fn, *args)] = (name, term)


def _summary_line(res, t0, n_workers):
    own_s = sum(r["seconds"] for r in res.values())
    n_ok = sum(r["signed_off"] for r in res.values())
    print(f"[egtam] leaves: {n_ok} of {len(res)} signed off in {time.monotonic() - t0:.0f} s wall, "
          f"{n_workers} job{'s' * (n_workers != 1)} at a time (their own wall times add up to {own_s:.0f} s)", flush=True)
