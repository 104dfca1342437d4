"""The starve trim: its bias block, the trimmed core's schematic, the trim
algorithm (each gate's just-inside and just-past cases), and its figures
against independent decks (a separate .op deck for the starve current, a
separate transient deck for the gain at the chosen code)."""
import re
import tomllib
from pathlib import Path

import pytest

from conftest import CORE, OUT, ROOT
from egtam import description, netlist, spec, trimcode
from egtam.bench import starve
from egtam.blocks import ta_core, trim

DESC = description.load(CORE)


def pt(gain, clean=True, range_ps=25.0):
    return dict(gain=gain, clean=clean, range_ps=range_ps)


# ---------------------------------------------------------------- the bias and the core's schematic
def test_code_bits_switch_binary_weighted_units():
    """Bit k switches 2**k DAC units, the base units always on: code k puts base + k units on VBN."""
    top = trim.schematic(DESC)
    gates = [i.nets["A"] for i in top.insts if i.cell.kind == "dac_unit"]
    bits = DESC["trim"]["bits"]
    assert top.pins == [f"D{k}" for k in range(bits)] + ["VBN", "VDD", "VSS"]
    assert gates.count("VDD") == DESC["trim"]["dac"]["base_units"]
    assert [gates.count(f"D{k}") for k in range(bits)] == [2 ** k for k in range(bits)]
    assert all(i.nets["Y"] == i.nets["VBN"] == "VBN" for i in top.insts if i.cell.kind == "dac_unit")
    ref = next(i for i in top.insts if i.cell.kind == "rppd")
    assert (ref.nets["PLUS"], ref.nets["MINUS"]) == ("VDD", "VBN")


@pytest.mark.parametrize("code", [1, 8, 5, 10])
def test_a_code_ties_its_bits_lsb_first(code):
    """Code 1 sets D0 (one unit), code 8 sets D3 (eight): a code read in
    reverse bit order would swap them."""
    top = ta_core.schematic(DESC, code=code)
    bias = next(i for i in top.insts if i.name == "bias")
    got = sum(1 << k for k in range(DESC["trim"]["bits"]) if bias.nets[f"D{k}"] == "VDD")
    assert got == code and top.pins == ta_core.TOP_PINS


def test_the_starved_stage_drives_each_losers_nand():
    """Each latch's chain ends in the starved stage on the bias net; the
    trimmed core stays mirror-symmetric (the bias its own image)."""
    top = ta_core.schematic(DESC)
    last = DESC["t_d_chain"]["stages"] - 1
    for lat, side, fb in (("1", "a", "fb1b"), ("2", "b", "fb2a")):
        i = next(i for i in top.insts if i.name == f"td{lat}{side}_drv{last}")
        assert i.cell.kind == "starved_inv" and i.nets["VBN"] == ta_core.BIAS_NET and i.nets["Y"] == fb
    pairs = ta_core.mirror_pairs(top)
    assert pairs[ta_core.BIAS_NET] == ta_core.BIAS_NET and pairs["D0"] == "D0"
    assert ta_core.schematic(ta_core.laid_out(DESC)).name == DESC["tile"]["name"]


def test_a_code_out_of_range_is_refused():
    with pytest.raises(ValueError, match="code 16: a 4-bit trim takes 0..15"):
        ta_core.schematic(DESC, code=16)
    with pytest.raises(ValueError, match="no trim"):
        ta_core.schematic(ta_core.laid_out(DESC), code=0)


def test_four_bits_as_the_specification_says():
    assert DESC["trim"]["bits"] == 4
    assert "current-starved trim of T_d (4 bits)" in spec.MISSION.read_text()


@pytest.mark.parametrize("path,value,rule", [
    (("trim", "bits"), 7, "must be <= 6"),
    (("trim", "bits"), 0, "must be >= 1"),
    (("trim", "reference", "w_um"), 0.495, "below the kit minimum 0.5 um"),
    (("trim", "reference", "l_um"), 20.005, "above the maximum 20.0 um"),
    (("trim", "dac", "unit_wn_um"), 0.1, "below the kit minimum 0.15 um"),
    (("t_d_chain", "stages"), 0, "starves the in-loop chain's last stage"),
])
def test_a_bad_trim_field_is_named_with_its_rule(path, value, rule):
    d = tomllib.loads(CORE.read_text())
    sec = d
    for k in path[:-1]:
        sec = sec[k]
    sec[path[-1]] = value
    with pytest.raises(description.DescriptionError) as e:
        description.validate(d)
    field = "trim.starved" if path == ("t_d_chain", "stages") else ".".join(path)
    assert re.search(rf"{re.escape(field)} = .*: .*{re.escape(rule)}", str(e.value)), str(e.value)


def test_the_trim_section_needs_its_block():
    d = tomllib.loads(CORE.read_text())
    d["tile"]["blocks"].remove("trim")
    with pytest.raises(description.DescriptionError, match="trim = .*unknown key"):
        description.validate(d)


# ---------------------------------------------------------------- the trim algorithm
@pytest.mark.parametrize("gains,code", [([6.0, 6.9, 7.3, 7.9], 1), ([6.0, 6.7, 7.1, 7.9], 2)])
def test_the_code_nearest_the_target_is_picked(gains, code):
    """The nearest code below the target, then above it: a pick of the
    highest code not above the target, or the lowest not below, fails one."""
    sweeps = {"tt_27": [pt(g) for g in gains]}
    c = trimcode.choose(sweeps, 7.0)["tt_27"]
    assert c["code"] == code and c["err_pct"] == pytest.approx(100 * (gains[code] / 7 - 1))


def test_a_code_unclean_at_one_corner_is_never_picked_anywhere():
    """Code 1 is nearest at both corners, clean at tt and unclean at ss: it is
    picked at neither, and reported."""
    sweeps = {"tt_27": [pt(6.0), pt(7.0), pt(8.2)], "ss_125": [pt(6.1), pt(7.0, clean=False), pt(8.0)]}
    got = trimcode.choose(sweeps, 7.0)
    assert got["tt_27"]["code"] != 1 and got["ss_125"]["code"] != 1
    assert trimcode.unclean(sweeps) == {1: ["ss_125"]}
    sweeps["ss_125"][1]["clean"] = True
    assert trimcode.choose(sweeps, 7.0)["tt_27"]["code"] == 1


@pytest.mark.parametrize("range_ps,picked", [(25.0, True), (25.0 - 1e-3, False)])
def test_a_code_short_of_the_range_is_not_picked_there(range_ps, picked):
    sweeps = {"tt_27": [pt(6.0), pt(7.0, range_ps=range_ps)], "ff_m40": [pt(6.0), pt(7.0)]}
    got = trimcode.choose(sweeps, 7.0)
    assert (got["tt_27"]["code"] == 1) is picked
    assert got["ff_m40"]["code"] == 1          # one corner's short range takes the code from that corner alone


def test_no_code_left_is_said():
    got = trimcode.choose({"tt_27": [pt(7.0, clean=False)]}, 7.0)
    assert got["tt_27"]["code"] is None
    assert "codes unclean somewhere: 0 at tt_27" in "\n".join(
        trimcode.table_lines(got, {"tt_27": [pt(7.0, clean=False)]}, 7.0))


def test_the_target_is_the_tables():
    row = next(r for r in spec.load_table() if r["id"] == "gain_trim")
    assert trimcode.target() == row["target"] == 7.6


@pytest.mark.parametrize("currents,ok", [([300, 200, 150], True), ([300, 200, 200.0], False),
                                         ([300, 200, 201], False), ([300, 200, 197.9], True)])
def test_the_starve_step_gate(currents, ok):
    """The row starve_monotonic: each code's current at least 1 % below the one before."""
    row = next(r for r in spec.load_table() if r["id"] == "starve_monotonic")
    v = starve.step_min_pct(currents)
    assert spec._passes(row, v) is ok


@pytest.mark.parametrize("currents,step", [([400, 300, 297, 200], 1.0), ([400, 396, 300, 200], 1.0),
                                           ([400, 300, 200, 198], 1.0)])
def test_the_smallest_starve_step_wherever_it_lies(currents, step):
    """The smallest step first, in the middle and last: a reading that took
    the largest step, or the first or last one, fails one of these."""
    assert starve.step_min_pct(currents) == pytest.approx(step)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_spread_per_code_is_the_largest_over_the_smallest_corner(order):
    """Corners in both orders (the largest current first, then last), the
    codes' spreads unequal: a swapped max and min, or one corner, fails."""
    corners = dict(list({"a": [300.0, 120.0], "b": [200.0, 100.0], "c": [250.0, 110.0]}.items())[::order])
    assert trim.spread(corners) == [50.0, 20.0]


def test_one_corner_not_monotonic_fails_the_row_naming_it():
    row = next(r for r in spec.load_table() if r["id"] == "starve_monotonic")
    m = {"starve_step_min_pct": {c: 5.0 for c in row["at"]}}
    m["starve_step_min_pct"]["ss_125_post"] = -0.5
    res = spec.evaluate(m, [row])[0]
    assert not res["met"] and "ss_125_post: -0.5" in res["why"]


def test_a_singular_operating_point_is_no_reading(tmp_path):
    """A bias whose netlist holds a node of capacitors alone (as Magic leaves an
    rppd's body): without the deck's rshunt ngspice warns of a singular matrix and
    the bench gives no current; with it (benches/starve_dc.cir) the reading stands."""
    from egtam import kit
    from egtam.bench import runner
    kit.check()
    net = ".subckt fb VBN VDD VSS\nR1 VDD VBN 5k\nR2 VBN VSS 5k\nC1 body VSS 1f\n.ends fb\n"
    deck = "\n".join(["* floating body", "VDD vdd 0 1.2", "X1 vbn vdd 0 fb", "{opt}", net,
                       ".control", "op", "let i0 = -i(vdd)", "print i0", ".endc", ".end", ""])
    bare, shunt = (runner.run_one(deck.format(opt=o), tmp_path / n)
                   for o, n in (("", "bare"), (".option rshunt=1e15", "shunt")))
    assert starve.singular(Path(bare["folder"]) / "ngspice.log")
    assert not starve.singular(Path(shunt["folder"]) / "ngspice.log")
    assert shunt["meas"]["i0"] == pytest.approx(1.2 / 10e3, rel=1e-6)
    assert starve.singular(tmp_path / "no_such.log")
    assert ".option rshunt=1e15" in (ROOT / "benches" / "starve_dc.cir").read_text()


# ---------------------------------------------------------------- against independent decks (need the build)
STARVE_REL = 0.005      # the same circuit at one operating point: a reversed code or a factor 2 is far past it
CODES_CHECKED = (0, 1, 2, 8, 15)      # 1 and 8 differ by bit order alone


def reverse_bits(code, bits=4):
    return int(f"{code:0{bits}b}"[::-1], 2)


def _ties(code, bits):
    """The code on pins D0.. as this test reads it: D0 the least significant bit."""
    return " ".join("vdd" if (code // 2 ** k) % 2 else "0" for k in range(bits))


def starve_op_deck(dut, top, crn, codes):
    """One .op deck: a bias per code, tied by this test, each sinking into a
    starve device like the core's held at mid-supply."""
    s = DESC["trim"]["starved"]
    # rshunt: the extracted bias's rppd bodies are nodes of capacitors alone (benches/starve_dc.cir)
    lines = [f"* starve current, written by the test: {top} {crn['name']}",
             f".lib cornerMOSlv.lib {crn['mos']}", ".lib cornerRES.lib res_typ", f".include {dut}",
             f".temp {crn['temp_c']}", ".option rshunt=1e15", f"VDD vdd 0 {crn['vdd']}"]
    for k in codes:
        lines += [f"XB{k} {_ties(k, DESC['trim']['bits'])} n{k} vdd 0 {top}",
                  f"XM{k} d{k} n{k} 0 0 sg13_lv_nmos w={s['wn_um']}u l={s['ls_um']}u ng=1 m=1",
                  f"VM{k} d{k} 0 {crn['vdd'] / 2}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let i{k} = -i(vm{k})\nprint i{k}" for k in codes]
    return "\n".join(lines + [".endc", ".end", ""])


GAIN_T_IN_PS = (-5.0, 5.0)


def gain_deck(dut, top, crn, code, t_in_ps):
    """One warm-up and one measured event of the trimmed core with its code
    pins tied by this test (a wrapper subcircuit of its own), PULSE inputs,
    .meas of the output edges."""
    import xcheck
    bits, h = DESC["trim"]["bits"], crn["vdd"] / 2
    ties = " ".join("VDD" if (code // 2 ** k) % 2 else "VSS" for k in range(bits))
    wrap = f".subckt tcore A B OUTA OUTB VDD VSS\nX1 A B OUTA OUTB {ties} VDD VSS {top}\n.ends tcore\n"
    meas = "\n".join(f"meas tran out{s}_{e} when v(out{s})={h} {e}=2" for s in "ab" for e in ("rise", "fall"))
    return (f"* gain at code {code}, written by the test\n.lib cornerMOSlv.lib {crn['mos']}\n"
            f".lib cornerCAP.lib {crn['cap']}\n.lib cornerRES.lib res_typ\n.include {dut}\n{wrap}"
            f".temp {crn['temp_c']}\n.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=1\n"
            f"VDD vdd 0 {crn['vdd']}\n" + xcheck._pulses(crn["vdd"], t_in_ps, xcheck.PERIOD_NS, xcheck.HIGH_NS, 2)
            + "XDUT a b outa outb vdd 0 tcore\n" + xcheck.LOAD.format(vdd=crn["vdd"])
            + f".control\nset num_threads=1\ntran 1p {xcheck.T0_NS + 2 * xcheck.PERIOD_NS}n 0 5p\n{meas}\n"
            ".endc\n.end\n")


@pytest.fixture(scope="session")
def trim_indep(built):
    """The starve current (schematic and extracted bias, tt/27) and the
    core's gain at tt/27's code, its bit-reversed code, 0 and 15, each from
    decks this test writes."""
    from egtam import kit
    from egtam.bench import decks, runner
    folder = OUT / "xcheck" / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    bias, core = folder / "bias.spice", folder / "core_pins.spice"
    bias.write_text(netlist.write(trim.schematic(DESC), "spice"))
    core.write_text(netlist.write(ta_core.schematic(DESC), "spice"))
    crn = decks.corner("tt_27")
    pex = built["blocks"]["trim"]["cells"][trim.TOP]["pex"]["netlist"]
    jobs = {"pre": (starve_op_deck(bias, trim.TOP, crn, CODES_CHECKED), folder / "op_pre"),
            "post": (starve_op_deck(pex, f"{trim.TOP}_pex", crn, CODES_CHECKED), folder / "op_post")}
    code = built["blocks"]["ta_core"]["trim"]["chosen"]["tt_27"]["code"]
    for k in sorted({code, reverse_bits(code), 0, 15}):
        for t in GAIN_T_IN_PS:
            jobs[(k, t)] = (gain_deck(core, ta_core.schematic(DESC).name, crn, k, t), folder / f"gain_c{k}_{t:+g}")
    runs = runner.run_many(list(jobs.values()), kit.cores(), "trim, read again")
    return code, dict(zip(jobs, (r["meas"] for r in runs)))


def _gain(m, k):
    import xcheck
    edge = ta_core.out_edge(DESC)
    y = [xcheck.t_out_ps(m[(k, t)], edge) for t in GAIN_T_IN_PS]
    return (y[1] - y[0]) / (GAIN_T_IN_PS[1] - GAIN_T_IN_PS[0])


@pytest.mark.parametrize("tag", ["pre", "post"])
def test_starve_current_per_code_against_an_op_deck(built, trim_indep, tag):
    import xcheck
    _, m = trim_indep
    rep = built["blocks"]["trim"]["starve_ua"][tag]["tt_27"]
    for k in CODES_CHECKED:
        assert xcheck.rel_misses(f"starve current {tag} tt_27 code {k}", rep[k], m[tag][f"i{k}"] * 1e6,
                                 STARVE_REL) == []
    # tight enough: the bit-reversed code and a factor 2 are far outside the tolerance
    assert abs(rep[1] / rep[8] - 1) > 20 * STARVE_REL and rep[0] > rep[15]


def test_gain_at_the_chosen_code_against_a_deck_of_its_own(built, results, trim_indep):
    """tt/27: the benches' gain at the code the trim picked, against the
    test's own deck with the code tied by the test; the bit-reversed code
    gives another gain (past the tolerance), and the gain rises with the code."""
    import xcheck
    code, m = trim_indep
    rep = results["pre"]["corners"]["tt_27"]["td"]["sweep"]["gain_ss"]
    assert results["pre"]["config"]["codes"]["tt_27"] == code
    assert xcheck.rel_misses(f"gain at code {code} tt_27", rep, _gain(m, code), xcheck.GAIN_REL) == []
    rev = reverse_bits(code)
    if rev != code:
        assert abs(_gain(m, rev) / rep - 1) > xcheck.GAIN_REL, (code, rev)
    sweep = built["blocks"]["ta_core"]["trim"]["sweeps"]["tt_27"]
    assert _gain(m, 15) > 1.1 * _gain(m, 0)
    for k in (0, 15):
        assert xcheck.rel_misses(f"trim sweep gain at code {k} tt_27", sweep[k]["gain"], _gain(m, k),
                                 xcheck.GAIN_REL) == []


def test_the_trim_row_holds_at_the_ci_corners(built):
    """gain_trim at each CI corner is the main benches' gain at that corner's
    code against the table's target; offset and current hold there too.
    After extraction the row waits, like the others, for the trimmed core's
    layout: its post-layout columns alone miss, not measured."""
    m = built["measurements"]
    tr = built["blocks"]["ta_core"]["trim"]
    for ck in ("tt_27", "ff_m40", "ss_125"):
        g = m["gain"][f"{ck}_pre"]
        assert m["gain_err_after_trim_pct"][f"{ck}_pre"] == pytest.approx(100 * (g / tr["target"] - 1))
        assert abs(m["gain_err_after_trim_pct"][f"{ck}_pre"]) <= 10
    res = {r["row"]["id"]: r for r in spec.evaluate(m)}
    assert res["starve_monotonic"]["met"]
    trim = res["gain_trim"]
    assert [c for c, _ in trim["misses"]] == [f"{ck}_post" for ck in ("tt_27", "ff_m40", "ss_125")], trim["why"]
    assert all(v is None for _, v in trim["misses"]) and "trimmed core not laid out" in trim["why"]
    for rid in ("offset", "current"):
        assert all(spec._passes(res[rid]["row"], v) for c, v in res[rid]["cols"].items() if c.endswith("_pre"))
    assert "trimmed core not laid out" in res["range"]["why"]


def test_starve_figures_recomputed(built):
    """The row's smallest step and the reported spread per code, by numpy
    from the starve currents the build printed."""
    import numpy as np
    sb, m = built["blocks"]["trim"], built["measurements"]["starve_step_min_pct"]
    for tag in ("pre", "post"):
        cur = sb["starve_ua"][tag]
        for ck, i in cur.items():
            i = np.array(i)
            assert m[f"{ck}_{tag}"] == pytest.approx(100 * np.min(-np.diff(i) / i[:-1]), rel=1e-12)
        a = np.array(list(cur.values()))
        assert sb["spread_pct"][tag] == pytest.approx(np.round(100 * (a.max(0) / a.min(0) - 1), 1), abs=1e-9)
