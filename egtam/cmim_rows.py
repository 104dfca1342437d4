"""cmim units over a row of logic cells: placed near the nets they load,
mirror-symmetric about the row centre, wired down to the row.

The units sit over the row on Metal5/TopMetal1: their plates cover the VSS
rail and drop to it by a via stack; their PLUS island drops on Metal4 to
the track of the net it loads (egtam.tiler routes those tracks).
"""
from egtam.tiler import STUB_MIN_NM, track_y

def pack_symmetric(targets, widths, gap, row_w):
    """Left x of an even number of units (sorted by target), near their targets.

    The right half is packed outwards from the centre, each unit as near its
    target as `gap` to its neighbour allows; the left half is its exact mirror
    image (unit k mirrors unit n-1-k, of the same width), so the two latches
    and the two sides of a latch see the same capacitor wiring.
    """
    from egtam.cells import devices
    n = len(targets)
    if n % 2 or any(widths[k] != widths[n - 1 - k] for k in range(n)):
        raise ValueError("cmim units come in mirror pairs")
    xs = [0] * n
    lim = devices.up5(-(-(row_w + gap) // 2))
    for k in range(n // 2, n):
        xs[k] = max(lim, devices.up5(targets[k] - widths[k] // 2))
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
    Metal4 pad for M4.d (island_pads, once build has assigned the tracks).
    """
    from egtam.cells import cmim, rules

    geo = {i.name: cmim.geometry(i.cell.params["w_um"], i.cell.params["l_um"]) for i in caps}
    # 1.44 um between MIMs, 0.24 between their Metal5 plates; TopMetal1 needs more
    # where it reaches within 0.10 um of the MIM edge (_cap_standoff)
    gap = rules.TM1_SP - 2 * 110 + 20
    pad = {i.name: _cap_standoff(layout, cells[i.cell.name], geo[i.name], gap) for i in caps}
    target = {q: sum(p[0] for p in nets[q].stubs) // len(nets[q].stubs)
              for q in {i.nets["PLUS"] for i in caps}}
    units = sorted(caps, key=lambda u: (target[u.nets["PLUS"]], u.name))
    span = sum(geo[u.name]["w"] + 2 * pad[u.name] + gap for u in units) - gap + 2 * rules.MIM_M5_ENC
    if span <= row_w and len(units) % 2 == 0:
        for u, x in zip(units, _row_slots(layout, units, cells, geo, pad, target, gap, row_w)):
            cap_unit(top, d, cells[u.cell.name], geo[u.name], x, nets[u.nets["PLUS"]], row_w, tpl)
        return 1
    if len({u.cell.name for u in units}) > 1:
        raise RuntimeError(f"cmim units of several sizes ({span / 1000:.1f} um) do not fit over "
                           f"the {row_w / 1000:.1f} um row")
    return _cap_grid(top, d, units, cells, geo, nets, row_w, tpl, gap, pad[units[0].name])


def _tm1_x(layout, cell):
    """x span of a cmim unit's TopMetal1 (PCell plate and tab), from its MIM's left edge."""
    from egtam.cells import rules
    b = cell.bbox_per_layer(layout.layer(*rules.L["topmetal1"]))
    return b.left, b.right


def _cap_standoff(layout, cell, g, gap):
    """Margin (nm) a unit keeps on each side, besides `gap`, from any neighbour.

    `gap` holds TM1.b between units whose TopMetal1 stays 0.10 um inside the
    MIM. It reaches further out where the PCell's plate starts at the MIM edge
    (0.06 past it) and on a unit narrower than TM1.a, whose tab is 1.64 wide.
    """
    from egtam.cells import devices, rules
    left, right = _tm1_x(layout, cell)
    return devices.up5(max(0, max(-left, right - g["w"]) + (rules.TM1_SP - gap) // 2))


def _row_slots(layout, units, cells, geo, pad, target, gap, row_w):
    """Left x of each unit's MIM in the one-row packing (pack_symmetric).

    A pair of neighbours takes its standoff (pad) only when their TopMetal1
    would come closer than TM1.b: a unit set well inside its MIM needs none
    beside another. The mirror pair takes it too, so both halves stay alike.
    """
    from egtam.cells import rules
    n = len(units)
    tm1 = [_tm1_x(layout, cells[u.cell.name]) for u in units]
    used = [0] * n
    for _ in range(n + 1):
        widths = [geo[u.name]["w"] + 2 * p for u, p in zip(units, used)]
        slots = pack_symmetric([target[u.nets["PLUS"]] for u in units], widths, gap, row_w)
        xs = [x + p for x, p in zip(slots, used)]
        close = [k for k in range(n - 1) if xs[k + 1] + tm1[k + 1][0] - xs[k] - tm1[k][1] < rules.TM1_SP]
        if not close:
            return xs
        for k in close:
            for j in (k, k + 1, n - 1 - k, n - 2 - k):
                used[j] = pad[units[j].name]
    raise RuntimeError("cmim units: no packing keeps their TopMetal1 TM1.b apart")


def island_pads(d, routed):
    """A Metal4 landing pad under each island whose drop would miss M4.d.

    The drop runs from the island to its net's track, 0.2 um wide; on a small
    unit the island can sit within 0.43 um of that track, and the drop is then
    under 0.144 um^2. Needs the tracks (left_edge has run on `routed`).
    """
    from egtam.cells import devices, rules
    hv, h = rules.VIA // 2 + rules.VIA_END, devices.PAD_MN // 2
    for n in routed:
        for px, py, on_island in n.drops:
            if on_island and abs(py - track_y(n.track_at(px))) + 2 * hv < STUB_MIN_NM:
                d.rect("metal4", px - h, py - h, px + h, py + h)


def cap_unit(top, d, cell, g, x, net, row_w, tpl):
    """One unit on row 0: PLUS island drops to its net's track, MINUS plate to the VSS rail."""
    import klayout.db as db
    from egtam.cells import devices, rules
    yb = rules.MIM_M5_ENC                             # plates start on the row's bottom edge
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, yb)))
    ix, iy = g["island_c"]
    net.drops.append((x + ix, yb + iy, True))
    pl = g["plate"]
    stacks = [sx for sx in (x + pl[0] + 400, x + pl[2] - 400) if devices.PAD_MN < sx < row_w - devices.PAD_MN]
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
    from egtam.cells import devices, rules
    g = geo[units[0].name]
    pitch = g["w"] + gap + 2 * pad
    pl = g["plate"]
    ix, iy = g["island_c"]
    per_row = max(1, min(len(units), (row_w - (pl[2] - pl[0] - g["w"])) // pitch))
    n_rows = -(-len(units) // per_row)
    row_pitch_y = (g["bbox"][3] - g["bbox"][1]) + rules.TM1_SP
    x0 = devices.up5((row_w - (per_row * pitch - gap - 2 * pad)) // 2)
    slots = [x0 + k * pitch for k in range(per_row)]
    jog = 620
    if n_rows > 1 and ix + jog * (n_rows - 1) + rules.MN_W > g["w"] + 600:
        raise RuntimeError(f"too many rows of cmim units ({n_rows}) for their width")
    hv = rules.VIA // 2 + rules.VIA_END
    for r in range(n_rows):
        yb = rules.MIM_M5_ENC + r * row_pitch_y
        for k, u in enumerate(units[r * per_row:(r + 1) * per_row]):
            x = slots[k]
            if r == 0:
                cap_unit(top, d, cells[u.cell.name], g, x, nets[u.nets["PLUS"]], row_w, tpl)
                continue
            top.insert(db.CellInstArray(cells[u.cell.name].cell_index(), db.Trans(x, yb)))
            d.rect("metal5", x + pl[0], yb - row_pitch_y + pl[3] - 10, x + pl[0] + 1000, yb + pl[1] + 10)
            # island -> Metal4 down into this unit's plate area, jog right, then on down
            xj, yj = x + ix + jog * r, yb + 300
            d.via(4, x + ix, yb + iy, lo_pad=True, hi_pad=False)
            d.rect("metal4", x + ix - rules.MN_W // 2, yj - rules.MN_W // 2, x + ix + rules.MN_W // 2, yb + iy + hv)
            d.rect("metal4", x + ix - rules.MN_W // 2, yj - rules.MN_W // 2, xj + rules.MN_W // 2, yj + rules.MN_W // 2)
            nets[u.nets["PLUS"]].drops.append((xj, yj, False))
    return n_rows
