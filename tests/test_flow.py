"""The short form of the whole flow on the default tile (designs/core.toml), and the planted faults.

Needs the kit: without it every test here fails with a message naming nokit.
"""
import json
import os
import subprocess
import sys

import pytest

from egtam import checks, description, flow, netlist, spec
from egtam.blocks import ta_core

import report_check
from conftest import CORE, CORNERS, OUT, ROOT, core_signoff, post_tag


def test_drc_clean(built):
    core = core_signoff(built)
    assert core["drc"]["clean"] and core["drc"]["violations"] == {}, core["drc"]["violations"]


def test_lvs_match(built):
    core = core_signoff(built)
    assert core["lvs"]["match"], core["lvs"]["summary"]


def extracted_netlists():
    return sorted((OUT / "core" / "ta_core").glob("layout*/egtam_core/pex/*_pex.spice"))


def test_every_extracted_netlist_passes_the_extraction_gate(built):
    """R and C, one MOS per drawn finger, the gate width per model and L and
    the cmim count of the schematic, and the settings of pex.SETTINGS in its
    header and on every MOS (the flow fails sign-off otherwise)."""
    from egtam.signoff import pex
    top = ta_core.schematic(ta_core.laid_out(description.load(OUT / "core" / "egtam_core.toml")))
    assert extracted_netlists() and core_signoff(built)["pex"]["misses"] == []
    for p in extracted_netlists():
        assert checks.extraction_misses(pex.read_counts(p.read_text()), top, pex.SETTINGS) == [], p


def test_magic_ran_with_the_tables_extraction_settings(built):
    """The Magic script each extraction ran holds the table's thresholds and
    tolerance (spec/table.toml [extraction]); a changed one in the script fails."""
    import tomllib
    from egtam.signoff import pex
    with open(spec.SPEC_DIR / "table.toml", "rb") as f:
        want = tomllib.load(f)["extraction"]
    assert pex.SETTINGS == want and want["mos_params"] == "pre_layout=0"
    lines = {f"extresist tolerance {want['extresist_tolerance']}", f"ext2spice cthresh {want['cthresh_ff']}",
             f"ext2spice rthresh {want['rthresh_ohm']}", "extresist all", "ext2spice extresist on",
             "flatten egtam_core_flat"}
    scripts = sorted((OUT / "core" / "ta_core").glob("layout*/egtam_core/pex/pex.tcl"))
    assert scripts
    for p in scripts:
        assert lines <= set(p.read_text().splitlines()), p
    other = p.read_text().replace("extresist tolerance 10", "extresist tolerance 1")
    assert not lines <= set(other.splitlines())


def _drop(text, pred, n=None):
    lines, out, k = text.splitlines(), [], 0
    for ln in lines:
        if pred(ln) and (n is None or k < n):
            k += 1
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def _w_um(line):
    import re
    from egtam.signoff import pex
    return pex.spice_number(re.search(r"\bw=(\S+)", line).group(1)) * 1e6


def _with_w(line, w_um, name=None):
    import re
    line = re.sub(r"\bw=\S+", f"w={netlist.fmt_um(w_um)}", line, count=1)
    return line if name is None else line.replace("X", name, 1)


def _split(t, mos, cap):
    """One finger drawn as two of half its width: one MOS more, the same gate width."""
    return t.replace(mos, _with_w(mos, _w_um(mos) / 2) + "\n" + _with_w(mos, _w_um(mos) / 2, "Xextra"), 1)


def _merge(t, mos, cap):
    """Two fingers of one model and L drawn as one of their summed width: one MOS fewer, the same width."""
    import re
    key = (mos.split()[5], re.search(r"\bl=\S+", mos).group(0))
    twin = next(ln for ln in t.splitlines() if ln != mos and ln.startswith("X")
                and (ln.split()[5], (re.search(r"\bl=\S+", ln) or [None])[0]) == key)
    t = t.replace(mos, _with_w(mos, _w_um(mos) + _w_um(twin)), 1)
    return _drop(t, lambda ln: ln == twin, 1)


# term -> (how one extracted netlist is planted, what the verdict must name)
PLANTED_PEX = {
    "no R": (lambda t, mos, cap: _drop(t, lambda ln: ln[:1] in "Rr"), "no resistor"),
    "no C": (lambda t, mos, cap: _drop(t, lambda ln: ln[:1] in "Cc"), "no capacitor"),
    "one MOS fewer": (_merge, "239 MOS extracted"),
    "one MOS more": (_split, "241 MOS extracted"),
    "one finger 5 nm wider": (lambda t, mos, cap: t.replace(mos, _with_w(mos, _w_um(mos) + 0.005), 1),
                              "gate width"),
    "one finger 5 nm narrower": (lambda t, mos, cap: t.replace(mos, _with_w(mos, _w_um(mos) - 0.005), 1),
                                 "gate width"),
    "a cmim fewer": (lambda t, mos, cap: _drop(t, lambda ln: ln == cap, 1), "5 cmim extracted"),
    "a cmim more": (lambda t, mos, cap: t.replace(cap, cap + "\n" + cap.replace("X", "Xextra", 1), 1),
                    "7 cmim extracted"),
    "other settings": (lambda t, mos, cap: t.replace("extresist_tolerance 10", "extresist_tolerance 1000"),
                       "settings"),
    "MOS without pre_layout=0": (lambda t, mos, cap: t.replace(mos, mos.replace(" pre_layout=0", ""), 1),
                                 "1 MOS lines without the MOS settings"),
    "no header": (lambda t, mos, cap: _drop(t, lambda ln: ln.startswith("* egtam extraction settings")),
                  "settings None"),
}


@pytest.mark.parametrize("fault", list(PLANTED_PEX))
def test_extraction_gate_fails_one_term_naming_it(built, fault):
    """Each term of the extraction verdict planted alone in a netlist that
    passes: the verdict fails with that one term, named."""
    from egtam.signoff import pex
    top = ta_core.schematic(ta_core.laid_out(description.load(OUT / "core" / "egtam_core.toml")))
    text = extracted_netlists()[0].read_text()
    lines = text.splitlines()
    mos = next(ln for ln in lines if ln.startswith("X") and "sg13_lv_nmos" in ln)
    cap = next(ln for ln in lines if ln.startswith("X") and "cap_cmim" in ln)
    plant, said = PLANTED_PEX[fault]
    bad = plant(text, mos, cap)
    assert bad != text
    misses = checks.extraction_misses(pex.read_counts(bad), top, pex.SETTINGS)
    assert len(misses) == 1 and said in misses[0], (fault, misses)


def test_transfer_clean_at_every_corner_pre_and_post(results):
    """Monotonic, one output edge per event, latch outputs falling once (no
    common-mode ring), over +-60 ps."""
    for tag, res in results.items():
        assert set(res["corners"]) == set(CORNERS), tag
        assert checks.sweep_misses(res) == [], tag


def test_post_layout_benches_see_the_internal_nets(results):
    """Labels survive extraction: T_off path ends and latch outputs are probed post-layout."""
    for ck in CORNERS:
        s = results["post"]["corners"][ck]["td"]["sweep"]
        assert s["t_off_ps"] and all(p.get("h1_ps") is not None for p in s["points"]), ck


def test_events_do_not_depend_on_the_ones_before(results):
    """T_in = 0 reads the same first and last in its deck, within 0.05 ps."""
    for tag, res in results.items():
        assert checks.repeat_misses(res) == [], tag


def test_chain_adds_gain(results):
    """Bypassed, the chain's gain falls by more than half (the chain cut to one
    stage is a planted fault: tests/faults/ta_core_cut.patch)."""
    assert checks.chain_misses(results["pre"]) == []


def test_gain_agrees_with_the_latch_delays(results):
    """Two measurements of one gain: the slope of T_out(T_in) near zero, and
    1 + 2 s from the latches' own decision delays d(h) at T_off (egtam.centre)."""
    for tag, res in results.items():
        assert checks.gain_agreement_misses(res) == [], tag


def test_mirrored_nets_see_the_same_capacitance(built):
    """Every mirrored net pair of the extracted core within 0.1 fF (C-only extraction)."""
    # every net with two ends or more is routed and labelled (dum*: one end, no wire)
    pairs = _routed_pairs(built)
    assert len(pairs) == 12
    assert checks.mirror_misses(pairs) == []


def _routed_pairs(built):
    return [p for p in built["blocks"]["ta_core"]["mirror_c"] if not p["net"].startswith("dum")]


@pytest.mark.parametrize("sign", [1, -1], ids=["mirror larger", "mirror smaller"])
def test_one_mirrored_pair_past_its_limit_fails_naming_it(built, sign):
    """Each routed pair in turn: its mirror moved to exactly 0.1 fF from it
    passes; 0.1 fF and one part in a thousand fails, naming that pair alone,
    the other pairs as extracted; a pair extraction did not see fails likewise."""
    pairs = _routed_pairs(built)
    tol = checks.MIRROR_C_TOL_FF
    for k, p in enumerate(pairs):
        for delta, ok in ((tol, True), (tol * (1 + 1e-3), False)):
            planted = [dict(q) for q in pairs]
            planted[k]["c_mirror_ff"] = p["c_ff"] + sign * delta
            assert [q["net"] for q in checks.mirror_misses(planted)] == ([] if ok else [p["net"]]), (p, delta)
        unseen = [dict(q) for q in pairs]
        unseen[k]["c_mirror_ff"] = None
        assert [q["net"] for q in checks.mirror_misses(unseen)] == [p["net"]]


def test_post_layout_systematic_offset_small(results):
    """The layout is mirror-symmetric, crossing nets twisted: no offset of its own."""
    assert checks.offset_misses(results["post"]) == []


def test_monte_carlo_sizes(built):
    cols = built["measurements"]["offset_rms_ps"]
    res = json.loads((OUT / "core" / "ta_core" / "bench_pre" / "results.json").read_text())["offset_mc"]["td"]
    assert {c: res[c]["n"] for c in CORNERS} == {"tt_27": 32, "ff_m40": 16, "ss_125": 16}
    assert f"tt_27_{post_tag(built)}" in cols


def test_t_off_sits_mid_plateau_after_extraction(built):
    """The last centring pass found nothing to move, and T_off lies between
    tie and cliff with room for the range row at every CI corner."""
    core = built["blocks"]["ta_core"]
    assert set(core["centring"][-1]["corners"]) == set(CORNERS)
    assert checks.centring_misses(core) == []


def test_spec_table_and_unmet_list_agree(built, planted):
    """The build with the planted faults' record (tests/plant.py) in its folder."""
    assert flow.report(OUT / "core") == []


def test_missing_kit_says_nokit(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "egtam", "build", str(CORE), "--out", str(tmp_path / "b")],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 3 and "nokit" in p.stderr, p.stderr
    assert not (tmp_path / "b").exists() and not (tmp_path / "b.partial").exists()


def test_large_signal_model_read_on_both_latches(built, results):
    """The model's gain 1 + 2 k_f/k_r read on latch 1 and on its mirror image,
    latch 2 (other nets, other edges), agrees within 5 % at every CI corner,
    pre and post; the residual against the measured gain is reported (as it
    is, not gated). T_off lies on the plateau where the model holds for the
    release 0.1 chain; the starved chain has no plateau (its local gain falls
    steadily with the head start: 15 at 70 ps, 7.6 at T_off, 3 at 200 ps at
    ff/-40), so for a trimmed core the verdict is printed, not held."""
    trimmed = built["blocks"]["ta_core"].get("laid_out") == "untrimmed"
    for tag, res in results.items():
        for ck in CORNERS:
            s = res["corners"][ck]["td"]["sweep"]
            l1, l2 = s["model"]["latch1"], s["model"]["latch2"]
            assert l1["gain"] == pytest.approx(l2["gain"], rel=0.05), (tag, ck)
            assert l1["gain"] == pytest.approx(1 + 2 * l1["k_f_v_per_ps"] / l1["k_r_v_per_ps"])
            v = s["model_verdict"]
            assert v["residual_pct"] is not None, (tag, ck, v)
            assert v["on_plateau"] or (trimmed and tag == "pre"), (tag, ck, v)


# The paper's tau = C/gm + T_d needs a chain whose small-signal gain at the
# balance is modest (the kit notes, "ngspice": it holds as A_c nears 1). A
# starved stage at a high code loads its node with a current source: A_c
# reaches 226 at ss/125 (code 14), where the small-signal T_d (2073 ps) says
# nothing of the large-signal edge. Such corners are listed, not held.
HAND_A_C_MAX = 20.0


def test_log_law_fit_and_hand_analysis_beside_the_gain(results):
    """The log law fitted with the measured T_off gives 2 tau/T_off within 10 %
    of the slope at zero (a fit over +-60 ps against a slope over +-10 ps), and
    the hand analysis' tau = C/gm + T_d within a factor of 2 of the fitted tau
    where its chain gain A_c is at most HAND_A_C_MAX."""
    held = []
    for ck in CORNERS:
        b = results["pre"]["corners"][ck]["td"]
        fx, g = b["sweep"]["fit_t_off_measured"], b["sweep"]["gain_ss"]
        assert fx["gain_fit"] == pytest.approx(g, rel=0.10), ck
        ratio = b["hand"]["tau_paper_ps"] / fx["tau_ps"]
        if b["hand"]["a_c"] <= HAND_A_C_MAX:
            assert 0.5 < ratio < 2.0, ck
            held.append(ck)
        else:
            print(f"[egtam] hand analysis at {ck}: A_c {b['hand']['a_c']:.0f}, tau ratio {ratio:.2f}: not held")
    assert "tt_27" in held


def test_runtime_counts_the_ngspice_runs(built, results):
    """CPU seconds from wait4 of every run: at least what the benches recorded,
    at most every worker busy all the time."""
    r = built["runtime"]
    recorded = sum(sum(b.get("cpu_s", {}).values()) for res in results.values()
                   for by_v in res["corners"].values() for b in by_v.values())
    assert 0 < recorded <= r["ngspice_cpu_s"] <= r["wall_s"] * r["workers"] * 1.05
    assert 0 < r["efficiency"] <= 1.05


def test_report_written_from_the_build(built, tmp_path):
    """The characterisation report (what `make` writes in reports/core) from the
    CI build: every figure file, and every figure of its tables and lines as the
    build gave them (tests/report_check.py; tests/test_report_check.py shows it refusing)."""
    from egtam import report
    md = report.write(OUT / "core", tmp_path / "rep").read_text()
    for png in ("t_out_vs_t_in", "gain_vs_t_in", "offset_hist", "model_vs_measured", "latch_plateau_tt"):
        assert (tmp_path / "rep" / f"{png}.png").stat().st_size > 10_000, png
        assert f"({png}.png)" in md
    assert report_check.misses(OUT / "core", md) == []   # every figure of every table, read back
    assert not list(tmp_path.glob(".rep.*"))          # no scratch folder left behind
