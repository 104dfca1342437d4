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


def pytest_terminal_summary(terminalreporter):
    """The whole session's ngspice CPU time against its wall time on every core."""
    from egtam.bench import runner
    cpu, n = runner.cpu_used()
    wall, cores = time.monotonic() - _T0, kit.cores()
    terminalreporter.write_line(f"[egtam] test session: {wall:.0f} s wall on {cores} cores, {n} ngspice runs, "
                                f"{cpu:.0f} ngspice CPU s, parallel efficiency {cpu / (wall * cores):.2f}")
    import xcheck
    for what, rep, ind, tol in xcheck.AGREEMENT:
        if rep is None or ind is None or not ind:
            terminalreporter.write_line(f"[egtam] cross-check {what}" + ("" if tol is None else f": {rep} / {ind}"))
        else:
            terminalreporter.write_line(f"[egtam] cross-check {what}: {rep:.6g} reported, {ind:.6g} independent, "
                                        f"{100 * (rep / ind - 1):+.2f} % (tolerance {100 * tol:g} %)")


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
