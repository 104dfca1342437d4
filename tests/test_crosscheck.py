"""Each figure the flow reports, against an independent reading.

The second reading is another deck and another method (tests/xcheck.py:
PULSE stimulus, ngspice .meas, one event per deck), or another program (gdstk
for the area, numpy for the statistics). Each tolerance is tight enough to
catch a factor of 2, a swapped edge or sign, and min taken for max; the
mutation tests at the end inject those errors into the benches' own reading
and the comparisons must then fail.

The figure compared is the one the specification table judges and prints
(the build's measurements.json at that column), and it is held to be the
bench result it came from: a slip between the benches and the table is a
miss too. A planted case (tests/fixtures/c-table-vs-reading: the table's
pre-layout current halved, the benches untouched) is applied to a copy of
the project, and the current's comparison must miss on the copy's table.
"""
import copy
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import plant
import xcheck
from conftest import CORE, CORNERS, OUT, ROOT, core_signoff, post_tag, pre_dut, pre_folder, trim_code
from egtam import description, kit, spec
from egtam.blocks import ta_core
from egtam.bench import analysis, core, decks, hand, runner

SKEW_CMIM = "Xskew q1a VSS cap_cmim w=3u l=3u m=1"   # a lopsided core: the two range sides differ


def dut_of(built, tag, ck):
    """(netlist, subckt) of the design at a corner before extraction (a
    trimmed core at that corner's code), or of the laid-out core after it."""
    if tag == "pre":
        return pre_dut(built, ck)
    return core_signoff(built)["pex"]["netlist"], "egtam_core_pex"


def sweep_of(results, tag, ck):
    return results[tag]["corners"][ck]["td"]["sweep"]


def column(built, tag, ck):
    """The table's column of corner ck, pre or post (the laid-out core's post tag)."""
    return f"{ck}_{tag if tag == 'pre' else post_tag(built)}"


def table(built, measure, tag, ck):
    """The figure the specification table judges and prints (measurements.json):
    what is reported is what the independent reading must agree with."""
    return built["measurements"][measure].get(column(built, tag, ck))


def tied(built, measure, tag, ck, bench):
    """The table's figure is the bench result it came from, to the digit: with
    the independent reading agreeing with the table, all three are one."""
    fig = table(built, measure, tag, ck)
    return [] if fig == bench else [f"{measure} {column(built, tag, ck)}: the table has {fig}, its bench {bench}"]


def skew_dut(built, folder):
    """The design at tt/27 with one more cmim on latch 1's winning output: its
    offset and the two sides of its range move apart (a test DUT, not a design)."""
    dut, top = pre_dut(built, "tt_27")
    text = Path(dut).read_text()
    i = text.rindex(f".ends {top}")
    p = Path(folder) / "dut_skew.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text[:i] + SKEW_CMIM + "\n" + text[i:])
    return str(p), top


@pytest.fixture(scope="session")
def skew(built):
    """The benches' own reading of the lopsided core at tt/27 (sweep, wide points, range crossing)."""
    folder = OUT / "xcheck" / "skew"
    duts = {"td": skew_dut(built, folder)}
    res = core.run_all(duts, folder / "bench", kit.cores(), corners=["tt_27"], mc={}, plot=False,
                       supply=[], split={}, out_edge=ta_core.out_edge(description.load(CORE)))
    return duts["td"], res["corners"]["tt_27"]["td"]


def range_t_in(r):
    """T_in where the range is checked: +-R and +-(R + the cliff step), R the reported range."""
    return [sign * x for x in (r, r + xcheck.CLIFF_STEP_PS) for sign in (1, -1)]


def mc_seed(results, ck):
    """The seed whose offset lies farthest from zero at a corner, and that offset."""
    smp = results["pre"]["offset_mc"]["td"][ck]["samples"]
    s, v = max(smp.items(), key=lambda kv: abs(kv[1]["offset_ps"]))
    return int(s), v["offset_ps"]


@pytest.fixture(scope="session")
def indep(built, results, skew):
    """Every independent deck the comparisons below read, run in one batch on every core."""
    d = xcheck.Decks(OUT / "xcheck" / "decks", kit.cores())
    for tag in ("pre", "post"):
        for ck in CORNERS:
            dut, top = dut_of(built, tag, ck)
            crn = decks.corner(ck)
            for t in (-5.0, 5.0) + ((-20.0, 20.0) if tag == "pre" else ()):
                d.want(dut, top, crn, t)
            for t in range_t_in(table(built, "range_ps", tag, ck)):
                d.want(dut, top, crn, t)
            # post-layout: two whole periods measured (a 100 ns extracted deck costs 70 CPU s)
            d.want_text(f"current_{top}_{ck}", xcheck.current_deck(dut, top, crn, cycles=5 if tag == "pre" else 3))
    for ck in CORNERS:
        seed, z = mc_seed(results, ck)
        for t in (z - 1.0, z + 1.0):
            d.want(*dut_of(built, "pre", ck), decks.corner(ck), t, seed=seed)
    sdut, b = skew
    sides = b["sweep"]["range_sides_ps"].values()
    for t in [-5.0, 5.0] + [x for r in (min(sides), max(sides)) for x in range_t_in(r)]:
        d.want(*sdut, decks.corner("tt_27"), t)
    d.run()
    return d


OUT_EDGE = ta_core.out_edge(description.load(CORE))


def t_out_at(indep, dut, ck, t_in, seed=None):
    return xcheck.t_out_ps(indep.meas(*dut, decks.corner(ck), t_in, seed), OUT_EDGE)


# ---------------------------------------------------------------- gain, edges, T_off, tau
@pytest.mark.parametrize("tag", ["pre", "post"])
@pytest.mark.parametrize("ck", CORNERS)
def test_gain_against_a_two_point_meas_deck(built, results, indep, tag, ck):
    dut = dut_of(built, tag, ck)
    g = table(built, "gain", tag, ck)
    assert xcheck.gain_misses(g, t_out_at(indep, dut, ck, -5.0), t_out_at(indep, dut, ck, 5.0),
                              f"gain {column(built, tag, ck)}") \
        + tied(built, "gain", tag, ck, sweep_of(results, tag, ck)["gain_ss"]) == []


@pytest.mark.parametrize("tag", ["pre", "post"])
@pytest.mark.parametrize("ck", CORNERS)
def test_t_out_sign_and_edges_against_the_latch_nodes(built, results, indep, tag, ck):
    """Independent of the benches' out_edge, the latch nodes say which output
    decided and when; the benches' T_out at +-5 ps agrees with the deck's in sign and size."""
    dut = dut_of(built, tag, ck)
    pts = {round(p["t_in_ps"], 3): p["t_out_ps"] for p in sweep_of(results, tag, ck)["points"]}
    for t in (-5.0, 5.0):
        m = indep.meas(*dut, decks.corner(ck), t)
        assert xcheck.edge_misses(m, t, OUT_EDGE, decks.VDD_V) == [], (tag, ck, t)
        assert xcheck.rel_misses(f"T_out at {t:+g} ps {tag} {ck}", pts[t], xcheck.t_out_ps(m, OUT_EDGE),
                                 xcheck.GAIN_REL) == []


@pytest.mark.parametrize("tag", ["pre", "post"])
@pytest.mark.parametrize("ck", CORNERS)
def test_t_off_against_a_trig_targ_meas(built, results, indep, tag, ck):
    m5 = [indep.meas(*dut_of(built, tag, ck), decks.corner(ck), t) for t in (-5.0, 5.0)]
    t_off = float(np.mean([m[k] for m in m5 for k in ("toff_a", "toff_b")])) * 1e12
    assert xcheck.rel_misses(f"T_off {tag} {ck}", sweep_of(results, tag, ck)["t_off_ps"], t_off, xcheck.T_OFF_REL) == []


@pytest.mark.parametrize("ck", CORNERS)
def test_tau_of_the_log_law_fit_against_two_points(built, results, indep, ck):
    s = sweep_of(results, "pre", ck)
    dut = dut_of(built, "pre", ck)
    dt = t_out_at(indep, dut, ck, 20.0) - t_out_at(indep, dut, ck, -20.0)
    tau = xcheck.log_law_tau_ps(dt, 20.0, s["t_off_ps"])
    assert xcheck.rel_misses(f"tau of the log-law fit {ck}", s["fit_t_off_measured"]["tau_ps"], tau, xcheck.TAU_FIT_REL) == []


@pytest.fixture(scope="session")
def hand_again(built, results):
    """The hand analysis read another way at each CI corner (xcheck.hand_jobs), at its trim code."""
    desc = description.load(CORE)
    jobs, keys = [], []
    for ck in CORNERS:
        cells, half = hand.cells_and_half(desc, False, trim_code(built, ck))
        h = results["pre"]["corners"][ck]["td"]["hand"]
        for k, job in xcheck.hand_jobs(cells, half, decks.corner(ck), h["v_balance_fb_v"], h["v_balance_q_v"],
                                       OUT / "xcheck" / "hand" / ck).items():
            jobs.append(job)
            keys.append((ck, k))
    runs = runner.run_many(jobs, kit.cores(), "hand analysis, read again")
    out = {}
    for (ck, k), r in zip(keys, runs):
        out.setdefault(ck, {}).update(r["meas"])
    return out


@pytest.mark.parametrize("ck", CORNERS)
def test_hand_analysis_against_other_decks(results, hand_again, ck):
    """Balance by .op of the closed loop, gm by a DC step, C by a slow ramp,
    T_d by the phase delay at one frequency: tau = C/gm + T_d as the hand
    analysis (AC at two frequencies) gives it."""
    h, m = results["pre"]["corners"][ck]["td"]["hand"], hand_again[ck]
    assert abs(m["v_fb_op"] - h["v_balance_fb_v"]) < xcheck.BALANCE_FB_V, (m["v_fb_op"], h["v_balance_fb_v"])
    assert abs(m["v_q_op"] - h["v_balance_q_v"]) < xcheck.BALANCE_Q_V, (m["v_q_op"], h["v_balance_q_v"])
    tau = (m["c_ramp_f"] / m["gm_s"] + m["t_d_phase_s"]) * 1e12
    misses = (xcheck.rel_misses(f"hand gm_us {ck}", h["gm_us"], m["gm_s"] * 1e6, xcheck.HAND_REL)
              + xcheck.rel_misses(f"hand c_ff {ck}", h["c_ff"], m["c_ramp_f"] * 1e15, xcheck.HAND_REL)
              + xcheck.rel_misses(f"hand t_d_ps {ck}", h["t_d_ps"], m["t_d_phase_s"] * 1e12, xcheck.HAND_T_D_REL)
              + xcheck.rel_misses(f"hand a_c {ck}", h["a_c"], m["a_c_mag"], xcheck.HAND_REL)
              + xcheck.rel_misses(f"hand tau_ps {ck}", h["tau_paper_ps"], tau, xcheck.HAND_REL))
    assert misses == []


# ---------------------------------------------------------------- range
def range_errors(indep, dut, ck, r):
    """Secant errors at +-r and +-(r + step) about the deck's own gain and zero."""
    y5, ym5 = t_out_at(indep, dut, ck, 5.0), t_out_at(indep, dut, ck, -5.0)
    g = (y5 - ym5) / 10.0
    zero = -(y5 + ym5) / 2 / g

    def err(x):
        return xcheck.secant_error(x, t_out_at(indep, dut, ck, x), g, zero)
    at = {name: err(sign * r) for sign, name in ((1, "+"), (-1, "-"))}
    past = {name: err(sign * (r + xcheck.CLIFF_STEP_PS)) for sign, name in ((1, "+"), (-1, "-"))}
    return at, past


@pytest.mark.parametrize("tag", ["pre", "post"])
@pytest.mark.parametrize("ck", CORNERS)
def test_range_where_the_error_reaches_10_percent(built, results, indep, tag, ck):
    s = sweep_of(results, tag, ck)
    assert not core.range_at_edge(s), "the range must end inside the points read, not at their edge"
    r = table(built, "range_ps", tag, ck)
    at, past = range_errors(indep, dut_of(built, tag, ck), ck, r)
    assert xcheck.range_misses(r, at, past, f"range {column(built, tag, ck)}") \
        + tied(built, "range_ps", tag, ck, s["range_secant_ps"]) == [], (at, past)


def test_range_of_a_lopsided_core_is_its_smaller_side(indep, skew):
    dut, b = skew
    sides = b["sweep"]["range_sides_ps"]
    assert max(sides.values()) - min(sides.values()) > 5.0, sides      # the test DUT is lopsided enough
    at, past = range_errors(indep, dut, "tt_27", b["sweep"]["range_secant_ps"])
    assert xcheck.range_misses(b["sweep"]["range_secant_ps"], at, past, "range of the lopsided core") == [], (at, past)


# ---------------------------------------------------------------- current, offset, area, statistics
def indep_current_ua(built, indep, tag, ck):
    """The average current the independent deck drew, in uA."""
    return indep.done[f"current_{dut_of(built, tag, ck)[1]}_{ck}"]["meas"]["i_avg_a"] * 1e6


def current_misses(m, built, indep, tag, ck, label=""):
    """The current of table figures m (measurements.json's form) at corner ck
    against the independent deck: the one comparison for the build's table
    and for a planted copy's."""
    col = column(built, tag, ck)
    return xcheck.rel_misses(f"{label}i_avg_ua {col}", m["i_avg_ua"].get(col), indep_current_ua(built, indep, tag, ck),
                             xcheck.CURRENT_REL)


@pytest.mark.parametrize("tag", ["pre", "post"])
@pytest.mark.parametrize("ck", CORNERS)
def test_current_against_the_charge_over_whole_periods(built, results, indep, tag, ck):
    i_bench = results[tag]["corners"][ck]["td"]["current"]["i_avg_ua"]
    assert current_misses(built["measurements"], built, indep, tag, ck) \
        + tied(built, "i_avg_ua", tag, ck, i_bench) == []


@pytest.mark.parametrize("ck", CORNERS)
def test_monte_carlo_offset_changes_sign_about_its_zero(built, results, indep, ck):
    """The seed farthest from zero, re-simulated by a deck of its own 1 ps below and above its offset."""
    seed, z = mc_seed(results, ck)
    dut = dut_of(built, "pre", ck)
    below, above = t_out_at(indep, dut, ck, z - 1.0, seed), t_out_at(indep, dut, ck, z + 1.0, seed)
    assert xcheck.offset_sign_misses(z, below, above) == []


def test_offset_statistics_recomputed(built, results):
    """sigma, mean and RMS about zero of every Monte Carlo set, by numpy from its samples."""
    m = built["measurements"]
    for tag in ("pre", "post"):
        for ck, o in results[tag]["offset_mc"]["td"].items():
            x = np.array([v["offset_ps"] for v in o["samples"].values()])
            assert o["n"] == len(x) and np.isclose(o["sigma_ps"], x.std(ddof=1), rtol=1e-9)
            assert np.isclose(o["mean_ps"], x.mean(), rtol=1e-9, atol=1e-12)
            assert np.isclose(o["rms_ps"], np.sqrt(np.mean(x ** 2)), rtol=1e-9)
            assert m["offset_rms_ps"][column(built, tag, ck)] == o["rms_ps"]


def test_area_by_gdstk_against_klayout(built):
    import gdstk
    lib = gdstk.read_gds(core_signoff(built)["gds"])
    top = next(c for c in lib.cells if c.name == "egtam_core")
    (x0, y0), (x1, y1) = top.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    reported = built["measurements"]["area_um2"]
    reported = reported.get("layout", reported.get("layout_untrimmed"))     # the laid-out core's
    assert xcheck.rel_misses("area_um2 (gdstk)", reported, area, 1e-6) == []


def test_worst_corner_is_the_worst_over_the_corners(built):
    """The table's worst column of each row, against numpy over the row's columns."""
    for res in spec.evaluate(built["measurements"]):
        kind, _ = spec.limit_of(res["row"])
        v = np.array([np.nan if x is None else x for x in res["cols"].values()], float)
        if np.isnan(v).any():
            assert res["worst"][1] is None or np.isnan(res["worst"][1])
            continue
        want = {"min": v.min(), "max": v.max(), "max_abs": v[np.argmax(np.abs(v))]}[kind]
        assert res["worst"][1] == want, res["row"]["id"]


# ---------------------------------------------------------------- the same run twice
def test_a_sweep_run_again_gives_identical_figures(built, results, tmp_path):
    """The tt/27 sweep decks of the build, run again: the same T_out to the last digit."""
    dut, top = dut_of(built, "pre", "tt_27")
    s = sweep_of(results, "pre", "tt_27")
    t_in = results["pre"]["config"]["t_in_ps"]
    jobs, parts = core.sweep_jobs(dut, top, decks.corner("tt_27"), t_in, tmp_path, core.SHORT["events_per_deck"],
                                  repeat_zero=True)
    again = core.sweep_result(parts, runner.run_many(jobs, kit.cores()), OUT_EDGE)
    assert [p["t_out_ps"] for p in again["points"]] == [p["t_out_ps"] for p in s["points"]]
    assert again["gain_ss"] == s["gain_ss"]


# ---------------------------------------------------------------- mutations: the comparisons must fail
def reread_sweep(results, built, ck):
    """The benches' reading of the build's tt sweep waves, read again (no simulation)."""
    dut, top = dut_of(built, "pre", ck)
    folder = pre_folder(built, ck) / "sweep" / f"td_{ck}"
    _, parts = core.sweep_jobs(dut, top, decks.corner(ck), results["pre"]["config"]["t_in_ps"], folder,
                               core.SHORT["events_per_deck"], repeat_zero=True)
    return core.sweep_result(parts, [dict(rc=0, errors=[])] * len(parts), OUT_EDGE)


def test_reading_again_gives_the_reported_sweep(built, results):
    s = reread_sweep(results, built, "tt_27")
    assert s["gain_ss"] == sweep_of(results, "pre", "tt_27")["gain_ss"]


def test_mutation_outa_outb_swapped_is_caught(built, results, indep, monkeypatch):
    read = runner.read_wave

    def swapped(path):
        w = read(path)
        w["v(outa)"], w["v(outb)"] = w["v(outb)"], w["v(outa)"]
        return w
    monkeypatch.setattr(runner, "read_wave", swapped)
    s = reread_sweep(results, built, "tt_27")
    dut = dut_of(built, "pre", "tt_27")
    ym5, y5 = t_out_at(indep, dut, "tt_27", -5.0), t_out_at(indep, dut, "tt_27", 5.0)
    pts = {round(p["t_in_ps"], 3): p["t_out_ps"] for p in s["points"]}
    assert xcheck.gain_misses(s["gain_ss"], ym5, y5, "mutation OUTA/OUTB swapped: gain")
    assert xcheck.rel_misses("mutation OUTA/OUTB swapped: T_out at +5 ps", pts[5.0], y5, xcheck.GAIN_REL)


def test_mutation_current_doubled_is_caught(built, results, indep, monkeypatch):
    folder = pre_folder(built, "tt_27") / "current" / "td_tt_27"
    run = dict(meas=runner.read_meas((folder / "ngspice.log").read_text()), folder=str(folder), errors=[])
    assert core.current_result(run)["i_avg_ua"] == results["pre"]["corners"]["tt_27"]["td"]["current"]["i_avg_ua"]
    read = core.current_result
    monkeypatch.setattr(core, "current_result", lambda r: dict(read(r), i_avg_ua=2 * read(r)["i_avg_ua"]))
    i_mut = core.current_result(run)["i_avg_ua"]
    i_ua = indep_current_ua(built, indep, "pre", "tt_27")
    assert xcheck.rel_misses("mutation current x2: i_avg_ua", i_mut, i_ua, xcheck.CURRENT_REL)


def test_mutation_range_of_the_larger_side_is_caught(indep, skew, monkeypatch):
    dut, b = skew
    monkeypatch.setattr(analysis, "both_sides", lambda sides: max(v["range_ps"] for v in sides.values()))
    mut = copy.deepcopy(b)
    core._range_update(mut)
    assert mut["sweep"]["range_secant_ps"] == pytest.approx(max(b["sweep"]["range_sides_ps"].values()))
    at, past = range_errors(indep, dut, "tt_27", mut["sweep"]["range_secant_ps"])
    assert xcheck.range_misses(mut["sweep"]["range_secant_ps"], at, past, "mutation range of the larger side"), \
        (at, past)


# ---------------------------------------------------------------- a planted slip between the benches and the table
CASE = "c-table-vs-reading"
PATCH = "halve_table_current.patch"
FIXTURE = ROOT / "tests" / "fixtures" / CASE
# the copy's own egtam, imported in a process of its own, computes the table
# from the results fed on stdin and writes it to the file named
TABLE_BY = """import json, sys
sys.path.insert(0, sys.argv[1])
from egtam.blocks import ta_core
assert ta_core.__file__.startswith(sys.argv[1]), "not the copy's egtam: " + ta_core.__file__
open(sys.argv[2], "w").write(json.dumps(ta_core.measurements(json.load(sys.stdin))))
"""


@pytest.fixture(scope="module")
def halved_copy(tmp_path_factory):
    """A copy of the project with the case's patch applied (tests/plant.py's
    copy and apply; the case was written against an older commit, so two
    lines of each hunk's context must still match, not all)."""
    copy_root = tmp_path_factory.mktemp("planted") / "project"
    plant.copy_project(copy_root)
    plant.apply(FIXTURE / PATCH, copy_root, context=2)
    return copy_root


def test_the_planted_patch_applies_to_a_copy(halved_copy):
    """Without the build too: a patch gone stale fails here, naming why."""
    assert "DELIBERATE TEST BUG" in (halved_copy / "egtam" / "blocks" / "ta_core.py").read_text()


def saved_results(build):
    """What ta_core.measurements() reads, as the build saved it: the benches'
    results.json, the trim and the area from summary.json. No planted faults:
    their columns are none of the design's."""
    s = json.loads((build / "summary.json").read_text())["blocks"]["ta_core"]
    core_dir = build / "ta_core"
    a = s["area"]
    return dict(pre=json.loads((core_dir / "bench_pre" / "results.json").read_text()),
                layout=dict(post=json.loads((core_dir / s["layout_dir"] / "bench_post" / "results.json").read_text())),
                trim=s.get("trim"), area=(a["um2"], a["w_um"], a["h_um"]))


def table_by(code_root, saved, folder):
    """The table's figures as the project at code_root computes them from `saved`."""
    out = Path(folder) / "measurements.json"
    p = subprocess.run([sys.executable, "-c", TABLE_BY, str(code_root), str(out)], input=json.dumps(saved),
                       cwd=code_root, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return json.loads(out.read_text())


def test_a_halved_table_current_is_caught(built, indep, halved_copy, tmp_path):
    """Fed the results the build saved, the project's code gives the build's
    current columns and the current's comparison misses nowhere; the patched
    copy's table, its benches untouched, misses at every CI corner pre-layout."""
    saved = saved_results(OUT / "core")
    ours, halved = table_by(ROOT, saved, tmp_path), table_by(halved_copy, saved, tmp_path)
    assert ours["i_avg_ua"] == {c: built["measurements"]["i_avg_ua"][c] for c in ours["i_avg_ua"]}
    for ck in CORNERS:
        assert current_misses(ours, built, indep, "pre", ck) + current_misses(ours, built, indep, "post", ck) == []
        assert current_misses(halved, built, indep, "pre", ck, "planted halved table: "), ck
