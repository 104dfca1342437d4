"""The build: description -> netlists -> layout -> DRC, LVS, extraction -> benches -> spec.

Everything goes into <out>.partial/ and is renamed to <out>/ only when every
sign-off step passed, so a build folder never holds a half-made tile. A bad
description stops before any folder is made.

Figures for the spec table are gathered in measurements.json as
{measure: {column: value}}, columns named <corner>_<pre|post> (spec/table.toml).
"""
import json
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from egtam import description, kit, netlist, spec

ROOT = Path(__file__).resolve().parent.parent


class SignoffError(RuntimeError):
    pass


def area_um2(gds, top):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    box = ly.cell(top).dbbox()
    return box.width() * box.height(), box.width(), box.height()


def measurements(pre, post, area):
    """The spec table's figures from the bench results (bench.run_all dicts)."""
    m = {"gain": {}, "range_ps": {}, "offset_sigma_ps": {}, "i_avg_ua": {},
         "area_um2": {"layout": area}, "gain_err_after_trim_pct": {}}
    for tag, res in (("pre", pre), ("post", post)):
        for ck, variants in res["corners"].items():
            for v, b in variants.items():
                col = f"{ck}_{tag}" + ("" if v == "td" else f"_{v}")
                s = b.get("sweep", {})
                # A transfer that is not monotonic or fires twice has no gain to speak of.
                ok = s.get("clean")
                m["gain"][col] = s.get("gain_ss") if ok else float("nan")
                m["range_ps"][col] = s.get("range_secant_ps") if ok else float("nan")
                if "current" in b:
                    m["i_avg_ua"][col] = b["current"].get("i_avg_ua")
        for v, o in res.get("offset_mc", {}).items():
            m["offset_sigma_ps"][f"tt_27_{tag}" + ("" if v == "td" else f"_{v}")] = o.get("sigma_ps")
    # No trim exists yet: print the untrimmed spread about the typical gain as
    # information; the binding columns stay unmeasured until trim lands.
    g0 = m["gain"].get("tt_27_pre")
    for col, g in list(m["gain"].items()):
        if col.endswith("_pre") and g0 and g == g:
            m["gain_err_after_trim_pct"][col.replace("_pre", "_untrimmed")] = 100 * (g / g0 - 1)
    return m


def _step(log, name, fn, *a, **kw):
    t0 = time.monotonic()
    out = fn(*a, **kw)
    log[name] = round(time.monotonic() - t0, 1)
    print(f"[egtam] {name}: {log[name]} s", flush=True)
    return out


def build(desc_path, out=None, workers=None, short=True):
    from egtam import tiler
    from egtam.bench import core as bench, mismatch
    from egtam.signoff import drc, lvs, pex

    desc = description.load(desc_path)          # raises before anything is written
    kit.root()                                   # nokit before anything is written
    name = desc["tile"]["name"]
    out = Path(out or ROOT / "build" / name)
    part = out.with_name(out.name + ".partial")
    shutil.rmtree(part, ignore_errors=True)
    part.mkdir(parents=True)
    workers = max(1, workers or 2)
    times = {}

    core = netlist.ta_core(desc)
    notd = netlist.ta_core(desc, bypass_td=True)
    (part / f"{notd.name}.spice").write_text(netlist.write(notd, "spice"))
    gds = _step(times, "layout", tiler.build_layout, desc_path, part)
    spice, cdl = part / f"{name}.spice", part / f"{name}.cdl"

    # DRC on one core while the other cores run the pre-layout benches.
    with ThreadPoolExecutor(3) as ex:
        f_drc = ex.submit(_step, times, "drc", drc.run, gds, name, part / "drc")
        f_lvs = ex.submit(_step, times, "lvs", lvs.run, gds, cdl, name, part / "lvs")
        # Full form: the offset budget too, mismatch on the latch NANDs alone and on
        # the T_d chains alone (the short form keeps the whole-core Monte Carlo).
        split = None if short else mismatch.split(spice, name, part / "mc_split",
                                                  {g: mismatch.GROUPS[g] for g in ("nand", "tdchain")})
        pre = _step(times, "bench_pre", bench.run_all,
                    {"td": spice, "notd": part / f"{notd.name}.spice"},
                    {"td": name, "notd": notd.name}, part / "bench_pre",
                    workers=max(1, workers - 1), short=short, desc=desc, mc_extra=split)
        d, l = f_drc.result(), f_lvs.result()
    pex_net, counts = _step(times, "pex", pex.extract, gds, name, netlist.TOP_PINS, part / "pex")
    post = _step(times, "bench_post", bench.run_all, {"td": pex_net}, {"td": f"{name}_pex"},
                 part / "bench_post", workers=workers, short=short, corners=["tt_27"],
                 mc_variants=())
    a_um2, w_um, h_um = area_um2(gds, name)
    m = measurements(pre, post, a_um2)
    summary = dict(tile=name, form="short" if short else "full", times_s=times,
                   drc=dict(clean=d.clean, violations=d.violations),
                   lvs=dict(match=l.match, summary=l.summary),
                   pex=counts, area=dict(um2=a_um2, w_um=w_um, h_um=h_um),
                   devices=netlist.device_count(core), measurements=m,
                   bench=dict(pre=pre["summary"], post=post["summary"]))
    (part / "measurements.json").write_text(json.dumps(m, indent=1))
    (part / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    problems = []
    if not d.clean:
        problems.append(d.summary())
    if not l.match:
        problems.append(f"LVS: {l.summary}")
    shutil.rmtree(out, ignore_errors=True)
    if problems:
        failed = out.with_name(out.name + ".failed")
        shutil.rmtree(failed, ignore_errors=True)
        part.rename(failed)
        raise SignoffError(f"{name}: sign-off failed, outputs kept in {failed}:\n  " + "\n  ".join(problems))
    part.rename(out)
    return summary


def gain_table(bench):
    """Measured gain beside the log-law fit and the operating-point hand analysis."""
    def f(v, p=2):
        return "-" if v is None or v != v else f"{v:.{p}f}"
    lines = ["## Gain: measured, log-law fit, hand analysis\n",
             "| layout | corner | T_d chain | gain_ss | gain_fit = 2 tau/T_off | tau_fit_ps | t_off_ps "
             "| tau_hand_ps (C/gm + T_d) | gain_hand | range_ps (>= : sweep edge) | offset_ps (systematic) "
             "| i_avg_ua |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for tag, rows in bench.items():
        for r in rows:
            if "gain_ss" not in r:
                continue
            t_off = r.get("t_off_direct_ps")
            fit = None
            if r.get("tau_fit_ps") and r.get("t_off_fit_ps"):
                fit = 2 * r["tau_fit_ps"] / r["t_off_fit_ps"]
            lines.append(f"| {tag} | {r['corner']} | {'bypassed' if r['variant'] == 'notd' else 'in loop'} "
                         f"| {f(r['gain_ss'])} | {f(fit)} | {f(r.get('tau_fit_ps'), 1)} | {f(t_off, 1)} "
                         f"| {f(r.get('tau_hand_ps'), 1)} | {f(r.get('gain_hand'))} "
                         f"| {'>= ' if r.get('range_at_sweep_edge') else ''}{f(r.get('range_secant_ps'), 1)} "
                         f"| {f(r.get('offset_ps'))} | {f(r.get('i_avg_ua'), 0)} |")
    return "\n".join(lines) + "\n"


def report(out):
    """Print the spec table and unmet list for a finished build; return CI problems."""
    out = Path(out)
    mfile = out / "measurements.json"
    if not mfile.exists():
        print(f"[egtam] no measurements in {out}: every row is unmeasured")
        return spec.report({}, None) or ["no build"]
    s = json.loads((out / "summary.json").read_text())
    print(f"[egtam] {s['tile']} ({s['form']} form): DRC {'clean' if s['drc']['clean'] else s['drc']['violations']}, "
          f"LVS {'match' if s['lvs']['match'] else 'MISMATCH'}, extraction R={s['pex']['r']} C={s['pex']['c']}, "
          f"area {s['area']['w_um']:.2f} x {s['area']['h_um']:.2f} um")
    print("[egtam] step times (s): " + ", ".join(f"{k} {v}" for k, v in s["times_s"].items()))
    print(gain_table(s.get("bench", {})))
    return spec.report(json.loads(mfile.read_text()), out / "spec_table.md")
