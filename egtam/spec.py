"""Hold every measured figure against the specification table, and the
build against everything the specification names.

spec/table.toml holds the binding rows (and design rows of blocks);
spec/scope.toml every leaf cell, block, bench, view, stretch row, planted
fault and "Next" item (egtam.scope); spec/unmet.txt is the one list of what
is not yet met or built. That list must be exactly what the build shows in
both directions: an unlisted miss fails CI, and so does a listed entry the
build now proves. A block that is not signed off has none of its rows met.
spec/RELEASED may exist only while the list is empty, or holds only rows
that spec/out_of_reach.toml shows out of reach (analysis and three recorded
attempts).
"""
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from egtam import scope

SPEC_DIR = Path(__file__).resolve().parent.parent / "spec"
# the specification, beside the clone as CI has it
MISSION = SPEC_DIR.parent.parent / "shared" / "mission.md"
# the specification's unit -> the row's unit: the factor between them
UNIT_SCALE = {("", ""): 1.0, ("%", "%"): 1.0, ("ps", "ps"): 1.0, ("mA", "uA"): 1e3, ("mm²", "um2"): 1e6}
LIMIT_KINDS = ("min", "max", "max_abs")
ROW_KEYS = {"block", "id", "spec_line", "confirmed", "what", "spec_figure", "measure", "unit", "at", "at_full",
            "target", *LIMIT_KINDS}
# a measurements key that is no measure: {column: why no figure stands there}
WHY_KEY = "why_not_measured"
ATTEMPTS_MIN = 3          # a row shown out of reach: three recorded attempts
ANALYSIS_MIN_CHARS = 80   # and the analysis that shows why, not a word


class TableError(ValueError):
    pass


def load_table(path=SPEC_DIR / "table.toml"):
    """The rows, each with known keys only and one limit."""
    with open(path, "rb") as f:
        rows = tomllib.load(f)["row"]
    bad = [f"row {r.get('id')}: {k}: unknown key (allowed: {', '.join(sorted(ROW_KEYS))})"
           for r in rows for k in r if k not in ROW_KEYS]
    if bad:
        raise TableError(f"{path}:\n  " + "\n  ".join(bad))
    for r in rows:
        limit_of(r)
    return rows


def limit_of(row):
    """(kind, value) of a row's one limit."""
    kinds = [k for k in LIMIT_KINDS if k in row]
    if len(kinds) != 1:
        raise TableError(f"row {row.get('id')}: needs exactly one of {', '.join(LIMIT_KINDS)}, has {kinds}")
    return kinds[0], row[kinds[0]]


# the specification's sign -> the limit kinds it can mean (a range "+-25 ps" is a minimum)
KIND_OF_SIGN = {"≥": ("min",), "≤": ("max",), "±": ("min", "max_abs")}


def spec_rows(text):
    """The specification's binding rows as (line, figure, unit, sign): the
    figure is the last one on its line ("gain error <= 10 %: +-25 ps" -> 25, ps, +-)."""
    block = text.split("Binding rows", 1)[1].split("Release 0.1 passes", 1)[0]
    out = []
    for ln in block.splitlines():
        ln = ln.lstrip("> ").strip()
        m = re.findall(r"([≥≤±])\s*([0-9.]+)\s*(ps|mA|mm²|%)?", ln)
        if ln.startswith("- ") and m:
            out.append((ln, float(m[-1][1]), m[-1][2], m[-1][0]))
    return out


def looser(kind, lim, want):
    """A limit that lets through more than the specification's figure, by any amount."""
    tight = want * 1e-12
    return lim < want - tight if kind == "min" else lim > want + tight


def eased_misses(rows, spec):
    """Rows that do not hold the specification's row as it is written: a limit
    looser than its figure by any amount (a tighter one is the designer's
    choice), the wrong kind of limit or unit, the figure not printed beside
    it; and specification rows that no row holds."""
    out = []
    for b in spec:
        if not any(r.get("spec_line") and r["spec_line"] in b[0] for r in rows):
            out.append(f"specification row '{b[0]}' is held by no row of the table")
    for row in (r for r in rows if r.get("spec_line")):
        hits = [b for b in spec if row["spec_line"] in b[0]]
        if len(hits) != 1:
            out.append(f"{row['id']}: spec_line '{row['spec_line']}' names {len(hits)} specification rows, not one")
            continue
        _, number, unit, sign = hits[0]
        kind, lim = limit_of(row)
        if kind not in KIND_OF_SIGN[sign]:
            out.append(f"{row['id']}: a {kind} limit for the specification's '{sign}'")
        scale = UNIT_SCALE.get((unit or "", row.get("unit", "")))
        if scale is None:
            out.append(f"{row['id']}: unit '{row.get('unit')}' against the specification's '{unit}'")
            continue
        if f"{number:g}" not in row.get("spec_figure", ""):
            out.append(f"{row['id']}: the specification's figure {number:g} is not printed beside it "
                       f"({row.get('spec_figure')!r})")
        if looser(kind, lim, number * scale):
            out.append(f"{row['id']}: {kind} {lim:g} is looser than the specification's {number * scale:g}")
    return out


def load_unmet(path=SPEC_DIR / "unmet.txt"):
    """Ids, one per line; text after '#' is the reason."""
    out = {}
    if Path(path).exists():
        for ln in Path(path).read_text().splitlines():
            rid, _, why = ln.partition("#")
            if rid.strip():
                out[rid.strip()] = why.strip()
    return out


def _passes(row, v):
    if not scope.measured(v):
        return False
    kind, lim = limit_of(row)
    return {"min": v >= lim, "max": v <= lim, "max_abs": abs(v) <= lim}[kind]


def worst(row, cols):
    """(column, value) nearest to failing its limit: the smallest for a `min`
    row, the largest for `max`, the largest magnitude for `max_abs`; a column
    not measured or failed (None, NaN) is the worst of all."""
    if not cols:
        return None, None
    bad = [(c, v) for c, v in cols.items() if not scope.measured(v)]
    if bad:
        return bad[0]
    kind = limit_of(row)[0]
    if kind == "min":
        return min(cols.items(), key=lambda cv: cv[1])
    if kind == "max":
        return max(cols.items(), key=lambda cv: cv[1])
    return max(cols.items(), key=lambda cv: abs(cv[1]))


def limit_text(row):
    kind, lim = limit_of(row)
    sym = {"min": ">=", "max": "<=", "max_abs": "|x| <="}[kind]
    return f"{sym} {lim:g} {row.get('unit', '')}".strip()


def columns(row, form="short"):
    """The columns a row must be measured at: `at` in either form, and
    `at_full` as well in the full form (`make`), which runs every corner."""
    if form not in ("short", "full"):
        raise ValueError(f"form '{form}': expected short or full")
    return list(row["at"]) + (list(row.get("at_full", [])) if form == "full" else [])


def _why(row, misses, unsigned, reasons=None):
    """Why a row is unmet; `reasons` {column: why it has no figure} (a block's
    measurements' "why_not_measured") words a column left unmeasured."""
    if unsigned:
        return f"block {row['block']} not signed off: {unsigned}"
    parts = []
    reasons = reasons or {}
    for col, v in misses:
        none = f"not measured ({reasons[col]})" if col in reasons else "not measured"
        parts.append(f"{col}: {none if v is None else 'failed' if not scope.measured(v) else f'{v:.4g}'}")
    return f"{'; '.join(parts)} (limit {limit_text(row)})"


def evaluate(measurements, rows=None, form="short", unsigned=None):
    """Per row: values at each required column of the form, the columns that
    miss, met/unmet and why. `unsigned` {block: what keeps it from sign-off}:
    no row of such a block is met, whatever its figures."""
    rows = load_table() if rows is None else rows
    unsigned = unsigned or {}
    out = []
    for r in rows:
        vals = measurements.get(r["measure"], {})
        cols = {c: vals.get(c) for c in columns(r, form)}
        extra = {c: v for c, v in vals.items() if c not in cols}  # measured, not binding
        misses = [(c, v) for c, v in cols.items() if not _passes(r, v)]
        blocked = unsigned.get(r["block"])
        met = not misses and not blocked
        out.append(dict(row=r, cols=cols, extra=extra, misses=misses, met=met, worst=worst(r, cols),
                        why=None if met else _why(r, misses, blocked, measurements.get(WHY_KEY))))
    return out


def _fmt(v):
    if v is None:
        return "not measured"
    if isinstance(v, float) and math.isnan(v):
        return "failed"
    return f"{v:.3g}"


def table_markdown(results):
    lines = ["| block | row | what | the specification | limit | worst (column) | measured (column: value) | status |",
             "|---|---|---|---|---|---|---|---|"]
    for res in results:
        r = res["row"]
        cells = "; ".join(f"{c}: {_fmt(v)}{'' if _passes(r, v) else ' (miss)'}"
                          for c, v in res["cols"].items())
        if res["extra"]:
            cells += "; info " + "; ".join(f"{c}: {_fmt(v)}" for c, v in res["extra"].items())
        wc, wv = res["worst"]
        status = "met" if res["met"] else ("NOT SIGNED OFF" if res["why"].startswith("block ") else "UNMET")
        fig = r.get("spec_figure", "none: a design row")
        lines.append(f"| {r['block']} | {r['id']} | {r['what']} | {fig} | {limit_text(r)} "
                     f"| {_fmt(wv)} ({wc}) | {cells} | {status} |")
    return "\n".join(lines) + "\n"


def unmet_now(results, proven):
    """{id: (kind, block, reason)}: every row not met and every scope entry
    the build does not prove, rows first, in table then scope order."""
    out = {}
    for res in results:
        if not res["met"]:
            r = res["row"]
            out[r["id"]] = ("row" if r.get("spec_line") else "design row", r["block"], res["why"])
    for e, why in proven:
        if why is not None and e["id"] not in out:
            out[e["id"]] = (e["kind"], e["block"], why)
    return out


def load_out_of_reach(path=SPEC_DIR / "out_of_reach.toml"):
    """{row id: its record}: rows that analysis and attempts show out of reach."""
    if not Path(path).exists():
        return {}
    with open(path, "rb") as f:
        return {r.get("id"): r for r in tomllib.load(f).get("row", [])}


def out_of_reach_misses(marked, row_ids):
    """A row may stand at a release only marked with the analysis that shows
    why and three recorded attempts, each with its date, what was tried and
    the best figure it gave."""
    out = []
    for rid, r in marked.items():
        if rid not in row_ids:
            out.append(f"out of reach: '{rid}' is no row of spec/table.toml (only a row may be out of reach)")
            continue
        if len(str(r.get("analysis", "")).strip()) < ANALYSIS_MIN_CHARS:
            out.append(f"out of reach: {rid}: analysis missing or under {ANALYSIS_MIN_CHARS} characters")
        if not str(r.get("best", "")).strip():
            out.append(f"out of reach: {rid}: best figure missing")
        tries = r.get("attempt", [])
        good = [a for a in tries if isinstance(a.get("date"), datetime.date)
                and str(a.get("tried", "")).strip() and str(a.get("best", "")).strip()]
        if len({a["tried"].strip() for a in good}) < ATTEMPTS_MIN:
            out.append(f"out of reach: {rid}: {len(good)} recorded attempts (date, tried, best) "
                       f"of {len(tries)} given, {ATTEMPTS_MIN} needed")
    return out


def check(now, listed, released, marked=None, row_ids=None):
    """Problems that fail CI. now: unmet_now; listed: spec/unmet.txt; marked:
    spec/out_of_reach.toml; row_ids: the table's row ids."""
    marked = marked or {}
    problems = out_of_reach_misses(marked, row_ids if row_ids is not None else set(marked))
    for i, (kind, block, why) in now.items():
        if i not in listed:
            problems.append(f"{i} ({kind}, {block}) is unmet and not in spec/unmet.txt: {why}")
        elif released and i not in marked:
            problems.append(f"{i} ({kind}, {block}) is unmet after a release: {why}")
    for i in listed:
        if i not in now:
            problems.append(f"spec/unmet.txt lists {i}, which this build meets or proves: take it out")
    for i in marked:
        if i not in now:
            problems.append(f"spec/out_of_reach.toml marks {i}, which this build meets: take it out")
    return problems


def unsigned_blocks(summary):
    """{block: what keeps it from sign-off} for every block the build signed off or tried to."""
    return {name: "; ".join(m) for name, b in (summary.get("blocks") or {}).items()
            if (m := scope.block_misses(b))}


def by_block(items, block_of, first=()):
    """[(block, [item])] in the order blocks first appear, the blocks `first` leading."""
    out = {b: [] for b in first}
    for it in items:
        out.setdefault(block_of(it), []).append(it)
    return [(b, v) for b, v in out.items() if v]


def fault_verdict(row, own, fault, design=None):
    """(caught, said) of a planted circuit fault by its own figures `own`
    {column: value}, each taken as the row takes it (the design's seeds and
    deck at that column). `design` {column: (lo, hi)}: the fault-free design's
    figure on those same seeds, as the interval its sampling spreads over (a
    figure with no sampling: itself at both ends). A column decides only when
    that whole interval meets the limit: else a figure past the limit, or
    within it, may be the seed draw's and not the fault's, and the column is
    undecided. caught: True when a decided column misses by the fault's own
    figure (a failed one, NaN, misses as it does in the row); False when every
    column with a figure is decided and met; None when the fault has a figure
    at no column of the row, or a column is undecided and none is missed.
    The design's own columns of the table say nothing about the fault."""
    design = design or {}
    cols = {c: v for c, v in own.items() if c in columns(row, "full") and v is not None}
    if not cols:
        return None, f"no figure of the fault {fault} at a column of row {row['id']}"
    bounds = {c: tuple(design.get(c) or (None,)) for c in cols}
    undecided = [c for c in cols if not all(_passes(row, x) for x in bounds[c])]
    misses = [c for c in cols if c not in undecided and not _passes(row, cols[c])]
    vals = ", ".join(f"{c}: {_fmt(v)}" for c, v in cols.items())
    base = "; ".join(f"{c}: {' to '.join(_fmt(x) for x in bounds[c])}" for c in undecided)
    if misses or not undecided:
        return bool(misses), (f"row {row['id']} {'missed' if misses else 'met'} by the fault's own figures "
                              f"({vals}; limit {limit_text(row)})")
    return None, (f"undecided, not caught: the fault-free design on the fault's own seeds is not within "
                  f"row {row['id']}'s limit {limit_text(row)} by the margin its sampling needs ({base}), so "
                  f"the fault's figures ({vals}) cannot tell the fault from the seed draw")


def report(measurements, summary=None, out_md=None, form="short", build=None):
    """Print, block by block, the table, each block not signed off, the
    stretch figures and the unmet list; return the list of CI problems."""
    summary = summary or {}
    only = summary.get("only")
    # a build of one block is held to that block's rows and entries alone
    rows = [r for r in load_table() if only in (None, r["block"])]
    unsigned = unsigned_blocks(summary)
    results = evaluate(measurements, rows, form, unsigned)
    entries = [e for e in scope.load() if only in (None, e["block"])]
    built = list(summary.get("blocks") or {})
    faults = scope.load_faults(build)
    proven = scope.prove(entries, summary, measurements, {r["row"]["id"]: r for r in results}, faults, build)
    now = unmet_now(results, proven)
    ids = {r["id"] for r in rows} | {e["id"] for e in entries}
    listed = {i: w for i, w in load_unmet().items() if not only or i in ids}
    problems = [f"block {b} not signed off: {why}" for b, why in unsigned.items()] + scope.fault_misses(faults)
    problems += check(now, listed, (SPEC_DIR / "RELEASED").exists(), load_out_of_reach(),
                      {r["id"] for r in rows})
    stretch = [f"- {e['id']} ({e['block']}): " + ("; ".join(
        f"{c}: {_fmt(measurements.get(e['measure'], {}).get(c))}" for c in e["at"]) if why is None else why)
        for e, why in proven if e["kind"] == "stretch"]
    # the list's own note (a best figure, the release that brings it) beside the build's reason
    unmet = [(block, f"- {i} ({kind}): {why}" + (f" [spec/unmet.txt: {listed[i]}]"
                                                if listed.get(i, why) not in (why, scope.NOT_BUILT) else ""))
             for i, (kind, block, why) in now.items()]
    text = f"## Specification table ({form} form{f', block {only} alone: its rows and entries' if only else ''})\n"
    for b, res in by_block(results, lambda r: r["row"]["block"], built):
        text += f"\n### Block {b}\n\n{table_markdown(res)}"
        text += f"\nBlock {b} is NOT SIGNED OFF: {unsigned[b]}\n" if b in unsigned else ""
    text += "\n## Stretch rows (measured and printed, gate nothing)\n\n" + "\n".join(stretch) + "\n"
    text += "\n## Planted faults (tests/faults/, each applied to a copy by tests/plant.py)\n\n" + (
        "\n".join(f"- {n} ({v.get('check')}): {v.get('said')}" for n, v in faults.items())
        if faults is not None else f"- {scope.FAULTS_NOT_RUN}") + "\n"
    text += f"\n## Unmet: not met or not built ({len(now)} of {len(ids)}; spec/unmet.txt)\n"
    for b, lines in by_block(unmet, lambda u: u[0], built):
        text += f"\n### Block {b}\n\n" + "\n".join(line for _, line in lines) + "\n"
    text += "" if unmet else "\n- (none)\n"
    if problems:
        text += "\n## Spec check problems\n\n" + "\n".join(f"- {p}" for p in problems) + "\n"
    print(text)
    if out_md:
        Path(out_md).write_text(text)
    return problems


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m egtam.spec MEASUREMENTS.json")
        return 2
    problems = report(json.loads(Path(argv[1]).read_text()))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
