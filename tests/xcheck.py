"""Independent readings of the figures the flow reports.

Every deck here is written by this file, not by egtam.bench.decks: PULSE
sources (not the benches' PWL trains), one measured event per deck after one
warm-up event, and ngspice .meas statements read the times, the current and
the small-signal quantities (not the benches' Python edge parser). Only the
kit's model libraries, the DUT netlist and the output load (a minimum
inverter on each output, part of the benches' definition) are shared.

Each `*_jobs` function returns {key: (deck text, folder)}; runner.run_one
runs a deck and hands back what .meas printed.
"""
import math
from pathlib import Path

PERIOD_NS = 6.0       # one event: inputs high 3 ns (decision), low 3 ns (reset)
HIGH_NS = 3.0
T0_NS = 1.0           # the warm-up event's first edge; the measured one follows a period later
EDGE_PS = 20.0

HEAD = """* egtam cross-check: {title}
.lib cornerMOSlv.lib {mos}
.lib cornerCAP.lib {cap}
.lib cornerRES.lib {res}
.include {dut}
.temp {temp_c}
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=1 {seed}
"""
LOAD = """VDDL vddl 0 {vdd}
XLAP la outa vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XLAN la outa 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLBP lb outb vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XLBN lb outb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
"""


def _head(dut, top, crn, title, seed=None):
    sfx = "_mismatch" if seed is not None else ""
    return HEAD.format(title=title, mos=crn["mos"] + sfx, cap=crn["cap"] + sfx, res="res_typ" + sfx,
                       dut=Path(dut).resolve(),
                       temp_c=crn["temp_c"], seed=f"seed={seed}" if seed is not None else "")


def _pulses(vdd, t_in_ps, period_ns, high_ns, cycles):
    """A and B as PULSE sources: the earlier edge at T0, the later T_in after it."""
    ta = T0_NS * 1e3 + max(0.0, -t_in_ps)
    tb = ta + t_in_ps
    src = "PULSE(0 {v} {d:.4f}p {e}p {e}p {w:.4f}p {p}n {n})"
    w = high_ns * 1e3 - EDGE_PS
    return (f"VA a 0 {src.format(v=vdd, d=ta, e=EDGE_PS, w=w - (ta - T0_NS * 1e3), p=period_ns, n=cycles)}\n"
            f"VB b 0 {src.format(v=vdd, d=tb, e=EDGE_PS, w=w - (tb - T0_NS * 1e3), p=period_ns, n=cycles)}\n")


# .meas of the second (measured) event: the inputs' rising edges, every
# crossing of OUTA and OUTB in either direction, the latch outputs' falls and
# the T_off path, all at mid-supply
EVENT_MEAS = """meas tran ta when v(a)={h} rise=2
meas tran tb when v(b)={h} rise=2
meas tran outa_fall when v(outa)={h} fall=2
meas tran outa_rise when v(outa)={h} rise=2
meas tran outb_fall when v(outb)={h} fall=2
meas tran outb_rise when v(outb)={h} rise=2
meas tran outa_before find v(outa) at={t1}n
meas tran outb_before find v(outb) at={t1}n
meas tran q1a_fall when v(xdut.q1a)={h} fall=2
meas tran q2b_fall when v(xdut.q2b)={h} fall=2
meas tran q1b_min min v(xdut.q1b) from={t1}n to={t2}n
meas tran q2a_min min v(xdut.q2a) from={t1}n to={t2}n
meas tran toff_a trig v(xdut.a0) val={h} rise=2 targ v(xdut.a_d) val={h} rise=2
meas tran toff_b trig v(xdut.b0) val={h} rise=2 targ v(xdut.b_d) val={h} rise=2
"""


def event_deck(dut, top, crn, t_in_ps, seed=None, tmax_ps=5.0):
    """One warm-up event and one measured event at T_in = t_in_ps (B after A when positive)."""
    vdd = crn["vdd"]
    t1 = T0_NS + PERIOD_NS - 0.2            # just before the measured event
    t2 = T0_NS + PERIOD_NS + HIGH_NS        # the measured event's decision window ends
    meas = EVENT_MEAS.format(h=vdd / 2, t1=f"{t1:.3f}", t2=f"{t2:.3f}")
    return (_head(dut, top, crn, f"{top} {crn['name']} T_in {t_in_ps} ps", seed)
            + f"VDD vdd 0 {vdd}\n" + _pulses(vdd, t_in_ps, PERIOD_NS, HIGH_NS, 2)
            + f"XDUT a b outa outb vdd 0 {top}\n" + LOAD.format(vdd=vdd)
            + ".control\nset num_threads=1\noption numdgt=12\n"
            + f"tran 1p {T0_NS + 2 * PERIOD_NS:.3f}n 0 {tmax_ps}p\n" + meas + "quit\n.endc\n.end\n")


def current_deck(dut, top, crn, t_in_ps=-10.0, period_ns=20.0, cycles=5):
    """Edge pairs at 50 MHz; the charge drawn from VDD over cycles - 1 whole
    periods (the first left out: power-up), integrated, over their duration."""
    vdd = crn["vdd"]
    t_from, t_to = T0_NS + period_ns, T0_NS + cycles * period_ns
    return (_head(dut, top, crn, f"{top} {crn['name']} current")
            + f"VDD vdd 0 {vdd}\n" + _pulses(vdd, t_in_ps, period_ns, period_ns / 2, cycles)
            + f"XDUT a b outa outb vdd 0 {top}\n" + LOAD.format(vdd=vdd)
            + ".control\nset num_threads=1\noption numdgt=12\n"
            + f"tran 1p {t_to:.3f}n 0 5p\n"
            + f"meas tran q_vdd integ i(VDD) from={t_from:.3f}n to={t_to:.3f}n\n"
            + f"let i_avg_a = -q_vdd / {(t_to - t_from) * 1e-9:.6e}\nprint i_avg_a\nquit\n.endc\n.end\n")


def t_out_ps(m, out_edge):
    """T_out of one event deck from its .meas: OUTB's decision minus OUTA's,
    the decision edge being the one named by out_edge (+1 rise, -1 fall)."""
    k = "fall" if out_edge < 0 else "rise"
    a, b = m.get(f"outa_{k}"), m.get(f"outb_{k}")
    return None if a is None or b is None else (b - a) * 1e12


def secant_error(t_in_ps, t_out_ps, gain, zero_ps):
    """|secant / gain - 1| of one point, the secant taken about the transfer's
    zero; a point with no clean decision (T_out None) reads as 100 %."""
    return 1.0 if t_out_ps is None else abs(t_out_ps / ((t_in_ps - zero_ps) * gain) - 1)


def log_law_tau_ps(dt_out_ps, t_in_ps, t_off_ps):
    """tau from two points +-t_in of T_out = tau [ln(T_off + T_in) - ln(T_off - T_in)]."""
    return dt_out_ps / (2 * math.log((t_off_ps + t_in_ps) / (t_off_ps - t_in_ps)))


# ---------------------------------------------------------------- the hand analysis, read another way
HAND_HEAD = """* egtam cross-check: hand analysis {what}
.lib cornerMOSlv.lib {mos}
.lib cornerCAP.lib {cap}
.lib cornerRES.lib res_typ
.include cells.spice
.temp {temp_c}
VDD vdd 0 {vdd}
"""
F_PHASE_HZ = 5e6      # far under the chain's poles: phase delay = group delay
RAMP_MV, RAMP_NS = 5.0, 20.0


def hand_jobs(cells, half, crn, v_fb, v_q, folder):
    """Decks for the balance (.op of the closed loop), gm (a DC step of the
    feedback input), C (a slow triangular ramp on q: the current's step
    between the up and the down ramp is 2 C dV/dt) and the chain's gain and
    delay (phase delay at one low frequency)."""
    head = dict(mos=crn["mos"], cap=crn["cap"], temp_c=crn["temp_c"], vdd=crn["vdd"])
    held = half.replace("XNAND2", f"VQD qd 0 DC {v_q:.6f}\nXNAND2", 1)
    s = RAMP_MV * 1e-3
    ramp = (f"PWL(0 {v_q - s:.6f} {RAMP_NS}n {v_q + s:.6f} {2 * RAMP_NS}n {v_q - s:.6f})")
    decks = {
        "op": (f"VCLOSE fbin fbout 0\n{half}\n.control\nop\nlet v_q_op = v(q)\nlet v_fb_op = v(fbin)\n"
               "print v_q_op v_fb_op\nquit\n.endc\n"),
        "gm": (f"VFB fbin 0 {v_fb:.6f}\nVQ q 0 {v_q:.6f}\n{held}\n.control\n"
               f"dc VFB {v_fb - 1e-3:.6f} {v_fb + 1e-3:.6f} 1m\n"
               "let gm_s = -(i(VQ)[2] - i(VQ)[0]) / 2m\nprint gm_s\nquit\n.endc\n"),
        "c": (f"VFB fbin 0 {v_fb:.6f}\nVQ q 0 {ramp}\n{held}\n.control\n"
              f"tran 10p {2 * RAMP_NS}n 0 100p\n"
              f"meas tran i_up avg i(VQ) from={0.1 * RAMP_NS}n to={0.9 * RAMP_NS}n\n"
              f"meas tran i_down avg i(VQ) from={1.1 * RAMP_NS}n to={1.9 * RAMP_NS}n\n"
              f"let c_ramp_f = (i_down - i_up) / (2 * {2 * s / (RAMP_NS * 1e-9):.6e})\n"
              "print c_ramp_f\nquit\n.endc\n"),
        "td": (f"VFB fbin 0 DC {v_fb:.6f} AC 0\nVQ q 0 DC {v_q:.6f} AC 1\n{held}\n.control\n"
               f"ac lin 1 {F_PHASE_HZ:g} {F_PHASE_HZ:g}\n"
               f"let t_d_phase_s = -ph(v(fbout)) / (2*pi*{F_PHASE_HZ:g})\n"
               "let a_c_mag = mag(v(fbout))\nprint t_d_phase_s a_c_mag\nquit\n.endc\n"),
    }
    out = {}
    for k, body in decks.items():
        f = Path(folder) / k
        f.mkdir(parents=True, exist_ok=True)
        (f / "cells.spice").write_text(cells)
        out[k] = (HAND_HEAD.format(what=k, **head) + body + ".end\n", f)
    return out


# ---------------------------------------------------------------- running them
class Decks:
    """Independent event decks, each run once, keyed by (DUT, corner, T_in,
    seed): want() gathers them, run() runs the gathered ones in one batch on
    every core, meas() reads one (running it alone if nobody asked before)."""

    def __init__(self, folder, workers):
        self.folder, self.workers = Path(folder), workers
        self.pending, self.done = {}, {}

    @staticmethod
    def key(dut, crn, t_in_ps, seed=None):
        """The DUT by its netlist's file name: two DUTs of one subckt name stay apart."""
        return f"{Path(dut).stem}_{crn['name']}_{t_in_ps:+.4f}" + ("" if seed is None else f"_seed{seed}")

    def want(self, dut, top, crn, t_in_ps, seed=None):
        k = self.key(dut, crn, t_in_ps, seed)
        if k not in self.done:
            self.pending[k] = (event_deck(dut, top, crn, t_in_ps, seed), self.folder / k)
        return k

    def want_text(self, key, text):
        if key not in self.done:
            self.pending[key] = (text, self.folder / key)
        return key

    def run(self):
        from egtam.bench import runner
        keys = list(self.pending)
        runs = runner.run_many([self.pending[k] for k in keys], self.workers, "independent decks")
        for k, r in zip(keys, runs):
            self.done[k] = r
        self.pending = {}

    def meas(self, dut, top, crn, t_in_ps, seed=None):
        k = self.want(dut, top, crn, t_in_ps, seed)
        if k not in self.done:
            self.run()
        return self.done[k]["meas"]


# ---------------------------------------------------------------- the comparisons (misses; empty: agreed)
GAIN_REL = 0.03          # a factor 2, a sign, a swapped output are far past it
T_OFF_REL = 0.01
CURRENT_REL = 0.03
TAU_FIT_REL = 0.10       # a two-point log law at +-20 ps against a fit over +-60 ps
HAND_REL = 0.03
# phase delay at 5 MHz against the group delay over 2-10 MHz: both well under
# the chain's poles (the trimmed chain's lowest near 100 MHz at ss/125)
HAND_T_D_REL = 0.05
# the balance: the hand analysis interpolates a 1 mV DC sweep of the feedback
# input; q follows it through the NAND's gain (about 25), so 0.2 mV there is 5 mV on q
BALANCE_FB_V = 1e-3
BALANCE_Q_V = 10e-3
RANGE_ERR_TOL = 0.02     # at the reported range the error reads 10 % +- 2 %
CLIFF_STEP_PS = 2.0      # ... or, where it jumps past 10 % within this, it does so


# every comparison made, (what, reported, independent, tolerance): the session prints them
AGREEMENT = []


def gain_misses(reported, t_out_minus5, t_out_plus5, what="gain"):
    if t_out_minus5 is None or t_out_plus5 is None:
        return ["no decision in the two-point deck"]
    return rel_misses(what, reported, (t_out_plus5 - t_out_minus5) / 10.0, GAIN_REL)


def edge_misses(m, t_in_ps, out_edge, vdd):
    """Which latch won and which way the outputs went, from the internal nodes:
    with T_in > 0 (A first) latch 1 decides for A (q1a falls) and latch 2 for
    B (q2b falls; its head start is T_off - T_in), the losers stay above
    mid-supply, each output's decision follows its latch output, the outputs
    rest at the level out_edge leaves, and T_out has the sign of T_in."""
    out = []
    edge = "fall" if out_edge < 0 else "rise"
    for q, loser, o in (("q1a", "q1b", "outa"), ("q2b", "q2a", "outb")):
        if m.get(f"{q}_fall") is None:
            out.append(f"{q} did not fall: its latch did not decide as designed")
        if not m.get(f"{loser}_min", 0) > vdd / 2:
            out.append(f"{loser} fell to {m.get(f'{loser}_min')} V: the losing output crossed mid-supply")
        rest_high = m.get(f"{o}_before", 0) > vdd / 2
        if rest_high != (out_edge < 0):
            out.append(f"{o} rests {'high' if rest_high else 'low'}: its decision is no {edge}")
        t_o, t_q = m.get(f"{o}_{edge}"), m.get(f"{q}_fall")
        if t_o is None or t_q is None or not 0 < t_o - t_q < 1e-9:
            out.append(f"{o}'s {edge} ({t_o}) does not follow {q}'s fall ({t_q}) within 1 ns")
    t = t_out_ps(m, out_edge)
    if t is None or t * t_in_ps <= 0:
        out.append(f"T_out {t} ps at T_in {t_in_ps} ps: not of the sign of T_in")
    return out


def rel_misses(name, reported, independent, rel):
    AGREEMENT.append((name, reported, independent, rel))
    if reported is None or independent is None or not abs(reported / independent - 1) <= rel:
        return [f"{name}: {reported} reported, {independent} independent (tolerance {rel:.0%})"]
    return []


def range_misses(r_ps, err_at_r, err_past, what="range"):
    """At +-r the secant error reads 10 % +- 2 % on the limiting side and no
    more than 12 % on the other; where the error jumps (a cliff: it rises more
    than 2 % within CLIFF_STEP_PS), it must be under 12 % at r and past 10 %
    at r + CLIFF_STEP_PS. err_at_r, err_past: {side: error} at r and r + step."""
    worst = max(err_at_r, key=err_at_r.get)
    e, e2 = err_at_r[worst], err_past[worst]
    AGREEMENT.append((f"{what} {r_ps:.2f} ps: secant error {e:.1%} at {worst}R (other side "
                      f"{min(err_at_r.values()):.1%}), {e2:.1%} at {worst}(R + {CLIFF_STEP_PS:g} ps)", None, None, None))
    out = [f"error {v:.1%} at {s}{r_ps:.2f} ps" for s, v in err_at_r.items() if v > 0.10 + RANGE_ERR_TOL]
    smooth = abs(e - 0.10) <= RANGE_ERR_TOL
    cliff = e2 - e > RANGE_ERR_TOL and e2 >= 0.10
    if not (smooth or cliff):
        out.append(f"error {e:.1%} at {worst}{r_ps:.2f} ps and {e2:.1%} {CLIFF_STEP_PS} ps past it: "
                   "the range is not where the error reaches 10 %")
    return out


def offset_sign_misses(zero_ps, t_out_below, t_out_above):
    """Re-simulated 1 ps either side of its reported zero, a seed's T_out changes sign."""
    if t_out_below is None or t_out_above is None or not t_out_below < 0 < t_out_above:
        return [f"T_out {t_out_below} / {t_out_above} ps at {zero_ps:.2f} -/+ 1 ps: no sign change"]
    return []
