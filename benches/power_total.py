# ==============================================================================
# power_total.py      receiver power with the routed logic added
# ==============================================================================

import argparse
import os
import pathlib
import re
import sys

import routed_logic

# The typical Liberty is characterised at 1.2 V and 25 C, so it stands for
# the logic at the typical corner only.
CORNER = "tt"


def analog_uw(text):
    """The deck's own figure for the analog blocks and the reference."""
    found = re.findall(rf"^analog_uw = {routed_logic.NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one analog_uw in the run log, found {len(found)}")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(routed_logic.ROOT / "build" / "flow"))
    parser.add_argument("--log", default="run.log")
    arguments = parser.parse_args()

    try:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner != CORNER:
            raise ValueError(f"the logic has a Liberty view at {CORNER} only, not at {corner or 'no corner'}")

        log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.log
        if not log.is_file():
            raise ValueError(f"no {log}")
        analog = analog_uw(log.read_text(errors="replace"))

        report = routed_logic.power_report(routed_logic.Build(arguments.build))
        totals = routed_logic.power_totals(report)
        routed_logic.print_cells(routed_logic.power_by_cell(report), totals["total"])
    except ValueError as error:
        sys.exit(f"power_total: {error}")

    logic = totals["total"] * 1e9
    print(f"logic_leakage_nw = {totals['leakage'] * 1e9:.2f}")
    print(f"logic_nw = {logic:.2f}")
    print(f"total_uw = {analog + logic * 1e-3:.4f}")


if __name__ == "__main__":
    main()
