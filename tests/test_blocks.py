"""Blocks: what every block module gives, the description naming its blocks,
the core's figures unchanged by the move to blocks, and a build that stops
at the first block it cannot draw or sign off.

Kit-free: every block module gives the functions the flow uses (egtam.blocks);
the description's `blocks` field is checked (field, value, rule); no module
of the report imports another that imports it back.
Kit (nokit without it): the session's short-form figures against the
fixture taken before the move (tests/cases/core_short_form.json); a
description that validates but cannot be laid out stops after drawing,
before any bench, with the block, the cell and the reason, exit 1, its
outputs kept whole as <out>.failed; `build --block` builds that one block,
held to its own rows and entries.
"""
import ast
import json
import math
import subprocess
import sys
import inspect
import tomllib

import pytest

from egtam import blocks, description
from egtam.blocks import ta_core

from conftest import CORE, OUT, ROOT, layout_dir

API = ("SECTIONS", "cross_check", "cells", "draw", "benches", "measurements", "summary", "report_lines")
FIXTURE = ROOT / "tests" / "cases" / "core_short_form.json"
# the figures of the core compared with the fixture, every column of each
FIGURES = ("gain", "range_ps", "offset_rms_ps", "offset_sigma_ps", "offset_mean_ps", "i_avg_ua", "area_um2")


@pytest.mark.parametrize("name", blocks.kinds())
def test_every_block_gives_what_the_flow_uses(name):
    mod = blocks.module(name)
    missing = [a for a in API if not hasattr(mod, a)]
    assert not missing, f"block {name} lacks {missing}"
    desc = description.load(CORE)
    cells = mod.cells(desc)
    assert cells and len({c.name for c in cells}) == len(cells)
    # a planted fault is a patch of tests/faults/, never a switch of the product
    assert list(inspect.signature(mod.draw).parameters) == ["layout", "desc", "name"], name


def test_an_unknown_block_is_named_with_the_blocks_there_are():
    with pytest.raises(ValueError, match="no block 'nokit'.*ta_core"):
        blocks.module("nokit")


def _with_blocks(value):
    d = tomllib.loads(CORE.read_text())
    d["tile"]["blocks"] = value
    return d


@pytest.mark.parametrize("value, rule", [
    (["ta_core", "nokit"], "no block 'nokit'"),
    (["ta_core", "ta_core"], "names a block twice"),
    ([], "non-empty list"),
    ("ta_core", "non-empty list"),
    ([1], "non-empty list"),
])
def test_the_blocks_field_names_field_value_and_rule(value, rule):
    with pytest.raises(description.DescriptionError) as e:
        description.validate(_with_blocks(value))
    assert f"tile.blocks = {description.show(value)}: " in str(e.value) and rule in str(e.value), str(e.value)


def test_a_section_of_a_block_not_named_is_refused():
    """Without ta_core, the core's sections are no part of the tile."""
    with pytest.raises(description.DescriptionError, match=r"input_buffer = .*: unknown key"):
        description.validate(_with_blocks(["cmim"]))
    d = {"tile": dict(name="leaves", vdd_v=1.2, blocks=["cmim", "nand2"])}
    assert description.validate(d)["tile"]["blocks"] == ["cmim", "nand2"]


def test_a_description_without_blocks_names_the_core():
    d = tomllib.loads(CORE.read_text())
    del d["tile"]["blocks"]
    del d["trim"]               # block trim's section: allowed only when the tile names it
    assert description.validate(d)["tile"]["blocks"] == ["ta_core"]


def _imports(path):
    tree = ast.parse(path.read_text())
    out = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom) and n.module:
            out |= {n.module} | {f"{n.module}.{a.name}" for a in n.names}
        elif isinstance(n, ast.Import):
            out |= {a.name for a in n.names}
    return out


def test_no_module_imports_one_that_imports_it_back():
    """The report and its plots, and every other pair of egtam modules."""
    mods = {".".join(p.relative_to(ROOT).with_suffix("").parts): p for p in (ROOT / "egtam").rglob("*.py")}
    deps = {m: {d for d in _imports(p) if d in mods} for m, p in mods.items()}
    circles = sorted((a, b) for a in deps for b in deps[a] if a < b and a in deps.get(b, ()))
    assert circles == [], circles
    assert "egtam.report" not in deps["egtam.reportplots"]


# ---------------------------------------------------------------- kit runs
def _same(a, b):
    return (isinstance(a, float) and isinstance(b, float) and math.isnan(a) and math.isnan(b)) or a == b


def _untrimmed(col):
    """A release 0.1 column as a trimmed build names the laid-out core's: tt_27_post -> tt_27_post_untrimmed."""
    return "layout_untrimmed" if col == "layout" else col.replace("_post", "_post_untrimmed")


def test_the_laid_out_cores_figures_are_those_before_the_trim(built, results):
    """The core is laid out as in release 0.1 (the trimmed core's layout is
    the next step): its post-layout gain, range, offset, current and T_off at
    every column, and its area, equal the fixture to the digit (its post-layout
    columns taken again when the extraction came to count each capacitance once:
    the fixture's note). The pre-layout columns are the trimmed core's now."""
    want = json.loads(FIXTURE.read_text())["measurements"]
    t_off = {f"{c}_post" + ("" if v == "td" else f"_{v}"): r["sweep"]["t_off_ps"]
             for c, vs in results["post"]["corners"].items() for v, r in vs.items()}
    for k in (*FIGURES, "t_off_ps"):
        old = {c: v for c, v in want[k].items() if "_post" in c or c == "layout"}
        got = t_off if k == "t_off_ps" else {c: built["measurements"][k].get(_untrimmed(c)) for c in old}
        assert old and set(got) == set(old), k
        bad = {c: (got[c], old[c]) for c in old if not _same(got[c], old[c])}
        assert not bad, (k, bad)


def test_the_fixture_would_catch_a_change(built):
    """The comparison above is no formality: one figure moved in its last digit fails it."""
    want = json.loads(FIXTURE.read_text())["measurements"]["gain"]["tt_27_post"]
    assert not _same(want * (1 + 1e-15), want)
    assert _same(built["measurements"]["gain"]["tt_27_post_untrimmed"], want)


def test_a_description_that_cannot_be_laid_out_stops_before_any_bench(tmp_path):
    """Eight 75 um cmim units on each latch output validate but do not fit:
    the build stops after drawing, names the block, the cell and why, exits
    1 without a traceback, and keeps its outputs whole as <out>.failed."""
    case, out = ROOT / "tests" / "cases" / "layout_cmim_eight_75.toml", tmp_path / "b"
    description.load(case)
    p = subprocess.run([sys.executable, "-m", "egtam", "build", str(case), "--out", str(out)], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 1 and "Traceback" not in p.stdout + p.stderr, p.stderr
    assert "block ta_core, cmim_eight_75: layout: RuntimeError: cmim units of several sizes" in p.stderr, p.stderr
    failed = out.with_name("b.failed")
    assert not out.exists() and not out.with_name("b.partial").exists() and failed.is_dir()
    s = json.loads((failed / "summary.json").read_text())
    assert s["failed"] and not any((failed / "ta_core").glob("bench_*"))
    assert "layout: RuntimeError" in s["blocks"]["ta_core"]["cells"]["cmim_eight_75"]["reasons"][0]
    r = subprocess.run([sys.executable, "-m", "egtam", "report", str(failed)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 1 and "block ta_core not signed off: cmim_eight_75: layout:" in r.stdout


def test_build_of_one_block_is_held_to_that_blocks_rows_and_entries(tmp_path):
    """`build --block cmim`: the cmim grid signed off where the README says,
    its scope entry proven; the core's rows are no part of it."""
    out = tmp_path / "one"
    p = subprocess.run([sys.executable, "-m", "egtam", "build", str(CORE), "--block", "cmim", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr
    s = json.loads((out / "summary.json").read_text())
    assert s["only"] == "cmim" and list(s["blocks"]) == ["cmim"]
    cells = s["blocks"]["cmim"]["cells"]
    assert list(cells) == [c.name for c in blocks.module("cmim").cells({})]
    assert all(r["signed_off"] for r in cells.values())
    for name in cells:
        assert (out / "cmim" / "layout" / f"{name}.gds").is_file()
        assert (out / "cmim" / "layout" / name / "pex" / f"{name}_pex.spice").is_file()
    assert "block cmim alone" in p.stdout and "Unmet: not met or not built (0 of 1;" in p.stdout
    assert "gain_typ" not in p.stdout.split("## Specification table", 1)[1]


def test_layout_only_runs_no_bench(tmp_path):
    """`layout`: the form is "layout" and no row is held (kit-free: a summary as it writes one)."""
    from egtam import flow
    (tmp_path / "summary.json").write_text(json.dumps(dict(tile="t", form="layout", times_s={}, blocks={})))
    assert flow.report(tmp_path) == []


def test_a_block_the_description_does_not_name_is_refused(tmp_path):
    p = subprocess.run([sys.executable, "-m", "egtam", "layout", str(CORE), "--block", "nokit",
                        "--out", str(tmp_path / "x")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and "--block = 'nokit': the description names the blocks" in p.stderr, p.stderr
    assert not list(tmp_path.iterdir())


def test_the_core_is_drawn_where_the_readme_says(built):
    core = OUT / "core" / "ta_core" / layout_dir(built)
    for f in ("egtam_core.gds", "egtam_core.cdl", "egtam_core.spice", "egtam_core/pex/egtam_core_pex.spice"):
        assert (core / f).is_file(), f
    assert (OUT / "core" / "egtam_core.toml").is_file()
    final = description.load(OUT / "core" / "egtam_core.toml")
    assert ta_core.schematic(ta_core.laid_out(final)).name == "egtam_core" and "trim" in final
    for f in ("trim_sweep/trim_sweep.png", "bench_pre/results.json"):
        assert (OUT / "core" / "ta_core" / f).is_file(), f


def test_two_blocks_giving_one_measure_are_refused(monkeypatch):
    """The figures of all blocks share one namespace: a measure given twice
    is refused naming the block, and distinct measures merge."""
    from types import SimpleNamespace
    from egtam import flow
    given = {"a": {"gain": {"tt_27_pre": 5.0}}, "b": {"gain": {"tt_27_pre": 6.0}}, "c": {"t_in_ps": {"k0": 1.0}}}
    monkeypatch.setattr(blocks, "module", lambda n: SimpleNamespace(measurements=lambda r: given[n]))
    assert flow.measurements(["a", "c"], {"a": {}, "c": {}}) == {**given["a"], **given["c"]}
    with pytest.raises(ValueError, match="block b: measure gain is another block's too"):
        flow.measurements(["a", "b"], {"a": {}, "b": {}})
