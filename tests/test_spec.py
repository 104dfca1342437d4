"""The spec check: every limit fails just past it and passes at it; the table against the specification."""
import re
import tomllib
from pathlib import Path

import pytest

from egtam import spec
from egtam.bench import decks

ROOT = Path(__file__).resolve().parent.parent
ROWS = spec.load_table()
FIXTURES = ROOT / "tests" / "fixtures"


def one(row, value, col=None, form="short"):
    """Measurements with `value` at one column of the row and the limit itself
    (a passing value) at every other column of the form."""
    lim = spec.limit_of(row)[1]
    m = {row["measure"]: {c: lim for c in spec.columns(row, form)}}
    m[row["measure"]][col or row["at"][0]] = value
    return next(r for r in spec.evaluate(m, [row], form))


def cases(row):
    """(value, must pass) just inside and just past each side of the limit."""
    kind, lim = spec.limit_of(row)
    if kind == "min":
        return [(lim, True), (lim * (1 - 1e-3), False)]
    if kind == "max":
        return [(lim, True), (lim * (1 + 1e-3), False)]
    return [(lim, True), (-lim, True), (lim * (1 + 1e-3), False), (-lim * (1 + 1e-3), False)]


@pytest.mark.parametrize("form", ["short", "full"])
@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_one_column_past_its_limit_fails_the_row_naming_it(row, form):
    """Each column (corner, pre/post) in turn just past the limit, on each side
    and for each term (a value, not measured, failed), every other column at
    the limit: the row misses and names that column alone."""
    for col in spec.columns(row, form):
        for value, ok in cases(row) + [(None, False), (float("nan"), False)]:
            res = one(row, value, col, form)
            assert res["met"] is ok, (row["id"], col, value)
            assert [c for c, _ in res["misses"]] == ([] if ok else [col]), (row["id"], col, value)
            assert ok or col in res["why"]


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_a_block_not_signed_off_has_no_row_met(row):
    """Figures at the limit, the block's sign-off failed: the row is not met
    and says why (the rule and its count); another block's failure does not touch it."""
    lim = spec.limit_of(row)[1]
    m = {row["measure"]: {c: lim for c in row["at"]}}
    res = spec.evaluate(m, [row], unsigned={row["block"]: "DRC: topmetal1_pin_Offgrid: 2"})[0]
    assert not res["met"] and "DRC: topmetal1_pin_Offgrid: 2" in res["why"]
    assert spec.evaluate(m, [row], unsigned={"nosuchblock": "DRC: M1.a: 1"})[0]["met"]


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_unmet_list_logic(row):
    """The list and the build must agree in both directions; after a release
    only a row marked out of reach may stand in it."""
    rid = row["id"]
    past = next(v for v, ok in cases(row) if not ok)
    miss = spec.unmet_now([one(row, past)], [])
    met = spec.unmet_now([one(row, spec.limit_of(row)[1])], [])
    assert set(miss) == {rid} and met == {}
    assert spec.check(miss, {}, False)                      # an unlisted miss
    assert spec.check(met, {rid: "x"}, False)               # a listed row now met
    assert not spec.check(miss, {rid: "x"}, False)          # a listed miss before a release
    assert spec.check(miss, {rid: "x"}, True)               # a miss after a release
    assert not spec.check(met, {}, True) and not spec.check(met, {}, False)
    assert spec.check(met, {"nosuchrow": "x"}, False)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_worst_column_is_the_one_nearest_its_limit(row, order):
    """The worst over the corners, by an independent reading (numpy): the
    smallest of a min row, the largest of a max row, the largest magnitude of
    a max_abs row; its verdict is the row's. A miss at any one column is the worst.
    The values run both ways along the columns, so that the worst is not
    always at one end."""
    import numpy as np
    kind, lim = spec.limit_of(row)
    vals = dict(zip(row["at"] + ["x1", "x2"], np.linspace(-0.9, 0.8, len(row["at"]) + 2)[::order] * lim))
    if kind != "max_abs":
        vals = {c: abs(v) for c, v in vals.items()}
    x = np.array(list(vals.values()))
    pick = {"min": x.min(), "max": x.max(), "max_abs": x[np.argmax(abs(x))]}[kind]
    assert spec.worst(row, vals)[1] == pick
    assert spec.worst(row, dict(vals, bad=float("nan")))[0] == "bad"
    assert spec.worst(row, dict(vals, bad=None))[0] == "bad"
    res = one(row, next(v for v, ok in cases(row) if not ok), row["at"][-1])
    assert res["worst"] == (row["at"][-1], res["cols"][row["at"][-1]]) and not res["met"]


def test_every_row_names_its_block():
    assert all(r.get("block") for r in ROWS)


SPEC = spec.spec_rows(spec.MISSION.read_text())


def test_table_holds_the_specification():
    """Each limit is the specification's figure, the figure printed beside it;
    every binding row of the specification is held by a row."""
    assert len(SPEC) == 6
    assert spec.eased_misses(ROWS, SPEC) == []


def changed(rid, factor, kind=None, **fields):
    """The table with one row's limit times `factor` (and its kind or fields changed)."""
    rows = [dict(r) for r in ROWS]
    row = next(r for r in rows if r["id"] == rid)
    k, lim = spec.limit_of(row)
    del row[k]
    row[kind or k] = lim * factor
    row.update(fields)
    return rows


BINDING = [r["id"] for r in ROWS if r.get("spec_line")]


@pytest.mark.parametrize("rid", BINDING)
def test_no_limit_is_eased(rid):
    """Just inside: the figure itself and a tighter limit (one part in a
    thousand, and twice as tight). Just past: one part in a thousand looser,
    on each kind of limit (a min below, a max or max_abs above)."""
    kind = spec.limit_of(next(r for r in ROWS if r["id"] == rid))[0]
    tighter, looser = (1.001, 0.999) if kind == "min" else (0.999, 1.001)
    assert spec.eased_misses(changed(rid, 1.0), SPEC) == []
    assert spec.eased_misses(changed(rid, tighter), SPEC) == []
    assert spec.eased_misses(changed(rid, tighter ** 693), SPEC) == []      # about 2x tighter
    eased = spec.eased_misses(changed(rid, looser), SPEC)
    assert len(eased) == 1 and "looser" in eased[0] and eased[0].startswith(rid)


@pytest.mark.parametrize("sign, kind", [("≥", "min"), ("≤", "max"), ("±", "max_abs"), ("±", "min")])
def test_the_eased_gate_on_each_kind_of_limit(sign, kind):
    """The gate alone on a made-up specification row of 10 ps: at it and
    tighter passes, one part in a thousand looser fails."""
    line = [(f"- made-up row {sign} 10 ps.", 10.0, "ps", sign)]

    def table(lim):
        return [dict(id="x", spec_line="made-up row", spec_figure=f"{sign} 10 ps", unit="ps", **{kind: lim})]
    tighter, looser = (10.01, 9.99) if kind == "min" else (9.99, 10.01)
    assert spec.eased_misses(table(10.0), line) == []
    assert spec.eased_misses(table(tighter), line) == []
    assert spec.eased_misses(table(looser), line)


def test_a_wrong_kind_unit_figure_or_a_specification_row_left_out_fails():
    assert spec.eased_misses(changed("offset", 1.0, kind="min"), SPEC)
    assert spec.eased_misses(changed("gain_typ", 1.0, kind="max"), SPEC)
    assert spec.eased_misses(changed("range", 1.0, spec_figure="wide"), SPEC)
    assert spec.eased_misses(changed("range", 1.0, unit="ns"), SPEC)
    assert spec.eased_misses([r for r in ROWS if r["id"] != "area"], SPEC)


def test_a_revision_path_no_longer_exists(tmp_path):
    """A row carrying a revision reason is refused as an unknown key."""
    text = (spec.SPEC_DIR / "table.toml").read_text().replace(
        'id = "offset"', 'id = "offset"\nrevised_because = "hand analysis"', 1)
    (tmp_path / "table.toml").write_text(text)
    with pytest.raises(spec.TableError, match="revised_because: unknown key"):
        spec.load_table(tmp_path / "table.toml")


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
    assert min(temps) == -40 and max(temps) == 125        # the specification's -40 to 125 C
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


def test_full_form_runs_what_the_table_asks():
    from egtam.blocks import ta_core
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
    assert ta_core.POST_MC[1] == {"tt_27": 32} and core.FULL["split_seeds"]["tt_27"] >= 30


# The table as frozen at the release 0.1 characterisation: each limit
# confirmed from hand analysis. A changed limit fails here.
FROZEN = {"gain_typ": ("min", 4.0), "gain_trim": ("max_abs", 10.0), "range": ("min", 25.0),
          "offset": ("max", 4.0), "current": ("max", 600.0), "area": ("max", 4000.0)}


# Design rows of blocks (no specification line): a block's own limits, held likewise.
DESIGN = {"starve_monotonic": ("min", 1.0)}


def test_the_table_is_frozen():
    binding = [r for r in ROWS if r.get("spec_line")]
    assert {r["id"]: spec.limit_of(r) for r in binding} == FROZEN
    for r in binding:
        assert len(r.get("confirmed", "")) > 80, r["id"]
    assert {r["id"]: spec.limit_of(r) for r in ROWS if not r.get("spec_line")} == DESIGN


@pytest.mark.parametrize("rid,kind,value", [("gain_typ", "min", 4.0 * 1.001), ("range", "min", 25.0 * 0.999),
                                            ("offset", "max", 4.0 * 1.001), ("gain_trim", "max", 10.0)])
def test_a_changed_limit_breaks_the_freeze(rid, kind, value):
    """The freeze check itself: a limit moved by 0.1 %, or its kind changed, does not match."""
    rows = [dict(r) for r in ROWS]
    row = next(r for r in rows if r["id"] == rid)
    for k in ("min", "max", "max_abs"):
        row.pop(k, None)
    row[kind] = value
    assert {r["id"]: spec.limit_of(r) for r in rows if r.get("spec_line")} != FROZEN


# ---------------------------------------------------------------- the judge of planted circuit faults
FAULT_ROWS = {r["id"]: r for r in ROWS}


def at_limit(row):
    """The design's interval on the fault's seeds at every column, both ends at the limit (for
    |x| <= L: -L and L): the design meets the row by exactly the margin its sampling needs."""
    kind, lim = spec.limit_of(row)
    return {c: ((-lim if kind == "max_abs" else lim), lim) for c in spec.columns(row, "full")}


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_a_fault_is_caught_by_its_own_figure_just_past_the_limit(row):
    """At each column of the row in turn (the others just inside), the fault's
    figure just past the limit, on each side, is caught; just inside is not;
    the design's own columns, missing or failing, say nothing of the fault."""
    for col in spec.columns(row, "full"):
        for value, ok in cases(row) + [(float("nan"), False)]:
            own = {c: spec.limit_of(row)[1] for c in spec.columns(row, "full")}
            own[col] = value
            caught, said = spec.fault_verdict(row, own, "f", at_limit(row))
            assert caught is (not ok), (row["id"], col, value, said)


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_a_fault_with_no_figure_of_its_own_is_not_caught(row):
    """None (not planted or not measured), whatever the design misses: no
    figure, a figure only at a column the row does not hold, or None."""
    for own in ({}, {"nowhere_pre": -1e9}, {row["at"][0]: None}):
        caught, said = spec.fault_verdict(row, own, "f", at_limit(row))
        assert caught is None and "no figure" in said, own


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r["id"])
def test_a_fault_is_undecided_when_the_design_on_its_seeds_lacks_the_margin(row):
    """The design's interval on the fault's own seeds one part in a thousand
    past the limit at one column, at either end (each side of a |x| row), or
    missing, garbled (None, NaN, empty) or another column's: that column is
    undecided, never caught, said so, whether the fault's figure there is past
    the limit or inside it; the design at exactly the limit decides."""
    kind, lim = spec.limit_of(row)
    past = [p for p, ok in cases(row) if not ok]
    for col in spec.columns(row, "full"):
        for value, _ in cases(row):
            own = {col: value}
            bad = [dict(at_limit(row), **{col: (x, x)}) for x in past]
            bad += [{c: b for c, b in at_limit(row).items() if c != col}, dict(at_limit(row), **{col: None}),
                    dict(at_limit(row), **{col: (None, lim)}), dict(at_limit(row), **{col: (lim, float("nan"))}),
                    dict(at_limit(row), **{col: ()}), {"nowhere_pre": at_limit(row)[col]}]
            for design in bad:
                caught, said = spec.fault_verdict(row, own, "f", design)
                assert caught is None and said.startswith("undecided, not caught"), (row["id"], col, design, said)
            assert spec.fault_verdict(row, own, "f", at_limit(row))[0] is not None


def test_a_decided_miss_at_one_column_catches_beside_an_undecided_one():
    """One column decided and missed by the fault: caught, whatever another column's design reads."""
    row = dict(FAULT_ROWS["offset"], at=["tt_27_pre", "ss_125_pre"], at_full=[])
    design = {"tt_27_pre": (1.9, 3.2), "ss_125_pre": (2.5, 7.2)}
    assert spec.fault_verdict(row, {"tt_27_pre": 42.6, "ss_125_pre": 4.5}, "f", design)[0] is True
    assert spec.fault_verdict(row, {"tt_27_pre": 3.3, "ss_125_pre": 4.5}, "f", design)[0] is None
    assert spec.fault_verdict(row, {"tt_27_pre": 3.3, "ss_125_pre": 42.6}, "f", design)[0] is None


# the case's faults (its columns <column>_<fault>) and the patches that plant them
CASE_FAULTS = {"nand_double": "ta_core_nand_double", "cut": "ta_core_cut"}


def case_design(m, row, col):
    """The design's interval at `col` of a short-form measurements file, the
    fault's own seeds being the design's: its RMS over the short form's seeds
    there, with their 95 % interval; a sweep's figure (no seeds) at both ends."""
    from egtam.bench import core, stats
    v = m.get(row["measure"], {}).get(col)
    if row["measure"] != "offset_rms_ps" or v is None:
        return (v, v)
    return stats.rms_interval_ps(v, core.SHORT["mc_seeds"][col.rsplit("_", 1)[0]])


def case_verdicts(m):
    """{fault: (caught, said)}: each fault's own columns of a measurements
    file, against the row its patch names (tests/faults/)."""
    import plant
    out = {}
    for f, patch in CASE_FAULTS.items():
        row = FAULT_ROWS[plant.header(plant.FAULTS / f"{patch}.patch")["row"][0]]
        own = {c[: -len(f) - 1]: v for c, v in m.get(row["measure"], {}).items() if c.endswith(f"_{f}")}
        out[f] = spec.fault_verdict(row, own, f, {c: case_design(m, row, c) for c in own})
    return out


def test_the_faults_columns_are_its_own_not_the_designs():
    """A design column that misses (a missing post-layout figure) does not
    catch a fault whose own figure passes."""
    m = {"offset_rms_ps": {"tt_27_pre": 2.4, "tt_27_post": None, "tt_27_pre_nand_double": 3.996}}
    assert case_verdicts(m)["nand_double"][0] is False
    m["offset_rms_ps"]["tt_27_pre_nand_double"] = 4.004
    assert case_verdicts(m)["nand_double"][0] is True
    assert spec.fault_verdict(FAULT_ROWS["offset"], {"tt_27_pre": 2.4}, "nand_double",
                              {"tt_27_pre": (1.9, 3.2)})[0] is False


CASE_FAULT_JUDGE = {"null_fault.json": False, "just_past.json": True, "just_inside.json": False}


@pytest.mark.parametrize("name, want", sorted(CASE_FAULT_JUDGE.items()))
def test_case_fault_judge(name, want):
    """The case c-fault-judge: each file's verdict for both circuit faults of the core."""
    import json
    got = case_verdicts(json.loads((FIXTURES / "c-fault-judge" / name).read_text()))
    assert {f: c for f, (c, _) in got.items()} == {"nand_double": want, "cut": want}, got


# the Monte Carlo measures: their post-layout benches run at ta_core.POST_MC's corners alone
MC_MEASURES = ("offset_rms_ps", "offset_sigma_ps", "offset_mean_ps")


@pytest.mark.parametrize("row", [r for r in ROWS if any(c.endswith("_pre") for c in r["at"])],
                         ids=lambda r: r["id"])
def test_every_row_held_before_extraction_is_held_after_it(row):
    """The specification asks each layout to meet its figures after extraction:
    a row held at a corner before extraction is held there after it too,
    wherever the post-layout benches measure it (no row is judged from the schematic alone)."""
    from egtam.blocks import ta_core
    post = ta_core.POST_MC[0] if row["measure"] in MC_MEASURES else ta_core.POST_CORNERS
    pre = {c[: -len("_pre")] for c in row["at"] if c.endswith("_pre")}
    missing = sorted(f"{c}_post" for c in pre & set(post) if f"{c}_post" not in row["at"])
    assert missing == [], f"row {row['id']}: held before extraction, not after it at {missing}"
