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
RANGE_ERR = 0.10          # the range row: gain error <= 10 %


def secant(x, y, g0, y0):
    """Secant gain of each point about the line's own zero (an offset is no
    gain error); NaN within NEAR_ZERO_PS of the zero, where it is a ratio of
    two small numbers (the local gain covers them); NaN where T_out is None."""
    x = np.asarray(x, float)
    y = np.array([np.nan if v is None else v for v in y], float)
    xs = x + y0 / g0
    out = np.full_like(x, np.nan)
    nz = np.abs(xs) > NEAR_ZERO_PS
    out[nz] = y[nz] / xs[nz]
    return out


def reach_sides(px, pg, g0, limit=RANGE_ERR, skip=None):
    """Per side (+1: T_in > 0, -1), out from zero: the last point whose gain
    is within `limit` of g0 (`inside`, as (|T_in|, error)), the first past it
    (`outside`; a point with no gain, where the latch failed, counts as past),
    and the range between them where the error reaches the limit. Points in
    `skip` (a mask) take no part."""
    out = {}
    for side in (+1, -1):
        lim, inside, outside = 0.0, None, None
        pts = sorted(((abs(xi), gi) for k, (xi, gi) in enumerate(zip(px, pg))
                      if np.sign(xi) == side and not (skip is not None and skip[k])), key=lambda p: p[0])
        for ax, gi in pts:
            e = abs(gi / g0 - 1) if np.isfinite(gi) else np.inf
            if e <= limit:
                lim, inside = ax, (ax, float(e))
                continue
            outside = (ax, float(e))
            if inside is not None and np.isfinite(e):
                lim = inside[0] + (limit - inside[1]) * (ax - inside[0]) / (e - inside[1])
            break
        out[side] = dict(range_ps=float(lim), inside=inside, outside=outside)
    return out


def range_sides(t_in_ps, t_out_ps, g0, y0, limit=RANGE_ERR):
    """reach_sides of the secant gain; t_out_ps may hold None (no decision)."""
    x = np.asarray(t_in_ps, float)
    near = np.abs(x + y0 / g0) <= NEAR_ZERO_PS
    return reach_sides(x, secant(x, t_out_ps, g0, y0), g0, limit, skip=near)


def side_names(sides):
    return {("pos" if k > 0 else "neg"): v["range_ps"] for k, v in sides.items()}


def both_sides(sides):
    """The range is the smaller side's: within it the error holds on both."""
    return min(v["range_ps"] for v in sides.values())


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
    sec = secant(x, y, g0, y0)
    loc_x = 0.5 * (x[1:] + x[:-1])
    loc = np.diff(y) / np.diff(x)
    res["secant"] = dict(t_in_ps=x.tolist(), gain=[None if math.isnan(g) else float(g) for g in sec])
    res["local"] = dict(t_in_ps=loc_x.tolist(), gain=loc.tolist())

    sides = range_sides(x, y, g0, y0)
    res["range_sides_ps"] = side_names(sides)
    res["range_secant_ps"] = float(both_sides(sides))
    res["range_local_ps"] = float(both_sides(reach_sides(loc_x, loc, g0)))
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
