"""The README's counts of blocks and cells are the build's: each count it
states is read off its words and held against the session's build (or the
specification, or the planted faults' list); a count of blocks or cells
the README states that no claim below reads fails, so none can drift."""
import re

import plant
from egtam import description, scope, spec
from conftest import CORE, ROOT

README = (ROOT / "README.md").read_text()
TEXT = " ".join(README.split())          # line breaks as spaces: a claim may span two lines
WORDS = {w: k for k, w in enumerate("zero one two three four five six seven eight nine ten eleven twelve".split())}
N = r"(\d+|" + "|".join(WORDS) + r")"
# every stated count of these things must be one of the claims below, but where the
# words speak of one item, not of the tile (a block's draw gives one cell; a test case)
COUNTED = re.compile(rf"\b{N} (?:more )?(blocks?|cells?|leaf cells|points of the leaf-cell grids)\b")
NOT_COUNTS = ("one cell drawn from placed leaf cells", "one cell of several failing", "a measure two blocks both give")
# README words for the leaf cells the build draws -> their kind in summary.json
LEAF_WORDS = {"inverter": "inv", "NAND2": "nand2", "Seitz filter half": "seitz", "cmim unit": "cmim",
              "current-starved inverter": "starved_inv", "DAC unit": "dac_unit", "rppd resistor": "rppd"}
LEAF_BLOCKS = ("inverter", "nand2", "seitz", "cmim", "starved_inverter")


def number(word):
    return int(word) if word.isdigit() else WORDS[word]


def cells(built, *names):
    return sum(len(built["blocks"][b]["cells"]) for b in names)


def claims(built):
    """(pattern, {group: the figure it must read}) of every count the README states."""
    blocks = description.load(CORE)["tile"]["blocks"]
    missize = plant.header(plant.FAULTS / "missize.patch")["target"]
    return [
        (rf"The default tile has {N} blocks: the TA core, the starve trim's bias, and {N} leaf cells each alone",
         [len(blocks), len(LEAF_BLOCKS)]),
        (rf"\({N} cells of {N} blocks: the core and its {N} leaf cells, the trim's bias and its {N} leaf cells, "
         rf"and the {N} points of the leaf-cell grids\)",
         [cells(built, *blocks), len(blocks), cells(built, "ta_core") - 1, cells(built, "trim") - 1,
          cells(built, *LEAF_BLOCKS)]),
        (rf"the default tile's {N} cells", [cells(built, *blocks)]),
        (rf"\(the core: its {N} leaf cells\)", [cells(built, "ta_core") - 1]),
        (rf"its six binding rows, its {N} leaf cells",
         [len(scope.spec_lists(spec.MISSION.read_text())["leaf"])]),
        (rf"LVS, in each of the {N} blocks", [len({t.split('/')[0] for t in missize})]),
    ]


def count_misses(text, built):
    """What in `text` (the README, spaces for line breaks) misses: a claim
    no longer stated, a count that is not the build's, a count no claim reads."""
    out, checked = [], []
    for pattern, want in claims(built):
        m = re.search(pattern, text)
        if not m:
            out.append(f"no longer stated: {pattern}")
            continue
        if [number(g) for g in m.groups()] != want:
            out.append(f"'{m.group(0)}': the build's {want}")
        checked.append((m.start(), m.end()))
    checked += [(m.start(), m.end()) for w in NOT_COUNTS for m in re.finditer(re.escape(w), text)]
    out += [f"a count no claim reads: '{m.group(0)}'" for m in COUNTED.finditer(text)
            if not any(a <= m.start() < b for a, b in checked)]
    return out


def test_every_count_the_readme_states_is_the_builds(built):
    assert count_misses(TEXT, built) == []


def test_a_count_off_by_one_or_unread_fails(built):
    """Each count the claims read, one more in turn, misses naming it; so does a new count no claim reads."""
    for pattern, _ in claims(built):
        m = re.search(pattern, TEXT)
        for k in range(1, len(m.groups()) + 1):
            g = m.group(k)
            bumped = str(number(g) + 1) if g.isdigit() else next(w for w, v in WORDS.items() if v == WORDS[g] + 1)
            text = TEXT[:m.start(k)] + bumped + TEXT[m.end(k):]
            assert count_misses(text, built), (pattern, k)
    assert count_misses(TEXT + " It draws 9 more cells.", built) == ["a count no claim reads: '9 more cells'"]


def test_the_leaf_cells_it_names_are_the_ones_the_build_draws(built):
    m = re.search(r"from our own leaf cells \(([^)]*)\)", TEXT)
    named = {LEAF_WORDS[w.strip()] for w in re.split(r", ", m.group(1))}
    drawn = {c.get("kind") for b in built["blocks"].values() for c in b["cells"].values()} - {"top"}
    assert named == drawn
