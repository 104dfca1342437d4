"""A bad tile description stops with field, value and rule, and writes nothing."""
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from egtam import description

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("bad_*.toml"))


def expectation(path):
    first = path.read_text().splitlines()[0]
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
    assert not (tmp_path / "b").exists()
