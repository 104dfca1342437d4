"""The check that reads the characterisation report back against its build
(tests/report_check.py): its pieces on small inputs of their own, each just
inside and just past; then, on the CI build's report, one figure of every
table and line moved by one printed digit, each table removed, garbled,
its rows or columns swapped, and the shared case c-report-vs-table (the
report writer printing twice the current, applied to a copy of the project):
each must be refused, naming what."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import plant
import report_check as rc
from conftest import CORNERS, OUT, ROOT
from report_check import Fig


# ---------------------------------------------------------------- a figure, tight to its printed digit
@pytest.mark.parametrize("value, fig, printed", [
    (242.3, dict(p=1), "242.3"), (242.25, dict(p=1), "242.2"), (1650.5, dict(p=0), "1650"),
    (1651.5, dict(p=0), "1652"), (0.125, dict(sig=2), "0.12"),
    (-0.001, dict(p=2), "-0.00"), (-0.001, dict(p=2), "0.00"), (7.63, dict(p=2), "+7.63"),
    (7.634, dict(sig=3), "7.63"), (1078.0, dict(sig=3), "1.08e+03"), (0.0, dict(sig=3), "0"),
    (None, dict(p=1), "-"), (float("nan"), dict(sig=3, nan="failed"), "failed"),
    (None, dict(sig=3, none="not measured"), "not measured")])
def test_a_figure_within_half_its_last_digit_is_read(value, fig, printed):
    assert Fig(value, **fig).misread(printed) is None


@pytest.mark.parametrize("value, fig, printed", [
    (242.3, dict(p=1), "242.4"), (242.3, dict(p=1), "242.2"), (242.25, dict(p=1), "242.36"),
    # a build value on the half unit: the neighbour Python does not print (half to even)
    (242.25, dict(p=1), "242.3"), (1650.5, dict(p=0), "1651"), (1651.5, dict(p=0), "1651"),
    (0.125, dict(sig=2), "0.13"),
    (242.3, dict(p=1), "484.5"), (242.3, dict(p=1), "-242.3"), (242.3, dict(p=1), "242"),
    (7.634, dict(sig=3), "7.64"), (1078.0, dict(sig=3), "1.09e+03"), (7.63, dict(p=2), "-"),
    (None, dict(p=1), "0.0"), (float("nan"), dict(sig=3, nan="failed"), "-"), (3.0, dict(p=0), "x")])
def test_a_figure_past_half_its_last_digit_misses(value, fig, printed):
    assert Fig(value, **fig).misread(printed)


def test_a_cell_of_several_figures_is_read_figure_by_figure():
    parts = (Fig(-0.05, 2), " (", Fig(-0.5, 2), " – ", Fig(0.39, 2), ")")
    assert rc.misread("-0.05 (-0.50 – 0.39)", parts) is None
    assert rc.misread("-0.05 (-0.50 – 0.40)", parts) == "0.40 where the build has 0.39"
    assert "is not" in rc.misread("-0.05 (-0.50 - 0.39)", parts)          # another dash: not parsed
    assert "is not" in rc.misread("-0.05 (-0.50 – 0.39) ps", parts)


# ---------------------------------------------------------------- a table, by its header names
HEAD = "| corner | gain | i_avg_ua |\n|---|---|---|\n"
WANT = (["corner", "gain", "i_avg_ua"], ["corner"],
        [{"corner": "tt_27", "gain": Fig(7.63, 2), "i_avg_ua": Fig(242.3, 1)},
         {"corner": "ff_m40", "gain": Fig(7.66, 2), "i_avg_ua": Fig(254.4, 1)}])


def small(md):
    found, bad = rc.tables("## Every corner\n\n" + md)
    assert not bad
    return rc.compare("corners", found[("## Every corner", 0)], *WANT)


def test_a_table_as_the_build_has_it_passes_in_any_column_order():
    assert small(HEAD + "| tt_27 | 7.63 | 242.3 |\n| ff_m40 | 7.66 | 254.4 |\n") == []
    assert small("| i_avg_ua | corner | gain |\n|---|---|---|\n| 242.3 | tt_27 | 7.63 |\n| 254.4 | ff_m40 | 7.66 |\n") == []


@pytest.mark.parametrize("rows, said", [
    ("| tt_27 | 7.63 | 484.6 |\n| ff_m40 | 7.66 | 254.4 |\n", "tt_27, i_avg_ua: 484.6"),      # twice the current
    ("| tt_27 | 7.63 | 242.4 |\n| ff_m40 | 7.66 | 254.4 |\n", "tt_27, i_avg_ua: 242.4"),      # one digit
    ("| tt_27 | 7.63 | 254.4 |\n| ff_m40 | 7.66 | 242.3 |\n", "ff_m40, i_avg_ua"),           # another corner's
    ("| ff_m40 | 7.63 | 242.3 |\n| tt_27 | 7.66 | 254.4 |\n", "ff_m40, gain"),               # rows' names swapped
    ("| tt_27 | 242.3 | 7.63 |\n| ff_m40 | 254.4 | 7.66 |\n", "tt_27, gain"),               # columns swapped
    ("| tt_27 | 7.63 | 242.3 |\n", "no row ('ff_m40',)"),
    ("| tt_27 | 7.63 | 242.3 |\n| ff_m40 | 7.66 | 254.4 |\n| ss_125 | 7.57 | 241.3 |\n", "row ('ss_125',), which"),
    ("| tt_27 | 7.63 | 242.3 |\n| tt_27 | 7.63 | 242.3 |\n| ff_m40 | 7.66 | 254.4 |\n", "twice"),
    ("| tt_27 | 7.63 |\n| ff_m40 | 7.66 | 254.4 |\n", "a row of 2 cells"),
    ("| tt_27 | 7.63 | - |\n| ff_m40 | 7.66 | 254.4 |\n", "'-' where the build has 242.3")])
def test_a_table_past_the_build_misses_naming_row_and_column(rows, said):
    out = small(HEAD + rows)
    assert any(said in m for m in out), out


@pytest.mark.parametrize("head", ["| corner | gain |\n|---|---|\n", "| corner | gain | i_avg_ua | n |\n|---|---|---|---|\n",
                                  "| corner | gain | i_avg_ma |\n|---|---|---|\n"])
def test_a_column_missing_extra_or_renamed_misses(head):
    assert "columns" in small(head + "| tt_27 | 7.63 | 242.3 |\n")[0]


def test_a_table_without_its_rule_and_a_cell_holding_a_bar_are_parsed_as_such():
    found, bad = rc.tables("## A\n\n| a | b |\n| 1 | 2 |\n\n### B\n\n| x | limit |\n|---|---|\n| 1 | |x| <= 10 % |\n")
    assert bad and "header rule" in bad[0]
    assert found[("### B", 0)].rows == [["1", "|x| <= 10 %"]]
    found, _ = rc.tables("## A\n\n| a |\n|---|\n| 1 |\n\ntext\n\n| a |\n|---|\n| 2 |\n")
    assert sorted(found) == [("## A", 0), ("## A", 1)]


def test_a_line_found_twice_or_never_misses():
    assert "found 0 times" in rc.line_misses("x\n", "Layout ", ("Layout ",))[0]
    assert "found 2 times" in rc.line_misses("Layout 1\nLayout 1\n", "Layout ", ("Layout ", Fig(1, 0)))[0]
    assert rc.line_misses("Layout 2\n", "Layout ", ("Layout ", Fig(1, 0))) == ["line 'Layout ...': 2 where the build has 1"]


def test_a_build_that_cannot_be_read_is_one_miss_not_a_pass(tmp_path):
    out = rc.misses(tmp_path, "# anything\n")
    assert len(out) == 1 and "cannot be read back" in out[0]
    assert subprocess.run([sys.executable, str(ROOT / "tests" / "report_check.py"), str(tmp_path),
                           str(tmp_path / "none.md")], capture_output=True).returncode == 1


# ---------------------------------------------------------------- the CI build's report, moved by one digit
FIGURE = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?=(?:e[-+]?\d+)?(?![\w.]))")


def bumped(text, n=0):
    """`text` with the last printed digit of its n-th figure moved by one (a 9 down, any other up);
    None when it has no such figure."""
    found = list(FIGURE.finditer(text))
    if n >= len(found):
        return None
    end = found[n].end()
    d = int(text[end - 1])
    return text[:end - 1] + str(d - 1 if d == 9 else d + 1) + text[end:]


@pytest.fixture(scope="module")
def ci_report(built, tmp_path_factory):
    from egtam import report
    return report.write(OUT / "core", tmp_path_factory.mktemp("report") / "rep").read_text()


def with_cell(md, tab, row, col, text):
    lines = md.splitlines()
    cells = list(tab.rows[row])
    cells[tab.head.index(col)] = text
    lines[tab.at[row]] = "| " + " | ".join(cells) + " |"
    return "\n".join(lines) + "\n"


def test_one_figure_of_any_table_one_digit_off_misses_naming_it(ci_report):
    """In every table, in the row of tt_27 (or the first), each other cell in
    turn: its first figure one printed digit off, a text cell garbled."""
    want = rc.expected_tables(*rc.load(OUT / "core"))
    found, _ = rc.tables(ci_report)
    assert found.keys() == want.keys()
    for k, tab in found.items():
        what, _, keys, _ = want[k]
        row = next((i for i, r in enumerate(tab.rows) if "tt_27" in r), 0)
        for col in set(tab.head) - set(keys):
            cell = tab.rows[row][tab.head.index(col)]
            out = rc.misses(OUT / "core", with_cell(ci_report, tab, row, col, bumped(cell) or cell + "x"))
            assert any(m.startswith(what) and f", {col}: " in m for m in out), (k, col, cell, out)


def test_one_figure_of_any_line_one_digit_off_misses(ci_report):
    s, pre = rc.load(OUT / "core")[:2]
    for key in rc.expected_lines(s, pre):
        line = next(ln for ln in ci_report.splitlines() if re.match(key, ln))
        n = 0
        while (moved := bumped(line, n)) is not None:
            assert rc.misses(OUT / "core", ci_report.replace(line, moved)), (key, n, moved)
            n += 1
        assert n or rc.misses(OUT / "core", ci_report.replace(line, line + " 0")), key   # a line of words


def test_a_table_removed_unknown_renamed_or_garbled_misses(ci_report):
    found, _ = rc.tables(ci_report)
    lines = ci_report.splitlines()
    for k, tab in found.items():
        first, last = tab.at[0] - 2, tab.at[-1]
        gone = "\n".join(lines[:first] + lines[last + 1:])
        assert any(f"under '{k[0]}'" in m for m in rc.misses(OUT / "core", gone)), k
        head = lines[first].replace(f"| {tab.head[-1]} |", f"| {tab.head[-1]}s |")
        assert any("columns" in m for m in rc.misses(OUT / "core", ci_report.replace(lines[first], head))), k
        short = lines[tab.at[0]].rsplit(" | ", 1)[0] + " |"
        assert any("a row of" in m for m in rc.misses(OUT / "core", ci_report.replace(lines[tab.at[0]], short))), k
    extra = ci_report + "\n## Run time\n\n| step | s |\n|---|---|\n| x | 1.0 |\n"
    assert any("does not know" in m for m in rc.misses(OUT / "core", extra))


def test_a_wrong_corner_swapped_columns_and_min_for_max_miss(ci_report):
    tab = rc.tables(ci_report)[0][("## Every corner, pre-layout", 0)]
    lines = ci_report.splitlines()
    a, b = (lines[i] for i in tab.at[:2])
    ka, kb = tab.rows[0][0], tab.rows[1][0]
    swapped = ci_report.replace(a, "\0").replace(b, a.replace(f"| {ka} |", f"| {kb} |")).replace(
        "\0", b.replace(f"| {kb} |", f"| {ka} |"))
    assert rc.misses(OUT / "core", swapped)
    i, j = tab.head.index("t_off_ps"), tab.head.index("range_ps (local)")
    for r, at in zip(tab.rows, tab.at):
        r = list(r)
        r[i], r[j] = r[j], r[i]
        ci_report = ci_report.replace(lines[at], "| " + " | ".join(r) + " |")
    assert any(", t_off_ps: " in m for m in rc.misses(OUT / "core", ci_report))


def test_min_for_max_in_the_residual_line_misses(ci_report):
    line = next(ln for ln in ci_report.splitlines() if ln.startswith("Model residual over "))
    lo_hi = re.search(r"corners: (\S+ % \(\S+\)) to (\S+ % \(\S+\))", line)
    flipped = line.replace(lo_hi.group(0), f"corners: {lo_hi.group(2)} to {lo_hi.group(1)}")
    assert flipped != line and rc.misses(OUT / "core", ci_report.replace(line, flipped))


def test_a_head_naming_another_commit_misses(ci_report, built):
    assert rc.misses(OUT / "core", ci_report.replace(f"at commit {built['commit']}.", "at commit 0000000."))


# ---------------------------------------------------------------- the full form's own tables, on a build like it
@pytest.fixture(scope="module")
def full_like(built, tmp_path_factory):
    """The CI build's records with what only the full form has added: a
    supply corner (tt_27's figures, named tt_27_1v08 at 1.08 V) and an offset
    budget (tt_27's Monte Carlo as two groups); its report and its folder."""
    import json
    from egtam import report
    src, dst = OUT / "core", tmp_path_factory.mktemp("full_like") / "core"
    s = json.loads((src / "summary.json").read_text())
    post = Path("ta_core") / s["blocks"]["ta_core"]["layout_dir"] / "bench_post" / "results.json"
    for rel in ("summary.json", "measurements.json", Path("ta_core") / "bench_pre" / "results.json", post):
        (dst / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src / rel, dst / rel)
    pre_p = dst / "ta_core" / "bench_pre" / "results.json"
    pre = json.loads(pre_p.read_text())
    tt = next(c for c in pre["config"]["corners"] if c["name"] == "tt_27")
    pre["config"]["supply"] = [dict(tt, name="tt_27_1v08", vdd=1.08)]
    pre["corners"]["tt_27_1v08"] = pre["corners"]["tt_27"]
    mc = pre["offset_mc"]["td"]["tt_27"]
    pre["offset_split"] = {"only_chain": {"tt_27": mc}, "only_nand": {"tt_27": dict(mc, sigma_ps=mc["sigma_ps"] / 2)}}
    pre_p.write_text(json.dumps(pre))
    return dst, report.write(dst, dst.parent / "rep").read_text()


def test_the_full_forms_tables_are_read_back_and_one_digit_off_misses(full_like):
    build, md = full_like
    assert rc.misses(build, md) == []
    found, _ = rc.tables(md)
    for k, col in ((("## Supply", 0), "i_avg_ua"), (("## Offset (Monte Carlo, fixed seeds)", 1), "sigma_ps (95 %)"),
                   (("## Hand analysis: the paper's law", 0), "gm_us")):
        tab = found[k]
        row = next(i for i, r in enumerate(tab.rows) if "tt_27_1v08" in r or "only_nand" in r)
        cell = tab.rows[row][tab.head.index(col)]
        assert any(f", {col}: " in m for m in rc.misses(build, with_cell(md, tab, row, col, bumped(cell)))), k
    rss = next(ln for ln in md.splitlines() if ln.startswith("Root sum of squares"))
    assert rc.misses(build, md.replace(rss, bumped(rss))) and rc.misses(build, md.replace(rss, bumped(rss, 1)))


# ---------------------------------------------------------------- the shared case c-report-vs-table
CASE = ROOT / "tests" / "fixtures" / "c-report-vs-table"


@pytest.fixture(scope="module")
def doubled_copy(tmp_path_factory):
    """A copy of the project with the case's patch (its report writer prints twice the current)."""
    copy_root = tmp_path_factory.mktemp("planted") / "project"
    plant.copy_project(copy_root)
    plant.apply(CASE / "report_current_doubled.patch", copy_root, context=2)
    return copy_root


def test_the_case_patch_applies_to_a_copy(doubled_copy):
    assert "DELIBERATE TEST BUG" in (doubled_copy / "egtam" / "report.py").read_text()


def report_by(code_root, out):
    """The characterisation report of the CI build as the project at code_root writes it, and its read-back's exit."""
    p = subprocess.run([sys.executable, "-m", "egtam", "report", str(OUT / "core"), "--write", str(out)],
                       cwd=code_root, capture_output=True, text=True)
    assert (out / "characterisation.md").is_file(), p.stdout + p.stderr
    chk = subprocess.run([sys.executable, str(ROOT / "tests" / "report_check.py"), str(OUT / "core"),
                          str(out / "characterisation.md")], capture_output=True, text=True)
    return (out / "characterisation.md").read_text(), chk.returncode


def test_a_report_printing_twice_the_current_is_refused(built, doubled_copy, tmp_path):
    """The project's report reads back whole; the copy's, its benches and table
    untouched, misses at the current of every CI corner, pre- and post-layout."""
    ours, rc_ours = report_by(ROOT, tmp_path / "ours")
    doubled, rc_doubled = report_by(doubled_copy, tmp_path / "doubled")
    assert rc.misses(OUT / "core", ours) == [] and rc_ours == 0
    out = rc.misses(OUT / "core", doubled)
    assert rc_doubled == 1
    for head in ("pre-layout corners", "post-layout corners"):
        for ck in CORNERS:
            assert any(m.startswith(head) and f", {ck}, i_avg_ua: " in m for m in out), (head, ck, out)
    assert all(", i_avg_ua: " in m for m in out), out
