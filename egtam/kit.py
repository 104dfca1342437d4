"""Where the IHP SG13G2 kit and its tools are; a missing kit is `nokit`, never a pass."""
import functools
import os
import platform
import shutil
import subprocess
from pathlib import Path

PDK = "ihp-sg13g2"
# What the flow reads from the kit (relative to $PDK_ROOT/ihp-sg13g2) and why;
# check() looks for each before a build writes anything.
KIT_FILES = {
    "libs.tech/ngspice/.spiceinit": "copied beside every deck: loads the PSP103 models",
    "libs.tech/ngspice/osdi/psp103.osdi": "the MOS model .spiceinit loads",
    "libs.tech/ngspice/models/cornerMOSlv.lib": "sg13_lv corners of every deck",
    "libs.tech/ngspice/models/cornerCAP.lib": "cmim corners of every deck",
    "libs.tech/klayout/tech/drc/run_drc.py": "the kit's DRC",
    "libs.tech/klayout/tech/lvs/run_lvs.py": "the kit's LVS",
    "libs.tech/klayout/python/sg13g2_pycell_lib/__init__.py": "the SG13_dev PCell library",
    "libs.tech/klayout/tech/pymacros/autorun.lym": "registers SG13_dev when KLayout starts",
    "libs.tech/magic/ihp-sg13g2.magicrc": "Magic's technology for the extraction",
}
TOOLS = ("ngspice", "klayout", "magic")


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


def check():
    """Everything the flow uses, looked at before anything is written: NoKit
    naming all that is missing (not just the first), or nothing."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        missing = ["PDK_ROOT is not set; point it at the folder holding ihp-sg13g2"]
    elif not (Path(base) / PDK).is_dir():
        missing = [f"no {PDK} kit under $PDK_ROOT (no folder $PDK_ROOT/{PDK})"]
    else:
        missing = [f"$PDK_ROOT/{PDK}/{rel} ({why})" for rel, why in KIT_FILES.items()
                   if not (Path(base) / PDK / rel).is_file()]
    missing += [f"tool '{t}' is not on PATH" for t in TOOLS if not shutil.which(t)]
    missing += _python_problem()
    if missing:
        raise NoKit(f"nokit: the {PDK} kit or a tool the flow needs is missing "
                    f"($PDK_ROOT = {base or '(unset)'}):\n  " + "\n  ".join(missing))


def _python_problem():
    """[] when the Python for the kit's run_drc.py / run_lvs.py imports klayout.db."""
    given = os.environ.get("PYTHON_EXE")
    name = f"PYTHON_EXE = {given}" if given else "python3 (PYTHON_EXE is not set)"
    try:
        p = subprocess.run([python_exe(), "-c", "import klayout.db"], capture_output=True, text=True)
    except NoKit:
        return [f"{name}: not on PATH; the kit's DRC and LVS scripts need a Python with klayout"]
    except OSError as e:
        return [f"{name} cannot run: {e}"]
    if p.returncode:
        last = (p.stderr.strip().splitlines() or ["no message"])[-1]
        return [f"{name} cannot import klayout.db (exit {p.returncode}: {last})"]
    return []


def env():
    """Environment for every kit tool run: PDK set to this kit, KLayout finds SG13_dev."""
    e = dict(os.environ)
    r = root()
    e["PDK"] = PDK
    e["PDK_ROOT"] = str(r.parent)
    e["KLAYOUT_PATH"] = str(r / "libs.tech" / "klayout")
    e["OMP_NUM_THREADS"] = "1"
    return e


# The variables Magic's wrapper script, its Tcl and the kit's scripts read: any
# other one (a test's name, OLDPWD) is left out, as it would shift Magic's heap (steady()).
MAGIC_ENV = ("PATH", "CAD_ROOT", "MAGIC_WISH", "LD_LIBRARY_PATH", "TCL_LIBRARY", "TCLLIBPATH")


def steady(cmd, home):
    """(cmd, env) that make a Magic run repeat byte for byte.

    Magic 8.3's extresist sorts by pointer address (magic issue #538) and its
    .ext lists follow hash tables of pointers, so the R+C netlist changes from
    run to run. With address randomisation off (setarch -R, where the machine
    allows it) and the same environment, working folder length and input
    names, the heap and so the netlist repeat. `home` is the run's own
    folder: HOME there keeps a user's ~/.magicrc out too.
    """
    env = {k: os.environ[k] for k in MAGIC_ENV if k in os.environ}
    env.update(PDK=PDK, PDK_ROOT=str(root().parent), HOME=str(home))
    return _no_aslr() + list(cmd), env


@functools.cache
def _no_aslr():
    """The setarch prefix that turns address randomisation off, [] where it cannot."""
    exe = shutil.which("setarch")
    prefix = [exe, platform.machine(), "-R"] if exe else []
    if prefix and subprocess.run(prefix + ["true"], capture_output=True).returncode == 0:
        return prefix
    return []


def ngspice_dir():
    return root() / "libs.tech" / "ngspice"


def klayout_tech():
    return root() / "libs.tech" / "klayout" / "tech"
