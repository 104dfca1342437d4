"""The planted faults: one fixed list of patches (tests/faults/), each
applied by tests/plant.py to a copy of the project, never to the product,
and each caught by the check the flow runs on the design: the kit's LVS or
DRC on the copy's layout, or its row of the specification table on the
copy's own figure. A control (the same change without the fault) must pass.

Kit-free: what a patch says of itself is read strictly (a garbled or
missing key, a patch that does not apply, fails, naming it), and the
product holds no fault switch. Kit (nokit without it): the session's
record (conftest.planted), every fault caught as its patch says.
"""
import inspect
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import plant
from egtam import blocks, description, netlist, spec
from egtam.blocks import ta_core

from conftest import CORE, ROOT

# the fixed list CI runs on every build: dropping or adding a patch is a change of this test
FAULTS = ("missize", "ta_core_cmim_area", "ta_core_cut", "ta_core_extra", "ta_core_nand_double",
          "ta_core_narrow", "ta_core_open", "ta_core_renamed", "ta_core_short", "ta_core_spacing")
# what the product must not hold: a planted fault is a patch, never a switch
SWITCHES = r"missize|cmim_area|nand_double|misdraw|LAYOUT_FAULTS|SPEC_FAULTS|fault_cell|fault_schematic|" \
           r"VARIANTS_LAYOUT|\"cut\"|_plant_"


def test_the_list_is_the_fixed_one():
    assert tuple(p.stem for p in plant.faults()) == FAULTS


@pytest.mark.parametrize("patch", plant.faults(), ids=lambda p: p.stem)
def test_each_patch_says_it_is_a_deliberate_test_bug_and_what_it_breaks(patch):
    h = plant.header(patch)
    assert patch.read_text().splitlines()[0].startswith("DELIBERATE TEST BUG")
    assert h["kind"] in ("layout", "circuit")
    # every line it adds to the product says so (a bug never reads as design)
    added = [ln for ln in patch.read_text().splitlines() if ln.startswith("+") and not ln.startswith("+++")]
    assert any("DELIBERATE TEST BUG" in ln for ln in added), patch.name


def test_the_product_holds_no_fault_switch():
    hits = []
    for f in sorted((ROOT / "egtam").rglob("*.py")):
        hits += [f"{f.relative_to(ROOT)}:{k + 1}: {ln.strip()}" for k, ln in enumerate(f.read_text().splitlines())
                 if re.search(SWITCHES, ln)]
    assert hits == []
    assert ta_core.VARIANTS_CIRCUIT == (None, "notd")
    for b in blocks.kinds():
        assert list(inspect.signature(blocks.module(b).draw).parameters) == ["layout", "desc", "name"], b


GOOD = """DELIBERATE TEST BUG, for a test.
It breaks nothing real.
target: ta_core/egtam_core
check: lvs
expect: mismatch

diff --git a/x b/x
"""


@pytest.mark.parametrize("text, said", [
    (GOOD.replace("DELIBERATE TEST BUG", "A change"), "DELIBERATE TEST BUG"),
    (GOOD.replace("check: lvs\n", ""), "missing or out of place: ['check']"),
    (GOOD.replace("check: lvs", "check: erc"), "must be drc or lvs"),
    (GOOD.replace("target: ta_core/egtam_core", "target: egtam_core"), "must be BLOCK/CELL"),
    (GOOD + "row: offset\n", None),                       # after the diff: not a key
    (GOOD.replace("expect: mismatch", "expect: mismatch\nrow: offset"), "out of place: ['row']"),
    (GOOD.split("diff --git")[0], "no diff"),
    ("", "DELIBERATE TEST BUG"),
])
def test_a_garbled_patch_head_is_refused_naming_it(tmp_path, text, said):
    p = tmp_path / "f.patch"
    p.write_text(text)
    if said is None:
        assert plant.header(p)["check"] == ["lvs"]
        return
    with pytest.raises(plant.PlantError, match=re.escape(said)):
        plant.header(p)


@pytest.mark.parametrize("name, hunk, said", [
    ("bad", "-a = 2\n+a = 3\n", "bad.patch does not apply"),
    ("noop", "-a = 1\n+a = 1\n", "noop.patch changed nothing in the copy: ['x.py']")])
def test_a_patch_that_does_not_apply_or_changes_nothing_fails_naming_it(tmp_path, name, hunk, said):
    (tmp_path / "proj").mkdir()
    (tmp_path / "proj" / "x.py").write_text("a = 1\n")
    p = tmp_path / f"{name}.patch"
    p.write_text(GOOD.split("diff --git")[0] + "diff --git a/x.py b/x.py\n--- a/x.py\n+++ b/x.py\n@@ -1 +1 @@\n" + hunk)
    with pytest.raises(plant.PlantError, match=re.escape(said)):
        plant.apply(p, tmp_path / "proj")
    assert (tmp_path / "proj" / "x.py").read_text() == "a = 1\n"


def test_a_patch_lands_in_a_copy_inside_the_repository_given_a_relative_path(tmp_path, monkeypatch):
    """A build folder given relative to the repository (make: build/egtam_core):
    the copy inside it is patched, not passed over in silence."""
    rel = Path("build") / "plant_test" / tmp_path.name / "project"
    monkeypatch.chdir(ROOT)
    try:
        plant.copy_project(rel)
        plant.apply(plant.FAULTS / "ta_core_cut.patch", rel)
        assert "DELIBERATE TEST BUG (cut)" in (rel / "egtam" / "blocks" / "ta_core.py").read_text()
    finally:
        shutil.rmtree(ROOT / "build" / "plant_test" / tmp_path.name, ignore_errors=True)


@pytest.mark.parametrize("missing", [".spice", ".layout.json", ".cdl"])
def test_a_copy_drawn_without_a_view_lvs_holds_is_refused_before_lvs(tmp_path, monkeypatch, missing):
    """A copy's drawing that left out a view would have its fault caught by the missing view
    (LVS refuses it), not by the fault: plant.py refuses it, naming the file, before LVS runs."""
    from egtam import tiler
    from egtam.signoff import lvs

    def draw(desc, out, block, names):
        gds = Path(out) / f"{names[0]}.gds"
        for suffix in {".gds", ".cdl", ".spice", ".layout.json"} - {missing}:
            gds.with_suffix(suffix).write_text("")
        return {names[0]: gds}
    monkeypatch.setattr(tiler, "build_layout", draw)
    monkeypatch.setattr(lvs, "run", lambda *a: pytest.fail("LVS ran on a copy without its views"))
    with pytest.raises(plant.PlantError, match=re.escape(f"ta_core/egtam_core: the copy's drawing wrote no "
                                                         f"egtam_core{missing} beside its GDS")):
        plant._layout_in_copy(ROOT, "ta_core", "egtam_core", "lvs", tmp_path)


def test_expected_drc_counts_are_read_exactly():
    assert plant.expected_drc("M3.b 1, Act.a 2") == {"M3.b": 1, "Act.a": 2}
    with pytest.raises(plant.PlantError):
        plant.expected_drc("M3.b")


def _in_copy(tmp_path, fault, code):
    """Run `code` (printing json) on a copy of the project with the fault's patch applied."""
    copy = tmp_path / fault / "project"
    plant.copy_project(copy)
    plant.apply(next(p for p in plant.faults() + list(plant.INSIDE) if p.stem == fault), copy)
    p = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, {str(copy)!r})\n" + code],
                       cwd=copy, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


NANDS = ("from egtam import description as d; from egtam.blocks import ta_core as t\n"
         "c = {i.name: i.cell.params for i in t.schematic(d.load('designs/core.toml')).insts}\n"
         "import json; print(json.dumps([c['nand1a'], c['nand1b']]))")


@pytest.mark.parametrize("fault, code, want", [
    ("ta_core_nand_double", NANDS, 2.0),
    ("ta_core_nand_1p02", NANDS, 1.02),
    ("ta_core_cut", "from egtam import description as d; from egtam.blocks import ta_core as t\n"
     "import json; print(json.dumps(sorted(i.name for i in t.schematic(d.load('designs/core.toml')).insts"
     " if '_drv' in i.name)))", ["td1a_drv0", "td2b_drv0"]),
])
def test_a_circuit_fault_does_what_its_patch_says(tmp_path, fault, code, want):
    got = _in_copy(tmp_path, fault, code)
    if isinstance(want, float):
        assert got[0]["wn_um"] == want * got[1]["wn_um"] and got[0]["wp_um"] == want * got[1]["wp_um"], got
    else:
        assert got == want
    # the product itself is untouched
    d = description.load(CORE)
    assert sum("_drv" in i.name for i in ta_core.schematic(d).insts) == 2 * d["t_d_chain"]["stages"]


# ---------------------------------------------------------------- a circuit fault's judge, kit-free
# the design's offsets at tt/27 (ps): seeds 1-8 as the case c-fault-too-small gives them (RMS 3.75),
# seeds 9-32 drawn here (fixed seed) so that the 32 read the table's column, 2.39 ps
SEEDS_1_8_PS = [-1.20, -4.01, -4.84, 3.68, 6.29, -1.43, -1.84, -3.62]


def _design_offsets():
    rest = np.random.default_rng(44).standard_normal(24)
    rest *= math.sqrt((32 * 2.39 ** 2 - sum(x * x for x in SEEDS_1_8_PS)) / float(np.sum(rest ** 2)))
    return SEEDS_1_8_PS + rest.tolist()


def _design(form="short", seeds=32):
    offs = _design_offsets() + [0.0] * (seeds - 32)
    mc = {"tt_27": dict(seeds=list(range(1, seeds + 1)),
                        samples={str(k): dict(offset_ps=x) for k, x in enumerate(offs, 1)})}
    return dict(form=form, codes={"tt_27": 9}, mc=mc, figures={})


def _judge(patch, value, seeds, design=None):
    design = design or _design()
    res = {"tt_27_pre": dict(value=value, seeds=seeds, how=f"{len(seeds)} seeds, 0 lost")}
    return plant._record(patch, plant.header(patch), res, design)


SMALL, DOUBLE = plant.INSIDE[0], plant.FAULTS / "ta_core_nand_double.patch"


def test_the_design_offsets_read_the_case_figures():
    offs = np.array(_design_offsets())
    assert math.isclose(np.sqrt(np.mean(offs[:8] ** 2)), 3.75, abs_tol=0.005)
    assert math.isclose(np.sqrt(np.mean(offs ** 2)), 2.39, rel_tol=1e-9)


@pytest.mark.parametrize("patch, value, seeds, verdict, ok", [
    (SMALL, 3.31, range(1, 33), "not caught", True),       # the case over the column's 32 seeds
    (DOUBLE, 42.6, range(1, 33), "caught", True),
    (DOUBLE, 4.004, range(1, 33), "caught", True),          # just past the limit, the design 2.39 (to 3.16)
    (SMALL, 4.004, range(1, 33), "caught", False),
    (SMALL, 3.996, range(1, 33), "not caught", True),       # just inside
    (SMALL, 4.54, range(1, 9), "undecided", False),         # the case over seeds 1-8: the design 3.75 (to 7.19)
    (DOUBLE, 42.6, range(1, 9), "undecided", False),        # not caught either: the seeds cannot tell
    (DOUBLE, 42.6, range(1, 34), "undecided", False),       # a seed the design never ran
    (DOUBLE, None, range(1, 33), "no figure", False),       # a seed lost: no figure
])
def test_a_circuit_fault_is_judged_against_the_design_on_its_own_seeds(patch, value, seeds, verdict, ok):
    v = _judge(patch, value, list(seeds))
    assert (v["verdict"], v["ok"], v["caught"]) == (verdict, ok, verdict == "caught"), v["said"]
    assert v["inside"] is (patch == SMALL)
    if verdict == "undecided":
        assert "undecided, not caught" in v["said"] and "cannot tell the fault from the seed draw" in v["said"]


def test_the_margin_is_the_sampling_interval_of_the_design_on_those_seeds():
    """32 seeds: the design's 2.39 ps spreads to 3.16 at most (95 %), within 4; 8 seeds: 3.75 to 7.19, past it."""
    b32 = _judge(SMALL, 3.31, list(range(1, 33)))["design"]["tt_27_pre"]
    b8 = _judge(SMALL, 4.54, list(range(1, 9)))["design"]["tt_27_pre"]
    assert [round(x, 2) for x in b32] == [1.92, 3.16, 2.39] and [round(x, 2) for x in b8] == [2.53, 7.19, 3.75]


@pytest.mark.parametrize("form, seeds", [("short", 32), ("full", 120)])
def test_a_circuit_fault_runs_the_design_seed_count_of_the_build(tmp_path, form, seeds):
    """The count is the build's own (its results), not one of plant.py's: a
    Monte Carlo fault runs it, in the build's form, at the build's trim code."""
    b = _fake_build(tmp_path, _design(form, seeds))
    (job,) = plant._circuit_jobs(DOUBLE, plant.header(DOUBLE), plant._design(b))
    assert job[2] == dict(measure="offset_rms_ps", column="tt_27_pre", code=9, form=form, seeds=seeds)
    cut = plant.FAULTS / "ta_core_cut.patch"
    (job,) = plant._circuit_jobs(cut, plant.header(cut), plant._design(b))
    assert job[2]["seeds"] is None and job[2]["form"] == form


def test_a_build_without_the_design_monte_carlo_gives_no_verdict(tmp_path):
    d = _design()
    d["mc"] = {}
    b = _fake_build(tmp_path, d)
    (job,) = plant._circuit_jobs(DOUBLE, plant.header(DOUBLE), plant._design(b))
    assert job[2]["seeds"] == 0
    with pytest.raises(plant.PlantError, match="no Monte Carlo there"):
        plant._circuit_in_copy(ROOT, "offset_rms_ps", "tt_27_pre", 9, tmp_path, 1, "short", 0)
    (b / "ta_core" / "bench_pre" / "results.json").unlink()
    with pytest.raises(FileNotFoundError):
        plant._design(b)


def _fake_build(tmp_path, d):
    """A build folder holding what plant._design reads, from a design of _design()."""
    b = tmp_path / "build"
    (b / "ta_core" / "bench_pre").mkdir(parents=True)
    (b / "summary.json").write_text(json.dumps(
        {"blocks": {"ta_core": {"trim": {"chosen": {c: {"code": k} for c, k in d["codes"].items()}}}}}))
    (b / "ta_core" / "bench_pre" / "results.json").write_text(json.dumps(
        dict(form=d["form"], offset_mc={"td": d["mc"]})))
    (b / "measurements.json").write_text(json.dumps(d["figures"]))
    return b


# ---------------------------------------------------------------- the session's record (kit)
@pytest.mark.parametrize("fault", FAULTS)
def test_each_fault_is_caught_by_its_check(planted, fault):
    v = planted[fault]
    h = plant.header(plant.FAULTS / f"{fault}.patch")
    assert v["ok"] is True, v["said"]
    if h.get("control"):
        assert v["caught"] is False and v["control"], v["said"]
    else:
        assert v["caught"] is True, v["said"]
    assert v["check"] == (h["check"][0] if h["kind"] == "layout" else f"row {h['row'][0]}")


@pytest.mark.parametrize("fault", [f for f in FAULTS if plant.header(plant.FAULTS / f"{f}.patch").get("check") == ["lvs"]])
def test_an_lvs_fault_is_judged_with_every_view_and_not_caught_by_one(planted, fault):
    """Each target's LVS held the copy's drawn views (schematic and ngspice netlist) and found their
    ports in order: what refused it (or passed the control) was the layout, never a view."""
    for target, r in planted[fault]["targets"].items():
        assert r.get("port_diff") == [], (target, r.get("said"))


@pytest.mark.parametrize("fault", ["ta_core_spacing", "ta_core_narrow"])
def test_a_drc_fault_gives_exactly_the_expected_violations(planted, fault):
    (r,) = planted[fault]["targets"].values()
    assert r["violations"] == plant.expected_drc(planted[fault]["expect"]), r["said"]


@pytest.mark.parametrize("fault, model, drawn", [
    ("missize", "sg13_lv_nmos L=", lambda d: f"W={netlist.fmt_um(d['latch_nand']['wn_um'] + 0.005)}"),
    ("ta_core_cmim_area", "cap_cmim:", lambda d: f"l={netlist.fmt_um(d['c_load']['unit_l_um'] + 0.005)}")])
def test_lvs_refuses_one_grid_step_in_the_core(planted, fault, model, drawn):
    """Mismatch on the log, and the device-count term sees the 5 nm on that
    model alone; the extracted netlist holds the device as drawn."""
    r = planted[fault]["targets"]["ta_core/egtam_core"]
    assert r["log_match"] is False and r["said"].startswith("LVS: " + "Netlists don't match"), r["said"]
    assert len(r["count_diff"]) == 1 and r["count_diff"][0].startswith("extracted " + model), r["count_diff"]
    assert drawn(description.load(CORE)) in Path(r["extracted"]).read_text()


@pytest.mark.parametrize("fault", ["ta_core_nand_double", "ta_core_cut"])
def test_a_circuit_fault_misses_its_row_by_its_own_figure(planted, fault):
    """The copy's own figure, measured at the fault's column, is past the row's
    limit, and the design's on the same seeds within it by its sampling's margin."""
    v = planted[fault]
    row = next(r for r in spec.load_table() if r["id"] == v["check"].split(" ", 1)[1])
    design = {c: b[:2] for c, b in v["design"].items()}
    assert v["figures"] and spec.fault_verdict(row, v["figures"], fault, design)[0] is True, v["said"]


def test_a_fault_too_small_to_break_its_row_is_not_caught(planted):
    """The case c-fault-too-small: latch NAND 1a 1.02 times as wide, judged as
    the planted faults on the design's own seeds, is not caught (undecided is
    not enough), while the specification's factor 2 is caught."""
    small, double = planted["ta_core_nand_1p02"], planted["ta_core_nand_double"]
    assert small["inside"] and small["verdict"] == "not caught" and small["ok"], small["said"]
    assert double["verdict"] == "caught" and double["ok"], double["said"]
    assert small["design"] == double["design"], (small["said"], double["said"])
