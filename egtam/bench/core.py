"""The benches: T_in sweep (with and without T_d), T_off, offset Monte Carlo, current.

Every bench writes decks from benches/ into its own folder under run_dir and
runs them with runner.run_many; nothing here simulates by itself.
"""
import json
import re
import time
from pathlib import Path

import numpy as np

from . import analysis, decks, runner

SHORT = dict(
    t_in_ps=[-40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40],
    corners=["tt_27", "ff_m40", "ss_125"],
    mc_seeds=list(range(1, 9)),
    mc_pass1_ps=[-36, -12, 12, 36],
    events_per_deck=4,
)
FULL = dict(
    t_in_ps=sorted(set(np.round(np.r_[np.linspace(-40, 40, 17), [-2.5, 2.5, -7.5, 7.5]], 3).tolist())),
    corners=["tt_27", "ff_m40", "ss_125", "sf/27/cap_typ", "fs/27/cap_typ"],
    mc_seeds=list(range(1, 33)),
    mc_pass1_ps=[-40, -25, -15, -5, 5, 15, 25, 40],
    events_per_deck=4,
)
MC_PASS2_STEP_PS = 1.0
EVENT_PERIOD_NS = 3.0
LATCH_NETS = ["q1a", "q1b", "q2a", "q2b"]
CHAIN_NETS = ["a0", "a_d", "b0", "b_d"]


def probes_for(dut, top):
    """Internal nets to save, when the netlist has them (ours does; an extracted one may not)."""
    text = Path(dut).read_text().lower()
    m = re.search(rf"^\.subckt\s+{re.escape(top.lower())}\b(.*?)^\.ends", text, re.M | re.S)
    body = m.group(1) if m else ""
    have = [n for n in LATCH_NETS + CHAIN_NETS if re.search(rf"\s{n}\s", body)]
    return [f"v(xdut.{n})" for n in have]


def _chunks(seq, n):
    return [seq[i:i + n] for i in range(0, len(seq), n)]


def sweep_jobs(dut, top, crn, t_in_ps, folder, events_per_deck, seed=None, mismatch=False,
               probes=None):
    """Decks of one sweep, split so that workers share it; returns (jobs, parts)."""
    probes = probes_for(dut, top) if probes is None else probes
    jobs, parts = [], []
    for i, pts in enumerate(_chunks(list(t_in_ps), events_per_deck)):
        f = Path(folder) / f"part{i}"
        text, starts = decks.sweep_deck(str(Path(dut).resolve()), top, crn, pts, EVENT_PERIOD_NS,
                                        "wave.txt", seed=seed, probes=probes, mismatch=mismatch)
        jobs.append((text, f))
        parts.append(dict(folder=f, starts=starts, t_in_ps=pts, probes=probes))
    return jobs, parts


def _t_off_ps(w, starts, period_s):
    """Delay a0 -> a_d and b0 -> b_d (rising, mid-supply), mean over events."""
    d = []
    for x, y in (("v(xdut.a0)", "v(xdut.a_d)"), ("v(xdut.b0)", "v(xdut.b_d)")):
        if x not in w or y not in w:
            return None
        for t0 in starts:
            m = (w["time"] >= t0) & (w["time"] <= t0 + 0.5 * period_s)
            cx = analysis.crossings(w["time"][m], w[x][m], 0.6, +1)
            cy = analysis.crossings(w["time"][m], w[y][m], 0.6, +1)
            if len(cx) and len(cy):
                d.append((cy[0] - cx[0]) * 1e12)
    return float(np.mean(d)) if d else None


def sweep_result(parts, runs):
    evs, errs, toff = [], [], []
    for p, r in zip(parts, runs):
        wf = Path(p["folder"]) / "wave.txt"
        if r["rc"] != 0 or not wf.exists():
            errs.append(f"{p['folder']}: ngspice rc={r['rc']} {' | '.join(r['errors'])}")
            continue
        w = runner.read_wave(wf)
        lp = [q for q in p["probes"] if any(n in q for n in LATCH_NETS)]
        evs += analysis.events(w, p["starts"], EVENT_PERIOD_NS * 1e-9, probes=lp)
        t = _t_off_ps(w, p["starts"], EVENT_PERIOD_NS * 1e-9)
        if t is not None:
            toff.append(t)
    for e in evs:
        e.pop("k", None)
    fails = errs + analysis.check(evs)
    res = dict(points=[{k: (float(v) if isinstance(v, (np.floating, float)) else v)
                        for k, v in e.items()} for e in evs], failures=fails,
               clean=not fails, t_off_direct_ps=float(np.mean(toff)) if toff else None)
    good = [e for e in evs if e["t_out_ps"] is not None]
    if len(good) >= 3:
        res.update(analysis.fit([e["t_in_ps"] for e in good], [e["t_out_ps"] for e in good]))
    return res


def current_job(dut, top, crn, folder):
    return (decks.current_deck(str(Path(dut).resolve()), top, crn), Path(folder))


def current_result(r):
    m = r["meas"]
    if "i_avg_a" not in m:
        return dict(error=f"no measurement ({r['folder']}): {' | '.join(r['errors'])}")
    # I(VDD) of a source delivering power is negative in SPICE.
    return dict(i_avg_ua=-m["i_avg_a"] * 1e6, i_static_ua=-m.get("i_static_a", float("nan")) * 1e6,
                period_ns=20.0)


def run_all(netlist_by_variant, top_names, run_dir, workers=3, short=True, corners=None,
            mc_variants=("td",), plot=True, mc_extra=None, seeds=None, desc=None):
    """Every bench on every variant and corner; a json-able dict.

    netlist_by_variant: {"td": path, "notd": path} (any names; "td" is the main
    one, measured for current and offset); top_names: same keys, subckt names
    with pins A B OUTA OUTB VDD VSS. corners: names or dicts (decks.corner);
    empty list runs the Monte Carlo alone. mc_extra: {name: (path, top)} more
    netlists for the offset Monte Carlo only (e.g. mismatch.only() splits).
    desc: the tile description (dict or TOML path) the netlists came from; with
    it the hand analysis (hand.hand_tau) runs per corner, variant "notd" as bypassed.
    """
    cfg = SHORT if short else FULL
    run_dir = Path(run_dir)
    corners = [decks.corner(c) for c in (cfg["corners"] if corners is None else corners)]
    main = "td" if "td" in netlist_by_variant else next(iter(netlist_by_variant))
    runt = {}
    res = dict(form="short" if short else "full", corners={}, config=dict(
        t_in_ps=cfg["t_in_ps"], event_period_ns=EVENT_PERIOD_NS, mc_seeds=cfg["mc_seeds"],
        corners=corners))

    # Phase 1: all sweeps, currents and the first MC pass in one pool.
    jobs, tasks = [], []
    for crn in corners:
        for v, dut in netlist_by_variant.items():
            j, parts = sweep_jobs(dut, top_names[v], crn, cfg["t_in_ps"],
                                  run_dir / "sweep" / f"{v}_{crn['name']}", cfg["events_per_deck"])
            tasks.append(("sweep", v, crn["name"], len(jobs), len(j), parts))
            jobs += j
        for v, dut in netlist_by_variant.items():
            jobs.append(current_job(dut, top_names[v], crn, run_dir / "current" / f"{v}_{crn['name']}"))
            tasks.append(("current", v, crn["name"], len(jobs) - 1, 1, None))
    tt = decks.corner("tt_27")
    mc_targets = {v: (netlist_by_variant[v], top_names[v]) for v in mc_variants
                  if v in netlist_by_variant}
    mc_targets.update(mc_extra or {})
    for v, (dut, top) in mc_targets.items():
        for s in (seeds or cfg["mc_seeds"]):
            j, parts = sweep_jobs(dut, top, tt, cfg["mc_pass1_ps"],
                                  run_dir / "mc" / f"{v}_seed{s}" / "pass1", 99, seed=s, mismatch=True)
            tasks.append(("mc1", v, s, len(jobs), len(j), parts))
            jobs += j
    runs = runner.run_many(jobs, workers)
    runt = {i: r["wall_s"] for i, r in enumerate(runs)}

    for kind, v, key, i0, n, parts in tasks:
        if kind == "sweep":
            r = sweep_result(parts, runs[i0:i0 + n])
            r["run_s"] = sum(runt[i] for i in range(i0, i0 + n))
            res["corners"].setdefault(key, {}).setdefault(v, {})["sweep"] = r
        elif kind == "current":
            r = current_result(runs[i0])
            r["run_s"] = runt[i0]
            res["corners"].setdefault(key, {}).setdefault(v, {})["current"] = r

    if desc is not None:
        _hand_all(desc, res, corners, netlist_by_variant, run_dir, workers)

    # Phase 2: per MC sample, two points about the first-pass zero.
    mc = {}
    jobs2, tasks2 = [], []
    for kind, v, s, i0, n, parts in tasks:
        if kind != "mc1":
            continue
        r = sweep_result(parts, runs[i0:i0 + n])
        est = analysis.zero_estimate([p["t_in_ps"] for p in r["points"]],
                                     [p["t_out_ps"] for p in r["points"]])
        mc.setdefault(v, {})[s] = dict(pass1_failures=r["failures"], estimate_ps=est,
                                       run_s=runt[i0])
        if est is None:
            continue
        pts = [est - MC_PASS2_STEP_PS, est + MC_PASS2_STEP_PS]
        j, parts2 = sweep_jobs(*mc_targets[v], tt, pts,
                               run_dir / "mc" / f"{v}_seed{s}" / "pass2", 99, seed=s, mismatch=True)
        tasks2.append((v, s, len(jobs2), parts2))
        jobs2 += j
    runs2 = runner.run_many(jobs2, workers)
    run2 = {i: r["wall_s"] for i, r in enumerate(runs2)}
    for v, s, i0, parts2 in tasks2:
        r = sweep_result(parts2, runs2[i0:i0 + 1])
        z = analysis.zero_crossing([p["t_in_ps"] for p in r["points"]],
                                   [p["t_out_ps"] for p in r["points"]])
        if z is None and len(r["points"]) == 2 and all(p["t_out_ps"] is not None for p in r["points"]):
            # Both points on one side: extrapolate along their chord (one step at most).
            (x0, y0), (x1, y1) = [(p["t_in_ps"], p["t_out_ps"]) for p in r["points"]]
            if y1 != y0:
                z = x0 - y0 * (x1 - x0) / (y1 - y0)
        mc[v][s].update(offset_ps=z, pass2_failures=r["failures"])
        mc[v][s]["run_s"] += run2[i0]
    res["offset_mc"] = {}
    for v, samples in mc.items():
        z = [d["offset_ps"] for d in samples.values() if d.get("offset_ps") is not None]
        # A sample without a zero is reported, never dropped silently: sigma is of n only.
        lost = [k for k, d in samples.items() if d.get("offset_ps") is None]
        res["offset_mc"][v] = dict(
            corner="tt_27", seeds=list(samples), n=len(z), seeds_without_zero=lost,
            sigma_ps=float(np.std(z, ddof=1)) if len(z) > 1 else None,
            mean_ps=float(np.mean(z)) if z else None,
            samples={str(k): d for k, d in samples.items()})

    # Runtime as CPU seconds per bench, and as a ratio to one tt sweep of the main variant.
    ref = res["corners"].get("tt_27", {}).get(main, {}).get("sweep", {}).get("run_s")
    rt = {}
    for ck, cv in res["corners"].items():
        for v, b in cv.items():
            for name, r in b.items():
                rt[f"{name}/{v}/{ck}"] = r.get("run_s")
    for v, o in res["offset_mc"].items():
        rt[f"offset_mc/{v}"] = sum(d["run_s"] for d in o["samples"].values())
    res["runtime_s"] = rt
    if ref:
        res["runtime_ratio_to_tt_sweep"] = {k: (x / ref if x else None) for k, x in rt.items()}
    res["summary"] = summary(res, main)
    (run_dir / "results.json").write_text(json.dumps(res, indent=1, default=str))
    if plot:
        from . import plots
        res["figures"] = plots.plot_all(res, run_dir)
        (run_dir / "results.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def _hand_all(desc, res, corners, variants, run_dir, workers):
    from concurrent.futures import ThreadPoolExecutor

    from egtam import description
    from . import hand
    d = description.load(desc) if isinstance(desc, (str, Path)) else desc
    todo = []
    for crn in corners:
        for v in variants:
            b = res["corners"].setdefault(crn["name"], {}).setdefault(v, {})
            t_off = b.get("sweep", {}).get("t_off_direct_ps")
            todo.append((b, crn, v, t_off))

    def one(item):
        b, crn, v, t_off = item
        t = time.monotonic()
        r = hand.hand_tau(d, crn, run_dir / "hand" / f"{v}_{crn['name']}", bypass_td=(v == "notd"),
                          t_off_ps=t_off)
        r["run_s"] = time.monotonic() - t
        b["hand"] = r
    with ThreadPoolExecutor(runner.workers_allowed(workers)) as ex:
        list(ex.map(one, todo))


def _at_edge(sweep):
    """True when the range reached the last point swept on its shorter side."""
    x = [p["t_in_ps"] for p in sweep.get("points", []) if p.get("t_out_ps") is not None]
    r = sweep.get("range_secant_ps")
    if r is None or not any(v > 0 for v in x) or not any(v < 0 for v in x):
        return False
    return r >= min(max(x), -min(x)) - 1e-6


def summary(res, main="td"):
    """One line per corner and variant: what a designer reads first."""
    rows = []
    for ck, cv in res["corners"].items():
        for v, b in cv.items():
            s = b.get("sweep", {})
            f = s.get("fit", {})
            rows.append(dict(
                corner=ck, variant=v, clean=s.get("clean"), gain_ss=s.get("gain_ss"),
                offset_ps=s.get("offset_ps"),
                range_secant_ps=s.get("range_secant_ps"), range_local_ps=s.get("range_local_ps"),
                # the error stayed within 10 % up to the last point swept: a lower bound
                range_at_sweep_edge=_at_edge(s),
                tau_fit_ps=f.get("tau_ps"), t_off_fit_ps=f.get("t_off_ps"),
                t_off_direct_ps=s.get("t_off_direct_ps"),
                i_avg_ua=b.get("current", {}).get("i_avg_ua"),
                i_static_ua=b.get("current", {}).get("i_static_ua"),
                tau_hand_ps=b.get("hand", {}).get("tau_paper_ps"),
                tau_hand_loop_ps=b.get("hand", {}).get("tau_loop_ps"),
                gain_hand=b.get("hand", {}).get("gain_paper"),
                failures=len(s.get("failures", []))))
    for v, o in res.get("offset_mc", {}).items():
        rows.append(dict(corner="tt_27", variant=v, offset_sigma_ps=o["sigma_ps"], n=o["n"],
                         seeds=o["seeds"]))
    return rows
