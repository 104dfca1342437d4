"""The cases that issues name, as the specification's folder beside the clone
holds them (../shared/cases/), are the fixtures committed under
tests/fixtures/ that the tests run: a case missing there, or changed, fails."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHARED = ROOT.parent / "shared" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
# each case and the tests that run it
CASES = {"c-fault-judge": "tests/test_spec.py::test_case_fault_judge",
         "c-lvs-port-order": "tests/test_signoff_gates.py: test_shared_case_*",
         "c-table-vs-reading": "tests/test_crosscheck.py::test_a_halved_table_current_is_caught",
         "c-range-both-orders": "tests/test_range.py",
         "c-extraction-total-c": "tests/test_extraction_c.py",
         "c-make-failed-build": "tests/test_make.py",
         "c-lvs-missing-view": "tests/test_signoff_gates.py: test_shared_case_missing_view_*",
         "c-fault-too-small": "tests/test_faults.py::test_a_fault_too_small_to_break_its_row_is_not_caught",
         "c-ramp-sensitivity": "tests/test_centre.py::test_the_readmes_ramp_sensitivity_is_the_builds",
         "c-report-vs-table": "tests/test_report_check.py::test_a_report_printing_twice_the_current_is_refused"}


@pytest.mark.parametrize("case", sorted(CASES))
def test_the_shared_case_is_the_committed_one(case):
    shared = SHARED / case
    assert shared.is_dir(), f"{case}: no folder {shared.name} in the shared cases"
    names = sorted(f.name for f in shared.iterdir())
    assert names == sorted(f.name for f in (FIXTURES / case).iterdir()), case
    for n in names:
        assert (FIXTURES / case / n).read_bytes() == (shared / n).read_bytes(), f"{case}/{n} differs"
