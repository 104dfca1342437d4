"""Each leaf cell signs off alone, and the leaf sign-off can fail.

Kit runs (nokit without the kit): every leaf of the default tile signed off
by the session's build (DRC 0, LVS match, R and C); the NAND2 of equal n and p devices, which the
default tile lacks, from the spine; then each kind's leaf against a schematic
with one device a grid step (5 nm) narrower, so the drawn device is one grid
step wider than its schematic: LVS must refuse it. Those LVS runs and the
spine's leaf run side by side, one process per core.
Kit-free: the verdict of a result with one term failing names that term alone.
"""
import dataclasses
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from egtam import checks, description, kit, netlist
from egtam.cells.common import GRID_NM
from egtam.signoff import leaves, lvs, pex

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "designs" / "core.toml"
SPINE = ROOT / "designs" / "spine.toml"
# the device each kind's planted case draws one grid step wider than its schematic
PLANT = {"inv": "N", "nand2": "NA", "nand2_equal": "NA", "seitz": "P", "cmim": "C"}


def _equal_nand():
    return next(c for c in leaves.leaf_cells(description.load(SPINE))
                if c.kind == "nand2" and c.params["wn_um"] == c.params["wp_um"]
                and c.params["ln_um"] == c.params["lp_um"])


def missized(sub, device):
    """A copy of the leaf whose `device` is one grid step narrower (a cmim:
    shorter), under the leaf's own name so LVS pairs it with the drawn cell."""
    twin = dataclasses.replace(sub, devices=list(sub.devices))
    k = next(i for i, d in enumerate(twin.devices) if d.name == device)
    d = twin.devices[k]
    step_um = GRID_NM / 1000
    twin.devices[k] = (dataclasses.replace(d, l_um=round(d.l_um - step_um, 3)) if sub.kind == "cmim"
                       else dataclasses.replace(d, w_um=round(d.w_um - step_um, 3)))
    return twin


def _planted_lvs(res, sub, device, out):
    out.mkdir(parents=True, exist_ok=True)
    cdl = out / f"{sub.name}_missized.cdl"
    cdl.write_text(netlist.write(missized(sub, device), "cdl"))
    return leaves.run_lvs(res["gds"], cdl, sub.name, out / "lvs_missized")


def _spine_nand_and_its_plant(out):
    sub = _equal_nand()
    res = leaves.signoff(SPINE, out, 1, names=[sub.name])[sub.name]
    return res, _planted_lvs(res, sub, PLANT["nand2_equal"], out / sub.name)


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """The default tile's leaves as the session's build signed them off, and
    this file's own kit runs beside them."""
    out = tmp_path_factory.mktemp("leaves")
    t0 = time.monotonic()
    core = built["leaves"]
    subs = {c.name: c for c in leaves.leaf_cells(description.load(CORE))}
    first = {}
    for name, sub in subs.items():
        first.setdefault(sub.kind, sub)
    with ThreadPoolExecutor(kit.cores()) as ex:
        spine = ex.submit(_spine_nand_and_its_plant, out / "spine")
        planted = {kind: ex.submit(_planted_lvs, core[sub.name], sub, PLANT[kind], out / "core" / sub.name)
                   for kind, sub in first.items()}
        equal, planted_equal = spine.result()
        planted = {k: j.result() for k, j in planted.items()}
    planted["nand2_equal"] = planted_equal
    print(f"[leaves] kit runs of this file: {time.monotonic() - t0:.0f} s wall on {kit.cores()} cores", flush=True)
    return dict(core=core, equal=equal, planted=planted,
                clean={**{k: core[s.name] for k, s in first.items()}, "nand2_equal": equal})


def test_every_leaf_of_the_default_tile_is_signed_off(runs):
    core = runs["core"]
    assert list(core) == [c.name for c in leaves.leaf_cells(description.load(CORE))]
    assert {r["kind"] for r in core.values()} == {"inv", "nand2", "seitz", "cmim"}
    for name, r in core.items():
        assert r["signed_off"] and r["reasons"] == [], (name, r["reasons"])
        assert r["drc"] == dict(clean=True, violations={}), name
        assert r["lvs"]["match"] and r["lvs"]["summary"].startswith(lvs.MATCH), name
        assert r["pex"]["r"] > 0 and r["pex"]["c"] > 0 and r["pex"]["misses"] == [], (name, r["pex"])


def test_the_nand_of_equal_devices_is_signed_off(runs):
    r = runs["equal"]
    assert r["signed_off"] and r["reasons"] == [], r["reasons"]
    assert r["pex"]["r"] > 0 and r["pex"]["c"] > 0


@pytest.mark.parametrize("kind", list(PLANT))
def test_lvs_refuses_a_device_one_grid_step_wider_than_its_schematic(runs, kind):
    r = runs["planted"][kind]
    assert not r["match"] and r["summary"].startswith(lvs.MISMATCH), r["summary"]
    signed, reasons = leaves.verdict(dict(runs["clean"][kind], lvs=r))
    assert not signed and [x.split(":")[0] for x in reasons] == ["LVS"], reasons


# ---------------------------------------------------------------- kit-free: the verdict
def _clean(sub):
    """A result of the leaf `sub` with every term passing: its extraction
    counts as they come out of a leaf drawn to its schematic."""
    top = leaves.alone(sub, [sub])
    counts = dict(r=12, c=30, mos=checks.mos_fingers(top), cmim=1 if sub.kind == "cmim" else 0,
                  w_um=netlist.gate_width(top),
                  settings=dict(pex.SETTINGS), mos_without_settings=0)
    return dict(kind=sub.kind, params=sub.params, drc=dict(clean=True, violations={}),
                lvs=dict(match=True, summary=lvs.MATCH), counts=counts, seconds=8.0)


def _judged(res, sub):
    """The result with its extraction misses and verdict, as signoff makes them."""
    c = res.pop("counts")
    misses = checks.extraction_misses(c, leaves.alone(sub, [sub]), pex.SETTINGS)
    res["pex"] = dict(r=c["r"], c=c["c"], mos=c["mos"], cmim=c["cmim"], misses=misses)
    res["signed_off"], res["reasons"] = leaves.verdict(res)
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
    assert leaves.line("X", r) == "[egtam] leaf X: DRC clean, LVS match, R+C 12 R 30 C [8 s]"


@pytest.mark.parametrize("term", list(TERMS))
@pytest.mark.parametrize("kind", list(KINDS))
def test_one_failing_term_is_named_alone(kind, term):
    sub = KINDS[kind]
    r = _clean(sub)
    TERMS[term](r)
    r = _judged(r, sub)
    assert not r["signed_off"]
    assert [x.split(":")[0] for x in r["reasons"]] == [term], r["reasons"]
    assert "NOT SIGNED OFF" in leaves.line("X", r)


def test_fingers_are_counted_on_the_design_template():
    """A wide device elsewhere grows the row template, and the leaf is drawn
    on it in fewer fingers than it would be alone."""
    leaf, wide = netlist.inv(2.0, 2.0, 0.13), netlist.inv(0.5, 2.0, 0.13)
    assert checks.mos_fingers(leaves.alone(leaf, [leaf])) == 4
    assert checks.mos_fingers(leaves.alone(leaf, [leaf, wide])) == 2
