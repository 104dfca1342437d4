"""The characterisation report's figures (matplotlib, PNG)."""
from pathlib import Path

import numpy as np

from egtam import centre
from egtam.bench.decks import corner_name

MOS_COLOUR = {"tt": "k", "ff": "C0", "ss": "C3", "sf": "C2", "fs": "C1"}
TEMP_STYLE = {"m40": ":", "27": "-", "125": "--"}


def clean_gain(s):
    """The sweep's slope at T_in = 0, or None when the transfer is not clean."""
    return s.get("gain_ss") if s.get("clean") else None


def _style(name):
    parts = name.split("_")
    colour = MOS_COLOUR.get(parts[0], "C4")
    ls = TEMP_STYLE.get(parts[1], "-") if len(parts) > 1 else "-"
    if len(parts) > 2:                       # cap or supply variant of tt_27
        colour = {"bcs": "C9", "wcs": "C6"}.get(parts[2], "C5")
    return colour, ls


def _save(fig, path):
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return str(path)


def _pts(s):
    p = sorted((q["t_in_ps"], q["t_out_ps"]) for q in s.get("points", []) if q["t_out_ps"] is not None)
    return np.array(p).T if p else (np.array([]), np.array([]))


def transfer(pre, post, path):
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(13, 5))
    for ax, res, title in ((axs[0], pre, "pre-layout"), (axs[1], post, "post-layout")):
        for c in [c["name"] for c in res["config"]["corners"]]:
            s = res["corners"][c]["td"]["sweep"]
            x, y = _pts(s)
            col, ls = _style(c)
            ax.plot(x, y, ls, color=col, marker=".", ms=3,
                    label=f"{c}: {s.get('gain_ss', float('nan')):.2f}" + ("" if s.get("clean") else " UNCLEAN"))
        ax.set(xlabel="t_in_ps", ylabel="t_out_ps", title=f"T_out against T_in, {title} (gain in legend)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, ncol=2)
    return _save(fig, path)


def gain(pre, path):
    """Secant gain against T_in and the same over the small-signal gain, with the 10 % band."""
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(13, 5))
    for c in [c["name"] for c in pre["config"]["corners"]]:
        s = pre["corners"][c]["td"]["sweep"]
        sec = s.get("secant")
        if not sec:
            continue
        x = np.array(sec["t_in_ps"], float)
        g = np.array([np.nan if v is None else v for v in sec["gain"]], float)
        col, ls = _style(c)
        axs[0].plot(x, g, ls, color=col, marker=".", ms=3, label=c)
        axs[1].plot(x, g / s["gain_ss"], ls, color=col, marker=".", ms=3, label=c)
    for y in (0.9, 1.1):
        axs[1].axhline(y, color="r", lw=0.8)
    for x in (-25, 25):
        axs[1].axvline(x, color="r", lw=0.8)
    axs[0].set(xlabel="t_in_ps", ylabel="secant gain (T_out - T_out(0)) / T_in", title="Gain against T_in")
    axs[1].set(xlabel="t_in_ps", ylabel="secant gain / small-signal gain",
               title="Gain error: the range row holds it within 10 % over +-25 ps")
    for ax in axs:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, ncol=2)
    return _save(fig, path)


def supply(pre, path):
    """Gain, T_off and current against VDD at each supply-swept corner."""
    import matplotlib.pyplot as plt
    groups = {}
    for c in pre["config"]["corners"] + pre["config"].get("supply", []):
        groups.setdefault(corner_name(c["mos"], c["temp_c"], c["cap"]), []).append((c["vdd"], c["name"]))
    fig, axs = plt.subplots(1, 3, figsize=(13, 4))
    for base, pts in groups.items():
        if len(pts) < 2:
            continue
        pts.sort()
        v = [p[0] for p in pts]
        td = [pre["corners"][n]["td"] for _, n in pts]
        col, _ = _style(base)
        axs[0].plot(v, [t["sweep"].get("gain_ss") if t["sweep"].get("clean") else np.nan for t in td],
                    "o-", color=col, label=base)
        axs[1].plot(v, [t["sweep"].get("t_off_ps") for t in td], "o-", color=col, label=base)
        axs[2].plot(v, [t.get("current", {}).get("i_avg_ua") for t in td], "o-", color=col, label=base)
    for ax, yl in zip(axs, ("gain", "t_off_ps", "i_avg_ua (50 MHz edge pairs)")):
        ax.set(xlabel="VDD (V)", ylabel=yl)
        ax.grid(alpha=0.3)
        if ax.get_legend_handles_labels()[0]:      # the short form sweeps no supply
            ax.legend(fontsize=7)
    return _save(fig, path)


def offset(pre, post, path):
    import matplotlib.pyplot as plt
    from scipy import stats
    sets = [("pre", c, o) for c, o in pre["offset_mc"].get("td", {}).items()] + \
           [("post", c, o) for c, o in post["offset_mc"].get("td", {}).items()]
    fig, axs = plt.subplots(1, len(sets), figsize=(4 * len(sets), 3.6), squeeze=False)
    for ax, (tag, c, o) in zip(axs[0], sets):
        z = np.array([d["offset_ps"] for d in o["samples"].values() if d.get("offset_ps") is not None])
        ax.hist(z, bins=max(6, len(z) // 8), density=True, color="0.7", edgecolor="k")
        if o.get("sigma_ps"):
            xs = np.linspace(-4 * o["sigma_ps"], 4 * o["sigma_ps"], 200) + o["mean_ps"]
            ax.plot(xs, stats.norm.pdf(xs, o["mean_ps"], o["sigma_ps"]), "C3")
        ax.axvline(0, color="k", lw=0.8)
        ax.set(title=f"{tag} {c}: n {o['n']}, RMS {o['rms_ps']:.2f} ps", xlabel="offset_ps")
    return _save(fig, path)


def model(pre, post, path):
    """Model and paper gain against the measured gain at every corner."""
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7.5, 6.5))
    lo, hi = np.inf, 0
    for tag, res, mk in (("pre", pre, "o"), ("post", post, "s")):
        for c in [c["name"] for c in res["config"]["corners"]]:
            td = res["corners"][c]["td"]
            s = td["sweep"]
            g = clean_gain(s)
            gm = (s.get("model_verdict") or {}).get("gain_model")
            gp = td.get("hand", {}).get("gain_paper")
            if not g:
                continue
            col, _ = _style(c)
            if gm:
                ax.plot(g, gm, mk, color=col, mfc=col)
                ax.annotate(c, (g, gm), fontsize=5)
            if gp:
                ax.plot(g, gp, mk, color=col, mfc="none")
            lo, hi = min(lo, g, gm or g, gp or g), max(hi, g, gm or g, gp or g)
    x = np.array([lo * 0.9, hi * 1.1])
    ax.plot(x, x, "k-", lw=0.8)
    for k in (0.9, 1.1):
        ax.plot(x, k * x, "k:", lw=0.8)
    ax.set(xlabel="measured gain (slope of T_out at T_in = 0)", ylabel="predicted gain",
           title="filled: large-signal model 1 + 2 k_f/k_r\nopen: paper 2(C/gm + T_d)/T_off\n"
                 "circles pre-layout, squares post; dotted +-10 %")
    ax.grid(alpha=0.3)
    return _save(fig, path)


def plateau(pre, path, corner="tt_27"):
    """One corner's latch delay d(h) and local gain, T_off, tie and cliff marked."""
    import matplotlib.pyplot as plt
    b = pre["corners"][corner]["td"]
    pts = [(h, d) for h, d in centre.merge(b.get("latch", [])) if d is not None]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(12, 4.5))
    if len(pts) >= 3:
        h, d = np.array(pts).T
        ax1.plot(h, d, "k.-")
        ax2.plot(h, 1 - 2 * np.gradient(d, h), "k.-", label="1 - 2 d'(h) from the sweeps")
    v = b["sweep"].get("model_verdict") or {}
    for ax in (ax1, ax2):
        if v.get("t_off_ps"):
            ax.axvline(v["t_off_ps"], color="C0", label=f"T_off {v['t_off_ps']:.0f} ps")
        if v.get("tie_ps"):
            ax.axvline(v["tie_ps"], color="C3", ls="--", label=f"tie {v['tie_ps']:.0f} ps")
        if v.get("cliff_ps"):
            ax.axvline(v["cliff_ps"], color="C1", ls="--", label=f"cliff {v['cliff_ps']:.0f} ps")
        ax.grid(alpha=0.3)
    if v.get("gain_model") and v.get("t_off_ps"):
        ax2.plot([v["t_off_ps"]], [v["gain_model"]], "C2*", ms=12, label=f"model {v['gain_model']:.2f}")
    if b["sweep"].get("gain_ss"):
        ax2.plot([v.get("t_off_ps")], [b["sweep"]["gain_ss"]], "C0o", ms=8,
                 label=f"measured {b['sweep']['gain_ss']:.2f}")
    ax1.set(xlabel="head start h_ps", ylabel="decision delay d_ps", title=f"{corner}: latch delay d(h)")
    ax2.set(xlabel="head start h_ps", ylabel="local gain", ylim=(0, 20), title="Local gain 1 - 2 d'(h)")
    ax1.legend(fontsize=7)
    ax2.legend(fontsize=7)
    return _save(fig, path)


def all_figures(pre, post, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    out_dir = Path(out_dir)
    return dict(transfer=transfer(pre, post, out_dir / "t_out_vs_t_in.png"),
                gain=gain(pre, out_dir / "gain_vs_t_in.png"),
                supply=supply(pre, out_dir / "supply.png"),
                offset=offset(pre, post, out_dir / "offset_hist.png"),
                model=model(pre, post, out_dir / "model_vs_measured.png"),
                plateau=plateau(pre, out_dir / "latch_plateau_tt.png"))
