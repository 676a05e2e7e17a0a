import math
import re
import subprocess

import numpy as np
import pytest

from lovsa import blocks, deck, params
from lovsa.blocks import BlockError
from lovsa.measure import MeasurementError

VDD = 0.7
T_RING = 125e-12


def edges_at(frequencies, windows, start=0.0):
    """Rising edges of a ring that runs at frequencies[i] through windows[i] and keeps its phase between."""
    edges, t = [], start
    for f, (begin, stop) in zip(frequencies, windows):
        while t < stop:
            if t >= begin:
                edges.append(t)
            t += 1 / f
    return np.array(edges)


def test_window_frequencies_and_too_few_edges():
    windows = [(0.0, 1e-9), (1e-9, 2e-9)]
    edges = edges_at([5e9, 8e9], windows)
    assert blocks.window_frequencies(edges, windows) == pytest.approx([5e9, 8e9], rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        blocks.window_frequencies(edges, [(0.0, 0.1e-9)])


def test_ring_table_must_rise_in_both_axes():
    table = np.array([[5.0, 5.1, 5.2], [6.0, 6.1, 6.2]]) * 1e9
    assert blocks.check_ring_table([0, 8], [0.15, 0.3, 0.5], table) is not None
    flat = table.copy()
    flat[1, 2] = 6.1e9
    with pytest.raises(BlockError, match="vtune at code 8"):
        blocks.check_ring_table([0, 8], [0.15, 0.3, 0.5], flat)
    crossed = table.copy()
    crossed[0] = [6.05e9, 6.15e9, 6.25e9]
    with pytest.raises(BlockError, match="band code at 0.15 V"):
        blocks.check_ring_table([0, 8], [0.15, 0.3, 0.5], crossed)
    with pytest.raises(BlockError, match="expected 2 by 3"):
        blocks.check_ring_table([0, 8], [0.15, 0.3, 0.5], table[:, :2])


def test_tune_point_lands_on_the_target():
    codes, vtunes = [0, 32, 63], [0.15, 0.325, 0.5]
    table = np.array([[4.8, 4.9, 5.0], [6.4, 6.55, 6.7], [10.0, 10.3, 10.6]]) * 1e9
    band, vtune = blocks.tune_point(codes, vtunes, table, 7e9)
    assert params.ring_interpolation(codes, vtunes, table, band, vtune) == pytest.approx(7e9, rel=1e-3, abs=0)
    assert 0.15 <= vtune <= 0.5
    others = [b for b in range(64)
              if params.ring_interpolation(codes, vtunes, table, b, 0.15) <= 7e9
              <= params.ring_interpolation(codes, vtunes, table, b, 0.5)]
    assert band in others
    with pytest.raises(BlockError, match="no band reaches"):
        blocks.tune_point(codes, vtunes, table, 12e9)


@pytest.mark.parametrize("slope", [9.57e9, -2e9])
def test_pushing_gives_the_slope_with_its_sign(slope):
    supplies = [0.7, 0.69, 0.71, 0.7]
    windows = [(1e-9 + i * 1.2e-9 + 0.5e-9, 1e-9 + (i + 1) * 1.2e-9) for i in range(4)]
    frequencies = [7e9 + slope * (v - 0.7) for v in supplies]
    edges = edges_at(frequencies, [(w[0] - 0.5e-9, w[1]) for w in windows], start=1e-9)
    measured, _ = blocks.pushing(edges, windows, supplies)
    assert measured == pytest.approx(slope, rel=1e-6, abs=0)
    with pytest.raises(BlockError):
        blocks.pushing(edges, windows, [0.7] * 4)


def detector_waveforms(ring_hz=8e9, points=16, cycles=17, shift=0.1, pulse=True, offset=0.0):
    ring_period = 1 / ring_hz
    reference = 8 * ring_period + ring_period / points
    starts = 1e-9 + reference * np.arange(cycles)
    time = np.arange(0, starts[-1] + reference, 0.5e-12)
    ring = 0.3 + 0.3 * np.sin(2 * np.pi * ring_hz * time - 0.3)
    ring_edges = (np.arange(0, time[-1] * ring_hz + 1) + 0.3 / (2 * np.pi)) / ring_hz

    def square(rise, fall):
        points_t, points_v = [0.0], [0.0]
        for r, f in zip(rise, fall):
            points_t += [r - 15e-12, r + 15e-12, f - 15e-12, f + 15e-12]
            points_v += [0.0, VDD, VDD, 0.0]
        return np.interp(time, points_t, points_v)

    ref = square(starts, starts + reference / 2)
    window = square(starts + 220e-12, starts + reference / 2 + 28e-12) if pulse else np.zeros_like(time)
    phases = []
    for r in starts:
        nearest = ring_edges[np.argmin(np.abs(ring_edges - r))]
        u = (nearest - r) / ring_period
        phases.append(u - math.floor(u + 0.5))
    phases = np.array(phases)
    values = 0.3 * np.sin(2 * np.pi * (phases - shift)) + offset
    held = values[np.clip(np.searchsorted(starts, time, side="right") - 1, 0, cycles - 1)]
    return time, ref, ring, window, held, phases, values


def test_detector_points_walk_the_ring_cycle():
    time, ref, ring, pulse, held, phases, values = detector_waveforms()
    frequency, edges, found, levels = blocks.detector_points(time, ref, ring, pulse, held, VDD, 1)
    assert frequency == pytest.approx(8e9, rel=1e-5, abs=0)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, T_RING), rel=1e-5, abs=0)
    # phase and level of every cycle in its own order, so a swapped sign or a cycle shifted by one shows here
    assert found == pytest.approx(phases[1:], abs=1e-4)
    assert levels == pytest.approx(values[1:], abs=1e-3)
    table_phases, table_values = blocks.detector_table(found, levels, 16)
    order = np.argsort(phases[1:])
    assert table_phases == pytest.approx(phases[1:][order], abs=1e-4)
    assert np.all(np.diff(table_phases) > 0) and table_phases[0] >= -0.5 and table_phases[-1] < 0.5
    assert blocks.lock_estimate(table_phases, table_values) == pytest.approx(0.1, abs=0.005)


def test_detector_rejects_a_flat_detector_a_missing_pulse_and_a_short_walk():
    time, ref, ring, pulse, held, *_ = detector_waveforms(offset=0.5)
    _, _, phases, values = blocks.detector_points(time, ref, ring, pulse, held, VDD, 1)
    with pytest.raises(BlockError, match="does not cross zero"):
        blocks.detector_table(phases, values, 16)
    time, ref, ring, pulse, held, *_ = detector_waveforms(pulse=False)
    with pytest.raises(BlockError, match="pump pulses"):
        blocks.detector_points(time, ref, ring, pulse, held, VDD, 1)
    time, ref, ring, pulse, held, *_ = detector_waveforms(cycles=10)
    _, _, phases, values = blocks.detector_points(time, ref, ring, pulse, held, VDD, 1)
    with pytest.raises(BlockError, match="9 phases"):
        blocks.detector_table(phases, values, 16)


def test_walk_period_steps_a_fraction_of_a_ring_period():
    assert blocks.walk_period(1e-9, T_RING, 12) == pytest.approx(8 * T_RING + T_RING / 12, rel=1e-12, abs=0)
    assert blocks.walk_period(0.7e-9, 1 / 6e9, 8) == pytest.approx(4 / 6e9 + 1 / 48e9, rel=1e-12, abs=0)
    assert blocks.walk_period(0.1e-9, T_RING, 12) == pytest.approx(T_RING + T_RING / 12, rel=1e-12, abs=0)


@pytest.mark.parametrize("phases", [[0.04, 0.064, 0.088, 0.112], [-0.112, -0.088, -0.064, -0.04]])
def test_near_reference_lands_on_its_phases(phases):
    # the ring runs 0.3% fast early on and steadies, so only its last edges tell the period ahead
    early = 0.5e-9 + T_RING / 1.003 * np.arange(40)
    edges = np.concatenate([early, early[-1] + T_RING * np.arange(1, 40)])
    earliest = edges[-1] + 0.6e-9
    first, period = blocks.near_reference(edges, earliest, 1e-9, phases)
    crossings = first + blocks.REFERENCE_EDGE_S / 2 + period * np.arange(4)
    assert earliest <= crossings[0] < earliest + T_RING
    ahead = edges[-1] + T_RING * np.arange(1, 200)
    nearest = np.array([ahead[np.argmin(np.abs(ahead - c))] for c in crossings])
    assert (nearest - crossings) / T_RING == pytest.approx(phases, rel=0, abs=1e-9)
    assert period == pytest.approx((8 - 0.024) * T_RING, rel=1e-9, abs=0)


def test_near_reference_needs_even_phases_and_enough_edges():
    edges = 0.5e-9 + T_RING * np.arange(60)
    with pytest.raises(BlockError, match="evenly"):
        blocks.near_reference(edges, 9e-9, 1e-9, [0.04, 0.064, 0.1])
    with pytest.raises(BlockError, match="needs four"):
        blocks.near_reference(edges[:3], 9e-9, 1e-9, [0.04, 0.064])


def test_near_samples_replace_the_coarse_ones_among_them():
    coarse = np.array([-0.45, -0.2, 0.05, 0.08, 0.3])
    near = np.array([0.04, 0.064, 0.088, 0.112])
    phases, values = blocks.combine_near(coarse, coarse * 10, near, near * 100)
    assert sorted(phases) == pytest.approx([-0.45, -0.2, 0.04, 0.064, 0.088, 0.112, 0.3], rel=1e-6, abs=0)
    assert dict(zip(phases, values))[0.064] == pytest.approx(6.4, rel=1e-6, abs=0)
    wrapped = np.array([0.47, 0.494, -0.482, -0.458])
    phases, _ = blocks.combine_near(np.array([-0.49, 0.0, 0.48]), np.zeros(3), wrapped, np.zeros(4))
    assert sorted(phases) == pytest.approx(sorted([0.0, *wrapped]), rel=1e-6, abs=0)


def test_lock_estimate_needs_one_rising_crossing():
    phases = np.linspace(-0.5, 0.5, 16, endpoint=False)
    assert blocks.lock_estimate(phases, -np.sin(2 * np.pi * (phases - 0.1))) == pytest.approx(-0.4, abs=0.01)
    with pytest.raises(BlockError, match="2 times"):
        blocks.lock_estimate(phases, np.sin(4 * np.pi * phases))


def test_merge_phases_joins_a_pair_across_the_wrap():
    phases, values = blocks.merge_phases(np.array([0.49, -0.2, 0.1, -0.495]), np.array([1.0, 2.0, 3.0, 5.0]), 0.02)
    assert phases == pytest.approx([-0.2, 0.1, 0.4975], rel=1e-6, abs=0)
    assert values == pytest.approx([2.0, 3.0, 3.0], rel=1e-6, abs=0)


def test_common_phases_keep_each_curve():
    sweeps = [(6e9, np.array([-0.4, 0.0, 0.3]), np.array([-0.1, 0.2, 0.1])),
              (8e9, np.array([-0.2, 0.1]), np.array([0.3, -0.3]))]
    axis, rows = blocks.common_phases(sweeps)
    assert axis == pytest.approx([-0.4, -0.2, 0.0, 0.1, 0.3], rel=1e-6, abs=0)
    assert rows[0] == pytest.approx([-0.1, 0.05, 0.2, 0.1 + 0.1 * 2 / 3, 0.1], rel=1e-6, abs=0)
    assert rows[1][1] == pytest.approx(0.3, rel=1e-6, abs=0) and rows[1][3] == pytest.approx(-0.3, rel=1e-6, abs=0)


def test_edge_delays_both_signs_and_bad_edges():
    reference = np.array([1e-9, 5e-9, 9e-9])
    assert blocks.edge_delays(reference, reference + 30e-12, 0, 1e-9) == pytest.approx([30e-12] * 3, rel=1e-6, abs=0)
    assert blocks.edge_delays(reference, reference - 20e-12, -1e-9, 1e-9) == pytest.approx([-20e-12] * 3, rel=1e-6, abs=0)
    with pytest.raises(BlockError, match="0 edges"):
        blocks.edge_delays(reference, reference[:2] + 30e-12, 0, 1e-9)
    with pytest.raises(BlockError, match="2 edges"):
        blocks.edge_delays(reference, np.sort(np.concatenate([reference + 30e-12, [5.5e-9]])), 0, 1e-9)
    with pytest.raises(BlockError):
        blocks.steady_delay([30e-12, 32e-12], 1e-12, "t_sample_s")
    assert blocks.steady_delay([30e-12, 30.5e-12], 1e-12, "t_sample_s") == pytest.approx(30.25e-12, rel=1e-6, abs=0)


def prescaler_edges(cycles=80, clock_delay=24e-12, delays=(25e-12, 16e-12, 17e-12, 18e-12), drop=None):
    """n1 rises every ring period, s0 toggles once a cycle and each higher stage when the one below falls."""
    ring = 1e-9 + T_RING * np.arange(cycles)
    clock = ring + clock_delay
    value = np.arange(cycles)
    toggles, stages = [], []
    for k in range(4):
        bit = (value >> k) & 1
        change = np.nonzero(np.diff(bit))[0] + 1
        cause = clock[change] if k == 0 else np.array([toggles[k - 1][i] for i in change])
        times = cause + delays[k]
        toggles.append(dict(zip(change, times)))
        rising = bit[change] == 1
        if drop == k:
            times, rising = np.delete(times, 5), np.delete(rising, 5)
        stages.append((times[rising], times[~rising]))
    return ring, clock, stages


def test_stage_delays_follow_the_causing_ring_edge():
    ring, clock, stages = prescaler_edges()
    delays = blocks.stage_delays(ring, clock, stages, start=3e-9)
    assert delays == pytest.approx([49e-12, 65e-12, 82e-12, 100e-12], abs=1e-15)


def test_stage_delays_longer_than_a_ring_period():
    ring, clock, stages = prescaler_edges(delays=(25e-12, 60e-12, 60e-12, 60e-12))
    delays = blocks.stage_delays(ring, clock, stages, start=3e-9)
    assert delays == pytest.approx([49e-12, 109e-12, 169e-12, 229e-12], abs=1e-15)


def test_stage_toggling_on_the_wrong_edge_raises():
    ring, clock, stages = prescaler_edges()
    rises, falls = stages[1]
    stages[1] = (falls, rises)
    with pytest.raises(BlockError, match="count down"):
        blocks.stage_delays(ring, clock, stages, start=3e-9)


def test_missed_stage_toggle_raises():
    ring, clock, stages = prescaler_edges(drop=0)
    with pytest.raises(BlockError, match="s0"):
        blocks.stage_delays(ring, clock, stages, start=1.2e-9)


def filter_response(r, c1, c2, current, start=1e-9, stop=30e-9):
    time = np.arange(0, stop, 5e-12)
    total = c1 + c2
    tau = r * c1 * c2 / total
    t = np.clip(time - start, 0, None)
    vtune = 0.3 + current * t / total + current * r * (c1 / total) ** 2 * (1 - np.exp(-t / tau))
    return time, vtune


@pytest.mark.parametrize("current", [10e-6, -10e-6])
def test_filter_values_come_back_from_a_current_step(current):
    time, vtune = filter_response(12e3, 14.6e-12, 0.15e-12, current)
    r, c1, c2 = blocks.filter_from_step(time, vtune, current, 1e-9)
    assert r == pytest.approx(12e3, rel=1e-3, abs=0)
    assert c1 == pytest.approx(14.6e-12, rel=1e-3, abs=0)
    assert c2 == pytest.approx(0.15e-12, rel=1e-3, abs=0)


def test_filter_without_a_zero_raises():
    time = np.arange(0, 30e-9, 5e-12)
    ramp = 0.3 + 10e-6 * np.clip(time - 1e-9, 0, None) / 12e-12
    with pytest.raises(BlockError):
        blocks.filter_from_step(time, ramp, 10e-6, 1e-9)
    with pytest.raises(BlockError):
        blocks.filter_from_step(time, np.full_like(time, 0.3), 10e-6, 1e-9)
    with pytest.raises(BlockError, match="against a current"):
        blocks.filter_from_step(*filter_response(10e3, 12e-12, 0.12e-12, 10e-6), -10e-6, 1e-9)


@pytest.mark.parametrize("initial, final", [(0.55, 0.175), (0.175, 0.475)])
def test_settling_time_constant_in_both_directions(initial, final):
    time = np.arange(0, 70e-9, 20e-12)
    value = final + (initial - final) * np.exp(-np.clip(time - 2e-9, 0, None) / 6e-9)
    tau, level = blocks.settling_time_constant(time, value, 2e-9, 70e-9)
    assert tau == pytest.approx(6e-9, rel=1e-4, abs=0)
    assert level == pytest.approx(final, abs=1e-6)
    with pytest.raises(BlockError):
        blocks.settling_time_constant(time, np.full_like(time, final), 2e-9, 70e-9)
    with pytest.raises(BlockError):
        blocks.settling_time_constant(time, value, 2e-9, 4e-9)


def test_settled_levels_reject_a_moving_output():
    time = np.arange(0, 120e-9, 50e-12)
    value = np.where(time < 60e-9, 0.1, 0.2 - 0.1 * np.exp(-(time - 60e-9) / 5e-9))
    levels = blocks.settled_levels(time, value, [(0, 59.8e-9), (60e-9, 119.8e-9)])
    assert levels == pytest.approx([0.1, 0.2], abs=1e-5)
    with pytest.raises(BlockError, match="still moves"):
        blocks.settled_levels(time, value, [(60e-9, 75e-9)])


def test_pump_table_must_rise():
    vin = np.linspace(-0.2, 0.2, 41)
    good = np.array([6.5e-6 * vin, 13e-6 * vin, 26e-6 * vin])
    assert blocks.check_pump((64, 128, 255), vin, good) is not None
    dipped = good.copy()
    dipped[1, 30] = dipped[1, 29]
    with pytest.raises(BlockError, match="code 128"):
        blocks.check_pump((64, 128, 255), vin, dipped)
    with pytest.raises(BlockError, match="transconductance"):
        blocks.check_pump((64, 128, 255), vin, good[[1, 0, 2]])


def test_deck_edits_need_exactly_one_match():
    assert blocks.replace_once("a b c", "b", "x") == "a x c"
    with pytest.raises(BlockError):
        blocks.replace_once("a b b", "b", "x")
    with pytest.raises(BlockError):
        blocks.replace_once("a c", "b", "x")


def test_steps_hold_each_level_until_the_next_edge():
    points = blocks.steps([(0.0, 0.0), (1e-9, 0.7), (2e-9, 0.0)], 100e-12, parts=2)
    expected = [(0.0, 0.0), (0.9e-9, 0.0), (0.95e-9, 0.35), (1e-9, 0.7), (1.9e-9, 0.7), (1.95e-9, 0.35), (2e-9, 0.0)]
    assert np.ravel(points) == pytest.approx(np.ravel(expected), rel=1e-6, abs=0)
    with pytest.raises(BlockError, match="does not fit"):
        blocks.bit_steps("f", [(0.0, 512)], 9, 0.7, 100e-12)
    assert blocks.bit_sources("t", 128, 8, 0.7)[7] == "Vt7 t7 0 0.7"


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    runner = blocks.Blocks(tmp_path, "header.spice", "cells.spice", VDD)
    with pytest.raises(BlockError, match="cannot be started"):
        runner.run("deck", "* deck\n.end\n", {"waves.txt": ["v(n1)"]})


@pytest.mark.parametrize("log, code, wave", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0, True),
    ("tran simulation(s) aborted\n", 0, True),
    ("", 1, True),
    ("", 0, False),
])
def test_a_failed_run_is_never_a_pass(tmp_path, monkeypatch, log, code, wave):
    def fake(command, cwd, **options):
        if wave:
            (cwd / "waves.txt").write_text("time v(n1)\n0 0\n1e-12 0.1\n")
        return subprocess.CompletedProcess(command, code, stdout="Note: osdi loaded\n" + log, stderr="")

    monkeypatch.setattr(blocks.subprocess, "run", fake)
    runner = blocks.Blocks(tmp_path, "header.spice", "cells.spice", VDD)
    with pytest.raises(BlockError, match="failed"):
        runner.run("deck", "* deck\n.end\n", {"waves.txt": ["v(n1)"]})
    assert "deck" in runner.cpu


def test_a_clean_run_returns_its_columns(tmp_path, monkeypatch):
    def fake(command, cwd, **options):
        (cwd / "waves.txt").write_text("time v(n1)\n0 0\n1e-12 0.1\n")
        return subprocess.CompletedProcess(command, 0, stdout="Note: Simulation executed\n", stderr="")

    monkeypatch.setattr(blocks.subprocess, "run", fake)
    runner = blocks.Blocks(tmp_path, "header.spice", "cells.spice", VDD)
    (time, columns), = runner.run("deck", "* deck\n.end\n", {"waves.txt": ["v(n1)"]})
    assert columns["v(n1)"] == pytest.approx([0, 0.1], rel=1e-6, abs=0)
    assert (tmp_path / "deck" / ".spiceinit").read_text().startswith("osdi ")
    assert math.isfinite(runner.cpu["deck"])


OP_DECK = "* deck\n.option method=trap\n.option rshunt=1e9\n.control\ntran 1p 1n\n.endc\n.end\n"
OP_LOG = "Error: The operating point could not be simulated successfully.\n"


@pytest.mark.parametrize("second_found", [True, False])
def test_an_unfound_operating_point_runs_once_more_from_the_other_start(tmp_path, monkeypatch, second_found):
    decks = []

    def fake(command, cwd, **options):
        text = (cwd / command[-1]).read_text()
        decks.append(text)
        if "noopiter" in text and second_found:
            (cwd / "waves.txt").write_text("time v(n1)\n0 0\n1e-12 0.1\n")
            return subprocess.CompletedProcess(command, 0, stdout="Note: Simulation executed\n", stderr="")
        return subprocess.CompletedProcess(command, 1, stdout=OP_LOG, stderr="")

    monkeypatch.setattr(blocks.subprocess, "run", fake)
    runner = blocks.Blocks(tmp_path, "header.spice", "cells.spice", VDD)
    if second_found:
        (time, columns), = runner.run("deck", OP_DECK, {"waves.txt": ["v(n1)"]})
        assert columns["v(n1)"] == pytest.approx([0, 0.1], rel=1e-6, abs=0)
    else:
        with pytest.raises(BlockError, match="failed"):
            runner.run("deck", OP_DECK, {"waves.txt": ["v(n1)"]})
    assert len(decks) == 2
    assert "noopiter" not in decks[0] and decks[1].count(".option rshunt=1e9 noopiter") == 1
    assert (tmp_path / "deck" / "deck_first_start.log").read_text() == OP_LOG


def test_a_failed_transient_is_not_run_again(tmp_path, monkeypatch):
    decks = []

    def fake(command, cwd, **options):
        decks.append((cwd / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 1, stdout="doAnalyses: TRAN:  Timestep too small\n", stderr="")

    monkeypatch.setattr(blocks.subprocess, "run", fake)
    with pytest.raises(BlockError, match="failed"):
        blocks.Blocks(tmp_path, "header.spice", "cells.spice", VDD).run("deck", OP_DECK, {"waves.txt": ["v(n1)"]})
    assert len(decks) == 1


def test_the_other_start_needs_the_deck_options_once():
    assert deck.other_op_start(OP_DECK).count("noopiter") == 1
    with pytest.raises(ValueError):
        deck.other_op_start("* deck\n.end\n")
    with pytest.raises(ValueError):
        deck.other_op_start(OP_DECK + OP_DECK)


def canned(monkeypatch, detector_order=(6e9, 7e9, 8e9)):
    codes, vtunes = blocks.RING_CODES, blocks.RING_VTUNE
    table = np.array([[4.8e9 + 0.1e9 * code + 0.4e9 * (v - 0.15) for v in vtunes] for code in codes])
    vin = np.array(blocks.PUMP_VIN_V)
    # each sweep may run in a process of its own, so its frequency follows its target, not a shared count
    ran_at = dict(zip(blocks.DETECTOR_HZ, detector_order))

    def sweep(self, band, vtune, ring_hz):
        phases = np.linspace(-0.5, 0.5, 16, endpoint=False) + 0.01
        return ran_at[ring_hz], phases, 0.3 * np.sin(2 * np.pi * (phases - 0.1))

    monkeypatch.setattr(blocks.Blocks, "ring_table", lambda self: table)
    monkeypatch.setattr(blocks.Blocks, "supply_pushing", lambda self, band, vtune: 9.5e9)
    monkeypatch.setattr(blocks.Blocks, "detector_sweep", sweep)
    monkeypatch.setattr(blocks.Blocks, "reference_timing", lambda self: {
        "t_sample_s": 30e-12, "t_pulse_on_s": 222e-12, "t_pulse_off_s": 28e-12, "t_refclk_s": 18e-12})
    monkeypatch.setattr(blocks.Blocks, "stage_delays", lambda self, band, vtune, ring_hz: [49e-12, 70e-12, 90e-12,
                                                                                          108e-12])
    monkeypatch.setattr(blocks.Blocks, "pump_table", lambda self: np.array([k / 128 * 13e-6 * vin
                                                                           for k in blocks.PUMP_CODES]))
    monkeypatch.setattr(blocks.Blocks, "filter_step", lambda self: (10e3, 12.2e-12, 0.12e-12))
    monkeypatch.setattr(blocks.Blocks, "force_settling", lambda self, capacitance: (472.0, [426.0, 472.0]))
    monkeypatch.setattr(blocks.Blocks, "dac_table", lambda self: 0.1 + 0.45 * np.array(blocks.DAC_CODES) / 511)


def test_measure_all_assembles_a_valid_set(tmp_path, monkeypatch):
    canned(monkeypatch)
    cpu, notes = {}, {}
    parameter_set, total = blocks.measure_all(tmp_path, "h", "n", 0.7, "tt", 25.0, cpu, notes)
    params.write(tmp_path / "tt.txt", parameter_set)
    back = params.read(tmp_path / "tt.txt")
    assert back.held_v.shape == (3, back.held_phase.size)
    assert back.r_force_ohm == 472.0 and back.kpush_hz_per_v == 9.5e9
    assert notes["push_point"][0] in range(64)
    figures = blocks.figures(back)
    assert figures["kpd_8g_v_per_rad"] == pytest.approx(0.3, rel=0.01, abs=0)
    assert figures["gm_128_us"] == pytest.approx(13.0, rel=1e-6, abs=0)
    assert figures["dac_low_v"] == pytest.approx(0.1, rel=1e-6, abs=0) and figures["dac_high_v"] == pytest.approx(0.55, rel=1e-6, abs=0)
    assert figures["bw_8g_mhz"] > 0 and total == 0


def test_detector_sweeps_out_of_order_fail(tmp_path, monkeypatch):
    canned(monkeypatch, detector_order=(6e9, 8e9, 7e9))
    with pytest.raises(BlockError, match="rising order"):
        blocks.measure_all(tmp_path, "h", "n", 0.7, "tt", 25.0)


def test_band_sweep_alternates_its_tune_voltages():
    bands, tunes, windows, end = blocks.band_tune_levels((4, 5, 6), (0.1, 0.2), 1.0, 0.5, 2.0, lambda code: code,
                                                         0.25)
    assert [value for _, value in tunes] == [0.1, 0.2, 0.2, 0.1, 0.1, 0.2]
    assert bands == [(1.0, 4), (12.0, 5), (25.0, 6)]
    # windows in rising tune voltage within each code, whatever order they ran in
    assert windows == [(1.5, 5.5), (7.75, 11.75), (19.75, 24.75), (12.5, 17.5), (25.5, 31.5), (33.75, 39.75)]
    assert end == 40.0


class FakeDetectorRun:
    """Stands in for a piped detector deck: a ring at RING_HZ, the reference of the deck's pulse and of each
    alter from the time it is sent, and a held voltage of AMPLITUDE * sin(2 pi (phase - LOCK)) over each pump
    pulse, where phase is that of the nearest ring edge after the reference crossing."""
    RING_HZ = 8e9
    LOCK = 0.1
    AMPLITUDE = 0.3
    STEP = 1e-12
    runs = []

    def __init__(self, folder, name, text):
        self.folder, self.name, self.log, self.cpu_s, self.now = folder, name, [], None, 0.0
        found = re.search(r"Vrefsrc refsrc 0 PULSE\(([^)]*)\)", text).group(1).split()
        self.pulses = [(0.0, float(found[2]), float(found[6]))]
        self.commands = []
        FakeDetectorRun.runs.append(self)

    def run_until(self, pause, step, stop):
        assert step == blocks.LOOP_STEP and pause < stop
        self.now = pause + 1e-12

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter @vrefsrc[pulse]"):
            words = text.split("[", 2)[2].strip(" ]").split()
            self.pulses.append((self.now, float(words[2]), float(words[6])))
        elif text.startswith("wrdata waves.txt"):
            self.write(self.folder / "waves.txt")
        return ""

    def ramps(self):
        starts = []
        for i, (since, delay, period) in enumerate(self.pulses):
            until = self.pulses[i + 1][0] if i + 1 < len(self.pulses) else self.now
            k = max(0, math.ceil((since - delay) / period))
            while delay + k * period < until:
                starts.append((delay + k * period, period))
                k += 1
        return starts

    def write(self, path):
        time = np.arange(0, self.now, self.STEP)
        ring_period = 1 / self.RING_HZ
        ring = 0.3 + 0.3 * np.sin(2 * np.pi * time / ring_period)
        ref, pulse, held = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
        for start, period in self.ramps():
            ref += VDD * (np.clip((time - start) / 30e-12, 0, 1) - np.clip((time - start - period / 2) / 30e-12, 0, 1))
            on = (time >= start + 0.22 * period) & (time < start + period / 2 + 28e-12)
            pulse[on] = VDD
            crossing = start + 15e-12
            phase = (math.ceil(crossing / ring_period) * ring_period - crossing) / ring_period
            phase -= math.floor(phase + 0.5)
            held[time >= crossing] = self.AMPLITUDE * math.sin(2 * math.pi * (phase - self.LOCK))
        columns = np.column_stack([time, ref, ring, pulse, held, np.zeros_like(time)])
        header = "time v(ref) v(n1) v(pulse) v(vs) v(vref)"
        np.savetxt(path, columns, header=header, comments="")

    def close(self):
        self.cpu_s = 0.0
        (self.folder / f"{self.name}.log").write_text("".join(self.log))


@pytest.mark.parametrize("planned_hz", [8e9, 8.016e9])
def test_detector_sweep_walks_and_lands_near_the_lock_point(tmp_path, monkeypatch, planned_hz):
    FakeDetectorRun.runs = []
    monkeypatch.setattr(blocks.piperun, "PipeRun", FakeDetectorRun)
    runner = blocks.Blocks(tmp_path, "header.spice", "cells.spice", VDD)
    frequency, phases, held = runner.detector_sweep(40, 0.3, planned_hz)
    assert frequency == pytest.approx(8e9, rel=1e-6, abs=0)
    notes = runner.detector_notes["detector_80"]
    # a walk planned 0.2% off the ring leaves a gap and is walked once more in the same run
    assert (notes["walked_again_from"] > 0) == (planned_hz != 8e9)
    assert len(FakeDetectorRun.runs) == 1
    assert notes["lock_estimate"] == pytest.approx(0.1, abs=0.01)
    assert notes["near"] == pytest.approx(notes["targets"], abs=2e-3)
    crossings = blocks.loopgain.rising_crossings(phases, held)
    assert len(crossings) == 1
    lock, slope = crossings[0]
    assert lock == pytest.approx(0.1, abs=1e-3)
    assert slope / (2 * math.pi) == pytest.approx(0.3, rel=5e-3, abs=0)
    assert held == pytest.approx(0.3 * np.sin(2 * np.pi * (phases - 0.1)), abs=2e-3)
    assert runner.cpu == {"detector_80": 0.0}


def test_a_detector_record_that_is_not_written_fails(tmp_path, monkeypatch):
    class Silent(FakeDetectorRun):
        """Writes the first record only, so a later one would find the stale file."""
        def write(self, path):
            if not any("alter" in text for text in self.commands):
                super().write(path)

    monkeypatch.setattr(blocks.piperun, "PipeRun", Silent)
    runner = blocks.Blocks(tmp_path, "header.spice", "cells.spice", VDD)
    with pytest.raises(BlockError, match="cannot read"):
        runner.detector_sweep(40, 0.3, 8e9)


class FailingRun:
    """A piped run whose first command fails with the given log until the deck asks for the other start."""
    texts = []

    def __init__(self, folder, name, text):
        self.folder, self.name, self.text, self.cpu_s = folder, name, text, None
        self.log = []
        FailingRun.texts.append(text)

    def command(self, text):
        if "noopiter" in self.text and FailingRun.second_found:
            return ""
        self.log.append(FailingRun.message)
        raise blocks.piperun.PipeError(f"ngspice run {self.name}: {FailingRun.message.strip()}")

    def close(self):
        self.cpu_s = 1.5
        (self.folder / f"{self.name}.log").write_text("".join(self.log))


@pytest.mark.parametrize("message, second_found, runs", [
    (OP_LOG, True, 2),
    (OP_LOG, False, 2),
    ("doAnalyses: TRAN:  Timestep too small\n", True, 1),
])
def test_a_piped_run_retries_only_an_unfound_operating_point(tmp_path, monkeypatch, message, second_found, runs):
    FailingRun.texts, FailingRun.message, FailingRun.second_found = [], message, second_found
    monkeypatch.setattr(blocks.piperun, "PipeRun", FailingRun)
    runner = blocks.Blocks(tmp_path, "header.spice", "cells.spice", VDD)
    drive = lambda run: run.command("tran 2p 1n") or "done"  # noqa: E731
    if runs == 2 and second_found:
        assert runner.run_piped("deck", OP_DECK, drive) == "done"
        assert (tmp_path / "deck" / "deck_first_start.log").read_text() == OP_LOG
    else:
        with pytest.raises(BlockError, match="failed"):
            runner.run_piped("deck", OP_DECK, drive)
    assert len(FailingRun.texts) == runs
    assert runner.cpu["deck"] == pytest.approx(1.5 * runs, rel=1e-9, abs=0)
    assert (tmp_path / "deck" / ".spiceinit").read_text().startswith("osdi ")


def test_a_piped_run_without_a_simulator_fails(tmp_path, monkeypatch):
    def missing(folder, name, text):
        raise blocks.piperun.PipeError("ngspice cannot be started: no such file")

    monkeypatch.setattr(blocks.piperun, "PipeRun", missing)
    with pytest.raises(BlockError, match="cannot be started"):
        blocks.Blocks(tmp_path, "h", "n", VDD).run_piped("deck", OP_DECK, lambda run: None)


@pytest.mark.parametrize("nominal_offset", [3e6, -3e6])
def test_pushing_gives_the_nominal_segment_no_weight(nominal_offset):
    supplies = [0.7, 0.69, 0.71]
    windows = [(1e-9 + i * 1.2e-9 + 0.5e-9, 1e-9 + (i + 1) * 1.2e-9) for i in range(3)]
    frequencies = [7e9 + 0.2e9 * (v - 0.7) for v in supplies]
    frequencies[0] += nominal_offset
    edges = edges_at(frequencies, [(w[0] - 0.5e-9, w[1]) for w in windows], start=1e-9)
    measured, _ = blocks.pushing(edges, windows, supplies)
    assert measured == pytest.approx(0.2e9, rel=1e-6, abs=0)


def lagging_ring(supply_text, slope, start_ppm=2000, start_tau=4.5e-9, step_share=0.3, step_tau=2e-9):
    """Time and v(n1) of a 7 GHz ring that follows the deck's supply PWL at slope with a lag: a start tail
    of start_ppm falling at start_tau, and after each supply step step_share of its move still to come,
    falling at step_tau."""
    points = np.array([float(x) for x in re.search(r"PWL\(([^)]*)\)", supply_text).group(1).split()])
    times, levels = points[0::2], points[1::2]
    time = np.arange(0, times[-1] + blocks.PUSH_SEGMENT_S, 0.5e-12)
    supply = np.interp(time, times, levels)
    lag = np.zeros_like(time)
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1] and times[k] - times[k - 1] < 1e-10:
            later = time > times[k]
            lag[later] += -step_share * (levels[k] - levels[k - 1]) * np.exp(-(time[later] - times[k]) / step_tau)
    frequency = 7e9 * (1 + start_ppm * 1e-6 * np.exp(-time / start_tau)) + slope * (supply - supply[0] + lag)
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    return time, 0.35 + 0.3 * np.sin(2 * np.pi * phase)


@pytest.mark.parametrize("slope", [0.17e9 * 1e3, -0.12e9 * 1e3])
def test_stepped_pushing_reads_a_ring_that_lags_by_nanoseconds_near_its_settled_slope(tmp_path, monkeypatch, slope):
    def run(self, name, text, waves):
        supply = next(line for line in text.splitlines() if line.startswith("Vsupply"))
        time, ring = lagging_ring(supply, slope)
        return [(time, {"v(n1)": ring})]

    monkeypatch.setattr(blocks.Blocks, "run", run)
    monkeypatch.setattr(blocks.deck, "loop_deck", lambda *args, **kwargs: "save " + " ".join(deck.SAVED)
                        + "\nwrdata waves.txt " + " ".join(deck.SAVED) + f"\nVsupply vdd 0 {VDD}\n")
    measured = blocks.Blocks(tmp_path, "header", "netlist", VDD).supply_step_pushing(20, 0.3)
    assert measured == pytest.approx(slope, rel=0.1)


@pytest.mark.parametrize("vdd, expected", [(0.70, (0.69, 0.70, 0.71)), (0.665, (0.665, 0.675, 0.685)),
                                           (0.735, (0.715, 0.725, 0.735)), (0.67, (0.665, 0.675, 0.685))])
def test_push_levels_hold_the_supply_inside_its_range(vdd, expected):
    assert blocks.push_levels(vdd) == pytest.approx(expected, rel=0, abs=1e-12)


@pytest.mark.parametrize("vdd, supply_range", [(0.655, (0.665, 0.735)), (0.745, (0.665, 0.735)),
                                               (0.70, (0.695, 0.705))])
def test_push_levels_refuse_a_supply_outside_or_a_narrow_range(vdd, supply_range):
    with pytest.raises(BlockError):
        blocks.push_levels(vdd, supply_range=supply_range)


def test_slope_at_reads_a_parabola_exactly_in_any_order():
    def curve(v):
        return 7e9 + 0.5e9 * (v - 0.7) - 20e9 * (v - 0.7) ** 2

    levels = [0.665, 0.675, 0.685]
    for order in ([0, 1, 2], [2, 0, 1]):
        at_levels = [levels[i] for i in order]
        values = [curve(v) for v in at_levels]
        assert blocks.slope_at(at_levels, values, 0.665) == pytest.approx(0.5e9 + 40e9 * 0.035, rel=1e-9)
        assert blocks.slope_at(at_levels, values, 0.685) == pytest.approx(0.5e9 + 40e9 * 0.015, rel=1e-9)
    # a line reads its own slope, with its sign
    assert blocks.slope_at([0.69, 0.70, 0.71], [7.002e9, 7.0e9, 6.998e9], 0.70) == pytest.approx(-0.2e9, rel=1e-9)


@pytest.mark.parametrize("levels, values, at", [([0.69, 0.69, 0.71], [1.0, 2.0, 3.0], 0.70),
                                                ([0.69, 0.70], [1.0, 2.0], 0.70),
                                                ([0.69, 0.70, 0.71], [1.0, float("nan"), 3.0], 0.70),
                                                ([0.69, 0.70, 0.71], [1.0, 2.0, 3.0], 0.72)])
def test_slope_at_refuses_garbled_points(levels, values, at):
    with pytest.raises(BlockError):
        blocks.slope_at(levels, values, at)


def settling_ring(supply_text, slope, start_ppm=2000, start_tau=4.5e-9):
    """Time and v(n1) of a 7 GHz ring at slope from 0.7 V of the deck's constant supply, with a start tail of
    start_ppm falling at start_tau."""
    level = float(supply_text.split()[-1])
    time = np.arange(0, blocks.SETTLED_PUSH_S[1], 0.5e-12)
    frequency = (7e9 + slope * (level - 0.7)) * (1 + start_ppm * 1e-6 * np.exp(-time / start_tau))
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    return time, 0.35 + 0.3 * np.sin(2 * np.pi * phase)


@pytest.mark.parametrize("slope", [0.18e9, -0.7e9])
def test_supply_sweep_runs_each_level_and_reads_its_settled_frequency(tmp_path, monkeypatch, slope):
    ran = []

    def run(self, name, text, waves):
        supply = next(line for line in text.splitlines() if line.startswith("Vsupply"))
        ran.append((name, supply))
        time, ring = settling_ring(supply, slope)
        return [(time, {"v(n1)": ring})]

    monkeypatch.setattr(blocks.Blocks, "run", run)
    monkeypatch.setattr(blocks.deck, "loop_deck", lambda *args, **kwargs: "save " + " ".join(deck.SAVED)
                        + "\nwrdata waves.txt " + " ".join(deck.SAVED) + "\nVsupply vdd 0 0.665\n")
    levels = (0.665, 0.675, 0.685)
    measured = blocks.Blocks(tmp_path, "header", "netlist", 0.665).supply_sweep(20, 0.3, levels)
    assert [name for name, _ in ran] == ["supply_665mv", "supply_675mv", "supply_685mv"]
    expected = [7e9 + slope * (level - 0.7) for level in levels]
    # about 100 ppm of the start's tail is left in the read window, the same at every level, so the slope holds
    assert measured == pytest.approx(expected, rel=2e-4, abs=0)
    assert blocks.slope_at(levels, measured, 0.665) == pytest.approx(slope, rel=0.03)
    with pytest.raises(BlockError, match="repeat"):
        blocks.Blocks(tmp_path, "header", "netlist", 0.665).supply_sweep(20, 0.3, (0.6650, 0.6651, 0.675))


@pytest.mark.parametrize("vdd, levels", [(0.665, (0.665, 0.675, 0.685)), (0.735, (0.715, 0.725, 0.735))])
def test_supply_pushing_is_the_local_slope_at_the_corners_supply(tmp_path, monkeypatch, vdd, levels):
    swept = []

    def sweep(self, band, vtune, at):
        swept.append(tuple(at))
        return np.array([7e9 + 0.5e9 * (v - 0.7) - 20e9 * (v - 0.7) ** 2 for v in at])

    monkeypatch.setattr(blocks.Blocks, "supply_sweep", sweep)
    measured = blocks.Blocks(tmp_path, "header", "netlist", vdd).supply_pushing(20, 0.3)
    assert swept == [pytest.approx(levels, rel=0, abs=1e-12)]
    assert measured == pytest.approx(0.5e9 - 40e9 * (vdd - 0.7), rel=1e-9)
