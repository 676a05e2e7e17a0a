from pathlib import Path

import numpy as np
import pytest

from lovsa import modelrun, params
from lovsa.modelrun import Case, ModelError


def log_text(rows):
    lines = [",".join(modelrun.LOG_COLUMNS)]
    lines += [",".join(str(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def fake_run(errors, lock=None, step_ns=4.0):
    errors = np.asarray(errors, dtype=float)
    columns = {name: np.zeros(errors.size) for name in modelrun.LOG_COLUMNS}
    columns["time_ns"] = np.arange(errors.size) * step_ns
    columns["phase_error_ps"] = errors
    columns["lock"] = np.ones(errors.size) if lock is None else np.asarray(lock, dtype=float)
    return modelrun.Run("fake", columns, [], 0, 0.0)


def test_case_text_and_order():
    case = Case("c").write(modelrun.NDIV, 32, 0).at(10, "ref", "stop", "high").at(20, "end")
    assert case.text() == "0.000 write 1 32\n10.000 ref stop high\n20.000 end\n"
    with pytest.raises(ModelError):
        Case("d").at(5, "reset").at(4, "end")
    with pytest.raises(ModelError):
        Case("e").at(5, "reset").text()


def test_read_log_round_trip(tmp_path):
    path = tmp_path / "log.csv"
    rows = [[4.0 * i] + [float(i)] * (len(modelrun.LOG_COLUMNS) - 1) for i in range(3)]
    path.write_text(log_text(rows))
    columns = modelrun.read_log(path)
    assert list(columns["phase_error_ps"]) == [0.0, 1.0, 2.0]


@pytest.mark.parametrize("mangle", [
    lambda text: text.replace("phase_error_ps", "phase_ps"),
    lambda text: text.replace("1.0,", "one,", 1),
    lambda text: text.replace("2.0", "nan", 1),
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_read_log_rejects_garbled_input(tmp_path, mangle):
    path = tmp_path / "log.csv"
    rows = [[4.0 * i] + [float(i)] * (len(modelrun.LOG_COLUMNS) - 1) for i in range(3)]
    path.write_text(mangle(log_text(rows)))
    with pytest.raises(ModelError):
        modelrun.read_log(path)


def test_read_log_of_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        modelrun.read_log(tmp_path / "none.csv")


def test_settle_time_of_a_decay():
    # 20 ps decaying by half each 4 ns edge around 7 ps: the first 64-edge mean, which ends at 252 ns, is 0.63 ps
    # off; edge by edge it is within 2 ps from 16 ns on
    errors = 7.0 + 20.0 * 0.5 ** np.arange(400)
    assert modelrun.settle_time(fake_run(errors), 0.0, 1596.0) == pytest.approx(0.252, rel=1e-6, abs=0)
    assert modelrun.settle_time(fake_run(errors), 8.0, 1596.0) == pytest.approx(0.252, rel=1e-6, abs=0)
    assert modelrun.settle_time(fake_run(errors), 0.0, 1596.0, average=1) == pytest.approx(0.016, rel=1e-6, abs=0)
    assert modelrun.settle_time(fake_run(errors), 0.0, 1596.0, average=4) == pytest.approx(0.024, rel=1e-6, abs=0)


def test_settle_time_sign_of_the_error_does_not_matter():
    errors = -7.0 - 20.0 * 0.5 ** np.arange(400)
    assert modelrun.settle_time(fake_run(errors), 0.0, 1596.0, average=1) == pytest.approx(0.016, rel=1e-6, abs=0)


def test_settle_time_needs_lock_and_a_still_tail():
    errors = 7.0 + 20.0 * 0.5 ** np.arange(400)
    lock = np.ones(400)
    lock[-3] = 0
    assert modelrun.settle_time(fake_run(errors, lock), 0.0, 1596.0) is None
    drifting = np.linspace(0.0, 30.0, 400)
    assert modelrun.settle_time(fake_run(drifting), 0.0, 1596.0) is None
    with pytest.raises(ModelError):
        modelrun.settle_time(fake_run(errors), 200.0, 236.0)


@pytest.mark.parametrize("amplitude, settled", [(2.5, True), (3.2, False)])
def test_settle_time_fails_an_even_ringing(amplitude, settled):
    # a ringing of 4 edges a period about 7 ps has a flat 64-edge mean, so only its rms (amplitude / sqrt 2) tells
    errors = 7.0 + amplitude * np.sin(np.pi / 2 * np.arange(400) + 0.3)
    assert np.max(np.abs(modelrun.moving_mean(errors, 64)[-250:] - 7.0)) < 0.1
    found = modelrun.settle_time(fake_run(errors), 0.0, 1596.0)
    assert (found is not None) == settled
    # a noisy tail of 1 ps rms still settles
    noisy = 7.0 + np.random.default_rng(5).normal(0.0, 1.0, 400)
    assert modelrun.settle_time(fake_run(noisy), 0.0, 1596.0) is not None


def test_peak_to_peak_and_lock():
    errors = 3.0 * np.sin(np.arange(40) / 3.0)
    assert modelrun.peak_to_peak(fake_run(errors), 0.0, 156.0) == (pytest.approx(np.ptp(errors), rel=1e-6, abs=0), True)
    lock = np.ones(40)
    lock[10] = 0
    assert modelrun.peak_to_peak(fake_run(errors, lock), 0.0, 156.0)[1] is False
    with pytest.raises(ModelError):
        modelrun.peak_to_peak(fake_run(errors), 0.0, 20.0)


@pytest.mark.parametrize("values", [[14.0, 20.0, 24.0], [24.0, 20.0, 14.0]])
def test_worst_in_window_either_order(values):
    assert modelrun.worst_in_window(values, 15.0, 25.0) == 14.0


@pytest.mark.parametrize("values", [[30.0, 20.0, 14.0], [14.0, 20.0, 30.0]])
def test_worst_in_window_takes_the_furthest_outside(values):
    assert modelrun.worst_in_window(values, 15.0, 25.0) == 30.0


@pytest.mark.parametrize("values", [[0.0, 20.0, 30.0], [30.0, 20.0, 0.0]])
def test_worst_in_window_takes_no_bandwidth_as_the_worst(values):
    assert modelrun.worst_in_window(values, 15.0, 25.0) == 0.0


def test_worst_time_counts_an_unsettled_case_as_its_window():
    assert modelrun.worst_time({"a": 3.2, "b": None, "c": 5.0}, 9.5) == 9.5
    assert modelrun.worst_time({"a": 5.0, "b": 3.2}, 9.5) == 5.0
    with pytest.raises(ModelError):
        modelrun.worst_time({}, 9.5)


def test_run_without_a_binary_fails(tmp_path):
    case = Case("c").at(0, "end")
    with pytest.raises(ModelError):
        modelrun.run(case, tmp_path / "p.txt", tmp_path, binary=tmp_path / "missing")


EVENTS = ["0.000000 state idle", "50.030000 state start", "6512.000001 read 1 0x0020",
          "6520.000001 read 4 0x01b1", "7000.500000 assertion lock high while ref_lost", ""]


def test_parse_events_and_states():
    events = modelrun.parse_events(EVENTS)
    assert [event.kind for event in events] == ["state", "state", "read", "read", "assertion"]
    assert events[4].text == "lock high while ref_lost"
    assert modelrun.state_changes(events) == [(0.0, "idle"), (50.03, "start")]


@pytest.mark.parametrize("line", ["10.0 state", "ten state idle", "nan state idle", "10.0 note idle",
                                  "1.0 state start"])
def test_parse_events_rejects_garbled_lines(line):
    with pytest.raises(ModelError):
        modelrun.parse_events(EVENTS[:2] + [line])


def test_state_changes_reject_an_unknown_state():
    with pytest.raises(ModelError):
        modelrun.state_changes(modelrun.parse_events(["5.0 state lost"]))


def test_register_reads_by_address():
    events = modelrun.parse_events(EVENTS)
    assert modelrun.register_reads(events, modelrun.NDIV) == [(6512.000001, 32)]
    assert modelrun.register_reads(events, modelrun.STATUS) == [(6520.000001, 0x1b1)]
    assert modelrun.register_reads(events, modelrun.COUNT) == []
    with pytest.raises(ModelError):
        modelrun.register_reads(modelrun.parse_events(["1.0 read 4 0x1b"]), modelrun.STATUS)


def test_status_fields():
    locked = modelrun.status_fields(0x1b1)
    assert locked == {"lock": 1, "lol": 0, "ref_lost": 0, "unreachable": 0, "bad_n": 1, "trim_valid": 1,
                      "state": "locked"}
    relocking = modelrun.status_fields(0x122)
    assert (relocking["lock"], relocking["lol"], relocking["state"]) == (0, 1, "handover")
    assert modelrun.status_fields(0x1c8)["unreachable"] == 1 and modelrun.status_fields(0x1c8)["state"] == "unreachable"
    with pytest.raises(ModelError):
        modelrun.status_fields(0x200)


def test_signed_count():
    assert [modelrun.signed_count(value) for value in (0x01, 0xff, 0x7f, 0x81, 0xf6)] == [1, -1, 127, -127, -10]
    with pytest.raises(ModelError):
        modelrun.signed_count(0x100)


def test_segments():
    assert modelrun.segments([1, 1, 2, 2, 2, 1]) == [(0, 2, 1), (2, 5, 2), (5, 6, 1)]
    assert modelrun.segments([3.0]) == [(0, 1, 3.0)]
    assert modelrun.segments([]) == []


class LinearRing:
    """Ring whose fine slope grows with the band, behind a DAC of 0.10 to 0.55 V."""

    def __init__(self, slope_hz_per_v):
        self.slope = slope_hz_per_v

    def ring_frequency(self, band, vtune):
        return 6e9 + 50e6 * band + self.slope * (1 + band / 100) * vtune

    def dac_voltage(self, code):
        return 0.10 + 0.45 * code / 511


def test_trim_code_known_answer():
    # 138.4 cycles between the two forced codes at 250 MHz give the nominal code 128
    volts = 0.45 * (426 - 85) / 511
    slope = 138.4 * 250e6 / 256 / volts
    assert modelrun.trim_code(LinearRing(slope), 0, 250e6) == 128
    assert modelrun.trim_code(LinearRing(2 * slope), 0, 250e6) == 64
    assert modelrun.trim_code(LinearRing(slope), 0, 125e6) == 64
    assert modelrun.trim_code(LinearRing(slope), 100, 250e6) == 64


def test_trim_code_of_a_falling_ring_fails():
    with pytest.raises(ModelError):
        modelrun.trim_code(LinearRing(-1e8), 0, 250e6)


def test_stretch():
    states = [0, 0, 2, 2, 2, 3, 2]
    assert modelrun.stretch(states, 2) == (2, 5)
    assert modelrun.stretch(states, 2, 5) == (6, 7)
    assert modelrun.stretch(states, 0) == (0, 2)
    assert modelrun.stretch(states, 7) is None


def test_first_edge_either_way():
    times = [0.0, 4.0, 8.0, 12.0, 16.0]
    lock = [0, 1, 1, 0, 1]
    assert modelrun.first_edge(times, lock, -1.0) == 4.0
    assert modelrun.first_edge(times, lock, 4.0) == 16.0
    assert modelrun.first_edge(times, lock, -1.0, rising=False) == 12.0
    assert modelrun.first_edge(times, lock, 12.0, rising=False) is None


def test_window_close():
    assert modelrun.window_close([(1.0, 0), (5.0, 0), (9.0, 9), (13.0, 9), (17.0, 1)]) == 9.0
    assert modelrun.window_close([(1.0, 4), (5.0, 4)]) is None
    assert modelrun.window_close([]) is None


def test_clean_reads_drop_windows_that_hold_a_change():
    reads = [(900.0, 9), (3513.0, 0), (4537.0, 1), (5561.0, 3), (6585.0, 1)]
    kept = modelrun.clean_reads(reads, 1050.0, 1024.0, [3000.0, 5048.0], 4.0)
    assert kept == [(4537.0, 1), (6585.0, 1)]
    # a change just after a window's end still spoils it through the guard
    assert modelrun.clean_reads([(4537.0, 1)], 1050.0, 1024.0, [4124.0], 4.0) == []

NOMINAL = Path(__file__).resolve().parent / "cases" / "params_nominal.txt"


def nominal_row(code_row, vtune):
    """Frequency of one measured row of the nominal set, linear in tune voltage between its columns."""
    columns = [0.10, 0.325, 0.55]
    rows = {16: [5.535183e9, 5.593116e9, 5.652274e9], 32: [6.598329e9, 6.680819e9, 6.765399e9]}
    return float(np.interp(vtune, columns, rows[code_row]))


def test_lock_point_known_answer():
    parameter_set = params.read(NOMINAL)
    middle = 0.10 + 0.45 * 256 / 511
    point = modelrun.lock_point(parameter_set, {"band": 16, "vtune": 0.40}, middle, (0.15, 0.50))
    assert point["headroom_low_mv"] == pytest.approx(250.0)
    assert point["headroom_high_mv"] == pytest.approx(100.0)
    # band 17 lies a sixteenth of the way from row 16 to row 32, with the period linear in code
    f16, f32 = nominal_row(16, middle), nominal_row(32, middle)
    f17 = 1 / ((15 / 16) / f16 + (1 / 16) / f32)
    expected = (nominal_row(16, 0.40) - f16) / (f17 - f16)
    assert point["offset_steps"] == pytest.approx(expected, rel=1e-6)
    assert 0.2 < expected < 0.4


def test_lock_point_below_mid_range_is_negative():
    parameter_set = params.read(NOMINAL)
    middle = 0.10 + 0.45 * 256 / 511
    point = modelrun.lock_point(parameter_set, {"band": 16, "vtune": 0.20}, middle, (0.15, 0.50))
    f16, f32 = nominal_row(16, middle), nominal_row(32, middle)
    f17 = 1 / ((15 / 16) / f16 + (1 / 16) / f32)
    assert point["offset_steps"] == pytest.approx((nominal_row(16, 0.20) - f16) / (f17 - f16), rel=1e-6)
    assert point["offset_steps"] < -0.3
    assert point["headroom_low_mv"] == pytest.approx(50.0)
    assert point["headroom_high_mv"] == pytest.approx(300.0)


def test_lock_point_on_the_top_band_takes_the_step_below():
    parameter_set = params.read(NOMINAL)
    middle = 0.10 + 0.45 * 256 / 511
    point = modelrun.lock_point(parameter_set, {"band": 63, "vtune": 0.40}, middle, (0.15, 0.50))
    step = parameter_set.ring_frequency(63, middle) - parameter_set.ring_frequency(62, middle)
    expected = (parameter_set.ring_frequency(63, 0.40) - parameter_set.ring_frequency(63, middle)) / step
    assert point["offset_steps"] == pytest.approx(expected)


@pytest.mark.parametrize("state", [{"vtune": 0.3}, {"band": 16}, {"band": 16, "vtune": float("nan")},
                                   {"band": 64, "vtune": 0.3}, None])
def test_lock_point_rejects_a_bad_state(state):
    with pytest.raises(ModelError):
        modelrun.lock_point(params.read(NOMINAL), state, 0.325, (0.15, 0.50))


def test_least_headroom_and_widest_offset_in_either_order():
    near_low = {"headroom_low_mv": 40.0, "headroom_high_mv": 310.0, "offset_steps": 0.3}
    near_high = {"headroom_low_mv": 280.0, "headroom_high_mv": 70.0, "offset_steps": -0.45}
    for points in ([near_low, near_high], [near_high, near_low]):
        assert modelrun.least_headroom(points) == 40.0
        assert modelrun.widest_offset(points) == -0.45
    with pytest.raises(ModelError):
        modelrun.least_headroom([])
    with pytest.raises(ModelError):
        modelrun.widest_offset([])


def step_response(edges=1500, tau_ns=40.0, step_ps=30.0, level_ps=5.0, noise_ps=0.0, seed=7):
    time = np.arange(edges) * 4.0
    errors = level_ps + step_ps * np.exp(-time / tau_ns)
    return errors + np.random.default_rng(seed).normal(0.0, noise_ps, edges)


def test_settle_time_of_a_noisy_step_lies_within_one_window():
    # 30 ps decaying with 40 ns comes within 2 ps at 40 ln 15 = 108.3 ns, and the 64-edge mean at most 256 ns
    # later: its exact crossing is at 256 + 40 ln(30 * 40 / 256 / 2) = 289.9 ns
    known_us = 40.0 * np.log(15.0) * 1e-3
    for seed in (7, 8, 9):
        errors = step_response(noise_ps=1.0, seed=seed)
        settled = modelrun.settle_time(fake_run(errors), 0.0, 5996.0)
        assert known_us <= settled <= known_us + 0.256
        assert settled == pytest.approx(0.2899, abs=0.008)
        edge_by_edge = modelrun.settle_time(fake_run(errors), 0.0, 5996.0, average=1)
        assert edge_by_edge is None or edge_by_edge > 1.0
    quiet = modelrun.settle_time(fake_run(step_response()), 0.0, 5996.0)
    assert quiet == pytest.approx(0.288, abs=1e-9)


def test_settle_time_of_a_slower_step_is_later_and_the_sign_does_not_matter():
    # with 80 ns the mean crosses at 80 ln(30 * 80 / 256 * (exp(256 / 80) - 1) / 2) = 375.9 ns
    errors = step_response(noise_ps=1.0)
    base = modelrun.settle_time(fake_run(errors), 0.0, 5996.0)
    slower = modelrun.settle_time(fake_run(step_response(tau_ns=80.0, noise_ps=1.0)), 0.0, 5996.0)
    assert slower == pytest.approx(0.3759, abs=0.008)
    assert slower > base + 0.06
    negative = modelrun.settle_time(fake_run(2 * 5.0 - errors), 0.0, 5996.0)
    assert negative == pytest.approx(base, abs=0.008)


@pytest.mark.parametrize("errors", [
    # a 5 ps, 1 MHz wander, a 6 ps/us ramp and a 10 ps step 400 ns before the end: the mean stays or ends outside
    5.0 * np.sin(2 * np.pi * np.arange(1500) * 4e-3),
    np.arange(1500) * 4e-3 * 6.0 + np.random.default_rng(3).normal(0.0, 1.0, 1500),
    np.where(np.arange(1500) < 1400, 0.0, 10.0),
])
def test_settle_time_of_a_response_that_stays_outside(errors):
    assert modelrun.settle_time(fake_run(errors), 0.0, 5996.0) is None


def test_settle_time_of_a_garbled_run_fails():
    errors = step_response(noise_ps=1.0)
    errors[700] = np.nan
    with pytest.raises(ModelError):
        modelrun.settle_time(fake_run(errors), 0.0, 5996.0)
    lock = np.ones(1500)
    lock[900] = np.inf
    with pytest.raises(ModelError):
        modelrun.settle_time(fake_run(step_response(), lock), 0.0, 5996.0)
    with pytest.raises(ModelError):
        modelrun.settle_time(fake_run(step_response()), 0.0, 100.0)


def test_moving_mean():
    assert list(modelrun.moving_mean([1.0, 3.0, 5.0, 7.0], 2)) == [2.0, 4.0, 6.0]
    with pytest.raises(ModelError):
        modelrun.moving_mean([1.0, 2.0], 3)


def test_worst_time_in_both_orders():
    assert modelrun.worst_time({"a": 3.2, "b": 6.9}, 9.0) == 6.9
    assert modelrun.worst_time({"b": 6.9, "a": 3.2}, 9.0) == 6.9
    assert modelrun.worst_time({"a": None, "b": 6.9}, 9.0) == 9.0
    assert modelrun.worst_time({"b": 6.9, "a": None}, 9.0) == 9.0


def events(lines):
    return modelrun.parse_events(lines)


def test_state_time_sums_visits_in_the_window():
    lines = ["0 state idle", "100 state trim", "1000 state handover", "2148 state trim", "2500 state handover",
             "3648 state settle", "4000 state locked"]
    assert modelrun.state_time(events(lines), "handover", 0.0, 9000.0) == pytest.approx(2296.0)
    assert modelrun.state_time(events(lines), "handover", 2000.0, 9000.0) == pytest.approx(1148.0)
    assert modelrun.state_time(events(lines), "handover", 0.0, 3000.0) == pytest.approx(1648.0)
    assert modelrun.state_time(events(lines[:4]), "handover", 0.0, 9000.0) == pytest.approx(1148.0)
    assert modelrun.state_time(events(["0 state idle"]), "handover", 0.0, 9000.0) == 0.0
    with pytest.raises(ModelError):
        modelrun.state_time(events(lines), "handoff", 0.0, 9000.0)
    with pytest.raises(ModelError):
        modelrun.state_time(events(["0 state idle", "10 state handoff"]), "handover", 0.0, 9000.0)
