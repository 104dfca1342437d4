"""KLayout DRC with the kit's deck: full deck (main tables + maximal), no density.

`--no_density` only drops the chip-level density rules that fill satisfies on a
finished tile; `--disable_extra_rules` is never used (it drops the maximal deck).
"""
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from egtam import kit


@dataclass
class DrcResult:
    clean: bool
    violations: dict = field(default_factory=dict)   # rule -> count
    report: Path = None
    log: Path = None
    seconds: float = 0.0

    def summary(self):
        if self.clean:
            return f"DRC clean ({self.seconds:.0f} s)"
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(self.violations.items()))
        return f"DRC {sum(self.violations.values())} violations ({rules})"


def parse_lyrdb(path):
    """Violation count per rule (category) from a KLayout report database."""
    root = ET.parse(path).getroot()
    counts = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run(gds, top, run_dir):
    """Run the full deck on `top` in `gds`; outputs under run_dir."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = kit.klayout_tech() / "drc" / "run_drc.py"
    cmd = [kit.python_exe(), str(script), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", "--mp=1"]
    log = run_dir / "drc_run.log"
    t0 = time.monotonic()
    with open(log, "w") as f:
        proc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=kit.env(), cwd=run_dir)
    seconds = time.monotonic() - t0
    # the runner merges its tables into *_full.lyrdb; fall back to the parts
    reports = sorted(run_dir.glob(f"{gds.stem}_{top}_full.lyrdb")) or \
        sorted(run_dir.glob(f"{gds.stem}_{top}_*.lyrdb"))
    if not reports:
        raise RuntimeError(f"DRC produced no report (exit {proc.returncode}); see {log}")
    counts = {}
    for r in reports:
        for rule, n in parse_lyrdb(r).items():
            counts[rule] = counts.get(rule, 0) + n
    clean = not counts
    if clean != (proc.returncode == 0):
        raise RuntimeError(f"DRC exit code {proc.returncode} disagrees with {len(counts)} "
                           f"violated rules in {reports[0]}; see {log}")
    return DrcResult(clean, counts, reports[0], log, seconds)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m egtam.signoff.drc GDS TOP RUN_DIR", file=sys.stderr)
        return 2
    res = run(*argv)
    print(res.summary())
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
