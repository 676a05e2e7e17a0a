"""Ring frequency against band code at the three tune voltages, one panel a corner, from oscillator bench runs."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_bands(run):
    source = Path(run) / "bands.csv"
    try:
        with open(source, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SystemExit(f"cannot read {source}: {error}")
    if len(rows) < 3 or len(rows[0]) < 3 or rows[0][0] != "code":
        raise SystemExit(f"{source} holds no band table")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise SystemExit(f"{source} has a line that is not numbers: {error}")
    if data.ndim != 2 or data.shape[1] != len(rows[0]):
        raise SystemExit(f"{source} has rows of unequal length")
    return rows[0][1:], data


def main(target, runs):
    figure, axes = plt.subplots(1, len(runs), sharey=True, figsize=(7.5, 2.8), dpi=100, squeeze=False)
    for axis, run in zip(axes[0], runs):
        names, data = read_bands(run)
        for column, name in enumerate(names, start=1):
            vtune = name.removeprefix("f_").removesuffix("v_ghz")
            axis.plot(data[:, 0], data[:, column], linewidth=1, label=f"{float(vtune):.3f} V")
        axis.axhspan(6.0, 8.0, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(Path(run).name)
        axis.set_xlabel("band code")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][0].legend(title="vtune", fontsize=7, title_fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_tuning.py TARGET.png RUN_FOLDER...")
    main(sys.argv[1], sys.argv[2:])
