import math

import numpy as np
import pytest

from lovsa import ringnoise as rn
from lovsa.ringnoise import RingNoiseError
from noise import phase_noise as pn

T = 125e-12
OFFSETS = np.logspace(3, 9, 61)


def train(start, stop, period=T, per_cycle=6, first=0.0):
    """Evenly spaced edges, per_cycle of them a period, like the crossings of three ring nodes."""
    count = int((stop - start) / (period / per_cycle))
    return start + first + np.arange(count) * period / per_cycle


def kicked_train(reference, kicks, delays, settle=None):
    """The reference edges delayed by the sum of the delays of the kicks before them. settle, as
    (extra, tau), adds a delay that decays after each kick, as the amplitude restores."""
    shifted = reference.copy()
    for kick, delay in zip(kicks, delays):
        after = reference > kick
        shifted[after] += delay
        if settle:
            extra, tau = settle
            shifted[after] += extra * np.exp(-(reference[after] - kick) / tau)
    return shifted


# phase shifts from edge times

def test_a_later_edge_is_a_negative_phase_shift():
    reference = train(0.5e-9, 3e-9)
    kicks = np.array([1.0e-9, 1.5e-9, 2.0e-9])
    delays = np.array([0.1e-12, -0.2e-12, 0.05e-12])
    shifts, errors, residues, before = rn.phase_shifts(reference, kicked_train(reference, kicks, delays), kicks, T,
                                                       0.6e-9, 2.9e-9)
    assert shifts == pytest.approx(-2 * math.pi * delays / T, rel=1e-6, abs=0)
    assert shifts[1] > 0
    assert before == 0.0
    assert np.max(errors) < 1e-9
    assert np.max(np.abs(residues)) < 1e-9


def test_the_settling_tail_is_left_out_and_shows_when_it_is_not():
    reference = train(0.5e-9, 3e-9)
    kicks = np.array([1.0e-9, 1.5e-9, 2.0e-9])
    delays = np.array([0.1e-12, -0.2e-12, 0.05e-12])
    # the restoring tail dies to exp(-1.25 * 6) of itself before the window opens
    shifted = kicked_train(reference, kicks, delays, settle=(0.05e-12, T / 6))
    shifts, _, residues, _ = rn.phase_shifts(reference, shifted, kicks, T, 0.6e-9, 2.9e-9)
    assert shifts == pytest.approx(-2 * math.pi * delays / T, rel=1e-3, abs=0)
    slow = kicked_train(reference, kicks, delays, settle=(0.05e-12, 2 * T))
    _, _, residues, _ = rn.phase_shifts(reference, slow, kicks, T, 0.6e-9, 2.9e-9)
    assert np.all(residues > 0.01 * np.abs(-2 * math.pi * delays / T))


def test_edge_scatter_gives_the_standard_error():
    reference = train(0.5e-9, 3e-9)
    kicks = np.array([1.0e-9, 2.0e-9])
    rng = np.random.default_rng(3)
    shifted = kicked_train(reference, kicks, [0.1e-12, 0.1e-12]) + rng.normal(0, 1e-15, reference.size)
    shifts, errors, _, _ = rn.phase_shifts(reference, shifted, kicks, T, 0.6e-9, 2.9e-9)
    # about 20 edges a window, so a shift carries about sqrt(2 / 20) fs of error
    assert errors == pytest.approx(np.full(2, 2 * math.pi * math.sqrt(2 / 20) * 1e-15 / T), rel=0.5, abs=0)
    assert shifts == pytest.approx(np.full(2, -2 * math.pi * 0.1e-12 / T), rel=0.02, abs=0)


def test_a_difference_before_the_first_kick_is_reported():
    reference = train(0.5e-9, 3e-9)
    kicks = np.array([1.0e-9, 2.0e-9])
    shifted = kicked_train(reference, kicks, [0.1e-12, 0.1e-12]) + 3e-15
    _, _, _, before = rn.phase_shifts(reference, shifted, kicks, T, 0.6e-9, 2.9e-9)
    assert before == pytest.approx(3e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("change", ["short", "moved", "unsorted", "kicks", "span", "empty"])
def test_garbled_edges_fail(change):
    reference = train(0.5e-9, 3e-9)
    kicks = np.array([1.0e-9, 2.0e-9])
    shifted = kicked_train(reference, kicks, [0.1e-12, 0.1e-12])
    start, stop = 0.6e-9, 2.9e-9
    if change == "short":
        shifted = shifted[:-1]
    elif change == "moved":
        shifted[60] += 12e-12
    elif change == "unsorted":
        reference, shifted = reference[::-1], shifted[::-1]
    elif change == "kicks":
        kicks = kicks[::-1]
    elif change == "span":
        stop = 1.9e-9
    elif change == "empty":
        kicks = np.array([1.0e-9, 1.0e-9 + 0.5 * T])
    with pytest.raises(RingNoiseError):
        rn.phase_shifts(reference, shifted, kicks, T, start, stop)


# phases over the cycle

def test_node_phases_count_from_the_last_rising_crossing():
    rises = 0.2e-9 + np.arange(10) * T
    times = rises[3] + np.array([0.0, 0.25, 0.5, 0.999]) * T
    assert rn.node_phases(times, rises, T) == pytest.approx([0.0, 0.25, 0.5, 0.999], abs=1e-9)
    assert rn.node_phases(rises[4] - 0.1 * T, rises, T) == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("times, period", [(0.1e-9, T), (0.2e-9 + 12 * T, T), (0.3e-9, 0.0)])
def test_times_outside_the_crossings_fail(times, period):
    rises = 0.2e-9 + np.arange(10) * T
    with pytest.raises(RingNoiseError):
        rn.node_phases(times, rises, period)


def test_periodic_samples_of_a_sine_taken_off_the_grid():
    rng = np.random.default_rng(5)
    phases = (np.arange(16) + rng.uniform(-0.3, 0.3, 16)) / 16 + 0.37
    grid = np.arange(24) / 24
    values = rn.periodic_samples(phases, np.sin(2 * math.pi * phases), grid, widest=2 / 16)
    assert values == pytest.approx(np.sin(2 * math.pi * grid), abs=2e-3)


def test_isf_moments_of_a_shifted_sine():
    phases = (np.arange(16) + 0.4) / 16
    rms, dc = rn.isf_moments(phases, 0.3 + np.sin(2 * math.pi * phases))
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-3, abs=0)
    assert dc == pytest.approx(0.3, abs=1e-3)
    _, negative = rn.isf_moments(phases, -0.3 + np.sin(2 * math.pi * phases))
    assert negative == pytest.approx(-0.3, abs=1e-3)


@pytest.mark.parametrize("phases, values, widest", [
    (np.arange(3) / 3, np.ones(3), None),
    (np.array([0.0, 0.1, 0.1, 0.5]), np.ones(4), None),
    (np.arange(8) / 8, np.append(np.ones(7), np.nan), None),
    (np.arange(8) / 16, np.ones(8), 0.25),
    (np.arange(8) / 8, np.ones(7), None),
])
def test_bad_samples_fail(phases, values, widest):
    with pytest.raises(RingNoiseError):
        rn.periodic_samples(phases, values, np.arange(4) / 4, widest)


def test_an_isf_from_kicks_on_a_synthetic_ring():
    """Kicks walk over the cycle of a ring whose every edge moves by Gamma(x) dq / q_max radians, so the
    measured ISF must return the sine that made the delays."""
    def gamma(x):
        return 0.2 + np.sin(2 * math.pi * x)

    share = 0.005
    kicks = 1.0e-9 + 0.013 * T + np.arange(16) * 3.0625 * T
    reference = train(0.5e-9, kicks[-1] + 4 * T)
    rises = reference[::6]
    phases = rn.node_phases(kicks, rises, T)
    delays = -gamma(phases) * share * T / (2 * math.pi)
    shifted = kicked_train(reference, kicks, delays)
    shifts, _, _, _ = rn.phase_shifts(reference, shifted, kicks, T, 0.6e-9, kicks[-1] + 3.5 * T)
    isf = shifts / share
    assert isf == pytest.approx(gamma(phases), abs=1e-6)
    rms, dc = rn.isf_moments(phases, isf)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=2e-3, abs=0)
    assert dc == pytest.approx(0.2, abs=2e-3)


# charge swing

def test_charge_swing_of_a_fixed_capacitance_is_c_times_the_swing():
    time = np.linspace(0, 3 * T, 3001)
    voltage = 0.3 + 0.28 * np.sin(2 * math.pi * time / T)
    grid = np.arange(24) / 24
    charge, swing = rn.charge_swing(time, voltage, T, T, grid, np.full(24, 10e-15))
    assert swing == pytest.approx(0.56, rel=1e-5, abs=0)
    assert charge == pytest.approx(10e-15 * 0.56, rel=1e-5, abs=0)


def test_charge_swing_integrates_a_capacitance_that_follows_the_voltage():
    time = np.linspace(0, 3 * T, 6001)
    voltage = 0.3 + 0.28 * np.sin(2 * math.pi * time / T)
    grid = np.arange(24) / 24
    capacitance = 10e-15 + 20e-15 * (0.3 + 0.28 * np.sin(2 * math.pi * (grid + 1)))
    charge, _ = rn.charge_swing(time, voltage, T, T, grid, capacitance)
    # the integral of 10 fF + 20 fF/V v from 0.02 to 0.58 V
    assert charge == pytest.approx(10e-15 * 0.56 + 10e-15 * (0.58 ** 2 - 0.02 ** 2), rel=2e-3, abs=0)


@pytest.mark.parametrize("start, capacitance", [(2.5 * T, 10e-15), (T, -1e-15), (T, np.nan)])
def test_bad_charge_swing_fails(start, capacitance):
    time = np.linspace(0, 3 * T, 301)
    voltage = 0.3 + 0.28 * np.sin(2 * math.pi * time / T)
    with pytest.raises(RingNoiseError):
        rn.charge_swing(time, voltage, start, T, np.arange(8) / 8, np.full(8, capacitance))


# device noise

FREQUENCIES = np.logspace(4, 9, 26)


def densities(white, flicker, exponent=1.0):
    return np.array([w + k * (1e4 / FREQUENCIES) ** exponent for w, k in zip(white, flicker)])


def test_flicker_is_split_from_the_white_density():
    white = np.linspace(2e-23, 6e-23, 8)
    flicker = np.linspace(1e-21, 3e-21, 8)[::-1]
    found_white, found_flicker, exponent = rn.split_flicker(FREQUENCIES, densities(white, flicker, 0.9), 1e9)
    assert found_white == pytest.approx(white + flicker * 1e-5 ** 0.9, rel=1e-9, abs=0)
    assert found_flicker == pytest.approx(flicker, rel=1e-4, abs=0)
    assert exponent == pytest.approx(0.9, abs=1e-3)


def test_no_flicker_is_reported_as_none():
    white = np.full(8, 3e-23)
    found_white, found_flicker, exponent = rn.split_flicker(FREQUENCIES, densities(white, np.zeros(8)), 1e9)
    assert found_white == pytest.approx(white, rel=1e-9, abs=0)
    assert np.all(found_flicker == 0) and exponent == 0.0


def test_white_is_read_at_the_ring_frequency_over_a_rising_density():
    # a capacitively coupled resistor adds up to half the white level above 300 MHz
    frequencies = np.logspace(4, 10.2, 32)
    rise = 1.5e-23 * (frequencies / 3e8) ** 2 / (1 + (frequencies / 3e8) ** 2)
    white = np.linspace(2e-23, 6e-23, 8)
    flicker = np.linspace(1e-21, 3e-21, 8)
    table = np.array([w + k * 1e4 / frequencies + rise for w, k in zip(white, flicker)])
    found_white, found_flicker, exponent = rn.split_flicker(frequencies, table, 6e9)
    assert found_white == pytest.approx(white + 1.5e-23 * 400 / 401, rel=2e-3, abs=0)
    assert found_flicker == pytest.approx(flicker, rel=0.01, abs=0)
    assert exponent == pytest.approx(1.0, abs=0.02)
    lower, _, _ = rn.split_flicker(frequencies, table, 3e8)
    assert lower == pytest.approx(white + 0.75e-23, rel=0.02, abs=0)


@pytest.mark.parametrize("change", ["falls", "steep", "rows", "columns", "zero", "frequencies", "short"])
def test_bad_noise_densities_fail(change):
    frequencies = FREQUENCIES
    white_hz = 1e9
    table = densities(np.full(8, 3e-23), np.full(8, 1e-21))
    if change == "falls":
        table[3, -1] = 0.97 * table[3, -2]
    elif change == "short":
        white_hz = 2e9
    elif change == "steep":
        table = densities(np.full(8, 3e-23), np.full(8, 1e-21), 3.0)
    elif change == "rows":
        table = table[:3]
    elif change == "columns":
        table = table[:, :-1]
    elif change == "zero":
        table[2, 4] = 0.0
    elif change == "frequencies":
        frequencies = FREQUENCIES[::-1]
    with pytest.raises(RingNoiseError):
        rn.split_flicker(frequencies, table, white_hz)


SINE = 0.3 + np.sin(2 * math.pi * np.arange(24) / 24)


def test_white_node_noise_known_answer():
    # Gamma_rms^2 = 0.59, 1e-24 A^2/Hz, q_max 1 pC: L(1 MHz) = 0.59e-24 / (4e-24 (2 pi 1e6)^2)
    white, flicker, _ = rn.node_noise(SINE, np.full(24, 1e-24), np.zeros(24), 0.0, 1e4, 1e-12, OFFSETS)
    at = np.argmin(abs(OFFSETS - 1e6))
    assert white[at] / 2 == pytest.approx(0.59 / (4 * (2 * math.pi * 1e6) ** 2), rel=1e-9, abs=0)
    assert np.all(flicker == 0)


def test_flicker_goes_through_gamma_dc_and_sets_the_corner():
    white_part, flicker_part, figures = rn.node_noise(SINE, np.full(24, 1e-24), np.full(24, 1e-22), 1.0, 1e4,
                                                      1e-12, OFFSETS)
    at = np.argmin(abs(OFFSETS - 1e4))
    # at the reference frequency the flicker is 100 times the white density, through 0.09 against 0.59
    assert flicker_part[at] / white_part[at] == pytest.approx(100 * 0.09 / 0.59, rel=1e-6, abs=0)
    assert figures["device_corner_hz"] == pytest.approx(1e6, rel=1e-9, abs=0)
    assert figures["corner_hz"] == pytest.approx(1e6 * 0.09 / 0.59, rel=1e-6, abs=0)
    assert rn.cubic_corner(OFFSETS, white_part, flicker_part) == pytest.approx(figures["corner_hz"], rel=1e-6, abs=0)
    decade = flicker_part[at + 10] / flicker_part[at]
    assert decade == pytest.approx(1e-3, rel=1e-9, abs=0)


def test_flicker_in_half_the_cycle_sees_only_that_half():
    phases = np.arange(24) / 24
    isf = np.sin(2 * math.pi * phases)
    on = np.where(phases < 0.5, 1e-22, 0.0)
    _, flicker_part, figures = rn.node_noise(isf, np.full(24, 1e-24), on, 1.0, 1e4, 1e-12, OFFSETS)
    _, other_part, other = rn.node_noise(isf, np.full(24, 1e-24), on[::-1], 1.0, 1e4, 1e-12, OFFSETS)
    assert figures["gamma_dc_eff"] > 0.3 and other["gamma_dc_eff"] < -0.3
    # over the cycle the flicker averages half its peak, so the device corner is 50 times 10 kHz
    assert figures["device_corner_hz"] == pytest.approx(5e5, rel=1e-9, abs=0)
    assert flicker_part == pytest.approx(other_part, rel=0.05, abs=0)


def test_nodes_add_as_uncorrelated_powers():
    one = (SINE, np.full(24, 1e-24), np.full(24, 1e-22), 1.0, 1e4, 1e-12)
    total, white, flicker, figures = rn.ring_noise({"n1": one}, OFFSETS)
    three, white3, flicker3, figures3 = rn.ring_noise({"n1": one, "n2": one, "n3": one}, OFFSETS)
    assert three == pytest.approx(3 * total, rel=1e-12, abs=0)
    assert white3 + flicker3 == pytest.approx(three, rel=1e-12, abs=0)
    corner = rn.cubic_corner(OFFSETS, white, flicker)
    assert rn.cubic_corner(OFFSETS, white3, flicker3) == pytest.approx(corner, rel=1e-9, abs=0)
    bigger = (SINE, np.full(24, 1e-24), np.full(24, 1e-22), 1.0, 1e4, 2e-12)
    mixed, _, _, _ = rn.ring_noise({"n1": one, "n2": bigger}, OFFSETS)
    assert mixed == pytest.approx(1.25 * total, rel=1e-12, abs=0)
    assert set(figures3) == {f"{node}_{key[3:]}" for node in ("n1", "n2", "n3") for key in figures}


def test_the_ring_corner_weights_each_node_by_its_own_parts():
    quiet = (SINE, np.full(24, 1e-24), np.zeros(24), 0.0, 1e4, 1e-12)
    noisy = (SINE, np.full(24, 1e-24), np.full(24, 1e-22), 1.0, 1e4, 1e-12)
    _, white, flicker, _ = rn.ring_noise({"n1": quiet, "n2": noisy}, OFFSETS)
    assert rn.cubic_corner(OFFSETS, white, flicker) == pytest.approx(0.5 * 1e6 * 0.09 / 0.59, rel=1e-6, abs=0)
    _, white, flicker, _ = rn.ring_noise({"n1": quiet}, OFFSETS)
    assert rn.cubic_corner(OFFSETS, white, flicker) == 0.0


@pytest.mark.parametrize("call", [
    lambda: rn.ring_noise({}, OFFSETS),
    lambda: rn.node_noise(SINE, np.full(24, 1e-24), np.full(24, 1e-22), 0.0, 1e4, 1e-12, OFFSETS),
    lambda: rn.node_noise(SINE, np.full(23, 1e-24), np.zeros(24), 0.0, 1e4, 1e-12, OFFSETS),
    lambda: rn.node_noise(SINE, np.full(24, 1e-24), np.zeros(24), 0.0, 1e4, 0.0, OFFSETS),
    lambda: rn.cubic_corner(OFFSETS, np.ones(OFFSETS.size), np.ones(OFFSETS.size - 1)),
    lambda: rn.cubic_corner(OFFSETS, np.ones(OFFSETS.size), np.append(np.ones(OFFSETS.size - 1), 0.0)),
    lambda: rn.cubic_corner(OFFSETS, np.ones(OFFSETS.size), OFFSETS),
])
def test_bad_node_noise_fails(call):
    with pytest.raises((RingNoiseError, pn.NoiseError)):
        call()


# kick plan and sources

def drifting_rises(first, period, count, drift=0.0):
    """Rising crossings whose period grows by the share drift over the count of cycles."""
    periods = period * (1 + drift * np.arange(count) / count)
    return first + np.concatenate([[0.0], np.cumsum(periods)])


def ring_rises(period=T, count=240, drift=0.0):
    return {node: drifting_rises(0.9e-9 + k * period / 3, period, count, drift) for node, k in
            zip(("n1", "n2", "n3"), (0, 2, 1))}


def test_kicks_land_on_their_target_phases_in_turn():
    rises = ring_rises()
    times, nodes, targets = rn.kick_plan(rises, T, 1.0e-9, per_node=8, slot=3.25)
    assert nodes[:6] == ["n1", "n2", "n3", "n1", "n2", "n3"]
    assert list(targets[:6]) == [0, 0, 0, 0.5, 0.5, 0.5]
    assert sorted(targets[nodes.index("n2")::3]) == [k / 8 for k in range(8)]
    centres = times + rn.KICK_WIDTH_S / 2
    for centre, node, target in zip(centres, nodes, targets):
        assert ((centre - rises[node][0]) / T - target + 0.5) % 1 == pytest.approx(0.5, abs=1e-6)
    slots = 1.0e-9 + np.arange(24) * 3.25 * T
    assert np.all(centres >= slots) and np.all(centres < slots + T)
    with pytest.raises(RingNoiseError):
        rn.kick_plan(rises, T, 1.0e-9, per_node=7)


def test_a_plan_on_a_drifting_period_keeps_its_phases():
    # the period grows by 3% over the run, so a plan extrapolated on the first period would slip by over a
    # quarter of a cycle by its last kick
    rises = ring_rises(count=240, drift=0.03)
    times, nodes, targets = rn.kick_plan(rises, T, 1.0e-9)
    assert rn.check_plan(times, nodes, rises) < 1e-9
    for node in ("n1", "n2", "n3"):
        mine = np.array(nodes) == node
        phases = rn.node_phases(times[mine] + rn.KICK_WIDTH_S / 2, rises[node])
        assert phases == pytest.approx(targets[mine], abs=1e-9)
    extrapolated = rises["n1"][0] + np.round((times[-3] - rises["n1"][0]) / T) * T + targets[-3] * T
    assert abs(extrapolated - times[-3] - rn.KICK_WIDTH_S / 2) > 0.25 * T


def test_a_plan_that_cannot_cover_the_cycle_fails_and_names_the_node():
    rises = ring_rises()
    times, nodes, _ = rn.kick_plan(rises, T, 1.0e-9)
    crowded = times.copy()
    mine = np.nonzero(np.array(nodes) == "n2")[0]
    # n2's kicks squeezed into the first half of its cycle
    crowded[mine] = times[mine] - (rn.node_phases(times[mine] + rn.KICK_WIDTH_S / 2, rises["n2"]) / 2) * T
    with pytest.raises(RingNoiseError, match=r"gap of 0\.5\d* of a cycle on n2, more than 0\.125"):
        rn.check_plan(crowded, nodes, rises)
    with pytest.raises(RingNoiseError, match="on n1"):
        rn.check_plan(times[3:], nodes[3:], rises, per_node=32)


@pytest.mark.parametrize("change", ["unsorted", "nan", "short", "missing", "ends", "period"])
def test_a_plan_on_garbled_crossings_fails(change):
    rises = ring_rises(count=40)
    period = T
    if change == "unsorted":
        rises["n2"] = rises["n2"][::-1]
    elif change == "nan":
        rises["n3"][5] = np.nan
    elif change == "short":
        rises["n1"] = rises["n1"][:2]
    elif change == "missing":
        del rises["n3"]
    elif change == "ends":
        # 48 kicks need about 156 periods, and the crossings hold 40
        pass
    elif change == "period":
        period = 0.0
    with pytest.raises(RingNoiseError):
        rn.kick_plan(rises, period, 1.0e-9, per_node=16 if change == "ends" else 4, slot=3.25)


def test_a_plan_check_of_mismatched_kicks_fails():
    rises = ring_rises()
    times, nodes, _ = rn.kick_plan(rises, T, 1.0e-9)
    with pytest.raises(RingNoiseError):
        rn.check_plan(times[:-1], nodes, rises)
    with pytest.raises(RingNoiseError):
        rn.check_plan(times, ["n1"] * times.size, rises)


def test_node_phases_on_the_cycle_before_follow_a_drifting_period():
    rises = drifting_rises(0.2e-9, T, 40, drift=0.2)
    cycle = rises[21] - rises[20]
    times = rises[21] + np.array([0.0, 0.25, 0.5, 0.9]) * cycle
    assert rn.node_phases(times, rises) == pytest.approx([0.0, 0.25, 0.5, 0.9], abs=1e-9)
    with pytest.raises(RingNoiseError):
        rn.node_phases(rises[0] + 0.5 * T, rises)


def test_a_settled_period_is_the_mean_and_a_drifting_one_fails():
    rises = drifting_rises(1e-9, T, 100)
    mean, departure = rn.settled_period(rises, 1e-9, rises[-1])
    assert mean == pytest.approx(T, rel=1e-12, abs=0)
    assert departure < 1e-12
    # a 0.4% period step in the first or in the last stretch
    for where in (5, 90):
        late = rises.copy()
        late[where:] += np.arange(1, late.size - where + 1) * 0.004 * T
        late[where + 8:] -= np.arange(1, late.size - where - 7) * 0.004 * T
        with pytest.raises(RingNoiseError, match="has not settled"):
            rn.settled_period(late, 1e-9, late[-1])
        _, near = rn.settled_period(late, 1e-9, late[-1], tolerance=0.01)
        assert near == pytest.approx(0.002, rel=0.3, abs=0)


@pytest.mark.parametrize("change", ["few", "unsorted", "nan"])
def test_a_settling_check_on_garbled_crossings_fails(change):
    rises = drifting_rises(1e-9, T, 100)
    stop = rises[-1]
    if change == "few":
        stop = rises[20]
    elif change == "unsorted":
        rises = rises[::-1]
    elif change == "nan":
        rises[50] = np.nan
    with pytest.raises(RingNoiseError):
        rn.settled_period(rises, 1e-9, stop)


def test_kick_sources_carry_the_charge_and_keep_their_times_at_zero():
    times = np.array([1.0e-9, 1.4e-9, 1.8e-9, 2.2e-9])
    nodes = ["n1", "n2", "n3", "n1"]
    charges = {"n1": 40e-18, "n2": 50e-18, "n3": 60e-18}
    def points(line):
        return np.array(line[line.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)

    lines = rn.kick_sources(times, nodes, charges)
    silent = rn.kick_sources(times, nodes, charges, 0.0)
    doubled = rn.kick_sources(times, nodes, charges, 2.0)
    for line, zero, twice, node in zip(lines, silent, doubled, ("n1", "n2", "n3")):
        assert line.startswith(f"Ikick_{node} 0 {node} PWL(")
        kicked, quiet = points(line), points(zero)
        assert np.array_equal(kicked[:, 0], quiet[:, 0]) and np.all(quiet[:, 1] == 0)
        charge = np.trapezoid(kicked[:, 1], kicked[:, 0])
        assert charge == pytest.approx(nodes.count(node) * charges[node], rel=1e-5, abs=0)
        assert points(twice)[:, 1] == pytest.approx(2 * kicked[:, 1], rel=1e-6, abs=0)
        assert np.max(kicked[:, 1]) > 0


def test_temperature_is_read_from_the_log():
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 125.000000\n"
    assert rn.simulator_temperature(log) == 125.0
    with pytest.raises(RingNoiseError):
        rn.simulator_temperature("no analysis")
    with pytest.raises(RingNoiseError):
        rn.simulator_temperature(log + "Doing analysis at TEMP = 25.000000\n")


def test_steady_period_and_too_few_edges():
    edges = 1e-9 + np.arange(20) * T
    assert rn.steady_period(edges, 1e-9, 3e-9) == pytest.approx(T, rel=1e-12, abs=0)
    with pytest.raises(RingNoiseError):
        rn.steady_period(edges, 1e-9, 1e-9 + 2.5 * T)


def test_mid_levels_and_edges_of_the_three_nodes():
    time = np.linspace(0, 10 * T, 20001)
    columns = {f"v({node})": 0.3 + 0.28 * np.sin(2 * math.pi * (time / T - k / 3))
               for k, node in enumerate(rn.NODES)}
    levels = rn.node_levels(time, columns, 2 * T)
    assert all(level == pytest.approx(0.3, abs=1e-4) for level in levels.values())
    edges = rn.ring_edges(time, columns, levels)
    assert np.diff(edges[(edges > 2 * T) & (edges < 8 * T)]) == pytest.approx(T / 6, rel=1e-3, abs=0)
    columns["v(n2)"] = np.full(time.size, 0.3)
    with pytest.raises(RingNoiseError):
        rn.node_levels(time, columns, 2 * T)
