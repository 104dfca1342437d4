"""Every report under reports/ says at its head which commit, command and
design its figures belong to, or is rewritten by a command that writes
them there (characterisation.md: `python3 -m egtam report --write`;
checks.md: `make test`, through tests/conftest.py)."""
import json
import re

import pytest

from conftest import ROOT, checks_markdown

REPORTS = sorted((ROOT / "reports").rglob("*.md"))


def head(text):
    """A report's head: what comes before its first section."""
    return text.split("\n## ", 1)[0]


def provenance_misses(text):
    h = " ".join(head(text).split())
    return [what for what, pattern in (("a commit", r"\bcommits? [0-9a-f]{7,}"), ("a command", r"`[^`]+`"),
                                       ("a design", r"\bdesigns/\w+\.toml\b")) if not re.search(pattern, h)]


@pytest.mark.parametrize("report", REPORTS, ids=lambda p: str(p.relative_to(ROOT)))
def test_every_report_names_the_run_its_figures_belong_to(report):
    assert provenance_misses(report.read_text()) == []


@pytest.mark.parametrize("cut", ["commit 1a2b3c4", "`make test`", "designs/core.toml"])
def test_a_head_without_one_of_them_fails(cut):
    text = "# R\n\nFigures of commit 1a2b3c4 (`make test`, designs/core.toml).\n\n## Section\n\ncommit 9f9f9f9\n"
    assert provenance_misses(text) == []
    assert provenance_misses(text.replace(cut, "it")) != []


def test_the_checks_report_names_its_run(tmp_path):
    """conftest writes the checks report with the build's commit and design
    in its head, every comparison, and each planted fault's verdict; with no
    fault record it says so."""
    (tmp_path / "summary.json").write_text(json.dumps(dict(design="designs/core.toml", commit="0123456789ab")))
    agreement = [("gain pre tt_27", 7.62, 7.63, 0.03)]
    md = checks_markdown(tmp_path, dict(passed=3, failed=1, error=0), "10 s wall", agreement)
    assert provenance_misses(md) == [] and "3 passed, 1 failed" in md and "gain pre tt_27: 7.62 reported" in md
    assert "not run: no faults.json" in md
    (tmp_path / "faults.json").write_text(json.dumps(dict(f=dict(check="lvs", caught=False, ok=False, said="x"))))
    assert "- f (lvs): passed, NOT AS WANTED: x" in checks_markdown(tmp_path, dict(passed=1, failed=0, error=0),
                                                                     "1 s", [])


def test_the_build_records_its_commit_and_design(built):
    from egtam import flow
    assert built["design"] == "designs/core.toml"
    assert built["commit"] == flow.commit()
