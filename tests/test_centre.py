"""Centring T_off on the latch plateau (egtam.centre) on a latch of known d(h)."""
import re

import numpy as np
import pytest
from scipy.integrate import cumulative_trapezoid

from egtam import centre, description
from egtam.bench import analysis

TIE, CLIFF = 100.0, 260.0


def latch(h):
    """Decision delay of a model latch: slope 3 on the plateau, steep at the
    tie point, flat past the cliff (the shape measured on the core)."""
    hs = np.linspace(TIE, 500, 4001)
    s = (3 + 40 * np.exp(-(hs - TIE) / 15)) / (1 + np.exp((hs - CLIFF) / 8))
    d = 1500 - cumulative_trapezoid(s, hs, initial=0)
    return np.interp(h, hs, d)


def points(step=10.0):
    hs = np.arange(TIE - 40, 460, step)
    return [(float(h), None if h < TIE else float(latch(h))) for h in hs]


def test_plateau_finds_tie_and_cliff():
    p = centre.plateau(points())
    assert abs(p["tie_ps"] - TIE) <= 10
    # local gain 1 + 2 s falls to 4 where s = 1.5: the logistic's half point
    assert abs(p["cliff_ps"] - CLIFF) <= 10


def test_prediction_agrees_with_the_sweep_analysis():
    """predict() against analysis.fit on the transfer T_in + d(T-x) - d(T+x) itself."""
    t_off = 200.0
    f = centre.plateau(points(5.0))["d"]
    g0, rs, _ = centre.predict(f, t_off)
    x = np.r_[-100:101:2.5]
    fit = analysis.fit(x, x + latch(t_off - x) - latch(t_off + x))
    assert g0 == pytest.approx(fit["gain_ss"], rel=0.03)
    assert abs(rs - fit["range_secant_ps"]) <= 5


@pytest.mark.parametrize("t_off,sign", [(140.0, +1), (245.0, -1)])
def test_choose_moves_t_off_towards_the_middle(t_off, sign):
    corners = {"tt_27": dict(points=points(), t_off_ps=t_off, b_ps_per_um2=2.0)}
    c = centre.choose(corners, 25.0)
    shift = c["corners"]["tt_27"]["shift_ps"]
    assert np.sign(shift) == sign and abs(shift) > centre.SHIFT_TOL_PS
    assert c["score_after_ps"] > c["score_before_ps"]


def test_choose_keeps_a_centred_knob():
    best = max(np.arange(150, 240, 2.0), key=lambda t: sum(centre.predict(centre.plateau(points())["d"], t)[1:]))
    corners = {"tt_27": dict(points=points(), t_off_ps=float(best), b_ps_per_um2=2.0)}
    assert centre.choose(corners, 25.0)["side_um"] == 5.0


@pytest.mark.parametrize("t_off,sign", [(135.0, +1), (245.0, -1)])
def test_worst_corner_decides(t_off, sign):
    """Two corners pulling apart: the choice helps the worse one, within the
    other's plateau; the worse one near the tie point, then near the cliff
    (helping the better one moves the knob up in both)."""
    corners = {"tt_27": dict(points=points(), t_off_ps=200.0, b_ps_per_um2=2.0),
               "ff_m40": dict(points=points(), t_off_ps=t_off, b_ps_per_um2=2.0)}
    c = centre.choose(corners, 25.0)
    assert np.sign(c["corners"]["ff_m40"]["shift_ps"]) == sign
    assert c["score_after_ps"] >= c["score_before_ps"]


@pytest.mark.parametrize("target,side", [(1.14, 1.145), (1.145, 1.145), (0.0, 1.145), (6.1551, 6.155),
                                         (8.5049, 8.505), (75.004, 75.0), (80.0, 75.0)])
def test_drawable_side_is_the_nearest_the_description_accepts(target, side):
    """1.14 squared is under Mim.f: the smallest square is 1.145; none above 75."""
    assert centre.drawable_side(target) == side
    assert description.cmim_faults(side, side) == []


def test_choose_never_asks_for_a_cmim_under_the_minimum():
    """T_off far past the plateau pulls the knob down by more than the whole
    area: the side stops at the smallest square the description accepts."""
    corners = {"tt_27": dict(points=points(), t_off_ps=400.0, b_ps_per_um2=400.0)}
    c = centre.choose(corners, 1.4)
    assert c["side_um"] == 1.145 and c["corners"]["tt_27"]["shift_ps"] < -centre.SHIFT_TOL_PS


def test_choose_follows_the_descriptions_cmim_rule(monkeypatch):
    """The centring reads description.cmim_faults itself: refuse sides under
    5.5 um there and the centred 5.0 um knob of test_choose_keeps_a_centred_knob moves to 5.5."""
    rule = description.cmim_faults
    monkeypatch.setattr(description, "cmim_faults",
                        lambda w, l: rule(w, l) + ([("w_um", w, "test")] if w < 5.5 else []))
    best = max(np.arange(150, 240, 2.0), key=lambda t: sum(centre.predict(centre.plateau(points())["d"], t)[1:]))
    corners = {"tt_27": dict(points=points(), t_off_ps=float(best), b_ps_per_um2=2.0)}
    assert centre.choose(corners, 25.0)["side_um"] == 5.5


# ---------------------------------------------------------------- the README's sensitivity (case c-ramp-sensitivity)
SENS_REL = 0.20
SENS_CORNERS = ("tt_27", "ff_m40", "ss_125")


def readme_sensitivity(text):
    """{unit: {corner: figure}} of the README's sentence in "Centring T_off after
    extraction": T_off per um^2 and per fF of the ramp cmim at the three CI corners.
    A sentence missing or not read is an AssertionError."""
    sec = text.split("## Centring T_off after extraction", 1)[-1].split("\n## ", 1)[0]
    out = {}
    for unit, word in (("um2", "µm²"), ("ff", "fF")):
        m = re.search(rf"([\d.]+) / ([\d.]+) / ([\d.]+) ps per {word} of (?:ramp cmim|it)"
                      r" at tt/27, ff/−40, ss/125", " ".join(sec.split()))
        assert m, f"the README's T_off per {word} of ramp cmim at the three CI corners is not there"
        out[unit] = dict(zip(SENS_CORNERS, map(float, m.groups())))
    return out


def sensitivity_misses(stated, measured, rel=SENS_REL):
    """(unit, corner, stated, measured) where the README's figure is more than
    `rel` off the build's, or the build has none."""
    return [(u, c, stated[u][c], measured[u].get(c)) for u in stated for c in SENS_CORNERS
            if not measured[u].get(c) or abs(stated[u][c] / measured[u][c] - 1) > rel]


def cmim_ff(side_um, cap, folder):
    """The kit's cmim model's capacitance (fF) of a square unit, by an AC deck of this test's own."""
    from egtam.bench import runner
    deck = "\n".join([f"* cmim {side_um} um", f".lib cornerCAP.lib {cap}", "V1 p 0 dc 0 ac 1",
                      f"X1 p 0 cap_cmim w={side_um}u l={side_um}u m=1", ".control", "set num_threads=1",
                      "ac lin 1 1meg 1meg", "let cff = 1e15 * abs(imag(i(v1))) / (2 * pi * 1e6)", "print cff",
                      ".endc", ".end", ""])
    return runner.run_one(deck, folder)["meas"]["cff"]


def build_sensitivity(built, folder):
    """{unit: {corner: T_off per um^2 / per fF of ramp cmim}}: the centring's own
    sensitivity deck (recorded by the build), per fF through the model's capacitance
    of the step it takes (the area 1.3 times, on the grid)."""
    from egtam.bench import decks
    steps = built["blocks"]["ta_core"]["centring"]
    side = built["blocks"]["ta_core"]["ramp_cap"]["w_um"]
    step = round((1.3 * side * side) ** 0.5 / description.GRID_UM) * description.GRID_UM
    out = {"um2": {}, "ff": {}}
    for c in SENS_CORNERS:
        b = steps[-1]["corners"][c].get("t_off_ps_per_um2")
        cap = decks.corner(c)["cap"]
        d_ff = cmim_ff(step, cap, folder / f"{c}_big") - cmim_ff(side, cap, folder / f"{c}_base")
        out["um2"][c] = b
        out["ff"][c] = None if b is None else b * (step * step - side * side) / d_ff
    return out


def test_the_readmes_ramp_sensitivity_is_the_builds(built, tmp_path):
    """The README's T_off per um^2 and per fF of the ramp cmim within 20 % of what the
    build's centring measured at each CI corner (case c-ramp-sensitivity)."""
    from conftest import ROOT
    measured = build_sensitivity(built, tmp_path)
    stated = readme_sensitivity((ROOT / "README.md").read_text())
    assert sensitivity_misses(stated, measured) == [], (stated, measured)
    # the case's own decks at 5bc5321: +1.6 ps per fF on the ramp nodes, about 1.7 through the cmim
    assert measured["ff"]["tt_27"] == pytest.approx(1.7, rel=SENS_REL)


def test_the_readme_sensitivity_check_can_fail():
    measured = {"um2": {"tt_27": 2.5, "ff_m40": 1.6, "ss_125": 4.2}, "ff": {"tt_27": 1.6, "ff_m40": 1.1, "ss_125": 2.8}}
    stated = {u: dict(v) for u, v in measured.items()}
    assert sensitivity_misses(stated, measured) == []
    for u in measured:
        for c in SENS_CORNERS:
            for f, bad in ((1 + SENS_REL * 1.001, True), (1 - SENS_REL * 1.001, True), (1 + SENS_REL * 0.999, False),
                           (12.0, True)):
                s = {k: dict(v) for k, v in stated.items()}
                s[u][c] = measured[u][c] * f
                assert [m[:2] for m in sensitivity_misses(s, measured)] == ([(u, c)] if bad else []), (u, c, f)
    assert sensitivity_misses(stated, {"um2": {}, "ff": {}})       # the build recorded none
    with pytest.raises(AssertionError):
        readme_sensitivity("## Centring T_off after extraction\n\nabout 20 ps per fF on its ramp node\n")
