"""The starve bias alone: the starve current at every code, one operating point per corner.

Each code's bias drives a starve device like the core's (gate on the bias
net, source on VSS) with its drain held at mid-supply: the current it sinks
there is the code's starve current (benches/starve_dc.cir).
"""
from pathlib import Path

from egtam import trimcode

from . import decks, runner


def deck(dut, top, bits, probe, crn, res=decks.RES):
    """One operating point of 2**bits biases, each at its code, each with its starve device."""
    vdd = crn.get("vdd", decks.VDD_V)
    copies, prints = [], []
    for code in range(2 ** bits):
        pins = " ".join("vdd" if b else "0" for b in trimcode.code_bits(code, bits))
        copies += [f"XB{code} {pins} vbn{code} vdd 0 {top}",
                   f"XS{code} d{code} vbn{code} 0 0 sg13_lv_nmos w={probe[0]}u l={probe[1]}u ng=1 m=1",
                   f"VS{code} d{code} 0 {vdd / 2:g}"]
        prints += [f"let istarve{code} = -i(vs{code})", f"print istarve{code}"]
    return decks.fill("starve_dc.cir", title=f"{top} {crn['name']}", mos=crn["mos"], res=res,
                      dut=str(Path(dut).resolve()), temp_c=crn["temp_c"], vdd_v=vdd,
                      copies="\n".join(copies), prints="\n".join(prints))


def run(dut, top, bits, probe, corners, folder, workers, res=decks.RES):
    """{corner: [starve current (uA) per code, or None where the run failed]}."""
    crns = [decks.corner(c) for c in corners]
    jobs = [(deck(dut, top, bits, probe, c, res), Path(folder) / c["name"]) for c in crns]
    runs = runner.run_many(jobs, workers, f"{Path(folder).name}: starve current per code")
    out = {}
    for c, r in zip(crns, runs):
        ok = not singular(Path(r["folder"]) / "ngspice.log")
        out[c["name"]] = [r["meas"][f"istarve{k}"] * 1e6 if ok and f"istarve{k}" in r["meas"] else None
                          for k in range(2 ** bits)]
    return out


def singular(log):
    """An operating point ngspice found only past a singular matrix is no reading:
    where gmin stepping lands depends on the path it took."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else "singular matrix: no log"
    return "singular matrix" in text.lower()


def step_min_pct(currents):
    """The smallest fall from one code to the next, in % of the first: the
    current must fall with every code (negative: it rose somewhere)."""
    if not currents or any(i is None for i in currents):
        return None
    return min(100 * (a - b) / a for a, b in zip(currents, currents[1:]))
