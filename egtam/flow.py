"""The build: description -> every block drawn and signed off -> benches -> spec.

Each block the description names (`[tile] blocks`, egtam.blocks) is drawn and
signed off first, every cell of it alone (DRC with antenna rules, LVS with
sizes, R+C extraction: egtam.signoff.cells), all blocks side by side; the
first failure stops the build before any bench runs, naming the block, the
cell and the verdict. Then each block's benches run (the core: pre- and
post-layout, T_off centring with its redraws). The planted faults are no
part of the build: tests/plant.py applies each one, a patch, to a copy of
the project and records its verdicts in the build folder (faults.json).

Everything goes into <out>.partial/ and is renamed to <out>/ only when every
step passed, so a build folder never holds a half-made tile: a failed build
is kept whole as <out>.failed/ (with summary.json saying why), or, when it
failed before anything of it was signed off, removed. A bad description
stops before any folder is made. The description the layout was finally
drawn from (with the centred T_off knob) is written to <out>/<tile>.toml.

Per block <b>: <out>/<b>/layout/<cell>.gds (.cdl, .spice, .layout.json) for
each of its cells and <out>/<b>/layout/<cell>/{drc,lvs,pex}/ for its runs; a
redraw of the core goes to <out>/ta_core/layout_centred<k>/ alike.

Figures for the spec table are gathered in measurements.json as
{measure: {column: value}}, columns <corner>_<pre|post>[_<variant>] (spec/table.toml).
"""
import dataclasses
import json
import shutil
import subprocess
import time
from pathlib import Path

from egtam import blocks, description, kit, scope, spec
from egtam.signoff import cells as signoff_cells

ROOT = Path(__file__).resolve().parent.parent


class SignoffError(RuntimeError):
    pass


def _step(log, name, fn, *a, **kw):
    t0 = time.monotonic()
    out = fn(*a, **kw)
    log[name] = round(log.get(name, 0) + time.monotonic() - t0, 1)
    print(f"[egtam] {name}: {round(time.monotonic() - t0, 1)} s", flush=True)
    return out


def commit():
    """The commit the build's code is at, for the reports that name their run:
    its hash, and whether tracked files differ from it."""
    def git(*a):
        p = subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
        return p.stdout.strip() if p.returncode == 0 else None
    head = git("rev-parse", "--short=12", "HEAD")
    if head is None:
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def _design(desc_path):
    """The description's path as a report names it: relative to the repo when it lies in it."""
    p = Path(desc_path).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else p.name


def block_names(desc, only=None):
    """The blocks to build: the description's, or `only` among them."""
    names = list(desc["tile"]["blocks"])
    if only is not None and only not in names:
        raise description.DescriptionError("--block", [("--block", only, f"the description names the blocks "
                                                                          f"{', '.join(names)}")])
    return names if only is None else [only]


def signoff(desc_path, names, part, workers, times):
    """Every cell of every block drawn and signed off; SignoffError at the first failure."""
    items = [signoff_cells.Item(b, desc_path, part / b / "layout") for b in names]
    signed = _step(times, "signoff", signoff_cells.signoff, items, workers)
    return signed, block_failures(signed)


def block_failures(signed):
    """{block: its failing cells' reasons} of a sign-off: what failed, not
    what was cancelled after it."""
    failed = {b: scope.block_misses(dict(cells={n: r for n, r in c.items() if r["reasons"] != [scope.NOT_RUN]}))
              for b, c in signed.items()}
    return {b: m for b, m in failed.items() if m and m != [scope.NOT_BUILT]}


def _resign(block, part_desc, workers, times, kept):
    """A block's own cell drawn again from a changed description (the core's
    centring): (desc, folder) -> its sign-off result; SignoffError when it
    fails, naming where the build keeps it (`kept`: the build's .failed folder)."""
    def resign(desc, folder):
        folder.mkdir(parents=True, exist_ok=True)
        dpath = folder / part_desc.name
        dpath.write_text(description.dumps(desc))
        name = blocks.module(block).cells(desc)[0].name
        got = _step(times, "signoff", signoff_cells.signoff,
                    [signoff_cells.Item(block, dpath, folder, [name])], workers)[block]
        if not got[name]["signed_off"]:
            why = {block: scope.block_misses(dict(cells=got))}
            raise SignoffError(_failed_text(desc["tile"]["name"], why, kept / folder.relative_to(part_desc.parent)))
        return got[name]
    return resign


def _failed_text(tile, failed, where):
    lines = [f"block {b}, {m}" for b, ms in failed.items() for m in ms]
    return f"{tile}: sign-off failed (outputs kept in {where}):\n  " + "\n  ".join(lines)


def build(desc_path, out=None, workers=None, short=True, only=None, layout_only=False):
    """Build the tile of `desc_path` into `out` (default build/<tile>): every
    block (or `only`) signed off, then, unless layout_only, benched. Returns
    the summary; SignoffError (outputs kept in <out>.failed) when a block fails."""
    from egtam.bench import runner
    desc = description.load(desc_path)          # raises before anything is written
    names = block_names(desc, only)
    kit.check()                                  # kit files and tools, before anything is written
    tile = desc["tile"]["name"]
    out = Path(out or ROOT / "build" / tile).resolve()
    part = out.with_name(out.name + ".partial")
    shutil.rmtree(part, ignore_errors=True)
    part.mkdir(parents=True)
    workers = max(1, workers or kit.cores())
    runner.set_slots(workers)       # the pre- and post-layout benches share the cores
    times, clock = {}, (time.monotonic(), runner.cpu_used(), workers)
    print(f"[egtam] {tile}: blocks {', '.join(names)}; "
          f"{'layout and sign-off only' if layout_only else ('short' if short else 'full') + ' form'} "
          f"on {workers} workers", flush=True)
    run = dict(tile=tile, design=_design(desc_path), commit=commit(),
               form="layout" if layout_only else "short" if short else "full", times_s=times,
               blocks={b: dict(kind=b) for b in names}, only=only, kept=out.with_name(out.name + ".failed"))
    try:
        dpath = part / f"{tile}.toml"
        dpath.write_text(description.dumps(desc))
        signed, failed = signoff(dpath, names, part, workers, times)
        for b in names:
            run["blocks"][b]["cells"] = signed[b]
        if failed:
            raise SignoffError(_failed_text(tile, failed, run["kept"]))
        if not layout_only:
            _benches(run, desc, names, part, workers, short, times, dpath)
    except BaseException:
        _keep_failed(run, part, out)
        raise
    return _finish(run, part, out, clock)


def _benches(run, desc, names, part, workers, short, times, dpath):
    """Each block's benches; fills run."""
    results, kept = {}, run["kept"]
    step = lambda name, fn, *a, **kw: _step(times, name, fn, *a, **kw)  # noqa: E731
    for b in names:
        results[b] = blocks.module(b).benches(desc, run["blocks"][b]["cells"], part / b, workers, short, step,
                                              _resign(b, dpath, workers, times, kept))
    final = next((r["desc"] for r in results.values() if r.get("desc")), desc)
    run["desc"] = final
    run["measurements"] = measurements(names, results)
    for b in names:
        # a block's benches may have redrawn cells of it (the core's centring): those stand
        run["blocks"][b]["cells"].update(results[b].get("cells", {}))
        run["blocks"][b].update(blocks.module(b).summary(final, results[b]))


def measurements(names, results):
    """The spec table's figures of every block, one namespace: a measure two
    blocks both give is refused (rows name their block and their measure)."""
    m = {}
    for b in names:
        for k, cols in blocks.module(b).measurements(results[b]).items():
            if k in m:
                raise ValueError(f"block {b}: measure {k} is another block's too")
            m[k] = cols
    return m


def runtime(clock):
    """Wall time since the build started, ngspice CPU seconds in it, and the
    parallel efficiency: CPU over wall times workers (1.0: every worker busy
    with ngspice all the time)."""
    from egtam.bench import runner
    t0, (cpu0, n0), workers = clock
    wall = time.monotonic() - t0
    cpu, n = runner.cpu_used()
    return dict(wall_s=round(wall, 1), ngspice_cpu_s=round(cpu - cpu0, 1), ngspice_runs=n - n0,
                workers=workers, efficiency=round((cpu - cpu0) / (wall * workers), 3))


def _on_disk(run):
    """summary.json's content: all but the description and where a failed build is kept."""
    return {k: v for k, v in run.items() if k not in ("desc", "kept")}


def _keep_failed(run, part, out):
    """A build that stopped: kept whole as <out>.failed with its summary, or
    removed when nothing of it was signed off."""
    failed = out.with_name(out.name + ".failed")
    shutil.rmtree(failed, ignore_errors=True)
    if not part.exists():
        return
    if not any(b.get("cells") for b in run["blocks"].values()):
        shutil.rmtree(part, ignore_errors=True)
        return
    run = _moved(dict(run, failed=True), part.resolve(), failed.resolve())
    (part / "summary.json").write_text(json.dumps(_on_disk(run), indent=1, default=str))
    (part / "measurements.json").write_text("{}\n")
    part.rename(failed)


def _finish(run, part, out, clock):
    if "desc" in run:
        (part / f"{run['tile']}.toml").write_text(description.dumps(run["desc"]))
    run["runtime"] = runtime(clock)
    m = run.get("measurements", {})
    (part / "measurements.json").write_text(json.dumps(m, indent=1))
    # every path the results hold names the folder the build ends in, not .partial
    summary = _moved(run, part.resolve(), out.resolve())
    (part / "summary.json").write_text(json.dumps(_on_disk(summary), indent=1, default=str))
    shutil.rmtree(out, ignore_errors=True)
    shutil.rmtree(out.with_name(out.name + ".failed"), ignore_errors=True)
    part.rename(out)
    return summary


def _moved(v, old, new):
    """`v` (dicts, lists, paths, path strings, DrcResult / LvsResult) with
    every path under `old` pointing under `new` instead."""
    if isinstance(v, (Path, str)) and Path(v).is_absolute() and Path(v).is_relative_to(old):
        return type(v)(new / Path(v).relative_to(old))
    if isinstance(v, dict):
        return {k: _moved(x, old, new) for k, x in v.items()}
    if isinstance(v, list):
        return [_moved(x, old, new) for x in v]
    if dataclasses.is_dataclass(v) and not isinstance(v, type):
        return dataclasses.replace(v, **{f.name: _moved(getattr(v, f.name), old, new)
                                         for f in dataclasses.fields(v)})
    return v


def report(out):
    """Print each block's sign-off and figures, the spec table and the unmet
    list of a build, per block; return the CI problems."""
    out = Path(out)
    if not (out / "summary.json").exists():
        print(f"[egtam] no build in {out} (no summary.json): every row is unmeasured, nothing is built")
        return spec.report({}) + ["no build"]
    s = json.loads((out / "summary.json").read_text())
    print(f"[egtam] {s['tile']} ({s['form']} form{', FAILED' if s.get('failed') else ''}, "
          f"{s.get('design', 'an unnamed description')} at commit {s.get('commit', 'unknown')}): "
          f"blocks {', '.join(s['blocks'])}")
    for b, sb in s["blocks"].items():
        cells = sb.get("cells") or {}
        ok = sum(bool(r.get("signed_off")) for r in cells.values())
        print(f"[egtam] block {b}: {ok} of {len(cells)} cells signed off alone")
        for line in blocks.module(b).report_lines(sb):
            print(f"[egtam]   {line}")
    print("[egtam] step times (s): " + ", ".join(f"{k} {v}" for k, v in s["times_s"].items()))
    r = s.get("runtime")
    if r:
        print(f"[egtam] {s['form']} form: {r['wall_s']:.0f} s wall on {r['workers']} workers, "
              f"{r['ngspice_runs']} ngspice runs, {r['ngspice_cpu_s']:.0f} CPU s, "
              f"parallel efficiency {r['efficiency']:.2f}")
    if s["form"] == "layout":
        print("[egtam] layout and sign-off only: no bench ran, no row is held")
        return [f"block {b} not signed off: {why}" for b, why in spec.unsigned_blocks(s).items()]
    m = json.loads((out / "measurements.json").read_text()) if (out / "measurements.json").exists() else {}
    return spec.report(m, s, out / "spec_table.md", form=s["form"], build=out)
