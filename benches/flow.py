# ==============================================================================
# flow.py             violations, slack and power of the routed logic
# ==============================================================================

import argparse
import os
import sys
import time

import routed_logic

CORNERS = ["slow", "fast"]


def violations(build):
    route_log = build.text("logs", "5_2_route.log")
    route = routed_logic.route_violations(route_log)
    antenna = routed_logic.antenna_violations(route_log)
    layout, density = routed_logic.drc_items(build.text("reports", "6_drc.lyrdb"))

    for rule, count in sorted(layout.items()):
        print(f"drc rule {rule}: {count}")
    for rule, count in sorted(density.items()):
        print(f"density rule {rule}: {count}, judged on the chip after its fill")

    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {sum(layout.values())}")
    print(f"density_items = {sum(density.values())}")
    print(f"violations = {route + antenna + sum(layout.values())}")


def slacks(build):
    setup, hold = {}, {}
    for corner in CORNERS:
        report = routed_logic.time_corner(build, corner)
        print(report)
        setup[corner] = routed_logic.worst_slack(report, "max")
        hold[corner] = routed_logic.worst_slack(report, "min")
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")

    worst_setup, setup_corner = routed_logic.worst_of(setup)
    worst_hold, hold_corner = routed_logic.worst_of(hold)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")


def power(build):
    report = routed_logic.power_report(build)
    totals = routed_logic.power_totals(report)
    cells = routed_logic.power_by_cell(report)
    routed_logic.print_cells(cells, totals["total"])
    print(f"logic_leakage_nw = {totals['leakage'] * 1e9:.2f}")
    print(f"logic_nw = {totals['total'] * 1e9:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(routed_logic.ROOT / "build" / "flow"))
    arguments = parser.parse_args()

    start = time.process_time()
    build = routed_logic.Build(arguments.build)
    try:
        violations(build)
        slacks(build)
        power(build)
    except ValueError as error:
        sys.exit(f"flow: {error}")

    # OpenSTA runs as child processes, so their time is read from the children.
    children = os.times()
    seconds = time.process_time() - start + children.children_user + children.children_system
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
