"""Each layout sign-off gate can fail: a case one grid step (5 nm) past its
limit must fail, and the clean case must pass.

DRC (main tables, maximal deck and antenna rules): one leaf cell of the core
alone is clean; a copy of it with two lone Metal1 bars, one at the minimum
width (0.16 um) and one a grid step under it, has exactly one violation, M1.a,
on the narrow bar. A copy with a TopMetal2 plate of twice the antenna ratio
limit (Ant.b: 200 times the gate area) on its input, stacked down to the
input's Metal1 pad, has exactly Ant.b_TopMetal2 on each gate of that input:
the antenna rules run. (The planted faults, patches applied to copies of
the project, are tests/test_faults.py's.)
LVS: the core with every device-forming shape (Activ, GatPoly, MIM) deleted
fails, and its summary names the device-count term for every model of the
schematic.

Needs the kit (nokit otherwise). The runs of this file (three DRC of a
leaf, one LVS of the core) start together, one process per core.
"""
import math
import re
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from egtam import description, kit, netlist, tiler
from egtam.blocks import ta_core
from egtam.cells import assembly, devices, rules
from egtam.cells.rules import GRID_NM
from egtam.signoff import drc, lvs

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "designs" / "core.toml"
M1_MIN_NM = 160                  # M1.a
ANT_B_RATIO = 200                # Ant.b: cumulative metal over gate area, no diode on the net
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)
# squares (nm) from Metal4 up: Metal5 pad (TopVia1 + TV1.c each side), TopVia1
# (TV1.a), TopMetal1 pad (TopVia2 + TV2.c each side, over TM1.a); TopVia2
# (TV2.a) and the least TopMetal2 (TM2.a)
STACK_TOP = (("metal5", 620), ("topvia1", 420), ("topmetal1", 1900))
TV2_NM, TM2_MIN_NM = 900, 2000
DEVICE_LAYERS = ((1, 0), (5, 0), (36, 0))    # Activ, GatPoly, MIM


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


def _gates(ly, cell):
    """Gate polygons (GatPoly over Activ) of the cell and their area (um^2)."""
    import klayout.db as db
    act, poly = (db.Region(cell.begin_shapes_rec(ly.layer(*rules.L[n]))) for n in ("activ", "gatpoly"))
    gates = (act & poly).merged()
    return gates.count(), gates.area() * rules.DBU_UM ** 2


def _leaf_with_plate(gds, top, out, pin="A"):
    """Copy of the leaf (an inverter: every gate is on `pin`) with a
    TopMetal2 plate of twice the Ant.b limit for its gate area, stacked down
    to the pin's Metal1 pad; the stack's own metal and vias stay far under
    their limits, so only the cumulative ratio up to TopMetal2 breaks.
    Returns the copy and the number of gates."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    n_gates, area_um2 = _gates(ly, cell)
    x, y = next((px, py) for px, py, m in assembly.pins(ly, cell)[pin] if m == "metal1")
    d = devices.Drawer(ly, cell)
    d.stack(x, y, 1, 5)
    side = max(TM2_MIN_NM, devices.up5(math.ceil(1000 * (2 * ANT_B_RATIO * area_um2) ** 0.5)))
    for name, s in STACK_TOP:
        d.rect(name, x - s // 2, y - s // 2, x + s // 2, y + s // 2)
    for layer, s in ((TOPVIA2, TV2_NM), (TOPMETAL2, side)):
        cell.shapes(ly.layer(*layer)).insert(db.Box(x - s // 2, y - s // 2, x + s // 2, y + s // 2))
    copy = out / f"{gds.stem}_plate.gds"
    ly.write(str(copy))
    return copy, n_gates


def _lvs_without_devices(out):
    """The core's layout with every device-forming shape deleted, against
    the core's schematic. Returns the LvsResult and the schematic."""
    import klayout.db as db
    gds = tiler.build_layout(CORE, out / "nodev", "ta_core", ["egtam_core"])["egtam_core"]
    ly = db.Layout()
    ly.read(str(gds))
    for layer in DEVICE_LAYERS:
        idx = ly.find_layer(*layer)
        if idx is not None:
            ly.clear_layer(idx)
    copy = gds.with_name(f"{gds.stem}_nodev.gds")
    ly.write(str(copy))
    cdl = gds.with_suffix(".cdl")
    return lvs.run(copy, cdl, gds.stem, out / "lvs_nodev"), cdl


def _timed(label, fn, *args):
    t0 = time.monotonic()
    res = fn(*args)
    print(f"[gates] {label}: {time.monotonic() - t0:.1f} s", flush=True)
    return res


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every sign-off run of this file, side by side."""
    kit.check()
    out = tmp_path_factory.mktemp("gates")
    leaf = netlist.inv_of(description.load(CORE)["output_stage"]).name
    gds = tiler.build_layout(CORE, out, "ta_core", [leaf])[leaf]
    bad, narrow_um = _leaf_with_bars(gds, leaf, out)
    plate, n_gates = _leaf_with_plate(gds, leaf, out)
    with ThreadPoolExecutor(kit.cores()) as ex:
        jobs = dict(clean=ex.submit(_timed, "DRC leaf clean", drc.run, gds, leaf, out / "drc_clean"),
                    bars=ex.submit(_timed, "DRC leaf with bars", drc.run, bad, leaf, out / "drc_bars"),
                    plate=ex.submit(_timed, "DRC leaf with plate", drc.run, plate, leaf, out / "drc_plate"),
                    nodev=ex.submit(_timed, "layout + LVS core without devices", _lvs_without_devices, out))
        res = {k: j.result() for k, j in jobs.items()}
    res.update(narrow_um=narrow_um, n_gates=n_gates)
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


def test_drc_antenna_rules_find_exactly_the_plate(runs):
    """Ant.b_TopMetal2 marks each gate of the plate's net, and nothing else fires."""
    r = runs["plate"]
    assert not r.clean and r.violations == {"Ant.b_TopMetal2": runs["n_gates"]}, r.summary()


def test_lvs_refuses_the_core_without_devices(runs):
    """Both terms fail; the device-count term names every model of the schematic at zero."""
    r, cdl = runs["nodev"]
    assert not r.match and r.summary.startswith(lvs.MISMATCH), r.summary
    assert lvs.COUNT_MISMATCH.lower() in r.summary, r.summary
    top = ta_core.schematic(ta_core.laid_out(description.load(CORE))).name
    for model, length in lvs.device_totals(cdl.read_text(), top):
        head = f"extracted {model} {length}".rstrip() + ": 0 devices"
        assert any(d.startswith(head) for d in r.count_diff), (head, r.count_diff)
