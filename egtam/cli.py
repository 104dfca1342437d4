"""python3 -m egtam build|faults|report|netlist ..."""
import argparse
import sys
from pathlib import Path

from egtam import description, kit
from egtam.flow import SignoffError as SignoffFailed


def main(argv):
    ap = argparse.ArgumentParser(prog="egtam")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="netlists, layout, DRC, LVS, extraction, benches, spec table")
    b.add_argument("desc")
    b.add_argument("--out", help="build folder (default build/<tile name>)")
    b.add_argument("--workers", type=int, default=kit.cores())
    b.add_argument("--full", action="store_true", help="full bench form instead of the short CI form")
    f = sub.add_parser("faults", help="plant the layout faults and check that sign-off catches them")
    f.add_argument("--workers", type=int, default=kit.cores())
    f.add_argument("desc")
    f.add_argument("--out", required=True)
    r = sub.add_parser("report", help="print the spec table and the unmet list of a build")
    r.add_argument("build_dir")
    r.add_argument("--write", metavar="DIR", help="also write the characterisation report (markdown, PNG) in DIR")
    n = sub.add_parser("netlist", help="write the ngspice and LVS netlists only")
    n.add_argument("desc")
    n.add_argument("--out", required=True)
    a = ap.parse_args(argv)

    try:
        if a.cmd == "report":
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
        description.load(a.desc)
        if a.cmd == "netlist":
            from egtam import netlist
            desc = description.load(a.desc)
            out = Path(a.out)
            out.mkdir(parents=True, exist_ok=True)
            for variant in netlist.VARIANTS:
                top = netlist.ta_core(desc, variant)
                (out / f"{top.name}.spice").write_text(netlist.write(top, "spice"))
                (out / f"{top.name}.cdl").write_text(netlist.write(top, "cdl"))
            return 0
        if a.cmd == "build":
            from egtam import flow
            flow.build(a.desc, a.out, a.workers, short=not a.full)
            return 1 if flow.report(a.out or flow.ROOT / "build" / description.load(a.desc)["tile"]["name"]) else 0
        if a.cmd == "faults":
            from egtam import faults
            kit.check()             # faults.run writes layouts at once: no kit, no folder
            v = faults.run(a.desc, a.out, a.workers)
            return 0 if all(x["caught"] for x in v.values()) else 1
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
