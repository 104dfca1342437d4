"""The characterisation report of a built core: markdown and PNG, small enough to commit.

    python3 -m egtam report build/egtam_core --write reports/core

reads what flow.build left (summary.json, the pre- and post-layout
results.json) and writes characterisation.md with its plots. `make` runs it
after the full form; the short form (CI) writes the same report at its corners.
"""
import json
import math
import os
import tempfile
from pathlib import Path

from egtam import blocks, reportplots, spec
from egtam.reportplots import clean_gain

VARIANT_NAMES = {"td": "in loop", "notd": "bypassed"}


def f(v, p=2, unit=""):
    """A number for a table; '-' for none or NaN."""
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "-"
    return f"{v:.{p}f}{unit}"


def load(build):
    build = Path(build)
    if not (build / "summary.json").exists():
        raise FileNotFoundError(f"{build}: no finished build here (summary.json): run egtam build first")
    s = json.loads((build / "summary.json").read_text())
    core = build / "ta_core"
    pre = json.loads((core / "bench_pre" / "results.json").read_text())
    post = json.loads((core / s["blocks"]["ta_core"]["layout_dir"] / "bench_post" / "results.json").read_text())
    m = json.loads((build / "measurements.json").read_text())
    return s, pre, post, m


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out) + "\n"


def paper_residual_pct(td):
    """The paper's 2(C/gm + T_d)/T_off against the measured gain, in %."""
    g, gp = clean_gain(td.get("sweep", {})), td.get("hand", {}).get("gain_paper")
    return 100 * (gp / g - 1) if g and gp else None


def _sweep_cell(b):
    """A variant's gain, or why it has none."""
    s = (b or {}).get("sweep")
    if not s:
        return "-"
    if s.get("clean"):
        return f(s.get("gain_ss"))
    fails = " ".join(s.get("failures", []))
    kind = "rings" if "ring" in fails else "fires twice" if "edges" in fails else \
        "not monotonic" if "monotonic" in fails else "fails"
    return f"{kind} ({len(s.get('failures', []))})"


def _range_cell(s):
    r = s.get("range_secant_ps")
    if r is None:
        return "-"
    from egtam.bench.core import range_at_edge
    return (">= " if range_at_edge(s) else "") + f(r, 1)


def corner_table(res, names):
    """One row per corner: the design, its variants, T_off, current, cleanliness."""
    rows = []
    for c in names:
        by_v = res["corners"].get(c, {})
        td = by_v.get("td", {})
        s = td.get("sweep", {})
        rows.append([c, _sweep_cell(td), _sweep_cell(by_v.get("notd")),
                     _range_cell(s), f(s.get("range_local_ps"), 1), f(s.get("t_off_ps"), 1),
                     f(s.get("offset_ps")), f(s.get("repeat_delta_ps"), 3),
                     f(td.get("current", {}).get("i_avg_ua"), 1),
                     "yes" if s.get("clean") else "NO"])
    return table(["corner", "gain (chain in loop)", "bypassed", "range_ps (secant)",
                  "range_ps (local)", "t_off_ps", "offset of the sweep (ps)", "repeat Δ (ps)",
                  "i_avg_ua", "clean"], rows)


def hand_table(res, names):
    """The paper's law beside the measurement, per corner."""
    rows = []
    for c in names:
        td = res["corners"].get(c, {}).get("td", {})
        s, h = td.get("sweep", {}), td.get("hand", {})
        fx = s.get("fit_t_off_measured", {})
        fr = s.get("fit", {})
        rows.append([c, f(h.get("gm_us"), 0), f(h.get("c_ff"), 0), f(h.get("tau0_ps"), 0),
                     f(h.get("a_c"), 1), f(h.get("t_d_ps"), 0), f(h.get("tau_paper_ps"), 0),
                     f(fx.get("tau_ps"), 0), f(fx.get("rms_residual_ps"), 2),
                     f(fr.get("tau_ps"), 0) + " / " + f(fr.get("t_off_ps"), 0),
                     f(s.get("t_off_ps"), 0), f(h.get("gain_paper")), f(clean_gain(s)),
                     f(paper_residual_pct(td), 1)])
    return table(["corner", "gm_us", "c_ff", "C/gm (ps)", "A_c chain", "T_d (ps)",
                  "tau_hand_ps = C/gm + T_d", "tau_fit_ps (T_off measured)", "fit rms residual (ps)",
                  "tau / T_off fit free (ps)", "t_off_ps", "gain paper 2 tau_hand/T_off",
                  "gain measured", "paper residual %"], rows)


def model_table(res, names):
    """The large-signal model (bench.largesignal) against the measured gain,
    and the same two factors read off three head starts."""
    rows = []
    for c in names:
        s = res["corners"].get(c, {}).get("td", {}).get("sweep", {})
        v, mdl = s.get("model_verdict") or {}, s.get("model") or {}
        l1, l2, ef = mdl.get("latch1") or {}, mdl.get("latch2") or {}, mdl.get("effective") or {}
        mv = [f(1e3 * x, 2) if x is not None else "-" for x in
              (l1.get("k_f_v_per_ps"), ef.get("k_f_v_per_ps"), l1.get("k_r_v_per_ps"), ef.get("k_r_v_per_ps"))]
        rows.append([c, mv[0], mv[1], f(l1.get("tau_r_ps"), 0), mv[2], mv[3], f(l1.get("v_min_v"), 3),
                     f(v.get("gain_model")), f(l2.get("gain")), f(v.get("gain_measured")),
                     f(v.get("residual_pct"), 1), f(v.get("tie_ps"), 0), f(v.get("t_off_ps"), 0),
                     f(v.get("cliff_ps"), 0), "yes" if v.get("on_plateau") else "NO"])
    return table(["corner", "k_f (mV/ps): open-loop fall", "k_f eff: dV_min/dh", "tau_r (ps)",
                  "k_r (mV/ps): (VDD - V_min)/tau_r", "k_r eff: dV_min/dd", "dip to (V)",
                  "gain model 1 + 2 k_f/k_r (latch 1)", "latch 2", "gain measured", "residual %",
                  "tie_ps", "t_off_ps", "cliff_ps", "T_off on the plateau"], rows)


def _spread(pairs):
    """'lo % (corner) to hi % (corner)' of [(corner, value)]."""
    pairs = [(c, v) for c, v in pairs if v is not None]
    if not pairs:
        return "-"
    lo, hi = min(pairs, key=lambda p: p[1]), max(pairs, key=lambda p: p[1])
    return f"{lo[1]:+.1f} % ({lo[0]}) to {hi[1]:+.1f} % ({hi[0]})"


def residual_summary(res):
    """The model's and the paper's residuals in one paragraph: their spread,
    their mean by temperature, and which of the model's readings misses."""
    temps, model, paper, kf, kr = {}, [], [], [], []
    for crn in res["config"]["corners"]:
        c = crn["name"]
        td = res["corners"].get(c, {}).get("td", {})
        s = td.get("sweep", {})
        r = (s.get("model_verdict") or {}).get("residual_pct")
        model.append((c, r))
        paper.append((c, paper_residual_pct(td)))
        if r is not None:
            temps.setdefault(crn["temp_c"], []).append(r)
        m = s.get("model") or {}
        l1, ef = m.get("latch1") or {}, m.get("effective") or {}
        for out, k in ((kf, "k_f_v_per_ps"), (kr, "k_r_v_per_ps")):
            if l1.get(k) and ef.get(k):
                out.append((c, 100 * (l1[k] / ef[k] - 1)))
    by_t = ", ".join(f"{t:g} °C {sum(v) / len(v):+.1f} %" for t, v in sorted(temps.items()))
    return (f"Model residual over {len([r for _, r in model if r is not None])} corners: {_spread(model)}; "
            f"mean by temperature: {by_t}. Read against the same two factors taken off three head starts "
            f"(the effective columns), the waveform's open-loop fall k_f reads {_spread(kf)} and its RC "
            f"recovery k_r {_spread(kr)}. The paper's 2(C/gm + T_d)/T_off against the measured gain: "
            f"{_spread(paper)}.\n")


def mc_table(rows_in):
    rows = []
    for tag, v, c, o in rows_in:
        rows.append([tag, c, v, o["n"], f"{f(o['mean_ps'])} ({f(o['mean_lo_ps'])} – {f(o['mean_hi_ps'])})",
                     f"{f(o['sigma_ps'])} ({f(o['sigma_lo_ps'])} – {f(o['sigma_hi_ps'])})",
                     f"{f(o['rms_ps'])} ({f(o.get('rms_lo_ps'))} – {f(o['rms_hi_ps'])})", o.get("lost", 0)])
    return table(["layout", "corner", "mismatch on", "n", "mean_ps (95 %)", "sigma_ps (95 %)",
                  "RMS about zero, ps (95 %)", "lost seeds"], rows)


def split_rss(split):
    """Root sum of squares of the groups' sigma per corner: beside the total, the budget's check."""
    out = {}
    for v, by_c in split.items():
        for c, o in by_c.items():
            if o.get("sigma_ps") is not None:
                out[c] = out.get(c, 0.0) + o["sigma_ps"] ** 2
    return {c: math.sqrt(x) for c, x in out.items()}


def runtime_table(s):
    r = s.get("runtime", {})
    rows = [[k, v] for k, v in s["times_s"].items()]
    head = (f"{r.get('wall_s', 0) / 60:.1f} min wall on {r.get('workers')} workers; "
            f"{r.get('ngspice_runs')} ngspice runs, {r.get('ngspice_cpu_s', 0):.0f} CPU s; parallel "
            f"efficiency {r.get('efficiency', 0):.2f} (ngspice CPU / (wall x workers))\n\n")
    return head + table(["step (overlapping: the sum exceeds the wall)", "s"], rows)


def spec_tables(s, m):
    """The specification table, block by block."""
    res = spec.evaluate(m, form=s["form"], unsigned=spec.unsigned_blocks(s))
    return "".join(f"\n### Block {b}\n\n" + spec.table_markdown(rs)
                   for b, rs in spec.by_block(res, lambda r: r["row"]["block"], list(s["blocks"]))) + "\n"


def trim_section(sb, out_dir):
    """The trim's code table and its plot of gain against code (the trimmed core's)."""
    from egtam import trimcode
    tr = sb.get("trim")
    if not tr:
        return []
    png = trimcode.plot(tr["sweeps"], tr["chosen"], tr["target"], Path(out_dir) / "trim_sweep.png")
    return ["## Trim: the code each corner takes\n",
            "Each corner's benches below run at the code in this table (the trim sweep: every code at every "
            "corner of the form, seven T_in points each).\n",
            "\n".join(trimcode.table_lines(tr["chosen"], tr["sweeps"], tr["target"])) + "\n",
            f"\n![Gain against trim code]({png.name})\n"]


def leaf_sections(s):
    """Each block but the core: its cells signed off alone, one row each."""
    out = []
    for b, sb in s["blocks"].items():
        if b != "ta_core":
            out += [f"\n## Block {b}\n\n" + (blocks.module(b).__doc__ or "").strip() + "\n",
                    "\n".join(blocks.module(b).report_lines(sb)) + "\n"]
    return out


def write(build, out_dir):
    """characterisation.md and its PNGs in out_dir; returns the markdown's path.

    Everything is made in a scratch folder beside out_dir and moved in only
    when all of it was written: a failure leaves the old report whole."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out_dir.parent, prefix=f".{out_dir.name}.") as tmp:
        _write(build, Path(tmp))
        for f in sorted(Path(tmp).iterdir()):
            os.replace(f, out_dir / f.name)
    return out_dir / "characterisation.md"


def _write(build, out_dir):
    s, pre, post, m = load(build)
    sb = s["blocks"]["ta_core"]
    core = sb["cells"][next(iter(sb["cells"]))]
    main = [c["name"] for c in pre["config"]["corners"]]
    supply = [c["name"] for c in pre["config"].get("supply", [])]
    posts = list(post["corners"])
    figs = reportplots.all_figures(pre, post, out_dir)
    md = [f"# {s['tile']}: characterisation ({s['form']} form)\n",
          f"Written by `python3 -m egtam report <build> --write <dir>` from a {s['form']}-form build of "
          f"{s.get('design', 'an unnamed description')} (`python3 -m egtam build`; `make` runs the full form) "
          f"at commit {s.get('commit', 'unknown: the build recorded none')}. Corner names: MOS corner and "
          "temperature; the cap corner goes with the MOS corner (tt, sf, fs: cap_typ; ff: cap_bcs; "
          "ss: cap_wcs) unless the name says otherwise (tt_27_bcs); a supply other than 1.2 V ends "
          "the name (tt_27_1v08). Gains in ps/ps, times in ps.\n",
          "## Specification\n", spec_tables(s, m),
          "## Block ta_core",
          f"\nLayout {sb['area']['w_um']:.2f} x {sb['area']['h_um']:.2f} µm = {sb['area']['um2']:.0f} µm²; "
          f"DRC {'clean' if core['drc']['clean'] else core['drc']['violations']}; LVS "
          f"{'match' if core['lvs']['match'] else 'MISMATCH'}; extraction {core['pex']['r']} R, {core['pex']['c']} C; "
          f"devices {sb['devices']}.\n",
          *trim_section(sb, out_dir),
          "## Every corner, pre-layout\n", corner_table(pre, main),
          f"\n![T_out against T_in]({Path(figs['transfer']).name})\n",
          f"\n![Gain against T_in]({Path(figs['gain']).name})\n",
          "\n## Post-layout (Magic R+C extraction"
          + ("; the core as laid out: untrimmed" if sb.get("trim") else "") + ")\n", corner_table(post, posts)]
    if supply:
        md += ["\n## Supply\n", corner_table(pre, supply), f"\n![Supply]({Path(figs['supply']).name})\n"]
    md += ["\n## Offset (Monte Carlo, fixed seeds)\n",
           mc_table([("pre", v, c, o) for v, by_c in pre["offset_mc"].items() for c, o in by_c.items()]
                    + [("post", v, c, o) for v, by_c in post["offset_mc"].items() for c, o in by_c.items()])]
    if pre.get("offset_split"):
        rss = split_rss(pre["offset_split"])
        md += ["\nOffset budget: mismatch on one device group at a time (bench.mismatch.BUDGET).\n\n",
               mc_table([("pre", v, c, o) for v, by_c in pre["offset_split"].items() for c, o in by_c.items()]),
               "\nRoot sum of squares of the groups: " + ", ".join(
                   f"{c} {f(x)} ps against {f(pre['offset_mc']['td'].get(c, {}).get('sigma_ps'))} ps all at once"
                   for c, x in rss.items()) + ".\n"]
    md += [f"\n![Offset]({Path(figs['offset']).name})\n",
           "\n## Hand analysis: the paper's law\n", hand_table(pre, main + supply),
           "\n## The design's own large-signal model\n", model_table(pre, main),
           "\n" + residual_summary(pre),
           "\nPost-layout:\n\n", model_table(post, posts),
           f"\n![Model against measurement]({Path(figs['model']).name})\n",
           f"\n![One latch's plateau]({Path(figs['plateau']).name})\n",
           *leaf_sections(s), "\n## Run time\n", runtime_table(s)]
    p = out_dir / "characterisation.md"
    p.write_text("\n".join(md))
    return p
