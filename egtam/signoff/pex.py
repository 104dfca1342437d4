"""Parasitic extraction: Magic R+C of a whole layout into an ngspice netlist.

Thin wrapper around Magic with the kit's magicrc, whose netlist keeps Magic's
resistors and devices and takes its capacitors from Magic's .ext, each once
(capacitors_once: extresist counts each coupling capacitor twice). The layout is flattened first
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
    for ln in capacitors_once(raw.read_text(), *(Path(run_dir) / f"{flat}{s}" for s in (".ext", ".res.ext"))):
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
SUBNODE = re.compile(r"(.+)\.[nt]\d+")


def _ext_rows(path):
    """A .ext file's records as token lists, and the factor to fF of its capacitances
    (its `scale` line: attofarads times its second number)."""
    if not Path(path).is_file():
        raise PexError(f"Magic wrote no {Path(path).name}: the extracted capacitances cannot be read")
    rows = [ln.replace('"', "").split() for ln in Path(path).read_text().splitlines()]
    scale = next((r[2] for r in rows if r[:1] == ["scale"] and len(r) >= 3), None)
    try:
        return rows, float(scale) * 1e-3
    except (TypeError, ValueError):
        raise PexError(f"{Path(path).name}: no scale line to read its capacitances by") from None


def ext_caps(ext):
    """(substrate node, {net: its capacitance to the substrate, fF}, [(net, net, coupling fF)])
    of Magic's .ext: the extraction's capacitances, each once."""
    rows, unit = _ext_rows(ext)
    sub = next((r[1] for r in rows if r[:1] == ["substrate"] and len(r) > 1), None)
    if sub is None:
        raise PexError(f"{Path(ext).name}: no substrate node")
    try:
        ground = {r[1]: float(r[3]) * unit for r in rows if r[:1] == ["node"]}
        coupling = [(r[1], r[2], float(r[3]) * unit) for r in rows if r[:1] == ["cap"]]
    except (IndexError, ValueError) as e:
        raise PexError(f"{Path(ext).name}: a node or cap line not read ({e})") from None
    return sub, ground, coupling


def aliases(ext):
    """{name: the net's name in the .ext's node lines} of every `equiv` name of a
    net (a leaf's pin under its instance's name: `inv_n4_p8_l0p13_2.A`)."""
    rows, _ = _ext_rows(ext)
    nets = {r[1] for r in rows if r[:1] in (["node"], ["substrate"])}
    parent = {}

    def root(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    for r in rows:
        if r[:1] == ["equiv"] and len(r) >= 3:
            a, b = root(r[1]), root(r[2])
            if a != b:
                parent[b if b not in nets else a] = a if b not in nets else b
    return {n: root(n) for n in parent}


def spread(res_ext, nets, alias):
    """{net: {subnode: share}} of every net extresist split: how Magic spreads a
    net's capacitance over the nodes of its resistor network (by their geometry).
    A subnode is named after its net (`q1a.n0`, `a_40_172.t2` for `a_40_172#`); a
    node under another name of the net (`alias`) is the net's own node, as
    ext2spice merges it."""
    rows, unit = _ext_rows(res_ext)
    out = {}
    for r in rows:
        if r[:1] != ["rnode"]:
            continue
        m = SUBNODE.fullmatch(r[1])
        base = m.group(1) if m else r[1]
        net = next((alias.get(n, n) for n in (base, base + "#") if alias.get(n, n) in nets), None)
        if net is None:
            raise PexError(f"{Path(res_ext).name}: subnode {r[1]} of no net of the .ext")
        node = net if r[1] in alias else r[1]
        nodes = out.setdefault(net, {})
        nodes[node] = nodes.get(node, 0.0) + float(r[3]) * unit    # a name may stand on several lines
    # a node's share can come out below zero; a negative capacitor is no wiring's
    return {net: {n: max(w, 0.0) for n, w in nodes.items()} for net, nodes in out.items()}


def capacitors_once(text, ext, res_ext):
    """Magic's R+C netlist with its capacitors rebuilt from the .ext, each once.
    extresist (Magic 8.3, resis/ResReadExt.c) adds a net's coupling capacitors to its
    own capacitance and spreads that over the subnodes of its resistor network;
    ext2spice writes the spread as capacitors to the substrate and keeps the coupling
    capacitors and the net's own capacitor to the substrate as well, so each coupling
    capacitor was counted twice (magic issue #550); of a net whose name no subnode
    keeps it writes the spread alone. Here every capacitor of the netlist goes; each
    net's capacitance to the substrate is put back spread over its subnodes as Magic
    spread it, and each coupling capacitor once, between the two nets' anchors (the
    node keeping the net's name, else its subnode of the largest share). The
    resistors (tens of ohms) make where a few fF sit along a net a matter of
    fractions of a ps."""
    sub, ground, coupling = ext_caps(ext)
    shares = spread(res_ext, set(ground) | {sub}, aliases(ext))
    lines = [ln for ln in text.splitlines() if not (ln[:1].upper() == "C" and len(ln.split()) >= 4)]
    # ext2spice prints a global name ("sub!", the substrate of a cell without a tap) without its "!"
    sub = sub if sub in text.split() else sub.rstrip("!")
    caps = []
    for net, c_ff in ground.items():
        nodes = shares.get(net) or {net: 1.0}
        total = sum(nodes.values())
        caps += [(node, sub, c_ff * w / total) for node, w in nodes.items() if w] if total else \
            [(_anchor(net, shares), sub, c_ff)]
    caps += [(_anchor(a, shares), _anchor(b, shares), c_ff) for a, b, c_ff in coupling]
    end = next((k for k in range(len(lines) - 1, -1, -1) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise PexError("Magic's netlist has no .ends")
    known = set(text.split())
    lost = sorted({n for a, b, _ in caps for n in (a, b)} - known)
    if lost:
        raise PexError(f"capacitors of the .ext on nodes Magic's netlist does not hold: {lost[:5]}")
    return lines[:end] + [f"C{k} {a} {b} {c:.6g}f" for k, (a, b, c) in enumerate(caps) if c] + lines[end:]


def _anchor(net, shares):
    nodes = shares.get(net)
    if not nodes or net in nodes:
        return net
    return max(nodes, key=lambda n: (nodes[n], n))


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


def net_totals(text, nets):
    """{net: its capacitance in fF} of an R+C netlist, each capacitor counted on the
    net of each of its two nodes; a subnode (`q1a.n0`, `a_40_172.t2`) counts on its
    net. `nets`: the nets' names (the C-only extraction's); a node of none of them
    is a net of its own, under its own name, so that it shows as extra."""
    out = {}
    for ln in text.splitlines():
        f = ln.split()
        if not (f and f[0][:1].upper() == "C"):
            continue
        if len(f) < 4:
            raise PexError(f"capacitor line not read: {ln!r}")
        for node in f[1:3]:
            m = SUBNODE.fullmatch(node)
            base = m.group(1) if m else node
            net = next((n for n in (node, base, base + "#") if n in nets), node)
            out[net] = out.get(net, 0.0) + spice_number(f[3]) * 1e15
    return out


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
