"""Lock transient of the closed loop: phase error and vtune per reference cycle, with the small step marked."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise SystemExit(f"{source} holds no lock transient")
    time, error, vtune, stepped = data[:, 0] * 1e9, data[:, 1] * 1e12, data[:, 2], data[:, 3]
    if np.any(np.diff(stepped) < 0) or not np.all(np.isin(stepped, (0, 1))):
        raise SystemExit(f"{source} marks the stepped edges out of order")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time, error, ".-", markersize=3)
    top.axhspan(-2, 2, color="tab:green", alpha=0.15)
    if np.any(stepped == 1):
        step = time[np.argmax(stepped == 1)]
        for axis in (top, bottom):
            axis.axvline(step, color="gray", linestyle="--", linewidth=0.8)
        top.annotate("3 ps step", (step, 1), xytext=(4, 0), textcoords="offset points", fontsize=8)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    bottom.plot(time, vtune * 1e3, ".-", markersize=3, color="tab:orange")
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
