"""Run ngspice decks, one thread each, as many at once as workers asked (default: every core)."""
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from egtam import kit

# ngspice processes at once over every bench of this process (benches run side
# by side share it): one per core unless set_slots() says otherwise.
_slots = threading.BoundedSemaphore(kit.cores())
# CPU seconds of every ngspice run of this process (user + system, from wait4)
_cpu = dict(s=0.0, runs=0)
_cpu_lock = threading.Lock()


def cpu_used():
    """(CPU seconds, runs) of every ngspice run so far in this process."""
    with _cpu_lock:
        return _cpu["s"], _cpu["runs"]


def set_slots(n):
    """At most n ngspice processes at once, whichever bench starts them."""
    global _slots
    _slots = threading.BoundedSemaphore(max(1, n))


def run_one(deck_text, folder):
    """Write deck.cir and the kit's .spiceinit in folder, run ngspice in batch.

    Returns dict(folder, rc, meas, errors, wall_s, cpu_s): meas holds every
    `name = value` line that a .control meas printed; wall_s is the run's wall
    time, cpu_s its CPU time (user + system of the ngspice process).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.ngspice_dir() / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck_text)
    with _slots:
        t0 = time.monotonic()      # the run's own time, not its wait for a slot
        with open(folder / "stdout.txt", "w") as fo, open(folder / "stderr.txt", "w") as fe:
            p = subprocess.Popen([kit.tool("ngspice"), "-b", "deck.cir"], cwd=folder, env=kit.env(),
                                 stdout=fo, stderr=fe, text=True)
            # wait4, not wait: the child's own CPU time, whatever else this process runs
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - t0
    cpu = ru.ru_utime + ru.ru_stime
    with _cpu_lock:
        _cpu["s"] += cpu
        _cpu["runs"] += 1
    stdout, stderr = ((folder / f).read_text(errors="replace") for f in ("stdout.txt", "stderr.txt"))
    log = stdout + "\n--- stderr ---\n" + stderr
    (folder / "ngspice.log").write_text(log)
    meas = read_meas(stdout)
    err = [ln for ln in log.splitlines()
           if re.search(r"timestep too small|singular matrix|error", ln, re.I)
           and "warning" not in ln.lower()]
    for f in ("stdout.txt", "stderr.txt"):
        (folder / f).unlink()
    return dict(folder=str(folder), rc=p.returncode, meas=meas, errors=err[:5],
                wall_s=wall, cpu_s=cpu)


def read_meas(text):
    """{name: value} of every `name = value` line a .control meas or print wrote."""
    meas = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        try:
            meas[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return meas


def run_many(jobs, workers=None, label=None):
    """jobs: list of (deck_text, folder). Results in the same order.

    A batch of more than a handful of decks prints a progress line at each
    quarter done (label: what it is; default the first deck's folder)."""
    if not jobs:
        return []
    label = label or str(Path(jobs[0][1]).parent)
    done, lock = [0], threading.Lock()
    marks = {max(1, round(len(jobs) * q / 4)) for q in (1, 2, 3, 4)} if len(jobs) > 8 else set()
    t0 = time.monotonic()

    def one(job):
        r = run_one(*job)
        with lock:
            done[0] += 1
            if done[0] in marks:
                print(f"[egtam] {label}: {done[0]}/{len(jobs)} decks, {time.monotonic() - t0:.0f} s",
                      flush=True)
        return r

    with ThreadPoolExecutor(max(1, workers or kit.cores())) as ex:
        return list(ex.map(one, jobs))


def read_wave(path):
    """wrdata with wr_singlescale and wr_vecnames: header line, then columns."""
    path = Path(path)
    with open(path) as f:
        names = f.readline().split()
    import numpy as np
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}
