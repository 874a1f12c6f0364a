# ==============================================================================
# test_run_times.py   known answers for the bench CPU table
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import run_times  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_runs_and_samples():
    runs = run_times.collect(str(CASES / "runs" / "spec"))
    assert runs[("decode", "tt_rf_mv_40")] == (1, 1200.0, 1200.0)
    assert runs[("decode", "ss_cold_rf_mv_40")] == (1, 1500.0, 1500.0)
    assert runs[("offset", "tt, all samples")] == (2, 18.0, 12.0)


def test_totals_in_minutes():
    lines = run_times.table(run_times.collect(str(CASES / "runs" / "spec")))
    total = lines[lines.index("   * - all") + 3]
    longest = lines[lines.index("   * - all") + 4]
    assert total == "     - 45.3"
    assert longest == "     - 25.0"


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        run_times.collect(str(CASES / "garbled_runs" / "spec"))


def test_missing_folder_fails():
    with pytest.raises(ValueError):
        run_times.collect(str(CASES / "no_such_runs" / "spec"))
