# Core: gates and cross-checks (issue 7)

Written from the CI run of this issue (`bash .ci/run` on a fresh clone,
empty HOME, `taskset -c 0,1`): the comparisons as `tests/conftest.py`
prints them at the end of the session. What each gate and reading is, and
why its tolerance, is in the README ("Gates and cross-checks").

## Each figure against its independent reading

| figure | reported | independent | difference | tolerance |
|---|---|---|---|---|
| gain pre tt_27 | 7.0779 | 7.0925 | -0.21 % | 3% |
| gain post tt_27 | 6.2203 | 6.214 | +0.10 % | 3% |
| gain pre ff_m40 | 7.7104 | 7.7204 | -0.13 % | 3% |
| gain post ff_m40 | 6.6791 | 6.7245 | -0.68 % | 3% |
| gain pre ss_125 | 5.978 | 6.0024 | -0.41 % | 3% |
| gain post ss_125 | 5.3318 | 5.3796 | -0.89 % | 3% |
| T_out at -5 ps pre tt_27 | -35.439 | -35.462 | -0.07 % | 3% |
| T_out at +5 ps pre tt_27 | 35.451 | 35.463 | -0.03 % | 3% |
| T_out at -5 ps post tt_27 | -30.602 | -30.519 | +0.27 % | 3% |
| T_out at +5 ps post tt_27 | 31.546 | 31.621 | -0.24 % | 3% |
| T_out at -5 ps pre ff_m40 | -38.577 | -38.602 | -0.06 % | 3% |
| T_out at +5 ps pre ff_m40 | 38.553 | 38.602 | -0.13 % | 3% |
| T_out at -5 ps post ff_m40 | -32.929 | -33.141 | -0.64 % | 3% |
| T_out at +5 ps post ff_m40 | 33.913 | 34.104 | -0.56 % | 3% |
| T_out at -5 ps pre ss_125 | -29.986 | -30.012 | -0.09 % | 3% |
| T_out at +5 ps pre ss_125 | 29.968 | 30.012 | -0.15 % | 3% |
| T_out at -5 ps post ss_125 | -26.298 | -26.397 | -0.37 % | 3% |
| T_out at +5 ps post ss_125 | 27.308 | 27.399 | -0.33 % | 3% |
| T_off pre tt_27 | 199.44 | 199.36 | +0.04 % | 1% |
| T_off post tt_27 | 245.5 | 245.16 | +0.14 % | 1% |
| T_off pre ff_m40 | 140.41 | 140.37 | +0.03 % | 1% |
| T_off post ff_m40 | 173.4 | 172.99 | +0.24 % | 1% |
| T_off pre ss_125 | 303.28 | 303.17 | +0.04 % | 1% |
| T_off post ss_125 | 368.52 | 368.28 | +0.06 % | 1% |
| tau of the log-law fit tt_27 | 702.24 | 704.74 | -0.36 % | 10% |
| tau of the log-law fit ff_m40 | 506.04 | 535.66 | -5.53 % | 10% |
| tau of the log-law fit ss_125 | 914.54 | 905.43 | +1.01 % | 10% |
| hand gm_us tt_27 | 533.55 | 533.35 | +0.04 % | 3% |
| hand c_ff tt_27 | 184.51 | 183.67 | +0.45 % | 3% |
| hand t_d_ps tt_27 | 343.57 | 348.51 | -1.42 % | 5% |
| hand a_c tt_27 | 13.574 | 13.583 | -0.06 % | 3% |
| hand tau_ps tt_27 | 689.38 | 692.89 | -0.51 % | 3% |
| hand gm_us ff_m40 | 749.65 | 749.3 | +0.05 % | 3% |
| hand c_ff ff_m40 | 178.79 | 178.39 | +0.22 % | 3% |
| hand t_d_ps ff_m40 | 266.41 | 268.71 | -0.86 % | 5% |
| hand a_c ff_m40 | 9.9764 | 9.9804 | -0.04 % | 3% |
| hand tau_ps ff_m40 | 504.92 | 506.79 | -0.37 % | 3% |
| hand gm_us ss_125 | 376.87 | 376.79 | +0.02 % | 3% |
| hand c_ff ss_125 | 188.68 | 187.96 | +0.38 % | 3% |
| hand t_d_ps ss_125 | 547.82 | 566.37 | -3.27 % | 5% |
| hand a_c ss_125 | 33.667 | 33.734 | -0.20 % | 3% |
| hand tau_ps ss_125 | 1048.5 | 1065.2 | -1.57 % | 3% |
| i_avg_ua pre tt_27 | 62.806 | 62.796 | +0.02 % | 3% |
| i_avg_ua post tt_27 | 69.599 | 69.594 | +0.01 % | 3% |
| i_avg_ua pre ff_m40 | 61.794 | 61.779 | +0.02 % | 3% |
| i_avg_ua post ff_m40 | 68.483 | 68.479 | +0.01 % | 3% |
| i_avg_ua pre ss_125 | 65.228 | 65.227 | +0.00 % | 3% |
| i_avg_ua post ss_125 | 71.958 | 71.959 | -0.00 % | 3% |
| area_um2 (gdstk) | 1077.9 | 1077.9 | +0.00 % | 0% |

## Range: the secant error at the reported range (independent deck)

- range pre tt_27 95.99 ps: secant error 9.8% at -R (other side 9.8%), 10.8% at -(R + 2 ps)
- range post tt_27 127.24 ps: secant error 10.2% at -R (other side 10.2%), 11.0% at -(R + 2 ps)
- range pre ff_m40 79.31 ps: secant error 9.6% at +R (other side 9.6%), 100.0% at +(R + 2 ps)
- range post ff_m40 103.23 ps: secant error 9.4% at +R (other side 9.2%), 100.0% at +(R + 2 ps)
- range pre ss_125 113.79 ps: secant error 9.5% at +R (other side 9.5%), 9.9% at +(R + 2 ps)
- range post ss_125 149.44 ps: secant error 9.0% at +R (other side 9.0%), 9.3% at +(R + 2 ps)
- range of the lopsided core 64.19 ps: secant error 10.0% at -R (other side 6.6%), 10.7% at -(R + 2 ps)

At ff/−40 (pre and post) the error jumps from 9–10 % to no clean decision
(read as 100 %: the later latch's chain fires before its input arrives) within
2 ps: the range ends at the plateau's cliff. The lopsided core is the
design with one more 3 × 3 µm cmim on q1a (a test DUT): sides 64.2 and
76.9 ps, offset 13 ps.

## Mutations injected into the benches' own reading (each must fail)

- mutation OUTA/OUTB swapped: gain: -7.0779 reported, 7.0925 independent, -199.79 % (tolerance 3%)
- mutation OUTA/OUTB swapped: T_out at +5 ps: -35.4514 reported, 35.463 independent, -199.97 % (tolerance 3%)
- mutation current x2: i_avg_ua: 125.612 reported, 62.7957 independent, +100.03 % (tolerance 3%)
- mutation range of the larger side 76.87 ps: secant error 14.8% at -R (other side 9.8%), 15.8% at -(R + 2 ps)

## Planted layout faults (in parallel, 2 cores)

| fault | check | verdict |
|---|---|---|
| missize: one nMOS finger of nand1a 5 nm wider (4.005 µm) | LVS | mismatch, 1 device |
| cmim_area: unit c1a_0 drawn 8.5 × 8.505 µm | LVS | mismatch, 2 devices |
| extra: one cmim unit more, q1b to VSS | LVS | mismatch (q1b) |
| open: the feedback stub into nand1a left out | LVS | mismatch (q1b) |
| short: a Metal3 bridge between tracks a_r and a0 | LVS | mismatch (a0, a_r) |
| spacing: one Metal3 edge 0.09 µm from the next track | DRC | exactly M3.b: 1 |
| narrow: two devices at 0.10 µm | DRC | Act.a: 2 |

7 faults in 40 s wall on 2 cores (74 s one after another).

## CI time and parallel efficiency (2 cores, `taskset -c 0,1`)

| | before (c26d76c) | after |
|---|---|---|
| `make test` | 480 s | 877 s (974 s in an earlier run of the same tests on a busier machine) |
| the short-form build: wall, ngspice runs, CPU, efficiency | 413 s, 157 runs, 774 CPU s, 0.94 | 498 s, 170 runs, 958 CPU s, 0.96 |
| the whole test session: ngspice CPU / (wall × 2) | 0.81 (774 CPU s over 476 s) | 0.87 (1515 CPU s over 873 s) |
| tests | 167 | 282 |

Where the 397 s went: the range read to its crossing in the build (two or
three refining passes, one deck per corner, post-layout decks 7× a
pre-layout one: +85 s of build), the independent decks and the lopsided
core (about 270 s), three more LVS faults and the DRC gate of a leaf (about
40 s), kit, fuzz and reproducibility tests (about 20 s).

# The whole distance: scope list, unmet list and the tightened gates

Everything the specification names stands in `spec/scope.toml` (46 ids
with the six rows), each proven from the build's own results
(`egtam/scope.py`; README, "The whole distance"). The short form of the
default tile proves 16 of them: five binding rows met at every column;
the leaf cells inverter, NAND2 and cmim unit (7 cells, each signed off
alone: DRC 0 with antenna rules, LVS match with the device count,
Magic R+C); the TA core block; the planted faults (the doubled NAND breaks
the offset row at 42.4 ps, the cut chain the gain row; narrowed devices,
mis-size, short, open and spacing caught by DRC or LVS). CI prints the
other 30, as `spec/unmet.txt` holds them: gain_trim (not measured: no trim
yet), the starve trim, cmim bank, stimulus, pad, rail clamp, analog mux,
level shifters and tile (blocks), the current-starved inverter,
transmission gate, ESD diode and rail clamp (leaf cells), the five benches
of release 0.2, the four views, the four stretch rows, the starve-bias
and guard-ring faults and the two Next items, each "not built".

| leaf cell alone | DRC (antenna too) | LVS | R | C |
|---|---|---|---|---|
| inv_n4_p8_l0p13 (input buffer) | 0 | match | 69 | 34 |
| nand2_n4_p2_ln0p52_lp0p26 (latch and replica NAND) | 0 | match | 71 | 49 |
| cmim_w5p22_l5p22 (ramp cap) | 0 | match | 4 | 5 |
| inv_n2p4_p3p6_l0p13 (chain and replica inverter) | 0 | match | 35 | 22 |
| cmim_w8p5_l8p5 (load cap) | 0 | match | 4 | 5 |
| seitz_n1_p2_l0p26 | 0 | match | 14 | 17 |
| inv_n1_p2_l0p13 (output stage) | 0 | match | 15 | 14 |
| nand2_n1_p1_l0p13 (equal devices, from the spine; test only) | 0 | match | 14 | 20 |

The core's figures did not move (gain 7.08 / 7.71 / 5.98 pre, 6.22 /
6.68 / 5.33 post at tt / ff−40 / ss125; the full form rewrote
characterisation.md with every figure and plot unchanged but its table
header and run time). The core's GDS is byte-identical: the cmim cell's
snapping and the cap placement's new TM1.b standoff leave on-grid units
that already clear each other where they were.

New gates and their just-past cases: README, "Gates and cross-checks"
(rows: spec row per column, the table against the specification, scope
list, unmet list, release, DRC and its verdict, LVS and its two terms,
cmim sizes, extraction per term, mirrored pairs one at a time).

CI on 2 cores (`bash .ci/run`, fresh clone, empty HOME): before (8b0e039)
and after this change, run side by side on the same machine (cores 0,1 and
2,3), so that both saw the same load: 1121 s and 1319 s (ratio 1.18; 282 and
459 tests). The short-form build went from 620 s to 780 s on 2 workers:
the layout faults (107 s) and the seven leaves (139 s) now run in every
build, after the benches; ngspice efficiency of the build 0.95 → 0.74
(DRC, LVS and Magic are not counted in it). Alone on two cores the same CI
took 1068 s.

# Blocks: the flow over any number of blocks, the leaf cells at a grid of sizes

The default tile now names five blocks (`[tile] blocks`): the TA core and
the four leaf-cell blocks inverter, nand2, seitz and cmim (README,
"Blocks"). Every cell of every block is drawn and signed off alone before
any bench: 23 cells (the core, its seven leaf cells, and 15 grid points),
each DRC 0 with the antenna rules, LVS match with sizes and R+C extracted,
in 119 s wall on 8 workers (their runs add up to 810 s).

| block | grid point | fingers | DRC | LVS | R | C |
|---|---|---|---|---|---|---|
| inverter | W 0.15/0.15 L 0.13 | 1 | 0 | match | 9 | 12 |
| inverter | W 2/4 L 0.5 | 4 | 0 | match | 35 | 22 |
| inverter | W 10/10 L 2 | 10 | 0 | match | 86 | 40 |
| nand2 | W 0.15/0.15 L 0.13 | 1 | 0 | match | 14 | 20 |
| nand2 | W 2/4 L 0.5 | 4 | 0 | match | 64 | 44 |
| nand2 | W 10/10 L 2 | 10 | 0 | match | 163 | 89 |
| nand2 | W 0.15/0.15 L 2/0.13 | 1 | 0 | match | 19 | 24 |
| nand2 | W 2/4 L 0.5/0.13 | 4 | 0 | match | 71 | 49 |
| nand2 | W 10/10 L 2/0.13 | 10 | 0 | match | 172 | 96 |
| seitz | W 0.15/0.15 L 0.13 | 1 | 0 (M1.d 1 before the fix below) | match | 9 | 16 |
| seitz | W 2/4 L 0.5 | 4 | 0 | match | 31 | 23 |
| seitz | W 10/10 L 2 | 10 | 0 | match | 79 | 41 |
| cmim | 1.14 x 1.145 | 1 | 0 | match | 1 | 4 |
| cmim | 10 x 10 | 1 | 0 | match | 4 | 5 |
| cmim | 75 x 75 | 1 | 0 | match | 4 | 5 |

The smallest Seitz half failed M1.d once: the pin landing on its lone
source strip over a 0.15 um pMOS held 0.061 um² of Metal1 with the strip,
under 0.09. A lone strip shorter than M1.d's area now gets a landing grown
upwards to 0.21 x 0.43 um; the core's Seitz halves (1/2 um, strips 1 um
tall) are drawn as before. Planted in each leaf-cell block's middle point,
a device a grid step off is refused by LVS on both terms: inverter and
Seitz nMOS W 2.005 against 2 um, NAND2 nMOS W 4.005 against 4 um, cmim
area 100.05 against 100 um².

The core did not change: the short form's gain, range, offset (mean,
sigma, RMS), current and area at every column, pre and post, and T_off at
every column equal the fixture taken before the move to the last digit
(tests/cases/core_short_form.json), and the GDS and the R+C netlist are
byte-identical (their SHA-256 in the same fixture). The full form rewrote
characterisation.md with the same figures and every PNG byte-identical;
its text gained the specification table per block and a section per
leaf-cell block. It took 1090 s on 8 workers, with 6935 ngspice CPU
seconds for the same 937 runs that took 3540 on 6 workers before: on this
host each ngspice run is about twice as slow with all 8 workers busy, so
its run time is no measure of the change.

A description that validates but cannot be laid out (eight 75 um cmim
units on each latch output, tests/cases/layout_cmim_eight_75.toml) stops
after drawing, 7 s on 8 workers, with `block ta_core, cmim_eight_75:
layout: RuntimeError: cmim units of several sizes (2459.2 um) do not fit
over the 98.8 um row`, exit 1, no traceback, its outputs (1.9 MB) kept as
`<out>.failed/`, which `egtam report` reads.

Line counts: egtam/tiler.py 735 → 309 (cmim_rows.py 173 for the units
over a row; the core's row order, spacer, twist and planted faults went to
blocks/ta_core.py, 814 lines with its sections, schematic and benches);
egtam/cells/common.py 671 → rules.py 39, devices.py 308, assembly.py 348
(and misdraw.py 20).

CI on 2 cores (`bash .ci/run`, fresh clone, empty HOME), before (303f3ec)
and after (4fac206) run side by side on cores 0,1 and 2,3: 1877 s before,
2120 s after (ratio 1.13; 460 and 490 tests). Earlier the same pair, with
the full form running on the other four cores, took 2013 and 2354 s
(ratio 1.17). The after run's build took about 1400 s on 2 workers:
sign-off first costs the build its overlap of layout and benches, and
the 15 grid points and four planted leaf faults add about 600 s of DRC,
LVS and Magic. On 8 workers the short-form build went from 428 s to 505 s.

# Trim: the starve trim of T_d, 4 bits

## Structure and why

The chain's last stage in each latch (the inverter that pulls the loser's
NAND feedback input low) is a current-starved inverter: its input nMOS
(2.4/0.13 µm) sits on a starve nMOS (2.4/0.52 µm, long for matching) whose
gate is the bias net VBN; its pMOS (0.9 µm) is narrow so that it loads the
first stage little and code 0 stays fast at ss/−40. The bias (block trim):
an rppd (0.5 × 4.7 µm) from VDD into VBN, and 1 + 15 DAC units on VBN, each
the starved stage's own nMOS pair (a 0.33/0.52 µm diode under a 0.33/0.13 µm
switch), one always on, code bit k switching 2^k; the starve current falls
as about 1/(1 + code). Tried first, and dropped: starving the first stage's
pull-up (the kit notes' suggestion) moved the gain too little (ss/−40 near
9 at full current while ff/125 could not pass 7.6 clean: no ±10 % window);
a 0.13 µm starve device held the trim to ±4.3 % but left ss/125's offset
RMS at 3.98 ps (16 seeds).

## Sign-off (every build)

| cell | DRC (antenna rules) | LVS (sizes) | R / C extracted |
|---|---|---|---|
| starve_bias | 0 | match (the rppd recognised: w, l, ps, b compared) | 329 / 200 |
| rppd 0.5 × 4.7, no bend | 0 | match | 3 / 12 |
| DAC unit 0.33, L 0.13 / 0.52 | 0 | match | 8 / 14 |
| starved inverter grid (0.15/0.15 L 0.13; 2/4 L 0.5; 10/10 L 2; 2/1 L 0.13/0.52) and DAC unit 0.15 | 0 | match | yes |

Planted: one DAC unit's nMOS 5 nm wider (LVS), one starved inverter's
(LVS): both caught.

## Starve current per code (µA, the starve device's drain at mid-supply)

| code | 0 | 1 | 2 | 4 | 8 | 15 | smallest step |
|---|---|---|---|---|---|---|---|
| tt/27 pre | 428 | 361 | 309 | 238 | 164 | 109 | 4.66 % |
| ff/−40 pre | 573 | 459 | 376 | 274 | 180 | 115 | 5.08 % |
| ss/125 pre | 289 | 258 | 231 | 190 | 140 | 97 | 4.19 % |
| tt/27 post (extracted bias) | 427 | 360 | 308 | 236 | 163 | 108 | 4.67 % |

Spread over the corners, per code (largest / smallest − 1): 98 % at code
0 falling to 21 % at code 15 over the 15 corners; the reference gives least
at ss/125 and most at ff/−40, the way the gain needs it. Row
starve_monotonic (≥ 1 %): met at the 6 CI columns and the 15 corners.

## The code table (target 7.6, the table's)

| corner | code | gain | error |
|---|---|---|---|
| tt/−40, tt/27, tt/125 | 5, 9, 15 | 7.61, 7.62, 7.63 | +0.2, +0.3, +0.4 % |
| ff/−40, ff/27, ff/125 | 7, 9, 14 | 7.66, 7.54, 7.61 | +0.8, −0.8, +0.1 % |
| ss/−40, ss/27, ss/125 | 0, 5, 14 | 7.83, 7.55, 7.56 | +3.1, −0.6, −0.5 % |
| sf/−40, sf/27, sf/125 | 4, 9, 15 | 7.52, 7.65, 7.48 | −1.1, +0.7, −1.5 % |
| fs/−40, fs/27, fs/125 | 5, 9, 14 | 7.60, 7.66, 7.61 | −0.0, +0.8, +0.1 % |
| tt/27 cap_bcs, cap_wcs | 10, 8 | 7.70, 7.54 | +1.4, −0.8 % |

Every code clean at every corner (none reported unclean). The row
gain_trim, from the main benches at each corner's code: −1.55 … +3.09 %
(full form), +0.31 / +0.81 / −0.40 % at tt/27, ff/−40, ss/125 (short form).
The ends of the DAC are used: ss/−40 takes code 0 and tt/125, sf/125 take
code 15. At 1.08 V with the 1.2 V code the gain is +7.7 % (tt/27) and
+8.4 % (ff/−40) off the target: printed, not held.

## Offset and current at the chosen codes

| | tt/27 | ff/−40 | ss/125 |
|---|---|---|---|
| offset RMS, short form (32/16/16 seeds) | 2.39 ps | 2.29 ps | 3.84 ps |
| offset RMS, full form (120/60/60 seeds) | 2.46 ps | 1.89 ps | 3.15 ps (σ 3.17, 95 %: 2.69–3.87) |
| current at 50 MHz edge pairs | 242 µA | 254 µA | 241 µA |

The bias's static current is most of the added 180 µA (the rppd carries
I_ref, 0.1–0.2 mA by code). At ss/125 (code 14, 24 seeds, mismatch on one
group at a time) the starved stage gives 0.70 ps, the first chain inverter
1.53, the NANDs 2.27, the input and T_off path 2.33, the rest 0.68, the
bias 0.02 (3.42 all at once).

## Independent readings of the new figures (CI run)

| figure | reported | independent | difference | tolerance |
|---|---|---|---|---|
| starve current pre tt_27, codes 0 / 1 / 2 / 8 / 15 | 428.1 / 361.5 / 309.2 / 163.7 / 108.7 µA | same to 0.001 µA | 0.00 % | 0.5 % |
| starve current post tt_27, codes 0 / 8 / 15 | 427.4 / 162.5 / 107.8 µA | same | 0.00 % | 0.5 % |
| gain at code 9 (tt_27's) | 7.624 | 7.643 | −0.25 % | 3 % |
| trim sweep gain at code 0 / 15, tt_27 | 6.198 / 9.051 | 6.215 / 9.083 | −0.27 / −0.36 % | 3 % |
| hand t_d_ps ss_125 (code 14) | 2072.9 | 2082.2 | −0.45 % | 5 % |

The .op deck and the transient deck are the test's own: the code pins
tied by the test (D0 the least significant bit), PULSE inputs, .meas of
the output edges. Codes 1 and 8 differ by bit order alone (361 against
164 µA); code 9 read in reverse is code 9 (a palindrome), so the test
also reads codes 0 and 15: 6.2 against 9.1, the sense of the trim.
The hand analysis reads T_d now between 2 and 10 MHz: the starved stage
puts a pole near 100 MHz at ss/125 (its A_c at the balance is 226), where
20–100 MHz read 1422 ps against 2073. Where A_c exceeds 20 the paper's
relation is printed, not held (tests/test_flow.py).

## CI time (2 cores, `taskset -c 0,1`, fresh clone, empty HOME)

`make test`: 2434 s (545 tests) alone on the host, against 2092 s before
(490 tests): ratio 1.16; 2758 s in a first run with the full form on the
other six cores. The short-form build: 1709 s on 2 workers, 227 ngspice
runs, 2266 CPU s (before: about 1400 s, 170 runs). Where it went: the trim
sweep (48 decks), the trimmed core's benches (its bias in every deck), the
trim block's sign-off and benches, the starved-inverter grid. The full
form (`make`): 2157 s on 6 workers, 1229 ngspice runs, 11271 CPU s.
