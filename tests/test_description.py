"""A bad tile description stops with field, value and rule, and writes nothing."""
import copy
import json
import math
import random
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from egtam import description, flow

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("bad_*.toml"))


def expectation(path):
    first = path.read_bytes().split(b"\n")[0].decode()    # a case may be bad bytes past line 1
    field, rule = first.removeprefix("# expect:").split("|")
    return field.strip(), rule.strip()


def test_spine_is_valid():
    desc = description.load(ROOT / "designs" / "spine.toml")
    assert desc["tile"]["name"] == "egtam_spine"
    # optional fields read as the spine was built: chains in both paths, diode-loaded
    assert desc["t_d_chain"]["placement"] == "both" and desc["t_off_chain"]["kind"] == "inverters"
    assert desc["output_filter"]["kind"] == "none"


def test_core_is_valid_and_round_trips():
    desc = description.load(ROOT / "designs" / "core.toml")
    assert desc["t_off_chain"]["kind"] == "replica" and desc["t_d_chain"]["placement"] == "one_sided"
    assert description.validate(tomllib.loads(description.dumps(desc))) == desc


def core(**changes):
    d = tomllib.loads((ROOT / "designs" / "core.toml").read_text())
    for path, v in changes.items():
        *ks, k = path.split("__")
        node = d
        for x in ks:
            node = node[x]
        node[k] = v
    return d


@pytest.mark.parametrize("field,inside,past", [
    ("t_d_chain__stages", 8, 10), ("c_load__units", 8, 9), ("input_buffer__stages", 8, 10),
    ("t_off_chain__stages", 7, 9), ("latch_nand__ln_um", 2.0, 2.005), ("latch_nand__wn_um", 10.0, 10.005),
    ("latch_nand__wn_um", 0.15, 0.145), ("c_load__unit_w_um", 75.0, 75.005)])
def test_bounds_just_inside_pass_just_past_fail(field, inside, past):
    description.validate(core(**{field: inside}))
    with pytest.raises(description.DescriptionError, match=field.replace("__", ".")):
        description.validate(core(**{field: past}))


# description.cmim_faults: the one test of a cmim size, for the description
# and the centring alike; every size it passes draws DRC-clean (test_cmim_grid).
@pytest.mark.parametrize("inside,past,side,rule", [
    ((1.14, 1.145), (1.135, 1.145), "w_um", "below the kit minimum 1.14 um (rule Mim.a)"),
    ((1.145, 1.14), (1.145, 1.135), "l_um", "below the kit minimum 1.14 um (rule Mim.a)"),
    ((1.14, 1.145), (1.14, 1.14), "w_um", "below rule Mim.f (1.3 um^2)"),
    ((75.0, 75.0), (75.005, 75.0), "w_um", "above the maximum 75.0 um"),
    ((6.155, 8.505), (6.155, 8.506), "l_um", "off the 0.005 um manufacturing grid")])
def test_cmim_size_just_inside_passes_just_past_fails(inside, past, side, rule):
    assert description.cmim_faults(*inside) == []
    faults = description.cmim_faults(*past)
    assert len(faults) == 1 and faults[0][0] == side and rule in faults[0][2], faults


@pytest.mark.parametrize("w,l", [("c_load__unit_w_um", "c_load__unit_l_um"),
                                 ("t_off_chain__ramp_cap__w_um", "t_off_chain__ramp_cap__l_um")])
def test_every_cmim_unit_held_to_cmim_faults(w, l):
    description.validate(core(**{w: 1.14, l: 1.145}))
    for size, rule in (((1.135, 1.145), "Mim.a"), ((1.14, 1.14), "Mim.f")):
        with pytest.raises(description.DescriptionError) as e:
            description.validate(core(**{w: size[0], l: size[1]}))
        field = w.replace("__", ".")
        assert any(f == field and rule in r for f, _, r in e.value.faults), e.value


def test_enough_bad_cases():
    assert len(CASES) >= 5


@pytest.mark.parametrize("case", CASES, ids=lambda p: p.stem)
def test_bad_description_names_field_value_rule(case):
    field, rule = expectation(case)
    with pytest.raises(description.DescriptionError) as e:
        description.load(case)
    msg = str(e.value)
    line = next((ln for ln in msg.splitlines() if f": {field} = " in ln), None)
    assert line is not None, f"no line names {field}:\n{msg}"
    assert rule in line, f"rule '{rule}' not in: {line}"


@pytest.mark.parametrize("case", CASES[:2], ids=lambda p: p.stem)
def test_bad_description_writes_nothing(case, tmp_path):
    p = subprocess.run([sys.executable, "-m", "egtam", "build", str(case), "--out", str(tmp_path / "b")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "bad tile description" in p.stderr
    assert not (tmp_path / "b").exists() and not (tmp_path / "b.partial").exists()


def test_file_past_the_size_bound_is_refused(tmp_path):
    case = tmp_path / "big.toml"
    case.write_text((ROOT / "designs" / "core.toml").read_text() + "#" * description.MAX_FILE_BYTES)
    with pytest.raises(description.DescriptionError, match=f"larger than {description.MAX_FILE_BYTES} bytes"):
        description.load(case)


# ---------------------------------------------------------------- bounds and fuzz
# Descriptions made from designs/core.toml with one field mutated, drawn from
# a fixed seed: the same seed gives the same cases (test_fuzz_cases_repeat) and
# a failure prints the seed and each case it failed on.
SEED = 20250611
N_FUZZ = 51                  # three of each mutation kind
DELETE = "<deleted>"         # the mutation removes the field; the fault line says None
# optional in the schema, needed by the core (replica T_off path, seitz filter, ln/lp)
NEEDED_BY_CORE = [("t_off_chain", "nand"), ("t_off_chain", "ramp_cap"), ("latch_nand", "ln_um"),
                  ("latch_nand", "lp_um"), ("output_filter", "wn_um")]
# the subprocess CLI costs about a second a case: these kinds go through it, all go in-process
CLI_KINDS = ("huge count", "missing", "unknown key", "nested garbage")


def _leaves(d, prefix=()):
    for k, v in d.items():
        if isinstance(v, dict):
            yield from _leaves(v, prefix + (k,))
        else:
            yield prefix + (k,), v


def _tables(d, prefix=()):
    yield prefix
    for k, v in d.items():
        if isinstance(v, dict):
            yield from _tables(v, prefix + (k,))


def _required(schema, prefix=()):
    """Fields the schema itself demands (inside optional tables too, when those are given)."""
    for key, kind in schema.items():
        opt = isinstance(kind, description.Opt)
        kind = kind.kind if opt else kind
        if not opt:
            yield prefix + (key,)
        if isinstance(kind, dict):
            yield from _required(kind, prefix + (key,))


def _get(d, path):
    for k in path:
        d = d[k]
    return d


def _paths(base, test):
    return [p for p, v in _leaves(base) if test(p, v)]


def _garbage(r):
    return r.choice([{"a": {"b": [1, "x", {"c": math.nan}]}}, [[1, 2], [3.5, "y"]],
                     {"deep": {"er": {"est": [True, r.randint(0, 9)]}}}, [math.inf], []])


def _leaf_mutation(test, value):
    def pick(r, base):
        path = r.choice(_paths(base, test))
        return path, value(r, _get(base, path))
    return pick


def _unknown_key(r, base):
    table = r.choice(list(_tables(base)))
    key = f"{r.choice(['colour', 'stage', 'wn', 'fingers', 'Stages'])}_{r.randint(0, 99)}"
    return table + (key,), r.choice([1, "x", 2.5, True, {"a": 1}])


def _missing(r, base):
    present = [p for p in _required(description.schema(["ta_core"])) if _has(base, p)]
    return r.choice(present + NEEDED_BY_CORE), DELETE


def _has(d, path):
    for k in path:
        if not isinstance(d, dict) or k not in d:
            return False
        d = d[k]
    return True


def _not_a_table(r, base):
    return r.choice([t for t in _tables(base) if t]), r.choice([[1, 2], "none", 7, []])


def _count(p, v):
    return type(v) is int


def _number(p, v):
    return type(v) in (int, float)


MUTATIONS = {
    "huge count": _leaf_mutation(_count, lambda r, v: r.choice([2_000_000, 10**9, 2**63, 10**30])),
    "negative count": _leaf_mutation(_count, lambda r, v: -r.randint(1, 10**6)),
    "fractional count": _leaf_mutation(_count, lambda r, v: v + 0.5),
    "nan": _leaf_mutation(_number, lambda r, v: math.nan),
    "inf": _leaf_mutation(_number, lambda r, v: r.choice([math.inf, -math.inf])),
    "string for number": _leaf_mutation(_number, lambda r, v: r.choice([str(v), "two", "", "1e9 um"])),
    "boolean": _leaf_mutation(lambda p, v: True, lambda r, v: r.choice([True, False])),
    "off-grid size": _leaf_mutation(lambda p, v: type(v) is float and p[-1].endswith("_um"),
                                    lambda r, v: round(v + r.choice([0.0013, 0.0021, 0.0037]), 6)),
    "huge size": _leaf_mutation(lambda p, v: type(v) is float, lambda r, v: r.choice([1e9, 1e30, 1e300, 10.005e3])),
    "zero or negative size": _leaf_mutation(lambda p, v: type(v) is float,
                                            lambda r, v: r.choice([0.0, -0.0, -1.0, -1e9])),
    "bad word": _leaf_mutation(lambda p, v: isinstance(v, str) and p != ("tile", "name"),
                               lambda r, v: r.choice(["bogus", v.upper(), " " + v, ""])),
    "bad name": _leaf_mutation(lambda p, v: p == ("tile", "name"),
                               lambda r, v: r.choice(["two words", "9lives", "", "cell\u00e9", "a-b", "x" * 40])),
    "huge string": _leaf_mutation(lambda p, v: True, lambda r, v: "x" * r.choice([1000, 50_000])),
    "nested garbage": _leaf_mutation(lambda p, v: True, lambda r, v: _garbage(r)),
    "not a table": _not_a_table,
    "unknown key": _unknown_key,
    "missing": _missing,
}


def _mutated(base, path, value):
    d = copy.deepcopy(base)
    node = _get(d, path[:-1])
    if value is DELETE:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return d


def _toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, float):
        return "nan" if math.isnan(v) else {math.inf: "inf", -math.inf: "-inf"}.get(v, repr(v))
    if isinstance(v, int):
        return str(v)
    if isinstance(v, str):
        return json.dumps(v)        # a JSON string of BMP characters is a TOML basic string
    if isinstance(v, list):
        return "[" + ", ".join(map(_toml_value, v)) + "]"
    return "{ " + ", ".join(f"{k} = {_toml_value(x)}" for k, x in v.items()) + " }"


def _toml(d):
    lines = [f"{k} = {_toml_value(v)}" for k, v in d.items() if not isinstance(v, dict)]
    for k, v in d.items():
        if isinstance(v, dict):
            lines += ["", f"[{k}]"] + [f"{kk} = {_toml_value(vv)}" for kk, vv in v.items()]
    return "\n".join(lines) + "\n"


def fuzz_cases(seed=SEED, n=N_FUZZ):
    """[(kind, path, value, description)]: kinds in turn, field and value from the seed."""
    r = random.Random(seed)
    base = tomllib.loads((ROOT / "designs" / "core.toml").read_text())
    kinds = list(MUTATIONS)
    cases = []
    for i in range(n):
        kind = kinds[i % len(kinds)]
        path, value = MUTATIONS[kind](r, base)
        cases.append((kind, path, value, _mutated(base, path, value)))
    return cases


def _expected(path, value):
    """What the fault line must hold: the mutated field and its value as loaded."""
    return f"{'.'.join(path)} = {description.show(None if value is DELETE else value)}: "


def _name(i, case):
    kind, path, value, _ = case
    return f"#{i} {kind}: {_expected(path, value)}"


FUZZ = fuzz_cases()


def test_fuzz_cases_repeat():
    assert [_name(i, c) for i, c in enumerate(fuzz_cases())] == [_name(i, c) for i, c in enumerate(FUZZ)]
    assert len(FUZZ) >= 20 and {c[0] for c in FUZZ} == set(MUTATIONS)
    for i, (_, _, _, desc) in enumerate(FUZZ):      # the TOML we write reads back as the mutated dict
        back = tomllib.loads(_toml(desc))
        assert json.dumps(back, sort_keys=True) == json.dumps(desc, sort_keys=True), _name(i, FUZZ[i])


def _write(tmp_path, i):
    case = tmp_path / f"fuzz_{i:02d}.toml"
    case.write_text(_toml(FUZZ[i][3]))
    return case


def _fault(i, case, msg):
    """None when a line of msg names the mutated field and its value, else what went wrong."""
    want = f"{case}: {_expected(*FUZZ[i][1:3])}"
    if any(ln.startswith(want) for ln in msg.splitlines()):
        return None
    return f"{_name(i, FUZZ[i])}\n    no line starts with {want!r}:\n    " + msg.replace("\n", "\n    ")


def test_fuzz_refused_naming_field_and_value_writing_nothing(tmp_path):
    """Every case: DescriptionError naming the field and value; the build then
    stops at the description before any folder (no <out>, no <out>.partial)."""
    bad = []
    for i in range(len(FUZZ)):
        case, out = _write(tmp_path, i), tmp_path / f"b{i:02d}"
        try:
            description.load(case)
            bad.append(f"{_name(i, FUZZ[i])}\n    accepted")
            continue                # never start a real build on an accepted case
        except description.DescriptionError as e:
            fault = _fault(i, case, str(e))
        if fault:
            bad.append(fault)
        with pytest.raises(description.DescriptionError):
            flow.build(case, out)
        left = [p.name for p in (out, out.with_name(out.name + ".partial")) if p.exists()]
        if left:
            bad.append(f"{_name(i, FUZZ[i])}\n    wrote {left}")
    assert not bad, f"seed {SEED}, {len(bad)} of {len(FUZZ)} cases:\n" + "\n".join(bad)


@pytest.mark.parametrize("i", [next(i for i, c in enumerate(FUZZ) if c[0] == k) for k in CLI_KINDS],
                         ids=lambda i: f"{i}-{FUZZ[i][0].replace(' ', '_')}")
def test_fuzz_through_cli_exits_2(i, tmp_path):
    case, out = _write(tmp_path, i), tmp_path / "b"
    # the timeout only stops a build that should never have started
    p = subprocess.run([sys.executable, "-m", "egtam", "build", str(case), "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 2, f"seed {SEED} {_name(i, FUZZ[i])}\n{p.stdout}{p.stderr}"
    assert _fault(i, case, p.stderr) is None, f"seed {SEED} " + _fault(i, case, p.stderr)
    assert "Traceback" not in p.stderr
    assert not out.exists() and not out.with_name("b.partial").exists(), f"seed {SEED} {_name(i, FUZZ[i])}"


def _schema_leaves(schema, prefix=()):
    for key, kind in schema.items():
        kind = kind.kind if isinstance(kind, description.Opt) else kind
        if isinstance(kind, dict):
            yield from _schema_leaves(kind, prefix + (key,))
        else:
            yield prefix + (key,), kind


def _past_bound(kind):
    """A value just past the upper bound of a field kind; None for a word from a list."""
    if kind.startswith(("int", "even", "odd")):
        return description._bounds(kind)[1] + 2                  # + 2 keeps the parity rule out
    if kind == "name":
        return "x" * (description.MAX_NAME_CHARS + 1)
    top = {"w": description.MOS_MAX_W_UM, "l": description.MOS_MAX_L_UM,
           "rw": description.RPPD_MAX_W_UM, "rl": description.RPPD_MAX_L_UM,
           "side": description.CMIM_MAX_SIDE_UM, "volt": description.VDD_MAX_V}.get(kind)
    return None if top is None else round(top + description.GRID_UM, 6)


def test_every_count_and_size_has_an_upper_bound():
    """Each field of the schema (nested tables too), set just past its bound in
    the spine or the core, stops with a line naming it."""
    seen, leaves = set(), {}
    for name in ("spine.toml", "core.toml"):
        base = tomllib.loads((ROOT / "designs" / name).read_text())
        leaves.update(_schema_leaves(description.schema(description.validate(base)["tile"]["blocks"])))
        for path, _ in _leaves(base):
            value = _past_bound(leaves[path])
            seen.add(path)
            if value is None:
                continue
            with pytest.raises(description.DescriptionError) as e:
                description.validate(_mutated(base, path, value))
            assert f"<description>: {_expected(path, value)}" in str(e.value), (name, path, str(e.value))
    assert seen == set(leaves), f"no design gives {sorted(set(leaves) - seen)}: bound untested"
