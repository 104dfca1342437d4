"""Tile description: read a TOML file, check every field, return a plain dict.

A bad description stops here, before anything is written, with one line per
fault naming the field, the value and the rule it breaks.
"""
import math
import tomllib
from pathlib import Path

GRID_UM = 0.005          # SG13G2 manufacturing grid
MOS_MIN_W_UM = 0.15      # sg13_lv nmos/pmos PCell minimum width
MOS_MIN_L_UM = 0.13      # sg13_lv minimum gate length
MOS_MAX_W_UM = 10.0
MOS_MAX_L_UM = 10.0
CMIM_MIN_SIDE_UM = 1.14  # rule Mim.a
CMIM_MAX_SIDE_UM = 75.0  # keeps one unit under rule Mim.g (5625 um^2)
CMIM_MIN_AREA_UM2 = 1.3  # rule Mim.f: 1.14 x 1.14 fails it


class DescriptionError(ValueError):
    """Every fault found in a description, one per line."""

    def __init__(self, source, faults):
        self.source = str(source)
        self.faults = faults
        lines = [f"{self.source}: {field} = {value!r}: {rule}" for field, value, rule in faults]
        super().__init__("bad tile description\n" + "\n".join(lines))


# Field kinds: ("w"|"l") MOS sizes, "side" cmim side, "int>=1", "even>=0", "str", "volt".
MOS = {"wn_um": "w", "wp_um": "w", "l_um": "l"}

SCHEMA = {
    "tile": {"name": "name", "vdd_v": "volt"},
    # Buffers that give A and B the same drive into the latches and chains.
    "input_buffer": {"stages": "even>=2", **MOS},
    # Delay between the two latches' inputs: sets the range +-T_off.
    "t_off_chain": {"stages": "even>=2", **MOS},
    # Delay inside each latch loop; each stage is a driver inverter loaded by a
    # diode-connected inverter so that its gain stays near -1 (see KIT_NOTES).
    "t_d_chain": {"stages": "even>=0",
                  "driver": dict(MOS),
                  "load": dict(MOS)},
    "latch_nand": dict(MOS),
    "c_load": {"units": "int>=0", "unit_w_um": "side", "unit_l_um": "side"},
    # Skewed inverter on every latch output: low threshold, so the half-supply
    # dip of a losing output does not fire it.
    "output_stage": dict(MOS),
}


def _on_grid(v):
    return abs(v / GRID_UM - round(v / GRID_UM)) < 1e-6


def _check_value(field, kind, v, faults):
    is_num = isinstance(v, (int, float)) and not isinstance(v, bool)
    if kind == "name":
        if not isinstance(v, str) or not v.isidentifier():
            faults.append((field, v, "must be a string usable as a cell name (letters, digits, _)"))
        return
    if kind.startswith(("int", "even")):
        if not isinstance(v, int) or isinstance(v, bool):
            faults.append((field, v, "must be an integer"))
            return
        lo = int(kind.split(">=")[1])
        if v < lo:
            faults.append((field, v, f"must be >= {lo}"))
        elif kind.startswith("even") and v % 2:
            faults.append((field, v, "must be even: an odd chain inverts the signal "
                                     "(an odd T_d chain flips the latch loop and it never decides)"))
        return
    if not is_num or math.isnan(v):
        faults.append((field, v, "must be a number"))
        return
    if kind == "volt":
        if not 0.8 <= v <= 1.5:
            faults.append((field, v, "core supply must lie in 0.8..1.5 V (sg13_lv devices)"))
        return
    lo, hi = {"w": (MOS_MIN_W_UM, MOS_MAX_W_UM), "l": (MOS_MIN_L_UM, MOS_MAX_L_UM),
              "side": (CMIM_MIN_SIDE_UM, CMIM_MAX_SIDE_UM)}[kind]
    if v <= 0:
        faults.append((field, v, "must be positive"))
    elif v < lo - 1e-9:
        faults.append((field, v, f"below the kit minimum {lo} um"))
    elif v > hi + 1e-9:
        faults.append((field, v, f"above the maximum {hi} um"))
    elif not _on_grid(v):
        faults.append((field, v, f"off the {GRID_UM} um manufacturing grid"))


def _check(section, schema, data, faults):
    if not isinstance(data, dict):
        faults.append((section, data, "must be a table"))
        return
    for key in data:
        if key not in schema:
            faults.append((f"{section}.{key}", data[key], f"unknown key (allowed: {', '.join(schema)})"))
    for key, kind in schema.items():
        field = f"{section}.{key}" if section else key
        if key not in data:
            faults.append((field, None, "missing"))
        elif isinstance(kind, dict):
            _check(field, kind, data[key], faults)
        else:
            _check_value(field, kind, data[key], faults)


def validate(desc, source="<description>"):
    faults = []
    _check("", SCHEMA, desc, faults)
    cl = desc.get("c_load") if isinstance(desc, dict) else None
    if not faults and cl["unit_w_um"] * cl["unit_l_um"] < CMIM_MIN_AREA_UM2 - 1e-9:
        faults.append(("c_load.unit_w_um", cl["unit_w_um"],
                       f"unit area {cl['unit_w_um'] * cl['unit_l_um']:.3f} um^2 is below "
                       f"rule Mim.f ({CMIM_MIN_AREA_UM2} um^2)"))
    # The root has no section prefix: strip the leading dot from names.
    faults = [(f.lstrip("."), v, r) for f, v, r in faults]
    if faults:
        raise DescriptionError(source, faults)
    return desc


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as f:
            desc = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise DescriptionError(path, [("<file>", path.name, f"not valid TOML: {e}")]) from None
    except OSError as e:
        raise DescriptionError(path, [("<file>", str(path), e.strerror)]) from None
    return validate(desc, path)
