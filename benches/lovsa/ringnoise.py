"""Open-loop phase noise of the ring on transistors, from its impulse sensitivity and its device noise."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lovsa import blocks, measure, params  # noqa: E402
from noise import phase_noise as pn  # noqa: E402

NODES = ("n1", "n2", "n3")
RAIL = "vring"
SAVED = [f"v({node})" for node in (*NODES, RAIL)]

# the probe's period sizes the free run, whose own crossings place the kicks
PROBE_S = 1.6e-9
PROBE_FROM_S = 0.8e-9
SPAN_MARGIN = 1.05
# Every run starts from the operating point, and the kicks begin once the period has settled. At ss and 6 GHz
# the period was 5e-4 short of its final value at 3 ns and 1.3e-4 at 8 ns, and with the rail and its pass gate
# started at their running levels by .ic it was 6.6e-4 and 2.0e-4 short, so the rail is left to the operating point.
SETTLE_S = 3.0e-9
# each stretch of this many periods from SETTLE_S to the last kick must lie within the tolerance of their mean.
# A drift of that share scales the shifts by as much, while the phases are taken on each cycle's own period.
SETTLE_STRETCH_PERIODS = 16
SETTLE_TOLERANCE = 1e-3

KICKS_PER_NODE = 16
# each kick sits in a slot this many periods long, at its target phase, so consecutive kicks lie 2.25 to
# 4.25 periods apart; after a kick the edges settle to within 1% of the shift in one period
SLOT_PERIODS = 3.25
SETTLE_PERIODS = 1.25
EDGE_GUARD_PERIODS = 0.05
KICK_WIDTH_S = 2e-12
# kick charge as a share of the node's q_max. At ss and 8 GHz, kicks of 0.5% and 1% gave Gamma_rms and
# Gamma_dc within 0.3% of each other.
KICK_SHARE = 0.005
# the first two kicks of each node, at its rising crossing and half a period later, are rerun with twice the
# charge
LINEAR_ROUNDS = 2
# time step as a share of the ring period. At ss and 8 GHz with 1% kicks, 64, 128 and 256 steps a period
# gave Gamma_rms within 0.3%, Gamma_dc within 0.5% and L at 1 MHz within 0.02 dB of each other. The
# shift before the first kick comes out exactly zero, because the run without kicks carries the same
# current sources at zero and so takes the same time points.
STEPS_PER_PERIOD = 128
# limits on the doubled kicks' departure from twice the shift, the standard error of the shifts and the
# settling residue, each as a share of the rms shift
LINEAR_LIMIT = 0.03
NOISE_SHARE_LIMIT = 0.01
SETTLE_SHARE_LIMIT = 0.02

BIAS_POINTS = 24
NOISE_START_HZ = 1e4
NOISE_STOP_HZ = 2e10
NOISE_PER_DECADE = 5
# The white density is read at the ring frequency, because the varactors' 10 kohm feeds and the bank switches
# reach the held nodes through their capacitors, so the density rises by about 8% from 60 MHz to 1 GHz and by
# 22% to 10 GHz (ss, 6 GHz). The flicker is the excess over the density's lowest point below the ring
# frequency, and a density that falls towards the ring frequency is not of that form.
WHITE_DIP = 0.02
# flicker below this share of the white density at the first point counts as none
FLICKER_FLOOR = 1e-4
FLICKER_FIT_DECADES = 1.0
EXPONENT_RANGE = (0.5, 2.0)
# noise deck options. KLU breaks .noise. A 1 Gohm shunt on every node gives the prescaler's self-biased
# input and dynamic stages a DC level, without which no held point converged at tt, and source stepping alone
# then finds each point, where gmin stepping reports the kit's internal device nodes singular. The shunts add
# under 1e-6 of the device noise and 0.5 nA to a node.
NOISE_OPTIONS = ".option sparse rshunt=1e9 gminsteps=0 noopiter"

TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class RingNoiseError(ValueError):
    pass


# edges and phase shifts

def node_levels(time, columns, start):
    """Mid level of each ring node over the run from start on."""
    time = np.asarray(time, dtype=float)
    late = time >= start
    if np.count_nonzero(late) < 10:
        raise RingNoiseError(f"the run holds too few points after {start * 1e9:.3f} ns")
    levels = {}
    for node in NODES:
        values = np.asarray(columns[f"v({node})"], dtype=float)[late]
        if np.ptp(values) < 0.1:
            raise RingNoiseError(f"{node} swings only {np.ptp(values) * 1e3:.1f} mV, so the ring does not run")
        levels[node] = (np.max(values) + np.min(values)) / 2
    return levels


def ring_edges(time, columns, levels):
    """Rising and falling crossings of the three nodes, in one sorted list."""
    found = [measure.crossings(time, columns[f"v({node})"], levels[node], edge)
             for node in NODES for edge in ("rise", "fall")]
    return np.sort(np.concatenate(found))


def window_shift(reference, kicked, start, stop, least=4):
    """Mean delay of the kicked run's edges behind the reference run's over start to stop, its standard
    error, and the difference between the window's second and first halves."""
    inside = np.nonzero((reference >= start) & (reference <= stop))[0]
    if inside.size < least:
        raise RingNoiseError(f"{inside.size} edges between {start * 1e9:.4f} and {stop * 1e9:.4f} ns, "
                             f"needs {least}")
    delays = kicked[inside] - reference[inside]
    half = delays.size // 2
    error = float(np.std(delays, ddof=1) / math.sqrt(delays.size))
    return float(np.mean(delays)), error, float(np.mean(delays[half:]) - np.mean(delays[:half]))


def phase_shifts(reference, kicked, kicks, period, start, stop, settle=SETTLE_PERIODS,
                 guard=EDGE_GUARD_PERIODS):
    """Permanent phase shift of each kick in radians, positive where the kick brings the edges earlier.

    Each shift is the change of the mean edge delay from the window before the kick to the window after
    it, which starts settle periods after the kick and ends guard periods before the next one. Returns the
    shifts, their standard errors, the settling residues (second half less first half of each window after
    a kick, in radians) and the delay before the first kick in seconds."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if reference.shape != kicked.shape or reference.ndim != 1:
        raise RingNoiseError(f"{reference.size} reference edges against {kicked.size} kicked edges")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise RingNoiseError("kick times must be one or more, in rising order")
    if not period > 0 or not start < kicks[0] or not kicks[-1] < stop:
        raise RingNoiseError("the kicks must lie inside the measured span, with a positive period")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(kicked) <= 0):
        raise RingNoiseError("edge times must rise")
    span = (reference >= start) & (reference <= stop)
    if np.count_nonzero(span) < 2:
        raise RingNoiseError("fewer than two edges lie in the measured span")
    spacing = float(np.min(np.diff(reference[span])))
    moved = float(np.max(np.abs(kicked - reference)[span]))
    if moved > spacing / 2:
        raise RingNoiseError(f"an edge moved by {moved * 1e12:.2f} ps, more than half the edge spacing, so the "
                             f"edges cannot be paired")
    ends = np.append(kicks[1:], stop)
    before, before_error, _ = window_shift(reference, kicked, start, kicks[0] - guard * period)
    first = before
    shifts, errors, residues = [], [], []
    for kick, end in zip(kicks, ends):
        delay, error, residue = window_shift(reference, kicked, kick + settle * period, end - guard * period)
        shifts.append(-2 * math.pi * (delay - before) / period)
        errors.append(2 * math.pi * math.hypot(error, before_error) / period)
        residues.append(-2 * math.pi * residue / period)
        before, before_error = delay, error
    return np.array(shifts), np.array(errors), np.array(residues), first


def node_phases(times, rises, period=None):
    """Phase in cycles of each time (a kick's centre or a bias point) after the node's last rising crossing
    before it. The crossing after a kick has moved with the kick, so the phase is taken on the given period,
    or without one on the cycle before that crossing, and a time more than a period after the last crossing
    has no phase."""
    times = np.asarray(times, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 2 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise RingNoiseError("a node needs two or more finite rising crossings in rising order")
    if period is not None and not period > 0:
        raise RingNoiseError(f"a period of {period} s gives no phase")
    if not np.all(np.isfinite(times)):
        raise RingNoiseError("a time to take the phase of is not finite")
    before = np.searchsorted(rises, times, side="right") - 1
    if np.any(before < 0):
        raise RingNoiseError("a time lies before the node's first rising crossing")
    if period is None:
        if np.any(before < 1):
            raise RingNoiseError("a time lies in the node's first cycle, which has no cycle before it")
        period = rises[before] - rises[before - 1]
    phases = (times - rises[before]) / period
    if np.any(phases >= 1.05):
        raise RingNoiseError("a time lies more than a period after the node's last rising crossing before it")
    return phases % 1.0


def periodic_samples(phases, values, grid, widest=None):
    """Samples taken at phases (cycles) carried onto the grid phases by a periodic cubic spline."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or phases.size < 4:
        raise RingNoiseError("a periodic curve needs four or more samples, one value for each phase")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise RingNoiseError("a sample is not finite")
    phases = phases % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    gaps = np.diff(np.append(phases, phases[0] + 1))
    if np.min(gaps) <= 0:
        raise RingNoiseError("two samples share a phase")
    if widest is not None and np.max(gaps) > widest:
        raise RingNoiseError(f"the samples leave a gap of {np.max(gaps):.3f} of a cycle, more than {widest:.3f}")
    spline = interpolate.CubicSpline(np.append(phases, phases[0] + 1), np.append(values, values[0]),
                                     bc_type="periodic")
    return spline((np.asarray(grid, dtype=float) - phases[0]) % 1.0 + phases[0])


def isf_moments(phases, isf):
    """Gamma_rms and Gamma_dc of ISF samples over the cycle, resampled onto as many equally spaced phases."""
    grid = np.arange(np.asarray(phases).size) / np.asarray(phases).size
    uniform = periodic_samples(phases, isf, grid, widest=2.0 / grid.size)
    return float(np.sqrt(np.mean(uniform ** 2))), float(np.mean(uniform))


# charge swing

def charge_swing(time, voltage, start, period, bias_phases, capacitance):
    """q_max as half the charge that the node's capacitance takes over one cycle from start, with the
    capacitance given at bias phases of that cycle, and the node's swing."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if np.any(capacitance <= 0) or not np.all(np.isfinite(capacitance)):
        raise RingNoiseError("a node capacitance is not positive and finite")
    if time[0] > start or time[-1] < start + period:
        raise RingNoiseError("the waveform does not cover the cycle of the bias points")
    inside = (time > start) & (time < start + period)
    t = np.concatenate([[start], time[inside], [start + period]])
    v = np.interp(t, time, voltage)
    middle = (t[1:] + t[:-1]) / 2
    c = periodic_samples(bias_phases, capacitance, (middle - start) / period)
    charge = 0.5 * float(np.sum(c * np.abs(np.diff(v))))
    swing = float(np.ptp(v))
    if swing <= 0:
        raise RingNoiseError("the node does not move over the cycle")
    return charge, swing


# device noise

def split_flicker(frequencies, densities, white_hz, floor=FLICKER_FLOOR, decades=FLICKER_FIT_DECADES):
    """White density at white_hz and flicker density at the first frequency, for each bias point, and the
    flicker exponent. densities holds one row of current densities (A^2/Hz) for each bias point. The flicker
    is the excess over each row's lowest density below white_hz. A flicker below floor times the white
    density is returned as none, with a zero exponent."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 3 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise RingNoiseError("noise frequencies must be three or more, positive and rising")
    if densities.ndim != 2 or densities.shape[1] != frequencies.size or densities.shape[0] < 4:
        raise RingNoiseError(f"noise densities of {densities.shape} do not match {frequencies.size} frequencies")
    if not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise RingNoiseError("a noise density is not positive and finite")
    below = frequencies < white_hz * (1 - 1e-9)
    if not frequencies[-1] >= white_hz * (1 - 1e-9) or np.count_nonzero(below) < 3:
        raise RingNoiseError(f"the noise sweep from {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz does not reach "
                             f"the white point at {white_hz:.3g} Hz with three points below it")
    white = np.exp(np.array([np.interp(math.log(white_hz), np.log(frequencies), np.log(row)) for row in densities]))
    lowest = np.min(densities[:, below], axis=1)
    if np.any(white < (1 - WHITE_DIP) * lowest):
        raise RingNoiseError(f"the noise density at {white_hz:.3g} Hz lies more than {WHITE_DIP:.0%} below its lowest "
                             f"point at lower frequencies")
    excess = densities[:, below] - lowest[:, None]
    frequencies = frequencies[below]
    flicker = excess[:, 0]
    if np.max(flicker) <= floor * np.max(white):
        return white, np.zeros_like(white), 0.0
    total = np.sum(excess, axis=0)
    fit = (frequencies <= frequencies[0] * 10 ** decades * 1.001) & (total > floor * np.sum(white))
    if np.count_nonzero(fit) < 2:
        raise RingNoiseError("the flicker noise shows at one frequency only, so its slope is unknown")
    exponent = -float(np.polyfit(np.log(frequencies[fit]), np.log(total[fit]), 1)[0])
    if not EXPONENT_RANGE[0] <= exponent <= EXPONENT_RANGE[1]:
        raise RingNoiseError(f"the flicker noise falls as f^-{exponent:.2f}, outside the expected range")
    return white, flicker, exponent


def node_noise(isf, white, flicker, exponent, reference_hz, q_max, offset_hz):
    """White and flicker parts of one node's S_phi on the offsets, the white current through the effective
    Gamma_rms and the flicker current through the effective Gamma_dc, with the figures behind them. isf,
    white and flicker are given at the same equally spaced phases of one cycle, the flicker at reference_hz."""
    offset = pn.offsets_grid(offset_hz)
    rms, _, white_peak = pn.effective_isf(isf, white)
    white_part = 2 * pn.ring_ssb(rms, q_max, white_peak, offset)
    figures = {"gamma_rms_eff": rms, "white_a2_per_hz": float(np.mean(white)), "white_peak_a2_per_hz": white_peak}
    flicker = np.asarray(flicker, dtype=float)
    if np.max(flicker) == 0:
        figures.update({"gamma_dc_eff": 0.0, "flicker_exponent": 0.0, "device_corner_hz": 0.0, "corner_hz": 0.0})
        return white_part, np.zeros_like(offset), figures
    if not exponent > 0:
        raise RingNoiseError(f"a flicker noise needs a positive exponent, not {exponent}")
    _, dc, flicker_peak = pn.effective_isf(isf, flicker)
    flicker_part = 2 * pn.ring_ssb(abs(dc), q_max, flicker_peak * (reference_hz / offset) ** exponent, offset)
    device = reference_hz * (flicker_peak / white_peak) ** (1 / exponent)
    figures.update({"gamma_dc_eff": dc, "flicker_exponent": exponent,
                    "device_corner_hz": reference_hz * (np.mean(flicker) / np.mean(white)) ** (1 / exponent),
                    "corner_hz": float(pn.flicker_corner_hz(dc, rms, device))})
    return white_part, flicker_part, figures


def ring_noise(nodes, offset_hz):
    """The ring's S_phi with the nodes' sources taken as uncorrelated, its white and flicker parts, and the
    figures of each node. nodes maps each node to the arguments of node_noise ahead of the offsets."""
    offset = pn.offsets_grid(offset_hz)
    if not nodes:
        raise RingNoiseError("the ring has no node to sum")
    white_total, flicker_total, figures = np.zeros_like(offset), np.zeros_like(offset), {}
    for node, arguments in nodes.items():
        white_part, flicker_part, node_figures = node_noise(*arguments, offset)
        white_total += white_part
        flicker_total += flicker_part
        figures.update({f"{node}_{name}": value for name, value in node_figures.items()})
    return white_total + flicker_total, white_total, flicker_total, figures


def cubic_corner(offset_hz, white, flicker):
    """Offset at which the flicker part of S_phi reaches the white part, both power laws, or zero."""
    offset = pn.offsets_grid(offset_hz)
    white = pn.positive("white S_phi", white)
    flicker = pn.non_negative("flicker S_phi", flicker)
    if white.shape != offset.shape or flicker.shape != offset.shape:
        raise RingNoiseError("each part of S_phi needs one value for each offset")
    if np.max(flicker) == 0:
        return 0.0
    if np.min(flicker) <= 0:
        raise RingNoiseError("the flicker part of S_phi vanishes at some offsets only")
    ratio = np.log(flicker / white)
    slope = np.polyfit(np.log(offset), ratio, 1)
    if slope[0] >= 0:
        raise RingNoiseError("the flicker part of S_phi does not fall faster than the white part")
    return float(math.exp(-slope[1] / slope[0]))


# kick plan

def kick_plan(rises, period, start, per_node=KICKS_PER_NODE, slot=SLOT_PERIODS):
    """Kick times (start of each pulse), nodes and target phases. Kicks go to n1, n2 and n3 in turn, each
    at the first time in its slot where its node sits at the target phase, counted from one of the node's
    own rising crossings in the free run on the cycle before it. rises maps each node to those crossings,
    and period sets only the slots. Each node's targets are its rising crossing, its falling crossing, and
    then the rest of a uniform walk over the cycle."""
    if per_node < 4 or per_node % 2:
        raise RingNoiseError("the kicks per node must be an even number, four or more")
    if not period > 0:
        raise RingNoiseError(f"a period of {period} s sets no slots")
    order = [0, per_node // 2] + [m for m in range(1, per_node) if m != per_node // 2]
    own = {}
    for node in NODES:
        crossings = np.asarray(rises.get(node, []), dtype=float)
        if crossings.ndim != 1 or crossings.size < 3 or not np.all(np.isfinite(crossings)) \
                or np.any(np.diff(crossings) <= 0):
            raise RingNoiseError(f"{node} needs three or more finite rising crossings in rising order")
        own[node] = crossings
    times, nodes, targets = [], [], []
    for j in range(per_node * len(NODES)):
        node = NODES[j % len(NODES)]
        target = order[j // len(NODES)] / per_node
        begin = start + j * slot * period
        crossings = own[node]
        # the last crossing is left out, so that the node's next crossing bounds every centre
        centres = crossings[1:-1] + target * np.diff(crossings)[:-1]
        later = np.nonzero(centres >= begin)[0]
        if later.size == 0:
            raise RingNoiseError(f"the free run ends before kick {j} on {node} at {begin * 1e9:.4f} ns")
        times.append(centres[later[0]] - KICK_WIDTH_S / 2)
        nodes.append(node)
        targets.append(target)
    return np.array(times), nodes, np.array(targets)


def check_plan(times, nodes, rises, per_node=KICKS_PER_NODE):
    """Phases of the planned kicks on each node's own rising crossings, which must leave no gap over the cycle
    wider than 2/per_node. Returns the largest departure of a phase from its slot's target grid."""
    times = np.asarray(times, dtype=float)
    owners = np.asarray(nodes)
    if times.ndim != 1 or times.size != owners.size or times.size == 0:
        raise RingNoiseError(f"{times.size} kick times for {owners.size} nodes")
    limit = 2.0 / per_node
    worst = 0.0
    for node in NODES:
        mine = owners == node
        if np.count_nonzero(mine) < 2:
            raise RingNoiseError(f"{node} has {np.count_nonzero(mine)} planned kicks")
        phases = np.sort(node_phases(times[mine] + KICK_WIDTH_S / 2, rises[node]))
        gaps = np.diff(np.append(phases, phases[0] + 1))
        if np.max(gaps) > limit:
            raise RingNoiseError(f"the kick plan leaves a gap of {np.max(gaps):.3f} of a cycle on {node}, more "
                                 f"than {limit:.3f}")
        grid = np.round(phases * per_node) / per_node
        worst = max(worst, float(np.max(np.abs(phases - grid))))
    return worst


def settled_period(rises, start, stop, stretch=SETTLE_STRETCH_PERIODS, tolerance=SETTLE_TOLERANCE):
    """Mean period of rising crossings between start and stop, each stretch of that many periods within the
    tolerance of it, and the largest departure of a stretch as a share of the mean."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise RingNoiseError("the crossings to settle on are not finite and rising")
    inside = rises[(rises >= start) & (rises <= stop)]
    count = (inside.size - 1) // stretch
    if count < 2:
        raise RingNoiseError(f"{inside.size} rising crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                             f"too few for two stretches of {stretch} periods")
    ends = inside[::stretch][:count + 1]
    periods = np.diff(ends) / stretch
    mean = float((ends[-1] - ends[0]) / (count * stretch))
    departure = float(np.max(np.abs(periods / mean - 1)))
    if departure > tolerance:
        where = int(np.argmax(np.abs(periods / mean - 1)))
        raise RingNoiseError(f"the ring's period has not settled: the stretch from {ends[where] * 1e9:.3f} ns is "
                             f"{departure:.2e} off the mean of {mean * 1e12:.3f} ps, more than {tolerance:.0e}")
    return mean, departure


def kick_sources(times, nodes, charges, scale=1.0):
    """One current source a node, a triangle of KICK_WIDTH_S for each of its kicks, pushing charge into
    the node. A scale of zero keeps every time point, so the run without kicks takes the same steps."""
    lines = []
    for node in NODES:
        points = ["0 0"]
        for time, owner in zip(times, nodes):
            if owner != node:
                continue
            peak = 2 * scale * charges[node] / KICK_WIDTH_S
            points += [f"{time:.9e} 0", f"{time + KICK_WIDTH_S / 2:.9e} {peak:.6e}", f"{time + KICK_WIDTH_S:.9e} 0"]
        lines.append(f"Ikick_{node} 0 {node} PWL({' '.join(points)})")
    return lines


# runs

def simulator_temperature(log):
    found = {float(value) for value in TEMPERATURE.findall(log)}
    if len(found) != 1:
        raise RingNoiseError(f"the log gives {len(found)} analysis temperatures, expected one")
    return found.pop()


class RingRuns:
    def __init__(self, folder, header, netlist, vdd, temp_c, band, vtune):
        self.blocks = blocks.Blocks(folder, header, netlist, vdd)
        self.temp_c, self.band, self.vtune = float(temp_c), band, vtune

    def check_temperature(self, name):
        log = (self.blocks.folder / name / f"{name}.log").read_text()
        found = simulator_temperature(log)
        if abs(found - self.temp_c) > 1e-6:
            raise RingNoiseError(f"run {name} ran at {found} C, not at {self.temp_c} C")

    def transient(self, name, stop, step, loads=()):
        text = self.blocks.loop_text(SAVED, loads=loads, band=self.band, vtune=self.vtune, ref_delay=stop, stop=stop,
                                     pump_enable=False, tune_source=f"Vtune vtune 0 {self.vtune}", reduced=True)
        text = blocks.replace_once(text, f"tran {blocks.LOOP_STEP} {stop:.6e} 0 {blocks.LOOP_STEP}",
                                   f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
        (time, columns), = self.blocks.run(name, text, {"waves.txt": SAVED})
        self.check_temperature(name)
        return time, columns

    def held_noise(self, name, points, ring_hz):
        """Noise current density into each node and each node's capacitance, with the nodes and the rail
        held at each point (a dict of node voltages for each point)."""
        hold = ["* ring nodes and rail held by the bench"]
        hold += [f"Vhold_{node} {node} 0 {points[0][node]:.6f}" for node in (*NODES, RAIL)]
        hold += [f"Hsense_{node} sense_{node} 0 Vhold_{node} 1" for node in NODES]
        hold += ["Vnoise_in noise_in 0 dc 0 ac 1"]
        text = self.blocks.loop_text(["v(n1)"], supply=f"Vsupply vdd 0 {self.blocks.vdd}", loads=hold, band=self.band,
                                     vtune=self.vtune, ref_delay=1e-9, stop=1e-9, pump_enable=False,
                                     tune_source=f"Vtune vtune 0 {self.vtune}", reduced=True)
        text = text[:text.index("\n.option method=trap")]
        lines = ["", NOISE_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                 "option numdgt=10"]
        waves = {}
        span = f"dec {NOISE_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}"
        for j, point in enumerate(points):
            lines += [f"alter Vhold_{node} dc = {point[node]:.6f}" for node in (*NODES, RAIL)]
            for node in NODES:
                # the current through the holding source is read as a voltage on the sense source
                lines += [f"noise v(sense_{node}) Vnoise_in {span}",
                          "setplot previous", f"wrdata noise_{j}_{node}.txt onoise_spectrum", "destroy all"]
                waves[f"noise_{j}_{node}.txt"] = ["onoise_spectrum"]
            for node in NODES:
                lines += [f"alter @Vhold_{node}[acmag] = 1", f"ac lin 1 {ring_hz:.6e} {ring_hz:.6e}",
                          f"wrdata cap_{j}_{node}.txt imag(i(Vhold_{node}))", "destroy all",
                          f"alter @Vhold_{node}[acmag] = 0"]
                waves[f"cap_{j}_{node}.txt"] = [f"imag(i(Vhold_{node}))"]
        lines += ["rusage totaltime", ".endc", ".end", ""]
        results = self.blocks.run(name, text + "\n" + "\n".join(lines), waves)
        self.check_temperature(name)
        if "Using KLU" in (self.blocks.folder / name / f"{name}.log").read_text():
            raise RingNoiseError(f"run {name} solved its noise analyses with KLU")
        found = dict(zip(waves, results))
        frequencies = found["noise_0_n1.txt"][0]
        densities, capacitance = {}, {}
        for node in NODES:
            rows = []
            for j in range(len(points)):
                sweep, columns = found[f"noise_{j}_{node}.txt"]
                if sweep.shape != frequencies.shape or np.max(np.abs(sweep / frequencies - 1)) > 1e-9:
                    raise RingNoiseError(f"the noise sweep of {node} at point {j} ran over other frequencies")
                rows.append(columns["onoise_spectrum"] ** 2)
            densities[node] = np.array(rows)
            values = []
            for j in range(len(points)):
                sweep, columns = found[f"cap_{j}_{node}.txt"]
                if sweep.size != 1 or abs(sweep[0] / ring_hz - 1) > 1e-6:
                    raise RingNoiseError(f"the capacitance of {node} at point {j} was not taken at the ring frequency")
                # ngspice counts the current from the node into the holding source, so the node draws minus it
                values.append(-columns[f"imag(i(Vhold_{node}))"][0] / (2 * math.pi * ring_hz))
            capacitance[node] = np.array(values)
        return frequencies, densities, capacitance


def steady_period(edges, start, stop):
    inside = np.asarray(edges)[(np.asarray(edges) >= start) & (np.asarray(edges) <= stop)]
    if inside.size < 4:
        raise RingNoiseError(f"{inside.size} rising edges of n1 between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.polyfit(np.arange(inside.size), inside, 1)[0])


def ring_source(folder, header, netlist, vdd, temp_c, band, vtune, offset_hz):
    """The ring's open-loop S_phi on offset_hz as a Source of path 'vco', and the figures behind it."""
    offset = pn.offsets_grid(offset_hz)
    runs = RingRuns(folder, header, netlist, vdd, temp_c, band, vtune)

    # period from a short run
    time, columns = runs.transient("probe", PROBE_S, 1e-12)
    levels = node_levels(time, columns, PROBE_FROM_S)
    guess = steady_period(measure.crossings(time, columns["v(n1)"], levels["n1"], "rise"), PROBE_FROM_S, PROBE_S)
    step = guess / STEPS_PER_PERIOD

    # kick plan on the free run's own crossings, once its period has settled
    count = KICKS_PER_NODE * len(NODES)
    free_stop = SETTLE_S + (count * SLOT_PERIODS + 2) * guess * SPAN_MARGIN
    # the free run takes the kicked runs' time step: at half of it, its edges drifted from theirs by up to a tenth
    # of a cycle over the kicks (ss, 6 GHz)
    time, columns = runs.transient("free", free_stop, step)
    levels = node_levels(time, columns, SETTLE_S)
    free_rises = {node: measure.crossings(time, columns[f"v({node})"], levels[node], "rise") for node in NODES}
    first = SETTLE_S + (SLOT_PERIODS - SETTLE_PERIODS) * guess
    times, owners, targets = kick_plan(free_rises, guess, first)
    plan_departure = check_plan(times, owners, free_rises)
    stop = times[-1] + SLOT_PERIODS * guess + guess
    if stop > free_stop:
        raise RingNoiseError(f"the kicks run to {stop * 1e9:.3f} ns, past the free run's {free_stop * 1e9:.3f} ns")
    _, drift = settled_period(free_rises["n1"], SETTLE_S, stop)

    zero = {node: 0.0 for node in NODES}
    reference = runs.transient("isf_reference", stop, step, kick_sources(times, owners, zero, 0.0))
    time, columns = reference
    rises = {node: measure.crossings(time, columns[f"v({node})"], levels[node], "rise") for node in NODES}
    period = steady_period(rises["n1"], times[0], stop)
    ring_hz = 1 / period

    # bias points over a cycle near the end of the run without kicks, inside the rising crossings of every node
    cycle = rises["n1"][rises["n1"] < time[-1] - 2.5 * period][-1]
    bias_times = cycle + np.arange(BIAS_POINTS) * period / BIAS_POINTS
    points = [{node: float(np.interp(t, time, columns[f"v({node})"])) for node in (*NODES, RAIL)} for t in bias_times]
    frequencies, densities, capacitance = runs.held_noise("held_noise", points, ring_hz)
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    q_max, swing = {}, {}
    for node in NODES:
        q_max[node], swing[node] = charge_swing(time, columns[f"v({node})"], cycle, period, grid, capacitance[node])

    # kicks, and the first rounds again at twice the charge
    charges = {node: KICK_SHARE * q_max[node] for node in NODES}
    kicked = runs.transient("isf_kicked", stop, step, kick_sources(times, owners, charges))
    linear_count = LINEAR_ROUNDS * len(NODES)
    linear_stop = times[linear_count] - EDGE_GUARD_PERIODS * period / 2
    doubled = runs.transient("isf_doubled", linear_stop, step, kick_sources(times, owners, charges, 2.0))

    def edges(run):
        return ring_edges(run[0], run[1], levels)

    measured_from = SETTLE_S
    base = edges(reference)
    base = base[base <= stop - 0.5 * period]
    shifted = edges(kicked)[:base.size]
    shifts, errors, residues, before = phase_shifts(base, shifted, times, period, measured_from, stop - 0.5 * period)
    # edges that the doubled kicks may have moved past the end of the run are left out
    short = base[base <= linear_stop - 0.1 * period]
    doubled_shifts, _, _, doubled_before = phase_shifts(short, edges(doubled)[:short.size], times[:linear_count],
                                                        period, measured_from, linear_stop - 0.1 * period)
    scale = float(np.sqrt(np.mean(shifts ** 2)))
    checks = {"linearity": (float(np.max(np.abs(doubled_shifts / 2 - shifts[:linear_count]))) / scale, LINEAR_LIMIT),
              "shift noise": (float(np.sqrt(np.mean(errors ** 2))) / scale, NOISE_SHARE_LIMIT),
              "settling": (float(np.sqrt(np.mean(residues ** 2))) / scale, SETTLE_SHARE_LIMIT)}
    for label, (value, limit) in checks.items():
        if value > limit:
            raise RingNoiseError(f"ISF {label} is {value:.4f} of the shifts, more than {limit}")
    if before != 0.0 or doubled_before != 0.0:
        apart = max(abs(before), abs(doubled_before))
        raise RingNoiseError(f"the runs with and without kicks differ by {apart * 1e15:.3f} fs before the first kick")

    # ISF of each node on the kicked run's own crossings, which earlier kicks have moved, and its noise
    kicked_rises = {node: measure.crossings(kicked[0], kicked[1][f"v({node})"], levels[node], "rise") for node in NODES}
    figures = {"ring_hz": ring_hz, "temp_c": runs.temp_c, "band": band, "vtune_v": vtune,
               "kick_share": KICK_SHARE, "isf_linearity_error": checks["linearity"][0],
               "isf_shift_noise": checks["shift noise"][0], "isf_settling": checks["settling"][0],
               "period_drift": drift, "plan_phase_departure": plan_departure}
    owners = np.array(owners)
    nodes, departures = {}, []
    for node in NODES:
        mine = owners == node
        phases = node_phases(times[mine] + KICK_WIDTH_S / 2, kicked_rises[node])
        departures.append(np.max(np.abs((phases - targets[mine] + 0.5) % 1.0 - 0.5)))
        isf = shifts[mine] * q_max[node] / charges[node]
        gamma_rms, gamma_dc = isf_moments(phases, isf)
        isf_at_bias = periodic_samples(phases, isf, node_phases(bias_times, rises[node]),
                                       widest=2.0 / KICKS_PER_NODE)
        white, flicker, exponent = split_flicker(frequencies, densities[node], ring_hz)
        nodes[node] = (isf_at_bias, white, flicker, exponent, frequencies[0], q_max[node])
        figures.update({f"{node}_c_node_f": q_max[node] / swing[node], f"{node}_swing_v": swing[node],
                        f"{node}_q_max_c": q_max[node], f"{node}_gamma_rms": gamma_rms, f"{node}_gamma_dc": gamma_dc,
                        f"{node}_isf_peak": float(np.max(isf)), f"{node}_isf_trough": float(np.min(isf))})
    figures["kick_phase_departure"] = float(max(departures))
    total, white_total, flicker_total, node_figures = ring_noise(nodes, offset)
    figures.update(node_figures)
    figures["corner_hz"] = cubic_corner(offset, white_total, flicker_total)
    source = pn.Source("ring", offset, total, "vco")
    figures["l_1mhz_dbc"] = float(pn.dbc(source.at(np.array([1e6, 2e6]))[0] / 2))
    figures.update({f"cpu_{name}_s": value for name, value in runs.blocks.cpu.items()})
    figures["cpu_s"] = sum(runs.blocks.cpu.values())
    return source, figures


def main():
    parser = argparse.ArgumentParser(description="open-loop phase noise of the ring at one operating point")
    parser.add_argument("folder", help="run folder; S_phi is written to ring_s_phi.csv in it")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vtune", type=float)
    parser.add_argument("--params", help="model parameter file whose ring table gives band and vtune")
    parser.add_argument("--target", type=float, help="ring frequency in Hz, with --params")
    args = parser.parse_args()
    if args.params and args.target:
        table = params.read(args.params)
        band, vtune = blocks.tune_point(table.ring_codes, table.ring_vtune, table.ring_freq_hz, args.target)
    elif args.band is not None and args.vtune is not None:
        band, vtune = args.band, args.vtune
    else:
        parser.error("give --band and --vtune, or --params and --target")
    offsets = np.logspace(3, 9, 61)
    source, figures = ring_source(args.folder, args.header, args.netlist, args.vdd, args.temp, band, vtune, offsets)
    np.savetxt(Path(args.folder) / "ring_s_phi.csv", np.column_stack([source.offset_hz, source.s_phi]),
               delimiter=",", header="offset_hz,s_phi_rad2_per_hz", comments="")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RingNoiseError, blocks.BlockError, measure.MeasurementError, pn.NoiseError, params.ParamsError) as error:
        print(f"ring noise failed: {error}", file=sys.stderr)
        sys.exit(1)
