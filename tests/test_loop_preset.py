import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def test_first_move_takes_the_sweep_slope():
    assert loop.secant_move([0.30], [5e6], 1e9) == pytest.approx(0.295)


def test_secant_of_two_runs_lands_on_a_linear_curve():
    # true slope 0.8 GHz/V, zero at 0.2975 V, sweep slope 1.0 GHz/V
    def offset(v):
        return 0.8e9 * (v - 0.2975)
    tunes = [0.30, 0.295]
    assert loop.secant_move(tunes, [offset(v) for v in tunes], 1e9) == pytest.approx(0.2975)
    # the same in the other order
    tunes = [0.295, 0.30]
    assert loop.secant_move(tunes, [offset(v) for v in tunes], 1e9) == pytest.approx(0.2975)


def test_secant_far_from_the_sweep_slope_is_not_taken():
    # a secant of 5 GHz/V, more than twice the sweep's 1 GHz/V, falls back to the sweep's
    assert loop.secant_move([0.30, 0.301], [0.0, 5e6], 1e9) == pytest.approx(0.296)


@pytest.mark.parametrize("tunes, offsets, kvco", [([], [], 1e9), ([0.3], [1e6, 2e6], 1e9), ([0.3], [1e6], 0.0),
                                                   ([0.3], [float("nan")], 1e9)])
def test_bad_input_fails(tunes, offsets, kvco):
    with pytest.raises(loop.BenchError):
        loop.secant_move(tunes, offsets, kvco)
