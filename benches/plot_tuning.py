"""Ring frequency against band code at the three tune voltages, one panel a corner, from oscillator bench runs,
and below it the fine path of the bands nearest 6, 7 and 8 GHz as its departure from the secant between the
trim points."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_rows(source, reader=csv.reader):
    try:
        with open(source, newline="") as handle:
            return list(reader(handle))
    except OSError as error:
        raise SystemExit(f"cannot read {source}: {error}")


def read_bands(run):
    source = Path(run) / "bands.csv"
    rows = read_rows(source)
    if len(rows) < 3 or len(rows[0]) < 3 or rows[0][0] != "code":
        raise SystemExit(f"{source} holds no band table")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise SystemExit(f"{source} has a line that is not numbers: {error}")
    if data.ndim != 2 or data.shape[1] != len(rows[0]):
        raise SystemExit(f"{source} has rows of unequal length")
    return rows[0][1:], data


TRIM_V = (0.175, 0.475)


def read_fine(run):
    """Tune sweeps of fine.csv as {target: (band, vtunes, frequencies in GHz)}."""
    source = Path(run) / "fine.csv"
    rows = read_rows(source, csv.DictReader)
    sweeps = {}
    try:
        for row in rows:
            band, vtunes, frequencies = sweeps.setdefault(row["target"], (int(row["band"]), [], []))
            vtunes.append(float(row["vtune_v"]))
            frequencies.append(float(row["f_ghz"]))
    except (KeyError, ValueError, TypeError) as error:
        raise SystemExit(f"{source} has a line that cannot be read: {error}")
    if not sweeps:
        raise SystemExit(f"{source} holds no tune sweep")
    for name, (band, vtunes, frequencies) in sweeps.items():
        if not all(any(abs(v - point) < 1e-6 for v in vtunes) for point in TRIM_V):
            raise SystemExit(f"{source}: the {name} sweep misses a trim point")
    return {name: (band, np.array(v), np.array(f)) for name, (band, v, f) in sweeps.items()}


def departure_mhz(vtunes, frequencies):
    """Frequency less the secant through the trim points, in MHz."""
    low, high = (int(np.argmin(np.abs(vtunes - point))) for point in TRIM_V)
    slope = (frequencies[high] - frequencies[low]) / (vtunes[high] - vtunes[low])
    return 1e3 * (frequencies - frequencies[low] - slope * (vtunes - vtunes[low]))


def main(target, runs):
    figure, axes = plt.subplots(2, len(runs), sharey="row", figsize=(7.5, 5.2), dpi=100, squeeze=False)
    for axis, run in zip(axes[1], runs):
        for name, (band, vtunes, frequencies) in read_fine(run).items():
            axis.plot(vtunes, departure_mhz(vtunes, frequencies), marker="o", markersize=2.5, linewidth=1,
                      label=f"{name.upper().replace('G', ' GHz')}, band {band}")
        for point in TRIM_V:
            axis.axvline(point, color="grey", linewidth=0.6, linestyle=":")
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[1][0].set_ylabel("off the trim secant (MHz)")
    axes[1][0].legend(fontsize=6)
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
