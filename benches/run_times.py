# ==============================================================================
# run_times.py        CPU time of every bench run, for doc/
# ==============================================================================

import os
import re
import sys

FIGURE = re.compile(r"^cpu_seconds = ([0-9.]+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"^(.*)_sample_\d+$")


def run_seconds(log):
    with open(log, errors="replace") as handle:
        found = FIGURE.findall(handle.read())
    if len(found) != 1:
        raise ValueError(f"{log} holds {len(found)} cpu_seconds lines, not one")
    return float(found[0])


def collect(spec_folder):
    """CPU seconds of each bench and run folder; samples of one corner add up."""
    if not os.path.isdir(spec_folder):
        raise ValueError(f"no folder {spec_folder}")
    runs = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            log = os.path.join(bench_folder, run, "run.log")
            if not os.path.isfile(log):
                continue
            sample = SAMPLE.match(run)
            key = (bench, f"{sample.group(1)}, all samples" if sample else run)
            count, seconds, longest = runs.get(key, (0, 0.0, 0.0))
            value = run_seconds(log)
            runs[key] = (count + 1, seconds + value, max(longest, value))
    if not runs:
        raise ValueError(f"{spec_folder} holds no run log")
    return runs


def table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Run", "     - Runs", "     - CPU minutes", "     - Longest run, minutes"]
    for (bench, run), (count, seconds, longest) in runs.items():
        lines += [f"   * - {bench}", f"     - {run}", f"     - {count}",
                  f"     - {seconds / 60:.1f}", f"     - {longest / 60:.1f}"]
    total = sum(seconds for _, seconds, _ in runs.values())
    longest = max(longest for _, _, longest in runs.values())
    lines += ["   * - all", "     - ", f"     - {sum(count for count, _, _ in runs.values())}",
              f"     - {total / 60:.1f}", f"     - {longest / 60:.1f}"]
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: run_times.py SPEC_FOLDER TARGET")
    try:
        runs = collect(sys.argv[1])
    except ValueError as error:
        sys.exit(f"run_times: {error}")
    lines = [".. run_times.py wrote this table from the run logs of one signoff run", ""]
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(lines + table(runs)) + "\n")


if __name__ == "__main__":
    main()
