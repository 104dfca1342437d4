"""Run ngspice decks, one thread each, at most MAX_PROCS at once."""
import re
import shutil
import subprocess
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from egtam import kit

# Shared machine: never more ngspice processes than this, whatever is asked.
MAX_PROCS = 3


def workers_allowed(n):
    if n > MAX_PROCS:
        warnings.warn(f"{n} workers asked, {MAX_PROCS} ngspice processes at most on this machine")
    return max(1, min(n, MAX_PROCS))


def run_one(deck_text, folder):
    """Write deck.cir and the kit's .spiceinit in folder, run ngspice in batch.

    Returns dict(folder, rc, meas, errors, wall_s): meas holds every
    `name = value` line that a .control meas printed; wall_s is the run's wall
    time, its cost (one thread per run, so close to CPU time).
    """
    t0 = time.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.ngspice_dir() / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck_text)
    p = subprocess.run([kit.tool("ngspice"), "-b", "deck.cir"], cwd=folder, env=kit.env(),
                       capture_output=True, text=True)
    log = p.stdout + "\n--- stderr ---\n" + p.stderr
    (folder / "ngspice.log").write_text(log)
    meas = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M):
        try:
            meas[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    err = [ln for ln in log.splitlines()
           if re.search(r"timestep too small|singular matrix|error", ln, re.I)
           and "warning" not in ln.lower()]
    return dict(folder=str(folder), rc=p.returncode, meas=meas, errors=err[:5],
                wall_s=time.monotonic() - t0)


def run_many(jobs, workers):
    """jobs: list of (deck_text, folder). Results in the same order."""
    with ThreadPoolExecutor(workers_allowed(workers)) as ex:
        return list(ex.map(lambda j: run_one(*j), jobs))


def read_wave(path):
    """wrdata with wr_singlescale and wr_vecnames: header line, then columns."""
    path = Path(path)
    with open(path) as f:
        names = f.readline().split()
    import numpy as np
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}
