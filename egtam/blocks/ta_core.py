"""Block ta_core: the SR-latch time amplifier with an inverter delay chain in
its latch loops, its sections of the tile description, its schematic, its
layout (placed leaf cells), and its benches.

Topology: the SR-latch TA with an inverter delay chain in its loops (the paper
"High Gain and Wide Range Time Amplifier Using Inverter Delay Chain in SR
Latches", section 2, Design, Fig. 1(b)):
  A -> input buffer -> a0 -> T_off path -> a_d        (same for B)
  latch 1: NAND(a0,  fb1a) -> q1a,  NAND(b_d, fb1b) -> q1b
  latch 2: NAND(a_d, fb2a) -> q2a,  NAND(b0,  fb2b) -> q2b
  The T_d chain runs from a latch output to the other NAND's feedback input:
  in both cross paths, or (one_sided) only from the early input's output
  (q1a -> fb1b, q2b -> fb2a) with the other path a wire (fb1a is q1b).
  Each latch output carries c_load cmim units to VSS and drives, through an
  optional Seitz filter, one output-stage inverter.
  OUTA follows q1a (A won latch 1), OUTB follows q2b (B won latch 2);
  T_out = t(OUTB) - t(OUTA) grows with T_in = t(B) - t(A).
The two latches are mirror images (side a <-> b, latch 1 <-> 2): mirror_pairs().

Floorplan: one row of abutted leaf cells (Metal1 rails shared by abutment),
mirror-symmetric about its centre:
  ibuf_a, toff_a | latch 1 | latch 2 | toff_b, ibuf_b   (b side mirrored)
  latch k = out_ka, td_ka chain, nand_ka | nand_kb, td_kb chain, out_kb (mirrored)
routed by egtam.tiler (left-edge, each net and its mirror image on one
track). The T_off path ends cross the centre and cannot share a track: such
a pair is twisted in a spacer cell at the centre: each net runs on track k
on its own side and on track k+1 on the other, so each sees the mirror image
of the other's wiring (a Metal4 jumper for one, Metal2 for the other).
Untwisted, the pair's two tracks see different cells below (measured on the
spine: 5.3 fF apart on the T_off chain ends, a 27 ps systematic offset
post-layout). The cmim units sit over the row (egtam.cmim_rows).
"""
import copy
import re

from egtam import cmim_rows, description as dsc, netlist, tiler

NAME = "ta_core"

# ---------------------------------------------------------------- its sections of the tile description
SECTIONS = {
    # Buffers that give A and B the same drive into the latches and the T_off paths.
    "input_buffer": {"stages": f"even>=2<={dsc.MAX_STAGES}", **dsc.MOS},
    # Delay between the two latches' inputs: sets where on the latch's transfer
    # the amplifier works (range +-T_off for the log law, mid-plateau for the
    # one-sided chain). "inverters": a plain chain (even stages). "replica": a
    # NAND2 like the latch's ramping `ramp_cap`, then `stages` inverters (odd,
    # so the path does not invert): it tracks the latch's own timing over PVT,
    # and ramp_cap is the knob that centres T_off (egtam.centre).
    "t_off_chain": {"kind": dsc.Opt("one of inverters|replica", "inverters"),
                    "stages": f"int>=1<={dsc.MAX_STAGES}", **dsc.MOS,
                    "nand": dsc.Opt({"wn_um": "w", "wp_um": "w", "ln_um": "l", "lp_um": "l"}, None),
                    "ramp_cap": dsc.Opt(dsc.CMIM, None)},
    # Delay inside the latch loop. placement "both": a chain in each cross path;
    # "one_sided": only from the output fed by the early input to the other
    # NAND (latch 2 mirrored), the other cross path a wire (the kit notes, "The in-loop chain").
    # kind "diode_loaded": each driver loaded by a diode-connected inverter
    # (stage gain near -1); "plain": inverters alone.
    "t_d_chain": {"placement": dsc.Opt("one of both|one_sided", "both"),
                  "kind": dsc.Opt("one of diode_loaded|plain", "diode_loaded"),
                  "stages": f"even>=0<={dsc.MAX_STAGES}",
                  "driver": dict(dsc.MOS),
                  "load": dsc.Opt(dict(dsc.MOS), None)},
    # l_um sets both gate lengths; ln_um / lp_um set them apart (a long nMOS
    # for matching, a short pMOS for a fast reset).
    "latch_nand": {"wn_um": "w", "wp_um": "w", "l_um": dsc.Opt("l", None),
                   "ln_um": dsc.Opt("l", None), "lp_um": dsc.Opt("l", None)},
    "c_load": {"units": f"int>=0<={dsc.MAX_UNITS}", "unit_w_um": "side", "unit_l_um": "side"},
    # Metastability filter between each latch's outputs and its output stage:
    # "none", or "seitz" (each output's filter pulls up from the other output,
    # so a half-supply dip on a near tie does not pass).
    "output_filter": dsc.Opt({"kind": "one of none|seitz", **{k: dsc.Opt(v, None) for k, v in dsc.MOS.items()}},
                         {"kind": "none", "wn_um": None, "wp_um": None, "l_um": None}),
    "output_stage": dict(dsc.MOS),
}


def cross_check(d, faults):
    """Rules between fields, once every field alone is right."""
    cl = d["c_load"]
    dsc.cmim_unit(faults, "c_load", dict(w_um="unit_w_um", l_um="unit_l_um"), cl["unit_w_um"], cl["unit_l_um"])
    t = d["t_off_chain"]
    if t["kind"] == "inverters":
        if t["stages"] % 2:
            dsc.need(faults, "t_off_chain", "stages", t["stages"], "must be even: an odd inverter chain inverts")
        for k in ("nand", "ramp_cap"):
            if t[k] is not None:
                dsc.need(faults, "t_off_chain", k, t[k], "only a replica T_off path has it (kind = \"replica\")")
    else:
        if not t["stages"] % 2:
            dsc.need(faults, "t_off_chain", "stages", t["stages"],
                  "must be odd: with the NAND in front, an even count inverts the path")
        for k in ("nand", "ramp_cap"):
            if t[k] is None:
                dsc.need(faults, "t_off_chain", k, None, "missing: a replica T_off path needs it")
        if t["ramp_cap"] is not None:
            dsc.cmim_unit(faults, "t_off_chain", dict(w_um="ramp_cap.w_um", l_um="ramp_cap.l_um"),
                       t["ramp_cap"]["w_um"], t["ramp_cap"]["l_um"])
    td = d["t_d_chain"]
    if (td["kind"] == "diode_loaded") != (td["load"] is not None):
        dsc.need(faults, "t_d_chain", "load", td["load"],
              "a diode_loaded chain needs it" if td["load"] is None else "a plain chain has no load")
    ln = d["latch_nand"]
    if ln["l_um"] is not None and (ln["ln_um"] is not None or ln["lp_um"] is not None):
        dsc.need(faults, "latch_nand", "l_um", ln["l_um"], "give l_um or ln_um and lp_um, not both")
    elif ln["l_um"] is None and (ln["ln_um"] is None or ln["lp_um"] is None):
        dsc.need(faults, "latch_nand", "ln_um" if ln["ln_um"] is None else "lp_um", None,
              "missing: give l_um, or ln_um and lp_um")
    else:
        # downstream reads ln_um / lp_um only; l_um goes so a second validation agrees
        ln["ln_um"] = ln["ln_um"] or ln["l_um"]
        ln["lp_um"] = ln["lp_um"] or ln["l_um"]
        ln["l_um"] = None
    f = d["output_filter"]
    sized = [f[k] is not None for k in dsc.MOS]
    if f["kind"] == "seitz" and not all(sized):
        dsc.need(faults, "output_filter", next(k for k in dsc.MOS if f[k] is None), None,
                 "missing: a seitz filter needs it")
    if f["kind"] == "none" and any(sized):
        dsc.need(faults, "output_filter", next(k for k in dsc.MOS if f[k] is not None), "set",
                 "no filter (kind none) has no sizes")


# ---------------------------------------------------------------- schematic
TOP_PINS = ["A", "B", "OUTA", "OUTB", "VDD", "VSS"]
# Schematic variants the benches use; None is the design.
#   notd:        the in-loop chains removed, feedback straight from the latch output
VARIANTS_CIRCUIT = (None, "notd")
OTHER = {"a": "b", "b": "a"}
# the starve bias net, and the bias itself: one for both latches, each its own mirror image
BIAS_NET = "vbn"
SELF_MIRROR = ("VDD", "VSS", BIAS_NET, "bias")


def mirror_name(name):
    """The name of an instance's or net's mirror image: side a <-> b, latch 1 <-> 2.

    Names are built so that this is a plain swap: top pins A/B and OUTA/OUTB,
    the supplies, the trim's code pins, bias and bias net their own images;
    sides as the letter after a latch digit or after '_' ('nand1a', 'a0',
    'toff_a1', 'td1a_drv0'), latch digits right before the side letter.
    """
    if name in SELF_MIRROR or re.fullmatch(r"D\d+", name):
        return name
    swap = {"A": "B", "B": "A", "OUTA": "OUTB", "OUTB": "OUTA"}
    if name in swap:
        return swap[name]
    m = re.fullmatch(r"([a-z]+)([12])([ab])(_\w*)?", name)       # nand1a, td1a_drv0, c2b_0
    if m:
        pre, lat, side, rest = m.groups()
        return f"{pre}{3 - int(lat)}{OTHER[side]}{rest or ''}"
    m = re.fullmatch(r"([a-z]+_)?([ab])(\d*)(_\w*)?", name)       # a0, a_d, ibuf_a1, toff_a_nand
    if m:
        pre, side, k, rest = m.groups()
        return f"{pre or ''}{OTHER[side]}{k}{rest or ''}"
    raise ValueError(f"{name}: no side in the name, cannot mirror it")


def trimmed(desc):
    """Whether the core carries the starve trim: the tile names block trim (egtam.blocks.trim)."""
    return "trim" in desc


def laid_out(desc):
    """The description of the core as it is laid out: until the trimmed core
    has its layout, the release 0.1 core, i.e. the description without its
    trim (the chain's last stage a plain driver, no bias)."""
    return {k: v for k, v in desc.items() if k != "trim"}


def schematic(desc, variant=None, code=None):
    """The time-amplifier core as one Subckt (see the module text for the topology).

    `variant` (VARIANTS_CIRCUIT) builds the same core with one change, so the benches
    measure what the chain contributes.
    A trimmed core (trimmed()) has the starve bias inside and its code pins
    D0.. as top pins; with `code` they are tied to the rails instead (the
    benches' core at one code, pins TOP_PINS alone).
    """
    if variant not in VARIANTS_CIRCUIT:
        raise ValueError(f"unknown variant {variant!r} (one of {VARIANTS_CIRCUIT[1:]})")
    if code is not None and not trimmed(desc):
        raise ValueError("a code is given, but the core has no trim")
    name = desc["tile"]["name"] + ("_trim" if trimmed(desc) else "") + (f"_{variant}" if variant else "")
    name += "" if code is None else f"_c{code}"
    top = netlist.Subckt(name, list(TOP_PINS))
    pw = dict(VDD="VDD", VSS="VSS")
    if trimmed(desc):
        _bias(top, desc, code)

    def chain(prefix, cell, n, src, dst):
        nodes = [src] + [f"{prefix}_{k}" for k in range(1, n)] + [dst]
        for k in range(n):
            top.add(f"{prefix}{k}", cell, A=nodes[k], Y=nodes[k + 1], **pw)

    ib = netlist.inv_of(desc["input_buffer"])
    for s in "ab":
        chain(f"ibuf_{s}", ib, desc["input_buffer"]["stages"], s.upper(), f"{s}0")
        _t_off_path(top, desc, s, chain, pw)
    for lat in "12":
        _latch(top, desc, lat, variant, pw)
    return top


def _bias(top, desc, code):
    """The starve bias (egtam.blocks.trim) on net vbn, its code pins top pins or tied to `code`."""
    from egtam import trimcode
    from egtam.blocks import trim
    pins = trim.code_pins(desc)
    if code is None:
        top.pins[-2:-2] = pins
        ties = {p: p for p in pins}
    else:
        ties = {p: "VDD" if b else "VSS" for p, b in zip(pins, trimcode.code_bits(code, len(pins)))}
    top.add("bias", trim.schematic(desc), VBN=BIAS_NET, VDD="VDD", VSS="VSS", **ties)


def _t_off_path(top, desc, s, chain, pw):
    t = desc["t_off_chain"]
    cell = netlist.inv_of(t)
    if t["kind"] == "inverters":
        chain(f"toff_{s}", cell, t["stages"], f"{s}0", f"{s}_d")
        return
    # replica: the latch NAND's start (set input rising, feedback input high)
    # ramping its own cmim, then inverters like the in-loop chain's
    n = t["nand"]
    top.add(f"toff_{s}_nand", netlist.nand2(n["wn_um"], n["wp_um"], n["ln_um"], n["lp_um"]),
            B=f"{s}0", A="VDD", Y=f"{s}_r", **pw)
    rc = t["ramp_cap"]
    top.add(f"toff_{s}_c", netlist.cmim(rc["w_um"], rc["l_um"]), PLUS=f"{s}_r", MINUS="VSS")
    chain(f"toff_{s}", cell, t["stages"], f"{s}_r", f"{s}_d")


def _latch(top, desc, lat, variant, pw):
    """Latch `lat` ('1': A early, set by a0 and b_d; '2': B early, a_d and b0)."""
    from egtam.blocks import trim
    ln = desc["latch_nand"]
    nd = netlist.nand2(ln["wn_um"], ln["wp_um"], ln["ln_um"], ln["lp_um"])
    td = desc["t_d_chain"]
    drv = netlist.inv_of(td["driver"])
    load = netlist.inv_of(td["load"]) if td["kind"] == "diode_loaded" else None
    n_td = {None: td["stages"], "notd": 0}[variant]
    early = "a" if lat == "1" else "b"
    cl = desc["c_load"]
    cap = netlist.cmim(cl["unit_w_um"], cl["unit_l_um"])
    flt = desc["output_filter"]
    inputs = {"1a": "a0", "1b": "b_d", "2a": "a_d", "2b": "b0"}
    outs = {"1a": "OUTA", "2b": "OUTB", "1b": "dum1b", "2a": "dum2a"}
    for side in "ab":
        q, other = f"q{lat}{side}", f"q{lat}{OTHER[side]}"
        # feedback into this NAND: the other output, through a chain when that
        # output carries one (both sides, or the early side only)
        chained = td["placement"] == "both" or OTHER[side] == early
        fb = f"fb{lat}{side}" if chained and n_td else other
        top.add(f"nand{lat}{side}", nd, B=inputs[f"{lat}{side}"], A=fb, Y=q, **pw)
        if (td["placement"] == "both" or side == early) and n_td:
            dst = f"fb{lat}{OTHER[side]}"
            nodes = [q] + [f"td{lat}{side}_{k}" for k in range(1, n_td)] + [dst]
            for k in range(n_td):
                # trimmed: the last stage, which drives the loser's NAND, is starved
                if trimmed(desc) and k == n_td - 1:
                    top.add(f"td{lat}{side}_drv{k}", trim.starved_stage(desc), A=nodes[k], Y=nodes[k + 1],
                            VBN=BIAS_NET, **pw)
                    continue
                top.add(f"td{lat}{side}_drv{k}", drv, A=nodes[k], Y=nodes[k + 1], **pw)
                if load is not None:
                    top.add(f"td{lat}{side}_load{k}", load, A=nodes[k + 1], Y=nodes[k + 1], **pw)
        for u in range(cl["units"]):
            top.add(f"c{lat}{side}_{u}", cap, PLUS=q, MINUS="VSS")
        src = q
        if flt["kind"] == "seitz":
            src = f"g{lat}{side}"
            top.add(f"seitz{lat}{side}", netlist.seitz_half(flt["wn_um"], flt["wp_um"], flt["l_um"]),
                    A=q, S=other, Y=src, **pw)
        top.add(f"out{lat}{side}", netlist.inv_of(desc["output_stage"]), A=src, Y=outs[f"{lat}{side}"], **pw)


def out_edge(desc):
    """Direction of OUTA/OUTB when their latch decides: +1 rising, -1 falling.

    Without a filter the output stage inverts the falling latch output; a
    Seitz filter inverts once more."""
    return -1 if desc["output_filter"]["kind"] == "seitz" else +1


def mirror_pairs(top):
    """{net: its mirror net} over the core's nets, checked instance by instance.

    Every instance must have a mirror instance of the same cell, and each pin
    must see the mirror of the net its twin sees: the schematic itself is
    symmetric, so a layout drawn symmetric from it can be held to it.
    """
    insts = {i.name: i for i in top.insts}
    pairs = {}
    for i in top.insts:
        twin = insts.get(mirror_name(i.name))
        if twin is None or twin.cell.name != i.cell.name:
            raise ValueError(f"{top.name}: {i.name} has no mirror instance of cell {i.cell.name}")
        for pin, net in i.nets.items():
            m = twin.nets[pin]
            if mirror_name(net) != m or pairs.get(net, m) != m:
                raise ValueError(f"{top.name}: {i.name}.{pin} on {net}, its mirror on {m}")
            pairs[net] = m
    return pairs


def cells(desc):
    """The core as laid out (laid_out()), then each of its distinct leaf cells:
    every one signed off alone."""
    core = schematic(laid_out(desc))
    return [core] + [c for c in core.cells() if not c.insts]


# ---------------------------------------------------------------- layout (inside KLayout)
TWIST_G0_NM = 300           # twist jumpers at centre +-g: Metal3 gap 2g - 0.29 >= 0.21 um
TWIST_DG_NM = 600           # the next twisted pair's jumpers one via pad and a space further out
PIN_NETS = ["A", "B", "OUTA", "OUTB"]


def draw(layout, desc, name):
    """Cell `name` of cells(desc) drawn into `layout`: the core, or one of its
    leaf cells alone on the core's row template."""
    from egtam.cells import devices
    subs = {c.name: c for c in cells(desc)}
    if name == schematic(laid_out(desc)).name:
        return _draw_core(layout, laid_out(desc))
    return (tiler.draw_leaf(layout, subs[name], devices.template_for(list(subs.values()))),
            dict(top=name, pins=list(subs[name].pins)))


def _draw_core(layout, desc):
    """Draw the core into `layout`; return (top cell, report dict)."""
    from egtam.cells import devices

    top_sub = schematic(desc)
    cell_of, leaves = _leaf_cells(top_sub)
    tpl = devices.template_for(leaves)
    cells = {s.name: tiler.draw_leaf(layout, s, tpl) for s in leaves}
    top = layout.create_cell(top_sub.name)
    d = devices.Drawer(layout, top)
    place, nets, ties, row_w = _place_row(layout, top, top_sub, desc, cell_of, cells, tpl)
    h = tpl.height
    tiler.rails(d, row_w, tpl)
    caps = [netlist.Inst(i.name, cell_of[i.name], i.nets) for i in top_sub.insts if i.cell.kind == "cmim"]
    if caps:
        cmim_rows.place_caps(layout, top, d, caps, cells, nets, row_w, tpl)
    # top pins get a track even when their net has a single pin
    routed = tiler.routed_nets(nets, PIN_NETS)
    n_tracks = tiler.left_edge(routed, row_w, twist_tracks)
    cmim_rows.island_pads(d, routed)
    tiler.draw_routes(d, routed, row_w, PIN_NETS, draw_twist)
    tiler.draw_ties(d, ties, tpl)
    bbox = top.bbox()
    report = dict(top=top_sub.name, pins=list(top_sub.pins), cell_height_um=h / 1000, row_length_um=row_w / 1000,
                  tracks=n_tracks, template=dict(wn_max_um=tpl.wn_max / 1000, wp_max_um=tpl.wp_max / 1000),
                  bbox_um=(bbox.left / 1000, bbox.bottom / 1000, bbox.right / 1000, bbox.top / 1000),
                  area_um2=round(bbox.width() * bbox.height() / 1e6, 1),
                  cells={n: (p[0] / 1000, p[1] / 1000, p[2]) for n, p in place.items()},
                  routes={n.name: [dict(track=t, x0_um=x0 / 1000, x1_um=x1 / 1000) for x0, x1, t in n.segs]
                          for n in routed})
    return top, report


def row_order(top, desc):
    """Instance names left to right and whether each is mirrored.

    The left half is the A side and latch 1; the right half is its mirror
    image (mirror_name), drawn mirrored, so the two latches and the
    two T_off paths see the same wiring. Latch 1 runs from its output stage
    inwards: out1a, filter, NAND 1a, then the chain between the two NANDs when
    it is one-sided (so it runs from q1a to NAND 1b's feedback input), and
    NAND 1b, filter, out1b; with a chain in both paths each sits beside its NAND.
    """
    insts = {i.name for i in top.insts}
    n_td = max([int(n.rsplit("drv", 1)[1]) + 1 for n in insts if "_drv" in n] or [0])

    def chain(lat, side):
        out = []
        for k in range(n_td):
            out += [n for n in (f"td{lat}{side}_drv{k}", f"td{lat}{side}_load{k}") if n in insts]
        return out

    def have(*names):
        return [n for n in names if n in insts]

    left = sorted((n for n in insts if n.startswith("ibuf_a")), key=lambda n: int(n[len("ibuf_a"):]))
    left += have("toff_a_nand")
    left += sorted((n for n in insts if n.startswith("toff_a") and n[len("toff_a"):].isdigit()),
                   key=lambda n: int(n[len("toff_a"):]))
    one_sided = desc["t_d_chain"]["placement"] == "one_sided"
    latch = have("out1a", "seitz1a")
    latch += ([] if one_sided else chain(1, "a")) + have("nand1a")
    latch += chain(1, "a") if one_sided else []
    latch += have("nand1b") + ([] if one_sided else chain(1, "b")) + have("seitz1b", "out1b")
    half = left + latch
    order = [(n, False) for n in half] + [(mirror_name(n), True) for n in half[::-1]]
    names = [n for n, _ in order]
    logic = {i.name for i in top.insts if i.cell.kind != "cmim"}
    if set(names) != logic or len(names) != len(set(names)):
        raise RuntimeError(f"row order does not cover the netlist: "
                           f"missing {sorted(logic - set(names))}, extra {sorted(set(names) - logic)}")
    return order


def crossing_nets(top, order):
    """Nets with pins in both halves of the row (the centre cell of an odd row counts as neither)."""
    names = [n for n, _ in order]
    half = len(names) // 2
    side = {n: 0 for n in names[:half]}
    side.update({n: 1 for n in names[len(names) - half:]})
    seen = {}
    for i in top.insts:
        if i.name not in side:
            continue
        for pin, net in i.nets.items():
            if pin not in ("VDD", "VSS"):
                seen.setdefault(net, set()).add(side[i.name])
    return sorted(n for n, s in seen.items() if len(s) == 2)


def spacer(layout, tpl, width):
    """A cell of rails, taps and wells only: room at the row centre for the twists."""
    from egtam.cells import devices
    name = f"spacer_w{width}"
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        devices.rails_and_wells(devices.Drawer(layout, cell), tpl, width)
        cell.set_property("width_nm", width)
    return cell


def _place_row(layout, top, top_sub, desc, cell_of, cells, tpl):
    """The logic cells in row order, a spacer at the centre when nets cross
    it (tiler.place_row)."""
    from egtam.cells import devices, rules
    byname = {i.name: i for i in top_sub.insts}
    order = row_order(top_sub, desc)
    # Twisted pairs need the centre clear of pins: Metal2/4 jumpers reach g + 0.145,
    # a neighbour's stub edge sits 0.25 in from its cell edge, 0.21 apart.
    pairs = len(crossing_nets(top_sub, order)) // 2
    sp = None
    if pairs:
        g_max = TWIST_G0_NM + (pairs - 1) * TWIST_DG_NM
        sp_half = devices.up5(g_max + rules.VIA // 2 + rules.VIA_END + rules.MN_SP
                              - (devices.PIN_EDGE - rules.MN_W // 2))
        # and 1.0 um at least: its own tap Activ (width - 0.48) x 0.3 meets Act.d (0.122 um^2)
        sp = spacer(layout, tpl, max(2 * sp_half, 1000))
    return tiler.place_row(layout, top, order, cell_of, cells, byname, sp)


def twist_tracks(crossing, tracks, row_w):
    """Tracks k, k+1 of its own for each pair of nets crossing the centre,
    twisted there (see the module text): pair p has its jumpers at centre
    +- (TWIST_G0_NM + p TWIST_DG_NM)."""
    from egtam.cells import rules
    hv = rules.VIA // 2 + rules.VIA_END
    c = row_w // 2
    for p, (n, m) in enumerate(crossing):
        g = TWIST_G0_NM + p * TWIST_DG_NM
        k = len(tracks)
        tracks += [[], []]
        # n starts left: track k on its side, k+1 past the jumper; m is its mirror image
        n.segs = [(n.span[0], c - g + hv, k), (c + g - hv, n.span[1], k + 1)]
        m.segs = [(c + g - hv, m.span[1], k), (m.span[0], c - g + hv, k + 1)]
        n.twist, m.twist = (g, "metal4"), (g, "metal2")
        for q in (n, m):
            q.track = q.segs[0][2]
            for x0, x1, t in q.segs:
                if x1 - x0 < tiler.STUB_MIN_NM:
                    raise RuntimeError(f"twisted net {q.name}: a {x1 - x0} nm piece; widen the spacer")
                tracks[t].append((x0, x1))


def draw_twist(d, n, cx):
    """Jumper of a twisted net: up (or down) at the left piece's end, along the upper track to the right piece."""
    from egtam.cells import rules
    hv = rules.VIA // 2 + rules.VIA_END
    g, layer = n.twist
    v = 3 if layer == "metal4" else 2
    xa, xb = cx - g, cx + g
    ya, yb = tiler.track_y(n.track_at(xa - hv)), tiler.track_y(n.track_at(xb + hv))
    xv = xa if ya < yb else xb          # the vertical leg sits at the lower track's end
    y_lo, y_hi = min(ya, yb), max(ya, yb)
    d.rect(layer, xv - rules.MN_W // 2, y_lo - hv, xv + rules.MN_W // 2, y_hi + hv)
    d.rect(layer, xa - hv, y_hi - rules.MN_W // 2, xb + hv, y_hi + rules.MN_W // 2)
    d.via(v, xa, ya, lo_pad=False, hi_pad=False)
    d.via(v, xb, yb, lo_pad=False, hi_pad=False)


def _leaf_cells(top_sub):
    """Cell of every instance, and the distinct leaves to draw."""
    cell_of = {i.name: i.cell for i in top_sub.insts}
    return cell_of, list({c.name: c for c in cell_of.values()}.values())


# ---------------------------------------------------------------- benches
# post-layout: the three CI corners in either form; Monte Carlo at tt (short, full)
POST_CORNERS = ["tt_27", "ff_m40", "ss_125"]
POST_MC = ({"tt_27": 8}, {"tt_27": 32})
CENTRE_ITERATIONS = 2


def benches(desc, signed, folder, workers, short, step, resign):
    """Pre-layout benches beside the extracted core's; then, for a replica
    T_off path, the centring of T_off (egtam.centre): the layout redrawn by
    `resign` when the knob moves. Returns what measurements() and summary() read."""
    from concurrent.futures import ThreadPoolExecutor
    lay = laid_out(desc)
    layout = dict(desc=lay, cell=signed[schematic(lay).name], folder=folder / "layout")
    with ThreadPoolExecutor(1) as ex:
        f_pre = ex.submit(_pre_layout, desc, folder, workers, short, step)
        layout = post_layout(layout, workers, short, step)
        pre, trim = f_pre.result()
    steps = []
    if desc["t_off_chain"]["kind"] == "replica":
        layout, steps = _centring(pre, layout, folder, workers, short, step, resign)
    name = schematic(layout["desc"]).name
    area = tiler.area_um2(layout["cell"]["gds"], name)
    final = dict(layout["desc"], **({"trim": desc["trim"]} if trimmed(desc) else {}))
    # the core as finally drawn stands for its sign-off (a centring redraw replaces the first)
    return dict(pre=pre, trim=trim, layout=layout, centring=steps, desc=final, area=area,
                cells={name: layout["cell"]})


def _pre_layout(desc, folder, workers, short, step):
    """(pre-layout results, trim results or None): an untrimmed core's
    benches, or a trimmed core's trim sweep, its code table and its benches
    at the code each corner took (_at_codes)."""
    from egtam.bench import core as bench, netlists_from_description
    if not trimmed(desc):
        duts = netlists_from_description(desc, folder / "netlists")
        return step("bench_pre", bench.run_all, duts, folder / "bench_pre", workers, short=short,
                    out_edge=out_edge(desc), desc=desc), None
    trim = step("trim_sweep", trim_sweep, desc, folder / "trim_sweep", workers, short)
    pre = step("bench_pre", _at_codes, desc, trim["chosen"], folder / "bench_pre", workers, short)
    return pre, trim


def trim_sweep(desc, folder, workers, short):
    """The core at every code at the form's corners (the CI corners, or every
    corner of the full form), the code table (egtam.trimcode) and its plot."""
    from egtam import trimcode
    from egtam.bench import core as bench, netlists_from_description, trimsweep
    codes = range(2 ** desc["trim"]["bits"])
    duts = {k: netlists_from_description(desc, folder / "netlists", {"td": None}, code=k)["td"] for k in codes}
    corners = bench.SHORT["corners"] if short else bench.FULL_CORNERS
    sweeps = trimsweep.run(duts, corners, folder, workers, out_edge(desc))
    target = trimcode.target()
    chosen = trimcode.choose(sweeps, target)
    plot = trimcode.plot(sweeps, chosen, target, folder / "trim_sweep.png")
    return dict(target=target, sweeps=sweeps, chosen=chosen, unclean=trimcode.unclean(sweeps), plot=str(plot),
                corners=list(sweeps))


def _base_corner(c):
    """The corner a supply corner varies (its code is that corner's): tt_27_1v08 -> tt_27."""
    from egtam.bench import decks
    crn = decks.corner(c)
    return decks.corner_name(crn["mos"], crn["temp_c"], crn["cap"])


def _at_codes(desc, chosen, folder, workers, short):
    """The pre-layout benches (bench.run_all) of the trimmed core, each corner
    at its own code (a supply corner at its base corner's), merged into one
    result in `folder` as an untrimmed core's would be."""
    import json
    from concurrent.futures import ThreadPoolExecutor
    from egtam.bench import core as bench, decks, netlists_from_description, plots
    cfg = bench.SHORT if short else bench.FULL
    groups = {}
    for c in cfg["corners"] + cfg["supply_corners"]:
        code = chosen.get(_base_corner(c), {}).get("code")
        if code is None:
            raise RuntimeError(f"corner {decks.corner(c)['name']}: no trim code may be picked "
                               f"(every code unclean somewhere or short of range there)")
        groups.setdefault(code, []).append(c)
    def one(code):
        main = [c for c in groups[code] if c in cfg["corners"]]
        names = {decks.corner(c)["name"] for c in main}
        duts = netlists_from_description(desc, folder / "netlists", code=code)
        return bench.run_all(duts, folder / f"code{code}", workers, short=short, corners=main,
                             supply=[c for c in groups[code] if c not in cfg["corners"]],
                             mc={c: n for c, n in cfg["mc_seeds"].items() if c in names},
                             split={c: n for c, n in cfg["split_seeds"].items() if c in names},
                             out_edge=out_edge(desc), plot=False, desc=desc, code=code)
    # the codes side by side: their decks share the workers (runner's slots)
    with ThreadPoolExecutor(len(groups)) as ex:
        runs = list(ex.map(one, sorted(groups)))
    res = runs[0]
    for r in runs[1:]:
        res = _merged(res, r)
    res["config"]["codes"] = {decks.corner(c)["name"]: code for code, cs in groups.items() for c in cs}
    res["summary"] = bench.summary(res)
    res["figures"] = plots.plot_all(res, folder)
    (folder / "results.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def _merged(a, b):
    """Two run_all results of disjoint corners as one."""
    out = dict(a, corners={**a["corners"], **b["corners"]}, wall_s=a["wall_s"] + b["wall_s"])
    for k in ("offset_mc", "offset_split"):
        out[k] = {v: {**a.get(k, {}).get(v, {}), **b.get(k, {}).get(v, {})}
                  for v in set(a.get(k, {})) | set(b.get(k, {}))}
    cfg = dict(a["config"])
    cfg["corners"] = a["config"]["corners"] + b["config"]["corners"]
    cfg["supply"] = a["config"]["supply"] + b["config"]["supply"]
    cfg["mc_seeds"] = {**a["config"]["mc_seeds"], **b["config"]["mc_seeds"]}
    out["config"] = cfg
    return out


def post_layout(layout, workers, short, step):
    """The extracted core's benches at the CI corners (its wide sweep, for the
    centring, the short form's: a deck there costs 7x one pre-layout) and the
    C of each routed net beside its mirror net (the sign-off's C-only extraction)."""
    from egtam.bench import core as bench
    desc, cell, folder = layout["desc"], layout["cell"], layout["folder"]
    name = schematic(desc).name
    caps = cell["pex"].get("net_c_ff") or {}
    post = step("bench_post", bench.run_all, {"td": (cell["pex"]["netlist"], f"{name}_pex")},
                folder / "bench_post", workers, short=short, corners=POST_CORNERS,
                mc=POST_MC[0 if short else 1], out_edge=out_edge(desc),
                supply=[], split={}, wide_ps=bench.SHORT["wide_ps"])
    pairs = mirror_pairs(schematic(desc))
    mirror = [dict(net=a, mirror=b, c_ff=caps.get(a), c_mirror_ff=caps.get(b))
              for a, b in sorted(pairs.items()) if a < b]
    return dict(layout, post=post, mirror_c=mirror)


def _centring(pre, layout, folder, workers, short, step, resign):
    """Each pass judges the layout it was given; the last entry is the final layout's."""
    sens = step("knob", knob_sensitivity, layout["desc"], pre, folder / "knob", workers)
    steps = []
    for k in range(CENTRE_ITERATIONS + 1):
        c = _choose(layout, sens)
        steps.append(c)
        side = layout["desc"]["t_off_chain"]["ramp_cap"]["w_um"]
        print(f"[egtam] centring {k}: ramp cmim {side} -> {c['side_um']} um, worst predicted range "
              f"{c['score_before_ps']:.0f} -> {c['score_after_ps']:.0f} ps", flush=True)
        if abs(c["side_um"] - side) < 1e-9 or k == CENTRE_ITERATIONS:
            break
        d2 = copy.deepcopy(layout["desc"])
        d2["t_off_chain"]["ramp_cap"] = dict(w_um=c["side_um"], l_um=c["side_um"])
        where = folder / f"layout_centred{k + 1}"
        layout = post_layout(dict(desc=d2, cell=resign(d2, where), folder=where), workers, short, step)
    return layout, steps


def knob_sensitivity(desc, pre, folder, workers):
    """T_off per um^2 of the replica's ramp cmim at each corner: the schematic
    with the cmim 30 % larger in area against the pre-layout sweep's T_off."""
    from egtam.bench import core as bench, decks, runner
    rc = desc["t_off_chain"]["ramp_cap"]
    area = rc["w_um"] * rc["l_um"]
    d2 = copy.deepcopy(desc)
    side = round((1.3 * area) ** 0.5 / dsc.GRID_UM) * dsc.GRID_UM
    d2["t_off_chain"]["ramp_cap"] = dict(w_um=side, l_um=side)
    top = schematic(d2)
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
        r = bench.sweep_result(p, runs[i:i + 1], out_edge(desc))
        t0 = pre["corners"][c]["td"]["sweep"]["t_off_ps"]
        out[c] = (r["t_off_ps"] - t0) / (side * side - area) if r["t_off_ps"] and t0 else None
    return out


def _choose(layout, sens):
    """The centring choice (egtam.centre) from the extracted core's latch delays."""
    from egtam import centre      # scipy: not in KLayout's Python, which draws this block
    rc = layout["desc"]["t_off_chain"]["ramp_cap"]
    corners = {c: dict(points=b["td"]["latch"], t_off_ps=b["td"]["sweep"]["t_off_ps"], b_ps_per_um2=sens[c])
               for c, b in layout["post"]["corners"].items()}
    return centre.choose(corners, rc["w_um"] * rc["l_um"])


def _col(corner, tag, variant):
    """Column of a figure: <corner>_<pre|post>, and _<variant> for any but the design."""
    return f"{corner}_{tag}" + ("" if variant == "td" else f"_{variant}")


def sweep_figures(s):
    """{measure: value} the spec rows read off one sweep (bench.core.sweep_result).
    A transfer that is not monotonic or fires twice has no gain to speak of
    (NaN: failed); a deck that crashed gave no figure at all (None)."""
    bad = None if s.get("run_errors") or not s else float("nan")
    ok = s.get("clean")
    return {"gain": s.get("gain_ss") if ok else bad, "range_ps": s.get("range_secant_ps") if ok else bad}


def measurements(results):
    """The spec table's figures from the bench results (benches())."""
    m = {k: {} for k in ("gain", "range_ps", "offset_rms_ps", "offset_sigma_ps", "offset_mean_ps",
                         "i_avg_ua", "gain_err_after_trim_pct")}
    trim = results.get("trim")
    # until the trimmed core is laid out, the layout's figures are the untrimmed core's: beside the rows, not in them
    post_tag = "post_untrimmed" if trim else "post"
    m["area_um2"] = {"layout_untrimmed" if trim else "layout": results["area"][0]}
    post = results["layout"]["post"]
    for tag, res in (("pre", results["pre"]), (post_tag, post)):
        for ck, variants in res.get("corners", {}).items():
            for v, b in variants.items():
                col = _col(ck, tag, v)
                for k, x in sweep_figures(b.get("sweep", {})).items():
                    m[k][col] = x
                if "current" in b:
                    m["i_avg_ua"][col] = b["current"].get("i_avg_ua")
        for v, by_c in res.get("offset_mc", {}).items():
            for ck, o in by_c.items():
                col = _col(ck, tag, v)
                m["offset_rms_ps"][col] = o["rms_ps"]
                m["offset_sigma_ps"][col] = o["sigma_ps"]
                m["offset_mean_ps"][col] = o["mean_ps"]
    if not trim:
        # no trim: the untrimmed spread about the typical gain, as information
        g0 = m["gain"].get("tt_27_pre")
        for col, g in list(m["gain"].items()):
            if col.endswith("_pre") and g0 and g == g:
                m["gain_err_after_trim_pct"][col.replace("_pre", "_untrimmed")] = 100 * (g / g0 - 1)
        return m
    # each corner at its own code: the main benches' gain there against the target, before
    # extraction and after it (a "_post" gain is the trimmed core's: the untrimmed one's is "_post_untrimmed")
    cols = [f"{c}_pre" for c in results["pre"]["config"]["codes"]] + [c for c in m["gain"] if c.endswith("_post")]
    for col in cols:
        g = m["gain"].get(col)
        m["gain_err_after_trim_pct"][col] = 100 * (g / trim["target"] - 1) if g is not None else None
    from egtam import spec
    why = "trimmed core not laid out"
    m[spec.WHY_KEY] = {"layout": why, **{f"{c}_post": why for c in POST_CORNERS}}
    return m


def summary(desc, results):
    """What the core's results add to summary.json: its layout folder (from
    the block's folder), area, mirrored-pair C, devices, centring, benches."""
    lay = results["layout"]
    a_um2, w_um, h_um = results["area"]
    top = schematic(lay["desc"])
    out = dict(layout_dir=lay["folder"].name, area=dict(um2=a_um2, w_um=w_um, h_um=h_um),
               mirror_c=lay["mirror_c"], devices=netlist.device_count(top), gate_width_um=netlist.gate_width(top),
               ramp_cap=lay["desc"]["t_off_chain"].get("ramp_cap"), centring=results["centring"],
               bench=dict(pre=results["pre"]["summary"], post=lay["post"]["summary"]))
    trim = results.get("trim")
    if trim:
        out["laid_out"] = "untrimmed"
        out["trim"] = {k: trim[k] for k in ("target", "chosen", "unclean", "corners")}
        out["trim"]["sweeps"] = {c: [{k: p.get(k) for k in ("gain", "clean", "range_ps")} for p in pts]
                                 for c, pts in trim["sweeps"].items()}
        out["trim"]["plot"] = str(trim["plot"])
        # the specification's bench "trim sweep", by column (scope.toml: bench_trim_sweep)
        out["benches"] = {"trim_sweep": {f"{c}_pre": len(pts) for c, pts in trim["sweeps"].items()}}
    return out


# ---------------------------------------------------------------- report
def report_lines(sb):
    """The core's sign-off, area, mirrored pairs, centring and gain table (summary()'s)."""
    from egtam.signoff import cells
    from egtam import trimcode
    lines = cells.table(sb.get("cells") or {})
    if "area" not in sb:
        return lines
    if sb.get("trim"):
        tr = sb["trim"]
        lines += trimcode.table_lines(tr["chosen"], tr["sweeps"], tr["target"])
        lines.append("laid out: the untrimmed core (release 0.1); its figures are the _untrimmed columns")
    worst = max((abs(p["c_ff"] - p["c_mirror_ff"]) for p in sb["mirror_c"]
                 if p["c_ff"] is not None and p["c_mirror_ff"] is not None), default=None)
    lines += [f"area {sb['area']['w_um']:.2f} x {sb['area']['h_um']:.2f} um = {sb['area']['um2']:.0f} um2",
              f"mirrored nets: {len(sb['mirror_c'])} pairs, largest C difference "
              f"{'-' if worst is None else f'{worst:.3f}'} fF"]
    for c in sb.get("centring", []):
        lines.append(f"centring: ramp cmim side {c['side_um']} um; " + "; ".join(
            f"{k}: T_off {v['t_off_ps']:.0f} ps, tie {_ps(v['tie_ps'], v['t_off_ps'] - (v['margin_tie_ps'] or 0))}, "
            f"plateau centre {_ps(v['centre_ps'])}, cliff {_ps(v['cliff_ps'])}, shift {v['shift_ps']:+.1f}"
            for k, v in c["corners"].items()))
    return lines + gain_table(sb.get("bench", {})).splitlines()


def gain_table(bench):
    """Measured gain beside the log-law fit and the operating-point hand analysis."""
    def f(v, p=2):
        return "-" if v is None or v != v else f"{v:.{p}f}"
    names = {"td": "in loop", "notd": "bypassed"}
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
