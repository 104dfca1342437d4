"""The benches: T_in sweep, latch plateau, offset Monte Carlo, current.

Every deck is a train of edge pairs (decks.edge_pairs). Its first event is a
warm-up whose figures are dropped, so every measured event starts from the
same history: one event, then EVENT_PERIOD_NS - EVENT_HIGH_NS of reset. The
deck that holds T_in = 0 repeats it as its last event; the difference
(repeat_delta_ps) shows that an event does not depend on the ones before it.
Every bench writes its decks into its own folder under run_dir and runs them
with runner.run_many; nothing here simulates by itself.
"""
import json
import re
import time
from pathlib import Path

import numpy as np

from . import analysis, decks, largesignal, runner, stats

SHORT = dict(
    t_in_ps=[-60, -45, -30, -20, -10, -5, 0, 5, 10, 20, 30, 45, 60],
    # beyond the range: each latch alone, out to its tie point and its cliff
    wide_ps=[-140, -120, -100, -80, 80, 100, 120, 140],
    corners=["tt_27", "ff_m40", "ss_125"],
    # supply corners: the design's sweep and current only
    supply_corners=[],
    mc_seeds={"tt_27": 32, "ff_m40": 16, "ss_125": 16},
    # offset budget: Monte Carlo with one device group mismatched at a time
    split_seeds={},
    events_per_deck=5,
)
# every MOS corner at the specification's three temperatures, each with its own cap
# corner (decks.CAP_OF), and tt at both cap extremes; the supply +-5 % and
# +-10 % at tt/27 and ff/-40
FULL_CORNERS = [f"{m}/{t}" for m in ("tt", "ff", "ss", "sf", "fs") for t in (-40, 27, 125)] \
    + ["tt/27/cap_bcs", "tt/27/cap_wcs"]
FULL_SUPPLY = [f"{c}/{v}" for c in ("tt/27/cap_typ", "ff/-40/cap_bcs") for v in (1.08, 1.14, 1.26, 1.32)]
FULL = dict(
    t_in_ps=sorted(set(np.r_[np.arange(-60, 61, 5), [-2.5, 2.5]].tolist())),
    wide_ps=[x for x in range(-200, 201, 10) if abs(x) > 60],
    corners=FULL_CORNERS,
    supply_corners=FULL_SUPPLY,
    mc_seeds={"tt_27": 120, "ff_m40": 60, "ss_125": 60},
    split_seeds={"tt_27": 40},
    events_per_deck=6,
)
# the chain bypassed: how much gain the chain adds, is the transfer clean (either form's short T_in list)
VARIANT_T_IN_PS = SHORT["t_in_ps"]
# 3 ns high covers the slowest decision (about 1.9 ns at ss/125 next to the
# tie point) and lets the losing node settle; 3 ns low resets the latch
# (NAND pull-up of a cmim at ss/125). With 1.5 ns each, a +-60 ps event moved
# the next one's zero by +-1 ps at ss/125; with 3 ns, by 0.003 ps.
EVENT_PERIOD_NS = 6.0
EVENT_HIGH_NS = 3.0
# Max time step. Sweeps: 10 ps puts T_out within 0.1-0.35 % of a 2 ps run
# (tt, ff/-40, ss/125, +-5 to +-60 ps) at 3.4x its speed. The Monte Carlo only
# finds a zero: at 20 ps the offsets of 20 seeds stayed within 0.03 ps of a
# 5 ps run, 2.1x faster.
TMAX_PS = 10.0
MC_TMAX_PS = 20.0
MC_PASS1_PS = [-12.0, 0.0, 12.0]
MC_PASS2_STEP_PS = 2.0
PROBE_NETS = ["q1a", "q1b", "q2a", "q2b", "a0", "a_d", "b0", "b_d"]
# probed where they exist: the chain ends, for the large-signal model (the
# bypassed chain has none)
MODEL_NETS = largesignal.NETS


class ProbeError(RuntimeError):
    pass


def probes_for(dut, top, need=PROBE_NETS, optional=MODEL_NETS):
    """{net: waveform key} for the internal nets the benches read.

    Every net in `need` must be a node of the DUT subcircuit (the schematic
    names them; an extracted netlist keeps them from the layout's labels): a
    bench that cannot see a latch output or a T_off path end fails here.
    Nets in `optional` are probed where they exist.
    """
    text = Path(dut).read_text().lower()
    m = re.search(rf"^\.subckt\s+{re.escape(top.lower())}\b(.*?)^\.ends", text, re.M | re.S)
    if not m:
        raise ProbeError(f"{dut}: no subcircuit {top}")
    nodes = set(re.findall(r"[\s]([^\s=]+)(?=\s)", m.group(1) + " "))
    missing = [n for n in need if n.lower() not in nodes]
    if missing:
        raise ProbeError(f"{dut}: subcircuit {top} has no node {', '.join(missing)}: "
                         "the benches need them (latch outputs, T_off path ends)")
    return {n: f"v(xdut.{n.lower()})" for n in list(need) + [n for n in optional if n.lower() in nodes]}


def _chunks(seq, n):
    return [seq[i:i + n] for i in range(0, len(seq), n)]


def sweep_jobs(dut, top, crn, t_in_ps, folder, events_per_deck, seed=None, mismatch=False,
               probes=None, repeat_zero=False, tmax_ps=None):
    """Decks of one sweep, split so that workers share it; returns (jobs, parts).

    Each deck starts with a warm-up event at its first point. With
    repeat_zero, the deck holding T_in = 0 also ends with it.
    """
    probes = probes_for(dut, top) if probes is None else probes
    jobs, parts = [], []
    for i, pts in enumerate(_chunks(list(t_in_ps), events_per_deck)):
        pts = list(pts)
        rep = repeat_zero and 0 in pts
        if rep:
            pts = [0] + [p for p in pts if p != 0] + [0]
        f = Path(folder) / f"part{i}"
        text, starts = decks.sweep_deck(str(Path(dut).resolve()), top, crn, [pts[0]] + pts,
                                        EVENT_PERIOD_NS, "wave.txt", seed=seed,
                                        probes=list(probes.values()), mismatch=mismatch,
                                        tmax_ps=tmax_ps or TMAX_PS, high_ns=EVENT_HIGH_NS)
        jobs.append((text, f))
        parts.append(dict(folder=f, starts=starts[1:], t_in_ps=pts, probes=probes, repeat=rep,
                          vdd=crn.get("vdd", decks.VDD_V)))
    return jobs, parts


def read_events(parts, runs, out_edge):
    """Events of every part, the repeated zero split off; (events, errors, repeat deltas)."""
    evs, errs, reps = [], [], []
    for p, r in zip(parts, runs):
        wf = Path(p["folder"]) / "wave.txt"
        if r["rc"] != 0 or not wf.exists():
            errs.append(f"{p['folder']}: ngspice rc={r['rc']} {' | '.join(r['errors'])}")
            continue
        e = analysis.events(runner.read_wave(wf), p["starts"], EVENT_PERIOD_NS * 1e-9,
                            vdd=p["vdd"], probes=p["probes"], out_edge=out_edge)
        if p["repeat"]:
            first, last = e[0]["t_out_ps"], e[-1]["t_out_ps"]
            reps.append(None if first is None or last is None else last - first)
            e = e[:-1]
        evs += e
    evs = [{k: (float(v) if isinstance(v, (np.floating, float)) else v) for k, v in e.items()}
           for e in evs]
    return evs, errs, reps


def model_of(parts, runs, out_edge):
    """The large-signal model from the deck's T_in = 0 event (its first after
    the warm-up), where each latch's head start is T_off."""
    for p, r in zip(parts, runs):
        wf = Path(p["folder"]) / "wave.txt"
        if p["repeat"] and r["rc"] == 0 and wf.exists():
            return largesignal.measure(runner.read_wave(wf), p["starts"][0], EVENT_PERIOD_NS * 1e-9,
                                       p["vdd"], p["probes"], out_edge)
    return None


def sweep_result(parts, runs, out_edge):
    evs, errs, reps = read_events(parts, runs, out_edge)
    fails = errs + analysis.check(evs)
    toff = [e[k] for e in evs for k in ("t_off_a_ps", "t_off_b_ps") if e.get(k) is not None]
    # run_errors: decks that gave no wave (a crash), apart from a transfer read unclean
    res = dict(points=evs, failures=fails, clean=not fails, run_errors=len(errs),
               t_off_ps=float(np.mean(toff)) if toff else None,
               repeat_delta_ps=reps[0] if reps else None)
    good = [e for e in evs if e["t_out_ps"] is not None]
    if len(good) >= 3:
        x, y = [e["t_in_ps"] for e in good], [e["t_out_ps"] for e in good]
        res.update(analysis.fit(x, y))
        if res["t_off_ps"]:
            res["fit_t_off_measured"] = analysis.fit_fixed_t_off(x, y, res["t_off_ps"])
    res["model"] = model_of(parts, runs, out_edge)
    if res["model"] is not None:
        res["model"]["effective"] = largesignal.effective(evs)
    return res


def latch_points(*event_lists):
    """(h_ps, d_ps) of each latch's decisions: latch 1 (h1, d1) and latch 2 (h2, d2).

    The two latches are mirror images, so both trace the one delay curve d(h);
    an h where the early input lost (wrong decision) has d = None.
    """
    pts = []
    for evs in event_lists:
        for e in evs:
            for h, d in (("h1_ps", "d1_ps"), ("h2_ps", "d2_ps")):
                if e.get(h) is not None:
                    pts.append((e[h], e.get(d)))
    return sorted(pts, key=lambda p: p[0])


def current_job(dut, top, crn, folder):
    return (decks.current_deck(str(Path(dut).resolve()), top, crn, tmax_ps=TMAX_PS), Path(folder))


def current_result(r):
    m = r["meas"]
    if "i_avg_a" not in m:
        return dict(error=f"no measurement ({r['folder']}): {' | '.join(r['errors'])}")
    # I(VDD) of a source delivering power is negative in SPICE.
    return dict(i_avg_ua=-m["i_avg_a"] * 1e6, i_static_ua=-m.get("i_static_a", float("nan")) * 1e6,
                period_ns=20.0)


def _zero(evs):
    """T_in at T_out = 0: straight line through the points (they lie within a few ps of it)."""
    pts = [(e["t_in_ps"], e["t_out_ps"]) for e in evs if e["t_out_ps"] is not None]
    if len(pts) < 2:
        return None
    x, y = np.array(pts).T
    g, c = np.polyfit(x, y, 1)
    return float(-c / g) if g > 0 else None


def monte_carlo(duts, mc, run_dir, workers, out_edge, probes, label="Monte Carlo"):
    """Offset per seed at each corner: one deck at -12/0/+12 ps, and a second
    deck at the estimate +-2 ps when it lies outside them. Returns
    {variant: {corner: stats}} (stats.offset_stats of the samples)."""
    jobs, tasks = [], []
    for v, (dut, top) in duts.items():
        for crn_name, seeds in mc.items():
            crn = decks.corner(crn_name)
            for s in range(1, seeds + 1):
                j, parts = sweep_jobs(dut, top, crn, MC_PASS1_PS, run_dir / "mc" / f"{v}_{crn['name']}_seed{s}" / "pass1",
                                      99, seed=s, mismatch=True, probes=probes[v], tmax_ps=MC_TMAX_PS)
                tasks.append((v, crn["name"], s, len(jobs), parts))
                jobs += j
    runs = runner.run_many(jobs, workers, f"{run_dir.name}: {label}")
    samples, jobs2, tasks2 = {}, [], []
    for v, c, s, i, parts in tasks:
        evs, errs, _ = read_events(parts, runs[i:i + 1], out_edge)
        z = _zero(evs)
        d = samples.setdefault(v, {}).setdefault(c, {})[s] = dict(
            offset_ps=z, failures=errs + analysis.check(evs), run_s=runs[i]["wall_s"],
            cpu_s=runs[i]["cpu_s"])
        if z is not None and abs(z) > max(MC_PASS1_PS):
            dut, top = duts[v]
            j, p2 = sweep_jobs(dut, top, decks.corner(c), [z - MC_PASS2_STEP_PS, z + MC_PASS2_STEP_PS],
                               run_dir / "mc" / f"{v}_{c}_seed{s}" / "pass2", 99, seed=s,
                               mismatch=True, probes=probes[v], tmax_ps=MC_TMAX_PS)
            tasks2.append((d, len(jobs2), p2))
            jobs2 += j
    runs2 = runner.run_many(jobs2, workers, f"{run_dir.name}: {label}, second pass")
    for d, i, p2 in tasks2:
        evs, errs, _ = read_events(p2, runs2[i:i + 1], out_edge)
        d["offset_ps"], d["pass2"] = _zero(evs), True
        d["failures"] += errs
        d["run_s"] += runs2[i]["wall_s"]
        d["cpu_s"] += runs2[i]["cpu_s"]
    return {v: {c: dict(stats.offset_stats([x["offset_ps"] for x in smp.values()]),
                        seeds=list(smp), samples={str(k): x for k, x in smp.items()})
                for c, smp in by_c.items()} for v, by_c in samples.items()}


def _plan(duts, cfg, corners, supply, wide_ps, run_dir, probes):
    """Every sweep, wide sweep and current deck: (jobs, tasks). At the
    corners, the design gets all three and the other variant (chain bypassed)
    the short T_in list; at the supply corners, the design's sweep and
    current only."""
    jobs, tasks = [], []

    def add(kind, v, crn, t_in, folder, repeat=False):
        dut, top = duts[v]
        if kind == "current":
            jobs.append(current_job(dut, top, crn, folder))
            tasks.append((kind, v, crn["name"], len(jobs) - 1, 1, None))
            return
        j, parts = sweep_jobs(dut, top, crn, t_in, folder, cfg["events_per_deck"], probes=probes[v],
                              repeat_zero=repeat)
        tasks.append((kind, v, crn["name"], len(jobs), len(j), parts))
        jobs.extend(j)

    for crn in corners + supply:
        main = crn in corners
        for v in duts:
            if v != "td" and not main:
                continue
            t_in = cfg["t_in_ps"] if v == "td" else VARIANT_T_IN_PS
            add("sweep", v, crn, t_in, run_dir / "sweep" / f"{v}_{crn['name']}", repeat=True)
            if v == "td":
                if main:
                    add("wide", v, crn, wide_ps, run_dir / "wide" / f"{v}_{crn['name']}")
                add("current", v, crn, None, run_dir / "current" / f"{v}_{crn['name']}")
    return jobs, tasks


# the range's crossing, bracketed by the sweep and the wide points (20 ps
# apart), is read again at this many points inside the bracket, one deck per
# corner, in passes until the bracket is under RANGE_BRACKET_PS: two passes
# take 20 ps to 0.8 ps, so the range lies within 1 ps of where the error
# reaches 10 % (or of a cliff, where it jumps past it)
RANGE_REFINE_POINTS = 4
RANGE_BRACKET_PS = 1.0
# where the error is still under 10 % at the last point read (post-layout
# ss/125 at 140 ps), the first pass reads on past it in steps of RANGE_EXTEND_PS
# and a third pass is needed to bring the bracket under RANGE_BRACKET_PS
RANGE_EXTEND_PS = 20.0
RANGE_REFINE_PASSES = 3


def _range_points(b):
    """(T_in, T_out or None) of a corner's sweep, wide and refining points."""
    evs = b["sweep"]["points"] + b.get("wide", {}).get("points", []) + b.get("range_refine", {}).get("points", [])
    return sorted({e["t_in_ps"]: e["t_out_ps"] for e in evs}.items())


def _range_update(b):
    """The range from every point of the corner (sweep, wide, refining) about
    the sweep's own gain and zero; returns each side's bracket."""
    s = b["sweep"]
    if s.get("gain_ss") is None:
        return {}
    x, y = zip(*_range_points(b))
    sides = analysis.range_sides(x, y, s["gain_ss"], s["t_out_at_0_ps"])
    s["range_sweep_ps"] = s.get("range_sweep_ps", s.get("range_secant_ps"))
    s["range_secant_ps"] = analysis.both_sides(sides)
    s["range_sides_ps"] = analysis.side_names(sides)
    s["range_brackets"] = {n: (v["inside"], v["outside"]) for n, v in zip(("pos", "neg"), sides.values())}
    return sides


def _refine_plan(res, duts, crns, run_dir, probes, npass):
    """One deck per corner with the wide points: RANGE_REFINE_POINTS inside
    each side's bracket of the 10 % crossing."""
    jobs, tasks = [], []
    for ck, by_v in res["corners"].items():
        b = by_v.get("td", {})
        if "wide" not in b:
            continue
        pts = []
        for side, v in _range_update(b).items():
            n = RANGE_REFINE_POINTS + 1
            if v["inside"] and v["outside"] is None:
                pts += [side * round(v["inside"][0] + RANGE_EXTEND_PS * k, 3) for k in range(1, n)]
            elif v["inside"] and v["outside"][0] - v["inside"][0] > RANGE_BRACKET_PS:
                a, c = v["inside"][0], v["outside"][0]
                pts += [side * round(a + (c - a) * k / n, 3) for k in range(1, n)]
        if pts:
            dut, top = duts["td"]
            j, parts = sweep_jobs(dut, top, crns[ck], pts, run_dir / "refine" / f"td_{ck}_{npass}", len(pts),
                                  probes=probes["td"])
            tasks.append((ck, len(jobs), len(j), parts))
            jobs += j
    return jobs, tasks


def _refine_ranges(res, duts, corners, run_dir, workers, probes, out_edge):
    crns = {c["name"]: c for c in corners}
    for npass in range(RANGE_REFINE_PASSES):
        jobs, tasks = _refine_plan(res, duts, crns, run_dir, probes, npass)
        runs = runner.run_many(jobs, workers, f"{run_dir.name}: range crossing, pass {npass + 1}")
        for ck, i, n, parts in tasks:
            b = res["corners"][ck]["td"]
            evs, errs, _ = read_events(parts, runs[i:i + n], out_edge)
            r = b.setdefault("range_refine", dict(points=[], errors=[]))
            r["points"] += evs
            r["errors"] += errs
            for k, key in (("run_s", "wall_s"), ("cpu_s", "cpu_s")):
                b.setdefault(k, {})["refine"] = b[k].get("refine", 0) + sum(x[key] for x in runs[i:i + n])
            _range_update(b)


def _collect(res, tasks, runs, out_edge):
    for kind, v, c, i0, n, parts in tasks:
        b = res["corners"].setdefault(c, {}).setdefault(v, {})
        if kind == "current":
            b["current"] = current_result(runs[i0])
        elif kind == "sweep":
            b["sweep"] = sweep_result(parts, runs[i0:i0 + n], out_edge)
        else:
            evs, errs, _ = read_events(parts, runs[i0:i0 + n], out_edge)
            b["wide"] = dict(points=evs, errors=errs)
        b.setdefault("run_s", {})[kind] = sum(r["wall_s"] for r in runs[i0:i0 + n])
        b.setdefault("cpu_s", {})[kind] = sum(r["cpu_s"] for r in runs[i0:i0 + n])
    for c, by_v in res["corners"].items():
        for v, b in by_v.items():
            if "wide" in b:
                b["latch"] = latch_points(b["wide"]["points"], b["sweep"]["points"])
            s = b.get("sweep", {})
            if s.get("model") is not None:
                from egtam import centre
                pl = centre.plateau(b.get("latch", []))
                s["model_verdict"] = largesignal.verdict(s["model"], pl, s.get("t_off_ps"),
                                                         s.get("gain_ss") if s.get("clean") else None)


def run_all(duts, run_dir, workers, short=True, corners=None, mc=None, mc_variants=("td",),
            out_edge=+1, plot=True, desc=None, supply=None, split=None, wide_ps=None, code=None):
    """Every bench on every variant and corner; a json-able dict.

    duts: {variant: (netlist path, subckt name)}, "td" the design itself, the
    subckts with pins A B OUTA OUTB VDD VSS. corners, supply: names or dicts
    (decks.corner), default the form's. mc: {corner: seeds} for the offset
    Monte Carlo of the mc_variants; split: {corner: seeds} for the offset
    budget by device group (bench.mismatch; hierarchical netlists only);
    wide_ps: the wide sweep's points (default the form's). desc: the tile
    description the netlists came from; with it the hand analysis
    (hand.hand_tau) runs per corner, at the trim `code` the duts are tied to.
    """
    cfg = SHORT if short else FULL
    run_dir = Path(run_dir)
    corners = [decks.corner(c) for c in (cfg["corners"] if corners is None else corners)]
    supply = [decks.corner(c) for c in (cfg["supply_corners"] if supply is None else supply)]
    mc = cfg["mc_seeds"] if mc is None else mc
    split = cfg["split_seeds"] if split is None else split
    wide_ps = cfg["wide_ps"] if wide_ps is None else wide_ps
    probes = {v: probes_for(*d) for v, d in duts.items()}
    res = dict(form="short" if short else "full", corners={}, config=dict(
        t_in_ps=cfg["t_in_ps"], variant_t_in_ps=VARIANT_T_IN_PS, wide_ps=wide_ps,
        event_period_ns=EVENT_PERIOD_NS, event_high_ns=EVENT_HIGH_NS, tmax_ps=TMAX_PS,
        mc_tmax_ps=MC_TMAX_PS, mc_seeds=mc, split_seeds=split, corners=corners, supply=supply,
        out_edge=out_edge))
    t0 = time.monotonic()
    jobs, tasks = _plan(duts, cfg, corners, supply, wide_ps, run_dir, probes)
    runs = runner.run_many(jobs, workers, f"{run_dir.name}: sweeps and currents, "
                           f"{len(corners) + len(supply)} corners")
    _collect(res, tasks, runs, out_edge)
    _refine_ranges(res, duts, corners, run_dir, workers, probes, out_edge)
    mc_duts = {v: duts[v] for v in mc_variants if v in duts}
    res["offset_mc"] = monte_carlo(mc_duts, mc, run_dir, workers, out_edge, probes) if mc else {}
    if split and "td" in duts:
        from . import mismatch
        sd = mismatch.split(*duts["td"], run_dir / "split", mismatch.BUDGET)
        res["offset_split"] = monte_carlo(sd, split, run_dir / "split", workers, out_edge,
                                          {v: probes_for(*d) for v, d in sd.items()},
                                          label="offset budget Monte Carlo")
    res["wall_s"] = time.monotonic() - t0
    if desc is not None:
        _hand_all(desc, res, corners + supply, duts, run_dir, workers, code)
    res["summary"] = summary(res)
    (run_dir / "results.json").write_text(json.dumps(res, indent=1, default=str))
    if plot:
        from . import plots
        res["figures"] = plots.plot_all(res, run_dir)
        (run_dir / "results.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def _hand_all(desc, res, corners, variants, run_dir, workers, code=None):
    from concurrent.futures import ThreadPoolExecutor

    from egtam import description
    from . import hand
    d = description.load(desc) if isinstance(desc, (str, Path)) else desc
    todo = []
    for crn in corners:
        for v in variants:
            if v not in ("td", "notd") or v not in res["corners"].get(crn["name"], {}):
                continue
            b = res["corners"][crn["name"]][v]
            todo.append((b, crn, v, b.get("sweep", {}).get("t_off_ps")))

    def one(item):
        b, crn, v, t_off = item
        t = time.monotonic()
        r = hand.hand_tau(d, crn, run_dir / "hand" / f"{v}_{crn['name']}", bypass_td=(v == "notd"),
                          t_off_ps=t_off, code=code)
        r["run_s"] = time.monotonic() - t
        b["hand"] = r
    with ThreadPoolExecutor(max(1, workers)) as ex:
        list(ex.map(one, todo))


def range_at_edge(sweep):
    """True when the range reached the last point swept on its shorter side."""
    br = sweep.get("range_brackets")
    if br:
        lim = min(sweep["range_sides_ps"], key=sweep["range_sides_ps"].get)
        return br[lim][1] is None
    x = [p["t_in_ps"] for p in sweep.get("points", []) if p.get("t_out_ps") is not None]
    r = sweep.get("range_secant_ps")
    if r is None or not any(v > 0 for v in x) or not any(v < 0 for v in x):
        return False
    return r >= min(max(x), -min(x)) - 1e-6


def summary(res):
    """One line per corner and variant: what a designer reads first."""
    rows = []
    for ck, cv in res["corners"].items():
        for v, b in cv.items():
            s = b.get("sweep", {})
            f = s.get("fit", {})
            rows.append(dict(
                corner=ck, variant=v, clean=s.get("clean"), gain_ss=s.get("gain_ss"),
                offset_ps=s.get("offset_ps"), repeat_delta_ps=s.get("repeat_delta_ps"),
                range_secant_ps=s.get("range_secant_ps"), range_local_ps=s.get("range_local_ps"),
                # the error stayed within 10 % up to the last point swept: a lower bound
                range_at_sweep_edge=range_at_edge(s),
                tau_fit_ps=f.get("tau_ps"), t_off_fit_ps=f.get("t_off_ps"),
                t_off_ps=s.get("t_off_ps"),
                i_avg_ua=b.get("current", {}).get("i_avg_ua"),
                i_static_ua=b.get("current", {}).get("i_static_ua"),
                tau_hand_ps=b.get("hand", {}).get("tau_paper_ps"),
                gain_hand=b.get("hand", {}).get("gain_paper"),
                tau_fit_fixed_ps=s.get("fit_t_off_measured", {}).get("tau_ps"),
                gain_model=s.get("model_verdict", {}).get("gain_model"),
                model_residual_pct=s.get("model_verdict", {}).get("residual_pct"),
                on_plateau=s.get("model_verdict", {}).get("on_plateau"),
                tie_ps=s.get("model_verdict", {}).get("tie_ps"),
                cliff_ps=s.get("model_verdict", {}).get("cliff_ps"),
                failures=len(s.get("failures", []))))
    for v, by_c in list(res.get("offset_mc", {}).items()) + list(res.get("offset_split", {}).items()):
        for c, o in by_c.items():
            rows.append(dict(corner=c, variant=v, **{k: o[k] for k in
                             ("n", "mean_ps", "sigma_ps", "rms_ps", "sigma_lo_ps", "sigma_hi_ps")}))
    return rows
