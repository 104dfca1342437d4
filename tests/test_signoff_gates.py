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
Every block of the default tile: its own cell as the build drew it matches an
unchanged copy of the CDL the build wrote, and LVS alone refuses two damaged
copies: one device's W 1 nm wider (the kit's deck sets no tolerance on MOS or
cmim sizes, so KLayout compares them to its default, a relative 1e-6; 1 nm
is far past that on any device there, parallel devices summed or not), and the
first two ports of the .subckt line swapped (the port-order term). The shared
case c-lvs-port-order (tests/fixtures/c-lvs-port-order, the same files as the
shared copy beside the repository) is rebuilt from the CDL the build writes:
A/B and OUTA/OUTB on the core, D0/D3 on the trim; each must mismatch.
A view the port-order term holds is never passed by its absence (the shared
case c-lvs-missing-view, tests/fixtures/c-lvs-missing-view): the core as the
build drew it, copied without its ngspice netlist, fails the case's command
(`python3 -m egtam.signoff.lvs`) naming that view; the same run judged with
the netlist beside it, its first two ports swapped, fails naming the swap,
and as the build wrote it, matches. Every cell of the build, its own LVS run
judged again on a copy of its views without the ngspice netlist, fails alike.

Needs the kit (nokit otherwise). The runs of this file (three DRC of a
leaf, one LVS of the core; the damaged netlists' LVS and the case's copy
of the core) start together, one
process per core.
"""
import json
import math
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from egtam import blocks, description, kit, netlist, tiler
from egtam.blocks import ta_core
from egtam.cells import assembly, devices, rules
from egtam.cells.rules import GRID_NM
from egtam.signoff import drc, lvs

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "designs" / "core.toml"
TILE_BLOCKS = description.load(CORE)["tile"]["blocks"]
CASE = ROOT / "tests" / "fixtures" / "c-lvs-port-order"
# the case's files: {stem: (block, the two ports swapped)}
CASE_SWAPS = {"egtam_core_A_B_swapped": ("ta_core", "A", "B"),
              "egtam_core_OUTA_OUTB_swapped": ("ta_core", "OUTA", "OUTB"),
              "starve_bias_D0_D3_swapped": ("trim", "D0", "D3")}
WIDER_NM = 1                     # on one device's W: past the deck's tolerance (see the docstring)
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
    # the drawing's views go with the copy (LVS holds them): the devices alone are to fail it
    for key, view in lvs.beside(gds).items():
        lvs.beside(copy)[key].write_bytes(view.read_bytes())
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
    assert not r.match and r.summary.startswith(lvs.MISMATCH) and r.port_diff == [], r.summary
    assert lvs.COUNT_MISMATCH.lower() in r.summary, r.summary
    top = ta_core.schematic(ta_core.laid_out(description.load(CORE))).name
    for model, length in lvs.device_totals(cdl.read_text(), top):
        head = f"extracted {model} {length}".rstrip() + ": 0 devices"
        assert any(d.startswith(head) for d in r.count_diff), (head, r.count_diff)


# ---------------------------------------------------------------- every block's LVS netlist damaged
def own_cell(built, block):
    """(name, GDS) of the block's own cell as the build signed it off (its cells' first)."""
    name = next(iter(built["blocks"][block]["cells"]))
    return name, Path(built["blocks"][block]["cells"][name]["gds"])


def swapped(text, top, a, b):
    """The netlist with ports a and b swapped on the .subckt line of `top`, nothing else changed."""
    lines = text.split("\n")
    i = next(k for k, s in enumerate(lines) if s.split()[:2] == [".subckt", top])
    tok = lines[i].split()
    ia, ib = tok.index(a, 2), tok.index(b, 2)
    tok[ia], tok[ib] = b, a
    lines[i] = " ".join(tok)
    return "\n".join(lines)


def wider(text):
    """The netlist with its first MOS (else cmim) device's w WIDER_NM wider; (text, that device's line)."""
    m = re.search(r"^(M\S* .* w=)([\d.]+)u", text, re.M) or re.search(r"^(C\S* .* w=)([\d.]+)u", text, re.M)
    assert m, "no MOS or cmim device with a w in the netlist"
    w = netlist.fmt_um(float(m.group(2)) + WIDER_NM / 1000)
    return text[:m.start()] + m.group(1) + w + text[m.end():], m.group(0)


def _lvs_copy(gds, text, top, run_dir):
    """LVS of the build's layout against `text` written as a copy of its CDL in run_dir."""
    run_dir.mkdir(parents=True)
    cdl = run_dir / gds.with_suffix(".cdl").name
    cdl.write_text(text)
    return lvs.run(gds, cdl, top, run_dir / "lvs")


@pytest.fixture(scope="module")
def damaged(built, tmp_path_factory):
    """{(block, case): LvsResult} of each block's own cell against copies of
    its CDL: "unchanged", "wider" (one W), "swapped" (its first two ports)
    and the shared case's swaps on their blocks; and the case c-lvs-missing-view
    on the core (_missing_view_case); all runs side by side."""
    out = tmp_path_factory.mktemp("damaged")
    todo = {}
    for b in TILE_BLOCKS:
        top, gds = own_cell(built, b)
        text = gds.with_suffix(".cdl").read_text()
        todo[b, "unchanged"] = (gds, text, top)
        todo[b, "wider"] = (gds, wider(text)[0], top)
        todo[b, "swapped"] = (gds, swapped(text, top, *lvs.subckt_ports(text, top)[0][:2]), top)
    for case, (b, x, y) in CASE_SWAPS.items():
        gds, text, top = todo[b, "unchanged"]
        todo[b, case] = (gds, swapped(text, top, x, y), top)
    first = {}      # one run per distinct netlist: the core's first two ports are the case's A/B
    for k, (gds, text, top) in todo.items():
        first.setdefault((k[0], text), k)
    core, core_gds = own_cell(built, "ta_core")
    with ThreadPoolExecutor(kit.cores()) as ex:
        case = ex.submit(_timed, "LVS ta_core without its ngspice netlist", _missing_view_case, core_gds, core,
                         out / "missing_view")
        jobs = {k: ex.submit(_timed, f"LVS {k[0]} {k[1]}", _lvs_copy, gds, text, top, out / f"{k[0]}_{k[1]}")
                for k, (gds, text, top) in todo.items() if first[k[0], text] == k}
        res = {k: jobs[first[k[0], text]].result() for k, (gds, text, top) in todo.items()}
        res["ta_core", "c-lvs-missing-view"] = case.result()
        return res


@pytest.mark.parametrize("block", TILE_BLOCKS)
def test_lvs_passes_each_blocks_own_cell_against_its_netlist_unchanged(damaged, block):
    r = damaged[block, "unchanged"]
    assert r.match and r.port_diff == [] and r.count_diff == [], r.summary


@pytest.mark.parametrize("block", TILE_BLOCKS)
def test_lvs_refuses_one_device_a_nanometre_wider(damaged, built, block):
    """The kit's deck itself refuses it (its log), and the device totals name that model."""
    r = damaged[block, "wider"]
    top, gds = own_cell(built, block)
    line = wider(gds.with_suffix(".cdl").read_text())[1]
    assert not r.match and r.log_match is False and r.port_diff == [], (line, r.summary)
    model = re.search(r" (sg13_\w+|cap_cmim) ", line).group(1)
    assert len(r.count_diff) == 1 and r.count_diff[0].startswith(f"extracted {model}"), (line, r.count_diff)


@pytest.mark.parametrize("block", TILE_BLOCKS)
def test_lvs_refuses_the_first_two_ports_swapped(damaged, built, block):
    """The deck and the device totals pass it; the port-order term alone refuses it, naming the swap."""
    r = damaged[block, "swapped"]
    top, gds = own_cell(built, block)
    a, b = lvs.subckt_ports(gds.with_suffix(".cdl").read_text(), top)[0][:2]
    assert not r.match and r.log_match and r.count_diff == [], r.summary
    assert len(r.port_diff) == 1 and r.port_diff[0].startswith(f"{top}: the layout's pins are ") \
        and r.port_diff[0].endswith(f"({a} and {b} swapped)"), r.port_diff


# ---------------------------------------------------------------- the shared case c-lvs-port-order
@pytest.mark.parametrize("case", CASE_SWAPS)
def test_shared_case_fails_the_port_term_alone(case):
    """Each of the case's netlists against the pins its block draws, in their order (no kit)."""
    block, a, b = CASE_SWAPS[case]
    sub = blocks.module(block).cells(description.load(CORE))[0]
    record = json.dumps(dict(top=sub.name, pins=sub.pins))
    diff = lvs.port_diff(record, [("schematic", (CASE / f"{case}.cdl").read_text())], sub.name)
    assert len(diff) == 1 and diff[0].endswith(f"({a} and {b} swapped)"), diff


@pytest.mark.parametrize("case", CASE_SWAPS)
def test_shared_case_rebuilt_from_the_build_mismatches(damaged, built, case):
    """The case's swap rebuilt from the CDL the build writes: its .subckt line is the
    case's, and LVS says mismatch; the unchanged CDL matches."""
    block, a, b = CASE_SWAPS[case]
    top, gds = own_cell(built, block)
    rebuilt = swapped(gds.with_suffix(".cdl").read_text(), top, a, b)
    assert lvs.subckt_ports(rebuilt, top) == lvs.subckt_ports((CASE / f"{case}.cdl").read_text(), top)
    r = damaged[block, case]
    assert not r.match and r.port_diff and r.port_diff[0].endswith(f"({a} and {b} swapped)"), r.summary
    assert damaged[block, "unchanged"].match, damaged[block, "unchanged"].summary


# ---------------------------------------------------------------- the shared case c-lvs-missing-view
def _cell_copy(gds, folder):
    """The build's layout of a cell copied into `folder` with its CDL and pin
    record, without its ngspice netlist. Returns the copy's GDS and CDL."""
    folder.mkdir(parents=True)
    for f in (gds, gds.with_suffix(".cdl"), lvs.beside(gds)["record"]):
        shutil.copy2(f, folder / f.name)
    return folder / gds.name, folder / gds.with_suffix(".cdl").name


def _missing_view_case(gds, top, out):
    """The case's command on a copy of the cell without its ngspice netlist
    (1), then that run judged again with the build's netlist beside it, its
    first two ports swapped (2), and unchanged (the control).
    {case: (exit status, output) for (1), and lvs.judge's answer for each}."""
    copy, cdl = _cell_copy(gds, out)
    p = subprocess.run([sys.executable, "-m", "egtam.signoff.lvs", str(copy), str(cdl), top, str(out / "lvs")],
                       cwd=ROOT, capture_output=True, text=True)
    said = dict(command=(p.returncode, p.stdout + p.stderr), missing=lvs.judge(out / "lvs", copy, cdl, top))
    text = lvs.beside(gds)["spice"].read_text()
    for case, spice in (("swapped", swapped(text, top, *lvs.subckt_ports(text, top)[0][:2])), ("unchanged", text)):
        lvs.beside(copy)["spice"].write_text(spice)
        said[case] = lvs.judge(out / "lvs", copy, cdl, top)
    return said


def _missing_words(top, gds):
    pins = json.loads(lvs.beside(gds)["record"].read_text())["pins"]
    return f"{top}: the ngspice netlist is missing or unreadable; the layout's pins are {' '.join(pins)}"


def test_shared_case_missing_view_fails_the_command_naming_it(damaged, built):
    """(1): the case's command exits 1, the kit's deck and the device totals passing, the view named."""
    top, gds = own_cell(built, "ta_core")
    case = damaged["ta_core", "c-lvs-missing-view"]
    status, out = case["command"]
    match, words, said, diff, ports = case["missing"]
    assert status == 1 and "LVS MISMATCH: " in out and _missing_words(top, gds) in out, out
    assert not match and said is True and diff == [] and ports == [_missing_words(top, gds)], words


def test_shared_case_missing_view_swapped_and_unchanged(damaged, built):
    """(2) the netlist beside the copy with its first two ports swapped: mismatch naming the swap; as the
    build wrote it: match, so that (1) failed by the missing view alone."""
    top, gds = own_cell(built, "ta_core")
    a, b = lvs.subckt_ports(lvs.beside(gds)["spice"].read_text(), top)[0][:2]
    case = damaged["ta_core", "c-lvs-missing-view"]
    match, words, said, diff, ports = case["swapped"]
    assert not match and said and diff == [] and len(ports) == 1, words
    assert ports[0].startswith(f"{top}: the layout's pins are ") and "the ngspice netlist's .subckt line" in ports[0] \
        and ports[0].endswith(f"({a} and {b} swapped)"), ports
    assert case["unchanged"][0], case["unchanged"][1]


def test_every_cell_of_the_build_fails_lvs_without_its_ngspice_netlist(built, tmp_path):
    """Each cell's own LVS run in the build, judged again on a copy of its
    views without the ngspice netlist: that view alone named; with the
    build's netlist beside the copy again, it matches."""
    cells = [(b, n, Path(c["gds"])) for b, sb in built["blocks"].items() for n, c in sb["cells"].items()]
    assert cells
    for block, name, gds in cells:
        copy, cdl = _cell_copy(gds, tmp_path / block / name)
        run_dir = gds.parent / name / "lvs"
        match, words, said, diff, ports = lvs.judge(run_dir, copy, cdl, name)
        assert not match and said and diff == [] and ports == [_missing_words(name, gds)], (name, words)
        shutil.copy2(lvs.beside(gds)["spice"], lvs.beside(copy)["spice"])
        match, words, *_ = lvs.judge(run_dir, copy, cdl, name)
        assert match, (name, words)
