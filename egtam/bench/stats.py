"""Offset statistics of a Monte Carlo: mean, sigma, RMS about zero, 95 % intervals (scipy)."""
import math

import numpy as np
from scipy import stats as st


def offset_stats(samples):
    """Figures of the offsets in `samples` (ps); a sample that gave no zero is
    counted (lost), never dropped silently, and leaves the figures undefined.

    rms_ps is the RMS about zero, sqrt(mean^2 + sigma^2 (n-1)/n): the offset
    row holds it, so a systematic offset cannot hide behind a small sigma.
    Intervals: sigma from chi-square (n-1 dof), mean from Student t, RMS from
    chi-square on n dof (exact when the mean is zero, else conservative).
    """
    z = np.array([s for s in samples if s is not None], float)
    lost = len(samples) - len(z)
    out = dict(n=len(z), lost=lost, mean_ps=None, sigma_ps=None, rms_ps=None,
               sigma_lo_ps=None, sigma_hi_ps=None, mean_lo_ps=None, mean_hi_ps=None,
               rms_lo_ps=None, rms_hi_ps=None)
    if len(z) < 2 or lost:
        return out
    n = len(z)
    sd = float(z.std(ddof=1))
    mean = float(z.mean())
    rms = float(math.sqrt(np.mean(z ** 2)))
    half_t = st.t.ppf(0.975, n - 1) * sd / math.sqrt(n)
    out.update(mean_ps=mean, sigma_ps=sd, rms_ps=rms,
               sigma_lo_ps=sd * math.sqrt((n - 1) / st.chi2.ppf(0.975, n - 1)),
               sigma_hi_ps=sd * math.sqrt((n - 1) / st.chi2.ppf(0.025, n - 1)),
               mean_lo_ps=mean - half_t, mean_hi_ps=mean + half_t,
               **dict(zip(("rms_lo_ps", "rms_hi_ps"), rms_interval_ps(rms, n))))
    return out


def rms_interval_ps(rms_ps, n):
    """(lo, hi) 95 % interval of the RMS about zero that `rms_ps` of n samples
    estimates: n·rms²/RMS² is chi-square on n dof (exact for a zero mean; a
    mean other than zero narrows the spread, so the interval is conservative)."""
    return (rms_ps * math.sqrt(n / st.chi2.ppf(0.975, n)), rms_ps * math.sqrt(n / st.chi2.ppf(0.025, n)))
