import dataclasses

import numpy as np
import pytest

import logic
from lovsa import modelrun, params
from lovsa.modelrun import ModelError

NOMINAL = logic.CASES / "params_nominal.txt"


def fake_trace(bands, codes, events=()):
    size = len(codes)
    columns = {name: np.zeros(size) for name in modelrun.LOG_COLUMNS}
    columns["time_ns"] = np.arange(size) * logic.T_NS
    columns["band"] = np.asarray(bands, dtype=float)
    columns["fcode"] = np.asarray(codes, dtype=float)
    return logic.Trace(modelrun.Run("fake", columns, list(events), 0, 0.0))


def test_mid_band_keeps_the_highest_band_at_or_below_the_target():
    parameter_set = params.read(NOMINAL)
    assert logic.mid_band(parameter_set, 28) == 35
    assert logic.mid_band(parameter_set, 30) == 40
    middle = parameter_set.ring_frequency(36, parameter_set.dac_voltage(logic.FCODE_MID))
    assert logic.mid_band(parameter_set, 28, middle / 28) == 36
    assert logic.mid_band(parameter_set, 28, middle / 28 * (1 - 1e-6)) == 35


def test_mid_band_fails_where_no_band_reaches():
    with pytest.raises(ModelError):
        logic.mid_band(params.read(NOMINAL), 24, 1e6)


def test_handover_windows_skip_the_entry_code():
    codes = [256] * 13 + [278] * 300 + [275] * 280
    windows = logic.handover_windows(fake_trace([35] * len(codes), codes), (0, len(codes)))
    assert windows == [(13, 35, 278), (313, 35, 275)]


def test_handover_windows_count_a_band_move_on_the_same_code():
    codes = [426] * 13 + [455] * 290 + [455] * 14 + [204] * 280
    bands = [40] * 303 + [41] * 294
    windows = logic.handover_windows(fake_trace(bands, codes), (0, len(codes)))
    assert windows == [(13, 40, 455), (317, 41, 204)]


def test_window_count_takes_the_first_read_after_the_close():
    close = 10 + logic.LONG_STEP + 4
    events = [f"{(close - 20) * 4.0:.1f} read 5 0x0001", f"{(close + 2) * 4.0:.1f} read 5 0x00fd",
              f"{(close + 40) * 4.0:.1f} read 5 0x0004"]
    trace = fake_trace([35] * 700, [278] * 700, events)
    assert logic.window_count(trace, 10) == -3
    assert logic.window_count(trace, 10 + 38) == 4


def test_window_count_without_a_read_is_none():
    trace = fake_trace([35] * 700, [278] * 700, [f"{4.0:.1f} read 5 0x0002"])
    assert logic.window_count(trace, 10) is None


def test_nearer_band_takes_the_band_whose_mid_range_is_nearer():
    parameter_set = params.read(NOMINAL)
    middle = parameter_set.dac_voltage(logic.FCODE_MID)
    low, high = (parameter_set.ring_frequency(band, middle) for band in (35, 36))
    assert logic.nearer_band(parameter_set, 28, (low + 0.3 * (high - low)) / 28) == 35
    assert logic.nearer_band(parameter_set, 28, (low + 0.7 * (high - low)) / 28) == 36
    assert logic.nearer_band(parameter_set, 28, high / 28) == 36


def test_nearer_band_at_the_ends_of_the_bank():
    parameter_set = params.read(NOMINAL)
    middle = parameter_set.dac_voltage(logic.FCODE_MID)
    assert logic.nearer_band(parameter_set, 24, parameter_set.ring_frequency(0, middle) * 0.99 / 24) == 0
    assert logic.nearer_band(parameter_set, 32, parameter_set.ring_frequency(63, middle) * 1.01 / 32) == 63


def test_bent_ring_scales_each_half_about_mid_range():
    parameter_set = params.read(NOMINAL)
    table = logic.bent_ring(parameter_set, 1.0, 0.4)
    rows = np.asarray(parameter_set.ring_freq_hz)
    assert np.allclose(table[:, 1], rows[:, 1])
    assert np.allclose(table[:, 0], rows[:, 0])
    assert np.allclose(table[:, 2] - table[:, 1], 0.4 * (rows[:, 2] - rows[:, 1]))
    bottom = logic.bent_ring(parameter_set, 0.4, 1.0)
    assert np.allclose(bottom[:, 1] - bottom[:, 0], 0.4 * (rows[:, 1] - rows[:, 0]))
    assert np.allclose(bottom[:, 2], rows[:, 2])


def test_bent_ring_needs_a_column_at_mid_range():
    with pytest.raises(ModelError):
        logic.bent_ring(params.read(NOMINAL), 1.0, 0.4, centre_v=0.3)


def test_raw_prediction_follows_the_period_law_in_both_directions():
    parameter_set = params.read(NOMINAL)
    # whole 64-cycle counts of the table: N = 24 keeps band 23 with a step of 17, N = 32 band 46 with 30
    assert logic.search_counts(parameter_set, 24, logic.F_REF) == (23, 17)
    assert logic.search_counts(parameter_set, 32, logic.F_REF) == (46, 30)
    up = logic.raw_prediction(parameter_set, 24, 32, logic.F_REF)
    down = logic.raw_prediction(parameter_set, 32, 24, logic.F_REF)
    assert up == pytest.approx(23 + 64 * 8 * 24 / (17 * 32))
    assert down == pytest.approx(46 - 64 * 8 * 32 / (30 * 24))
    assert abs(up - logic.nearer_band(parameter_set, 32)) < 1
    assert abs(down - logic.nearer_band(parameter_set, 24)) < 1


def test_readable_trims_come_from_whole_counts_and_widen_on_a_narrow_trim_span():
    parameter_set = params.read(NOMINAL)
    # the counts lie 7128.52 and 7254.66 cycles, so the differences 125 to 127 can be read
    assert logic.readable_trims(parameter_set, 36, logic.F_REF) == [139, 141, 142]
    exact = modelrun.trim_code(parameter_set, 36, logic.F_REF)
    assert exact == 140
    narrow = dataclasses.replace(parameter_set, ring_freq_hz=logic.bent_ring(parameter_set, 0.5, 0.5))
    wide = logic.readable_trims(narrow, 36, logic.F_REF)
    assert min(wide) <= modelrun.trim_code(narrow, 36, logic.F_REF) <= max(wide)
    assert max(wide) - min(wide) > 4
    assert 1.9 * exact < min(wide) < 2.1 * exact


def edge_log(records, done=True):
    lines = [f"handover_case n={n} error={error} phase={phase} opening={phase} ring={int(abs(error) <= 4)} "
             f"edges={int(logic.edge_count_passes(phase, error))} entry={entry}"
             for (n, error, phase), entry in records.items()]
    return "\n".join(lines + (["handover_cases_done"] if done else []))


def all_edge_cases(entry_of=lambda error: "ENTER_SETTLE" if abs(error) <= 4 else "ENTER_CORRECT"):
    return {(n, error, phase): entry_of(error) for n in logic.EDGE_CHANNELS for error in logic.EDGE_ERRORS
            for phase in range(16)}


def test_edge_rule_counts_away_from_the_opening():
    # the wrap edge for openings 4 to 11, the edge 8 cycles on for the rest
    assert logic.edge_count_passes(4, -4) and not logic.edge_count_passes(4, -5)
    assert logic.edge_count_passes(11, 4) and not logic.edge_count_passes(11, 5)
    assert logic.edge_count_passes(12, -4) and logic.edge_count_passes(12, 4)
    assert logic.edge_count_passes(0, -4) and logic.edge_count_passes(0, 4)
    assert logic.edge_count_passes(15, -7) and not logic.edge_count_passes(15, -8)
    assert logic.edge_count_passes(15, 8) and not logic.edge_count_passes(15, 9)
    assert not logic.edge_count_passes(0, 8) and logic.edge_count_passes(0, -8)
    assert all(logic.edge_count_passes(phase, error) for phase in range(16) for error in range(-4, 5))


def test_edge_cases_pass_on_the_rule_and_fail_on_a_retake_or_an_accepted_gross_error():
    checks = {check.name: check for check in logic.judge_edge_cases(logic.parse_edge_cases(edge_log(all_edge_cases())))}
    assert set(checks) == {"edge_count_wrap", "edge_count_half", "edge_count_phases", "edge_count_gross",
                           "edge_count_rule"}
    assert not any(check.misses for check in checks.values())

    records = all_edge_cases()
    records[(28, 3, 0)] = "ENTER_RECOUNT"
    records[(32, -16, 5)] = "ENTER_SETTLE"
    checks = {check.name: check for check in logic.judge_edge_cases(logic.parse_edge_cases(edge_log(records)))}
    assert checks["edge_count_wrap"].misses and checks["edge_count_phases"].misses
    assert not checks["edge_count_half"].misses
    assert checks["edge_count_gross"].misses


def test_edge_rule_check_catches_the_plain_wrap_count():
    text = edge_log(all_edge_cases()).replace("phase=0 opening=0 ring=1 edges=1 entry=ENTER_SETTLE",
                                              "phase=0 opening=0 ring=1 edges=0 entry=ENTER_SETTLE")
    checks = {check.name: check for check in logic.judge_edge_cases(logic.parse_edge_cases(text))}
    assert checks["edge_count_rule"].misses


def test_edge_log_without_its_end_a_case_or_with_a_garbled_line_fails():
    records = all_edge_cases()
    with pytest.raises(ModelError):
        logic.parse_edge_cases(edge_log(records, done=False))
    shorter = dict(records)
    del shorter[(24, 0, 7)]
    with pytest.raises(ModelError):
        logic.parse_edge_cases(edge_log(shorter))
    with pytest.raises(ModelError):
        logic.parse_edge_cases(edge_log(records) + "\nhandover_case n=24 error=x phase=0")
    with pytest.raises(ModelError):
        logic.parse_edge_cases(edge_log(records) + "\n" + edge_log(records).splitlines()[0])
