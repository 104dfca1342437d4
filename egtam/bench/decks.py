"""Decks from the templates in benches/: stimulus, corner and DUT filled in.

Stimulus is a train of edge pairs: event k raises A at t_k and B at t_k + T_in[k],
then drops both half a period later so the latches reset before the next pair.
One transient then holds a whole sweep, as a chip measurement would.
"""
from pathlib import Path
from string import Template

BENCHES = Path(__file__).resolve().parents[2] / "benches"

# Short-form corners: typical and the two extremes of the brief's range.
CORNERS = {
    "tt_27": dict(mos="mos_tt", temp_c=27, cap="cap_typ"),
    "ff_m40": dict(mos="mos_ff", temp_c=-40, cap="cap_bcs"),
    "ss_125": dict(mos="mos_ss", temp_c=125, cap="cap_wcs"),
}


def corner(spec):
    """A corner by name ('tt_27') or as a dict(mos, temp_c, cap)."""
    if isinstance(spec, str):
        if spec in CORNERS:
            return dict(name=spec, **CORNERS[spec])
        mos, t, cap = spec.split("/")          # e.g. "sf/85/cap_typ"
        return dict(name=f"{mos}_{t}".replace("-", "m"), mos=f"mos_{mos}",
                    temp_c=float(t), cap=cap)
    c = dict(spec)
    c.setdefault("name", f"{c['mos'].replace('mos_', '')}_{c['temp_c']}".replace("-", "m"))
    return c


def template(name):
    return Template((BENCHES / name).read_text())


def edge_pairs(t_in_ps, period_ns, t0_ns=1.0, tr_ps=20.0, vdd=1.2, high_ns=None):
    """PWL point lists for A and B, and the event start times (s).

    Both inputs stay high for high_ns (default half the period) from the
    earlier edge: long enough for the slowest decision, the rest of the
    period resets the latches."""
    high_s = (period_ns / 2 if high_ns is None else high_ns) * 1e-9
    pa, pb, starts = ["0 0"], ["0 0"], []
    tr = tr_ps * 1e-12
    for k, tin in enumerate(t_in_ps):
        t = (t0_ns + k * period_ns) * 1e-9
        # The earlier edge of the pair at t, the later one T_in after it.
        ta = t + max(0.0, -tin) * 1e-12
        tb = ta + tin * 1e-12
        tf = t + high_s
        starts.append(t)
        for pts, te in ((pa, ta), (pb, tb)):
            pts += [f"{te:.6e} 0", f"{te + tr:.6e} {vdd}", f"{tf:.6e} {vdd}", f"{tf + tr:.6e} 0"]
    return " ".join(pa), " ".join(pb), starts


def fill(tmpl, **kw):
    return template(tmpl).substitute(**kw)


def sweep_deck(dut, top, crn, t_in_ps, period_ns, wave_file, seed=None, probes=(),
               vdd=1.2, tmax_ps=2.0, title="", mismatch=False, high_ns=None):
    pa, pb, starts = edge_pairs(t_in_ps, period_ns, vdd=vdd, high_ns=high_ns)
    sfx = "_mismatch" if mismatch else ""
    text = fill("sweep.cir", title=title or f"{top} {crn['name']}",
                mos=crn["mos"] + sfx, cap=crn["cap"] + sfx, dut=dut, top=top,
                temp_c=crn["temp_c"], vdd_v=vdd, pwl_a=pa, pwl_b=pb,
                seed_option=f"seed={seed}" if seed is not None else "",
                tstep_ps=1, tstop_ns=f"{starts[-1] * 1e9 + period_ns:.4f}",
                tmax_ps=tmax_ps, wave_file=wave_file, probes=" ".join(probes), extra="")
    return text, starts


def current_deck(dut, top, crn, period_ns=20.0, periods=3, t_in_ps=10.0, vdd=1.2, tmax_ps=5.0):
    t0 = 1.0
    pa, pb, starts = edge_pairs([t_in_ps] * periods, period_ns, t0_ns=t0, vdd=vdd)
    tstop = t0 + periods * period_ns
    return fill("current.cir", title=f"{top} {crn['name']}", period_ns=period_ns,
                mos=crn["mos"], cap=crn["cap"], dut=dut, top=top, temp_c=crn["temp_c"],
                vdd_v=vdd, pwl_a=pa, pwl_b=pb, tstep_ps=1, tstop_ns=f"{tstop:.4f}",
                tmax_ps=tmax_ps, t_from_ns=f"{t0 + period_ns:.4f}",
                t_static_from_ns=f"{t0 * 0.3:.4f}", t_static_to_ns=f"{t0 * 0.9:.4f}")
