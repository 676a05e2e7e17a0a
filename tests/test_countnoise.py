import math

import numpy as np
import pytest

from lovsa import countnoise
from lovsa.countnoise import CountNoiseError, Sequence

KRAIL = 30e9
WHITE = 100e-9 ** 2


def white(low=1e3, high=1e11):
    frequency = np.geomspace(low, high, 81)
    return frequency, np.full(frequency.size, WHITE)


@pytest.mark.parametrize("cycles, expected_mhz", [(256, 2.096), (64, 4.193)])
def test_count_noise_of_white_noise(cycles, expected_mhz):
    # sigma = K sqrt(S / 2T) for white noise
    exact = KRAIL * math.sqrt(WHITE / (2 * cycles * 4e-9))
    assert exact / 1e6 == pytest.approx(expected_mhz, rel=1e-3)
    assert countnoise.count_noise_hz(*white(), KRAIL, cycles) == pytest.approx(exact, rel=0.005)


def test_count_noise_scales_with_the_pushing_and_the_density():
    frequency, density = white()
    base = countnoise.count_noise_hz(frequency, density, KRAIL, 256)
    assert countnoise.count_noise_hz(frequency, 4 * density, KRAIL, 256) == pytest.approx(2 * base, rel=1e-9)
    assert countnoise.count_noise_hz(frequency, density, 2 * KRAIL, 256) == pytest.approx(2 * base, rel=1e-9)
    assert countnoise.count_noise_hz(frequency, density, -KRAIL, 256) == pytest.approx(base, rel=1e-9)


def test_count_noise_of_noise_far_below_the_window_is_not_filtered():
    # 1 to 10 kHz lies far inside the sinc's main lobe for either window
    frequency = np.geomspace(1e3, 1e4, 11)
    density = np.full(frequency.size, WHITE)
    exact = KRAIL * math.sqrt(WHITE * 9e3)
    for cycles in (64, 256):
        assert countnoise.count_noise_hz(frequency, density, KRAIL, cycles) == pytest.approx(exact, rel=1e-3)


def test_count_noise_the_shorter_count_is_the_noisier():
    frequency, density = countnoise.shaped_spectrum(100e-9, 1e6)
    short = countnoise.count_noise_hz(frequency, density, KRAIL, 64)
    long = countnoise.count_noise_hz(frequency, density, KRAIL, 256)
    assert 1.5 < short / long < 2.0


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e4, np.nan], [1e-14] * 3),
    ([1e3, 1e4, 1e5], [1e-14, np.inf, 1e-14]),
    ([1e3, 1e5, 1e4], [1e-14] * 3),
    ([1e3, 1e3, 1e4], [1e-14] * 3),
    ([0.0, 1e3, 1e4], [1e-14] * 3),
    ([1e3, 1e4, 1e5], [1e-14, -1e-14, 1e-14]),
    ([1e3, 1e4, 1e5], [1e-14, 1e-14]),
    ([1e3], [1e-14]),
    (["1e3", "x"], [1e-14, 1e-14]),
])
def test_count_noise_rejects_a_garbled_spectrum(frequency, density):
    with pytest.raises(CountNoiseError):
        countnoise.count_noise_hz(frequency, density, KRAIL, 256)


@pytest.mark.parametrize("krail, cycles", [(0.0, 256), (np.nan, 256), (KRAIL, 0), (KRAIL, 25.6), (KRAIL, -64)])
def test_count_noise_rejects_bad_terms(krail, cycles):
    with pytest.raises(CountNoiseError):
        countnoise.count_noise_hz(*white(), krail, cycles)


def test_density_outside_the_spectrum_fails():
    frequency, density = white(1e3, 1e6)
    assert countnoise.density_at(frequency, density, [1e3, 5e4, 1e6]) == pytest.approx([WHITE] * 3, rel=1e-9)
    with pytest.raises(CountNoiseError):
        countnoise.density_at(frequency, density, [2e6])


def test_shaped_spectrum_falls_as_one_over_f_above_its_corner():
    frequency, density = countnoise.shaped_spectrum(20e-9, 1e6)
    at = countnoise.density_at(frequency, density, [1e4, 1e6, 1e7, 1e8])
    assert np.sqrt(at) == pytest.approx([20e-9, 20e-9, 2e-9, 0.2e-9], rel=1e-6)


def test_sequence_carries_the_density_in_every_bin():
    frequency, density = countnoise.shaped_spectrum(100e-9, 1e6)
    sequence = countnoise.rail_sequence(frequency, density, 10e-9, 4096, 7)
    bins = countnoise.band_bins(4096, 10e-9)
    resolution = 1 / (4096 * 10e-9)
    periodogram = 2 * np.abs(np.fft.rfft(sequence.values_v)[1:1 + bins.size]) ** 2 / (4096 ** 2 * resolution)
    assert periodogram == pytest.approx(countnoise.density_at(frequency, density, bins), rel=1e-9)
    assert np.fft.rfft(sequence.values_v)[-1] == pytest.approx(0, abs=1e-12)


def test_sequence_rms_matches_the_band_integral():
    frequency, density = white(1e3, 1e9)
    sequence = countnoise.rail_sequence(frequency, density, 10e-9, 1 << 14, 1001)
    # white noise from the lowest bin to Nyquist
    expected = math.sqrt(WHITE * (0.5 / 10e-9 - 1 / (16384 * 10e-9)))
    check = countnoise.sequence_check(sequence, frequency, density)
    assert check["rms_v"] == pytest.approx(expected, rel=0.01)
    assert check["band_rms_v"] == pytest.approx(expected, rel=0.01)
    assert check["shape_db"] < 0.01


def test_sequence_is_close_to_gaussian():
    frequency, density = white(1e3, 1e9)
    values = countnoise.rail_sequence(frequency, density, 10e-9, 1 << 14, 3).values_v
    normal = (values - values.mean()) / values.std()
    assert abs(np.mean(normal ** 4) - 3) < 0.2
    assert abs(np.mean(np.abs(normal) < 1) - 0.6827) < 0.02


def test_sequence_check_catches_a_factor_of_two():
    frequency, density = countnoise.shaped_spectrum(100e-9, 1e6)
    sequence = countnoise.rail_sequence(frequency, density, 10e-9, 4096, 7)
    doubled = countnoise.sequence_check(Sequence(10e-9, 2 * sequence.values_v), frequency, density)
    assert doubled["rms_v"] / doubled["band_rms_v"] == pytest.approx(2, rel=0.01)
    assert doubled["shape_db"] == pytest.approx(6.02, abs=0.01)


def test_sequence_top_limits_the_band():
    frequency, density = countnoise.shaped_spectrum(100e-9, 1e6)
    sequence = countnoise.rail_sequence(frequency, density, 10e-9, 4096, 7, top_hz=2e6)
    spectrum = np.abs(np.fft.rfft(sequence.values_v))
    bins = np.fft.rfftfreq(4096, 10e-9)
    assert np.all(spectrum[bins > 2e6] < 1e-12)
    check = countnoise.sequence_check(sequence, frequency, density, top_hz=2e6)
    assert check["rms_v"] == pytest.approx(check["band_rms_v"], rel=0.01)
    assert check["high_hz"] <= 2e6


def test_same_seed_same_sequence_other_seed_other_sequence():
    frequency, density = countnoise.shaped_spectrum(100e-9, 1e6)
    first = countnoise.rail_sequence(frequency, density, 10e-9, 2048, 1001).values_v
    again = countnoise.rail_sequence(frequency, density, 10e-9, 2048, 1001).values_v
    other = countnoise.rail_sequence(frequency, density, 10e-9, 2048, 1002).values_v
    assert np.array_equal(first, again)
    assert np.corrcoef(first, other)[0, 1] < 0.5
    assert other.std() == pytest.approx(first.std(), rel=1e-9)


@pytest.mark.parametrize("step, samples, seed", [(10e-9, 2047, 1), (10e-9, 4, 1), (0.0, 2048, 1), (10e-9, 2048, -1),
                                                 (10e-9, 2048, 1.5)])
def test_sequence_rejects_bad_terms(step, samples, seed):
    with pytest.raises(CountNoiseError):
        countnoise.rail_sequence(*countnoise.shaped_spectrum(100e-9, 1e6), step, samples, seed)


def test_sequence_needs_a_spectrum_over_its_whole_band():
    frequency, density = white(1e5, 1e9)
    with pytest.raises(CountNoiseError):
        countnoise.rail_sequence(frequency, density, 10e-9, 2048, 1)


def test_sequence_file_round_trip(tmp_path):
    sequence = countnoise.rail_sequence(*countnoise.shaped_spectrum(100e-9, 1e6), 10e-9, 256, 5)
    countnoise.write_sequence(tmp_path / "r.rail", sequence)
    back = countnoise.read_sequence(tmp_path / "r.rail")
    assert back.step_s == pytest.approx(10e-9, rel=1e-9)
    assert back.values_v == pytest.approx(sequence.values_v, rel=1e-8)
    assert back.span_s == pytest.approx(255 * 10e-9, rel=1e-9)


@pytest.mark.parametrize("mangle", [
    lambda text: text.replace("lovsa-rail", "rail", 1),
    lambda text: text.replace(" 256\n", " 257\n", 1),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace("e-0", "x-0", 1),
    lambda text: text.replace(text.splitlines()[5], "nan", 1),
    lambda text: text.replace("10.000000", "-10.0", 1),
    lambda text: "",
])
def test_sequence_file_garbled_fails(tmp_path, mangle):
    sequence = countnoise.rail_sequence(*countnoise.shaped_spectrum(100e-9, 1e6), 10e-9, 256, 5)
    countnoise.write_sequence(tmp_path / "r.rail", sequence)
    (tmp_path / "r.rail").write_text(mangle((tmp_path / "r.rail").read_text()))
    with pytest.raises(CountNoiseError):
        countnoise.read_sequence(tmp_path / "r.rail")


def test_missing_sequence_file_fails(tmp_path):
    with pytest.raises(CountNoiseError):
        countnoise.read_sequence(tmp_path / "none.rail")


def test_points_spectrum_passes_through_its_points_and_holds_its_ends():
    points = [(1e4, 17.9e-9), (1e5, 13.3e-9), (1e6, 9.6e-9), (1e7, 3.2e-9), (3e7, 2.5e-9)]
    frequency, density = countnoise.points_spectrum(points)
    level = np.sqrt(countnoise.density_at(frequency, density, [1e3, 1e4, 1e6, 3e7, 1e9]))
    assert level == pytest.approx([17.9e-9, 17.9e-9, 9.6e-9, 2.5e-9, 2.5e-9], rel=1e-9)
    # halfway on log axes between 1 and 10 MHz the level is the geometric mean
    middle = np.sqrt(countnoise.density_at(frequency, density, [math.sqrt(1e13)])[0])
    assert middle == pytest.approx(math.sqrt(9.6e-9 * 3.2e-9), rel=1e-6)


@pytest.mark.parametrize("points", [
    [(1e6, 10e-9)],
    [(1e6, 10e-9), (1e5, 5e-9)],
    [(1e5, 10e-9), (1e6, -5e-9)],
    [(1e5, 10e-9), (1e6, float("nan"))],
    [(1e5,), (1e6, 5e-9)],
    "garbled",
])
def test_points_spectrum_rejects_garbled_points(points):
    with pytest.raises(CountNoiseError):
        countnoise.points_spectrum(points)
