"""The spec check: every limit fails just past it and passes at it; the table against the brief."""
import math
import re
import tomllib
from pathlib import Path

import pytest

from egtam import spec
from egtam.bench import decks

ROOT = Path(__file__).resolve().parent.parent
ROWS = spec.load_table()
MISSION = ROOT.parent / "shared" / "mission.md"


def one(row, value, col=None):
    """Measurements with `value` at one column of the row and passing values elsewhere."""
    lim = next(row[k] for k in ("min", "max", "max_abs") if k in row)
    m = {row["measure"]: {c: lim for c in row["at"]}}
    m[row["measure"]][col or row["at"][0]] = value
    return next(r for r in spec.evaluate(m, [row]))


def cases(row):
    """(value, must pass) just inside and just past each side of the limit."""
    if "min" in row:
        return [(row["min"], True), (row["min"] * (1 - 1e-3), False)]
    if "max" in row:
        return [(row["max"], True), (row["max"] * (1 + 1e-3), False)]
    lim = row["max_abs"]
    return [(lim, True), (-lim, True), (lim * (1 + 1e-3), False), (-lim * (1 + 1e-3), False)]


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_limit_just_inside_passes_just_past_fails(row):
    for col in row["at"]:
        for value, ok in cases(row):
            assert one(row, value, col)["met"] is ok, (row["id"], col, value)


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_missing_or_failed_measurement_fails(row):
    assert not one(row, None)["met"]
    assert not one(row, float("nan"))["met"]


def test_unmet_list_logic():
    row = next(r for r in ROWS if r["id"] == "area")
    miss, met = [one(row, 1e9)], [one(row, 1.0)]
    assert spec.check(miss, {}, False)                       # a miss not listed
    assert spec.check(met, {"area": "x"}, False)             # listed but met
    assert not spec.check(miss, {"area": "x"}, False)        # listed and missing: fine before a release
    assert spec.check(miss, {"area": "x"}, True)             # any miss after a release
    assert spec.check(met, {"area": "x"}, True)              # a release with a listed row
    assert not spec.check(met, {}, True)
    assert spec.check(met, {"nosuchrow": "x"}, False)


def test_every_row_names_its_block_and_unmet_rows_exist():
    ids = {r["id"] for r in ROWS}
    assert all(r.get("block") for r in ROWS)
    assert set(spec.load_unmet()) <= ids


def brief_rows():
    """The binding rows of the brief, as (words, number, unit) from ../shared/mission.md."""
    text = MISSION.read_text()
    block = text.split("Binding rows", 1)[1].split("Release 0.1 passes", 1)[0]
    out = []
    for ln in block.splitlines():
        ln = ln.lstrip("> ").strip()
        # the row's figure is the last one on its line ("gain error <= 10 %: +-25 ps")
        m = re.findall(r"[≥≤±]\s*([0-9.]+)\s*(ps|mA|mm²|%)?", ln)
        if ln.startswith("- ") and m:
            out.append((ln, float(m[-1][0]), m[-1][1]))
    return out


# row id -> words of its brief line, and the factor from the brief's unit to the row's
BRIEF = {"gain_typ": ("Small-signal gain", 1.0), "gain_trim": ("after trim", 1.0),
         "range": ("Input range", 1.0), "offset": ("offset", 1.0),
         "current": ("Average current", 1000.0), "area": ("Core area", 1e6)}


def test_table_holds_the_brief():
    """Each limit equals the brief's figure, or is revised once by at most 2x with a reason."""
    brief = brief_rows()
    assert len(brief) == len(BRIEF) == len(ROWS)
    for row in ROWS:
        words, scale = BRIEF[row["id"]]
        ln, number, _ = next(b for b in brief if words in b[0])
        lim = next(row[k] for k in ("min", "max", "max_abs") if k in row)
        want = number * scale
        if math.isclose(lim, want, rel_tol=1e-9):
            continue
        assert row.get("revised_because"), f"{row['id']}: limit {lim} is not the brief's {want}"
        assert want / 2 <= lim <= want * 2, row["id"]
        assert str(number) in row["brief"] or f"{number:g}" in row["brief"], row["id"]


def test_corners_in_the_benches_are_the_tables():
    with open(spec.SPEC_DIR / "table.toml", "rb") as f:
        corners = tomllib.load(f)["corners"]
    assert {k: dict(v) for k, v in decks.CORNERS.items()} == corners
    cols = {c.rsplit("_", 1)[0] for r in ROWS for c in r["at"] if c != "layout"}
    assert cols <= set(corners)
    temps = {c["temp_c"] for c in corners.values()}
    assert min(temps) == -40 and max(temps) == 125        # the brief's -40 to 125 C


def test_full_form_holds_its_extra_columns():
    """In the full form a row is held at `at` and `at_full`; a column of
    at_full left unmeasured is a miss there, not in the short form."""
    row = next(r for r in ROWS if r["id"] == "range")
    assert spec.columns(row, "full") == row["at"] + row["at_full"]
    m = {row["measure"]: {c: 30.0 for c in row["at"]}}
    assert spec.evaluate(m, [row])[0]["met"]
    assert not spec.evaluate(m, [row], form="full")[0]["met"]
    m[row["measure"]].update({c: 30.0 for c in row["at_full"]})
    assert spec.evaluate(m, [row], form="full")[0]["met"]
    m[row["measure"]][row["at_full"][-1]] = 25.0 * (1 - 1e-3)
    assert not spec.evaluate(m, [row], form="full")[0]["met"]
    with pytest.raises(ValueError, match="form .long."):
        spec.columns(row, "long")


def test_full_form_runs_what_the_table_and_the_issue_ask():
    from egtam import flow
    from egtam.bench import core
    with open(spec.SPEC_DIR / "table.toml", "rb") as f:
        cap_of = tomllib.load(f)["cap_of"]
    assert cap_of == decks.CAP_OF
    full = {decks.corner(c)["name"]: decks.corner(c) for c in core.FULL["corners"]}
    # five MOS corners at -40, 27 and 125 C, each with its own cap corner, and tt at both cap extremes
    assert {(c["mos"], c["temp_c"]) for c in full.values()} == \
        {(f"mos_{m}", t) for m in cap_of for t in (-40, 27, 125)}
    assert {c["cap"] for c in full.values() if c["mos"] == "mos_tt" and c["temp_c"] == 27} == \
        {"cap_typ", "cap_bcs", "cap_wcs"}
    assert all(c["cap"] == cap_of[c["mos"][4:]] for n, c in full.items() if n.count("_") == 1)
    for row in ROWS:
        for col in row.get("at_full", []):
            assert col.endswith("_pre") and col[:-4] in full, (row["id"], col)
    supply = [decks.corner(c) for c in core.FULL["supply_corners"]]
    for base in ("tt_27", "ff_m40"):
        got = sorted(round(c["vdd"] / 1.2 - 1, 3) for c in supply if c["name"].startswith(base + "_"))
        assert got == [-0.1, -0.05, 0.05, 0.1], base
    mc = core.FULL["mc_seeds"]
    assert mc["tt_27"] >= 120 and mc["ff_m40"] >= 60 and mc["ss_125"] >= 60
    assert flow.POST_MC[1] == {"tt_27": 32} and core.FULL["split_seeds"]["tt_27"] >= 30


# The table as frozen at release 0.1 characterisation (issue 6): each limit
# confirmed from hand analysis, none revised. A changed limit fails here.
FROZEN = {"gain_typ": ("min", 4.0), "gain_trim": ("max_abs", 10.0), "range": ("min", 25.0),
          "offset": ("max", 4.0), "current": ("max", 600.0), "area": ("max", 4000.0)}


def test_the_table_is_frozen():
    assert {r["id"]: next((k, r[k]) for k in ("min", "max", "max_abs") if k in r) for r in ROWS} == FROZEN
    for r in ROWS:
        # confirmed or revised, once, with the reason on the row
        assert bool(r.get("confirmed")) != bool(r.get("revised_because")), r["id"]
        assert len(r.get("confirmed") or r.get("revised_because")) > 80, r["id"]


@pytest.mark.parametrize("rid,kind,value", [("gain_typ", "min", 4.0 * 1.001), ("range", "min", 25.0 * 0.999),
                                            ("offset", "max", 4.0 * 1.001), ("gain_trim", "max", 10.0)])
def test_a_changed_limit_breaks_the_freeze(rid, kind, value):
    """The freeze check itself: a limit moved by 0.1 %, or its kind changed, does not match."""
    rows = [dict(r) for r in ROWS]
    row = next(r for r in rows if r["id"] == rid)
    for k in ("min", "max", "max_abs"):
        row.pop(k, None)
    row[kind] = value
    assert {r["id"]: next((k, r[k]) for k in ("min", "max", "max_abs") if k in r) for r in rows} != FROZEN
