"""Rail noise as the calibration's counts see it: the rms frequency error of a count with the loop open, and
seeded rail sequences that the model's ring reads."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REFERENCE_HZ = 250e6
SEQUENCE_MAGIC = "lovsa-rail"

# sinc lobes integrated point by point; above them the lobes are replaced by their mean
LOBES = 400
POINTS_PER_LOBE = 32
TAIL_POINTS_PER_DECADE = 200


class CountNoiseError(RuntimeError):
    pass


def spectrum(frequency_hz, density):
    """A one-sided density (V^2/Hz) checked for use: at least two points, frequencies positive and rising,
    densities finite and positive."""
    try:
        frequency = np.asarray(frequency_hz, dtype=float)
        values = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise CountNoiseError(f"spectrum is not numbers: {error}") from error
    if frequency.ndim != 1 or values.shape != frequency.shape or frequency.size < 2:
        raise CountNoiseError(f"spectrum needs two equal 1-D arrays of at least two points, not shapes "
                              f"{frequency.shape} and {values.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise CountNoiseError("spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CountNoiseError("spectrum frequencies must be positive and rising")
    if np.any(values <= 0):
        raise CountNoiseError("spectrum densities must be positive")
    return frequency, values


def density_at(frequency_hz, density, at_hz):
    """Density at the given frequencies, interpolated on log-log axes; a frequency outside the spectrum fails."""
    frequency, values = spectrum(frequency_hz, density)
    at = np.asarray(at_hz, dtype=float)
    if at.size and (at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9)):
        raise CountNoiseError(f"{at.min():.4g} to {at.max():.4g} Hz lies outside the spectrum's "
                              f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))


def count_noise_hz(frequency_hz, density, krail_hz_per_v, cycles, reference_hz=REFERENCE_HZ):
    """Rms frequency error of a count over `cycles` reference periods, the ring at K_rail on a rail of the given
    one-sided density: sigma^2 = integral of K_rail^2 S_v(f) sinc^2(f T) df over the spectrum's range."""
    frequency, values = spectrum(frequency_hz, density)
    if not (isinstance(cycles, (int, np.integer)) and cycles > 0):
        raise CountNoiseError(f"a count of {cycles!r} reference cycles is not a positive whole number")
    if not (math.isfinite(krail_hz_per_v) and krail_hz_per_v != 0):
        raise CountNoiseError(f"rail pushing {krail_hz_per_v!r} Hz/V is not a finite non-zero slope")
    if not (math.isfinite(reference_hz) and reference_hz > 0):
        raise CountNoiseError(f"reference {reference_hz!r} Hz is not a positive frequency")
    window = cycles / reference_hz
    low, high = frequency[0], frequency[-1]

    split = min(high, LOBES / window)
    total = 0.0
    if split > low:
        lobes = np.linspace(low, split, int(math.ceil((split - low) * window * POINTS_PER_LOBE)) + 2)
        total += np.trapezoid(density_at(frequency, values, lobes) * np.sinc(lobes * window) ** 2, lobes)
    if high > split:
        tail = np.geomspace(split, high, int(math.ceil(math.log10(high / split) * TAIL_POINTS_PER_DECADE)) + 2)
        mean_lobe = 0.5 / (math.pi * tail * window) ** 2
        total += np.trapezoid(density_at(frequency, values, tail) * mean_lobe, tail)
    return abs(krail_hz_per_v) * math.sqrt(total)


def shaped_spectrum(level_v_per_rthz, corner_hz, low_hz=1e3, high_hz=1e9, points_per_decade=10):
    """A density flat at level up to corner_hz and falling as 1/f in V/sqrt(Hz) above it."""
    if not (level_v_per_rthz > 0 and low_hz < corner_hz < high_hz and low_hz > 0):
        raise CountNoiseError(f"no spectrum of {level_v_per_rthz} V/sqrt(Hz) with a corner at {corner_hz} Hz "
                              f"between {low_hz} and {high_hz} Hz")
    frequency = np.geomspace(low_hz, high_hz, int(round(math.log10(high_hz / low_hz) * points_per_decade)) + 1)
    return frequency, level_v_per_rthz ** 2 * np.minimum(1.0, (corner_hz / frequency) ** 2)


def points_spectrum(points, low_hz=1e3, high_hz=1e9, points_per_decade=10):
    """A density through (frequency in Hz, V/sqrt(Hz)) points, interpolated on log-log axes and held at the end
    points' levels below the first and above the last."""
    try:
        frequency, level = (np.asarray(column, dtype=float) for column in zip(*points))
    except (TypeError, ValueError) as error:
        raise CountNoiseError(f"spectrum points {points!r} are not (frequency, level) pairs") from error
    frequency, level = spectrum(frequency, level)
    density = level ** 2
    if not 0 < low_hz < high_hz:
        raise CountNoiseError(f"no spectrum between {low_hz} and {high_hz} Hz")
    grid = np.geomspace(low_hz, high_hz, int(round(math.log10(high_hz / low_hz) * points_per_decade)) + 1)
    grid = np.union1d(grid, frequency[(frequency > low_hz) & (frequency < high_hz)])
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return grid, values


@dataclass
class Sequence:
    step_s: float
    values_v: np.ndarray

    @property
    def span_s(self):
        return self.step_s * (self.values_v.size - 1)


def rail_sequence(frequency_hz, density, step_s, samples, seed, top_hz=None):
    """Rail deviations on a uniform grid, periodic over `samples` points, whose bins between the grid's lowest
    frequency and its Nyquist frequency (or top_hz) carry exactly the density's power, each at a seeded random
    phase. The sum of many such bins is Gaussian to a close approximation."""
    frequency, values = spectrum(frequency_hz, density)
    if not (isinstance(samples, (int, np.integer)) and samples >= 8 and samples % 2 == 0):
        raise CountNoiseError(f"a sequence of {samples!r} samples is not an even count of at least 8")
    if not (math.isfinite(step_s) and step_s > 0):
        raise CountNoiseError(f"time step {step_s!r} s is not positive")
    if not (isinstance(seed, (int, np.integer)) and seed >= 0):
        raise CountNoiseError(f"seed {seed!r} is not a whole number of at least 0")
    bins = band_bins(samples, step_s, top_hz)
    amplitude = np.sqrt(density_at(frequency, values, bins) * samples / (2 * step_s))
    phase = np.random.default_rng(seed).uniform(0.0, 2 * np.pi, bins.size)
    coefficients = np.zeros(samples // 2 + 1, dtype=complex)
    coefficients[1:1 + bins.size] = amplitude * np.exp(1j * phase)
    return Sequence(float(step_s), np.fft.irfft(coefficients, n=samples))


def band_bins(samples, step_s, top_hz=None):
    """Frequencies of the bins a sequence carries: the grid's lowest up to below its Nyquist frequency, or up to
    top_hz."""
    bins = np.arange(1, samples // 2) / (samples * step_s)
    if top_hz is not None:
        if not top_hz > bins[0]:
            raise CountNoiseError(f"top frequency {top_hz!r} Hz lies below the sequence's lowest bin")
        bins = bins[bins <= top_hz]
    return bins


def band_rms(frequency_hz, density, low_hz, high_hz, points_per_decade=1000):
    """Rms voltage of the density integrated from low_hz to high_hz."""
    if not 0 < low_hz < high_hz:
        raise CountNoiseError(f"band {low_hz} to {high_hz} Hz is empty")
    grid = np.geomspace(low_hz, high_hz, int(math.ceil(math.log10(high_hz / low_hz) * points_per_decade)) + 2)
    return math.sqrt(np.trapezoid(density_at(frequency_hz, density, grid), grid))


def sequence_check(sequence, frequency_hz, density, top_hz=None):
    """The sequence's rms against the density's integral over the band it carries, and the worst deviation in
    dB of its periodogram from the density, each averaged over a decade (a partial decade at the ends)."""
    values = np.asarray(sequence.values_v, dtype=float)
    samples = values.size
    if samples < 8 or samples % 2:
        raise CountNoiseError(f"a sequence of {samples} samples cannot be checked")
    bins = band_bins(samples, sequence.step_s, top_hz)
    resolution = 1.0 / (samples * sequence.step_s)
    rms = float(np.sqrt(np.mean((values - values.mean()) ** 2)))
    expected = band_rms(frequency_hz, density, bins[0] - resolution / 2, bins[-1] + resolution / 2)

    spectrum_bins = np.fft.rfft(values)[1:1 + bins.size]
    periodogram = 2 * np.abs(spectrum_bins) ** 2 / (samples ** 2 * resolution)
    target = density_at(frequency_hz, density, bins)
    decades = np.floor(np.log10(bins))
    worst = 0.0
    for decade in np.unique(decades):
        inside = decades == decade
        worst = max(worst, abs(10 * math.log10(periodogram[inside].mean() / target[inside].mean())))
    return {"rms_v": rms, "band_rms_v": expected, "low_hz": float(bins[0]), "high_hz": float(bins[-1]),
            "shape_db": worst}


def write_sequence(path, sequence):
    lines = [f"{SEQUENCE_MAGIC} {sequence.step_s * 1e9:.6f} {sequence.values_v.size}"]
    lines += [f"{value:.9e}" for value in sequence.values_v]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sequence(path):
    """A sequence as the model reads it: a title line with the step in ns and the count, then one value a line."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise CountNoiseError(f"cannot read rail sequence {path}: {error}") from error
    if lines and lines[-1] == "":
        lines.pop()
    words = lines[0].split() if lines else []
    if len(words) != 3 or words[0] != SEQUENCE_MAGIC:
        raise CountNoiseError(f"rail sequence {path} does not begin with '{SEQUENCE_MAGIC} STEP_NS COUNT'")
    try:
        step_ns, count = float(words[1]), int(words[2])
        values = np.array([float(line) for line in lines[1:]])
    except ValueError as error:
        raise CountNoiseError(f"rail sequence {path} has a line that is not a number: {error}") from error
    if not (math.isfinite(step_ns) and step_ns > 0) or count != values.size or count < 2:
        raise CountNoiseError(f"rail sequence {path} gives a step of {step_ns} ns and {count} values, and holds "
                              f"{values.size}")
    if not np.all(np.isfinite(values)):
        raise CountNoiseError(f"rail sequence {path} holds a value that is not finite")
    return Sequence(step_ns * 1e-9, values)
