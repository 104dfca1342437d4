"""The blocks a tile description may name (`[tile] blocks`), one module each.

A block module gives, and the flow, sign-off, spec check and report use
nothing else of it:

  SECTIONS            {section: schema} of its sections of the tile description
                      (egtam.description's field kinds); {} when it has none
  cross_check(d, faults)
                      rules between its fields, once each field alone is right
  cells(desc)         [Subckt]: what is drawn and signed off alone, its own
                      cell first; every cell of a block is drawn on the row
                      template of all its MOS cells (devices.template_for)
  draw(layout, desc, name)
                      (cell, report): one of its cells drawn (inside KLayout);
                      the report's "pins" lists the pins of the Subckt drawn,
                      in its order (the port order LVS holds the netlists to)
  benches(desc, signed, folder, workers, short, step, resign)
                      its benches, run once every block is signed off;
                      signed {cell: sign-off result}; resign(desc, folder)
                      draws and signs off its own cell again (a redraw);
                      returns its results, with "cells" {cell: sign-off}
                      of any cell it redrew and "desc" when it changed the
                      description (the centring's knob)
  measurements(results)
                      {measure: {column: value}} for the spec rows it owns
                      (spec/table.toml: rows name their block)
  summary(desc, results)
                      what its results add to summary.json (json-able)
  report_lines(block_summary)
                      lines `egtam report` prints for it

A planted fault is no part of a block: it is a patch under tests/faults/
that tests/plant.py applies to a copy of the project.

The leaf-cell blocks (inverter, nand2, seitz, cmim, starved_inverter) share
egtam.blocks.leaf.
"""
import importlib
import pkgutil

# modules of this package that are not blocks
SHARED = ("leaf",)


def kinds():
    """Every block there is, by name."""
    return sorted(m.name for m in pkgutil.iter_modules(__path__) if m.name not in SHARED)


def module(name):
    """The module of block `name`; a ValueError naming the blocks there are otherwise."""
    if name not in kinds():
        raise ValueError(f"no block {name!r} (blocks: {', '.join(kinds())})")
    return importlib.import_module(f"{__name__}.{name}")
