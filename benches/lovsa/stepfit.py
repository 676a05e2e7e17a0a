"""The loop gain that a measured phase-step response implies, from the linear loop of the fitted terms."""

import math

import numpy as np
from scipy import optimize

from . import loopgain

STEPS_PER_PERIOD = 200
SCALE_RANGE = (0.1, 10.0)


class StepFitError(ValueError):
    pass


def linear_response(terms, scale, period, edges):
    """Phase error after a reference phase step, as a share of the step, at `edges` reference edges from the
    step on, of the continuous loop with its gain scaled by `scale`. The pump current follows the phase error
    after the loop's delay, the filter is R in series with C1, shunted by C2, and the ring's phase
    integrates 2 pi K_VCO times vtune."""
    if not scale > 0 or not period > 0 or edges < 2:
        raise StepFitError(f"a scale of {scale}, a period of {period} s and {edges} edges give no response")
    detector = terms.kpd_v_per_rad * terms.gm_a_per_v * terms.pulse_share * scale
    r, c1, c2 = terms.r_filter_ohm, terms.c1_f, terms.c2_f
    if min(detector, r, c1, c2, terms.kvco_hz_per_v) <= 0 or terms.delay_s < 0:
        raise StepFitError("the loop terms must be positive and the delay not negative")
    dt = period / STEPS_PER_PERIOD
    lag = int(round(terms.delay_s / dt))
    total = (edges - 1) * STEPS_PER_PERIOD + 1
    error = np.empty(total + lag)
    error[:lag] = 0.0
    tune = node = ring = 0.0
    for k in range(total):
        error[lag + k] = 1.0 - ring
        current = detector * error[k]
        through = (tune - node) / r
        # exact enough at 200 steps a period: the fastest time constant is R C1 C2 / (C1 + C2)
        tune += dt * (current - through) / c2
        node += dt * through / c1
        ring += dt * 2 * math.pi * terms.kvco_hz_per_v * tune
    return error[lag::STEPS_PER_PERIOD][:edges]


def _check(response):
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 4:
        raise StepFitError(f"a step response needs four or more edges, not {response.size}")
    if not np.all(np.isfinite(response)):
        raise StepFitError("a step response holds a value that is not finite")
    if not 0.5 < response[0] < 1.5:
        raise StepFitError(f"the response starts at {response[0]:.3f} of the step, not near 1")
    return response


def gain_scale(terms, period, response):
    """The scale of the loop gain whose linear response lies nearest the measured one (least squares over
    every edge after the first, which the loop has not yet answered)."""
    response = _check(response)

    def cost(logarithm):
        model = linear_response(terms, 10 ** logarithm, period, response.size)
        return float(np.sum((model[1:] - response[1:]) ** 2))

    low, high = (math.log10(bound) for bound in SCALE_RANGE)
    grid = np.linspace(low, high, 41)
    costs = [cost(x) for x in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise StepFitError(f"the response fits best at the edge of the scale range {SCALE_RANGE}")
    found = optimize.minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                                     options={"xatol": 1e-6})
    return 10 ** float(found.x)


def implied_bandwidth(terms, scale):
    """Bandwidth and peaking of the closed loop with the loop gain scaled."""
    if not scale > 0:
        raise StepFitError(f"a loop gain scale of {scale} is not positive")
    result = loopgain.response(lambda s: scale * terms.gain(s))
    return result.bandwidth_hz, result.peaking_db
