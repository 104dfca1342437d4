"""The cmim leaf cell at every kind of size the description accepts: each
coordinate on the 5 nm grid, and the kit's full DRC clean; a tile with the
smallest units clean too (their TopMetal1 and Metal4 come from egtam.cmim_rows).

The sizes are drawn side by side under one top cell and checked by one DRC
run; a failure names the sizes its markers fall in.
"""
import json
import re
import subprocess
import tempfile
import tomllib
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from egtam import description, kit, tiler
from egtam.signoff import drc

ROOT = Path(__file__).resolve().parent.parent
GRID_NM = 5
SIZES = {
    "1.14x1.145": "smallest side, smallest area Mim.f allows",
    "1.145x1.14": "the same turned",
    "1.2x1.2": "TopMetal1 tab wider than the unit",
    "1.635x1.635": "one grid step under TM1.a wide",
    "1.645x1.645": "one grid step over TM1.a wide",
    "2.395x2.395": "one row of TopVia1, plate 1.26 um across",
    "2.405x2.405": "two rows, PCell plate past the MIM edge",
    "5.22x5.22": "the core's ramp cap",
    "8.5x8.5": "the core's load",
    "6.155x6.155": "odd number of grid steps (a centring pick)",
    "8.505x8.505": "odd number of grid steps (written by hand)",
    "2.405x1.14": "oblong: a short plate along a wide unit",
    "40.005x2.395": "oblong, wide and odd",
    "1.14x12.005": "oblong, tall and odd",
    "75.0x75.0": "the largest side (Mim.g area)",
}


def size_of(text):
    return tuple(float(v) for v in text.split("x"))


def draw_cmims(sizes, out):
    """GDS and placement report of layout_main's cmim form."""
    cmd = [kit.tool("klayout"), "-zz", "-r", str(ROOT / "egtam" / "layout_main.py"),
           "-rd", "cmim=" + ",".join(sizes), "-rd", f"out={out}"]
    # a temp folder of its own, as tiler.build_layout gives each KLayout
    with tempfile.TemporaryDirectory(prefix="egtam_klayout_") as tmp:
        p = subprocess.run(cmd, capture_output=True, text=True, env=dict(kit.env(), TMPDIR=tmp))
    gds = Path(out) / "cmim_grid.gds"
    assert p.returncode == 0 and gds.exists(), p.stdout[-3000:] + p.stderr[-3000:]
    return gds, json.loads((Path(out) / "cmim_grid.layout.json").read_text())


@pytest.fixture(scope="module")
def grid(tmp_path_factory):
    kit.check()
    return draw_cmims(SIZES, tmp_path_factory.mktemp("cmim_grid"))


def test_the_sizes_are_ones_the_description_accepts():
    for size in SIZES:
        assert description.cmim_faults(*size_of(size)) == [], size


def _points(shape):
    if shape.is_text():
        return [shape.text.trans.disp]
    poly = shape.polygon
    return list(poly.each_point_hull()) + [p for h in range(poly.holes()) for p in poly.each_point_hole(h)]


def test_every_coordinate_on_the_grid(grid):
    gds, rep = grid
    owner = {c: u["size"] for u in rep["units"] for c in u["cells"]}
    ly = db.Layout()
    ly.read(str(gds))
    assert ly.dbu == pytest.approx(0.001)
    off = []
    for cell in ly.each_cell():
        where = owner.get(cell.name, cell.name)
        for li in ly.layer_indexes():
            for s in cell.shapes(li).each():
                if any(p.x % GRID_NM or p.y % GRID_NM for p in _points(s)):
                    off.append(f"{where}: {ly.get_info(li)} {s}")
        for inst in cell.each_inst():
            d = inst.trans.disp
            if d.x % GRID_NM or d.y % GRID_NM:
                off.append(f"{where}: {inst.cell.name} placed at {d}")
    assert not off, "off the 5 nm grid:\n" + "\n".join(off)


def test_every_size_drc_clean(grid, tmp_path):
    gds, rep = grid
    r = drc.run(gds, rep["top"], tmp_path / "drc")
    assert r.clean, f"{r.summary()}\n" + "\n".join(markers_by_size(r.reports, rep))


def markers_by_size(reports, rep):
    """'size: rule' for each marker: by the cell it is in, or, in the top
    cell, by the x span of the size it lies over."""
    owner = {c: u["size"] for u in rep["units"] for c in u["cells"]}
    out = []
    for path in reports:
        for item in ET.parse(path).getroot().iter("item"):
            rule, cell = (item.findtext(k, "").strip().strip("'") for k in ("category", "cell"))
            text = " ".join(v.text or "" for v in item.iter("value"))
            xs = [float(x) for x in re.findall(r"\(?(-?[\d.]+),-?[\d.]+", text)]
            where = owner.get(cell) or next(
                (u["size"] for u in rep["units"] if xs and u["x0_um"] - 1 <= xs[0] <= u["x1_um"] + 1), cell)
            out.append(f"{where}: {rule} ({text[:100]})")
    return out


# ---------------------------------------------------------------- in a tile
# A ramp cap this small has a TopMetal1 tab (TM1.a wide) wider than its MIM;
# the load units, 2.405 um wide, have the PCell's plate 0.06 um past theirs
# and sit side by side; on units this short the PLUS islands sit among the
# routing tracks. Without cmim_rows' standoff and island pads this tile
# breaks TM1.b 18 times and M4.d 4 times (each island's Metal4 drop ends on a
# track 0.185 um below it).
SMALL_TILE = dict(ramp_cap=dict(w_um=1.14, l_um=1.145), units=2, unit_w_um=2.405, unit_l_um=1.145)


def small_tile(path):
    d = tomllib.loads((ROOT / "designs" / "core.toml").read_text())
    d["t_off_chain"]["ramp_cap"] = SMALL_TILE["ramp_cap"]
    d["c_load"].update({k: SMALL_TILE[k] for k in ("units", "unit_w_um", "unit_l_um")})
    d["tile"]["blocks"] = ["ta_core"]
    d.pop("trim")               # block trim's section: only with the block
    path.write_text(description.dumps(description.validate(d)))
    return path


def test_tile_with_the_smallest_units_drc_clean(tmp_path):
    kit.check()
    desc = small_tile(tmp_path / "small.toml")
    top = description.load(desc)["tile"]["name"]
    gds = tiler.build_layout(desc, tmp_path / "layout", "ta_core", [top])[top]
    r = drc.run(gds, gds.stem, tmp_path / "drc")
    assert r.clean, r.summary()
