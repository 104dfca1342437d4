"""KLayout entry: klayout -zz -r egtam/layout_main.py -rd desc=DESC.toml -rd block=NAME
-rd cells=NAME,... -rd out=DIR
or: klayout -zz -r egtam/layout_main.py -rd cmim=WxL,WxL,... -rd out=DIR

Runs inside KLayout's embedded Python (the system Python, not the project's
virtualenv), so the repo root goes on sys.path from this file's own location.
Draws each named cell of the block (egtam.blocks.<block>.draw), each in a
layout of its own, and writes <out>/<cell>.gds through a
temporary name, with <out>/<same stem>.layout.json, the placement report.
The report records the cell's pins in the order of the Subckt drawn ("pins"):
a layout has no port order of its own, and LVS holds the netlists' .subckt
line to this record (egtam.signoff.lvs); a block whose draw() records none
fails that cell.
A cell that cannot be drawn prints "failed <cell>: <why>" and the others
are drawn all the same; the exit code is then 1.
The cmim form draws the cmim leaf cell at each size (um), side by side
under one top cell cmim_grid, so that one DRC run checks them all.
"""
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from egtam import blocks, description, netlist  # noqa: E402


def _arg(name):
    v = globals().get(name)
    return v if v not in (None, "") else None


CMIM_GAP_NM = 20000     # between cmim cells: wider than any rule's reach, so each is checked alone


def cmim_grid(ly, spec):
    """Top cell cmim_grid holding the cmim cell of each "WxL" in spec, left to
    right; the report gives each size its cell, the cells under it and its x span."""
    from egtam.cells import cmim
    top = ly.create_cell("cmim_grid")
    x, units = 0, []
    for size in spec.split(","):
        w, l = (float(v) for v in size.split("x"))
        cell = cmim.draw(ly, netlist.cmim(w, l))
        b = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - b.left, 0)))
        below = [ly.cell(i).name for i in cell.called_cells()]
        units.append(dict(size=size, cell=cell.name, cells=[cell.name] + below,
                          x0_um=x / 1000, x1_um=(x + b.width()) / 1000))
        x += b.width() + CMIM_GAP_NM
    return top, dict(top=top.name, units=units)


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


def write(ly, cell, report, out, stem):
    """<out>/<stem>.gds of `cell` and its hierarchy, and <stem>.layout.json."""
    final = out / f"{stem}.gds"
    tmp = out / f".{stem}.gds.partial"
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    # BGNLIB/BGNSTR carry the write time unless told not to: the same
    # description must give the same bytes (compared in test_reproducible)
    opt.gds2_write_timestamps = False
    opt.select_cell(cell.cell_index())
    try:
        ly.write(str(tmp), opt)
        os.replace(tmp, final)
    finally:
        if tmp.exists():
            tmp.unlink()
    (out / f"{stem}.layout.json").write_text(json.dumps(report, indent=1) + "\n")
    print(f"wrote {final}")


def main():
    desc_path, out, spec = _arg("desc"), _arg("out"), _arg("cmim")
    if not (desc_path or spec) or not out:
        raise SystemExit("layout_main.py needs -rd desc=FILE -rd block=NAME -rd cells=NAME,... "
                         "(or -rd cmim=WxL,...) -rd out=DIR")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if spec:
        ly = new_layout()
        cell, report = cmim_grid(ly, spec)
        write(ly, cell, report, out, report["top"])
        return
    desc, mod = description.load(desc_path), blocks.module(_arg("block"))
    failed = 0
    for name in _arg("cells").split(","):
        # a layout of its own per cell: its bytes do not depend on what else was drawn
        ly = new_layout()
        try:
            cell, report = mod.draw(ly, desc, name)
        except (RuntimeError, ValueError) as e:
            # the other cells are drawn all the same: each is signed off alone
            print(f"failed {name}: {type(e).__name__}: {e}")
            failed += 1
            continue
        if not report.get("pins"):
            # without it LVS could not hold the port order: refused here, where the block is named
            print(f"failed {name}: block {_arg('block')} drew it without recording its pins")
            failed += 1
            continue
        write(ly, cell, report, out, name)
    if failed:
        raise SystemExit(f"{failed} cell{'s' * (failed != 1)} not drawn")


main()
