"""The same description gives the same bytes: GDS, ngspice and CDL netlists,
and the Magic R+C netlist, whatever folder they are written to.

What was made deterministic, and how:
- GDS: KLayout stamps BGNLIB/BGNSTR with the time of writing; layout_main.py
  writes with gds2_write_timestamps = False. Nothing else in the file (PCell
  variants, cell names, order) moved: the two layouts below are drawn under
  different PYTHONHASHSEEDs into folders of different depth.
- ngspice and CDL netlists: already identical (the netlister orders by hand);
  held here under two hash seeds as well.
- Magic R+C: Magic 8.3's extresist sorts by pointer address (magic issue
  #538) and its .ext lists follow hash tables of pointers, so each run
  numbered the split nodes differently and some R and C values moved in the
  4th digit. pex runs Magic with address randomisation off (setarch -R), the
  few environment variables it reads, in a temporary folder of fixed name
  length on a copy of the GDS of fixed name (kit.steady, pex._magic). Magic
  writes no date and no path into the netlist, so nothing is rewritten.
"""
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from egtam import tiler
from egtam.blocks import ta_core
from egtam.signoff import pex

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "designs" / "core.toml"
TOP = "egtam_core"


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Two layouts and extractions of the core, folders of different depth, different hash seeds."""
    base = tmp_path_factory.mktemp("repro")
    outs = [base / "a", base / "deeper" / "folder" / "b"]
    for seed, out in enumerate(outs, start=1):
        with pytest.MonkeyPatch.context() as mp:
            mp.setenv("PYTHONHASHSEED", str(seed))      # KLayout's Python inherits it
            gds = tiler.build_layout(CORE, out, "ta_core", [TOP])[TOP]
        pex.extract(gds, TOP, ta_core.TOP_PINS, out / "pex")
    return outs


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.mark.parametrize("name", [f"{TOP}.gds", f"{TOP}.spice", f"{TOP}.cdl", f"pex/{TOP}_pex.spice"])
def test_same_bytes_twice(builds, name):
    a, b = (out / name for out in builds)
    assert digest(a) == digest(b), f"{a} and {b} differ"


def test_same_bytes_as_before_the_blocks_move(builds):
    """The core's GDS and its R+C netlist are those of the fixture taken
    before the flow was made generic over blocks."""
    want = json.loads((ROOT / "tests" / "cases" / "core_short_form.json").read_text())["sha256"]
    assert digest(builds[0] / f"{TOP}.gds") == want[f"{TOP}.gds"]
    assert digest(builds[0] / "pex" / f"{TOP}_pex.spice") == want[f"{TOP}_pex.spice"]


def test_no_folder_baked_in(builds):
    for out in builds:
        for name in (f"{TOP}.gds", f"{TOP}.spice", f"{TOP}.cdl", f"pex/{TOP}_pex.spice"):
            data = (out / name).read_bytes()
            assert str(out).encode() not in data and str(ROOT).encode() not in data, out / name


def test_extraction_holds_r_and_c(builds):
    """The fixed Magic run still extracts R+C (not an empty, trivially equal file)."""
    text = (builds[0] / "pex" / f"{TOP}_pex.spice").read_text()
    heads = [ln[:1] for ln in text.splitlines()]
    assert heads.count("R") > 100 and heads.count("C") > 100, text[:500]


def test_netlister_under_other_hash_seeds(tmp_path):
    """Every variant's ngspice and CDL netlist, written by two processes of different hash seeds."""
    outs = [tmp_path / "s1", tmp_path / "s2" / "deeper"]
    for seed, out in enumerate(outs, start=1):
        subprocess.run([sys.executable, "-m", "egtam", "netlist", str(CORE), "--out", str(out)], cwd=ROOT,
                       env=dict(os.environ, PYTHONHASHSEED=str(seed)), check=True, capture_output=True)
    names = sorted(p.name for p in outs[0].iterdir())
    assert names == sorted(p.name for p in outs[1].iterdir()) and len(names) >= 2
    for n in names:
        assert digest(outs[0] / n) == digest(outs[1] / n), n
