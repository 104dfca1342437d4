"""The build: description -> netlists -> layout -> DRC, LVS, extraction -> benches -> centring -> spec.

Everything goes into <out>.partial/ and is renamed to <out>/ only when every
sign-off step passed, so a build folder never holds a half-made tile (a
failed one is kept as <out>.failed/). A bad description stops before any
folder is made. The description the layout was finally drawn from (with the
centred T_off knob) is written to <out>/<tile>.toml.

Figures for the spec table are gathered in measurements.json as
{measure: {column: value}}, columns <corner>_<pre|post>[_<variant>] (spec/table.toml).
"""
import copy
import dataclasses
import json
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from egtam import checks, description, kit, netlist, scope, spec
from egtam import faults as planted
from egtam.signoff import leaves

ROOT = Path(__file__).resolve().parent.parent
# post-layout: the three CI corners in either form; Monte Carlo at tt (short, full)
POST_CORNERS = ["tt_27", "ff_m40", "ss_125"]
POST_MC = ({"tt_27": 8}, {"tt_27": 32})
CENTRE_ITERATIONS = 2


class SignoffError(RuntimeError):
    pass


def area_um2(gds, top):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    box = ly.cell(top).dbbox()
    return box.width() * box.height(), box.width(), box.height()


def _step(log, name, fn, *a, **kw):
    t0 = time.monotonic()
    out = fn(*a, **kw)
    log[name] = round(log.get(name, 0) + time.monotonic() - t0, 1)
    print(f"[egtam] {name}: {round(time.monotonic() - t0, 1)} s", flush=True)
    return out


def signoff(desc, folder, times, workers, short=True):
    """Layout, DRC, LVS, R+C extraction, mirrored-pair C and the post-layout
    benches of one description, DRC and LVS beside the extraction and the
    benches. Returns a dict of their results."""
    from egtam import tiler
    from egtam.bench import core as bench
    from egtam.signoff import drc, lvs, pex
    folder.mkdir(parents=True, exist_ok=True)
    dpath = folder / f"{desc['tile']['name']}.toml"
    dpath.write_text(description.dumps(desc))
    name = desc["tile"]["name"]
    gds = _step(times, "layout", tiler.build_layout, dpath, folder)
    with ThreadPoolExecutor(2) as ex:
        f_drc = ex.submit(_step, times, "drc", drc.run, gds, name, folder / "drc")
        f_lvs = ex.submit(_step, times, "lvs", lvs.run, gds, folder / f"{name}.cdl", name, folder / "lvs")
        pex_net, counts = _step(times, "pex", pex.extract, gds, name, netlist.TOP_PINS, folder / "pex")
        caps = _step(times, "pex_c", pex.net_caps, gds, name, folder / "pex_c")
        # the extracted core at the CI corners in either form; its wide sweep
        # (for the centring) is the short form's, a deck there costs 7x one pre-layout
        post = _step(times, "bench_post", bench.run_all, {"td": (pex_net, f"{name}_pex")},
                     folder / "bench_post", workers, short=short, corners=POST_CORNERS,
                     mc=POST_MC[0 if short else 1], out_edge=netlist.out_edge(desc),
                     supply=[], split={}, wide_ps=bench.SHORT["wide_ps"])
        d, l = f_drc.result(), f_lvs.result()
    pex_misses = checks.extraction_misses(counts, netlist.ta_core(desc), pex.SETTINGS)
    pairs = netlist.mirror_pairs(netlist.ta_core(desc))
    mirror = [dict(net=a, mirror=b, c_ff=caps.get(a), c_mirror_ff=caps.get(b))
              for a, b in sorted(pairs.items()) if a < b]
    return dict(desc=desc, gds=gds, drc=d, lvs=l, pex=dict(counts, misses=pex_misses), post=post, mirror_c=mirror,
                area=area_um2(gds, name), folder=folder)


def knob_sensitivity(desc, pre, folder, workers):
    """T_off per um^2 of the replica's ramp cmim at each corner: the schematic
    with the cmim 30 % larger in area against the pre-layout sweep's T_off."""
    from egtam.bench import core as bench, decks, runner
    rc = desc["t_off_chain"]["ramp_cap"]
    area = rc["w_um"] * rc["l_um"]
    d2 = copy.deepcopy(desc)
    side = round((1.3 * area) ** 0.5 / description.GRID_UM) * description.GRID_UM
    d2["t_off_chain"]["ramp_cap"] = dict(w_um=side, l_um=side)
    top = netlist.ta_core(d2)
    folder.mkdir(parents=True, exist_ok=True)
    dut = folder / "knob.spice"
    dut.write_text(netlist.write(top, "spice"))
    jobs, parts = [], {}
    for c in POST_CORNERS:
        j, p = bench.sweep_jobs(dut, top.name, decks.corner(c), [0.0], folder / c, 9)
        parts[c] = (len(jobs), p)
        jobs += j
    runs = runner.run_many(jobs, workers)
    out = {}
    for c, (i, p) in parts.items():
        r = bench.sweep_result(p, runs[i:i + 1], netlist.out_edge(desc))
        t0 = pre["corners"][c]["td"]["sweep"]["t_off_ps"]
        out[c] = (r["t_off_ps"] - t0) / (side * side - area) if r["t_off_ps"] and t0 else None
    return out


def centre(desc, so, sens):
    """The centring choice (egtam.centre) from the extracted core's latch delays."""
    from egtam import centre as cn
    rc = desc["t_off_chain"]["ramp_cap"]
    corners = {c: dict(points=b["td"]["latch"], t_off_ps=b["td"]["sweep"]["t_off_ps"],
                       b_ps_per_um2=sens[c])
               for c, b in so["post"]["corners"].items()}
    return cn.choose(corners, rc["w_um"] * rc["l_um"])


def build(desc_path, out=None, workers=None, short=True):
    from egtam.bench import core as bench, netlists_from_description, runner

    desc = description.load(desc_path)          # raises before anything is written
    kit.check()                                  # kit files and tools, before anything is written
    name = desc["tile"]["name"]
    out = Path(out or ROOT / "build" / name)
    part = out.with_name(out.name + ".partial")
    shutil.rmtree(part, ignore_errors=True)
    part.mkdir(parents=True)
    workers = max(1, workers or kit.cores())
    runner.set_slots(workers)       # the pre- and post-layout benches share the cores
    times = {}
    clock = (time.monotonic(), runner.cpu_used(), workers)
    print(f"[egtam] {name}: {'short' if short else 'full'} form on {workers} workers", flush=True)
    replica = desc["t_off_chain"]["kind"] == "replica"

    duts = netlists_from_description(desc, part / "netlists")
    with ThreadPoolExecutor(2) as ex:
        f_pre = ex.submit(_step, times, "bench_pre", bench.run_all, duts, part / "bench_pre",
                          workers, short=short, out_edge=netlist.out_edge(desc), desc=desc)
        so = signoff(desc, part / "layout", times, workers, short)
        pre = f_pre.result()
    centring = []
    if replica:
        sens = _step(times, "knob", knob_sensitivity, desc, pre, part / "knob", workers)
        # each pass judges the layout it was given; the last entry is the final layout's
        for k in range(CENTRE_ITERATIONS + 1):
            c = centre(so["desc"], so, sens)
            centring.append(c)
            side = so["desc"]["t_off_chain"]["ramp_cap"]["w_um"]
            print(f"[egtam] centring {k}: ramp cmim {side} -> {c['side_um']} um, worst predicted range "
                  f"{c['score_before_ps']:.0f} -> {c['score_after_ps']:.0f} ps", flush=True)
            if abs(c["side_um"] - side) < 1e-9 or k == CENTRE_ITERATIONS:
                break
            d2 = copy.deepcopy(so["desc"])
            d2["t_off_chain"]["ramp_cap"] = dict(w_um=c["side_um"], l_um=c["side_um"])
            so = signoff(d2, part / f"layout_centred{k + 1}", times, workers, short)
    # the planted circuit faults, the planted layout faults and each leaf cell
    # alone, side by side: what proves the faults and leaf cells of spec/scope.toml
    with ThreadPoolExecutor(3) as ex:
        f_lay = ex.submit(_step, times, "faults_layout", planted.run, desc_path, part / "faults_layout", workers)
        f_leaf = ex.submit(_step, times, "leaves", leaves.signoff, desc_path, part / "leaves", workers)
        faults = _step(times, "faults_spec", planted.spec_benches, desc, part / "faults_spec", workers)
        extra = dict(faults_layout=f_lay.result(), leaves=f_leaf.result())
    return _finish(part, out, name, short, times, pre, so, centring, faults, clock, extra)


def runtime(clock):
    """Wall time since the build started, ngspice CPU seconds in it, and the
    parallel efficiency: CPU over wall times workers (1.0: every worker busy
    with ngspice all the time)."""
    from egtam.bench import runner
    t0, (cpu0, n0), workers = clock
    wall = time.monotonic() - t0
    cpu, n = runner.cpu_used()
    return dict(wall_s=round(wall, 1), ngspice_cpu_s=round(cpu - cpu0, 1), ngspice_runs=n - n0,
                workers=workers, efficiency=round((cpu - cpu0) / (wall * workers), 3))


def _finish(part, out, name, short, times, pre, so, centring, faults, clock, extra):
    (part / f"{name}.toml").write_text(description.dumps(so["desc"]))
    a_um2, w_um, h_um = so["area"]
    m = measurements(pre, so["post"], a_um2, faults)
    d, l = so["drc"], so["lvs"]
    core = dict(drc=dict(clean=d.clean, violations=d.violations),
                lvs=dict(match=l.match, summary=l.summary), pex=so["pex"])
    summary = dict(tile=name, form="short" if short else "full", times_s=times, blocks={"ta_core": core}, leaves=extra["leaves"], faults_layout=extra["faults_layout"],
                   area=dict(um2=a_um2, w_um=w_um, h_um=h_um), mirror_c=so["mirror_c"],
                   devices=netlist.device_count(netlist.ta_core(so["desc"])),
                   gate_width_um=netlist.gate_width(netlist.ta_core(so["desc"])), measurements=m,
                   ramp_cap=so["desc"]["t_off_chain"].get("ramp_cap"), centring=centring,
                   faults_spec=faults, layout_dir=so["folder"].name,
                   bench=dict(pre=pre["summary"], post=so["post"]["summary"]), runtime=runtime(clock))
    (part / "measurements.json").write_text(json.dumps(m, indent=1))
    problems = scope.signoff_misses(core)
    final = out.with_name(out.name + ".failed") if problems else out
    # every path the results hold names the folder the build ends in, not .partial
    summary = _moved(summary, part.resolve(), final.resolve())
    # the faults' DrcResult / LvsResult stay in the returned summary (tests read them), not in the file
    on_disk = dict(summary, faults_layout={f: {k: v for k, v in r.items() if k != "result"}
                                           for f, r in summary["faults_layout"].items()})
    (part / "summary.json").write_text(json.dumps(on_disk, indent=1, default=str))
    shutil.rmtree(out, ignore_errors=True)
    shutil.rmtree(final, ignore_errors=True)
    part.rename(final)
    if problems:
        raise SignoffError(f"{name}: sign-off failed, outputs kept in {final}:\n  " + "\n  ".join(problems))
    return summary


def _moved(v, old, new):
    """`v` (dicts, lists, paths, path strings, DrcResult / LvsResult) with
    every path under `old` pointing under `new` instead."""
    if isinstance(v, (Path, str)) and Path(v).is_absolute() and Path(v).is_relative_to(old):
        return type(v)(new / Path(v).relative_to(old))
    if isinstance(v, dict):
        return {k: _moved(x, old, new) for k, x in v.items()}
    if isinstance(v, list):
        return [_moved(x, old, new) for x in v]
    if dataclasses.is_dataclass(v) and not isinstance(v, type):
        return dataclasses.replace(v, **{f.name: _moved(getattr(v, f.name), old, new)
                                         for f in dataclasses.fields(v)})
    return v


def _col(corner, tag, variant):
    """Column of a figure: <corner>_<pre|post>, and _<variant> for any but the design."""
    return f"{corner}_{tag}" + ("" if variant == "td" else f"_{variant}")


def measurements(pre, post, area, faults=None):
    """The spec table's figures from the bench results (bench.run_all dicts;
    faults: the planted faults' own pre-layout benches, planted.spec_benches)."""
    m = {k: {} for k in ("gain", "range_ps", "offset_rms_ps", "offset_sigma_ps", "offset_mean_ps",
                         "i_avg_ua", "gain_err_after_trim_pct")}
    m["area_um2"] = {"layout": area}
    for tag, res in (("pre", pre), ("post", post), ("pre", faults or {})):
        for ck, variants in res.get("corners", {}).items():
            for v, b in variants.items():
                col = _col(ck, tag, v)
                s = b.get("sweep", {})
                # A transfer that is not monotonic or fires twice has no gain to speak of.
                ok = s.get("clean")
                m["gain"][col] = s.get("gain_ss") if ok else float("nan")
                m["range_ps"][col] = s.get("range_secant_ps") if ok else float("nan")
                if "current" in b:
                    m["i_avg_ua"][col] = b["current"].get("i_avg_ua")
        for v, by_c in res.get("offset_mc", {}).items():
            for ck, o in by_c.items():
                col = _col(ck, tag, v)
                m["offset_rms_ps"][col] = o["rms_ps"]
                m["offset_sigma_ps"][col] = o["sigma_ps"]
                m["offset_mean_ps"][col] = o["mean_ps"]
    # No trim exists yet: print the untrimmed spread about the typical gain as
    # information; the binding columns stay unmeasured until trim lands.
    g0 = m["gain"].get("tt_27_pre")
    for col, g in list(m["gain"].items()):
        if col.endswith("_pre") and g0 and g == g:
            m["gain_err_after_trim_pct"][col.replace("_pre", "_untrimmed")] = 100 * (g / g0 - 1)
    return m


def gain_table(bench):
    """Measured gain beside the log-law fit and the operating-point hand analysis."""
    def f(v, p=2):
        return "-" if v is None or v != v else f"{v:.{p}f}"
    names = {"td": "in loop", "notd": "bypassed", "cut": "cut to 1 stage"}
    lines = ["## Gain: measured, log-law fit, hand analysis\n",
             "| layout | corner | T_d chain | gain_ss | gain_fit = 2 tau/T_off | tau_fit_ps | t_off_ps "
             "| tau_hand_ps (C/gm + T_d) | gain_hand | range_ps (>= : sweep edge) | offset_ps (systematic) "
             "| repeat_delta_ps | i_avg_ua | failures |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for tag, rows in bench.items():
        for r in rows:
            if "gain_ss" not in r:
                continue
            fit = None
            if r.get("tau_fit_ps") and r.get("t_off_fit_ps"):
                fit = 2 * r["tau_fit_ps"] / r["t_off_fit_ps"]
            lines.append(f"| {tag} | {r['corner']} | {names.get(r['variant'], r['variant'])} "
                         f"| {f(r['gain_ss'])} | {f(fit)} | {f(r.get('tau_fit_ps'), 1)} | {f(r.get('t_off_ps'), 1)} "
                         f"| {f(r.get('tau_hand_ps'), 1)} | {f(r.get('gain_hand'))} "
                         f"| {'>= ' if r.get('range_at_sweep_edge') else ''}{f(r.get('range_secant_ps'), 1)} "
                         f"| {f(r.get('offset_ps'))} | {f(r.get('repeat_delta_ps'), 3)} "
                         f"| {f(r.get('i_avg_ua'), 0)} | {r.get('failures')} |")
    lines += ["", "## Offset Monte Carlo (RMS about zero holds the row)\n",
              "| layout | corner | variant | n | mean_ps | sigma_ps (95 %) | rms_ps |", "|---|---|---|---|---|---|---|"]
    for tag, rows in bench.items():
        for r in rows:
            if "rms_ps" in r:
                lines.append(f"| {tag} | {r['corner']} | {r['variant']} | {r['n']} | {f(r['mean_ps'])} "
                             f"| {f(r['sigma_ps'])} ({f(r['sigma_lo_ps'])}-{f(r['sigma_hi_ps'])}) | {f(r['rms_ps'])} |")
    return "\n".join(lines) + "\n"


def _ps(v, below=None):
    """A time for the report; a tie point the widest point did not reach reads '< h'."""
    if v is None:
        return f"< {below:.0f}" if below is not None else "-"
    return f"{v:.0f}"


def report(out):
    """Print the spec table and unmet list for a finished build; return CI problems."""
    out = Path(out)
    mfile = out / "measurements.json"
    if not mfile.exists():
        print(f"[egtam] no measurements in {out}: every row is unmeasured, nothing is built")
        return spec.report({}) + ["no build"]
    s = json.loads((out / "summary.json").read_text())
    c = s["blocks"]["ta_core"]
    print(f"[egtam] {s['tile']} ({s['form']} form): DRC {'clean' if c['drc']['clean'] else c['drc']['violations']}, "
          f"LVS {'match' if c['lvs']['match'] else 'MISMATCH'}, extraction R={c['pex']['r']} C={c['pex']['c']}, "
          f"area {s['area']['w_um']:.2f} x {s['area']['h_um']:.2f} um")
    print("[egtam] step times (s): " + ", ".join(f"{k} {v}" for k, v in s["times_s"].items()))
    r = s.get("runtime")
    if r:
        print(f"[egtam] {s['form']} form: {r['wall_s']:.0f} s wall on {r['workers']} workers, "
              f"{r['ngspice_runs']} ngspice runs, {r['ngspice_cpu_s']:.0f} CPU s, "
              f"parallel efficiency {r['efficiency']:.2f}")
    worst = max((abs(p["c_ff"] - p["c_mirror_ff"]) for p in s["mirror_c"]
                 if p["c_ff"] is not None and p["c_mirror_ff"] is not None), default=None)
    print(f"[egtam] mirrored nets: {len(s['mirror_c'])} pairs, largest C difference "
          f"{'-' if worst is None else f'{worst:.3f}'} fF")
    for c in s.get("centring", []):
        print(f"[egtam] centring: ramp cmim side {c['side_um']} um; " + "; ".join(
            f"{k}: T_off {v['t_off_ps']:.0f} ps, tie {_ps(v['tie_ps'], v['t_off_ps'] - (v['margin_tie_ps'] or 0))}, "
            f"plateau centre {_ps(v['centre_ps'])}, cliff {_ps(v['cliff_ps'])}, shift {v['shift_ps']:+.1f}"
            for k, v in c["corners"].items()))
    print(gain_table(s.get("bench", {})))
    return spec.report(json.loads(mfile.read_text()), s, out / "spec_table.md", form=s["form"], build=out)
