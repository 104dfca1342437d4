"""The core's own gates beside the spec rows: the layout's symmetry, the
benches' soundness, the chain's part and the centring.

Each is a limit and a function that returns what misses it (empty: passed).
tests/test_checks.py holds a case just past and one just inside each limit;
tests/test_flow.py applies them to the built core. Results are the dicts of
bench.core.run_all ("td": the design, "notd": chain bypassed) and
flow.build's summary.
"""
from egtam import centre

# mirrored chain or T_off-path nodes: a fraction of a fF apart is a ps of offset
MIRROR_C_TOL_FF = 0.1
# T_in = 0 read first and last in one deck: events do not depend on the ones before
REPEAT_TOL_PS = 0.05
# every sweep covers +-SWEEP_SPAN_PS (t_in read off the input edges: 1 fs of rounding allowed)
SWEEP_SPAN_PS = 60.0
SWEEP_ROUND_PS = 1e-3
# the layout is mirror-symmetric and its crossing nets twisted: no offset of its own
SYSTEMATIC_OFFSET_TOL_PS = 1.0
# T_off from the tie point and from the cliff at every CI corner (the range row is 25 ps)
CENTRE_MARGIN_MIN_PS = 25.0
# the sweep's slope and 1 + 2 s from the latches' own delays at T_off
GAIN_AGREE_REL = 0.10
# the chain in the loop against the chain bypassed
CHAIN_GAIN_RATIO = 2.0


def mirror_misses(pairs, tol_ff=MIRROR_C_TOL_FF):
    """Mirrored net pairs (blocks.ta_core.post_layout's mirror_c) whose extracted C differ by
    more than tol_ff, or that extraction did not see."""
    # rounded to 1 zF, below Magic's printed digits: a difference of exactly
    # tol_ff is within it, not a float's last bit past it
    return [p for p in pairs if p["c_ff"] is None or p["c_mirror_ff"] is None
            or round(abs(p["c_ff"] - p["c_mirror_ff"]), 6) > tol_ff]


def sweep_misses(res, span_ps=SWEEP_SPAN_PS):
    """Per corner of the design: not clean (monotonic, one output edge per
    event), narrower than +-span_ps, or a latch output not seen falling once."""
    out = []
    for ck, variants in res["corners"].items():
        s = variants["td"]["sweep"]
        t_in = [p["t_in_ps"] for p in s["points"]]
        if not s["clean"]:
            out.append((ck, f"not clean: {s['failures'][:3]}"))
        elif not t_in or min(t_in) > -span_ps + SWEEP_ROUND_PS or max(t_in) < span_ps - SWEEP_ROUND_PS:
            out.append((ck, f"swept {min(t_in, default=None)}..{max(t_in, default=None)} ps"))
        elif any(p["max_probe_falls"] != 1 for p in s["points"]):
            out.append((ck, "a latch output not probed or falling more than once"))
    return out


def repeat_misses(res, tol_ps=REPEAT_TOL_PS):
    """(corner, delta) where T_in = 0 read first and last in its deck differ by tol_ps or more."""
    out = []
    for ck, variants in res["corners"].items():
        d = variants["td"]["sweep"]["repeat_delta_ps"]
        if d is None or abs(d) >= tol_ps:
            out.append((ck, d))
    return out


def offset_misses(res, tol_ps=SYSTEMATIC_OFFSET_TOL_PS):
    """(corner, offset) where the sweep's own offset is tol_ps or more."""
    out = []
    for ck, variants in res["corners"].items():
        off = variants["td"]["sweep"].get("offset_ps")
        if off is None or abs(off) >= tol_ps:
            out.append((ck, off))
    return out


def chain_misses(res, ratio=CHAIN_GAIN_RATIO):
    """Per corner: the chain adds less than `ratio` times the bypassed gain."""
    out = []
    for ck, c in res["corners"].items():
        g, g_notd = c["td"]["sweep"]["gain_ss"], c["notd"]["sweep"]["gain_ss"]
        if not g > ratio * g_notd:
            out.append((ck, f"gain {g:.2f} with the chain, {g_notd:.2f} bypassed"))
    return out


def gain_agreement_misses(res, rel=GAIN_AGREE_REL):
    """(corner, slope, 1 + 2 s) where the two readings of one gain differ by more than rel."""
    out = []
    for ck, variants in res["corners"].items():
        b = variants["td"]
        g = b["sweep"]["gain_ss"]
        g_latch = centre.predict(centre.plateau(b["latch"])["d"], b["sweep"]["t_off_ps"])[0]
        if not abs(g_latch - g) <= rel * abs(g):
            out.append((ck, g, g_latch))
    return out


def centring_misses(summary, margin_ps=CENTRE_MARGIN_MIN_PS):
    """The last centring pass wants another move, or T_off lies within
    margin_ps of the tie point or the cliff at a corner."""
    c = summary["centring"][-1]
    out = []
    if c["side_um"] != summary["ramp_cap"]["w_um"]:
        out.append(("knob", f"last pass moves the ramp cmim to {c['side_um']} um"))
    for ck, v in c["corners"].items():
        m = (v["margin_tie_ps"], v["margin_cliff_ps"])
        if any(x is None or not x > margin_ps for x in m):
            out.append((ck, f"margins to tie / cliff {m} ps"))
    return out


def mos_fingers(top):
    """MOS fingers the layout draws for the schematic `top`: each device of a
    leaf cell in as many fingers as its cell (egtam.cells.devices.fingers) on
    the row template of its block. Extraction gives one device per finger."""
    from egtam import netlist
    from egtam.cells import devices
    tpl = devices.template_for(top.cells())
    n = 0
    for i in top.insts:
        c = i.cell
        if c.kind in devices.MOS_KINDS:
            g = devices.fingers(c.params["wn_um"], c.params["wp_um"] or c.params["wn_um"], tpl)
            n += g * sum(1 for d in c.devices if isinstance(d, netlist.Mos))
    return n


# extracting resistance splits a net and adds resistors; it adds no capacitance
NET_C_REL = 0.01


def capacitance_misses(rc_ff, c_only_ff, rel=NET_C_REL):
    """Nets whose capacitance in the R+C netlist (pex.net_totals) differs from the
    C-only extraction of the same layout (pex.net_caps) by more than `rel` of the
    latter, or that one of the two lacks."""
    out = []
    for net in sorted(set(rc_ff) | set(c_only_ff)):
        rc, c = rc_ff.get(net), c_only_ff.get(net)
        if rc is None or c is None:
            out.append(f"net {net}: {'in the C-only extraction alone' if rc is None else 'in the R+C netlist alone'}")
        elif not abs(rc - c) <= rel * abs(c):
            out.append(f"net {net}: {rc:.4g} fF in the R+C netlist, {c:.4g} fF in the C-only extraction "
                       f"({100 * (rc / c - 1) if c else float('inf'):+.2f} %, limit {100 * rel:g} %)")
    return out


def extraction_misses(counts, top, settings):
    """What an extracted netlist (pex.read_counts) lacks against the schematic
    `top`: resistors, capacitors, one MOS per drawn finger, the gate width per
    model and L, the cmim and rppd counts, and the extraction settings (pex.SETTINGS)
    that every extracted netlist must carry in its header and on every MOS."""
    from egtam import netlist
    out = []
    if counts["r"] == 0:
        out.append("no resistor: not an R+C extraction")
    if counts["c"] == 0:
        out.append("no capacitor: not an R+C extraction")
    want = mos_fingers(top)
    if counts["mos"] != want:
        out.append(f"{counts['mos']} MOS extracted, the schematic's devices draw {want} fingers")
    if counts["w_um"] != netlist.gate_width(top):
        out.append(f"gate width per model and L {counts['w_um']} against the schematic's {netlist.gate_width(top)}")
    n = netlist.device_count(top)
    for kind, key in (("cap_cmim", "cmim"), ("rppd", "rppd")):
        if counts.get(key, 0) != n.get(kind, 0):
            out.append(f"{counts.get(key, 0)} {key} extracted, the schematic has {n.get(kind, 0)}")
    if counts.get("settings") != settings:
        out.append(f"settings {counts.get('settings')} in the netlist, not {settings}")
    if counts.get("mos_without_settings"):
        out.append(f"{counts['mos_without_settings']} MOS lines without the MOS settings")
    return out
