"""Sign-off of every cell of every block alone: DRC, LVS with sizes, and R+C extraction.

A cell counts only when it passes on its own: the kit's DRC (with the
antenna rules) finds nothing on it, the kit's LVS matches it against its
schematic (W and L exactly, cmim area and perimeter: a match is a match of
sizes), and Magic extracts it with resistors and capacitors, one MOS per
drawn finger and the schematic's gate width and cmim count
(checks.extraction_misses), each net's capacitance within 1 % of a C-only
extraction of the same layout (checks.capacitance_misses). A block is signed off when every cell of it is
(egtam.blocks: cells(desc), the block's own cell first).

Each block's cells are drawn by one KLayout run (tiler.build_layout), each
cell in a layout of its own; then each cell's DRC, LVS and extraction are
jobs of their own, one tool process each, all blocks' jobs on one pool.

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


@dataclass
class _Alone(netlist.Subckt):
    """A leaf as the one instance of a top, as checks.extraction_misses wants
    it. Its cells() are its block's, so that checks.mos_fingers counts
    fingers on the row template the leaf was drawn on (egtam.blocks: every
    cell of a block on the template of all its MOS cells): a wide device
    elsewhere in the block grows that template for every leaf."""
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


def run_pex(gds, sub, block_cells, run_dir):
    """R+C extraction of the cell, held to its schematic (a leaf alone on its
    block's template). When extraction refuses the netlist, the counts are
    read from what Magic wrote, so that the verdict names a missing R or C
    itself; any other refusal (ports other than the pins) is a miss of its own."""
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
    top = sub if sub.insts else alone(sub, block_cells)
    misses = checks.extraction_misses(counts, top, pex.SETTINGS)
    c_only = {}
    try:
        c_only = pex.net_caps(gds, sub.name, Path(run_dir) / "c_only")
        rc = pex.net_totals(path.read_text(), set(c_only))
        misses += [f"capacitance: {m}" for m in checks.capacitance_misses(rc, c_only)]
    except RuntimeError as e:
        misses.append(f"capacitance: no C-only extraction to hold the netlist to ({e})")
    # net_c_ff: the C-only totals, which the core's mirrored-pair check reads too
    return dict(r=counts["r"], c=counts["c"], mos=counts["mos"], cmim=counts["cmim"],
                misses=misses, netlist=str(path), net_c_ff=c_only)


def fingers(sub, block_cells):
    """Fingers per device of a MOS leaf on its block's template; 1 for a
    cmim unit; None for a cell of instances."""
    from egtam.cells import devices
    if sub.kind == "cmim":
        return 1
    if sub.insts or "wn_um" not in sub.params:
        return None
    p = sub.params
    return devices.fingers(p["wn_um"], p["wp_um"] or p["wn_um"], devices.template_for(block_cells))


def verdict(res):
    """(signed_off, reasons) of one cell's result: the one sign-off verdict
    of every cell (scope.signoff_misses)."""
    reasons = scope.signoff_misses(res)
    return not reasons, reasons


def draw(desc_path, out, block, names):
    """({name: GDS path}, {name: why not drawn}) of the block's cells drawn into `out`."""
    from egtam import tiler
    try:
        return tiler.build_layout(desc_path, out, block, names), {}
    except tiler.LayoutError as e:
        return e.drawn, e.why


def _timed(fn, *args):
    t0 = time.monotonic()
    return fn(*args), time.monotonic() - t0


TERMS = ("drc", "lvs", "pex")


def _not_run(r):
    """Each term the cell lacks marked not run: never a pass (scope.signoff_misses)."""
    for term in TERMS:
        r.setdefault(term, dict(not_run=True))


def _no_layout(why):
    return dict(drc=dict(clean=False, violations={}, error="no layout"),
                lvs=dict(match=False, summary="no layout"),
                pex=dict(r=0, c=0, mos=0, cmim=0, misses=["no layout"]), layout_error=why)


def _checks(gds, sub, block_cells, out):
    """The three sign-off runs of a drawn cell: {term: (function, its arguments)}."""
    return dict(drc=(run_drc, gds, sub.name, out / "drc"),
                lvs=(run_lvs, gds, gds.with_suffix(".cdl"), sub.name, out / "lvs"),
                pex=(run_pex, gds, sub, block_cells, out / "pex"))


def line(name, res):
    """One progress line: each term as it came out, and the verdict when it failed."""
    if res.get("layout_error"):
        return f"[egtam] {name}: NOT DRAWN ({res['layout_error']})"
    d, lv, p = res["drc"], res["lvs"], res["pex"]
    n_drc = sum((d.get("violations") or {}).values())
    drc_said = "DRC clean" if d.get("clean") and not n_drc else \
        f"DRC {n_drc} violation{'s' * (n_drc != 1)}" if n_drc else "DRC no verdict"
    said = ["DRC not run" if d.get("not_run") else drc_said,
            "LVS not run" if lv.get("not_run") else "LVS match" if lv.get("match") else "LVS mismatch",
            "R+C not run" if p.get("not_run") else f"R+C {p.get('r')} R {p.get('c')} C"]
    tail = "" if res["signed_off"] else f": NOT SIGNED OFF ({'; '.join(res['reasons'])})"
    return f"[egtam] {name}: {', '.join(said)} [{res['seconds']:.0f} s]{tail}"


@dataclass
class Item:
    """One block to sign off: its cells `names` (None: all), drawn from the
    description at `desc_path` into `folder`, each cell's runs in folder/<cell>/."""
    block: str
    desc_path: Path
    folder: Path
    names: list = None


def signoff(items, workers, stop=True):
    """Draw and sign off the cells of each Item, `workers` jobs at a time.
    A line is printed per cell as it ends. With `stop`, the first cell that
    fails cancels every job not yet started (its result reads "not run").
    Returns {block: {cell: dict(kind, params, drc=dict(clean, violations),
    lvs=dict(match, summary), pex=dict(r, c, mos, cmim, misses, netlist),
    signed_off, reasons, seconds: its jobs' own, step_s: each job's, gds)}},
    the cells in each block's order."""
    from egtam import blocks
    t0 = time.monotonic()
    todo, res = {}, {}
    for it in items:
        block_cells = blocks.module(it.block).cells(description.load(it.desc_path))
        subs = [c for c in block_cells if it.names is None or c.name in it.names]
        todo[it.block] = (it, subs, block_cells)
        res[it.block] = {c.name: dict(kind=c.kind, params=dict(c.params), fingers=fingers(c, block_cells),
                                      seconds=0.0, step_s={}) for c in subs}
    n_cells = sum(len(r) for r in res.values())
    n_workers = max(1, min(workers, 3 * n_cells))
    ex = ThreadPoolExecutor(max_workers=n_workers)
    try:
        # every block drawn first, side by side; then the runs, longest first
        # (each cell's DRC, then LVS and extraction), the blocks in their order
        drawn = {b: ex.submit(_timed, draw, it.desc_path, it.folder, it.block, [c.name for c in subs])
                 for b, (it, subs, _) in todo.items()}
        queue = []
        for b, job in drawn.items():
            queue += _after_layout(todo[b], res[b], *job.result())
        failed = stop and _any_failed(res)
        if not failed:
            queue.sort(key=lambda q: q[2] != "drc")
            pending = {ex.submit(_timed, fn, *args): (b, name, term) for b, name, term, fn, args in queue}
            failed = _run(pending, res, stop)
    finally:
        ex.shutdown(wait=True, cancel_futures=True)
    for b, cells in res.items():
        for name, r in cells.items():
            if "signed_off" not in r:
                r["not_run"] = True
                _not_run(r)
                r["signed_off"], r["reasons"] = verdict(r)
    _summary_line(res, t0, n_workers, failed)
    return res


def _term_fails(term, value):
    """One run's result fails its term: the one verdict, with the other terms not run."""
    alone = {t: value if t == term else dict(not_run=True) for t in TERMS}
    return scope.signoff_misses(alone) != [scope.NOT_RUN]


def _any_failed(res):
    return any(r.get("signed_off") is False for c in res.values() for r in c.values())


def _run(pending, res, stop):
    """Wait for the runs; True once a cell failed with `stop` (the runs not
    yet started are cancelled)."""
    while pending:
        done, _ = wait(pending, return_when=FIRST_COMPLETED)
        for job in done:
            block, name, term = pending.pop(job)
            value, seconds = job.result()
            r = res[block][name]
            r["seconds"] += seconds
            r["step_s"][term] = round(seconds, 1)
            r[term] = value
            if stop and "signed_off" not in r and _term_fails(term, value):
                _not_run(r)         # judged at once: its other terms are not waited for
            if all(t in r for t in TERMS) and "signed_off" not in r:
                _judge(block, name, r)
        if stop and _any_failed(res):
            for job in pending:
                job.cancel()
            return True
    return False


def _judge(block, name, r):
    r["signed_off"], r["reasons"] = verdict(r)
    r["seconds"] = round(r["seconds"], 1)
    print(line(f"{block}/{name}", r), flush=True)


def _after_layout(item, res, drawn, seconds):
    """The runs of each drawn cell [(block, cell, term, function, arguments)];
    a cell not drawn fails at once."""
    it, subs, block_cells = item
    gds, why = drawn
    queue = []
    for sub in subs:
        r = res[sub.name]
        r["step_s"]["layout"] = round(seconds, 1)
        if sub.name not in gds:
            r.update(_no_layout(why.get(sub.name, "not drawn")))
            _judge(it.block, sub.name, r)
            continue
        r["gds"] = str(gds[sub.name])
        queue += [(it.block, sub.name, term, fn, args)
                  for term, (fn, *args) in _checks(gds[sub.name], sub, block_cells, it.folder / sub.name).items()]
    return queue


def _summary_line(res, t0, n_workers, failed):
    cells = [r for c in res.values() for r in c.values()]
    own_s = sum(r["seconds"] for r in cells)
    n_ok = sum(r["signed_off"] for r in cells)
    print(f"[egtam] sign-off: {n_ok} of {len(cells)} cells of {len(res)} block{'s' * (len(res) != 1)} "
          f"signed off in {time.monotonic() - t0:.0f} s wall, {n_workers} job{'s' * (n_workers != 1)} at a "
          f"time (their own wall times add up to {own_s:.0f} s)" + ("; stopped at the first failure" if failed else ""),
          flush=True)


def table(cells):
    """Lines of a markdown table, one cell a row: its sizes, fingers per
    device, DRC, LVS, R and C extracted, and the verdict."""
    def sizes(r):
        return ", ".join(f"{k} {v:g}" for k, v in r.get("params", {}).items() if v is not None) or "-"

    def drc(r):
        v = r["drc"].get("violations") or {}
        return "clean" if r["drc"].get("clean") else ", ".join(f"{k}: {n}" for k, n in v.items()) or "no verdict"

    head = "| cell | kind | sizes (um) | fingers | DRC | LVS | R | C | signed off |"
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for name, r in cells.items():
        ran = {t: not (r.get("layout_error") or r[t].get("not_run")) for t in TERMS}
        terms = [(drc(r), ran["drc"]), ("match" if r["lvs"].get("match") else "MISMATCH", ran["lvs"]),
                 (r["pex"].get("r"), ran["pex"]), (r["pex"].get("c"), ran["pex"])]
        lines.append(f"| {name} | {r.get('kind')} | {sizes(r)} | {r.get('fingers') or '-'} | "
                     + " | ".join(str(x) if ok else "-" for x, ok in terms)
                     + f" | {'yes' if r.get('signed_off') else 'NO: ' + '; '.join(r.get('reasons', []))} |")
    return lines
