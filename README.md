# Egtam — edge-gain time amplifier macro

Egtam is an open Python compiler that builds a test tile on the IHP SG13G2 open
PDK around one circuit: the SR-latch time amplifier (TA) with an inverter delay
chain inside each latch loop (the paper "High Gain and Wide Range Time
Amplifier Using Inverter Delay Chain in SR Latches", section 2, Design).
The paper's small-signal gain is A_T = 2C/(T_off·gm) + 2·T_d/T_off. The core runs
on sg13_lv devices at 1.2 V with cap_cmim loads.

From a tile description (TOML) that names its blocks, it writes each block's
ngspice netlist and KLayout LVS netlist from one object model, draws its
layouts from our own leaf cells (inverter, NAND2, Seitz filter half, cmim unit,
current-starved inverter, DAC unit, rppd resistor) with klayout.db and the kit's SG13_dev PCells, signs off every cell of it alone
with the kit's own DRC and LVS decks and Magic R+C extraction, then simulates
it before and after extraction (the core: centring T_off on the extracted
latch), and holds every figure against the specification table. The default
tile has seven blocks: the TA core, the starve trim's bias, and five leaf
cells each alone at a grid of its sizes (below, "Blocks"). The counts of
blocks and cells in this README are the build's: tests/test_readme.py holds
each one against the build.

## Two commands

```
make          # build the default tile (designs/core.toml) into build/egtam_core/, full form,
              # and write its characterisation report in reports/core/, every figure
              # of it read back against the build (tests/report_check.py)
make test     # the tests: what CI (.ci/run) runs; writes the session's checks
              # report (reports/core/checks.md: each figure against its independent
              # reading, the planted faults' verdicts), its head naming the commit
```

`make` fails, plants no fault and writes no report when the build it asked
for did not finish (a refused description, a failed sign-off, a crash, no
kit): the build folder may still hold an earlier build, and that one is never
planted or reported in the new one's name. `python3 -m egtam build` exits 0
when the build finished and its spec check lists nothing, 4 when it finished
and the check lists problems (alone, the planted faults not yet run are among
them: `make` plants them next), 1 when a sign-off failed or it crashed, 2 on
a refused description and 3 without the kit.

Every report under `reports/` names at its head the commit, the command and
the design its figures belong to (tests/test_reports.py holds it); the two
commands above rewrite characterisation.md and checks.md, each stamped with
the commit the build recorded.

Both first install the pinned Python packages of `requirements.txt`. They need
the kit under `$PDK_ROOT/ihp-sg13g2` and ngspice 45, KLayout 0.30 and Magic 8.3
on PATH (`$PYTHON_EXE` for the kit's run_drc.py/run_lvs.py, else python3).
A missing kit or tool fails with a message naming `nokit`.

`make test` runs the short form: every block of the default tile drawn and
signed off first (32 cells of 7 blocks: the core and its seven leaf cells,
the trim's bias and its two leaf cells, and the 21 points of the leaf-cell
grids), then typical and the two extreme corners (tt/27 °C
cap_typ, ff/−40 °C cap_bcs, ss/125 °C cap_wcs) before and after extraction, a
fixed-seed Monte Carlo at all three (32/16/16 seeds pre-layout, 8 at tt post),
the chain bypassed at the three corners, the planted faults (below),
every gate's just-inside and just-past cases, each reported figure against
an independent reading (below, "Gates and cross-checks"), and prints the
gain table, the specification table and the whole unmet list (below, "The
whole distance").

### The planted faults

A planted fault is a patch under `tests/faults/`, never a switch of the
compiler: `tests/plant.py BUILD` applies each one to a copy of the project
of its own (`BUILD/faults/<fault>/project/`), then checks the copy as the
flow checks the design (a layout fault's cell drawn by the copy with every
view LVS holds: a copy without one is refused before LVS, so that no fault
is caught by a missing file), and writes the verdicts into the build folder
(`BUILD/faults.json`), where the spec check reads them. Each patch's first
line says it is a deliberate test bug, the next ones what it breaks and its
keys (the cells it is drawn in and the check that must catch it, or the
row its own figure must miss and where it is measured). CI runs the whole
fixed list on every build (`make test`: tests/test_faults.py; `make`: after
the full form):

| patch | what it does to the copy | must be caught by |
|---|---|---|
| `ta_core_nand_double` | latch NAND 1a twice as wide, n and p (the specification's) | the offset row: its own RMS at tt/27 over 4 ps, on the design's own seeds there (the form's: 32 short, 120 full) at tt's trim code |
| `ta_core_cut` | the in-loop chain cut to its first stage (the specification's) | the gain row: its own gain at tt/27 under 4 (the form's sweep), or its transfer failed |
| `ta_core_narrow` | two devices drawn 0.10 µm wide, under the kit's 0.15 µm (the specification's) | DRC: exactly Act.a 2 |
| `ta_core_spacing` | one Metal3 track pulled to 0.09 µm of the one above | DRC: exactly M3.b 1 |
| `missize` | one device a grid step off its schematic in every block: the core's latch NAND 1a nMOS 5 nm wider, the trim's top DAC unit likewise, every leaf-cell grid point (its middle one checked) with an nMOS finger 5 nm wider or a cmim unit 5 nm longer | LVS, in each of the seven blocks |
| `ta_core_cmim_area` | one load cmim of the core 5 nm longer on one side | LVS |
| `ta_core_extra` | one cmim unit the schematic lacks, on q1b | LVS |
| `ta_core_open` | NAND 1a's feedback stub left out | LVS |
| `ta_core_short` | a Metal3 bridge between two tracks of two nets | LVS |
| `ta_core_renamed` | the control of missize and cmim_area: the same twins, drawn unchanged | LVS must match |

A fault is caught only by its own figure or its own check: a circuit fault
whose figure meets its row is not caught, whatever the design's own columns
read (`spec.fault_verdict`). Its figure is taken as the row takes the
design's: in the build's form, at the corner's trim code, and a Monte Carlo
on the same seeds as the design's own column there (the count is read from
the build's pre-layout results: 32 at tt/27 in the short form, 120 in the
full one). The verdict must follow the fault, not the seed draw: the
fault-free design on the fault's own seeds must meet the row with the whole
95 % interval of its figure, or that column is undecided, which is never
caught and is printed as such. The interval is the sampling spread of the
figure (egtam.bench.stats; for the RMS of n seeds, chi-square on n degrees
of freedom, the one the table's offset row is confirmed with): up to 1.92
times the figure at 8 seeds, 1.32 at 32, 1.15 at 120. While it reaches past
the limit, the fault-free design alone could read past it on another draw,
so a fault's figure past the limit, or inside it, does not say what the
fault did. The case c-fault-too-small gives the figures (the short-form
build at commit 5bc5321): on seeds 1-8, the ones the doubled NAND once ran
alone, the design reads 3.75 ps (up to 7.19), and a NAND 1.02 times as wide
read 4.54 ps and was judged caught; on the column's 32 seeds the design
reads 2.39 ps (up to 3.16) and that copy 3.31 ps: not caught. A sweep's
figure has no sampling: the design's own figure there must meet the row.

`tests/plant.py` judges that case's patch too (`INSIDE`: the fault judge's
case just inside its limit, `tests/fixtures/c-fault-too-small/`, the shared
case held identical), on a copy of its own beside the fixed list, and
writes its record into `faults.json`: it must read not caught (undecided or
caught fails the spec check and tests/test_faults.py) while the doubled
NAND's reads caught. `python3 -m egtam build` alone prints the
faults as not run (no `faults.json` yet), which the spec check counts as
unmet (exit 4); `make` runs the faults on that finished build and reports again.

`make` runs the full form and writes `reports/core/characterisation.md` with
its plots (`python3 -m egtam report build/egtam_core --write reports/core`
rewrites it from a finished build): T_in over ±60 ps in 5 ps steps (and
±2.5) at all 15 corners tt/ff/ss/sf/fs × −40/27/125 °C (ff with cap_bcs, ss
with cap_wcs, tt/sf/fs with cap_typ) and at tt/27 °C with cap_bcs and cap_wcs;
each latch read out to ±200 ps; the chain bypassed, and the current,
at each of those 17; VDD −10/−5/+5/+10 % at tt/27 and ff/−40 (sweep and
current); the three CI corners post-layout; Monte Carlo 120 / 60 / 60 seeds
at tt/27, ff/−40, ss/125 pre-layout and 32 at tt post-layout, with the offset
budget at tt (40 seeds each with mismatch on the chain, the NANDs, the input
and T_off path, the rest); the hand analysis and the large-signal model at
every corner. The specification check then holds each row at its `at_full`
columns as well (spec/table.toml). A progress line is printed at each quarter
of every batch of decks, and at the end the wall time, the ngspice runs,
their CPU seconds (wait4 of each run) and the parallel efficiency
(CPU / (wall × workers)).

## The whole distance: scope, unmet list and release

`spec/scope.toml` names, one entry each, everything the specification asks
for: its six binding rows, its seven leaf cells, its blocks (TA core, the
4-bit starve trim, the binary cmim bank, the stimulus, the pad, the rail
clamp, the analog mux, the level shifters, the padded tile), the benches of
release 0.2, the views and documents (LEF, Verilog-A model, datasheet,
measurement plan), the four stretch rows, the planted faults (the
specification's five and CI's four) and the two "Next" items. Each entry
names its block and the one kind of proof that makes it built, and that
proof is read from the build folder (`egtam/scope.py`), never set by hand:

| proof | built when the build's results show |
|---|---|
| `row` | the row of spec/table.toml met at every column of the form |
| `leaf` | every cell of that kind the build drew, in any block (the core's own and the leaf-cell grids), signed off alone: DRC 0 with antenna rules, LVS match with sizes, Magic R+C extraction with R and C that matches the schematic and holds each net's capacitance within 1 % of a C-only extraction (`egtam/signoff/cells.py`) |
| `signoff` | the block signed off whole by the same three terms |
| `bench` | a result of that bench at each column of its `at` |
| `view` | the file in the build folder, written and checked |
| `measure` | a stretch figure at each column of its `at` (printed; it gates nothing) |
| `layout_fault` / `spec_fault` | the patch of `tests/faults/` of that name, applied to a copy by `tests/plant.py`, caught by DRC or LVS, or by its spec row (the build folder's `faults.json`) |

`egtam report BUILD` (and CI, at the end of `make test`) prints the whole
unmet list: every row not met and every entry not proven, with its block and
the reason ("not built" for what does not exist yet). `spec/unmet.txt`
holds the same ids, and the spec check fails when the file and the build
disagree in either direction. A block whose sign-off failed has no row met:
the report names the rule and its count (for example `DRC:
topmetal1_pin_Offgrid: 2`) and exits 1. The table's limits are the
specification's figures, held to its lines (`spec.eased_misses`): a limit
looser than its figure by any amount fails; a tighter one is allowed.
`spec/RELEASED` may exist only while the unmet list is empty, or holds only
rows that `spec/out_of_reach.toml` shows out of reach: the analysis that
shows why and three recorded attempts, each with its date, what was tried
and the best figure.

## Blocks

A tile description names its blocks (`[tile] blocks`, default `["ta_core"]`);
each is one module of `egtam/blocks/`, and only its sections of the
description are allowed. The flow, the sign-off, the
spec check, the unmet list, the report and the CLI read a block through these
names alone (`egtam/blocks/__init__.py` says each in a line):

| a block module gives | what it is |
|---|---|
| `SECTIONS`, `cross_check(d, faults)` | its sections of the description and the rules between their fields (field, value, rule) |
| `cells(desc)` | its Subckts: its own cell first, then any it signs off alone (the core: its seven leaf cells); every cell of a block is drawn on the row template of all its MOS cells |
| `draw(layout, desc, name)` | one cell drawn from placed leaf cells (inside KLayout) |
| `benches(desc, signed, folder, workers, short, step, resign)` | its benches, once every block is signed off (`resign` redraws and signs off its own cell: the core's centring) |
| `measurements(results)`, `summary(desc, results)`, `report_lines(block_summary)` | the figures of the spec rows it owns (rows name their block), what it adds to summary.json, and what `egtam report` prints of it |

A new block is a new module giving these, its rows in `spec/table.toml`
and its entry in `spec/scope.toml`: nothing else changes.

```
python3 -m egtam build DESC [--block NAME] [--full]   # sign-off of every block (or NAME), then benches, spec
python3 -m egtam layout DESC [--block NAME]           # drawing and sign-off only
```

Every block is drawn and signed off before any bench runs: each block's
cells by one KLayout run (each cell in a layout of its own, so its bytes do
not depend on the others), then each cell's DRC (with the antenna rules),
LVS (with sizes, and the ports in the drawn order) and R+C extraction, all
blocks' runs on one pool of workers, longest first. The first run that
fails (a DRC rule, an LVS mismatch, an extraction short of R, C or a
device) stops the build: that
cell is judged at once, the runs not yet started are cancelled (a cell
left without its runs reads "not run", never signed off), and the build
exits 1 naming the block, the cell and the verdict (the rule and its
count, the LVS difference, or why it could not be drawn, for example
`block ta_core, cmim_eight_75: layout: RuntimeError: cmim units of several
sizes (2459.2 um) do not fit over the 98.8 um row`), with no traceback. A build is made in `<out>.partial/` and
renamed to `<out>/` only when it finished; a failed one is kept whole as
`<out>.failed/` (its summary.json says why, and `egtam report` reads it),
or removed when nothing of it was signed off. A failed build leaves an
earlier finished one in `<out>/` as it was, which is why `make` stops at
the build's own status (above, "Two commands").

Where a build puts each block (`build/<tile>/` unless `--out`):

| path | what |
|---|---|
| `<tile>.toml` | the description as finally drawn (the core's centred T_off knob) |
| `<block>/layout/<cell>.gds`, `.cdl`, `.spice`, `.layout.json` | each cell of the block, its netlists and its placement report (with the cell's pins in the order of the Subckt drawn, which LVS holds the netlists' `.subckt` line to) |
| `<block>/layout/<cell>/drc/`, `lvs/`, `pex/` | its DRC reports, LVS run and R+C extraction (`pex/<cell>_pex.spice`) |
| `ta_core/layout_centred<k>/` | the core redrawn by the centring, laid out alike (`layout_dir` in summary.json names the final one) |
| `ta_core/bench_pre/`, `ta_core/<layout_dir>/bench_post/`, `ta_core/netlists/`, `ta_core/knob/` | the core's benches, its circuit variants, the centring's sensitivity |
| `ta_core/trim_sweep/`, `ta_core/bench_pre/code<k>/`, `ta_core/bench_pre/netlists/` | the trim sweep (every code at every corner of the form, its plot), the trimmed core's benches at each corner's code, and its netlists at those codes (an untrimmed core's are in `ta_core/netlists/`) |
| `trim/pre/`, `trim/post/`, `trim/res_*/` | the starve current per code of the bias, schematic and extracted, and at the rppd's corners |
| `faults/<fault>/`, `faults.json` | each planted fault's patched copy of the project and its checks, and their verdicts (written by `tests/plant.py`) |
| `summary.json`, `measurements.json`, `spec_table.md` | the commit and the description it was built from, sign-off per block and cell, figures per row, the spec table and unmet list per block |

### The leaf cells alone, at a grid of their sizes

Each leaf cell kind is a block of its own (`egtam/blocks/inverter.py`,
`nand2.py`, `seitz.py`, `cmim.py`, `starved_inverter.py`, sharing `leaf.py`), drawn at the smallest
size the description allows, a middle size and the largest, and signed off
alone in every build. The grid is read off the description's bounds, so it
follows them:

| block | grid points (um) | fingers per device |
|---|---|---|
| inverter | W 0.15/0.15 L 0.13; 2/4 L 0.5; 10/10 L 2 | 1, 4, 10 |
| nand2 | equal lengths: W 0.15/0.15 L 0.13; 2/4 L 0.5; 10/10 L 2; unequal (a long nMOS, a short pMOS, as the core's latch): 0.15/0.15 L 2/0.13; 2/4 L 0.5/0.13; 10/10 L 2/0.13 | 1, 4, 10 |
| seitz | W 0.15/0.15 L 0.13; 2/4 L 0.5; 10/10 L 2 (its pMOS source strips joined by a bus) | 1, 4, 10 |
| cmim | 1.14 x 1.145 (Mim.a each side, Mim.f on the area); 10 x 10; 75 x 75 | 1 |
| starved_inverter | W 0.15/0.15 L 0.13; 2/4 L 0.5; 10/10 L 2 (the starve nMOS as wide as the input nMOS); the DAC unit (its nMOS pair alone) at 0.15 L 0.13 | 1, 4, 10; 1 |

Every grid point is DRC 0 with the antenna rules, LVS match with sizes and
extracted with R and C (the grid and its verdicts print with `egtam report`
and in the characterisation report). The planted fault `missize` draws,
in a copy of the project, each grid point with one device a grid step off
(the rightmost nMOS finger 5 nm wider; a cmim unit 5 nm longer on one
side), and LVS must refuse the middle point of each block. The smallest Seitz half first failed M1.d: its lone source strip
on a 0.15 um pMOS was short of Metal1 area, so such a pin landing now grows
upwards (cells/assembly.py); no cell of the core changed.

## The design (designs/core.toml)

One-sided, mirrored in-loop chain, as the kit notes ("The in-loop chain") found it works:
in latch 1 a chain of two plain inverters runs only from q1a (the output the
early input A sets) to NAND 1b's feedback input; the other cross path is a
wire. Latch 2 is the mirror image. A chain in both cross paths rings in common
mode (NAND + two inverters is a three-stage ring). The gain does not come from
the paper's small-signal regeneration: the losing NAND integrates open-loop
until the chain fires, so each latch's decision delay d(h) falls with a slope
of about 3 ps per ps of head start h, and the amplifier's gain is 1 + 2 s.
That holds on a plateau of h between a tie point (the early input loses) and a
cliff (the chain fired before the later input arrived). The paper's law is
printed beside every measurement.

T_off is a replica of the latch's own timing, not a plain inverter chain: a
NAND2 like the latch's, its feedback input tied high, ramping a cmim of its own
(`t_off_chain.ramp_cap`, the centring knob), then one inverter like the chain's.
It tracks the plateau over PVT (pre-layout: T_off 199 / 140 / 303 ps at
tt / ff−40 / ss125 against plateau centres near 240 / 150 / 355 ps).

Sizes were set against the offset row: a Monte Carlo with mismatch on one
device group at a time put the input buffer first (4.0 ps σ at 1/2 µm), then
the chain (1.7), the NANDs (1.3) and the T_off path (1.0); the buffer went to
4/8 µm, the chain and replica inverters to 2.4/3.6 µm, the Seitz filter and
output stage to 1/2 µm. Figures, corner by corner, are in `reports/core/`.

## The trim (designs/core.toml `[trim]`, block trim)

Untrimmed, the gain spans 4.88 (ff/125) to 9.16 (ss/−40) over the 15
corners, led by temperature; the specification holds it within ±10 % of
one target after trim. The trim starves the chain's last stage (4 bits):

- **Where.** In each latch the chain's last inverter, the one that pulls
  the loser's NAND feedback input low, is a current-starved inverter
  (`egtam/cells/starved_inv.py`): its input nMOS sits on a starve nMOS
  whose gate is the bias net VBN, so that edge follows the starve current
  and the reset edge (the pMOS) does not. Its narrow pMOS (0.9 µm) loads the
  first stage little, so at code 0 the chain is fast enough for ss/−40,
  the corner with the most gain. Starving this edge moves the gain from
  6.2 (code 0) to 9.05 (code 15) at tt/27 with every code clean at all 15
  corners; starving the first stage's pull-up instead moved it too little
  (ss/−40 stayed near 9 at full current while ff/125 could not pass 7.6
  before its transfer turned unclean), and the kit notes found that
  starving both edges lost range at ff/−40. The starve device is 0.52 µm
  long (the input device 0.13 µm): with it the starved stage adds 0.7 ps
  of offset σ at ss/125 (24 seeds, mismatch on it alone), against 2.3 for
  the NANDs and 2.3 for the input and T_off path.
- **The bias** (`egtam/blocks/trim.py`, signed off alone): an rppd resistor
  from VDD into VBN, and on VBN the DAC's units to VSS, each the starved
  stage's own nMOS pair (a diode under a switch). One base unit is always
  on; code bit k switches 2^k more. The starve device mirrors the units,
  so its current falls as about 1/(1 + code): the gain follows about 1/I,
  so equal gain steps need current steps that shrink with the current
  (from 428 µA at code 0 to 109 µA at code 15 at tt/27, the starve
  device's drain at mid-supply). The diode units are as long as the
  starve device, so the ratio holds over the corners. Code pins D0 (least significant) to D3
  are static pins; no ideal element: kit rppd and MOS only. Its rows
  (block trim): the starve current falls at every code step, at every
  corner; its spread over the corners is printed per code (98 % at code 0,
  18 % at code 15 over the CI corners): the reference gives least at
  ss/125 and most at ff/−40, the way the gain needs it.
- **The code table** (`egtam/trimcode.py`): for each corner, the code
  whose gain is nearest the target 7.6 (spec/table.toml, row gain_trim,
  `target`, chosen once), among the codes whose transfer is clean
  (monotonic, one edge per event, no ring) and whose error stays within
  10 % out to ±25 ps; a code unclean at any corner swept is printed and
  never picked anywhere. The trim sweep (`egtam/bench/trimsweep.py`, seven
  T_in points per code and corner: its gain is read like the main sweep's,
  from the points within ±10 ps) runs every code at the three CI corners
  in CI and at all 17 corners in the full form; the plot of gain against
  code (one panel per temperature) is `ta_core/trim_sweep/trim_sweep.png`
  in the build and in the characterisation report. Each corner's benches
  then run at its own code (`ta_core/bench_pre/code<k>/`; a supply corner
  at its base corner's code), and the row gain_trim is their gain against
  the target.
- **On the bench.** The code follows the chip and its temperature, so it
  is found on each chip at the temperature it works at. Until the on-tile
  stimulus lands: drive A and B from a two-channel pulse generator with
  a programmable skew (50 MHz edge pairs), take T_in = −10, −5, 0, +5 and
  +10 ps by that skew, read T_out = t(OUTB) − t(OUTA) with a time-interval
  counter (the off-chip timing-interval method), and fit the slope; step
  the code from 0 upwards (the gain rises with the code) and keep the one
  whose slope is nearest the target. The on-tile tapped delay line will
  make the T_in steps itself.
- **Not yet laid out.** The core is laid out as in release 0.1 (no starved
  stage, no bias): the layout, its sign-off, the planted layout faults and its
  extracted benches stay those of that core, printed as `_untrimmed`
  columns beside the rows. The trimmed core's post-layout columns and its
  area stand in the unmet list as "trimmed core not laid out": the trim
  row among them, since like every row it is held after extraction at the
  CI corners (a test holds each row measured before extraction to its
  post-layout columns wherever the post-layout benches measure it).

## Benches

Each deck is a train of edge pairs, 6 ns apart, inputs high for 3 ns: the
slowest decision (about 1.9 ns at ss/125 next to the tie point) is over and the
latch is reset (a NAND pull-up of 110 fF at ss/125 takes about 2 ns) before the
next pair. The first event of each deck is a warm-up whose figures are dropped,
and the deck holding T_in = 0 repeats it last: the difference is printed and
tested (< 0.05 ps; with 1.5 ns halves it was ±1 ps at ss/125). The sweep runs
T_in over ±60 ps, and ±80…±160 ps beyond it, where each latch alone is read
out to its tie point and its cliff. Maximum step 10 ps: T_out within 0.1–0.35 %
of a 2 ps run at tt, ff/−40 and ss/125, at 3.4× its speed; the Monte Carlo,
which only looks for a zero, runs at 20 ps (offsets of 20 seeds within 0.03 ps
of a 5 ps run, 2.1× faster). Decks run one ngspice thread each, one process
per core, shared by the pre- and post-layout benches that run side by side.
The inputs and the output load swing to the corner's supply.

The range is where the secant gain error, about the transfer's own zero,
first reaches 10 % on either side (the smaller side counts): read on the
sweep and the wide points (±80…±140 ps, 20 ps apart), then in two passes
of four points inside each side's bracket, so that it lies within 0.8 ps of
the crossing. At ff/−40 the error jumps there (from 9 % to 15 % within
1 ps: the later latch's chain fires before its input arrives, the plateau's
cliff), so the range ends at the cliff. A range that reaches the last point
read is printed as "≥".

## Hand analysis and the large-signal model

`egtam/bench/hand.py` takes the paper's τ = C/gm + T_d from the operating
point of one latch half at its balance (gm of the NAND from its feedback
input, C at its output, the chain's small-signal gain and group delay) and
prints 2τ/T_off beside the measured gain. `analysis.fit_fixed_t_off` fits
T_out = τ·[ln(T_off+T_in) − ln(T_off−T_in)] to the sweep with the T_off
measured on the T_off path (with T_off free the fit is ill-conditioned on a
transfer this straight). The design works large-signal, so
`egtam/bench/largesignal.py` puts its own model into code: on one latch at
T_in = 0, the loser's fall slope k_f when the chain fires and its steepest
recovery slope k_r give gain = 1 + 2·k_f/k_r, valid between the tie point and
the cliff read off the latch's delay curve d(h). Both are reported at every
corner with their residuals; neither gates anything.

## Centring T_off after extraction

The replica path moves with wiring, and so does the plateau. T_off moves
2.5 / 1.6 / 4.2 ps per µm² of ramp cmim at tt/27, ff/−40, ss/125, which is
1.6 / 1.2 / 2.5 ps per fF of it at tt/27, ff/−40, ss/125 (the centring's
own sensitivity deck: the schematic with the ramp cmim 5.22 → 5.95 µm, 30 %
more area, in the short-form build of `make test` at commit 5bc5321; per
fF through the kit's cmim model at each corner's cap corner, 1.51 / 1.36 /
1.66 fF per µm² of that step). The build records these per corner
(`t_off_ps_per_um2` of each centring step in summary.json) and
tests/test_centre.py holds the figures here within 20 % of them (case
c-ramp-sensitivity). The 20 ps per fF this paragraph gave before was the
kit notes' figure for an earlier, one-sided design with lumped C on each
node of its replica path, not a reading of this design. After extraction the flow reads d(h) off both latches of
the extracted core at each CI corner (latch 1 sees h = T_off + T_in, latch 2
h = T_off − T_in), predicts the range for any T_off from
T_out = T_in + d(T_off − T_in) − d(T_off + T_in), and sets the ramp cmim so that
the worst corner's predicted range is widest (`egtam/centre.py`). T_off per µm²
of ramp cmim is measured per corner on the schematic. When the move is more
than 5 ps at tt the layout is redrawn, signed off and measured again (twice at
most); the build's own description (`build/<tile>/<tile>.toml`) records the
knob it was drawn with. The committed knob (5.22 µm) is the one the flow chose,
so CI measures it and moves nothing.

## Gates and cross-checks

Every gate has a case just inside its limit that must pass and one just past
it that must fail, on each side and kind of limit:

| gate | just inside passes | just past fails | test |
|---|---|---|---|
| spec row `min` / `max` / `max_abs` (every row of spec/table.toml) | at the limit (and −limit) at every column | each column in turn (every corner, pre and post, short and full form) at limit·(1∓1e-3), both signs for `max_abs`, not measured, NaN, the others at the limit: the row misses naming that column alone | tests/test_spec.py |
| unmet list | a listed miss before a release | an unlisted miss; a listed row now met; any miss after a release; a release with rows listed | tests/test_spec.py, tests/test_scope.py |
| the table against the specification (spec.eased_misses) | each limit at the specification's figure, or tighter (one part in a thousand, and 2×) | one part in a thousand looser on each kind (a `min` below, a `max` or `max_abs` above); the wrong kind of limit or unit; the figure not printed beside it; a specification row no row holds; a revision reason (an unknown key) | tests/test_spec.py |
| every row after extraction (the specification: each layout meets its figures after parasitic extraction) | each row held at a corner before extraction holds the same corner's post-layout column wherever the post-layout benches measure it (the sweeps and the current at the three CI corners, the Monte Carlo at tt) | a row with its pre-layout columns alone (the trim row as it stood before this test) | tests/test_spec.py |
| scope list against the specification (scope.spec_misses) | every item of its lists (binding rows, leaf cells, blocks, views, benches, stretch rows, planted faults, Next) has an entry in its words | the list with any one entry dropped; an entry in words the specification does not hold | tests/test_scope.py |
| unmet list against the build | the file's ids are the build's | one entry unlisted; one listed that the build proves; a block not signed off (every row of it unmet, the rule and count printed, exit 1) | tests/test_scope.py, tests/test_flow.py |
| release | an empty list; rows marked out of reach with analysis and three dated attempts | any other entry at a release; two attempts; an attempt without a date; an analysis a character short; no best figure; a scope entry marked | tests/test_scope.py |
| worst column of a row | the smallest of a `min` row, the largest of a `max` row, the largest magnitude of `max_abs` (against numpy), the values rising and falling along the columns | a miss at any column is the worst | tests/test_spec.py, tests/test_crosscheck.py |
| the planted faults (`tests/plant.py`: each patch of `tests/faults/` applied to a copy) | the whole fixed list, every fault caught by the check its patch names and the control passed; the case c-fault-too-small (latch NAND 1a 1.02 times as wide) not caught beside the doubled NAND caught; a patch head read in full | a patch whose first line does not say it is a deliberate test bug, a key missing, out of place or garbled, a patch that does not apply: refused, named; a layout fault's copy drawn without a view LVS holds (its `.cdl`, `.spice` or pin record): refused before LVS, the file named; an LVS fault's target with a port-order difference (caught by a view, not by the layout); a fault not caught or a control refused, the case c-fault-too-small caught or undecided: a spec check problem, named; a fault's record missing, not run, or caught by another kind of check: its scope entry unproven; the product holding a fault switch (its names, a `variant` in a block's draw) | tests/test_faults.py, tests/test_scope.py |
| a planted circuit fault against its row (`spec.fault_verdict`, fed by `tests/plant.py` the fault's figure on the design's own seeds and the design's figure there with its 95 % interval) | its own figure at the limit at every column it was measured at, the design's interval on those seeds at the limit at both ends, whatever the design's own columns of the table read (missing or failing); a decided miss at one column beside an undecided one: caught | its own figure one part in a thousand past the limit (each side, and NaN: its transfer failed) at one column, the others at the limit: caught; no figure of its own at a column of the row (none, None, another column): not caught, said; the design's interval one part in a thousand past the limit at that column (each side), or missing, None, NaN, empty, another column's: undecided, never caught, said, the fault's figure past or inside; the case c-fault-judge (the design's figure over the short form's 32 seeds, and 3.996 ps / gain 4.004: not caught; 4.004 ps / 3.996: caught); the judge of tests/plant.py on the case c-fault-too-small's offsets (seeds 1-8 as the case gives them, 24 more drawn to the column's 2.39 ps): over seeds 1-8 (the design 3.75 ps, up to 7.19) 4.54 ps and 42.6 ps both undecided; over 32 (up to 3.16) 3.31 and 3.996 ps not caught, 4.004 and 42.6 ps caught; a seed the design never ran: undecided; a lost seed: no figure; the build's own seed count run (32 short, 120 full), and none: no verdict | tests/test_spec.py, tests/test_faults.py |
| DRC (kit deck, full: main tables, the maximal deck and the antenna rules, `--antenna --no_density`) | every cell of every block (the core, its leaf cells, every grid point): 0 | one Metal1 bar 5 nm under M1.a: exactly 1 (M1.a); a TopMetal2 plate of twice the Ant.b area on one inverter input: exactly Ant.b_TopMetal2 4 (one per gate); the spacing fault: exactly M3.b 1; two narrowed devices: Act.a 2 (the planted faults) | tests/test_signoff_gates.py, tests/test_faults.py |
| DRC verdict over its rules and reports (`drc.verdict`) | a report with no item | one item of one rule, named, also in the antenna part alone with main clean; an exit code that disagrees with the counts; a report without the antenna rules, truncated, or missing | tests/test_verdicts.py |
| LVS (kit deck, deep): the log's verdict, the device count and the port order (the top cell's `.subckt` line in the CDL, and in the ngspice netlist beside the layout, lists the pins the drawing recorded, in the order of the Subckt drawn; the kit's deck matches top-level pins by name and never compares their order; the drawing writes the ngspice netlist with every cell, and one missing fails, naming it) | the core; every leaf cell and every grid point; the core with NAND 1a and one cmim on renamed twins (the control `ta_core_renamed`); each block's own cell against an unchanged copy of the CDL the build wrote | the planted faults: one nMOS finger 5 nm wider (4.005 µm) in the core and in the trim's bias; one cmim unit 5 nm longer; one cmim unit more; a wire opened; two tracks shorted; the core with its devices removed (Activ, GatPoly, MIM deleted: every model at 0 devices); in each leaf-cell block, the middle grid point with one device a grid step wider (a cmim: longer); in every block of the default tile, a copy of its own cell's CDL with one device's W 1 nm wider (the deck's own log refuses it: the deck sets no tolerance on MOS or cmim sizes, and KLayout's default is a relative 1e-6) and one with the first two ports of its `.subckt` line swapped (the port-order term alone refuses it, naming the swap); the shared case c-lvs-port-order rebuilt from the build's CDL (A/B and OUTA/OUTB on the core, D0/D3 on the starve bias: the trim code's bits reversed); the shared case c-lvs-missing-view (its copy held identical): the build's core copied without its ngspice netlist, through `python3 -m egtam.signoff.lvs` (exit 1, that view named, the log and the counts passing), then the same run with the netlist's first two ports swapped (the swap named) and unchanged (match); every cell of the build, its own LVS run judged again on a copy without its ngspice netlist (that view named) | tests/test_signoff_gates.py, tests/test_faults.py, tests/test_leaves.py |
| LVS verdict terms (`lvs.verdict`) | log match and equal totals; a pMOS drawn as eight fingers; the core's ports in the recorded order (also in lower case) | one NAND pMOS 5 nm narrower (only that model and L named); one instance missing; a cmim missing or 5 nm longer; log mismatch with equal counts; no verdict; an empty or missing extracted netlist; totals 1.1e-6 apart (0.9e-6 passes); the port-order term, each failing with the cell and both orders named: each of the 15 pairs of the core's ports swapped (named as a swap), a port missing, one extra, one repeated, a garbled name, a line without ports, no `.subckt` line of the top (or two), a pin record missing, not JSON, of another cell or without pins, the ngspice netlist's line swapped beside a right CDL, or the ngspice netlist missing or empty; the shared case's three netlists against the pins each block draws | tests/test_verdicts.py, tests/test_signoff_gates.py |
| block sign-off over its cells (`scope.block_misses`, `signoff.cells.signoff`) | every cell signed off; the default tile's 32 cells | one cell of several failing, each in turn: that cell alone named, the sign-off stopped, the cells after it "not run"; a term not run beside passing ones (never a pass); a block without cells; a description that cannot be laid out (exit 1, outputs kept as `<out>.failed`); a measure two blocks both give | tests/test_leaves.py, tests/test_blocks.py |
| `make` over its build's status (the Makefile, `egtam.cli`) | a finished build (exit 0, or 4: its spec check lists problems): the faults planted and the report written from it; make's status the last report's | a build that did not finish (exit 1, 2, 3, 5, 130, through the Makefile with a stand-in for Python): make fails with that status in its error line, plants nothing, reports nothing; the case c-make-failed-build (its shared copy held identical) on an earlier build folder: its refused description through the real Makefile (the earlier build and report unchanged), its failed sign-off at the build's failure path (exit 1, the earlier build unchanged, `<out>.failed` kept); a bench that crashes (Python's 1, never 4) | tests/test_make.py |
| cmim sizes (`description.cmim_faults`, one rule for the description and the centring) | 1.14 × 1.145, 1.635, 1.645, 2.395, 2.405, 5.22, 6.155, 8.5, 8.505, oblong units and 75 µm: every coordinate on the 5 nm grid and one DRC of all of them clean; a tile of 1.14 × 1.145 and 2.405 × 1.145 units clean | a side one grid step under Mim.a (1.135), off grid, over 75 µm; an area under Mim.f (1.14 × 1.14) | tests/test_cmim_grid.py, tests/test_description.py, tests/test_centre.py |
| each net's capacitance once (`checks.capacitance_misses`, a term of every cell's sign-off; the case c-extraction-total-c) | every net of every extracted cell of the build within 1 % of the C-only extraction of the same layout, read again by the test's own parser; a net 1 % × (1 − 1e-3) off on either side; the case's four nets at its C-only figures | one net 1 % × (1 + 1e-3) above or below, the others exact: that net alone named, on each side and for each net; a net one extraction lacks; one coupling capacitor of the core doubled (q1a–q1b: those two nets alone); Magic's own netlist of a hand-written cell (the coupling twice, a killed net's lost); a `.ext` or `.res.ext` missing, without scale line or substrate, a value garbled, a subnode of no net, a capacitor on a node the netlist lacks, no `.ends`, a capacitor line not read | tests/test_extraction_c.py |
| extraction (`checks.extraction_misses`) | every extracted netlist of the build | each term alone, named: no R; no C; one MOS fewer or more at the same gate width (two fingers merged, one split); one finger 5 nm wider or narrower; a cmim fewer or more; other settings; a MOS without `pre_layout=0`; no settings line | tests/test_flow.py |
| description bounds | each count and size at its bound | one grid step or one count past it; 51 fuzzed descriptions (seed fixed): each names its field and value, writes nothing | tests/test_description.py |
| kit and tools (`kit.check`) | the kit here | a kit folder named `nokit` with an empty libs.tech; each of ngspice, KLayout, Magic missing; a `$PYTHON_EXE` without klayout: exit 3, every missing part named, nothing written | tests/test_kit.py |
| the core's own gates (mirrored C, repeat, sweep span, offset, chain, gain readings, centring) | see egtam/checks.py | | tests/test_checks.py |
| mirrored-pair capacitance over the 12 routed pairs of the extracted core | each pair in turn exactly 0.1 fF from its mirror | each pair in turn 0.1 fF·(1+1e-3) above or below its mirror, or unseen, the others as extracted: that pair alone named | tests/test_flow.py |
| the range's side (`analysis.both_sides`, read by `analysis.fit` and `core._range_update`; `core.range_at_edge`) | two mirrored transfers, short side +50.9 ps and −50.9 ps, long side 100.4 ps (the case c-range-both-orders, its shared copy held identical): 50.9 ± 1 ps from both, the sides swapped; transfers flat past 30 ps on one side and 60 ps on the other, in both orders: the smaller side's 33.3 ps (the local gain's: 30 ps); the range at the sweep's edge read on the shorter side, either one | the larger side, or one side always, taken: one order misses | tests/test_range.py |
| the trim's picks (`trimcode.choose`) | the code nearest the target among the clean ones, below it and above it (target 7: 6.9 of 6.0, 6.9, 7.3, 7.9; 7.1 of 6.0, 6.7, 7.1, 7.9), so that the highest code not above the target, or the lowest not below, misses one; a range of exactly 25 ps | a code unclean at one corner of several (picked at none, reported); a range 0.001 ps short (not picked there, still picked elsewhere); no code left (said) | tests/test_trim.py |
| row starve_monotonic (each code's starve current ≥ 1 % below the one before) | a 1.05 % step | a flat step; a rising one; one corner's −0.5 % among the others' 5 % (that column named) | tests/test_trim.py |
| the characterisation report against its build (`tests/report_check.py`) | the CI build's report (tests/test_flow.py); a build with a supply corner and an offset budget added, as the full form has them; a figure within half a unit of its last digit (242.26 read as 242.3), a build value on the half unit read as Python prints it (242.25 as 242.2, 1650.5 as 1650), in any column order | in every table, in one row, each cell in turn one printed digit off (1651 for a build's 1650.5 CPU s: before, a value on the half unit let either neighbour pass) (a text cell garbled); each figure of each line one digit off; a table removed, an unknown one, a column renamed, a row short of a cell, a row missing, extra or twice, two corners' names swapped, two columns' cells swapped, the residual's low and high swapped, another commit; a build that cannot be read; the case c-report-vs-table (twice the current) | tests/test_report_check.py |
| the trim's description fields | the default's 4 bits | 7 and 0 bits; an rppd 0.495 µm wide or a segment 20.005 µm long; a DAC unit under the kit minimum; a trim without a chain; the trim's section without its block | tests/test_trim.py |

Each reported figure is compared with a second reading: a deck written by
`tests/xcheck.py` (PULSE sources, one event after one warm-up, ngspice
`.meas`), not the benches' PWL train and Python edge parser; or another
program. The figure compared is the one reported: for gain, range, current,
offset RMS and area the specification table's (the build's
measurements.json at that column: `<corner>_pre`, and the laid-out core's
post column), held also to be the bench result it came from, to the digit,
so that a slip between the benches and the table misses too. At the three
CI corners, pre- and post-layout unless said:

| figure | independent reading | tolerance |
|---|---|---|
| gain (the table's) | (T_out(+5 ps) − T_out(−5 ps)) / 10 ps | 3 % |
| T_out sign and edges | latch 1 decides for A (q1a falls), latch 2 for B (q2b falls), the losers stay above mid-supply, each output's decision follows its latch output, the outputs rest at the level the benches' decision edge leaves, T_out has T_in's sign; the benches' T_out at ±5 ps | 3 % |
| T_off | `.meas trig a0 targ a_d` (and b) | 1 % |
| τ of the log-law fit (pre) | τ from two points ±20 ps with the measured T_off | 10 % |
| hand analysis τ = C/gm + T_d (pre) | balance by `.op` of the closed loop (fb within 1 mV), gm by a ±1 mV DC step, C by a slow triangular ramp on q, T_d and A_c by the phase delay at 5 MHz (the hand analysis: the group delay over 2–10 MHz) | 3 % (T_d 5 %) |
| starve current per code (tt/27, the bias before and after extraction) | a `.op` deck of the test's own, the code pins tied by the test (D0 least significant), codes 0, 1, 2, 8, 15 | 0.5 % (codes 1 and 8, a bit order apart, differ by 55 %) |
| gain at tt/27's trim code | a transient deck of the test's own with the code tied by the test; also at the bit-reversed code (another gain, past the tolerance) and at codes 0 and 15 (the trim sweep's gains there, and the sense: 15 above 0 by 10 % at least) | 3 % |
| gain error after trim, the starve step and spread | recomputed from the gains and the table's target, and by numpy from the currents | 1e-12 |
| range (the table's) | the secant error at ±R about the deck's own gain and zero | 10 % ± 2 % on the limiting side, ≤ 12 % on the other; at a cliff (ff/−40: 9 % → 15 % within 1 ps), past 10 % at R + 2 ps |
| range of a lopsided core (one more cmim on q1a: sides 64 and 77 ps) | as above | as above |
| i_avg_ua (the table's) | the charge drawn over 4 (post: 2) whole periods at T_in = −10 ps, integrated | 3 % |
| offset (pre, the seed farthest from zero at each corner) | re-simulated 1 ps below and above its zero: T_out changes sign | — |
| offset σ, mean, RMS (RMS: the table's) | numpy over the seeds' offsets | 1e-9 |
| area (the table's) | gdstk's bounding box against KLayout's | 1e-6 |
| the same run twice | the tt/27 sweep decks run again; the layout, netlists and R+C extraction built twice | identical |

Mutations injected into the benches' own reading must make these fail, and
they do: OUTA and OUTB swapped (gain and T_out at +5 ps), the current scaled
by 2, the range taken as the larger side (on the lopsided core; on the mirrored
transfers of tests/test_range.py, in both orders, also one side always).

A planted slip between the benches and the table, the case
c-table-vs-reading (tests/fixtures/c-table-vs-reading, the same file as the
shared case of that name beside the repository, held identical by a test):
a patch that halves the pre-layout current `measurements()` hands the table,
the benches untouched, is applied to a copy of the project's tracked files.
The copy's own code, fed the results the build saved (the benches'
results.json, the trim and the area from summary.json), gives a table whose
current the current's comparison above misses at each CI corner; the
project's code, fed the same, misses nowhere. A patch that no longer
applies fails, naming why (tests/test_crosscheck.py).

The characterisation report is read back against the build it was written
from (`tests/report_check.py BUILD REPORT.md`; `make` runs it on the report it
writes, and CI on the CI build's report, tests/test_flow.py). It parses every
markdown table of the report by its header names and holds each cell to the
build's own records, read by their own paths and not through
`egtam/report.py`: the specification tables to measurements.json and
spec/table.toml (each column's value, the misses, the worst column, the
status), the per-corner tables (pre-layout, post-layout, supply) and the hand
analysis and large-signal model to the benches' results.json, the Monte
Carlo and budget tables to their statistics, the trim code table, the leaf
cells' sign-off and the starve current per code to summary.json, and the
lines that carry figures (the head's commit, form and design, the layout's
area and sign-off, the budget's root sum of squares, the model's residual
spread, the unclean codes, the spread per code, the run time). A figure
must lie within half a unit of its last printed digit (a value on the half
unit as Python prints it, half to even); a text must be the build's. A table, column, row or line it cannot find or parse, one it does
not know, and a build it cannot read are misses; it exits 1 on any. The case
c-report-vs-table (tests/fixtures/c-report-vs-table, held identical to the
shared case): a patch that makes the report writer print twice the current
in the per-corner tables is applied to a copy of the project, the copy writes
the CI build's report, and the check refuses it at the current of every CI
corner, pre- and post-layout, while the project's own report reads back
whole (tests/test_report_check.py).

## Extraction

Magic extracts R and C of the flattened layout with the kit's magicrc.
What it extracts and how is set once, in `spec/table.toml` (`[extraction]`,
read by `egtam/signoff/pex.py` as `SETTINGS`, and held there by a test
against the Magic script each extraction ran):
R+C of the flattened core; no capacitance or resistance threshold
(`ext2spice cthresh 0`, `rthresh 0`: a mirrored pair is held within 0.1 fF,
so nothing may be dropped); resistor networks reduced by `extresist
tolerance 10`; and `pre_layout=0` on every extracted MOS. Every extracted
netlist carries these settings in its first line and on every MOS line,
and the flow refuses one that does not (`checks.extraction_misses`, which
also holds it to the schematic: R and C present, one MOS per drawn finger,
the gate width per model and L, the cmim count).

Each capacitance once. Magic 8.3's `extresist` adds every coupling
capacitor of a net to the net's own capacitance and spreads that over the
subnodes of its resistor network; `ext2spice` writes the spread as
capacitors to the substrate and keeps the coupling capacitors and the net's
own substrate capacitor too (magic issue #550), and of a net whose name no
subnode keeps it writes the spread alone, its coupling dropped. Until
this was found, every post-layout figure rested on such netlists: the
core's q1a carried 28.9 fF where the layout has 16.8, its substrate
capacitance totalled 207 fF where Magic's `.ext` has 68, and the untrimmed
core read gain 6.23 / 6.69 / 5.33, T_off 245.5 / 173.4 / 368.5 ps and
69.6 / 68.5 / 72.0 µA at tt/27, ff/−40, ss/125 (the characterisation report
at commit 19cad5a). `egtam/signoff/pex.py` (`capacitors_once`) now keeps
Magic's resistors and devices and rebuilds every capacitor from the run's
own `.ext`: each net's capacitance to the substrate spread over its subnodes
as Magic spread it, each coupling capacitor once between the two nets'
anchors (the node keeping the net's name, else its subnode of the largest
share; the resistors are tens of ohms, so where a few fF sit along a net
is a matter of fractions of a ps). It refuses a `.ext` or `.res.ext` that
is missing or unread, a subnode of no net, and a capacitor on a node
Magic's netlist lacks. The script no longer runs `extract do resistance`:
with it Magic's substrate capacitances differed from the C-only run's of
the same layout (the NAND's output 1.2 % above), with the same resistor
network. The gate: every cell's sign-off also extracts it C only and holds
each net's total in the R+C netlist (every capacitor on the net or one of
its subnodes) within 1 % of the C-only total (`checks.capacitance_misses`;
the largest difference in the build is 0.1 %, on the core's two
`inv_n1_p2_l0p13` outputs). Magic leaves each rppd's body a node of
capacitors alone (magic issue #559); the starve bias's operating point was
singular and gmin stepping landed a few % apart from run to run (the
step 14 → 15 at tt/27 post read 0.7 % once), so the DC decks set
`.option rshunt=1e15` (1.2 pA at most) and a singular operating point is no
reading (`bench.starve.singular`).

Why `pre_layout=0`: the kit's sg13_lv models (`sg13g2_moslv_mod.lib`) take
`pre_layout=1` by default, and in `sg13g2_moslv_parm.lib` it lengthens the
gate overlap, `lov = 29.4 nm − (1 − pre_layout)·9 nm` (nMOS; pMOS 25.3 nm −
8.85 nm), and the charge length `dlq` by 20 nm (nMOS) and 30 nm (pMOS). That
is the models' estimate, for a schematic, of the gate's capacitance to its
contacts and the wiring next to it. An extracted netlist already holds that
capacitance as poly-to-Cont/Metal1 wiring capacitance, so keeping the
default would count it twice. It matters: the spine's post-layout gain moved
4 % with this switch alone (1.058 with 0, 1.020 with the default).

Magic 8.3's extresist orders its output by pointer address (magic issue
#538), so its R+C netlist changed from run to run in node names, line order
and the 4th–5th digit of some values. Magic runs with address randomisation
off (`setarch -R`), in a folder of fixed name length, on a copy of the GDS of
a fixed name, with only the environment it reads (`kit.steady`): the
netlist then repeats byte for byte, which `tests/test_reproducible.py` holds.

## Where things are

| folder / file | what |
|---|---|
| `designs/` | tile descriptions: `core.toml` (the default tile), `spine.toml` (the first, smallest flow; its netlists are still written by a test) |
| `egtam/description.py` | reading and validating a description (field, value, rule; bounds on every count and size); the tile's section, and each named block's sections |
| `egtam/blocks/` | one module per block: `ta_core.py` (the TA core's sections, schematic, layout, benches, figures), `trim.py` (the starve bias: its section, schematic, layout, starve-current bench), `inverter.py`, `nand2.py`, `seitz.py`, `cmim.py`, `starved_inverter.py` (the leaf cells alone at a grid of sizes, sharing `leaf.py`); `__init__.py` lists what a block gives |
| `egtam/netlist.py` | the netlister: one Subckt model, the leaf cells' Subckts, ngspice and CDL writers |
| `egtam/cells/` | leaf cells: inverter, NAND2 (n and p of their own size and length), Seitz half, cmim unit, current-starved inverter and DAC unit (`starved_inv.py`), rppd resistor (`rppd.py`); `rules.py` the kit's rule values with their rule names, `devices.py` the row template, drawer, rails and MOS PCells, `assembly.py` a static CMOS cell from its rows |
| `egtam/tiler.py`, `egtam/cmim_rows.py`, `egtam/layout_main.py` | what every block's layout uses (a row of abutted cells, left-edge routing, labels, rails, the mirror map), cmim units over a row, and the KLayout entry (`klayout -zz`) |
| `egtam/signoff/` | DRC (kit deck with antenna rules), LVS (kit deck; the log's verdict, the device count and the port order) and Magic extraction (R+C with each capacitance once, and C only for the per-net capacitance gate and the mirrored-pair check); `cells.py` draws and signs off every cell of every block alone |
| `benches/` | ngspice decks and control scripts (templates) |
| `egtam/bench/` | deck writing, parallel runs, analysis (edges, per-latch delays, fit, current), Monte Carlo statistics, offset budget (`mismatch.py`), hand analysis (`hand.py`), large-signal model (`largesignal.py`), the trim sweep (`trimsweep.py`), the starve current per code (`starve.py`), plots |
| `egtam/report.py`, `egtam/reportplots.py` | the characterisation report of a build (markdown, block by block), and its plots (PNG) |
| `egtam/centre.py` | tie point, plateau, cliff and the T_off centring |
| `egtam/trimcode.py` | the trim algorithm: the code table from the trim sweep, its printout and plot |
| `egtam/checks.py` | the core's own gates beside the spec rows (mirrored C within 0.1 fF, repeat within 0.05 ps, sweep span, systematic offset, chain, gain readings, centring margins) |
| `spec/table.toml`, `spec/scope.toml`, `spec/unmet.txt`, `spec/out_of_reach.toml` | the specification table (with its corner definitions), everything else the specification names with what proves it built, the one list of what is not met or not built, and the rows shown out of reach |
| `egtam/spec.py`, `egtam/scope.py` | the spec check, the unmet list and the release rule; each scope entry's proof read from a build |
| `egtam/flow.py`, `egtam/cli.py` | the build: `python3 -m egtam build|layout|report|netlist` |
| `reports/` | what was measured, per design |
| `tests/` | tests; `tests/cases/` inputs we write, `tests/fixtures/` files from elsewhere; `tests/xcheck.py` the independent decks and readings of the cross-checks; `tests/report_check.py` the characterisation report read back against its build; `tests/conftest.py` the CI build, made once per session, and the checks report; `tests/faults/` the planted faults, each a patch, and `tests/plant.py` which applies each to a copy of the project and checks it |

## The layout, in one paragraph

The core (`egtam/blocks/ta_core.py`, on `egtam/tiler.py`): one row of abutted leaf cells, mirror-symmetric about its centre
(`ibuf_a, T_off path a | latch 1 | spacer | latch 2 | T_off path b, ibuf_b`,
the right half drawn mirrored), routed on Metal3 tracks by left-edge with each
net and its mirror image on one track; the cmim units sit over the row on
Metal5/TopMetal1, packed symmetrically near the nets they load. Every routed
net carries its name on its track, so LVS and the extracted netlist know it and
the post-layout benches probe latch outputs and T_off path ends by name. The
T_off path ends (a_d to latch 2, b_d to latch 1) cross the centre and cannot
share a track: they are twisted in the spacer cell, so each runs the mirror
image of the other's wiring. A test holds every mirrored pair of the extracted
core within 0.1 fF (largest difference: 0.043 fF, on that twisted pair).

## Packages

numpy, scipy, klayout, gdstk, pytest as the specification names them, plus matplotlib
for the plots; all pinned in `requirements.txt`.
