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
