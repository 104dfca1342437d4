"""Edges, T_out, checks and fits from the sweep waveforms (numpy, scipy)."""
import math

import numpy as np
from scipy.optimize import curve_fit


def crossings(t, v, level, direction):
    """Interpolated times where v crosses level; direction +1 rise, -1 fall."""
    s = np.sign(v - level)
    s[s == 0] = 1
    idx = np.nonzero(np.diff(s) == 2 * direction)[0]
    out = []
    for i in idx:
        # Cubic through four points about the crossing: the solver's points are
        # a few ps apart on edges of a few tens of ps, where a chord errs.
        j = min(max(i - 1, 0), len(t) - 4)
        tt, vv = t[j:j + 4], v[j:j + 4]
        tl = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if len(tt) == 4 and np.all(np.diff(tt) > 0):
            c = np.polyfit(tt - t[i], vv, 3)
            c[-1] -= level
            r = np.roots(c)
            r = r[np.isreal(r)].real + t[i]
            r = r[(r >= t[i]) & (r <= t[i + 1])]
            if len(r):
                tl = r[0]
        out.append(tl)
    return np.array(out)


def _first(t, v, level, direction):
    c = crossings(t, v, level, direction)
    return float(c[0]) if len(c) else None


def events(w, starts, period_s, vdd=1.2, probes=None, out_edge=+1):
    """Per event: T_in, T_out (ps), edge counts on each output, ring count, and
    what each latch saw (head start h1/h2 and decision delay d1/d2, ps).

    The window of an event is its whole period; a clean event has one rise and
    one fall on OUTA and on OUTB (the decision and the reset; out_edge says
    which is the decision). probes: {net: waveform key} of internal nets;
    a latch output (q*) that falls through mid-supply more than once in a
    window marks the common-mode ring. With the T_off path ends probed, h1 =
    t(b_d) - t(a0) is latch 1's head start and d1 = t(OUTA) - t(A) its
    decision (None when latch 1 went the wrong way); latch 2 mirrored.
    """
    t = w["time"]
    half = vdd / 2
    probes = probes or {}
    out = []
    for t0 in starts:
        m = (t >= t0 - 0.05 * period_s) & (t <= t0 + 0.95 * period_s)
        tt = t[m]
        ev = {}
        r = {}
        for n in ("v(a)", "v(b)", "v(outa)", "v(outb)"):
            edge = out_edge if "out" in n else +1
            r[n] = crossings(tt, w[n][m], half, edge)
            ev[f"n_rise_{n[2:-1]}"] = len(crossings(tt, w[n][m], half, +1))
            ev[f"n_fall_{n[2:-1]}"] = len(crossings(tt, w[n][m], half, -1))
        ta = float(r["v(a)"][0]) if len(r["v(a)"]) else None
        tb = float(r["v(b)"][0]) if len(r["v(b)"]) else None
        ev["t_in_ps"] = (tb - ta) * 1e12 if ta is not None and tb is not None else None
        ok = len(r["v(outa)"]) == 1 and len(r["v(outb)"]) == 1
        ev["t_out_ps"] = float(r["v(outb)"][0] - r["v(outa)"][0]) * 1e12 if ok else None
        ev["d1_ps"] = float(r["v(outa)"][0] - ta) * 1e12 if len(r["v(outa)"]) == 1 and ta is not None else None
        ev["d2_ps"] = float(r["v(outb)"][0] - tb) * 1e12 if len(r["v(outb)"]) == 1 and tb is not None else None
        ev["max_probe_falls"] = max([len(crossings(tt, w[k][m], half, -1))
                                     for n, k in probes.items() if n.startswith("q")] or [0])
        for n, k in probes.items():
            if n.startswith("q"):       # each latch output's lowest point (the loser's dip)
                ev[f"{n}_min_v"] = float(w[k][m].min())
        ends = {n: _first(tt, w[k][m], half, +1) for n, k in probes.items() if n in ("a0", "a_d", "b0", "b_d")}
        if len(ends) == 4 and None not in ends.values():
            ev["h1_ps"] = (ends["b_d"] - ends["a0"]) * 1e12
            ev["h2_ps"] = (ends["a_d"] - ends["b0"]) * 1e12
            ev["t_off_a_ps"] = (ends["a_d"] - ends["a0"]) * 1e12
            ev["t_off_b_ps"] = (ends["b_d"] - ends["b0"]) * 1e12
        ev["one_edge"] = (ev["n_rise_outa"] == 1 and ev["n_fall_outa"] == 1
                          and ev["n_rise_outb"] == 1 and ev["n_fall_outb"] == 1)
        out.append(ev)
    return out


def check(evs):
    """Failures found in a sweep, as text lines; empty means clean."""
    bad = []
    for e in evs:
        if not e["one_edge"]:
            bad.append(f"T_in={e['t_in_ps']:.2f} ps: edges OUTA rise/fall {e['n_rise_outa']}/"
                       f"{e['n_fall_outa']}, OUTB {e['n_rise_outb']}/{e['n_fall_outb']}")
        if e["max_probe_falls"] > 1:
            bad.append(f"T_in={e['t_in_ps']:.2f} ps: a latch output crossed mid-supply "
                       f"{e['max_probe_falls']} times falling (common-mode ring)")
    good = sorted((e["t_in_ps"], e["t_out_ps"]) for e in evs if e["t_out_ps"] is not None)
    for (x0, y0), (x1, y1) in zip(good, good[1:]):
        if y1 <= y0:
            bad.append(f"not monotonic: T_out {y0:.2f} ps at T_in {x0:.2f} ps, "
                       f"{y1:.2f} ps at {x1:.2f} ps")
    return bad


NEAR_ZERO_PS = 2.5


def model(t_in, tau, t_off, t_os=0.0):
    return tau * (np.log(t_off + t_in) - np.log(t_off - t_in)) + t_os


def fit(t_in_ps, t_out_ps, small_ps=10.0):
    """Small-signal gain, log-law fit and range of a clean sweep (ps in, ps out).

    Small-signal gain: slope of a straight line through the points with
    |T_in| <= small_ps. Range: largest |T_in| up to which, on both sides, the
    secant gain (T_out - T_out(0))/T_in stays within 10 % of it; the local
    (point-to-point) gain gives a second, stricter range.
    """
    x = np.asarray(t_in_ps, float)
    y = np.asarray(t_out_ps, float)
    o = np.argsort(x)
    x, y = x[o], y[o]
    res = {}
    sm = np.abs(x) <= small_ps + 1e-9
    if sm.sum() < 2:
        return dict(error="fewer than two points near T_in = 0")
    g0, y0 = np.polyfit(x[sm], y[sm], 1)
    res["gain_ss"] = float(g0)
    res["t_out_at_0_ps"] = float(y0)
    res["offset_ps"] = float(-y0 / g0)
    # Secant gain about the line's own zero, so an offset does not read as gain error.
    xs = x + y0 / g0
    # Near the zero the secant is a ratio of two small numbers (0/0 at the zero):
    # points within NEAR_ZERO_PS of it take no part; the local gain covers them.
    nz = np.abs(xs) > NEAR_ZERO_PS
    sec = np.full_like(x, np.nan)
    sec[nz] = y[nz] / xs[nz]
    loc_x = 0.5 * (x[1:] + x[:-1])
    loc = np.diff(y) / np.diff(x)
    res["secant"] = dict(t_in_ps=x.tolist(), gain=[None if math.isnan(g) else float(g) for g in sec])
    res["local"] = dict(t_in_ps=loc_x.tolist(), gain=loc.tolist())

    def reach(px, pg):
        r = {}
        for side in (+1, -1):
            lim = 0.0
            prev = None          # (|T_in|, gain error) of the last point inside
            for xi, gi in sorted(zip(px, pg), key=lambda p: abs(p[0])):
                if np.sign(xi) != side or not np.isfinite(gi):
                    continue
                e = abs(gi / g0 - 1)
                if e <= 0.10:
                    lim, prev = abs(xi), (abs(xi), e)
                else:
                    # Between grid points, the edge where the error reaches 10 %.
                    if prev is not None:
                        lim = prev[0] + (0.10 - prev[1]) * (abs(xi) - prev[0]) / (e - prev[1])
                    break
            r[side] = lim
        return min(r.values())
    res["range_secant_ps"] = float(reach(x, sec))
    res["range_local_ps"] = float(reach(loc_x, loc))
    try:
        # T_off starts just past the largest |T_in| so the logs stay defined.
        p0 = [g0 * max(abs(x).max() * 1.5, 20) / 2, max(abs(x).max() * 1.5, 20), y0]
        lo = [0, abs(x).max() + 1e-3, -np.inf]
        p, cov = curve_fit(model, x, y, p0=p0, bounds=(lo, np.inf), maxfev=20000)
        err = np.sqrt(np.diag(cov))
        res["fit"] = dict(tau_ps=float(p[0]), t_off_ps=float(p[1]), t_os_ps=float(p[2]),
                          tau_sd_ps=float(err[0]), t_off_sd_ps=float(err[1]),
                          gain_fit=float(2 * p[0] / p[1]),
                          rms_residual_ps=float(np.sqrt(np.mean((model(x, *p) - y) ** 2))))
    except (RuntimeError, ValueError) as e:
        res["fit"] = dict(error=str(e))
    return res


def fit_fixed_t_off(t_in_ps, t_out_ps, t_off_ps):
    """The log law with T_off the one measured on the T_off path: linear in
    tau and the offset, so least squares has one answer (the fit with T_off
    free is ill-conditioned on a transfer this straight). Points with
    |T_in| >= T_off have no log and are left out."""
    x = np.asarray(t_in_ps, float)
    y = np.asarray(t_out_ps, float)
    ok = np.abs(x) < t_off_ps
    if ok.sum() < 3:
        return dict(error="fewer than three points inside +-T_off")
    lx = np.log((t_off_ps + x[ok]) / (t_off_ps - x[ok]))
    tau, t_os = np.polyfit(lx, y[ok], 1)
    r = tau * lx + t_os - y[ok]
    return dict(tau_ps=float(tau), t_os_ps=float(t_os), t_off_ps=float(t_off_ps),
                gain_fit=float(2 * tau / t_off_ps), rms_residual_ps=float(np.sqrt(np.mean(r ** 2))),
                max_residual_ps=float(np.abs(r).max()))
