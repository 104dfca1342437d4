"""Cell assembly: a static CMOS cell from its n row and p row of MOS
PCells (devices.mos_pcell), its strips, input pads, Y bus and pins; and what
the tiler reads back from a drawn cell (its width and pin points).
"""
from dataclasses import dataclass

from egtam.cells.devices import (CELL_MARGIN, PAD_M1_W, PIN_EDGE, PIN_M1_H, PIN_M1_W, PIN_PITCH,
                                 Drawer, mos_pcell, place, rails_and_wells, up5)
from egtam.cells.rules import (ACT_SP, CNT, GRID_NM, L, M1_AREA, M1_SP, M1_W, METALS, POLY_SP, TEXT_DT, VIA,
                               VIA_END)

# ---------------------------------------------------------------- MOS cell builder
@dataclass
class Dev:
    """One MOS of a cell row: its PCell and the net of each source/drain strip."""
    kind: str            # "nmos" / "pmos"
    w_um: float
    l_um: float
    ng: int
    gate: str
    cols: list           # ng + 1 nets, left to right


def alternate(first, second, n):
    """Nets of n source/drain strips that alternate, starting with `first`."""
    return [first if k % 2 == 0 else second for k in range(n)]


def _dist(a0, a1, b0, b1):
    """Gap between intervals [a0, a1] and [b0, b1] (negative when they overlap)."""
    return max(b0 - a1, a0 - b1)


def _snap(v):
    """Down onto the 5 nm grid (negative v too)."""
    return v - v % GRID_NM


def _abut(geoms):
    """x offset of each PCell of a row so neighbours share their boundary strip."""
    xs = [-geoms[0].activ.left]
    for a, b in zip(geoms, geoms[1:]):
        xs.append(xs[-1] + a.cols[-1][0] - b.cols[0][0])
    return xs


def _row_span(geoms, xs):
    return geoms[-1].activ.right + xs[-1] - geoms[0].activ.left - xs[0]


def _centred(devs, geoms, partners, partner_xs):
    """x offset of each PCell centring it over its partner (same index) in the other row.

    A device that would come closer than Act.b to its left neighbour shares
    the neighbour's strip instead (same net), or else stands Act.b clear.
    """
    xs = []
    for k, (g, p, px) in enumerate(zip(geoms, partners, partner_xs)):
        x = _snap(px + (p.activ.left + p.activ.right - g.activ.left - g.activ.right) // 2)
        if k:
            a = geoms[k - 1]
            clear = xs[-1] + a.activ.right + ACT_SP - g.activ.left
            if x < clear:
                share = xs[-1] + a.cols[-1][0] - g.cols[0][0]
                x = share if devs[k - 1].cols[-1] == devs[k].cols[0] else clear
        xs.append(x)
    return xs


def _row_offsets(ndevs, pdevs, ngeo, pgeo):
    """x offsets of the n and p PCells, the leftmost Activ at the cell margin.

    The finger pitch follows the gate length: with one L per cell both rows
    abut alike and their gates line up. With different n and p lengths
    abutted rows drift apart and one input's gates slide under the next
    input's; so when the rows pair up device by device (same gate), the
    wider row abuts and each device of the narrower row is centred over its
    partner, on its own Activ if it no longer reaches its neighbour.
    """
    nx, px = (_abut(g) if g else [] for g in (ngeo, pgeo))
    paired = [n.gate for n in ndevs] == [p.gate for p in pdevs]
    sn, sp = (_row_span(g, x) if g else 0 for g, x in ((ngeo, nx), (pgeo, px)))
    if paired and sn > sp:
        px = _centred(pdevs, pgeo, ngeo, nx)
    elif paired and sp > sn:
        nx = _centred(ndevs, ngeo, pgeo, px)
    elif len(pdevs) == 1 and ndevs and pdevs[0].gate == ndevs[-1].gate:
        # one pMOS on the last nMOS's input (a starved inverter): above it, so
        # that input's poly stays clear of the other nMOS's gates
        px = _centred(pdevs, pgeo, ngeo[-1:], nx[-1:])
    left = min(g.activ.left + x for g, x in zip(ngeo + pgeo, nx + px))
    return [x + CELL_MARGIN - left for x in nx], [x + CELL_MARGIN - left for x in px]


def _place_row(cell, name, devs, geoms, xs, y0):
    """Insert one row's PCells; return its strips [(x, y0, y1, net)] and gates [(x0, x1, y0, y1, net)].

    A device whose first strip lands on its neighbour's last strip shares it
    (one net, one diffusion); any other neighbour keeps Act.b clear.
    """
    cols, gates, prev = [], [], None
    for dv, g, dx in zip(devs, geoms, xs):
        dy = y0 - g.activ.bottom
        place(cell, g.cell, dx, dy)
        new = [(c[0] + dx, c[1] + dy, c[2] + dy, n) for c, n in zip(g.cols, dv.cols)]
        act = g.activ.moved(dx, dy)
        if prev is not None and new[0][0] == cols[-1][0]:
            if new[0][3] != cols[-1][3]:
                raise ValueError(f"{name}: shared strip nets differ")
            new = new[1:]
        elif prev is not None and act.left - prev.right < ACT_SP:
            raise ValueError(f"{name}: {dv.kind} Activs {act.left - prev.right} nm apart, "
                             f"neither shared nor Act.b ({ACT_SP} nm) clear")
        cols += new
        gates += [(g0 + dx, g1 + dx, a + dy, b + dy, dv.gate) for g0, g1, a, b in g.gates]
        prev = act
    return cols, gates


def _input_pads(name, ncols, pcols, ngates, pgates, out):
    """Pad x and poly bar span of each input: (jog, {net: x}, {net: (x0, x1)}).

    Each input takes the first spot, nearest the middle of its own gates,
    where its pad clears the n output strips crossing the pad band and its
    bar clears every other gate and bar. Failing that, the rightmost n output
    strip jogs right (jog True) to free the pad band beside it.
    """
    hw = M1_W // 2
    out_x = [c[0] for c in ncols if c[3] == out]
    allg = ngates + pgates
    inputs = list(dict.fromkeys(g[4] for g in allg))

    def attempt(jog):
        cross = [(x - hw, x + hw) for x in out_x]
        if jog:
            cross[-1] = (out_x[-1] + hw, out_x[-1] + hw + M1_W)
        pads, bars = {}, {}
        for net in inputs:
            own = [(g0, g1) for g0, g1, _, _, n in allg if n == net]
            other = [(g0, g1) for g0, g1, _, _, n in allg if n != net]
            hull = (min(a for a, _ in own), max(b for _, b in own))
            mid = (hull[0] + hull[1]) // 2
            cands = sorted({c[0] for c in ncols + pcols} | {(a + b) // 2 for a, b in own},
                           key=lambda x: (abs(x - mid), x))
            for x in cands:
                p0, p1 = x - PAD_M1_W // 2, x + PAD_M1_W // 2
                bar = (min(hull[0], p0), max(hull[1], p1))
                ok = all(_dist(p0, p1, a, b) >= M1_SP for a, b in cross)
                ok &= all(_dist(*bar, a, b) >= POLY_SP for a, b in other)
                ok &= all(_dist(*bar, *bb) >= POLY_SP for bb in bars.values())
                ok &= all(abs(x - px) >= PIN_PITCH for px in pads.values())
                if ok:
                    pads[net], bars[net] = x, bar
                    break
            else:
                return None
        return pads, bars

    got = attempt(False)
    if got is not None:
        return (False,) + got
    got = attempt(True) if ncols[-1][3] == out else None
    if got is None:
        raise ValueError(f"{name}: no room for the input pads")
    return (True,) + got


def _n_strips(d, tpl, name, ncols, out, vss, jog):
    """nMOS strips: supply down to its rail, output up to the Y bus, stack nets
    over both bands, joined in the low band (or the high band past a VSS strip)."""
    hw = M1_W // 2
    lb0, lb1 = tpl.low_band
    hb0, hb1 = tpl.high_band
    yb1 = tpl.ybus[1]
    stack = {}
    for x, y0, y1, n in ncols:
        if n == vss:
            d.rect("metal1", x - hw, 0, x + hw, y1)
        elif n == out:
            d.rect("metal1", x - hw, y0, x + hw, hb1 if jog and x == ncols[-1][0] else yb1)
        else:
            d.rect("metal1", x - hw, lb0, x + hw, hb1)
            stack.setdefault(n, []).append(x)
    if jog:
        x = ncols[-1][0]
        d.rect("metal1", x - hw, hb0, x + hw + M1_W, hb1)
        d.rect("metal1", x + hw, hb0, x + hw + M1_W, yb1)
    for n, xs in stack.items():
        for xa, xb in zip(xs, xs[1:]):
            between = [c[3] for c in ncols if xa < c[0] < xb]
            if vss not in between:
                d.rect("metal1", xa - hw, lb0, xb + hw, lb1)
            elif out not in between:
                d.rect("metal1", xa - hw, hb0, xb + hw, hb1)
            else:
                raise ValueError(f"{name}: cannot join stack net {n}")


def _p_strips(d, tpl, pcols, out, vdd):
    """pMOS strips: supply up to its rail, output down to the Y bus.
    Returns {net: [strip]} of the other nets (a Seitz half's source S)."""
    hw = M1_W // 2
    other = {}
    for c in pcols:
        x, y0, y1, n = c
        if n == vdd:
            d.rect("metal1", x - hw, y0, x + hw, tpl.height)
        elif n == out:
            d.rect("metal1", x - hw, tpl.ybus[0], x + hw, y1)
        else:
            other.setdefault(n, []).append(c)
    return other


def _out_bus(d, tpl, ncols, pcols, out, jog, taken):
    """The Y bus over every output strip and the output pin on it (its x).

    The pin sits on the rightmost output strip PIN_PITCH clear of the pins
    `taken` so far, or else on the bus stretched right past them."""
    hw = M1_W // 2
    yb0, yb1 = tpl.ybus
    ystrips = [c[0] for c in ncols + pcols if c[3] == out]
    if jog:
        ystrips.append(ncols[-1][0] + hw + M1_W // 2)
    ypin = next((x for x in sorted(set(ystrips), reverse=True)
                 if all(abs(x - px) >= PIN_PITCH for px in taken)), None)
    if ypin is None:
        ypin = max(taken) + PIN_PITCH
    vh = VIA // 2 + VIA_END
    spans = [(x - hw, x + hw) for x in ystrips] + [(ypin - vh, ypin + vh)]
    d.rect("metal1", min(a for a, _ in spans), yb0, max(b for _, b in spans), yb1)
    d.label("metal1", out, ypin, (yb0 + yb1) // 2, (ypin - VIA // 2, yb0, ypin + VIA // 2, yb1))
    return ypin


def _p_stack_pin(d, tpl, name, net, strips, pcols, out, taken):
    """Join the pMOS strips of `net` and give it a pin; return the pin's x.

    The pin is a Via1 landing (PIN_M1_W x PIN_M1_H) at mid-height of one of
    its strips, PIN_PITCH clear of the pins `taken`. Several strips are joined
    by a bus above the pMOS, crossing only output strips (they end at the
    Activ); the band for it is the one a p_bus template adds (needs_p_bus).
    """
    hw = M1_W // 2
    xs = [c[0] for c in strips]
    if len(strips) > 1:
        inside = [c for c in pcols if xs[0] <= c[0] <= xs[-1]]
        b0 = max(c[2] for c in inside) + M1_SP
        # only output strips (ending at the Activ) may pass under the bus
        if b0 + M1_W + M1_SP > tpl.height - tpl.rail or \
                any(c[3] not in (net, out) for c in inside):
            raise ValueError(f"{name}: no room above the pMOS to join the {net} strips")
        for x, y0, _, _ in strips:
            d.rect("metal1", x - hw, y0, x + hw, b0 + M1_W)
        d.rect("metal1", xs[0] - hw, b0, xs[-1] + hw, b0 + M1_W)
    mid = sum(xs) // len(xs)
    for x, y0, y1, _ in sorted(strips, key=lambda c: (abs(c[0] - mid), c[0])):
        if all(abs(x - px) >= PIN_PITCH for px in taken):
            yc = _snap((y0 + y1) // 2)
            box = (x - PIN_M1_W // 2, yc - PIN_M1_H // 2, x + PIN_M1_W // 2, yc + PIN_M1_H // 2)
            if len(strips) == 1 and (y1 - y0) * M1_W < M1_AREA:
                # a lone strip on a narrow pMOS is short of M1.d: the landing
                # grows upwards (below it, the Y bus is M1.b away already)
                box = box[:3] + (box[1] + up5(-(-M1_AREA // PIN_M1_W)),)
            d.rect("metal1", *box)
            d.label("metal1", net, x, yc, box)
            return x
    raise ValueError(f"{name}: no strip of {net} is {PIN_PITCH} nm clear of the other pins")


def _gates_and_pads(d, tpl, ngates, pgates, pads, bars):
    """Gate poly to the pad band, one poly bar and one contact pad (the pin) per input."""
    pb0, pb1 = tpl.poly_bar
    for g0, g1, y0, y1, n in ngates:
        d.rect("gatpoly", g0, y1 - 10, g1, pb1)
    for g0, g1, y0, y1, n in pgates:
        d.rect("gatpoly", g0, pb0, g1, y0 + 10)
    c0, c1 = tpl.pad_cont
    m0, m1 = tpl.pad_m1
    for net, x in pads.items():
        d.rect("gatpoly", bars[net][0], pb0, bars[net][1], pb1)
        d.rect("cont", x - CNT // 2, c0, x + CNT // 2, c1)
        box = (x - PAD_M1_W // 2, m0, x + PAD_M1_W // 2, m1)
        d.rect("metal1", *box)
        d.label("metal1", net, x, (m0 + m1) // 2, box)


def mos_cell(layout, name, tpl, ndevs, pdevs, out, supplies=("VSS", "VDD")):
    """Draw a static CMOS cell from its n row and p row; return the cell.

    Each row is a list of Dev drawn left to right (see _row_offsets for how
    the rows line up; a lone pMOS on the last nMOS's input stands over it).
    nMOS strips: the supply goes down to its rail, the
    output `out` up to the Y bus, any other (stack) net to both the low and
    the high band, where buses join its strips. pMOS strips: supply up,
    output down to the Y bus, any other net (a Seitz half's S) to a pin on
    its strip. Inputs: one poly bar and one contact pad each, at the first
    spot in the pad band clear of everything.
    """
    vss, vdd = supplies
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    ngeo = [mos_pcell(layout, dv.kind, dv.w_um, dv.l_um, dv.ng) for dv in ndevs]
    pgeo = [mos_pcell(layout, dv.kind, dv.w_um, dv.l_um, dv.ng) for dv in pdevs]
    nx, px = _row_offsets(ndevs, pdevs, ngeo, pgeo)
    ncols, ngates = _place_row(cell, name, ndevs, ngeo, nx, tpl.yn0)
    pcols, pgates = _place_row(cell, name, pdevs, pgeo, px, tpl.pt0)

    jog, pads, bars = _input_pads(name, ncols, pcols, ngates, pgates, out)
    _n_strips(d, tpl, name, ncols, out, vss, jog)
    pstack = _p_strips(d, tpl, pcols, out, vdd)
    pin_x = list(pads.values())
    # a pMOS-only net has no other spot for its pin; the Y bus can stretch past it
    for net, strips in pstack.items():
        pin_x.append(_p_stack_pin(d, tpl, name, net, strips, pcols, out, pin_x))
    pin_x.append(_out_bus(d, tpl, ncols, pcols, out, jog, pin_x))
    _gates_and_pads(d, tpl, ngates, pgates, pads, bars)

    # width: symmetric margins so the cell may be mirrored
    if min(pin_x) < PIN_EDGE:
        raise ValueError(f"{name}: a pin {min(pin_x)} nm from the left edge (< {PIN_EDGE})")
    right = max(cell.bbox_per_layer(layout.layer(*L[n])).right for n in ("activ", "gatpoly", "metal1"))
    width = up5(max(right + CELL_MARGIN, max(pin_x) + PIN_EDGE))
    rails_and_wells(d, tpl, width)
    cell.set_property("width_nm", width)
    return cell


def cell_width(cell):
    """Abutment width of a logic cell (nm), as the builder recorded it."""
    w = cell.property("width_nm")
    if w is None:
        raise ValueError(f"{cell.name} has no recorded width")
    return int(w)


def pins(layout, cell):
    """{name: [(x, y, layer)]} from the cell's own net labels (datatype 25)."""
    out = {}
    for name, (ln, _) in L.items():
        if name not in METALS:
            continue
        idx = layout.find_layer(ln, TEXT_DT)
        if idx is None:
            continue
        for s in cell.shapes(idx).each():
            if s.is_text():
                t = s.text
                out.setdefault(t.string, []).append((t.x, t.y, name))
    return out
