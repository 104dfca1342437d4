"""python3 -m egtam.bench: run the benches on a description and print the summary.

  python3 -m egtam.bench designs/core.toml --run-dir runs/bench/core [--full] [--corners tt_27]
"""
import argparse
import json
import sys

from egtam import description, kit
from egtam.blocks import ta_core

from . import netlists_from_description, run_all


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m egtam.bench")
    ap.add_argument("desc", help="tile description (TOML)")
    ap.add_argument("--run-dir", default="runs/bench/default")
    ap.add_argument("--workers", type=int, default=kit.cores())
    ap.add_argument("--full", action="store_true", help="finer sweep, more seeds and corners")
    ap.add_argument("--corners", nargs="*", help="e.g. tt_27 ff_m40 ss_125 sf/85/cap_typ")
    ap.add_argument("--mc", nargs="*", default=None, help="CORNER=SEEDS for the offset Monte Carlo")
    ap.add_argument("--no-plot", action="store_true")
    a = ap.parse_args(argv)
    desc = description.load(a.desc)
    duts = netlists_from_description(desc, a.run_dir)
    mc = None if a.mc is None else {c: int(n) for c, n in (x.split("=") for x in a.mc)}
    res = run_all(duts, a.run_dir, a.workers, short=not a.full, corners=a.corners, mc=mc,
                  out_edge=ta_core.out_edge(desc), plot=not a.no_plot, desc=desc)
    for row in res["summary"]:
        print(json.dumps({k: (round(v, 3) if isinstance(v, float) else v) for k, v in row.items()}))
    bad = [f"{c}/{v}: {f}" for c, cv in res["corners"].items() for v, b in cv.items()
           for f in b.get("sweep", {}).get("failures", []) if v == "td"]
    for b in bad:
        print("FAIL", b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
