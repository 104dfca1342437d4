"""`make` (the Makefile's build target) fails whenever the build it asked
for did not finish, and then plants no fault and writes no report: the
build folder may still hold an earlier build, which is not to be reported
in the new one's name.

The case c-make-failed-build (tests/fixtures/c-make-failed-build, the same
files as the shared copy beside the repository): an earlier build in the
build folder, then `make` with a description the check refuses, and a
change that fails sign-off. The refused description runs through the real
Makefile and CLI (refused before any tool runs: no kit needed); the failed
sign-off is taken at the build function's failure path (flow.build, its
sign-off stubbed to report one DRC violation), and every exit status the
build can give is run through the Makefile with a stand-in for Python.
Kit-free.
"""
import json
import os
import shutil
import stat
import subprocess
import sys

import pytest

from egtam import cli, flow, scope
from conftest import CORE, ROOT

CASE = ROOT / "tests" / "fixtures" / "c-make-failed-build"
EARLIER = ROOT / "tests" / "cases" / "build_drc_failed"     # any earlier build folder will do
REPORT_TEXT = "# the earlier build's characterisation report\n"
# a stand-in for $(PYTHON): records each call; `-m egtam build` exits $BUILD_STATUS, the rest $REST_STATUS
STUB = """#!/bin/sh
echo "$*" >> "$CALLS"
case "$*" in "-m egtam build"*) exit "$BUILD_STATUS";; esac
exit "${REST_STATUS:-0}"
"""


def _folders(tmp_path):
    """An earlier build in tmp/build/egtam_core and its report in tmp/reports/core."""
    out, report = tmp_path / "build" / "egtam_core", tmp_path / "reports" / "core"
    shutil.copytree(EARLIER, out)
    report.mkdir(parents=True)
    (report / "characterisation.md").write_text(REPORT_TEXT)
    return out, report


def _snapshot(*folders):
    return {str(f): f.read_bytes() for d in folders for f in sorted(d.rglob("*")) if f.is_file()}


def _make(out, report, python=sys.executable, env=None, **vars):
    args = [f"{k}={v}" for k, v in dict(PYTHON=python, OUT=out, REPORT=report, WORKERS=1, **vars).items()]
    # run under `make test`, the outer make's variables (its TILE, ...) must not reach this one
    env = {k: v for k, v in (env or os.environ).items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-o", "deps", "build", *args],
                          capture_output=True, text=True, env=env, timeout=300)


def test_make_with_a_refused_description_fails_and_reports_nothing(tmp_path):
    """Way 1 of the case: the description's check refuses it (exit 2); the
    earlier build and its report stay as they were, no fault is planted."""
    out, report = _folders(tmp_path)
    before = _snapshot(out.parent, report)
    p = _make(out, report, TILE=CASE / "core_nand_wn_0p149.toml")
    assert p.returncode != 0 and "Error 2" in p.stderr, p.stdout + p.stderr
    assert "latch_nand.wn_um = 0.149" in p.stderr and "did not finish (exit 2)" in p.stderr, p.stderr
    assert "[plant]" not in p.stdout + p.stderr and "[egtam] report" not in p.stdout, p.stdout
    assert _snapshot(out.parent, report) == before


def _stub(tmp_path, build_status, rest_status=0):
    py = tmp_path / "python"
    py.write_text(STUB)
    py.chmod(py.stat().st_mode | stat.S_IXUSR)
    calls = tmp_path / "calls.log"
    env = dict(os.environ, CALLS=str(calls), BUILD_STATUS=str(build_status), REST_STATUS=str(rest_status))
    return py, env, calls


@pytest.mark.parametrize("status", [1, 2, 3, 5, 130], ids=["signoff-or-crash", "description", "nokit",
                                                             "other", "interrupted"])
def test_make_stops_with_the_status_of_a_build_that_did_not_finish(tmp_path, status):
    out, report = _folders(tmp_path)
    py, env, calls = _stub(tmp_path, status)
    p = _make(out, report, py, env)
    # make itself exits 2 on any failed recipe; the recipe's own status is in its error line
    assert p.returncode != 0 and f"Error {status}" in p.stderr, p.stdout + p.stderr
    assert f"did not finish (exit {status})" in p.stderr, p.stderr
    said = calls.read_text().splitlines()
    assert len(said) == 1 and said[0].startswith("-m egtam build"), said


@pytest.mark.parametrize("build_status, rest_status, want", [
    (0, 0, 0), (cli.FINISHED_WITH_PROBLEMS, 0, 0), (cli.FINISHED_WITH_PROBLEMS, 1, 1), (0, 1, 1)])
def test_a_finished_build_is_planted_and_reported_and_the_last_report_decides(tmp_path, build_status,
                                                                             rest_status, want):
    """A finished build, whatever its own spec check said (the faults not yet run): the faults are
    planted, the report written from it and read back against it; a failing plant, report or
    read-back fails make."""
    out, report = _folders(tmp_path)
    py, env, calls = _stub(tmp_path, build_status, rest_status)
    p = _make(out, report, py, env)
    assert (p.returncode != 0) is bool(want) and (f"Error {want}" in p.stderr) is bool(want), p.stdout + p.stderr
    said = calls.read_text().splitlines()
    assert [s.split()[:2] for s in said] == [["-m", "egtam"], ["tests/plant.py", str(out)], ["-m", "egtam"],
                                             ["tests/report_check.py", str(out)]]
    assert said[2] == f"-m egtam report {out} --write {report}", said
    assert said[3] == f"tests/report_check.py {out} {report}/characterisation.md", said


# ---------------------------------------------------------------- the build's own exit status
def _failing_signoff(items, workers):
    """Way 2 of the case, as the sign-off reports it: the trim bias's cell has one M1.a
    violation; every other block's cells were cancelled after it."""
    bad = dict(drc=dict(clean=False, violations={"M1.a": 1}), lvs=dict(not_run=True), pex=dict(not_run=True),
               signed_off=False, reasons=["DRC: M1.a: 1"])
    skipped = dict(not_run=True, signed_off=False, reasons=[scope.NOT_RUN])
    return {it.block: {"starve_bias": bad} if it.block == "trim" else {f"{it.block}_cell": skipped}
            for it in items}


@pytest.fixture
def no_kit_needed(monkeypatch):
    monkeypatch.setattr(flow.kit, "check", lambda: None)
    return monkeypatch


def test_a_failed_signoff_exits_1_and_leaves_the_earlier_build_alone(tmp_path, no_kit_needed, capsys):
    out, _ = _folders(tmp_path)
    before = _snapshot(out)
    no_kit_needed.setattr(flow.signoff_cells, "signoff", _failing_signoff)
    assert cli.main(["build", str(CORE), "--out", str(out), "--workers", "1"]) == 1
    err = capsys.readouterr().err
    assert "egtam_core: sign-off failed" in err and "block trim, starve_bias: DRC: M1.a: 1" in err, err
    assert _snapshot(out) == before
    assert json.loads((out.with_name("egtam_core.failed") / "summary.json").read_text())["failed"] is True


def test_a_crash_after_signoff_is_no_finished_build(tmp_path, no_kit_needed):
    """A bench that raises: Python's own status (1), never the finished build's."""
    out, _ = _folders(tmp_path)
    before = _snapshot(out)
    no_kit_needed.setattr(flow.signoff_cells, "signoff", lambda items, workers: {
        it.block: {"c": dict(drc=dict(clean=True), lvs=dict(match=True), pex=dict(r=1, c=1), signed_off=True,
                             reasons=[])} for it in items})
    no_kit_needed.setattr(flow, "_benches", lambda *a: 1 / 0)
    with pytest.raises(ZeroDivisionError):
        cli.main(["build", str(CORE), "--out", str(out), "--workers", "1"])
    assert _snapshot(out) == before and out.with_name("egtam_core.failed").is_dir()


@pytest.mark.parametrize("problems, want", [([], 0), (["faults not run"], cli.FINISHED_WITH_PROBLEMS)])
def test_a_finished_build_exits_0_or_with_its_own_status(tmp_path, no_kit_needed, problems, want):
    no_kit_needed.setattr(flow, "build", lambda *a, **kw: {})
    no_kit_needed.setattr(flow, "report", lambda out: problems)
    assert cli.main(["build", str(CORE), "--out", str(tmp_path / "b")]) == want
    # told apart from a crash (1), a refused description (2) and no kit (3)
    assert cli.FINISHED_WITH_PROBLEMS not in (1, 2, 3)
