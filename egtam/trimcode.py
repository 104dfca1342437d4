"""The trim algorithm: for each corner, the code whose gain is nearest the target.

A code is picked only where its transfer is clean (monotonic, one output
edge per event, no common-mode ring: egtam.bench.analysis.check) and its
range reaches RANGE_MIN_PS; a code whose transfer is unclean at any corner
swept is reported and never picked, at any corner: a chip trimmed at one
temperature must not sit on a code that fails at another. The target is
the specification table's (spec/table.toml, row gain_trim, `target`),
chosen once.

On the bench the code is found the same way, per chip and temperature
(README, "Trim"): sweep the code, measure the gain at each, take the one
nearest the target.
"""
import math

RANGE_MIN_PS = 25.0        # the specification's input range


def code_bits(code, bits):
    """The code's bits on pins D0.. (D0 the least significant), 1 where a pin
    sits on VDD: the one reading of a code by the schematic, the hand
    analysis and the starve bench."""
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code}: a {bits}-bit trim takes 0..{2 ** bits - 1}")
    return [code >> k & 1 for k in range(bits)]


def target():
    """The gain every corner is trimmed to: the table's, written once."""
    from egtam import spec
    row = next(r for r in spec.load_table() if r["id"] == "gain_trim")
    return float(row["target"])


def usable(point):
    """A code's sweep at one corner that may be picked there (clean, range reached)."""
    return bool(point.get("clean")) and (point.get("range_ps") or 0) >= RANGE_MIN_PS - 1e-6 \
        and _number(point.get("gain"))


def _number(v):
    return v is not None and not (isinstance(v, float) and math.isnan(v))


def unclean(sweeps):
    """{code: [corners]} of every code whose transfer is unclean somewhere."""
    out = {}
    for corner, points in sweeps.items():
        for code, p in enumerate(points):
            if not p.get("clean"):
                out.setdefault(code, []).append(corner)
    return out


def choose(sweeps, gain_target):
    """sweeps {corner: [point per code]} (point: gain, clean, range_ps) ->
    {corner: dict(code, gain, err_pct)}; code None where no code may be picked."""
    bad = unclean(sweeps)
    out = {}
    for corner, points in sweeps.items():
        cand = [(abs(p["gain"] / gain_target - 1), k) for k, p in enumerate(points)
                if k not in bad and usable(p)]
        if not cand:
            out[corner] = dict(code=None, gain=None, err_pct=None)
            continue
        _, k = min(cand)
        g = points[k]["gain"]
        out[corner] = dict(code=k, gain=g, err_pct=100 * (g / gain_target - 1))
    return out


def table_lines(chosen, sweeps, gain_target):
    """The code table: per corner the code, its gain and error, and the gains
    of the codes either side (the trim step there)."""
    lines = [f"trim code per corner (target gain {gain_target:g}, +-10 %; codes unclean anywhere are never picked):",
             "", "| corner | code | gain | error (%) | gain at code - 1 / + 1 |", "|---|---|---|---|---|"]
    for corner, c in chosen.items():
        k, pts = c["code"], sweeps[corner]
        if k is None:
            lines.append(f"| {corner} | none | - | - | - |")
            continue
        side = [f"{pts[j]['gain']:.2f}" if 0 <= j < len(pts) and _number(pts[j].get("gain")) else "-"
                for j in (k - 1, k + 1)]
        lines.append(f"| {corner} | {k} | {c['gain']:.2f} | {c['err_pct']:+.1f} | {' / '.join(side)} |")
    bad = unclean(sweeps)
    lines.append("")
    lines.append("codes unclean somewhere: " + ("; ".join(f"{k} at {', '.join(cs)}" for k, cs in sorted(bad.items()))
                                                 if bad else "none"))
    return lines


def plot(sweeps, chosen, gain_target, path):
    """Gain against code, one panel per temperature, a line per corner, the
    target band shaded, each corner's pick filled, unclean points hollow."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    temps = sorted({c.split("_")[1] for c in sweeps}, key=lambda s: int(s.replace("m", "-")))
    fig, axs = plt.subplots(1, len(temps), figsize=(4.2 * len(temps), 4.2), sharey=True, squeeze=False)
    for ax, temp in zip(axs[0], temps):
        ax.axhspan(0.9 * gain_target, 1.1 * gain_target, color="0.9", label="target +-10 %")
        ax.axhline(gain_target, color="0.5", lw=0.8)
        for corner, pts in sweeps.items():
            if corner.split("_")[1] != temp:
                continue
            ks = [k for k, p in enumerate(pts) if _number(p.get("gain"))]
            line, = ax.plot(ks, [pts[k]["gain"] for k in ks], lw=1, label=corner)
            bad = [k for k in ks if not pts[k].get("clean")]
            ax.plot(bad, [pts[k]["gain"] for k in bad], "o", mfc="none", color=line.get_color())
            k = chosen.get(corner, {}).get("code")
            if k is not None:
                ax.plot([k], [pts[k]["gain"]], "o", color=line.get_color())
        ax.set_title(f"{temp.replace('m', '-')} C")
        ax.set_xlabel("trim code")
        ax.legend(fontsize=7)
    axs[0][0].set_ylabel("small-signal gain")
    fig.suptitle("Gain against trim code (filled: the code picked; hollow: unclean)")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path
