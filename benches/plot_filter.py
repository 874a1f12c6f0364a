# ==============================================================================
# plot_filter.py      filter response at each corner
# ==============================================================================

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402


def read_response(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    if not rows or "gain_response_db" not in names:
        raise ValueError(f"{path} holds no filter response")
    columns = list(zip(*rows))
    return columns[0], columns[names.index("gain_response_db")]


def main(arguments):
    if len(arguments) < 2:
        print("usage: plot_filter.py OUTPUT.png RUN_FOLDER...")
        return 1
    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for folder in arguments[1:]:
        found = sorted(glob.glob(os.path.join(folder, "**", "filter_response.dat"), recursive=True))
        if not found:
            print(f"Error: no filter_response.dat below {folder}")
            return 1
        frequency, gain = read_response(found[0])
        corner = os.path.basename(os.path.dirname(found[0]))
        axis.semilogx([f / 1e3 for f in frequency], gain, label=corner)

    axis.set_xlim(1, 1000)
    axis.set_ylim(-40, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("outp - outn over rep - act (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    figure.tight_layout()
    figure.savefig(arguments[0])
    print(f"wrote {arguments[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
