"""Bandwidth and peaking of the sampling loop's closed-loop phase transfer, from a parameter set."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

GRID_HZ = np.logspace(0, 12, 2401)
SLOPE_STEP_V = 1e-4


class LoopError(ValueError):
    pass


@dataclass
class LoopParameters:
    kpd_v_per_rad: float
    gm_a_per_v: float
    pulse_share: float
    kvco_hz_per_v: float
    r_filter_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float

    def impedance(self, s):
        r, c1, c2 = self.r_filter_ohm, self.c1_f, self.c2_f
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))

    def gain(self, s):
        detector = self.kpd_v_per_rad * self.gm_a_per_v * self.pulse_share
        return detector * self.impedance(s) * 2 * math.pi * self.kvco_hz_per_v / s * np.exp(-s * self.delay_s)


@dataclass
class Response:
    bandwidth_hz: float
    peaking_db: float
    crossover_hz: float
    phase_margin_deg: float


@dataclass
class ClosedLoop(Response):
    lock_phase: float
    ring_hz: float
    reference_hz: float
    parameters: LoopParameters


def rising_crossings(phases, held):
    """Zero crossings (phase, slope in V per ring period) of a periodic piecewise-linear held voltage on
    which it rises with the phase."""
    phases, held = np.asarray(phases, dtype=float), np.asarray(held, dtype=float)
    start = np.append(phases, phases[0] + 1)
    value = np.append(held, held[0])
    crossings = []
    for i in range(phases.size):
        a, b = value[i], value[i + 1]
        if a <= 0 < b:
            slope = (b - a) / (start[i + 1] - start[i])
            u = start[i] - a / slope
            crossings.append((u - math.floor(u + 0.5), slope))
    return crossings


def lock_point(parameter_set, frequency):
    """Phase (ring periods) and slope (V per ring period) of the held voltage's one zero crossing on which
    it rises with the phase, which the loop holds when pump and tune gains are positive."""
    phases = np.asarray(parameter_set.held_phase, dtype=float)
    crossings = rising_crossings(phases, [parameter_set.held_voltage(u, frequency) for u in phases])
    if not crossings:
        raise LoopError(f"the held voltage at {frequency / 1e9:.3f} GHz has no zero crossing on which it rises")
    if len(crossings) > 1:
        listed = ", ".join(f"{u:.3f}" for u, _ in crossings)
        raise LoopError(f"the held voltage at {frequency / 1e9:.3f} GHz rises through zero at {listed} ring "
                        f"periods, so the lock point is ambiguous")
    return crossings[0]


def loop_parameters(parameter_set, band, vtune, trim, n):
    """Small-signal terms of the loop at one operating point; the reference period is N ring periods."""
    vtune_low, vtune_high = parameter_set.ring_vtune[0], parameter_set.ring_vtune[-1]
    if not vtune_low <= vtune <= vtune_high:
        raise LoopError(f"vtune {vtune:.3f} V lies outside the measured {vtune_low:.3f} to {vtune_high:.3f} V")
    if n <= 0:
        raise LoopError(f"N must be positive, not {n}")
    ring = parameter_set.ring_frequency(band, vtune)
    period = n / ring

    step = SLOPE_STEP_V
    low, high = max(vtune - step, vtune_low), min(vtune + step, vtune_high)
    kvco = (parameter_set.ring_frequency(band, high) - parameter_set.ring_frequency(band, low)) / (high - low)
    gm = (parameter_set.pump_current(trim, step) - parameter_set.pump_current(trim, -step)) / (2 * step)
    lock, slope = lock_point(parameter_set, ring)

    width = period / 2 + parameter_set.t_pulse_off_s - parameter_set.t_pulse_on_s
    if not 0 < width < period:
        raise LoopError(f"the pump pulse is {width * 1e12:.1f} ps wide in a {period * 1e9:.3f} ns reference period")
    middle = (parameter_set.t_pulse_on_s + period / 2 + parameter_set.t_pulse_off_s) / 2
    if kvco <= 0 or gm <= 0:
        raise LoopError(f"K_VCO {kvco / 1e9:.4f} GHz/V and g_m {gm * 1e6:.3f} uS must both be positive for the "
                        f"rising crossing to be the lock point")
    terms = LoopParameters(kpd_v_per_rad=slope / (2 * math.pi), gm_a_per_v=gm, pulse_share=width / period,
                           kvco_hz_per_v=kvco, r_filter_ohm=parameter_set.r_filter_ohm, c1_f=parameter_set.c1_f,
                           c2_f=parameter_set.c2_f, delay_s=middle - parameter_set.t_sample_s)
    return terms, lock, ring, 1 / period


def response(gain, grid=GRID_HZ):
    """-3 dB bandwidth and peaking of T = L / (1 + L) for a loop gain L(s), with the crossover of |L| and the
    phase margin there."""
    s = 2j * math.pi * grid
    loop = gain(s)
    if not np.all(np.isfinite(loop)):
        raise LoopError("the loop gain is not finite on the frequency grid")
    closed = np.abs(loop / (1 + loop))

    def closed_at(f):
        value = gain(2j * math.pi * f)
        return abs(value / (1 + value))

    below = np.nonzero(np.abs(loop) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("the loop gain does not cross 1 inside 1 Hz to 1 THz")
    i = below[0]
    crossover = optimize.brentq(lambda f: abs(gain(2j * math.pi * f)) - 1, grid[i - 1], grid[i], xtol=1e-12,
                                rtol=1e-12)
    phase = np.unwrap(np.angle(loop[: i + 1]))
    # a loop gain lags at low frequency, so a start at +180 degrees is the same point at -180
    if phase[0] > 0:
        phase -= 2 * math.pi
    margin = math.degrees(phase[-1] + math.pi)
    if margin <= 0:
        raise LoopError(f"the loop is unstable, with {margin:.1f} degrees of phase margin at "
                        f"{crossover / 1e6:.3f} MHz")

    half = 1 / math.sqrt(2)
    low = np.nonzero(closed < half)[0]
    if low.size == 0 or low[0] == 0:
        raise LoopError("the closed loop does not fall through -3 dB inside 1 Hz to 1 THz")
    k = low[0]
    bandwidth = optimize.brentq(lambda f: closed_at(f) - half, grid[k - 1], grid[k], xtol=1e-12, rtol=1e-12)

    top = int(np.argmax(closed))
    peak = closed[top]
    if 0 < top < grid.size - 1:
        best = optimize.minimize_scalar(lambda x: -closed_at(10 ** x), bounds=(math.log10(grid[top - 1]),
                                        math.log10(grid[top + 1])), method="bounded",
                                        options={"xatol": 1e-9})
        peak = max(peak, -best.fun)
    peaking = max(0.0, 20 * math.log10(peak))
    return Response(bandwidth_hz=bandwidth, peaking_db=peaking, crossover_hz=crossover, phase_margin_deg=margin)


def closed_loop(parameter_set, band, vtune, trim, n):
    terms, lock, ring, reference = loop_parameters(parameter_set, band, vtune, trim, n)
    result = response(terms.gain)
    return ClosedLoop(bandwidth_hz=result.bandwidth_hz, peaking_db=result.peaking_db,
                      crossover_hz=result.crossover_hz, phase_margin_deg=result.phase_margin_deg,
                      lock_phase=lock, ring_hz=ring, reference_hz=reference, parameters=terms)
