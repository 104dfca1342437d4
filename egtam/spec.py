"""Hold every measured figure against the specification table.

spec/table.toml holds the binding rows; spec/unmet.txt is the one list of rows
not yet met. A row that misses (or lacks a measurement at a required column)
must stand in that list; a listed row that now passes must leave it, so the
list always tells the truth. Once a release is cut (spec/RELEASED exists) the
list must be empty and any miss fails.
"""
import json
import math
import re
import sys
import tomllib
from pathlib import Path

SPEC_DIR = Path(__file__).resolve().parent.parent / "spec"
# the brief, beside the clone as CI has it
MISSION = SPEC_DIR.parent.parent / "shared" / "mission.md"
# brief unit -> row unit: the factor between them
UNIT_SCALE = {("", ""): 1.0, ("%", "%"): 1.0, ("ps", "ps"): 1.0, ("mA", "uA"): 1e3, ("mm²", "um2"): 1e6}
LIMIT_KINDS = ("min", "max", "max_abs")


def load_table(path=SPEC_DIR / "table.toml"):
    with open(path, "rb") as f:
        rows = tomllib.load(f)["row"]
    return rows


def limit_of(row):
    """(kind, value) of a row's one limit."""
    kinds = [k for k in LIMIT_KINDS if k in row]
    if len(kinds) != 1:
        raise ValueError(f"row {row.get('id')}: needs exactly one of {', '.join(LIMIT_KINDS)}, has {kinds}")
    return kinds[0], row[kinds[0]]


# the brief's sign -> the limit kinds it can mean (a range "+-25 ps" is a minimum)
KIND_OF_SIGN = {"≥": ("min",), "≤": ("max",), "±": ("min", "max_abs")}


def brief_rows(text):
    """The brief's binding rows as (line, figure, unit, sign): the figure is
    the last one on its line ("gain error <= 10 %: +-25 ps" -> 25, ps, +-)."""
    block = text.split("Binding rows", 1)[1].split("Release 0.1 passes", 1)[0]
    out = []
    for ln in block.splitlines():
        ln = ln.lstrip("> ").strip()
        m = re.findall(r"([≥≤±])\s*([0-9.]+)\s*(ps|mA|mm²|%)?", ln)
        if ln.startswith("- ") and m:
            out.append((ln, float(m[-1][1]), m[-1][2], m[-1][0]))
    return out


def brief_misses(rows, brief):
    """Rows whose limit is not the brief's figure, or revised other than once
    by at most 2x with the reason on the row and the brief's figure beside
    it; brief lines no row holds. Rows without `brief_line` are design rows."""
    out = []
    for b in brief:
        if not any(r.get("brief_line") and r["brief_line"] in b[0] for r in rows):
            out.append(f"brief row '{b[0]}' is held by no row of the table")
    for row in (r for r in rows if r.get("brief_line")):
        hits = [b for b in brief if row["brief_line"] in b[0]]
        if len(hits) != 1:
            out.append(f"{row['id']}: brief_line '{row['brief_line']}' names {len(hits)} brief rows, not one")
            continue
        _, number, unit, sign = hits[0]
        if limit_of(row)[0] not in KIND_OF_SIGN[sign]:
            out.append(f"{row['id']}: a {limit_of(row)[0]} limit for the brief's '{sign}'")
        scale = UNIT_SCALE.get((unit or "", row.get("unit", "")))
        if scale is None:
            out.append(f"{row['id']}: unit '{row.get('unit')}' against the brief's '{unit}'")
            continue
        want, (_, lim) = number * scale, limit_of(row)
        if f"{number:g}" not in row.get("brief", ""):
            out.append(f"{row['id']}: the brief's figure {number:g} is not printed beside it ({row.get('brief')!r})")
        if math.isclose(lim, want, rel_tol=1e-9):
            continue
        if not row.get("revised_because") or row.get("confirmed"):
            out.append(f"{row['id']}: limit {lim:g} is not the brief's {want:g} and no revision reason stands alone")
        if not want / 2 <= lim <= want * 2:
            out.append(f"{row['id']}: limit {lim:g} is more than 2x from the brief's {want:g}")
    return out


def load_unmet(path=SPEC_DIR / "unmet.txt"):
    """Row ids, one per line; text after '#' is the reason."""
    out = {}
    if Path(path).exists():
        for ln in Path(path).read_text().splitlines():
            rid, _, why = ln.partition("#")
            if rid.strip():
                out[rid.strip()] = why.strip()
    return out


def _passes(row, v):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return False
    limit_of(row)
    if "min" in row and v < row["min"]:
        return False
    if "max" in row and v > row["max"]:
        return False
    if "max_abs" in row and abs(v) > row["max_abs"]:
        return False
    return True


def worst(row, cols):
    """(column, value) nearest to failing its limit: the smallest for a `min`
    row, the largest for `max`, the largest magnitude for `max_abs`; a column
    not measured or failed (None, NaN) is the worst of all."""
    if not cols:
        return None, None
    bad = [(c, v) for c, v in cols.items() if v is None or (isinstance(v, float) and math.isnan(v))]
    if bad:
        return bad[0]
    if "min" in row:
        return min(cols.items(), key=lambda cv: cv[1])
    if "max" in row:
        return max(cols.items(), key=lambda cv: cv[1])
    return max(cols.items(), key=lambda cv: abs(cv[1]))


def limit_text(row):
    for k, sym in (("min", ">="), ("max", "<="), ("max_abs", "|x| <=")):
        if k in row:
            return f"{sym} {row[k]:g} {row.get('unit', '')}".strip()
    return "?"


def columns(row, form="short"):
    """The columns a row must be measured at: `at` in either form, and
    `at_full` as well in the full form (`make`), which runs every corner."""
    if form not in ("short", "full"):
        raise ValueError(f"form '{form}': expected short or full")
    return list(row["at"]) + (list(row.get("at_full", [])) if form == "full" else [])


def evaluate(measurements, rows=None, form="short"):
    """Per row: values at each required column of the form, and met/unmet."""
    rows = rows or load_table()
    out = []
    for r in rows:
        vals = measurements.get(r["measure"], {})
        cols = {c: vals.get(c) for c in columns(r, form)}
        extra = {c: v for c, v in vals.items() if c not in cols}  # measured, not binding
        met = all(_passes(r, v) for v in cols.values())
        out.append(dict(row=r, cols=cols, extra=extra, met=met, worst=worst(r, cols)))
    return out


def _fmt(v):
    if v is None:
        return "not measured"
    if isinstance(v, float) and math.isnan(v):
        return "failed"
    return f"{v:.3g}"


def table_markdown(results):
    lines = ["| row | what | brief | limit | worst (column) | measured (column: value) | status |",
             "|---|---|---|---|---|---|---|"]
    for res in results:
        r = res["row"]
        cells = "; ".join(f"{c}: {_fmt(v)}{'' if _passes(r, v) else ' (miss)'}"
                          for c, v in res["cols"].items())
        if res["extra"]:
            cells += "; info " + "; ".join(f"{c}: {_fmt(v)}" for c, v in res["extra"].items())
        lim = limit_text(r)
        wc, wv = res["worst"]
        lines.append(f"| {r['id']} | {r['what']} | {r['brief']} | {lim} | {_fmt(wv)} ({wc}) | {cells} | "
                     f"{'met' if res['met'] else 'UNMET'} |")
    return "\n".join(lines) + "\n"


def check(results, unmet, released):
    """Problems that fail CI: unlisted misses, listed rows now met, any miss after release."""
    problems = []
    ids = {res["row"]["id"] for res in results}
    for rid in unmet:
        if rid not in ids:
            problems.append(f"spec/unmet.txt lists '{rid}', which is no row of spec/table.toml")
    for res in results:
        rid = res["row"]["id"]
        if released and not res["met"]:
            problems.append(f"row {rid} misses after a release")
        elif not res["met"] and rid not in unmet:
            problems.append(f"row {rid} misses and is not in spec/unmet.txt")
        elif res["met"] and rid in unmet:
            problems.append(f"row {rid} is now met: take it out of spec/unmet.txt")
    if released and unmet:
        problems.append("a release is cut while spec/unmet.txt holds rows")
    return problems


def report(measurements, out_md=None, form="short"):
    """Print the table and the unmet list; return the list of CI problems."""
    results = evaluate(measurements, form=form)
    unmet = load_unmet()
    released = (SPEC_DIR / "RELEASED").exists()
    md = table_markdown(results)
    un = "\n".join(f"- {k}: {v}" for k, v in unmet.items()) or "- (none)"
    problems = check(results, unmet, released)
    text = (f"## Specification table ({form} form)\n\n{md}\n## Unmet binding rows (spec/unmet.txt)\n\n{un}\n")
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
