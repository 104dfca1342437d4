"""Each layout sign-off gate can fail: a case one grid step (5 nm) past its
limit must fail, and the clean case must pass.

DRC: one leaf cell of the core alone is clean; a copy of it with two lone
Metal1 bars, one at the minimum width (0.16 um) and one a grid step under it,
has exactly one violation, M1.a, on the narrow bar. The planted spacing fault
on the whole core gives exactly faults.DRC_EXPECTED.
LVS: the cells the missize and cmim_area faults redraw, renamed but drawn
unchanged, match their schematic (tiler "renamed"); drawn 5 nm off, they do
not, and the extracted netlist holds the 5 nm.

Needs the kit (nokit otherwise). The planted faults are the session's
(conftest.layout_faults, planted once); the runs of this file's own (two DRC
of a leaf, one LVS of the renamed core) start together, one process per core.
"""
import re
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from egtam import description, faults, kit, netlist, tiler
from egtam.cells.common import GRID_NM
from egtam.signoff import drc, lvs

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "designs" / "core.toml"
M1_MIN_NM = 160                  # M1.a


def _leaf_with_bars(gds, top, out):
    """Copy of the leaf with a Metal1 bar at the minimum width and one a grid
    step narrower, 5 um apart and 5 um right of the cell (1 um tall: clear of
    the area rule). Returns the copy and the narrow bar's x edges (um)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    m1 = ly.layer(8, 0)
    x = cell.bbox().right + 5000
    cell.shapes(m1).insert(db.Box(x, 0, x + M1_MIN_NM, 1000))
    x += 5000
    cell.shapes(m1).insert(db.Box(x, 0, x + M1_MIN_NM - GRID_NM, 1000))
    copy = out / f"{gds.stem}_m1a.gds"
    ly.write(str(copy))
    return copy, (x / 1000, (x + M1_MIN_NM - GRID_NM) / 1000)


def _timed(label, fn, *args):
    t0 = time.monotonic()
    res = fn(*args)
    print(f"[gates] {label}: {time.monotonic() - t0:.1f} s", flush=True)
    return res


def _lvs_case(out, variant):
    """The variant's layout against the schematic written beside it."""
    gds = tiler.build_layout(CORE, out, variant=variant)
    top = netlist.ta_core(description.load(CORE)).name
    return lvs.run(gds, gds.with_suffix(".cdl"), top, out / f"lvs_{variant}")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every sign-off run of this file, side by side."""
    kit.check()
    out = tmp_path_factory.mktemp("gates")
    leaf = netlist.inv_of(description.load(CORE)["output_stage"]).name
    gds = tiler.build_layout(CORE, out, leaf=leaf)
    bad, narrow_um = _leaf_with_bars(gds, leaf, out)
    with ThreadPoolExecutor(kit.cores()) as ex:
        jobs = dict(clean=ex.submit(_timed, "DRC leaf clean", drc.run, gds, leaf, out / "drc_clean"),
                    bars=ex.submit(_timed, "DRC leaf with bars", drc.run, bad, leaf, out / "drc_bars"),
                    renamed=ex.submit(_timed, "layout + LVS core renamed", _lvs_case, out, "renamed"))
        res = {k: j.result() for k, j in jobs.items()}
    res["narrow_um"] = narrow_um
    return res


def test_drc_passes_the_clean_leaf(runs):
    r = runs["clean"]
    assert r.clean and r.violations == {}, r.summary()


def test_drc_finds_exactly_the_bar_a_grid_step_too_narrow(runs):
    r = runs["bars"]
    assert not r.clean and r.violations == {"M1.a": 1}, r.summary()
    marks = [v.text for v in ET.parse(r.report).getroot().iter("value")]
    xs = sorted({float(x) for x in re.findall(r"\(([-\d.]+),", marks[0])})
    assert xs == pytest.approx(list(runs["narrow_um"]))


def test_spacing_fault_gives_exactly_the_expected_violations(layout_faults):
    v = layout_faults["spacing"]
    assert v["caught"] and v["detail"] == faults.DRC_EXPECTED["spacing"], v["said"]


def test_lvs_matches_the_redrawn_cells_when_unchanged(runs):
    r = runs["renamed"]
    assert r.match, r.summary


@pytest.mark.parametrize("variant", ["missize", "cmim_area"])
def test_lvs_refuses_one_grid_step(layout_faults, variant):
    """Mismatch, and on the device drawn 5 nm off (W of the NAND A nMOS, l of one cmim)."""
    r = layout_faults[variant]["result"]
    assert r.summary.startswith(lvs.MISMATCH), r.summary
    desc = description.load(CORE)
    drawn = {"missize": f"W={netlist.fmt_um(desc['latch_nand']['wn_um'] + tiler.MISSIZE_NM / 1000)}",
             "cmim_area": f"l={netlist.fmt_um(desc['c_load']['unit_l_um'] + tiler.CMIM_AREA_NM / 1000)}"}
    assert drawn[variant] in r.extracted.read_text(), (variant, drawn[variant])
