"""Tile description: read a TOML file, check every field, return a plain dict.

A bad description stops here, before anything is written, with one line per
fault naming the field, the value and the rule it breaks. Optional fields get
their default filled in, so the rest of the compiler reads one complete dict.
"""
import copy
import math
import tomllib
from pathlib import Path

GRID_UM = 0.005          # SG13G2 manufacturing grid
# Every count and size has an upper bound a designer would defend, so a slip
# (stages = 2000000 once wrote a 277 MB netlist) stops here, not in a build.
# MOS sizes: the sg13_lv model is valid for W 0.15..10 um and L 0.13..10 um
# (header of the kit's cornerMOSlv.lib); the PCell draws whatever it is given.
MOS_MIN_W_UM = 0.15
MOS_MIN_L_UM = 0.13
MOS_MAX_W_UM = 10.0      # end of the model's valid W (our widest device, the buffer pMOS, is 8 um)
MOS_MAX_L_UM = 2.0       # longer gates are no delay element we want in a TA core
CMIM_MIN_SIDE_UM = 1.14  # rule Mim.a
CMIM_MAX_SIDE_UM = 75.0  # keeps one unit under rule Mim.g (5625 um^2)
CMIM_MIN_AREA_UM2 = 1.3  # rule Mim.f: 1.14 x 1.14 fails it
# rppd resistor (the starve bias's reference): width from rule Rppd.a, and a
# segment no longer than the row it is drawn in can hold (egtam.cells.rppd)
RPPD_MIN_W_UM = 0.5
RPPD_MAX_W_UM = 2.0
RPPD_MIN_L_UM = 0.5
RPPD_MAX_L_UM = 20.0
MAX_STAGES = 8           # any chain; more is a delay line, not a TA stage
# cmim units on each latch output (four outputs, so up to 32 units over the
# row): the load is set by the unit's side (up to 75 um); more units only add
# wiring and rows of the cap grid
MAX_UNITS = 8
VDD_MIN_V = 0.8          # the core is sized at 1.2 V +-10 %; lower is near-threshold work no bench was built for
VDD_MAX_V = 1.5          # the sg13_lv model's maximum drain-source voltage (cornerMOSlv.lib)
MAX_NAME_CHARS = 32      # the tile name is the GDS top cell: GDSII allows 32 characters
MAX_FILE_BYTES = 64 * 1024  # a description is a page of TOML; a bigger file is not one
SHOW_CHARS = 60          # a value longer than this is cut in the fault line


class DescriptionError(ValueError):
    """Every fault found in a description, one per line."""

    def __init__(self, source, faults):
        self.source = str(source)
        self.faults = faults
        lines = [f"{self.source}: {field} = {show(value)}: {rule}" for field, value, rule in faults]
        super().__init__("bad tile description\n" + "\n".join(lines))


def show(value):
    """The value as a fault line quotes it: repr, cut so a huge value stays one readable line."""
    text = repr(value)
    return text if len(text) <= SHOW_CHARS else text[:SHOW_CHARS] + f"... ({len(text)} characters)"


class Opt:
    """An optional field: `kind` when given, `default` filled in when not."""

    def __init__(self, kind, default):
        self.kind, self.default = kind, default


# Field kinds: "w"/"l" MOS sizes, "rw"/"rl" rppd width and segment length,
# "side" cmim side, "int>=a<=b", "even>=a<=b", "odd>=a<=b", "name", "volt",
# "one of a|b|c" for a word from a list, and "blocks" for a list of block
# names (egtam.blocks).
MOS = {"wn_um": "w", "wp_um": "w", "l_um": "l"}
CMIM = {"w_um": "side", "l_um": "side"}

# The tile's own section; every other section belongs to a block the tile
# names (its module's SECTIONS, egtam.blocks), and only those are allowed.
TILE = {"tile": {"name": "name", "vdd_v": "volt", "blocks": Opt("blocks", ["ta_core"])}}


def _on_grid(v):
    return abs(v / GRID_UM - round(v / GRID_UM)) < 1e-6


def _bounds(kind):
    """'even>=2<=8' -> (2, 8)."""
    lo, _, hi = kind.split(">=")[1].partition("<=")
    return int(lo), int(hi)


def _check_int(field, kind, v, faults):
    if not isinstance(v, int) or isinstance(v, bool):
        faults.append((field, v, "must be an integer"))
        return
    lo, hi = _bounds(kind)
    if v < lo:
        faults.append((field, v, f"must be >= {lo}"))
    elif v > hi:
        faults.append((field, v, f"must be <= {hi}"))
    elif kind.startswith("even") and v % 2:
        faults.append((field, v, "must be even: an odd chain inverts the signal "
                                 "(an odd T_d chain flips the latch loop and it never decides)"))
    elif kind.startswith("odd") and not v % 2:
        faults.append((field, v, "must be odd: with the NAND in front, an even count inverts the path"))


def _check_blocks(field, v, faults):
    from egtam import blocks
    if not isinstance(v, list) or not v or not all(isinstance(b, str) for b in v):
        faults.append((field, v, "must be a non-empty list of block names"))
        return
    unknown = [b for b in v if b not in blocks.kinds()]
    if unknown:
        faults.append((field, v, f"no block {', '.join(map(repr, unknown))} (blocks: {', '.join(blocks.kinds())})"))
    elif len(set(v)) != len(v):
        faults.append((field, v, "names a block twice"))


def _check_value(field, kind, v, faults):
    if kind == "blocks":
        _check_blocks(field, v, faults)
        return
    if kind == "name":
        if not isinstance(v, str) or not v.isidentifier() or not v.isascii():
            faults.append((field, v, "must be a string usable as a cell name (ASCII letters, digits, _)"))
        elif len(v) > MAX_NAME_CHARS:
            faults.append((field, v, f"must be at most {MAX_NAME_CHARS} characters (a GDSII cell name)"))
        return
    if kind.startswith("one of "):
        words = kind[len("one of "):].split("|")
        if v not in words:
            faults.append((field, v, f"must be one of {', '.join(words)}"))
        return
    if kind.startswith(("int", "even", "odd")):
        _check_int(field, kind, v, faults)
        return
    if not isinstance(v, (int, float)) or isinstance(v, bool) or math.isnan(v):
        faults.append((field, v, "must be a number"))
        return
    if kind == "volt":
        if not VDD_MIN_V <= v <= VDD_MAX_V:
            faults.append((field, v, f"core supply must lie in {VDD_MIN_V}..{VDD_MAX_V} V (sg13_lv devices)"))
        return
    if kind == "side":
        rule = _cmim_side_fault(v)
    else:
        lo, hi = {"w": (MOS_MIN_W_UM, MOS_MAX_W_UM), "l": (MOS_MIN_L_UM, MOS_MAX_L_UM),
                  "rw": (RPPD_MIN_W_UM, RPPD_MAX_W_UM), "rl": (RPPD_MIN_L_UM, RPPD_MAX_L_UM)}[kind]
        rule = _size_fault(v, lo, hi)
    if rule:
        faults.append((field, v, rule))


def _size_fault(v, lo, hi, min_rule=""):
    """The rule a size in um breaks (min_rule names the kit rule behind lo), or None."""
    if v <= 0:
        return "must be positive"
    if v < lo - 1e-9:
        return f"below the kit minimum {lo} um{min_rule}"
    if v > hi + 1e-9:
        return f"above the maximum {hi} um"
    if not _on_grid(v):
        return f"off the {GRID_UM} um manufacturing grid"
    return None


def _cmim_side_fault(v):
    return _size_fault(v, CMIM_MIN_SIDE_UM, CMIM_MAX_SIDE_UM, " (rule Mim.a)")


def cmim_faults(w_um, l_um):
    """[(side, value, rule)] for each reason a cmim unit of w_um x l_um cannot be
    drawn clean, side "w_um" or "l_um" (the area is laid to w_um); [] when it can.

    The one test of a cmim size: the description holds every unit to it and
    the centring (egtam.centre) picks only sizes it passes. Beyond these rules
    any size draws clean on the 5 nm grid (the cmim leaf cell snaps what it
    derives; egtam.cmim_rows keeps TopMetal1 of small units TM1.b apart and lands
    each island's Metal4 drop on a pad where M4.d needs one).
    """
    faults = [(k, v, r) for k, v in (("w_um", w_um), ("l_um", l_um)) if (r := _cmim_side_fault(v))]
    if not faults and w_um * l_um < CMIM_MIN_AREA_UM2 - 1e-9:
        faults.append(("w_um", w_um,
                       f"area {w_um * l_um:.3f} um^2 is below rule Mim.f ({CMIM_MIN_AREA_UM2} um^2)"))
    return faults


def _check(section, schema, data, faults):
    """Check `data` against `schema`; return it with optional fields filled in."""
    if not isinstance(data, dict):
        faults.append((section, data, "must be a table"))
        return data
    out = dict(data)
    for key in data:
        if key not in schema:
            faults.append((f"{section}.{key}", data[key], f"unknown key (allowed: {', '.join(schema)})"))
    for key, kind in schema.items():
        field = f"{section}.{key}" if section else key
        if isinstance(kind, Opt):
            if key not in data or data[key] is None:
                out[key] = copy.deepcopy(kind.default)
                continue
            kind = kind.kind
        if key not in data:
            faults.append((field, None, "missing"))
        elif isinstance(kind, dict):
            out[key] = _check(field, kind, data[key], faults)
        else:
            _check_value(field, kind, data[key], faults)
    return out


def need(faults, section, key, value, why):
    faults.append((f"{section}.{key}", value, why))


def cmim_unit(faults, section, keys, w_um, l_um):
    """Each side has passed alone: their product may still fail (cmim_faults).
    keys: the fields that hold w_um and l_um."""
    for side, v, rule in cmim_faults(w_um, l_um):
        need(faults, section, keys[side], v, rule)


def schema(names):
    """The fields a description naming the blocks `names` may hold: the
    tile's own and each block's sections."""
    from egtam import blocks
    out = dict(TILE)
    for n in names:
        out.update(blocks.module(n).SECTIONS)
    return out


def validate(desc, source="<description>"):
    """The description checked field by field: its tile section first, then
    the sections of the blocks it names, then each block's rules between
    its fields; every fault at once, or the dict with defaults filled in."""
    from egtam import blocks
    faults = []
    # the blocks named decide which sections may follow: a bad tile section stops here
    tile = _check("", TILE, {k: v for k, v in desc.items() if k == "tile"}, faults)
    if faults:
        raise DescriptionError(source, [(f.lstrip("."), v, r) for f, v, r in faults])
    mods = [blocks.module(n) for n in tile["tile"]["blocks"]]
    out = _check("", schema(tile["tile"]["blocks"]), desc, faults)
    if not faults:
        for m in mods:
            m.cross_check(out, faults)
    # The root has no section prefix: strip the leading dot from names.
    faults = [(f.lstrip("."), v, r) for f, v, r in faults]
    if faults:
        raise DescriptionError(source, faults)
    return out


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as f:
            raw = f.read(MAX_FILE_BYTES + 1)     # never more: the file may be anything
    except OSError as e:
        raise DescriptionError(path, [("<file>", str(path), e.strerror)]) from None
    if len(raw) > MAX_FILE_BYTES:
        raise DescriptionError(path, [("<file>", path.name, f"larger than {MAX_FILE_BYTES} bytes: "
                                                            "not a tile description")])
    try:
        desc = tomllib.loads(raw.decode("utf-8"))
    except UnicodeDecodeError as e:
        raise DescriptionError(path, [("<file>", path.name, f"not valid UTF-8 text: {e}")]) from None
    except tomllib.TOMLDecodeError as e:
        raise DescriptionError(path, [("<file>", path.name, f"not valid TOML: {e}")]) from None
    except RecursionError:          # tomllib recurses once per level of nested arrays / tables
        raise DescriptionError(path, [("<file>", path.name, "not valid TOML: nested too deeply")]) from None
    return validate(desc, path)


def _toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, dict):
        return "{ " + ", ".join(f"{k} = {_toml_value(x)}" for k, x in v.items() if x is not None) + " }"
    if isinstance(v, list):
        return "[" + ", ".join(_toml_value(x) for x in v) + "]"
    return repr(v)


def dumps(desc):
    """TOML text of a validated description (unset optional fields left out),
    so a build can record the description its layout was drawn from."""
    lines = []
    for section, fields in desc.items():
        lines.append(f"[{section}]")
        lines += [f"{k} = {_toml_value(v)}" for k, v in fields.items() if v is not None]
        lines.append("")
    return "\n".join(lines)
