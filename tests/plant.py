"""The planted faults: each is a patch under tests/faults/ that this applies
to a copy of the project, never to the product, and then checks the copy
as the flow checks the design: its layout drawn and run through the kit's
DRC or LVS, or its circuit benched and its own figure held against its row
of the specification table (egtam.spec.fault_verdict).

A patch's first line says it is a deliberate test bug; the lines after it
say what it breaks, then give its keys, one per line, before its diff:

  target: BLOCK/CELL     a layout fault: a cell drawn from the copy and checked
                         (one line per cell)
  check: drc | lvs       the check that must catch it
  expect: mismatch | match | RULE COUNT[, RULE COUNT]
                         what that check must say: LVS refuses (mismatch) or
                         accepts (match); DRC finds exactly these rules
  control: yes           the same change without the fault: the check must pass
or
  row: ROW_ID            a circuit fault: the row of spec/table.toml it must break
  at: COLUMN[, COLUMN]   where its own figure is measured (before extraction)

python3 tests/plant.py BUILD [--workers N] applies every patch of
tests/faults/ (one fixed list, all of it, every run), and each circuit fault
of INSIDE, each to a copy of its own under BUILD/faults/, runs their checks
side by side, prints a line per fault, writes BUILD/faults.json (egtam.scope
reads it) and exits 1 unless every fault is caught, every control passes and
every fault of INSIDE is judged not caught.

A circuit fault's figure is taken as its row takes the design's: at the trim
code the build's benches took at its corner (BUILD/summary.json), in the
build's form, on the same seeds as the design's own Monte Carlo there
(BUILD/ta_core/bench_pre/results.json: 32 at tt/27 in the short form, 120 in
the full one, egtam.bench.core's SHORT and FULL). The design's own offsets on
those seeds give the interval its figure spreads over by sampling, which
must lie within the row for the verdict to be decided (spec.fault_verdict).
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
LAYOUT_KEYS, CIRCUIT_KEYS = {"target", "check", "expect", "control"}, {"row", "at"}
MC_MEASURES = {"offset_rms_ps": "rms_ps", "offset_sigma_ps": "sigma_ps", "offset_mean_ps": "mean_ps"}
# circuit faults too small to break their row, judged as the planted ones and
# wanted "not caught": the fault judge's case just inside its limit (a copy of
# the shared case c-fault-too-small, held identical by tests/test_shared_cases.py)
INSIDE = (ROOT / "tests" / "fixtures" / "c-fault-too-small" / "ta_core_nand_1p02.patch",)


class PlantError(RuntimeError):
    pass


def faults():
    """The fixed list: every patch of tests/faults/, by name."""
    return sorted(FAULTS.glob("*.patch"))


def header(patch):
    """The patch's keys ({key: [values]}); PlantError naming the patch and what is wrong."""
    lines = Path(patch).read_text().splitlines()
    if not lines or "DELIBERATE TEST BUG" not in lines[0]:
        raise PlantError(f"{Path(patch).name}: its first line must say it is a DELIBERATE TEST BUG")
    head = lines[:next((k for k, ln in enumerate(lines) if ln.startswith("diff --git ")), None) or 0]
    if not head:
        raise PlantError(f"{Path(patch).name}: no diff")
    keys = {}
    for ln in head[1:]:
        m = re.fullmatch(r"(\w+): (.+)", ln.strip())
        if m and m.group(1) in LAYOUT_KEYS | CIRCUIT_KEYS:
            keys.setdefault(m.group(1), []).append(m.group(2).strip())
    kind = "layout" if "target" in keys else "circuit"
    need = {"target", "check", "expect"} if kind == "layout" else CIRCUIT_KEYS
    wrong = sorted(need - set(keys)) + sorted(set(keys) - (LAYOUT_KEYS if kind == "layout" else CIRCUIT_KEYS))
    if wrong:
        raise PlantError(f"{Path(patch).name}: a {kind} fault needs the keys {sorted(need)}; "
                         f"missing or out of place: {wrong}")
    if kind == "layout" and keys["check"][0] not in ("drc", "lvs"):
        raise PlantError(f"{Path(patch).name}: check: {keys['check'][0]!r}: must be drc or lvs")
    bad = [t for t in keys.get("target", []) if not re.fullmatch(r"\w+/\w+", t)]
    if bad:
        raise PlantError(f"{Path(patch).name}: target {bad}: must be BLOCK/CELL")
    return dict(keys, kind=kind)


def expected_drc(text):
    """'M3.b 1, Act.a 2' -> {'M3.b': 1, 'Act.a': 2}"""
    out = {}
    for part in text.split(","):
        m = re.fullmatch(r"\s*(\S+)\s+(\d+)\s*", part)
        if not m:
            raise PlantError(f"expect: {text!r}: a DRC fault expects 'RULE COUNT, ...'")
        out[m.group(1)] = int(m.group(2))
    return out


# ---------------------------------------------------------------- the copy
def copy_project(dst):
    """The project's files (tracked, and new ones not ignored) copied into `dst`."""
    ls = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                        capture_output=True, check=True).stdout.decode()
    shutil.rmtree(dst, ignore_errors=True)
    for rel in filter(None, ls.split("\0")):
        if (ROOT / rel).is_file():
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / rel, dst / rel)


def apply(patch, dst, context=None):
    """Apply `patch` to the copy `dst` alone, and check that it changed every
    file it names. The copy is made a repository of its own first: run in a
    folder of the project's own repository (a relative build folder), git
    applies paths from that repository's top and skips, without a word, those
    outside the folder. `context`: the lines of each hunk's context that must
    still match, for a patch written against an older commit (default: all)."""
    dst = Path(dst).resolve()
    if not (dst / ".git").exists():
        subprocess.run(["git", "init", "-q"], cwd=dst, check=True, capture_output=True)
    loose = [] if context is None else [f"-C{context}"]
    names = re.findall(r"^\+\+\+ b/(\S+)", Path(patch).read_text(), re.M)
    before = {n: (dst / n).read_bytes() if (dst / n).is_file() else None for n in names}
    for args in (["--check"], []):
        p = subprocess.run(["git", "apply", *loose, *args, str(Path(patch).resolve())], cwd=dst,
                           capture_output=True, text=True)
        if p.returncode:
            raise PlantError(f"{Path(patch).name} does not apply to a copy of the project: {p.stderr.strip()}")
    same = [n for n in names if (dst / n).is_file() and (dst / n).read_bytes() == before[n]]
    if not names or same:
        raise PlantError(f"{Path(patch).name} changed nothing in the copy: {same or 'it names no file'}")


# ---------------------------------------------------------------- the checks (run inside the copy)
def _layout_in_copy(copy, block, cell, check, out):
    from egtam import tiler
    from egtam.signoff import drc, lvs
    gds = tiler.build_layout(copy / "designs" / "core.toml", out, block, [cell])[cell]
    if check == "lvs":
        # LVS refuses a layout whose views are missing: a fault caught by that would be caught
        # by the copy's drawing, not by the fault, so the copy must have drawn every one
        missing = [f.name for f in [gds.with_suffix(".cdl"), *lvs.beside(gds).values()] if not f.is_file()]
        if missing:
            raise PlantError(f"{block}/{cell}: the copy's drawing wrote no {', '.join(missing)} beside its GDS")
        r = lvs.run(gds, gds.with_suffix(".cdl"), cell, out / "lvs")
        return dict(verdict=None if r.log_match is None else r.match, said=f"LVS: {r.summary}",
                    log_match=r.log_match, count_diff=r.count_diff, port_diff=r.port_diff,
                    extracted=str(r.extracted))
    r = drc.run(gds, cell, out / "drc")
    return dict(verdict=r.clean, said=r.summary(), violations=dict(r.violations))


def _circuit_in_copy(copy, measure, col, code, out, workers, form, seeds):
    """The copy's own figure `measure` at column `col` (before extraction), the
    core at `code`, as the build's `form` takes the design's there: its sweep,
    or its Monte Carlo on seeds 1 to `seeds` (the design's own count)."""
    from egtam import description
    from egtam.bench import core as bench, decks, netlists_from_description, runner
    from egtam.blocks import ta_core
    ck, tag = col.rsplit("_", 1)
    if tag != "pre":
        raise PlantError(f"{col}: a circuit fault is measured before extraction (a _pre column)")
    if measure in MC_MEASURES and not seeds:
        raise PlantError(f"{col}: the build's design has no Monte Carlo there: no seeds to take")
    cfg = {"short": bench.SHORT, "full": bench.FULL}[form]
    desc = description.load(copy / "designs" / "core.toml")
    duts = netlists_from_description(desc, out / "netlists", {"td": None}, code=code)
    edge = ta_core.out_edge(desc)
    if measure in MC_MEASURES:
        mc = bench.monte_carlo(duts, {ck: seeds}, out, workers, edge, {"td": bench.probes_for(*duts["td"])})
        o = mc["td"][ck]
        return dict(value=o[MC_MEASURES[measure]], seeds=o["seeds"], how=f"{o['n']} seeds, {o['lost']} lost")
    jobs, parts = bench.sweep_jobs(*duts["td"], decks.corner(ck), cfg["t_in_ps"], out / "sweep",
                                   cfg["events_per_deck"], repeat_zero=True)
    s = bench.sweep_result(parts, runner.run_many(jobs, workers), edge)
    fails = s["failures"]
    return dict(value=ta_core.sweep_figures(s)[measure],
                how=f"sweep of {len(s['points'])} points" + (f", its transfer failed: {len(fails)} failures, "
                                                             f"first {fails[0]}" if fails else ", clean"))


def in_copy(a):
    """Entry of the check's own process: the copy's egtam, not the project's."""
    copy = Path(a.copy).resolve()
    sys.path.insert(0, str(copy))
    import egtam
    if Path(egtam.__file__).resolve().parent.parent != copy:
        raise PlantError(f"imported {egtam.__file__}, not the copy's egtam")
    from egtam.bench import runner
    runner.set_slots(a.workers)
    out = Path(a.out)
    if a.target:
        block, cell = a.target.split("/")
        res = _layout_in_copy(copy, block, cell, a.check, out)
    else:
        res = _circuit_in_copy(copy, a.measure, a.column, a.code, out, a.workers, a.form, a.seeds)
    (out / "verdict.json").write_text(json.dumps(res, default=str))


# ---------------------------------------------------------------- one fault, and all of them
def _job(patch, copy, out, workers, **kw):
    """One check of a fault in its own process; its result, or why it gave none."""
    out.mkdir(parents=True, exist_ok=True)
    (out / "verdict.json").unlink(missing_ok=True)
    args = [f"--{k}={v}" for k, v in kw.items() if v is not None]
    p = subprocess.run([sys.executable, __file__, "--in-copy", str(copy), "--out", str(out),
                        f"--workers={workers}", *args], capture_output=True, text=True)
    if p.returncode or not (out / "verdict.json").is_file():
        return dict(error=f"{patch.name}: the check gave no verdict (exit {p.returncode}): "
                          f"{(p.stdout + p.stderr).strip()[-1500:]}")
    return json.loads((out / "verdict.json").read_text())


def _layout_verdict(h, res):
    """(caught, ok) of one layout target: caught when the check refused it;
    ok when it said what the fault expects."""
    if "error" in res or res["verdict"] is None:
        return False, False
    caught = not res["verdict"]
    if h["check"][0] == "drc":
        return caught, res["violations"] == expected_drc(h["expect"][0])
    return caught, caught is (h["expect"][0] == "mismatch")


def _design_at(measure, col, res, design):
    """(lo, hi, figure) of the fault-free design on the fault's own seeds at
    `col`: its figure and the 95 % interval its sampling spreads over
    (egtam.bench.stats: chi-square for the RMS); a sweep's figure, with no
    sampling, is both ends. None when the build lacks a seed the fault ran."""
    from egtam.bench import stats
    if measure not in MC_MEASURES:
        v = design["figures"].get(measure, {}).get(col)
        return (v, v, v)
    samples = design["mc"].get(col.rsplit("_", 1)[0], {}).get("samples", {})
    offs = [samples.get(str(k), {}).get("offset_ps") for k in res.get("seeds") or []]
    if not offs or None in offs:
        return None
    key = MC_MEASURES[measure]
    o = stats.offset_stats(offs)
    return o[key.replace("_ps", "_lo_ps")], o[key.replace("_ps", "_hi_ps")], o[key]


def _span(b):
    """The design's figure and its interval, in words."""
    if b is None or b[2] is None:
        return "not measured"
    return f"{b[2]:.3g}" + ("" if b[0] == b[1] else f" (95 %: {b[0]:.3g} to {b[1]:.3g})")


def _circuit_record(name, h, results, design, inside):
    """A circuit fault's record: its own figures against its row, the design's
    on the same seeds beside them; wanted caught, or not caught when `inside`."""
    from egtam import spec
    row = next((r for r in spec.load_table() if r["id"] == h["row"][0]), None)
    if row is None:
        return dict(check=f"row {h['row'][0]}", caught=False, ok=False, said=f"no row {h['row'][0]}")
    errs = [r["error"] for r in results.values() if "error" in r]
    good = {c: r for c, r in results.items() if "error" not in r}
    own = {c: r.get("value") for c, r in good.items()}
    base = {c: _design_at(row["measure"], c, r, design) for c, r in good.items()}
    caught, said = spec.fault_verdict(row, own, name, {c: b and b[:2] for c, b in base.items()})
    how = "; ".join(f"{c}: {r['how']} at trim code {design['codes'].get(c.rsplit('_', 1)[0])}, "
                    f"the fault-free design alike {_span(base[c])}" for c, r in good.items())
    verdict = "error" if errs else {True: "caught", False: "not caught"}.get(
        caught, "no figure" if said.startswith("no figure") else "undecided")
    return dict(check=f"row {row['id']}", caught=caught is True and not errs, verdict=verdict,
                ok=verdict == ("not caught" if inside else "caught"), inside=inside,
                said="; ".join(errs + [f"{said} ({how})"]), figures=own, design=base)


def _record(patch, h, results, design):
    """The fault's record from its targets' results."""
    if h["kind"] == "circuit":
        return _circuit_record(patch.stem, h, results, design, patch in INSIDE)
    verdicts = {t: _layout_verdict(h, r) for t, r in results.items()}
    said = "; ".join(f"{t}: {r.get('error') or r['said']}" for t, r in results.items())
    control = h.get("control", ["no"])[0] == "yes"
    return dict(check=h["check"][0], control=control, expect=h["expect"][0],
                caught=all(c for c, _ in verdicts.values()), ok=all(ok for _, ok in verdicts.values()),
                said=said, targets=results)


def _design(build):
    """What the build's design took before extraction, so that a circuit fault
    is taken alike: its form, its trim code per corner (none: an untrimmed
    core), its Monte Carlo per corner (the seeds and each one's offset) and
    its figures per column."""
    build = Path(build)
    s = json.loads((build / "summary.json").read_text())
    tr = s["blocks"].get("ta_core", {}).get("trim") or {}
    pre = json.loads((build / "ta_core" / "bench_pre" / "results.json").read_text())
    return dict(form=pre["form"], codes={c: v["code"] for c, v in tr.get("chosen", {}).items()},
                mc=pre.get("offset_mc", {}).get("td", {}),
                figures=json.loads((build / "measurements.json").read_text()))


def _circuit_jobs(p, h, design):
    """One check per column of a circuit fault, each as the design was taken there."""
    out = []
    for c in (c.strip() for v in h["at"] for c in v.split(",")):
        ck, measure = c.rsplit("_", 1)[0], _measure(h)
        seeds = len(design["mc"].get(ck, {}).get("seeds", [])) if measure in MC_MEASURES else None
        out.append((p, c, dict(measure=measure, column=c, code=design["codes"].get(ck), form=design["form"],
                               seeds=seeds)))
    return out


def run(build, workers=None):
    """Every fault of the fixed list and of INSIDE, each on a copy of its own; {fault: record}, written to
    BUILD/faults.json."""
    build = Path(build).resolve()
    workers = max(1, workers or os.cpu_count())
    heads = {p: header(p) for p in faults() + list(INSIDE)}
    design, jobs = _design(build), []
    for p, h in heads.items():
        copy = build / "faults" / p.stem / "project"
        copy_project(copy)
        apply(p, copy)
        if h["kind"] == "layout":
            jobs += [(p, t, dict(target=t, check=h["check"][0])) for t in h["target"]]
        else:
            jobs += _circuit_jobs(p, h, design)
    t0 = time.monotonic()
    # the Monte Carlo faults first: the longest
    jobs.sort(key=lambda j: "measure" not in j[2])
    results = {p: {} for p in heads}
    with ThreadPoolExecutor(workers) as ex:
        futs = {ex.submit(_job, p, build / "faults" / p.stem / "project",
                          build / "faults" / p.stem / t.replace("/", "_"), 1, **kw): (p, t) for p, t, kw in jobs}
        for k, f in enumerate(as_completed(futs), 1):
            p, t = futs[f]
            results[p][t] = f.result()
            print(f"[plant] {k}/{len(jobs)} checks done: {p.stem} {t} ({time.monotonic() - t0:.0f} s)", flush=True)
    # each fault's targets in its patch's order, whatever order they ended in
    results = {p: {t: results[p][t] for q, t, _ in jobs if q == p} for p in heads}
    records = {p.stem: _record(p, heads[p], results[p], design) for p in heads}
    for n, v in records.items():
        mark = "as wanted" if v["ok"] else "NOT AS WANTED"
        said = v.get("verdict") or ("caught" if v["caught"] else "passed")
        print(f"[plant] {n}: {said} by {v['check']}, {mark}: {v['said']}", flush=True)
    print(f"[plant] {len(records)} faults, {len(jobs)} checks in {time.monotonic() - t0:.0f} s on {workers} workers",
          flush=True)
    (build / "faults.json").write_text(json.dumps(records, indent=1, default=str))
    return records


def _measure(h):
    from egtam import spec
    row = next((r for r in spec.load_table() if r["id"] == h["row"][0]), None)
    if row is None:
        raise PlantError(f"row: {h['row'][0]!r}: no such row in spec/table.toml")
    return row["measure"]


def main(argv):
    ap = argparse.ArgumentParser(prog="tests/plant.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("build", nargs="?")
    ap.add_argument("--workers", type=int)
    for k in ("in-copy", "out", "target", "check", "measure", "column", "form"):
        ap.add_argument(f"--{k}")
    ap.add_argument("--code", type=int)
    ap.add_argument("--seeds", type=int)
    a = ap.parse_args(argv)
    if a.in_copy:
        a.copy = a.in_copy
        in_copy(a)
        return 0
    sys.path.insert(0, str(ROOT))
    from egtam import kit
    try:
        kit.check()             # before any copy is made
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 3
    records = run(a.build, a.workers)
    return 0 if all(v["ok"] for v in records.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
