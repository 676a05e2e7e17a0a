import math

import numpy as np
import pytest

from lovsa import loopgain, stepfit

PERIOD = 4e-9
TERMS = loopgain.LoopParameters(kpd_v_per_rad=0.5, gm_a_per_v=13e-6, pulse_share=0.45, kvco_hz_per_v=0.75e9,
                                r_filter_ohm=10e3, c1_f=12.2e-12, c2_f=0.12e-12, delay_s=1.0e-9)


def test_response_starts_at_the_step_and_pulls_back_through_zero():
    response = stepfit.linear_response(TERMS, 1.0, PERIOD, 15)
    assert response[0] == pytest.approx(1.0, abs=1e-12)
    assert 0 < response[1] < 1
    assert np.min(response) < 0
    assert abs(response[-1]) < 0.1


def test_a_stronger_loop_answers_faster():
    weak = stepfit.linear_response(TERMS, 0.5, PERIOD, 15)
    strong = stepfit.linear_response(TERMS, 2.0, PERIOD, 15)
    assert strong[2] < weak[2]


@pytest.mark.parametrize("scale", [0.5, 1.0, 1.3, 2.0])
def test_fit_recovers_the_scale_of_a_known_response(scale):
    response = stepfit.linear_response(TERMS, scale, PERIOD, 15)
    assert stepfit.gain_scale(TERMS, PERIOD, response) == pytest.approx(scale, rel=1e-3)


def test_fit_tells_half_the_gain_from_the_whole():
    half = stepfit.linear_response(TERMS, 0.5, PERIOD, 15)
    found = stepfit.gain_scale(TERMS, PERIOD, half)
    assert found == pytest.approx(0.5, rel=0.01)
    assert abs(found - 1.0) > 0.4


def test_unit_scale_gives_the_loop_bandwidth_and_more_gain_a_wider_one():
    direct = loopgain.response(TERMS.gain)
    bandwidth, peaking = stepfit.implied_bandwidth(TERMS, 1.0)
    assert bandwidth == pytest.approx(direct.bandwidth_hz, rel=1e-9)
    assert peaking == pytest.approx(direct.peaking_db, abs=1e-9)
    wider, _ = stepfit.implied_bandwidth(TERMS, 1.5)
    narrower, _ = stepfit.implied_bandwidth(TERMS, 1 / 1.5)
    assert narrower < bandwidth < wider
    assert 10e6 < bandwidth < 40e6


@pytest.mark.parametrize("response", [
    [1.0, 0.5, float("nan"), 0.1, 0.0],
    [1.0, 0.5, 0.2],
    [-1.0, -0.5, -0.2, 0.1, 0.05, 0.0],
    [[1.0, 0.5], [0.2, 0.1]],
])
def test_garbled_or_short_responses_fail(response):
    with pytest.raises(stepfit.StepFitError):
        stepfit.gain_scale(TERMS, PERIOD, response)


def test_a_response_outside_the_scale_range_fails():
    frozen = np.ones(15)
    with pytest.raises(stepfit.StepFitError):
        stepfit.gain_scale(TERMS, PERIOD, frozen)


@pytest.mark.parametrize("scale", [0.0, -1.0, math.nan])
def test_a_scale_that_is_not_positive_fails(scale):
    with pytest.raises(stepfit.StepFitError):
        stepfit.implied_bandwidth(TERMS, scale)
