"""The short form of the flow on the default tile, built once per test session.

The build (with its leaf cells signed off alone) and the planted faults
(tests/plant.py, each a patch applied to a copy of the project) need the
kit: without it every test using them fails with a message naming nokit.
"""
import json
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from egtam import flow, kit  # noqa: E402

CORE = ROOT / "designs" / "core.toml"
OUT = ROOT / "build" / "ci"
CORNERS = ("tt_27", "ff_m40", "ss_125")
_T0 = time.monotonic()


def pytest_addoption(parser):
    parser.addoption("--checks-report", metavar="MD", help="write the session's checks report there "
                     "(make test: reports/core/checks.md)")


def _agreement_line(what, rep, ind, tol):
    if rep is None or ind is None or not ind:
        return f"{what}" + ("" if tol is None else f": {rep} / {ind}")
    return f"{what}: {rep:.6g} reported, {ind:.6g} independent, {100 * (rep / ind - 1):+.2f} % (tolerance {100 * tol:g} %)"


def pytest_terminal_summary(terminalreporter, config):
    """The whole session's ngspice CPU time against its wall time on every
    core, and each comparison with an independent reading; with
    --checks-report, all of it and the planted faults' verdicts as markdown."""
    from egtam.bench import runner
    import xcheck
    cpu, n = runner.cpu_used()
    wall, cores = time.monotonic() - _T0, kit.cores()
    session = (f"{wall:.0f} s wall on {cores} cores, {n} ngspice runs, {cpu:.0f} ngspice CPU s, "
               f"parallel efficiency {cpu / (wall * cores):.2f}")
    terminalreporter.write_line(f"[egtam] test session: {session}")
    for a in xcheck.AGREEMENT:
        terminalreporter.write_line(f"[egtam] cross-check {_agreement_line(*a)}")
    out = config.getoption("--checks-report")
    if out:
        counts = {k: len(terminalreporter.stats.get(k, [])) for k in ("passed", "failed", "error")}
        Path(out).write_text(checks_markdown(OUT / "core", counts, session, xcheck.AGREEMENT))
        terminalreporter.write_line(f"[egtam] checks report: {out}")


def checks_markdown(build, counts, session, agreement):
    """The checks report of a test session: its head names the commit, the
    command and the design; then the tests' outcome, each figure against its
    independent reading, and the planted faults' verdicts (build/faults.json)."""
    s = json.loads((build / "summary.json").read_text()) if (build / "summary.json").is_file() else {}
    faults = json.loads((build / "faults.json").read_text()) if (build / "faults.json").is_file() else None
    head = (f"# Checks of the CI run\n\nWritten by `make test` (tests/conftest.py, at the end of the session) from "
            f"the short-form build of {s.get('design', 'no build')} at commit {s.get('commit', 'unknown')} "
            f"(`build/ci/core`). What each gate and reading is, and why its tolerance, is in the README "
            f"(\"Gates and cross-checks\").\n")
    out = [head, "## Outcome\n", f"{counts['passed']} passed, {counts['failed']} failed, {counts['error']} errors; "
           f"session {session}.\n", "## Each figure against its independent reading\n",
           "| comparison |", "|---|"] + [f"| {_agreement_line(*a)} |" for a in agreement]
    out += ["", "## Planted faults (tests/faults/, each applied to a copy by tests/plant.py)\n"]
    out += [f"- {n} ({v.get('check')}): {v.get('verdict') or ('caught' if v.get('caught') else 'passed')}"
            f"{', as wanted' if v.get('ok') else ', NOT AS WANTED'}: {v.get('said')}" for n, v in (faults or {}).items()]
    out += [] if faults is not None else ["- not run: no faults.json in the build folder"]
    return "\n".join(out) + "\n"


@pytest.fixture(scope="session")
def built():
    kit.check()          # NoKit('nokit: ...') fails every test that needs the build
    return flow.build(CORE, OUT / "core", workers=kit.cores(), short=True)


@pytest.fixture(scope="session")
def results(built):
    core = OUT / "core" / "ta_core"
    return dict(pre=json.loads((core / "bench_pre" / "results.json").read_text()),
                post=json.loads((core / layout_dir(built) / "bench_post" / "results.json").read_text()))


@pytest.fixture(scope="session")
def planted(built):
    """Every planted fault of tests/faults/, each applied to a copy of the
    project and checked (tests/plant.py), its record written into the CI
    build folder, where the spec check reads it: {fault: record}."""
    import plant
    return plant.run(OUT / "core", kit.cores())


def layout_dir(built):
    """The core's final layout folder, under its block's folder."""
    return built["blocks"]["ta_core"]["layout_dir"]


def core_signoff(built):
    """The sign-off result of the core's own cell."""
    return built["blocks"]["ta_core"]["cells"]["egtam_core"]


def trim_code(built, ck):
    """The trim code the core runs at in corner `ck`'s pre-layout benches (None untrimmed)."""
    tr = built["blocks"]["ta_core"].get("trim")
    return tr["chosen"][ck]["code"] if tr else None


def pre_dut(built, ck):
    """(netlist, subckt) of the core as its pre-layout benches ran it at corner `ck`."""
    code = trim_code(built, ck)
    if code is None:
        return str(OUT / "core" / "ta_core" / "netlists" / "dut_td.spice"), "egtam_core"
    return (str(OUT / "core" / "ta_core" / "bench_pre" / "netlists" / f"dut_td_c{code}.spice"),
            f"egtam_core_trim_c{code}")


def pre_folder(built, ck):
    """Where the pre-layout benches of corner `ck` ran (a trimmed core: one folder per code)."""
    code = trim_code(built, ck)
    return OUT / "core" / "ta_core" / "bench_pre" / ("" if code is None else f"code{code}")


def post_tag(built):
    """The measurements' tag of the laid-out core's post-layout columns: "post",
    or "post_untrimmed" while the core's trim is not laid out."""
    return "post_untrimmed" if built["blocks"]["ta_core"].get("laid_out") == "untrimmed" else "post"
