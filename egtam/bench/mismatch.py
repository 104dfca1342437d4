"""Offset budget: a netlist in which only some instances carry mismatch.

The kit draws mismatch per device unless the device line says mm_ok=0. Leaf
cells are shared (one inverter cell serves the buffers, T_off and T_d chains),
so each leaf gets a twin with mm_ok=0 and the instances outside the group are
pointed at the twin. Works on the netlists egtam writes (leaf cells called from
the top by instance name); an extracted, flat netlist has no groups to split.
"""
import re
from pathlib import Path

# Instance-name prefixes of egtam.blocks.ta_core.schematic, by function.
GROUPS = {
    "inbuf": ["ibuf_"],
    "toff": ["toff_"],
    "nand": ["nand"],
    "tdchain": ["td"],
    "cap": ["c1", "c2"],
    "outstage": ["out"],
}
# The budget the report gives: the in-loop chain, the latch NANDs, the input
# and T_off path (buffers, replica NAND, ramp cmim, inverter), and the rest
# (load cmim, Seitz filter, output inverters).
BUDGET = {
    "chain": ["td"],
    "nand": ["nand"],
    "t_off_path": ["ibuf_", "toff_"],
    "rest": ["c1", "c2", "seitz", "out"],
}


def only(netlist_text, top, prefixes):
    """Text of the netlist with mismatch kept only on instances named prefix*."""
    blocks = re.findall(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", netlist_text, re.M | re.S | re.I)
    leaves = [b for b in blocks if b.lower() != top.lower()]
    twins = []
    for name in leaves:
        body = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b.*?$", netlist_text,
                         re.M | re.S | re.I).group(0)
        body = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{name}_nomm", body, flags=re.M | re.I)
        body = re.sub(rf"^(\.ends\s+){re.escape(name)}\b", rf"\g<1>{name}_nomm", body, flags=re.M | re.I)
        body = re.sub(r"^(X\S+\s.*\b(?:sg13_lv_nmos|sg13_lv_pmos|cap_cmim)\b.*)$", r"\1 mm_ok=0",
                      body, flags=re.M)
        twins.append(body)

    def repoint(m):
        line = m.group(0)
        inst = line.split()[0][1:]
        cell = line.split()[-1]
        if cell in leaves and not any(inst.startswith(p) for p in prefixes):
            return line[: line.rstrip().rfind(cell)] + cell + "_nomm"
        return line

    top_re = rf"(^\.subckt\s+{re.escape(top)}\b.*?^\.ends\b.*?$)"
    m = re.search(top_re, netlist_text, re.M | re.S | re.I)
    top_body = re.sub(r"^X\S+ .*$", repoint, m.group(1), flags=re.M)
    return (netlist_text[: m.start()] + "\n".join(twins) + "\n\n" + top_body
            + netlist_text[m.end():])


def split(dut, top, folder, groups=None):
    """One netlist per group in folder; {name: (path, top)} for run_all(mc_extra=...)."""
    text = Path(dut).read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for g, pre in (groups or GROUPS).items():
        p = folder / f"mm_only_{g}.spice"
        p.write_text(only(text, top, pre))
        out[f"only_{g}"] = (str(p), top)
    return out
