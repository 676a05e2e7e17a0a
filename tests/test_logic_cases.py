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
