"""Place and route the time-amplifier core from the netlister's object model.

Floorplan: one row of abutted leaf cells (Metal1 rails shared by abutment),
mirror-symmetric about its centre:
  ibuf_a, toff_a | latch 1 | latch 2 | toff_b, ibuf_b   (b side mirrored)
  latch k = out_ka, td_ka chain, nand_ka | nand_kb, td_kb chain, out_kb (mirrored)
Routing: every pin gets a Metal2 stub at its own x (cells keep pins >= one
Metal2 pitch apart, also across abutted cells), rising or falling to a Metal3
track over the row; tracks are shared by the left-edge algorithm. With all
stubs at distinct x there are no vertical constraints, so left-edge is optimal.
A net and its mirror image that both cross the row centre cannot share a track;
such a pair is twisted in a spacer cell at the centre: each net runs on track k
on its own side and on track k+1 on the other, so each sees the mirror image of
the other's wiring (a Metal4 jumper for one, Metal2 for the other). Untwisted,
the pair's two tracks see different cells below (measured on the spine: 5.3 fF
apart on the T_off chain ends, a 27 ps systematic offset post-layout).
The cmim units sit over the row on Metal5/TopMetal1: their plates cover the VSS
rail and drop to it by a via stack; their PLUS island drops on Metal4 to the
track of its latch output.

build_layout() is the entry for Python callers: it runs KLayout in a
subprocess on egtam/layout_main.py, which calls build() here.
"""
import copy
import os
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from egtam import description, kit, netlist

REPO = Path(__file__).resolve().parent.parent
# planted layout faults (egtam.faults), and "renamed": the clean tile with the
# cells that missize and cmim_area redraw under their own names, which must
# match its schematic (so those two are caught by their 5 nm, not by a name)
VARIANTS = (None, "missize", "cmim_area", "extra", "open", "short", "spacing", "narrow", "renamed")
# instances whose cell a variant redraws; its schematic (fault_schematic) names
# that cell alike, since a layout cell without a schematic twin is flattened
# by the kit's LVS and mismatches whatever it holds
REDRAWN = {"missize": ("nand1a",), "cmim_area": ("c1a_0",), "renamed": ("nand1a", "c1a_0")}
MISSIZE_NM = 5              # one grid step: LVS compares W exactly
CMIM_AREA_NM = 5            # one grid step on one side of one cmim unit: LVS compares A and P exactly

TRACK_PITCH_NM = 420        # Metal3 0.20 wide + 0.21 space, 10 nm to spare
TRACK_Y0_NM = 1000          # lowest track: clear of the VSS via stacks on the rail
STUB_MIN_NM = 720           # Metal2/3 segment length for Mn.d (0.144 um^2 at 0.20 wide)
TWIST_G0_NM = 300           # twist jumpers at centre +-g: Metal3 gap 2g - 0.29 >= 0.21 um
TWIST_DG_NM = 600           # the next twisted pair's jumpers one via pad and a space further out


# ---------------------------------------------------------------- placement
def row_order(top, desc):
    """Instance names left to right and whether each is mirrored.

    The left half is the A side and latch 1; the right half is its mirror
    image (netlist.mirror_name), drawn mirrored, so the two latches and the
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
    order = [(n, False) for n in half] + [(netlist.mirror_name(n), True) for n in half[::-1]]
    names = [n for n, _ in order]
    logic = {i.name for i in top.insts if i.cell.kind != "cmim"}
    if set(names) != logic or len(names) != len(set(names)):
        raise RuntimeError(f"row order does not cover the netlist: "
                           f"missing {sorted(logic - set(names))}, extra {sorted(set(names) - logic)}")
    return order


# ---------------------------------------------------------------- routing
@dataclass
class Net:
    name: str
    stubs: list = field(default_factory=list)      # (x, y): Via1 on a cell pin, Metal2 to the track
    drops: list = field(default_factory=list)      # (x, y, on_island): Metal4 down to the track,
                                                   # from a Via4 on a cmim island when on_island
    track: int = -1
    span: tuple = (0, 0)
    segs: list = field(default_factory=list)       # (x0, x1, track) Metal3 pieces
    twist: tuple = None                            # (g, jumper layer) of a twisted net

    def track_at(self, x):
        """Track of the Metal3 piece over x (a twisted net has one each side)."""
        return next(t for x0, x1, t in self.segs if x0 <= x <= x1)


def left_edge(nets, row_w=None):
    """Assign tracks, left-edge order: each net on the lowest track where it fits.

    With row_w, a net and its mirror image about the row centre (same pins
    mirrored) are placed as one item on one track, so the two latches and the
    two sides of each latch get the same wiring; a pair whose spans overlap
    (nets crossing the centre) cannot share a track and falls back to two.
    Such a crossing pair is placed first, on two tracks k, k+1 of its own
    about the centre, and twisted there (see the module text): pair p has its
    jumpers at centre +- (TWIST_G0_NM + p TWIST_DG_NM).
    Returns the number of tracks; sets each net's segs (and twist).
    """
    from egtam.cells import common as cm
    items, crossing, done = [], [], set()
    hv = cm.VIA // 2 + cm.VIA_END
    if row_w is not None:
        key = {}
        def pts(n):
            return [p[:2] for p in n.stubs + n.drops]

        for n in nets:
            key[tuple(sorted(pts(n)))] = n
        for n in nets:
            if n.name in done:
                continue
            mirror = tuple(sorted((row_w - x, y) for x, y in pts(n)))
            m = key.get(mirror)
            pair = [n] if m is None or m is n else [n, m]
            if len(pair) == 2 and _dist(*pair[0].span, *pair[1].span) < cm.MN_SP:
                crossing.append(sorted([n, m], key=lambda q: q.span))
            else:
                items.append(pair)
            done.update(p.name for p in pair)
    else:
        items = [[n] for n in nets]
    tracks = []

    def fits(k, spans):
        return all(_dist(*sp, *o) >= cm.MN_SP for sp in spans for o in tracks[k])

    c = (row_w or 0) // 2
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
                if x1 - x0 < STUB_MIN_NM:
                    raise RuntimeError(f"twisted net {q.name}: a {x1 - x0} nm piece; widen the spacer")
                tracks[t].append((x0, x1))
    for it in sorted(items, key=lambda it: min((n.span[0], n.span[1], n.name) for n in it)):
        spans = [n.span for n in it]
        k = next((k for k in range(len(tracks)) if fits(k, spans)), None)
        if k is None:
            k = len(tracks)
            tracks.append([])
        tracks[k] += spans
        for n in it:
            n.track = k
            n.segs = [(n.span[0], n.span[1], k)]
    return len(tracks)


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
    from egtam.cells import common as cm
    name = f"spacer_w{width}"
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cm.rails_and_wells(cm.Drawer(layout, cell), tpl, width)
        cell.set_property("width_nm", width)
    return cell


def _dist(a0, a1, b0, b1):
    return max(b0 - a1, a0 - b1)


def _span(xs):
    from egtam.cells import common as cm
    h = cm.VIA // 2 + cm.VIA_END
    x0, x1 = min(xs) - h, max(xs) + h
    if x1 - x0 < STUB_MIN_NM:
        grow = STUB_MIN_NM - (x1 - x0)
        x0 -= grow // 2 + grow % 2
        x1 += grow // 2
    return (cm.up5(x0) - (5 if cm.up5(x0) != x0 else 0), cm.up5(x1))


def pack_symmetric(targets, widths, gap, row_w):
    """Left x of an even number of units (sorted by target), near their targets.

    The right half is packed outwards from the centre, each unit as near its
    target as `gap` to its neighbour allows; the left half is its exact mirror
    image (unit k mirrors unit n-1-k, of the same width), so the two latches
    and the two sides of a latch see the same capacitor wiring.
    """
    from egtam.cells import common as cm
    n = len(targets)
    if n % 2 or any(widths[k] != widths[n - 1 - k] for k in range(n)):
        raise ValueError("cmim units come in mirror pairs")
    xs = [0] * n
    lim = cm.up5(-(-(row_w + gap) // 2))
    for k in range(n // 2, n):
        xs[k] = max(lim, cm.up5(targets[k] - widths[k] // 2))
        lim = xs[k] + widths[k] + gap
        xs[n - 1 - k] = row_w - xs[k] - widths[k]
    return xs


def place_caps(layout, top, d, caps, cells, nets, row_w, tpl):
    """Put the cmim units over the row and wire them; adds their drops to `nets`.

    One row of units, packed symmetrically near the nets they load, when they
    fit over the logic row (units of any size). Otherwise, for units all of
    one size, a grid of rows (same x slots): row 0 plates drop to the VSS rail
    by via stacks, upper plates reach the plate below by a Metal5 bridge at
    their left edge, and an upper unit's Metal4 drop jogs right by 0.62 um per
    row to pass the islands below it. Neighbours keep their TopMetal1 TM1.b
    apart (_row_slots, _cap_standoff); an island too near its track gets a
    Metal4 pad for M4.d (_island_pads, once build has assigned the tracks).
    """
    from egtam.cells import cmim, common as cm

    geo = {i.name: cmim.geometry(i.cell.params["w_um"], i.cell.params["l_um"]) for i in caps}
    # 1.44 um between MIMs, 0.24 between their Metal5 plates; TopMetal1 needs more
    # where it reaches within 0.10 um of the MIM edge (_cap_standoff)
    gap = cm.TM1_SP - 2 * 110 + 20
    pad = {i.name: _cap_standoff(layout, cells[i.cell.name], geo[i.name], gap) for i in caps}
    target = {q: sum(p[0] for p in nets[q].stubs) // len(nets[q].stubs)
              for q in {i.nets["PLUS"] for i in caps}}
    units = sorted(caps, key=lambda u: (target[u.nets["PLUS"]], u.name))
    span = sum(geo[u.name]["w"] + 2 * pad[u.name] + gap for u in units) - gap + 2 * cm.MIM_M5_ENC
    if span <= row_w and len(units) % 2 == 0:
        for u, x in zip(units, _row_slots(layout, units, cells, geo, pad, target, gap, row_w)):
            _cap_unit(top, d, cells[u.cell.name], geo[u.name], x, nets[u.nets["PLUS"]], row_w, tpl)
        return 1
    if len({u.cell.name for u in units}) > 1:
        raise RuntimeError(f"cmim units of several sizes ({span / 1000:.1f} um) do not fit over "
                           f"the {row_w / 1000:.1f} um row")
    return _cap_grid(top, d, units, cells, geo, nets, row_w, tpl, gap, pad[units[0].name])


def _tm1_x(layout, cell):
    """x span of a cmim unit's TopMetal1 (PCell plate and tab), from its MIM's left edge."""
    from egtam.cells import common as cm
    b = cell.bbox_per_layer(layout.layer(*cm.L["topmetal1"]))
    return b.left, b.right


def _cap_standoff(layout, cell, g, gap):
    """Margin (nm) a unit keeps on each side, besides `gap`, from any neighbour.

    `gap` holds TM1.b between units whose TopMetal1 stays 0.10 um inside the
    MIM. It reaches further out where the PCell's plate starts at the MIM edge
    (0.06 past it) and on a unit narrower than TM1.a, whose tab is 1.64 wide.
    """
    from egtam.cells import common as cm
    left, right = _tm1_x(layout, cell)
    return cm.up5(max(0, max(-left, right - g["w"]) + (cm.TM1_SP - gap) // 2))


def _row_slots(layout, units, cells, geo, pad, target, gap, row_w):
    """Left x of each unit's MIM in the one-row packing (pack_symmetric).

    A pair of neighbours takes its standoff (pad) only when their TopMetal1
    would come closer than TM1.b: a unit set well inside its MIM needs none
    beside another. The mirror pair takes it too, so both halves stay alike.
    """
    from egtam.cells import common as cm
    n = len(units)
    tm1 = [_tm1_x(layout, cells[u.cell.name]) for u in units]
    used = [0] * n
    for _ in range(n + 1):
        widths = [geo[u.name]["w"] + 2 * p for u, p in zip(units, used)]
        slots = pack_symmetric([target[u.nets["PLUS"]] for u in units], widths, gap, row_w)
        xs = [x + p for x, p in zip(slots, used)]
        close = [k for k in range(n - 1) if xs[k + 1] + tm1[k + 1][0] - xs[k] - tm1[k][1] < cm.TM1_SP]
        if not close:
            return xs
        for k in close:
            for j in (k, k + 1, n - 1 - k, n - 2 - k):
                used[j] = pad[units[j].name]
    raise RuntimeError("cmim units: no packing keeps their TopMetal1 TM1.b apart")


def _island_pads(d, routed):
    """A Metal4 landing pad under each island whose drop would miss M4.d.

    The drop runs from the island to its net's track, 0.2 um wide; on a small
    unit the island can sit within 0.43 um of that track, and the drop is then
    under 0.144 um^2. Needs the tracks (left_edge has run on `routed`).
    """
    from egtam.cells import common as cm
    hv, h = cm.VIA // 2 + cm.VIA_END, cm.PAD_MN // 2
    for n in routed:
        for px, py, on_island in n.drops:
            if on_island and abs(py - track_y(n.track_at(px))) + 2 * hv < STUB_MIN_NM:
                d.rect("metal4", px - h, py - h, px + h, py + h)


def _cap_unit(top, d, cell, g, x, net, row_w, tpl):
    """One unit on row 0: PLUS island drops to its net's track, MINUS plate to the VSS rail."""
    import klayout.db as db
    from egtam.cells import common as cm
    yb = cm.MIM_M5_ENC                             # plates start on the row's bottom edge
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, yb)))
    ix, iy = g["island_c"]
    net.drops.append((x + ix, yb + iy, True))
    pl = g["plate"]
    stacks = [sx for sx in (x + pl[0] + 400, x + pl[2] - 400) if cm.PAD_MN < sx < row_w - cm.PAD_MN]
    if not stacks:
        raise RuntimeError(f"{cell.name}: its plate misses the VSS rail")
    for sx in stacks:
        for v in (1, 2, 3):
            d.via(v, sx, tpl.rail // 2, lo_pad=False, hi_pad=True)
        d.via(4, sx, tpl.rail // 2, lo_pad=False, hi_pad=False)


def _cap_grid(top, d, units, cells, geo, nets, row_w, tpl, gap, pad):
    """Units of one size in rows over the logic row (see place_caps); `pad` is
    their standoff on each side (_cap_standoff)."""
    import klayout.db as db
    from egtam.cells import common as cm
    g = geo[units[0].name]
    pitch = g["w"] + gap + 2 * pad
    pl = g["plate"]
    ix, iy = g["island_c"]
    per_row = max(1, min(len(units), (row_w - (pl[2] - pl[0] - g["w"])) // pitch))
    n_rows = -(-len(units) // per_row)
    row_pitch_y = (g["bbox"][3] - g["bbox"][1]) + cm.TM1_SP
    x0 = cm.up5((row_w - (per_row * pitch - gap - 2 * pad)) // 2)
    slots = [x0 + k * pitch for k in range(per_row)]
    jog = 620
    if n_rows > 1 and ix + jog * (n_rows - 1) + cm.MN_W > g["w"] + 600:
        raise RuntimeError(f"too many rows of cmim units ({n_rows}) for their width")
    hv = cm.VIA // 2 + cm.VIA_END
    for r in range(n_rows):
        yb = cm.MIM_M5_ENC + r * row_pitch_y
        for k, u in enumerate(units[r * per_row:(r + 1) * per_row]):
            x = slots[k]
            if r == 0:
                _cap_unit(top, d, cells[u.cell.name], g, x, nets[u.nets["PLUS"]], row_w, tpl)
                continue
            top.insert(db.CellInstArray(cells[u.cell.name].cell_index(), db.Trans(x, yb)))
            d.rect("metal5", x + pl[0], yb - row_pitch_y + pl[3] - 10, x + pl[0] + 1000, yb + pl[1] + 10)
            # island -> Metal4 down into this unit's plate area, jog right, then on down
            xj, yj = x + ix + jog * r, yb + 300
            d.via(4, x + ix, yb + iy, lo_pad=True, hi_pad=False)
            d.rect("metal4", x + ix - cm.MN_W // 2, yj - cm.MN_W // 2, x + ix + cm.MN_W // 2, yb + iy + hv)
            d.rect("metal4", x + ix - cm.MN_W // 2, yj - cm.MN_W // 2, xj + cm.MN_W // 2, yj + cm.MN_W // 2)
            nets[u.nets["PLUS"]].drops.append((xj, yj, False))
    return n_rows


# ---------------------------------------------------------------- build (inside KLayout)
def build(layout, desc, variant=None):
    """Draw the core into `layout`; return (top cell, report dict)."""
    from egtam.cells import common as cm

    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant!r} (one of {VARIANTS[1:]})")
    top_sub = netlist.ta_core(desc)
    cell_of, leaves = _leaf_cells(top_sub, variant)
    tpl = cm.template_for(leaves)
    cells = {s.name: draw_leaf(layout, s, tpl) for s in leaves}
    if variant == "missize":
        _plant_missize(layout, cells[cell_of["nand1a"].name], tpl)
    top = layout.create_cell(top_sub.name)
    d = cm.Drawer(layout, top)
    place, nets, ties, row_w = _place_row(layout, top, top_sub, desc, cell_of, cells, tpl)
    h = tpl.height
    d.rect("metal1", 0, 0, row_w, tpl.rail)
    d.rect("metal1", 0, h - tpl.rail, row_w, h)
    # Pin shapes under the rail labels: Magic makes a port only of a label on a pin shape.
    d.label("metal1", "VSS", 150, tpl.rail // 2, (0, 0, row_w, tpl.rail))
    d.label("metal1", "VDD", 150, h - tpl.rail // 2, (0, h - tpl.rail, row_w, h))
    caps = [netlist.Inst(i.name, cell_of[i.name], i.nets) for i in top_sub.insts if i.cell.kind == "cmim"]
    if caps:
        place_caps(layout, top, d, caps, cells, nets, row_w, tpl)
    if variant == "extra":
        _plant_extra(top, d, caps, cells, nets, row_w, tpl)
    # top pins get a track even when their net has a single pin
    routed = [n for n in nets.values() if len(n.stubs) + len(n.drops) >= 2 or n.name in PIN_NETS]
    for n in routed:
        n.span = _span([p[0] for p in n.stubs + n.drops])
    n_tracks = left_edge(routed, row_w)
    _island_pads(d, routed)
    cut = None
    if variant == "open":
        # fault (b): the feedback stub into one latch NAND is left out
        fb = next(i for i in top_sub.insts if i.name == "nand1a").nets["A"]
        cut = (fb, min(nets[fb].stubs, key=lambda p: abs(p[0] - place["nand1a"][0])))
    _draw_routes(d, routed, row_w, cut)
    _draw_ties(d, ties, tpl)
    if variant == "spacing":
        _plant_spacing(d, routed)
    if variant == "short":
        _plant_short(d, routed)
    bbox = top.bbox()
    report = dict(top=top_sub.name, cell_height_um=h / 1000, row_length_um=row_w / 1000,
                  tracks=n_tracks, template=dict(wn_max_um=tpl.wn_max / 1000, wp_max_um=tpl.wp_max / 1000),
                  bbox_um=(bbox.left / 1000, bbox.bottom / 1000, bbox.right / 1000, bbox.top / 1000),
                  area_um2=round(bbox.width() * bbox.height() / 1e6, 1),
                  cells={n: (p[0] / 1000, p[1] / 1000, p[2]) for n, p in place.items()},
                  routes={n.name: [dict(track=t, x0_um=x0 / 1000, x1_um=x1 / 1000) for x0, x1, t in n.segs]
                          for n in routed})
    return top, report


PIN_NETS = ["A", "B", "OUTA", "OUTB"]


def fault_schematic(top_sub, variant):
    """The schematic a variant's layout must match: the clean circuit, each
    instance the variant redraws (REDRAWN) on a renamed twin of its clean cell."""
    top = copy.copy(top_sub)
    top.insts = [netlist.Inst(i.name, _renamed(i.cell, variant), i.nets)
                 if i.name in REDRAWN.get(variant, ()) else i for i in top_sub.insts]
    return top


def _renamed(sub, variant):
    twin = copy.copy(sub)
    twin.name = f"{sub.name}_{variant}"
    return twin


def _leaf_cells(top_sub, variant):
    """Cell of every instance, and the leaves to draw, with a layout fault planted."""
    cell_of = {i.name: i.cell for i in fault_schematic(top_sub, variant).insts}
    leaves = list({c.name: c for c in cell_of.values()}.values())
    # fault cmim_area: one load cmim drawn one grid step (5 nm) longer on one side
    # than its schematic twin, the smallest change there is; LVS catches it
    # (A and P off by 0.06 % and 0.03 % on the core's 8.5 um unit)
    if variant == "cmim_area":
        c = cell_of["c1a_0"]
        cell_of["c1a_0"] = netlist.cmim(c.params["w_um"], round(c.params["l_um"] + CMIM_AREA_NM / 1000, 3))
        cell_of["c1a_0"].name = c.name
        leaves = [cell_of["c1a_0"] if s.name == c.name else s for s in leaves]
    # fault (d), the mission's own: two devices narrowed to 0.10 um, under the kit
    # minimum of 0.15 um (the nMOS of the first T_off inverter on side a, the pMOS
    # on side b: two distinct cells, so DRC reports both); DRC must refuse them
    if variant == "narrow":
        c = cell_of["toff_a0"].params
        cell_of["toff_a0"] = netlist.inv(0.1, c["wp_um"], c["l_um"])
        cell_of["toff_b0"] = netlist.inv(c["wn_um"], 0.1, c["l_um"])
        leaves = leaves + [cell_of["toff_a0"], cell_of["toff_b0"]]
    return cell_of, leaves


def _place_row(layout, top, top_sub, desc, cell_of, cells, tpl):
    """Abut the logic cells in row order (spacer at the centre when nets cross
    it); returns placements, the nets with their pin points, the pins tied to
    a rail, and the row length."""
    import klayout.db as db
    from egtam.cells import common as cm
    byname = {i.name: i for i in top_sub.insts}
    order = row_order(top_sub, desc)
    # Twisted pairs need the centre clear of pins: Metal2/4 jumpers reach g + 0.145,
    # a neighbour's stub edge sits 0.25 in from its cell edge, 0.21 apart.
    pairs = len(crossing_nets(top_sub, order)) // 2
    sp = None
    if pairs:
        g_max = TWIST_G0_NM + (pairs - 1) * TWIST_DG_NM
        sp_half = cm.up5(g_max + cm.VIA // 2 + cm.VIA_END + cm.MN_SP - (cm.PIN_EDGE - cm.MN_W // 2))
        # and 1.0 um at least: its own tap Activ (width - 0.48) x 0.3 meets Act.d (0.122 um^2)
        sp = spacer(layout, tpl, max(2 * sp_half, 1000))
    x, place, nets, ties = 0, {}, {}, []
    for idx, (name, mirror) in enumerate(order):
        if sp is not None and idx == len(order) // 2:
            top.insert(db.CellInstArray(sp.cell_index(), db.Trans(x, 0)))
            place["spacer"] = (x, cm.cell_width(sp), False)
            x += cm.cell_width(sp)
        c = cells[cell_of[name].name]
        w = cm.cell_width(c)
        t = db.Trans(x + w, 0) * db.Trans.M90 if mirror else db.Trans(x, 0)
        top.insert(db.CellInstArray(c.cell_index(), t))
        place[name] = (x, w, mirror)
        for pin, pts in cm.pins(layout, c).items():
            if pin in ("VDD", "VSS"):
                continue
            p = t * db.Point(*pts[0][:2])
            n = byname[name].nets[pin]
            if n in ("VDD", "VSS"):
                ties.append((n, p.x, p.y))
            else:
                nets.setdefault(n, Net(n)).stubs.append((p.x, p.y))
        x += w
    return place, nets, ties, x


def track_y(k):
    return TRACK_Y0_NM + k * TRACK_PITCH_NM


def _draw_routes(d, routed, row_w, cut=None):
    """Metal3 tracks (each net labelled with its name), Metal2 stubs to the
    cell pins, Metal4 drops from the cmim islands, and the twist jumpers."""
    from egtam.cells import common as cm
    hv = cm.VIA // 2 + cm.VIA_END
    for n in routed:
        for x0, x1, t in n.segs:
            ty = track_y(t)
            d.rect("metal3", x0, ty - cm.MN_W // 2, x1, ty + cm.MN_W // 2)
        # every routed net is named, so LVS and the extracted netlist know it;
        # only the top pins get a pin shape (Magic makes a port of those alone)
        x0, x1, t = n.segs[0]
        ty = track_y(t)
        box = (x0, ty - cm.MN_W // 2, x1, ty + cm.MN_W // 2)
        d.label("metal3", n.name, (x0 + x1) // 2, ty, box if n.name in PIN_NETS else None)
        if n.twist:
            _draw_twist(d, n, row_w // 2)
        for px, py in n.stubs:
            if cut and cut[0] == n.name and cut[1] == (px, py):
                continue
            ty = track_y(n.track_at(px))
            y0, y1 = min(py, ty) - hv, max(py, ty) + hv
            if y1 - y0 < STUB_MIN_NM:
                y1 = y0 + STUB_MIN_NM if py >= ty else y1
                y0 = y1 - STUB_MIN_NM
            d.rect("metal2", px - cm.MN_W // 2, y0, px + cm.MN_W // 2, y1)
            d.via(1, px, py, lo_pad=False, hi_pad=False)
            d.via(2, px, ty, lo_pad=False, hi_pad=False)
        for px, py, on_island in n.drops:
            ty = track_y(n.track_at(px))
            y0, y1 = min(py, ty) - hv, max(py, ty) + hv
            d.rect("metal4", px - cm.MN_W // 2, y0, px + cm.MN_W // 2, y1)
            d.via(3, px, ty, lo_pad=False, hi_pad=False)
            if on_island:
                d.via(4, px, py, lo_pad=False, hi_pad=False)


def _draw_twist(d, n, cx):
    """Jumper of a twisted net: up (or down) at the left piece's end, along the upper track to the right piece."""
    from egtam.cells import common as cm
    hv = cm.VIA // 2 + cm.VIA_END
    g, layer = n.twist
    v = 3 if layer == "metal4" else 2
    xa, xb = cx - g, cx + g
    ya, yb = track_y(n.track_at(xa - hv)), track_y(n.track_at(xb + hv))
    xv = xa if ya < yb else xb          # the vertical leg sits at the lower track's end
    y_lo, y_hi = min(ya, yb), max(ya, yb)
    d.rect(layer, xv - cm.MN_W // 2, y_lo - hv, xv + cm.MN_W // 2, y_hi + hv)
    d.rect(layer, xa - hv, y_hi - cm.MN_W // 2, xb + hv, y_hi + cm.MN_W // 2)
    d.via(v, xa, ya, lo_pad=False, hi_pad=False)
    d.via(v, xb, yb, lo_pad=False, hi_pad=False)


def _draw_ties(d, ties, tpl):
    """A pin tied to a rail (the replica NAND's feedback input, held high as
    the latch's is): a Metal2 strap from its pad straight to the rail."""
    from egtam.cells import common as cm
    for rail, px, py in ties:
        ry = tpl.rail // 2 if rail == "VSS" else tpl.height - tpl.rail // 2
        hv = cm.VIA // 2 + cm.VIA_END
        d.rect("metal2", px - cm.MN_W // 2, min(py, ry) - hv, px + cm.MN_W // 2, max(py, ry) + hv)
        d.via(1, px, py, lo_pad=False, hi_pad=False)
        d.via(1, px, ry, lo_pad=False, hi_pad=False)


def _tracks_side_by_side(routed):
    """The lowest untwisted net with a net on the track above it over the same
    x: (net, net above, x0, x1 of their common span)."""
    by_track = {}
    for n in routed:
        by_track.setdefault(n.track, []).append(n)
    for n in sorted((n for n in routed if not n.twist), key=lambda n: (n.track, n.span)):
        above = [m for m in by_track.get(n.track + 1, []) if not m.twist
                 if min(n.span[1], m.span[1]) - max(n.span[0], m.span[0]) > 0]
        if above:
            m = above[0]
            return n, m, max(n.span[0], m.span[0]), min(n.span[1], m.span[1])
    raise RuntimeError("no two overlapping tracks to plant a fault between")


def _plant_spacing(d, routed):
    """Fault (c): one track's Metal3 edge moved to 0.09 um of the track above it."""
    from egtam.cells import common as cm
    n, _, a0, a1 = _tracks_side_by_side(routed)
    ty = track_y(n.track)
    d.rect("metal3", a0, ty + cm.MN_W // 2, a1, ty + TRACK_PITCH_NM - cm.MN_W // 2 - 90)


def _plant_short(d, routed):
    """Fault: a Metal3 bridge of minimum width from one track to the track
    above, two nets (ramp node a_r and input a0 on the core), at the middle of
    their common span: drawn to the rules, so only LVS can see it."""
    from egtam.cells import common as cm
    n, _, a0, a1 = _tracks_side_by_side(routed)
    ty, xc = track_y(n.track), cm.up5((a0 + a1) // 2)
    d.rect("metal3", xc - cm.MN_W // 2, ty, xc + cm.MN_W // 2, ty + TRACK_PITCH_NM)


def _plant_missize(layout, cell, tpl):
    """Fault missize: NAND A's rightmost nMOS finger one grid step wider than
    its schematic (through the PCell every finger grows: 20 nm at least on the core's 4).
    Its Activ grows MISSIZE_NM past the gate's end, over the gate and 0.1 um
    of source and drain, so the gate's edges on both sides touch diffusion
    over the extra 5 nm: on the core, 4.005 um of nMOS against 4 um."""
    import klayout.db as db
    from egtam.cells import common as cm

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*cm.L[name])))

    gates = [p.bbox() for p in (region("activ") & region("gatpoly")).each()]
    g = max((b for b in gates if b.top <= tpl.nt), key=lambda b: b.left)
    cm.Drawer(layout, cell).rect("activ", g.left - 100, g.top, g.right + 100, g.top + MISSIZE_NM)


def _plant_extra(top, d, caps, cells, nets, row_w, tpl):
    """Fault extra: one cmim unit the schematic lacks (the design's smallest),
    from latch output q1b to VSS, in the free span over the row centre next
    to the units left of it."""
    from egtam.cells import cmim, common as cm
    unit = min((i.cell for i in caps), key=lambda c: c.params["w_um"] * c.params["l_um"])
    g = cmim.geometry(unit.params["w_um"], unit.params["l_um"])
    left = max(i.bbox().right for i in top.each_inst()
               if i.cell.name.startswith("cmim") and i.bbox().center().x < row_w // 2)
    x = cm.up5(left + 240 - g["plate"][0])          # 0.24 um between plates, as place_caps packs them
    _cap_unit(top, d, cells[unit.name], g, x, nets["q1b"], row_w, tpl)


def draw_leaf(layout, sub, tpl):
    """The leaf cell of a netlist Subckt, drawn by the module of its kind."""
    from egtam.cells import cmim, inverter, nand2, seitz
    if sub.kind == "cmim":
        return cmim.draw(layout, sub)
    draw = {"inv": inverter.draw, "nand2": nand2.draw, "seitz": seitz.draw}.get(sub.kind)
    if draw is None:
        raise ValueError(f"{sub.name}: no leaf cell of kind {sub.kind!r}")
    return draw(layout, sub, tpl)


def build_leaf(layout, desc, name):
    """One leaf cell of the design alone, as its own top (cell-level DRC/LVS)."""
    from egtam.cells import common as cm
    subs = {c.name: c for c in netlist.ta_core(desc).cells()}
    if name not in subs:
        raise ValueError(f"no leaf cell {name}; the design has {sorted(subs)}")
    tpl = cm.template_for(list(subs.values()))
    sub = subs[name]
    return draw_leaf(layout, sub, tpl), sub


# ---------------------------------------------------------------- entry for Python callers
def output_names(top_name, variant=None, leaf=None):
    stem = leaf if leaf else top_name + (f"_{variant}" if variant else "")
    return stem


def build_layout(desc_path, out_dir, variant=None, leaf=None):
    """Run KLayout on the description; return the GDS path.

    Writes <out>/<top>.gds (or <top>_<variant>.gds for a planted fault, whose
    top cell keeps the name <top>), plus <top>.cdl and <top>.spice from the
    netlister; a variant also gets the schematic its layout is checked against,
    <top>_<variant>.cdl (fault_schematic): the CDL beside a GDS has its stem.
    leaf=NAME writes that leaf cell alone as <NAME>.gds/.cdl.
    Raises RuntimeError with KLayout's output when it fails; a failed run leaves
    no GDS behind.
    """
    desc_path, out_dir = Path(desc_path).resolve(), Path(out_dir).resolve()
    desc = description.load(desc_path)
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant!r} (one of {VARIANTS[1:]})")
    out_dir.mkdir(parents=True, exist_ok=True)
    top = netlist.ta_core(desc)
    stem = output_names(top.name, variant, leaf)
    gds = out_dir / f"{stem}.gds"
    if gds.exists():
        gds.unlink()        # a failed run must not leave an older layout looking current
    cmd = [kit.tool("klayout"), "-zz", "-r", str(REPO / "egtam" / "layout_main.py"),
           "-rd", f"desc={desc_path}", "-rd", f"out={out_dir}"]
    if variant:
        cmd += ["-rd", f"variant={variant}"]
    if leaf:
        cmd += ["-rd", f"leaf={leaf}"]
    # The kit's PCell library, as KLayout starts, writes modules to the temp
    # folder under fixed names and deletes them: KLayouts started side by side
    # (egtam.faults) took each other's files, so each gets a temp folder of its own.
    with tempfile.TemporaryDirectory(prefix="egtam_klayout_") as tmp:
        proc = subprocess.run(cmd, capture_output=True, text=True, env=dict(kit.env(), TMPDIR=tmp))
    if proc.returncode != 0 or not gds.exists():
        raise RuntimeError(f"layout failed (klayout exit {proc.returncode}):\n"
                           f"{proc.stdout[-3000:]}\n{proc.stderr[-3000:]}")
    if leaf:
        sub = {c.name: c for c in top.cells()}[leaf]
        _write_atomic(out_dir / f"{stem}.cdl", netlist.write(sub, "cdl"))
    else:
        _write_atomic(out_dir / f"{top.name}.cdl", netlist.write(top, "cdl"))
        _write_atomic(out_dir / f"{top.name}.spice", netlist.write(top, "spice"))
        if variant:
            _write_atomic(out_dir / f"{stem}.cdl", netlist.write(fault_schematic(top, variant), "cdl"))
    return gds


def _write_atomic(path, text):
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)
