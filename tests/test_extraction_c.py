"""Each capacitance of the layout once in the R+C netlist (the case
c-extraction-total-c): extracting resistance splits a net and adds resistors,
it adds no capacitance. Per net, the R+C netlist's total is held to the C-only
extraction of the same layout within 1 % (checks.capacitance_misses, a term of
every cell's sign-off), on every extracted cell of the build, read here by a
parser of this file's own."""
import json
import re
from pathlib import Path

import pytest

from egtam import checks
from egtam.signoff import pex

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "ci" / "core"
CASE = ROOT / "tests" / "fixtures" / "c-extraction-total-c"

# A cell as Magic 8.3 extracts it, written out by hand: Y keeps its name among its
# subnodes; a_4_2# is split and its name killed; inv_1.A is another name of A.
EXT = """\
scale 1000 1 0.5
node "Y" 7 100 0 0 m1 0 0
node "A" 0 800 0 0 m1 0 0
node "a_4_2#" 10 1300 0 0 ndif 0 0
substrate "VSS" 0 0 0 0 m1 0 0
cap "Y" "A" 400
cap "a_4_2#" "Y" 450
equiv "A" "inv_1.A"
"""
RES_EXT = """\
scale 1000 1 0.5
rnode "Y" 0 150 0 0 0
rnode "Y.t0" 0 450 0 0 0
rnode "Y.n0" 0 250 0 0 0
killnode "a_4_2#"
rnode "a_4_2.t0" 0 300 0 0 0
rnode "a_4_2.t1" 0 600 0 0 0
rnode "inv_1.A" 0 10 0 0 0
"""
# what ext2spice writes from them: Y's own 0.1 fF and its coupling spread (0.85 fF)
# to the substrate beside the coupling capacitors; a_4_2#'s spread alone, its
# substrate capacitance and its coupling gone
MAGIC = """\
.subckt t Y A VSS
X0 a_4_2.t0 A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y.t0 A a_4_2.t1 VSS sg13_lv_nmos w=1u l=0.13u
R0 Y Y.n0 5
R1 Y.n0 Y.t0 5
R2 a_4_2.t0 a_4_2.t1 20
C0 Y A 0.4f
C1 Y VSS 0.25f
C2 Y.t0 VSS 0.45f
C3 Y.n0 VSS 0.25f
C4 a_4_2.t0 VSS 0.3f
C5 a_4_2.t1 VSS 0.6f
C6 A VSS 0.8f
.ends
"""
NETS = {"Y", "A", "a_4_2#", "VSS"}
# each net once: its substrate capacitance and its coupling capacitors
ONCE_FF = {"Y": 0.1 + 0.4 + 0.45, "A": 0.8 + 0.4, "a_4_2#": 1.3 + 0.45, "VSS": 0.1 + 0.8 + 1.3}


def _files(tmp_path, ext=EXT, res=RES_EXT):
    (tmp_path / "t.ext").write_text(ext)
    (tmp_path / "t.res.ext").write_text(res)
    return tmp_path / "t.ext", tmp_path / "t.res.ext"


def _once(tmp_path, magic=MAGIC, **kw):
    return "\n".join(pex.capacitors_once(magic, *_files(tmp_path, **kw))) + "\n"


def test_magics_netlist_counts_the_coupling_twice_and_loses_a_killed_nets():
    """The input as written is what the fault is: Y carries its coupling twice,
    a_4_2# neither its own capacitance nor its coupling."""
    t = pex.net_totals(MAGIC, NETS)
    assert t["Y"] == pytest.approx(0.25 + 0.45 + 0.25 + 0.4)
    assert t["a_4_2#"] == pytest.approx(0.9)
    assert checks.capacitance_misses(t, ONCE_FF)


def test_each_capacitance_once(tmp_path):
    t = pex.net_totals(_once(tmp_path), NETS)
    assert t == pytest.approx(ONCE_FF, rel=1e-6)
    assert checks.capacitance_misses(t, ONCE_FF) == []


def test_the_spread_is_magics_and_the_coupling_sits_at_the_nets_anchor(tmp_path):
    caps = {tuple(f[1:3]): pex.spice_number(f[3]) * 1e15 for f in map(str.split, _once(tmp_path).splitlines())
            if f and f[0].startswith("C")}
    # written to six digits, as Magic writes them
    assert caps[("Y", "VSS")] == pytest.approx(0.1 * 150 / 850, rel=1e-5)
    assert caps[("Y.t0", "VSS")] == pytest.approx(0.1 * 450 / 850, rel=1e-5)
    assert caps[("a_4_2.t1", "VSS")] == pytest.approx(1.3 * 600 / 900, rel=1e-5)
    assert caps[("a_4_2.t1", "Y")] == pytest.approx(0.45)         # the killed net's largest share
    assert caps[("A", "VSS")] == pytest.approx(0.8)                # inv_1.A is A's own node
    assert ("inv_1.A", "VSS") not in caps


def test_a_negative_share_puts_no_negative_capacitor(tmp_path):
    res = RES_EXT.replace('rnode "Y.n0" 0 250', 'rnode "Y.n0" 0 -50')
    text = _once(tmp_path, res=res)
    assert all(pex.spice_number(f[3]) > 0 for f in map(str.split, text.splitlines()) if f and f[0].startswith("C"))
    assert pex.net_totals(text, NETS)["Y"] == pytest.approx(ONCE_FF["Y"])


def test_a_global_substrate_is_named_as_ext2spice_prints_it(tmp_path):
    ext = EXT.replace('substrate "VSS"', 'substrate "VSS!"')
    assert " VSS! " not in _once(tmp_path, ext=ext)


@pytest.mark.parametrize("what, ext, res, magic", [
    ("no .ext", None, RES_EXT, MAGIC),
    ("no .res.ext", EXT, None, MAGIC),
    ("no scale line", EXT.replace("scale 1000 1 0.5\n", ""), RES_EXT, MAGIC),
    ("a garbled node value", EXT.replace("800", "8o0"), RES_EXT, MAGIC),
    ("no substrate", EXT.replace('substrate "VSS" 0 0 0 0 m1 0 0\n', ""), RES_EXT, MAGIC),
    ("a subnode of no net", EXT, RES_EXT + 'rnode "Z.t0" 0 5 0 0 0\n', MAGIC),
    ("a node the netlist lacks", EXT, RES_EXT.replace("a_4_2.t1", "a_4_2.t9"), MAGIC),
    ("no .ends", EXT, RES_EXT, MAGIC.replace(".ends\n", "")),
])
def test_an_input_missing_or_garbled_is_refused(tmp_path, what, ext, res, magic):
    ext_p, res_p = tmp_path / "t.ext", tmp_path / "t.res.ext"
    for p, text in ((ext_p, ext), (res_p, res)):
        if text is not None:
            p.write_text(text)
    with pytest.raises(pex.PexError):
        pex.capacitors_once(magic, ext_p, res_p)


def test_a_capacitor_line_not_read_is_refused():
    with pytest.raises(pex.PexError):
        pex.net_totals(MAGIC.replace("C6 A VSS 0.8f", "C6 A VSS"), NETS)
    with pytest.raises(pex.PexError):
        pex.net_totals(MAGIC.replace("0.8f", "x.8f"), NETS)


@pytest.mark.parametrize("net", sorted(ONCE_FF))
@pytest.mark.parametrize("side", [+1, -1])
def test_one_net_just_past_one_percent_fails_alone(net, side):
    rc = dict(ONCE_FF)
    rc[net] = ONCE_FF[net] * (1 + side * checks.NET_C_REL * (1 + 1e-3))
    misses = checks.capacitance_misses(rc, ONCE_FF)
    assert len(misses) == 1 and misses[0].startswith(f"net {net}:"), misses
    rc[net] = ONCE_FF[net] * (1 + side * checks.NET_C_REL * (1 - 1e-3))
    assert checks.capacitance_misses(rc, ONCE_FF) == []


@pytest.mark.parametrize("side", ["rc", "c_only"])
def test_a_net_one_extraction_lacks_fails(side):
    rc, c = dict(ONCE_FF), dict(ONCE_FF)
    (rc if side == "rc" else c).pop("A")
    assert [m.split(":")[0] for m in checks.capacitance_misses(rc, c)] == ["net A"]


def test_the_limit_is_one_percent():
    """The case's rule: the R+C netlist's total of a net equal to the C-only
    extraction's within 1 %."""
    assert checks.NET_C_REL == 0.01


# ---------------------------------------------------------------- on the build

def _own_totals(path, names):
    """Per net, every capacitor on it or one of its subnodes (`<net>.nK`, `<net>.tK`,
    `a_40_172.t2` of `a_40_172#`), each counted on both its nodes."""
    scale = {"f": 1.0, "a": 1e-3, "p": 1e3}
    out = {}
    for f in map(str.split, Path(path).read_text().splitlines()):
        if not f or f[0][0] not in "Cc":
            continue
        m = re.fullmatch(r"(-?[\d.]+(?:e-?\d+)?)([fap])?", f[3].lower())
        assert m, f"{path}: capacitor value {f[3]!r} not read"
        ff = float(m.group(1)) * (scale[m.group(2)] if m.group(2) else 1e15)
        for node in f[1:3]:
            base = re.sub(r"\.[nt]\d+$", "", node)
            net = next((n for n in (node, base, base + "#") if n in names), node)
            out[net] = out.get(net, 0.0) + ff
    return out


def _extracted_cells():
    cells = sorted(BUILD.glob("*/layout*/*/pex/*_pex.spice"))
    return [(p, p.parent / "c_only" / p.name.replace("_pex.spice", "_flat.c.spice")) for p in cells]


def test_every_extracted_cell_holds_each_nets_capacitance_once(built):
    """Every cell the build extracted (the core, each leaf, each grid point, the
    trim's bias and its leaves): per net within 1 % of the C-only extraction."""
    cells = _extracted_cells()
    summary = json.loads((BUILD / "summary.json").read_text())
    assert len(cells) == sum(len(b["cells"]) for b in summary["blocks"].values()), [p.name for p, _ in cells]
    bad = {}
    for rc_path, c_path in cells:
        assert c_path.is_file(), f"no C-only extraction beside {rc_path}"
        c_only = _own_totals(c_path, set())
        misses = checks.capacitance_misses(_own_totals(rc_path, set(c_only)), c_only)
        if misses:
            bad[rc_path.parent.parent.name] = misses[:3]
    assert not bad, bad


def test_every_cells_signoff_held_its_capacitance(built):
    """The sign-off's own term ran on every cell and found nothing."""
    summary = json.loads((BUILD / "summary.json").read_text())
    cells = {(b, n): c for b, block in summary["blocks"].items() for n, c in block["cells"].items()}
    assert len(cells) == len(_extracted_cells())
    for name, c in cells.items():
        assert c["signed_off"] and not [m for m in c["pex"]["misses"] if m.startswith("capacitance")], name


def test_one_coupling_capacitor_doubled_in_the_core_fails_that_pair_alone(built, tmp_path):
    rc_path, c_path = next((p, c) for p, c in _extracted_cells() if p.name == "egtam_core_pex.spice")
    c_only = _own_totals(c_path, set())
    lines = rc_path.read_text().splitlines()
    k = next(k for k, ln in enumerate(lines) if re.match(r"C\S* q1a q1b |C\S* q1b q1a ", ln))
    f = lines[k].split()
    lines.insert(k, f"Cplanted {f[1]} {f[2]} {f[3]}")
    (tmp_path / "doubled.spice").write_text("\n".join(lines) + "\n")
    misses = checks.capacitance_misses(_own_totals(tmp_path / "doubled.spice", set(c_only)), c_only)
    assert sorted(m.split(":")[0] for m in misses) == ["net q1a", "net q1b"], misses


CASE_NETS = [("inv_n4_p8_l0p13", "Y", "2.418"), ("inv_n4_p8_l0p13", "A", "2.147"),
             ("nand2_n4_p2_ln0p52_lp0p26", "Y", "1.864"), ("egtam_core", "q1a", "16.80")]


def test_the_case_table_is_the_committed_one():
    text = (CASE / "README.md").read_text()
    for cell, net, c_ff in CASE_NETS:
        assert re.search(rf"\| {cell}[^|]*\| {net} \| {re.escape(c_ff)} \|", text), (cell, net)


@pytest.mark.parametrize("cell, net, c_ff", CASE_NETS)
def test_the_cases_nets(built, cell, net, c_ff):
    """The case's nets: the C-only total its table gives (the layout drawn the same),
    and the R+C netlist's within 1 % of it."""
    rc_path, c_path = next((p, c) for p, c in _extracted_cells() if p.name == f"{cell}_pex.spice")
    c_only = _own_totals(c_path, set())
    assert c_only[net] == pytest.approx(float(c_ff), rel=0.005)
    assert _own_totals(rc_path, set(c_only))[net] == pytest.approx(float(c_ff), rel=0.01)
