"""KLayout LVS with the kit's deck in deep (hierarchical) mode.

The verdict has three terms, and the layout matches only when all pass:
- the log: the kit's run_lvs.py exits 0 whether or not the netlists match,
  so its verdict is read from its log;
- the device count: the extracted layout netlist (<gds stem>_extracted.cir)
  against the schematic (the CDL given), per device model, over the whole
  hierarchy below the top cell, so that an empty or partial extraction cannot
  pass. A missing or unreadable extracted netlist, or one without the top
  cell, fails;
- the port order: the .subckt line of the top cell in the schematic and in
  the ngspice netlist beside the GDS (<gds stem>.spice, which the drawing
  writes with every cell: egtam.tiler.build_layout) must list the layout's
  pins, the same names in the same order; a view missing fails, naming it,
  as a swapped one does (a copy of a layout is checked with its views). The kit's
  deck matches top-level pins by name and never compares their order, yet
  the order is how every netlist that instantiates the cell connects it (two
  trim bits swapped reverse the code while the layout is unchanged). A
  layout has no port order of its own: the drawing records it, the pins of
  the Subckt it drew in their order, in the placement report beside the GDS
  (<gds stem>.layout.json, egtam/layout_main.py). A missing or unreadable
  record, a schematic without the top cell, or a line with other names or
  another order fails, naming the cell and both orders. Names compare
  without case, as SPICE reads them.

What "device count" means. The kit's deck simplifies the extracted netlist
before writing it: MOS fingers and parallel MOS of one length become one
device with the widths summed, parallel cmim of one size one device with m
summed, and circuits without devices are purged. Device lines are therefore
not comparable with the schematic's; quantities that this combination keeps
are:
- MOS (M lines): the total gate width, sum of W*m, per model and L;
- resistors (R lines): the total area, sum of w*l*m, per model (resistors in
  series become one of the summed length, so their number is not kept);
- any other device (cmim, diode): the number of devices, sum of m, and
  their total area, sum of w*l*m (or A*m where no w and l are given), per
  model.
Each instance of a subcircuit multiplies what it holds. Totals are equal
within 1e-6 (um or um^2), far under one 5 nm grid step: a device missing,
added or drawn one step off changes them. The line counts are printed beside
them only to be read.
"""
import json
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from egtam import kit

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
COUNT_MISMATCH = "Device counts differ"
PORT_MISMATCH = "Port order differs"
TOLERANCE = 1e-6            # um (width) or um^2 (area)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)


@dataclass
class LvsResult:
    match: bool
    summary: str
    log: Path = None
    lvsdb: Path = None
    extracted: Path = None
    seconds: float = 0.0
    log_match: bool = None          # the log's term alone
    count_diff: list = None         # the device-count term's differences ([] when it passes)
    port_diff: list = None          # the port-order term's differences ([] when it passes)


def spice_number(text):
    """SI value of a SPICE number with its scale suffix ('0.13u', '72.25p', '2')."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def _lines(text):
    """Logical lines: '+' continuations joined, comment lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def parse_circuits(text):
    """{subckt name (lower case): [(letter, target, {param: value})]}: each
    element line with the last token that is not a parameter (a device's
    model, a call's subcircuit) and its parameters in SI."""
    circuits, cur = {}, None
    for line in _lines(text):
        tok = line.split()
        word = tok[0].lower()
        if word == ".subckt" and len(tok) > 1:
            cur = circuits.setdefault(tok[1].lower(), [])
        elif word == ".ends":
            cur = None
        elif cur is not None and tok[0][0].isalpha() and len(tok) > 1:
            params, names = {}, []
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
                elif t != "/":
                    names.append(t)
            cur.append((tok[0][0].upper(), names[-1].lower() if names else "", params))
    return circuits


def _param(params, key, default=None):
    return spice_number(params[key]) if key in params else default


def _area_um2(p):
    w, l = _param(p, "w"), _param(p, "l")
    return w * l * 1e12 if w is not None and l is not None else _param(p, "a", 0.0) * 1e12


def _add(totals, key, lines, qty):
    t = totals.setdefault(key, [0.0] * (1 + len(qty)))
    t[0] += lines
    for i, q in enumerate(qty):
        t[1 + i] += q


def device_totals(text, top):
    """{(model, L or ''): [device lines, quantities...]} below `top` (see the
    module's docstring), or None when the netlist has no circuit `top`."""
    circuits, totals = parse_circuits(text), {}

    def walk(name, mult, depth):
        if depth > 64:
            raise ValueError(f"subcircuit calls nested deeper than 64 at {name}")
        for letter, target, p in circuits[name]:
            m = mult * _param(p, "m", 1.0)
            if letter == "X" and target in circuits:
                walk(target, m, depth + 1)
            elif letter == "M":
                L = round(_param(p, "l", 0.0) * 1e6, 4)
                _add(totals, (target, f"L={L:.10g}u"), mult, [_param(p, "w", 0.0) * 1e6 * m])
            else:
                qty = [_area_um2(p) * m]
                _add(totals, (target or letter, ""), mult, qty if letter == "R" else [m] + qty)

    if top.lower() not in circuits:
        return None
    walk(top.lower(), 1.0, 0)
    return totals


def _describe(key, t):
    model, length = key
    if length:
        return f"{model} {length}: {t[0]:.0f} devices, W {t[1]:.6g} um"
    if len(t) == 2:
        return f"{model}: {t[0]:.0f} devices, area {t[1]:.6g} um^2"
    return f"{model}: {t[1]:.6g} devices, area {t[2]:.6g} um^2"


def count_diff(extracted_text, schematic_text, top):
    """Differences of the device-count term, one string per model (and L)
    that differs; [] when every total agrees."""
    ext, sch = device_totals(extracted_text, top), device_totals(schematic_text, top)
    out = [f"the {what} has no circuit {top}" for what, t in (("extracted netlist", ext), ("schematic", sch))
           if t is None]
    ext, sch = ext or {}, sch or {}
    for key in sorted(set(ext) | set(sch)):
        e, s = ext.get(key), sch.get(key)
        zero = [0.0] * len((e or s))
        e, s = e or zero, s or zero
        if any(not math.isclose(a, b, rel_tol=0, abs_tol=TOLERANCE) for a, b in zip(e[1:], s[1:])):
            out.append(f"extracted {_describe(key, e)}; schematic {_describe(key, s)}")
    if not ext and not sch:
        out.append(f"neither netlist holds a device below {top}")
    return out


def subckt_ports(text, top):
    """The ports of every .subckt line of `top` in a netlist, each in its order."""
    return [tok[2:] for tok in (line.split() for line in _lines(text))
            if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == top.lower()]


def recorded_pins(record_text, top):
    """The pins the drawing recorded for `top`, in the order of the Subckt
    drawn; a ValueError saying why when the record holds no such list."""
    try:
        rec = json.loads(record_text)
    except ValueError:
        raise ValueError("not JSON") from None
    if not isinstance(rec, dict) or str(rec.get("top", "")).lower() != top.lower():
        raise ValueError(f"a record of {rec.get('top') if isinstance(rec, dict) else None!r}, not of {top}")
    pins = rec.get("pins")
    if not isinstance(pins, list) or not pins or not all(isinstance(p, str) and p for p in pins):
        raise ValueError("it lists no pins")
    return pins


def order_words(expected, given):
    """What differs between two port lists, in words ('' when nothing does)."""
    exp, giv = [p.upper() for p in expected], [p.upper() for p in given]
    words = [f"{what} {' '.join(names)}" for what, names in (
        ("missing", [p for p in expected if p.upper() not in giv]),
        ("extra", [p for p in given if p.upper() not in exp]),
        ("repeated", sorted({p for p in given if giv.count(p.upper()) > 1}))) if names]
    if words:
        return ", ".join(words)
    moved = [i for i, (e, g) in enumerate(zip(exp, giv)) if e != g]
    if len(moved) == 2:     # the same names, two places differ: a swap
        return f"{expected[moved[0]]} and {expected[moved[1]]} swapped"
    return "out of order at ports " + " ".join(str(i + 1) for i in moved) if moved else ""


def port_diff(record_text, views, top):
    """Differences of the port-order term, one string per netlist of `views`
    [(what, text)] whose .subckt line of `top` is not the layout's pins in
    their order (a None text: missing or unreadable); [] when each is."""
    pins, why = None, "missing or unreadable"
    if record_text is not None:
        try:
            pins = recorded_pins(record_text, top)
        except ValueError as e:
            why = f"unreadable: {e}"
    out = []
    for what, text in views:
        lines = subckt_ports(text, top) if text is not None else []
        expected = f"the layout's pins are {' '.join(pins)}" if pins else f"the layout's pin record is {why}"
        if text is None:
            out.append(f"{top}: the {what} is missing or unreadable; {expected}")
        elif len(lines) != 1:
            # none: nothing to hold; two: an instance would take either
            out.append(f"{top}: the {what} has {len(lines) or 'no'} .subckt {top} line"
                       f"{'s' * (len(lines) > 1)}; {expected}")
        elif pins is None or order_words(pins, lines[0]):
            out.append(f"{top}: {expected}; the {what}'s .subckt line lists {' '.join(lines[0]) or 'no port'}"
                       + (f" ({order_words(pins, lines[0])})" if pins else ""))
    return out


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        return None


def log_verdict(text):
    """The log's term: True (match), False (mismatch) or None (no verdict)."""
    if MISMATCH in text:
        return False
    return True if MATCH in text else None


def verdict(log_text, extracted_text, schematic_text, top, record_text, spice_text):
    """(match, log term, count differences, port differences): the layout
    matches only when the log says so, every device total agrees and the
    .subckt line of `top` in the schematic and in the ngspice netlist each
    lists the pins of the layout's record in their order. A None text (file
    missing or unreadable) fails its term."""
    said = log_verdict(log_text or "")
    if extracted_text is None:
        diff = ["the extracted netlist is missing or unreadable"]
    elif schematic_text is None:
        diff = ["the schematic is missing or unreadable"]
    else:
        try:
            diff = count_diff(extracted_text, schematic_text, top)
        except ValueError as e:
            diff = [f"a netlist is unreadable: {e}"]
    ports = port_diff(record_text, [("schematic", schematic_text), ("ngspice netlist", spice_text)], top)
    return bool(said) and not diff and not ports, said, diff, ports


def _xref_summary(lvsdb):
    """Which circuits differ and on which nets/devices, from the .lvsdb cross-reference."""
    try:
        import klayout.db as db
    except ImportError:
        return None
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError:
        return None     # the summary still names the failing terms
    xref = lvs.xref()
    ok = db.NetlistCrossReference.Match
    parts = []

    def nm(o):
        return o.expanded_name() if o is not None else "-"

    for cp in xref.each_circuit_pair():
        if cp.status() == ok:
            continue
        a, b = cp.first(), cp.second()
        devs = [dp for dp in xref.each_device_pair(cp) if dp.status() != ok]
        nets = [f"{nm(p.first())}/{nm(p.second())}" for p in xref.each_net_pair(cp) if p.status() != ok]
        parts.append(f"{a.name if a else '-'} vs {b.name if b else '-'}: {len(devs)} devices, "
                     f"{len(nets)} nets differ ({', '.join(nets[:6])}{' ...' if len(nets) > 6 else ''})")
    return "; ".join(parts) or None


def summary(said, diff, lvsdb=None, ports=()):
    """The failing terms, the log's first (the planted faults' tests read a log mismatch by
    its leading words), then the device totals and the port orders that differ."""
    terms = [f"{head}: {' | '.join(d)}" for head, d in ((COUNT_MISMATCH, diff), (PORT_MISMATCH, ports)) if d]
    tail = [t[0].lower() + t[1:] for t in terms]
    if said:
        return "; ".join(terms[:1] + tail[1:]) or MATCH
    if said is None:
        head = "LVS gave no verdict in its log (run failed)"
    else:
        detail = _xref_summary(lvsdb) if lvsdb is not None and Path(lvsdb).exists() else None
        head = MISMATCH + (": " + detail if detail else "")
    return "; ".join([head] + tail)


def beside(gds):
    """The files beside the layout `gds` that the port-order term holds, besides
    the schematic given: the drawing's pin record and its ngspice netlist."""
    gds = Path(gds)
    return dict(record=gds.with_suffix(".layout.json"), spice=gds.with_suffix(".spice"))


def judge(run_dir, gds, cdl, top):
    """(match, summary, log term, count differences, port differences) of a
    finished run in run_dir of the layout `gds`, whose views (pin record and
    ngspice netlist) lie beside it: one missing fails."""
    run_dir, gds = Path(run_dir), Path(gds)
    text = (_read(run_dir / f"{gds.stem}.log") or "") + (_read(run_dir / "lvs_run.log") or "")
    views = beside(gds)
    match, said, diff, ports = verdict(text, _read(run_dir / f"{gds.stem}_extracted.cir"), _read(cdl), top,
                                       _read(views["record"]), _read(views["spice"]))
    words = summary(said, diff, run_dir / f"{gds.stem}.lvsdb", ports)
    if said is None:
        words += "; see " + str(run_dir / "lvs_run.log")
    return match, words, said, diff, ports


def run(gds, cdl, top, run_dir):
    """Compare `top` in `gds` against the CDL netlist `cdl`, its ports against
    the views beside the GDS (beside); outputs under run_dir."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    log, lvsdb, extracted = (run_dir / f"{gds.stem}{s}" for s in (".log", ".lvsdb", "_extracted.cir"))
    for old in (log, lvsdb, extracted):
        old.unlink(missing_ok=True)     # an earlier run's output must not speak for this one
    script = kit.klayout_tech() / "lvs" / "run_lvs.py"
    cmd = [kit.python_exe(), str(script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    t0 = time.monotonic()
    with open(run_dir / "lvs_run.log", "w") as f:
        subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=kit.env(), cwd=run_dir)
    seconds = time.monotonic() - t0
    match, words, said, diff, ports = judge(run_dir, gds, cdl, top)
    return LvsResult(match, words, log, lvsdb if lvsdb.exists() else None,
                     extracted if extracted.exists() else None, seconds, said, diff, ports)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m egtam.signoff.lvs GDS CDL TOP RUN_DIR", file=sys.stderr)
        return 2
    res = run(*argv)
    print(("LVS match: " if res.match else "LVS MISMATCH: ") + res.summary + f" ({res.seconds:.0f} s)")
    return 0 if res.match else 1


if __name__ == "__main__":
    sys.exit(main())
