"""Device drawing: the row template every logic cell shares, finger counts,
the Drawer (rectangles, labels, vias), rails with their taps and wells, and
the kit's SG13_dev MOS PCells with where their pieces lie.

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
from egtam.cells.rules import (CNT, CNT_ACT_ENC, CNT_POLY_ENC, GRID_NM, L, M1_SP, M1_W, METALS, MN_SP, MN_W, PIN_DT,
                               TEXT_DT, VIA, VIA_ENC, VIA_END, VIAS)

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


# leaf kinds drawn from an n row and a p row of MOS (egtam.cells.assembly); a
# DAC unit has no p row (its wp_um is None)
MOS_KINDS = ("inv", "nand2", "seitz", "starved_inv", "dac_unit")


def template_for(subckts, base=DEFAULT_TEMPLATE):
    """Smallest template (finger heights grown in 0.25 um steps) that fits every MOS cell."""
    mos = [c for c in subckts if c.kind in MOS_KINDS]
    wn_max, wp_max = base.wn_max, base.wp_max
    while True:
        tpl = Template(wn_max, wp_max, base.rail)
        bad = []
        for c in mos:
            try:
                fingers(c.params["wn_um"], c.params["wp_um"] or c.params["wn_um"], tpl)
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


