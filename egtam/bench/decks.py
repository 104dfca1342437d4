"""Decks from the templates in benches/: stimulus, corner and DUT filled in.

Stimulus is a train of edge pairs: event k raises A at t_k and B at t_k + T_in[k],
then drops both half a period later so the latches reset before the next pair.
One transient then holds a whole sweep, as a chip measurement would.
"""
from pathlib import Path
from string import Template

BENCHES = Path(__file__).resolve().parents[2] / "benches"

# Short-form corners: typical and the two extremes of the specification's range.
CORNERS = {
    "tt_27": dict(mos="mos_tt", temp_c=27, cap="cap_typ"),
    "ff_m40": dict(mos="mos_ff", temp_c=-40, cap="cap_bcs"),
    "ss_125": dict(mos="mos_ss", temp_c=125, cap="cap_wcs"),
}


# The cap corner that goes with each MOS corner (the specification's extremes pair
# fast devices with the smallest cmim, slow with the largest).
CAP_OF = {"tt": "cap_typ", "ff": "cap_bcs", "ss": "cap_wcs", "sf": "cap_typ", "fs": "cap_typ"}
VDD_V = 1.2
# The rppd of the starve bias at its typical sheet resistance at every corner:
# the specification pairs MOS, cap, temperature and supply, not the resistor;
# its spread moves the starve current like a MOS corner does, and the trim
# code, found per chip, takes it up (the trim block reports it, egtam.blocks.trim).
RES = "res_typ"


def corner_name(mos, temp_c, cap, vdd=VDD_V):
    """tt_27, ff_m40; a cap corner other than the MOS corner's own adds _bcs /
    _wcs / _typ, a supply other than 1.2 V adds _1v08 (tt_27_wcs, ff_m40_1v32)."""
    m = mos.replace("mos_", "")
    name = f"{m}_{temp_c:g}".replace("-", "m")
    if cap != CAP_OF[m]:
        name += "_" + cap.replace("cap_", "")
    if abs(vdd - VDD_V) > 1e-9:
        name += f"_{vdd:.2f}".replace(".", "v")
    return name


def corner(spec):
    """A corner by name ('tt_27'), as 'mos/temp[/cap[/vdd]]' ('sf/-40',
    'tt/27/cap_wcs', 'ff/-40/cap_bcs/1.32') or as a dict(mos, temp_c, cap[, vdd]).
    The cap corner defaults to the MOS corner's (CAP_OF), the supply to 1.2 V."""
    if isinstance(spec, str):
        if spec in CORNERS:
            return dict(name=spec, vdd=VDD_V, **CORNERS[spec])
        parts = spec.split("/")
        if len(parts) < 2 or parts[0] not in CAP_OF:
            raise ValueError(f"corner '{spec}': expected mos/temp[/cap[/vdd]] with mos one of "
                             f"{', '.join(CAP_OF)}")
        mos, t = parts[0], float(parts[1])
        cap = parts[2] if len(parts) > 2 else CAP_OF[mos]
        vdd = float(parts[3]) if len(parts) > 3 else VDD_V
        return dict(name=corner_name(mos, t, cap, vdd), mos=f"mos_{mos}", temp_c=t, cap=cap, vdd=vdd)
    c = dict(spec)
    c.setdefault("vdd", VDD_V)
    c.setdefault("name", corner_name(c["mos"], c["temp_c"], c["cap"], c["vdd"]))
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
               tmax_ps=2.0, title="", mismatch=False, high_ns=None):
    """The inputs swing to the corner's supply, as the logic that drives them would."""
    vdd = crn.get("vdd", VDD_V)
    pa, pb, starts = edge_pairs(t_in_ps, period_ns, vdd=vdd, high_ns=high_ns)
    sfx = "_mismatch" if mismatch else ""
    text = fill("sweep.cir", title=title or f"{top} {crn['name']}",
                mos=crn["mos"] + sfx, cap=crn["cap"] + sfx, res=RES + sfx, dut=dut, top=top,
                temp_c=crn["temp_c"], vdd_v=vdd, pwl_a=pa, pwl_b=pb,
                seed_option=f"seed={seed}" if seed is not None else "",
                tstep_ps=1, tstop_ns=f"{starts[-1] * 1e9 + period_ns:.4f}",
                tmax_ps=tmax_ps, wave_file=wave_file, probes=" ".join(probes), extra="")
    return text, starts


def current_deck(dut, top, crn, period_ns=20.0, periods=3, t_in_ps=10.0, tmax_ps=5.0):
    vdd = crn.get("vdd", VDD_V)
    t0 = 1.0
    pa, pb, starts = edge_pairs([t_in_ps] * periods, period_ns, t0_ns=t0, vdd=vdd)
    tstop = t0 + periods * period_ns
    return fill("current.cir", title=f"{top} {crn['name']}", period_ns=period_ns,
                mos=crn["mos"], cap=crn["cap"], res=RES, dut=dut, top=top, temp_c=crn["temp_c"],
                vdd_v=vdd, pwl_a=pa, pwl_b=pb, tstep_ps=1, tstop_ns=f"{tstop:.4f}",
                tmax_ps=tmax_ps, t_from_ns=f"{t0 + period_ns:.4f}",
                t_static_from_ns=f"{t0 * 0.3:.4f}", t_static_to_ns=f"{t0 * 0.9:.4f}")
