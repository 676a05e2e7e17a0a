"""Block simulations that measure the model parameters of one corner."""

import argparse
import functools
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lovsa import deck, loopgain, measure, params, piperun, workers  # noqa: E402

OSDI = "osdi {}/asap7/models/osdi/bsimcmg.osdi\n"
FAILED = measure.RUN_FAILED
TIMEOUT_S = 1800

RING_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
RING_VTUNE = (0.15, 0.22, 0.29, 0.36, 0.43, 0.50)
MID_VTUNE = 0.325
DETECTOR_HZ = (6e9, 7e9, 8e9)
PUSH_HZ = 7e9
STAGE_HZ = 8e9
PUMP_CODES = (64, 128, 255)
PUMP_VIN_V = tuple(round(-0.2 + 0.01 * k, 3) for k in range(41))
DAC_CODES = (0, 64, 85, 128, 192, 256, 320, 384, 426, 448, 511)
TRIM_BITS = 8
DAC_BITS = 9
NOMINAL_TRIM = 128
NOMINAL_N = 32

# Reduced and whole loop decks run at 2 ps, 50 steps a cycle at 10 GHz. At 4 ps the ring ran 0.07% slow at
# 4 GHz and 0.46% slow at 12 GHz, and the detector slope at 8 GHz read 2.4% high, so the step stays.
LOOP_STEP = "2p"

# ring table: a ceiling on the ring period, linear in code between codes 0 and 63, sets each window so that
# it holds two edges and the slow bands dwell longer; a slower ring leaves too few edges and the table stops
CEILING_S = (1 / 3.5e9, 1 / 7.5e9)
WINDOW_PERIODS = 2.0
# a band change of two cleared bits pulls the rail down for a few nanoseconds at ss, and at 0.5 ns the first
# entry after it read up to 180 ppm low
BAND_SETTLE_S = 2e-9
EDGE_GUARD_S = 30e-12
# the fine path's channel resistors lag vtune by about 0.3 ns, so a tune step settles for four of them
TUNE_SETTLE_S = 1.2e-9
# The ring starts 0.9 mV above its running rail at ss, and the rail settles in about 8 ns, while the fine path's
# bias nets take the frequency to within 50 ppm only by 15 ns. A 1 ns start read code 0 up to 0.24% high there.
# Starting the rail at its running level by .ic would leave the fine path's tail, so the start is longer.
SWEEP_START_S = 14.5e-9
# The entries still follow the sweep's timing: a start 30 ps later moved them by up to 150 ppm at tt, and
# a 0.8 ns tune settle by up to 0.1%. Either is enough to change a count decision in the model's cold start
# or relock, so the timing above is kept whole.

# The rail follows a supply step through the reference's low-pass and takes about 1 us to settle, so each supply
# level of the pushing sweep is a run of its own from its operating point. Its ring is read from 12 ns, once the
# rail has settled after the start and the ring is within about 90 ppm of its settled frequency at ss.
SUPPLY_RANGE_V = (0.665, 0.735)
PUSH_STEP_V = 0.01
SETTLED_PUSH_S = (12e-9, 15e-9)

# The stepped reading moves the supply 10 mV each way inside one run and reads each level 5 ns after its step,
# before the reference has followed, so it gives the regulator's fast response alone. The rail pushing run steps
# a source between the bias block and the ring on the same timing. The nominal segment carries no weight in the
# fitted slope, so it also lets the start settle.
PUSH_START_S = 8e-9
PUSH_SETTLE_S = 5e-9
PUSH_SEGMENT_S = PUSH_SETTLE_S + 0.7e-9

# The detector runs on a 1 ns reference to save CPU, and at tt and 8 GHz its held voltage came within a few
# mV of the 4 ns reference. A shorter one is not used: the held voltage droops at ss, so at 0.75 ns the shorter
# pump pulse moved the held curve by up to 130 mV there.
DETECTOR_PERIOD_S = 1e-9
DETECTOR_POINTS = 12
DETECTOR_SKIP = 1
DETECTOR_START_S = 0.8e-9
# a coarse walk finds the lock point and the same run then goes on to put four reference edges around it,
# because a uniform 1/16 walk read the slope at the tt lock point up to 15% low
DETECTOR_NEAR = (-0.036, -0.012, 0.012, 0.036)
REFERENCE_EDGE_S = 30e-12
# the ring drifts by about 100 ppm a nanosecond early in the run, so its edges ahead are extrapolated from the
# last ones only
NEAR_FIT_S = 2e-9
DETECTOR_SAVED = ["v(ref)", "v(n1)", "v(pulse)", "v(vs)", "v(vref)"]
# samples closer than this are the same phase visited twice and are averaged
DETECTOR_CLOSEST = 1e-3

STAGE_SETTLE_S = 1.5e-9
STAGE_CYCLES = 24
# rise and fall of a stage output differ by about 10 ps at ss, while a toggle charged to the wrong ring
# edge would be a whole ring period out
STAGE_SPREAD_S = 25e-12

FILTER_CURRENT_A = 10e-6
FILTER_START_V = 0.3
FILTER_STOP_S = 30e-9
FORCE_START_V = 0.55
FORCE_CODES = (85, 426)
FORCE_DWELL_S = 70e-9
DAC_DWELL_S = 60e-9
# a quarter of the DAC step
DAC_SETTLED_V = 0.25 * 0.45 / 511

# the ring's mean current near 7 GHz stands in for it on the rail in the force and DAC decks
RAIL_LOAD_A = 0.25e-3

# force and DAC code edges of 100 ps in 5 ps steps, because the DAC's large leg switches stall the solver
# on a single edge, and more so at longer time steps
DAC_EDGE_S = 100e-12
DAC_EDGE_PARTS = 20


class BlockError(RuntimeError):
    pass


def named(label):
    """Report a failed extraction as a BlockError that names the measurement."""
    def wrap(function):
        @functools.wraps(function)
        def run(*args, **kwargs):
            try:
                return function(*args, **kwargs)
            except (measure.MeasurementError, BlockError) as error:
                raise BlockError(f"{label}: {error}") from error
        return run
    return wrap


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BlockError(f"the loop deck holds {text.count(old)} copies of {old!r}, expected one")
    return text.replace(old, new)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def steps(levels, edge, parts=1):
    """PWL points of a piecewise-constant source: each (start, value) holds until the next start, and moves
    to the next value over the edge before it, in parts equal steps."""
    points = []
    for i, (start, value) in enumerate(levels):
        if i == 0:
            points.append((0.0, value))
            continue
        begin, before = start - edge, levels[i - 1][1]
        points += [(begin + k * edge / parts, before + (value - before) * k / parts) for k in range(parts + 1)]
    return points


def bit_sources(name, value, width, vdd):
    if not 0 <= value < 2 ** width:
        raise BlockError(f"{name} code {value} does not fit {width} bits")
    return [f"V{name}{k} {name}{k} 0 {vdd if value >> k & 1 else 0}" for k in range(width)]


def bit_steps(name, codes, width, vdd, edge, parts=1):
    """One PWL source a bit, stepping through codes given as (start, code)."""
    for _, code in codes:
        if not 0 <= code < 2 ** width:
            raise BlockError(f"{name} code {code} does not fit {width} bits")
    return [f"V{name}{k} {name}{k} 0 " + pwl(steps([(t, vdd if code >> k & 1 else 0) for t, code in codes], edge, parts))
            for k in range(width)]


def force_rise(start, vdd):
    return steps([(0.0, 0.0), (start + DAC_EDGE_S, vdd)], DAC_EDGE_S, DAC_EDGE_PARTS)


# pure extractions

def band_tune_levels(codes, vtunes, start, band_settle, tune_settle, dwell, guard):
    """Band and tune steps of a sweep through the codes at each tune voltage, the tune voltages taken upwards
    in one band and downwards in the next, so that no band change comes with a tune step. dwell(code) is the
    measured time at each point. Returns the band levels, the tune levels, the windows in code order and in
    rising tune voltage within a code, and the end of the sweep."""
    band_levels, tune_levels, windows = [], [], []
    t = start
    for i, code in enumerate(codes):
        band_levels.append((t, code))
        order = list(vtunes) if i % 2 == 0 else list(vtunes)[::-1]
        spans = {}
        for j, vtune in enumerate(order):
            settle = band_settle if j == 0 else tune_settle
            tune_levels.append((t, vtune))
            stop = t + settle + dwell(code) + guard
            spans[vtune] = (t + settle, stop - guard)
            t = stop
        windows += [spans[vtune] for vtune in vtunes]
    return band_levels, tune_levels, windows, t


def window_frequencies(edges, windows, least=2):
    return np.array([measure.frequency(edges, start, stop, least) for start, stop in windows])


def check_ring_table(codes, vtunes, table):
    table = np.asarray(table, dtype=float)
    if table.shape != (len(codes), len(vtunes)):
        raise BlockError(f"ring table is {table.shape}, expected {len(codes)} by {len(vtunes)}")
    for i, code in enumerate(codes):
        if np.any(np.diff(table[i]) <= 0):
            raise BlockError(f"ring frequency does not rise with vtune at code {code}: "
                             f"{np.round(table[i] / 1e9, 4)} GHz")
    for j, vtune in enumerate(vtunes):
        if np.any(np.diff(table[:, j]) <= 0):
            raise BlockError(f"ring frequency does not rise with the band code at {vtune} V: "
                             f"{np.round(table[:, j] / 1e9, 4)} GHz")
    return table


def tune_point(codes, vtunes, table, target):
    """Band and vtune that put the ring at target, the band chosen so that target sits nearest mid-range."""
    codes, vtunes = np.asarray(codes), np.asarray(vtunes, dtype=float)
    best = None
    for band in range(int(codes[0]), int(codes[-1]) + 1):
        fine = np.array([params.ring_interpolation(codes, vtunes, table, band, v) for v in vtunes])
        if not fine[0] <= target <= fine[-1]:
            continue
        vtune = float(np.interp(target, fine, vtunes))
        if best is None or abs(vtune - MID_VTUNE) < abs(best[1] - MID_VTUNE):
            best = (band, vtune)
    if best is None:
        raise BlockError(f"no band reaches {target / 1e9:.2f} GHz inside {vtunes[0]} to {vtunes[-1]} V")
    return best


def pushing(edges, windows, supplies):
    """Slope of the ring frequency against the supply, fitted over one window for each supply level."""
    supplies = np.asarray(supplies, dtype=float)
    if len(windows) != supplies.size or np.ptp(supplies) <= 0:
        raise BlockError("supply pushing needs one window for each of two or more supply levels")
    frequencies = window_frequencies(edges, windows)
    return float(np.polyfit(supplies, frequencies, 1)[0]), frequencies


def push_levels(vdd, step=PUSH_STEP_V, supply_range=SUPPLY_RANGE_V):
    """Three supply levels a step apart that hold vdd and lie inside the supply range: vdd and a step either side,
    or, at an end of the range, vdd and two steps towards its inside."""
    low, high = supply_range
    if not high - low >= 2 * step > 0:
        raise BlockError(f"a supply range of {low} to {high} V holds no three levels {step} V apart")
    if not low - 1e-9 <= vdd <= high + 1e-9:
        raise BlockError(f"a supply of {vdd} V lies outside the range {low} to {high} V")
    centre = min(max(vdd, low + step), high - step)
    return tuple(round(centre + k * step, 9) for k in (-1, 0, 1))


def slope_at(levels, values, at):
    """Slope at `at` of the parabola through three points (level, value), in any order; `at` must lie between
    the outer levels."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != (3,) or values.shape != (3,):
        raise BlockError(f"a local slope needs three levels and three values, not {levels.size} and {values.size}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values)) and np.isfinite(at)):
        raise BlockError("a local slope needs finite levels and values")
    if np.min(np.abs(np.diff(np.sort(levels)))) <= 0:
        raise BlockError(f"the levels {levels} repeat")
    if not levels.min() <= at <= levels.max():
        raise BlockError(f"{at} lies outside the levels {levels.min()} to {levels.max()}")
    slope = 0.0
    for i in range(3):
        j, k = (m for m in range(3) if m != i)
        slope += values[i] * (2 * at - levels[j] - levels[k]) / ((levels[i] - levels[j]) * (levels[i] - levels[k]))
    return float(slope)


def window_mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.trapezoid(v, t) / (stop - start))


def detector_points(time, reference, ring, pulse, held, vdd, skip):
    """Ring frequency, ring n1 rising edges, and for each reference cycle after the first skip the phase of
    the nearest n1 rising edge after the reference edge (ring periods) and the held voltage over the pump
    pulse."""
    time = np.asarray(time, dtype=float)
    references = measure.crossings(time, reference, vdd / 2, "rise")[skip:]
    if references.size == 0:
        raise BlockError(f"no reference edge after the first {skip}")
    edges = measure.mid_edges(time, ring, "rise")
    edges = edges[(edges > references[0] - 0.3e-9) & (edges < references[-1] + 0.3e-9)]
    if edges.size < 3:
        raise BlockError("the ring shows fewer than three rising edges over the sweep")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    _, errors = measure.phase_errors(references, edges)
    if errors.size != references.size:
        raise BlockError("a reference edge has no ring edge around it")
    rises = measure.crossings(time, pulse, vdd / 2, "rise")
    falls = measure.crossings(time, pulse, vdd / 2, "fall")
    spacing = float(np.median(np.diff(references))) if references.size > 1 else time[-1] - references[0]
    values = []
    for edge in references:
        on = rises[(rises > edge) & (rises < edge + spacing)]
        if on.size != 1:
            raise BlockError(f"{on.size} pump pulses start in the reference cycle at {edge * 1e9:.3f} ns")
        off = falls[(falls > on[0]) & (falls < edge + spacing)]
        if off.size == 0:
            raise BlockError(f"the pump pulse from {on[0] * 1e9:.3f} ns does not end inside its cycle")
        values.append(window_mean(time, held, on[0], off[0]))
    phases = errors / period
    return 1 / period, edges, phases - np.floor(phases + 0.5), np.array(values)


def detector_table(phases, values, least, closest=DETECTOR_CLOSEST):
    """Samples sorted by phase and merged where two land within closest, which must cover the ring cycle
    with no gap over 2/least and cross zero."""
    phases, values = merge_phases(np.asarray(phases, float), np.asarray(values, float), closest)
    gaps = np.diff(np.append(phases, phases[0] + 1))
    if phases.size < least or np.max(gaps) > 2.0 / least:
        raise BlockError(f"{phases.size} phases with a largest gap of {np.max(gaps):.3f} ring periods, "
                         f"needs {least} and at most {2.0 / least:.3f}")
    if np.min(values) >= 0 or np.max(values) <= 0:
        raise BlockError(f"the held voltage stays within {np.min(values):.3f} to {np.max(values):.3f} V and does "
                         f"not cross zero")
    return phases, values


def combine_near(phases, values, near_phases, near_values):
    """The coarse samples with those that fall among the samples near the lock point taken out, so that no
    coarse sample lands between two near ones."""
    near_phases = np.asarray(near_phases, dtype=float)
    relative = np.sort((near_phases - near_phases[0] + 0.5) % 1 - 0.5)
    half = np.min(np.diff(relative)) / 2 if relative.size > 1 else 0.0
    low = near_phases[0] + relative[0] - half
    keep = (np.asarray(phases, dtype=float) - low) % 1 > relative[-1] - relative[0] + 2 * half
    return (np.concatenate([np.asarray(phases, float)[keep], near_phases]),
            np.concatenate([np.asarray(values, float)[keep], near_values]))


def lock_estimate(phases, values):
    order = np.argsort(phases)
    crossings = loopgain.rising_crossings(np.asarray(phases)[order], np.asarray(values)[order])
    if len(crossings) != 1:
        raise BlockError(f"the coarse sweep rises through zero {len(crossings)} times, so the lock point is unknown")
    return crossings[0][0]


def walk_period(period, ring_period, points):
    """A reference period of a whole number of ring periods, near period, and 1/points of one more."""
    return max(1, round(period / ring_period)) * ring_period + ring_period / points


def near_reference(ring_edges, earliest, spacing, phases):
    """Start and period of reference ramps whose 50% crossings fall phases[0], phases[1], ... ring periods before
    ring edges, about spacing apart, the first at or after earliest. The phases must step evenly. The ring
    edges ahead are extrapolated from the last NEAR_FIT_S of the given ones."""
    ring_edges = np.sort(np.asarray(ring_edges, dtype=float))
    phases = np.asarray(phases, dtype=float)
    recent = ring_edges[ring_edges >= ring_edges[-1] - NEAR_FIT_S]
    if recent.size < 4:
        raise BlockError(f"{recent.size} ring edges in the last {NEAR_FIT_S * 1e9:.1f} ns, needs four to extrapolate")
    ring_period = float(np.polyfit(np.arange(recent.size), recent, 1)[0])
    step = float(phases[1] - phases[0]) if phases.size > 1 else 0.0
    if np.any(np.abs(np.diff(phases) - step) > 1e-9):
        raise BlockError(f"near phases {np.round(phases, 4)} do not step evenly")
    ahead = max(1, math.ceil((earliest + phases[0] * ring_period - recent[-1]) / ring_period))
    crossing = recent[-1] + ahead * ring_period - phases[0] * ring_period
    period = (max(1, round(spacing / ring_period)) - step) * ring_period
    return crossing - REFERENCE_EDGE_S / 2, period


def merge_phases(phases, values, closest):
    """Sort by phase and average neighbours closer than closest, a pair across the wrap included."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases, float)[order], np.asarray(values, float)[order]
    for _ in range(phases.size - 1):
        if phases[0] + 1 - phases[-1] >= closest:
            break
        phases = np.concatenate([phases[-1:] - 1, phases[:-1]])
        values = np.concatenate([values[-1:], values[:-1]])
    merged = [[phases[0], values[0], 1]]
    for u, v in zip(phases[1:], values[1:]):
        if u - merged[-1][0] / merged[-1][2] < closest:
            merged[-1] = [merged[-1][0] + u, merged[-1][1] + v, merged[-1][2] + 1]
        else:
            merged.append([u, v, 1])
    phases = np.array([u / count for u, _, count in merged])
    values = np.array([v / count for _, v, count in merged])
    phases -= np.floor(phases + 0.5)
    order = np.argsort(phases)
    return phases[order], values[order]


def edge_delays(reference, edges, earliest, latest):
    """For each reference edge, the delay to the one edge that falls between earliest and latest after it."""
    reference, edges = np.asarray(reference, dtype=float), np.asarray(edges, dtype=float)
    if reference.size == 0:
        raise BlockError("no reference edge to measure from")
    delays = []
    for edge in reference:
        inside = edges[(edges >= edge + earliest) & (edges <= edge + latest)]
        if inside.size != 1:
            raise BlockError(f"{inside.size} edges between {earliest * 1e12:.0f} and {latest * 1e12:.0f} ps after "
                             f"the reference edge at {edge * 1e9:.3f} ns, expected one")
        delays.append(inside[0] - edge)
    return np.array(delays)


def steady_delay(delays, spread, label):
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise BlockError(f"{label}: no delay measured")
    if np.ptp(delays) > spread:
        raise BlockError(f"{label} varies by {np.ptp(delays) * 1e12:.2f} ps from cycle to cycle, more than "
                         f"{spread * 1e12:.1f} ps")
    return float(np.mean(delays))


def stage_delays(ring_rises, clock_rises, stages, start, spread=STAGE_SPREAD_S):
    """Delay of every toggle of s0..s3 after start from the ring n1 rising edge that causes it.

    s0 toggles on each rising edge of the prescaler clock, which follows a rising edge of n1, and each
    higher stage toggles when the stage below it falls, so that the stage value counts up once a ring
    cycle. stages holds (rises, falls) of s0..s3."""
    ring_rises = np.sort(np.asarray(ring_rises, dtype=float))
    clock_rises = np.sort(np.asarray(clock_rises, dtype=float))
    results = []
    below = None
    for k, (rises, falls) in enumerate(stages):
        times = np.concatenate([rises, falls]).astype(float)
        kinds = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
        order = np.argsort(times)
        times, kinds = times[order], kinds[order]
        late = times >= start
        if k == 0:
            clock = np.searchsorted(clock_rises, times) - 1
            ring = np.searchsorted(ring_rises, clock_rises[np.maximum(clock, 0)]) - 1
            known = (clock >= 0) & (ring >= 0)
            if np.any(late & ~known):
                raise BlockError("an s0 toggle after the start has no prescaler clock edge or n1 edge before it")
            if np.any(np.diff(clock[late]) != 1) or np.any(np.diff(ring[late]) != 1):
                raise BlockError("s0 does not toggle exactly once on every prescaler clock edge and ring cycle")
            origins = np.where(known, ring_rises[np.maximum(ring, 0)], np.nan)
        else:
            below_times, below_kinds, below_origins = below
            cause = np.searchsorted(below_times, times) - 1
            known = (cause >= 0) & np.isfinite(below_origins[np.maximum(cause, 0)])
            if np.any(late & ~known):
                raise BlockError(f"an s{k} toggle after the start has no known s{k - 1} edge before it")
            cause = np.maximum(cause, 0)
            if np.any(below_kinds[cause[late]]):
                raise BlockError(f"s{k} toggles after a rising edge of s{k - 1}, so the stage value would count down")
            rank = np.cumsum(~below_kinds) - 1
            if np.any(np.diff(rank[cause[late]]) != 1):
                raise BlockError(f"s{k} does not toggle exactly once on every falling edge of s{k - 1}")
            origins = np.where(known, below_origins[cause], np.nan)
        if np.count_nonzero(late) < 2:
            raise BlockError(f"s{k} toggles {np.count_nonzero(late)} times after {start * 1e9:.2f} ns, needs two")
        results.append(steady_delay((times - origins)[late], spread, f"t_stage{k}"))
        below = (times, kinds, origins)
    return results


def filter_from_step(time, vtune, current, start):
    """R, C1 and C2 from the response of vtune to a current step at start with the force off.

    v = v0 + I t / (C1 + C2) + A (1 - exp(-t / tau)), with A = I R (C1 / (C1 + C2))^2 and
    tau = R C1 C2 / (C1 + C2), so the initial slope is I / C2."""
    time, vtune = np.asarray(time, dtype=float), np.asarray(vtune, dtype=float)
    after = time >= start
    t, v = time[after] - start, vtune[after]
    if t.size < 20 or t[-1] <= 0:
        raise BlockError("the filter response holds too few points after the current step")
    v0 = float(np.interp(start, time, vtune))
    tail = t >= 0.6 * t[-1]
    slope, intercept = np.polyfit(t[tail], v[tail], 1)
    if current * slope <= 0:
        raise BlockError(f"vtune moves at {slope * 1e-9 * 1e3:.3f} mV/ns against a current of {current * 1e6:.2f} uA")
    total = current / slope
    step = intercept - v0
    if step * current <= 0:
        raise BlockError("the final slope of vtune shows no resistive step, so there is no zero to measure")
    residue = (v0 + step + slope * t - v) / step
    usable = (residue > 0.05) & (residue < 0.9)
    if np.count_nonzero(usable) < 5:
        raise BlockError("the step response settles without an exponential part to fit")
    tau = -1 / np.polyfit(t[usable], np.log(residue[usable]), 1)[0]
    if not tau > 0:
        raise BlockError("the step response does not settle onto its final slope")

    def model(t, v0, slope, step, tau):
        return v0 + slope * t + step * (1 - np.exp(-t / tau))

    try:
        (v0, slope, step, tau), _ = optimize.curve_fit(model, t, v, p0=(v0, slope, step, tau), maxfev=10000)
    except (RuntimeError, ValueError) as error:
        raise BlockError(f"the step response does not fit a second-order filter: {error}") from error
    error = np.max(np.abs(model(t, v0, slope, step, tau) - v))
    if error > 0.01 * abs(step):
        raise BlockError(f"the step response leaves the second-order fit by {error * 1e3:.3f} mV")
    total = current / slope
    c2 = 1 / (step / (current * tau) + 1 / total)
    c1 = total - c2
    if tau <= 0 or c1 <= 0 or c2 <= 0:
        raise BlockError(f"the fit gives C1 {c1:.3e} F, C2 {c2:.3e} F and tau {tau:.3e} s")
    return tau * total / (c1 * c2), c1, c2


def settling_time_constant(time, value, start, stop, high=0.2, low=0.002):
    """Time constant and final value of the exponential tail between start and stop, fitted over the part
    where the remaining error lies between high and low shares of the step."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise BlockError("the settling window holds too few points")
    t, v = time[inside] - start, value[inside]
    final = float(v[-1])
    swing = float(v[0]) - final
    if abs(swing) < 1e-3:
        raise BlockError(f"the node moves by only {swing * 1e3:.3f} mV, so there is no settling to fit")
    remaining = (v - final) / swing
    usable = (remaining < high) & (remaining > 10 * low)
    if np.count_nonzero(usable) < 5:
        raise BlockError("the node does not settle through the fitted range inside its window")
    slope, offset = np.polyfit(t[usable], np.log(remaining[usable]), 1)
    if slope >= 0:
        raise BlockError("the node does not settle")

    def model(t, final, amplitude, tau):
        return final + amplitude * np.exp(-t / tau)

    guess = (final, swing * math.exp(offset), -1 / slope)
    try:
        (final, amplitude, tau), _ = optimize.curve_fit(model, t, v, p0=guess, maxfev=10000)
    except (RuntimeError, ValueError) as error:
        raise BlockError(f"the settling does not fit an exponential: {error}") from error
    remaining = (v - final) / swing
    usable = (remaining < high) & (remaining > low)
    if np.count_nonzero(usable) < 5 or np.any(np.diff(np.nonzero(usable)[0]) != 1):
        raise BlockError("the node does not settle monotonically through the fitted range inside its window")
    (final, amplitude, tau), _ = optimize.curve_fit(model, t[usable], v[usable], p0=(final, amplitude, tau),
                                                    maxfev=10000)
    if tau <= 0:
        raise BlockError("the node does not settle")
    error = np.max(np.abs(model(t[usable], final, amplitude, tau) - v[usable]))
    if error > 0.01 * high * abs(swing):
        raise BlockError(f"the tail leaves the exponential fit by {error * 1e3:.3f} mV")
    return float(tau), float(final)


def settled_levels(time, value, windows, settled=DAC_SETTLED_V):
    """The value at the end of each window, which must move by less than settled over its last fifth."""
    levels = []
    for start, stop in windows:
        level = float(np.interp(stop, time, value))
        earlier = float(np.interp(stop - 0.2 * (stop - start), time, value))
        if abs(level - earlier) > settled:
            raise BlockError(f"the output still moves by {abs(level - earlier) * 1e3:.3f} mV at {stop * 1e9:.1f} ns")
        levels.append(level)
    return np.array(levels)


def check_pump(codes, vin, currents, span=0.05):
    """Current rising with vs - vref at every code, and the slope over +-span rising with the code."""
    currents = np.asarray(currents, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if currents.shape != (len(codes), vin.size):
        raise BlockError(f"pump table is {currents.shape}, expected {len(codes)} by {vin.size}")
    for code, row in zip(codes, currents):
        if np.any(np.diff(row) <= 0):
            bad = int(np.nonzero(np.diff(row) <= 0)[0][0])
            raise BlockError(f"pump current at code {code} does not rise between {vin[bad]:.3f} and "
                             f"{vin[bad + 1]:.3f} V")
    slopes = [(np.interp(span, vin, row) - np.interp(-span, vin, row)) / (2 * span) for row in currents]
    if np.any(np.diff(slopes) <= 0):
        raise BlockError(f"pump transconductance does not rise with the code: {np.round(np.array(slopes) * 1e6, 3)} uS")
    return currents


def refbuf_loads(vdd, trim):
    """The reference buffer with its loads: the sampler and dummy on a quiet ring node, the pump at a code
    with vref from a replica of the sampling point, the logic's clock load and the wires."""
    return ["Xrefbuf ref samp samp_b pulse refclk vdd 0 refbuf",
            "",
            "* sampler and dummy on a quiet ring node",
            f"Vring ring 0 {vdd / 2}",
            "Xsspd ring samp samp_b vs vdd 0 sspd",
            "",
            "* pump, vref from a replica of the sampling point",
            "Ibias vdd ibias 5u",
            "Nrefn vref vref 0 0 nmos_lvt l=20n nfin=4",
            "Nrefp vref vref vdd vdd pmos_lvt l=20n nfin=4",
            "Cref vref 0 {50f*cscale}",
            f"Vpump_en pump_en 0 {vdd}",
            *bit_sources("t", trim, TRIM_BITS, vdd),
            "Vout out 0 0.325",
            "Xpump vs vref pulse pump_en " + " ".join(f"t{k}" for k in range(TRIM_BITS)) + " ibias out vdd 0 pump",
            "",
            "* logic clock load and wires",
            "Crefclk refclk 0 1f",
            *[f"Cw_{net} {net} 0 {{cwire*wscale}}" for net in ("ref", "samp", "samp_b", "pulse", "refclk",
                                                                "vs", "vref", "ibias", "ring")]]


class Blocks:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, float(vdd)
        self.cpu = {}
        self.detector_notes = {}

    def run(self, name, text, waves, failed=FAILED):
        """Run one deck in its own folder; waves maps each wrdata file to its vector names, and failed matches
        the log lines that fail the run."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(OSDI.format(os.environ.get("PDK_ROOT", "/opt/pdk")))
        for wave in waves:
            (folder / wave).unlink(missing_ok=True)
        self.cpu[name] = 0.0
        for start in ("first", "other"):
            (folder / f"{name}.sp").write_text(text)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            try:
                result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                        text=True, timeout=TIMEOUT_S)
            except FileNotFoundError as error:
                raise BlockError(f"ngspice cannot be started: {error}") from error
            except subprocess.TimeoutExpired as error:
                raise BlockError(f"ngspice run {name} passed its {TIMEOUT_S} s limit") from error
            finally:
                after = resource.getrusage(resource.RUSAGE_CHILDREN)
                self.cpu[name] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            log = result.stdout + result.stderr
            if start == "other" or not deck.OP_UNFOUND.search(log) or deck.OP_OPTIONS not in text:
                break
            (folder / f"{name}_first_start.log").write_text(log)
            print(f"progress: {name}: operating point unfound, run again with gmin stepping from the start",
                  flush=True)
            text = deck.other_op_start(text)
        (folder / f"{name}.log").write_text(log)
        bad = [match.group(0).strip() for match in failed.finditer(log) if "osdi" not in match.group(0).lower()]
        missing = [wave for wave in waves if not (folder / wave).exists()]
        if result.returncode != 0 or bad or missing:
            reason = "; ".join(bad[:3]) or (f"{', '.join(missing)} not written" if missing else "")
            raise BlockError(f"ngspice run {name} failed (exit {result.returncode}): {reason}")
        return [measure.read_wrdata(folder / wave, names) for wave, names in waves.items()]

    def includes(self, title):
        return [f"* {title}", f".include {self.header}", f".include {self.netlist}", ""]

    def loop_text(self, saved, supply=None, loads=(), **settings):
        """A deck of deck.loop_deck with its own saved vectors, and optionally its own supply and extra loads."""
        kinds = {block: "tx" for block in deck.BLOCKS}
        # the pump is off or left out in every one of these decks, so its code only has to fit the bus
        settings.setdefault("trim", NOMINAL_TRIM)
        text = deck.loop_deck(self.header, self.netlist, kinds, vdd=self.vdd, step=LOOP_STEP, **settings)
        text = replace_once(text, "save " + " ".join(deck.SAVED), "save " + " ".join(saved))
        if not settings.get("piped"):
            text = replace_once(text, "wrdata waves.txt " + " ".join(deck.SAVED), "wrdata waves.txt " + " ".join(saved))
        if supply:
            text = replace_once(text, f"Vsupply vdd 0 {self.vdd}", supply)
        if loads:
            text = replace_once(text, "\n.option method=trap", "\n" + "\n".join(loads) + "\n.option method=trap")
        return text

    def band_sources(self, codes):
        return bit_steps("b", codes, 6, self.vdd, 10e-12)

    @named("ring table")
    def ring_table(self, codes=RING_CODES, vtunes=RING_VTUNE):
        def dwell(code):
            return WINDOW_PERIODS * (CEILING_S[0] + (CEILING_S[1] - CEILING_S[0]) * code / 63)

        band_levels, tune_levels, windows, t = band_tune_levels(codes, vtunes, SWEEP_START_S, BAND_SETTLE_S,
                                                                TUNE_SETTLE_S, dwell, EDGE_GUARD_S)
        tune = "Vtune vtune 0 " + pwl(steps(tune_levels, 20e-12))
        text = self.loop_text(["v(n1)"], band=0, band_source=self.band_sources(band_levels), vtune=vtunes[0],
                              ref_delay=t, stop=t, pump_enable=False, tune_source=tune, reduced=True)
        (time, columns), = self.run("ring_table", text, {"waves.txt": ["v(n1)"]})
        edges = measure.mid_edges(time, columns["v(n1)"], "rise")
        table = window_frequencies(edges, windows).reshape(len(codes), len(vtunes))
        return check_ring_table(codes, vtunes, table)

    @named("supply pushing")
    def supply_pushing(self, band, vtune):
        """Slope of the ring frequency against the supply at the corner's supply, from three settled levels."""
        levels = push_levels(self.vdd)
        return slope_at(levels, self.supply_sweep(band, vtune, levels), self.vdd)

    @named("stepped supply pushing")
    def supply_step_pushing(self, band, vtune):
        vdd, step = self.vdd, PUSH_STEP_V
        supplies = (vdd, vdd - step, vdd + step)
        start = PUSH_START_S
        levels = [(start + i * PUSH_SEGMENT_S, level) for i, level in enumerate(supplies)]
        points = steps(levels, 20e-12)
        stop = start + len(supplies) * PUSH_SEGMENT_S
        windows = [(t + PUSH_SETTLE_S, t + PUSH_SEGMENT_S - EDGE_GUARD_S) for t, _ in levels]
        text = self.loop_text(["v(n1)"], supply="Vsupply vdd 0 " + pwl(points), band=band, vtune=vtune,
                              ref_delay=stop, stop=stop, pump_enable=False, tune_source=f"Vtune vtune 0 {vtune}",
                              reduced=True)
        (time, columns), = self.run("supply_step_pushing", text, {"waves.txt": ["v(n1)"]})
        edges = measure.mid_edges(time, columns["v(n1)"], "rise")
        slope, _ = pushing(edges, windows, supplies)
        return slope

    @named("supply sweep")
    def supply_sweep(self, band, vtune, levels):
        """Ring frequency at each supply level, each level a run of its own from its operating point."""
        names = [f"supply_{round(level * 1e3)}mv" for level in levels]
        if len(set(names)) != len(names):
            raise BlockError(f"the supply levels {list(levels)} repeat to the millivolt")
        start, stop = SETTLED_PUSH_S
        frequencies = []
        for name, level in zip(names, levels):
            text = self.loop_text(["v(n1)"], supply=f"Vsupply vdd 0 {level:.6f}", band=band, vtune=vtune,
                                  ref_delay=stop, stop=stop, pump_enable=False,
                                  tune_source=f"Vtune vtune 0 {vtune}", reduced=True)
            (time, columns), = self.run(name, text, {"waves.txt": ["v(n1)"]})
            edges = measure.mid_edges(time, columns["v(n1)"], "rise")
            frequencies.append(window_frequencies(edges, [(start, stop - EDGE_GUARD_S)])[0])
        return np.array(frequencies)

    @named("rail pushing")
    def rail_pushing(self, band, vtune):
        """Ring frequency against its rail, the rail stepped by a source between the bias block's output and
        the ring, so the regulator holds its own node."""
        step = PUSH_STEP_V
        offsets = (0.0, -step, step)
        start = PUSH_START_S
        levels = [(start + i * PUSH_SEGMENT_S, level) for i, level in enumerate(offsets)]
        stop = start + len(offsets) * PUSH_SEGMENT_S
        windows = [(t + PUSH_SETTLE_S, t + PUSH_SEGMENT_S - EDGE_GUARD_S) for t, _ in levels]
        text = self.loop_text(["v(n1)"], band=band, vtune=vtune, ref_delay=stop, stop=stop, pump_enable=False,
                              tune_source=f"Vtune vtune 0 {vtune}", reduced=True,
                              loads=["Vrail_step ring_rail vring " + pwl(steps(levels, 20e-12))])
        ring = deck.INSTANCES["ring"].format(cell="ring")
        text = replace_once(text, ring, ring.replace(" vring ", " ring_rail "))
        (time, columns), = self.run("rail_pushing", text, {"waves.txt": ["v(n1)"]})
        edges = measure.mid_edges(time, columns["v(n1)"], "rise")
        slope, _ = pushing(edges, windows, offsets)
        return slope

    @named("detector sweep")
    def detector_sweep(self, band, vtune, ring_hz, period=DETECTOR_PERIOD_S, points=DETECTOR_POINTS, name=None):
        """Whole loop with the pump off and vtune held, in one run that pauses after each walk. The coarse walk
        steps the reference by 1/points of a ring period on a whole number of them, so that the samples walk
        once over the ring cycle, and the near walk then puts four reference edges around the lock point."""
        name = name or f"detector_{round(ring_hz / 1e8)}"
        start = DETECTOR_START_S
        reference = walk_period(period, 1 / ring_hz, points)
        # a bound that the run never reaches, since it ends at the pause after its last walk
        bound = start + (DETECTOR_SKIP + 2 * points + 2 * len(DETECTOR_NEAR) + 4) * (period + 1 / ring_hz)
        text = self.loop_text(DETECTOR_SAVED, band=band, vtune=vtune, ref_delay=start, stop=bound,
                              pump_enable=False, tune_source=f"Vtune vtune 0 {vtune}", period=reference, piped=True)

        def drive(run):
            ramp = start + (DETECTOR_SKIP + points - 1) * reference
            pause = ramp + 0.6 * reference
            run.run_until(pause, LOOP_STEP, bound)
            frequency, edges, phases, values = self.detector_record(run, 0.0, DETECTOR_SKIP)
            walked = 0.0
            # A ring 0.1% off the table's frequency already walks the samples off one cycle, so a walk that
            # leaves a gap is walked once more, planned on the frequency that this run goes at.
            try:
                coarse = detector_table(phases, values, points)
            except BlockError:
                if abs(frequency / ring_hz - 1) < 1e-5:
                    raise
                again = walk_period(period, 1 / frequency, points)
                walked = pause
                self.move_reference(run, ramp + again, again)
                ramp += points * again
                pause = ramp + 0.6 * again
                run.run_until(pause, LOOP_STEP, bound)
                frequency, edges, phases, values = self.detector_record(run, walked, 0)
                coarse = detector_table(phases, values, points)
            lock = lock_estimate(*coarse)

            targets = [lock + offset for offset in DETECTOR_NEAR]
            first, spacing = near_reference(edges, ramp + period + REFERENCE_EDGE_S / 2, period, targets)
            self.move_reference(run, first, spacing)
            near_from = pause
            pause = first + (len(targets) - 0.4) * spacing
            run.run_until(pause, LOOP_STEP, bound)
            _, _, near_phases, near_values = self.detector_record(run, near_from, 0)
            self.detector_notes[name] = {"lock_estimate": lock, "targets": targets, "near": list(near_phases),
                                         "walked_again_from": walked}
            table = detector_table(*combine_near(phases, values, near_phases, near_values), points)
            return (frequency, *table)

        return self.run_piped(name, text, drive)

    def move_reference(self, run, first, period):
        """Reference pulses from the rising ramp at first, period apart."""
        run.command(f"alter @vrefsrc[pulse] = [ 0 {self.vdd} {first:.9e} 30p 30p {period / 2 - 30e-12:.9e} "
                    f"{period:.9e} ]")

    def detector_record(self, run, after, skip):
        """Detector points of the reference edges after the given time, from the record so far."""
        (run.folder / "waves.txt").unlink(missing_ok=True)
        run.command("wrdata waves.txt " + " ".join(DETECTOR_SAVED))
        time, columns = measure.read_wrdata(run.folder / "waves.txt", DETECTOR_SAVED)
        late = time >= after
        held = columns["v(vs)"] - columns["v(vref)"]
        return detector_points(time[late], columns["v(ref)"][late], columns["v(n1)"][late], columns["v(pulse)"][late],
                               held[late], self.vdd, skip)

    def run_piped(self, name, text, drive):
        """Run one deck through ngspice's pipe in its own folder; drive(run) pauses and resumes it and returns
        the results. An unfound operating point runs the deck once more from the other start, as run does."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(OSDI.format(os.environ.get("PDK_ROOT", "/opt/pdk")))
        self.cpu[name] = 0.0
        for start in ("first", "other"):
            try:
                run = piperun.PipeRun(folder, name, text)
            except piperun.PipeError as error:
                raise BlockError(str(error)) from error
            failure = None
            try:
                return drive(run)
            except piperun.PipeError as error:
                failure = error
            finally:
                run.close()
                self.cpu[name] += run.cpu_s
            log = "".join(run.log)
            if start == "other" or not deck.OP_UNFOUND.search(log) or deck.OP_OPTIONS not in text:
                raise BlockError(f"ngspice run {name} failed: {failure}")
            (folder / f"{name}.log").rename(folder / f"{name}_first_start.log")
            print(f"progress: {name}: operating point unfound, run again with gmin stepping from the start",
                  flush=True)
            text = deck.other_op_start(text)

    @named("reference timing")
    def reference_timing(self, period=4e-9, cycles=2):
        vdd = self.vdd
        stop = 1e-9 + cycles * period + 0.2e-9
        lines = self.includes("refbuf with the sampler, pump and logic loads")
        lines += [f"Vsupply vdd 0 {vdd}",
                  f"Vrefsrc refsrc 0 PULSE(0 {vdd} 1n 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
                  "Rrefsrc refsrc ref 50",
                  *refbuf_loads(vdd, NOMINAL_TRIM),
                  "",
                  *deck.OP_OPTIONS.splitlines(),
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                  "save v(ref) v(samp) v(pulse) v(refclk)",
                  f"tran 2p {stop:.6e} 0 2p",
                  "wrdata waves.txt v(ref) v(samp) v(pulse) v(refclk)",
                  ".endc", ".end", ""]
        saved = ["v(ref)", "v(samp)", "v(pulse)", "v(refclk)"]
        (time, columns), = self.run("reference_timing", "\n".join(lines), {"waves.txt": saved})
        level = vdd / 2
        rises = measure.crossings(time, columns["v(ref)"], level, "rise")
        falls = measure.crossings(time, columns["v(ref)"], level, "fall")
        if rises.size < cycles or falls.size < cycles:
            raise BlockError(f"{rises.size} rising and {falls.size} falling reference edges, needs {cycles} of each")
        rises, falls = rises[rises < time[-1] - period / 2], falls[falls < time[-1] - period / 2]

        def delay(node, edge, reference, earliest, latest, label):
            found = measure.crossings(time, columns[node], level, edge)
            return steady_delay(edge_delays(reference, found, earliest, latest), 1e-12, label)

        return {"t_sample_s": delay("v(samp)", "fall", rises, 0, 1e-9, "t_sample_s"),
                "t_pulse_on_s": delay("v(pulse)", "rise", rises, 0, 2e-9, "t_pulse_on_s"),
                "t_pulse_off_s": delay("v(pulse)", "fall", falls, -1e-9, 1e-9, "t_pulse_off_s"),
                "t_refclk_s": delay("v(refclk)", "rise", rises, 0, 1e-9, "t_refclk_s")}

    @named("stage delays")
    def stage_delays(self, band, vtune, ring_hz):
        stop = STAGE_SETTLE_S + STAGE_CYCLES / ring_hz
        saved = ["v(n1)", "v(xprescaler.clock)", "v(s0)", "v(s1)", "v(s2)", "v(s3)"]
        loads = ["* capture flip-flop inputs of the logic"] + [f"Cs{k} s{k} 0 1f" for k in range(4)]
        text = self.loop_text(saved, loads=loads, band=band, vtune=vtune, ref_delay=stop, stop=stop,
                              pump_enable=False, tune_source=f"Vtune vtune 0 {vtune}", reduced=True)
        (time, columns), = self.run("stage_delays", text, {"waves.txt": saved})
        ring = measure.mid_edges(time, columns["v(n1)"], "rise")
        clock = measure.mid_edges(time, columns["v(xprescaler.clock)"], "rise")
        stages = [(measure.crossings(time, columns[f"v(s{k})"], self.vdd / 2, "rise"),
                   measure.crossings(time, columns[f"v(s{k})"], self.vdd / 2, "fall")) for k in range(4)]
        return stage_delays(ring, clock, stages, STAGE_SETTLE_S)

    @named("pump table")
    def pump_table(self, codes=PUMP_CODES, vin=PUMP_VIN_V):
        vdd = self.vdd
        lines = self.includes("pump output current against vs - vref")
        lines += [f"Vsupply vdd 0 {vdd}", "Ibias vdd ibias 5u",
                  "",
                  "* replica of the sampling point",
                  "Nrefn vref vref 0 0 nmos_lvt l=20n nfin=4",
                  "Nrefp vref vref vdd vdd pmos_lvt l=20n nfin=4",
                  "Cref vref 0 {50f*cscale}",
                  "Vdiff vx 0 0",
                  "Evs vs vx vref 0 1",
                  "",
                  "* pulse and enable high, output held mid-range",
                  f"Vpulse pulse 0 {vdd}", f"Vpump_en pump_en 0 {vdd}",
                  *bit_sources("t", 0, TRIM_BITS, vdd),
                  "Vout out 0 0.325",
                  "Xpump vs vref pulse pump_en " + " ".join(f"t{k}" for k in range(TRIM_BITS)) + " ibias out vdd 0 pump",
                  *[f"Cw_{net} {net} 0 {{cwire*wscale}}" for net in ("vs", "vref", "pulse", "ibias", "out")],
                  "",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
        step = (vin[-1] - vin[0]) / (len(vin) - 1)
        waves = {}
        for code in codes:
            for k in range(TRIM_BITS):
                lines.append(f"alter Vt{k} dc = {vdd if code >> k & 1 else 0}")
            lines += [f"dc Vdiff {vin[0]} {vin[-1]} {step:.6g}", f"wrdata pump_{code}.txt i(vout)"]
            waves[f"pump_{code}.txt"] = ["i(vout)"]
        lines += [".endc", ".end", ""]
        results = self.run("pump_table", "\n".join(lines), waves)
        rows = []
        for code, (sweep, columns) in zip(codes, results):
            if sweep.size != len(vin) or np.max(np.abs(sweep - np.array(vin))) > 1e-9:
                raise BlockError(f"the sweep at code {code} ran over {sweep.size} points, not the {len(vin)} asked for")
            # current into the held output node raises vtune
            rows.append(columns["i(vout)"])
        return check_pump(codes, vin, np.array(rows))

    def filter_lines(self):
        return ["Xlpf vtune vc1 force vforce vdd 0 lpf",
                *[f"Cw_{net} {net} 0 {{cwire*wscale}}" for net in ("vtune", "vc1", "vforce", "force")]]

    @named("filter step")
    def filter_step(self):
        start = 1e-9
        lines = self.includes("filter step response, force off")
        lines += [f"Vsupply vdd 0 {self.vdd}", "Vforce force 0 0", "Vdac vforce 0 0",
                  f"Istep 0 vtune PULSE(0 {FILTER_CURRENT_A} {start} 10p 10p 1 2)",
                  *self.filter_lines(),
                  f".ic v(vtune)={FILTER_START_V} v(vc1)={FILTER_START_V}",
                  "",
                  *deck.OP_OPTIONS.splitlines(),
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                  "save v(vtune)",
                  f"tran 2p {FILTER_STOP_S:.6e} 0 5p",
                  "wrdata waves.txt v(vtune)",
                  ".endc", ".end", ""]
        (time, columns), = self.run("filter_step", "\n".join(lines), {"waves.txt": ["v(vtune)"]})
        return filter_from_step(time, columns["v(vtune)"], FILTER_CURRENT_A, start + 5e-12)

    def bias_lines(self, codes, force_at):
        vdd = self.vdd
        return [f"Vsupply vdd 0 {vdd}", f"Ven en 0 {vdd}",
                "Vforce force 0 " + pwl(force_rise(force_at, vdd)),
                *bit_steps("f", codes, DAC_BITS, vdd, DAC_EDGE_S, DAC_EDGE_PARTS),
                "Xbias en vstab vring vref ibias " + " ".join(f"f{k}" for k in range(DAC_BITS)) + " force vforce vdd 0 bias",
                "",
                "* pump bias input and the ring's rail",
                "Nload_ibias ibias ibias 0 0 nmos_lvt l=20n nfin=8",
                f"Iload_vring vring 0 {RAIL_LOAD_A:g}",
                *[f"Cw_{net} {net} 0 {{cwire*wscale}}" for net in ("en", "vstab", "vring", "vref", "ibias")],
                "",
                *self.filter_lines()]

    @named("force settling")
    def force_settling(self, capacitance, codes=FORCE_CODES):
        force_at = 2e-9
        levels = [(0.0, codes[0])] + [(force_at + i * FORCE_DWELL_S, code) for i, code in enumerate(codes) if i]
        stop = force_at + len(codes) * FORCE_DWELL_S
        lines = self.includes("force path settling from the force DAC into the filter")
        lines += self.bias_lines(levels, force_at)
        lines += [f".ic v(vtune)={FORCE_START_V} v(vc1)={FORCE_START_V}", "",
                  *deck.OP_OPTIONS.splitlines(),
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                  "save v(vc1) v(vforce)",
                  f"tran 5p {stop:.6e} 0 50p",
                  "wrdata waves.txt v(vc1) v(vforce)",
                  ".endc", ".end", ""]
        (time, columns), = self.run("force_settling", "\n".join(lines), {"waves.txt": ["v(vc1)", "v(vforce)"]})
        resistances = []
        for i in range(len(codes)):
            begin = force_at + i * FORCE_DWELL_S + 0.2e-9
            stop = force_at + (i + 1) * FORCE_DWELL_S - 0.2e-9
            tau, _ = settling_time_constant(time, columns["v(vc1)"], begin, stop)
            resistances.append(tau / capacitance)
        return max(resistances), resistances

    def filter_force_dac(self):
        """The filter's step, then the force path's settling into that filter, then the force DAC's codes."""
        r_filter, c1, c2 = self.filter_step()
        r_force, forced = self.force_settling(c1 + c2)
        return r_filter, c1, c2, r_force, forced, self.dac_table()

    @named("force DAC")
    def dac_table(self, codes=DAC_CODES):
        force_at = 2e-9
        levels = [(0.0, codes[0])] + [(force_at + i * DAC_DWELL_S, code) for i, code in enumerate(codes) if i]
        stop = force_at + len(codes) * DAC_DWELL_S
        # each window ends before the edges of the next code
        windows = [(force_at + i * DAC_DWELL_S, force_at + (i + 1) * DAC_DWELL_S - 0.2e-9) for i in range(len(codes))]
        lines = self.includes("force DAC codes with the filter forced")
        lines += self.bias_lines(levels, force_at)
        # the filter starts at the DAC's nominal bottom, so that no step is larger than 64 codes
        lines += [".ic v(vtune)=0.1 v(vc1)=0.1", "",
                  *deck.OP_OPTIONS.splitlines(),
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                  "save v(vforce)",
                  f"tran 5p {stop:.6e} 0 100p",
                  "wrdata waves.txt v(vforce)",
                  ".endc", ".end", ""]
        (time, columns), = self.run("dac_table", "\n".join(lines), {"waves.txt": ["v(vforce)"]})
        levels = settled_levels(time, columns["v(vforce)"], windows)
        if np.any(np.diff(levels) <= 0):
            raise BlockError(f"the force DAC is not monotonic: {np.round(levels, 4)} V")
        return levels


def measure_all(folder, header, netlist, vdd, corner, temp, cpu=None, notes=None, detector_hz=DETECTOR_HZ):
    """Every model parameter of the corner, with the total CPU seconds of the block runs. cpu, if given,
    receives the CPU seconds of each run, and notes the operating points and side figures."""
    blocks = Blocks(folder, header, netlist, vdd)
    notes = {} if notes is None else notes

    # the ring table first, beside the runs that do not need it; then the runs at its tune points side by side
    table, timing, pump, (r_filter, c1, c2, r_force, forced, dac) = workers.call_methods(
        blocks, [("ring_table", ()), ("reference_timing", ()), ("pump_table", ()), ("filter_force_dac", ())],
        merged=("cpu", "detector_notes"))
    calls = []
    band, vtune = tune_point(RING_CODES, RING_VTUNE, table, PUSH_HZ)
    notes["push_point"] = (band, vtune)
    calls.append(("supply_pushing", (band, vtune)))
    for target in detector_hz:
        band, vtune = tune_point(RING_CODES, RING_VTUNE, table, target)
        notes[f"detector_point_{round(target / 1e9)}"] = (band, vtune)
        calls.append(("detector_sweep", (band, vtune, target)))
    band, vtune = tune_point(RING_CODES, RING_VTUNE, table, STAGE_HZ)
    notes["stage_point"] = (band, vtune)
    calls.append(("stage_delays", (band, vtune, STAGE_HZ)))
    kpush, *sweeps, stages = workers.call_methods(blocks, calls, merged=("cpu", "detector_notes"))

    frequencies = np.array([sweep[0] for sweep in sweeps])
    if np.any(np.diff(frequencies) <= 0):
        raise BlockError(f"the detector sweeps ran at {np.round(frequencies / 1e9, 4)} GHz, not in rising order")
    phases, held = common_phases(sweeps)
    notes["r_force_each_ohm"] = forced

    parameter_set = params.ParameterSet(
        corner=corner, vdd_v=vdd, temp_c=temp, **timing,
        **{f"t_stage{k}_s": stages[k] for k in range(4)},
        r_filter_ohm=r_filter, c1_f=c1, c2_f=c2, r_force_ohm=r_force, kpush_hz_per_v=kpush,
        ring_codes=RING_CODES, ring_vtune=RING_VTUNE, ring_freq_hz=table,
        held_freq_hz=frequencies, held_phase=phases, held_v=held,
        pump_codes=PUMP_CODES, pump_vin_v=PUMP_VIN_V, pump_i_a=pump,
        dac_codes=DAC_CODES, dac_v=dac)
    notes["detector"] = blocks.detector_notes
    if cpu is not None:
        cpu.update(blocks.cpu)
    return parameter_set, sum(blocks.cpu.values())


def common_phases(sweeps):
    """The sweeps on one phase axis: the union of their phases, each sweep interpolated onto it with wrap."""
    axis = np.unique(np.concatenate([sweep[1] for sweep in sweeps]))
    keep = [axis[0]]
    for u in axis[1:]:
        if u - keep[-1] > 1e-4:
            keep.append(u)
    axis = np.array(keep)
    rows = []
    for _, phases, held in sweeps:
        points = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
        values = np.concatenate([held[-1:], held, held[:1]])
        rows.append(np.interp(axis, points, values))
    return axis, np.array(rows)


def figures(parameter_set, trim=NOMINAL_TRIM, n=NOMINAL_N):
    """Figures of a parameter set for the record, with the loop at 8 GHz."""
    ps = parameter_set
    result = {"f_low_ghz": ps.ring_frequency(int(ps.ring_codes[0]), MID_VTUNE) / 1e9,
              "f_high_ghz": ps.ring_frequency(int(ps.ring_codes[-1]), MID_VTUNE) / 1e9}
    band, vtune = tune_point(ps.ring_codes, ps.ring_vtune, ps.ring_freq_hz, STAGE_HZ)
    loop = loopgain.closed_loop(ps, band, vtune, trim, n)
    result.update({"band_8g": band, "vtune_8g_v": vtune,
                   "kvco_8g_ghz_per_v": loop.parameters.kvco_hz_per_v / 1e9})
    for frequency in ps.held_freq_hz:
        phase, slope = loopgain.lock_point(ps, frequency)
        label = f"{frequency / 1e9:.0f}g"
        result[f"kpd_{label}_v_per_rad"] = slope / (2 * math.pi)
        result[f"lock_phase_{label}"] = phase
    result.update({f"gm_{trim}_us": loop.parameters.gm_a_per_v * 1e6,
                   "r_filter_kohm": ps.r_filter_ohm / 1e3, "c1_pf": ps.c1_f * 1e12, "c2_ff": ps.c2_f * 1e15,
                   "r_force_ohm": ps.r_force_ohm, "dac_low_v": ps.dac_voltage(0), "dac_high_v": ps.dac_voltage(511),
                   "t_sample_ps": ps.t_sample_s * 1e12, "t_pulse_on_ps": ps.t_pulse_on_s * 1e12,
                   "t_pulse_off_ps": ps.t_pulse_off_s * 1e12, "t_refclk_ps": ps.t_refclk_s * 1e12})
    result.update({f"t_stage{k}_ps": getattr(ps, f"t_stage{k}_s") * 1e12 for k in range(4)})
    result.update({"kpush_mhz_per_mv": ps.kpush_hz_per_v / 1e9,
                   "bw_8g_mhz": loop.bandwidth_hz / 1e6, "peaking_8g_db": loop.peaking_db,
                   "crossover_8g_mhz": loop.crossover_hz / 1e6, "phase_margin_8g_deg": loop.phase_margin_deg})
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", help="parameter file to write (default: params.txt in the run folder)")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = {}
    parameter_set, total = measure_all(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                                       os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), cpu)
    params.write(args.output or folder / "params.txt", parameter_set)
    for name, value in figures(parameter_set).items():
        print(f"{name} = {value:.6g}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_blocks_s = {total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, params.ParamsError, loopgain.LoopError) as error:
        print(f"block measurements failed: {error}", file=sys.stderr)
        sys.exit(1)
