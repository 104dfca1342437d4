"""Where the IHP SG13G2 kit and its tools are; a missing kit is `nokit`, never a pass."""
import os
import shutil
from pathlib import Path

PDK = "ihp-sg13g2"


class NoKit(RuntimeError):
    pass


def root():
    """$PDK_ROOT/ihp-sg13g2, or NoKit naming what is missing."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise NoKit("nokit: PDK_ROOT is not set; point it at the folder holding ihp-sg13g2")
    p = Path(base) / PDK
    if not (p / "libs.tech").is_dir():
        raise NoKit(f"nokit: no {PDK} kit under $PDK_ROOT (libs.tech missing)")
    return p


def cores():
    """The cores this process may run on (what nproc says: a taskset or a CI
    runner's limit counts, unlike os.cpu_count())."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:          # not on Linux
        return os.cpu_count() or 1


def tool(name):
    path = shutil.which(name)
    if not path:
        raise NoKit(f"nokit: tool '{name}' is not on PATH")
    return path


def python_exe():
    """The Python with the klayout module that the kit's run_drc.py / run_lvs.py want."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise NoKit("nokit: no PYTHON_EXE for the kit's DRC/LVS scripts")
    return exe


def env():
    """Environment for every kit tool run: PDK set to this kit, KLayout finds SG13_dev."""
    e = dict(os.environ)
    r = root()
    e["PDK"] = PDK
    e["PDK_ROOT"] = str(r.parent)
    e["KLAYOUT_PATH"] = str(r / "libs.tech" / "klayout")
    e["OMP_NUM_THREADS"] = "1"
    return e


def ngspice_dir():
    return root() / "libs.tech" / "ngspice"


def klayout_tech():
    return root() / "libs.tech" / "klayout" / "tech"
