"""The short form of the whole flow on the spine, and the planted faults.

Needs the kit: without it every test here fails with a message naming nokit.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from egtam import flow, kit

ROOT = Path(__file__).resolve().parent.parent
SPINE = ROOT / "designs" / "spine.toml"
OUT = ROOT / "build" / "ci"


@pytest.fixture(scope="session")
def built():
    kit.root()          # NoKit('nokit: ...') fails every test of this file
    return flow.build(SPINE, OUT / "spine", workers=os.cpu_count(), short=True)


@pytest.fixture(scope="session")
def faults():
    kit.root()
    from egtam import faults as f
    return f.run(SPINE, OUT / "faults")


def test_drc_clean(built):
    assert built["drc"]["clean"], built["drc"]["violations"]


def test_lvs_match(built):
    assert built["lvs"]["match"], built["lvs"]["summary"]


def test_extraction_has_r_and_c(built):
    assert built["pex"]["r"] > 0 and built["pex"]["c"] > 0
    assert built["pex"]["mos"] == sum(v for k, v in built["devices"].items() if "mos" in k)


def test_transfer_clean_at_every_corner_pre_and_post(built):
    """Monotonic, one output edge per event: no common-mode ring, no double firing."""
    for tag in ("bench_pre", "bench_post"):
        res = json.loads((OUT / "spine" / tag / "results.json").read_text())
        for ck, variants in res["corners"].items():
            for v, b in variants.items():
                s = b["sweep"]
                assert s["clean"], f"{tag} {ck} {v}: {s.get('failures')}"


def test_t_d_chain_adds_gain(built):
    g = built["measurements"]["gain"]
    for ck in ("tt_27", "ff_m40", "ss_125"):
        assert g[f"{ck}_pre"] > g[f"{ck}_pre_notd"], (ck, g)


def test_post_layout_gain_measured(built):
    g = built["measurements"]["gain"]
    assert g.get("tt_27_post") == g.get("tt_27_post"), "post-layout gain missing or failed"
    print(f"gain tt: pre {g['tt_27_pre']:.2f}, post {g['tt_27_post']:.2f}")


def test_post_layout_systematic_offset_small(built):
    """The layout is mirror-symmetric, crossing nets twisted: no offset of its own."""
    res = json.loads((OUT / "spine" / "bench_post" / "results.json").read_text())
    off = res["corners"]["tt_27"]["td"]["sweep"]["offset_ps"]
    assert abs(off) < 1.0, f"post-layout systematic offset {off:.2f} ps: the layout is not symmetric"


def test_spec_table_and_unmet_list_agree(built):
    assert flow.report(OUT / "spine") == []


@pytest.mark.parametrize("fault", ["missize", "open", "spacing", "narrow"])
def test_planted_fault_caught(faults, fault):
    caught, said = faults[fault]
    assert caught, f"planted fault '{fault}' passed its check: {said}"


def test_missing_kit_says_nokit(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "egtam", "build", str(SPINE), "--out", str(tmp_path / "b")],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 3 and "nokit" in p.stderr, p.stderr
    assert not (tmp_path / "b").exists() and not (tmp_path / "b.partial").exists()
