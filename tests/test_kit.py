"""Kit and tool preflight: a missing or incomplete kit, a missing tool or a
Python without klayout stops the build with exit 3 and a `nokit:` message
naming every missing thing, before anything is written. No real build runs."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from egtam import kit

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "designs" / "core.toml"


def build(tmp_path, env, cmd="build"):
    """The CLI on the core; the timeout only stops a build the preflight should have refused."""
    return subprocess.run([sys.executable, "-m", "egtam", cmd, str(CORE), "--out", str(tmp_path / "b")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def refused(p, tmp_path):
    assert p.returncode == 3, p.stdout + p.stderr
    assert p.stderr.startswith("nokit:") and "Traceback" not in p.stderr, p.stderr
    assert not (tmp_path / "b").exists() and not (tmp_path / "b.partial").exists()


def nokit(tmp_path):
    """A made-up kit folder `nokit`: ihp-sg13g2/libs.tech there, but empty."""
    base = tmp_path / "nokit"
    (base / kit.PDK / "libs.tech").mkdir(parents=True)
    return base


def test_incomplete_kit_names_every_missing_file(tmp_path):
    base = nokit(tmp_path)
    p = build(tmp_path, dict(os.environ, PDK_ROOT=str(base)))
    refused(p, tmp_path)
    assert str(base) in p.stderr, p.stderr
    for rel in kit.KIT_FILES:
        assert f"$PDK_ROOT/{kit.PDK}/{rel}" in p.stderr, p.stderr


def test_the_planted_faults_check_the_kit_too(tmp_path):
    """tests/plant.py on a build folder: no kit, exit 3 naming nokit, no copy made."""
    (tmp_path / "b").mkdir()
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "plant.py"), str(tmp_path / "b")], cwd=ROOT,
                       env=dict(os.environ, PDK_ROOT=str(nokit(tmp_path))), capture_output=True, text=True,
                       timeout=600)
    assert p.returncode == 3, p.stdout + p.stderr
    assert p.stderr.startswith("nokit:") and "Traceback" not in p.stderr, p.stderr
    assert list((tmp_path / "b").iterdir()) == []


def path_without(tmp_path, missing):
    """A PATH of one folder holding links to every tool the flow uses but `missing`."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for t in kit.TOOLS:
        if t != missing:
            (bin_dir / t).symlink_to(shutil.which(t))
    return str(bin_dir)


def real_python():
    """The interpreter behind PYTHON_EXE or python3 (a pyenv shim needs the full PATH)."""
    return subprocess.run([kit.python_exe(), "-c", "import sys; print(sys.executable)"],
                          capture_output=True, text=True, check=True).stdout.strip()


@pytest.mark.parametrize("tool", kit.TOOLS)
def test_missing_tool_is_named(tool, tmp_path):
    p = build(tmp_path, dict(os.environ, PATH=path_without(tmp_path, tool), PYTHON_EXE=real_python()))
    refused(p, tmp_path)
    assert f"tool '{tool}' is not on PATH" in p.stderr, p.stderr
    assert p.stderr.count("\n  ") == 1, p.stderr          # that tool and nothing else


def test_python_without_klayout_is_named(tmp_path):
    fake = tmp_path / "python_without_klayout"
    fake.symlink_to(shutil.which("false"))      # exits 1, as a Python failing the import would
    p = build(tmp_path, dict(os.environ, PYTHON_EXE=str(fake)))
    refused(p, tmp_path)
    assert f"PYTHON_EXE = {fake} cannot import klayout.db" in p.stderr, p.stderr


def test_everything_missing_is_named_at_once(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(nokit(tmp_path)))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    with pytest.raises(kit.NoKit) as e:
        kit.check()
    msg = str(e.value)
    named = [f"$PDK_ROOT/{kit.PDK}/{r}" for r in kit.KIT_FILES] + [f"'{t}'" for t in kit.TOOLS] + ["PYTHON_EXE"]
    assert all(n in msg for n in named), msg


def test_unset_pdk_root_and_absent_kit_say_so(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.NoKit, match="^nokit: .*\n  PDK_ROOT is not set"):
        kit.check()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.NoKit, match=f"no {kit.PDK} kit under \\$PDK_ROOT"):
        kit.check()


def test_real_kit_passes():
    kit.check()
