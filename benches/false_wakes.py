# ==============================================================================
# false_wakes.py      false-wake curve of the record bench as a PNG
# ==============================================================================

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_curve(path):
    """Interferer level, false wakes and peak output from the bench's CSV."""
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != "interferer_mv,false_wakes,peak_mv":
        raise ValueError(f"{path} has no curve header")
    rows = [line.split(",") for line in lines[1:]]
    if not rows or any(len(row) != 3 for row in rows):
        raise ValueError(f"{path} holds a garbled or empty curve")
    return np.array(rows, dtype=float)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: false_wakes.py CURVE.csv OUT.png")
    curve = read_curve(sys.argv[1])
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(curve[:, 0], curve[:, 1], "o-", color="tab:red")
    axis.set_xlabel("keyed interferer peak at the gate, mV (RF off)")
    axis.set_ylabel("false wakes in 2,000 bits")
    axis.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, "model, typical corner, benches/record.py and benches/false_wakes.py", fontsize=6)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
