# ==============================================================================
# routed_logic.py     flow reports and OpenSTA runs of the routed logic
# ==============================================================================

import collections
import os
import pathlib
import re
import subprocess
import xml.etree.ElementTree

ROOT      = pathlib.Path(__file__).resolve().parents[1]
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM  = "ihp-sg13g2"
DESIGN    = "threshold_search"

LIBERTY = {
    "slow":    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast":    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# A run takes about a second, so a hung tool fails the bench long before
# signoff's own time-out.
TOOL_TIMEOUT_S = 300

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


# ------------------------------------------------------------------------------
# Build folders
# ------------------------------------------------------------------------------

class Build:
    def __init__(self, work):
        work = pathlib.Path(work)
        where = pathlib.Path(PLATFORM) / DESIGN / "base"
        self.results = work / "results" / where
        self.reports = work / "reports" / where
        self.logs    = work / "logs" / where

    def file(self, folder, name):
        path = getattr(self, folder) / name
        if not path.is_file():
            raise ValueError(f"no {path}")
        return path

    def text(self, folder, name):
        return self.file(folder, name).read_text(errors="replace")


def liberty(corner):
    path = FLOW_HOME / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not path.is_file():
        raise ValueError(f"no {path}")
    return path


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

def route_violations(text):
    """Violations left by the last pass of the detailed router."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise ValueError("the route log has no final violation count")
    return int(found[-1])


def antenna_violations(text):
    """Net and pin violations of the last antenna check."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise ValueError("the antenna log has no net and pin counts")
    return int(nets[-1]) + int(pins[-1])


def drc_items(text):
    """Items of a KLayout report database by rule, split into layout rules
    and the density rules that the deck states as a share of an area."""
    try:
        root = xml.etree.ElementTree.fromstring(text)
    except xml.etree.ElementTree.ParseError as error:
        raise ValueError(f"the DRC report is not XML ({error})")
    items = root.find("items")
    rules = root.find("categories")
    if root.tag != "report-database" or items is None or rules is None:
        raise ValueError("the DRC report has no rule or item list")

    described = {}
    for rule in rules.findall("category"):
        described[(rule.findtext("name") or "").strip()] = rule.findtext("description") or ""

    layout, density = collections.Counter(), collections.Counter()
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in described:
            raise ValueError(f"a DRC item names the unknown rule {rule!r}")
        text = described[rule].lower()
        kind = density if "density" in text or "coverage ratio" in text else layout
        kind[rule] += int(item.findtext("multiplicity") or 1)
    return layout, density


# ------------------------------------------------------------------------------
# OpenSTA reports
# ------------------------------------------------------------------------------

def worst_slack(text, side):
    """Worst slack in ns from report_worst_slack -max or -min."""
    found = re.findall(rf"^worst slack {side} {NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one worst {side} slack, found {len(found)}")
    return float(found[0])


def worst_of(slacks):
    """Smallest slack over the corners, with the corner that sets it."""
    if not slacks:
        raise ValueError("no corner timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def power_totals(text):
    """Internal, switching, leakage and total power in W from report_power."""
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one power total row, found {len(found)}")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-15:
        raise ValueError("the power total is not the sum of its parts")
    return {"internal": internal, "switching": switching,
            "leakage": leakage, "total": total}


def power_by_cell(text):
    """Count, leakage and total power in W of each cell type."""
    rows = re.findall(rf"^cell (\S+) {NUMBER} {NUMBER} {NUMBER} {NUMBER}$", text, re.MULTILINE)
    if not rows:
        raise ValueError("no cell power rows")
    cells = {}
    for name, internal, switching, leakage, total in rows:
        count, leaked, drawn = cells.get(name, (0, 0.0, 0.0))
        cells[name] = (count + 1, leaked + float(leakage), drawn + float(total))
    return cells


# ------------------------------------------------------------------------------
# OpenSTA runs
# ------------------------------------------------------------------------------

def run_tool(command, script, environment):
    """Output of one OpenSTA or OpenROAD run, which must end cleanly."""
    environment = dict(os.environ, **{key: str(value) for key, value in environment.items()})
    try:
        done = subprocess.run(command + [str(script)], env=environment, cwd=ROOT,
                              capture_output=True, text=True, timeout=TOOL_TIMEOUT_S)
    except FileNotFoundError:
        raise ValueError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise ValueError(f"{command[0]} ran over {TOOL_TIMEOUT_S} s")
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^Error", output, re.MULTILINE):
        raise ValueError(f"{command[0]} failed:\n{output[-2000:]}")
    return output


def time_corner(build, corner):
    """OpenSTA report of the routed netlist at one Liberty corner."""
    return run_tool(["sta", "-no_init", "-no_splash", "-exit"],
                    ROOT / "benches" / "logic_timing.tcl",
                    {"LOGIC_LIBERTY": liberty(corner),
                     "LOGIC_NETLIST": build.file("results", "6_final.v"),
                     "LOGIC_SPEF":    build.file("results", "6_final.spef"),
                     "LOGIC_SDC":     ROOT / "flow" / "constraint.sdc"})


def power_report(build):
    """OpenSTA power report of the routed database at the typical Liberty."""
    return run_tool(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1"],
                    ROOT / "benches" / "logic_power.tcl",
                    {"LOGIC_LIBERTY":  liberty("typical"),
                     "LOGIC_DATABASE": build.file("results", "6_final.odb"),
                     "LOGIC_SPEF":     build.file("results", "6_final.spef")})


def print_cells(cells, total_w):
    """Leakage and power by cell type, largest first, without figure lines."""
    print(f"{'cell':<24} {'count':>5} {'leakage nW':>11} {'power nW':>9}")
    for name, (count, leaked, drawn) in sorted(cells.items(), key=lambda row: -row[1][2]):
        print(f"{name:<24} {count:>5} {leaked * 1e9:>11.2f} {drawn * 1e9:>9.2f}")
    summed = sum(drawn for _, _, drawn in cells.values())
    if abs(summed - total_w) > 0.01 * total_w:
        raise ValueError(f"cells sum to {summed * 1e9:.2f} nW against {total_w * 1e9:.2f} nW")
