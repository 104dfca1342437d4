"""The hand analysis and the large-signal model on waveforms whose answer is known."""
import numpy as np
import pytest

from egtam.bench import analysis, largesignal


def dip(k_f, k_r, t_b=200e-12, t_fire=400e-12, vdd=1.2, v_x=1.0):
    """The loser: flat, falls at k_f (V/ps) from t_b, turns 15 ps after the
    chain end (a 20 ps ramp centred on t_fire) has crossed mid-supply, and
    recovers toward VDD as an RC charge starting at slope k_r; the output
    falls when the loser is back at v_x. Returns t, loser, chain end, output (t in s)."""
    t = np.arange(0, 3000e-12, 1e-12)
    t_v = t_fire + 15e-12
    v_min = vdd - k_f * (t_v - t_b) * 1e12
    tau_r = (vdd - v_min) / k_r * 1e-12
    loser = np.where(t < t_b, vdd, vdd - k_f * (t - t_b) * 1e12)
    loser = np.where(t > t_v, vdd - (vdd - v_min) * np.exp(-(t - t_v) / tau_r), loser)
    fire = np.clip(vdd * (0.5 - (t - t_fire) / 20e-12), 0, vdd)
    t_x = t_v + tau_r * np.log((vdd - v_min) / (vdd - v_x))
    out = np.clip(vdd * (0.5 - (t - t_x) / 20e-12), 0, vdd)
    return t, loser, fire, out


@pytest.mark.parametrize("k_f,k_r", [(2e-3, 0.7e-3), (3e-3, 1e-3), (1.3e-3, 0.6e-3)])
def test_slopes_of_a_dip_give_the_gain(k_f, k_r):
    t, loser, fire, out = dip(k_f, k_r)
    s = largesignal.slopes(t, loser, fire, out, 1.2)
    assert s["k_f_v_per_ps"] == pytest.approx(k_f, rel=0.02)
    assert s["k_r_v_per_ps"] == pytest.approx(k_r, rel=0.02)
    assert s["gain"] == pytest.approx(1 + 2 * k_f / k_r, rel=0.03)
    assert s["t_fire_ps"] == pytest.approx(400, abs=1)


def test_the_model_sees_the_loser_not_the_winner():
    """Swapping the fall and recovery slopes inverts the ratio: a swapped edge
    (rise for fall) is caught."""
    t, loser, fire, out = dip(3e-3, 1e-3)
    assert largesignal.slopes(t, loser, fire, out, 1.2)["gain"] == pytest.approx(7, rel=0.03)
    t, loser, fire, out = dip(1e-3, 3e-3, t_b=100e-12)
    assert largesignal.slopes(t, loser, fire, out, 1.2)["gain"] == pytest.approx(1 + 2 / 3, rel=0.03)


def test_effective_factors_multiply_to_the_slope_of_d():
    """Three head starts: dip bottom 3 mV higher and decision 3 ps sooner per
    ps of head start: k_f_eff 3 mV/ps, k_r_eff 1 mV/ps, gain 1 + 2 * 3."""
    ev = [dict(t_in_ps=x, h1_ps=200 + x, q1b_min_v=0.8 + 3e-3 * x, d1_ps=600 - 3 * x) for x in (-5, 0, 5)]
    ev.append(dict(t_in_ps=40, h1_ps=240, q1b_min_v=0.0, d1_ps=0.0))      # far out: left out
    e = largesignal.effective(ev)
    assert e["k_f_v_per_ps"] == pytest.approx(3e-3) and e["k_r_v_per_ps"] == pytest.approx(1e-3)
    assert e["gain"] == pytest.approx(7.0)


def test_no_fire_no_model():
    t, loser, fire, out = dip(3e-3, 1e-3)
    assert largesignal.slopes(t, loser, np.full_like(t, 1.2), out, 1.2) is None


def test_verdict_on_and_off_the_plateau():
    m = dict(gain=6.5)
    on = largesignal.verdict(m, dict(tie_ps=110, cliff_ps=300), 200, 7.0)
    assert on["on_plateau"] and on["residual_pct"] == pytest.approx(100 * (6.5 / 7 - 1))
    assert not largesignal.verdict(m, dict(tie_ps=210, cliff_ps=300), 200, 7.0)["on_plateau"]
    assert not largesignal.verdict(m, dict(tie_ps=110, cliff_ps=190), 200, 7.0)["on_plateau"]


@pytest.mark.parametrize("tau,t_off", [(700.0, 200.0), (350.0, 140.0)])
def test_log_law_fit_with_t_off_measured_returns_tau(tau, t_off):
    x = np.arange(-60, 61, 5.0)
    y = analysis.model(x, tau, t_off, 0.3)
    r = analysis.fit_fixed_t_off(x, y, t_off)
    assert r["tau_ps"] == pytest.approx(tau, rel=1e-9)
    assert r["gain_fit"] == pytest.approx(2 * tau / t_off, rel=1e-9)
    assert r["t_os_ps"] == pytest.approx(0.3, abs=1e-9)
    # a T_off twice too large reads a different tau and leaves residuals
    assert abs(analysis.fit_fixed_t_off(x, y, 2 * t_off)["tau_ps"] / tau - 1) > 0.3


def test_log_law_fit_leaves_out_points_past_t_off():
    r = analysis.fit_fixed_t_off([-80, -60, 0, 60, 80], [-1, -1, 0, 1, 1], 70.0)
    assert "tau_ps" in r
    assert "error" in analysis.fit_fixed_t_off([-80, 0, 80], [-1, 0, 1], 70.0)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_residual_spread_names_its_lowest_and_highest_corner(order):
    """report._spread over corners in both orders: min and max swapped, or an end taken, fails one."""
    from egtam import report
    pairs = [("tt_27", 1.0), ("ff_m40", -3.0), ("ss_125", 2.5), ("sf_27", None)][::order]
    assert report._spread(pairs) == "-3.0 % (ff_m40) to +2.5 % (ss_125)"
