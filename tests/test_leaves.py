"""Every cell of every block signs off alone, each leaf cell at a grid of
its sizes, and the sign-off can fail.

Kit runs (nokit without the kit): the session's build signed off every
cell of the default tile's blocks (the core with its leaf cells, and the
leaf-cell blocks inverter, nand2, seitz and cmim at their grids: DRC 0,
LVS match, R and C); the planted fault missize (a patch applied to a copy by
tests/plant.py) draws in each leaf-cell block one device a grid step (5 nm)
wider or longer than its schematic, which LVS must refuse.
Kit-free: the verdict of a result with one term failing names that term
alone; a block with one cell failing names that cell alone.
"""
import pytest

from egtam import blocks, checks, description as dsc, netlist, scope
from egtam.signoff import cells, lvs, pex

from conftest import CORE

LEAF_BLOCKS = ("inverter", "nand2", "seitz", "cmim", "starved_inverter")


def test_every_cell_of_every_block_is_signed_off_alone(built):
    desc = dsc.load(CORE)
    assert list(built["blocks"]) == desc["tile"]["blocks"]
    for b, sb in built["blocks"].items():
        assert list(sb["cells"]) == [c.name for c in blocks.module(b).cells(desc)], b
        print("\n".join([f"block {b}:"] + cells.table(sb["cells"])))
        for name, r in sb["cells"].items():
            assert r["signed_off"] and r["reasons"] == [], (b, name, r["reasons"])
            assert r["drc"] == dict(clean=True, violations={}), (b, name)
            assert r["lvs"]["match"] and r["lvs"]["summary"].startswith(lvs.MATCH), (b, name)
            assert r["pex"]["r"] > 0 and r["pex"]["c"] > 0 and r["pex"]["misses"] == [], (b, name, r["pex"])
        assert scope.block_misses(sb) == [], b


@pytest.mark.parametrize("block", ["inverter", "nand2", "seitz"])
def test_a_mos_grid_spans_the_description_in_one_and_several_fingers(built, block):
    got = built["blocks"][block]["cells"].values()
    w = [x for r in got for x in (r["params"]["wn_um"], r["params"]["wp_um"])]
    lengths = [x for r in got for k, x in r["params"].items() if k in ("l_um", "ln_um", "lp_um")]
    assert min(w) == dsc.MOS_MIN_W_UM and max(w) == dsc.MOS_MAX_W_UM
    assert min(lengths) == dsc.MOS_MIN_L_UM and max(lengths) == dsc.MOS_MAX_L_UM
    assert min(r["fingers"] for r in got) == 1 and max(r["fingers"] for r in got) >= 4
    assert len({r["fingers"] for r in got}) >= 3          # the middle size in between


def test_the_nand_grid_has_equal_and_unequal_devices(built):
    got = built["blocks"]["nand2"]["cells"].values()
    equal = [r for r in got if r["params"]["ln_um"] == r["params"]["lp_um"]]
    assert len(equal) == 3 and len(got) == 6


def test_the_cmim_grid_spans_the_description(built):
    got = [r["params"] for r in built["blocks"]["cmim"]["cells"].values()]
    sides = [x for p in got for x in (p["w_um"], p["l_um"])]
    assert min(sides) == dsc.CMIM_MIN_SIDE_UM and max(sides) == dsc.CMIM_MAX_SIDE_UM
    small = min(got, key=lambda p: p["w_um"] * p["l_um"])
    # the smallest area Mim.f allows on the grid: one grid step shorter fails it
    assert dsc.cmim_faults(small["w_um"], small["l_um"]) == []
    assert dsc.cmim_faults(small["w_um"], round(small["l_um"] - dsc.GRID_UM, 3)) != []


@pytest.mark.parametrize("block", LEAF_BLOCKS)
def test_lvs_refuses_a_device_one_grid_step_off_in_the_layout(built, planted, block):
    """The planted fault missize (tests/faults/missize.patch, applied to a copy)
    draws each grid point with one device a grid step off; its middle point
    is checked, and LVS refuses it on both terms; the clean cell's sign-off
    with that LVS verdict names LVS alone."""
    v = planted["missize"]
    target = next(t for t in v["targets"] if t.split("/")[0] == block)
    r = v["targets"][target]
    assert v["check"] == "lvs" and r["verdict"] is False, r["said"]
    assert r["log_match"] is False and r["count_diff"], r["said"]
    clean = built["blocks"][block]["cells"][target.split("/")[1]]
    signed, reasons = cells.verdict(dict(clean, lvs=dict(match=False, summary=r["said"])))
    assert not signed and [x.split(":")[0] for x in reasons] == ["LVS"], reasons


def test_a_block_with_one_cell_failing_names_that_cell_alone():
    ok = dict(drc=dict(clean=True, violations={}), lvs=dict(match=True, summary=lvs.MATCH),
              pex=dict(r=1, c=1, misses=[]))
    for k in range(3):
        sb = dict(cells={f"c{i}": dict(ok) for i in range(3)})
        sb["cells"][f"c{k}"] = dict(ok, drc=dict(clean=False, violations={"M1.a": 1}))
        assert scope.block_misses(sb) == [f"c{k}: DRC: M1.a: 1"]
    assert scope.block_misses(dict(cells={"c0": ok})) == []
    assert scope.block_misses({}) == [scope.NOT_BUILT]


# ---------------------------------------------------------------- kit-free: the verdict
def _clean(sub):
    """A result of the leaf `sub` with every term passing: its extraction
    counts as they come out of a leaf drawn to its schematic."""
    top = cells.alone(sub, [sub])
    counts = dict(r=12, c=30, mos=checks.mos_fingers(top), cmim=1 if sub.kind == "cmim" else 0,
                  w_um=netlist.gate_width(top),
                  settings=dict(pex.SETTINGS), mos_without_settings=0)
    return dict(kind=sub.kind, params=sub.params, drc=dict(clean=True, violations={}),
                lvs=dict(match=True, summary=lvs.MATCH), counts=counts, seconds=8.0)


def _judged(res, sub):
    """The result with its extraction misses and verdict, as signoff makes them."""
    c = res.pop("counts")
    misses = checks.extraction_misses(c, cells.alone(sub, [sub]), pex.SETTINGS)
    res["pex"] = dict(r=c["r"], c=c["c"], mos=c["mos"], cmim=c["cmim"], misses=misses)
    res["signed_off"], res["reasons"] = cells.verdict(res)
    return res


def _drc_one(r):
    r["drc"] = dict(clean=False, violations={"M1.a": 1})


def _lvs_mismatch(r):
    r["lvs"] = dict(match=False, summary=lvs.MISMATCH)


def _no_r(r):
    r["counts"]["r"] = 0


def _no_c(r):
    r["counts"]["c"] = 0


def _device_fewer(r):
    """One MOS finger fewer than drawn for the schematic (a cmim: no cmim)."""
    r["counts"]["mos" if r["counts"]["mos"] else "cmim"] -= 1


TERMS = {"DRC": _drc_one, "LVS": _lvs_mismatch, "R": _no_r, "C": _no_c, "extraction": _device_fewer}
KINDS = {"inv": netlist.inv(1.0, 2.0, 0.13), "nand2": netlist.nand2(1.0, 1.0, 0.13),
         "seitz": netlist.seitz_half(1.0, 2.0, 0.26), "cmim": netlist.cmim(8.5, 8.5)}


@pytest.mark.parametrize("kind", list(KINDS))
def test_a_result_with_every_term_passing_is_signed_off(kind):
    r = _judged(_clean(KINDS[kind]), KINDS[kind])
    assert r["signed_off"] and r["reasons"] == [] and r["pex"]["misses"] == []
    assert cells.line("X", r) == "[egtam] X: DRC clean, LVS match, R+C 12 R 30 C [8 s]"


@pytest.mark.parametrize("term", list(TERMS))
@pytest.mark.parametrize("kind", list(KINDS))
def test_one_failing_term_is_named_alone(kind, term):
    sub = KINDS[kind]
    r = _clean(sub)
    TERMS[term](r)
    r = _judged(r, sub)
    assert not r["signed_off"]
    assert [x.split(":")[0] for x in r["reasons"]] == [term], r["reasons"]
    assert "NOT SIGNED OFF" in cells.line("X", r)


def test_fingers_are_counted_on_the_block_template():
    """A wide device elsewhere in the block grows the row template, and the
    leaf is drawn on it in fewer fingers than it would be alone."""
    leaf, wide = netlist.inv(2.0, 2.0, 0.13), netlist.inv(0.5, 2.0, 0.13)
    assert checks.mos_fingers(cells.alone(leaf, [leaf])) == 4
    assert checks.mos_fingers(cells.alone(leaf, [leaf, wide])) == 2


# ---------------------------------------------------------------- kit-free: the sign-off engine stops at a failure
def _engine(monkeypatch, tmp_path, bad_cell, stop=True):
    """cells.signoff over the nand2 block with its tools replaced: every cell
    drawn and passing but `bad_cell`, whose DRC finds one M1.a at once while
    every other run takes 0.1 s; one worker, so the runs go in their queued
    order (every DRC first)."""
    import time
    from egtam.signoff import cells as eng
    desc = tmp_path / "d.toml"
    desc.write_text('[tile]\nname = "t"\nvdd_v = 1.2\nblocks = ["nand2"]\n')
    monkeypatch.setattr(eng, "draw", lambda d, out, block, names: ({n: tmp_path / f"{n}.gds" for n in names}, {}))
    def slow(v):
        time.sleep(0.1)
        return v
    monkeypatch.setattr(eng, "run_drc", lambda gds, top, run_dir: dict(clean=False, violations={"M1.a": 1})
                        if top == bad_cell else slow(dict(clean=True, violations={})))
    monkeypatch.setattr(eng, "run_lvs", lambda gds, cdl, top, run_dir: slow(dict(match=True, summary=lvs.MATCH)))
    monkeypatch.setattr(eng, "run_pex", lambda gds, sub, block_cells, run_dir: slow(dict(r=1, c=1, mos=1, cmim=0,
                                                                                          misses=[])))
    return eng.signoff([eng.Item("nand2", desc, tmp_path / "layout")], workers=1, stop=stop)["nand2"]


@pytest.mark.parametrize("k", [0, 3, 5])
def test_the_first_failing_cell_stops_the_sign_off_naming_it_alone(monkeypatch, tmp_path, k):
    names = [c.name for c in blocks.module("nand2").cells({})]
    got = _engine(monkeypatch, tmp_path, names[k])
    assert got[names[k]]["reasons"] == ["DRC: M1.a: 1"]
    failed = [n for n, r in got.items() if r["reasons"] not in ([], [scope.NOT_RUN])]
    assert failed == [names[k]]
    # the failing DRC stopped the sign-off before any other cell had its three runs
    assert all(r.get("not_run") and not r["signed_off"] for n, r in got.items() if n != names[k])
    from egtam import flow
    assert list(flow.block_failures({"nand2": got})) == ["nand2"]
    assert flow.block_failures({"nand2": got})["nand2"] == [f"{names[k]}: DRC: M1.a: 1"]


def test_without_a_failure_every_cell_is_signed_off(monkeypatch, tmp_path):
    from egtam import flow
    got = _engine(monkeypatch, tmp_path, "none")
    assert all(r["signed_off"] and r["reasons"] == [] for r in got.values()) and len(got) == 6
    assert flow.block_failures({"nand2": got}) == {}


def test_without_stop_every_cell_runs_and_only_the_bad_one_fails(monkeypatch, tmp_path):
    names = [c.name for c in blocks.module("nand2").cells({})]
    got = _engine(monkeypatch, tmp_path, names[2], stop=False)
    assert [n for n, r in got.items() if not r["signed_off"]] == [names[2]]


@pytest.mark.parametrize("term", ["drc", "lvs", "pex"])
def test_a_term_not_run_never_signs_a_cell_off(term):
    """A term left not run (a stopped sign-off) is no pass: alone it reads
    "not run"; beside a failing term the failing one is named."""
    ok = dict(drc=dict(clean=True, violations={}), lvs=dict(match=True, summary=lvs.MATCH),
              pex=dict(r=1, c=1, misses=[]))
    skipped = dict(ok, **{term: dict(not_run=True)})
    assert scope.signoff_misses(skipped) == [scope.NOT_RUN]
    assert scope.signoff_misses({t: dict(not_run=True) for t in ok}) == [scope.NOT_RUN]
    other = next(t for t in ok if t != term)
    bad = dict(skipped, **{other: dict(drc=dict(clean=False, violations={"M1.a": 1}),
                                       lvs=dict(match=False, summary="no"), pex=dict(r=0, c=1, misses=[]))[other]})
    assert [m.split(":")[0] for m in scope.signoff_misses(bad)] == [{"drc": "DRC", "lvs": "LVS", "pex": "R"}[other]]
