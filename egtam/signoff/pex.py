"""Parasitic extraction: Magic R+C of a whole layout into an ngspice netlist.

Thin wrapper around Magic with the kit's magicrc. The layout is flattened first
(extresist only splits top-level nets) into a cell of its own name, so it never
redefines a leaf subcircuit. The result is wrapped in `<top>_pex` with the
pins in the netlister's order, so a bench swaps it for the schematic netlist.

Magic leaves pre_layout unset on MOS instances and the kit's models default to
pre_layout=1, which adds an estimate of the gate-to-contact overlap that Magic
has already extracted as wiring capacitance (poly to Cont/Metal1). We set
pre_layout=0 on every extracted MOS so that part is counted once.
"""
import re
import subprocess
import sys
from pathlib import Path

from egtam import kit

TCL = """\
gds read {gds}
load {top}
select top cell
flatten {flat}
load {flat}
select top cell
extract style ngspice()
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


class PexError(RuntimeError):
    pass


def extract(gds, top, pins, run_dir):
    """Extract `top` from `gds`; return (path of <top>_pex netlist, counts of R, C, devices)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    flat = f"{top}_flat"
    raw = run_dir / f"{flat}.pex.spice"
    raw.unlink(missing_ok=True)
    (run_dir / "pex.tcl").write_text(TCL.format(gds=gds, top=top, flat=flat, out=raw.name))
    rc = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    p = subprocess.run([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "pex.tcl"],
                       cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "magic.log").write_text(p.stdout + p.stderr)
    if not raw.exists():
        raise PexError(f"Magic wrote no netlist for {top} (see {run_dir}/magic.log)")

    lines, counts = [], {"r": 0, "c": 0, "mos": 0, "cmim": 0}
    ports = None
    for ln in raw.read_text().splitlines():
        m = re.match(r"\.subckt\s+(\S+)\s+(.*)", ln, re.I)
        if m and m.group(1) == flat:
            ports = m.group(2).split()
        head = ln[:1].upper()
        if head == "R":
            counts["r"] += 1
        elif head == "C":
            counts["c"] += 1
        elif head == "X" and re.search(r"\bsg13_lv_[np]mos\b", ln):
            counts["mos"] += 1
            ln += " pre_layout=0"
        elif head == "X" and "cap_cmim" in ln:
            counts["cmim"] += 1
        lines.append(ln)
    if ports is None:
        raise PexError(f"no .subckt {flat} in Magic's output {raw}")
    missing = [p for p in pins if p not in ports]
    if missing:
        raise PexError(f"extracted {top} lacks pins {missing} (ports found: {ports}); "
                       "check the pin labels of the layout")
    if counts["r"] == 0 or counts["c"] == 0:
        raise PexError(f"extraction of {top} holds {counts['r']} R and {counts['c']} C: "
                       "an R+C netlist needs both (ext2spice cthresh/rthresh?)")
    wrapper = [f".subckt {top}_pex {' '.join(pins)}",
               f"Xflat {' '.join(ports)} {flat}",   # ports keep their own names
               f".ends {top}_pex"]
    out = run_dir / f"{top}_pex.spice"
    out.write_text(f"* {top}: Magic R+C extraction, pre_layout=0 on MOS\n"
                   + "\n".join(lines) + "\n\n" + "\n".join(wrapper) + "\n")
    return out, counts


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
