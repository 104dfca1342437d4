"""The whole distance to the specification: every row, leaf cell, block,
bench, view, stretch row, planted fault and "Next" item it names
(spec/scope.toml), each proven or not by the build's own results.

A proof is read from a build folder's summary.json and measurements.json
(and a planted fault's from its faults.json, which tests/plant.py writes),
never set by hand: an entry the build has no result for is "not built".
"""
import json
import math
import re
import tomllib
from pathlib import Path

SPEC_DIR = Path(__file__).resolve().parent.parent / "spec"
KINDS = ("row", "leaf", "block", "bench", "view", "stretch", "fault", "next")
PROOFS = ("row", "leaf", "signoff", "bench", "view", "measure", "layout_fault", "spec_fault")
# keys an entry may hold besides its one proof; `at` goes with bench and measure
KEYS = {"id", "kind", "block", "spec_words", "at"} | set(PROOFS)
NOT_BUILT = "not built"
NOT_RUN = "not run: the build stopped at an earlier cell's failure"
# the planted faults' verdicts: tests/plant.py applies each fault (a patch under
# tests/faults/) to a copy of the project and writes them into the build folder
FAULTS_FILE = "faults.json"
FAULTS_NOT_RUN = f"not run: no {FAULTS_FILE} in the build folder (python3 tests/plant.py BUILD plants the faults)"
FAULT_CHECKS = {"layout_fault": ("drc", "lvs"), "spec_fault": ("row",)}


class ScopeError(ValueError):
    pass


def load(path=SPEC_DIR / "scope.toml"):
    """The entries, each checked: known keys, one proof, `at` where the proof needs it."""
    with open(path, "rb") as f:
        entries = tomllib.load(f).get("entry", [])
    faults, seen = [], set()
    for k, e in enumerate(entries):
        name = e.get("id", f"entry {k + 1}")
        faults += [f"{name}: {key} = {e[key]!r}: unknown key (allowed: {', '.join(sorted(KEYS))})"
                   for key in e if key not in KEYS]
        faults += [f"{name}: {key}: missing" for key in ("id", "kind", "block", "spec_words") if not e.get(key)]
        if e.get("kind") not in KINDS:
            faults.append(f"{name}: kind = {e.get('kind')!r}: must be one of {', '.join(KINDS)}")
        proofs = [p for p in PROOFS if p in e]
        if len(proofs) != 1:
            faults.append(f"{name}: proof {proofs}: needs exactly one of {', '.join(PROOFS)}")
        elif proofs[0] in ("bench", "measure") and not e.get("at"):
            faults.append(f"{name}: at: missing (a {proofs[0]} is proven at its columns)")
        if name in seen:
            faults.append(f"{name}: id given twice")
        seen.add(name)
    if faults:
        raise ScopeError(f"{path}:\n  " + "\n  ".join(faults))
    return entries


def proof_of(entry):
    return next((p, entry[p]) for p in PROOFS if p in entry)


# checks.extraction_misses words a missing R or C so; the R and C terms name those themselves
_RC_MISSES = ("no resistor", "no capacitor")


def signoff_misses(b):
    """What keeps one cell's sign-off result (dict(drc, lvs, pex)) from
    counting, each reason led by its term: 'DRC' (each rule with its count),
    'LVS', 'R', 'C', 'extraction' (misses against the schematic), 'layout'
    (not drawn, and nothing else), or that it was not run. Empty: signed off."""
    if not b:
        return [NOT_BUILT]
    if b.get("layout_error"):
        return [f"layout: {b['layout_error']}"]     # nothing else was run on it
    if b.get("not_run"):
        return [NOT_RUN]
    drc, lvs, pex = b.get("drc") or {}, b.get("lvs") or {}, b.get("pex") or {}
    # a term left not run after another failed (a stopped sign-off) is named by that other alone
    out = [] if drc.get("not_run") else _drc_misses(drc)
    if not lvs.get("match") and not lvs.get("not_run"):
        out.append(f"LVS: {lvs.get('summary') or 'no match'}")
    if not pex.get("not_run"):
        out += _pex_misses(pex)
    if not out and any(t.get("not_run") for t in (drc, lvs, pex)):
        return [NOT_RUN]
    return out


def _drc_misses(drc):
    rules = sorted((drc.get("violations") or {}).items())
    out = [f"DRC: {rule}: {n}" for rule, n in rules]
    if not drc.get("clean") and not rules:
        out.append(f"DRC: {drc.get('error', 'no verdict')}")
    return out


def _pex_misses(pex):
    out = [] if pex.get("r") else ["R: no resistor extracted"]
    out += [] if pex.get("c") else ["C: no capacitor extracted"]
    return out + [f"extraction: {m}" for m in pex.get("misses", []) if not m.startswith(_RC_MISSES)]


def measured(v):
    """A figure the build gave: neither missing (None) nor failed (NaN)."""
    return v is not None and not (isinstance(v, float) and math.isnan(v))


def block_misses(block):
    """What keeps a block (summary.json's blocks[name]) from counting: each
    cell's reasons (signoff_misses), led by the cell's name. Empty: every
    cell of it signed off alone."""
    cells = (block or {}).get("cells")
    if not cells:
        return [NOT_BUILT]
    return [f"{n}: {m}" for n, c in cells.items() for m in signoff_misses(c)]


def _leaf(summary, kind):
    """Every cell of leaf kind `kind` the build signed off, in any block."""
    cells = {f"{b}/{n}": c for b, sb in (summary.get("blocks") or {}).items()
             for n, c in (sb.get("cells") or {}).items() if c.get("kind") == kind}
    if not cells:
        return NOT_BUILT
    bad = [f"{n}: {'; '.join(signoff_misses(c))}" for n, c in sorted(cells.items()) if signoff_misses(c)]
    return "; ".join(bad) or None


def _at(results, cols, what):
    """None when every column has a result; else what is missing."""
    if results is None:
        return NOT_BUILT
    miss = [c for c in cols if not measured(results.get(c))]
    return f"{what} missing at {', '.join(miss)}" if miss else None


def _benches(summary):
    """{bench: {column: result}} of every block's benches (its summary's "benches")."""
    out = dict(summary.get("benches") or {})
    for sb in (summary.get("blocks") or {}).values():
        out.update(sb.get("benches") or {})
    return out


def _view(summary, name, build):
    v = (summary.get("views") or {}).get(name)
    if not v:
        return NOT_BUILT
    if build is not None and not (Path(build) / v.get("file", "")).is_file():
        return f"{v.get('file')} not in the build folder"
    return None if v.get("checked") else f"{v.get('file')} written, not checked: {v.get('why', '')}".strip()


def load_faults(build):
    """{fault: its record} as tests/plant.py wrote them into the build folder;
    None when there is no build folder or no record in it."""
    p = None if build is None else Path(build) / FAULTS_FILE
    return json.loads(p.read_text()) if p is not None and p.is_file() else None


def fault_misses(faults):
    """Recorded faults whose verdict is not the one wanted: a fault its check
    did not catch, or a control (the same change without the fault) it refused."""
    return [f"planted {'control' if v.get('control') else 'fault'} {n}: {v.get('said')}"
            for n, v in (faults or {}).items() if v.get("ok") is not True]


def _fault(faults, name, proof):
    """Why the fault `name` is not proven by the record (its proof: the kind of check it needs)."""
    if faults is None:
        return FAULTS_NOT_RUN
    v = faults.get(name)
    if v is None:
        return NOT_BUILT
    if str(v.get("check", "")).split(" ")[0] not in FAULT_CHECKS[proof]:
        return f"checked by {v.get('check')!r}, not by {' or '.join(FAULT_CHECKS[proof])}"
    return None if v.get("caught") is True and not v.get("control") else f"planted, not caught: {v.get('said')}"


def why_unproven(entry, summary, measurements, row_results, faults, build=None):
    """None when the build proves the entry, else the reason."""
    proof, name = proof_of(entry)
    if proof == "row":
        res = row_results.get(name)
        return "no such row in spec/table.toml" if res is None else (None if res["met"] else res["why"])
    if proof == "leaf":
        return _leaf(summary, name)
    if proof == "signoff":
        return "; ".join(block_misses((summary.get("blocks") or {}).get(name))) or None
    if proof == "bench":
        return _at(_benches(summary).get(name), entry["at"], f"bench {name}")
    if proof == "view":
        return _view(summary, name, build)
    if proof == "measure":
        return _at(measurements.get(name), entry["at"], name)
    return _fault(faults, name, proof)


def prove(entries, summary, measurements, row_results, faults, build=None):
    """[(entry, reason or None)] in the order of spec/scope.toml; faults: load_faults's."""
    return [(e, why_unproven(e, summary or {}, measurements or {}, row_results, faults, build))
            for e in entries]


def _items(text, pattern, split=r", and |, | and "):
    m = re.search(pattern, text)
    return [w.strip() for w in re.split(split, m.group(1))] if m else []


def spec_lists(text):
    """The specification's own lists, kind -> items: its binding rows, its
    leaf cells, the blocks of release 0.2 and the blocks and views of release 0.3, the benches, the stretch
    rows, the planted faults (its list and CI's) and the "Next" items."""
    lines = [ln.lstrip("> ").strip() for ln in text.splitlines()]
    faults = lines[lines.index("Planted faults:") + 1:] if "Planted faults:" in lines else []
    out = dict(
        row=[ln[2:].rstrip(".") for ln in lines if ln.startswith("- ") and re.search(r"[≥≤±]\s*[0-9]", ln)],
        leaf=_items(text, r"leaf cells that the project draws itself: ([^.]*)\."),
        block=_items(text, r"Release 0\.2[^.]*\. Add ([^.]*)\."),
        block_or_view=_items(text, r"Release 0\.3[^.]*\. Add ([^.]*)\.", r", and |, | and (?=an )"),
        bench=_items(text, r"Benches: ([^.]*)\."),
        stretch=_items(text, r"Stretch rows: ([^.]*)\."),
        fault=[ln[2:].rstrip(".") for ln in faults[:next((k for k, ln in enumerate(faults)
                                                           if not ln.startswith("- ")), len(faults))]],
        next=_items(text, r"Next: ([^.]*)\."))
    out["fault"] += _items(text, r"CI also plants faults \(([^)]*)\)", r", | or ")
    return out


def spec_misses(entries, text):
    """What the scope list lacks against the specification: an item of one of
    its lists with no entry of that kind in the same words, or an entry whose
    words the specification does not hold."""
    flat = " ".join(ln.lstrip("> ").strip() for ln in text.splitlines())
    out = [f"{e['id']}: '{e['spec_words']}' is not in the specification" for e in entries
           if e["spec_words"] not in flat]
    kinds = {"block_or_view": ("block", "view")}
    for kind, items in spec_lists(text).items():
        if not items:
            out.append(f"the specification's list of {kind} was not found")
        words = {e["spec_words"] for e in entries if e["kind"] in kinds.get(kind, (kind,))}
        out += [f"the specification's {kind} '{w}' has no entry" for w in items if w not in words]
    return out
