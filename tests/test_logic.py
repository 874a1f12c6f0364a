# ==============================================================================
# test_logic.py       logic bench parsers and its planted bugs
# ==============================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES  = ROOT / "tests" / "cases" / "logic"
FAULTS = ROOT / "tests" / "faults"


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_bench_figures():
    figures, failures = logic.parse_bench(text("bench_found.txt"), "noiseless")
    assert failures == []
    assert figures["found_code_noiseless"] == 20
    assert figures["lowest_quiet_code_noiseless"] == 18
    assert figures["search_clocks_noiseless"] == 189
    assert figures["release_above_mv_noiseless"] == pytest.approx(3.75)


def test_bench_failures_and_sign():
    figures, failures = logic.parse_bench(text("bench_failed.txt"), "typical")
    assert len(failures) == 2
    assert failures[0].startswith("typical: code 19")
    assert figures["release_above_mv_typical"] == pytest.approx(-1.99)


def test_bench_other_case_name():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text("bench_found.txt"), "typical")


@pytest.mark.parametrize("name, case", [
    ("bench_no_end.txt",     "noiseless"),
    ("bench_garbled.txt",    "noiseless"),
    ("bench_miscounted.txt", "typical"),
    ("bench_fatal.txt",      "noiseless"),
])
def test_bench_bad_output(name, case):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text(name), case)


def test_bench_empty_output():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("", "noiseless")


# ------------------------------------------------------------------------------
# Reset test output
# ------------------------------------------------------------------------------

def test_reset_clean():
    figures = logic.parse_reset(text("reset_clean.txt"))
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] == 1863
    assert figures["found_code"] == 13


def test_reset_counts_unknowns():
    figures = logic.parse_reset(text("reset_unknown.txt"))
    assert figures["unknown_outputs"] == 7
    assert figures["reset_errors"] == 1


@pytest.mark.parametrize("name", ["reset_no_count.txt", "reset_garbled.txt",
                                  "reset_unfinished.txt", "reset_nothing_checked.txt"])
def test_reset_bad_output(name):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text(name))


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_parameters_replaced(tmp_path):
    written = tmp_path / "case.params"
    logic.write_parameters(CASES / "base.params", {"offset_mv": -0.5, "noise_on": 0}, written)
    entries = dict(line.split() for line in written.read_text().splitlines()
                   if line and not line.startswith("#"))
    assert entries == {"time_step_ns": "50", "noise_on": "0", "offset_mv": "-0.5"}


def test_parameters_unknown_entry(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.write_parameters(CASES / "base.params", {"offset": 1.0}, tmp_path / "case.params")


def test_parameters_missing_file(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.write_parameters(CASES / "missing.params", {}, tmp_path / "case.params")


# ------------------------------------------------------------------------------
# Planted bugs
# ------------------------------------------------------------------------------

def patched_copy(tmp_path, patch):
    copy = tmp_path / "project"
    for folder in ("rtl", "tb", "model", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    return copy


def figures_of(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_direct_step_lands_low(tmp_path):
    copy = patched_copy(tmp_path, "logic_approach.patch")
    result = subprocess.run([sys.executable, "benches/logic.py", "--case", "overshoot"],
                            cwd=copy, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert int(figures["failures"]) > 0
    assert int(figures["found_code_overshoot"]) < int(figures["lowest_quiet_code_overshoot"]) + 2


def test_reset_test_sees_unreset_code(tmp_path):
    copy = patched_copy(tmp_path, "logic_no_reset.patch")
    build = copy / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "tb/reset_test.sv",
                    "rtl/threshold_search.sv"], cwd=copy, check=True)
    result = subprocess.run(["vvp", "-n", str(build)], cwd=copy, capture_output=True,
                            text=True, timeout=120, check=True)
    assert logic.parse_reset(result.stdout)["unknown_outputs"] > 0


def test_missing_simulator_fails(tmp_path):
    copy = patched_copy(tmp_path, "logic_no_reset.patch")
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("make", "sh", "cat", "mkdir"):
        found = shutil.which(tool)
        if found:
            (tools / tool).symlink_to(found)
    result = subprocess.run([sys.executable, "benches/logic.py", "--case", "noiseless"],
                            cwd=copy, capture_output=True, text=True, timeout=120,
                            env={"PATH": str(tools)})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
