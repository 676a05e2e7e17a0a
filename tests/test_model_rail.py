from pathlib import Path

import numpy as np
import pytest

from lovsa import countnoise, modelrun
from lovsa.countnoise import Sequence
from lovsa.modelrun import Case, ModelError

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "params_nominal.txt"
KRAIL = 30e9


def fake_run(lock, errors=None, step_ns=4.0):
    lock = np.asarray(lock, dtype=float)
    columns = {name: np.zeros(lock.size) for name in modelrun.LOG_COLUMNS}
    columns["time_ns"] = np.arange(lock.size) * step_ns
    columns["lock"] = lock
    if errors is not None:
        columns["phase_error_ps"] = np.asarray(errors, dtype=float)
    return modelrun.Run("fake", columns, [], 0, 0.0)


def test_lock_time_is_the_last_rise():
    lock = [0] * 5 + [1] * 5 + [0] * 3 + [1] * 20
    assert modelrun.lock_time(fake_run(lock), 0.0, 200.0) == pytest.approx(0.052, rel=1e-9)
    assert modelrun.lock_time(fake_run(lock), 8.0, 200.0) == pytest.approx(0.044, rel=1e-9)
    assert modelrun.lock_time(fake_run([1] * 20), 8.0, 200.0) == pytest.approx(0.0, abs=1e-12)
    assert modelrun.lock_time(fake_run([1] * 19 + [0]), 0.0, 200.0) is None
    with pytest.raises(ModelError):
        modelrun.lock_time(fake_run([1] * 20), 100.0, 101.0)


def test_tail_rms():
    errors = np.tile([3.0, -1.0], 20)
    assert modelrun.tail_rms(fake_run([1] * 40, errors), 0.0, 200.0) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(ModelError):
        modelrun.tail_rms(fake_run([1] * 40, errors), 0.0, 20.0)


def test_case_rail_comes_first():
    case = Case("c").write(modelrun.NDIV, 28, 20).at(100, "end").rail("/x/c.rail", KRAIL)
    assert case.text().splitlines()[:3] == ["0.000 rail_noise /x/c.rail", "0.000 set krail_hz_per_v 3.000000e+10",
                                            "20.000 write 1 28"]
    assert case.end_ns() == 100.0
    with pytest.raises(ModelError):
        case.rail("/x/d.rail", KRAIL)
    for path, krail in (("/x y/c.rail", KRAIL), ("", KRAIL), ("/x/c.rail", 0.0), ("/x/c.rail", np.nan)):
        with pytest.raises(ModelError):
            Case("d").at(100, "end").rail(path, krail)


def idle_case(name, stop_ns=600.0):
    return Case(name).at(stop_ns, "end")


def frequency_at(run, time_ns):
    return float(np.interp(time_ns, run["time_ns"], run["freq_hz"]))


def test_model_ring_moves_by_krail_times_the_rail(tmp_path):
    # a ramp of 1 uV a ns: linear between the 10 ns points, so at 305 ns the rail is 0.305 mV
    values = np.arange(101) * 10e-6
    countnoise.write_sequence(tmp_path / "ramp.rail", Sequence(10e-9, values))
    quiet = modelrun.run(idle_case("quiet"), PARAMS, tmp_path)
    noisy = modelrun.run(idle_case("ramp").rail(tmp_path / "ramp.rail", KRAIL), PARAMS, tmp_path)
    rows = (noisy["time_ns"] > 100) & (noisy["time_ns"] < 500)
    assert np.count_nonzero(rows) > 50
    difference = noisy["freq_hz"][rows] - quiet["freq_hz"][rows]
    # the log's frequency is the one of the ring's last 5 ps step before the edge
    expected = KRAIL * (noisy["time_ns"][rows] - 0.005) * 1e-6
    assert difference == pytest.approx(expected, abs=KRAIL * 1e-9)


def test_model_without_a_rail_is_unchanged_by_the_knob(tmp_path):
    first = modelrun.run(idle_case("first"), PARAMS, tmp_path)
    second = modelrun.run(Case("second").knob("krail_hz_per_v", KRAIL).at(600.0, "end"), PARAMS, tmp_path)
    assert np.array_equal(first["freq_hz"], second["freq_hz"])


def test_model_fails_on_a_short_sequence(tmp_path):
    countnoise.write_sequence(tmp_path / "short.rail", Sequence(10e-9, np.zeros(50)))
    with pytest.raises(ModelError, match="sequence ends"):
        modelrun.run(idle_case("short").rail(tmp_path / "short.rail", KRAIL), PARAMS, tmp_path)


@pytest.mark.parametrize("text", ["lovsa-rail 10 3\n0.0\n1e-6\nx\n", "rail 10 3\n0\n0\n0\n",
                                  "lovsa-rail 10 4\n0\n0\n0\n", "lovsa-rail 0 3\n0\n0\n0\n"])
def test_model_fails_on_a_garbled_sequence(tmp_path, text):
    (tmp_path / "bad.rail").write_text(text)
    with pytest.raises(ModelError):
        modelrun.run(Case("bad").at(0.02, "end").rail(tmp_path / "bad.rail", KRAIL), PARAMS, tmp_path)


def test_model_fails_on_a_missing_sequence(tmp_path):
    with pytest.raises(ModelError):
        modelrun.run(idle_case("missing").rail(tmp_path / "none.rail", KRAIL), PARAMS, tmp_path)


def test_every_noisy_case_has_its_own_seed(tmp_path):
    import model
    from lovsa import params

    assert len(set(model.NOISE_SEEDS.values())) == len(model.NOISE_SEEDS) == len(model.NOISE_CASES)
    assert model.NOISE_SEEDS["cold_n24"] == 1001
    bench = model.Bench(tmp_path, PARAMS, params.read(PARAMS))
    bench.use_rail(*countnoise.shaped_spectrum(100e-9, 1e6), KRAIL)
    case = bench.noisy(model.cold_case("cold_n28", 28, 2000.0).at(2000.0, "end"))
    assert case.text().startswith(f"0.000 rail_noise {tmp_path / 'cold_n28.rail'}\n")
    sequence = countnoise.read_sequence(tmp_path / "cold_n28.rail")
    again = countnoise.rail_sequence(*countnoise.shaped_spectrum(100e-9, 1e6), 10e-9, sequence.values_v.size, 1005)
    assert sequence.values_v == pytest.approx(again.values_v, rel=1e-8, abs=1e-15)
    with pytest.raises(ModelError):
        bench.noisy(Case("unknown").at(100.0, "end"))


def test_rail_points_are_read_in_mhz_and_nv():
    import model_rail

    assert model_rail.parse_points("0.01:17.9,30:2.5") == [(1e4, pytest.approx(17.9e-9)), (3e7, pytest.approx(2.5e-9))]
    for text in ("0.01:17.9,30", "0.01-17.9", "a:b", ""):
        with pytest.raises(countnoise.CountNoiseError):
            model_rail.parse_points(text)
