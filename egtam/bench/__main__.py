"""python3 -m egtam.bench: run the benches and print the summary.

  python3 -m egtam.bench --desc designs/spine.toml --run-dir runs/bench/spine
  python3 -m egtam.bench --netlist td=ext.spice --top td=egtam_spine --corners tt_27
"""
import argparse
import json
import sys

from . import netlists_from_description, run_all


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m egtam.bench")
    ap.add_argument("--desc", help="tile description (TOML): writes td and notd netlists")
    ap.add_argument("--netlist", action="append", default=[], help="VARIANT=FILE, repeatable")
    ap.add_argument("--top", action="append", default=[], help="VARIANT=SUBCKT, repeatable")
    ap.add_argument("--run-dir", default="runs/bench/default")
    ap.add_argument("--workers", type=int, default=3)
    ap.add_argument("--full", action="store_true", help="finer sweep, more seeds and corners")
    ap.add_argument("--corners", nargs="*", help="e.g. tt_27 ff_m40 ss_125 sf/85/cap_typ")
    ap.add_argument("--mc", nargs="*", default=["td"], help="variants for the offset Monte Carlo")
    ap.add_argument("--no-plot", action="store_true")
    a = ap.parse_args(argv)
    if a.desc:
        nets, tops = netlists_from_description(a.desc, a.run_dir)
    else:
        nets = dict(x.split("=", 1) for x in a.netlist)
        tops = dict(x.split("=", 1) for x in a.top)
        if not nets or set(nets) != set(tops):
            ap.error("give --desc, or --netlist and --top for the same variants")
    res = run_all(nets, tops, a.run_dir, a.workers, short=not a.full, corners=a.corners,
                  mc_variants=a.mc, plot=not a.no_plot, desc=a.desc)
    for row in res["summary"]:
        print(json.dumps({k: (round(v, 3) if isinstance(v, float) else v) for k, v in row.items()}))
    bad = [f"{c}/{v}: {f}" for c, cv in res["corners"].items() for v, b in cv.items()
           for f in b.get("sweep", {}).get("failures", [])]
    for b in bad:
        print("FAIL", b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
