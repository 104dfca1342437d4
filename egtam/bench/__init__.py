"""Test benches of the time amplifier: ngspice decks from benches/, run in parallel, read back.

    from egtam.bench import run_all, netlists_from_description
    duts = netlists_from_description("designs/core.toml", "runs/bench/x")
    res = run_all(duts, "runs/bench/x", workers=8, short=True)
"""
from pathlib import Path

from .core import FULL, SHORT, run_all, summary  # noqa: F401

# bench variant -> circuit variant (blocks.ta_core.VARIANTS_CIRCUIT)
BENCH_VARIANTS = {"td": None, "notd": "notd"}


def netlists_from_description(desc, run_dir, variants=BENCH_VARIANTS, code=None):
    """Write the core and its chain-bypassed twin as ngspice
    netlists in run_dir; {bench variant: (path, subckt)}. A trimmed core
    needs the `code` its pins are tied to (blocks.ta_core.schematic)."""
    from egtam import description, netlist
    from egtam.blocks import ta_core
    d = description.load(desc) if isinstance(desc, (str, Path)) else desc
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    duts = {}
    for v, variant in variants.items():
        top = ta_core.schematic(d, variant, code)
        p = run_dir / f"dut_{v}{'' if code is None else f'_c{code}'}.spice"
        p.write_text(netlist.write(top, "spice"))
        duts[v] = (str(p), top.name)
    return duts
