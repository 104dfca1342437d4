"""Centring T_off on the latch's plateau, from measured latch delays.

Each latch decides after d(h), a function of its head start h (the later
input's lag at the NAND inputs). Below the tie point the early input loses;
above the cliff the in-loop chain has fired before the later input arrives
and d stops depending on h. Between them d falls with a slope s = -d'(h) of
about 3, and the amplifier's gain is 1 + 2 s: latch 1 sees h = T_off + T_in,
latch 2 h = T_off - T_in, so
    T_out(T_in) = T_in + d(T_off - T_in) - d(T_off + T_in).
From d(h), measured on both latches of the extracted core (core.latch_points),
predict the range (secant gain within 10 % of the small-signal gain, and the
local gain too) for any T_off, and move T_off to where the worst corner's
range is widest. The knob is the replica's ramp cmim (t_off_chain.ramp_cap,
square): T_off moves by b ps per um^2 of it, b measured per corner.
"""
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from egtam import description
from egtam.description import GRID_UM

GAIN_MIN = 4.0          # spec row gain_typ: no T_off where the local gain is below it
CLIFF_FRACTION = 0.75   # past the plateau's centre, the cliff starts where the gain has lost a quarter
RANGE_CAP_PS = 100.0    # no credit for range beyond it (the wide points reach +-160 ps)
SHIFT_TOL_PS = 5.0      # a centring move smaller than this at tt is not worth a new layout


def merge(points, within_ps=2.0):
    """Points closer than within_ps in h averaged into one: latch 1 at +T_in and
    latch 2 at -T_in see the same head start, and two near-equal h would make
    the slope between them noise."""
    out = []
    for h, d in sorted(points, key=lambda p: p[0]):
        if out and h - out[-1][0][-1] < within_ps and (d is None) == (out[-1][1][-1] is None):
            out[-1][0].append(h)
            out[-1][1].append(d)
        else:
            out.append(([h], [d]))
    return [(float(np.mean(hs)), None if ds[0] is None else float(np.mean(ds))) for hs, ds in out]


def plateau(points):
    """tie_ps, cliff_ps and d(h) of one corner from [(h_ps, d_ps or None)].

    tie: midway between the largest h the early input lost and the smallest it
    won. The plateau's centre is where the local gain 1 + 2 s changes least
    (d'' smallest); the cliff is the first h past it where the local gain has
    fallen to CLIFF_FRACTION of the centre's (or to GAIN_MIN, if sooner).
    None where the points do not reach them.
    """
    points = merge(points)
    lost = [h for h, d in points if d is None]
    won = sorted((h, d) for h, d in points if d is not None and (not lost or h > max(lost)))
    if len(won) < 4:
        return dict(tie_ps=None, cliff_ps=None, centre_ps=None, d=None)
    h, d = np.array(won).T
    f = PchipInterpolator(h, d, extrapolate=False)
    tie = (max(lost) + h[0]) / 2 if lost else None
    hs = np.linspace(h[0], h[-1], 400)
    gain = 1 - 2 * f.derivative()(hs)
    curv = np.abs(np.gradient(gain, hs))
    useful = gain >= GAIN_MIN
    k = int(np.argmin(np.where(useful, curv, np.inf))) if useful.any() else int(np.argmax(gain))
    past = np.nonzero((gain < max(GAIN_MIN, CLIFF_FRACTION * gain[k])) & (np.arange(len(hs)) > k))[0]
    cliff = float(hs[past[0]]) if len(past) else None
    return dict(tie_ps=tie, cliff_ps=cliff, centre_ps=float(hs[k]), d=f,
                h_min_ps=float(h[0]), h_max_ps=float(h[-1]))


def predict(f, t_off_ps, step_ps=1.0):
    """(gain, secant range, local range) at T_off from d(h) = f."""
    if f is None:
        return float("nan"), 0.0, 0.0
    fd = f.derivative()
    g0 = float(1 - 2 * fd(t_off_ps))
    if not math.isfinite(g0):
        return float("nan"), 0.0, 0.0
    rs = rl = 0.0
    sec_ok = loc_ok = True
    for x in np.arange(step_ps, RANGE_CAP_PS + step_ps / 2, step_ps):
        gs = 1 + (f(t_off_ps - x) - f(t_off_ps + x)) / x
        gl = 1 - fd(t_off_ps - x) - fd(t_off_ps + x)
        sec_ok &= bool(np.isfinite(gs) and abs(gs / g0 - 1) <= 0.10)
        loc_ok &= bool(np.isfinite(gl) and abs(gl / g0 - 1) <= 0.10)
        rs = x if sec_ok else rs
        rl = x if loc_ok else rl
    return g0, float(rs), float(rl)


def drawable_side(target_um, grid_um=GRID_UM):
    """The square cmim side on the grid nearest target_um that the description
    accepts (description.cmim_faults): the centring never asks for a unit
    the layout cannot draw clean."""
    k0, top = round(target_um / grid_um), description.CMIM_MAX_SIDE_UM
    for k in sorted(range(1, round(top / grid_um) + 1), key=lambda k: (abs(k - k0), k)):
        side = round(k * grid_um, 6)
        if not description.cmim_faults(side, side):
            return side
    raise ValueError(f"no drawable cmim side up to {top} um")


def choose(corners, area_um2, grid_um=GRID_UM):
    """The ramp-cap side that widens the worst corner's predicted range most.

    corners: {name: dict(points=[(h, d)], t_off_ps=measured T_off, b_ps_per_um2=
    T_off sensitivity to the ramp cmim area)}. The score of an area is the
    smallest, over corners, of the predicted range; among the
    areas with the best score the middle one is taken (the centre of the
    window, not its edge). The score of a corner is the mean of its secant
    and local ranges (the secant is the spec's, the local one keeps the gain
    itself flat), and zero outside (tie, cliff). Returns a dict with the side (one the
    layout draws clean, drawable_side), the shift at each corner and the figures before and after.
    """
    pl = {c: plateau(v["points"]) for c, v in corners.items()}
    deltas = np.linspace(-0.6 * area_um2, 0.6 * area_um2, 121)

    def corner_score(c, t):
        # only between tie and cliff: past the cliff a low gain can look flat
        p = pl[c]
        if p["d"] is None or (p["tie_ps"] is not None and t <= p["tie_ps"]) \
                or (p["cliff_ps"] is not None and t >= p["cliff_ps"]):
            return 0.0
        return sum(predict(p["d"], t)[1:]) / 2

    def score(da):
        return min(corner_score(c, v["t_off_ps"] + v["b_ps_per_um2"] * da) for c, v in corners.items())

    scores = np.array([score(da) for da in deltas])
    best = np.nonzero(scores >= scores.max() - 1e-9)[0]
    da = float(deltas[best[len(best) // 2]])
    # keep the current knob when the move is below the tolerance
    tt = next(iter(corners))
    if abs(corners[tt]["b_ps_per_um2"] * da) < SHIFT_TOL_PS:
        da = 0.0
    side = drawable_side(math.sqrt(max(area_um2 + da, 0.0)), grid_um)
    out = dict(area_um2=area_um2, side_um=round(side, 4), delta_um2=side ** 2 - area_um2,
               score_before_ps=score(0.0), score_after_ps=score(side ** 2 - area_um2), corners={})
    for c, v in corners.items():
        shift = v["b_ps_per_um2"] * (side ** 2 - area_um2)
        p = pl[c]
        g0, rs, rl = predict(p["d"], v["t_off_ps"])
        g1, rs1, rl1 = predict(p["d"], v["t_off_ps"] + shift)
        # a tie point below the widest point measured: the margin is at least that far
        tie = p["tie_ps"] if p["tie_ps"] is not None else p.get("h_min_ps")
        out["corners"][c] = dict(
            tie_ps=p["tie_ps"], cliff_ps=p["cliff_ps"], centre_ps=p["centre_ps"], t_off_ps=v["t_off_ps"],
            t_off_ps_per_um2=v["b_ps_per_um2"], shift_ps=shift, tie_reached=p["tie_ps"] is not None,
            margin_tie_ps=None if tie is None else v["t_off_ps"] - tie,
            margin_cliff_ps=None if p["cliff_ps"] is None else p["cliff_ps"] - v["t_off_ps"],
            gain_pred=g0, range_sec_pred_ps=rs, range_loc_pred_ps=rl,
            gain_pred_after=g1, range_sec_pred_after_ps=rs1, range_loc_pred_after_ps=rl1)
    return out
