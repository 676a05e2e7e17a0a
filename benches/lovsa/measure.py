"""Waveform measurements of the closed loop: edge times, phase error, count, spur and power."""

import math
import re

import numpy as np

# log lines that fail an ngspice run. The kit's devices report singular nodes while gmin stepping even where
# source stepping or the transient operating point then finds the solution, so those warnings and a failed
# stepping alone do not fail a run, while a failed solution does
RUN_FAILED = re.compile(r"(?im)^.*(error|aborted|timestep too small|no convergence|cannot|solution failed|"
                        r"op failed).*$")


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, i] for i, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)} (has {', '.join(header)})")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: columns[name.lower()] for name in names}


def crossings(time, value, level, edge):
    """Times at which value crosses level upwards (edge 'rise') or downwards ('fall'), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("a waveform needs two or more points and one time for each value")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mid_edges(time, value, edge):
    """Crossings of the level halfway between the extremes of the waveform's second half."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    late = value[time > (time[0] + time[-1]) / 2]
    if late.size < 2:
        raise MeasurementError("the waveform has no second half to take its levels from")
    return crossings(time, value, (np.max(late) + np.min(late)) / 2, edge)


def frequency(edges, start, stop, least=4):
    """Mean frequency of the edges between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise MeasurementError(f"{inside.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def phase_errors(reference_edges, ring_edges):
    """For each reference edge, the signed time from it to the nearest ring edge (positive: ring edge later)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if reference_edges.size == 0 or ring_edges.size < 2:
        raise MeasurementError("phase error needs reference edges and two or more ring edges")
    inside = (reference_edges >= ring_edges[0]) & (reference_edges <= ring_edges[-1])
    reference_edges = reference_edges[inside]
    if reference_edges.size == 0:
        raise MeasurementError("no reference edge falls inside the ring's edges")
    after = np.clip(np.searchsorted(ring_edges, reference_edges), 1, ring_edges.size - 1)
    later = ring_edges[after] - reference_edges
    earlier = ring_edges[after - 1] - reference_edges
    return reference_edges, np.where(np.abs(earlier) < np.abs(later), earlier, later)


def settled_error(errors, settled, final=4):
    """Lock point, taken as the mean of the last `final` errors, and the largest deviation from it over the
    last `settled` errors. Taking the lock point at the end of the run, not the mean of the settled part,
    keeps a slow drift from hiding half of itself."""
    errors = np.asarray(errors, dtype=float)
    if final < 1 or settled < final or errors.size < settled:
        raise MeasurementError(f"{errors.size} phase errors, fewer than the {settled} of the settled part")
    tail = errors[-settled:]
    offset = float(np.mean(tail[-final:]))
    return offset, float(np.max(np.abs(tail - offset)))


def equilibrium(errors, integrator):
    """Phase error at which the filter's integrating node would stop moving, from a straight-line fit of its
    change from each reference edge to the next against the error at the first. On the slow tail of a
    type-II loop the pump's mean current, and with it that change, is proportional to the distance from
    the equilibrium. A late ring edge (positive error) must raise the node, so the fit's slope must be positive."""
    errors = np.asarray(errors, dtype=float)
    integrator = np.asarray(integrator, dtype=float)
    if errors.shape != integrator.shape or errors.ndim != 1 or errors.size < 4:
        raise MeasurementError("an equilibrium needs four or more edges, each with an error and a node voltage")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(integrator))):
        raise MeasurementError("an error or a node voltage is not finite")
    if np.ptp(errors[:-1]) == 0:
        raise MeasurementError("the errors do not move, so no equilibrium can be fitted")
    slope, intercept = np.polyfit(errors[:-1], np.diff(integrator), 1)
    if slope <= 0:
        raise MeasurementError(f"the integrating node falls as the ring edge comes later ({slope * 1e-6:.3g} uV/ps)")
    return float(-intercept / slope), float(slope)


def settling_time(times, errors, offset, bound):
    """Time of the first reference edge after which every error stays within bound of the offset."""
    times = np.asarray(times, dtype=float)
    outside = np.nonzero(np.abs(np.asarray(errors, dtype=float) - offset) > bound)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= times.size:
        raise MeasurementError("the phase error is still outside its bound at the last reference edge")
    return float(times[outside[-1] + 1])


TAIL_TIME_CONSTANTS_S = np.geomspace(10e-9, 10e-6, 121)


def tail_baseline(times, errors, later):
    """The curve a + b exp(-(t - t0) / tau) that lies nearest the errors in least squares, with tau taken
    from a grid of 10 ns to 10 us (the longest is a straight line to within its length's curvature) and t0
    the last time, evaluated at the times given and at the later times."""
    times, errors, later = (np.asarray(value, dtype=float) for value in (times, errors, later))
    best = None
    for tau in TAIL_TIME_CONSTANTS_S:
        basis = np.column_stack([np.ones(times.size), np.exp(-(times - times[-1]) / tau)])
        coefficients, _, _, _ = np.linalg.lstsq(basis, errors, rcond=None)
        residual = float(np.sum((basis @ coefficients - errors) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    _, tau, (a, b) = best
    return a + b * np.exp(-(times - times[-1]) / tau), a + b * np.exp(-(later - times[-1]) / tau)


def step_response(times, errors, step_time, step, before=3, after=15, curved=False):
    """Phase error after a reference phase step, as a share of the step. A reference moved late by step lowers
    the error (ring edge less reference edge) by step at once, so the response starts at 1 and the loop pulls
    it back to 0. The response is taken about a baseline fitted to the `before` edges ahead of the step and
    carried on over the edges after it: a straight line, or with curved, the settling tail of a type-II loop,
    an exponential towards a constant (tail_baseline). Returns the response at the first `after` edges from
    step_time on, and the spread of the errors ahead of the step about the baseline."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasurementError("a step response needs one finite error for each reference edge")
    if not math.isfinite(step) or step == 0 or before < 1 or after < 2 or (curved and before < 4):
        raise MeasurementError(f"a step of {step} with {before} edges before and {after} after cannot be judged")
    index = int(np.searchsorted(times, step_time))
    if index < before or index + after > times.size:
        raise MeasurementError(f"the step at {step_time * 1e9:.2f} ns has {index} edges before it and "
                               f"{times.size - index} from it, fewer than {before} and {after}")
    ahead = errors[index - before:index]
    if curved:
        fitted, carried = tail_baseline(times[index - before:index], ahead, times[index:index + after])
        line = np.concatenate([fitted, carried])
    elif before < 3:
        line = np.full(before + after, np.mean(ahead))
    else:
        slope, intercept = np.polyfit(np.arange(before), ahead, 1)
        line = intercept + slope * np.arange(before + after)
    return (line[before:] - errors[index:index + after]) / step, float(np.ptp(ahead - line[:before]))


def response_difference(first, second):
    """Largest difference of two step responses in percent of the step, and the edge at which it lies."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size < 2:
        raise MeasurementError(f"responses of {first.shape} and {second.shape} edges cannot be compared")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError("a step response holds a value that is not finite")
    difference = np.abs(first - second)
    worst = int(np.argmax(difference))
    return float(difference[worst] * 100), worst


def count_error(reference_edges, divider_edges, n, ratio=16):
    """Largest difference between the divider edges in a window of reference cycles and N/ratio edges a cycle.
    Each window spans the fewest cycles in which N times the cycles over the ratio is whole (one cycle at
    N = 32, two at 24, sixteen at 27), and a window starts at every reference edge that leaves it whole."""
    if n < 1 or ratio < 1 or n != int(n) or ratio != int(ratio):
        raise MeasurementError(f"N = {n} and a divide ratio of {ratio} must be whole and positive")
    cycles = ratio // math.gcd(int(n), int(ratio))
    expected = int(n) * cycles // ratio
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < cycles + 1:
        raise MeasurementError(f"a count of {cycles} reference cycles at N = {n} needs {cycles + 1} reference edges, "
                               f"not {reference_edges.size}")
    if np.any(np.diff(reference_edges) <= 0):
        raise MeasurementError("reference edges must rise")
    passed = np.searchsorted(np.asarray(divider_edges, dtype=float), reference_edges)
    counts = passed[cycles:] - passed[:-cycles]
    worst = counts[np.argmax(np.abs(counts - expected))]
    return int(abs(worst - expected)), counts


def settled_run(errors, integrator, cycles, bound):
    """Whether the last `cycles` errors all lie within bound of the phase at which the filter's integrating
    node would stop moving, fitted over the same edges. A slow tail that is still drifting towards that
    point is not settled, however little it moves within the window. Edges whose errors do not move the
    node the way a locked loop does leave the run not yet settled."""
    errors = np.asarray(errors, dtype=float)
    integrator = np.asarray(integrator, dtype=float)
    if bound <= 0 or cycles < 4:
        raise MeasurementError(f"a bound of {bound} over {cycles} cycles cannot be judged")
    if errors.shape != integrator.shape or errors.ndim != 1:
        raise MeasurementError("each edge needs an error and a node voltage")
    if errors.size < cycles:
        return False
    tail, node = errors[-cycles:], integrator[-cycles:]
    if not (np.all(np.isfinite(tail)) and np.all(np.isfinite(node))):
        raise MeasurementError("an error or a node voltage is not finite")
    if np.ptp(tail[:-1]) == 0:
        return False
    slope = np.polyfit(tail[:-1], np.diff(node), 1)[0]
    if slope <= 0:
        return False
    target, _ = equilibrium(tail, node)
    return bool(np.max(np.abs(tail - target)) <= bound)


def spur_dbc(edges, per_reference):
    """Largest sideband at a harmonic of the reference, from the periodic part of the edges' timing error.

    A sinusoidal timing error of peak a on a carrier f0 is phase modulation of peak 2*pi*f0*a, whose
    sidebands lie 20*log10(pi*f0*a) below the carrier."""
    edges = np.asarray(edges, dtype=float)
    cycles = edges.size // per_reference
    if per_reference < 2 or cycles < 2:
        raise MeasurementError("the spur needs two or more reference cycles of edges")
    edges = edges[: cycles * per_reference]
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    error = edges - (intercept + slope * index)
    pattern = error.reshape(cycles, per_reference).mean(axis=0)
    harmonics = np.fft.rfft(pattern) * 2 / per_reference
    if per_reference % 2 == 0:
        harmonics[-1] /= 2
    harmonics = harmonics[1:]
    peak = float(np.max(np.abs(harmonics)))
    if peak == 0:
        return -math.inf
    return 20 * math.log10(math.pi * peak / slope)


def power_mw(time, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop; current flows out of the source's positive node."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    window = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(window) < 2:
        raise MeasurementError("the power window holds fewer than two points")
    mean = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return float(-mean * vdd * 1e3)
