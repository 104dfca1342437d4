"""KLayout LVS with the kit's deck in deep (hierarchical) mode.

The kit's run_lvs.py exits 0 whether or not the netlists match, so the
verdict is read from its log.
"""
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from egtam import kit

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


@dataclass
class LvsResult:
    match: bool
    summary: str
    log: Path = None
    lvsdb: Path = None
    extracted: Path = None
    seconds: float = 0.0


def _xref_summary(lvsdb):
    """Which circuits differ and on which nets/devices, from the .lvsdb cross-reference."""
    try:
        import klayout.db as db
    except ImportError:
        return None
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    ok = db.NetlistCrossReference.Match
    parts = []

    def nm(o):
        return o.expanded_name() if o is not None else "-"

    for cp in xref.each_circuit_pair():
        if cp.status() == ok:
            continue
        a, b = cp.first(), cp.second()
        devs = [dp for dp in xref.each_device_pair(cp) if dp.status() != ok]
        nets = [f"{nm(p.first())}/{nm(p.second())}" for p in xref.each_net_pair(cp) if p.status() != ok]
        parts.append(f"{a.name if a else '-'} vs {b.name if b else '-'}: {len(devs)} devices, "
                     f"{len(nets)} nets differ ({', '.join(nets[:6])}{' ...' if len(nets) > 6 else ''})")
    return "; ".join(parts) or None


def _summary(text, match, lvsdb):
    if match:
        return MATCH
    detail = _xref_summary(lvsdb) if lvsdb.exists() else None
    return MISMATCH + (": " + detail if detail else "")


def run(gds, cdl, top, run_dir):
    """Compare `top` in `gds` against the CDL netlist `cdl`; outputs under run_dir."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = kit.klayout_tech() / "lvs" / "run_lvs.py"
    cmd = [kit.python_exe(), str(script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    t0 = time.monotonic()
    with open(run_dir / "lvs_run.log", "w") as f:
        subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=kit.env(), cwd=run_dir)
    seconds = time.monotonic() - t0
    log = run_dir / f"{gds.stem}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    text += (run_dir / "lvs_run.log").read_text(errors="replace")
    if MATCH in text:
        match = True
    elif MISMATCH in text:
        match = False
    else:
        return LvsResult(False, "LVS gave no verdict (run failed); see " + str(run_dir / "lvs_run.log"),
                         log, None, None, seconds)
    lvsdb = run_dir / f"{gds.stem}.lvsdb"
    return LvsResult(match, _summary(text, match, lvsdb), log, lvsdb,
                     run_dir / f"{gds.stem}_extracted.cir", seconds)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m egtam.signoff.lvs GDS CDL TOP RUN_DIR", file=sys.stderr)
        return 2
    res = run(*argv)
    print(("LVS match: " if res.match else "LVS MISMATCH: ") + res.summary + f" ({res.seconds:.0f} s)")
    return 0 if res.match else 1


if __name__ == "__main__":
    sys.exit(main())
