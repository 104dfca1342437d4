"""Shared drawing for the leaf cells: layers, the row template, vias, taps, MOS fingers.

All geometry is in integer nanometres (the layout's dbu is 1 nm), so sizes stay
exactly on the 5 nm grid; `nm()` converts from microns once, at the edge.

Row template (y upwards, one cell height for every logic cell):
  VSS rail on a p+ substrate tap | low band (NAND stack node) | nMOS |
  high band (NAND stack node) | gate-pad band | Y bus | pMOS | VDD rail on an n-well tap.
Gates are vertical; each input has one poly bar in the pad band with one
contact pad, which is also where the tiler drops its Via1. A pMOS-only net
(a Seitz half's source S) has its pin on its strip, over the pMOS; a
template with p_bus adds room for a Metal1 bus between the pMOS and the VDD
rail to join several such strips.
"""
from dataclasses import dataclass

import klayout.db as db

from egtam import netlist

DBU_UM = 0.001
GRID_NM = 5

L = dict(activ=(1, 0), gatpoly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0),
         metal1=(8, 0), via1=(19, 0), metal2=(10, 0), via2=(29, 0), metal3=(30, 0),
         via3=(49, 0), metal4=(50, 0), via4=(66, 0), metal5=(67, 0),
         topvia1=(125, 0), topmetal1=(126, 0), mim=(36, 0))
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PIN_DT = 2    # pin shapes: only DRC looks at them
TEXT_DT = 25  # net names for LVS

# Rule values used by the drawing (nm, nm^2), from the kit's DRC tables.
CNT = 160
CNT_ACT_ENC = 70
CNT_POLY_ENC = 70
POLY_SP = 180       # Gat.b
ACT_SP = 210        # Act.b
M1_W = 160
M1_SP = 180
M1_AREA = 90000
MN_W = 200
MN_SP = 210
MN_AREA = 144000
VIA = 190           # Via1..Via4
VIA_SP = 220
VIA_ENC = 10        # Metal1 side enclosure of Via1 (Metal2..5: 5, we use 10 everywhere)
VIA_END = 50        # endcap enclosure, all metals
TV1 = 420
TV1_M5_ENC = 100
TV1_TM1_ENC = 420
TM1_W = 1640
TM1_SP = 1640
MIM_M5_ENC = 600
# A lone Metal2..4 via pad: square with area >= Mn.d (0.144 um^2).
PAD_MN = 380
# A lone Metal1 gate pad: holds Via1 (0.29 x 0.21) and meets M1.d; 300 wide keeps
# it out of the "wide metal" spacing class (> 0.3 um).
PAD_M1_W = 300
PAD_M1_H = 310
# A Metal1 spot where the tiler lands its Via1 with no pad: side enclosure
# across, endcap enclosure along.
PIN_M1_W = VIA + 2 * VIA_ENC
PIN_M1_H = VIA + 2 * VIA_END

DOGBONE_W = CNT + 2 * CNT_ACT_ENC   # narrower MOS fingers get dogbone contacts

# Horizontal template (nm).
CELL_MARGIN = 200   # cell edge to the first Activ / pad; both sides, so cells may be mirrored
TAP_INSET = 240     # tap Activ inset from the cell edge: NW.e (0.24) on a lone cell
PIN_EDGE = 350      # min distance of a pin (tiler Via1) from the cell edge: pins of
                    # neighbouring cells, mirrored or not, stay >= PIN_PITCH apart
PIN_PITCH = MN_W + MN_SP  # two Metal2 stubs side by side


def nm(um):
    """Microns to integer nm, refusing anything off the 5 nm grid."""
    v = int(round(um * 1000))
    if abs(um * 1000 - v) > 1e-6 or v % GRID_NM:
        raise ValueError(f"{um} um is off the {GRID_NM} nm grid")
    return v


def up5(v):
    return -(-v // GRID_NM) * GRID_NM


@dataclass(frozen=True)
class Template:
    """One row template: every y coordinate of a logic cell, from the widest fingers."""
    wn_max: int = 1000
    wp_max: int = 1000
    rail: int = 300
    p_bus: bool = False     # room for a Metal1 bus over the pMOS (see needs_p_bus)

    @property
    def yn0(self):          # nMOS Activ bottom: low band 0.22 (M1.e) over the rail, 0.18 under the strips
        return self.rail + 220 + M1_W + M1_SP

    @property
    def nt(self):           # top of the tallest nMOS Activ (dogbone Activ is 0.3 tall)
        return self.yn0 + max(self.wn_max, 300)

    @property
    def high_band(self):    # clear of the supply / output strips ending at the Activ edge
        return (self.nt + M1_SP, self.nt + M1_SP + M1_W)

    @property
    def low_band(self):
        return (self.yn0 - M1_SP - M1_W, self.yn0 - M1_SP)

    @property
    def pad_m1(self):
        y0 = self.high_band[1] + M1_SP
        return (y0, y0 + PAD_M1_H)

    @property
    def pad_cont(self):
        y0 = self.pad_m1[0] + (PAD_M1_H - CNT) // 2
        return (y0, y0 + CNT)

    @property
    def poly_bar(self):
        c0, c1 = self.pad_cont
        return (c0 - CNT_POLY_ENC, c1 + CNT_POLY_ENC)

    @property
    def ybus(self):         # tall enough for Via1 with 10 nm side enclosure
        y0 = self.pad_m1[1] + M1_SP
        return (y0, y0 + VIA + 2 * VIA_ENC)

    @property
    def pt0(self):          # pMOS Activ bottom: Y strips reach down to the bus, VDD strips stay clear
        return self.ybus[1] + M1_SP

    @property
    def ptop(self):
        return self.pt0 + max(self.wp_max, 300)

    @property
    def height(self):       # pSD of the pMOS (+0.30) then 0.20 to the n-tap Activ;
        # with p_bus also a Metal1 bus, M1_SP clear of the strips and of the rail
        top = max(300 + 200, 2 * M1_SP + M1_W if self.p_bus else 0)
        return self.ptop + top + self.rail

    @property
    def nwell(self):        # NW.c 0.31 round the pMOS, NW.e 0.24 over the tap
        return (self.pt0 - 310, self.height + 240)

    @property
    def psd_p(self):        # pSD.i: 0.30 round the pFET gates
        return (self.pt0 - 300, self.ptop + 300)


DEFAULT_TEMPLATE = Template()


def fingers(wn_um, wp_um, tpl):
    """Finger count g shared by the n and p devices of a cell.

    Smallest g with each finger within the template height, at least the
    kit minimum 0.15 um, and on the 5 nm grid so that g * finger == W exactly.
    Folded fingers must be of one PCell style: under 0.30 um the PCell draws a
    dogbone on a wider gate pitch, and n and p gates would drift apart finger
    by finger (one finger each only offsets them by 0.03 um).
    """
    wn, wp = nm(wn_um), nm(wp_um)
    for g in range(1, 200):
        fn, fp = wn / g, wp / g
        if fn > tpl.wn_max or fp > tpl.wp_max:
            continue
        # One finger draws whatever width it is given (the description has already
        # refused sub-minimum sizes; a planted fault relies on DRC seeing them).
        if g > 1 and (fn < 150 or fp < 150):
            break
        if g > 1 and (fn < DOGBONE_W) != (fp < DOGBONE_W):
            continue
        if wn % g == 0 and wp % g == 0 and (wn // g) % GRID_NM == 0 and (wp // g) % GRID_NM == 0:
            return g
    raise ValueError(f"no finger count fits wn={wn_um} um, wp={wp_um} um into a "
                     f"{tpl.wn_max / 1000}/{tpl.wp_max / 1000} um template")


def needs_p_bus(sub, tpl):
    """A Seitz half keeps its pMOS source S on one strip up to two fingers
    (Y S Y); with more, its S strips need a bus above the pMOS."""
    return sub.kind == "seitz" and fingers(sub.params["wn_um"], sub.params["wp_um"], tpl) > 2


def template_for(subckts, base=DEFAULT_TEMPLATE):
    """Smallest template (finger heights grown in 0.25 um steps) that fits every MOS cell."""
    mos = [c for c in subckts if c.kind in ("inv", "nand2", "seitz")]
    wn_max, wp_max = base.wn_max, base.wp_max
    while True:
        tpl = Template(wn_max, wp_max, base.rail)
        bad = []
        for c in mos:
            try:
                fingers(c.params["wn_um"], c.params["wp_um"], tpl)
            except ValueError:
                bad.append(c)
        if not bad:
            p_bus = base.p_bus or any(needs_p_bus(c, tpl) for c in mos)
            return Template(wn_max, wp_max, base.rail, p_bus)
        if wn_max >= 10000 and wp_max >= 10000:
            raise ValueError(f"no row template fits {[c.name for c in bad]}")
        wn_max, wp_max = min(wn_max + 250, 10000), min(wp_max + 250, 10000)


# ---------------------------------------------------------------- drawing helpers
class Drawer:
    """Thin wrapper: rectangles and labels into one cell, layers looked up once."""

    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self._idx = {}

    def li(self, name, dt=None):
        ln, d = L[name]
        key = (ln, d if dt is None else dt)
        if key not in self._idx:
            self._idx[key] = self.ly.layer(*key)
        return self._idx[key]

    def rect(self, name, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.shapes(self.li(name)).insert(db.Box(x0, y0, x1, y1))

    def label(self, name, text, x, y, pin_box=None):
        """Net name at (x, y) on <layer>/25; pin_box also draws the <layer>/2 pin shape."""
        self.cell.shapes(self.li(name, TEXT_DT)).insert(db.Text(text, db.Trans(x, y)))
        if pin_box is not None:
            self.cell.shapes(self.li(name, PIN_DT)).insert(db.Box(*pin_box))

    def via(self, k, x, y, lo_pad=True, hi_pad=True):
        """Via k (1 = Via1 ... 4 = Via4) centred at (x, y), with square landing pads.

        Pads are square so they hold either endcap direction; a pad can be
        skipped where the metal is already there (a rail, a track, a plate).
        """
        h = VIA // 2
        self.rect(VIAS[k - 1], x - h, y - h, x + h, y + h)
        for draw, m in ((lo_pad, k), (hi_pad, k + 1)):
            if not draw:
                continue
            s = (PAD_M1_W if m == 1 else PAD_MN) // 2
            self.rect(METALS[m - 1], x - s, y - s, x + s, y + s)

    def stack(self, x, y, lo, hi, pads=True):
        """Vias from metal lo up to metal hi (1..5) at one point; end pads left to the caller."""
        for k in range(lo, hi):
            self.via(k, x, y, lo_pad=pads and k > lo, hi_pad=pads and k + 1 < hi)


def tap_contacts(d, x0, x1, y0, y1):
    """A row of contacts along a tap strip, ends within LU.d's 6 um of the last contact."""
    pitch = CNT + 180
    cy0 = (y0 + y1) // 2 - CNT // 2
    span = x1 - x0 - 2 * CNT_ACT_ENC
    n = max(1, (span - CNT) // pitch + 1)
    used = (n - 1) * pitch + CNT
    cx = x0 + CNT_ACT_ENC + (span - used) // 2
    cx -= cx % GRID_NM
    for i in range(n):
        d.rect("cont", cx + i * pitch, cy0, cx + i * pitch + CNT, cy0 + CNT)


def rails_and_wells(d, tpl, width):
    """M1 rails on their taps, n-well and p-implant strips over the full cell width.

    Full-width strips merge with the neighbour's when cells abut; the tap Activ
    is inset so a lone cell meets NW.e / pSD.c1 and abutted taps keep Act.b.
    """
    h, r = tpl.height, tpl.rail
    # VSS: p+ tap in the substrate
    d.rect("metal1", 0, 0, width, r)
    d.rect("activ", TAP_INSET, 0, width - TAP_INSET, r)
    d.rect("psd", 0, -30, width, r + 30)
    tap_contacts(d, TAP_INSET, width - TAP_INSET, 0, r)
    # VDD: n+ tap in the n-well
    d.rect("metal1", 0, h - r, width, h)
    d.rect("activ", TAP_INSET, h - r, width - TAP_INSET, h)
    tap_contacts(d, TAP_INSET, width - TAP_INSET, h - r, h)
    d.rect("nwell", 0, tpl.nwell[0], width, tpl.nwell[1])
    d.rect("psd", 0, tpl.psd_p[0], width, tpl.psd_p[1])
    d.label("metal1", "VSS", width // 2, r // 2, (0, 0, width, r))
    d.label("metal1", "VDD", width // 2, h - r // 2, (0, h - r, width, h))


# ---------------------------------------------------------------- MOS PCells
@dataclass
class MosGeom:
    cell: db.Cell        # the PCell variant
    cols: list           # [(x_center, y0, y1)] source/drain Metal1 strips, left to right
    gates: list          # [(x0, x1, y0, y1)] gate poly, left to right
    activ: db.Box        # bounding box of the Activ


def mos_pcell(layout, kind, w_um, l_um, ng):
    """The kit's SG13_dev nmos/pmos PCell at total width w_um, and where its pieces are."""
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise RuntimeError("SG13_dev library not found: run under klayout with "
                           "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    params = dict(w=netlist.fmt_um(w_um), l=netlist.fmt_um(l_um), ng=str(ng), m="1")
    pc = layout.create_cell(kind, "SG13_dev", params)
    if pc is None:
        raise RuntimeError(f"SG13_dev PCell {kind} refused {params}")

    def boxes(name):
        out = set()
        it = pc.begin_shapes_rec(layout.layer(*L[name]))
        while not it.at_end():
            out.add(it.shape().bbox().transformed(it.trans()))
            it.next()
        return sorted(out, key=lambda b: (b.left, b.bottom))

    cols = [((b.left + b.right) // 2, b.bottom, b.top) for b in boxes("metal1")]
    # the pmos PCell draws some strips twice with equal boxes; set() merged them
    gates = [(b.left, b.right, b.bottom, b.top) for b in boxes("gatpoly")]
    act = db.Box()
    for b in boxes("activ"):
        act += b
    if len(cols) != ng + 1 or len(gates) != ng:
        raise RuntimeError(f"{kind} PCell w={w_um} ng={ng}: unexpected geometry "
                           f"({len(cols)} strips, {len(gates)} gates)")
    return MosGeom(pc, cols, gates, act)


def place(cell, child, x, y, mirror_x=False):
    t = db.Trans(x, y) * (db.Trans.M90 if mirror_x else db.Trans.R0)
    cell.insert(db.CellInstArray(child.cell_index(), t))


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
    nx, px = _abut(ngeo), _abut(pgeo)
    paired = [n.gate for n in ndevs] == [p.gate for p in pdevs]
    sn, sp = _row_span(ngeo, nx), _row_span(pgeo, px)
    if paired and sn > sp:
        px = _centred(pdevs, pgeo, ngeo, nx)
    elif paired and sp > sn:
        nx = _centred(ndevs, ngeo, pgeo, px)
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
    the rows line up). nMOS strips: the supply goes down to its rail, the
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
