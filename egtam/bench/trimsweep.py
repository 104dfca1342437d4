"""The trim sweep: the trimmed core at every code, a short T_in sweep at each corner.

Per code and corner one deck of edge pairs at T_IN_PS: the small-signal gain
from the points within +-10 ps (as the main sweep reads it, egtam.bench.analysis.fit),
whether the transfer is clean, and whether the gain error stays within 10 %
out to +-25 ps (range_ps reaches 25: the range row's own limit).
"""
from pathlib import Path

from . import core, decks, runner

T_IN_PS = [-25, -10, -5, 0, 5, 10, 25]


def run(duts, corners, folder, workers, out_edge):
    """duts {code: (netlist, subckt)}; returns {corner: [point per code]},
    point = dict(gain, clean, range_ps, failures)."""
    jobs, tasks = [], []
    for code, (dut, top) in duts.items():
        for c in corners:
            crn = decks.corner(c)
            j, parts = core.sweep_jobs(dut, top, crn, T_IN_PS, Path(folder) / f"code{code}" / crn["name"],
                                       len(T_IN_PS) + 1)
            tasks.append((code, crn["name"], len(jobs), len(j), parts))
            jobs += j
    runs = runner.run_many(jobs, workers, f"{Path(folder).name}: {len(duts)} codes at {len(corners)} corners")
    out = {}
    for code, c, i, n, parts in tasks:
        r = core.sweep_result(parts, runs[i:i + n], out_edge)
        out.setdefault(c, {})[code] = dict(gain=r.get("gain_ss"), clean=r["clean"], range_ps=r.get("range_secant_ps"),
                                           t_off_ps=r.get("t_off_ps"), failures=r["failures"][:3])
    return {c: [by_code[k] for k in sorted(by_code)] for c, by_code in out.items()}
