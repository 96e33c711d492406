"""Draw the ring's tuning curves from the table that `ring_tuning.py curves` writes.

usage: plot_tuning.py TABLE PNG

Each band code is drawn as a line from vlo through vmid to vhi; the 4.0 and 6.0 GHz
ends of the range are marked. The table's header names the corner.
"""
import sys
from pathlib import Path

import numpy as np


def read(path):
    """The header lines, the codes and the frequencies (codes by window point) in GHz."""
    text = Path(path).read_text().splitlines()
    header = [line[1:].strip() for line in text if line.startswith("#")]
    if len(header) < 2 or "vctrl =" not in header[1]:
        raise ValueError(f"{path}: not a ring tuning table")
    volts = [float(value) for value in header[1].split("vctrl =")[1].replace("V", "").split(",")]
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(volts) + 1:
        raise ValueError(f"{path}: {table.shape[1] - 1} frequency columns for {len(volts)} voltages")
    return header, np.array(volts), table[:, 0].astype(int), table[:, 1:] / 1e9


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_tuning.py TABLE PNG", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    header, volts, codes, ghz = read(arguments[0])
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=100)
    for code, row in zip(codes, ghz):
        axes.plot(volts * 1e3, row, color="C0" if code % 8 else "C3", linewidth=0.6 if code % 8 else 1.0)
    for target in (4.0, 6.0):
        axes.axhline(target, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (mV)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"{header[0]}; codes 0 to 63, every eighth in red", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
