"""The range reading on transfers whose two sides differ, each in both orders:
the range is the smaller side's, whichever side that is, so a reading that took
the larger side, or one side always, fails here (the lopsided core of the
cross-checks is short on T_in < 0 alone)."""
import csv

import numpy as np
import pytest

from conftest import ROOT
from egtam.bench import analysis, core

CASE = "c-range-both-orders"
FIXTURE = ROOT / "tests" / "fixtures" / CASE
# the case's figures, solved on its analytic curves; its points lie 5 ps apart
SHORT_PS, LONG_PS, CASE_TOL_PS = 50.90, 100.42, 1.0


def bench_readings(x, y):
    """The range as the benches read a corner: analysis.fit on the sweep
    (core.sweep_result), then core._range_update over the same points (the
    reading of a corner with wide and refining points)."""
    fit = analysis.fit(x, y)
    s = dict(fit, points=[dict(t_in_ps=a, t_out_ps=b) for a, b in zip(x, y)])
    core._range_update(dict(sweep=s))
    return {"fit": fit, "range update": s}


def case_readings(name):
    with open(FIXTURE / name, newline="") as f:
        rows = list(csv.DictReader(f))
    return bench_readings([float(r["t_in_ps"]) for r in rows], [float(r["t_out_ps"]) for r in rows])


CASES = [("lopsided_pos_short.csv", "pos", "neg"), ("lopsided_neg_short.csv", "neg", "pos")]


def misses(checks):
    """(what, read, expected) of each (what, read, expected, tolerance) that is off by more."""
    return [(what, got, want) for what, got, want, tol in checks if abs(got - want) > tol]


def case_misses(name, short, long):
    """Each side's figure and the range (the short side's), on both readings of a case file."""
    return [(how, m) for how, r in case_readings(name).items() for m in misses([
        ("short side", r["range_sides_ps"][short], SHORT_PS, CASE_TOL_PS),
        ("long side", r["range_sides_ps"][long], LONG_PS, CASE_TOL_PS),
        ("range", r["range_secant_ps"], SHORT_PS, CASE_TOL_PS)])]


@pytest.mark.parametrize("name,short,long", CASES)
def test_the_range_of_mirrored_transfers_is_the_short_side(name, short, long):
    assert case_misses(name, short, long) == []


def test_the_mirrored_transfers_swap_their_sides():
    pos = case_readings("lopsided_pos_short.csv")
    neg = case_readings("lopsided_neg_short.csv")
    for how in pos:
        a, b = pos[how]["range_sides_ps"], neg[how]["range_sides_ps"]
        assert a["pos"] == pytest.approx(b["neg"]) and a["neg"] == pytest.approx(b["pos"]), (how, a, b)
        assert pos[how]["range_secant_ps"] == pytest.approx(neg[how]["range_secant_ps"])


def flat_past(l_pos, l_neg, step=1.0):
    """T_out = 7 T_in out to l_pos (T_in > 0) and l_neg (T_in < 0), flat past
    them: the secant error is 1 - l/|T_in|, 10 % at l/0.9; the local gain
    drops to 0 at l itself."""
    x = np.arange(-100.0, 100.0 + step / 2, step)
    return x, 7.0 * np.clip(x, -l_neg, l_pos)


FLAT = [(30.0, 60.0), (60.0, 30.0)]


def flat_misses(l_pos, l_neg):
    """Both sides and the range on both readings; the local gain's range, past
    the last full-gain midpoint of the smaller side, within half a point of it."""
    short = min(l_pos, l_neg)
    return [(how, m) for how, r in bench_readings(*flat_past(l_pos, l_neg)).items() for m in misses([
        ("pos side", r["range_sides_ps"]["pos"], l_pos / 0.9, 0.1),
        ("neg side", r["range_sides_ps"]["neg"], l_neg / 0.9, 0.1),
        ("range", r["range_secant_ps"], short / 0.9, 0.1),
        ("local range", r["range_local_ps"], short, 0.5)])]


@pytest.mark.parametrize("l_pos,l_neg", FLAT)
def test_the_range_of_unequal_sides_is_the_smaller_in_either_order(l_pos, l_neg):
    assert flat_misses(l_pos, l_neg) == []


@pytest.mark.parametrize("side", [
    lambda sides: max(v["range_ps"] for v in sides.values()),
    lambda sides: sides[-1]["range_ps"],
    lambda sides: sides[+1]["range_ps"]], ids=["the larger side", "the negative side", "the positive side"])
def test_mutation_range_of_another_side_is_caught(monkeypatch, side):
    """One side always is right in one order alone, the larger side in neither:
    the case files and the flat transfers each miss in some order."""
    monkeypatch.setattr(analysis, "both_sides", side)
    assert any(case_misses(*c) for c in CASES) and any(flat_misses(*f) for f in FLAT)


@pytest.mark.parametrize("short", ["pos", "neg"])
def test_range_at_the_edge_is_read_on_the_shorter_side(short):
    """The shorter side ends past its last point: at the edge; the longer side
    alone past it: not (its range is not the one reported)."""
    long = {"pos": "neg", "neg": "pos"}[short]
    inside, outside = (30.0, 0.09), (35.0, 0.12)
    s = dict(range_sides_ps={short: 30.0, long: 60.0}, range_secant_ps=30.0)
    s["range_brackets"] = {short: (inside, None), long: ((60.0, 0.09), (65.0, 0.12))}
    assert core.range_at_edge(s)
    s["range_brackets"] = {short: (inside, outside), long: ((60.0, 0.09), None)}
    assert not core.range_at_edge(s)


@pytest.mark.parametrize("lo,hi", [(-40.0, 80.0), (-80.0, 40.0)])
def test_range_at_the_edge_of_a_sweep_without_brackets_is_its_shorter_side(lo, hi):
    pts = [dict(t_in_ps=x, t_out_ps=7 * x) for x in (lo, 0.0, hi)]
    assert core.range_at_edge(dict(points=pts, range_secant_ps=40.0))
    assert not core.range_at_edge(dict(points=pts, range_secant_ps=39.0))
