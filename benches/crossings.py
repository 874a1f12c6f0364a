# ==============================================================================
# crossings.py        table of the crossing runs for doc/
# ==============================================================================

import datetime
import os
import sys

CORNERS = {
    "ss_cold":     "ss, 1.08 V, 0 C, passives wcs",
    "ss_cold_bcs": "ss, 1.08 V, 0 C, passives bcs",
    "ff_hot_low":  "ff, 1.08 V, 70 C, passives bcs",
    "ff_hot_wcs":  "ff, 1.32 V, 70 C, passives wcs",
    "ff_cold":     "ff, 1.32 V, 0 C, passives bcs",
}

HEADER = [
    ".. ==============================================================================",
    ".. crossings.rst      receiver benches at the crossings, generated",
    ".. ==============================================================================",
]


# ------------------------------------------------------------------------------
# signoff's own table of a run folder
# ------------------------------------------------------------------------------

def read_table(folder):
    path = os.path.join(folder, "spec", "table.md")
    if not os.path.isfile(path):
        sys.exit(f"crossings: no {path}, so that run did not finish")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("|")]
    if len(lines) < 3:
        sys.exit(f"crossings: {path} holds no row")
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    width = len(rows[0])
    for row in rows:
        if len(row) != width:
            sys.exit(f"crossings: {path} has a row of {len(row)} cells, not {width}")
    return rows[0], rows[2:]


def list_table(head, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines.append(f"   * - {row[0] or ' '}")
        lines += [f"     - {cell or ' '}" for cell in row[1:]]
    return lines


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) < 3:
        sys.exit("usage: crossings.py RUN_FOLDER... TARGET")
    folders, target = sys.argv[1:-1], sys.argv[-1]
    tables = [(folder, *read_table(folder)) for folder in folders]

    title = "saswur crossing runs"
    lines = HEADER + ["", "=" * len(title), title, "=" * len(title), "",
                      "1 Corners", "=========", "",
                      f"The runs were made by `make crossings` on {datetime.date.today()}.",
                      "Every figure is from signoff sim on the drawn core's extraction with the",
                      "other blocks as schematic. The corners are the following.", ""]
    lines += [f"- {name}: {text}" for name, text in CORNERS.items()]
    for number, (folder, head, rows) in enumerate(tables, start=2):
        heading = f"{number} Runs in {folder}"
        lines += ["", heading, "=" * len(heading), "",
                  "The table is signoff's own, failures included.", ""]
        lines += list_table(head, rows)

    # figures of each crossing, written by hand beside the generated tables
    notes = "crossings_notes.rst"
    if not os.path.isfile(os.path.join(os.path.dirname(target), notes)):
        sys.exit(f"crossings: no {notes} beside {target}")
    lines += ["", f".. include:: {notes}"]
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
