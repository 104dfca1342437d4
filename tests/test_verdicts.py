"""The DRC and LVS verdicts, term by term, without the kit.

DRC: the verdict over every report the kit's runner leaves (tests/cases/drc_*:
small KLayout report databases written for these tests, shaped like the
runner's merged `<stem>_<top>_full.lyrdb` and its parts `_main`, `_antenna`,
`_sg13g2_maximal`, which a test copies under those names). Zero items pass;
one item of one rule fails and names it, also when it sits in the antenna
part while the main part is clean; an exit code that disagrees, a deck's
rules missing, an unreadable report or none at all is refused.

LVS: fake run folders. tests/cases/lvs_core.cdl is the default tile's
schematic and lvs_core_layout.cir the netlist the kit's LVS extracted from
its layout (MOS fingers already combined, so its device lines differ from the
schematic's); beside the fake GDS lie the drawing's pin record, the core's
pins in their order, and its ngspice netlist's .subckt line. With the log's
match line, that netlist, that record and that line the layout passes; each
change below fails its term and names what differs. The port-order term
alone: every pair of the core's ports swapped, a port missing, one extra, a
garbled .subckt line, a missing or unreadable record, and the ngspice
netlist's line swapped or the netlist missing fail, each naming the cell and
the view; the same names in the same order (in any case) pass.
"""
import itertools
import json
import re
from pathlib import Path

import pytest

from egtam.signoff import drc, lvs

CASES = Path(__file__).resolve().parent / "cases"
TOP = "egtam_core"
CDL = CASES / "lvs_core.cdl"
EXTRACTED = (CASES / "lvs_core_layout.cir").read_text()
PARTS = ("main", "antenna", "sg13g2_maximal")
LOG_MATCH = "INFO : " + lvs.MATCH
LOG_MISMATCH = "ERROR : " + lvs.MISMATCH
PINS = ["A", "B", "OUTA", "OUTB", "VDD", "VSS"]           # lvs_core.cdl's .subckt line of the core
RECORD = json.dumps(dict(top=TOP, pins=PINS))           # as the drawing writes it beside the GDS
SPICE = f".subckt {TOP} {' '.join(PINS)}\n.ends {TOP}\n"  # the ngspice netlist beside it: its line alone is held


# ---------------------------------------------------------------- DRC
def test_drc_runs_the_antenna_rules_and_every_deck_but_density():
    """Exactly these flags: antenna rules on, density off (a block, not a tile), one process."""
    assert drc.FLAGS == ("--no_density", "--antenna", "--mp=1")


def test_drc_report_without_items_passes():
    assert drc.verdict([CASES / "drc_clean_full.lyrdb.xml"], 0) == (True, {})


def test_drc_one_item_of_one_rule_fails_and_names_it():
    clean, counts = drc.verdict([CASES / "drc_m1a_full.lyrdb.xml"], 1)
    assert (clean, counts) == (False, {"M1.a": 1})
    assert "M1.a: 1" in drc.DrcResult(clean, counts).summary()


def test_drc_counts_every_item_of_every_deck():
    assert drc.verdict([CASES / "drc_counts_full.lyrdb.xml"], 1) == \
        (False, {"M3.b": 2, "Ant.b_TopMetal2": 1, "M1.d": 1})


def _parts(folder):
    """The runner's parts, unmerged, under the names it gives them."""
    for deck in PARTS:
        (folder / f"tile_tile_{deck}.lyrdb").write_bytes((CASES / f"drc_part_{deck}.lyrdb.xml").read_bytes())


def test_drc_antenna_item_fails_while_main_is_clean(tmp_path):
    """Parts left unmerged: each is read, the one antenna item counts."""
    _parts(tmp_path)
    parts = drc.reports_in(tmp_path, "tile", "tile")
    assert sorted(p.name for p in parts) == sorted(f"tile_tile_{d}.lyrdb" for d in PARTS)
    assert drc.verdict(parts, 1) == (False, {"Ant.b_TopMetal2": 1})


def test_drc_reads_the_merged_report_alone(tmp_path):
    """The runner deletes the parts it merged: a merged report holds them all."""
    _parts(tmp_path)
    full = tmp_path / "tile_tile_full.lyrdb"
    full.write_bytes((CASES / "drc_clean_full.lyrdb.xml").read_bytes())
    assert drc.reports_in(tmp_path, "tile", "tile") == [full]


@pytest.mark.parametrize("case, code", [("drc_clean_full", 1), ("drc_m1a_full", 0)])
def test_drc_exit_code_that_disagrees_is_refused(case, code):
    with pytest.raises(RuntimeError, match=f"exit code {code} disagrees"):
        drc.verdict([CASES / f"{case}.lyrdb.xml"], code)


def test_drc_report_without_the_antenna_rules_is_refused():
    with pytest.raises(RuntimeError, match="no rule of the antenna deck"):
        drc.verdict([CASES / "drc_no_antenna_full.lyrdb.xml"], 0)


def test_drc_unreadable_or_missing_report_is_refused():
    with pytest.raises(RuntimeError, match="unreadable"):
        drc.verdict([CASES / "drc_truncated_full.lyrdb.xml"], 1)
    with pytest.raises(RuntimeError, match="no report"):
        drc.verdict([], 0)


# ---------------------------------------------------------------- LVS
def _judge(tmp_path, log, extracted, cdl=CDL, record=RECORD, spice=SPICE):
    """A run folder as the kit's LVS leaves it, the layout's pin record and
    ngspice netlist beside its GDS; extracted, record or spice None: none there."""
    (tmp_path / f"{TOP}.log").write_text(log + "\n")
    if extracted is not None:
        (tmp_path / f"{TOP}_extracted.cir").write_text(extracted)
    if record is not None:
        (tmp_path / f"{TOP}.layout.json").write_text(record)
    if spice is not None:
        (tmp_path / f"{TOP}.spice").write_text(spice)
    match, words, said, diff, ports = lvs.judge(tmp_path, tmp_path / f"{TOP}.gds", cdl, TOP)
    return match, words, diff


def _edit(pattern, repl):
    """The extracted netlist with one change, which must take place exactly once."""
    text, n = re.subn(pattern, repl, EXTRACTED, flags=re.M)
    assert n == 1, pattern
    return text


def test_lvs_passes_when_log_and_counts_agree(tmp_path):
    match, words, diff = _judge(tmp_path, LOG_MATCH, EXTRACTED)
    assert match and diff == [] and words.startswith(lvs.MATCH), words


def test_lvs_passes_fingers_written_one_by_one(tmp_path):
    """Just inside: the 8 um pMOS of the input buffer as eight 1 um fingers."""
    fingers = "\n".join(f"M$f{i} VDD A Y VDD sg13_lv_pmos L=0.13u W=1u" for i in range(8))
    text = _edit(r"^M\$1 VDD A Y VDD sg13_lv_pmos L=0\.13u W=8u .*\n\+ .*$", fingers)
    match, words, _ = _judge(tmp_path, LOG_MATCH, text)
    assert match, words


def test_lvs_one_grid_step_narrower_fails_naming_only_that_model(tmp_path):
    """Just past: one NAND pMOS 5 nm narrower; the log still says match."""
    text = _edit(r"^(M\$9 VDD B Y VDD sg13_lv_pmos L=0\.26u) W=2u", r"\1 W=1.995u")
    match, words, diff = _judge(tmp_path, LOG_MATCH, text)
    assert not match and words.startswith(lvs.COUNT_MISMATCH), words
    assert len(diff) == 1 and diff[0].startswith("extracted sg13_lv_pmos L=0.26u:"), diff
    assert "W 31.97 um" in diff[0] and "W 32 um" in diff[0], diff


def test_lvs_instance_missing_fails_naming_its_models(tmp_path):
    text = _edit(r"^X\$27 A VSS VDD ibuf_a_1 inv_n4_p8_l0p13\n", "")
    match, words, diff = _judge(tmp_path, LOG_MATCH, text)
    assert not match
    assert diff == ["extracted sg13_lv_nmos L=0.13u: 13 devices, W 30.4 um; "
                    "schematic sg13_lv_nmos L=0.13u: 14 devices, W 34.4 um",
                    "extracted sg13_lv_pmos L=0.13u: 13 devices, W 53.6 um; "
                    "schematic sg13_lv_pmos L=0.13u: 14 devices, W 61.6 um"], diff


def test_lvs_cmim_missing_or_a_grid_step_longer_fails(tmp_path):
    for text in (_edit(r"^X\$1 a_r VSS cmim_w5p22_l5p22\n", ""),
                 _edit(r"w=5\.22u l=5\.22u A=27\.2484p", "w=5.22u l=5.225u A=27.2745p")):
        match, words, diff = _judge(tmp_path, LOG_MATCH, text)
        assert not match and len(diff) == 1 and diff[0].startswith("extracted cap_cmim:"), diff


def test_lvs_log_mismatch_fails_though_counts_agree(tmp_path):
    match, words, diff = _judge(tmp_path, LOG_MISMATCH, EXTRACTED)
    assert not match and diff == [] and words.startswith(lvs.MISMATCH), words


def test_lvs_log_without_verdict_fails(tmp_path):
    match, words, _ = _judge(tmp_path, "INFO : LVS Total Run time 1.3 seconds", EXTRACTED)
    assert not match and "no verdict" in words, words


@pytest.mark.parametrize("extracted", ["", None], ids=["empty", "missing"])
def test_lvs_empty_or_missing_extraction_fails(tmp_path, extracted):
    match, words, diff = _judge(tmp_path, LOG_MATCH, extracted)
    assert not match and words.startswith(lvs.COUNT_MISMATCH), words
    if extracted == "":
        assert diff[0] == f"the extracted netlist has no circuit {TOP}"
        assert "extracted sg13_lv_nmos L=0.13u: 0 devices, W 0 um; " \
               "schematic sg13_lv_nmos L=0.13u: 14 devices, W 34.4 um" in diff
    else:
        assert diff == ["the extracted netlist is missing or unreadable"]


# the count term on small netlists: its tolerance, combination and hierarchy
SCH = """.subckt cell a b vss
M1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
C1 a vss cap_cmim w=7u l=7u m=1
C2 a vss cap_cmim w=7u l=7u m=1
.ends cell
.subckt top a b vss
X1 a b vss cell
X2 a b vss cell
.ends top
"""


def _flat(w_um, cap_m=2):
    """The extraction of SCH written flat: one MOS line per instance, the
    parallel cmim combined into one line with m summed."""
    return (".SUBCKT top a b vss\n"
            f"M$1 a b vss vss sg13_lv_nmos L=0.13u W={w_um}u\nM$2 a b vss vss sg13_lv_nmos L=0.13u W=1u\n"
            f"C$1 a vss cap_cmim w=7u l=7u A=49p P=28u m={cap_m}\nC$2 a vss cap_cmim w=7u l=7u m=2\n.ENDS top\n")


@pytest.mark.parametrize("w_um, ok", [("1", True), ("1.0000009", True), ("0.9999991", True),
                                      ("1.0000011", False), ("0.9999989", False)])
def test_lvs_count_tolerance(w_um, ok):
    assert (lvs.count_diff(_flat(w_um), SCH, "top") == []) == ok


def test_lvs_count_combined_cmim_one_missing_fails():
    diff = lvs.count_diff(_flat("1", cap_m=1), SCH, "top")
    assert diff == ["extracted cap_cmim: 3 devices, area 147 um^2; schematic cap_cmim: 4 devices, area 196 um^2"]


def test_lvs_count_multiplier_on_an_instance():
    sch = SCH.replace("X2 a b vss cell\n", "").replace("X1 a b vss cell", "X1 a b vss cell m=2")
    assert lvs.count_diff(_flat("1"), sch, "top") == []


def test_lvs_count_resistors_in_series_by_area():
    """Two rppd in series extract as one of twice the length: same area, passes; a third does not."""
    sch = ".subckt top a b\nR1 a m res_rppd w=0.5u l=10u m=1\nR2 m b res_rppd w=0.5u l=10u m=1\n.ends top\n"
    ext = ".SUBCKT top a b\nR$1 a b res_rppd w=0.5u l=20u m=1\n.ENDS top\n"
    assert lvs.count_diff(ext, sch, "top") == []
    three = sch.replace(".ends", "R3 b a res_rppd w=0.5u l=10u m=1\n.ends")
    assert lvs.count_diff(ext, three, "top") == \
        ["extracted res_rppd: 1 devices, area 10 um^2; schematic res_rppd: 3 devices, area 15 um^2"]


def test_lvs_count_without_any_device_fails():
    empty = ".subckt top a\n.ends top\n"
    assert lvs.count_diff(empty, empty, "top") == ["neither netlist holds a device below top"]


@pytest.mark.parametrize("text, value", [("0.13u", 0.13e-6), ("72.25p", 72.25e-12), ("2", 2.0),
                                         ("1.5MEG", 1.5e6), ("3e-6", 3e-6), ("4mil", 4 * 25.4e-6)])
def test_spice_numbers(text, value):
    assert lvs.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_unreadable_number_fails_the_count_term():
    match, said, diff, ports = lvs.verdict(LOG_MATCH, EXTRACTED.replace("W=8u", "W=eight", 1), CDL.read_text(),
                                           TOP, RECORD, SPICE)
    assert not match and said and diff[0].startswith("a netlist is unreadable") and ports == [], diff


# ---------------------------------------------------------------- LVS: the port-order term
ORDER = " ".join(PINS)


def _netlist(ports, top=TOP):
    """A small netlist whose .subckt line of `top` lists `ports` (a string: the line's rest)."""
    rest = ports if isinstance(ports, str) else " ".join(ports)
    return f"* {top}\n.subckt {top} {rest}\nM1 OUTA A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends {top}\n".replace(" \n", "\n")


def _ports(schematic, record=RECORD, spice=None):
    views = [("schematic", schematic)] + ([("ngspice netlist", spice)] if spice is not None else [])
    return lvs.port_diff(record, views, TOP)


def test_lvs_ports_in_the_layouts_order_pass():
    assert _ports(_netlist(PINS), spice=_netlist(PINS)) == []
    assert _ports(_netlist([p.lower() for p in PINS])) == []      # SPICE reads names without case


@pytest.mark.parametrize("i, j", list(itertools.combinations(range(len(PINS)), 2)))
def test_lvs_each_pair_of_ports_swapped_fails(i, j):
    given = list(PINS)
    given[i], given[j] = given[j], given[i]
    assert _ports(_netlist(given)) == [f"{TOP}: the layout's pins are {ORDER}; the schematic's .subckt line "
                                       f"lists {' '.join(given)} ({PINS[i]} and {PINS[j]} swapped)"]


@pytest.mark.parametrize("given, what", [
    ("A B OUTA OUTB VDD", "missing VSS"),
    ("A B OUTA OUTB VDD VSS VBN", "extra VBN"),
    ("A B OUTA OUTB VDD VDD", "missing VSS, repeated VDD"),
    ("A,B OUTA OUTB VDD VSS", "missing A B, extra A,B"),
    ("", "missing A B OUTA OUTB VDD VSS"),
    ("B OUTA A OUTB VDD VSS", "out of order at ports 1 2 3"),
], ids=["missing", "extra", "repeated", "garbled", "no-ports", "rotated"])
def test_lvs_other_ports_fail_naming_what_differs(given, what):
    assert _ports(_netlist(given)) == [f"{TOP}: the layout's pins are {ORDER}; the schematic's .subckt line "
                                       f"lists {given or 'no port'} ({what})"]


@pytest.mark.parametrize("schematic, said", [
    (_netlist(PINS, top="egtam_cor"), "has no .subckt egtam_core line"),
    (_netlist(PINS).replace(f".subckt {TOP}", ".subckt"), "has no .subckt egtam_core line"),
    (_netlist(PINS) + _netlist(PINS[::-1]), "has 2 .subckt egtam_core lines"),
    (None, "is missing or unreadable"),
], ids=["other-cell", "no-name", "twice", "missing"])
def test_lvs_schematic_without_one_line_of_the_top_fails(schematic, said):
    assert _ports(schematic) == [f"{TOP}: the schematic {said}; the layout's pins are {ORDER}"]


@pytest.mark.parametrize("record, why", [
    (None, "missing or unreadable"),
    ("{\"top\": \"egtam_core\", \"pins\": [", "unreadable: not JSON"),
    (json.dumps(dict(top="starve_bias", pins=PINS)), "unreadable: a record of 'starve_bias', not of egtam_core"),
    (json.dumps(dict(top=TOP)), "unreadable: it lists no pins"),
    (json.dumps(dict(top=TOP, pins=[])), "unreadable: it lists no pins"),
], ids=["missing", "garbled", "other-cell", "no-pins", "empty"])
def test_lvs_without_the_layouts_pin_record_fails(record, why):
    """Never a pass: with no recorded order the line is held to nothing."""
    assert _ports(_netlist(PINS), record) == [f"{TOP}: the layout's pin record is {why}; the schematic's "
                                              f".subckt line lists {ORDER}"]


def test_lvs_ngspice_netlist_swapped_fails_though_the_schematic_agrees():
    assert _ports(_netlist(PINS), spice=_netlist("A B OUTB OUTA VDD VSS")) == \
        [f"{TOP}: the layout's pins are {ORDER}; the ngspice netlist's .subckt line lists A B OUTB OUTA VDD VSS "
         f"(OUTA and OUTB swapped)"]


def _swapped_cdl(tmp_path):
    """lvs_core.cdl with A and B swapped on the core's .subckt line alone."""
    text = CDL.read_text()
    assert text.count(f".subckt {TOP} {ORDER}\n") == 1
    cdl = tmp_path / "swapped.cdl"
    cdl.write_text(text.replace(f".subckt {TOP} {ORDER}\n", f".subckt {TOP} B A OUTA OUTB VDD VSS\n"))
    return cdl


def test_lvs_swapped_ports_fail_though_log_and_counts_agree(tmp_path):
    match, words, diff = _judge(tmp_path, LOG_MATCH, EXTRACTED, cdl=_swapped_cdl(tmp_path))
    assert not match and diff == [] and words == f"{lvs.PORT_MISMATCH}: {TOP}: the layout's pins are {ORDER}; " \
        f"the schematic's .subckt line lists B A OUTA OUTB VDD VSS (A and B swapped)", words


def test_lvs_swapped_ngspice_netlist_beside_the_gds_fails(tmp_path):
    match, words, _ = _judge(tmp_path, LOG_MATCH, EXTRACTED, spice=_netlist("A B OUTA OUTB VSS VDD"))
    assert not match and words.startswith(lvs.PORT_MISMATCH) and "(VDD and VSS swapped)" in words, words


def test_lvs_missing_ngspice_netlist_beside_the_gds_fails_naming_it(tmp_path):
    """The case c-lvs-missing-view (1) on a fake run: a view the term holds is never passed by its absence."""
    match, words, diff = _judge(tmp_path, LOG_MATCH, EXTRACTED, spice=None)
    assert not match and diff == [] and words == f"{lvs.PORT_MISMATCH}: {TOP}: the ngspice netlist is missing " \
        f"or unreadable; the layout's pins are {ORDER}", words


@pytest.mark.parametrize("spice, said", [(None, "is missing or unreadable"), ("", "has no .subckt egtam_core line")],
                         ids=["missing", "empty"])
def test_lvs_verdict_without_the_ngspice_view_fails(spice, said):
    match, log, diff, ports = lvs.verdict(LOG_MATCH, EXTRACTED, CDL.read_text(), TOP, RECORD, spice)
    assert not match and log and diff == [] and ports == [f"{TOP}: the ngspice netlist {said}; the layout's "
                                                          f"pins are {ORDER}"], ports


def test_lvs_missing_pin_record_fails(tmp_path):
    match, words, _ = _judge(tmp_path, LOG_MATCH, EXTRACTED, record=None)
    assert not match and words == f"{lvs.PORT_MISMATCH}: " + " | ".join(
        f"{TOP}: the layout's pin record is missing or unreadable; the {what}'s .subckt line lists {ORDER}"
        for what in ("schematic", "ngspice netlist")), words


def test_lvs_summary_names_every_failing_term_the_logs_first(tmp_path):
    match, words, _ = _judge(tmp_path, LOG_MISMATCH, "", cdl=_swapped_cdl(tmp_path))
    assert not match and words.startswith(lvs.MISMATCH), words
    assert words.index(lvs.COUNT_MISMATCH.lower()) < words.index(lvs.PORT_MISMATCH.lower()), words
