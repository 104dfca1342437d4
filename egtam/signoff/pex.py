"""Parasitic extraction: Magic R+C of a whole layout into an ngspice netlist.

Thin wrapper around Magic with the kit's magicrc. The layout is flattened first
(extresist only splits top-level nets) into a cell of its own name, so it never
redefines a leaf subcircuit. The result is renamed `<top>_pex` with the pins
in the netlister's order, so a bench swaps it for the schematic netlist and
probes the labelled internal nets (latch outputs, T_off path ends) by name.

What is extracted and how lives in SETTINGS (spec/table.toml), and nowhere else: the Magic
script is filled from it, every extracted netlist carries it in its first
line and on every MOS, and checks.extraction_misses holds a netlist to it.
Magic leaves pre_layout unset on MOS instances and the kit's models default to
pre_layout=1, which lengthens the gate overlap (lov) and the charge length
(dlq) to estimate the gate-to-contact capacitance that Magic has already
extracted as wiring capacitance (poly to Cont/Metal1; README, "Extraction").
We set pre_layout=0 on every extracted MOS so that part is counted once.
"""
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from egtam import kit

# The extraction, in one place: spec/table.toml [extraction] (README,
# "Extraction"): R and C of a flattened layout, every capacitor and resistor
# kept (no threshold: the mirrored nets are held within 0.1 fF), resistor
# networks reduced by extresist to 10 ohm, and the extracted MOS told that
# their wiring capacitance is in the netlist.
with open(Path(__file__).resolve().parents[2] / "spec" / "table.toml", "rb") as _f:
    SETTINGS = tomllib.load(_f)["extraction"]
HEADER = "* egtam extraction settings: "

FLATTEN = """\
gds read {gds}
load {top}
select top cell
flatten {flat}
load {flat}
select top cell
extract style ngspice()
"""
TCL = FLATTEN + """\
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance {extresist_tolerance}
extresist all
ext2spice lvs
ext2spice cthresh {cthresh_ff}
ext2spice rthresh {rthresh_ohm}
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""
# Capacitance only, no resistance: one node per net, so a net's total is one sum.
TCL_C = FLATTEN + """\
extract all
ext2spice lvs
ext2spice cthresh {cthresh_ff}
ext2spice -o {out}
quit -noprompt
"""


class PexError(RuntimeError):
    pass


def _magic(tcl, gds, top, run_dir, out_name):
    gds, run_dir = Path(gds).resolve(), Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    flat = f"{top}_flat"
    raw = run_dir / out_name
    raw.unlink(missing_ok=True)
    (run_dir / "pex.tcl").write_text(tcl.format(gds="layout.gds", top=top, flat=flat, out=raw.name, **SETTINGS))
    rc = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    # Magic runs in a folder of fixed name length on a copy of fixed name, so
    # that no path of this build reaches its heap and the netlist repeats (kit.steady)
    with tempfile.TemporaryDirectory(prefix="egtam_magic_") as tmp:
        shutil.copy(gds, Path(tmp) / "layout.gds")
        shutil.copy(run_dir / "pex.tcl", tmp)
        cmd, env = kit.steady([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "pex.tcl"], tmp)
        p = subprocess.run(cmd, cwd=tmp, env=env, capture_output=True, text=True)
        for f in Path(tmp).iterdir():
            if f.name not in ("layout.gds", "pex.tcl"):
                shutil.move(f, run_dir / f.name)
    (run_dir / "magic.log").write_text(f"layout.gds: {gds}\n{' '.join(cmd)}\n" + p.stdout + p.stderr)
    if not raw.exists():
        raise PexError(f"Magic wrote no netlist for {top} (see {run_dir}/magic.log)")
    return raw, flat


def extract(gds, top, pins, run_dir):
    """Extract `top` from `gds`; return (path of <top>_pex netlist, read_counts of it)."""
    raw, flat = _magic(TCL, gds, top, run_dir, f"{top}_flat.pex.spice")
    lines, ports = [], None
    for ln in raw.read_text().splitlines():
        m = re.match(r"\.subckt\s+(\S+)\s+(.*)", ln, re.I)
        if m and m.group(1) == flat:
            ports = m.group(2).split()
            ln = f".subckt {top}_pex {' '.join(pins)}"
        elif re.match(rf"\.ends\s+{re.escape(flat)}\b", ln, re.I):
            ln = f".ends {top}_pex"
        elif MOS.search(ln) and ln[:1].upper() == "X":
            ln += " " + SETTINGS["mos_params"]
        lines.append(ln)
    if ports is None:
        raise PexError(f"no .subckt {flat} in Magic's output {raw}")
    # Ports keep their net names, so the header takes our pin order as it is;
    # a port beyond ours would leave a node of that name unconnected.
    if sorted(ports) != sorted(pins):
        raise PexError(f"extracted {top} has ports {ports}, not the pins {pins}; "
                       "check the pin labels of the layout")
    text = HEADER + "; ".join(f"{k} {v}" for k, v in SETTINGS.items()) + "\n" + "\n".join(lines) + "\n"
    counts = read_counts(text)
    if counts["r"] == 0 or counts["c"] == 0:
        raise PexError(f"extraction of {top} holds {counts['r']} R and {counts['c']} C: "
                       "an R+C netlist needs both (ext2spice cthresh/rthresh?)")
    out = Path(run_dir) / f"{top}_pex.spice"
    out.write_text(text)
    return out, counts


MOS = re.compile(r"\b(sg13_lv_[np]mos)\b")


def read_counts(text):
    """What an extracted netlist holds: R, C, MOS (fingers are devices of their
    own: total gate width per model and L), cmim, rppd, the settings of its header
    and how many MOS lines lack the MOS settings."""
    counts = {"r": 0, "c": 0, "mos": 0, "cmim": 0, "rppd": 0, "w_um": {}, "settings": None,
              "mos_without_settings": 0}
    for ln in text.splitlines():
        if ln.startswith(HEADER):
            counts["settings"] = dict(kv.partition(" ")[::2] for kv in ln[len(HEADER):].split("; "))
        head, m = ln[:1].upper(), MOS.search(ln)
        if head == "R":
            counts["r"] += 1
        elif head == "C":
            counts["c"] += 1
        elif head == "X" and m:
            counts["mos"] += 1
            key = f"{m.group(1)} l={_param(ln, 'l'):g}"
            counts["w_um"][key] = round(counts["w_um"].get(key, 0.0) + _param(ln, "w"), 4)
            counts["mos_without_settings"] += SETTINGS["mos_params"] not in ln.split()
        elif head == "X" and "cap_cmim" in ln:
            counts["cmim"] += 1
        elif head == "X" and " rppd " in ln:
            counts["rppd"] += 1
    return counts


def _param(line, name):
    """A device parameter in microns ('w=1.2u' -> 1.2)."""
    return spice_number(re.search(rf"\b{name}=(\S+)", line).group(1)) * 1e6


def spice_number(text):
    """'0.0163f' -> 1.63e-17 (lvs.spice_number), refused as an extraction error."""
    from egtam.signoff import lvs
    try:
        return lvs.spice_number(text)
    except ValueError:
        raise PexError(f"not a SPICE number: {text!r}") from None


def net_caps(gds, top, run_dir):
    """{net: total capacitance in fF} of a C-only extraction: every capacitor
    counts on both its nodes (a coupling cap loads each of its two nets)."""
    raw, _ = _magic(TCL_C, gds, top, run_dir, f"{top}_flat.c.spice")
    caps = {}
    for ln in raw.read_text().splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][:1].upper() == "C":
            for n in f[1:3]:
                caps[n] = caps.get(n, 0.0) + spice_number(f[3]) * 1e15
    if not caps:
        raise PexError(f"C-only extraction of {top} holds no capacitor ({raw})")
    return caps


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m egtam.signoff.pex GDS TOP RUN_DIR  (pins A B OUTA OUTB VDD VSS)")
        return 2
    from egtam.netlist import TOP_PINS
    out, counts = extract(argv[1], argv[2], TOP_PINS, argv[3])
    print(f"pex {argv[2]}: {out} R={counts['r']} C={counts['c']} mos={counts['mos']} cmim={counts['cmim']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
