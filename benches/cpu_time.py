# ==============================================================================
# cpu_time.py         CPU seconds of the calling simulator
# ==============================================================================

import os
import sys

SIMULATOR = "ngspice"

# ngspice runs shell commands through sh, which may or may not stay between
# the two, so the walk goes up a few parents until it meets the simulator.
MAX_PARENTS = 4


def read_stat(proc, pid):
    """Name, parent and CPU ticks (user plus system) of one process."""
    path = os.path.join(proc, str(pid), "stat")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise ValueError(f"no {path}")

    # The name sits in parentheses and may hold spaces.
    opening, closing = text.find("("), text.rfind(")")
    if opening < 0 or closing < opening:
        raise ValueError(f"{path} has no process name")
    fields = text[closing + 1:].split()
    if len(fields) < 13:
        raise ValueError(f"{path} holds {len(fields)} fields after the name")
    try:
        parent = int(fields[1])
        ticks = int(fields[11]) + int(fields[12])
    except ValueError:
        raise ValueError(f"{path} has a field that is not a number")
    return text[opening + 1:closing], parent, ticks


def simulator_seconds(pid, proc="/proc", tick_rate=None):
    tick_rate = tick_rate or os.sysconf("SC_CLK_TCK")
    for _ in range(MAX_PARENTS):
        name, parent, ticks = read_stat(proc, pid)
        if name == SIMULATOR:
            return ticks / tick_rate
        pid = parent
    raise ValueError(f"no {SIMULATOR} within {MAX_PARENTS} parents")


def main():
    try:
        seconds = simulator_seconds(os.getppid())
    except ValueError as error:
        sys.exit(f"cpu_time: {error}")
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
