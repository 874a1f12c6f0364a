# ==============================================================================
# test_routed_logic.py  known answers for the flow and power reports
# ==============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import power_total   # noqa: E402
import routed_logic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


# ------------------------------------------------------------------------------
# Router and antenna counts
# ------------------------------------------------------------------------------

def test_last_router_pass_counts():
    assert routed_logic.route_violations(case("route.log")) == 3


def test_last_antenna_check_counts_nets_and_pins():
    assert routed_logic.antenna_violations(case("route.log")) == 3


def test_garbled_router_count_fails():
    with pytest.raises(ValueError):
        routed_logic.route_violations(case("route_garbled.log"))


def test_garbled_antenna_count_fails():
    with pytest.raises(ValueError):
        routed_logic.antenna_violations(case("route_garbled.log"))


def test_empty_route_log_fails():
    with pytest.raises(ValueError):
        routed_logic.route_violations("")


# ------------------------------------------------------------------------------
# KLayout report database
# ------------------------------------------------------------------------------

def test_layout_rules_counted_with_multiplicity():
    layout, _ = routed_logic.drc_items(case("drc.lyrdb"))
    assert dict(layout) == {"M1.b": 2, "Cnt.a": 3}


def test_density_rules_kept_apart():
    _, density = routed_logic.drc_items(case("drc.lyrdb"))
    assert dict(density) == {"M2.j/k": 1, "M3Fil.h/k": 1}


def test_clean_report_counts_nothing():
    layout, density = routed_logic.drc_items(case("drc_clean.lyrdb"))
    assert sum(layout.values()) == 0 and sum(density.values()) == 0


def test_truncated_report_fails():
    with pytest.raises(ValueError):
        routed_logic.drc_items(case("drc_truncated.lyrdb"))


def test_unknown_rule_fails():
    with pytest.raises(ValueError):
        routed_logic.drc_items(case("drc_unknown_rule.lyrdb"))


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_setup_and_hold_slack():
    assert routed_logic.worst_slack(case("timing_slow.txt"), "max") == pytest.approx(9.2811)
    assert routed_logic.worst_slack(case("timing_slow.txt"), "min") == pytest.approx(0.2703)


def test_negative_slack_keeps_its_sign():
    assert routed_logic.worst_slack(case("timing_fast.txt"), "min") == pytest.approx(-0.042)


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_corner_in_both_orders(order):
    hold = {corner: routed_logic.worst_slack(case(f"timing_{corner}.txt"), "min") for corner in order}
    setup = {corner: routed_logic.worst_slack(case(f"timing_{corner}.txt"), "max") for corner in order}
    assert routed_logic.worst_of(hold) == (pytest.approx(-0.042), "fast")
    assert routed_logic.worst_of(setup) == (pytest.approx(9.2811), "slow")


def test_unconstrained_design_fails():
    with pytest.raises(ValueError):
        routed_logic.worst_slack(case("timing_unconstrained.txt"), "max")


def test_missing_hold_report_fails():
    with pytest.raises(ValueError):
        routed_logic.worst_slack(case("timing_no_hold.txt"), "min")


def test_no_corner_fails():
    with pytest.raises(ValueError):
        routed_logic.worst_of({})


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_total_row():
    totals = routed_logic.power_totals(case("power.txt"))
    assert totals["total"] == pytest.approx(9.718e-8)
    assert totals["leakage"] == pytest.approx(4.391e-8)
    assert totals["internal"] == pytest.approx(4.6857e-8)


def test_power_by_cell_type():
    cells = routed_logic.power_by_cell(case("power.txt"))
    assert cells["sg13g2_dfrbpq_1"][0] == 2
    assert cells["sg13g2_dfrbpq_1"][1] == pytest.approx(1.0e-9)
    assert cells["sg13g2_dfrbpq_1"][2] == pytest.approx(5.0e-9)
    assert cells["sg13g2_fill_2"] == (1, 0.0, 0.0)


def test_total_that_is_not_its_sum_fails():
    with pytest.raises(ValueError):
        routed_logic.power_totals(case("power_unbalanced.txt"))


def test_missing_power_total_fails():
    with pytest.raises(ValueError):
        routed_logic.power_totals(case("power_no_total.txt"))


def test_cells_that_miss_the_total_fail():
    cells = routed_logic.power_by_cell(case("power.txt"))
    with pytest.raises(ValueError):
        routed_logic.print_cells(cells, 9.718e-8)


def test_no_cell_rows_fail():
    with pytest.raises(ValueError):
        routed_logic.power_by_cell(case("power_no_total.txt").split("cell ")[0])


# ------------------------------------------------------------------------------
# Analog share of the power bench
# ------------------------------------------------------------------------------

def test_analog_figure_of_the_deck():
    assert power_total.analog_uw(case("power_run.log")) == pytest.approx(0.690117)


def test_missing_analog_figure_fails():
    with pytest.raises(ValueError):
        power_total.analog_uw(case("power_run_missing.log"))


def test_repeated_analog_figure_fails():
    with pytest.raises(ValueError):
        power_total.analog_uw(case("power_run_twice.log"))


# ------------------------------------------------------------------------------
# Missing build and corner
# ------------------------------------------------------------------------------

def test_missing_build_file_fails(tmp_path):
    with pytest.raises(ValueError):
        routed_logic.Build(tmp_path).text("logs", "5_2_route.log")


def test_flow_bench_without_build_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--build", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "violations =" not in done.stdout


def test_power_post_at_another_corner_exits_non_zero(tmp_path):
    (tmp_path / "run.log").write_text(case("power_run.log"))
    environment = dict(os.environ, SIGNOFF_CORNER="ss_cold", SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "power_total.py"), "--build", str(tmp_path)],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "total_uw" not in done.stdout
