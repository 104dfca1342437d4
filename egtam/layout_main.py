"""KLayout entry: klayout -zz -r egtam/layout_main.py -rd desc=DESC.toml -rd out=DIR
[-rd variant=missize|cmim_area|extra|open|short|spacing|narrow|renamed] [-rd leaf=CELLNAME]

Runs inside KLayout's embedded Python (the system Python, not the project's
virtualenv), so the repo root goes on sys.path from this file's own location.
Writes <out>/<top>[_<variant>].gds (or <out>/<leaf>.gds) through a temporary
name, and <out>/<same stem>.layout.json with the placement report.
"""
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from egtam import description, tiler  # noqa: E402


def _arg(name):
    v = globals().get(name)
    return v if v not in (None, "") else None


def main():
    desc_path, out = _arg("desc"), _arg("out")
    if not desc_path or not out:
        raise SystemExit("layout_main.py needs -rd desc=FILE -rd out=DIR")
    variant, leaf = _arg("variant"), _arg("leaf")
    desc = description.load(desc_path)
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    if leaf:
        cell, _ = tiler.build_leaf(ly, desc, leaf)
        report = dict(top=cell.name)
    else:
        cell, report = tiler.build(ly, desc, variant)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    stem = tiler.output_names(report["top"], variant, leaf)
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


main()
