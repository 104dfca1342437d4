"""Hold every measured figure against the specification table.

spec/table.toml holds the binding rows; spec/unmet.txt is the one list of rows
not yet met. A row that misses (or lacks a measurement at a required column)
must stand in that list; a listed row that now passes must leave it, so the
list always tells the truth. Once a release is cut (spec/RELEASED exists) the
list must be empty and any miss fails.
"""
import json
import math
import sys
import tomllib
from pathlib import Path

SPEC_DIR = Path(__file__).resolve().parent.parent / "spec"


def load_table(path=SPEC_DIR / "table.toml"):
    with open(path, "rb") as f:
        rows = tomllib.load(f)["row"]
    return rows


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
    if "min" in row and v < row["min"]:
        return False
    if "max" in row and v > row["max"]:
        return False
    if "max_abs" in row and abs(v) > row["max_abs"]:
        return False
    return True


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
        out.append(dict(row=r, cols=cols, extra=extra, met=met))
    return out


def _fmt(v):
    if v is None:
        return "not measured"
    if isinstance(v, float) and math.isnan(v):
        return "failed"
    return f"{v:.3g}"


def table_markdown(results):
    lines = ["| row | what | brief | limit | measured (column: value) | status |",
             "|---|---|---|---|---|---|"]
    for res in results:
        r = res["row"]
        cells = "; ".join(f"{c}: {_fmt(v)}{'' if _passes(r, v) else ' (miss)'}"
                          for c, v in res["cols"].items())
        if res["extra"]:
            cells += "; info " + "; ".join(f"{c}: {_fmt(v)}" for c, v in res["extra"].items())
        lim = limit_text(r)
        lines.append(f"| {r['id']} | {r['what']} | {r['brief']} | {lim} | {cells} | "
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
