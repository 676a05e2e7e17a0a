"""Responses to the small phase step, transistors against the model, one panel a corner."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

T_REF_NS = 4.0


def main(target, runs):
    figure, axes = plt.subplots(1, len(runs), sharey=True, figsize=(7.5, 2.8), dpi=100, squeeze=False)
    for axis, run in zip(axes[0], runs):
        source = Path(run) / "step.csv"
        data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
        if data.shape[0] < 2 or data.shape[1] != 3:
            raise SystemExit(f"{source} holds no step response")
        time = data[:, 0] * T_REF_NS
        axis.plot(time, data[:, 1], "o-", markersize=3, label="transistors")
        axis.plot(time, data[:, 2], "s--", markersize=3, label="model")
        axis.axhline(0, color="black", linewidth=0.5)
        axis.set_title(Path(run).name)
        axis.set_xlabel("time after the step (ns)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("phase error / step")
    axes[0][0].legend()
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_step.py TARGET.png RUN_FOLDER...")
    main(sys.argv[1], sys.argv[2:])
