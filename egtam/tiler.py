"""What every block's layout uses: a row of abutted leaf cells, left-edge
routing on Metal3 tracks over it, net labels, rails and ties, and the mirror
map of the routing (a net and its mirror image about the row centre on one
track). A block places its own cells (its row order, its spacers) and calls
these; the cmim units over a row are egtam.cmim_rows.

Routing: every pin gets a Metal2 stub at its own x (cells keep pins >= one
Metal2 pitch apart, also across abutted cells), rising or falling to a Metal3
track over the row; tracks are shared by the left-edge algorithm. With all
stubs at distinct x there are no vertical constraints, so left-edge is optimal.
A net and its mirror image that both cross the row centre cannot share a
track; the block decides what to do with such pairs (the TA core twists them
at its centre: egtam.blocks.ta_core).

build_layout() is the entry for Python callers: it runs KLayout in a
subprocess on egtam/layout_main.py, which draws each cell of one block
with that block's draw().
"""
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from egtam import blocks, description, kit, netlist

REPO = Path(__file__).resolve().parent.parent
TRACK_PITCH_NM = 420        # Metal3 0.20 wide + 0.21 space, 10 nm to spare
TRACK_Y0_NM = 1000          # lowest track: clear of the VSS via stacks on the rail
STUB_MIN_NM = 720           # Metal2/3 segment length for Mn.d (0.144 um^2 at 0.20 wide)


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


def left_edge(nets, row_w=None, twist=None):
    """Assign tracks, left-edge order: each net on the lowest track where it fits.

    With row_w, a net and its mirror image about the row centre (same pins
    mirrored) are placed as one item on one track, so the two halves of a
    mirror-symmetric row get the same wiring. A pair whose spans overlap
    (nets crossing the centre) cannot share a track: `twist(pairs, tracks,
    row_w)` places such pairs first, on tracks of their own (a block's
    choice); without it each net of the pair is an item of its own.
    Returns the number of tracks; sets each net's segs (and twist).
    """
    from egtam.cells import rules
    items, crossing, done = [], [], set()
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
            if len(pair) == 2 and _dist(*pair[0].span, *pair[1].span) < rules.MN_SP and twist:
                crossing.append(sorted([n, m], key=lambda q: q.span))
            elif len(pair) == 2 and _dist(*pair[0].span, *pair[1].span) < rules.MN_SP:
                items += [[n], [m]]
            else:
                items.append(pair)
            done.update(p.name for p in pair)
    else:
        items = [[n] for n in nets]
    tracks = []

    def fits(k, spans):
        return all(_dist(*sp, *o) >= rules.MN_SP for sp in spans for o in tracks[k])

    if crossing:
        twist(crossing, tracks, row_w)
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


def _dist(a0, a1, b0, b1):
    return max(b0 - a1, a0 - b1)


def _span(xs):
    from egtam.cells import devices, rules
    h = rules.VIA // 2 + rules.VIA_END
    x0, x1 = min(xs) - h, max(xs) + h
    if x1 - x0 < STUB_MIN_NM:
        grow = STUB_MIN_NM - (x1 - x0)
        x0 -= grow // 2 + grow % 2
        x1 += grow // 2
    return (devices.up5(x0) - (5 if devices.up5(x0) != x0 else 0), devices.up5(x1))


def track_y(k):
    return TRACK_Y0_NM + k * TRACK_PITCH_NM


# ---------------------------------------------------------------- placement
def place_row(layout, top, order, cell_of, cells, byname, centre=None):
    """Abut the logic cells of `order` [(instance, mirrored)] left to right,
    `centre` (a cell, or None) between the two halves; returns placements,
    the nets with their pin points, the pins tied to a rail, and the row length."""
    import klayout.db as db
    from egtam.cells import assembly
    x, place, nets, ties = 0, {}, {}, []
    for idx, (name, mirror) in enumerate(order):
        if centre is not None and idx == len(order) // 2:
            top.insert(db.CellInstArray(centre.cell_index(), db.Trans(x, 0)))
            place["spacer"] = (x, assembly.cell_width(centre), False)
            x += assembly.cell_width(centre)
        c = cells[cell_of[name].name]
        w = assembly.cell_width(c)
        t = db.Trans(x + w, 0) * db.Trans.M90 if mirror else db.Trans(x, 0)
        top.insert(db.CellInstArray(c.cell_index(), t))
        place[name] = (x, w, mirror)
        for pin, pts in assembly.pins(layout, c).items():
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


def rails(d, row_w, tpl):
    """The row's Metal1 rails over its whole length, each labelled on a pin
    shape: Magic makes a port only of a label on a pin shape."""
    h = tpl.height
    d.rect("metal1", 0, 0, row_w, tpl.rail)
    d.rect("metal1", 0, h - tpl.rail, row_w, h)
    d.label("metal1", "VSS", 150, tpl.rail // 2, (0, 0, row_w, tpl.rail))
    d.label("metal1", "VDD", 150, h - tpl.rail // 2, (0, h - tpl.rail, row_w, h))


def routed_nets(nets, pin_nets):
    """Nets to route: two pin points or more, and every top pin; each with its span."""
    routed = [n for n in nets.values() if len(n.stubs) + len(n.drops) >= 2 or n.name in pin_nets]
    for n in routed:
        n.span = _span([p[0] for p in n.stubs + n.drops])
    return routed


def draw_routes(d, routed, row_w, pin_nets, twist=None):
    """Metal3 tracks (each net labelled with its name, a pin shape on the
    nets of `pin_nets`), Metal2 stubs to the cell pins, Metal4 drops from the cmim islands, and `twist(d, net, centre x)` for
    each twisted net."""
    from egtam.cells import rules
    hv = rules.VIA // 2 + rules.VIA_END
    for n in routed:
        for x0, x1, t in n.segs:
            ty = track_y(t)
            d.rect("metal3", x0, ty - rules.MN_W // 2, x1, ty + rules.MN_W // 2)
        # every routed net is named, so LVS and the extracted netlist know it;
        # only the top pins get a pin shape (Magic makes a port of those alone)
        x0, x1, t = n.segs[0]
        ty = track_y(t)
        box = (x0, ty - rules.MN_W // 2, x1, ty + rules.MN_W // 2)
        d.label("metal3", n.name, (x0 + x1) // 2, ty, box if n.name in pin_nets else None)
        if n.twist:
            twist(d, n, row_w // 2)
        for px, py in n.stubs:
            ty = track_y(n.track_at(px))
            y0, y1 = min(py, ty) - hv, max(py, ty) + hv
            if y1 - y0 < STUB_MIN_NM:
                y1 = y0 + STUB_MIN_NM if py >= ty else y1
                y0 = y1 - STUB_MIN_NM
            d.rect("metal2", px - rules.MN_W // 2, y0, px + rules.MN_W // 2, y1)
            d.via(1, px, py, lo_pad=False, hi_pad=False)
            d.via(2, px, ty, lo_pad=False, hi_pad=False)
        for px, py, on_island in n.drops:
            ty = track_y(n.track_at(px))
            y0, y1 = min(py, ty) - hv, max(py, ty) + hv
            d.rect("metal4", px - rules.MN_W // 2, y0, px + rules.MN_W // 2, y1)
            d.via(3, px, ty, lo_pad=False, hi_pad=False)
            if on_island:
                d.via(4, px, py, lo_pad=False, hi_pad=False)


def draw_ties(d, ties, tpl):
    """A pin tied to a rail (the replica NAND's feedback input, held high as
    the latch's is): a Metal2 strap from its pad straight to the rail."""
    from egtam.cells import rules
    for rail, px, py in ties:
        ry = tpl.rail // 2 if rail == "VSS" else tpl.height - tpl.rail // 2
        hv = rules.VIA // 2 + rules.VIA_END
        d.rect("metal2", px - rules.MN_W // 2, min(py, ry) - hv, px + rules.MN_W // 2, max(py, ry) + hv)
        d.via(1, px, py, lo_pad=False, hi_pad=False)
        d.via(1, px, ry, lo_pad=False, hi_pad=False)


def draw_leaf(layout, sub, tpl):
    """The leaf cell of a netlist Subckt, drawn by the module of its kind."""
    from egtam.cells import cmim, inverter, nand2, rppd, seitz, starved_inv
    if sub.kind == "cmim":
        return cmim.draw(layout, sub)
    draw = {"inv": inverter.draw, "nand2": nand2.draw, "seitz": seitz.draw,
            "starved_inv": starved_inv.draw, "dac_unit": starved_inv.draw, "rppd": rppd.draw}.get(sub.kind)
    if draw is None:
        raise ValueError(f"{sub.name}: no leaf cell of kind {sub.kind!r}")
    return draw(layout, sub, tpl)


def area_um2(gds, top):
    """(area in um^2, width, height) of the bounding box of `top` in a GDS file."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    box = ly.cell(top).dbbox()
    return box.width() * box.height(), box.width(), box.height()


# ---------------------------------------------------------------- entry for Python callers
def build_layout(desc_path, out_dir, block="ta_core", names=None):
    """Run KLayout on the description: draw the cells `names` of `block`
    (default: every cell of it, blocks.<block>.cells) and return {name: GDS path}.

    Each cell goes to <out>/<name>.gds with its netlists <name>.cdl and
    <name>.spice.
    Raises LayoutError naming each cell not drawn and why (the cells drawn
    are written all the same); a cell not drawn leaves no GDS behind.
    """
    desc_path, out_dir = Path(desc_path).resolve(), Path(out_dir).resolve()
    desc = description.load(desc_path)
    mod = blocks.module(block)
    subs = {c.name: c for c in mod.cells(desc)}
    names = list(subs) if names is None else list(names)
    unknown = [n for n in names if n not in subs]
    if unknown:
        raise ValueError(f"block {block}: no cell {unknown}; it has {sorted(subs)}")
    out_dir.mkdir(parents=True, exist_ok=True)
    for n in names:
        if (out_dir / f"{n}.gds").exists():
            (out_dir / f"{n}.gds").unlink()     # a failed run must not leave an older layout looking current
    cmd = [kit.tool("klayout"), "-zz", "-r", str(REPO / "egtam" / "layout_main.py"),
           "-rd", f"desc={desc_path}", "-rd", f"out={out_dir}", "-rd", f"block={block}",
           "-rd", f"cells={','.join(names)}"]
    # The kit's PCell library, as KLayout starts, writes modules to the temp
    # folder under fixed names and deletes them: KLayouts started side by side
    # took each other's files, so each gets a temp folder of its own.
    with tempfile.TemporaryDirectory(prefix="egtam_klayout_") as tmp:
        proc = subprocess.run(cmd, capture_output=True, text=True, env=dict(kit.env(), TMPDIR=tmp))
    drawn = {n: out_dir / f"{n}.gds" for n in names if (out_dir / f"{n}.gds").exists()}
    for n in drawn:
        _write_atomic(out_dir / f"{n}.cdl", netlist.write(subs[n], "cdl"))
        _write_atomic(out_dir / f"{n}.spice", netlist.write(subs[n], "spice"))
    if proc.returncode != 0 or len(drawn) < len(names):
        said = dict(re.findall(r"^failed (\S+): (.*)$", proc.stdout, re.M))
        why = {n: said.get(n, f"klayout exit {proc.returncode}: {(proc.stdout + proc.stderr)[-2000:]}")
               for n in names if n not in drawn}
        raise LayoutError(block, drawn, why)
    return drawn


class LayoutError(RuntimeError):
    """Cells of a block not drawn: `why` {cell: the reason}; `drawn` {cell: GDS path} of the others."""

    def __init__(self, block, drawn, why):
        self.drawn, self.why = drawn, why
        super().__init__(f"layout of block {block} failed: " + "; ".join(f"{n}: {w}" for n, w in why.items()))


def _write_atomic(path, text):
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)
