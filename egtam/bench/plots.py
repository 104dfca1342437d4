"""Figures a designer reads: T_out(T_in) with the log-law fit, and gain against T_in."""
from pathlib import Path

import numpy as np

from .analysis import model


def _save(fig, path):
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return str(path)


def plot_all(res, run_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(12, 5))
    styles = {"td": "-", "notd": "--"}
    for ci, (ck, cv) in enumerate(res["corners"].items()):
        col = f"C{ci}"
        for v, b in cv.items():
            s = b.get("sweep", {})
            pts = [(p["t_in_ps"], p["t_out_ps"]) for p in s.get("points", []) if p["t_out_ps"] is not None]
            if not pts:
                continue
            x, y = np.array(sorted(pts)).T
            ls = styles.get(v, ":")
            lab = f"{ck} {v}" + ("" if s.get("clean") else " (FAILS)")
            ax1.plot(x, y, "o" if v == "td" else "s", color=col, ms=4, mfc="none" if v != "td" else col)
            f = s.get("fit", {})
            if "tau_ps" in f:
                xf = np.linspace(x.min(), x.max(), 200)
                ax1.plot(xf, model(xf, f["tau_ps"], f["t_off_ps"], f["t_os_ps"]), ls, color=col,
                         label=f"{lab}: tau {f['tau_ps']:.0f} ps, T_off {f['t_off_ps']:.0f} ps")
            else:
                ax1.plot(x, y, ls, color=col, label=lab)
            sec = s.get("secant", {})
            if sec:
                gx = np.array(sec["t_in_ps"], float)
                gy = np.array([np.nan if g is None else g for g in sec["gain"]], float)
                ax2.plot(gx, gy, "o" + ls, color=col, ms=3,
                         label=f"{lab} secant, small-signal {s['gain_ss']:.2f}")
                lx, ly = s["local"]["t_in_ps"], s["local"]["gain"]
                ax2.plot(lx, ly, "x:", color=col, ms=4, alpha=0.6)
    ax1.set_xlabel("t_in_ps")
    ax1.set_ylabel("t_out_ps")
    ax1.set_title("T_out(T_in), points and log-law fit")
    ax1.grid(alpha=0.3)
    ax1.legend(fontsize=7)
    ax2.set_xlabel("t_in_ps")
    ax2.set_ylabel("gain (ps/ps): secant o, local x")
    ax2.set_title("Gain against T_in")
    ax2.grid(alpha=0.3)
    ax2.legend(fontsize=7)
    figs = [_save(fig, Path(run_dir) / "t_out_vs_t_in.png")]
    mc = res.get("offset_mc", {})
    if mc:
        fig, ax = plt.subplots(figsize=(7, 4))
        rows = [(v, c, o) for v, by_c in mc.items() for c, o in by_c.items()]
        for i, (v, c, o) in enumerate(rows):
            z = [d["offset_ps"] for d in o["samples"].values() if d.get("offset_ps") is not None]
            ax.plot(z, np.full(len(z), i), "o", ms=4,
                    label=f"{v} {c}: rms {o['rms_ps'] or float('nan'):.2f} ps, sigma "
                          f"{o['sigma_ps'] or float('nan'):.2f}, mean {o['mean_ps'] or float('nan'):.2f}, n={o['n']}")
        ax.set_xlabel("offset_ps (T_in at T_out = 0)")
        ax.set_yticks([])
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
        figs.append(_save(fig, Path(run_dir) / "offset_mc.png"))
    lat = [(c, v, b) for c, cv in res["corners"].items() for v, b in cv.items() if b.get("latch")]
    if lat:
        figs.append(plot_plateau(lat, Path(run_dir) / "latch_plateau.png"))
    return figs


def plot_plateau(lat, path):
    """Each latch's decision delay against its head start, T_off marked: tie, plateau, cliff."""
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(12, 4.5))
    from egtam.centre import merge
    for i, (c, v, b) in enumerate(lat):
        pts = [(h, d) for h, d in merge(b["latch"]) if d is not None]
        if len(pts) < 3:
            continue
        h, d = np.array(pts).T
        col = f"C{i}"
        ax1.plot(h, d, ".-", color=col, label=f"{c} {v}")
        g = 1 - 2 * np.gradient(d, h)
        ax2.plot(h, g, ".-", color=col, label=f"{c} {v}")
        t = b.get("sweep", {}).get("t_off_ps")
        if t:
            for ax in (ax1, ax2):
                ax.axvline(t, color=col, ls=":", lw=1)
    ax1.set_xlabel("head start h_ps (later input's lag at the latch)")
    ax1.set_ylabel("decision delay d_ps (input to output edge)")
    ax1.set_title("Latch delay d(h); dotted: T_off")
    ax2.set_xlabel("h_ps")
    ax2.set_ylabel("local gain 1 - 2 d'(h)")
    ax2.set_ylim(0, 20)
    ax2.axhline(4, color="k", lw=0.8)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    return _save(fig, path)
