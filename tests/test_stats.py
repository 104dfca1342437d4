"""Offset statistics against direct computation."""
import math

import numpy as np
import pytest
from scipy import stats as st

from egtam.bench.stats import offset_stats


def test_figures_match_numpy():
    rng = np.random.default_rng(7)
    z = rng.normal(1.5, 3.0, 40)
    s = offset_stats(list(z))
    assert s["mean_ps"] == pytest.approx(np.mean(z))
    assert s["sigma_ps"] == pytest.approx(np.std(z, ddof=1))
    assert s["rms_ps"] == pytest.approx(math.sqrt(np.mean(z * z)))
    lo, hi = st.chi2.interval(0.95, len(z) - 1)
    assert s["sigma_lo_ps"] == pytest.approx(np.std(z, ddof=1) * math.sqrt((len(z) - 1) / hi))
    assert s["sigma_hi_ps"] == pytest.approx(np.std(z, ddof=1) * math.sqrt((len(z) - 1) / lo))


def test_rms_holds_a_systematic_offset():
    """A 5 ps systematic offset with sigma 1 ps: sigma passes a 4 ps row, RMS does not."""
    z = list(5 + np.linspace(-1.7, 1.7, 16))
    s = offset_stats(z)
    assert s["sigma_ps"] < 4 < s["rms_ps"]


def test_sigma_interval_covers_about_95_percent():
    rng = np.random.default_rng(11)
    hits = 0
    for _ in range(400):
        s = offset_stats(list(rng.normal(0, 2.0, 16)))
        hits += s["sigma_lo_ps"] <= 2.0 <= s["sigma_hi_ps"]
    assert 0.91 <= hits / 400 <= 0.99


def test_a_lost_sample_leaves_the_figures_undefined():
    s = offset_stats([1.0, 2.0, None, -1.0])
    assert s["lost"] == 1 and s["rms_ps"] is None


def test_rms_and_mean_intervals_cover_about_95_percent():
    """Zero-mean samples: the RMS interval (chi-square, n dof) and the mean's
    (Student t) each hold the true value in about 95 % of 400 draws."""
    rng = np.random.default_rng(12)
    rms_hits = mean_hits = 0
    for _ in range(400):
        s = offset_stats(list(rng.normal(0, 2.0, 20)))
        assert s["rms_lo_ps"] < s["rms_ps"] < s["rms_hi_ps"]
        rms_hits += s["rms_lo_ps"] <= 2.0 <= s["rms_hi_ps"]
        mean_hits += s["mean_lo_ps"] <= 0.0 <= s["mean_hi_ps"]
    assert 0.91 <= rms_hits / 400 <= 0.99
    assert 0.91 <= mean_hits / 400 <= 0.99
