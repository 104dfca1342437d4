"""Hand analysis as code: tau = C/gm + T_d from the latch's operating point.

One latch half at its common-mode balance (both NAND set inputs high, q at the
point where the fed-back voltage equals itself) gives:
  gm   NAND transconductance from its feedback input,
  C    total capacitance at q (cmim, NAND drains, chain and output-stage gates),
  A_c  chain small-signal gain q -> fb, T_d its group delay.
tau_paper = C/gm + T_d (the paper "High Gain and Wide Range Time Amplifier
Using Inverter Delay Chain in SR Latches", section 2, Design, eq. 4);
tau_loop = C/(gm A_c) + T_d (the kit notes, section "ngspice": the chain gain
scales the NAND term). Gain = 2 tau / T_off.
"""
import math
from pathlib import Path

from egtam import netlist
from egtam.netlist import cmim, nand2, seitz_half

from . import decks, runner

# T_d is the chain's group delay well under its poles: the starved stage of a
# trimmed chain puts one near 100 MHz at ss/125 (code 14), where 20-100 MHz
# read 1422 ps against 2073 ps at 2-10 MHz (tt/27 and ff/-40 move by 1 ps)
F1_HZ, F2_HZ = 2e6, 10e6


def cells_and_half(desc, bypass_td, code=None):
    """The subcircuits and the half-latch lines of the balance decks; a
    trimmed core's chain ends in its starved stage, biased at `code`."""
    from egtam import trimcode
    from egtam.blocks import ta_core, trim
    ln = desc["latch_nand"]
    nd = nand2(ln["wn_um"], ln["wp_um"], ln["ln_um"], ln["lp_um"])
    td = desc["t_d_chain"]
    drv = netlist.inv_of(td["driver"])
    load = netlist.inv_of(td["load"]) if td["load"] else None
    ost = netlist.inv_of(desc["output_stage"])
    f = desc["output_filter"]
    flt = seitz_half(f["wn_um"], f["wp_um"], f["l_um"]) if f["kind"] == "seitz" else None
    cl = desc["c_load"]
    cap = cmim(cl["unit_w_um"], cl["unit_l_um"]) if cl["units"] else None
    starved = bias = None
    if ta_core.trimmed(desc):
        if code is None:
            raise ValueError("the hand analysis of a trimmed core needs its code")
        starved, bias = trim.starved_stage(desc), trim.schematic(desc)
    top = netlist.Subckt("hand_cells", ["VDD", "VSS"])
    for i, c in enumerate(x for x in (nd, drv, load, ost, flt, cap, starved, bias) if x is not None):
        top.add(f"u{i}", c, **{p: "VSS" for p in c.pins})   # only to list the cells
    cells = "\n".join(ln for ln in netlist.write(top, "spice").splitlines()
                      if not ln.startswith(("Xu", ".subckt hand_cells", ".ends hand_cells")))
    n = 0 if bypass_td else td["stages"]

    def output(q, tag):
        # at the balance both latch outputs sit at one voltage: the filter's S is q too
        if flt is None:
            return [f"XOUT{tag} {q} out{tag} vdd 0 {ost.name}"]
        return [f"XSZ{tag} {q} {q} g{tag} vdd 0 {flt.name}", f"XOUT{tag} g{tag} out{tag} vdd 0 {ost.name}"]

    lines = [f"XNAND fbin vdd q vdd 0 {nd.name}"] + output("q", "1")
    lines += [f"XC{u} q 0 {cap.name}" for u in range(cl["units"])]
    nodes = ["q"] + [f"t{k}" for k in range(1, n)] + ["fbout"]
    for k in range(n):
        if starved is not None and k == n - 1:
            lines.append(f"XDRV{k} {nodes[k]} vbn {nodes[k + 1]} vdd 0 {starved.name}")
            continue
        lines.append(f"XDRV{k} {nodes[k]} {nodes[k + 1]} vdd 0 {drv.name}")
        if load is not None:
            lines.append(f"XLOAD{k} {nodes[k + 1]} {nodes[k + 1]} vdd 0 {load.name}")
    if n == 0:
        lines.append("VSHORT q fbout 0")       # chain bypassed: fed back straight from q
    if bias is not None:
        ties = " ".join("vdd" if b else "0" for b in trimcode.code_bits(code, desc["trim"]["bits"]))
        lines.append(f"XBIAS {ties} vbn vdd 0 {bias.name}")
    # The fed-back node drives the other NAND's feedback input, as in the latch;
    # that NAND's output sits at the same balance voltage.
    lines.append(f"XNAND2 fbout vdd qd vdd 0 {nd.name}")
    lines += output("qd", "2")
    lines += [f"XCD{u} qd 0 {cap.name}" for u in range(cl["units"])]
    return cells, "\n".join(lines)


def hand_tau(desc, crn, folder, bypass_td=False, t_off_ps=None, code=None):
    """Both steps, run in folder, at the corner's supply; dict of gm_us, c_ff,
    a_c, t_d_ps, tau_*_ps (and gain if T_off given)."""
    folder = Path(folder)
    cells, half = cells_and_half(desc, bypass_td, code)
    crn = decks.corner(crn)
    vdd = crn["vdd"]
    common = dict(mos=crn["mos"], cap=crn["cap"], res=decks.RES, temp_c=crn["temp_c"], vdd_v=vdd)
    f1 = folder / "balance"
    f1.mkdir(parents=True, exist_ok=True)
    (f1 / "cells.spice").write_text(cells)
    # The dummy NAND's output needs a level here too: left free it finds its own.
    r1 = runner.run_one(decks.fill("hand_balance.cir", half_latch=half, **common), f1)
    m = r1["meas"]
    if "v_bal_v" not in m or "v_q_v" not in m:
        return dict(error=f"no balance point found ({f1})")
    half2 = half.replace("XNAND2", "VQD qd 0 DC {:.6f}\nXNAND2".format(m["v_q_v"]), 1)
    f2 = folder / "smallsignal"
    f2.mkdir(parents=True, exist_ok=True)
    (f2 / "cells.spice").write_text(cells)
    r2 = runner.run_one(decks.fill("hand_smallsignal.cir", half_latch=half2, v_bal_v=m["v_bal_v"],
                                   v_q_v=m["v_q_v"], f1_hz=F1_HZ, f2_hz=F2_HZ, **common), f2)
    s = r2["meas"]
    need = ("gm_s", "c_f1", "ac_mag", "ph1", "ph2")
    if any(k not in s for k in need):
        return dict(error=f"small-signal step failed ({f2}): {' | '.join(r2['errors'])}")
    gm, c = s["gm_s"], s["c_f1"]
    a_c = 1.0 if bypass_td else s["ac_mag"]
    # Group delay from the phase slope between the two frequencies.
    t_d = 0.0 if bypass_td else -(s["ph2"] - s["ph1"]) / (2 * math.pi * (F2_HZ - F1_HZ))
    out = dict(v_balance_fb_v=m["v_bal_v"], v_balance_q_v=m["v_q_v"], gm_us=gm * 1e6,
               c_ff=c * 1e15, g_out_us=s.get("g_out_s", float("nan")) * 1e6, a_c=a_c,
               t_d_ps=t_d * 1e12, tau0_ps=c / gm * 1e12,
               tau_paper_ps=(c / gm + t_d) * 1e12, tau_loop_ps=(c / (gm * a_c) + t_d) * 1e12)
    if t_off_ps:
        out["t_off_ps"] = t_off_ps
        out["gain_paper"] = 2 * out["tau_paper_ps"] / t_off_ps
        out["gain_loop"] = 2 * out["tau_loop_ps"] / t_off_ps
    return out
