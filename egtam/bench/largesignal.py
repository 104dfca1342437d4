"""The design's own large-signal model of the gain, measured on one latch.

Latch 1 (latch 2 is its mirror image): A's NAND output q1a wins and its
in-loop chain (q1a -> fb1b) fires a chain delay after it falls; B's NAND
output q1b, the loser, starts to fall a head start h = T_off + T_in later,
open-loop, and falls until the chain fires and cuts its pull-down; then its
pull-up (gate fb1b) recovers it, and OUTA falls once the Seitz filter sees
q1b back above q1a. A head start larger by dh shortens the loser's fall by
dh: its dip ends k_f dh higher, k_f its open-loop fall slope; the recovery,
at slope k_r at the dip's bottom, then ends k_f dh / k_r sooner. So the
latch's delay has d'(h) = -k_f / k_r, and with
T_out = T_in + d(T_off - T_in) - d(T_off + T_in)
    gain = 1 + 2 k_f / k_r.
Read off one waveform (the event at T_in = 0, where h = T_off): k_f is the
loser's steepest fall; the recovery is an RC charge toward VDD, so
k_r = (VDD - V_min) / tau_r, tau_r fitted to the recovery between 30 % and
80 % of the way back. The model holds between the tie point (a head start so
short that the loser's dip stalls the winner and the early input loses) and
the cliff (so long that the chain fires before the loser has dipped far
enough to matter); both are read off the latch's delay curve d(h)
(egtam.centre.plateau).

effective() reads the same two factors off three head starts instead
(dV_min/dh and dd/dV_min, events within +-10 ps of T_in = 0): their product
is the measured slope, so beside the waveform's k_f and k_r they show which
of the model's two readings misses.
"""
import numpy as np

from .analysis import crossings

# per latch: the loser's output, the winner's chain end, the decision output
LATCHES = {1: dict(loser="q1b", fire="fb1b", out="v(outa)"),
           2: dict(loser="q2a", fire="fb2a", out="v(outb)")}
NETS = ["fb1b", "fb2a"]


def slopes(t, v_loser, v_fire, v_out, vdd, out_edge=-1):
    """k_f, k_r (V/ps), tau_r, the dip and its timing from one event of one latch.

    t in s. None when the chain did not fire, the output did not move or the
    loser did not recover in the window (no decision to model)."""
    half = vdd / 2
    tf = crossings(t, v_fire, half, -1)
    to = crossings(t, v_out, half, out_edge)
    if not len(tf) or not len(to):
        return None
    t_fire, t_out = tf[0], to[0]
    # the dip: the loser's lowest point between the chain firing and the decision
    win = (t >= t_fire - 50e-12) & (t <= t_out)
    if win.sum() < 4:
        return None
    i_min = np.nonzero(win)[0][np.argmin(v_loser[win])]
    v_min = float(v_loser[i_min])
    g = np.gradient(v_loser, t)
    k_f = -float(g[:i_min].min()) * 1e-12 if i_min > 1 else None
    back = (vdd - v_loser) / (vdd - v_min)          # 1 at the dip, 0 back at VDD
    rec = (t > t[i_min]) & (back < 0.7) & (back > 0.2)
    if rec.sum() < 3 or not k_f:
        return None
    tau_r = -1 / np.polyfit(t[rec], np.log(back[rec]), 1)[0]
    k_r = (vdd - v_min) / tau_r * 1e-12
    return dict(k_f_v_per_ps=k_f, k_r_v_per_ps=k_r, tau_r_ps=float(tau_r) * 1e12, v_min_v=v_min,
                t_fire_ps=float(t_fire) * 1e12, t_min_ps=float(t[i_min]) * 1e12,
                t_out_ps=float(t_out) * 1e12, gain=1 + 2 * k_f / k_r)


def effective(events, within_ps=10.0, loser="q1b"):
    """The two factors read off latch 1's events near T_in = 0: k_f_eff =
    dV_min/dh, k_r_eff = dV_min/dh over -dd/dh, and 1 + 2 k_f_eff/k_r_eff
    (which is 1 - 2 d'(h): the measured slope, by construction)."""
    pts = [(e["h1_ps"], e[f"{loser}_min_v"], e["d1_ps"]) for e in events
           if e.get("t_in_ps") is not None and abs(e["t_in_ps"]) <= within_ps and e.get("h1_ps") is not None
           and e.get(f"{loser}_min_v") is not None and e.get("d1_ps") is not None]
    if len(pts) < 3:
        return None
    h, v, d = np.array(pts).T
    kf = float(np.polyfit(h, v, 1)[0])
    dd = float(np.polyfit(h, d, 1)[0])
    if dd >= 0:
        return dict(k_f_v_per_ps=kf, k_r_v_per_ps=None, gain=None)
    return dict(k_f_v_per_ps=kf, k_r_v_per_ps=kf / -dd, gain=1 - 2 * dd)


def measure(w, t0_s, period_s, vdd, probes, out_edge=-1):
    """The model of both latches from the event starting at t0_s (T_in = 0,
    so each latch's head start is T_off); {latch: slopes() or None}, and the
    gain of latch 1 (one latch, as the model says) under "gain"."""
    t = w["time"]
    m = (t >= t0_s) & (t <= t0_s + 0.95 * period_s)
    out = {}
    for k, n in LATCHES.items():
        if n["loser"] not in probes or n["fire"] not in probes:
            return None
        out[f"latch{k}"] = slopes(t[m], w[probes[n["loser"]]][m], w[probes[n["fire"]]][m],
                                  w[n["out"]][m], vdd, out_edge)
    l1 = out["latch1"]
    out["gain"] = l1["gain"] if l1 else None
    return out


def verdict(model, plateau, t_off_ps, gain_measured):
    """The model's gain beside the measured one, and whether T_off lies on the
    plateau where the model holds (plateau: centre.plateau of the same latch)."""
    g = model.get("gain") if model else None
    tie, cliff = (plateau or {}).get("tie_ps"), (plateau or {}).get("cliff_ps")
    on = (t_off_ps is not None and (tie is None or t_off_ps > tie)
          and (cliff is None or t_off_ps < cliff))
    return dict(gain_model=g, gain_measured=gain_measured, tie_ps=tie, cliff_ps=cliff,
                t_off_ps=t_off_ps, on_plateau=bool(on),
                residual_pct=None if g is None or not gain_measured else 100 * (g / gain_measured - 1))
