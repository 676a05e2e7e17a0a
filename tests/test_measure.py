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
    assert offset == pytest.approx(10.0, rel=1e-6, abs=0)
    assert error == pytest.approx(worst, rel=1e-6, abs=0)


def test_settled_error_sees_the_whole_of_a_drift():
    drift = np.linspace(-2.0, 0.0, 25)
    offset, error = measure.settled_error(drift, 25, final=1)
    assert offset == pytest.approx(0.0, rel=1e-6, abs=0)
    assert error == pytest.approx(2.0, rel=1e-6, abs=0)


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
    error, measured = measure.count_error(reference, divider_edges(counts), 32)
    assert error == expected_error
    assert list(measured) == counts


def steady_divider(n, cycles, phase):
    """Divider edges of a ring exactly at N times the reference, divided by 16, from a start phase."""
    period = 16 * T_REF / n
    return phase * period + period * np.arange(int(cycles * n / 16) + 2)


@pytest.mark.parametrize("n, window", [(24, 2), (27, 16), (28, 4), (32, 1)])
@pytest.mark.parametrize("phase", [0.013, 0.37, 0.987])
def test_count_error_is_zero_for_a_ring_at_every_channel(n, window, phase):
    reference = np.arange(26) * T_REF
    error, counts = measure.count_error(reference, steady_divider(n, 26, phase), n)
    assert error == 0
    assert counts.size == 26 - window
    assert np.all(counts == n * window // 16)


def test_count_error_at_n24_sees_one_cycle_alternate():
    # a single reference cycle at N = 24 alternates between one and two edges, which is no error
    reference = np.arange(26) * T_REF
    single = np.diff(np.searchsorted(steady_divider(24, 26, 0.3), reference))
    assert set(single) == {1, 2}
    assert measure.count_error(reference, steady_divider(24, 26, 0.3), 24)[0] == 0


@pytest.mark.parametrize("n", [24, 27])
def test_count_error_finds_a_missing_and_an_extra_edge(n):
    reference = np.arange(26) * T_REF
    edges = steady_divider(n, 26, 0.3)
    missing = np.delete(edges, 12)
    assert measure.count_error(reference, missing, n)[0] == 1
    extra = np.sort(np.append(edges, edges[12] + 1e-12))
    assert measure.count_error(reference, extra, n)[0] == 1


def test_count_error_of_a_ring_one_channel_off():
    reference = np.arange(26) * T_REF
    assert measure.count_error(reference, steady_divider(25, 26, 0.3), 24)[0] >= 1
    assert measure.count_error(reference, steady_divider(24, 26, 0.3), 27)[0] >= 1


@pytest.mark.parametrize("reference, n", [([0.0], 32), (np.arange(16) * T_REF, 27), (np.arange(26) * T_REF, 0),
                                          (np.arange(26) * T_REF, 24.5), (np.arange(26)[::-1] * T_REF, 24)])
def test_count_error_refuses_a_window_it_cannot_count(reference, n):
    with pytest.raises(MeasurementError):
        measure.count_error(reference, steady_divider(24, 26, 0.3), n)


def tail_run(start, final, cycles, tau_cycles=20.0, gain=1e6):
    """Errors of a type-II loop's slow tail, moving towards final, and its integrating node, which changes
    each cycle in proportion to the distance from final."""
    k = np.arange(cycles)
    errors = final + (start - final) * np.exp(-k / tau_cycles)
    node = 0.3 + np.concatenate([[0.0], np.cumsum(gain * (errors[:-1] - final))])
    return errors, node


def test_settled_run_waits_for_the_whole_window():
    errors, node = tail_run(5e-12, 0.0, 60, tau_cycles=3.0)
    assert measure.settled_run(errors, node, 30, 2e-12)
    assert not measure.settled_run(errors[:29], node[:29], 30, 2e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_run_sees_a_slow_tail_that_still_drifts(sign):
    # a tail 3 ps from its end that moves only 1.5 ps over the window is not settled, and one within 1.5 ps is
    errors, node = tail_run(sign * 3e-12, 0.0, 30, tau_cycles=43.0)
    assert np.ptp(errors) < 2e-12
    assert not measure.settled_run(errors, node, 30, 2e-12)
    near, near_node = tail_run(sign * 1.5e-12, 0.0, 30, tau_cycles=43.0)
    assert measure.settled_run(near, near_node, 30, 2e-12)


def test_settled_run_of_a_node_that_falls_with_a_late_edge_is_not_settled():
    errors, node = tail_run(1e-12, 0.0, 30, tau_cycles=5.0)
    assert not measure.settled_run(errors, 0.6 - node, 30, 2e-12)


@pytest.mark.parametrize("call", [
    lambda: measure.settled_run(np.zeros(30), np.zeros(30), 30, 0.0),
    lambda: measure.settled_run(np.zeros(30), np.zeros(30), 3, 2e-12),
    lambda: measure.settled_run(np.zeros(30), np.zeros(29), 30, 2e-12),
    lambda: measure.settled_run(np.full(30, np.nan), np.zeros(30), 30, 2e-12),
])
def test_settled_run_refuses_what_it_cannot_judge(call):
    with pytest.raises(MeasurementError):
        call()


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
    assert measure.power_mw(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(7.0, rel=1e-6, abs=0)
    assert measure.power_mw(time, -current, 0.7, 2e-9, 8e-9) == pytest.approx(-7.0, rel=1e-6, abs=0)


def test_power_uses_only_its_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.power_mw(time, current, 1.0, 6e-9, 9e-9) == pytest.approx(3.0, rel=1e-6, abs=0)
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
    assert measure.frequency(edges, 2e-9, 10e-9) == pytest.approx(7.5e9, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        measure.frequency(edges, 2e-9, 2.3e-9)


def stepped_errors(step, lock=10e-12, pole=0.6, before=3, after=15):
    """Errors of a first-order loop that removes 1 - pole of the remaining error each reference cycle."""
    times = 2e-9 + T_REF * np.arange(before + after)
    remaining = np.concatenate([np.zeros(before), pole ** np.arange(after)])
    return times, lock - step * remaining, times[before]


def test_step_response_of_a_first_order_loop():
    times, errors, step_time = stepped_errors(3e-12)
    response, spread = measure.step_response(times, errors, step_time, 3e-12)
    assert response == pytest.approx(0.6 ** np.arange(15), abs=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-18)


def test_step_response_sees_a_sign_and_a_size_error():
    times, errors, step_time = stepped_errors(-3e-12)
    assert measure.step_response(times, errors, step_time, 3e-12)[0][0] == pytest.approx(-1.0, rel=1e-6, abs=0)
    times, errors, step_time = stepped_errors(6e-12)
    assert measure.step_response(times, errors, step_time, 3e-12)[0][0] == pytest.approx(2.0, rel=1e-6, abs=0)


def test_step_response_baseline_and_its_spread():
    times, errors, step_time = stepped_errors(3e-12)
    errors[:3] += np.array([0.1e-12, -0.2e-12, 0.1e-12])
    response, spread = measure.step_response(times, errors, step_time, 3e-12)
    assert spread == pytest.approx(0.3e-12, rel=1e-6, abs=0)
    assert response[0] == pytest.approx(1.0, rel=1e-6, abs=0)


def test_step_response_leaves_out_a_drift_of_the_run():
    times, errors, step_time = stepped_errors(3e-12, before=6)
    drifting = errors + 0.05e-12 * np.arange(errors.size)
    response, spread = measure.step_response(times, drifting, step_time, 3e-12, before=6)
    assert response == pytest.approx(0.6 ** np.arange(15), abs=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-18)
    # a drift only after the step is response, and is not removed
    late = errors + 0.05e-12 * np.clip(np.arange(errors.size) - 6, 0, None)
    assert measure.step_response(times, late, step_time, 3e-12, before=6)[0][10] == pytest.approx(
        0.6 ** 10 - 0.05 * 10 / 3, rel=1e-6, abs=0)


def settling_tail(times, offset, size, tau):
    """Errors of a type-II loop's slow tail, settling by offset towards 10 ps with time constant tau."""
    return 10e-12 + offset * np.exp(-(times - times[0]) / tau)


@pytest.mark.parametrize("offset", [0.6e-12, -0.6e-12])
def test_curved_baseline_carries_a_settling_tail_over_the_step(offset):
    times, errors, step_time = stepped_errors(3e-12, lock=0.0, before=20)
    tail = settling_tail(times, offset, errors.size, 80e-9)
    response, spread = measure.step_response(times, errors + tail, step_time, 3e-12, before=20, curved=True)
    assert response == pytest.approx(0.6 ** np.arange(15), abs=2e-3)
    assert spread == pytest.approx(0.0, abs=1e-15)
    # a straight line through the same edges reads the tail's bend as response
    straight, _ = measure.step_response(times, errors + tail, step_time, 3e-12, before=20)
    assert np.max(np.abs(straight - 0.6 ** np.arange(15))) > 0.03


def test_curved_baseline_of_a_flat_or_straight_run_is_a_line():
    times, errors, step_time = stepped_errors(3e-12, before=8)
    drifting = errors + 0.05e-12 * np.arange(errors.size)
    response, _ = measure.step_response(times, drifting, step_time, 3e-12, before=8, curved=True)
    assert response == pytest.approx(0.6 ** np.arange(15), abs=2e-3)
    flat, _ = measure.step_response(times, errors, step_time, 3e-12, before=8, curved=True)
    assert flat == pytest.approx(0.6 ** np.arange(15), abs=1e-9)


def test_curved_baseline_needs_four_edges():
    times, errors, step_time = stepped_errors(3e-12, before=3)
    with pytest.raises(MeasurementError):
        measure.step_response(times, errors, step_time, 3e-12, before=3, curved=True)


@pytest.mark.parametrize("arguments", [
    {"step": 0.0}, {"step": math.nan}, {"before": 0}, {"after": 1},
    {"step_time": 2e-9}, {"after": 16},
])
def test_step_response_refuses_what_it_cannot_judge(arguments):
    times, errors, step_time = stepped_errors(3e-12)
    settings = {"step_time": step_time, "step": 3e-12, **arguments}
    with pytest.raises(MeasurementError):
        measure.step_response(times, errors, **settings)


def test_step_response_refuses_garbled_errors():
    times, errors, step_time = stepped_errors(3e-12)
    errors[5] = math.nan
    with pytest.raises(MeasurementError):
        measure.step_response(times, errors, step_time, 3e-12)
    with pytest.raises(MeasurementError):
        measure.step_response(times[:-1], errors, step_time, 3e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_response_difference_picks_the_worst_edge_in_either_order(swap):
    first = np.array([1.0, 0.6, 0.36, 0.2])
    second = np.array([1.0, 0.5, 0.40, 0.2])
    if swap:
        first, second = second, first
    percent, edge = measure.response_difference(first, second)
    assert percent == pytest.approx(10.0, rel=1e-6, abs=0)
    assert edge == 1


def test_response_difference_of_a_halved_loop_gain():
    fast = 0.6 ** np.arange(15)
    slow = 0.8 ** np.arange(15)
    percent, edge = measure.response_difference(fast, slow)
    assert percent == pytest.approx(100 * np.max(np.abs(fast - slow)), rel=1e-6, abs=0)
    assert 25 < percent < 35


@pytest.mark.parametrize("second", [np.ones(3), np.array([1.0, math.nan, 0.2, 0.1]), np.ones((2, 2))])
def test_response_difference_refuses_unequal_or_garbled_responses(second):
    with pytest.raises(MeasurementError):
        measure.response_difference(np.array([1.0, 0.5, 0.25, 0.1]), second)


def tail(equilibrium=11.3e-12, slope=40e-6 / 1e-12, cycles=25):
    """Errors closing on the equilibrium by a fifth each cycle, and the node moving in proportion to them."""
    errors = equilibrium - 2e-12 * 0.8 ** np.arange(cycles)
    return errors, 0.33 + np.concatenate([[0.0], np.cumsum(slope * (errors[:-1] - equilibrium))])


def test_equilibrium_of_a_known_tail():
    errors, node = tail()
    equilibrium, slope = measure.equilibrium(errors, node)
    assert equilibrium == pytest.approx(11.3e-12, abs=1e-16)
    assert slope == pytest.approx(40e6, rel=1e-9, abs=0)


def test_equilibrium_from_a_tail_that_comes_down():
    errors, node = tail()
    errors = 2 * 11.3e-12 - errors
    node = 0.33 + np.concatenate([[0.0], np.cumsum(40e6 * (errors[:-1] - 11.3e-12))])
    assert measure.equilibrium(errors, node)[0] == pytest.approx(11.3e-12, abs=1e-16)


def test_equilibrium_refuses_the_wrong_sign():
    errors, node = tail()
    with pytest.raises(MeasurementError):
        measure.equilibrium(errors, 0.66 - node)


@pytest.mark.parametrize("change", ["nan", "short", "flat", "unequal"])
def test_equilibrium_refuses_garbled_input(change):
    errors, node = tail()
    if change == "nan":
        node[4] = math.nan
    elif change == "short":
        errors, node = errors[:3], node[:3]
    elif change == "flat":
        errors = np.full(errors.size, 11e-12)
    else:
        node = node[:-1]
    with pytest.raises(MeasurementError):
        measure.equilibrium(errors, node)


def test_run_failures_judged_by_the_solution():
    converged = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.xring.nk22#t\n"
                 "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n")
    assert not measure.RUN_FAILED.search(converged)
    stepped = ("Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n"
               "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert not measure.RUN_FAILED.search(stepped)
    for line in ("Error: Transient op failed, timestep too small", "Transient solution failed -",
                 "Error: The operating point could not be simulated successfully.",
                 "doAnalyses: TRAN:  Timestep too small", "Error: no such vector v(n1)", "simulation aborted"):
        assert measure.RUN_FAILED.search(converged + line + "\n"), line
