# Egtam — edge-gain time amplifier macro

Egtam is an open Python compiler that builds a test tile on the IHP SG13G2 open
PDK around one circuit: the SR-latch time amplifier (TA) with an inverter delay
chain inside each latch loop (Lee et al., reference 000 in `../shared/reference/`).
Its small-signal gain is A_T = 2C/(T_off·gm) + 2·T_d/T_off. The core runs on
sg13_lv devices at 1.2 V with cap_cmim loads.

From a tile description (TOML) it writes the ngspice netlist and the KLayout LVS
netlist from one object model, draws the layout from our own leaf cells
(inverter, NAND2, cmim unit) with klayout.db and the kit's SG13_dev PCells,
signs it off with the kit's own DRC and LVS decks and Magic R+C extraction,
simulates it before and after extraction, and holds every figure against the
specification table.

## Two commands

```
make          # build the default tile (designs/spine.toml) into build/egtam_spine/
make test     # the tests: what CI (.ci/run) runs
```

Both first install the pinned Python packages of `requirements.txt`. They need
the kit under `$PDK_ROOT/ihp-sg13g2` and ngspice 45, KLayout 0.30 and Magic 8.3
on PATH (`$PYTHON_EXE` for the kit's run_drc.py/run_lvs.py, else python3).
A missing kit or tool fails with a message naming `nokit`.

`make` runs the full bench form (five corners, a finer sweep, a 32-sample Monte
Carlo and the offset budget: mismatch on the latch NANDs alone and on the T_d
chains alone); `make test` runs the short form (typical and two extreme corners,
an 8-sample fixed-seed Monte Carlo), the four planted layout faults (a latch
nMOS mis-sized and a feedback wire opened: LVS; a Metal3 spacing cut and two
devices narrowed under the kit minimum: DRC), and prints the gain table
(measured, log-law fit, operating-point hand analysis), the specification table
and the list of unmet rows.

## Where things are

| folder / file | what |
|---|---|
| `designs/` | tile descriptions (`spine.toml`: the spine, smallest full flow) |
| `egtam/description.py` | reading and validating a description (field, value, rule) |
| `egtam/netlist.py` | the netlister: one Subckt model, ngspice and CDL writers |
| `egtam/cells/` | leaf cells, one file each: inverter, NAND2, cmim unit |
| `egtam/tiler.py`, `egtam/layout_main.py` | placement and routing of the core (runs under `klayout -zz`) |
| `egtam/signoff/` | DRC, LVS (kit decks) and Magic extraction, thin wrappers |
| `benches/` | ngspice decks and control scripts (templates) |
| `egtam/bench/` | deck writing, parallel runs, analysis (edges, fit, offset, current), plots |
| `egtam/faults.py` | planted layout faults |
| `spec/table.toml`, `spec/unmet.txt` | the specification table and the one list of unmet rows |
| `egtam/flow.py`, `egtam/cli.py` | the build: `python3 -m egtam build|faults|report|netlist` |
| `tests/` | tests; `tests/cases/` inputs we write, `tests/fixtures/` files from elsewhere |

## The layout, in one paragraph

One row of abutted leaf cells, mirror-symmetric about its centre
(`ibuf_a, toff_a | latch 1 | spacer | latch 2 | toff_b, ibuf_b`), routed on
Metal3 tracks by left-edge with each net and its mirror image on one track; the
cmim units sit over the row on Metal5/TopMetal1. The T_off chain ends (a_d to
latch 2, b_d to latch 1) cross the centre and cannot share a track: they are
twisted in the spacer cell, so each runs the mirror image of the other's wiring.
Without the twist the two ends saw 5.3 fF apart and the extracted core had a
27 ps systematic offset; with it, 0.01 ps (`make test` checks it stays under
1 ps).

## Packages

numpy, scipy, klayout, gdstk, pytest as the brief names them, plus matplotlib
for the plots; all pinned in `requirements.txt`.
