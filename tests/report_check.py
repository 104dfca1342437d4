"""The characterisation report read back against the build it was written from.

    python3 tests/report_check.py BUILD REPORT.md

Every table of the report (egtam/report.py) is parsed by its header names and
each cell held to the build's own results (summary.json, measurements.json,
the core's pre- and post-layout results.json), read here by their own paths,
not through report.py: a figure must lie within half a unit of its last
printed digit of the build's value (a value on the half unit as Python prints
it, half to even), a text must be the build's. A table,
column, row or line this check cannot find or parse is a miss, as is one it
does not know; a source it cannot read makes the whole check one miss.
"""
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


@dataclass(frozen=True)
class Fig:
    """A figure as the report must print it: `p` decimals, or `sig`
    significant digits; `none` where the build has none, `nan` where it failed."""
    value: object
    p: int = None
    sig: int = None
    none: str = "-"
    nan: str = "-"

    def half_unit(self):
        if self.p is not None:
            return 0.5 * 10.0 ** -self.p
        v = abs(self.value)
        return 0.5 * 10.0 ** (math.floor(math.log10(v)) - self.sig + 1) if v else 1e-12

    def misread(self, s):
        """Why the printed `s` is not this figure (None: it is)."""
        v = self.value
        if v is None or (isinstance(v, float) and math.isnan(v)):
            want = self.none if v is None else self.nan
            return None if s == want else f"'{s}' where the build has {v} ('{want}')"
        try:
            x = float(s)
        except ValueError:
            return f"'{s}' where the build has {v!r}"
        d, h = abs(x - v), self.half_unit()
        # a build value on the half unit (1650.5 s of CPU) has two neighbours half a unit off:
        # only the one Python prints (half to even) is it
        if d < h * (1 - 1e-9) or (d <= h * (1 + 1e-9) and x == self.printed()):
            return None
        return f"{s} where the build has {v:.6g}"

    def printed(self):
        v = self.value
        return float(f"{v:.{self.p}f}") if self.p is not None else float(f"{v:.{self.sig - 1}e}")


def misread(got, parts):
    """Why the cell or line `got` is not `parts` (literal strings and Figs in order)."""
    parts = parts if isinstance(parts, (tuple, list)) else (parts,)
    rx = "".join(f"({NUM}|{re.escape(p.none)}|{re.escape(p.nan)})" if isinstance(p, Fig)
                 else re.escape(str(p)) for p in parts)
    m = re.fullmatch(rx, got.strip())
    if not m:
        shape = "".join("<figure>" if isinstance(p, Fig) else str(p) for p in parts)
        return f"'{got.strip()}' is not '{shape}'"
    for s, fig in zip(m.groups(), [p for p in parts if isinstance(p, Fig)]):
        if (why := fig.misread(s)):
            return why
    return None


# ---------------------------------------------------------------- the markdown
@dataclass
class Table:
    heading: str
    head: list
    rows: list
    at: list            # each row's line, counted from 0


def cells(line):
    """A table line's cells; a cell may hold '|' not set off by spaces (|x| <= 10)."""
    return [c.strip() for c in line.strip()[1:-1].split(" | ")]


def tables(md):
    """{(heading, n): Table}: the n-th table under each heading; and the lines
    that look like a table and are not one."""
    out, bad, heading, cur = {}, [], "", None
    lines = md.splitlines()
    for i, line in enumerate(lines):
        if not line.startswith("|"):
            heading, cur = (line.strip() if line.startswith("#") else heading), None
            continue
        if cur is None:
            sep = lines[i + 1] if i + 1 < len(lines) else ""
            if not re.fullmatch(r"\|(?:-+\|)+", sep.strip()):
                bad.append(f"under '{heading}': a table without its header rule: '{line}'")
            n = sum(1 for h, _ in out if h == heading)
            cur = out[(heading, n)] = Table(heading, cells(line), [], [])
        elif not re.fullmatch(r"\|(?:-+\|)+", line.strip()):
            cur.rows.append(cells(line))
            cur.at.append(i)
    return out, bad


def compare(name, tab, cols, keys, want):
    """The table `tab` against the rows `want` ({column: parts}), rows found by the `keys` columns."""
    if sorted(tab.head) != sorted(cols):
        return [f"{name}: columns {tab.head}, the check expects {cols}"]
    out, got = [], {}
    for r in tab.rows:
        if len(r) != len(tab.head):
            out.append(f"{name}: a row of {len(r)} cells under {len(tab.head)} columns: {' | '.join(r)}")
            continue
        d = dict(zip(tab.head, r))
        k = tuple(d[c] for c in keys)
        out += [f"{name}: row {k} twice"] if k in got else []
        got[k] = d
    for w in want:
        k = tuple(str(w[c]) for c in keys)
        if k not in got:
            out.append(f"{name}: no row {k}")
            continue
        d = got.pop(k)
        out += [f"{name}, {'/'.join(k)}, {c}: {why}" for c in cols if (why := misread(d[c], w[c]))]
    return out + [f"{name}: row {k}, which the build does not have" for k in got]


def line_misses(md, key, parts):
    """The one line that starts with `key` (a regular expression) against `parts`."""
    found = [ln for ln in md.splitlines() if re.match(key, ln)]
    if len(found) != 1:
        return [f"line '{key}...': found {len(found)} times, expected once"]
    why = misread(found[0], parts)
    return [f"line '{key}...': {why}"] if why else []


def joined(groups, sep):
    """The parts of `groups` (each a tuple of parts) with `sep` between them."""
    out = []
    for i, g in enumerate(groups):
        out += ([sep] if i else []) + list(g)
    return tuple(out)


# ---------------------------------------------------------------- the build's own figures, table by table
def load(build):
    build = Path(build)
    s = json.loads((build / "summary.json").read_text())
    core = build / "ta_core"
    pre = json.loads((core / "bench_pre" / "results.json").read_text())
    post = json.loads((core / s["blocks"]["ta_core"]["layout_dir"] / "bench_post" / "results.json").read_text())
    return s, pre, post, json.loads((build / "measurements.json").read_text())


def sweep_cell(b):
    """A variant's gain, or the kind of its failure and their count."""
    s = (b or {}).get("sweep")
    if not s:
        return "-"
    if s.get("clean"):
        return Fig(s.get("gain_ss"), 2)
    fails = s.get("failures", [])
    said = " ".join(fails)
    kind = next((k for w, k in (("ring", "rings"), ("edges", "fires twice"), ("monotonic", "not monotonic"))
                 if w in said), "fails")
    return (kind, " (", Fig(len(fails), 0), ")")


CORNER_COLS = ["corner", "gain (chain in loop)", "bypassed", "range_ps (secant)", "range_ps (local)", "t_off_ps",
               "offset of the sweep (ps)", "repeat Δ (ps)", "i_avg_ua", "clean"]


def corner_rows(res, names):
    from egtam.bench.core import range_at_edge
    rows = []
    for c in names:
        td = res["corners"][c]["td"]
        s = td["sweep"]
        r = s.get("range_secant_ps")
        rows.append({"corner": c, "gain (chain in loop)": sweep_cell(td),
                     "bypassed": sweep_cell(res["corners"][c].get("notd")),
                     "range_ps (secant)": "-" if r is None else (">= " if range_at_edge(s) else "", Fig(r, 1)),
                     "range_ps (local)": Fig(s.get("range_local_ps"), 1), "t_off_ps": Fig(s.get("t_off_ps"), 1),
                     "offset of the sweep (ps)": Fig(s.get("offset_ps"), 2),
                     "repeat Δ (ps)": Fig(s.get("repeat_delta_ps"), 3),
                     "i_avg_ua": Fig(td.get("current", {}).get("i_avg_ua"), 1),
                     "clean": "yes" if s.get("clean") else "NO"})
    return CORNER_COLS, ["corner"], rows


def measured_gain(s):
    return s.get("gain_ss") if s.get("clean") else None


def paper_pct(td):
    g, gp = measured_gain(td["sweep"]), td.get("hand", {}).get("gain_paper")
    return 100 * (gp / g - 1) if g and gp else None


def hand_rows(res, names):
    rows = []
    for c in names:
        td = res["corners"][c]["td"]
        s, h = td["sweep"], td.get("hand", {})
        fx, fr = s.get("fit_t_off_measured", {}), s.get("fit", {})
        rows.append({"corner": c, "gm_us": Fig(h.get("gm_us"), 0), "c_ff": Fig(h.get("c_ff"), 0),
                     "C/gm (ps)": Fig(h.get("tau0_ps"), 0), "A_c chain": Fig(h.get("a_c"), 1),
                     "T_d (ps)": Fig(h.get("t_d_ps"), 0), "tau_hand_ps = C/gm + T_d": Fig(h.get("tau_paper_ps"), 0),
                     "tau_fit_ps (T_off measured)": Fig(fx.get("tau_ps"), 0),
                     "fit rms residual (ps)": Fig(fx.get("rms_residual_ps"), 2),
                     "tau / T_off fit free (ps)": (Fig(fr.get("tau_ps"), 0), " / ", Fig(fr.get("t_off_ps"), 0)),
                     "t_off_ps": Fig(s.get("t_off_ps"), 0), "gain paper 2 tau_hand/T_off": Fig(h.get("gain_paper"), 2),
                     "gain measured": Fig(measured_gain(s), 2), "paper residual %": Fig(paper_pct(td), 1)})
    return list(rows[0]) if rows else ["corner"], ["corner"], rows


def mv_per_ps(d, k):
    return None if d.get(k) is None else 1e3 * d[k]


def model_rows(res, names):
    rows = []
    for c in names:
        s = res["corners"][c]["td"]["sweep"]
        v, mdl = s.get("model_verdict") or {}, s.get("model") or {}
        l1, l2, ef = mdl.get("latch1") or {}, mdl.get("latch2") or {}, mdl.get("effective") or {}
        rows.append({"corner": c, "k_f (mV/ps): open-loop fall": Fig(mv_per_ps(l1, "k_f_v_per_ps"), 2),
                     "k_f eff: dV_min/dh": Fig(mv_per_ps(ef, "k_f_v_per_ps"), 2), "tau_r (ps)": Fig(l1.get("tau_r_ps"), 0),
                     "k_r (mV/ps): (VDD - V_min)/tau_r": Fig(mv_per_ps(l1, "k_r_v_per_ps"), 2),
                     "k_r eff: dV_min/dd": Fig(mv_per_ps(ef, "k_r_v_per_ps"), 2), "dip to (V)": Fig(l1.get("v_min_v"), 3),
                     "gain model 1 + 2 k_f/k_r (latch 1)": Fig(v.get("gain_model"), 2), "latch 2": Fig(l2.get("gain"), 2),
                     "gain measured": Fig(v.get("gain_measured"), 2), "residual %": Fig(v.get("residual_pct"), 1),
                     "tie_ps": Fig(v.get("tie_ps"), 0), "t_off_ps": Fig(v.get("t_off_ps"), 0),
                     "cliff_ps": Fig(v.get("cliff_ps"), 0), "T_off on the plateau": "yes" if v.get("on_plateau") else "NO"})
    return list(rows[0]) if rows else ["corner"], ["corner"], rows


MC_COLS = ["layout", "corner", "mismatch on", "n", "mean_ps (95 %)", "sigma_ps (95 %)",
           "RMS about zero, ps (95 %)", "lost seeds"]


def mc_rows(sets):
    """sets: [(layout, {variant: {corner: statistics}})]"""
    def ci(o, k):
        return (Fig(o.get(f"{k}_ps"), 2), " (", Fig(o.get(f"{k}_lo_ps"), 2), " – ", Fig(o.get(f"{k}_hi_ps"), 2), ")")
    rows = [{"layout": tag, "corner": c, "mismatch on": v, "n": Fig(o.get("n"), 0), "mean_ps (95 %)": ci(o, "mean"),
             "sigma_ps (95 %)": ci(o, "sigma"), "RMS about zero, ps (95 %)": ci(o, "rms"),
             "lost seeds": Fig(o.get("lost", 0), 0)}
            for tag, by_v in sets for v, by_c in by_v.items() for c, o in by_c.items()]
    return MC_COLS, ["layout", "corner", "mismatch on"], rows


def trim_rows(tr):
    rows = []
    for c, ch in tr["chosen"].items():
        k, pts = ch["code"], tr["sweeps"][c]
        if k is None:
            rows.append({"corner": c, "code": "none", "gain": "-", "error (%)": "-", "gain at code - 1 / + 1": "-"})
            continue
        side = [Fig(pts[j].get("gain") if 0 <= j < len(pts) else None, 2) for j in (k - 1, k + 1)]
        rows.append({"corner": c, "code": str(k), "gain": Fig(ch["gain"], 2), "error (%)": Fig(ch["err_pct"], 1),
                     "gain at code - 1 / + 1": (side[0], " / ", side[1])})
    return ["corner", "code", "gain", "error (%)", "gain at code - 1 / + 1"], ["corner"], rows


def cell_rows(cells):
    """A block's cells signed off alone: sizes, fingers, each term (a term not run: '-'), the verdict."""
    rows = []
    for name, r in cells.items():
        ran = {t: not (r.get("layout_error") or r[t].get("not_run")) for t in ("drc", "lvs", "pex")}
        viol = r["drc"].get("violations") or {}
        drc = "clean" if r["drc"].get("clean") else ", ".join(f"{k}: {n}" for k, n in viol.items()) or "no verdict"
        sizes = ", ".join(f"{k} {v:g}" for k, v in r.get("params", {}).items() if v is not None) or "-"
        rows.append({"cell": name, "kind": str(r.get("kind")), "sizes (um)": sizes,
                     "fingers": Fig(r.get("fingers") or None, 0), "DRC": drc if ran["drc"] else "-",
                     "LVS": ("match" if r["lvs"].get("match") else "MISMATCH") if ran["lvs"] else "-",
                     "R": Fig(r["pex"].get("r"), 0, none="None") if ran["pex"] else "-",
                     "C": Fig(r["pex"].get("c"), 0, none="None") if ran["pex"] else "-",
                     "signed off": "yes" if r.get("signed_off") else "NO: " + "; ".join(r.get("reasons", []))})
    return ["cell", "kind", "sizes (um)", "fingers", "DRC", "LVS", "R", "C", "signed off"], ["cell"], rows


def starve_rows(cur):
    """The starve current per code, one column per corner and layout (and the rppd's corners at tt/27)."""
    cols = [(f"{c} {tag}", i) for tag in ("pre", "post") for c, i in cur[tag].items()]
    cols += [(f"tt_27 {r}", i) for r, i in cur["res_tt_27"].items()]
    n = max(len(i or []) for _, i in cols)
    rows = [{"code": str(k), **{name: Fig(i[k] if i and k < len(i) else None, 0) for name, i in cols}}
            for k in range(n)]
    return ["code"] + [name for name, _ in cols], ["code"], rows


def passes(kind, lim, v):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return False
    return {"min": v >= lim, "max": v <= lim, "max_abs": abs(v) <= lim}[kind]


def worst_col(kind, cols):
    """The column nearest to failing: one without a figure first, then the row's extreme."""
    bad = [c for c, v in cols.items() if v is None or (isinstance(v, float) and math.isnan(v))]
    if bad or not cols:
        return bad[0] if bad else None
    how = {"min": lambda c: -cols[c], "max": lambda c: cols[c], "max_abs": lambda c: abs(cols[c])}[kind]
    return max(cols, key=how)


def spec_rows(rows, m, form, blocked):
    """The specification table's rows of one block, from measurements.json and spec/table.toml."""
    from egtam import spec

    def g(v):
        return Fig(v, sig=3, none="not measured", nan="failed")
    out = []
    for r in rows:
        kind, lim = spec.limit_of(r)
        vals = m.get(r["measure"], {})
        cols = {c: vals.get(c) for c in spec.columns(r, form)}
        extra = [(f"{c}: ", g(v)) for c, v in vals.items() if c not in cols]
        measured = joined([(f"{c}: ", g(v), "" if passes(kind, lim, v) else " (miss)") for c, v in cols.items()], "; ")
        wc = worst_col(kind, cols)
        met = all(passes(kind, lim, v) for v in cols.values())
        sym = {"min": ">=", "max": "<=", "max_abs": "|x| <="}[kind]
        out.append({"block": r["block"], "row": r["id"], "what": r["what"],
                    "the specification": r.get("spec_figure", "none: a design row"),
                    "limit": (f"{sym} ", Fig(lim, sig=6)) + ((" " + r["unit"],) if r.get("unit") else ()),
                    "worst (column)": (g(cols.get(wc)), f" ({wc})"),
                    "measured (column: value)": measured + (("; info ",) + joined(extra, "; ") if extra else ()),
                    "status": "NOT SIGNED OFF" if blocked else "met" if met else "UNMET"})
    return ["block", "row", "what", "the specification", "limit", "worst (column)", "measured (column: value)",
            "status"], ["block", "row"], out


def spread(pairs):
    """'lo % (corner) to hi % (corner)' of the [(corner, value)] that have a value."""
    pairs = [(c, v) for c, v in pairs if v is not None]
    if not pairs:
        return ("-",)
    lo, hi = min(pairs, key=lambda p: p[1]), max(pairs, key=lambda p: p[1])
    return (Fig(lo[1], 1), f" % ({lo[0]}) to ", Fig(hi[1], 1), f" % ({hi[0]})")


def residual_line(pre):
    """The paragraph under the model's table: the spread of its residuals and the paper's, by corner and temperature."""
    model, paper, kf, kr, temps = [], [], [], [], {}
    for crn in pre["config"]["corners"]:
        td = pre["corners"][crn["name"]]["td"]
        s = td["sweep"]
        r = (s.get("model_verdict") or {}).get("residual_pct")
        model.append((crn["name"], r))
        paper.append((crn["name"], paper_pct(td)))
        temps.setdefault(crn["temp_c"], []).extend([] if r is None else [r])
        m = s.get("model") or {}
        l1, ef = m.get("latch1") or {}, m.get("effective") or {}
        for out, k in ((kf, "k_f_v_per_ps"), (kr, "k_r_v_per_ps")):
            if l1.get(k) and ef.get(k):
                out.append((crn["name"], 100 * (l1[k] / ef[k] - 1)))
    by_t = joined([(Fig(t, 0), " °C ", Fig(float(np.mean(v)), 1), " %") for t, v in sorted(temps.items()) if v], ", ")
    return ("Model residual over ", Fig(sum(r is not None for _, r in model), 0), " corners: ", *spread(model),
            "; mean by temperature: ", *by_t, ". Read against the same two factors taken off three head starts "
            "(the effective columns), the waveform's open-loop fall k_f reads ", *spread(kf),
            " and its RC recovery k_r ", *spread(kr),
            ". The paper's 2(C/gm + T_d)/T_off against the measured gain: ", *spread(paper), ".")


def rss_line(pre):
    """The offset budget's root sum of squares per corner beside the sigma with every group at once."""
    sig = {}
    for by_c in pre["offset_split"].values():
        for c, o in by_c.items():
            sig.setdefault(c, []).extend([] if o.get("sigma_ps") is None else [o["sigma_ps"]])
    return ("Root sum of squares of the groups: ", *joined(
        [(f"{c} ", Fig(float(np.sqrt(np.sum(np.square(v)))), 2), " ps against ",
          Fig(pre["offset_mc"]["td"].get(c, {}).get("sigma_ps"), 2), " ps all at once") for c, v in sig.items() if v],
        ", "), ".")


def layout_line(sb):
    core = sb["cells"][next(iter(sb["cells"]))]
    a, pex = sb["area"], core["pex"]
    return ("Layout ", Fig(a["w_um"], 2), " x ", Fig(a["h_um"], 2), " µm = ", Fig(a["um2"], 0), " µm²; DRC ",
            "clean" if core["drc"]["clean"] else str(core["drc"]["violations"]),
            f"; LVS {'match' if core['lvs']['match'] else 'MISMATCH'}; extraction ", Fig(pex["r"], 0), " R, ",
            Fig(pex["c"], 0), f" C; devices {sb['devices']}.")


def runtime_line(s):
    r = s["runtime"]
    return (Fig(r["wall_s"] / 60, 1), " min wall on ", Fig(r["workers"], 0), " workers; ", Fig(r["ngspice_runs"], 0),
            " ngspice runs, ", Fig(r["ngspice_cpu_s"], 0), " CPU s; parallel efficiency ", Fig(r["efficiency"], 2),
            " (ngspice CPU / (wall x workers))")


def trim_lines(tr):
    """The code table's caption (the target) and the codes unclean anywhere."""
    bad = {}
    for c, pts in tr["sweeps"].items():
        for k, p in enumerate(pts):
            bad.setdefault(k, []).extend([] if p.get("clean") else [c])
    bad = joined([(f"{k} at {', '.join(cs)}",) for k, cs in sorted(bad.items()) if cs], "; ") or ("none",)
    return {r"trim code per corner \(": ("trim code per corner (target gain ", Fig(tr["target"], sig=6),
                                         ", +-10 %; codes unclean anywhere are never picked):"),
            "codes unclean somewhere: ": ("codes unclean somewhere: ", *bad)}


def expected_tables(s, pre, post, m):
    """{(heading, n): (what, columns, key columns, rows)}: every table the report must hold."""
    from egtam import spec
    sb = s["blocks"]["ta_core"]
    main = [c["name"] for c in pre["config"]["corners"]]
    supply = [c["name"] for c in pre["config"].get("supply", [])]
    rows, blocked = spec.load_table(), spec.unsigned_blocks(s)
    want = {(f"### Block {b}", 0): (f"specification, block {b}",
                                    *spec_rows([r for r in rows if r["block"] == b], m, s["form"], blocked.get(b)))
            for b in dict.fromkeys(list(s["blocks"]) + [r["block"] for r in rows])
            if any(r["block"] == b for r in rows)}
    if sb.get("trim"):
        want[("## Trim: the code each corner takes", 0)] = ("trim code", *trim_rows(sb["trim"]))
    post_h = "## Post-layout (Magic R+C extraction" + ("; the core as laid out: untrimmed" if sb.get("trim") else "") + ")"
    want[("## Every corner, pre-layout", 0)] = ("pre-layout corners", *corner_rows(pre, main))
    want[(post_h, 0)] = ("post-layout corners", *corner_rows(post, list(post["corners"])))
    if supply:
        want[("## Supply", 0)] = ("supply corners", *corner_rows(pre, supply))
    mc = "## Offset (Monte Carlo, fixed seeds)"
    want[(mc, 0)] = ("Monte Carlo", *mc_rows([("pre", pre["offset_mc"]), ("post", post["offset_mc"])]))
    if pre.get("offset_split"):
        want[(mc, 1)] = ("offset budget", *mc_rows([("pre", pre["offset_split"])]))
    want[("## Hand analysis: the paper's law", 0)] = ("hand analysis", *hand_rows(pre, main + supply))
    want[("## The design's own large-signal model", 0)] = ("model, pre-layout", *model_rows(pre, main))
    want[("## The design's own large-signal model", 1)] = ("model, post-layout", *model_rows(post, list(post["corners"])))
    for b, bs in s["blocks"].items():
        if b != "ta_core":
            want[(f"## Block {b}", 0)] = (f"cells of block {b}", *cell_rows(bs.get("cells") or {}))
        if bs.get("starve_ua"):
            want[(f"## Block {b}", 1)] = (f"starve current, block {b}", *starve_rows(bs["starve_ua"]))
    steps = [{"step (overlapping: the sum exceeds the wall)": k, "s": Fig(v, 1)} for k, v in s["times_s"].items()]
    want[("## Run time", 0)] = ("run time", ["step (overlapping: the sum exceeds the wall)", "s"],
                                ["step (overlapping: the sum exceeds the wall)"], steps)
    return want


def expected_lines(s, pre):
    """{start of a line (regular expression): parts}: the figures the report prints outside its tables."""
    sb = s["blocks"]["ta_core"]
    want = {"Layout ": layout_line(sb), "Model residual over ": residual_line(pre),
            r"[\d.]+ min wall on ": runtime_line(s)}
    if pre.get("offset_split"):
        want["Root sum of squares of the groups: "] = rss_line(pre)
    if sb.get("trim"):
        want.update(trim_lines(sb["trim"]))
    for b, bs in s["blocks"].items():
        for tag, v in (bs.get("spread_pct") or {}).items():
            want[rf"spread over the {tag}-layout corners \("] = (
                f"spread over the {tag}-layout corners (largest / smallest - 1), per code: ",
                *joined([(Fig(x, sig=6), " %") for x in v], ", "))
    return want


def head_misses(md, s):
    """The head names the build's tile, form, design and commit."""
    if not s.get("commit") or not s.get("design"):
        return ["the build recorded no commit or no design: the report cannot name them"]
    want = [f"# {s['tile']}: characterisation ({s['form']} form)\n", f" from a {s['form']}-form build of {s['design']} ",
            f" at commit {s['commit']}. "]
    return [f"head: no '{w.strip()}'" for w in want if w not in md]


def misses(build, md):
    """Every figure of the report `md` that is not the build's, and every table or line not found."""
    try:
        s, pre, post, m = load(build)
        want, lines = expected_tables(s, pre, post, m), expected_lines(s, pre)
    except (OSError, ValueError, KeyError, TypeError, IndexError, AttributeError) as e:
        return [f"the build {build} cannot be read back: {type(e).__name__}: {e}"]
    found, out = tables(md)
    out += head_misses(md, s)
    for k, (what, cols, keys, rows) in want.items():
        out += compare(f"{what} ('{k[0]}')", found[k], cols, keys, rows) if k in found else \
            [f"{what}: no table {k[1] + 1} under '{k[0]}'"]
    out += [f"a table the check does not know: {k[1] + 1} under '{k[0]}': {found[k].head}" for k in found if k not in want]
    for key, parts in lines.items():
        out += line_misses(md, key, parts)
    return out


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 tests/report_check.py BUILD REPORT.md")
    md = Path(argv[1])
    out = misses(argv[0], md.read_text()) if md.is_file() else [f"no report {md}"]
    for x in out:
        print(f"[report check] {x}")
    print(f"[report check] {md}: {'every figure read back' if not out else f'{len(out)} misses'}")
    return 1 if out else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
