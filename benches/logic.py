# ==============================================================================
# logic.py            threshold_search benches in Verilator and Icarus
# ==============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys

BENCH      = "build/logic/logic_bench"
RESET_TEST = "build/logic/reset_test.vvp"
TYPICAL    = "model/typical.params"
OVERSHOOT  = "model/search_q079.params"
SEED       = 1

BUILD_SECONDS = 600
RUN_SECONDS   = 120


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# The offsets put the release half a code from the nearest levels, except
# where a case needs the lowest quiet code out of range.
CASES = [
    # name           kind          parameters  overrides
    ("typical",     "typical",     TYPICAL,    {"offset_mv": -0.5}),
    ("noiseless",   "single",      TYPICAL,    {"offset_mv": -0.5, "noise_on": 0}),
    ("hysteresis",  "single",      TYPICAL,    {"offset_mv": 1.2, "noise_on": 0,
                                                "trip_mv": 2.5, "release_mv": -2.5}),
    ("overshoot",   "single",      OVERSHOOT,  {"offset_mv": -0.5, "noise_on": 0}),
    ("range_high",  "fail",        TYPICAL,    {"offset_mv": 19.5}),
    ("range_edge",  "fail",        TYPICAL,    {"offset_mv": 17.5}),
    ("range_top",   "fail",        TYPICAL,    {"offset_mv": 22.0}),
    ("range_again", "fail_repeat", TYPICAL,    {"offset_mv": 22.0, "noise_on": 0}),
    ("preset_low",  "fail",        TYPICAL,    {"offset_mv": -28.0}),
    ("final_wake",  "final_wake",  TYPICAL,    {"offset_mv": -0.5, "noise_on": 0}),
]


def write_parameters(base, overrides, path):
    """Copy of a model parameter file with some entries replaced."""
    try:
        with open(base) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise LogicError(f"no parameter file {base}") from None

    left = dict(overrides)
    written = []
    for line in lines:
        fields = line.split()
        if fields and not line.startswith("#") and fields[0] in left:
            line = f"{fields[0]:<22} {left.pop(fields[0])}"
        written.append(line)
    if left:
        raise LogicError(f"{base} has no entry {', '.join(sorted(left))}")

    with open(path, "w") as handle:
        handle.write("\n".join(written) + "\n")


# ------------------------------------------------------------------------------
# Output parsers
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^figure (\w+) (-?\d+(?:\.\d+)?)$")


def parse_bench(text, name):
    """Figures and failure lines of one logic bench run."""
    figures = {}
    failures = []
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("- "):
            continue
        if line.startswith("failure "):
            failures.append(line[len("failure "):])
            continue
        if line == f"end {name}":
            ended = True
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicError(f"case {name}: unread line: {line}")
        figures[match.group(1)] = float(match.group(2))

    if not ended:
        raise LogicError(f"case {name}: the bench did not reach its end")
    counted = figures.get(f"failures_{name}")
    if counted is None:
        raise LogicError(f"case {name}: no failure count")
    if counted != len(failures):
        raise LogicError(f"case {name}: {len(failures)} failure lines against a count of {counted:g}")
    return figures, failures


RESET_FIGURES = ("unknown_outputs", "checks", "reset_errors", "searches_done", "found_code")
RESET_NOTES   = ("unknown output ", "reset value wrong ")


def parse_reset(text):
    """Figures of the Icarus reset test."""
    figures = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(RESET_NOTES):
            continue
        if "$finish called" in line:
            finished = True
            continue
        fields = line.split(" = ")
        if len(fields) != 2 or fields[0] not in RESET_FIGURES:
            raise LogicError(f"reset test: unread line: {line}")
        try:
            figures[fields[0]] = int(fields[1])
        except ValueError:
            raise LogicError(f"reset test: not a count: {line}") from None

    missing = [name for name in RESET_FIGURES if name not in figures]
    if missing:
        raise LogicError(f"reset test: no {', '.join(missing)}")
    if not finished:
        raise LogicError("reset test: the simulation did not finish")
    if figures["checks"] <= 0:
        raise LogicError("reset test: no output was checked")
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, seconds, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise LogicError(f"{what}: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what}: no result within {seconds} s") from None
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise LogicError(f"{what}: exit status {result.returncode}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args()

    cases = CASES
    if arguments.case:
        known = {case[0] for case in CASES}
        unknown = sorted(set(arguments.case) - known)
        if unknown:
            raise LogicError(f"no case {', '.join(unknown)}")
        cases = [case for case in CASES if case[0] in arguments.case]

    folder = os.environ.get("SIGNOFF_DIR", "build/logic/run")
    os.makedirs(folder, exist_ok=True)

    run(["make", "-s", "logic"], BUILD_SECONDS, "build")

    failures = 0
    figures = {}
    for name, kind, base, overrides in cases:
        parameters = os.path.join(folder, f"{name}.params")
        write_parameters(base, overrides, parameters)
        output = run([BENCH, f"+model_params={parameters}", f"+model_seed={SEED}",
                      f"+case={name}", f"+kind={kind}"], RUN_SECONDS, f"case {name}")
        case_figures, case_failures = parse_bench(output, name)
        for text in case_failures:
            print(f"failure {text}", file=sys.stderr)
        failures += len(case_failures)
        figures.update(case_figures)

    reset = parse_reset(run(["vvp", "-n", RESET_TEST], RUN_SECONDS, "reset test"))

    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"reset_checks = {reset['checks']}")
    print(f"reset_errors = {reset['reset_errors']}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic: {error}")
