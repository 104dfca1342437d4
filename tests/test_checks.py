"""Each of the core's own gates (egtam.checks): a case just inside its limit
passes, one just past it fails, on each side and kind of limit."""
import pytest

from egtam import checks


def sweep(**kw):
    s = dict(clean=True, failures=[], gain_ss=7.0, offset_ps=0.0, repeat_delta_ps=0.0, t_off_ps=200.0,
             points=[dict(t_in_ps=x, max_probe_falls=1) for x in (-60.0, 0.0, 60.0)])
    s.update(kw)
    return s


def res(**kw):
    return {"corners": {"tt_27": {"td": {"sweep": sweep(**kw)}}}}


def pair(c, c_mirror):
    return dict(net="q1a", mirror="q2b", c_ff=c, c_mirror_ff=c_mirror)


@pytest.mark.parametrize("c, ok", [(10.099, True), (10.101, False), (9.901, True), (9.899, False),
                                   (None, False)])
def test_mirror_pair_within_0p1_ff(c, ok):
    assert (checks.mirror_misses([pair(c, 10.0)]) == []) is ok


@pytest.mark.parametrize("d, ok", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False),
                                   (None, False)])
def test_repeat_within_0p05_ps(d, ok):
    assert (checks.repeat_misses(res(repeat_delta_ps=d)) == []) is ok


@pytest.mark.parametrize("off, ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False),
                                     (None, False)])
def test_systematic_offset_within_1_ps(off, ok):
    assert (checks.offset_misses(res(offset_ps=off)) == []) is ok


@pytest.mark.parametrize("lo, hi, ok", [(-60.0, 60.0, True), (-59.9995, 59.9995, True),
                                        (-59.99, 60.0, False), (-60.0, 59.99, False)])
def test_sweep_spans_60_ps_each_side(lo, hi, ok):
    pts = [dict(t_in_ps=x, max_probe_falls=1) for x in (lo, 0.0, hi)]
    assert (checks.sweep_misses(res(points=pts)) == []) is ok


def test_sweep_not_clean_or_ringing_fails():
    assert checks.sweep_misses(res(clean=False, failures=["fires twice"]))
    ring = [dict(t_in_ps=x, max_probe_falls=2 if x == 0 else 1) for x in (-60.0, 0.0, 60.0)]
    assert checks.sweep_misses(res(points=ring))
    unseen = [dict(t_in_ps=x, max_probe_falls=0) for x in (-60.0, 0.0, 60.0)]
    assert checks.sweep_misses(res(points=unseen))


def chain(g_td, g_notd):
    return {"corners": {"ss_125": {"td": {"sweep": sweep(gain_ss=g_td)},
                                   "notd": {"sweep": sweep(gain_ss=g_notd)}}}}


@pytest.mark.parametrize("g_td, g_notd, ok", [
    (4.01, 2.0, True),       # chain adds just over twice
    (3.99, 2.0, False),      # just under
])
def test_chain_doubles_gain(g_td, g_notd, ok):
    assert (checks.chain_misses(chain(g_td, g_notd)) == []) is ok


def latch_res(gain_ss):
    """A latch with d(h) = 1000 - 3 h: 1 + 2 s = 7 at any T_off."""
    pts = [(h, 1000.0 - 3.0 * h) for h in range(100, 320, 20)]
    r = res(gain_ss=gain_ss)
    r["corners"]["tt_27"]["td"]["latch"] = pts
    return r


@pytest.mark.parametrize("g, ok", [(7.0 / 1.099, True), (7.0 / 1.101, False),
                                   (7.0 / 0.901, True), (7.0 / 0.899, False)])
def test_gain_two_readings_within_10_percent(g, ok):
    assert (checks.gain_agreement_misses(latch_res(g)) == []) is ok


def centring(tie, cliff, side=5.22):
    return dict(ramp_cap=dict(w_um=5.22, l_um=5.22), centring=[dict(
        side_um=side, corners={"tt_27": dict(margin_tie_ps=tie, margin_cliff_ps=cliff)})])


@pytest.mark.parametrize("tie, cliff, ok", [(25.1, 25.1, True), (24.9, 100.0, False),
                                            (100.0, 24.9, False), (None, 100.0, False)])
def test_t_off_25_ps_from_tie_and_cliff(tie, cliff, ok):
    assert (checks.centring_misses(centring(tie, cliff)) == []) is ok


def test_centring_that_still_moves_fails():
    assert checks.centring_misses(centring(100.0, 100.0, side=5.3))
