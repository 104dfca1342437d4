"""One object model, two writers that agree; the T_d bypass variant."""
import re
from pathlib import Path

from egtam import description, netlist

ROOT = Path(__file__).resolve().parent.parent


def spine():
    return description.load(ROOT / "designs" / "spine.toml")


def test_device_count_follows_description():
    d = spine()
    n = netlist.device_count(netlist.ta_core(d))
    inv = 2 * d["input_buffer"]["stages"] + 2 * d["t_off_chain"]["stages"] \
        + 4 * 2 * d["t_d_chain"]["stages"] + 4
    assert n["sg13_lv_nmos"] == n["sg13_lv_pmos"] == inv + 4 * 2
    assert n.get("cap_cmim", 0) == 4 * d["c_load"]["units"]


def test_spice_and_cdl_hold_the_same_devices():
    top = netlist.ta_core(spine())
    sp, cdl = netlist.write(top, "spice"), netlist.write(top, "cdl")
    dev = re.compile(r"^[XMC]\S+ (.*(sg13_lv_[np]mos|cap_cmim).*)$", re.M)
    assert sorted(m.group(1) for m in dev.finditer(sp)) == sorted(m.group(1) for m in dev.finditer(cdl))
    assert re.search(r"^M\S+ .* sg13_lv_nmos w=\S+u l=0.13u", cdl, re.M)


def test_bypass_removes_the_chains_and_keeps_pins():
    d = spine()
    full, notd = netlist.ta_core(d), netlist.ta_core(d, bypass_td=True)
    assert notd.pins == full.pins == netlist.TOP_PINS
    assert not any(i.name.startswith("td") for i in notd.insts)
    # the feedback now comes straight from the other latch output
    nand = {i.name: i for i in notd.insts}["nand1a"]
    assert nand.nets["A"] == "q1b"


def test_every_internal_net_has_two_ends():
    top = netlist.ta_core(spine())
    ends = {}
    for i in top.insts:
        for n in i.nets.values():
            ends[n] = ends.get(n, 0) + 1
    lonely = [n for n, k in ends.items() if k < 2 and n not in top.pins and not n.startswith("dum")]
    assert not lonely
