"""A bad tile description stops with field, value and rule, and writes nothing."""
import subprocess
import sys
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
