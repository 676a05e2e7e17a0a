"""Phase noise by source, closed loop, from a noise budget."""

from pathlib import Path

import numpy as np

from noise import phase_noise as pn
from noise.phase_noise import NoiseError

MAX_BYTES = 150_000


def curves(budget, ring=None):
    """Label, offsets and L (dBc/Hz) of every curve, each source's jitter in its label, then the total and
    the ring's open-loop noise if given."""
    if not isinstance(budget, pn.Budget) or not budget.closed:
        raise NoiseError("the budget holds no source to draw")
    offset = pn.offsets_grid(budget.offset_hz)
    missing = [name for name in budget.closed if name not in budget.jitter_s]
    if missing:
        raise NoiseError(f"the budget gives no jitter for {', '.join(missing)}")
    drawn = []
    for name, s_phi in budget.closed.items():
        s_phi = np.asarray(s_phi, dtype=float)
        if s_phi.shape != offset.shape:
            raise NoiseError(f"source {name}: {s_phi.size} densities on {offset.size} offsets")
        drawn.append((f"{name}, {budget.jitter_s[name] * 1e12:.3f} ps", offset, pn.dbc(s_phi / 2)))
    drawn.append((f"total, {budget.total_jitter_s * 1e12:.3f} ps", offset, pn.dbc(np.asarray(budget.total) / 2)))
    if ring is not None:
        drawn.append((f"{ring.name}, open loop", ring.offset_hz, pn.dbc(ring.s_phi / 2)))
    return drawn


def draw(budget, path, ring=None, title=None, low_hz=1e4, high_hz=1e8):
    """Write the plot as a PNG of at most MAX_BYTES. ring, a phase_noise.Source, adds its open-loop curve."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    drawn = curves(budget, ring)
    figure, axes = pyplot.subplots(figsize=(9.0, 4.4), dpi=100)
    for i, (label, offset, level) in enumerate(drawn):
        if label.startswith("total"):
            axes.semilogx(offset, level, color="black", linewidth=2.0, label=label)
        elif ring is not None and i == len(drawn) - 1:
            axes.semilogx(offset, level, color="gray", linestyle="--", label=label)
        else:
            # the colour cycle holds ten colours, so the sources after them are dash-dotted
            axes.semilogx(offset, level, linewidth=1.2, label=label, color=f"C{i % 10}",
                          linestyle="-" if i < 10 else "-.")
    axes.axvspan(low_hz, high_hz, color="0.93", zorder=0)
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title or f"Phase noise by source at {budget.carrier_hz / 1e9:.2f} GHz, rms jitter "
                            f"{low_hz / 1e3:g} kHz to {high_hz / 1e6:g} MHz", fontsize=10)
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    total = drawn[len(budget.closed)][2]
    top = max(float(np.max(level)) for label, _, level in drawn[:len(budget.closed) + 1])
    axes.set_ylim(float(np.min(total)) - 70, top + 10)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise NoiseError(f"{path} is {size} bytes, more than {MAX_BYTES}")
    return path
