# Core (designs/core.toml): what was measured

**The checks of the CI run** (the tests' outcome, each figure against its
independent reading, the planted faults' verdicts), written by `make test`,
are in [checks.md](checks.md); what each gate holds is in the README
("Gates and cross-checks").

**The characterisation at every corner** (15 corners and tt at both cap
extremes, the supply at ±5/±10 %, Monte Carlo 120/60/60 and 32 post-layout,
the offset budget, the hand analysis and the large-signal model against the
measurement) is in [characterisation.md](characterisation.md), written by
`make` (the full form). This page is the record of the release 0.1 core issue:
its figures belong to the runs of commits 05a64f7 to 7924a58 (`make test`,
the short form, and `make`, the full form, of designs/core.toml as it stood
then: the untrimmed core, at a 5 ps maximum time step; the benches now run
at 10 ps, 20 ps for the Monte Carlo: gains within 0.3 %, offsets within
0.03 ps), its run-time table's later rows to the runs each names. Today's
core carries the starve trim: its figures are in characterisation.md and
checks.md, each naming its commit. Every post-layout figure on this page,
and the centring it describes, rests on the R+C netlists of those runs,
which counted each coupling capacitance twice (README, "Extraction"): with
each capacitance once the same untrimmed core reads gain 6.05 / 6.57 / 5.14,
T_off 222.8 / 157.4 / 335.5 ps and 63.9 / 62.8 / 66.3 µA at tt/27, ff/−40,
ss/125 (characterisation.md, the full form at commit 8de7866), and the
centring keeps the 5.22 µm knob.

Issue 5, release 0.1 core. Figures from the short form (`make test`, the same
numbers as `python3 -m egtam build designs/core.toml`), at the three CI corners:
tt/27 °C/cap_typ, ff/−40 °C/cap_bcs, ss/125 °C/cap_wcs. "post" is the core after
Magic R+C extraction (1522 R, 777 C, pre_layout=0 on the extracted MOS).
Regenerate with those commands; the numbers below are what they printed.

## Sizes (µm)

| block | stages | nMOS W / L | pMOS W / L | note |
|---|---|---|---|---|
| input buffer | 2 | 4.0 / 0.13 | 8.0 / 0.13 | first in the offset budget at 1/2 µm (4.0 ps σ alone) |
| T_off path: replica NAND2 | 1 | 4.0 / 0.52 | 2.0 / 0.26 | the latch's NAND, feedback input tied high |
| T_off path: ramp cmim | | | | 5.22 × 5.22 (the centring knob) |
| T_off path: inverter | 1 | 2.4 / 0.13 | 3.6 / 0.13 | like the chain's |
| T_d chain, one-sided | 2 per latch | 2.4 / 0.13 | 3.6 / 0.13 | plain inverters, q1a → fb1b and q2b → fb2a |
| latch NAND2 | | 4.0 / 0.52 | 2.0 / 0.26 | long nMOS for matching, short pMOS for reset |
| C load | | | | one cmim 8.5 × 8.5 per latch output |
| Seitz filter half | 1 per latch output | 1.0 / 0.26 | 2.0 / 0.26 | |
| output inverter | 1 per latch output | 1.0 / 0.13 | 2.0 / 0.13 | OUTA/OUTB fall when their latch decides |

30 nMOS, 30 pMOS (240 fingers after extraction), 6 cmim. Layout 98.98 × 10.89 µm
= 1078 µm² (limit 4000; aim 1500). DRC: 0 on the kit's full deck
(`--no_density`). LVS: match, with sizes.

## Gain and range

| layout | corner | gain (chain in loop) | bypassed | cut to 1 stage | range_ps | T_off_ps | offset of the sweep (ps) | repeat Δ (ps) |
|---|---|---|---|---|---|---|---|---|
| pre | tt 27 | 7.06 | 1.72 | no decision (ring at −60 ps) | ≥ 60 | 199.4 | 0.00 | 0.000 |
| pre | ff −40 | 7.71 | 1.62 | fires twice | ≥ 60 | 140.4 | 0.00 | 0.000 |
| pre | ss 125 | 5.98 | 1.92 | 1.18 | ≥ 60 | 303.2 | 0.00 | 0.008 |
| post | tt 27 | 6.21 | | | ≥ 60 | 245.4 | −0.10 | 0.001 |
| post | ff −40 | 6.68 | | | ≥ 60 | 173.3 | −0.07 | 0.000 |
| post | ss 125 | 5.33 | | | ≥ 60 | 368.4 | −0.10 | 0.018 |

Every sweep of the design is monotonic with one output edge per event, and
each latch output falls once per event (no common-mode ring), pre and post.
"≥ 60" is the edge of the ±60 ps sweep: the secant gain stayed within 10 %.
The chain bypassed gives 1.6–1.9; cut to one stage the latch rings or fires
twice at tt and ff/−40 and gives 1.18 at ss/125. The gain is checked by a
second reading: 1 + 2 s from the latches' own delays d(h) at T_off agrees
with the slope of T_out(T_in) within 2 % at every corner (a test holds 10 %).

![T_out against T_in, pre-layout](t_out_vs_t_in_pre.png)

### The paper's law beside it

At tt the operating-point hand analysis gives gm 534 µS, C 185 fF, τ0 = C/gm =
346 ps, and for the plain inverter chain a small-signal gain of 13.6 and a
group delay of 344 ps: τ = C/gm + T_d = 689 ps, 2τ/T_off = 6.9 against 7.06
measured (ff/−40: 7.2 vs 7.7; ss/125: 6.9 vs 6.0). The agreement at tt is a
coincidence: the chain is not linear here, and the gain comes from the loser's
open-loop ramp until the chain fires (see the plateau below). The log-law fit
of T_out is ill-conditioned on a transfer this straight (fitted T_off in the
ns). The next issue (characterisation) puts the large-signal model into code.

## The latch plateau and the centring

![Decision delay against head start, post-layout](latch_plateau_post.png)

Each latch's decision delay d(h) against its head start h, read off both
latches of the extracted core (wide points to ±160 ps). Post-layout:

| corner | tie point | plateau centre (gain flattest) | cliff (gain −25 %) | T_off | margins (tie / cliff) | predicted range |
|---|---|---|---|---|---|---|
| tt 27 | < 111 | 234 | 302 | 245 | > 134 / 57 | ≥ 88 |
| ff −40 | 67 | 168 | 209 | 173 | 106 / 35 | ≥ 74 |
| ss 125 | < 236 | 382 | 480 | 368 | > 132 / 111 | ≥ 86 |

Extraction moved T_off by +46 / +33 / +65 ps and the plateau with it (the
latch outputs carry 16.8 and 15.4 fF of wiring, the ramp node 7.2 fF). The
first post-layout pass with the pre-layout knob (5.0 µm) found T_off 239 / 169
/ 358 ps and a 5.8 ps move at tt worth it; the ramp cmim went to 5.22 µm, and
the flow, run again, keeps it.

## Offset (Monte Carlo, fixed seeds)

| layout | corner | n | mean_ps | σ_ps (95 % interval) | RMS about zero (the row) |
|---|---|---|---|---|---|
| pre | tt 27 | 32 | 0.39 | 2.61 (2.09–3.47) | 2.60 |
| pre | ff −40 | 16 | 0.49 | 2.02 (1.49–3.13) | 2.02 |
| pre | ss 125 | 16 | 0.94 | 2.78 (2.05–4.30) | 2.85 |
| post | tt 27 | 8 | −0.21 | 2.15 (1.42–4.37) | 2.02 |

The upper end of the ss/125 interval (4.3 ps) is past the limit: 16 seeds do
not prove σ ≤ 4 there. The full form (`make`) runs more seeds:

| layout | corner | n | mean_ps | σ_ps (95 % interval) | RMS about zero |
|---|---|---|---|---|---|
| pre | tt 27 | 96 | −0.20 | 2.47 (2.16–2.88) | 2.46 |
| pre | ff −40 | 48 | 0.19 | 1.96 (1.63–2.46) | 1.95 |
| pre | ss 125 | 48 | 0.36 | 3.18 (2.64–3.98) | 3.16 |
| post | tt 27 | 32 | −0.34 | 2.11 (1.70–2.81) | 2.11 |

With 48 seeds the ss/125 interval closes under 4 ps (3.98).

Offset budget at tt (24 seeds, mismatch on one group at a time, before the
final sizes were set): input buffer 4.05 ps at 1/2 µm, 1.80 at 4/8 µm; chain
1.70; NANDs 1.27; T_off path 1.02; output stage 0.67; Seitz filter 0.51.

![Offset samples](offset_mc_pre.png)

## Current (50 MHz edge pairs, T_in = 10 ps)

| corner | pre (µA) | post (µA) |
|---|---|---|
| tt 27 | 62.8 | 69.6 |
| ff −40 | 61.8 | 68.5 |
| ss 125 | 65.2 | 72.0 |

Static current 0.01–0.14 µA: all of it is switching, most in the 4/8 µm input
buffers. The aim of 60 µA is missed by 2–12 µA.

## Layout symmetry (C-only extraction, fF)

| net / mirror | C | net / mirror | C |
|---|---|---|---|
| q1a / q2b | 16.804 / 16.804 | a_d / b_d (twisted) | 13.929 / 13.972 |
| q1b / q2a | 15.386 / 15.386 | a_r / b_r (ramp) | 7.248 / 7.248 |
| fb1b / fb2a | 6.293 / 6.293 | a0 / b0 | 10.823 / 10.823 |
| td1a_1 / td2b_1 | 3.756 / 3.756 | ibuf_a_1 / ibuf_b_1 | 5.182 / 5.182 |
| g1a / g2b | 3.331 / 3.331 | g1b / g2a | 2.055 / 2.055 |
| A / B | 2.413 / 2.413 | OUTA / OUTB | 1.040 / 1.040 |

## Planted faults

| fault | check | result |
|---|---|---|
| latch NAND 1a doubled in width | offset row | RMS 42.4 ps at tt (8 seeds): caught (8 seeds cannot decide a fault near the limit: the design alone read 3.75 ps on them; a fault is now judged on the design's own seeds, README, "The planted faults") |
| in-loop chain cut to one stage | gain row | no clean transfer at tt: caught |
| latch nMOS drawn 0.2 µm wider | LVS | mismatch: caught |
| feedback stub of NAND 1a opened | LVS | mismatch: caught |
| Metal3 spacing cut to 0.09 µm | DRC | M3.b: caught |
| two devices at 0.10 µm | DRC | Act.a: caught |

## Aims beyond the specification (reported, not gating)

gain ≥ 6 at every corner before trim: 7.06 / 7.71 / 5.98 pre, 6.21 / 6.68 / 5.33
post (missed at ss/125). Range ±40 ps: met (≥ 60). Offset ≤ 3 ps: 2.60 / 2.02 / 2.85
pre in the short form, met; the full form's 48 seeds put ss/125 at 3.16, missed. Current ≤ 60 µA: missed (62–72).
Area ≤ 1500 µm²: met (1078).

## Run times

| run | cores | wall | steps (s) |
|---|---|---|---|
| `make test` (CI, fresh clone, empty HOME) | 2 (`taskset -c 0,1`) | 20 min 52 s (`make test` 1252 s; 135 tests) | DRC 168, LVS 36, bench_pre 931, bench_post 1105, knob 6, faults_spec 45 |
| `python3 -m egtam build designs/core.toml` (short) | 8 | 4 min 19 s | DRC 48, LVS 7, bench_pre 238, bench_post 234 |
| `make` (full form) | 6 (`taskset -c 2-7`, beside the CI run) | about 21 min | DRC 69, LVS 9, bench_pre 1199, bench_post 1088, faults_spec 24 |
| `make test` after the characterisation issue (10 ps steps, 20 ps Monte Carlo) | 2 (`taskset -c 0,1`) | 10 min 48 s (`make test` 648 s; 167 tests) | DRC 53, LVS 11, bench_pre 550, bench_post 479, knob 3, faults_spec 18 |
| `make` (full form) after it, fresh clone | 6 (`taskset -c 2-7`, beside that CI run) | 12 min 23 s (8.9 min on 8 cores alone) | DRC 54, LVS 8, bench_pre 717, bench_post 406, faults_spec 8 |

DRC and LVS run beside the post-layout benches, and those beside the
pre-layout ones, so the steps overlap and the wall is less than their sum.
