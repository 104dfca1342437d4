"""One object model, two writers that agree; the variants; the mirror map."""
import re
from pathlib import Path

import pytest

from egtam import description, netlist
from egtam.blocks import ta_core

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ["spine.toml", "core.toml"]


def load(name):
    return description.load(ROOT / "designs" / name)


def test_spine_device_count_follows_description():
    d = load("spine.toml")
    n = netlist.device_count(ta_core.schematic(d))
    inv = 2 * d["input_buffer"]["stages"] + 2 * d["t_off_chain"]["stages"] \
        + 4 * 2 * d["t_d_chain"]["stages"] + 4
    assert n["sg13_lv_nmos"] == n["sg13_lv_pmos"] == inv + 4 * 2
    assert n.get("cap_cmim", 0) == 4 * d["c_load"]["units"]


def test_core_device_count_follows_description():
    """One-sided chain (2 latches x 1 chain), replica T_off path, Seitz filter;
    trimmed, the chain's last stage has one nMOS more (the starve device)."""
    d = load("core.toml")
    trimmed = netlist.device_count(ta_core.schematic(d))
    n = netlist.device_count(ta_core.schematic(ta_core.laid_out(d)))
    assert trimmed["sg13_lv_nmos"] == n["sg13_lv_nmos"] + 2 and trimmed["sg13_lv_pmos"] == n["sg13_lv_pmos"]
    per_side = d["input_buffer"]["stages"] + d["t_off_chain"]["stages"] + 2     # + replica NAND (2 per type)
    latch = 2 * 2 + d["t_d_chain"]["stages"] + 2 + 2                           # NANDs, chain, Seitz, out
    assert n["sg13_lv_nmos"] == n["sg13_lv_pmos"] == 2 * per_side + 2 * latch
    assert n["cap_cmim"] == 4 * d["c_load"]["units"] + 2


@pytest.mark.parametrize("design", DESIGNS)
def test_spice_and_cdl_hold_the_same_devices(design):
    top = ta_core.schematic(load(design))
    sp, cdl = netlist.write(top, "spice"), netlist.write(top, "cdl")
    dev = re.compile(r"^[XMC]\S+ (.*(sg13_lv_[np]mos|cap_cmim).*)$", re.M)
    assert sorted(m.group(1) for m in dev.finditer(sp)) == sorted(m.group(1) for m in dev.finditer(cdl))
    assert re.search(r"^M\S+ .* sg13_lv_nmos w=\S+u l=0.13u", cdl, re.M)


@pytest.mark.parametrize("design", DESIGNS)
def test_every_variant_writes(design, tmp_path):
    """The spine stays valid: its netlists (and the core's) are written for every variant."""
    d = load(design)
    code = 5 if ta_core.trimmed(d) else None          # a trimmed core's benches tie its code pins
    for v in ta_core.VARIANTS_CIRCUIT:
        top = ta_core.schematic(d, v, code)
        assert top.pins == ta_core.TOP_PINS
        (tmp_path / f"{top.name}.spice").write_text(netlist.write(top, "spice"))
        (tmp_path / f"{top.name}.cdl").write_text(netlist.write(top, "cdl"))
    assert len(list(tmp_path.iterdir())) == 2 * len(ta_core.VARIANTS_CIRCUIT)


def test_bypass_removes_the_chains():
    notd = ta_core.schematic(load("spine.toml"), "notd")
    assert not any(i.name.startswith("td") for i in notd.insts)
    # the feedback now comes straight from the other latch output
    assert {i.name: i for i in notd.insts}["nand1a"].nets["A"] == "q1b"


def test_one_sided_chain_runs_from_the_early_output():
    core = {i.name: i for i in ta_core.schematic(load("core.toml")).insts}
    assert core["td1a_drv0"].nets["A"] == "q1a" and core["td1a_drv1"].nets["Y"] == "fb1b"
    assert core["nand1b"].nets["A"] == "fb1b" and core["nand1a"].nets["A"] == "q1b"
    assert core["td2b_drv0"].nets["A"] == "q2b" and core["nand2a"].nets["A"] == "fb2a"
    assert not any(n.startswith(("td1b", "td2a")) for n in core)
    # Seitz: each half pulls its output up from the other latch output
    assert (core["seitz1a"].nets["A"], core["seitz1a"].nets["S"]) == ("q1a", "q1b")


def test_replica_path_ties_its_nand_high():
    core = {i.name: i for i in ta_core.schematic(load("core.toml")).insts}
    assert core["toff_a_nand"].nets == dict(B="a0", A="VDD", Y="a_r", VDD="VDD", VSS="VSS")
    assert core["toff_a_c"].nets["PLUS"] == "a_r"


@pytest.mark.parametrize("design", DESIGNS)
def test_mirror_pairs_cover_every_net(design):
    top = ta_core.schematic(load(design))
    pairs = ta_core.mirror_pairs(top)
    assert set(pairs) == set(top.nets())
    assert all(pairs[pairs[n]] == n for n in pairs)
    assert pairs["q1a"] == "q2b" and pairs["a_d"] == "b_d" and pairs["OUTA"] == "OUTB"


def test_mirror_name_refuses_a_name_without_side():
    with pytest.raises(ValueError, match="no side"):
        ta_core.mirror_name("x1")


def test_every_internal_net_has_two_ends():
    for design in DESIGNS:
        top = ta_core.schematic(load(design))
        ends = {}
        for i in top.insts:
            for n in i.nets.values():
                ends[n] = ends.get(n, 0) + 1
        lonely = [n for n, k in ends.items() if k < 2 and n not in top.pins and not n.startswith("dum")]
        assert not lonely, (design, lonely)


def test_out_edge():
    assert ta_core.out_edge(load("spine.toml")) == +1
    assert ta_core.out_edge(load("core.toml")) == -1
