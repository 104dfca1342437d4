"""KLayout DRC with the kit's deck: main tables, the maximal deck and the
antenna rules; no density.

`--no_density` only drops the chip-level density rules that fill satisfies on a
finished tile; `--disable_extra_rules` is never used (it drops the maximal deck).
The antenna rules run only when asked for (`--antenna`).

With `--mp=1` the kit's runner runs its decks one after the other, each into
`<gds stem>_<top>_<deck>.lyrdb` (decks main, antenna and sg13g2_maximal), then
merges them into `<gds stem>_<top>_full.lyrdb` (categories and items of every
part) and deletes the parts. The verdict counts every item of every report
left behind: the merged one, or each part when the runner merged none.
Every deck declares its rules in the report even where none is violated, so a
report that lacks one deck's rules (the runner skips a part it cannot parse)
is refused rather than read as clean; so is an exit code that disagrees with
the counts.
"""
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from egtam import kit

FLAGS = ("--no_density", "--antenna", "--mp=1")
# one rule that only that deck declares
DECK_MARKERS = {"main tables": "M1.a", "antenna deck": "Ant.a", "maximal deck": "M1.d"}


@dataclass
class DrcResult:
    clean: bool
    violations: dict = field(default_factory=dict)   # rule -> count
    report: Path = None
    log: Path = None
    seconds: float = 0.0
    reports: list = field(default_factory=list)      # every report the verdict read

    def summary(self):
        if self.clean:
            return f"DRC clean ({self.seconds:.0f} s)"
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(self.violations.items()))
        return f"DRC {sum(self.violations.values())} violations ({rules})"


def _rule(text):
    return (text or "?").strip().strip("'")


def parse_lyrdb(path):
    """(violation count per rule, every rule the report declares) from a
    KLayout report database."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise RuntimeError(f"DRC report {path} is unreadable: {e}") from e
    counts = {}
    for item in root.iter("item"):
        cat = _rule(item.findtext("category"))
        counts[cat] = counts.get(cat, 0) + 1
    cats = root.find("categories")
    declared = {_rule(c.findtext("name")) for c in cats.iter("category")} if cats is not None else set()
    return counts, declared


def reports_in(run_dir, stem, top):
    """The reports the runner left in run_dir: the merged one, else its parts."""
    full = Path(run_dir) / f"{stem}_{top}_full.lyrdb"
    return [full] if full.exists() else sorted(Path(run_dir).glob(f"{stem}_{top}_*.lyrdb"))


def verdict(reports, returncode):
    """(clean, {rule: count}) over every item of every report.

    Raises RuntimeError when the reports cannot be trusted: none, one
    unreadable, a deck's rules missing from all of them, or the runner's exit
    code (0 clean, 1 violations) disagreeing with the counts.
    """
    if not reports:
        raise RuntimeError(f"DRC produced no report (exit {returncode})")
    counts, declared = {}, set()
    for r in reports:
        c, d = parse_lyrdb(r)
        declared |= d
        for rule, n in c.items():
            counts[rule] = counts.get(rule, 0) + n
    missing = [deck for deck, rule in DECK_MARKERS.items() if rule not in declared]
    if missing:
        raise RuntimeError(f"DRC reports {[Path(r).name for r in reports]} hold no rule of the "
                           f"{', '.join(missing)}: not run, or dropped from the merge")
    clean = not counts
    if clean != (returncode == 0):
        raise RuntimeError(f"DRC exit code {returncode} disagrees with {sum(counts.values())} "
                           f"violations of {len(counts)} rules in {[Path(r).name for r in reports]}")
    return clean, counts


def run(gds, top, run_dir):
    """Run the full deck with antenna rules on `top` in `gds`; outputs under run_dir."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob(f"{gds.stem}_{top}_*.lyrdb"):
        old.unlink()        # an earlier run's reports must not count in this verdict
    script = kit.klayout_tech() / "drc" / "run_drc.py"
    cmd = [kit.python_exe(), str(script), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", *FLAGS]
    log = run_dir / "drc_run.log"
    t0 = time.monotonic()
    with open(log, "w") as f:
        proc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=kit.env(), cwd=run_dir)
    seconds = time.monotonic() - t0
    reports = reports_in(run_dir, gds.stem, top)
    try:
        clean, counts = verdict(reports, proc.returncode)
    except RuntimeError as e:
        raise RuntimeError(f"{e}; see {log}") from e
    return DrcResult(clean, counts, reports[0], log, seconds, reports)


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
