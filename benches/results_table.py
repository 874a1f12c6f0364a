# ==============================================================================
# results_table.py    datasheet results table from a sign-off run
# ==============================================================================

import csv
import glob
import json
import os
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]

SOURCE_OF_BENCH = {
    "model":  "model against extracted core",
    "record": "model",
    "logic":  "RTL",
    "flow":   "routed logic",
}

EXTRACTED_MARK = "core, extracted by the project"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_rows(configuration):
    with open(configuration, "rb") as handle:
        top = tomllib.load(handle)
    rows = []
    included = top.get("include")
    if included:
        with open(included, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows + top.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            corner = where.split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(
                (float(record["value"]), record["netlist"], "sample" in where))
    return values


STATUS_WORDS = {"pass": "met", "fail": "missed"}


def read_status(path, pending):
    """Each row's verdict, with a missed row on the open items marked open."""
    with open(path) as handle:
        report = json.load(handle)
    opened = set()
    if os.path.isfile(pending):
        with open(pending) as handle:
            for line in handle:
                key = line.split()[0] if line.strip() and not line.startswith("#") else ""
                if key.count(":") == 2 and key.split(":")[1] == "spec":
                    opened.add(key.split(":")[2])
    status = {}
    for item in report["checks"]["spec"]["items"]:
        word = STATUS_WORDS.get(item["status"], item["status"])
        if word == "missed" and item["name"] in opened:
            word = "missed, open"
        status[item["name"]] = word
    return status


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) if parts else "printed"


def value_text(entries):
    if not entries:
        return ""
    numbers = [value for value, _, _ in entries]
    if len(numbers) > 1 or entries[0][2]:
        return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"
    return f"{numbers[0]:.4g}"


def source_text(row, folder):
    """Where a figure comes from, by its bench and the cells that the bench ran."""
    bench = row["figure"].split(".")[0]
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    cells = glob.glob(os.path.join(folder, bench, "*", "cells.spice"))
    if not cells:
        return "not run"
    with open(cells[0]) as handle:
        extracted = EXTRACTED_MARK in handle.read()
    return "extracted core, other blocks schematic" if extracted else "schematic"


HEADINGS = ["Row", "Limit", "Unit"] + CORNERS + ["Source", "Status"]


def result_cells(rows, values, status, folder):
    """One list of cells for each row, in the order of HEADINGS."""
    table_rows = []
    for row in rows:
        entries = values.get(row["name"], {})
        state = status.get(row["name"], "not run")
        if row.get("stretch"):
            state = "printed" if entries else "not measured"
        table_rows.append([row["name"], limit_text(row), row.get("unit", "")]
                          + [value_text(entries.get(corner, [])) for corner in CORNERS]
                          + [source_text(row, folder), state])
    return table_rows


def table(rows, values, status, folder):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADINGS] + result_cells(rows, values, status, folder):
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines


def markdown_table(rows, values, status, folder):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    for cells in result_cells(rows, values, status, folder):
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def margin_table(rows, values):
    lines = [
        "The table below gives, for each row with a limit, its worst figure over",
        "the corners and samples of the same run and its distance from the limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst",
        "     - Where",
        "     - Margin",
        "     - Unit",
    ]
    for row in rows:
        if row.get("stretch") or not ("min" in row or "max" in row):
            continue
        entries = [(value, corner) for corner, cell in values.get(row["name"], {}).items()
                   for value, _, _ in cell]
        if not entries:
            lines += [f"   * - {row['name']}", f"     - {limit_text(row)}",
                      "     - not measured", "     - ", "     - ", f"     - {row.get('unit', '')}"]
            continue
        margins = []
        for value, corner in entries:
            room = []
            if "max" in row:
                room.append(row["max"] - value)
            if "min" in row:
                room.append(value - row["min"])
            margins.append((min(room), value, corner))
        margin, value, corner = min(margins)
        lines += [
            f"   * - {row['name']}",
            f"     - {limit_text(row)}",
            f"     - {value:.4g}",
            f"     - {corner}",
            f"     - {margin:.4g}",
            f"     - {row.get('unit', '')}",
        ]
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 6:
        print("usage: results_table.py CONFIGURATION SPEC_FOLDER REPORT.json RESULTS.rst MARGINS.rst RESULTS.md")
        return 1
    configuration, folder, report, output, margins, markdown = arguments
    for path in (configuration, os.path.join(folder, "values.csv"), report):
        if not os.path.isfile(path):
            print(f"Error: {path} is missing")
            return 1
    rows = read_rows(configuration)
    values = read_values(os.path.join(folder, "values.csv"))
    status = read_status(report, os.path.join(os.path.dirname(configuration), "pending"))
    if not values:
        print("Error: the run holds no values")
        return 1

    header = [
        f".. results_table.py wrote this table from {os.path.join(folder, 'values.csv')}",
        "",
    ]
    with open(output, "w") as handle:
        handle.write("\n".join(header + table(rows, values, status, folder)) + "\n")
    with open(margins, "w") as handle:
        handle.write("\n".join(header + margin_table(rows, values)) + "\n")
    with open(markdown, "w") as handle:
        handle.write("\n".join(markdown_table(rows, values, status, folder)) + "\n")
    print(f"wrote {output}, {margins} and {markdown} with {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
