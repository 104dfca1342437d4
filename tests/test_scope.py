"""The scope list (spec/scope.toml) against the specification, each kind of
proof read from a build's results, the unmet list against the build in both
directions, a build whose sign-off failed, and the release rule.

No kit needed: the builds here are small summaries written by the tests."""
import datetime
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from egtam import scope, spec

ROOT = Path(__file__).resolve().parent.parent
ENTRIES = scope.load()
TEXT = spec.MISSION.read_text()
ROWS = spec.load_table()


def test_every_item_of_the_specifications_lists_has_an_entry():
    """Binding rows, leaf cells, blocks, views, benches, stretch rows, planted
    faults (the specification's five and CI's) and the Next items."""
    lists = scope.spec_lists(TEXT)
    assert {k: len(v) for k, v in lists.items()} == dict(
        row=6, leaf=7, block=2, block_or_view=7, bench=4, stretch=4, fault=9, next=2)
    assert scope.spec_misses(ENTRIES, TEXT) == []


# entries in the specification's words outside its lists: held by id
OUTSIDE_LISTS = {"block_ta_core", "block_stimulus", "block_tile", "bench_on_chip_sweep", "view_measurement_plan"}


def test_the_entries_outside_the_lists_are_these():
    items = {w for ws in scope.spec_lists(TEXT).values() for w in ws}
    assert {e["id"] for e in ENTRIES if e["spec_words"] not in items and e["kind"] != "row"} == OUTSIDE_LISTS


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e["id"])
def test_dropping_any_entry_is_caught(entry):
    """Just past: the list with one entry dropped. An entry that stands for an
    item of the specification's lists is missed by its words; any other (the
    TA core, the stimulus, the tile, the on-chip sweep, the measurement plan)
    by its id."""
    rest = [e for e in ENTRIES if e is not entry]
    if entry["id"] in OUTSIDE_LISTS:
        assert OUTSIDE_LISTS - {e["id"] for e in rest} == {entry["id"]}
    else:
        words = entry["spec_words"]
        assert [m for m in scope.spec_misses(rest, TEXT) if f"'{words}'" in m], entry["id"]


def test_the_scope_holds_every_block_and_view_of_the_specification():
    blocks = {e["signoff"] for e in ENTRIES if e["kind"] == "block"}
    assert blocks == {"ta_core", "trim", "cmim_bank", "stimulus", "pad", "rail_clamp", "analog_mux",
                      "level_shifters", "tile"}
    assert {e["view"] for e in ENTRIES if e["kind"] == "view"} == {"lef", "verilog_a", "datasheet",
                                                                  "measurement_plan"}
    assert {e["row"] for e in ENTRIES if e["kind"] == "row"} == {r["id"] for r in ROWS if r.get("spec_line")}


def test_an_entry_in_words_the_specification_does_not_hold_fails():
    made_up = dict(ENTRIES[0], id="x", spec_words="a flux capacitor")
    assert scope.spec_misses(ENTRIES + [made_up], TEXT) == ["x: 'a flux capacitor' is not in the specification"]


@pytest.mark.parametrize("bad, said", [
    ({"leaf": "inv", "row": "gain_typ"}, "needs exactly one of"),
    ({"bench": "kickback"}, "at: missing"),
    ({"leaf": "inv", "size": 3}, "size = 3: unknown key"),
    ({"leaf": "inv", "kind": "widget"}, "kind = 'widget'"),
])
def test_a_malformed_entry_is_refused_naming_field_and_rule(tmp_path, bad, said):
    e = {**dict(id="x", kind="leaf", block="ta_core", spec_words="inverter"), **bad}
    lines = [f"{k} = {json.dumps(v)}" for k, v in e.items()]
    (tmp_path / "s.toml").write_text("[[entry]]\n" + "\n".join(lines) + "\n")
    with pytest.raises(scope.ScopeError, match=said):
        scope.load(tmp_path / "s.toml")


# ---------------------------------------------------------------- proofs read from a build
GOOD = dict(drc=dict(clean=True, violations={}), lvs=dict(match=True, summary="match"),
            pex=dict(r=12, c=30, misses=[]))


def entry(proof, name, **kw):
    return dict(id="x", kind="block", block="b", spec_words="w", **{proof: name}, **kw)


def why(e, summary=None, measurements=None, rows=None, faults=None, build=None):
    return scope.why_unproven(e, summary or {}, measurements or {}, rows or {}, faults, build)


@pytest.mark.parametrize("term, bad, said", [
    ("drc", dict(clean=False, violations={"topmetal1_pin_Offgrid": 2}), "DRC: topmetal1_pin_Offgrid: 2"),
    ("drc", dict(clean=False, violations={"Ant.a": 1}), "DRC: Ant.a: 1"),
    ("lvs", dict(match=False, summary="Netlists don't match: 1 device"), "LVS: Netlists don't match"),
    ("pex", dict(r=0, c=30, misses=[]), "no resistor"),
    ("pex", dict(r=12, c=0, misses=[]), "no capacitor"),
    ("pex", dict(r=12, c=30, misses=["1 cmim extracted, the schematic has 2"]), "1 cmim extracted"),
])
def test_a_block_is_signed_off_only_with_every_term(term, bad, said):
    """Each term of the verdict failing alone, the others passing: not proven, naming it."""
    e = entry("signoff", "ta_core")
    assert why(e, dict(blocks={"ta_core": dict(cells={"core": GOOD, "leaf": GOOD})})) is None
    got = why(e, dict(blocks={"ta_core": dict(cells={"core": GOOD, "leaf": dict(GOOD, **{term: bad})})}))
    assert got.startswith("leaf: ") and said in got and "core:" not in got, got
    assert why(e, dict(blocks={"other": dict(cells={"core": GOOD})})) == scope.NOT_BUILT
    assert why(e, dict(blocks={"ta_core": dict(cells={})})) == scope.NOT_BUILT


def test_a_leaf_kind_is_proven_when_every_cell_of_it_is_signed_off():
    """In any block: the leaf-cell block's grid and the core's own leaves alike."""
    e = entry("leaf", "inv")
    cells = {f"inv_{k}": dict(GOOD, kind="inv") for k in range(3)}
    core = dict(cells={"core": dict(GOOD, kind="top"), "inv_9": dict(GOOD, kind="inv")})
    assert why(e, dict(blocks=dict(inverter=dict(cells=cells), ta_core=core))) is None
    cells["inv_1"] = dict(GOOD, kind="inv", drc=dict(clean=False, violations={"M1.a": 1}))
    assert why(e, dict(blocks=dict(inverter=dict(cells=cells), ta_core=core))) == "inverter/inv_1: DRC: M1.a: 1"
    core["cells"]["inv_9"] = dict(GOOD, kind="inv", lvs=dict(match=False, summary="no"))
    assert why(e, dict(blocks=dict(ta_core=core))) == "ta_core/inv_9: LVS: no"
    assert why(e, dict(blocks=dict(nand2=dict(cells={"nand": dict(GOOD, kind="nand2")})))) == scope.NOT_BUILT


def test_a_bench_or_stretch_figure_needs_every_column():
    cols = ["tt_27_pre", "ss_125_post"]
    for proof, where in (("bench", "benches"), ("measure", None)):
        e = entry(proof, "kickback_ps", at=cols)

        def s(res):
            return ({where: {"kickback_ps": res}}, {}) if where else ({}, {"kickback_ps": res})
        assert why(e, *s({c: 1.0 for c in cols})) is None
        assert why(e, *s({"tt_27_pre": 1.0})).endswith("missing at ss_125_post")
        assert why(e, *s({"tt_27_pre": 1.0, "ss_125_post": float("nan")})).endswith("missing at ss_125_post")
        assert why(e) == scope.NOT_BUILT


def test_a_view_must_be_written_and_checked(tmp_path):
    e = entry("view", "lef")
    (tmp_path / "tile.lef").write_text("VERSION 5.8 ;\n")
    ok = dict(views=dict(lef=dict(file="tile.lef", checked=True)))
    assert why(e, ok, build=tmp_path) is None
    assert "not checked" in why(e, dict(views=dict(lef=dict(file="tile.lef", checked=False))), build=tmp_path)
    assert "not in the build folder" in why(e, dict(views=dict(lef=dict(file="x.lef", checked=True))),
                                            build=tmp_path)
    assert why(e, build=tmp_path) == scope.NOT_BUILT


def test_a_fault_must_be_planted_and_caught_by_its_kind_of_check():
    """A fault is proven by the record tests/plant.py wrote into the build
    folder: caught by the kind of check its entry names; not caught, caught
    by another kind, a control, no patch of that name, or no record at all is not."""
    lay, sp = entry("layout_fault", "ta_core_short"), entry("spec_fault", "ta_core_cut")
    lvs_ok = dict(check="lvs", caught=True, ok=True, said="LVS mismatch")
    row_ok = dict(check="row gain_typ", caught=True, ok=True, said="row gain_typ missed")
    assert why(lay, faults=dict(ta_core_short=lvs_ok)) is None
    assert why(lay, faults=dict(ta_core_short=dict(lvs_ok, check="drc"))) is None
    assert "not caught" in why(lay, faults=dict(ta_core_short=dict(lvs_ok, caught=False, said="LVS match")))
    assert "not by drc or lvs" in why(lay, faults=dict(ta_core_short=row_ok))
    assert "not caught" in why(lay, faults=dict(ta_core_short=dict(lvs_ok, control=True)))
    assert why(lay, faults=dict(other=lvs_ok)) == scope.NOT_BUILT
    assert why(lay, faults={}) == scope.NOT_BUILT
    assert why(lay) == scope.FAULTS_NOT_RUN
    assert why(sp, faults=dict(ta_core_cut=row_ok)) is None
    assert "not caught" in why(sp, faults=dict(ta_core_cut=dict(row_ok, caught=None, said="no figure")))
    assert "not by row" in why(sp, faults=dict(ta_core_cut=lvs_ok))
    assert why(sp) == scope.FAULTS_NOT_RUN


def test_a_recorded_fault_not_as_wanted_is_a_problem():
    """A fault not caught, or a control refused, stands among the spec check's problems, named."""
    rec = dict(a=dict(ok=True, said="caught"), b=dict(ok=False, said="LVS match"),
               c=dict(ok=False, control=True, said="LVS mismatch"), d=dict(said="no verdict"))
    assert scope.fault_misses(rec) == ["planted fault b: LVS match", "planted control c: LVS mismatch",
                                       "planted fault d: no verdict"]
    assert scope.fault_misses(None) == [] and scope.fault_misses({}) == []


def test_a_row_entry_follows_its_row():
    e = entry("row", "offset")
    assert why(e, rows=dict(offset=dict(met=True, why=None))) is None
    assert why(e, rows=dict(offset=dict(met=False, why="tt_27_pre: 4.1"))) == "tt_27_pre: 4.1"


def test_nothing_is_proven_by_an_empty_build():
    """Every entry but the rows (whose columns are unmeasured) reads 'not built'."""
    results = {r["row"]["id"]: r for r in spec.evaluate({}, ROWS)}
    for e, w in scope.prove(ENTRIES, {}, {}, results, {}):
        assert w == scope.NOT_BUILT or (e["kind"] == "row" and "not measured" in w), (e["id"], w)


# ---------------------------------------------------------------- the unmet list against the build
def test_the_unmet_list_and_the_build_agree_in_both_directions():
    results = spec.evaluate({}, ROWS)
    proven = scope.prove(ENTRIES, {}, {}, {r["row"]["id"]: r for r in results}, {})
    now = spec.unmet_now(results, proven)
    ids = {r["id"] for r in ROWS} | {e["id"] for e in ENTRIES}
    assert set(now) == ids                                         # nothing built: everything listed
    listed = {i: "x" for i in now}
    assert spec.check(now, listed, False) == []
    one = next(iter(now))
    assert spec.check(now, {i: w for i, w in listed.items() if i != one}, False) == \
        [f"{one} ({now[one][0]}, {now[one][1]}) is unmet and not in spec/unmet.txt: {now[one][2]}"]
    fewer = {i: v for i, v in now.items() if i != one}
    assert spec.check(fewer, listed, False) == \
        [f"spec/unmet.txt lists {one}, which this build meets or proves: take it out"]


def test_the_committed_list_names_only_known_ids():
    ids = {r["id"] for r in ROWS} | {e["id"] for e in ENTRIES}
    listed = spec.load_unmet()
    assert listed and set(listed) <= ids
    assert all(listed.values())          # each with its reason


# ---------------------------------------------------------------- release
def attempt(k):
    return dict(date=datetime.date(2026, 12, k + 1), tried=f"attempt {k}: a bigger device", best=f"{4.1 + k} ps")


def marked(n=3, analysis="x" * 80, best="4.1 ps at ss_125_pre"):
    return {"offset": dict(id="offset", analysis=analysis, best=best, attempt=[attempt(k) for k in range(n)])}


NOW = {"offset": ("row", "ta_core", "ss_125_pre: 4.1")}
ROW_IDS = {r["id"] for r in ROWS}


def test_a_release_with_an_empty_list_passes_and_any_entry_fails_it():
    assert spec.check({}, {}, True, {}, ROW_IDS) == []
    assert spec.check(NOW, {"offset": "x"}, True, {}, ROW_IDS)
    built = {"view_lef": ("view", "tile", "not built")}
    assert spec.check(built, {"view_lef": "x"}, True, {}, ROW_IDS)


def test_a_release_may_hold_only_rows_shown_out_of_reach():
    """Just inside: three attempts with date, what was tried and the best
    figure, and the analysis. Just past: two attempts, an attempt without a
    date, an analysis a character short, no best figure, a scope entry marked."""
    assert spec.check(NOW, {"offset": "x"}, True, marked(), ROW_IDS) == []
    assert spec.check(NOW, {"offset": "x"}, False, marked(), ROW_IDS) == []
    for bad in (marked(2), marked(analysis="x" * 79), marked(best="")):
        assert spec.check(NOW, {"offset": "x"}, True, bad, ROW_IDS)
        assert spec.check(NOW, {"offset": "x"}, False, bad, ROW_IDS)   # a bad marking fails before a release too
    undated = marked()
    undated["offset"]["attempt"][0].pop("date")
    assert spec.check(NOW, {"offset": "x"}, True, undated, ROW_IDS)
    lef = {"view_lef": ("view", "tile", "not built")}
    assert spec.check(lef, {"view_lef": "x"}, True, {"view_lef": marked()["offset"]}, ROW_IDS)
    assert spec.check({}, {}, True, marked(), ROW_IDS)       # marked, yet met


def test_the_out_of_reach_file_reads_its_dates(tmp_path):
    text = ('[[row]]\nid = "offset"\nbest = "4.1 ps"\nanalysis = "' + "x" * 80 + '"\n'
            + "".join(f'[[row.attempt]]\ndate = 2026-12-0{k + 1}\ntried = "try {k}"\nbest = "4.{k} ps"\n'
                      for k in range(3)))
    (tmp_path / "o.toml").write_text(text)
    m = spec.load_out_of_reach(tmp_path / "o.toml")
    assert spec.out_of_reach_misses(m, ROW_IDS) == []
    assert spec.load_out_of_reach() == {}                   # none is marked today


# ---------------------------------------------------------------- a build whose sign-off failed
def test_report_of_a_build_that_failed_drc_says_so_and_exits_non_zero(tmp_path):
    """Tried as a new user would: every figure at its limit, but the layout
    failed DRC. No row of the block is met, the rule and count are printed,
    and `egtam report` exits 1. (On a copy: the report writes its table into the build.)"""
    case = tmp_path / "egtam_core.failed"
    shutil.copytree(ROOT / "tests" / "cases" / "build_drc_failed", case)
    p = subprocess.run([sys.executable, "-m", "egtam", "report", str(case)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 1
    assert "block ta_core not signed off: egtam_core: DRC: topmetal1_pin_Offgrid: 2" in p.stdout
    table = p.stdout.split("## Specification table", 1)[1].split("## Stretch", 1)[0]
    assert "| met |" not in table
    assert table.count("| NOT SIGNED OFF |") == len([r for r in ROWS if r["block"] == "ta_core"])
