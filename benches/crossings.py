# ==============================================================================
# crossings.py        table of the crossing runs for doc/
# ==============================================================================

import csv
import datetime
import os
import sys

CORNERS = {
    "ss_cold":     "ss, 1.08 V, 0 C, passives wcs",
    "ss_cold_bcs": "ss, 1.08 V, 0 C, passives bcs",
    "ff_hot_low":  "ff, 1.08 V, 70 C, passives bcs",
    "ff_hot_wcs":  "ff, 1.32 V, 70 C, passives wcs",
}


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        sys.exit(f"crossings: no {path}, so that run did not finish")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"crossings: {path} holds no figure")
    return rows


def main():
    folders, target = sys.argv[1:-1], sys.argv[-1]
    rows = [row for folder in folders for row in read_values(folder)]
    lines = [
        ".. ==============================================================================",
        ".. crossings.rst      receiver benches at the crossings, generated",
        ".. ==============================================================================",
        "",
        "===================",
        "saswur crossing runs",
        "===================",
        "",
        f"Written by benches/crossings.py from `make crossings`, run on {datetime.date.today()}.",
        "Every figure is from signoff sim on the drawn core's extraction with the other",
        "blocks as schematic. The corners are listed below.",
        "",
    ]
    lines += [f"- {name}: {text}" for name, text in CORNERS.items()]
    lines += ["", "The figures of the runs follow, failures too.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Row", "     - Corner", "     - Value", "     - Unit", "     - Netlist"]
    for row in rows:
        lines += [f"   * - {row['row']}", f"     - {row['where']}", f"     - {row['value']}",
                  f"     - {row['unit']}", f"     - {row['netlist']}"]
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
