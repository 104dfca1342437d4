"""Test benches of the time amplifier: ngspice decks from benches/, run in parallel, read back.

    from egtam.bench import run_all, netlists_from_description
    nets, tops = netlists_from_description("designs/spine.toml", "runs/bench/x")
    res = run_all(nets, tops, "runs/bench/x", workers=3, short=True)
"""
from pathlib import Path

from .core import FULL, SHORT, run_all, summary  # noqa: F401


def netlists_from_description(desc_path, run_dir):
    """Write the core and its T_d-bypassed twin as ngspice netlists in run_dir."""
    from egtam import description, netlist
    d = description.load(desc_path)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    nets, tops = {}, {}
    for v, bypass in (("td", False), ("notd", True)):
        top = netlist.ta_core(d, bypass_td=bypass)
        p = run_dir / f"dut_{v}.spice"
        p.write_text(netlist.write(top, "spice"))
        nets[v], tops[v] = str(p), top.name
    return nets, tops
