"""The spec check: every limit fails just past it and passes at it; the table against the brief."""
import re
import tomllib
from pathlib import Path

import pytest

from egtam import spec
from egtam.bench import decks

ROOT = Path(__file__).resolve().parent.parent
ROWS = spec.load_table()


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


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_unmet_list_logic(row):
    """An unlisted miss, a listed row now met, any miss after a release, and a
    release with rows listed each fail CI; a listed miss before it does not."""
    rid = row["id"]
    _, lim = spec.limit_of(row)
    past = next(v for v, ok in cases(row) if not ok)
    miss, met = [one(row, past)], [one(row, lim)]
    assert spec.check(miss, {}, False)
    assert spec.check(met, {rid: "x"}, False)
    assert not spec.check(miss, {rid: "x"}, False)
    assert spec.check(miss, {rid: "x"}, True)
    assert spec.check(miss, {}, True)
    assert spec.check(met, {rid: "x"}, True)
    assert not spec.check(met, {}, True) and not spec.check(met, {}, False)
    assert spec.check(met, {"nosuchrow": "x"}, False)


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_worst_column_is_the_one_nearest_its_limit(row):
    """The worst over the corners, by an independent reading (numpy): the
    smallest of a min row, the largest of a max row, the largest magnitude of
    a max_abs row; its verdict is the row's. A miss at any one column is the worst."""
    import numpy as np
    kind, lim = spec.limit_of(row)
    vals = dict(zip(row["at"] + ["x1", "x2"], np.linspace(-0.9, 0.8, len(row["at"]) + 2) * lim))
    if kind != "max_abs":
        vals = {c: abs(v) for c, v in vals.items()}
    x = np.array(list(vals.values()))
    pick = {"min": x.min(), "max": x.max(), "max_abs": x[np.argmax(abs(x))]}[kind]
    assert spec.worst(row, vals)[1] == pick
    assert spec.worst(row, dict(vals, bad=float("nan")))[0] == "bad"
    assert spec.worst(row, dict(vals, bad=None))[0] == "bad"
    res = one(row, next(v for v, ok in cases(row) if not ok), row["at"][-1])
    assert res["worst"] == (row["at"][-1], res["cols"][row["at"][-1]]) and not res["met"]


def test_every_row_names_its_block_and_unmet_rows_exist():
    ids = {r["id"] for r in ROWS}
    assert all(r.get("block") for r in ROWS)
    assert set(spec.load_unmet()) <= ids


BRIEF = spec.brief_rows(spec.MISSION.read_text())


def test_table_holds_the_brief():
    """Each limit equals the brief's figure, or is revised once by at most 2x
    with a reason; every binding row of the brief is held by a row."""
    assert len(BRIEF) == 6
    assert spec.brief_misses(ROWS, BRIEF) == []


def revised(rid, factor, reason=True, brief=None, kind=None):
    rows = [dict(r) for r in ROWS]
    row = next(r for r in rows if r["id"] == rid)
    k, lim = spec.limit_of(row)
    del row[k]
    row[kind or k] = lim * factor
    if reason:
        row.pop("confirmed", None)
        row["revised_because"] = "hand analysis: " + "x" * 80
    if brief is not None:
        row["brief"] = brief
    return rows


@pytest.mark.parametrize("rid", [r["id"] for r in ROWS])
def test_a_revision_within_2x_with_reason_passes_past_it_fails(rid):
    """Just inside: 2x (and 1/2) with the reason on the row; just past: 2.002x,
    0.499x, or any change without a reason, or the brief's figure gone."""
    assert spec.brief_misses(revised(rid, 2.0), BRIEF) == []
    assert spec.brief_misses(revised(rid, 0.5), BRIEF) == []
    assert spec.brief_misses(revised(rid, 2.002), BRIEF)
    assert spec.brief_misses(revised(rid, 0.499), BRIEF)
    assert spec.brief_misses(revised(rid, 1.001, reason=False), BRIEF)
    assert spec.brief_misses(revised(rid, 1.5, brief="revised"), BRIEF)


def test_a_limit_of_the_wrong_kind_or_a_brief_row_left_out_fails():
    assert spec.brief_misses(revised("offset", 1.0, reason=False, kind="min"), BRIEF)
    assert spec.brief_misses(revised("gain_typ", 1.0, reason=False, kind="max"), BRIEF)
    assert spec.brief_misses([r for r in ROWS if r["id"] != "area"], BRIEF)
    rows = [dict(r) for r in ROWS]
    rows[0]["unit"] = "ps"
    assert spec.brief_misses(rows, BRIEF)


def deck_corner(text):
    """(mos, temp_c, cap, vdd_v) as a deck reads them: its .lib lines, .temp and VDD."""
    mos = re.search(r"^\.lib cornerMOSlv\.lib (\S+)", text, re.M).group(1)
    cap = re.search(r"^\.lib cornerCAP\.lib (\S+)", text, re.M).group(1)
    temp = float(re.search(r"^\.temp (\S+)", text, re.M).group(1))
    vdd = float(re.search(r"^VDD vdd 0 (\S+)", text, re.M).group(1))
    return dict(mos=mos, temp_c=temp, cap=cap, vdd_v=vdd)


def test_corners_in_the_benches_are_the_tables(tmp_path):
    """Each corner column of the table (MOS corner, cap corner, temperature,
    supply) is what the sweep, current and Monte Carlo decks simulate."""
    from egtam.bench import core
    with open(spec.SPEC_DIR / "table.toml", "rb") as f:
        corners = tomllib.load(f)["corners"]
    dut = tmp_path / "dut.spice"
    dut.write_text(".subckt dut A B OUTA OUTB VDD VSS\n" + "\n".join(
        f"R{k} {n} VSS 1k" for k, n in enumerate(core.PROBE_NETS)) + "\n.ends dut\n")
    for name, want in corners.items():
        crn = decks.corner(name)
        sweep = core.sweep_jobs(dut, "dut", crn, [0, 5], tmp_path / name, 5)[0][0][0]
        mc = core.sweep_jobs(dut, "dut", crn, [0], tmp_path / name, 5, seed=1, mismatch=True)[0][0][0]
        cur = core.current_job(dut, "dut", crn, tmp_path / name)[0]
        assert deck_corner(sweep) == deck_corner(cur) == want, name
        assert deck_corner(mc) == dict(want, mos=want["mos"] + "_mismatch", cap=want["cap"] + "_mismatch")
    cols = {c.rsplit("_", 1)[0] for r in ROWS for c in r["at"] if c != "layout"}
    assert cols <= set(corners)
    temps = {c["temp_c"] for c in corners.values()}
    assert min(temps) == -40 and max(temps) == 125        # the brief's -40 to 125 C
    assert {c["vdd_v"] for c in corners.values()} == {1.2}  # the binding rows are at 1.2 V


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
