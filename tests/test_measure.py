import math

import numpy as np
import pytest

from lovsa import measure
from lovsa.measure import MeasurementError

F_RING = 8e9
T_RING = 1 / F_RING
T_REF = 4e-9


def sine(frequency, stop, step=1e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, 0.3 + 0.3 * np.sin(2 * np.pi * frequency * time + phase)


def test_rising_crossings_of_a_sine():
    time, value = sine(F_RING, 2e-9)
    edges = measure.crossings(time, value, 0.3, "rise")
    expected = np.arange(edges.size) * T_RING
    assert np.max(np.abs(edges - expected)) < 0.02e-12


def test_falling_crossings_sit_half_a_period_from_rising():
    time, value = sine(F_RING, 2e-9)
    falls = measure.crossings(time, value, 0.3, "fall")
    assert abs(falls[0] - T_RING / 2) < 0.02e-12


def test_crossings_reject_an_unknown_edge_and_short_input():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasurementError):
        measure.crossings([0], [0], 0.5, "rise")


def test_phase_error_sign_and_size():
    reference = np.arange(1, 20) * T_REF
    ring = np.arange(0, 20 * T_REF / T_RING) * T_RING
    _, late = measure.phase_errors(reference, ring + 5e-12)
    _, early = measure.phase_errors(reference, ring - 7e-12)
    assert np.allclose(late, 5e-12, atol=1e-16)
    assert np.allclose(early, -7e-12, atol=1e-16)


def test_phase_error_needs_overlapping_edges():
    with pytest.raises(MeasurementError):
        measure.phase_errors([10e-9], [0, 1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        measure.phase_errors([], [0, 1e-9])


@pytest.mark.parametrize("errors, worst", [
    ([9, 9, 1.0, 0.0, -3.0, 0.0, 2.0, 0.0, 0.0, 0.0], 3.0),
    ([9, 9, 2.0, 0.0, -3.0, 0.0, 1.0, 0.0, 0.0, 0.0], 3.0),
    ([9, 9, -1.0, 0.0, 3.0, 0.0, -2.0, 0.0, 0.0, 0.0], 3.0),
])
def test_settled_error_takes_the_worst_in_either_order(errors, worst):
    offset, error = measure.settled_error(np.array(errors) + 10.0, 8, final=3)
    assert offset == pytest.approx(10.0)
    assert error == pytest.approx(worst)


def test_settled_error_sees_the_whole_of_a_drift():
    drift = np.linspace(-2.0, 0.0, 25)
    offset, error = measure.settled_error(drift, 25, final=1)
    assert offset == pytest.approx(0.0)
    assert error == pytest.approx(2.0)


def test_settled_error_needs_enough_cycles():
    with pytest.raises(MeasurementError):
        measure.settled_error([1.0, 2.0], 5)


def test_settling_time():
    times = np.arange(8.0)
    errors = [20, 10, 5, 3, 1, -1, 0.5, 0]
    assert measure.settling_time(times, errors, 0.0, 2.0) == 4.0
    with pytest.raises(MeasurementError):
        measure.settling_time(times, [0, 0, 0, 0, 0, 0, 0, 5], 0.0, 2.0)


def divider_edges(counts, start=0.1 * T_REF):
    edges = []
    for cycle, count in enumerate(counts):
        edges += [start + cycle * T_REF + k * T_REF / (count + 1) for k in range(count)]
    return np.array(edges)


@pytest.mark.parametrize("counts, expected_error", [
    ([2, 2, 3, 2, 2, 2, 1, 2], 1),
    ([2, 2, 1, 2, 2, 2, 3, 2], 1),
    ([2, 0, 2, 2, 3, 2, 2, 2], 2),
    ([2, 3, 2, 2, 0, 2, 2, 2], 2),
    ([2] * 8, 0),
])
def test_count_error_picks_the_worst_cycle(counts, expected_error):
    reference = np.arange(len(counts) + 1) * T_REF
    error, measured = measure.count_error(reference, divider_edges(counts), 2)
    assert error == expected_error
    assert list(measured) == counts


def test_count_error_needs_two_reference_edges():
    with pytest.raises(MeasurementError):
        measure.count_error([0.0], [0.1, 0.2], 2)


def modulated_edges(f0, per_reference, peak, harmonic=1, cycles=40):
    index = np.arange(cycles * per_reference)
    return index / f0 + peak * np.sin(2 * np.pi * harmonic * index / per_reference + 0.4)


def test_spur_of_a_known_timing_error():
    spur = measure.spur_dbc(modulated_edges(7e9, 28, 1.1e-12), 28)
    assert spur == pytest.approx(20 * math.log10(math.pi * 7e9 * 1.1e-12), abs=0.05)
    assert spur == pytest.approx(-32.33, abs=0.05)


def test_spur_scales_with_the_timing_error():
    small = measure.spur_dbc(modulated_edges(8e9, 32, 0.3e-12), 32)
    large = measure.spur_dbc(modulated_edges(8e9, 32, 0.6e-12), 32)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_spur_finds_a_higher_harmonic():
    spur = measure.spur_dbc(modulated_edges(8e9, 32, 0.5e-12, harmonic=3), 32)
    assert spur == pytest.approx(20 * math.log10(math.pi * 8e9 * 0.5e-12), abs=0.05)


def test_spur_needs_two_cycles():
    with pytest.raises(MeasurementError):
        measure.spur_dbc(np.arange(40) * T_RING, 32)


def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -10e-3)
    assert measure.power_mw(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(7.0)
    assert measure.power_mw(time, -current, 0.7, 2e-9, 8e-9) == pytest.approx(-7.0)


def test_power_uses_only_its_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.power_mw(time, current, 1.0, 6e-9, 9e-9) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        measure.power_mw(time, current, 1.0, 9e-9, 6e-9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(vdd)\n 0.0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n")
    time, columns = measure.read_wrdata(path, ["v(a)", "i(vdd)"])
    assert list(time) == [0.0, 1e-12]
    assert list(columns["v(a)"]) == [0.1, 0.2]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0.0 0.1\n 1e-12 garbage\n",
    " time v(a)\n 0.0 0.1\n 1e-12\n",
    " time v(a)\n 0.0 nan\n",
    " time v(a)\n 1e-12 0.1\n 0.0 0.2\n",
    " time v(b)\n 0.0 0.1\n",
])
def test_read_wrdata_rejects_bad_files(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_mid_edges_use_the_settled_levels():
    time = np.arange(0, 4e-9, 1e-12)
    value = 0.26 + 0.3 * np.sin(2 * np.pi * F_RING * time)
    value[time < 1e-9] += 0.2
    edges = measure.mid_edges(time, value, "rise")
    late = edges[edges > 2e-9]
    assert np.max(np.abs(late - np.round(late / T_RING) * T_RING)) < 0.05e-12


def test_frequency_of_known_edges():
    edges = np.arange(100) / 7.5e9
    assert measure.frequency(edges, 2e-9, 10e-9) == pytest.approx(7.5e9, rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(edges, 2e-9, 2.3e-9)


def detector_sweep(points, delay=3e-12):
    errors = np.linspace(-T_RING / 2, T_RING / 2, points, endpoint=False)
    return errors, 0.3 * np.sin(2 * np.pi * (errors - delay) / T_RING)


@pytest.mark.parametrize("reverse", [False, True])
def test_stable_crossing_on_the_rising_slope(reverse):
    errors, held = detector_sweep(40)
    if reverse:
        errors, held = errors[::-1], held[::-1]
    offset, slope = measure.stable_crossing(errors, held, 1, gap=20e-12)
    assert offset == pytest.approx(3e-12, abs=0.1e-12)
    assert slope == pytest.approx(0.3 * 2 * np.pi / T_RING, rel=0.02)


def test_stable_crossing_on_the_falling_slope():
    errors, held = detector_sweep(40)
    offset, slope = measure.stable_crossing(errors, held, -1, gap=20e-12)
    assert abs(abs(offset - 3e-12) - T_RING / 2) < 0.1e-12
    assert slope < 0


def test_stable_crossing_needs_a_crossing():
    errors = np.linspace(0, 50e-12, 10)
    with pytest.raises(MeasurementError):
        measure.stable_crossing(errors, np.full(10, 0.1), 1, gap=20e-12)
    with pytest.raises(MeasurementError):
        measure.stable_crossing(errors, np.linspace(-0.1, 0.1, 10), 1, gap=1e-12)
    with pytest.raises(MeasurementError):
        measure.stable_crossing(errors, np.linspace(-0.1, 0.1, 10), 0, gap=20e-12)
