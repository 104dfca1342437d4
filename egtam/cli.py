"""python3 -m egtam build|layout|report|netlist ..."""
import argparse
import sys
from pathlib import Path

from egtam import description, kit
from egtam.flow import SignoffError as SignoffFailed

# A build that finished, whose spec check lists problems (the planted faults
# not yet run among them: make plants them next), exits with a status of its
# own: 1, Python's status for a crash, and the others mean it did not finish.
FINISHED_WITH_PROBLEMS = 4


def _parser():
    ap = argparse.ArgumentParser(prog="egtam")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="every block drawn and signed off (DRC, LVS, extraction), then its benches "
                                     "and the spec table")
    lay = sub.add_parser("layout", help="every block drawn and signed off (DRC, LVS, extraction) only")
    for p in (b, lay):
        p.add_argument("desc")
        p.add_argument("--out", help="build folder (default build/<tile name>)")
        p.add_argument("--workers", type=int, default=kit.cores())
        p.add_argument("--block", help="build only this block of the description")
    b.add_argument("--full", action="store_true", help="full bench form instead of the short CI form")
    r = sub.add_parser("report", help="print each block's sign-off, the spec table and the unmet list of a build")
    r.add_argument("build_dir")
    r.add_argument("--write", metavar="DIR", help="also write the characterisation report (markdown, PNG) in DIR")
    n = sub.add_parser("netlist", help="write the ngspice and LVS netlists of every block only")
    n.add_argument("desc")
    n.add_argument("--out", required=True)
    return ap


def _report(a):
    from egtam import flow
    problems = flow.report(a.build_dir)
    if a.write:
        from egtam import report
        try:
            print(f"[egtam] report: {report.write(a.build_dir, a.write)}")
        except FileNotFoundError as e:
            print(f"[egtam] report: {e}", file=sys.stderr)
            return 1
    return 1 if problems else 0


def _netlist(a):
    """Each cell of each block (the core's circuit variants are its benches': ta_core/netlists/)."""
    from egtam import blocks, netlist
    desc = description.load(a.desc)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    for top in (c for b in desc["tile"]["blocks"] for c in blocks.module(b).cells(desc)):
        (out / f"{top.name}.spice").write_text(netlist.write(top, "spice"))
        (out / f"{top.name}.cdl").write_text(netlist.write(top, "cdl"))
    return 0


def _build(a):
    from egtam import flow
    flow.build(a.desc, a.out, a.workers, short=not getattr(a, "full", False), only=a.block,
               layout_only=a.cmd == "layout")
    problems = flow.report(a.out or flow.ROOT / "build" / description.load(a.desc)["tile"]["name"])
    return FINISHED_WITH_PROBLEMS if problems else 0


def main(argv):
    a = _parser().parse_args(argv)
    try:
        if a.cmd == "report":
            return _report(a)
        description.load(a.desc)
        if a.cmd == "netlist":
            return _netlist(a)
        if a.cmd in ("build", "layout"):
            return _build(a)
    except description.DescriptionError as e:
        print(e, file=sys.stderr)
        return 2
    except SignoffFailed as e:
        print(e, file=sys.stderr)
        return 1
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 3
    return 0
