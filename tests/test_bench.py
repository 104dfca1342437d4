"""Bench plumbing that needs no simulator: probes, decks, per-latch points."""
import pytest

from egtam.bench import core, decks


def netlist(tmp_path, nets):
    p = tmp_path / "dut.spice"
    body = "\n".join(f"R{k} {n} VSS 1k" for k, n in enumerate(nets))
    p.write_text(f".subckt dut A B OUTA OUTB VDD VSS\n{body}\n.ends dut\n")
    return p


def test_probes_found_by_name(tmp_path):
    p = netlist(tmp_path, core.PROBE_NETS)
    assert core.probes_for(p, "dut")["q1a"] == "v(xdut.q1a)"


def test_a_bench_without_a_probe_it_needs_fails(tmp_path):
    p = netlist(tmp_path, [n for n in core.PROBE_NETS if n != "a_d"])
    with pytest.raises(core.ProbeError, match="a_d"):
        core.probes_for(p, "dut")


def test_sweep_decks_warm_up_and_repeat_zero(tmp_path):
    p = netlist(tmp_path, core.PROBE_NETS)
    jobs, parts = core.sweep_jobs(p, "dut", decks.corner("tt_27"), [-10, -5, 0, 5, 10, 20],
                                  tmp_path / "s", 5, repeat_zero=True)
    assert [q["t_in_ps"] for q in parts] == [[0, -10, -5, 5, 10, 0], [20]]
    assert parts[0]["repeat"] and not parts[1]["repeat"]
    # one warm-up event more in each deck than measured
    assert all(text.count("PWL(") == 2 for text, _ in jobs)
    assert len(parts[0]["starts"]) == 6


def test_edge_pairs_put_the_earlier_edge_first():
    pa, pb, starts = decks.edge_pairs([-30.0, 30.0], 6.0, high_ns=3.0)
    a = [float(x) for x in pa.split()[::2]]
    b = [float(x) for x in pb.split()[::2]]
    assert b[1] == pytest.approx(starts[0]) and a[1] == pytest.approx(starts[0] + 30e-12)
    assert a[5] == pytest.approx(starts[1]) and b[5] == pytest.approx(starts[1] + 30e-12)
    assert a[3] - a[1] == pytest.approx(3e-9 - 30e-12)     # inputs fall together, 3 ns after the first edge


def test_latch_points_pair_head_start_with_decision():
    ev = [dict(h1_ps=200.0, d1_ps=700.0, h2_ps=160.0, d2_ps=None)]
    assert core.latch_points(ev) == [(160.0, None), (200.0, 700.0)]


@pytest.mark.parametrize("spec,name,cap,vdd", [
    ("tt_27", "tt_27", "cap_typ", 1.2), ("sf/-40", "sf_m40", "cap_typ", 1.2),
    ("ff/125", "ff_125", "cap_bcs", 1.2), ("ss/-40", "ss_m40", "cap_wcs", 1.2),
    ("tt/27/cap_wcs", "tt_27_wcs", "cap_wcs", 1.2), ("ff/-40/cap_bcs/1.32", "ff_m40_1v32", "cap_bcs", 1.32),
    ("tt/27/cap_typ/1.08", "tt_27_1v08", "cap_typ", 1.08)])
def test_corner_names_say_cap_and_supply_when_not_the_default(spec, name, cap, vdd):
    c = decks.corner(spec)
    assert (c["name"], c["cap"], c["vdd"]) == (name, cap, vdd)


def test_a_bad_corner_names_what_is_wrong():
    with pytest.raises(ValueError, match="corner 'xx/27'.*tt, ff, ss, sf, fs"):
        decks.corner("xx/27")


def test_decks_follow_the_corner_supply(tmp_path):
    p = netlist(tmp_path, core.PROBE_NETS)
    jobs, parts = core.sweep_jobs(p, "dut", decks.corner("tt/27/cap_typ/1.08"), [0, 10], tmp_path / "s", 5)
    assert "VDD vdd 0 1.08" in jobs[0][0] and " 1.08 " in jobs[0][0].split("PWL(")[1]
    assert parts[0]["vdd"] == 1.08
    assert "VDD vdd 0 1.08" in core.current_job(p, "dut", decks.corner("tt/27/cap_typ/1.08"), tmp_path)[0]


def test_model_nets_probed_where_they_exist(tmp_path):
    assert "fb1b" not in core.probes_for(netlist(tmp_path, core.PROBE_NETS), "dut")
    assert core.probes_for(netlist(tmp_path, core.PROBE_NETS + ["fb1b", "fb2a"]), "dut")["fb2a"] == "v(xdut.fb2a)"
